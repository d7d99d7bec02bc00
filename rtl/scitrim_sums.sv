`timescale 1ns/1ps

// Sums unit. After the last search it makes, one addition a cycle, the repair
// status, the stored words of L bits 2 to 5 and the prefix sums P_1 to P_15 of
// the centred words of the serving unary cells in thermometer order, in eighths
// of a C-DAC unit, with the model's arithmetic and roundings. A unary cell
// fails when a search ended at the limit or its correction u_n lies outside
// +-REPAIR_LIMIT; the lowest failed cell is replaced, and fail rises with a
// second failed cell or an L bit at the limit. A start runs its 76 steps, done
// follows the last write by one cycle, and a stop abandons the steps at once.
// Every register sits behind its own clock gate, on only in the cycle that
// writes it, so the data registers need no enable logic and draw no clock power
// outside the sums.
module scitrim_sums (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              stop,
  input  logic signed [8:0] word,
  input  logic              limit,
  output logic [4:0]        word_index,
  output logic [4:0]        replaced,
  output logic              fail,
  output logic [4*16-1:0]   l_words,
  output logic [15*16-1:0]  prefix,
  output logic              done
);

  // The running sum S of the 15 unary corrections needs 19 bits for any set of
  // 9-bit search words; every stored quantity fits 16.
  localparam int WIDE = 19;
  localparam int BITS = 16;
  localparam int REPAIR_LIMIT = 320;
  localparam logic [6:0] LAST_STEP = 7'd75;

  // step counter
  logic       running;
  logic [6:0] step;
  logic       control_clk;

  scitrim_clock_gate control_gate (.clk, .enable(start | running | done), .gated(control_clk));

  always_ff @(posedge control_clk or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      step    <= '0;
      done    <= 1'b0;
    end else if (stop) begin
      running <= 1'b0;
      step    <= '0;
      done    <= 1'b0;
    end else if (start) begin
      running <= 1'b1;
      step    <= '0;
      done    <= 1'b0;
    end else if (running) begin
      step <= step + 1'b1;
      if (step == LAST_STEP) begin
        running <= 1'b0;
        step    <= '0;
        done    <= 1'b1;
      end
    end else begin
      done <= 1'b0;
    end
  end

  // one adder, sum = a + (b ^ invert) + carry
  typedef enum logic [2:0] {A_ZERO, A_ACC, A_DOUBLE, A_SIXTEEN, A_LWORD, A_AUX} a_t;
  typedef enum logic [1:0] {B_ZERO, B_WORD, B_AUX, B_SHIFTED} b_t;

  logic signed [WIDE-1:0] acc;
  logic signed [BITS-1:0] aux;
  logic signed [BITS-1:0] l_word [4];

  a_t                     a_select;
  b_t                     b_select;
  logic [1:0]             l_index;
  logic [3:0]             shift;
  logic                   invert;
  logic                   carry;
  logic                   write_acc;
  logic                   write_aux;
  logic [3:0]             write_l;
  logic [14:0]            write_prefix;
  logic signed [WIDE-1:0] a;
  logic signed [WIDE-1:0] b;
  logic signed [WIDE-1:0] sum;
  logic [6:0]             late;
  logic [3:0]             serving;
  logic [3:0]             skipped;
  logic [4:0]             serving_index;
  logic [4:0]             checked;
  logic                   check_l;
  logic                   check_u;
  logic                   failed;

  assign late = step - 7'd46;

  // the n-th serving cell (from 0) skips the replaced one, or u16 with none replaced
  assign skipped       = (replaced == 5'd0) ? 4'd15 : 4'(replaced - 5'd1);
  assign serving_index = 5'd4 + 5'(serving) + 5'(serving >= skipped);

  // Steps 0-7 chain the L-bit corrections, c_k into l_word and the running sum
  // s = 2 s + half into acc, which leaves L = c_2 + ... + c_5, and an L bit at
  // the limit sets fail. Step 8 keeps L. Steps 9-24 form u_n = half + L of unary
  // cells 1 to 16 and check it. Step 25 makes 15 L, steps 26-40 add the halves of
  // the 15 serving cells for S. Steps 41-45 take the rounded shares of S from the
  // L words and L - m into aux, the rounding folded into the carry. Steps 46-75
  // run P_n = P_(n-1) + half + (L - m) over the serving cells.
  always_comb begin
    a_select     = A_ACC;
    b_select     = B_ZERO;
    word_index   = '0;
    l_index      = '0;
    shift        = 4'd4;
    invert       = 1'b0;
    carry        = 1'b0;
    write_acc    = 1'b0;
    write_aux    = 1'b0;
    write_l      = '0;
    write_prefix = '0;
    serving      = '0;
    checked      = '0;
    check_l      = 1'b0;
    check_u      = 1'b0;

    if (step < 7'd8) begin
      word_index = {3'd0, step[2:1]};
      b_select   = B_WORD;
      if (!step[0]) begin
        if (step[2:1] != 2'd0) a_select = A_ACC;
        else                   a_select = A_ZERO;
        write_l[step[2:1]] = 1'b1;
        check_l            = 1'b1;
      end else begin
        if (step[2:1] != 2'd0) a_select = A_DOUBLE;
        else                   a_select = A_ZERO;
        write_acc = 1'b1;
      end
    end else if (step == 7'd8) begin
      write_aux = 1'b1;
    end else if (step < 7'd25) begin
      checked    = 5'(step - 7'd8);
      word_index = 5'(step - 7'd5);
      a_select   = A_AUX;
      b_select   = B_WORD;
      check_u    = 1'b1;
    end else if (step == 7'd25) begin
      a_select  = A_SIXTEEN;
      b_select  = B_AUX;
      invert    = 1'b1;
      carry     = 1'b1;
      write_acc = 1'b1;
    end else if (step < 7'd41) begin
      serving    = 4'(step - 7'd26);
      word_index = serving_index;
      b_select   = B_WORD;
      write_acc  = 1'b1;
    end else if (step < 7'd45) begin
      l_index          = 2'(step - 7'd41);
      a_select         = A_LWORD;
      b_select         = B_SHIFTED;
      shift            = 4'd8 - 4'(l_index);
      invert           = 1'b1;
      carry            = ~acc[5'(shift) - 5'd1];
      write_l[l_index] = 1'b1;
    end else if (step == 7'd45) begin
      a_select  = A_AUX;
      b_select  = B_SHIFTED;
      shift     = 4'd4;
      invert    = 1'b1;
      carry     = ~acc[3];
      write_aux = 1'b1;
    end else begin
      serving    = late[4:1];
      word_index = serving_index;
      write_acc  = 1'b1;
      if (!late[0]) begin
        if (late[4:1] != 4'd0) a_select = A_ACC;
        else                   a_select = A_ZERO;
        b_select = B_WORD;
      end else begin
        b_select                = B_AUX;
        write_prefix[late[4:1]] = 1'b1;
      end
    end

    case (a_select)
      A_ZERO:    a = '0;
      A_DOUBLE:  a = acc <<< 1;
      A_SIXTEEN: a = acc <<< 4;
      A_LWORD:   a = WIDE'(l_word[l_index]);
      A_AUX:     a = WIDE'(aux);
      default:   a = acc;
    endcase

    case (b_select)
      B_WORD:    b = WIDE'($signed({word, 2'b00}));
      B_AUX:     b = WIDE'(aux);
      B_SHIFTED: b = acc >>> shift;
      default:   b = '0;
    endcase

    sum = a + (invert ? ~b : b) + WIDE'(carry);

    failed = limit | (sum > WIDE'(REPAIR_LIMIT)) | (sum < -WIDE'(REPAIR_LIMIT));
  end

  // registers, each on its own gated clock
  logic acc_clk;
  logic aux_clk;

  scitrim_clock_gate acc_gate (.clk, .enable(running & write_acc), .gated(acc_clk));
  scitrim_clock_gate aux_gate (.clk, .enable(running & write_aux), .gated(aux_clk));

  always_ff @(posedge acc_clk or negedge rst_n)
    if (!rst_n) acc <= '0;
    else        acc <= sum;

  always_ff @(posedge aux_clk or negedge rst_n)
    if (!rst_n) aux <= '0;
    else        aux <= BITS'(sum);

  // repair status, cleared by a start
  logic status_clk;

  scitrim_clock_gate status_gate (
    .clk, .enable(start | (running & ((check_l & limit) | (check_u & failed)))), .gated(status_clk)
  );

  always_ff @(posedge status_clk or negedge rst_n) begin
    if (!rst_n) begin
      replaced <= '0;
      fail     <= 1'b0;
    end else if (start) begin
      replaced <= '0;
      fail     <= 1'b0;
    end else if (check_l || replaced != 5'd0) begin
      fail <= 1'b1;
    end else begin
      replaced <= checked;
    end
  end

  for (genvar k = 0; k < 4; k++) begin : l_registers
    logic                   gated;
    logic signed [BITS-1:0] value;
    scitrim_clock_gate gate (.clk, .enable(running & write_l[k]), .gated);
    always_ff @(posedge gated or negedge rst_n)
      if (!rst_n) value <= '0;
      else        value <= BITS'(sum);
    assign l_word[k]               = value;
    assign l_words[BITS*k +: BITS] = value;
  end

  for (genvar n = 0; n < 15; n++) begin : prefix_registers
    logic            gated;
    logic [BITS-1:0] value;
    scitrim_clock_gate gate (.clk, .enable(running & write_prefix[n]), .gated);
    always_ff @(posedge gated or negedge rst_n)
      if (!rst_n) value <= '0;
      else        value <= BITS'(sum);
    assign prefix[BITS*n +: BITS] = value;
  end

endmodule
