* nailna wake-up at the clock-phase extremes, whole circuit with the sequencer acting
* ==============================================================================
* wake.sp  enable to ready at the clock-phase extremes, and gain when ready rises
* ==============================================================================

* The IP's clock rises at 10 ns plus k times 31.25 ns (plus the inverter delay).
* The tone comes on at tgate, about 6 ns ahead of the expected ready edge, and
* each scenario stops 2.5 ns after that edge.
.param steady = 0
.param t1 = 71.5n  t2 = 5000n  t3 = 5001n
.param tgate = 254n

.include wake_circuit.spice

.control
set num_threads=1
save en ready outp outn xdut.vbcg xdut.vbnc xdut.vbsf xdut.vcas xdut.fc
echo "vavail = $&vavail" > level.txt
echo "record method trtol tick" > integration.txt

* alterparam applies only the first assignment of its line in ngspice 45, so
* every parameter gets its own line.

* Each run uses trapezoidal integration with trtol=1 and a 1 ns step limit, and
* the 25 ps breakpoints of wake_circuit.spice hold the steps at 2.5 to 10 ps while
* the tone is on. Left to itself, trapezoidal integration takes 17 ps steps
* there, which read the 5 GHz gain 0.7 dB high, and cuts them at the clock edge
* that raises READY, which read as a gain step of 0.25 dB. Each scenario's step
* is compared with Gear at a 5 ps limit, which takes about five times as long,
* by make record-wake-integration. The option is repeated after every reset so
* that each run is sure to have it, and each run writes its settings to
* integration.txt for meas.wake.

* EN just ahead of a clock edge, ready near 260.4 ns: shortest fast charge,
* worst for gain at ready
alterparam t1=71.5n
alterparam tgate=254n
reset
option method=trap trtol=1
tran 10p 262.5n 0 1n
echo "ahead method=$method trtol=$trtol tick=$&tick" >> integration.txt

* Bias lines and FC for the datasheet, at the solver's own steps. The name
* stays outside wake_*.txt, which meas.wake reads as scenarios.
wrdata bias_ahead.txt v(xdut.vbcg) v(xdut.vbnc) v(xdut.vbsf) v(xdut.vcas) v(xdut.fc)

linearize en ready outp outn
let vout = v(outp) - v(outn)
wrdata wake_ahead.txt v(en) v(ready) vout

* EN just after a clock edge, ready near 291.6 ns: longest count
alterparam t1=73.5n
alterparam tgate=285.5n
reset
option method=trap trtol=1
tran 10p 293.75n 0 1n
echo "after method=$method trtol=$trtol tick=$&tick" >> integration.txt
linearize en ready outp outn
let vout = v(outp) - v(outn)
wrdata wake_after.txt v(en) v(ready) vout

* Steady state, enabled and done from the start with the tone on. The record
* ends ahead of the first clock edge at 10 ns.
alterparam steady=1
reset
option method=trap trtol=1
tran 10p 8n 0 1n
echo "steady method=$method trtol=$trtol tick=$&tick" >> integration.txt
linearize en ready outp outn xdut.fc
let vout = v(outp) - v(outn)
wrdata steady.txt v(en) v(ready) v(xdut.fc) vout
.endc
.end
