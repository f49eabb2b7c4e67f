* nailna noise figure, whole circuit enabled
* ==============================================================================
* noise.sp  input-referred noise with the source at 290 K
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

* differential 50 ohm source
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

* The operating point settles with the sequencer's flops cleared, so FC is high
* and the bias-line filter resistors are shorted. They do nothing at RF: a run at
* ss_hot with FC tied low read the same noise figure to 0.001 dB.
op

* source resistors at 290 K
* ngspice 45 reads a resistor's temp= 27 K high in noise, and an expression in
* temper gives no noise at all, so dtemp is set here from the circuit temperature.
let source_dtemp = 16.85 - @rsp[temp]
alter @rsp[dtemp] = source_dtemp
alter @rsn[dtemp] = source_dtemp

noise v(outp,outn) Vsrc lin 36 3.5e9 7e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
