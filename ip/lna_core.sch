v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
lna_core.sch  cascode common-gate core with noise cancelling
==============================================================================} 0 -1400 0 0 0.3 0.3 {}
C {ipin.sym} 100 -540 0 0 {name=p1 lab=INP}
C {ipin.sym} 100 40 0 0 {name=p2 lab=INN}
C {opin.sym} 800 -900 0 0 {name=p3 lab=LP}
C {opin.sym} 3300 -900 0 0 {name=p4 lab=LN}
C {ipin.sym} 100 260 0 0 {name=p5 lab=VBCG}
C {lab_pin.sym} 100 260 0 1 {name=l1 lab=VBCG}
C {ipin.sym} 100 300 0 0 {name=p6 lab=VBNC}
C {lab_pin.sym} 100 300 0 1 {name=l2 lab=VBNC}
C {ipin.sym} 100 340 0 0 {name=p7 lab=VCAS}
C {lab_pin.sym} 100 340 0 1 {name=l3 lab=VCAS}
C {iopin.sym} 100 -1100 0 1 {name=p8 lab=VDD}
C {iopin.sym} 100 380 0 1 {name=p9 lab=VSS}
C {lab_pin.sym} 100 380 0 1 {name=l4 lab=VSS}
N 100 -1100 520 -1100 {lab=VDD}
N 520 -1100 3020 -1100 {lab=VDD}
N 3020 -1100 3350 -1100 {lab=VDD}
C {sg13g2_pr/rppd.sym} 520 -1000 0 0 {name=RL1 w=4e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 520 -1030 520 -1100 {lab=VDD}
N 520 -970 520 -900 {lab=LP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 -840 0 0 {name=M3A l=0.13u w=25u ng=3 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -840 0 1 {name=l5 lab=VSS}
N 420 -870 420 -900 {lab=LP}
N 420 -810 420 -780 {lab=XP}
N 380 -840 380 -750 {lab=VCAS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 -840 0 0 {name=M3B l=0.13u w=25u ng=3 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -840 0 1 {name=l6 lab=VSS}
N 520 -870 520 -900 {lab=LP}
N 520 -810 520 -780 {lab=XP}
N 480 -840 480 -750 {lab=VCAS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 -840 0 0 {name=M3C l=0.13u w=25u ng=3 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -840 0 1 {name=l7 lab=VSS}
N 620 -870 620 -900 {lab=LP}
N 620 -810 620 -780 {lab=XP}
N 580 -840 580 -750 {lab=VCAS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 700 -840 0 0 {name=M3D l=0.13u w=25u ng=3 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -840 0 1 {name=l8 lab=VSS}
N 720 -870 720 -900 {lab=LP}
N 720 -810 720 -780 {lab=XP}
N 680 -840 680 -750 {lab=VCAS}
N 420 -900 520 -900 {lab=LP}
N 520 -900 620 -900 {lab=LP}
N 620 -900 720 -900 {lab=LP}
N 420 -780 520 -780 {lab=XP}
N 520 -780 620 -780 {lab=XP}
N 620 -780 720 -780 {lab=XP}
N 380 -750 480 -750 {lab=VCAS}
N 480 -750 580 -750 {lab=VCAS}
N 580 -750 680 -750 {lab=VCAS}
C {lab_pin.sym} 380 -750 0 0 {name=l9 lab=VCAS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 -600 0 0 {name=M1A l=0.13u w=15u ng=3 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -600 0 1 {name=l10 lab=VSS}
N 420 -630 420 -660 {lab=XP}
N 420 -570 420 -540 {lab=INP}
N 380 -600 380 -510 {lab=VBCG}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 -600 0 0 {name=M1B l=0.13u w=15u ng=3 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -600 0 1 {name=l11 lab=VSS}
N 520 -630 520 -660 {lab=XP}
N 520 -570 520 -540 {lab=INP}
N 480 -600 480 -510 {lab=VBCG}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 -600 0 0 {name=M1C l=0.13u w=15u ng=3 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -600 0 1 {name=l12 lab=VSS}
N 620 -630 620 -660 {lab=XP}
N 620 -570 620 -540 {lab=INP}
N 580 -600 580 -510 {lab=VBCG}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 700 -600 0 0 {name=M1D l=0.13u w=15u ng=3 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -600 0 1 {name=l13 lab=VSS}
N 720 -630 720 -660 {lab=XP}
N 720 -570 720 -540 {lab=INP}
N 680 -600 680 -510 {lab=VBCG}
N 420 -660 520 -660 {lab=XP}
N 520 -660 620 -660 {lab=XP}
N 620 -660 720 -660 {lab=XP}
N 420 -540 520 -540 {lab=INP}
N 520 -540 620 -540 {lab=INP}
N 620 -540 720 -540 {lab=INP}
N 380 -510 480 -510 {lab=VBCG}
N 480 -510 580 -510 {lab=VBCG}
N 580 -510 680 -510 {lab=VBCG}
C {lab_pin.sym} 380 -510 0 0 {name=l14 lab=VBCG}
N 720 -780 720 -720 {lab=XP}
N 720 -720 720 -660 {lab=XP}
N 720 -900 800 -900 {lab=LP}
C {sg13g2_pr/rppd.sym} 3020 -1000 0 0 {name=RL2 w=4e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3020 -1030 3020 -1100 {lab=VDD}
N 3020 -970 3020 -900 {lab=LN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2900 -840 0 0 {name=M4A l=0.13u w=25u ng=3 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -840 0 1 {name=l15 lab=VSS}
N 2920 -870 2920 -900 {lab=LN}
N 2920 -810 2920 -780 {lab=XN}
N 2880 -840 2880 -750 {lab=VCAS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3000 -840 0 0 {name=M4B l=0.13u w=25u ng=3 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -840 0 1 {name=l16 lab=VSS}
N 3020 -870 3020 -900 {lab=LN}
N 3020 -810 3020 -780 {lab=XN}
N 2980 -840 2980 -750 {lab=VCAS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3100 -840 0 0 {name=M4C l=0.13u w=25u ng=3 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -840 0 1 {name=l17 lab=VSS}
N 3120 -870 3120 -900 {lab=LN}
N 3120 -810 3120 -780 {lab=XN}
N 3080 -840 3080 -750 {lab=VCAS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3200 -840 0 0 {name=M4D l=0.13u w=25u ng=3 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -840 0 1 {name=l18 lab=VSS}
N 3220 -870 3220 -900 {lab=LN}
N 3220 -810 3220 -780 {lab=XN}
N 3180 -840 3180 -750 {lab=VCAS}
N 2920 -900 3020 -900 {lab=LN}
N 3020 -900 3120 -900 {lab=LN}
N 3120 -900 3220 -900 {lab=LN}
N 2920 -780 3020 -780 {lab=XN}
N 3020 -780 3120 -780 {lab=XN}
N 3120 -780 3220 -780 {lab=XN}
N 2880 -750 2980 -750 {lab=VCAS}
N 2980 -750 3080 -750 {lab=VCAS}
N 3080 -750 3180 -750 {lab=VCAS}
C {lab_pin.sym} 2880 -750 0 0 {name=l19 lab=VCAS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2900 -600 0 0 {name=M2A l=0.13u w=15u ng=3 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -600 0 1 {name=l20 lab=VSS}
N 2920 -630 2920 -660 {lab=XN}
N 2920 -570 2920 -540 {lab=INN}
N 2880 -600 2880 -510 {lab=VBCG}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3000 -600 0 0 {name=M2B l=0.13u w=15u ng=3 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -600 0 1 {name=l21 lab=VSS}
N 3020 -630 3020 -660 {lab=XN}
N 3020 -570 3020 -540 {lab=INN}
N 2980 -600 2980 -510 {lab=VBCG}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3100 -600 0 0 {name=M2C l=0.13u w=15u ng=3 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -600 0 1 {name=l22 lab=VSS}
N 3120 -630 3120 -660 {lab=XN}
N 3120 -570 3120 -540 {lab=INN}
N 3080 -600 3080 -510 {lab=VBCG}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3200 -600 0 0 {name=M2D l=0.13u w=15u ng=3 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -600 0 1 {name=l23 lab=VSS}
N 3220 -630 3220 -660 {lab=XN}
N 3220 -570 3220 -540 {lab=INN}
N 3180 -600 3180 -510 {lab=VBCG}
N 2920 -660 3020 -660 {lab=XN}
N 3020 -660 3120 -660 {lab=XN}
N 3120 -660 3220 -660 {lab=XN}
N 2920 -540 3020 -540 {lab=INN}
N 3020 -540 3120 -540 {lab=INN}
N 3120 -540 3220 -540 {lab=INN}
N 2880 -510 2980 -510 {lab=VBCG}
N 2980 -510 3080 -510 {lab=VBCG}
N 3080 -510 3180 -510 {lab=VBCG}
C {lab_pin.sym} 2880 -510 0 0 {name=l24 lab=VBCG}
N 3220 -780 3220 -720 {lab=XN}
N 3220 -720 3220 -660 {lab=XN}
N 3220 -900 3300 -900 {lab=LN}
N 100 -540 250 -540 {lab=INP}
N 250 -540 420 -540 {lab=INP}
N 100 40 2800 40 {lab=INN}
N 2800 40 2850 40 {lab=INN}
N 2850 40 2850 -540 {lab=INN}
N 2850 -540 2920 -540 {lab=INN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 900 -600 0 0 {name=M6A l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -600 0 1 {name=l25 lab=VSS}
N 920 -630 920 -660 {lab=XP}
N 920 -570 920 -540 {lab=VSS}
N 880 -600 880 -510 {lab=GN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 -600 0 0 {name=M6B l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -600 0 1 {name=l26 lab=VSS}
N 1020 -630 1020 -660 {lab=XP}
N 1020 -570 1020 -540 {lab=VSS}
N 980 -600 980 -510 {lab=GN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1100 -600 0 0 {name=M6C l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -600 0 1 {name=l27 lab=VSS}
N 1120 -630 1120 -660 {lab=XP}
N 1120 -570 1120 -540 {lab=VSS}
N 1080 -600 1080 -510 {lab=GN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1200 -600 0 0 {name=M6D l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -600 0 1 {name=l28 lab=VSS}
N 1220 -630 1220 -660 {lab=XP}
N 1220 -570 1220 -540 {lab=VSS}
N 1180 -600 1180 -510 {lab=GN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1300 -600 0 0 {name=M6E l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -600 0 1 {name=l29 lab=VSS}
N 1320 -630 1320 -660 {lab=XP}
N 1320 -570 1320 -540 {lab=VSS}
N 1280 -600 1280 -510 {lab=GN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1400 -600 0 0 {name=M6F l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -600 0 1 {name=l30 lab=VSS}
N 1420 -630 1420 -660 {lab=XP}
N 1420 -570 1420 -540 {lab=VSS}
N 1380 -600 1380 -510 {lab=GN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1500 -600 0 0 {name=M6G l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -600 0 1 {name=l31 lab=VSS}
N 1520 -630 1520 -660 {lab=XP}
N 1520 -570 1520 -540 {lab=VSS}
N 1480 -600 1480 -510 {lab=GN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1600 -600 0 0 {name=M6H l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -600 0 1 {name=l32 lab=VSS}
N 1620 -630 1620 -660 {lab=XP}
N 1620 -570 1620 -540 {lab=VSS}
N 1580 -600 1580 -510 {lab=GN}
N 920 -660 1020 -660 {lab=XP}
N 1020 -660 1120 -660 {lab=XP}
N 1120 -660 1220 -660 {lab=XP}
N 1220 -660 1320 -660 {lab=XP}
N 1320 -660 1420 -660 {lab=XP}
N 1420 -660 1520 -660 {lab=XP}
N 1520 -660 1620 -660 {lab=XP}
N 920 -540 1020 -540 {lab=VSS}
N 1020 -540 1120 -540 {lab=VSS}
N 1120 -540 1220 -540 {lab=VSS}
N 1220 -540 1320 -540 {lab=VSS}
N 1320 -540 1420 -540 {lab=VSS}
N 1420 -540 1520 -540 {lab=VSS}
N 1520 -540 1620 -540 {lab=VSS}
N 880 -510 980 -510 {lab=GN}
N 980 -510 1080 -510 {lab=GN}
N 1080 -510 1180 -510 {lab=GN}
N 1180 -510 1280 -510 {lab=GN}
N 1280 -510 1380 -510 {lab=GN}
N 1380 -510 1480 -510 {lab=GN}
N 1480 -510 1580 -510 {lab=GN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 900 -340 0 0 {name=M6I l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -340 0 1 {name=l33 lab=VSS}
N 920 -370 920 -400 {lab=XP}
N 920 -310 920 -280 {lab=VSS}
N 880 -340 880 -250 {lab=GN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 -340 0 0 {name=M6J l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -340 0 1 {name=l34 lab=VSS}
N 1020 -370 1020 -400 {lab=XP}
N 1020 -310 1020 -280 {lab=VSS}
N 980 -340 980 -250 {lab=GN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1100 -340 0 0 {name=M6K l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -340 0 1 {name=l35 lab=VSS}
N 1120 -370 1120 -400 {lab=XP}
N 1120 -310 1120 -280 {lab=VSS}
N 1080 -340 1080 -250 {lab=GN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1200 -340 0 0 {name=M6L l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -340 0 1 {name=l36 lab=VSS}
N 1220 -370 1220 -400 {lab=XP}
N 1220 -310 1220 -280 {lab=VSS}
N 1180 -340 1180 -250 {lab=GN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1300 -340 0 0 {name=M6M l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -340 0 1 {name=l37 lab=VSS}
N 1320 -370 1320 -400 {lab=XP}
N 1320 -310 1320 -280 {lab=VSS}
N 1280 -340 1280 -250 {lab=GN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1400 -340 0 0 {name=M6N l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -340 0 1 {name=l38 lab=VSS}
N 1420 -370 1420 -400 {lab=XP}
N 1420 -310 1420 -280 {lab=VSS}
N 1380 -340 1380 -250 {lab=GN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1500 -340 0 0 {name=M6O l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -340 0 1 {name=l39 lab=VSS}
N 1520 -370 1520 -400 {lab=XP}
N 1520 -310 1520 -280 {lab=VSS}
N 1480 -340 1480 -250 {lab=GN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1600 -340 0 0 {name=M6P l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -340 0 1 {name=l40 lab=VSS}
N 1620 -370 1620 -400 {lab=XP}
N 1620 -310 1620 -280 {lab=VSS}
N 1580 -340 1580 -250 {lab=GN}
N 920 -400 1020 -400 {lab=XP}
N 1020 -400 1120 -400 {lab=XP}
N 1120 -400 1220 -400 {lab=XP}
N 1220 -400 1320 -400 {lab=XP}
N 1320 -400 1420 -400 {lab=XP}
N 1420 -400 1520 -400 {lab=XP}
N 1520 -400 1620 -400 {lab=XP}
N 920 -280 1020 -280 {lab=VSS}
N 1020 -280 1120 -280 {lab=VSS}
N 1120 -280 1220 -280 {lab=VSS}
N 1220 -280 1320 -280 {lab=VSS}
N 1320 -280 1420 -280 {lab=VSS}
N 1420 -280 1520 -280 {lab=VSS}
N 1520 -280 1620 -280 {lab=VSS}
N 880 -250 980 -250 {lab=GN}
N 980 -250 1080 -250 {lab=GN}
N 1080 -250 1180 -250 {lab=GN}
N 1180 -250 1280 -250 {lab=GN}
N 1280 -250 1380 -250 {lab=GN}
N 1380 -250 1480 -250 {lab=GN}
N 1480 -250 1580 -250 {lab=GN}
N 1620 -660 1650 -660 {lab=XP}
N 1650 -660 1650 -400 {lab=XP}
N 1650 -400 1620 -400 {lab=XP}
N 1620 -540 1670 -540 {lab=VSS}
N 1670 -540 1670 -280 {lab=VSS}
N 1670 -280 1620 -280 {lab=VSS}
N 880 -510 850 -510 {lab=GN}
N 850 -510 850 -250 {lab=GN}
N 850 -250 880 -250 {lab=GN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1900 -600 0 0 {name=M5A l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -600 0 1 {name=l41 lab=VSS}
N 1920 -630 1920 -660 {lab=XN}
N 1920 -570 1920 -540 {lab=VSS}
N 1880 -600 1880 -510 {lab=GP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 -600 0 0 {name=M5B l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -600 0 1 {name=l42 lab=VSS}
N 2020 -630 2020 -660 {lab=XN}
N 2020 -570 2020 -540 {lab=VSS}
N 1980 -600 1980 -510 {lab=GP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2100 -600 0 0 {name=M5C l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -600 0 1 {name=l43 lab=VSS}
N 2120 -630 2120 -660 {lab=XN}
N 2120 -570 2120 -540 {lab=VSS}
N 2080 -600 2080 -510 {lab=GP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2200 -600 0 0 {name=M5D l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -600 0 1 {name=l44 lab=VSS}
N 2220 -630 2220 -660 {lab=XN}
N 2220 -570 2220 -540 {lab=VSS}
N 2180 -600 2180 -510 {lab=GP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2300 -600 0 0 {name=M5E l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -600 0 1 {name=l45 lab=VSS}
N 2320 -630 2320 -660 {lab=XN}
N 2320 -570 2320 -540 {lab=VSS}
N 2280 -600 2280 -510 {lab=GP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2400 -600 0 0 {name=M5F l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -600 0 1 {name=l46 lab=VSS}
N 2420 -630 2420 -660 {lab=XN}
N 2420 -570 2420 -540 {lab=VSS}
N 2380 -600 2380 -510 {lab=GP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2500 -600 0 0 {name=M5G l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -600 0 1 {name=l47 lab=VSS}
N 2520 -630 2520 -660 {lab=XN}
N 2520 -570 2520 -540 {lab=VSS}
N 2480 -600 2480 -510 {lab=GP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2600 -600 0 0 {name=M5H l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -600 0 1 {name=l48 lab=VSS}
N 2620 -630 2620 -660 {lab=XN}
N 2620 -570 2620 -540 {lab=VSS}
N 2580 -600 2580 -510 {lab=GP}
N 1920 -660 2020 -660 {lab=XN}
N 2020 -660 2120 -660 {lab=XN}
N 2120 -660 2220 -660 {lab=XN}
N 2220 -660 2320 -660 {lab=XN}
N 2320 -660 2420 -660 {lab=XN}
N 2420 -660 2520 -660 {lab=XN}
N 2520 -660 2620 -660 {lab=XN}
N 1920 -540 2020 -540 {lab=VSS}
N 2020 -540 2120 -540 {lab=VSS}
N 2120 -540 2220 -540 {lab=VSS}
N 2220 -540 2320 -540 {lab=VSS}
N 2320 -540 2420 -540 {lab=VSS}
N 2420 -540 2520 -540 {lab=VSS}
N 2520 -540 2620 -540 {lab=VSS}
N 1880 -510 1980 -510 {lab=GP}
N 1980 -510 2080 -510 {lab=GP}
N 2080 -510 2180 -510 {lab=GP}
N 2180 -510 2280 -510 {lab=GP}
N 2280 -510 2380 -510 {lab=GP}
N 2380 -510 2480 -510 {lab=GP}
N 2480 -510 2580 -510 {lab=GP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1900 -340 0 0 {name=M5I l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -340 0 1 {name=l49 lab=VSS}
N 1920 -370 1920 -400 {lab=XN}
N 1920 -310 1920 -280 {lab=VSS}
N 1880 -340 1880 -250 {lab=GP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 -340 0 0 {name=M5J l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -340 0 1 {name=l50 lab=VSS}
N 2020 -370 2020 -400 {lab=XN}
N 2020 -310 2020 -280 {lab=VSS}
N 1980 -340 1980 -250 {lab=GP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2100 -340 0 0 {name=M5K l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -340 0 1 {name=l51 lab=VSS}
N 2120 -370 2120 -400 {lab=XN}
N 2120 -310 2120 -280 {lab=VSS}
N 2080 -340 2080 -250 {lab=GP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2200 -340 0 0 {name=M5L l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -340 0 1 {name=l52 lab=VSS}
N 2220 -370 2220 -400 {lab=XN}
N 2220 -310 2220 -280 {lab=VSS}
N 2180 -340 2180 -250 {lab=GP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2300 -340 0 0 {name=M5M l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -340 0 1 {name=l53 lab=VSS}
N 2320 -370 2320 -400 {lab=XN}
N 2320 -310 2320 -280 {lab=VSS}
N 2280 -340 2280 -250 {lab=GP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2400 -340 0 0 {name=M5N l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -340 0 1 {name=l54 lab=VSS}
N 2420 -370 2420 -400 {lab=XN}
N 2420 -310 2420 -280 {lab=VSS}
N 2380 -340 2380 -250 {lab=GP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2500 -340 0 0 {name=M5O l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -340 0 1 {name=l55 lab=VSS}
N 2520 -370 2520 -400 {lab=XN}
N 2520 -310 2520 -280 {lab=VSS}
N 2480 -340 2480 -250 {lab=GP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2600 -340 0 0 {name=M5P l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -340 0 1 {name=l56 lab=VSS}
N 2620 -370 2620 -400 {lab=XN}
N 2620 -310 2620 -280 {lab=VSS}
N 2580 -340 2580 -250 {lab=GP}
N 1920 -400 2020 -400 {lab=XN}
N 2020 -400 2120 -400 {lab=XN}
N 2120 -400 2220 -400 {lab=XN}
N 2220 -400 2320 -400 {lab=XN}
N 2320 -400 2420 -400 {lab=XN}
N 2420 -400 2520 -400 {lab=XN}
N 2520 -400 2620 -400 {lab=XN}
N 1920 -280 2020 -280 {lab=VSS}
N 2020 -280 2120 -280 {lab=VSS}
N 2120 -280 2220 -280 {lab=VSS}
N 2220 -280 2320 -280 {lab=VSS}
N 2320 -280 2420 -280 {lab=VSS}
N 2420 -280 2520 -280 {lab=VSS}
N 2520 -280 2620 -280 {lab=VSS}
N 1880 -250 1980 -250 {lab=GP}
N 1980 -250 2080 -250 {lab=GP}
N 2080 -250 2180 -250 {lab=GP}
N 2180 -250 2280 -250 {lab=GP}
N 2280 -250 2380 -250 {lab=GP}
N 2380 -250 2480 -250 {lab=GP}
N 2480 -250 2580 -250 {lab=GP}
N 2620 -660 2650 -660 {lab=XN}
N 2650 -660 2650 -400 {lab=XN}
N 2650 -400 2620 -400 {lab=XN}
N 2620 -540 2670 -540 {lab=VSS}
N 2670 -540 2670 -280 {lab=VSS}
N 2670 -280 2620 -280 {lab=VSS}
N 1880 -510 1850 -510 {lab=GP}
N 1850 -510 1850 -250 {lab=GP}
N 1850 -250 1880 -250 {lab=GP}
N 720 -660 920 -660 {lab=XP}
N 2650 -660 2920 -660 {lab=XN}
C {lab_pin.sym} 920 -540 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 720 -720 0 1 {name=l58 lab=XP}
C {lab_pin.sym} 3220 -720 0 1 {name=l59 lab=XN}
C {lab_pin.sym} 1920 -540 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 250 -480 2 0 {name=C1 model=cap_cmim w=34e-6 l=34e-6 m=1 spiceprefix=X}
N 250 -540 250 -510 {lab=INP}
N 250 -450 250 -300 {lab=GP}
N 250 -300 250 -80 {lab=GP}
N 250 -80 600 -80 {lab=GP}
N 600 -80 1850 -80 {lab=GP}
N 1850 -80 1850 -250 {lab=GP}
C {sg13g2_pr/rppd.sym} 600 -20 0 0 {name=RG1 w=1e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 600 -50 600 -80 {lab=GP}
C {lab_pin.sym} 250 -300 0 1 {name=l61 lab=GP}
C {lab_pin.sym} 600 10 0 1 {name=l62 lab=VBNC}
C {sg13g2_pr/cap_cmim.sym} 2800 -10 0 0 {name=C2 model=cap_cmim w=34e-6 l=34e-6 m=1 spiceprefix=X}
N 2800 20 2800 40 {lab=INN}
N 2800 -40 2800 -80 {lab=GN}
N 2800 -80 2800 -120 {lab=GN}
N 2800 -120 2700 -120 {lab=GN}
N 2700 -120 850 -120 {lab=GN}
N 850 -120 850 -250 {lab=GN}
C {sg13g2_pr/rppd.sym} 2700 -180 2 0 {name=RG2 w=1e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2700 -150 2700 -120 {lab=GN}
C {lab_pin.sym} 2800 -80 0 1 {name=l63 lab=GN}
C {lab_pin.sym} 2700 -210 0 1 {name=l64 lab=VBNC}
T {supply} 120 -1160 0 0 0.3 0.3 {}
T {RL1, RL2  4 x 10u, about 670 ohm, for noise at 7 GHz;
the 5.2 nH loads keep the peak above the IIP3 tones} 560 -1060 0 0 0.2 0.2 {}
T {M3, M4  cascodes, 4 x 25u / 3
odd fingers keep XP and XN small} 400 -960 0 0 0.2 0.2 {}
T {M1, M2  common gate, 4 x 15u / 3
gm + gmb near 1/50 ohm at tt} 400 -450 0 0 0.2 0.2 {}
T {M6  cancelling, 16 x 5u / 1, drives XP from INN
one gate feed per instance for 40/n ohm
gm6 above (gm2 + gmb2)/alpha, so over-cancelled} 900 -760 0 0 0.2 0.2 {}
T {M5  cancelling, 16 x 5u / 1, drives XN from INP
mirror of M6} 1900 -760 0 0 0.2 0.2 {}
T {C1, C2  34 x 34 um, 1.73 pF
alpha near 0.89 with Cgs5 and the Miller part of Cgd5} 120 -400 0 0 0.2 0.2 {}
T {RG1, RG2  about 5 kohm, corner near 18 MHz with C1,
so GP settles before READY} 700 40 0 0 0.2 0.2 {}
T {cross-coupling} 1400 -160 0 0 0.3 0.3 {}
T {ports} 0 200 0 0 0.3 0.3 {}
T {bias decoupling} 500 200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 560 320 0 0 {name=CD1 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 290 0 0 {name=l65 lab=VBCG}
C {lab_pin.sym} 560 350 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 760 320 0 0 {name=CD2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 290 0 0 {name=l67 lab=VCAS}
C {lab_pin.sym} 760 350 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 320 0 0 {name=CD3 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l69 lab=VBNC}
C {lab_pin.sym} 960 350 0 0 {name=l70 lab=VSS}
T {3.7 pF common-gate ground, 1.9 pF cascode ground, 1.9 pF gate-bias filter} 500 390 0 0 0.2 0.2 {}
