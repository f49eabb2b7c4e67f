* nailna wake-up, whole circuit with the sequencer acting
* ==============================================================================
* wake.sp  enable to ready, and gain when ready rises
* ==============================================================================

* The IP's clock rises at 10 ns plus k times 31.25 ns (plus the inverter delay).
* Each scenario sets the enable edges t1 (rise), t2 (fall) and t3 (rise again).
* Single bursts put t2 and t3 past the end.
.param t1 = 71.5n  t2 = 5000n  t3 = 5001n

* Only the reference scenario runs on to steady state. The tone is on from tgate,
* 15 ns ahead of the expected ready edge, and off again at toff. The reference
* turns it on once more at tref, 16 ns before its end. Short scenarios stop soon
* after ready and put toff and tref past their end, so the gate times still rise.
.param tgate = 244n  toff = 266n  tref = 505.5n

* 5 GHz tone from the differential 100 ohm source, given as available voltage.
* The deck writes vavail to level.txt, where meas.wake reads it.
.param vavail = 2.5m
.param tone   = {2 * vavail}
.csparam vavail = {vavail}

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
VGATE   gate  0     pwl(0 0 {tgate} 0 {tgate+1n} 1 {toff} 1 {toff+1n} 0 {tref} 0 {tref+1n} 1)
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
save en ready outp outn xdut.vbcg xdut.vbnc xdut.vbsf xdut.vcas xdut.fc
echo "vavail = $&vavail" > level.txt

* alterparam applies only the first assignment of its line in ngspice 45, so
* every parameter gets its own line.

* Each run uses trapezoidal integration with trtol=1. Gear damps the 5 GHz tone
* unless the step is held near 5 ps, and this keeps the tone's amplitude within
* 0.1 dB of such a run at a sixth of its time. The option is repeated after
* every reset so that each scenario is sure to run with it. The step limit is
* 1 ns because the truncation error holds the step far below it while the tone
* is on. At tt the reference scenario read the same gain and gain step to
* 0.001 dB with a 100 ps limit, which took a quarter longer.

* EN just ahead of a clock edge, ready near 260.4 ns: shortest fast charge,
* worst for gain at ready, and the steady-state reference for every scenario
alterparam t1=71.5n
alterparam t2=5000n
alterparam t3=5001n
alterparam tgate=244n
alterparam toff=266n
alterparam tref=505.5n
reset
option method=trap trtol=1
tran 10p 521.5n 0 1n

* Bias lines and FC for the datasheet, at the solver's own steps. The name
* stays outside wake_*.txt, which meas.wake reads as scenarios.
wrdata bias_ahead.txt v(xdut.vbcg) v(xdut.vbnc) v(xdut.vbsf) v(xdut.vcas) v(xdut.fc)

linearize en ready outp outn
let vout = v(outp) - v(outn)
wrdata wake_ahead.txt v(en) v(ready) vout

* EN just after a clock edge, ready near 291.6 ns: longest count
alterparam t1=73.5n
alterparam t2=5000n
alterparam t3=5001n
alterparam tgate=275.5n
alterparam toff=307n
alterparam tref=317n
reset
option method=trap trtol=1
tran 10p 297.5n 0 1n
linearize en ready outp outn
let vout = v(outp) - v(outn)
wrdata wake_after.txt v(en) v(ready) vout

* EN on the clock edge, inside the first flop's aperture. Ready comes near
* 291.6 ns or one period later, and the record covers both.
alterparam t1=72.55n
alterparam t2=5000n
alterparam t3=5001n
alterparam tgate=275.5n
alterparam toff=339n
alterparam tref=349n
reset
option method=trap trtol=1
tran 10p 329n 0 1n
linearize en ready outp outn
let vout = v(outp) - v(outn)
wrdata wake_aperture.txt v(en) v(ready) vout

* EN 1 ns before the clock falls, where an AND clock gate would make an edge
alterparam t1=87.2n
alterparam t2=5000n
alterparam t3=5001n
alterparam tgate=275.5n
alterparam toff=307n
alterparam tref=317n
reset
option method=trap trtol=1
tran 10p 297.5n 0 1n
linearize en ready outp outn
let vout = v(outp) - v(outn)
wrdata wake_falling.txt v(en) v(ready) vout

* second burst, enabled again just ahead of an edge after 53 ns low, ready near 541.6 ns
alterparam t1=71.5n
alterparam t2=300n
alterparam t3=352.8n
alterparam tgate=525.5n
alterparam toff=557n
alterparam tref=567n
reset
option method=trap trtol=1
tran 10p 547.5n 0 1n
linearize en ready outp outn
let vout = v(outp) - v(outn)
wrdata wake_burst.txt v(en) v(ready) vout

* 10 ns EN low pulse between two edges in mid-count, ready near 354.1 ns
alterparam t1=71.5n
alterparam t2=150n
alterparam t3=160n
alterparam tgate=338n
alterparam toff=370n
alterparam tref=380n
reset
option method=trap trtol=1
tran 10p 360n 0 1n
linearize en ready outp outn
let vout = v(outp) - v(outn)
wrdata wake_pulse.txt v(en) v(ready) vout
.endc
.end
