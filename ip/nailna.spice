* ==============================================================================
* nailna.spice  duty-cycled noise-cancelling differential LNA, top level
* ==============================================================================

.include ../build/seq/nailna_seq.spice

.subckt nailna VDD VSS INP INN OUTP OUTN CLK RST_N EN READY

* sequencer
Xseq    CLK RST_N EN EN_A FC READY VDD VSS nailna_seq

* bias and power-down
Xbias   EN_A VBCG_RAW VBNC_RAW VBSF_RAW VDD VSS cgm_bias
Xpd     EN_A FC VBCG_RAW VBNC_RAW VBSF_RAW VBCG VBNC VBSF VCAS VDD VSS pd_switch

* core and buffer
Xcore   INP INN LP LN VBCG VBNC VCAS VDD VSS lna_core
Xbuf    LP LN OUTP OUTN VBSF EN_A VDD VSS sf_buffer

* chokes resonate the input node near 5 GHz
XLSP    INP VSS ind_q10 l=9.0n
XLSN    INN VSS ind_q10 l=9.0n

* loads
XLLP    VDD LP  ind_q10 l=4.8n
XLLN    VDD LN  ind_q10 l=4.8n

.ends nailna
