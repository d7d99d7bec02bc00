`timescale 1ns/1ps

// Search engine for one cell. A start releases pd and, when wake is set, holds
// the equalise switch closed for WAKE_CYCLES cycles before two searches of eight
// comparisons, the first with swap low and the second with swap high. The first
// comparison of a search picks the smaller side for the C-DAC to help, seven
// more set its bits MSB first, and the result is the centre of the final
// bracket, d = +-(2 code + 1) half units, positive on busa. at_limit is high when
// either search of the cell ended at code 127. A stop returns the engine to idle
// at once and keeps the last results.
module scitrim_search #(
  parameter int WAKE_CYCLES = 64
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              stop,
  input  logic              wake,
  input  logic              keep_awake,
  input  logic              cmp,
  output logic              pd,
  output logic              swap,
  output logic              eq,
  output logic              cmp_clk,
  output logic [6:0]        cdac_a,
  output logic [6:0]        cdac_b,
  output logic signed [8:0] d1,
  output logic signed [8:0] d2,
  output logic signed [8:0] w,
  output logic              at_limit,
  output logic              done,
  output logic              busy
);

  typedef enum logic [2:0] {
    IDLE,
    WAKE,
    SETTLE,
    EQUALISE,
    INTEGRATE
  } state_t;

  localparam int COUNT_BITS = $clog2(WAKE_CYCLES + 1);

  state_t                state;
  logic [COUNT_BITS-1:0] count;
  logic                  first;
  logic                  helped_a;
  logic [6:0]            trial;
  logic [6:0]            probe;

  // decision on the sampled comparison
  logic                  keep;
  logic [6:0]            kept;
  logic [6:0]            next_trial;
  logic                  next_helped_a;
  logic signed [8:0]     result;
  logic signed [9:0]     sum;

  always_comb begin
    keep          = (cmp == first);
    kept          = keep ? trial : (trial & ~probe);
    next_helped_a = helped_a;
    if (probe == 7'd0) begin
      next_helped_a = (cmp == swap);
      next_trial    = 7'b1000000;
    end else begin
      next_trial = kept | (probe >> 1);
    end
    result = helped_a ? $signed({1'b0, kept, 1'b1}) : -$signed({1'b0, kept, 1'b1});
    sum    = d1 + result;
  end

  // |d| = 255 half units
  assign at_limit = (d1 == 9'sd255) | (d1 == -9'sd255) | (d2 == 9'sd255) | (d2 == -9'sd255);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      count    <= '0;
      first    <= 1'b0;
      helped_a <= 1'b0;
      trial    <= '0;
      probe    <= '0;
      pd       <= 1'b1;
      swap     <= 1'b0;
      eq       <= 1'b1;
      cdac_a   <= '0;
      cdac_b   <= '0;
      d1       <= '0;
      d2       <= '0;
      w        <= '0;
      done     <= 1'b0;
      busy     <= 1'b0;
    end else if (stop) begin
      state  <= IDLE;
      count  <= '0;
      trial  <= '0;
      probe  <= '0;
      pd     <= ~keep_awake;
      swap   <= 1'b0;
      eq     <= 1'b1;
      cdac_a <= '0;
      cdac_b <= '0;
      done   <= 1'b0;
      busy   <= 1'b0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE: begin
          pd <= ~keep_awake;
          if (start) begin
            busy  <= 1'b1;
            pd    <= 1'b0;
            count <= '0;
            if (wake) state <= WAKE;
            else      state <= SETTLE;
          end
        end

        WAKE: begin
          count <= count + 1'b1;
          if (count == COUNT_BITS'(WAKE_CYCLES - 1)) state <= EQUALISE;
        end

        SETTLE: state <= EQUALISE;

        EQUALISE: begin
          eq    <= 1'b0;
          state <= INTEGRATE;
        end

        INTEGRATE: begin
          eq    <= 1'b1;
          state <= EQUALISE;
          if (probe == 7'd0) first <= cmp;

          if (probe[0]) begin
            // search finished, C-DAC back to the dump
            trial  <= '0;
            probe  <= '0;
            cdac_a <= '0;
            cdac_b <= '0;
            if (!swap) begin
              d1    <= result;
              swap  <= 1'b1;
              state <= SETTLE;
            end else begin
              d2    <= result;
              w     <= sum[9:1];
              swap  <= 1'b0;
              done  <= 1'b1;
              busy  <= 1'b0;
              pd    <= ~keep_awake;
              state <= IDLE;
            end
          end else begin
            helped_a <= next_helped_a;
            trial    <= next_trial;
            probe    <= (probe == 7'd0) ? 7'b1000000 : (probe >> 1);
            cdac_a   <= next_helped_a ? next_trial : 7'd0;
            cdac_b   <= next_helped_a ? 7'd0 : next_trial;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // The comparator clock rises mid-way through the integrate cycle, from a
  // falling-edge register, so it is glitch-free and leaves 0.5 us for the latch.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) cmp_clk <= 1'b0;
    else        cmp_clk <= (state == INTEGRATE);
  end

endmodule
