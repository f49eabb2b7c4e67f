// ==============================================================================
// nailna_band_tb.sv  model gain and noise figure across the band
// ==============================================================================

`timescale 1ns / 1ps

module nailna_band_tb;

  localparam real FREQ_START = 3.5e9;
  localparam real FREQ_STOP  = 7.0e9;
  localparam int  POINTS     = 71;

  logic en_a    = 1'b0;
  logic fc      = 1'b0;
  real  freq_hz = FREQ_START;
  real  gain_db;
  real  gain_final_db;
  real  nf_db;
  real  supply_ua;

  nailna_model amplifier (
    .en_a          (en_a),
    .fc            (fc),
    .freq_hz       (freq_hz),
    .gain_db       (gain_db),
    .gain_final_db (gain_final_db),
    .nf_db         (nf_db),
    .supply_ua     (supply_ua)
  );

  real gain_min = 1.0e9;
  real gain_max = -1.0e9;
  real nf_max   = -1.0e9;

  initial begin
    #10;
    en_a = 1'b1;
    fc   = 1'b1;
    #100;
    fc = 1'b0;
    #5000;

    $display("freq_ghz gain_db nf_db");
    for (int index = 0; index < POINTS; index++) begin
      freq_hz = FREQ_START + (FREQ_STOP - FREQ_START) * index / (POINTS - 1);
      #1;
      $display("%0.3f %0.4f %0.4f", freq_hz / 1.0e9, gain_db, nf_db);
      if (gain_db < gain_min) gain_min = gain_db;
      if (gain_db > gain_max) gain_max = gain_db;
      if (nf_db > nf_max)     nf_max   = nf_db;
    end

    $display("gain_min_db = %0.3f", gain_min);
    $display("gain_max_db = %0.3f", gain_max);
    $display("nf_max_db = %0.3f", nf_max);
    $display("supply_ma = %0.3f", supply_ua / 1000.0);
    $finish;
  end

endmodule
