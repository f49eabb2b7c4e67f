* nailna bias start-up on a supply ramp, enable high
* ==============================================================================
* startup.sp  time for the bias to reach its design current
* ==============================================================================

* supplies and enable ramp together from 0 to vdd in 200 ns
VDD     vdd   0     pwl(0 0 200n {vdd})
VDDB    vddb  0     pwl(0 0 200n {vdd})
VEN     en_s  0     pwl(0 0 200n {vdd})
VRST    rst_s 0     pwl(0 0 200n {vdd})
VCLK    clk_s 0     pulse({vdd} 0 10n 100p 100p 15.525n 31.25n)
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
tran 200p 2000n
let supply = -i(vdd)
meas tran i_final avg supply from=1800n to=2000n
let i_final_ma = 1000*i_final

* Every branch follows the reference, so the supply current is within 10% of
* its final value when the reference is. A bias that never starts draws almost
* nothing and has no start to time, so it is given the record length, 2000 ns,
* which fails the row.
if i_final_ma < 5
  echo "bias did not start: supply current $&i_final_ma mA"
  let t_start_ns = 2000
else
  let threshold = 0*supply + 0.9e-3*i_final_ma
  meas tran t_start when supply=threshold cross=last
  let t_start_ns = 1e9*t_start
end
print i_final_ma t_start_ns
.endc
.end
