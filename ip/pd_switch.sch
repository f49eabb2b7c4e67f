v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
pd_switch.sch  power-down clamps and bias fast-charge switches
==============================================================================} -140 -300 0 0 0.3 0.3 {}
T {Ports} -140 -60 0 0 0.3 0.3 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=EN}
C {ipin.sym} -120 30 0 0 {name=p2 lab=FC}
C {ipin.sym} -120 60 0 0 {name=p3 lab=VBCG_RAW}
C {ipin.sym} -120 90 0 0 {name=p4 lab=VBNC_RAW}
C {ipin.sym} -120 120 0 0 {name=p5 lab=VBSF_RAW}
C {opin.sym} -120 150 0 0 {name=p6 lab=VBCG}
C {opin.sym} -120 180 0 0 {name=p7 lab=VBNC}
C {opin.sym} -120 210 0 0 {name=p8 lab=VBSF}
C {opin.sym} -120 240 0 0 {name=p9 lab=VCAS}
C {iopin.sym} -120 270 0 0 {name=p10 lab=VDD}
C {iopin.sym} -120 300 0 0 {name=p11 lab=VSS}
T {========================================
Enable and VCAS driver
========================================} 120 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MENP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 1 0 {name=l1 lab=VDD}
C {lab_pin.sym} 220 30 3 0 {name=l2 lab=ENB}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {inverted enable, fan-out about 9} 140 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MENN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 1 0 {name=l5 lab=ENB}
C {lab_pin.sym} 580 30 3 0 {name=l6 lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=VSS}
T {inverted enable} 500 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 280 0 0 {name=MCP l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 250 1 0 {name=l9 lab=VDD}
C {lab_pin.sym} 220 310 3 0 {name=l10 lab=VCAS}
C {lab_pin.sym} 180 280 0 0 {name=l11 lab=ENB}
C {lab_pin.sym} 220 280 0 1 {name=l12 lab=VDD}
T {charges the 2 pF on VCAS
to 90 % in under 2 ns at 1.08 V} 140 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 280 0 0 {name=MCN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 250 1 0 {name=l13 lab=VCAS}
C {lab_pin.sym} 580 310 3 0 {name=l14 lab=VSS}
C {lab_pin.sym} 540 280 0 0 {name=l15 lab=ENB}
C {lab_pin.sym} 580 280 0 1 {name=l16 lab=VSS}
T {clamps VCAS when EN is low} 500 385 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 560 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 530 1 0 {name=l17 lab=VCAS}
C {lab_pin.sym} 200 590 3 0 {name=l18 lab=VSS}
T {wire load} 140 665 0 0 0.2 0.2 {}
T {========================================
Fast-charge gate
========================================} 920 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MNP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 1 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1020 30 3 0 {name=l20 lab=FCB}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=EN}
C {lab_pin.sym} 1020 0 0 1 {name=l22 lab=VDD}
T {FCB = not (FC and EN)} 940 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=MNP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 1 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1380 30 3 0 {name=l24 lab=FCB}
C {lab_pin.sym} 1340 0 0 0 {name=l25 lab=FC}
C {lab_pin.sym} 1380 0 0 1 {name=l26 lab=VDD}
T {FCB = not (FC and EN)} 1300 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 280 0 0 {name=MNN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 250 1 0 {name=l27 lab=FCB}
C {lab_pin.sym} 1020 310 3 0 {name=l28 lab=NF}
C {lab_pin.sym} 980 280 0 0 {name=l29 lab=EN}
C {lab_pin.sym} 1020 280 0 1 {name=l30 lab=VSS}
T {FCB = not (FC and EN)} 940 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 280 0 0 {name=MNN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 250 1 0 {name=l31 lab=NF}
C {lab_pin.sym} 1380 310 3 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1340 280 0 0 {name=l33 lab=FC}
C {lab_pin.sym} 1380 280 0 1 {name=l34 lab=VSS}
T {FCB = not (FC and EN)} 1300 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 560 0 0 {name=MFIP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 530 1 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1020 590 3 0 {name=l36 lab=FCI}
C {lab_pin.sym} 980 560 0 0 {name=l37 lab=FCB}
C {lab_pin.sym} 1020 560 0 1 {name=l38 lab=VDD}
T {FCI drives the NMOS switches} 940 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 560 0 0 {name=MFIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 530 1 0 {name=l39 lab=FCI}
C {lab_pin.sym} 1380 590 3 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1340 560 0 0 {name=l41 lab=FCB}
C {lab_pin.sym} 1380 560 0 1 {name=l42 lab=VSS}
T {FCI drives the NMOS switches} 1300 665 0 0 0.2 0.2 {}
T {========================================
Filters
========================================} 120 780 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 900 0 0 {name=R1 w=0.5e-6 l=15.30e-6 value=8k model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 1 0 {name=l43 lab=VBCG_RAW}
C {lab_pin.sym} 200 930 3 0 {name=l44 lab=VBCG}
T {8 kohm, with the 4 pF
in the core: 5 MHz} 140 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 900 0 0 {name=R2 w=0.5e-6 l=30.87e-6 value=16k model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 870 1 0 {name=l45 lab=VBNC_RAW}
C {lab_pin.sym} 560 930 3 0 {name=l46 lab=VBNC}
T {16 kohm, with the 2 pF
on VBNC: 5 MHz} 500 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 900 0 0 {name=R3 w=0.5e-6 l=30.87e-6 value=16k model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 870 1 0 {name=l47 lab=VBSF_RAW}
C {lab_pin.sym} 920 930 3 0 {name=l48 lab=VBSF}
T {16 kohm, with C3: 5 MHz} 860 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 900 0 0 {name=C3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 870 1 0 {name=l49 lab=VBSF}
C {lab_pin.sym} 1280 930 3 0 {name=l50 lab=VSS}
T {2 pF, the buffer has none} 1220 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1180 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1150 1 0 {name=l51 lab=VBCG}
C {lab_pin.sym} 200 1210 3 0 {name=l52 lab=VSS}
T {wire load} 140 1285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 1180 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 560 1150 1 0 {name=l53 lab=VBNC}
C {lab_pin.sym} 560 1210 3 0 {name=l54 lab=VSS}
T {wire load} 500 1285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 1180 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 920 1150 1 0 {name=l55 lab=VBSF}
C {lab_pin.sym} 920 1210 3 0 {name=l56 lab=VSS}
T {wire load} 860 1285 0 0 0.2 0.2 {}
T {========================================
Fast-charge switches
========================================} 120 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=MT1P l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1570 1 0 {name=l57 lab=VBCG_RAW}
C {lab_pin.sym} 220 1630 3 0 {name=l58 lab=VBCG}
C {lab_pin.sym} 180 1600 0 0 {name=l59 lab=FCB}
C {lab_pin.sym} 220 1600 0 1 {name=l60 lab=VBCG_RAW}
T {fast-charge switch, 8 fingers of 3u;
n-well on the RAW side, because a well at
VDD triples its resistance near 0.6 V
at ss, 1.08 V, -40 C} 140 1705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1600 0 0 {name=MT2P l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1570 1 0 {name=l61 lab=VBNC_RAW}
C {lab_pin.sym} 580 1630 3 0 {name=l62 lab=VBNC}
C {lab_pin.sym} 540 1600 0 0 {name=l63 lab=FCB}
C {lab_pin.sym} 580 1600 0 1 {name=l64 lab=VBNC_RAW}
T {as MT1P} 500 1705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1600 0 0 {name=MT3P l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1570 1 0 {name=l65 lab=VBSF_RAW}
C {lab_pin.sym} 940 1630 3 0 {name=l66 lab=VBSF}
C {lab_pin.sym} 900 1600 0 0 {name=l67 lab=FCB}
C {lab_pin.sym} 940 1600 0 1 {name=l68 lab=VBSF_RAW}
T {as MT1P} 860 1705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1880 0 0 {name=MT1N l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1850 1 0 {name=l69 lab=VBCG_RAW}
C {lab_pin.sym} 220 1910 3 0 {name=l70 lab=VBCG}
C {lab_pin.sym} 180 1880 0 0 {name=l71 lab=FCI}
C {lab_pin.sym} 220 1880 0 1 {name=l72 lab=VSS}
T {same width as the PMOS,
so the injected charges cancel} 140 1985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1880 0 0 {name=MT2N l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1850 1 0 {name=l73 lab=VBNC_RAW}
C {lab_pin.sym} 580 1910 3 0 {name=l74 lab=VBNC}
C {lab_pin.sym} 540 1880 0 0 {name=l75 lab=FCI}
C {lab_pin.sym} 580 1880 0 1 {name=l76 lab=VSS}
T {same width as the PMOS,
so the injected charges cancel} 500 1985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1880 0 0 {name=MT3N l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1850 1 0 {name=l77 lab=VBSF_RAW}
C {lab_pin.sym} 940 1910 3 0 {name=l78 lab=VBSF}
C {lab_pin.sym} 900 1880 0 0 {name=l79 lab=FCI}
C {lab_pin.sym} 940 1880 0 1 {name=l80 lab=VSS}
T {same width as the PMOS,
so the injected charges cancel} 860 1985 0 0 0.2 0.2 {}
T {========================================
Clamps
========================================} 1620 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 900 0 0 {name=MK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 870 1 0 {name=l81 lab=VBCG}
C {lab_pin.sym} 1720 930 3 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1680 900 0 0 {name=l83 lab=ENB}
C {lab_pin.sym} 1720 900 0 1 {name=l84 lab=VSS}
T {clamps the line when EN is low;
kept small, its leakage crosses the
filter resistor} 1640 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1180 0 0 {name=MK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1150 1 0 {name=l85 lab=VBNC}
C {lab_pin.sym} 1720 1210 3 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1680 1180 0 0 {name=l87 lab=ENB}
C {lab_pin.sym} 1720 1180 0 1 {name=l88 lab=VSS}
T {as MK1} 1640 1285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1460 0 0 {name=MK3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1430 1 0 {name=l89 lab=VBSF}
C {lab_pin.sym} 1720 1490 3 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1680 1460 0 0 {name=l91 lab=ENB}
C {lab_pin.sym} 1720 1460 0 1 {name=l92 lab=VSS}
T {as MK1} 1640 1565 0 0 0.2 0.2 {}
T {================================================================
pd_switch.sch  bias line filters, fast charge and power-down clamps
================================================================} -200 -320 0 0 0.4 0.4 {}
