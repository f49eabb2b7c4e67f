// ==============================================================================
// model_wake_tb.sv  wake-up of the real-number model, fast charge or not
// ==============================================================================

`timescale 1ns/1ps

module model_wake_tb;

  logic en_a = 1'b0;
  logic fc   = 1'b0;
  real  freq_hz = 5e9;
  real  gain_db, gain_final_db, nf_db, supply_ua;

  nailna_model dut (
    .en_a          (en_a),
    .fc            (fc),
    .freq_hz       (freq_hz),
    .gain_db       (gain_db),
    .gain_final_db (gain_final_db),
    .nf_db         (nf_db),
    .supply_ua     (supply_ua)
  );

  // Two enables from power-down: the first with 100 ns of fast charge, the
  // second without. Each gap is read 100 ns and 200 ns after its enable.
  initial begin
    #10;
    $display("off_gain_db = %.6f", gain_db);
    $display("off_supply_ua = %.6f", supply_ua);
    en_a = 1'b1;
    fc   = 1'b1;
    #5;
    $display("early_gain_db = %.6f", gain_db);
    #95;
    $display("fast_gap_100_db = %.6f", gain_final_db - gain_db);
    fc = 1'b0;
    #100;
    $display("fast_gap_200_db = %.6f", gain_final_db - gain_db);
    en_a = 1'b0;
    #10;
    $display("down_gain_db = %.6f", gain_db);
    en_a = 1'b1;
    #100;
    $display("slow_gap_100_db = %.6f", gain_final_db - gain_db);
    #100;
    $display("slow_gap_200_db = %.6f", gain_final_db - gain_db);
    $finish;
  end

endmodule
