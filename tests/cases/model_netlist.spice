* Extracted-style cells for the model bench's netlist reader
.subckt lna_core INP INN LP LN VBCG VBNC VCAS VDD VSS
X0 INP VBCG xp VSS sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u
+ l=0.13u pre_layout=0 rfmode=1
X1 VDD LP VSS rppd l=5.8u w=4u
X2 gp INP cap_cmim l=28u w=28u
Cw0 INN INP 3.42483e-15
Rfloat0 net_1 0 1e15
.ends lna_core
.subckt other A B
Q1 A B B npn
.ends other
.subckt sf_buffer LP LN OUTP OUTN VBSF EN VDD VSS
X0 VDD LP OUTP VSS sg13_lv_nmos ad=2.55p pd=15.68u as=1.425p ps=7.88u w=7.5u l=0.13u pre_layout=0 rfmode=1
Cw15 OUTN OUTP 7.83039e-15
.ends sf_buffer
