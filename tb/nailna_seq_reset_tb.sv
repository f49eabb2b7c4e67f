// ==============================================================================
// nailna_seq_reset_tb.sv  unknown-output check of the sequencer after reset
// ==============================================================================

`timescale 1ns / 1ps

module nailna_seq_reset_tb;

  localparam real PERIOD      = 31.25;
  localparam int  MAX_REPORTS = 20;

  logic clk = 1'b0;
  logic rst_n;
  logic en;
  wire  en_a;
  wire  fc;
  wire  ready;

  int unknown_outputs = 0;
  int samples         = 0;

  nailna_seq dut (
    .clk   (clk),
    .rst_n (rst_n),
    .en    (en),
    .en_a  (en_a),
    .fc    (fc),
    .ready (ready)
  );

  // Clock
  always #(PERIOD / 2) clk = ~clk;

  // Sampling
  // Outputs are sampled a quarter period after every clk edge. The reduction
  // XOR is X for any X or Z bit; $isunknown is avoided because Icarus reports
  // a concatenation of known wires as unknown.
  task automatic observe(input string state, input int cycles);
    repeat (2 * cycles) begin
      @(clk);
      #(PERIOD / 4);
      samples++;
      if ((^{en_a, fc, ready}) === 1'bx) begin
        unknown_outputs++;
        if (unknown_outputs <= MAX_REPORTS)
          $display("unknown output at %0.3f ns (%s): en_a fc ready are %b%b%b",
                   $realtime, state, en_a, fc, ready);
      end
    end
  endtask

  // Sequence
  // The inputs leave X just after time zero, so the asynchronous clear is
  // seen as an edge and not lost in the start-up race.
  initial begin
    #0.001;
    rst_n = 1'b0;
    en    = 1'b0;
    observe("rst_n low, en low", 4);

    en = 1'b1;
    observe("rst_n low, en high", 4);

    rst_n = 1'b1;
    observe("running", 12);

    en = 1'b0;
    observe("rst_n high, en low", 4);

    en = 1'b1;
    observe("running again", 4);

    rst_n = 1'b0;
    observe("rst_n low while enabled", 4);

    if (samples == 0)
      $fatal(1, "no samples taken");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
