* ==============================================================================
* fifth_order_stage.sp  memoryless fifth-order stand-in for the iip3 bench
* ==============================================================================

* The iip3 bench includes this file in place of the top level. The stage has a
* 100 ohm differential input and an ideal output, so the bench's source and
* load see a matched, memoryless vout = a1 vin - a3 vin^3 - a5 vin^5.

.param vdd      = 1.2
.param fifth_a1 = 10
.param fifth_a3 = 667
.param fifth_a5 = 0

* kit cells of the bench, inert here
.subckt sg13g2_buf_1 out in vdd vss
Rout    out   vss   1meg
Rin     in    vss   1meg
.ends

.subckt sg13g2_inv_1 out in vdd vss
Rout    out   vss   1meg
Rin     in    vss   1meg
.ends

* fifth-order stage with the top level's ports
.subckt nailna vdd vss inp inn outp outn clk rst_n en ready
Rdiff   inp   inn   100
Rcmp    inp   vss   1meg
Rcmn    inn   vss   1meg
Bin     vin   vss   v = v(inp, inn)
Bp      outp  vss   v = 0.5 * ({fifth_a1} * v(vin) - {fifth_a3} * v(vin) * v(vin) * v(vin) - {fifth_a5} * v(vin) * v(vin) * v(vin) * v(vin) * v(vin))
Bn      outn  vss   v = -0.5 * ({fifth_a1} * v(vin) - {fifth_a3} * v(vin) * v(vin) * v(vin) - {fifth_a5} * v(vin) * v(vin) * v(vin) * v(vin) * v(vin))
Rready  ready vss   1meg
.ends
