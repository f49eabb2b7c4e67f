* nailna wake-up, whole circuit with the sequencer acting
* ==============================================================================
* wake.sp  enable to ready, and gain when ready rises
* ==============================================================================

* The IP's clock rises at 10 ns plus k times 31.25 ns (plus the inverter delay).
* Each scenario sets the enable edges t1 (rise), t2 (fall), t3 (rise again) and
* the time of the last rise, tlast. Single bursts put t2 and t3 past the end.
.param t1 = 71.5n  t2 = 5000n  t3 = 5001n  tlast = 71.5n
.param tstop = {tlast + 450n}

* 5 GHz tone of 5 mV peak (2.5 mV available), gated on around ready and at the end
.param tone = 5m

* supplies, the bench's own cells on vddb
VDD     vdd   0     {vdd}
VDDB    vddb  0     {vdd}
VEN     en_s  0     pwl(0 0 {t1} 0 {t1+100p} {vdd} {t2} {vdd} {t2+100p} 0 {t3} 0 {t3+100p} {vdd})
VRST    rst_s 0     {vdd}
VCLK    clk_s 0     pulse({vdd} 0 10n 100p 100p 15.525n 31.25n)
XBEN    en    en_s  vddb 0 sg13g2_buf_1
XBRST   rst_n rst_s vddb 0 sg13g2_buf_1
XICLK   clk   clk_s vddb 0 sg13g2_inv_1

* gated tone, differential 50 ohm source
VGATE   gate  0     pwl(0 0 {tlast+170n} 0 {tlast+171n} 1 {tlast+265n} 1 {tlast+266n} 0 {tstop-16n} 0 {tstop-15n} 1)
Btone   sp    sn    v = {tone}*v(gate)*sin(6.283185307e9*5*time)
Rsp     sp    inp   50
Rsn     sn    inn   50

Xdut    vdd 0 inp inn outp outn clk rst_n en ready nailna

* mixer input
CLP     outp  0     200f
CLN     outn  0     200f

.include ../ip/nailna.spice

.control
set num_threads=1
save en ready outp outn

* Each run uses trapezoidal integration with trtol=1. Gear damps the 5 GHz tone
* unless the step is held near 5 ps, and this keeps the tone's amplitude within
* 0.1 dB of such a run at a sixth of its time. The option is repeated after
* every reset so that each scenario is sure to run with it.

* EN just ahead of a clock edge: shortest fast charge, worst for gain at ready
alterparam t1=71.5n t2=5000n t3=5001n tlast=71.5n
reset
option method=trap trtol=1
tran 10p 521.5n 0 100p
linearize en ready outp outn
let vout = v(outp) - v(outn)
wrdata wake_ahead.txt v(en) v(ready) vout

* EN just after a clock edge: longest count
alterparam t1=73.5n t2=5000n t3=5001n tlast=73.5n
reset
option method=trap trtol=1
tran 10p 523.5n 0 100p
linearize en ready outp outn
let vout = v(outp) - v(outn)
wrdata wake_after.txt v(en) v(ready) vout

* EN on the clock edge, inside the first flop's aperture
alterparam t1=72.55n t2=5000n t3=5001n tlast=72.55n
reset
option method=trap trtol=1
tran 10p 522.55n 0 100p
linearize en ready outp outn
let vout = v(outp) - v(outn)
wrdata wake_aperture.txt v(en) v(ready) vout

* EN 1 ns before the clock falls, where an AND clock gate would make an edge
alterparam t1=87.2n t2=5000n t3=5001n tlast=87.2n
reset
option method=trap trtol=1
tran 10p 537.2n 0 100p
linearize en ready outp outn
let vout = v(outp) - v(outn)
wrdata wake_falling.txt v(en) v(ready) vout

* second burst, enabled again just ahead of an edge after 53 ns low
alterparam t1=71.5n t2=300n t3=352.8n tlast=352.8n
reset
option method=trap trtol=1
tran 10p 802.8n 0 100p
linearize en ready outp outn
let vout = v(outp) - v(outn)
wrdata wake_burst.txt v(en) v(ready) vout

* 10 ns EN low pulse between two edges in mid-count
alterparam t1=71.5n t2=150n t3=160n tlast=160n
reset
option method=trap trtol=1
tran 10p 610n 0 100p
linearize en ready outp outn
let vout = v(outp) - v(outn)
wrdata wake_pulse.txt v(en) v(ready) vout
.endc
.end
