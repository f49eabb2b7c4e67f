* lna_core alone, differential gain to the load nodes
* ==============================================================================
* core_ac.sp  core gain, biased by its own bias blocks
* ==============================================================================

VDD     vdd     0       {vdd}

* bias and power-down blocks as the top level drives them after enable, with
* FC high as in the signal benches' operating point
VEN     en      0       {vdd}
VFC     fc      0       {vdd}
Xbias   en bcg_raw bnc_raw bsf_raw vdd 0 cgm_bias
Xpd     en fc bcg_raw bnc_raw bsf_raw vbcg vbnc vbsf vcas vdd 0 pd_switch

* differential 50 ohm source, available voltage is half of vsrc
Vsrc    sp      sn      dc 0 ac 1
Rsp     sp      inp     50
Rsn     sn      inn     50

Xdut    inp inn lp ln vbcg vbnc vcas vdd 0 lna_core

* input chokes and loads, as at the top level
XLSP    inp     0       ind_q10 l=9n
XLSN    inn     0       ind_q10 l=9n
XLLP    vdd     lp      ind_q10 l=4.8n
XLLN    vdd     ln      ind_q10 l=4.8n

* the follower as the load, into the mixer input
Xbuf    lp ln outp outn vbsf en vdd 0 sf_buffer
COP     outp    0       200f
CON     outn    0       200f

.control
set num_threads=1
save lp ln
ac lin 100 1e9 10e9
let gain = db(2*(v(lp)-v(ln)))
meas ac gain_min_db min gain from=3.5e9 to=7e9
meas ac gain_5g_db  find gain at=5e9
.endc
.end
