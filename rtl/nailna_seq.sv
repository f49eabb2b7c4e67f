// ==============================================================================
// nailna_seq.sv  fast-charge and ready sequencer for the LNA
// ==============================================================================

module nailna_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  output logic en_a,
  output logic fc,
  output logic ready
);

  localparam int FC_COUNT    = 2;
  localparam int READY_COUNT = 5;
  localparam int COUNT_WIDTH = $clog2(READY_COUNT + 1);

  logic                   gclk;
  logic                   clear_n;
  logic [1:0]             sync;
  logic [COUNT_WIDTH-1:0] count;
  logic                   fc_done;
  logic                   ready_q;

  // Clear and analog enable
  assign clear_n = en & rst_n;

  nailna_seq_buffer u_enable_buffer (
    .a (clear_n),
    .y (en_a)
  );

  // Clock gate
  // The gate works on the clear, so the gated clock idles high while en or
  // rst_n is low and the flops do not toggle while they are powered down or
  // held in reset. The rise of the clear can never make a rising edge, so the
  // first edge counted is always the next rising edge of clk.
  nailna_seq_clock_gate u_clock_gate (
    .clk  (clk),
    .en   (clear_n),
    .gclk (gclk)
  );

  // Reset synchroniser
  always_ff @(posedge gclk or negedge clear_n)
    if (!clear_n) sync <= '0;
    else          sync <= {sync[0], 1'b1};

  // Edge counter
  always_ff @(posedge gclk or negedge clear_n)
    if (!clear_n) begin
      count   <= '0;
      fc_done <= 1'b0;
      ready_q <= 1'b0;
    end else if (sync[1] && !ready_q) begin
      count <= count + 1'b1;
      if (count == FC_COUNT - 1)    fc_done <= 1'b1;
      if (count == READY_COUNT - 1) ready_q <= 1'b1;
    end

  // Outputs
  // Both outputs are gated with clear_n so that they drop with en at once
  // instead of waiting for the flops to clear.
  assign fc    = clear_n & ~fc_done;
  assign ready = clear_n & ready_q;

endmodule

// Clock gate
// Kept as its own module so that synthesis maps it to a single cell
// (sg13g2_nand2b_1 with A_N = clk) and leaves clk with one load.
module nailna_seq_clock_gate (
  input  logic clk,
  input  logic en,
  output logic gclk
);

  assign gclk = clk | ~en;

endmodule

// Analog enable buffer
// Kept as its own module so that synthesis places a buffer between clear_n
// and the en_a port, so the analog load stays off the clear net.
module nailna_seq_buffer (
  input  logic a,
  output logic y
);

  assign y = a;

endmodule
