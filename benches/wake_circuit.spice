* ==============================================================================
* wake_circuit.spice  wake-up testbench circuit shared by the wake decks
* ==============================================================================

* Each deck sets the enable edges t1 (rise), t2 (fall) and t3 (rise again), the
* tone's start tgate, and steady. With steady = 1 the run starts enabled, with
* the tone on and the sequencer done, for the steady-state reference.

* 5 GHz tone from the differential 100 ohm source, given as available voltage.
* The decks write vavail to level.txt, where meas.wake reads it.
.param vavail = 2.5m
.param tone   = {2 * vavail}
.csparam vavail = {vavail}

* supplies, the bench's own cells on vddb
VDD     vdd   0     {vdd}
VDDB    vddb  0     {vdd}
VEN     en_s  0     pwl(0 {steady*vdd} {t1} {steady*vdd} {t1+100p} {vdd} {t2} {vdd} {t2+100p} 0 {t3} 0 {t3+100p} {vdd})
VRST    rst_s 0     {vdd}
VCLK    clk_s 0     pulse({vdd} 0 10n 100p 100p 15.525n 31.25n)
XBEN    en    en_s  vddb 0 sg13g2_buf_1
XBRST   rst_n rst_s vddb 0 sg13g2_buf_1
XICLK   clk   clk_s vddb 0 sg13g2_inv_1

* gated tone, differential 50 ohm source
VGATE   gate  0     pwl(0 {steady} {tgate} {steady} {tgate+1n} 1)
Btone   sp    sn    v = {tone}*v(gate)*sin(6.283185307e9*5*time)
Rsp     sp    inp   50
Rsn     sn    inn   50

* step pacing while the tone is on
* Each corner of this pulse is a breakpoint, so trapezoidal steps stay at 2.5
* to 10 ps in the same pattern from tgate to the end of every run. In the
* reference the pulse starts at 4 ns, 3 ns ahead of its fit window. A clock
* edge then barely changes the steps that the tone sees. Ramps, width and gap
* are kept equal, because with a zero width ngspice sets breakpoints in the
* first period only. The decks write tick to integration.txt, where meas.wake
* checks it.
.param tick   = 25p
.csparam tick = {tick}
VTICK   pacing 0    pulse(0 1 {(1-steady)*tgate + steady*4e-9} {tick} {tick} {tick} {4*tick})
RTICK   pacing 0    1k

Xdut    vdd 0 inp inn outp outn clk rst_n en ready nailna

* mixer input
CLP     outp  0     200f
CLN     outn  0     200f

* sequencer done in the reference, cleared in the scenarios
.param seq_done = {steady}
.include seq_state.spice

.include ../ip/nailna.spice
