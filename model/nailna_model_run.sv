// ==============================================================================
// nailna_model_run.sv  prints the model's figures for the model bench
// ==============================================================================

`timescale 1ns/1ps

module nailna_model_run;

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

  task automatic report(input real frequency, input string tag);
    freq_hz = frequency;
    #1;
    $display("gain_%s_db = %.6f", tag, gain_final_db);
    $display("nf_%s_db = %.6f", tag, nf_db);
  endtask

  // Enable with a 100 ns fast charge, then wait for the bias to settle.
  initial begin
    #10;
    $display("ipd_ua = %.6f", supply_ua);
    en_a = 1'b1;
    fc   = 1'b1;
    #100;
    fc = 1'b0;
    #5000;
    $display("settled_gap_db = %.6f", gain_final_db - gain_db);
    $display("supply_ua = %.6f", supply_ua);
    report(3.5e9, "3g5");
    report(5.0e9, "5g");
    report(7.0e9, "7g");
    $finish;
  end

endmodule
