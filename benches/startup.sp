* nailna bias start-up on a supply ramp, enable high
* ==============================================================================
* startup.sp  beta-multiplier branch and kicker currents after power-up
* ==============================================================================

* The record runs well past the 1000 ns row, so that a bias that never settles
* reads as late rather than as a short record. The deck writes its length and
* the supply to level.txt, where meas.startup reads them.
.param t_record = 2000n
.csparam t_record = {t_record}
.csparam supply = {vdd}

* supplies and enable ramp together from 0 to vdd in 200 ns
VDD     vdd   0     pwl(0 0 200n {vdd})
VDDB    vddb  0     pwl(0 0 200n {vdd})
VEN     en_s  0     pwl(0 0 200n {vdd})
VRST    rst_s 0     pwl(0 0 200n {vdd})

* The clock runs for 16 periods, to 510 ns, and then stops low. READY was high
* by 292 ns at every corner, after which the sequencer holds its outputs, and
* the bias loop sees the clock only through them. Each period costs about 1.8 s
* of simulation, because every flop's edge is resolved in picosecond steps.
VCLK    clk_s 0     pulse({vdd} 0 10n 100p 100p 15.525n 31.25n 16)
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

* MB carries the branch current through RM, MSUK the kicker's pull on VP. Both
* are read as the kit model's own drain current.
save @n.xdut.xbias.xmb.nsg13_lv_nmos[ids] @n.xdut.xbias.xmsuk.nsg13_lv_nmos[ids] ready
let record_ns = 1e9*t_record
echo "record_ns = $&record_ns" > level.txt
echo "vdd = $&supply" >> level.txt

* The bench has no RF tone, so the step may grow to 2 ns. At ss_cold a 5 ns
* limit stopped with "timestep too small" in the enable buffer during the ramp.
tran 1n $&t_record 0 2n

* raw time points, so that a run that stopped early shows a short record
let branch = @n.xdut.xbias.xmb.nsg13_lv_nmos[ids]
let kicker = @n.xdut.xbias.xmsuk.nsg13_lv_nmos[ids]
wrdata startup.txt branch kicker v(ready)
.endc
.end
