* nailna two-tone intermodulation, whole circuit enabled
* ==============================================================================
* iip3.sp  tones at 5.0 and 5.1 GHz, FFT in meas.iip3
* ==============================================================================

* tone level, available power of each tone from the differential source
* The deck writes pavail_dbm to level.txt, where meas.iip3 reads it.
.param pavail_dbm = -25
.param rsource    = 100
.param tone       = {sqrt(8 * rsource * 1m * pow(10, pavail_dbm / 10))}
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
* settle the coupling networks for 20 ns, then keep two 10 ns periods
tran 2p 40n 20n 2p
linearize outp outn
let vout = v(outp) - v(outn)
wrdata iip3.txt vout
echo "pavail_dbm = $&pavail_dbm" > level.txt
.endc
.end
