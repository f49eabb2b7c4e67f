* ==============================================================================
* cubic_stage.sp  memoryless cubic stand-in for the two-tone benches
* ==============================================================================

* The two-tone benches include this file in place of the top level's analog
* part, nailna_rf. The stage has a 100 ohm differential input and an ideal
* output, so the bench's source and load see a matched, memoryless
* vout = a1 vin - a3 vin^3.

.param vdd      = 1.2
.param cubic_a1 = 10
.param cubic_a3 = 667

* cubic stage with the ports of nailna_rf
.subckt nailna_rf vdd vss inp inn outp outn en_a fc
Rdiff   inp   inn   100
Rcmp    inp   vss   1meg
Rcmn    inn   vss   1meg
Bp      outp  vss   v = 0.5 * ({cubic_a1} * v(inp, inn) - {cubic_a3} * v(inp, inn) * v(inp, inn) * v(inp, inn))
Bn      outn  vss   v = -0.5 * ({cubic_a1} * v(inp, inn) - {cubic_a3} * v(inp, inn) * v(inp, inn) * v(inp, inn))
Rena    en_a  vss   1meg
Rfc     fc    vss   1meg
.ends
