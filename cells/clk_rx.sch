v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock receiver} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=clk_p}
C {ipin.sym} 0 40 0 0 {name=p2 lab=clk_n}
C {ipin.sym} 0 80 0 0 {name=p3 lab=vbn}
C {opin.sym} 0 120 0 0 {name=p4 lab=ckp}
C {opin.sym} 0 160 0 0 {name=p5 lab=ckn}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 1 {name=l1 lab=clk_p}
C {lab_pin.sym} 320 -30 0 0 {name=l2 lab=o1}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=tn}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=vss}
T {input pair, N side: o1 and o2 share charge through tn and tp until the inputs cross} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 160 0 1 {name=l5 lab=clk_n}
C {lab_pin.sym} 320 130 0 0 {name=l6 lab=o2}
C {lab_pin.sym} 320 190 0 0 {name=l7 lab=tn}
C {lab_pin.sym} 320 160 0 0 {name=l8 lab=vss}
T {twin of M1} 460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 320 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 320 0 1 {name=l9 lab=clk_p}
C {lab_pin.sym} 320 290 0 0 {name=l10 lab=tp}
C {lab_pin.sym} 320 350 0 0 {name=l11 lab=o1}
C {lab_pin.sym} 320 320 0 0 {name=l12 lab=vdd}
T {input pair, P side, twice M1 for equal drive} 460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 480 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 480 0 1 {name=l13 lab=clk_n}
C {lab_pin.sym} 320 450 0 0 {name=l14 lab=tp}
C {lab_pin.sym} 320 510 0 0 {name=l15 lab=o2}
C {lab_pin.sym} 320 480 0 0 {name=l16 lab=vdd}
T {twin of M3} 460 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 640 0 0 {name=M5 l=1.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 640 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} 320 610 0 0 {name=l18 lab=tn}
C {lab_pin.sym} 320 670 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 320 640 0 0 {name=l20 lab=vss}
T {N tail, twice the vbn reference: 100 uA in range A, 25 uA in B} 460 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=M6 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 800 0 1 {name=l21 lab=vbp}
C {lab_pin.sym} 320 770 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 320 830 0 0 {name=l23 lab=tp}
C {lab_pin.sym} 320 800 0 0 {name=l24 lab=vdd}
T {P tail, twice M8, a match for the N tail} 460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 960 0 0 {name=M7 l=1.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 960 0 1 {name=l25 lab=vbn}
C {lab_pin.sym} 320 930 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 320 990 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 320 960 0 0 {name=l28 lab=vss}
T {bias leg, a copy of the vbn reference and the only static current} 460 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1120 0 0 {name=M8 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1120 0 1 {name=l29 lab=vbp}
C {lab_pin.sym} 320 1090 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 320 1150 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 320 1120 0 0 {name=l32 lab=vdd}
T {bias leg diode, same size as M7 so vbp has room at 1.08 V} 460 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1280 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1280 0 1 {name=l33 lab=o1}
C {lab_pin.sym} 320 1250 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 320 1310 0 0 {name=l35 lab=a1}
C {lab_pin.sym} 320 1280 0 0 {name=l36 lab=vdd}
T {first buffer, small to keep o1 fast} 460 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1440 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1440 0 1 {name=l37 lab=o1}
C {lab_pin.sym} 320 1410 0 0 {name=l38 lab=a1}
C {lab_pin.sym} 320 1470 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 1440 0 0 {name=l40 lab=vss}
T {pull-down of M9, half its width for equal rise and fall} 460 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1600 0 1 {name=l41 lab=a1}
C {lab_pin.sym} 320 1570 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 320 1630 0 0 {name=l43 lab=b1}
C {lab_pin.sym} 320 1600 0 0 {name=l44 lab=vdd}
T {fanout of 4} 460 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1760 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1760 0 1 {name=l45 lab=a1}
C {lab_pin.sym} 320 1730 0 0 {name=l46 lab=b1}
C {lab_pin.sym} 320 1790 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 320 1760 0 0 {name=l48 lab=vss}
T {pull-down of M11, half its width for equal rise and fall} 460 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1920 0 0 {name=M13 l=0.13u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1920 0 1 {name=l49 lab=b1}
C {lab_pin.sym} 320 1890 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 320 1950 0 0 {name=l51 lab=ckp}
C {lab_pin.sym} 320 1920 0 0 {name=l52 lab=vdd}
T {drives 48 um of flip-flop clock gates and 10 fF of wire} 460 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2080 0 0 {name=M14 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2080 0 1 {name=l53 lab=b1}
C {lab_pin.sym} 320 2050 0 0 {name=l54 lab=ckp}
C {lab_pin.sym} 320 2110 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 320 2080 0 0 {name=l56 lab=vss}
T {wide, so ckp rises and ckn falls together at ss and 1.08 V} 460 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2240 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2240 0 1 {name=l57 lab=o2}
C {lab_pin.sym} 320 2210 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 320 2270 0 0 {name=l59 lab=a2}
C {lab_pin.sym} 320 2240 0 0 {name=l60 lab=vdd}
T {twin of M9} 460 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2400 0 1 {name=l61 lab=o2}
C {lab_pin.sym} 320 2370 0 0 {name=l62 lab=a2}
C {lab_pin.sym} 320 2430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 320 2400 0 0 {name=l64 lab=vss}
T {pull-down of M15, half its width for equal rise and fall} 460 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2560 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2560 0 1 {name=l65 lab=a2}
C {lab_pin.sym} 320 2530 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 320 2590 0 0 {name=l67 lab=b2}
C {lab_pin.sym} 320 2560 0 0 {name=l68 lab=vdd}
T {twin of M11} 460 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2720 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2720 0 1 {name=l69 lab=a2}
C {lab_pin.sym} 320 2690 0 0 {name=l70 lab=b2}
C {lab_pin.sym} 320 2750 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 320 2720 0 0 {name=l72 lab=vss}
T {pull-down of M17, half its width for equal rise and fall} 460 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2880 0 0 {name=M19 l=0.13u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2880 0 1 {name=l73 lab=b2}
C {lab_pin.sym} 320 2850 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 320 2910 0 0 {name=l75 lab=ckn}
C {lab_pin.sym} 320 2880 0 0 {name=l76 lab=vdd}
T {twin of M13} 460 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3040 0 0 {name=M20 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3040 0 1 {name=l77 lab=b2}
C {lab_pin.sym} 320 3010 0 0 {name=l78 lab=ckn}
C {lab_pin.sym} 320 3070 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 320 3040 0 0 {name=l80 lab=vss}
T {twin of M14} 460 3030 0 0 0.2 0.2 {}
