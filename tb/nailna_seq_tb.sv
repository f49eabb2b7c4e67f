// ==============================================================================
// nailna_seq_tb.sv  self-checking sequencer testbench around the model
// ==============================================================================

`timescale 1ns / 1ps

module nailna_seq_tb;

  localparam real PERIOD      = 31.25;
  localparam real SETTLE      = 0.1;
  localparam real TOLERANCE   = 0.01;
  localparam int  FC_EDGES    = 4;
  localparam int  READY_EDGES = 7;
  localparam int  MAX_EDGES   = 15;
  localparam int  MAX_REPORTS = 20;
  localparam real TONE_HZ     = 5.0e9;
  localparam real FLOOR_DB    = -100.0;

  logic clk = 1'b0;
  logic rst_n;
  logic en;
  wire  en_a;
  wire  fc;
  wire  ready;
  real  freq_hz = TONE_HZ;
  real  gain_db;
  real  gain_final_db;
  real  nf_db;
  real  supply_ua;

  int failures     = 0;
  int checks       = 0;
  int wakes        = 0;
  int power_checks = 0;

  nailna_seq dut (
    .clk   (clk),
    .rst_n (rst_n),
    .en    (en),
    .en_a  (en_a),
    .fc    (fc),
    .ready (ready)
  );

  nailna_model amplifier (
    .en_a          (en_a),
    .fc            (fc),
    .freq_hz       (freq_hz),
    .gain_db       (gain_db),
    .gain_final_db (gain_final_db),
    .nf_db         (nf_db),
    .supply_ua     (supply_ua)
  );

  // Clock
  always #(PERIOD / 2) clk = ~clk;

  // ----------------------------------------------------------------------------
  // Reference model
  // ----------------------------------------------------------------------------
  // Rising clk edges are counted while en and rst_n are both high, and the
  // first rising edge after enable is edge 1.

  wire enabled = en & rst_n;
  int  edges   = 0;

  always @(posedge clk or negedge enabled)
    if (!enabled)               edges <= 0;
    else if (edges < MAX_EDGES) edges <= edges + 1;

  wire expected_en_a  = enabled;
  wire expected_fc    = enabled && (edges < FC_EDGES);
  wire expected_ready = enabled && (edges >= READY_EDGES);

  // ----------------------------------------------------------------------------
  // Checker
  // ----------------------------------------------------------------------------
  // Outputs are compared a short settle time after every input or output edge.

  task automatic fail(input string message);
    failures++;
    if (failures <= MAX_REPORTS)
      $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  task automatic compare();
    checks++;
    if ({en_a, fc, ready} !== {expected_en_a, expected_fc, expected_ready})
      fail($sformatf("en_a fc ready are %b%b%b, model gives %b%b%b after %0d edges",
                     en_a, fc, ready, expected_en_a, expected_fc, expected_ready, edges));
  endtask

  always @(clk or en or rst_n or en_a or fc or ready)
    fork
      begin
        #(SETTLE);
        compare();
        check_power();
      end
    join_none

  // ----------------------------------------------------------------------------
  // Delay monitors
  // ----------------------------------------------------------------------------

  real t_rise       = 0.0;
  real t_enable     = 0.0;
  real t_fc_low     = -1.0;
  real t_ready_high = -1.0;

  always @(posedge clk)   t_rise       = $realtime;
  always @(negedge fc)    t_fc_low     = $realtime;
  always @(posedge ready) t_ready_high = $realtime;

  function automatic real distance(input real a, input real b);
    return (a > b) ? a - b : b - a;
  endfunction

  // ----------------------------------------------------------------------------
  // Model power state
  // ----------------------------------------------------------------------------
  // With en_a low the model must draw the parameter set's powered-down current
  // with its gain at the floor. With ready high it must draw at least 90% of
  // the way to the active current, which the hand-written set reaches within
  // six clock periods. Between the two the bias is settling and is not judged.

  real idle_ua;
  real active_ua;

  task automatic check_power();
    if (en_a === 1'b0) begin
      power_checks++;
      if (supply_ua != idle_ua || gain_db != FLOOR_DB)
        fail($sformatf("model draws %0.3f uA with gain %0.3f dB while en_a is low, expected %0.3f uA",
                       supply_ua, gain_db, idle_ua));
    end else if (ready === 1'b1) begin
      power_checks++;
      if (!(supply_ua >= idle_ua + 0.9 * (active_ua - idle_ua) && supply_ua <= active_ua)
          || !(gain_db > FLOOR_DB))
        fail($sformatf("model draws %0.3f uA with gain %0.3f dB at ready, active is %0.3f uA",
                       supply_ua, gain_db, active_ua));
    end
  endtask

  // ----------------------------------------------------------------------------
  // Stimulus helpers
  // ----------------------------------------------------------------------------

  task automatic after_rise(input real delay);
    @(posedge clk);
    #(delay);
  endtask

  task automatic disable_for(input real duration);
    en = 1'b0;
    #(duration);
  endtask

  // Raise en (or release rst_n with en already high), then check the fc and
  // ready delays against the phase of the next rising clk edge.
  task automatic wake(input string name, input bit by_reset);
    real lead;
    real fc_time;
    real ready_time;

    lead         = PERIOD - ($realtime - t_rise);
    t_fc_low     = -1.0;
    t_ready_high = -1.0;
    t_enable     = $realtime;
    if (by_reset) rst_n = 1'b1;
    else          en    = 1'b1;

    #(lead + READY_EDGES * PERIOD);
    fc_time    = t_fc_low - t_enable;
    ready_time = t_ready_high - t_enable;

    if (t_fc_low < 0.0 || distance(fc_time, lead + (FC_EDGES - 1) * PERIOD) > TOLERANCE)
      fail($sformatf("%s: fc fell %0.3f ns after enable, expected %0.3f ns",
                     name, fc_time, lead + (FC_EDGES - 1) * PERIOD));
    if (t_ready_high < 0.0 || distance(ready_time, lead + (READY_EDGES - 1) * PERIOD) > TOLERANCE)
      fail($sformatf("%s: ready rose %0.3f ns after enable, expected %0.3f ns",
                     name, ready_time, lead + (READY_EDGES - 1) * PERIOD));

    if (name != "")
      $display("%s: fc high for %0.2f ns, ready after %0.2f ns", name, fc_time, ready_time);
    wakes++;
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  real widths [4] = '{5.0, 10.0, 20.0, 30.0};
  real phases [2] = '{8.0, PERIOD / 2 + 4.0};

  initial begin
    if (!$value$plusargs("idle_ua=%f", idle_ua) || !$value$plusargs("active_ua=%f", active_ua))
      $fatal(1, "no +idle_ua= or +active_ua=");
    if (!(active_ua > idle_ua && idle_ua >= 0.0))
      $fatal(1, "active current %0.3f uA must exceed idle current %0.3f uA", active_ua, idle_ua);

    // Power-on reset
    // The inputs leave X just after time zero, so the asynchronous clear is
    // seen as an edge and not lost in the start-up race.
    #0.001;
    rst_n = 1'b0;
    en    = 1'b0;
    #(3 * PERIOD);
    rst_n = 1'b1;
    #(2 * PERIOD);

    // Enable around the clock edges
    after_rise(PERIOD - 1.0);
    wake("enable 1 ns ahead of a rising edge", 1'b0);
    disable_for(3 * PERIOD);

    after_rise(1.0);
    wake("enable 1 ns after a rising edge", 1'b0);
    disable_for(3 * PERIOD);

    after_rise(PERIOD / 2 - 1.0);
    wake("enable 1 ns before a falling edge", 1'b0);
    disable_for(3 * PERIOD);

    // Phase sweep in 0.25 ns steps
    for (int step = 1; step < 125; step++) begin
      after_rise(0.25 * step);
      wake("", 1'b0);
      disable_for(2 * PERIOD);
    end

    // Short en low pulses at every count value
    foreach (widths[w])
      foreach (phases[p])
        for (int count = 0; count < 10; count++) begin
          after_rise(5.0);
          en = 1'b1;
          if (count == 0) begin
            #(phases[p] - 5.0);
          end else begin
            repeat (count) @(posedge clk);
            #(phases[p]);
          end
          en = 1'b0;
          #(widths[w]);
          wake("", 1'b0);
          disable_for(2 * PERIOD);
        end

    // en falling mid-count
    for (int count = 1; count < 9; count++) begin
      after_rise(5.0);
      en = 1'b1;
      repeat (count) @(posedge clk);
      #(10.0);
      disable_for(3 * PERIOD);
      after_rise(12.0);
      wake("", 1'b0);
      disable_for(2 * PERIOD);
    end

    // rst_n asserted while enabled
    foreach (widths[w])
      for (int count = 1; count < 10; count += 2) begin
        after_rise(5.0);
        en = 1'b1;
        repeat (count) @(posedge clk);
        #(10.0);
        rst_n = 1'b0;
        #(widths[w]);
        wake("", 1'b1);
        disable_for(2 * PERIOD);
      end

    // Two bursts
    after_rise(7.0);
    wake("first burst", 1'b0);
    #(200.0);
    disable_for(200.0);
    after_rise(20.0);
    wake("second burst", 1'b0);
    #(200.0);
    disable_for(3 * PERIOD);

    if (checks == 0 || wakes == 0 || power_checks == 0)
      $fatal(1, "%0d checks, %0d wakes and %0d power checks ran", checks, wakes, power_checks);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
