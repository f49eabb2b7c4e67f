* nailna active supply power, whole circuit, clock running
* ==============================================================================
* power.sp  supply power after wake-up
* ==============================================================================

* supplies, the bench's own cells on vddb, EN rises at 20 ns
VDD     vdd   0     {vdd}
VDDB    vddb  0     {vdd}
VEN     en_s  0     pulse(0 {vdd} 20n 100p 100p 1 2)
VRST    rst_s 0     {vdd}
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
save i(vdd) vdd
* No RF tone, so the step may grow to 1 ns; the clock edges are breakpoints.
* Against a 100 ps limit the average moved by 1e-5 mW at tt (design failure 53).
tran 100p 500n 0 1n
let supply_mw = -1000*i(vdd)*v(vdd)
meas tran p_active_mw avg supply_mw from=375n to=500n
meas tran i_avg avg i(vdd) from=375n to=500n
let i_supply_ma = -1000*i_avg
print i_supply_ma
.endc
.end
