* ==============================================================================
* band_network.sp  two-tank linear stand-in for the ac bench
* ==============================================================================

* The ac bench includes this file in place of the top level. Two
* transconductors each drive a parallel RLC tank, so the gain over the
* available source voltage is gm1 Z1 gm2 Z2 in closed form. A tank with a huge
* inductance and a tiny capacitance stands for a plain resistor.

.param vdd = 1.2
.param gm1 = 20m  r1 = 200  l1 = 1n  c1 = 1p
.param gm2 = 10m  r2 = 100  l2 = 1   c2 = 1e-21

* kit cells of the bench, inert here
.subckt sg13g2_buf_1 out in vdd vss
Rout    out   vss   1meg
Rin     in    vss   1meg
.ends

.subckt sg13g2_inv_1 out in vdd vss
Rout    out   vss   1meg
Rin     in    vss   1meg
.ends

* two tanks with the top level's ports
.subckt nailna vdd vss inp inn outp outn clk rst_n en ready
Rdiff   inp   inn   100
Rcmp    inp   vss   1meg
Rcmn    inn   vss   1meg

G1      vss   t1    inp   inn   {gm1}
R1      t1    vss   {r1}
L1      t1    vss   {l1}
C1      t1    vss   {c1}

G2      vss   t2    t1    vss   {gm2}
R2      t2    vss   {r2}
L2      t2    vss   {l2}
C2      t2    vss   {c2}

Ep      outp  vss   t2    vss   0.5
En      outn  vss   t2    vss   -0.5
Rready  ready vss   1meg
.ends
