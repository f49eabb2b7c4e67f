* ==============================================================================
* cubic_stage.sp  memoryless cubic stand-in for the iip3 bench
* ==============================================================================

* The iip3 bench includes this file in place of the top level. The stage has a
* 100 ohm differential input and an ideal output, so the bench's source and
* load see a matched, memoryless vout = a1 vin - a3 vin^3.

.param vdd      = 1.2
.param cubic_a1 = 10
.param cubic_a3 = 667

* kit cells of the bench, inert here
.subckt sg13g2_buf_1 out in vdd vss
Rout    out   vss   1meg
Rin     in    vss   1meg
.ends

.subckt sg13g2_inv_1 out in vdd vss
Rout    out   vss   1meg
Rin     in    vss   1meg
.ends

* cubic stage with the top level's ports
.subckt nailna vdd vss inp inn outp outn clk rst_n en ready
Rdiff   inp   inn   100
Rcmp    inp   vss   1meg
Rcmn    inn   vss   1meg
Bp      outp  vss   v = 0.5 * ({cubic_a1} * v(inp, inn) - {cubic_a3} * v(inp, inn) * v(inp, inn) * v(inp, inn))
Bn      outn  vss   v = -0.5 * ({cubic_a1} * v(inp, inn) - {cubic_a3} * v(inp, inn) * v(inp, inn) * v(inp, inn))
Rready  ready vss   1meg
.ends
