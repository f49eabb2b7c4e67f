* nailna powered-down supply current with RST_N low and EN high, clock running
* ==============================================================================
* pd_reset.sp  supply current with RST_N low
* ==============================================================================

* supplies, the bench's own cells on vddb, EN held high and RST_N held low
VDD     vdd   0     {vdd}
VDDB    vddb  0     {vdd}
VEN     en_s  0     {vdd}
VRST    rst_s 0     0
VCLK    clk_s 0     pulse({vdd} 0 5n 100p 100p 15.525n 31.25n)
XBEN    en    en_s  vddb 0 sg13g2_buf_1
XBRST   rst_n rst_s vddb 0 sg13g2_buf_1
XICLK   clk   clk_s vddb 0 sg13g2_inv_1

* quiet differential 50 ohm source, floating like the signal benches' source
Rsp     inp   src   50
Rsn     inn   src   50

Xdut    vdd 0 inp inn outp outn clk rst_n en ready nailna

* mixer input
CLP     outp  0     200f
CLN     outn  0     200f

.include ../ip/nailna.spice

.control
set num_threads=1
save i(vdd)
* average over four whole clock periods after the start-up transient, with the
* same steps as the pd bench: no RF tone, so the step may grow to 1 ns, and the
* clock edges are breakpoints.
tran 100p 500n 0 1n
meas tran i_avg avg i(vdd) from=375n to=500n
let i_pd_ua = -1e6*i_avg
print i_pd_ua
.endc
.end
