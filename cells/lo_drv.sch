v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO driver} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=a}
C {ipin.sym} 0 40 0 0 {name=p2 lab=ab}
C {opin.sym} 0 80 0 0 {name=p3 lab=lo_p}
C {opin.sym} 0 120 0 0 {name=p4 lab=lo_n}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 1 {name=l1 lab=a}
C {lab_pin.sym} 320 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=p1}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=vdd}
T {small, so the flip-flop loop carries little load} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=M2 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 160 0 1 {name=l5 lab=a}
C {lab_pin.sym} 320 130 0 0 {name=l6 lab=p1}
C {lab_pin.sym} 320 190 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 160 0 0 {name=l8 lab=vss}
T {pull-down of M1, half its width for equal rise and fall} 460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 320 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 320 0 1 {name=l9 lab=ab}
C {lab_pin.sym} 320 290 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 320 350 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 320 320 0 0 {name=l12 lab=vdd}
T {twin of M1} 460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=M4 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 480 0 1 {name=l13 lab=ab}
C {lab_pin.sym} 320 450 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 320 510 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 480 0 0 {name=l16 lab=vss}
T {pull-down of M3, half its width for equal rise and fall} 460 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 640 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 640 0 1 {name=l17 lab=p1}
C {lab_pin.sym} 320 610 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 320 670 0 0 {name=l19 lab=p2}
C {lab_pin.sym} 320 640 0 0 {name=l20 lab=vdd}
T {fanout of 3} 460 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M6 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 800 0 1 {name=l21 lab=p1}
C {lab_pin.sym} 320 770 0 0 {name=l22 lab=p2}
C {lab_pin.sym} 320 830 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l24 lab=vss}
T {pull-down of M5, half its width for equal rise and fall} 460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 960 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 960 0 1 {name=l25 lab=n1}
C {lab_pin.sym} 320 930 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 320 990 0 0 {name=l27 lab=n2}
C {lab_pin.sym} 320 960 0 0 {name=l28 lab=vdd}
T {twin of M5} 460 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1120 0 0 {name=M8 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1120 0 1 {name=l29 lab=n1}
C {lab_pin.sym} 320 1090 0 0 {name=l30 lab=n2}
C {lab_pin.sym} 320 1150 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 1120 0 0 {name=l32 lab=vss}
T {pull-down of M7, half its width for equal rise and fall} 460 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1280 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1280 0 1 {name=l33 lab=p2}
C {lab_pin.sym} 320 1250 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 320 1310 0 0 {name=l35 lab=n2}
C {lab_pin.sym} 320 1280 0 0 {name=l36 lab=vdd}
T {cross-coupled pair, a third of M5, pulls p2 and n2 into step} 460 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1440 0 0 {name=M10 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1440 0 1 {name=l37 lab=p2}
C {lab_pin.sym} 320 1410 0 0 {name=l38 lab=n2}
C {lab_pin.sym} 320 1470 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 1440 0 0 {name=l40 lab=vss}
T {pull-down of M9, half its width for equal rise and fall} 460 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1600 0 1 {name=l41 lab=n2}
C {lab_pin.sym} 320 1570 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 320 1630 0 0 {name=l43 lab=p2}
C {lab_pin.sym} 320 1600 0 0 {name=l44 lab=vdd}
T {twin of M9} 460 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1760 0 0 {name=M12 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1760 0 1 {name=l45 lab=n2}
C {lab_pin.sym} 320 1730 0 0 {name=l46 lab=p2}
C {lab_pin.sym} 320 1790 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 320 1760 0 0 {name=l48 lab=vss}
T {pull-down of M11, half its width for equal rise and fall} 460 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1920 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1920 0 1 {name=l49 lab=p2}
C {lab_pin.sym} 320 1890 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 320 1950 0 0 {name=l51 lab=p3}
C {lab_pin.sym} 320 1920 0 0 {name=l52 lab=vdd}
T {fanout of 3} 460 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2080 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2080 0 1 {name=l53 lab=p2}
C {lab_pin.sym} 320 2050 0 0 {name=l54 lab=p3}
C {lab_pin.sym} 320 2110 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 320 2080 0 0 {name=l56 lab=vss}
T {pull-down of M13, half its width for equal rise and fall} 460 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2240 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2240 0 1 {name=l57 lab=n2}
C {lab_pin.sym} 320 2210 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 320 2270 0 0 {name=l59 lab=n3}
C {lab_pin.sym} 320 2240 0 0 {name=l60 lab=vdd}
T {twin of M13} 460 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2400 0 1 {name=l61 lab=n2}
C {lab_pin.sym} 320 2370 0 0 {name=l62 lab=n3}
C {lab_pin.sym} 320 2430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 320 2400 0 0 {name=l64 lab=vss}
T {pull-down of M15, half its width for equal rise and fall} 460 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2560 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2560 0 1 {name=l65 lab=p3}
C {lab_pin.sym} 320 2530 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 320 2590 0 0 {name=l67 lab=n3}
C {lab_pin.sym} 320 2560 0 0 {name=l68 lab=vdd}
T {cross-coupled pair, a quarter of M13, so lo_p and lo_n switch together} 460 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2720 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2720 0 1 {name=l69 lab=p3}
C {lab_pin.sym} 320 2690 0 0 {name=l70 lab=n3}
C {lab_pin.sym} 320 2750 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 320 2720 0 0 {name=l72 lab=vss}
T {pull-down of M17, half its width for equal rise and fall} 460 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2880 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2880 0 1 {name=l73 lab=n3}
C {lab_pin.sym} 320 2850 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 320 2910 0 0 {name=l75 lab=p3}
C {lab_pin.sym} 320 2880 0 0 {name=l76 lab=vdd}
T {twin of M17} 460 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3040 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3040 0 1 {name=l77 lab=n3}
C {lab_pin.sym} 320 3010 0 0 {name=l78 lab=p3}
C {lab_pin.sym} 320 3070 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 320 3040 0 0 {name=l80 lab=vss}
T {pull-down of M19, half its width for equal rise and fall} 460 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3200 0 0 {name=M21 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3200 0 1 {name=l81 lab=p3}
C {lab_pin.sym} 320 3170 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 320 3230 0 0 {name=l83 lab=lo_p}
C {lab_pin.sym} 320 3200 0 0 {name=l84 lab=vdd}
T {drives 24 units of switch gates and 20 fF of wire} 460 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3360 0 0 {name=M22 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3360 0 1 {name=l85 lab=p3}
C {lab_pin.sym} 320 3330 0 0 {name=l86 lab=lo_p}
C {lab_pin.sym} 320 3390 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 320 3360 0 0 {name=l88 lab=vss}
T {a third of M21, so lo_p and lo_n cross at 0.58 to 0.72 of vdd} 460 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3520 0 0 {name=M23 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3520 0 1 {name=l89 lab=n3}
C {lab_pin.sym} 320 3490 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 320 3550 0 0 {name=l91 lab=lo_n}
C {lab_pin.sym} 320 3520 0 0 {name=l92 lab=vdd}
T {twin of M21} 460 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3680 0 0 {name=M24 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3680 0 1 {name=l93 lab=n3}
C {lab_pin.sym} 320 3650 0 0 {name=l94 lab=lo_n}
C {lab_pin.sym} 320 3710 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 320 3680 0 0 {name=l96 lab=vss}
T {twin of M22} 460 3670 0 0 0.2 0.2 {}
