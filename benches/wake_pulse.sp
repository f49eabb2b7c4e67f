* nailna wake-up, EN low pulse in mid-count, whole circuit with the sequencer acting
* ==============================================================================
* wake_pulse.sp  10 ns enable low pulse in mid-count, and gain when ready rises
* ==============================================================================

* 10 ns EN low pulse between two edges in mid-count, ready near 354.1 ns.
* The tone comes on about 6 ns ahead of the expected ready edge, and the
* scenario stops 2.5 ns after the last ready edge it covers.
.param steady = 0
.param t1 = 71.5n  t2 = 150n  t3 = 160n
.param tgate = 348n

.include wake_circuit.spice

.control
set num_threads=1
save en ready outp outn xdut.fc
echo "vavail = $&vavail" > level.txt
echo "record method trtol tick" > integration.txt

* Trapezoidal integration with trtol=1, a 1 ns step limit and the 25 ps
* breakpoints of wake_circuit.spice while the tone is on, as in wake.sp, where
* the reason is given. It is repeated after each reset.
reset
option method=trap trtol=1
tran 10p 356.25n 0 1n
echo "pulse method=$method trtol=$trtol tick=$&tick" >> integration.txt
linearize en ready outp outn
let vout = v(outp) - v(outn)
wrdata wake_pulse.txt v(en) v(ready) vout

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
