`timescale 1ns / 1ps

// Self-checking testbench of hake_ctrl against a behavioural channel

module hake_ctrl_tb;

  localparam real UNIT_FF = 100.0;
  localparam real FEEDBACK_FF = 250.0;
  localparam real FF_PER_MV = 6.25;
  localparam int STEP_DECISIONS = 16;
  localparam int KEEP = 8;

  // Cycles counted from the first rising clock edge after rst_n is released
  localparam int FIRST_RESET = 5;
  localparam int STEP_CYCLES = 17;
  localparam int FIRST_CLOSE = FIRST_RESET + STEP_CYCLES;
  localparam int LAST_CLOSE = FIRST_CLOSE + 4 * STEP_CYCLES;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [8:0] n_cycles = 9'd128;
  logic       bit_in;
  logic [4:0] code;
  logic       int_rst;
  logic       cal_done;
  logic [8:0] ones;
  logic       conv_done;

  hake_ctrl control (
      .clk,
      .rst_n,
      .bit_in,
      .start,
      .n_cycles,
      .code,
      .int_rst,
      .cal_done,
      .ones,
      .conv_done
  );

  hake_channel_model channel (
      .clk,
      .int_rst,
      .code,
      .bit_out(bit_in)
  );

  // 1 MHz, rising at 500 ns
  always #500 clk = ~clk;

  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // Reference loop
  // Integrator empty after the reset, first decision forced to one, and the
  // count taken over the decisions that follow it.
  function automatic int reference_ones(input real residual_ff, input real offset_mv,
                                        input int decisions);
    real integral;
    int  decision;
    int  count;
    integral = 0.0;
    decision = 1;
    count = 0;
    for (int n = 0; n < decisions; n++) begin
      integral = integral + residual_ff - FEEDBACK_FF * (2 * decision - 1);
      decision = integral > FF_PER_MV * offset_mv ? 1 : 0;
      count += decision;
    end
    return count;
  endfunction

  // Residual at which a search step starts to keep its bit
  function automatic real reference_threshold(input real offset_mv);
    real low;
    real high;
    real middle;
    low  = -FEEDBACK_FF;
    high = FEEDBACK_FF;
    repeat (60) begin
      middle = (low + high) / 2.0;
      if (reference_ones(middle, offset_mv, STEP_DECISIONS) >= KEEP) high = middle;
      else low = middle;
    end
    return high;
  endfunction

  int expected_ones[5];
  int expected_code[5];

  task automatic reference_search(input real electrode_ff, input real offset_mv);
    int kept;
    int trial;
    kept  = 0;
    trial = 16;
    for (int step = 0; step < 5; step++) begin
      expected_ones[step] = reference_ones(electrode_ff - UNIT_FF * (kept + trial), offset_mv,
                                           STEP_DECISIONS);
      if (expected_ones[step] >= KEEP) kept += trial;
      trial = trial / 2;
      expected_code[step] = kept + trial;
    end
  endtask

  // Trace checks
  // Each output is compared at every sample of a run, and its first miss is
  // reported once, so a wrong step counts as one failure and not as fifty.
  string miss_reset;
  string miss_code;
  string miss_ones;
  string miss_cal;
  string miss_conv;

  task automatic clear_misses();
    miss_reset = "";
    miss_code  = "";
    miss_ones  = "";
    miss_cal   = "";
    miss_conv  = "";
  endtask

  task automatic compare(inout string miss, input string name, input logic [8:0] value,
                         input int expected, input int cycle, input string edge_name);
    if (miss == "" && value !== expected)
      miss = $sformatf("%s %0d at the %s edge of cycle %0d, expected %0d", name, value, edge_name,
                       cycle, expected);
  endtask

  task automatic report_misses(input string label);
    check(miss_reset == "", {label, ": ", miss_reset});
    check(miss_code == "", {label, ": ", miss_code});
    check(miss_ones == "", {label, ": ", miss_ones});
    check(miss_cal == "", {label, ": ", miss_cal});
    check(miss_conv == "", {label, ": ", miss_conv});
  endtask

  // Reset
  // rst_n falls and rises in the middle of phase 2, clear of both clock edges.
  task automatic restart();
    start = 1'b0;
    @(negedge clk);
    #250 rst_n = 1'b0;
    repeat (2) @(negedge clk);
    #250 rst_n = 1'b1;
  endtask

  task automatic abort(input string label);
    rst_n = 1'b0;
    start = 1'b0;
    #1;
    check(code === 5'b10000 && int_rst === 1'b0 && cal_done === 1'b0 && ones === 9'd0
          && conv_done === 1'b0,
          $sformatf("%s: outputs after rst_n code %b int_rst %b cal_done %b ones %0d conv_done %b",
                    label, code, int_rst, cal_done, ones, conv_done));
  endtask

  function automatic bit search_reset(input int cycle);
    return cycle >= FIRST_RESET && cycle < LAST_CLOSE && (cycle - FIRST_RESET) % STEP_CYCLES == 0;
  endfunction

  // Search
  // With abort_cycle set, the run stops in that cycle and asserts rst_n 100 ns
  // after its rising or its falling edge.
  int searched_code;

  task automatic run_search(input real electrode_ff, input real offset_mv, input string label,
                            input int abort_cycle = -1, input bit abort_in_phase1 = 1'b0);
    int closed;
    bit due;

    reference_search(electrode_ff, offset_mv);
    channel.electrode_ff = electrode_ff;
    channel.offset_mv = offset_mv;
    clear_misses();
    restart();

    for (int cycle = 0; cycle <= (abort_cycle < 0 ? LAST_CLOSE + 2 : abort_cycle - 1); cycle++) begin
      @(posedge clk);
      #10;
      due = search_reset(cycle);
      closed = 0;
      for (int step = 0; step < 5; step++)
        if (cycle > FIRST_CLOSE + step * STEP_CYCLES) closed = step + 1;
      compare(miss_reset, "int_rst", int_rst, due, cycle, "rising");
      compare(miss_code, "code", code, closed == 0 ? 16 : expected_code[closed-1], cycle, "rising");
      compare(miss_ones, "ones", ones, closed == 0 ? 0 : expected_ones[closed-1], cycle, "rising");
      compare(miss_cal, "cal_done", cal_done, closed == 5, cycle, "rising");
      compare(miss_conv, "conv_done", conv_done, 0, cycle, "rising");

      @(negedge clk);
      #10;
      closed = 0;
      for (int step = 0; step < 5; step++)
        if (cycle >= FIRST_CLOSE + step * STEP_CYCLES) closed = step + 1;
      compare(miss_reset, "int_rst", int_rst, due, cycle, "falling");
      compare(miss_code, "code", code, closed == 0 ? 16 : expected_code[closed-1], cycle, "falling");
      compare(miss_ones, "ones", ones, closed == 0 ? 0 : expected_ones[closed-1], cycle, "falling");
      compare(miss_cal, "cal_done", cal_done, closed == 5, cycle, "falling");
      compare(miss_conv, "conv_done", conv_done, 0, cycle, "falling");
    end

    if (abort_cycle >= 0) begin
      @(posedge clk);
      if (!abort_in_phase1) @(negedge clk);
      #100 abort(label);
    end else begin
      report_misses(label);
      check(code === expected_code[4],
            $sformatf("%s: search ends on code %0d, expected %0d", label, code, expected_code[4]));
      searched_code = code;
    end
  endtask

  // Conversion
  // Starts from READY. The start is sampled on the rising edge of cycle 0.
  // A second start can be raised over cycles start_from to start_until, and
  // one still high after the conversion begins the next one at cycle N + 2.
  task automatic run_conversion(input real residual_ff, input int cycles, input string label,
                                input int start_from = -1, input int start_until = -1,
                                input int abort_cycle = -1);
    int   expected;
    int   previous_ones;
    logic previous_done;
    int   done;
    int   reading_ones;
    bit   due;
    bit   again;

    expected = reference_ones(residual_ff, channel.offset_mv, cycles);
    previous_ones = ones;
    previous_done = conv_done;
    channel.electrode_ff = UNIT_FF * code + residual_ff;
    n_cycles = 9'(cycles);
    clear_misses();
    again = 1'b0;

    @(negedge clk);
    #250 start = 1'b1;

    for (int cycle = 0; cycle <= (abort_cycle < 0 ? cycles + 2 : abort_cycle - 1); cycle++) begin
      @(posedge clk);
      if (cycle == cycles + 2) again = start;
      #10;
      due = cycle == 0 || again;
      done = cycle == 0 ? previous_done : cycle > cycles + 1;
      compare(miss_reset, "int_rst", int_rst, due, cycle, "rising");
      compare(miss_conv, "conv_done", conv_done, done, cycle, "rising");
      compare(miss_ones, "ones", ones, cycle > cycles + 1 ? expected : previous_ones, cycle,
              "rising");
      compare(miss_code, "code", code, searched_code, cycle, "rising");
      compare(miss_cal, "cal_done", cal_done, 1, cycle, "rising");

      @(negedge clk);
      #10;
      done = cycle >= cycles + 1 && !(again && cycle == cycles + 2);
      compare(miss_reset, "int_rst", int_rst, due, cycle, "falling");
      compare(miss_conv, "conv_done", conv_done, done, cycle, "falling");
      compare(miss_ones, "ones", ones, cycle >= cycles + 1 ? expected : previous_ones, cycle,
              "falling");
      compare(miss_code, "code", code, searched_code, cycle, "falling");
      compare(miss_cal, "cal_done", cal_done, 1, cycle, "falling");
      if (cycle == cycles + 1) reading_ones = ones;

      // start for the next rising edge
      #240 start = cycle + 1 >= start_from && cycle + 1 <= start_until;
    end
    start = 1'b0;

    if (abort_cycle >= 0) begin
      @(posedge clk);
      #100 abort(label);
    end else begin
      report_misses(label);
      finish_conversion(residual_ff, cycles, label, expected, reading_ones, again);
    end
  endtask

  task automatic finish_conversion(input real residual_ff, input int cycles, input string label,
                                   input int expected, input int reading_ones, input bit again);
    real reading_ff;

    // Quantization
    // With no comparator offset the reading lies within CFB/N of the residual.
    // The bound does not rest on the reference loop.
    if (channel.offset_mv == 0.0 && cycles >= 96) begin
      reading_ff = FEEDBACK_FF * (2 * reading_ones - cycles + 1) / cycles;
      check(reading_ff - residual_ff <= FEEDBACK_FF / cycles
            && residual_ff - reading_ff <= FEEDBACK_FF / cycles,
            $sformatf("%s: reads %.2f fF from %0d ones against %.2f fF", label, reading_ff,
                      reading_ones, residual_ff));
    end

    // The conversion that a held start began
    if (again) begin
      clear_misses();
      for (int cycle = 1; cycle <= cycles + 2; cycle++) begin
        @(posedge clk);
        #10;
        compare(miss_reset, "int_rst", int_rst, 0, cycle, "rising");
        @(negedge clk);
        #10;
        compare(miss_conv, "conv_done", conv_done, cycle >= cycles + 1, cycle,
                "falling");
        compare(miss_ones, "ones", ones, cycle >= cycles + 1 ? expected : 9'(reading_ones), cycle,
                "falling");
      end
      report_misses({label, ", second conversion"});
    end
  endtask

  // Threshold sweep
  // The electrode moves across one code boundary in 1 fF steps with no
  // comparator offset, and the keep threshold must lie within 2 fF of r = 0.
  task automatic sweep_boundary(input int boundary);
    int    last_drop;
    int    first_keep;
    int    flips;
    bit    kept;
    bit    was_kept;
    real   threshold;
    string codes;
    last_drop = -6;
    first_keep = 6;
    flips = 0;
    was_kept = 1'b0;
    codes = "";
    for (int residual = -5; residual <= 5; residual++) begin
      run_search(UNIT_FF * boundary + residual, 0.0,
                 $sformatf("sweep at code %0d, r %0d fF", boundary, residual));
      codes = $sformatf("%s %0d", codes, searched_code);
      kept = searched_code >= boundary;
      if (kept && residual < first_keep) first_keep = residual;
      if (!kept) last_drop = residual;
      if (residual > -5 && kept != was_kept) flips++;
      was_kept = kept;
    end
    threshold = (last_drop + first_keep) / 2.0;
    check(flips == 1 && last_drop < first_keep && threshold >= -2.0 && threshold <= 2.0,
          $sformatf("sweep at code %0d: threshold not within 2 fF of r 0, codes from r -5 to 5 fF:%s",
                    boundary, codes));
  endtask

  // The search must ignore start, and a start held through it begins a
  // conversion as soon as it is done.
  task automatic restart_with_start();
    int conversion_cycle;
    int expected;
    reference_search(1550.0, 0.0);
    expected = reference_ones(1550.0 - UNIT_FF * expected_code[4], 0.0, 96);
    channel.electrode_ff = 1550.0;
    channel.offset_mv = 0.0;
    n_cycles = 9'd96;
    restart();
    start = 1'b1;
    clear_misses();
    conversion_cycle = -1;
    for (int cycle = 0; cycle <= LAST_CLOSE + 10 && conversion_cycle < 0; cycle++) begin
      @(posedge clk);
      #10;
      if (cycle <= LAST_CLOSE) compare(miss_reset, "int_rst", int_rst, search_reset(cycle), cycle, "rising");
      else if (int_rst === 1'b1) conversion_cycle = cycle;
    end
    start = 1'b0;
    check(miss_reset == "", {"start held through the search: ", miss_reset});
    check(conversion_cycle == LAST_CLOSE + 1 && code === expected_code[4],
          $sformatf("start held through the search: conversion reset in cycle %0d on code %0d, expected cycle %0d and code %0d",
                    conversion_cycle, code, LAST_CLOSE + 1, expected_code[4]));
    for (int cycle = 0; cycle < 98 && conv_done !== 1'b1; cycle++) begin
      @(negedge clk);
      #10;
    end
    check(conv_done === 1'b1 && ones === 9'(expected),
          $sformatf("start held through the search: conversion done %b with %0d ones, expected %0d",
                    conv_done, ones, expected));
    searched_code = code;
  endtask

  real   offsets_mv[3];
  real   threshold_ff;
  string side_name;
  real   residuals_ff[9];
  int    lengths[3];

  initial begin
    offsets_mv[0] = 0.0;
    offsets_mv[1] = -23.0;
    offsets_mv[2] = 23.0;
    residuals_ff[0] = -249.0;
    residuals_ff[1] = -180.5;
    residuals_ff[2] = -100.0;
    residuals_ff[3] = -1.0;
    residuals_ff[4] = 0.0;
    residuals_ff[5] = 1.0;
    residuals_ff[6] = 37.5;
    residuals_ff[7] = 100.0;
    residuals_ff[8] = 249.0;
    lengths[0] = 96;
    lengths[1] = 128;
    lengths[2] = 256;

    // Code boundaries
    // Every boundary at 1 fF either side of the reference threshold, which
    // the comparator offset moves by about 0.4 fF per mV.
    foreach (offsets_mv[o]) begin
      threshold_ff = reference_threshold(offsets_mv[o]);
      for (int boundary = 1; boundary <= 31; boundary++) begin
        for (int side = -1; side <= 1; side += 2) begin
          side_name = side > 0 ? "kept" : "dropped";
          reference_search(UNIT_FF * boundary + threshold_ff + side, offsets_mv[o]);
          check(expected_code[4] == (side > 0 ? boundary : boundary - 1),
                $sformatf("reference search at code %0d, offset %.0f mV, side %0d ends on %0d",
                          boundary, offsets_mv[o], side, expected_code[4]));
          run_search(UNIT_FF * boundary + threshold_ff + side, offsets_mv[o],
                     $sformatf("code %0d %s, offset %.0f mV", boundary, side_name,
                               offsets_mv[o]));
        end
      end
    end

    sweep_boundary(16);
    sweep_boundary(15);

    // Electrode range and beyond the array
    run_search(350.0, 0.0, "electrode 0.35 pF");
    run_search(1550.0, 0.0, "electrode 1.55 pF");
    run_search(2850.0, 0.0, "electrode 2.85 pF");
    run_search(20.0, 0.0, "electrode below the array");
    run_search(3400.0, 0.0, "electrode above the array");

    // Conversions
    run_search(1550.0, 0.0, "search before the conversions");
    foreach (lengths[l])
      foreach (residuals_ff[r])
        run_conversion(residuals_ff[r], lengths[l],
                       $sformatf("conversion of %0d cycles at r %.1f fF", lengths[l],
                                 residuals_ff[r]));
    run_conversion(60.0, 1, "conversion of 1 cycle");
    run_conversion(-60.0, 511, "conversion of 511 cycles");

    run_search(1550.0, 23.0, "search with 23 mV offset");
    foreach (lengths[l])
      run_conversion(37.5, lengths[l],
                     $sformatf("conversion of %0d cycles with 23 mV offset", lengths[l]));
    run_search(1550.0, 0.0, "search after the offset runs");

    // Start during a conversion
    run_conversion(37.5, 128, "start pulse in cycle 64 of a conversion", 64, 64);
    run_conversion(-37.5, 96, "start held from cycle 48 of a conversion", 48, 100);

    // Start held through the search
    restart_with_start();

    // Reset in every state
    run_search(1550.0, 0.0, "reset in SETTLE", 2);
    run_search(1234.0, 0.0, "search after reset in SETTLE");
    for (int step = 0; step < 5; step++) begin
      run_search(1550.0, 0.0, $sformatf("reset in search step %0d", step),
                 FIRST_RESET + step * STEP_CYCLES + 9, step % 2);
      run_search(2345.0 - 300.0 * step, 0.0,
                 $sformatf("search after reset in search step %0d", step));
    end
    run_search(1550.0, 0.0, "reset in the reset cycle of search step 2",
               FIRST_RESET + 2 * STEP_CYCLES, 1'b1);
    run_search(777.0, 0.0, "search after reset in a reset cycle");
    repeat (10) @(posedge clk);
    #100 abort("reset in READY");
    run_search(1850.0, 0.0, "search after reset in READY");
    run_conversion(37.5, 128, "reset in CONVERT", -1, -1, 60);
    run_search(1450.0, 0.0, "search after reset in CONVERT");
    run_conversion(-80.0, 96, "conversion after reset in CONVERT");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // Time limit
  initial begin
    #100ms;
    $display("FAIL the testbench ran past its time limit");
    $fatal(1);
  end

endmodule
