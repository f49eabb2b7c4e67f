* lna_core alone, powered down
* ==============================================================================
* core_off.sp  core supply current with its bias lines clamped
* ==============================================================================

* supply, and the bias lines at VSS as pd_switch clamps them with EN low
VDD     vdd     0       {vdd}
VBCG    vbcg    0       0
VBNC    vbnc    0       0
VCAS    vcas    0       0

* quiet differential 50 ohm source, floating like the signal benches' source
Rsp     inp     src     50
Rsn     inn     src     50

Xdut    inp inn lp ln vbcg vbnc vcas vdd 0 lna_core

* input chokes and loads, as at the top level
XLSP    inp     0       ind_q10 l=9n
XLSN    inn     0       ind_q10 l=9n
XLLP    vdd     lp      ind_q10 l=4.8n
XLLN    vdd     ln      ind_q10 l=4.8n

.control
set num_threads=1
save i(vdd)

* A failed operating point would silently start a transient from elsewhere, so
* the current is averaged over the end of a transient.
tran 1n 200n
meas tran i_avg avg i(vdd) from=100n to=200n
let i_off_ua = -1e6*i_avg
print i_off_ua
.endc
.end
