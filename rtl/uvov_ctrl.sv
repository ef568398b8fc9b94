// -----------------------------------------------------------------------------
// uvov_ctrl.sv  UV trim search and calibration sequence
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module uvov_ctrl (
  input  logic       clk,
  input  logic       en,
  input  logic       det,
  input  logic       search_ok,
  output logic [6:0] trim,
  output logic       cal,
  output logic       hold,
  output logic       ready
);

  localparam logic [6:0] RESET_CODE = 7'd64;
  localparam logic [6:0] FIRST_BIT  = 7'b1000000;

  localparam logic [1:0] WAIT   = 2'd0;
  localparam logic [1:0] SEARCH = 2'd1;
  localparam logic [1:0] DONE   = 2'd2;

  logic [1:0] enable_sync;
  logic [1:0] permit_sync;
  logic       detect_sample;
  logic [1:0] state;
  logic [1:0] phase;
  logic [6:0] trial_bit;
  logic [6:0] trim_reg;
  logic [6:0] judged_code;
  logic       cal_reg;
  logic       ready_reg;

  // ---------------------------------------------------------------------------
  // Synchronisers
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge en)
    if (!en) enable_sync <= 2'b00;
    else     enable_sync <= {enable_sync[0], 1'b1};

  always_ff @(posedge clk or negedge en)
    if (!en) permit_sync <= 2'b00;
    else     permit_sync <= {permit_sync[0], search_ok};

  // ---------------------------------------------------------------------------
  // Detector sample
  // ---------------------------------------------------------------------------
  // det is read by this one flop alone. Its sample is used one clock later,
  // so a metastable sample has a whole period to resolve before it reaches
  // the code.

  always_ff @(posedge clk or negedge en)
    if (!en) detect_sample <= 1'b0;
    else     detect_sample <= det;

  // ---------------------------------------------------------------------------
  // Bit decision
  // ---------------------------------------------------------------------------

  // A conducting detector means the trial code is too high.
  assign judged_code = detect_sample ? trim_reg & ~trial_bit : trim_reg;

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  // Each bit takes three cycles. Its trial code is set on one edge, det is
  // sampled two edges later, and the decision is applied on the next edge
  // together with the next trial code. The reset code is also the first
  // trial code, so the search starts on the edge that raises cal. The search
  // waits for search_ok, the rail guard and the bias good together, and
  // starts again from the reset code whenever it falls before ready, since a
  // decision on a dying rail is not trusted.
  //
  // The divider is restored on the edge that samples the last bit, a cycle
  // before ready rises. The taps take some hundreds of ns to move from the
  // calibration point to the rail's own, and the detector passes through
  // the window on the way whenever the rail lies above it.

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      state     <= WAIT;
      phase     <= 2'd0;
      trial_bit <= FIRST_BIT;
      trim_reg  <= RESET_CODE;
      cal_reg   <= 1'b0;
      ready_reg <= 1'b0;
    end else if (!permit_sync[1] && state != DONE) begin
      state   <= WAIT;
      cal_reg <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          phase     <= 2'd0;
          trial_bit <= FIRST_BIT;
          trim_reg  <= RESET_CODE;
          cal_reg   <= enable_sync[1];
          if (enable_sync[1])
            state <= SEARCH;
        end

        SEARCH: begin
          phase <= phase + 2'd1;
          if (phase == 2'd1 && trial_bit[0])
            cal_reg <= 1'b0;
          if (phase == 2'd2) begin
            phase     <= 2'd0;
            trim_reg  <= judged_code | (trial_bit >> 1);
            trial_bit <= trial_bit >> 1;
            if (trial_bit[0]) begin
              state     <= DONE;
              ready_reg <= 1'b1;
            end
          end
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
