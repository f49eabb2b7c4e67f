* nailna wake-up at the clock-phase extremes, whole circuit with the sequencer acting
* ==============================================================================
* wake.sp  enable to ready at the clock-phase extremes, and gain when ready rises
* ==============================================================================

* The IP's clock rises at 10 ns plus k times 31.25 ns (plus the inverter delay).
* The tone comes on at tgate, about 16 ns ahead of the expected ready edge, and
* each scenario stops 2.5 ns after that edge.
.param steady = 0
.param t1 = 71.5n  t2 = 5000n  t3 = 5001n
.param tgate = 244n

.include wake_circuit.spice

.control
set num_threads=1
save en ready outp outn xdut.vbcg xdut.vbnc xdut.vbsf xdut.vcas xdut.fc
echo "vavail = $&vavail" > level.txt

* alterparam applies only the first assignment of its line in ngspice 45, so
* every parameter gets its own line.

* Each run uses trapezoidal integration with trtol=1. Gear damps the 5 GHz tone
* unless the step is held near 5 ps, and this keeps the tone's amplitude within
* 0.1 dB of such a run at a sixth of its time. The option is repeated after
* every reset so that each run is sure to have it. The step limit is 1 ns
* because the truncation error holds the step far below it while the tone is on.

* EN just ahead of a clock edge, ready near 260.4 ns: shortest fast charge,
* worst for gain at ready
alterparam t1=71.5n
alterparam tgate=244n
reset
option method=trap trtol=1
tran 10p 262.5n 0 1n

* Bias lines and FC for the datasheet, at the solver's own steps. The name
* stays outside wake_*.txt, which meas.wake reads as scenarios.
wrdata bias_ahead.txt v(xdut.vbcg) v(xdut.vbnc) v(xdut.vbsf) v(xdut.vcas) v(xdut.fc)

linearize en ready outp outn
let vout = v(outp) - v(outn)
wrdata wake_ahead.txt v(en) v(ready) vout

* EN just after a clock edge, ready near 291.6 ns: longest count
alterparam t1=73.5n
alterparam tgate=275.5n
reset
option method=trap trtol=1
tran 10p 293.75n 0 1n
linearize en ready outp outn
let vout = v(outp) - v(outn)
wrdata wake_after.txt v(en) v(ready) vout

* Steady state, enabled and done from the start with the tone on. The record
* ends ahead of the first clock edge at 10 ns.
alterparam steady=1
reset
option method=trap trtol=1
tran 10p 8n 0 1n
linearize en ready outp outn xdut.fc
let vout = v(outp) - v(outn)
wrdata steady.txt v(en) v(ready) v(xdut.fc) vout
.endc
.end
