* ==============================================================================
* fifth_order_stage.sp  memoryless fifth-order stand-in for the two-tone benches
* ==============================================================================

* The two-tone benches include this file in place of the top level's analog
* part, nailna_rf. The stage has a 100 ohm differential input and an ideal
* output, so the bench's source and load see a matched, memoryless
* vout = a1 vin - a3 vin^3 - a5 vin^5.

.param vdd      = 1.2
.param fifth_a1 = 10
.param fifth_a3 = 667
.param fifth_a5 = 0

* fifth-order stage with the ports of nailna_rf
.subckt nailna_rf vdd vss inp inn outp outn en_a fc
Rdiff   inp   inn   100
Rcmp    inp   vss   1meg
Rcmn    inn   vss   1meg
Bin     vin   vss   v = v(inp, inn)
Bp      outp  vss   v = 0.5 * ({fifth_a1} * v(vin) - {fifth_a3} * v(vin) * v(vin) * v(vin) - {fifth_a5} * v(vin) * v(vin) * v(vin) * v(vin) * v(vin))
Bn      outn  vss   v = -0.5 * ({fifth_a1} * v(vin) - {fifth_a3} * v(vin) * v(vin) * v(vin) - {fifth_a5} * v(vin) * v(vin) * v(vin) * v(vin) * v(vin))
Rena    en_a  vss   1meg
Rfc     fc    vss   1meg
.ends
