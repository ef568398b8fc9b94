// -----------------------------------------------------------------------------
// uvov_ctrl_reset_tb.sv  four-state reset test for Icarus
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module uvov_ctrl_reset_tb;

  localparam int PERIOD = 1000;
  localparam int SAMPLE = PERIOD / 4;

  logic       clk = 1'b0;
  logic       en  = 1'b0;
  logic       det;
  logic       search_ok = 1'b1;
  logic [6:0] trim;
  logic       cal;
  logic       hold;
  logic       ready;

  int checks  = 0;
  int unknown = 0;

  uvov_ctrl dut (
    .clk       (clk),
    .en        (en),
    .det       (det),
    .search_ok (search_ok),
    .trim      (trim),
    .cal       (cal),
    .hold      (hold),
    .ready     (ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  assign det = cal && (trim >= 7'd80);

  // ---------------------------------------------------------------------------
  // Output sampling
  // ---------------------------------------------------------------------------

  task automatic sample(input int count);
    logic [9:0] outputs;
    repeat (count) begin
      outputs = {ready, hold, cal, trim};
      checks++;
      for (int bit_index = 0; bit_index < 10; bit_index++)
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown++;
      #(SAMPLE);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  // en starts low with no falling edge, so no flop sees a reset before the
  // first clock. It then falls once during the search and once after ready.

  initial begin
    #1 sample(40);

    #(PERIOD / 3) en = 1'b1;
    repeat (12) @(posedge clk);
    if (cal !== 1'b1) $fatal(1, "calibration is not running when en falls");

    #(PERIOD / 3) en = 1'b0;
    #1 sample(40);

    #(PERIOD / 3) en = 1'b1;
    repeat (24) @(posedge clk);
    #1 if (ready !== 1'b1 || cal !== 1'b0) $fatal(1, "calibration is not done on edge 24");

    #(PERIOD / 3) en = 1'b0;
    #1 sample(40);

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
