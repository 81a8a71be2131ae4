// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 100.0;
  localparam real HIGH_TIME = 40.0;
  localparam real STAGE2_DELAY = 12.0;
  localparam real FIRST_QUENCH_MIN = 200.0;
  localparam real FIRST_QUENCH_MAX = 300.0;

  logic en;
  logic clk_q = 1'b0;
  logic q1_delayed;
  logic bias_en, q1, q2, settle, rx_ready;

  int failures = 0;
  int unknown_outputs = 0;
  realtime clock_rise_time = 0;
  realtime clock_fall_time = 0;
  realtime q1_rise_time = 0;
  realtime ready_rise_time = 0;
  int q1_pulses = 0;
  bit reset_done = 1'b0;
  real phases[] = '{5.0, 0.5, 20.0, 39.5, 40.5, 60.0, 99.5};

  pq_sequencer dut (
    .en         (en),
    .clk_q      (clk_q),
    .q1_delayed (q1_delayed),
    .bias_en    (bias_en),
    .q1         (q1),
    .q2         (q2),
    .settle     (settle),
    .rx_ready   (rx_ready)
  );

  // Model the delay line
  assign #(STAGE2_DELAY) q1_delayed = q1;

  // Run the quench clock
  initial begin
    #(PERIOD);
    forever begin
      clk_q = 1'b1;
      clock_rise_time = $realtime;
      #(HIGH_TIME);
      clk_q = 1'b0;
      clock_fall_time = $realtime;
      #(PERIOD - HIGH_TIME);
    end
  end

  task automatic fail(input string message);
    failures++;
    $display("sequencer_tb: FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // Check that q1 starts on a clock edge and runs full length unless enable drops
  always @(posedge q1) begin
    q1_rise_time = $realtime;
    q1_pulses++;
    if ($realtime != clock_rise_time)
      fail("q1 rose away from a clk_q rising edge");
  end

  always @(negedge q1) begin
    if (en && $realtime - q1_rise_time != HIGH_TIME)
      fail($sformatf("q1 pulse of %0.1f ns", $realtime - q1_rise_time));
  end

  always @(posedge rx_ready) begin
    ready_rise_time = $realtime;
    if ($realtime != clock_fall_time)
      fail("rx_ready rose away from a clk_q falling edge");
  end

  // Check the combinational outputs on every change
  always @(en, clk_q, q1, q1_delayed, rx_ready) begin
    #0.001;
    if (reset_done)
      check_known("after reset");
    if (q2 !== (q1 & q1_delayed))
      fail("q2 differs from q1 & q1_delayed");
    if (bias_en !== en)
      fail("bias_en differs from en");
    if (settle !== (en & ~rx_ready))
      fail("settle differs from en & ~rx_ready");
  end

  // Count outputs that are not 0 or 1
  task automatic check_known(input string when);
    logic [4:0] outputs;
    outputs = {bias_en, q1, q2, settle, rx_ready};
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if ($isunknown(outputs[bit_index]))
        unknown_outputs++;
    if ($isunknown(outputs))
      fail($sformatf("unknown output %b %s", outputs, when));
  endtask

  task automatic check_cleared(input string when);
    check_known(when);
    if ({bias_en, q1, q2, settle, rx_ready} !== 5'b0)
      fail($sformatf("outputs %b not cleared %s", {bias_en, q1, q2, settle, rx_ready}, when));
  endtask

  // Wake up at a given phase after a clk_q rising edge and check the sequence
  task automatic wake_up(input real phase);
    realtime enable_time;
    int pulses_before;

    @(posedge clk_q);
    #(phase);
    en = 1'b1;
    enable_time = $realtime;
    #0.001;
    if (bias_en !== 1'b1 || settle !== 1'b1 || rx_ready !== 1'b0 || q1 !== 1'b0)
      fail("bias_en and settle not alone after en");

    wait (q1 === 1'b1);
    $display("sequencer_tb: phase %0.1f ns, first quench %0.1f ns, rx_ready %0.1f ns after en",
             phase, $realtime - enable_time, ready_rise_time - enable_time);
    if ($realtime - enable_time > FIRST_QUENCH_MAX || $realtime - enable_time < FIRST_QUENCH_MIN)
      fail($sformatf("first quench %0.1f ns after en", $realtime - enable_time));
    if (settle !== 1'b0 || rx_ready !== 1'b1)
      fail("settle or rx_ready wrong once quenching runs");

    // Let it run and count pulses
    pulses_before = q1_pulses;
    #(5 * PERIOD + 1);
    if (q1_pulses - pulses_before != 5)
      fail($sformatf("%0d q1 pulses in 5 periods", q1_pulses - pulses_before));
  endtask

  // Drop enable at a given phase and check the asynchronous clear
  task automatic power_down(input real phase);
    int pulses_before;

    @(posedge clk_q);
    #(phase);
    en = 1'b0;
    #0.001;
    check_cleared($sformatf("just after en fell at phase %0.1f ns", phase));

    pulses_before = q1_pulses;
    #(3 * PERIOD);
    if (q1_pulses != pulses_before)
      fail("q1 pulsed while en was low");
    check_cleared("after three periods with en low");
  endtask

  initial begin
    // Reset from an unknown state
    $display("sequencer_tb: reset from unknown state");
    en = 1'bx;
    #(2.5 * PERIOD);
    en = 1'b0;
    #1;
    check_cleared("after reset");
    reset_done = 1'b1;

    // Wake up and power down at every phase
    foreach (phases[index]) begin
      $display("sequencer_tb: wake-up at phase %0.1f ns", phases[index]);
      wake_up(phases[index]);
      power_down(phases[(index + 3) % phases.size()]);
    end

    // Drop enable inside the synchroniser, before the first quench
    $display("sequencer_tb: enable pulse shorter than the synchroniser");
    @(posedge clk_q);
    #5;
    en = 1'b1;
    #150;
    en = 1'b0;
    #0.001;
    check_cleared("after a short enable");
    #(3 * PERIOD);
    check_cleared("three periods after a short enable");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    // Report only, for sign-off, which judges the printed counts
    if (failures != 0 && !$test$plusargs("report_only"))
      $fatal(1, "sequencer_tb: %0d failures", failures);
    if (failures == 0)
      $display("sequencer_tb: PASS");
    $finish;
  end

endmodule
