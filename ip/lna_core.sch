v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
lna_core.sch  cascode common-gate core with noise cancelling
==============================================================================} -40 -520 0 0 0.3 0.3 {}
T {ports} -40 -300 0 0 0.3 0.3 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 -200 0 0 {name=p2 lab=INN}
C {opin.sym} 120 -240 0 0 {name=p3 lab=LP}
C {opin.sym} 120 -200 0 0 {name=p4 lab=LN}
C {ipin.sym} 0 -140 0 0 {name=p5 lab=VBCG}
C {ipin.sym} 0 -100 0 0 {name=p6 lab=VBNC}
C {ipin.sym} 0 -60 0 0 {name=p7 lab=VCAS}
C {iopin.sym} 120 -140 0 0 {name=p8 lab=VDD}
C {iopin.sym} 120 -100 0 0 {name=p9 lab=VSS}
T {input common-gate pair} 240 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M1 l=0.13u w=60u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l1 lab=XP}
C {lab_pin.sym} 280 -200 0 0 {name=l2 lab=VBCG}
C {lab_pin.sym} 320 -170 0 1 {name=l3 lab=INP}
C {lab_pin.sym} 320 -200 0 1 {name=l4 lab=VSS}
T {gm + gmb = 20 mS at 2 mA, 1/50 ohm} 240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -40 0 0 {name=M2 l=0.13u w=60u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l5 lab=XN}
C {lab_pin.sym} 280 -40 0 0 {name=l6 lab=VBCG}
C {lab_pin.sym} 320 -10 0 1 {name=l7 lab=INN}
C {lab_pin.sym} 320 -40 0 1 {name=l8 lab=VSS}
T {mirror of M1} 240 10 0 0 0.2 0.2 {}
T {cascodes} 540 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M3 l=0.13u w=80u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l9 lab=LP}
C {lab_pin.sym} 580 -200 0 0 {name=l10 lab=VCAS}
C {lab_pin.sym} 620 -170 0 1 {name=l11 lab=XP}
C {lab_pin.sym} 620 -200 0 1 {name=l12 lab=VSS}
T {carries 4.5 mA, low Vgs keeps M1 out of triode at ss_cold} 540 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -40 0 0 {name=M4 l=0.13u w=80u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l13 lab=LN}
C {lab_pin.sym} 580 -40 0 0 {name=l14 lab=VCAS}
C {lab_pin.sym} 620 -10 0 1 {name=l15 lab=XN}
C {lab_pin.sym} 620 -40 0 1 {name=l16 lab=VSS}
T {mirror of M3} 540 10 0 0 0.2 0.2 {}
T {cross-coupled cancelling pair} 840 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=M5 l=0.13u w=80u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l17 lab=XN}
C {lab_pin.sym} 880 -200 0 0 {name=l18 lab=GP}
C {lab_pin.sym} 920 -170 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 920 -200 0 1 {name=l20 lab=VSS}
T {gm 24 mS at 2.5 mA, cancels M1 noise
after the C1 divider (derivation)} 840 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -40 0 0 {name=M6 l=0.13u w=80u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l21 lab=XP}
C {lab_pin.sym} 880 -40 0 0 {name=l22 lab=GN}
C {lab_pin.sym} 920 -10 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 920 -40 0 1 {name=l24 lab=VSS}
T {mirror of M5} 840 10 0 0 0.2 0.2 {}
T {coupling capacitors and gate bias} 1140 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1180 -200 0 0 {name=C1 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 -230 0 0 {name=l25 lab=GP}
C {lab_pin.sym} 1180 -170 0 0 {name=l26 lab=INP}
T {864 fF, well above Cgs5 so the
divider keeps M5 noise low} 1200 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1180 -40 0 0 {name=C2 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 -70 0 0 {name=l27 lab=GN}
C {lab_pin.sym} 1180 -10 0 0 {name=l28 lab=INN}
T {equal to C1} 1200 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 -200 0 0 {name=RG1 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -230 0 0 {name=l29 lab=GP}
C {lab_pin.sym} 1480 -170 0 0 {name=l30 lab=VBNC}
T {10 kohm, corner near 18 MHz with C1} 1500 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 -40 0 0 {name=RG2 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -70 0 0 {name=l31 lab=GN}
C {lab_pin.sym} 1480 -10 0 0 {name=l32 lab=VBNC}
T {equal to RG1} 1500 -50 0 0 0.2 0.2 {}
T {load resistors} 1740 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1780 -200 0 0 {name=RL1 w=4e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1780 -230 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1780 -170 0 0 {name=l34 lab=LP}
T {390 ohm, sets R_eff near 330 ohm,
tank Q near 1.2, load noise 5 %} 1800 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 -40 0 0 {name=RL2 w=4e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1780 -70 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1780 -10 0 0 {name=l36 lab=LN}
T {equal to RL1} 1800 -50 0 0 0.2 0.2 {}
T {bias decoupling} 240 100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CD1 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l37 lab=VBCG}
C {lab_pin.sym} 300 230 0 0 {name=l38 lab=VSS}
T {3.7 pF, common-gate ground} 320 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CD2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l39 lab=VCAS}
C {lab_pin.sym} 600 230 0 0 {name=l40 lab=VSS}
T {1.9 pF, cascode gate ground} 620 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=CD3 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l41 lab=VBNC}
C {lab_pin.sym} 900 230 0 0 {name=l42 lab=VSS}
T {1.9 pF, filters the gate bias} 920 190 0 0 0.2 0.2 {}
T {estimated wire loads} 1140 100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1180 200 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1180 170 0 0 {name=l43 lab=INP}
C {lab_pin.sym} 1180 230 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1260 200 0 0 {name=CW2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l45 lab=INN}
C {lab_pin.sym} 1260 230 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1340 200 0 0 {name=CW3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1340 170 0 0 {name=l47 lab=XP}
C {lab_pin.sym} 1340 230 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1420 200 0 0 {name=CW4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l49 lab=XN}
C {lab_pin.sym} 1420 230 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=CW5 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l51 lab=LP}
C {lab_pin.sym} 1500 230 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1580 200 0 0 {name=CW6 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l53 lab=LN}
C {lab_pin.sym} 1580 230 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1660 200 0 0 {name=CW7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1660 170 0 0 {name=l55 lab=GP}
C {lab_pin.sym} 1660 230 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1740 200 0 0 {name=CW8 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1740 170 0 0 {name=l57 lab=GN}
C {lab_pin.sym} 1740 230 0 0 {name=l58 lab=VSS}
T {input, cascode and output routes,
Metal2 to Metal4 over substrate} 1180 250 0 0 0.2 0.2 {}
