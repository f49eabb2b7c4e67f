* ==============================================================================
* ind_q10.spice  lumped inductor with Q of 10 at 5 GHz
* ==============================================================================

.subckt ind_q10 a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265*5e9*l/10}
.ends ind_q10
