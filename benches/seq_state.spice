* ==============================================================================
* seq_state.spice  sequencer flops held done or cleared at the operating point
* ==============================================================================

* A latch has two operating points, and ngspice takes either of them, so the
* slave latch (net5, net2) of the sync, fc_done and ready_q flops is held while
* the operating point is found. seq_done = 1 holds the state after wake-up (FC
* low, READY high), and seq_done = 0 the cleared state that EN low forces anyway.
* x17, x24, x18 and x23 are the flops that drive sync.0, sync.1, fc_done and
* ready_q in build/seq/nailna_seq.spice.
.ic v(xdut.xseq.x17.net5)={seq_done*vdd} v(xdut.xseq.x17.net2)={vdd-seq_done*vdd}
.ic v(xdut.xseq.x24.net5)={seq_done*vdd} v(xdut.xseq.x24.net2)={vdd-seq_done*vdd}
.ic v(xdut.xseq.x18.net5)={seq_done*vdd} v(xdut.xseq.x18.net2)={vdd-seq_done*vdd}
.ic v(xdut.xseq.x23.net5)={seq_done*vdd} v(xdut.xseq.x23.net2)={vdd-seq_done*vdd}
