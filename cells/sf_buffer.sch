v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4 pF coupling and 12 kohm to vdd put the high-pass corner near 3.2 MHz} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=g_p}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CCN model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=in_n}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=g_n}
T {Gate bias at vdd, so the follower source sits near 0.5 V above its sink} 0 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 200 0 0 {name=RBP w=0.5e-6 l=20e-6 model=rsil body=vss spiceprefix=X b=42 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=g_p}
C {sg13g2_pr/rsil.sym} 200 200 0 0 {name=RBN w=0.5e-6 l=20e-6 model=rsil body=vss spiceprefix=X b=42 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 200 230 0 0 {name=l8 lab=g_n}
T {Followers at 200 uA: 1/gm near 330 ohm against the 0.3 pF load} 400 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MFP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=g_p}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=out_p}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MFN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=g_n}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=out_n}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {Sinks of twelve bias fingers, 200 uA in range A and 50 uA in range B} 400 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MSP l=1.5u w=42u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 420 170 0 0 {name=l18 lab=out_p}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MSN l=1.5u w=42u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 620 170 0 0 {name=l22 lab=out_n}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=vss}
C {ipin.sym} 900 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} 900 40 0 0 {name=p2 lab=in_n}
C {opin.sym} 900 80 0 0 {name=p3 lab=out_p}
C {opin.sym} 900 120 0 0 {name=p4 lab=out_n}
C {ipin.sym} 900 160 0 0 {name=p5 lab=vbn}
C {iopin.sym} 900 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} 900 240 0 0 {name=p7 lab=vss}
