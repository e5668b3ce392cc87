v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias unit w=10u l=1.5u at 50 uA, 0.2 V of overdrive in range A. Its Vgs then sits near the Vds of the sinks and followers, and range B stays out of deep weak inversion, so the mirrors hold their ratio in both ranges} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD l=1.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {Three more units join the diode in range B, so every mirror falls to a quarter} 200 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MDB[2:0] l=1.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=dx}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {Wide switch keeps its drop small with only 0.5 V of Vgs at slow_cold} 400 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MSW l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=range_sel}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=dx}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {One unit feeds the PMOS diode} 0 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MN l=1.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 20 220 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 20 280 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l16 lab=vss}
T {PMOS diode, 10/3 of a tail at the tail's length, for 15 uA tails} 200 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MP l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 250 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 220 220 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 220 280 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 220 250 0 0 {name=l20 lab=vdd}
C {iopin.sym} 700 0 0 0 {name=p1 lab=ibias}
C {ipin.sym} 700 40 0 0 {name=p2 lab=range_sel}
C {opin.sym} 700 120 0 0 {name=p4 lab=vbp}
C {iopin.sym} 700 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 700 200 0 0 {name=p6 lab=vss}
