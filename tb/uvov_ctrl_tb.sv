// -----------------------------------------------------------------------------
// uvov_ctrl_tb.sv  self-checking trim search bench
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module uvov_ctrl_tb;

  localparam int         PERIOD     = 1000;
  localparam int         RESPONSE   = 1900;
  localparam int         BITS       = 7;
  localparam int         CODES      = 128;
  localparam int         CAL_EDGE   = 3;
  localparam int         BIT_CYCLES = 3;
  localparam int         READY_EDGE = 24;
  localparam int         HELD       = 5;
  localparam logic [6:0] RESET_CODE = 7'd64;
  localparam int         FIRST      = 79;
  localparam int         UPPER      = 55;
  localparam int         LOWER      = 15;
  localparam int         HIGHEST    = UPPER + 63;

  logic       clk;
  logic       en;
  int         edge_code;
  bit         first_off;
  logic       det;
  logic       search_ok;
  logic [6:0] trim;
  logic       cal;
  logic       hold;
  logic       ready;

  int checks   = 0;
  int errors   = 0;
  bit complete = 1'b0;
  bit found    [CODES];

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
    first_off = 1'b0;
    since_cal = 0;
    foreach (found[code]) found[code] = 1'b0;
  end

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Comparator model
  // ---------------------------------------------------------------------------
  // The detector conducts once the code reaches the edge code. It answers
  // 1.9 us after the code changes, just inside the 2 us that a bit leaves it,
  // so a search that samples det before the second edge of a bit reads the
  // previous trial. With first_off set it reads off at the first trial code,
  // as a detector does while the bias still settles from its start.

  int since_cal;

  always @(posedge clk) since_cal <= cal ? since_cal + 1 : 0;

  assign #RESPONSE det = cal && (int'(trim) >= edge_code)
                         && !(first_off && since_cal < BIT_CYCLES);

  // ---------------------------------------------------------------------------
  // Expected codes
  // ---------------------------------------------------------------------------
  // The code on the divider after the given number of decisions. The first
  // trial is code 79. Its decision picks the base, 55 or 15, and six bits are
  // then searched above it, with the next bit set on trial until all are
  // decided.

  function automatic int first_base(input int edge_value, input bit reads_off);
    return (reads_off || FIRST < edge_value) ? UPPER : LOWER;
  endfunction

  function automatic logic [6:0] search_code(input int edge_value, input int decided,
                                             input bit reads_off);
    int base;
    int offset;

    if (decided == 0) return 7'(FIRST);
    base   = first_base(edge_value, reads_off);
    offset = 0;
    for (int bit_index = BITS - 2; bit_index > BITS - 1 - decided; bit_index--)
      if (base + (offset | (1 << bit_index)) < edge_value) offset = offset | (1 << bit_index);
    if (decided < BITS) offset = offset | (1 << (BITS - 1 - decided));
    return 7'(base + offset);
  endfunction

  // The codes the search reaches are 15 to 118.
  function automatic logic [6:0] final_code(input int edge_value);
    if (edge_value <= LOWER)   return 7'(LOWER);
    if (edge_value > HIGHEST)  return 7'(HIGHEST);
    return 7'(edge_value - 1);
  endfunction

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
  // Search, edge by edge
  // ---------------------------------------------------------------------------
  // Called just after en or search_ok rises, with the other already high.
  // Every edge is sampled 1 ns after it, up to five edges past ready. The
  // code before cal rises is the reset code only for a start from en, since
  // a lost permit leaves the code where the search stopped until it starts
  // again.

  task automatic follow(input int edge_value, input bit from_reset);
    logic [6:0] expected;
    bit         reads_off;

    edge_code = edge_value;
    expected  = final_code(edge_value);
    reads_off = first_off;

    for (int edge_count = 1; edge_count < READY_EDGE + HELD; edge_count++) begin
      @(posedge clk);
      #1;
      check(hold == cal, "hold follows cal");

      if (edge_count < CAL_EDGE) begin
        check(!cal && !ready, "cal and ready low through the synchroniser");
        if (from_reset)
          check(trim == RESET_CODE, "reset code until cal rises");
      end else if (edge_count < READY_EDGE - 1) begin
        check(cal && !ready, "cal high and ready low through the search");
        check(trim == search_code(edge_value, (edge_count - CAL_EDGE) / BIT_CYCLES, reads_off),
              "trial code of the bit, three cycles each");
      end else if (edge_count < READY_EDGE) begin
        check(!cal && !ready, "divider restored on the last sample, a cycle before ready");
        check(trim == search_code(edge_value, BITS - 1, reads_off),
              "last trial code kept to its decision");
      end else begin
        check(ready && !cal, "ready on the last decision");
        check(trim == search_code(edge_value, BITS, reads_off),
              "code kept after the last decision");
      end
    end

    check(trim == expected, "final code");
    if (trim == expected && search_code(edge_value, BITS, reads_off) == expected)
      found[expected] = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Full calibration
  // ---------------------------------------------------------------------------

  task automatic calibrate(input int edge_value, input int offset);
    #(offset) en = 1'b1;
    follow(edge_value, 1'b1);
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
  // divider must be restored on the third edge after the loss, and the whole
  // search must then run again from its first trial.

  task automatic lose_permit(input int edge_value, input int lost_cycles,
                             input int off_cycles, input int offset);
    int cycles;

    edge_code = edge_value;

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
      if (cycles >= 3)
        check(!cal && !hold && !ready, "divider restored while search_ok is low");
    end

    #(offset) search_ok = 1'b1;
    follow(edge_value, lost_cycles < 0);
  endtask

  // ---------------------------------------------------------------------------
  // Permit lost after ready
  // ---------------------------------------------------------------------------

  task automatic keep_code(input int edge_value, input int offset);
    logic [6:0] expected;

    expected = final_code(edge_value);
    calibrate(edge_value, offset);

    #(offset) search_ok = 1'b0;
    repeat (HELD) begin
      @(posedge clk);
      #1 check(ready && !cal && !hold && trim == expected,
               "code and ready kept while search_ok is low after ready");
    end

    #(offset) search_ok = 1'b1;
    repeat (HELD) begin
      @(posedge clk);
      #1 check(ready && !cal && !hold && trim == expected,
               "no new search when search_ok returns after ready");
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  // Edge codes 16 to 119 make every code from 15 to 118 the result of one
  // search, and edge code 0 keeps det high throughout. The first trial then
  // reads off for every edge from 56 to 79, where a correct search keeps the
  // lower base, and the code must come out the same.

  localparam int BREAKS = 12;
  localparam int BREAK_CYCLES  [BREAKS] = '{1, 2, 3, 4, 5, 6, 9, 13, 17, 21, 23, 24};
  localparam int PERMIT_CYCLES [BREAKS] = '{1, 2, 3, 4, 5, 7, 9, 12, 15, 18, 20, 21};

  initial begin
    #1 check_reset("reset values before the first clock");
    idle(3);

    for (int edge_value = 0; edge_value <= CODES; edge_value++) begin
      calibrate(edge_value, 100 + (edge_value * 37) % 800);
      drop_enable(200 + (edge_value * 53) % 600);
    end

    first_off = 1'b1;
    for (int edge_value = UPPER + 1; edge_value <= FIRST; edge_value++) begin
      calibrate(edge_value, 150 + (edge_value * 41) % 700);
      drop_enable(250);
    end
    first_off = 1'b0;

    for (int index = 0; index < BREAKS; index++) begin
      interrupt((17 + 23 * index) % (CODES + 1), BREAK_CYCLES[index], 150 + 61 * index);
      calibrate((40 + 11 * index) % (CODES + 1), 450 + 29 * index);
      drop_enable(250);
    end

    for (int index = 0; index < BREAKS; index++) begin
      lose_permit((23 + 29 * index) % (CODES + 1), PERMIT_CYCLES[index], 4 + index,
                  120 + 53 * index);
      drop_enable(300);
      lose_permit((5 + 37 * index) % (CODES + 1), -1, 2 + index, 200 + 41 * index);
      drop_enable(300);
    end

    for (int index = 0; index < 4; index++) begin
      keep_code(1 + 42 * index, 300 + 150 * index);
      drop_enable(400);
    end

    foreach (found[code])
      check(found[code] == (code >= LOWER && code <= HIGHEST),
            $sformatf("code %0d found by a search only from 15 to 118", code));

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
