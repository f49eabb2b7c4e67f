v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
cgm_bias.sch  constant-gm beta-multiplier bias with replicas
==============================================================================} -140 -300 0 0 0.3 0.3 {}
T {Ports} -140 -60 0 0 0.3 0.3 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=EN}
C {opin.sym} -120 30 0 0 {name=p2 lab=VBCG}
C {opin.sym} -120 60 0 0 {name=p3 lab=VBNC}
C {opin.sym} -120 90 0 0 {name=p4 lab=VBSF}
C {iopin.sym} -120 120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -120 150 0 0 {name=p6 lab=VSS}
T {========================================
Beta multiplier
========================================} 120 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MC l=0.35u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 1 0 {name=l1 lab=VDD}
C {lab_pin.sym} 220 30 3 0 {name=l2 lab=VP}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=VP}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {4 units, diode of the loop
unit PMOS finger 2u/0.35u, 5.9 uA each} 140 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MD l=0.35u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -30 1 0 {name=l5 lab=VDD}
C {lab_pin.sym} 580 30 3 0 {name=l6 lab=VN}
C {lab_pin.sym} 540 0 0 0 {name=l7 lab=VP}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=VDD}
T {4 units, 1:1 with MC} 500 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 0 0 0 {name=MA l=0.13u w=0.625u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -30 1 0 {name=l9 lab=VN}
C {lab_pin.sym} 940 30 3 0 {name=l10 lab=VSS}
C {lab_pin.sym} 900 0 0 0 {name=l11 lab=VN}
C {lab_pin.sym} 940 0 0 1 {name=l12 lab=VSS}
T {23.6 uA in 0.625u (38 uA/um, M1 has 33),
so the core gm tracks 1/RM} 860 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 280 0 0 {name=MB l=0.13u w=5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 250 1 0 {name=l13 lab=VP}
C {lab_pin.sym} 220 310 3 0 {name=l14 lab=NS}
C {lab_pin.sym} 180 280 0 0 {name=l15 lab=VN}
C {lab_pin.sym} 220 280 0 1 {name=l16 lab=VSS}
T {8 fingers of MA (K = 8); K above 4
lowers the DIBL supply push} 140 385 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 280 0 0 {name=RM w=1e-6 l=26.04e-6 value=6.8k model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 250 1 0 {name=l17 lab=NS}
C {lab_pin.sym} 560 310 3 0 {name=l18 lab=VSS}
T {6.8 kohm, sets 2.0 mA in M1 at tt} 500 385 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 280 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 920 250 1 0 {name=l19 lab=VP}
C {lab_pin.sym} 920 310 3 0 {name=l20 lab=VSS}
T {wire load of the gate line} 860 385 0 0 0.2 0.2 {}
T {========================================
Enable and power-down
========================================} 120 630 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 750 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 720 1 0 {name=l21 lab=VDD}
C {lab_pin.sym} 220 780 3 0 {name=l22 lab=ENB}
C {lab_pin.sym} 180 750 0 0 {name=l23 lab=EN}
C {lab_pin.sym} 220 750 0 1 {name=l24 lab=VDD}
T {inverted enable} 140 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 750 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 720 1 0 {name=l25 lab=ENB}
C {lab_pin.sym} 580 780 3 0 {name=l26 lab=VSS}
C {lab_pin.sym} 540 750 0 0 {name=l27 lab=EN}
C {lab_pin.sym} 580 750 0 1 {name=l28 lab=VSS}
T {inverted enable} 500 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1030 0 0 {name=MPDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1000 1 0 {name=l29 lab=VDD}
C {lab_pin.sym} 220 1060 3 0 {name=l30 lab=VP}
C {lab_pin.sym} 180 1030 0 0 {name=l31 lab=EN}
C {lab_pin.sym} 220 1030 0 1 {name=l32 lab=VDD}
T {holds VP at VDD when EN is low} 140 1135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1030 0 0 {name=MPDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1000 1 0 {name=l33 lab=VN}
C {lab_pin.sym} 580 1060 3 0 {name=l34 lab=VSS}
C {lab_pin.sym} 540 1030 0 0 {name=l35 lab=ENB}
C {lab_pin.sym} 580 1030 0 1 {name=l36 lab=VSS}
T {holds VN at VSS when EN is low} 500 1135 0 0 0.2 0.2 {}
T {========================================
Start-up
========================================} 1320 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MSUP l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 1 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1420 30 3 0 {name=l38 lab=X}
C {lab_pin.sym} 1380 0 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l40 lab=VDD}
T {weak pull-up, about 1 uA
once VN is up} 1340 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=MSUS l=0.13u w=0.625u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 1 0 {name=l41 lab=X}
C {lab_pin.sym} 1780 30 3 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1740 0 0 0 {name=l43 lab=VN}
C {lab_pin.sym} 1780 0 0 1 {name=l44 lab=VSS}
T {copy of MA, pulls X low
once the loop carries current} 1700 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 280 0 0 {name=MSUK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 250 1 0 {name=l45 lab=VP}
C {lab_pin.sym} 1420 310 3 0 {name=l46 lab=KS}
C {lab_pin.sym} 1380 280 0 0 {name=l47 lab=X}
C {lab_pin.sym} 1420 280 0 1 {name=l48 lab=VSS}
T {kicker, pulls VP down
while X is high} 1340 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 280 0 0 {name=MSUE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 250 1 0 {name=l49 lab=KS}
C {lab_pin.sym} 1780 310 3 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1740 280 0 0 {name=l51 lab=EN}
C {lab_pin.sym} 1780 280 0 1 {name=l52 lab=VSS}
T {opens the kicker path
when EN is low} 1700 385 0 0 0.2 0.2 {}
T {========================================
Replica feeds
========================================} 120 1280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MF1 l=0.35u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1370 1 0 {name=l53 lab=VDD}
C {lab_pin.sym} 220 1430 3 0 {name=l54 lab=F1}
C {lab_pin.sym} 180 1400 0 0 {name=l55 lab=VP}
C {lab_pin.sym} 220 1400 0 1 {name=l56 lab=VDD}
T {16 units (16:4 of MC), 94 uA; the replica
sits at Vds = Vgs, so it needs more
than 2.0 mA/24 to give 2.0 mA in M1} 140 1505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1400 0 0 {name=MF2 l=0.35u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1370 1 0 {name=l57 lab=VDD}
C {lab_pin.sym} 580 1430 3 0 {name=l58 lab=F2}
C {lab_pin.sym} 540 1400 0 0 {name=l59 lab=VP}
C {lab_pin.sym} 580 1400 0 1 {name=l60 lab=VDD}
T {30 units, 176 uA, so the VBNC line and C1, C2\nare charged within the fast-charge window} 500 1505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1400 0 0 {name=MF3 l=0.35u w=74u ng=37 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1370 1 0 {name=l61 lab=VDD}
C {lab_pin.sym} 940 1430 3 0 {name=l62 lab=F3}
C {lab_pin.sym} 900 1400 0 0 {name=l63 lab=VP}
C {lab_pin.sym} 940 1400 0 1 {name=l64 lab=VDD}
T {37 units, 218 uA, 5.1 mA in each sink at tt} 860 1505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1680 0 0 {name=MS1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1650 1 0 {name=l65 lab=F1}
C {lab_pin.sym} 220 1710 3 0 {name=l66 lab=VBCG}
C {lab_pin.sym} 180 1680 0 0 {name=l67 lab=ENB}
C {lab_pin.sym} 220 1680 0 1 {name=l68 lab=VDD}
T {feed switch, open when EN is low} 140 1785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1680 0 0 {name=MS2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1650 1 0 {name=l69 lab=F2}
C {lab_pin.sym} 580 1710 3 0 {name=l70 lab=VBNC}
C {lab_pin.sym} 540 1680 0 0 {name=l71 lab=ENB}
C {lab_pin.sym} 580 1680 0 1 {name=l72 lab=VDD}
T {feed switch, open when EN is low} 500 1785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1680 0 0 {name=MS3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1650 1 0 {name=l73 lab=F3}
C {lab_pin.sym} 940 1710 3 0 {name=l74 lab=VBSF}
C {lab_pin.sym} 900 1680 0 0 {name=l75 lab=ENB}
C {lab_pin.sym} 940 1680 0 1 {name=l76 lab=VDD}
T {feed switch, open when EN is low
wider for the larger current} 860 1785 0 0 0.2 0.2 {}
T {========================================
Replicas
========================================} 120 1980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=MR1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2070 1 0 {name=l77 lab=VBCG}
C {lab_pin.sym} 220 2130 3 0 {name=l78 lab=RS1}
C {lab_pin.sym} 180 2100 0 0 {name=l79 lab=VBCG}
C {lab_pin.sym} 220 2100 0 1 {name=l80 lab=VSS}
T {1/24 of M1 by width} 140 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 2100 0 0 {name=RR1 w=1e-6 l=2.384e-6 value=679 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 2070 1 0 {name=l81 lab=RS1}
C {lab_pin.sym} 560 2130 3 0 {name=l82 lab=VSS}
T {679 ohm = 24 x 28.3 ohm,
copies the choke drop} 500 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 2100 0 0 {name=MR2 l=0.13u w=3.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 2070 1 0 {name=l83 lab=VBNC}
C {lab_pin.sym} 940 2130 3 0 {name=l84 lab=VSS}
C {lab_pin.sym} 900 2100 0 0 {name=l85 lab=VBNC}
C {lab_pin.sym} 940 2100 0 1 {name=l86 lab=VSS}
T {3.8u against 80u of M5, so alpha gm5 Rs
is near 1.2 at tt and 0.9 at ss_hot} 860 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2380 0 0 {name=MR3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2350 1 0 {name=l87 lab=VBSF}
C {lab_pin.sym} 220 2410 3 0 {name=l88 lab=MID3}
C {lab_pin.sym} 180 2380 0 0 {name=l89 lab=VBSF}
C {lab_pin.sym} 220 2380 0 1 {name=l90 lab=VSS}
T {1/28 of the follower sink
(1 of 28 fingers)} 140 2485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2380 0 0 {name=MR3S l=0.13u w=3.86u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2350 1 0 {name=l91 lab=MID3}
C {lab_pin.sym} 580 2410 3 0 {name=l92 lab=VSS}
C {lab_pin.sym} 540 2380 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 580 2380 0 1 {name=l94 lab=VSS}
T {1/28 of the sink's EN switch by width,
gate at VDD} 500 2485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 2380 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 920 2350 1 0 {name=l95 lab=VBCG}
C {lab_pin.sym} 920 2410 3 0 {name=l96 lab=VSS}
T {wire load} 860 2485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 2660 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 2630 1 0 {name=l97 lab=VBNC}
C {lab_pin.sym} 200 2690 3 0 {name=l98 lab=VSS}
T {wire load} 140 2765 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 2660 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 560 2630 1 0 {name=l99 lab=VBSF}
C {lab_pin.sym} 560 2690 3 0 {name=l100 lab=VSS}
T {wire load} 500 2765 0 0 0.2 0.2 {}
T {========================================
VBCG boost
========================================} 1320 630 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 750 0 0 {name=MBF l=0.35u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 720 1 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1420 780 3 0 {name=l102 lab=FB}
C {lab_pin.sym} 1380 750 0 0 {name=l103 lab=VP}
C {lab_pin.sym} 1420 750 0 1 {name=l104 lab=VDD}
T {32 units, twice the VBCG feed, while VBCG
is below 0.46 V (0.36 to 0.56 V at the corners);
the 4 pF line is the slowest to charge} 1340 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 750 0 0 {name=MBS l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 720 1 0 {name=l105 lab=FB}
C {lab_pin.sym} 1780 780 3 0 {name=l106 lab=VBCG}
C {lab_pin.sym} 1740 750 0 0 {name=l107 lab=BG}
C {lab_pin.sym} 1780 750 0 1 {name=l108 lab=VDD}
T {boost switch} 1700 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1030 0 0 {name=MBU l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1000 1 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1420 1060 3 0 {name=l110 lab=Y}
C {lab_pin.sym} 1380 1030 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1420 1030 0 1 {name=l112 lab=VDD}
T {weak pull-up of the sense node} 1340 1135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1030 0 0 {name=MBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1000 1 0 {name=l113 lab=Y}
C {lab_pin.sym} 1780 1060 3 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1740 1030 0 0 {name=l115 lab=VBCG}
C {lab_pin.sym} 1780 1030 0 1 {name=l116 lab=VSS}
T {pulls Y low once VBCG
is near its threshold} 1700 1135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1310 0 0 {name=MGP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1280 1 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1420 1340 3 0 {name=l118 lab=BG}
C {lab_pin.sym} 1380 1310 0 0 {name=l119 lab=Y}
C {lab_pin.sym} 1420 1310 0 1 {name=l120 lab=VDD}
T {BG = not (Y and EN)} 1340 1415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1310 0 0 {name=MGP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1280 1 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1780 1340 3 0 {name=l122 lab=BG}
C {lab_pin.sym} 1740 1310 0 0 {name=l123 lab=EN}
C {lab_pin.sym} 1780 1310 0 1 {name=l124 lab=VDD}
T {BG = not (Y and EN)} 1700 1415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1590 0 0 {name=MGN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1560 1 0 {name=l125 lab=BG}
C {lab_pin.sym} 1420 1620 3 0 {name=l126 lab=GM}
C {lab_pin.sym} 1380 1590 0 0 {name=l127 lab=Y}
C {lab_pin.sym} 1420 1590 0 1 {name=l128 lab=VSS}
T {BG = not (Y and EN)} 1340 1695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1590 0 0 {name=MGN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1560 1 0 {name=l129 lab=GM}
C {lab_pin.sym} 1780 1620 3 0 {name=l130 lab=VSS}
C {lab_pin.sym} 1740 1590 0 0 {name=l131 lab=EN}
C {lab_pin.sym} 1780 1590 0 1 {name=l132 lab=VSS}
T {BG = not (Y and EN)} 1700 1695 0 0 0.2 0.2 {}
T {================================================================
cgm_bias.sch  constant-gm bias and diode replicas of the core
================================================================} -200 -320 0 0 0.4 0.4 {}
