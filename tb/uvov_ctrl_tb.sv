// -----------------------------------------------------------------------------
// uvov_ctrl_tb.sv  self-checking trim search bench
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module uvov_ctrl_tb;

  localparam int         PERIOD     = 1000;
  localparam int         RESPONSE   = 1200;
  localparam int         LIMIT      = 40;
  localparam int         TIMEOUT    = 60;
  localparam int         SEARCH     = 24;
  localparam logic [5:0] RESET_CODE = 6'd32;

  logic       clk;
  logic       en;
  int         edge_code;
  logic       det;
  logic       search_ok;
  logic [5:0] trim;
  logic       cal;
  logic       hold;
  logic       ready;

  int checks   = 0;
  int errors   = 0;
  bit complete = 1'b0;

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

  initial begin
    clk       = 1'b0;
    en        = 1'b0;
    search_ok = 1'b1;
    edge_code = 0;
  end

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Comparator model
  // ---------------------------------------------------------------------------
  // The detector conducts once the code reaches the edge code. Its response
  // lags the code by more than a cycle, so a search that judges det before
  // the 2 us settle reads the previous code.

  assign #RESPONSE det = cal && (int'(trim) >= edge_code);

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  // The variable delays below are offsets into a clock cycle and never zero.

  /* verilator lint_off ZERODLY */

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      errors++;
      if (errors <= 20)
        $display("miss: %s (edge %0d, trim %0d, cal %0b, hold %0b, ready %0b, %0d ns)",
                 what, edge_code, trim, cal, hold, ready, $time);
    end
  endtask

  task automatic check_reset(input string what);
    check(trim == RESET_CODE && !cal && !hold && !ready, what);
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #1 check_reset("reset values while en is low");
    end
  endtask

  task automatic drop_enable(input int delay);
    #(delay) en = 1'b0;
    #1 check_reset("reset values at once when en falls");
    idle(3);
  endtask

  // ---------------------------------------------------------------------------
  // Full calibration
  // ---------------------------------------------------------------------------
  // en rises at an offset into the cycle. Every cycle is sampled 1 ns after
  // the rising clock edge until ready rises.

  task automatic calibrate(input int edge_value, input int offset);
    int         cycles;
    int         cal_rises;
    int         cal_falls;
    int         cal_cycles;
    int         fall_cycle;
    logic       cal_last;
    logic [5:0] trim_last;
    logic [5:0] expected;

    edge_code  = edge_value;
    expected   = (edge_value == 0) ? 6'd0 : 6'(edge_value - 1);
    cycles     = 0;
    cal_rises  = 0;
    cal_falls  = 0;
    cal_cycles = 0;
    fall_cycle = -1;
    cal_last   = cal;
    trim_last  = trim;

    #(offset) en = 1'b1;

    while (!ready && cycles < TIMEOUT) begin
      @(posedge clk);
      cycles++;
      #1;
      check(hold == cal, "hold follows cal");
      if (trim != trim_last)
        check(cal || cal_last, "trim moves only during the search");
      if (cal && !cal_last) cal_rises++;
      if (!cal && cal_last) begin
        cal_falls++;
        fall_cycle = cycles;
      end
      if (cal) cal_cycles++;
      cal_last  = cal;
      trim_last = trim;
    end

    check(ready && cycles <= LIMIT, "ready within 40 cycles of en");
    check(cal_rises == 1 && cal_falls == 1, "cal and hold asserted once");
    check(cal_cycles >= SEARCH, "cal and hold high through six bits");
    check(fall_cycle == cycles - 1, "divider restored the cycle before ready");
    check(trim == expected, "final code");

    repeat (5) begin
      @(posedge clk);
      #1 check(ready && !cal && !hold && trim == expected, "code and ready held after calibration");
    end
  endtask

  // ---------------------------------------------------------------------------
  // Interrupted calibration
  // ---------------------------------------------------------------------------

  task automatic interrupt(input int edge_value, input int cycles, input int offset);
    edge_code = edge_value;
    #(offset) en = 1'b1;
    repeat (cycles) @(posedge clk);
    drop_enable(300);
  endtask

  // ---------------------------------------------------------------------------
  // Lost permit
  // ---------------------------------------------------------------------------
  // search_ok falls after lost_cycles of a calibration and comes back
  // off_cycles later, or is low at enable when lost_cycles is negative. The
  // divider must be restored within three cycles of the loss, and a whole
  // search must then give the right code within the limit after search_ok
  // returns.

  task automatic lose_permit(input int edge_value, input int lost_cycles,
                             input int off_cycles, input int offset);
    int         cycles;
    logic [5:0] expected;

    edge_code = edge_value;
    expected  = (edge_value == 0) ? 6'd0 : 6'(edge_value - 1);

    if (lost_cycles < 0) search_ok = 1'b0;
    #(offset) en = 1'b1;
    if (lost_cycles >= 0) begin
      repeat (lost_cycles) @(posedge clk);
      #(offset) search_ok = 1'b0;
    end

    cycles = 0;
    repeat (off_cycles) begin
      @(posedge clk);
      cycles++;
      #1;
      if (cycles > 3)
        check(!cal && !hold && !ready, "divider restored while search_ok is low");
    end

    #(offset) search_ok = 1'b1;
    cycles = 0;
    while (!ready && cycles < TIMEOUT) begin
      @(posedge clk);
      cycles++;
      #1 check(hold == cal, "hold follows cal after search_ok returns");
    end

    check(ready && cycles <= LIMIT, "ready within 40 cycles of search_ok");
    check(trim == expected, "final code after a lost permit");
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  localparam int BREAKS = 12;
  localparam int BREAK_CYCLES [BREAKS] = '{1, 2, 3, 4, 6, 9, 13, 19, 25, 28, 29, 31};

  initial begin
    #1 check_reset("reset values before the first clock");
    idle(3);

    for (int edge_value = 0; edge_value <= 64; edge_value++) begin
      calibrate(edge_value, 100 + (edge_value * 37) % 800);
      drop_enable(200 + (edge_value * 53) % 600);
    end

    for (int index = 0; index < BREAKS; index++) begin
      interrupt((17 + 11 * index) % 65, BREAK_CYCLES[index], 150 + 61 * index);
      calibrate((40 + 7 * index) % 65, 450 + 29 * index);
      drop_enable(250);
    end

    for (int index = 0; index < BREAKS; index++) begin
      lose_permit((23 + 13 * index) % 65, BREAK_CYCLES[index], 4 + index, 120 + 53 * index);
      drop_enable(300);
      lose_permit((5 + 19 * index) % 65, -1, 2 + index, 200 + 41 * index);
      drop_enable(300);
    end

    complete = 1'b1;
    $finish;
  end

  // The figures are printed from a final block, so they come after the
  // simulator's own $finish line. A bench that stops early prints none.
  final
    if (complete) begin
      $display("checks = %0d", checks);
      $display("errors = %0d", errors);
    end

  /* verilator lint_on ZERODLY */

endmodule
