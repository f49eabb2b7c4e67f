* nailna wake-up, EN just before the clock falls, whole circuit with the sequencer acting
* ==============================================================================
* wake_falling.sp  enable 1 ns before the clock falls, and gain when ready rises
* ==============================================================================

* EN 1 ns before the clock falls, where an AND clock gate would make an edge.
* Ready near 291.6 ns.
* The tone comes on about 6 ns ahead of the expected ready edge, and the
* scenario stops 2.5 ns after the last ready edge it covers.
.param steady = 0
.param t1 = 87.2n  t2 = 5000n  t3 = 5001n
.param tgate = 285.5n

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
tran 10p 293.75n 0 1n
echo "falling method=$method trtol=$trtol tick=$&tick" >> integration.txt
linearize en ready outp outn
let vout = v(outp) - v(outn)
wrdata wake_falling.txt v(en) v(ready) vout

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
