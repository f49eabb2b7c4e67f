// ==============================================================================
// nailna_wake_phases_tb.sv  wake-up over many enable phases, on the model
// ==============================================================================

`timescale 1ns / 1ps

module nailna_wake_phases_tb;

  localparam real PERIOD    = 31.25;
  localparam real TONE_HZ   = 5.0e9;
  localparam real READY_MAX = 300.0;
  localparam real GAIN_STEP = 0.5;

  logic clk   = 1'b0;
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

  always #(PERIOD / 2) clk = ~clk;

  // ----------------------------------------------------------------------------
  // Phase sweep
  // ----------------------------------------------------------------------------
  // The phase is the time from the last rising clk edge to the rise of en.
  // Every phase starts from the powered-down state held for 500 ns.

  int  phases = 1000;
  real ready_min   = 1.0e9;
  real ready_max   = 0.0;
  real step_max    = 0.0;
  real phase_worst = 0.0;
  int  misses      = 0;

  initial begin
    real phase;
    real t_enable;
    real t_ready;
    real step;

    void'($value$plusargs("phases=%d", phases));
    if (phases < 1)
      $fatal(1, "phases must be at least 1");

    // The inputs leave X just after time zero, so the asynchronous clear is
    // seen as an edge and not lost in the start-up race.
    #0.001;
    rst_n = 1'b0;
    en    = 1'b0;
    #(3 * PERIOD);
    rst_n = 1'b1;

    $display("phase_ns t_ready_ns gain_step_db");
    for (int index = 0; index < phases; index++) begin
      phase = PERIOD * index / phases;
      en = 1'b0;
      #500.0;
      @(posedge clk);
      #(phase);
      en       = 1'b1;
      t_enable = $realtime;

      fork : wait_ready
        @(posedge ready);
        #(2 * READY_MAX);
      join_any
      disable wait_ready;

      if (ready !== 1'b1) begin
        misses++;
        $display("%0.4f none none", phase);
        continue;
      end
      t_ready = $realtime - t_enable;
      #0.1;
      step = gain_db - gain_final_db;
      step = step < 0.0 ? -step : step;
      $display("%0.4f %0.3f %0.4f", phase, t_ready, step);

      if (t_ready < ready_min) ready_min = t_ready;
      if (t_ready > ready_max) ready_max = t_ready;
      if (step > step_max) begin
        step_max    = step;
        phase_worst = phase;
      end
      if (t_ready > READY_MAX || step > GAIN_STEP)
        misses++;
    end

    $display("phases = %0d", phases);
    $display("t_ready_min_ns = %0.3f", ready_min);
    $display("t_ready_max_ns = %0.3f", ready_max);
    $display("gain_step_max_db = %0.4f", step_max);
    $display("gain_step_worst_phase_ns = %0.4f", phase_worst);
    $display("misses = %0d", misses);
    $finish;
  end

endmodule
