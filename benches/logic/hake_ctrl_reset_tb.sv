`timescale 1ns / 1ps

// Reset test of hake_ctrl: no output may be unknown once rst_n has been asserted

module hake_ctrl_reset_tb;

  logic       clk;
  logic       rst_n;
  logic       start;
  logic [8:0] n_cycles;
  logic       channel_bit;
  logic       bit_in;
  logic [4:0] code;
  logic       int_rst;
  logic       cal_done;
  logic [8:0] ones;
  logic       conv_done;

  // BIT carries no decision until the channel's first integrator reset
  logic       blind = 1'b1;
  assign bit_in = blind ? 1'bx : channel_bit;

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
      .bit_out(channel_bit)
  );

  // Power-up
  // Every input is unknown. The clock starts 300 ns in and rises at 800 ns.
  initial begin
    clk = 1'bx;
    #300 clk = 1'b0;
    forever #500 clk = ~clk;
  end

  always @(negedge clk)
    if (blind && int_rst === 1'b1) blind <= #5 1'b0;

  // Unknown outputs, counted once for each output and reset case
  string label = "power-up";
  bit    watching = 1'b0;
  bit    seen[5];
  int    unknown_outputs = 0;

  task automatic note(input int index, input string name, input logic [8:0] value, input bit bad);
    if (bad && !seen[index]) begin
      seen[index] = 1'b1;
      unknown_outputs++;
      $display("UNKNOWN %s: %s %b at %0d ns", label, name, value, $time);
    end
  endtask

  task automatic sample();
    note(0, "code", code, $isunknown(code));
    note(1, "int_rst", int_rst, $isunknown(int_rst));
    note(2, "cal_done", cal_done, $isunknown(cal_done));
    note(3, "ones", ones, $isunknown(ones));
    note(4, "conv_done", conv_done, $isunknown(conv_done));
  endtask

  always @(clk) if (watching) #10 sample();

  // Integrator resets since the last release, which tell the state reached
  int pulses = 0;
  always @(posedge int_rst) pulses++;

  // Mid-run reset
  // rst_n is asserted with every input but the clock made unknown, and the
  // inputs stay unknown after the release for as long as the controller must
  // ignore them. A run that missed the state it aims at leaves that state's
  // reset untested, so it stops the test without a figure.
  task automatic assert_reset(input string name, input int expected_pulses);
    if (pulses != expected_pulses) begin
      $display("FAIL %s: reached after %0d integrator resets, expected %0d", name, pulses,
               expected_pulses);
      $fatal(1);
    end
    label = name;
    foreach (seen[i]) seen[i] = 1'b0;
    rst_n = 1'b0;
    start = 1'bx;
    n_cycles = 'x;
    blind = 1'b1;
    #1 sample();
  endtask

  task automatic release_reset();
    repeat (2) @(negedge clk);
    #250 rst_n = 1'b1;
    pulses = 0;
  endtask

  // Run from the release for a number of rising edges
  task automatic run(input int cycles);
    repeat (cycles) @(posedge clk);
  endtask

  task automatic run_to_pulse(input int count);
    for (int cycle = 0; cycle < 200 && pulses < count; cycle++) begin
      @(posedge clk);
      #10;
    end
    if (pulses < count) begin
      $display("FAIL %s: integrator reset %0d never came", label, count);
      $fatal(1);
    end
  endtask

  task automatic run_to_ready();
    for (int cycle = 0; cycle < 200 && cal_done !== 1'b1; cycle++) begin
      @(negedge clk);
      #10;
    end
    if (cal_done !== 1'b1) begin
      $display("FAIL %s: the search did not finish", label);
      $fatal(1);
    end
    start = 1'b0;
  endtask

  task automatic begin_conversion();
    @(negedge clk);
    n_cycles = 9'd96;
    #250 start = 1'b1;
    @(negedge clk);
    #250 start = 1'b0;
  endtask

  initial begin
    rst_n = 1'bx;
    start = 1'bx;
    n_cycles = 'x;
    channel.electrode_ff = 1550.0;

    #1 rst_n = 1'b0;
    #200 sample();
    watching = 1'b1;
    release_reset();

    run(3);
    #100 assert_reset("reset in SETTLE", 0);
    release_reset();

    for (int step = 0; step < 5; step++) begin
      run_to_pulse(step + 1);
      run(8);
      #100 assert_reset($sformatf("reset in search step %0d", step), step + 1);
      release_reset();
    end

    run_to_pulse(3);
    #90 assert_reset("reset in the reset cycle of search step 2", 3);
    release_reset();

    run_to_ready();
    run(4);
    #100 assert_reset("reset in READY", 5);
    release_reset();

    run_to_ready();
    begin_conversion();
    run(40);
    #100 assert_reset("reset in CONVERT", 6);
    release_reset();

    // A whole search and conversion after the last reset
    run_to_ready();
    begin_conversion();
    for (int cycle = 0; cycle < 100 && conv_done !== 1'b1; cycle++) begin
      @(negedge clk);
      #10;
    end
    run(2);
    if (conv_done !== 1'b1) begin
      $display("FAIL %s: the conversion did not finish", label);
      $fatal(1);
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  // Time limit
  initial begin
    #10ms;
    $display("FAIL the reset test ran past its time limit");
    $fatal(1);
  end

endmodule
