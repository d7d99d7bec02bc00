`timescale 1ns/1ps

// Sequencer of a calibration. It runs the search engine over the 20 cells in
// word order (L bits 2 to 5, then unary cells 1 to 16), writes each
// swap-summed word as the engine finishes it, and then runs the sums unit with
// every cell on the dump. The first cell of every calibration gets the
// wake-up, and a restart stops the engine or the sums wherever they are and
// begins again from the first cell. Busy falls one cycle after the last sum is
// written, so the correction register already holds the new correction.
module scitrim_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       done,
  input  logic       sums_done,
  output logic       start,
  output logic       stop,
  output logic       wake,
  output logic       keep_awake,
  output logic [4:0] search_cell,
  output logic       write,
  output logic       sums_start,
  output logic       busy
);

  localparam logic [4:0] LAST_CELL = 5'd19;
  localparam logic [4:0] NO_CELL = 5'd20;

  typedef enum logic [2:0] {
    IDLE,
    POWER_UP,
    START,
    RUN,
    SUMS
  } state_t;

  state_t state;
  logic   state_clk;

  // the sequencer's clock stops while it idles out of reset
  scitrim_clock_gate gate (.clk, .enable((state != IDLE) | restart | ~rst_n), .gated(state_clk));

  always_ff @(posedge state_clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= POWER_UP;
      search_cell <= '0;
      busy        <= 1'b0;
    end else if (restart) begin
      state       <= START;
      search_cell <= '0;
      busy        <= 1'b1;
    end else begin
      case (state)
        POWER_UP: begin
          state <= START;
          busy  <= 1'b1;
        end

        START: state <= RUN;

        RUN:
          if (done) begin
            if (search_cell == LAST_CELL) begin
              search_cell <= NO_CELL;
              state       <= SUMS;
            end else begin
              search_cell <= search_cell + 1'b1;
              state       <= START;
            end
          end

        SUMS:
          if (sums_done) begin
            state <= IDLE;
            busy  <= 1'b0;
          end

        default: state <= IDLE;
      endcase
    end
  end

  assign start      = (state == START);
  assign stop       = restart;
  assign wake       = (search_cell == '0);
  assign keep_awake = restart | (busy & (search_cell < LAST_CELL));
  assign write      = (state == RUN) & done & ~restart;
  assign sums_start = write & (search_cell == LAST_CELL);

endmodule
