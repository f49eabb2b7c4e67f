* nailna core operating point and noise shares at typical
* ==============================================================================
* opoint.sp  small-signal parameters behind the gm-ratio derivation
* ==============================================================================
* Runs in plain ngspice from build/opoint (make opoint), outside sign-off, so
* device names stay as drawn and their operating point can be read.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../ip/ind_q10.spice
.include ../build/ip/lna_core.spice
.include ../build/ip/sf_buffer.spice
.include ../build/ip/cgm_bias.spice
.include ../build/ip/pd_switch.spice
.include ../ip/nailna.spice
.temp 27
.param vdd = 1.2
.options method=gear reltol=1e-4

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

.control
set num_threads=1
op
echo "bias lines and core output"
print v(xdut.vbcg) v(xdut.vbnc) v(xdut.vbsf) v(xdut.lp)
echo "M1 ids gm gmb cgs"
print @n.xdut.xcore.xm1a.nsg13_lv_nmos[ids] @n.xdut.xcore.xm1a.nsg13_lv_nmos[gm] @n.xdut.xcore.xm1a.nsg13_lv_nmos[gmb] @n.xdut.xcore.xm1a.nsg13_lv_nmos[cgs]
echo "M5 ids gm cgs cgd"
print @n.xdut.xcore.xm5a.nsg13_lv_nmos[ids] @n.xdut.xcore.xm5a.nsg13_lv_nmos[gm] @n.xdut.xcore.xm5a.nsg13_lv_nmos[cgs] @n.xdut.xcore.xm5a.nsg13_lv_nmos[cgd]
echo "follower ids, M1 vds vdsat"
print @n.xdut.xbuf.xmf1a.nsg13_lv_nmos[ids] @n.xdut.xcore.xm1a.nsg13_lv_nmos[vds] @n.xdut.xcore.xm1a.nsg13_lv_nmos[vdss]

* source at 290 K, as in the noise bench
let source_dtemp = 16.85 - @rsp[temp]
alter @rsp[dtemp] = source_dtemp
alter @rsn[dtemp] = source_dtemp

noise v(outp,outn) Vsrc lin 1 3.5e9 3.5e9 1
echo "output noise at 3.5 GHz, V/rtHz"
print onoise_rsp onoise_n.xdut.xcore.xm1a.nsg13_lv_nmos onoise_n.xdut.xcore.xm5a.nsg13_lv_nmos onoise_n.xdut.xcore.xrl1.nr1 onoise_n.xdut.xcore.xm3a.nsg13_lv_nmos onoise_n.xdut.xbuf.xmf1a.nsg13_lv_nmos onoise_spectrum
.endc
.end
