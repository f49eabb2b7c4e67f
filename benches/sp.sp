* nailna four-port S-parameters, whole circuit enabled
* ==============================================================================
* sp.sp  mixed-mode match and stability, 0.1 to 20 GHz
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

* 50 ohm ports, AC-coupled so that no port current moves the bias
V1      p1    0     dc 0 ac 1 portnum 1 z0 50
V2      p2    0     dc 0 ac 1 portnum 2 z0 50
V3      p3    0     dc 0 ac 1 portnum 3 z0 50
V4      p4    0     dc 0 ac 1 portnum 4 z0 50
CB1     p1    inp   100p
CB2     p2    inn   100p
CB3     p3    outp  100p
CB4     p4    outn  100p

Xdut    vdd 0 inp inn outp outn clk rst_n en ready nailna

* mixer input stays in the circuit
CLP     outp  0     200f
CLN     outn  0     200f

.include ../ip/nailna.spice

.control
set num_threads=1
op
let i_supply_ma = -1000*i(vdd)
print i_supply_ma
sp lin 200 0.1e9 20e9
wrdata sp.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
