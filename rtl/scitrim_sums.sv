`timescale 1ns/1ps

// Sums unit. After the last search it makes, one addition a cycle, the stored
// words of L bits 2 to 5 and the prefix sums P_1 to P_15 of the centred unary
// words, in eighths of a C-DAC unit, with the model's arithmetic and roundings.
// A start runs its 60 steps, done follows the last write by one cycle, and a
// stop abandons the steps at once. Every register sits behind its own clock
// gate, on only in the cycle that writes it, so the data registers need no
// enable logic and draw no clock power outside the sums.
module scitrim_sums (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              stop,
  input  logic signed [8:0] word,
  output logic [4:0]        word_index,
  output logic [4*16-1:0]   l_words,
  output logic [15*16-1:0]  prefix,
  output logic              done
);

  // The running sum S of the 15 unary corrections needs 19 bits for any set of
  // 9-bit search words; every stored quantity fits 16.
  localparam int WIDE = 19;
  localparam int BITS = 16;
  localparam logic [5:0] LAST_STEP = 6'd59;

  // step counter
  logic       running;
  logic [5:0] step;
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
  logic [5:0]             late;

  assign late = step - 6'd30;

  // Steps 0-7 chain the L-bit corrections, c_k into l_word and the running sum
  // s = 2 s + half into acc, which leaves L = c_2 + ... + c_5. Step 8 keeps L,
  // step 9 makes 15 L, steps 10-24 add the unary halves for S. Steps 25-29 take
  // the rounded shares of S from the L words and L - m into aux, the rounding
  // folded into the carry. Steps 30-59 run P_n = P_(n-1) + half + (L - m).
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

    if (step < 6'd8) begin
      word_index = {3'd0, step[2:1]};
      b_select   = B_WORD;
      if (!step[0]) begin
        if (step[2:1] != 2'd0) a_select = A_ACC;
        else                   a_select = A_ZERO;
        write_l[step[2:1]] = 1'b1;
      end else begin
        if (step[2:1] != 2'd0) a_select = A_DOUBLE;
        else                   a_select = A_ZERO;
        write_acc = 1'b1;
      end
    end else if (step == 6'd8) begin
      write_aux = 1'b1;
    end else if (step == 6'd9) begin
      a_select  = A_SIXTEEN;
      b_select  = B_AUX;
      invert    = 1'b1;
      carry     = 1'b1;
      write_acc = 1'b1;
    end else if (step < 6'd25) begin
      word_index = 5'(step - 6'd6);
      b_select   = B_WORD;
      write_acc  = 1'b1;
    end else if (step < 6'd29) begin
      l_index          = 2'(step - 6'd25);
      a_select         = A_LWORD;
      b_select         = B_SHIFTED;
      shift            = 4'd8 - 4'(l_index);
      invert           = 1'b1;
      carry            = ~acc[5'(shift) - 5'd1];
      write_l[l_index] = 1'b1;
    end else if (step == 6'd29) begin
      a_select  = A_AUX;
      b_select  = B_SHIFTED;
      shift     = 4'd4;
      invert    = 1'b1;
      carry     = ~acc[3];
      write_aux = 1'b1;
    end else begin
      word_index = 5'd4 + 5'(late[4:1]);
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
