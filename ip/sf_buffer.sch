v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
sf_buffer.sch  source-follower buffer for the mixer load
==============================================================================} 0 -1000 0 0 0.3 0.3 {}
C {ipin.sym} 100 -470 0 0 {name=p1 lab=LP}
C {ipin.sym} 100 130 0 0 {name=p2 lab=LN}
C {opin.sym} 900 -500 0 0 {name=p3 lab=OUTP}
C {opin.sym} 900 100 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 100 560 0 0 {name=p5 lab=VBSF}
C {lab_pin.sym} 100 560 0 1 {name=l1 lab=VBSF}
C {ipin.sym} 100 600 0 0 {name=p6 lab=EN}
C {lab_pin.sym} 100 600 0 1 {name=l2 lab=EN}
C {iopin.sym} 100 -700 0 1 {name=p7 lab=VDD}
C {iopin.sym} 100 640 0 1 {name=p8 lab=VSS}
C {lab_pin.sym} 100 640 0 1 {name=l3 lab=VSS}
T {supply} 120 -760 0 0 0.3 0.3 {}
N 100 -700 320 -700 {lab=VDD}
N 320 -620 320 -700 {lab=VDD}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 -560 0 0 {name=MF1A l=0.13u w=30u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -560 0 1 {name=l4 lab=VSS}
N 320 -590 320 -620 {lab=VDD}
N 320 -530 320 -500 {lab=OUTP}
N 280 -560 280 -470 {lab=LP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 -560 0 0 {name=MF1B l=0.13u w=30u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -560 0 1 {name=l5 lab=VSS}
N 420 -590 420 -620 {lab=VDD}
N 420 -530 420 -500 {lab=OUTP}
N 380 -560 380 -470 {lab=LP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 -560 0 0 {name=MF1C l=0.13u w=30u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -560 0 1 {name=l6 lab=VSS}
N 520 -590 520 -620 {lab=VDD}
N 520 -530 520 -500 {lab=OUTP}
N 480 -560 480 -470 {lab=LP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 -560 0 0 {name=MF1D l=0.13u w=30u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -560 0 1 {name=l7 lab=VSS}
N 620 -590 620 -620 {lab=VDD}
N 620 -530 620 -500 {lab=OUTP}
N 580 -560 580 -470 {lab=LP}
N 320 -620 420 -620 {lab=VDD}
N 420 -620 520 -620 {lab=VDD}
N 520 -620 620 -620 {lab=VDD}
N 320 -500 420 -500 {lab=OUTP}
N 420 -500 520 -500 {lab=OUTP}
N 520 -500 620 -500 {lab=OUTP}
N 280 -470 380 -470 {lab=LP}
N 380 -470 480 -470 {lab=LP}
N 480 -470 580 -470 {lab=LP}
N 100 -470 280 -470 {lab=LP}
N 620 -500 740 -500 {lab=OUTP}
N 740 -500 900 -500 {lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -380 0 0 {name=MS1 l=0.13u w=84u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -410 740 -500 {lab=OUTP}
C {lab_pin.sym} 700 -380 0 0 {name=l8 lab=VBSF}
C {lab_pin.sym} 740 -380 0 1 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -260 0 0 {name=MW1 l=0.13u w=108u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -350 740 -320 {lab=SP}
N 740 -320 740 -290 {lab=SP}
C {lab_pin.sym} 740 -320 0 1 {name=l10 lab=SP}
C {lab_pin.sym} 700 -260 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 740 -260 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 740 -230 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 320 -20 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 40 0 0 {name=MF2A l=0.13u w=30u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 40 0 1 {name=l15 lab=VSS}
N 320 10 320 -20 {lab=VDD}
N 320 70 320 100 {lab=OUTN}
N 280 40 280 130 {lab=LN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 40 0 0 {name=MF2B l=0.13u w=30u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 40 0 1 {name=l16 lab=VSS}
N 420 10 420 -20 {lab=VDD}
N 420 70 420 100 {lab=OUTN}
N 380 40 380 130 {lab=LN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 40 0 0 {name=MF2C l=0.13u w=30u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 40 0 1 {name=l17 lab=VSS}
N 520 10 520 -20 {lab=VDD}
N 520 70 520 100 {lab=OUTN}
N 480 40 480 130 {lab=LN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 40 0 0 {name=MF2D l=0.13u w=30u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 40 0 1 {name=l18 lab=VSS}
N 620 10 620 -20 {lab=VDD}
N 620 70 620 100 {lab=OUTN}
N 580 40 580 130 {lab=LN}
N 320 -20 420 -20 {lab=VDD}
N 420 -20 520 -20 {lab=VDD}
N 520 -20 620 -20 {lab=VDD}
N 320 100 420 100 {lab=OUTN}
N 420 100 520 100 {lab=OUTN}
N 520 100 620 100 {lab=OUTN}
N 280 130 380 130 {lab=LN}
N 380 130 480 130 {lab=LN}
N 480 130 580 130 {lab=LN}
N 100 130 280 130 {lab=LN}
N 620 100 740 100 {lab=OUTN}
N 740 100 900 100 {lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 220 0 0 {name=MS2 l=0.13u w=84u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 190 740 100 {lab=OUTN}
C {lab_pin.sym} 700 220 0 0 {name=l19 lab=VBSF}
C {lab_pin.sym} 740 220 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 340 0 0 {name=MW2 l=0.13u w=108u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 250 740 280 {lab=SN}
N 740 280 740 310 {lab=SN}
C {lab_pin.sym} 740 280 0 1 {name=l21 lab=SN}
C {lab_pin.sym} 700 340 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 740 340 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 740 370 0 0 {name=l24 lab=VSS}
T {MF1, MF2  followers, 4 x 30u / 4
wide so OUTP sits high enough for the sinks,
pole with 200 fF near 30 GHz} 300 -860 0 0 0.2 0.2 {}
T {MS1, MS2  sinks, 84u / 28
28 times the VBSF replica} 800 -420 0 0 0.2 0.2 {}
T {MW1, MW2  EN switches in series,
so powered down each leg is two off devices} 800 -280 0 0 0.2 0.2 {}
