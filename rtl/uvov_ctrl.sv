// -----------------------------------------------------------------------------
// uvov_ctrl.sv  UV trim search and calibration sequence
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module uvov_ctrl (
  input  logic       clk,
  input  logic       en,
  input  logic       det,
  input  logic       search_ok,
  output logic [5:0] trim,
  output logic       cal,
  output logic       hold,
  output logic       ready
);

  localparam logic [5:0] RESET_CODE = 6'd32;

  localparam logic [2:0] WAIT    = 3'd0;
  localparam logic [2:0] SETTLE  = 3'd1;
  localparam logic [2:0] SEARCH  = 3'd2;
  localparam logic [2:0] RESTORE = 3'd3;
  localparam logic [2:0] DONE    = 3'd4;

  logic [1:0] enable_sync;
  logic [1:0] detect_sync;
  logic [1:0] permit_sync;
  logic [2:0] state;
  logic [2:0] phase;
  logic [5:0] trial_bit;
  logic [5:0] trim_reg;
  logic [5:0] judged_code;
  logic       cal_reg;
  logic       ready_reg;

  // ---------------------------------------------------------------------------
  // Synchronisers
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge en)
    if (!en) enable_sync <= 2'b00;
    else     enable_sync <= {enable_sync[0], 1'b1};

  always_ff @(posedge clk or negedge en)
    if (!en) detect_sync <= 2'b00;
    else     detect_sync <= {detect_sync[0], det};

  always_ff @(posedge clk or negedge en)
    if (!en) permit_sync <= 2'b00;
    else     permit_sync <= {permit_sync[0], search_ok};

  // ---------------------------------------------------------------------------
  // Bit decision
  // ---------------------------------------------------------------------------

  // A conducting detector means the trial code is too high.
  assign judged_code = detect_sync[1] ? trim_reg & ~trial_bit : trim_reg;

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  // Each bit is judged five cycles after it is set. The detector is sampled
  // three cycles after the code changes, since near its edge it needs more
  // than 2 us to turn, and the synchroniser adds two more. The search waits
  // for search_ok, the rail guard and the bias good together, and starts
  // again from the reset code whenever it falls before the divider is
  // restored, since a decision on a dying rail is not trusted.

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      state     <= WAIT;
      phase     <= 3'd0;
      trial_bit <= 6'b100000;
      trim_reg  <= RESET_CODE;
      cal_reg   <= 1'b0;
      ready_reg <= 1'b0;
    end else if (!permit_sync[1] && state != DONE) begin
      state   <= WAIT;
      cal_reg <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          phase     <= 3'd0;
          trial_bit <= 6'b100000;
          trim_reg  <= RESET_CODE;
          cal_reg   <= enable_sync[1];
          if (enable_sync[1])
            state <= SETTLE;
        end

        SETTLE: begin
          phase <= phase + 3'd1;
          if (phase == 3'd1) begin
            state    <= SEARCH;
            phase    <= 3'd0;
            trim_reg <= trial_bit;
          end
        end

        SEARCH: begin
          phase <= phase + 3'd1;
          if (phase == 3'd4) begin
            phase     <= 3'd0;
            trim_reg  <= judged_code | (trial_bit >> 1);
            trial_bit <= trial_bit >> 1;
            if (trial_bit[0]) begin
              state   <= RESTORE;
              cal_reg <= 1'b0;
            end
          end
        end

        RESTORE: begin
          state     <= DONE;
          ready_reg <= 1'b1;
        end

        default: ;
      endcase
    end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------
  // The outputs are also forced from en itself. No flop has seen a reset edge
  // before the first clock when en starts low, and the divider must still see
  // the reset code then.

  assign trim  = en ? trim_reg : RESET_CODE;
  assign cal   = en & cal_reg;
  assign hold  = en & cal_reg;
  assign ready = en & ready_reg;

endmodule
