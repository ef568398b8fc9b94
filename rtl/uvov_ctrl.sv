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

  localparam logic [6:0] RESET_CODE  = 7'd64;
  localparam logic [6:0] FIRST_TRIAL = 7'd79;
  localparam logic [6:0] UPPER_BASE  = 7'd55;
  localparam logic [6:0] LOWER_BASE  = 7'd15;
  localparam logic [5:0] SECOND_BIT  = 6'b100000;

  localparam logic [1:0] WAIT   = 2'd0;
  localparam logic [1:0] SEARCH = 2'd1;
  localparam logic [1:0] DONE   = 2'd2;

  logic [1:0] enable_sync;
  logic [1:0] permit_sync;
  logic       detect_sample;
  logic [1:0] state;
  logic [1:0] phase;
  logic       first_trial;
  logic [6:0] base;
  logic [5:0] offset;
  logic [5:0] trial_bit;
  logic [6:0] trim_reg;
  logic [5:0] kept_offset;
  logic [6:0] next_base;
  logic [5:0] next_offset;
  logic [5:0] next_bit;
  logic [6:0] next_code;
  logic       last_bit;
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
  // A conducting detector means the trial code is too high. The first trial
  // is code 79. Conducting there leaves codes 15 to 78 and not conducting
  // leaves 55 to 118, each searched on six bits above its base, so the
  // search reaches codes 15 to 118.
  //
  // The two halves overlap by 24 codes. After a 1 us rail ramp the first
  // bit is sampled about 5 us into the bias's start, while its currents
  // still run high. That lowers a and raises the detector's reference, so
  // the detector can read off where it should conduct, up to about 20 codes
  // early at ss, 125 C, but never the other way. A first trial read off
  // that way is still followed by a search from code 55.

  assign kept_offset = detect_sample ? offset : offset | trial_bit;
  assign next_base   = !first_trial   ? base
                     : detect_sample ? LOWER_BASE : UPPER_BASE;
  assign next_offset = first_trial ? 6'd0 : kept_offset;
  assign next_bit    = first_trial ? SECOND_BIT : trial_bit >> 1;
  assign next_code   = next_base + {1'b0, next_offset | next_bit};
  assign last_bit    = !first_trial && trial_bit[0];

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  // Each trial takes three cycles. Its code is set on one edge, det is
  // sampled two edges later, and the decision is applied on the next edge
  // together with the next trial code. The first trial code is set on the
  // edge that raises cal, so the search starts there. The search waits for
  // search_ok, the rail guard and the bias good together, and starts again
  // from its first trial whenever it falls before ready, since a decision on
  // a dying rail is not trusted.
  //
  // The divider is restored on the edge that samples the last bit, a cycle
  // before ready rises. The taps take some hundreds of ns to move from the
  // calibration point to the rail's own, and the detector passes through
  // the window on the way whenever the rail lies above it.

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      state       <= WAIT;
      phase       <= 2'd0;
      first_trial <= 1'b1;
      base        <= UPPER_BASE;
      offset      <= 6'd0;
      trial_bit   <= SECOND_BIT;
      trim_reg    <= RESET_CODE;
      cal_reg     <= 1'b0;
      ready_reg   <= 1'b0;
    end else if (!permit_sync[1] && state != DONE) begin
      state   <= WAIT;
      cal_reg <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          phase       <= 2'd0;
          first_trial <= 1'b1;
          base        <= UPPER_BASE;
          offset      <= 6'd0;
          trial_bit   <= SECOND_BIT;
          trim_reg    <= enable_sync[1] ? FIRST_TRIAL : RESET_CODE;
          cal_reg     <= enable_sync[1];
          if (enable_sync[1])
            state <= SEARCH;
        end

        SEARCH: begin
          phase <= phase + 2'd1;
          if (phase == 2'd1 && last_bit)
            cal_reg <= 1'b0;
          if (phase == 2'd2) begin
            phase       <= 2'd0;
            first_trial <= 1'b0;
            base        <= next_base;
            offset      <= next_offset;
            trial_bit   <= next_bit;
            trim_reg    <= next_code;
            if (last_bit) begin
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
