* sf_buffer alone, differential gain into 200 fF per side
* ==============================================================================
* buffer_ac.sp  follower gain at the core's own output level
* ==============================================================================

VDD     vdd     0       {vdd}

* bias and power-down blocks as the top level drives them after enable, with
* FC high as in the signal benches' operating point
VEN     en      0       {vdd}
VFC     fc      0       {vdd}
Xbias   en bcg_raw bnc_raw bsf_raw vdd 0 cgm_bias
Xpd     en fc bcg_raw bnc_raw bsf_raw vbcg vbnc vbsf vcas vdd 0 pd_switch

* The core with its chokes and loads sets the inputs' DC level. Its own inputs
* are quiet behind 50 ohm each.
Rsp     inp     src     50
Rsn     inn     src     50
Xcore   inp inn lpc lnc vbcg vbnc vcas vdd 0 lna_core
XLSP    inp     0       ind_q10 l=9n
XLSN    inn     0       ind_q10 l=9n
XLLP    vdd     lpc     ind_q10 l=4.8n
XLLN    vdd     lnc     ind_q10 l=4.8n

* differential drive in series with the core's outputs
VLP     lp      lpc     dc 0 ac 0.5
VLN     ln      lnc     dc 0 ac 0.5 180

Xdut    lp ln outp outn vbsf en vdd 0 sf_buffer

* mixer input
CLP     outp    0       200f
CLN     outn    0       200f

.control
set num_threads=1
save lp ln outp outn

* input level from the core, for the record
op
let lp_level = v(lp)
print lp_level

ac lin 100 1e9 10e9

* The gain is taken between the follower's own pins, because the core's load
* network adds its own response at lp and ln.
let gain = db((v(outp)-v(outn))/(v(lp)-v(ln)))
meas ac gain_min_db min gain from=3.5e9 to=7e9
meas ac gain_5g_db  find gain at=5e9
.endc
.end
