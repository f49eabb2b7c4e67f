* sf_buffer alone, powered down
* ==============================================================================
* buffer_off.sp  follower supply current with EN low
* ==============================================================================

* supply, EN low, and VBSF at VSS as pd_switch clamps it with EN low
VDD     vdd     0       {vdd}
VEN     en      0       0
VBSF    vbsf    0       0

* The followers' gates stay at VDD through the load inductors of the core,
* which is off.
XLLP    vdd     lp      ind_q10 l=4.8n
XLLN    vdd     ln      ind_q10 l=4.8n

Xdut    lp ln outp outn vbsf en vdd 0 sf_buffer

* mixer input
CLP     outp    0       200f
CLN     outn    0       200f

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
