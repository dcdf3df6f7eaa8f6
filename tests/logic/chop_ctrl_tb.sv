`timescale 1ns/10ps

module chop_ctrl_tb;

  localparam int PERIOD = 25000;       // 40 kHz chopping, ns
  localparam int GAP = 100;            // both phases low between them
  localparam int STEP = 10;            // stimulus and check grid
  localparam int GUARD = 20;           // inputs stay still this close to a ph1 rise
  localparam int SETTLE = 5;           // check this long after each step
  localparam int REPORT = 10;          // mismatch messages printed

  int periods = 400;
  int seed = 1;

  localparam int COPIES = 16;          // reset test: power-up patterns

  int checks = 0;
  int mismatches = 0;
  int unknowns = 0;
  int holes = 0;

  // RESET TEST SIGNALS
  logic [COPIES-1:0] copy_ph1, copy_ph2, copy_hg, copy_rst_n;
  logic [COPIES-1:0] copy_c1, copy_c1_n, copy_c2, copy_c2_n, copy_d1, copy_d2;
  logic [COPIES-1:0] copy_hg_q, copy_hg_qn, copy_rst;
  logic [COPIES-1:0] copy_done = '0;
  logic reset_test_done;
  int reset_checks = 0;
  int reset_unknowns = 0;

  // STIMULUS
  logic ph1, ph2, hg, rst_n;
  logic c1, c1_n, c2, c2_n, d1, d2, hg_q, hg_qn, rst;

  chop_ctrl dut (
    .ph1(ph1), .ph2(ph2), .hg(hg), .rst_n(rst_n),
    .c1(c1), .c1_n(c1_n), .c2(c2), .c2_n(c2_n), .d1(d1), .d2(d2),
    .hg_q(hg_q), .hg_qn(hg_qn), .rst(rst)
  );

  // REFERENCE MODEL
  // The stimulus calls these with the inputs as they were just before the
  // event. A range sample taken on a ph1 rise reaches hg_q on the next rise,
  // and only when both rises come with reset released. Reset releases on the
  // second ph1 rise with rst_n high.
  logic model_rst;
  logic model_hg_q;
  logic last_rise_running;
  logic hg_sample;
  int rises_since_release;

  task automatic model_reset();
    model_rst = 1;
    model_hg_q = 1;
    last_rise_running = 0;
    rises_since_release = 0;
  endtask

  task automatic model_ph1_rise();
    if (!model_rst) begin
      model_hg_q = last_rise_running ? hg_sample : 1'b1;
      hg_sample = hg;
      last_rise_running = 1;
    end else begin
      model_hg_q = 1;
      last_rise_running = 0;
    end
    if (model_rst && rst_n) begin
      rises_since_release++;
      if (rises_since_release == 2) model_rst = 0;
    end
  endtask

  // EVENT TIMES
  // Outputs may only move when an input that explains it moves, in the same
  // time step: rst rises with rst_n, falls on ph1, and hg_q moves on either.
  time ph1_rise_time = -1;
  time rst_n_fall_time = -1;
  int coverage_short_reset = 0;        // rst_n pulses with no ph1 rise inside
  int coverage_long_reset = 0;         // rst_n held across ph1 rises
  int coverage_release = 0;
  int coverage_hg_rise = 0;
  int coverage_hg_fall = 0;
  int coverage_fast_hg = 0;            // hg back before its sample reached hg_q

  task automatic fail(string what);
    mismatches++;
    if (mismatches <= REPORT) $display("mismatch at %0t: %s", $time, what);
  endtask

  always @(posedge ph1) ph1_rise_time = $time;
  always @(negedge rst_n) rst_n_fall_time = $time;

  always @(posedge rst)
    if ($time != rst_n_fall_time) fail("rst rose without rst_n falling");
  always @(negedge rst)
    if ($time != ph1_rise_time) fail("rst fell away from a ph1 rise");
  always @(hg_q)
    if ($time != ph1_rise_time && $time != rst_n_fall_time && $time != 0)
      fail("hg_q moved away from a ph1 rise or reset");

  // Break before make and make before break hold at every instant, not
  // only on the grid.
  always @(c1 or c2)
    if (c1 === 1'b1 && c2 === 1'b1) fail("c1 and c2 high together");
  always @(d1 or d2)
    if (d1 === 1'b0 && d2 === 1'b0) fail("d1 and d2 low together");

  // CHECKS ON THE GRID
  task automatic expect_bit(string name, logic actual, logic expected);
    if ($isunknown(actual)) begin
      unknowns++;
      if (unknowns <= REPORT) $display("unknown at %0t: %s is %b", $time, name, actual);
    end else if (actual !== expected) begin
      fail($sformatf("%s is %b, expected %b", name, actual, expected));
    end
  endtask

  task automatic check_outputs();
    logic [8:0] actual, expected;
    checks++;
    actual = {c1, c1_n, c2, c2_n, d1, d2, rst, hg_q, hg_qn};
    expected = {ph1, !ph1, ph2, !ph2, !ph2, !ph1, model_rst, model_hg_q, !model_hg_q};
    if (actual !== expected) begin
      expect_bit("c1", c1, ph1);
      expect_bit("c1_n", c1_n, !ph1);
      expect_bit("c2", c2, ph2);
      expect_bit("c2_n", c2_n, !ph2);
      expect_bit("d1", d1, !ph2);
      expect_bit("d2", d2, !ph1);
      expect_bit("rst", rst, model_rst);
      expect_bit("hg_q", hg_q, model_hg_q);
      expect_bit("hg_qn", hg_qn, !model_hg_q);
    end
    if (c1 === 1'b1 && c2 === 1'b1) fail("c1 and c2 high together");
    if (d1 === 1'b0 && d2 === 1'b0) fail("d1 and d2 low together");
  endtask

  // RANDOM RANGE AND RESET
  function automatic bit one_in(int count);
    return ($unsigned($random(seed)) % count) == 0;
  endfunction

  // Changes fall on the grid and never within GUARD of a ph1 rise, where the
  // synchronisers could sample either value.
  int reset_rises;
  int hg_age;

  task automatic random_inputs(int period_index, int offset);
    if (period_index < 3 || offset < GUARD || offset > PERIOD - GUARD) return;

    if (one_in(3000)) begin
      if (hg_age < 2) coverage_fast_hg++;
      hg = !hg;
      hg_age = 0;
      if (hg) coverage_hg_rise++; else coverage_hg_fall++;
    end

    if (rst_n && one_in(40000)) begin
      rst_n = 0;
      model_reset();
      reset_rises = 0;
    end else if (!rst_n && one_in(1500)) begin
      rst_n = 1;
      if (reset_rises == 0) coverage_short_reset++; else coverage_long_reset++;
    end
  endtask

  // A burst of range changes once in each run, twice a period, so a new
  // value arrives while the last is still in the synchroniser.
  task automatic range_burst(int period_index, int offset);
    if (period_index < 20 || period_index >= 26) return;
    if (offset == 7000 || offset == 19500) begin
      if (hg_age < 2) coverage_fast_hg++;
      hg = !hg;
      hg_age = 0;
      if (hg) coverage_hg_rise++; else coverage_hg_fall++;
    end
  endtask

  logic model_rst_before;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    void'($value$plusargs("periods=%d", periods));
    void'($value$plusargs("seed=%d", seed));

    // POWER-UP RESET
    // rst_n is driven from x to 0 here, not in its declaration, because the
    // kit's flop primitives only react to an event.
    ph1 = 0;
    ph2 = 0;
    hg = 0;
    hg_age = 2;
    hg_sample = 0;
    #1;
    rst_n = 0;
    model_reset();
    reset_rises = 0;
    #(SETTLE);
    check_outputs();
    #(PERIOD - 1 - SETTLE);

    // CHOPPING
    // The period starts at the ph1 rise: ph1 high until PERIOD/2 - GAP,
    // ph2 high from PERIOD/2 until PERIOD - GAP. The power-up reset is
    // released in the third period.
    for (int period_index = 0; period_index < periods; period_index++) begin
      for (int offset = 0; offset < PERIOD; offset += STEP) begin
        if (offset == 0) begin
          model_rst_before = model_rst;
          model_ph1_rise();
          if (!rst_n) reset_rises++;
          if (model_rst_before && !model_rst) coverage_release++;
          hg_age++;
          ph1 = 1;
        end
        if (offset == PERIOD / 2 - GAP) ph1 = 0;
        if (offset == PERIOD / 2) ph2 = 1;
        if (offset == PERIOD - GAP) ph2 = 0;

        if (period_index == 2 && offset == 5000) begin
          rst_n = 1;
          coverage_long_reset++;
        end
        random_inputs(period_index, offset);
        range_burst(period_index, offset);

        #(SETTLE);
        check_outputs();
        #(STEP - SETTLE);
      end
    end

    // COVERAGE
    // A run that never met a case is a hole in the check, counted as a failure.
    if (coverage_short_reset < 1) holes++;
    if (coverage_long_reset < 2) holes++;
    if (coverage_release < 3) holes++;
    if (coverage_hg_rise < 10) holes++;
    if (coverage_hg_fall < 10) holes++;
    if (coverage_fast_hg < 2) holes++;
    $display("coverage: short_reset=%0d long_reset=%0d release=%0d hg_rise=%0d hg_fall=%0d fast_hg=%0d",
             coverage_short_reset, coverage_long_reset, coverage_release,
             coverage_hg_rise, coverage_hg_fall, coverage_fast_hg);

    wait (reset_test_done);
    $display("chop_ctrl_tb: checks=%0d mismatches=%0d unknowns=%0d holes=%0d reset_checks=%0d reset_unknowns=%0d",
             checks, mismatches, unknowns, holes, reset_checks, reset_unknowns);
    $finish;
  end

  // RESET TEST
  // One copy of the logic for each power-up pattern of ph1, ph2 and hg, with
  // rst_n asserted either at once or after two periods of clocking with the
  // flops unknown. Every output must be known from the assertion on.
  assign reset_test_done = &copy_done;

  task automatic check_known(int copy, string when);
    logic [8:0] outputs;
    outputs = {copy_c1[copy], copy_c1_n[copy], copy_c2[copy], copy_c2_n[copy], copy_d1[copy],
               copy_d2[copy], copy_hg_q[copy], copy_hg_qn[copy], copy_rst[copy]};
    reset_checks++;
    if ($isunknown(outputs)) begin
      reset_unknowns++;
      if (reset_unknowns <= REPORT)
        $display("unknown output in reset copy %0d %s at %0t: c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst are %b",
                 copy, when, $time, outputs);
    end
  endtask

  for (genvar copy = 0; copy < COPIES; copy++) begin : reset_copy
    chop_ctrl dut (
      .ph1(copy_ph1[copy]), .ph2(copy_ph2[copy]), .hg(copy_hg[copy]), .rst_n(copy_rst_n[copy]),
      .c1(copy_c1[copy]), .c1_n(copy_c1_n[copy]), .c2(copy_c2[copy]), .c2_n(copy_c2_n[copy]),
      .d1(copy_d1[copy]), .d2(copy_d2[copy]),
      .hg_q(copy_hg_q[copy]), .hg_qn(copy_hg_qn[copy]), .rst(copy_rst[copy])
    );

    initial begin
      copy_ph1[copy] = copy[0];
      copy_ph2[copy] = copy[1];
      copy_hg[copy] = copy[2];

      // clocked while unknown
      if (copy[3]) begin
        repeat (2) begin
          copy_ph2[copy] = 0;
          #(GAP) copy_ph1[copy] = 1;
          #(PERIOD / 2 - 2 * GAP) copy_ph1[copy] = 0;
          #(GAP) copy_ph2[copy] = 1;
          #(PERIOD / 2 - GAP);
        end
        copy_ph1[copy] = copy[0];
        copy_ph2[copy] = copy[1];
      end

      #1 copy_rst_n[copy] = 0;
      #1 check_known(copy, "after assertion");

      #(PERIOD) check_known(copy, "in reset");
      copy_rst_n[copy] = 1;
      #1 check_known(copy, "after release");

      repeat (4) begin
        copy_ph2[copy] = 0;
        #(GAP) copy_ph1[copy] = 1;
        #1 check_known(copy, "in ph1");
        copy_hg[copy] = !copy_hg[copy];
        #(PERIOD / 2 - 2 * GAP - 1) copy_ph1[copy] = 0;
        #1 check_known(copy, "in the gap");
        #(GAP - 1) copy_ph2[copy] = 1;
        #1 check_known(copy, "in ph2");
        #(PERIOD / 2 - GAP - 1);
      end
      copy_done[copy] = 1;
    end
  end

endmodule
