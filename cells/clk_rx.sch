v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock receiver and duty corrector} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=clk_p}
C {ipin.sym} 0 40 0 0 {name=p2 lab=clk_n}
C {ipin.sym} 0 80 0 0 {name=p3 lab=rst_n}
C {ipin.sym} 0 120 0 0 {name=p4 lab=range_sel}
C {ipin.sym} 0 160 0 0 {name=p5 lab=vbn}
C {ipin.sym} 0 200 0 0 {name=p6 lab=q0}
C {ipin.sym} 0 240 0 0 {name=p7 lab=qb0}
C {ipin.sym} 0 280 0 0 {name=p8 lab=q1}
C {ipin.sym} 0 320 0 0 {name=p9 lab=qb1}
C {ipin.sym} 0 360 0 0 {name=p10 lab=q2}
C {ipin.sym} 0 400 0 0 {name=p11 lab=qb2}
C {ipin.sym} 0 440 0 0 {name=p12 lab=q3}
C {ipin.sym} 0 480 0 0 {name=p13 lab=qb3}
C {opin.sym} 0 520 0 0 {name=p14 lab=ckp}
C {opin.sym} 0 560 0 0 {name=p15 lab=ckn}
C {iopin.sym} 0 600 0 0 {name=p16 lab=vdd}
C {iopin.sym} 0 640 0 0 {name=p17 lab=vss}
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
T {bias leg, a copy of the vbn reference} 460 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1120 0 0 {name=M8 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1120 0 1 {name=l29 lab=vbp}
C {lab_pin.sym} 320 1090 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 320 1150 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 320 1120 0 0 {name=l32 lab=vdd}
T {bias leg diode, same size as M7 so vbp has room at 1.08 V} 460 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1280 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1280 0 1 {name=l33 lab=o1}
C {lab_pin.sym} 320 1250 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 320 1310 0 0 {name=l35 lab=d1}
C {lab_pin.sym} 320 1280 0 0 {name=l36 lab=vdd}
T {first delay stage of the ckp side, pull-up not starved} 460 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1440 0 0 {name=MD3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1440 0 1 {name=l37 lab=vn1}
C {lab_pin.sym} 320 1410 0 0 {name=l38 lab=d1}
C {lab_pin.sym} 320 1470 0 0 {name=l39 lab=xn1}
C {lab_pin.sym} 320 1440 0 0 {name=l40 lab=vss}
T {starved pull-down of d1 (ckp falls, the ckn-clocked flip-flops' edge): current from vn1} 460 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=MD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1600 0 1 {name=l41 lab=o1}
C {lab_pin.sym} 320 1570 0 0 {name=l42 lab=xn1}
C {lab_pin.sym} 320 1630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 320 1600 0 0 {name=l44 lab=vss}
T {switch of MD3} 460 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1760 0 0 {name=MD5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1760 0 1 {name=l45 lab=d1}
C {lab_pin.sym} 320 1730 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 320 1790 0 0 {name=l47 lab=e1}
C {lab_pin.sym} 320 1760 0 0 {name=l48 lab=vdd}
T {second delay stage, pull-up not starved} 460 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1920 0 0 {name=MD6 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1920 0 1 {name=l49 lab=vn0}
C {lab_pin.sym} 320 1890 0 0 {name=l50 lab=e1}
C {lab_pin.sym} 320 1950 0 0 {name=l51 lab=xn3}
C {lab_pin.sym} 320 1920 0 0 {name=l52 lab=vss}
T {starved pull-down of e1 (ckp rises, the ckp-clocked flip-flops' edge): current from vn0} 460 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2080 0 0 {name=MD13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2080 0 1 {name=l53 lab=d1}
C {lab_pin.sym} 320 2050 0 0 {name=l54 lab=xn3}
C {lab_pin.sym} 320 2110 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 320 2080 0 0 {name=l56 lab=vss}
T {switch of MD6} 460 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2240 0 0 {name=MD7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2240 0 1 {name=l57 lab=o2}
C {lab_pin.sym} 320 2210 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 320 2270 0 0 {name=l59 lab=d2}
C {lab_pin.sym} 320 2240 0 0 {name=l60 lab=vdd}
T {first delay stage of the ckn side, twin of MD1} 460 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=MD9 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2400 0 1 {name=l61 lab=vn0}
C {lab_pin.sym} 320 2370 0 0 {name=l62 lab=d2}
C {lab_pin.sym} 320 2430 0 0 {name=l63 lab=xn2}
C {lab_pin.sym} 320 2400 0 0 {name=l64 lab=vss}
T {starved pull-down of d2 (ckn falls, ckp-clocked edge): vn0, so each edge of a flip-flop pair has one first-stage and one second-stage delay} 460 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2560 0 0 {name=MD10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2560 0 1 {name=l65 lab=o2}
C {lab_pin.sym} 320 2530 0 0 {name=l66 lab=xn2}
C {lab_pin.sym} 320 2590 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 320 2560 0 0 {name=l68 lab=vss}
T {switch of MD9} 460 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2720 0 0 {name=MD11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2720 0 1 {name=l69 lab=d2}
C {lab_pin.sym} 320 2690 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 320 2750 0 0 {name=l71 lab=e2}
C {lab_pin.sym} 320 2720 0 0 {name=l72 lab=vdd}
T {second delay stage of the ckn side, twin of MD5} 460 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2880 0 0 {name=MD12 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2880 0 1 {name=l73 lab=vn1}
C {lab_pin.sym} 320 2850 0 0 {name=l74 lab=e2}
C {lab_pin.sym} 320 2910 0 0 {name=l75 lab=xn4}
C {lab_pin.sym} 320 2880 0 0 {name=l76 lab=vss}
T {starved pull-down of e2 (ckn rises, ckn-clocked edge): vn1} 460 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3040 0 0 {name=MD14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3040 0 1 {name=l77 lab=d2}
C {lab_pin.sym} 320 3010 0 0 {name=l78 lab=xn4}
C {lab_pin.sym} 320 3070 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 320 3040 0 0 {name=l80 lab=vss}
T {switch of MD12} 460 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3200 0 1 {name=l81 lab=e1}
C {lab_pin.sym} 320 3170 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 320 3230 0 0 {name=l83 lab=a1}
C {lab_pin.sym} 320 3200 0 0 {name=l84 lab=vdd}
T {first buffer, small to keep e1 fast} 460 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3360 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3360 0 1 {name=l85 lab=e1}
C {lab_pin.sym} 320 3330 0 0 {name=l86 lab=a1}
C {lab_pin.sym} 320 3390 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 320 3360 0 0 {name=l88 lab=vss}
T {pull-down of M9, half its width for equal rise and fall} 460 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3520 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3520 0 1 {name=l89 lab=a1}
C {lab_pin.sym} 320 3490 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 320 3550 0 0 {name=l91 lab=b1}
C {lab_pin.sym} 320 3520 0 0 {name=l92 lab=vdd}
T {fanout of 4} 460 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3680 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3680 0 1 {name=l93 lab=a1}
C {lab_pin.sym} 320 3650 0 0 {name=l94 lab=b1}
C {lab_pin.sym} 320 3710 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 320 3680 0 0 {name=l96 lab=vss}
T {pull-down of M11} 460 3670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3840 0 0 {name=M13 l=0.13u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3840 0 1 {name=l97 lab=b1}
C {lab_pin.sym} 320 3810 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 320 3870 0 0 {name=l99 lab=ckp}
C {lab_pin.sym} 320 3840 0 0 {name=l100 lab=vdd}
T {ckp driver} 460 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4000 0 0 {name=M14 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4000 0 1 {name=l101 lab=b1}
C {lab_pin.sym} 320 3970 0 0 {name=l102 lab=ckp}
C {lab_pin.sym} 320 4030 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 320 4000 0 0 {name=l104 lab=vss}
T {ckp driver pull-down} 460 3990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4160 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4160 0 1 {name=l105 lab=e2}
C {lab_pin.sym} 320 4130 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 320 4190 0 0 {name=l107 lab=a2}
C {lab_pin.sym} 320 4160 0 0 {name=l108 lab=vdd}
T {twin of M9} 460 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4320 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4320 0 1 {name=l109 lab=e2}
C {lab_pin.sym} 320 4290 0 0 {name=l110 lab=a2}
C {lab_pin.sym} 320 4350 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 320 4320 0 0 {name=l112 lab=vss}
T {twin of M10} 460 4310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4480 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4480 0 1 {name=l113 lab=a2}
C {lab_pin.sym} 320 4450 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 320 4510 0 0 {name=l115 lab=b2}
C {lab_pin.sym} 320 4480 0 0 {name=l116 lab=vdd}
T {twin of M11} 460 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4640 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4640 0 1 {name=l117 lab=a2}
C {lab_pin.sym} 320 4610 0 0 {name=l118 lab=b2}
C {lab_pin.sym} 320 4670 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 320 4640 0 0 {name=l120 lab=vss}
T {twin of M12} 460 4630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4800 0 0 {name=M19 l=0.13u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4800 0 1 {name=l121 lab=b2}
C {lab_pin.sym} 320 4770 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 320 4830 0 0 {name=l123 lab=ckn}
C {lab_pin.sym} 320 4800 0 0 {name=l124 lab=vdd}
T {twin of M13} 460 4790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4960 0 0 {name=M20 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4960 0 1 {name=l125 lab=b2}
C {lab_pin.sym} 320 4930 0 0 {name=l126 lab=ckn}
C {lab_pin.sym} 320 4990 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 320 4960 0 0 {name=l128 lab=vss}
T {twin of M14} 460 4950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5120 0 0 {name=MB1 l=1.5u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 5120 0 1 {name=l129 lab=vbn}
C {lab_pin.sym} 320 5090 0 0 {name=l130 lab=vp1}
C {lab_pin.sym} 320 5150 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 320 5120 0 0 {name=l132 lab=vss}
T {fixed part of the ckn-clocked edges' starving current, so no edge can stop} 460 5110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5280 0 0 {name=MB2 l=1.5u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 5280 0 1 {name=l133 lab=vbn}
C {lab_pin.sym} 320 5250 0 0 {name=l134 lab=vp0}
C {lab_pin.sym} 320 5310 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 320 5280 0 0 {name=l136 lab=vss}
T {fixed part of the ckp-clocked edges' starving current} 460 5270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5440 0 0 {name=MT1 l=3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 5440 0 1 {name=l137 lab=vbn}
C {lab_pin.sym} 320 5410 0 0 {name=l138 lab=st}
C {lab_pin.sym} 320 5470 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 320 5440 0 0 {name=l140 lab=vss}
T {steering tail from vbn; bounds the control's effect by construction in both ranges} 460 5430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5600 0 0 {name=MT2 l=3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 5600 0 1 {name=l141 lab=vbn}
C {lab_pin.sym} 320 5570 0 0 {name=l142 lab=st}
C {lab_pin.sym} 320 5630 0 0 {name=l143 lab=rt}
C {lab_pin.sym} 320 5600 0 0 {name=l144 lab=vss}
T {doubles the steering tail in range B, whose period is 7.35 times longer but whose vbn is only a quarter} 460 5590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5760 0 0 {name=MT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 5760 0 1 {name=l145 lab=range_sel}
C {lab_pin.sym} 320 5730 0 0 {name=l146 lab=rt}
C {lab_pin.sym} 320 5790 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 320 5760 0 0 {name=l148 lab=vss}
T {switches MT2 in with range_sel} 460 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5920 0 0 {name=MA l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 5920 0 1 {name=l149 lab=vc}
C {lab_pin.sym} 320 5890 0 0 {name=l150 lab=vp1}
C {lab_pin.sym} 320 5950 0 0 {name=l151 lab=st}
C {lab_pin.sym} 320 5920 0 0 {name=l152 lab=vss}
T {steering device: vc above dm moves current to the ckn-clocked edges, which then come earlier} 460 5910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 6080 0 0 {name=MB l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 6080 0 1 {name=l153 lab=dm}
C {lab_pin.sym} 320 6050 0 0 {name=l154 lab=vp0}
C {lab_pin.sym} 320 6110 0 0 {name=l155 lab=st}
C {lab_pin.sym} 320 6080 0 0 {name=l156 lab=vss}
T {steering reference at dm, so vc = dm is the even split that the preset gives} 460 6070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 6240 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 6240 0 1 {name=l157 lab=vp1}
C {lab_pin.sym} 320 6210 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 320 6270 0 0 {name=l159 lab=vp1}
C {lab_pin.sym} 320 6240 0 0 {name=l160 lab=vdd}
T {diode for the ckn-clocked edges' current} 460 6230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 6400 0 0 {name=MP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 6400 0 1 {name=l161 lab=vp0}
C {lab_pin.sym} 320 6370 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 320 6430 0 0 {name=l163 lab=vp0}
C {lab_pin.sym} 320 6400 0 0 {name=l164 lab=vdd}
T {diode for the ckp-clocked edges' current} 460 6390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 6560 0 0 {name=MQ1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 6560 0 1 {name=l165 lab=vp1}
C {lab_pin.sym} 320 6530 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 320 6590 0 0 {name=l167 lab=vn1}
C {lab_pin.sym} 320 6560 0 0 {name=l168 lab=vdd}
T {mirror of MP1 into MN1} 460 6550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 6720 0 0 {name=MQ0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 6720 0 1 {name=l169 lab=vp0}
C {lab_pin.sym} 320 6690 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 320 6750 0 0 {name=l171 lab=vn0}
C {lab_pin.sym} 320 6720 0 0 {name=l172 lab=vdd}
T {mirror of MP0 into MN0} 460 6710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 6880 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 6880 0 1 {name=l173 lab=vn1}
C {lab_pin.sym} 320 6850 0 0 {name=l174 lab=vn1}
C {lab_pin.sym} 320 6910 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 320 6880 0 0 {name=l176 lab=vss}
T {diode that sets vn1 for the starved pull-downs MD3 and MD12} 460 6870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 7040 0 0 {name=MN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 7040 0 1 {name=l177 lab=vn0}
C {lab_pin.sym} 320 7010 0 0 {name=l178 lab=vn0}
C {lab_pin.sym} 320 7070 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 320 7040 0 0 {name=l180 lab=vss}
T {diode that sets vn0 for MD6 and MD9} 460 7030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 7200 0 0 {name=CN1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 7170 0 0 {name=l181 lab=vn1}
C {lab_pin.sym} 300 7230 0 0 {name=l182 lab=vss}
T {holds vn1 against the kick of the starved devices' gate capacitance; larger made the loop ring at the slow corners} 460 7190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 7360 0 0 {name=CN0 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 7330 0 0 {name=l183 lab=vn0}
C {lab_pin.sym} 300 7390 0 0 {name=l184 lab=vss}
T {twin of CN1} 460 7350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 7520 0 0 {name=SP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 7520 0 1 {name=l185 lab=qb0}
C {lab_pin.sym} 320 7490 0 0 {name=l186 lab=sp1}
C {lab_pin.sym} 320 7550 0 0 {name=l187 lab=s}
C {lab_pin.sym} 320 7520 0 0 {name=l188 lab=vdd}
T {s pull-up, window 0 to 45 degrees: opened by qb0 next to the output, closed by q1 at the rail} 460 7510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 7680 0 0 {name=SP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 7680 0 1 {name=l189 lab=q1}
C {lab_pin.sym} 320 7650 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 320 7710 0 0 {name=l191 lab=sp1}
C {lab_pin.sym} 320 7680 0 0 {name=l192 lab=vdd}
T {closer of SP1} 460 7670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 7840 0 0 {name=SP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 7840 0 1 {name=l193 lab=qb2}
C {lab_pin.sym} 320 7810 0 0 {name=l194 lab=sp3}
C {lab_pin.sym} 320 7870 0 0 {name=l195 lab=s}
C {lab_pin.sym} 320 7840 0 0 {name=l196 lab=vdd}
T {s pull-up, 90 to 135 degrees: qb2 opens, q3 closes} 460 7830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 8000 0 0 {name=SP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 8000 0 1 {name=l197 lab=q3}
C {lab_pin.sym} 320 7970 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 320 8030 0 0 {name=l199 lab=sp3}
C {lab_pin.sym} 320 8000 0 0 {name=l200 lab=vdd}
T {closer of SP3} 460 7990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 8160 0 0 {name=SP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 8160 0 1 {name=l201 lab=q0}
C {lab_pin.sym} 320 8130 0 0 {name=l202 lab=sp5}
C {lab_pin.sym} 320 8190 0 0 {name=l203 lab=s}
C {lab_pin.sym} 320 8160 0 0 {name=l204 lab=vdd}
T {s pull-up, 180 to 225 degrees: q0 opens, qb1 closes} 460 8150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 8320 0 0 {name=SP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 8320 0 1 {name=l205 lab=qb1}
C {lab_pin.sym} 320 8290 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 320 8350 0 0 {name=l207 lab=sp5}
C {lab_pin.sym} 320 8320 0 0 {name=l208 lab=vdd}
T {closer of SP5} 460 8310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 8480 0 0 {name=SP7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 8480 0 1 {name=l209 lab=q2}
C {lab_pin.sym} 320 8450 0 0 {name=l210 lab=sp7}
C {lab_pin.sym} 320 8510 0 0 {name=l211 lab=s}
C {lab_pin.sym} 320 8480 0 0 {name=l212 lab=vdd}
T {s pull-up, 270 to 315 degrees: q2 opens, qb3 closes} 460 8470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 8640 0 0 {name=SP8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 8640 0 1 {name=l213 lab=qb3}
C {lab_pin.sym} 320 8610 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 320 8670 0 0 {name=l215 lab=sp7}
C {lab_pin.sym} 320 8640 0 0 {name=l216 lab=vdd}
T {closer of SP7} 460 8630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 8800 0 0 {name=SN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 8800 0 1 {name=l217 lab=q1}
C {lab_pin.sym} 320 8770 0 0 {name=l218 lab=s}
C {lab_pin.sym} 320 8830 0 0 {name=l219 lab=sn1}
C {lab_pin.sym} 320 8800 0 0 {name=l220 lab=vss}
T {s pull-down, 45 to 90 degrees: q1 opens, qb2 closes} 460 8790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 8960 0 0 {name=SN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 8960 0 1 {name=l221 lab=qb2}
C {lab_pin.sym} 320 8930 0 0 {name=l222 lab=sn1}
C {lab_pin.sym} 320 8990 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 320 8960 0 0 {name=l224 lab=vss}
T {closer of SN1} 460 8950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 9120 0 0 {name=SN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 9120 0 1 {name=l225 lab=q3}
C {lab_pin.sym} 320 9090 0 0 {name=l226 lab=s}
C {lab_pin.sym} 320 9150 0 0 {name=l227 lab=sn3}
C {lab_pin.sym} 320 9120 0 0 {name=l228 lab=vss}
T {s pull-down, 135 to 180 degrees: q3 opens, q0 closes} 460 9110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 9280 0 0 {name=SN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 9280 0 1 {name=l229 lab=q0}
C {lab_pin.sym} 320 9250 0 0 {name=l230 lab=sn3}
C {lab_pin.sym} 320 9310 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 320 9280 0 0 {name=l232 lab=vss}
T {closer of SN3} 460 9270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 9440 0 0 {name=SN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 9440 0 1 {name=l233 lab=qb1}
C {lab_pin.sym} 320 9410 0 0 {name=l234 lab=s}
C {lab_pin.sym} 320 9470 0 0 {name=l235 lab=sn5}
C {lab_pin.sym} 320 9440 0 0 {name=l236 lab=vss}
T {s pull-down, 225 to 270 degrees: qb1 opens, q2 closes} 460 9430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 9600 0 0 {name=SN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 9600 0 1 {name=l237 lab=q2}
C {lab_pin.sym} 320 9570 0 0 {name=l238 lab=sn5}
C {lab_pin.sym} 320 9630 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 320 9600 0 0 {name=l240 lab=vss}
T {closer of SN5} 460 9590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 9760 0 0 {name=SN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 9760 0 1 {name=l241 lab=qb3}
C {lab_pin.sym} 320 9730 0 0 {name=l242 lab=s}
C {lab_pin.sym} 320 9790 0 0 {name=l243 lab=sn7}
C {lab_pin.sym} 320 9760 0 0 {name=l244 lab=vss}
T {s pull-down, 315 to 360 degrees: qb3 opens, qb0 closes} 460 9750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 9920 0 0 {name=SN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 9920 0 1 {name=l245 lab=qb0}
C {lab_pin.sym} 320 9890 0 0 {name=l246 lab=sn7}
C {lab_pin.sym} 320 9950 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 320 9920 0 0 {name=l248 lab=vss}
T {closer of SN7} 460 9910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 10080 0 0 {name=TP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 10080 0 1 {name=l249 lab=qb1}
C {lab_pin.sym} 320 10050 0 0 {name=l250 lab=tp1}
C {lab_pin.sym} 320 10110 0 0 {name=l251 lab=sb}
C {lab_pin.sym} 320 10080 0 0 {name=l252 lab=vdd}
T {sb pull-up, 45 to 90 degrees: qb1 opens, q2 closes; sb is s with every window swapped, so every q and qb sees two PMOS and two NMOS gates} 460 10070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 10240 0 0 {name=TP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 10240 0 1 {name=l253 lab=q2}
C {lab_pin.sym} 320 10210 0 0 {name=l254 lab=vdd}
C {lab_pin.sym} 320 10270 0 0 {name=l255 lab=tp1}
C {lab_pin.sym} 320 10240 0 0 {name=l256 lab=vdd}
T {closer of TP1} 460 10230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 10400 0 0 {name=TP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 10400 0 1 {name=l257 lab=qb3}
C {lab_pin.sym} 320 10370 0 0 {name=l258 lab=tp3}
C {lab_pin.sym} 320 10430 0 0 {name=l259 lab=sb}
C {lab_pin.sym} 320 10400 0 0 {name=l260 lab=vdd}
T {sb pull-up, 135 to 180 degrees: qb3 opens, qb0 closes} 460 10390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 10560 0 0 {name=TP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 10560 0 1 {name=l261 lab=qb0}
C {lab_pin.sym} 320 10530 0 0 {name=l262 lab=vdd}
C {lab_pin.sym} 320 10590 0 0 {name=l263 lab=tp3}
C {lab_pin.sym} 320 10560 0 0 {name=l264 lab=vdd}
T {closer of TP3} 460 10550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 10720 0 0 {name=TP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 10720 0 1 {name=l265 lab=q1}
C {lab_pin.sym} 320 10690 0 0 {name=l266 lab=tp5}
C {lab_pin.sym} 320 10750 0 0 {name=l267 lab=sb}
C {lab_pin.sym} 320 10720 0 0 {name=l268 lab=vdd}
T {sb pull-up, 225 to 270 degrees: q1 opens, qb2 closes} 460 10710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 10880 0 0 {name=TP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 10880 0 1 {name=l269 lab=qb2}
C {lab_pin.sym} 320 10850 0 0 {name=l270 lab=vdd}
C {lab_pin.sym} 320 10910 0 0 {name=l271 lab=tp5}
C {lab_pin.sym} 320 10880 0 0 {name=l272 lab=vdd}
T {closer of TP5} 460 10870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 11040 0 0 {name=TP7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 11040 0 1 {name=l273 lab=q3}
C {lab_pin.sym} 320 11010 0 0 {name=l274 lab=tp7}
C {lab_pin.sym} 320 11070 0 0 {name=l275 lab=sb}
C {lab_pin.sym} 320 11040 0 0 {name=l276 lab=vdd}
T {sb pull-up, 315 to 360 degrees: q3 opens, q0 closes} 460 11030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 11200 0 0 {name=TP8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 11200 0 1 {name=l277 lab=q0}
C {lab_pin.sym} 320 11170 0 0 {name=l278 lab=vdd}
C {lab_pin.sym} 320 11230 0 0 {name=l279 lab=tp7}
C {lab_pin.sym} 320 11200 0 0 {name=l280 lab=vdd}
T {closer of TP7} 460 11190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 11360 0 0 {name=TN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 11360 0 1 {name=l281 lab=q0}
C {lab_pin.sym} 320 11330 0 0 {name=l282 lab=sb}
C {lab_pin.sym} 320 11390 0 0 {name=l283 lab=tn1}
C {lab_pin.sym} 320 11360 0 0 {name=l284 lab=vss}
T {sb pull-down, 0 to 45 degrees: q0 opens, qb1 closes} 460 11350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 11520 0 0 {name=TN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 11520 0 1 {name=l285 lab=qb1}
C {lab_pin.sym} 320 11490 0 0 {name=l286 lab=tn1}
C {lab_pin.sym} 320 11550 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 320 11520 0 0 {name=l288 lab=vss}
T {closer of TN1} 460 11510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 11680 0 0 {name=TN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 11680 0 1 {name=l289 lab=q2}
C {lab_pin.sym} 320 11650 0 0 {name=l290 lab=sb}
C {lab_pin.sym} 320 11710 0 0 {name=l291 lab=tn3}
C {lab_pin.sym} 320 11680 0 0 {name=l292 lab=vss}
T {sb pull-down, 90 to 135 degrees: q2 opens, qb3 closes} 460 11670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 11840 0 0 {name=TN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 11840 0 1 {name=l293 lab=qb3}
C {lab_pin.sym} 320 11810 0 0 {name=l294 lab=tn3}
C {lab_pin.sym} 320 11870 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 320 11840 0 0 {name=l296 lab=vss}
T {closer of TN3} 460 11830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 12000 0 0 {name=TN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 12000 0 1 {name=l297 lab=qb0}
C {lab_pin.sym} 320 11970 0 0 {name=l298 lab=sb}
C {lab_pin.sym} 320 12030 0 0 {name=l299 lab=tn5}
C {lab_pin.sym} 320 12000 0 0 {name=l300 lab=vss}
T {sb pull-down, 180 to 225 degrees: qb0 opens, q1 closes} 460 11990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 12160 0 0 {name=TN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 12160 0 1 {name=l301 lab=q1}
C {lab_pin.sym} 320 12130 0 0 {name=l302 lab=tn5}
C {lab_pin.sym} 320 12190 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 320 12160 0 0 {name=l304 lab=vss}
T {closer of TN5} 460 12150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 12320 0 0 {name=TN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 12320 0 1 {name=l305 lab=qb2}
C {lab_pin.sym} 320 12290 0 0 {name=l306 lab=sb}
C {lab_pin.sym} 320 12350 0 0 {name=l307 lab=tn7}
C {lab_pin.sym} 320 12320 0 0 {name=l308 lab=vss}
T {sb pull-down, 270 to 315 degrees: qb2 opens, q3 closes} 460 12310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 12480 0 0 {name=TN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 12480 0 1 {name=l309 lab=q3}
C {lab_pin.sym} 320 12450 0 0 {name=l310 lab=tn7}
C {lab_pin.sym} 320 12510 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 320 12480 0 0 {name=l312 lab=vss}
T {closer of TN7} 460 12470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 12640 0 0 {name=SB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 12640 0 1 {name=l313 lab=s}
C {lab_pin.sym} 320 12610 0 0 {name=l314 lab=vdd}
C {lab_pin.sym} 320 12670 0 0 {name=l315 lab=sa}
C {lab_pin.sym} 320 12640 0 0 {name=l316 lab=vdd}
T {s buffer with a high threshold, so sp and sn never overlap} 460 12630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 12800 0 0 {name=SB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 12800 0 1 {name=l317 lab=s}
C {lab_pin.sym} 320 12770 0 0 {name=l318 lab=sa}
C {lab_pin.sym} 320 12830 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 320 12800 0 0 {name=l320 lab=vss}
T {weak pull-down of SB1} 460 12790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 12960 0 0 {name=SB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 12960 0 1 {name=l321 lab=sa}
C {lab_pin.sym} 320 12930 0 0 {name=l322 lab=vdd}
C {lab_pin.sym} 320 12990 0 0 {name=l323 lab=sp}
C {lab_pin.sym} 320 12960 0 0 {name=l324 lab=vdd}
T {NAND with run drives the pump gate MO1; both pump gates stay high until the counter runs, so the mirror sits at its working point} 460 12950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 13120 0 0 {name=SB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 13120 0 1 {name=l325 lab=sa}
C {lab_pin.sym} 320 13090 0 0 {name=l326 lab=sp}
C {lab_pin.sym} 320 13150 0 0 {name=l327 lab=xs4}
C {lab_pin.sym} 320 13120 0 0 {name=l328 lab=vss}
T {NAND pull-down, in series with SB9} 460 13110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 13280 0 0 {name=SB9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 13280 0 1 {name=l329 lab=run}
C {lab_pin.sym} 320 13250 0 0 {name=l330 lab=xs4}
C {lab_pin.sym} 320 13310 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 320 13280 0 0 {name=l332 lab=vss}
T {NAND series device on run} 460 13270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 13440 0 0 {name=SB10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 13440 0 1 {name=l333 lab=run}
C {lab_pin.sym} 320 13410 0 0 {name=l334 lab=vdd}
C {lab_pin.sym} 320 13470 0 0 {name=l335 lab=sp}
C {lab_pin.sym} 320 13440 0 0 {name=l336 lab=vdd}
T {NAND pull-up on run} 460 13430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 13600 0 0 {name=SB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 13600 0 1 {name=l337 lab=sb}
C {lab_pin.sym} 320 13570 0 0 {name=l338 lab=vdd}
C {lab_pin.sym} 320 13630 0 0 {name=l339 lab=sc}
C {lab_pin.sym} 320 13600 0 0 {name=l340 lab=vdd}
T {twin of SB1 for sb} 460 13590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 13760 0 0 {name=SB6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 13760 0 1 {name=l341 lab=sb}
C {lab_pin.sym} 320 13730 0 0 {name=l342 lab=sc}
C {lab_pin.sym} 320 13790 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 320 13760 0 0 {name=l344 lab=vss}
T {twin of SB2} 460 13750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 13920 0 0 {name=SB7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 13920 0 1 {name=l345 lab=sc}
C {lab_pin.sym} 320 13890 0 0 {name=l346 lab=vdd}
C {lab_pin.sym} 320 13950 0 0 {name=l347 lab=sn}
C {lab_pin.sym} 320 13920 0 0 {name=l348 lab=vdd}
T {twin of SB3 for MO2} 460 13910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 14080 0 0 {name=SB8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 14080 0 1 {name=l349 lab=sc}
C {lab_pin.sym} 320 14050 0 0 {name=l350 lab=sn}
C {lab_pin.sym} 320 14110 0 0 {name=l351 lab=xs8}
C {lab_pin.sym} 320 14080 0 0 {name=l352 lab=vss}
T {twin of SB4} 460 14070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 14240 0 0 {name=SB11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 14240 0 1 {name=l353 lab=run}
C {lab_pin.sym} 320 14210 0 0 {name=l354 lab=xs8}
C {lab_pin.sym} 320 14270 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 320 14240 0 0 {name=l356 lab=vss}
T {twin of SB9} 460 14230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 14400 0 0 {name=SB12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 14400 0 1 {name=l357 lab=run}
C {lab_pin.sym} 320 14370 0 0 {name=l358 lab=vdd}
C {lab_pin.sym} 320 14430 0 0 {name=l359 lab=sn}
C {lab_pin.sym} 320 14400 0 0 {name=l360 lab=vdd}
T {twin of SB10} 460 14390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 14560 0 0 {name=MO1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 14560 0 1 {name=l361 lab=sp}
C {lab_pin.sym} 320 14530 0 0 {name=l362 lab=xc1}
C {lab_pin.sym} 320 14590 0 0 {name=l363 lab=ot}
C {lab_pin.sym} 320 14560 0 0 {name=l364 lab=vss}
T {pump: the tail into the mirror diode while s is high (ckp-clocked to ckn-clocked edge)} 460 14550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 14720 0 0 {name=MO2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 14720 0 1 {name=l365 lab=sn}
C {lab_pin.sym} 320 14690 0 0 {name=l366 lab=xc2}
C {lab_pin.sym} 320 14750 0 0 {name=l367 lab=ot}
C {lab_pin.sym} 320 14720 0 0 {name=l368 lab=vss}
T {pump: the tail out of vc while sb is high} 460 14710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 14880 0 0 {name=MO3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 14880 0 1 {name=l369 lab=dm}
C {lab_pin.sym} 320 14850 0 0 {name=l370 lab=vdd}
C {lab_pin.sym} 320 14910 0 0 {name=l371 lab=dm}
C {lab_pin.sym} 320 14880 0 0 {name=l372 lab=vdd}
T {mirror diode} 460 14870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 15040 0 0 {name=MO4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 15040 0 1 {name=l373 lab=dm}
C {lab_pin.sym} 320 15010 0 0 {name=l374 lab=vdd}
C {lab_pin.sym} 320 15070 0 0 {name=l375 lab=vc}
C {lab_pin.sym} 320 15040 0 0 {name=l376 lab=vdd}
T {mirror output into vc, so vc integrates the difference of the two windows} 460 15030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 15200 0 0 {name=MK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 15200 0 1 {name=l377 lab=vk}
C {lab_pin.sym} 320 15170 0 0 {name=l378 lab=dm}
C {lab_pin.sym} 320 15230 0 0 {name=l379 lab=xc1}
C {lab_pin.sym} 320 15200 0 0 {name=l380 lab=vss}
T {cascode of MO1, so the pump's switching node sees the same level from both sides} 460 15190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 15360 0 0 {name=MK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 15360 0 1 {name=l381 lab=vk}
C {lab_pin.sym} 320 15330 0 0 {name=l382 lab=vc}
C {lab_pin.sym} 320 15390 0 0 {name=l383 lab=xc2}
C {lab_pin.sym} 320 15360 0 0 {name=l384 lab=vss}
T {cascode of MO2: without it the charge that ot takes from vc at each turn-on leaks vc toward dm and the loop corrects only 60% of the error} 460 15350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 15520 0 0 {name=MK3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 15520 0 1 {name=l385 lab=vk}
C {lab_pin.sym} 320 15490 0 0 {name=l386 lab=vdd}
C {lab_pin.sym} 320 15550 0 0 {name=l387 lab=vk}
C {lab_pin.sym} 320 15520 0 0 {name=l388 lab=vdd}
T {cascode bias diode, about 0.8 V} 460 15510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 15680 0 0 {name=MK4 l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 15680 0 1 {name=l389 lab=vbn}
C {lab_pin.sym} 320 15650 0 0 {name=l390 lab=vk}
C {lab_pin.sym} 320 15710 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 320 15680 0 0 {name=l392 lab=vss}
T {cascode bias current from vbn} 460 15670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 15840 0 0 {name=MO5 l=1.5u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 15840 0 1 {name=l393 lab=vbn}
C {lab_pin.sym} 320 15810 0 0 {name=l394 lab=ot}
C {lab_pin.sym} 320 15870 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 320 15840 0 0 {name=l396 lab=vss}
T {pump tail from vbn} 460 15830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 16000 0 0 {name=MO6 l=3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 16000 0 1 {name=l397 lab=vbn}
C {lab_pin.sym} 320 15970 0 0 {name=l398 lab=dm}
C {lab_pin.sym} 320 16030 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 320 16000 0 0 {name=l400 lab=vss}
T {keeps the mirror diode on between pulses} 460 15990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 16160 0 0 {name=MO7 l=3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 16160 0 1 {name=l401 lab=vbn}
C {lab_pin.sym} 320 16130 0 0 {name=l402 lab=vc}
C {lab_pin.sym} 320 16190 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 320 16160 0 0 {name=l404 lab=vss}
T {twin of MO6 on vc, so the two cancel} 460 16150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 16320 0 0 {name=CI model=cap_cmim w=5.6e-6 l=5.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 16290 0 0 {name=l405 lab=vc}
C {lab_pin.sym} 300 16350 0 0 {name=l406 lab=vss}
T {integrator capacitor} 460 16310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 16480 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 16480 0 1 {name=l407 lab=rst_n}
C {lab_pin.sym} 320 16450 0 0 {name=l408 lab=vdd}
C {lab_pin.sym} 320 16510 0 0 {name=l409 lab=rstb}
C {lab_pin.sym} 320 16480 0 0 {name=l410 lab=vdd}
T {reset inverter} 460 16470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 16640 0 0 {name=MR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 16640 0 1 {name=l411 lab=rst_n}
C {lab_pin.sym} 320 16610 0 0 {name=l412 lab=rstb}
C {lab_pin.sym} 320 16670 0 0 {name=l413 lab=vss}
C {lab_pin.sym} 320 16640 0 0 {name=l414 lab=vss}
T {reset inverter pull-down} 460 16630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 16800 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 16800 0 1 {name=l415 lab=rst_n}
C {lab_pin.sym} 320 16770 0 0 {name=l416 lab=vdd}
C {lab_pin.sym} 320 16830 0 0 {name=l417 lab=runb}
C {lab_pin.sym} 320 16800 0 0 {name=l418 lab=vdd}
T {sets runb in reset} 460 16790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 16960 0 0 {name=MS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 16960 0 1 {name=l419 lab=q1}
C {lab_pin.sym} 320 16930 0 0 {name=l420 lab=runb}
C {lab_pin.sym} 320 16990 0 0 {name=l421 lab=vss}
C {lab_pin.sym} 320 16960 0 0 {name=l422 lab=vss}
T {clears runb at the first q1 rise after the release} 460 16950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 17120 0 0 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 17120 0 1 {name=l423 lab=runb}
C {lab_pin.sym} 320 17090 0 0 {name=l424 lab=vdd}
C {lab_pin.sym} 320 17150 0 0 {name=l425 lab=run}
C {lab_pin.sym} 320 17120 0 0 {name=l426 lab=vdd}
T {run, which enables the pump} 460 17110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 17280 0 0 {name=MS4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 17280 0 1 {name=l427 lab=runb}
C {lab_pin.sym} 320 17250 0 0 {name=l428 lab=run}
C {lab_pin.sym} 320 17310 0 0 {name=l429 lab=vss}
C {lab_pin.sym} 320 17280 0 0 {name=l430 lab=vss}
T {pull-down of MS3} 460 17270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 17440 0 0 {name=MS5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 17440 0 1 {name=l431 lab=run}
C {lab_pin.sym} 320 17410 0 0 {name=l432 lab=vdd}
C {lab_pin.sym} 320 17470 0 0 {name=l433 lab=runb}
C {lab_pin.sym} 320 17440 0 0 {name=l434 lab=vdd}
T {weak keeper of runb high} 460 17430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 17600 0 0 {name=MS6 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 17600 0 1 {name=l435 lab=run}
C {lab_pin.sym} 320 17570 0 0 {name=l436 lab=runb}
C {lab_pin.sym} 320 17630 0 0 {name=l437 lab=vss}
C {lab_pin.sym} 320 17600 0 0 {name=l438 lab=vss}
T {weak keeper of runb low} 460 17590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 17760 0 0 {name=ML1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 17760 0 1 {name=l439 lab=q0}
C {lab_pin.sym} 320 17730 0 0 {name=l440 lab=vss}
C {lab_pin.sym} 320 17790 0 0 {name=l441 lab=vss}
C {lab_pin.sym} 320 17760 0 0 {name=l442 lab=vss}
T {dummy gate on q0, so every q and qb carries the load that MS2 puts on q1} 460 17750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 17920 0 0 {name=ML2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 17920 0 1 {name=l443 lab=qb0}
C {lab_pin.sym} 320 17890 0 0 {name=l444 lab=vss}
C {lab_pin.sym} 320 17950 0 0 {name=l445 lab=vss}
C {lab_pin.sym} 320 17920 0 0 {name=l446 lab=vss}
T {dummy gate on qb0} 460 17910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 18080 0 0 {name=ML3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 18080 0 1 {name=l447 lab=qb1}
C {lab_pin.sym} 320 18050 0 0 {name=l448 lab=vss}
C {lab_pin.sym} 320 18110 0 0 {name=l449 lab=vss}
C {lab_pin.sym} 320 18080 0 0 {name=l450 lab=vss}
T {dummy gate on qb1} 460 18070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 18240 0 0 {name=ML4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 18240 0 1 {name=l451 lab=q2}
C {lab_pin.sym} 320 18210 0 0 {name=l452 lab=vss}
C {lab_pin.sym} 320 18270 0 0 {name=l453 lab=vss}
C {lab_pin.sym} 320 18240 0 0 {name=l454 lab=vss}
T {dummy gate on q2} 460 18230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 18400 0 0 {name=ML5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 18400 0 1 {name=l455 lab=qb2}
C {lab_pin.sym} 320 18370 0 0 {name=l456 lab=vss}
C {lab_pin.sym} 320 18430 0 0 {name=l457 lab=vss}
C {lab_pin.sym} 320 18400 0 0 {name=l458 lab=vss}
T {dummy gate on qb2} 460 18390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 18560 0 0 {name=ML6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 18560 0 1 {name=l459 lab=q3}
C {lab_pin.sym} 320 18530 0 0 {name=l460 lab=vss}
C {lab_pin.sym} 320 18590 0 0 {name=l461 lab=vss}
C {lab_pin.sym} 320 18560 0 0 {name=l462 lab=vss}
T {dummy gate on q3} 460 18550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 18720 0 0 {name=ML7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 18720 0 1 {name=l463 lab=qb3}
C {lab_pin.sym} 320 18690 0 0 {name=l464 lab=vss}
C {lab_pin.sym} 320 18750 0 0 {name=l465 lab=vss}
C {lab_pin.sym} 320 18720 0 0 {name=l466 lab=vss}
T {dummy gate on qb3} 460 18710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 18880 0 0 {name=MG7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 18880 0 1 {name=l467 lab=rstb}
C {lab_pin.sym} 320 18850 0 0 {name=l468 lab=vc}
C {lab_pin.sym} 320 18910 0 0 {name=l469 lab=dm}
C {lab_pin.sym} 320 18880 0 0 {name=l470 lab=vss}
T {preset: vc = dm, the even split, while rst_n is low} 460 18870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 19040 0 0 {name=MG8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 19040 0 1 {name=l471 lab=rst_n}
C {lab_pin.sym} 320 19010 0 0 {name=l472 lab=dm}
C {lab_pin.sym} 320 19070 0 0 {name=l473 lab=vc}
C {lab_pin.sym} 320 19040 0 0 {name=l474 lab=vdd}
T {PMOS half of the preset gate} 460 19030 0 0 0.2 0.2 {}
