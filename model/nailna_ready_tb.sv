// ==============================================================================
// nailna_ready_tb.sv  model gain at READY over enable phases
// ==============================================================================

`timescale 1ns / 1ps

module nailna_ready_tb;

  localparam real PERIOD    = 31.25;
  localparam real TONE_HZ   = 5.0e9;
  localparam real READY_MAX = 300.0;
  localparam real OFF_TIME  = 3 * PERIOD;
  localparam real SETTLE    = 0.1;
  localparam int  MAX_LEADS = 1000;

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
  // Enable leads
  // ----------------------------------------------------------------------------
  // One lead a line, in ns: the time from the rise of en to the next rising
  // clk edge, above 0 and below one period so that en never meets the edge.

  real leads [0:MAX_LEADS-1];
  int  lead_count = 0;

  task automatic read_leads();
    string path, line, rest;
    int    handle, count, number;
    real   value;
    if (!$value$plusargs("leads=%s", path))
      $fatal(1, "nailna_ready_tb: no +leads=PATH");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "nailna_ready_tb: cannot open %s", path);
    number = 0;
    while (!$feof(handle)) begin
      line = "";
      if ($fgets(line, handle) == 0) continue;
      number++;
      while (line.len() > 0 && (line[line.len()-1] == "\n" || line[line.len()-1] == " "))
        line = line.substr(0, line.len() - 2);
      if (line.len() == 0) continue;
      rest  = "";
      count = $sscanf(line, "%f %s", value, rest);
      if (count != 1 || !(value > 0.0 && value < PERIOD))
        $fatal(1, "nailna_ready_tb: %s line %0d is not a lead between 0 and %0.2f ns: '%s'",
               path, number, PERIOD, line);
      if (lead_count == MAX_LEADS)
        $fatal(1, "nailna_ready_tb: %s has more than %0d leads", path, MAX_LEADS);
      leads[lead_count] = value;
      lead_count++;
    end
    $fclose(handle);
    if (lead_count == 0)
      $fatal(1, "nailna_ready_tb: %s holds no lead", path);
  endtask

  // ----------------------------------------------------------------------------
  // Wakes
  // ----------------------------------------------------------------------------
  // Every wake starts from power-down. The gain is read just after READY
  // rises. The model's outputs may lag by up to its 1 ns update, which reads
  // the bias less settled and the gap larger.

  real gap_max   = -1.0;
  real gap_lead  = 0.0;
  int  wakes     = 0;

  initial begin
    real t_enable;
    real t_ready;
    real gap;

    read_leads();

    // The inputs leave X just after time zero, so the asynchronous clear is
    // seen as an edge and not lost in the start-up race.
    #0.001;
    rst_n = 1'b0;
    en    = 1'b0;
    #(3 * PERIOD);
    rst_n = 1'b1;

    $display("lead_ns t_ready_ns gap_db");
    for (int index = 0; index < lead_count; index++) begin
      en = 1'b0;
      #(OFF_TIME);
      @(posedge clk);
      #(PERIOD - leads[index]);
      en       = 1'b1;
      t_enable = $realtime;

      fork : wait_ready
        @(posedge ready);
        #(READY_MAX);
      join_any
      disable wait_ready;
      if (ready !== 1'b1)
        $fatal(1, "nailna_ready_tb: no READY within %0.1f ns at a lead of %0.3f ns",
               READY_MAX, leads[index]);

      t_ready = $realtime - t_enable;
      #(SETTLE);
      gap = gain_db - gain_final_db;
      gap = gap < 0.0 ? -gap : gap;
      if (!(gap == gap))
        $fatal(1, "nailna_ready_tb: gain at READY is not a number");
      $display("%0.4f %0.3f %0.5f", leads[index], t_ready, gap);
      if (gap > gap_max) begin
        gap_max  = gap;
        gap_lead = leads[index];
      end
      wakes++;
    end

    $display("ready_wakes = %0d", wakes);
    $display("ready_gap_db = %0.5f", gap_max);
    $display("ready_gap_lead_ns = %0.4f", gap_lead);
    $finish;
  end

endmodule
