v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/nokit_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=nokit_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {iopin.sym} 200 0 0 0 {name=p1 lab=a}
C {iopin.sym} 200 40 0 0 {name=p2 lab=vss}
