* nailna two-tone intermodulation, whole circuit enabled
* ==============================================================================
* iip3.sp  tones at 5.0 and 5.1 GHz at two levels, FFT in meas.iip3
* ==============================================================================

* tone levels, available power of each tone from the differential source
* Each run writes the level it ran at to level.txt, where meas.iip3 reads it.
.param pavail_low  = -40
.param pavail_high = -34
.param pavail_dbm  = {pavail_low}
.param rsource     = 100
.param tone        = {sqrt(8 * rsource * 1m * pow(10, pavail_dbm / 10))}
.csparam pavail_dbm = {pavail_dbm}

* supplies, the bench's own cells on vddb
VDD     vdd   0     {vdd}
VDDB    vddb  0     {vdd}
VEN     en_s  0     {vdd}
VRST    rst_s 0     {vdd}
VCLK    clk_s 0     0
XBEN    en    en_s  vddb 0 sg13g2_buf_1
XBRST   rst_n rst_s vddb 0 sg13g2_buf_1
XICLK   clk   clk_s vddb 0 sg13g2_inv_1

* two tones in series, differential 50 ohm source
V5g0    sp    smid  dc 0 sin(0 {tone} 5.0e9)
V5g1    smid  sn    dc 0 sin(0 {tone} 5.1e9)
Rsp     sp    inp   {rsource / 2}
Rsn     sn    inn   {rsource / 2}

Xdut    vdd 0 inp inn outp outn clk rst_n en ready nailna

* mixer input
CLP     outp  0     200f
CLN     outn  0     200f

.include ../ip/nailna.spice

.control
set num_threads=1
save outp outn

* lower level, 10 ns to settle the coupling networks, then two 10 ns periods
tran 4p 30n 10n 4p
linearize outp outn
let vout = v(outp) - v(outn)
wrdata iip3_low.txt vout
echo "pavail_low = $&pavail_dbm" > level.txt

* higher level from a fresh start
* Give alterparam one assignment a line, because ngspice takes only the first.
alterparam pavail_dbm = {pavail_high}
reset
tran 4p 30n 10n 4p
linearize outp outn
let vout = v(outp) - v(outn)
wrdata iip3_high.txt vout
echo "pavail_high = $&pavail_dbm" >> level.txt
.endc
.end
