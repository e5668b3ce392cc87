v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Range A load, 9 strips w=2u l=8u, about 320 ohm, drop near 0.2 V at 0.6 mA. The HR3 error from the fold nodes grows with this resistor, so gain comes from Gm} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 200 0 0 {name=RLP w=2e-6 l=8e-6 model=rsil body=vss spiceprefix=X b=8 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l1 lab=xl_p}
C {lab_pin.sym} 0 230 0 0 {name=l2 lab=out_p}
C {sg13g2_pr/rsil.sym} 200 200 0 0 {name=RLN w=2e-6 l=8e-6 model=rsil body=vss spiceprefix=X b=8 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l3 lab=xl_n}
C {lab_pin.sym} 200 230 0 0 {name=l4 lab=out_n}
T {Range B adds 22 more strips. With the quarter bias the input pairs sit deeper in weak inversion and give more Gm than a quarter, so the load grows 3.4 times to keep the gain of range A} 0 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=REP w=2e-6 l=8e-6 model=rsil body=vss spiceprefix=X b=21 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=xl_p}
C {sg13g2_pr/rsil.sym} 200 0 0 0 {name=REN w=2e-6 l=8e-6 model=rsil body=vss spiceprefix=X b=21 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 200 30 0 0 {name=l8 lab=xl_n}
T {Shorting PMOS at the supply end, where the signal is smallest. Full Vgs, so about 60 ohm} 400 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MSP l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=range_sel}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=xl_p}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MSN l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=range_sel}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=xl_n}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {iopin.sym} 900 0 0 0 {name=p1 lab=out_p}
C {iopin.sym} 900 40 0 0 {name=p2 lab=out_n}
C {ipin.sym} 900 80 0 0 {name=p3 lab=range_sel}
C {iopin.sym} 900 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} 900 160 0 0 {name=p5 lab=vss}
