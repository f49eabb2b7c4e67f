* nailna differential gain, whole circuit enabled
* ==============================================================================
* ac.sp  small-signal gain over the band
* ==============================================================================

* supplies, the bench's own cells on vddb
VDD     vdd   0     {vdd}
VDDB    vddb  0     {vdd}
VEN     en_s  0     {vdd}
VRST    rst_s 0     {vdd}
VCLK    clk_s 0     0
XBEN    en    en_s  vddb 0 sg13g2_buf_1
XBRST   rst_n rst_s vddb 0 sg13g2_buf_1
XICLK   clk   clk_s vddb 0 sg13g2_inv_1

* differential 50 ohm source, available voltage is half of vsrc
Vsrc    sp    sn    dc 0 ac 1
Rsp     sp    inp   50
Rsn     sn    inn   50

Xdut    vdd 0 inp inn outp outn clk rst_n en ready nailna

* mixer input
CLP     outp  0     200f
CLN     outn  0     200f

.include ../ip/nailna.spice

.control
set num_threads=1
save outp outn

* wide sweep for the datasheet curves
ac lin 200 0.1e9 20e9
let gain = db(2*(v(outp)-v(outn)))
wrdata ac.txt gain

* band at 10 MHz, where the rows and meas.band read the gain and its phase.
* A coarser grid misses a peak by up to half its step.
ac lin 351 3.5e9 7e9
let gain  = db(2*(v(outp)-v(outn)))
let phase = cph(v(outp)-v(outn))
meas ac gain_min_db min gain from=3.5e9 to=7e9
meas ac gain_max_db max gain from=3.5e9 to=7e9
meas ac gain_5g_db  find gain at=5e9
wrdata ac_band.txt gain phase
.endc
.end
