`timescale 1ns/1ps

// Sequencer of a calibration. It runs the search engine over the 19 cells in
// word order (L bits 2 to 5, then unary cells 1 to 15) and writes each
// swap-summed word as the engine finishes it. The first cell of every
// calibration gets the wake-up, and a restart stops the engine wherever it is
// and begins again from the first cell. Busy stays high two cycles after the
// last word, so the stored words and then the correction register hold the
// new words when it falls.
module scitrim_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       done,
  output logic       start,
  output logic       stop,
  output logic       wake,
  output logic       keep_awake,
  output logic [4:0] search_cell,
  output logic       write,
  output logic       busy
);

  localparam logic [4:0] LAST_CELL = 5'd18;

  typedef enum logic [2:0] {
    IDLE,
    POWER_UP,
    START,
    RUN,
    WORDS,
    FINISH
  } state_t;

  state_t state;

  always_ff @(posedge clk or negedge rst_n) begin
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
              state <= WORDS;
            end else begin
              search_cell <= search_cell + 1'b1;
              state       <= START;
            end
          end

        WORDS: state <= FINISH;

        FINISH: begin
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
  assign keep_awake = restart | (busy & (search_cell != LAST_CELL));
  assign write      = (state == RUN) & done & ~restart;

endmodule
