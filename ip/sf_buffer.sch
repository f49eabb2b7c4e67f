v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
sf_buffer.sch  source-follower buffer for the mixer load
==============================================================================} -40 -520 0 0 0.3 0.3 {}
T {ports} -40 -300 0 0 0.3 0.3 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=LP}
C {ipin.sym} 0 -200 0 0 {name=p2 lab=LN}
C {opin.sym} 120 -240 0 0 {name=p3 lab=OUTP}
C {opin.sym} 120 -200 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 0 -140 0 0 {name=p5 lab=VBSF}
C {ipin.sym} 0 -100 0 0 {name=p6 lab=EN}
C {iopin.sym} 120 -140 0 0 {name=p7 lab=VDD}
C {iopin.sym} 120 -100 0 0 {name=p8 lab=VSS}
T {followers} 240 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MF1 l=0.13u w=60u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l2 lab=LP}
C {lab_pin.sym} 320 -170 0 1 {name=l3 lab=OUTP}
C {lab_pin.sym} 320 -200 0 1 {name=l4 lab=VSS}
T {gm near 25 mS at 3 mA, pole with
200 fF above 15 GHz} 240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -40 0 0 {name=MF2 l=0.13u w=60u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -40 0 0 {name=l6 lab=LN}
C {lab_pin.sym} 320 -10 0 1 {name=l7 lab=OUTN}
C {lab_pin.sym} 320 -40 0 1 {name=l8 lab=VSS}
T {mirror of MF1} 240 10 0 0 0.2 0.2 {}
T {current sinks} 540 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MS1 l=0.13u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l9 lab=OUTP}
C {lab_pin.sym} 580 -200 0 0 {name=l10 lab=VBSF}
C {lab_pin.sym} 620 -170 0 1 {name=l11 lab=SP}
C {lab_pin.sym} 620 -200 0 1 {name=l12 lab=VSS}
T {3 mA, 16 times the VBSF replica} 540 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -40 0 0 {name=MS2 l=0.13u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l13 lab=OUTN}
C {lab_pin.sym} 580 -40 0 0 {name=l14 lab=VBSF}
C {lab_pin.sym} 620 -10 0 1 {name=l15 lab=SN}
C {lab_pin.sym} 620 -40 0 1 {name=l16 lab=VSS}
T {mirror of MS1} 540 10 0 0 0.2 0.2 {}
T {enable switches} 840 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MW1 l=0.13u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l17 lab=SP}
C {lab_pin.sym} 880 -200 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 920 -170 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 920 -200 0 1 {name=l20 lab=VSS}
T {in series under the sink, so powered down
the follower leg is two off devices} 840 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -40 0 0 {name=MW2 l=0.13u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l21 lab=SN}
C {lab_pin.sym} 880 -40 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 920 -10 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 920 -40 0 1 {name=l24 lab=VSS}
T {mirror of MW1} 840 10 0 0 0.2 0.2 {}
T {estimated wire loads} 240 100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 300 200 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l25 lab=OUTP}
C {lab_pin.sym} 300 230 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 380 200 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l27 lab=OUTN}
C {lab_pin.sym} 380 230 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 460 200 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 460 170 0 0 {name=l29 lab=VBSF}
C {lab_pin.sym} 460 230 0 0 {name=l30 lab=VSS}
