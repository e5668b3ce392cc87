v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reset synchroniser, two flip-flops on the receiver's clock} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=rst_n}
C {ipin.sym} 0 40 0 0 {name=p2 lab=ckp}
C {ipin.sym} 0 80 0 0 {name=p3 lab=ckn}
C {opin.sym} 0 120 0 0 {name=p4 lab=srst}
C {opin.sym} 0 160 0 0 {name=p5 lab=srst_n}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 1 {name=l1 lab=rst_n}
C {lab_pin.sym} 320 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=rst}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=vdd}
T {input inverter: the first stage's low data line and the clear for both stages} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 160 0 1 {name=l5 lab=rst_n}
C {lab_pin.sym} 320 130 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 320 190 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 160 0 0 {name=l8 lab=vss}
T {pull-down of MI1, half its width for equal rise and fall} 460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=MA1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 320 0 1 {name=l9 lab=ckn}
C {lab_pin.sym} 320 290 0 0 {name=l10 lab=a_ma}
C {lab_pin.sym} 320 350 0 0 {name=l11 lab=rst_n}
C {lab_pin.sym} 320 320 0 0 {name=l12 lab=vss}
T {first stage, device for device the counter's flip-flop (MA1 is its M1); it samples rst_n on the clk_p edge} 460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 480 0 0 {name=MA2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 480 0 1 {name=l13 lab=ckp}
C {lab_pin.sym} 320 450 0 0 {name=l14 lab=rst_n}
C {lab_pin.sym} 320 510 0 0 {name=l15 lab=a_ma}
C {lab_pin.sym} 320 480 0 0 {name=l16 lab=vdd}
T {as M2 of lo_dff} 460 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 640 0 0 {name=MA3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 640 0 1 {name=l17 lab=ckn}
C {lab_pin.sym} 320 610 0 0 {name=l18 lab=a_mb}
C {lab_pin.sym} 320 670 0 0 {name=l19 lab=rst}
C {lab_pin.sym} 320 640 0 0 {name=l20 lab=vss}
T {as M3 of lo_dff} 460 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MA4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 800 0 1 {name=l21 lab=ckp}
C {lab_pin.sym} 320 770 0 0 {name=l22 lab=rst}
C {lab_pin.sym} 320 830 0 0 {name=l23 lab=a_mb}
C {lab_pin.sym} 320 800 0 0 {name=l24 lab=vdd}
T {as M4 of lo_dff} 460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 960 0 0 {name=MA5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 960 0 1 {name=l25 lab=a_mb}
C {lab_pin.sym} 320 930 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 320 990 0 0 {name=l27 lab=a_ma}
C {lab_pin.sym} 320 960 0 0 {name=l28 lab=vdd}
T {as M5 of lo_dff} 460 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1120 0 0 {name=MA6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1120 0 1 {name=l29 lab=a_mb}
C {lab_pin.sym} 320 1090 0 0 {name=l30 lab=a_ma}
C {lab_pin.sym} 320 1150 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 1120 0 0 {name=l32 lab=vss}
T {as M6 of lo_dff} 460 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1280 0 0 {name=MA7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1280 0 1 {name=l33 lab=a_ma}
C {lab_pin.sym} 320 1250 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 320 1310 0 0 {name=l35 lab=a_mb}
C {lab_pin.sym} 320 1280 0 0 {name=l36 lab=vdd}
T {as M7 of lo_dff} 460 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1440 0 0 {name=MA8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1440 0 1 {name=l37 lab=a_ma}
C {lab_pin.sym} 320 1410 0 0 {name=l38 lab=a_mb}
C {lab_pin.sym} 320 1470 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 1440 0 0 {name=l40 lab=vss}
T {as M8 of lo_dff} 460 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=MA9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1600 0 1 {name=l41 lab=a_ma}
C {lab_pin.sym} 320 1570 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 320 1630 0 0 {name=l43 lab=a_pa}
C {lab_pin.sym} 320 1600 0 0 {name=l44 lab=vdd}
T {as M9 of lo_dff} 460 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1760 0 0 {name=MA10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1760 0 1 {name=l45 lab=ckn}
C {lab_pin.sym} 320 1730 0 0 {name=l46 lab=a_pa}
C {lab_pin.sym} 320 1790 0 0 {name=l47 lab=qba}
C {lab_pin.sym} 320 1760 0 0 {name=l48 lab=vdd}
T {as M10 of lo_dff} 460 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1920 0 0 {name=MA11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1920 0 1 {name=l49 lab=ckp}
C {lab_pin.sym} 320 1890 0 0 {name=l50 lab=qba}
C {lab_pin.sym} 320 1950 0 0 {name=l51 lab=a_na}
C {lab_pin.sym} 320 1920 0 0 {name=l52 lab=vss}
T {as M11 of lo_dff} 460 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2080 0 0 {name=MA12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2080 0 1 {name=l53 lab=a_ma}
C {lab_pin.sym} 320 2050 0 0 {name=l54 lab=a_na}
C {lab_pin.sym} 320 2110 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 320 2080 0 0 {name=l56 lab=vss}
T {as M12 of lo_dff} 460 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2240 0 0 {name=MA13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2240 0 1 {name=l57 lab=a_mb}
C {lab_pin.sym} 320 2210 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 320 2270 0 0 {name=l59 lab=a_pb}
C {lab_pin.sym} 320 2240 0 0 {name=l60 lab=vdd}
T {as M13 of lo_dff} 460 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2400 0 0 {name=MA14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2400 0 1 {name=l61 lab=ckn}
C {lab_pin.sym} 320 2370 0 0 {name=l62 lab=a_pb}
C {lab_pin.sym} 320 2430 0 0 {name=l63 lab=qa}
C {lab_pin.sym} 320 2400 0 0 {name=l64 lab=vdd}
T {as M14 of lo_dff} 460 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2560 0 0 {name=MA15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2560 0 1 {name=l65 lab=ckp}
C {lab_pin.sym} 320 2530 0 0 {name=l66 lab=qa}
C {lab_pin.sym} 320 2590 0 0 {name=l67 lab=a_nb}
C {lab_pin.sym} 320 2560 0 0 {name=l68 lab=vss}
T {as M15 of lo_dff} 460 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2720 0 0 {name=MA16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2720 0 1 {name=l69 lab=a_mb}
C {lab_pin.sym} 320 2690 0 0 {name=l70 lab=a_nb}
C {lab_pin.sym} 320 2750 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 320 2720 0 0 {name=l72 lab=vss}
T {as M16 of lo_dff} 460 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2880 0 0 {name=MA17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2880 0 1 {name=l73 lab=qba}
C {lab_pin.sym} 320 2850 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 320 2910 0 0 {name=l75 lab=qa}
C {lab_pin.sym} 320 2880 0 0 {name=l76 lab=vdd}
T {as M17 of lo_dff} 460 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3040 0 0 {name=MA18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3040 0 1 {name=l77 lab=qba}
C {lab_pin.sym} 320 3010 0 0 {name=l78 lab=qa}
C {lab_pin.sym} 320 3070 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 320 3040 0 0 {name=l80 lab=vss}
T {as M18 of lo_dff} 460 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3200 0 0 {name=MA19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3200 0 1 {name=l81 lab=qa}
C {lab_pin.sym} 320 3170 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 320 3230 0 0 {name=l83 lab=qba}
C {lab_pin.sym} 320 3200 0 0 {name=l84 lab=vdd}
T {as M19 of lo_dff} 460 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3360 0 0 {name=MA20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3360 0 1 {name=l85 lab=qa}
C {lab_pin.sym} 320 3330 0 0 {name=l86 lab=qba}
C {lab_pin.sym} 320 3390 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 320 3360 0 0 {name=l88 lab=vss}
T {as M20 of lo_dff} 460 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3520 0 0 {name=MA21 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3520 0 1 {name=l89 lab=rst_n}
C {lab_pin.sym} 320 3490 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 320 3550 0 0 {name=l91 lab=qba}
C {lab_pin.sym} 320 3520 0 0 {name=l92 lab=vdd}
T {as M21 of lo_dff} 460 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3680 0 0 {name=MA22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3680 0 1 {name=l93 lab=rst}
C {lab_pin.sym} 320 3650 0 0 {name=l94 lab=qa}
C {lab_pin.sym} 320 3710 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 320 3680 0 0 {name=l96 lab=vss}
T {as M22 of lo_dff} 460 3670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3840 0 0 {name=MA23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3840 0 1 {name=l97 lab=rst}
C {lab_pin.sym} 320 3810 0 0 {name=l98 lab=a_ma}
C {lab_pin.sym} 320 3870 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 320 3840 0 0 {name=l100 lab=vss}
T {master clear: the output stage then never pulls against the clear, so the outputs fall within gate delays of rst_n; three times the keeper it flips} 460 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4000 0 0 {name=MA24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4000 0 1 {name=l101 lab=rst_n}
C {lab_pin.sym} 320 3970 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 320 4030 0 0 {name=l103 lab=a_mb}
C {lab_pin.sym} 320 4000 0 0 {name=l104 lab=vdd}
T {twin of MA23 on the other line} 460 3990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4160 0 0 {name=MB1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4160 0 1 {name=l105 lab=ckp}
C {lab_pin.sym} 320 4130 0 0 {name=l106 lab=b_ma}
C {lab_pin.sym} 320 4190 0 0 {name=l107 lab=qa}
C {lab_pin.sym} 320 4160 0 0 {name=l108 lab=vss}
T {second stage, a copy of the counter's flip-flop on the clk_n edge, so the clear is released with a flip-flop's clock-to-output and reaches flip-flop 0 half a period before its next edge} 460 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4320 0 0 {name=MB2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4320 0 1 {name=l109 lab=ckn}
C {lab_pin.sym} 320 4290 0 0 {name=l110 lab=qa}
C {lab_pin.sym} 320 4350 0 0 {name=l111 lab=b_ma}
C {lab_pin.sym} 320 4320 0 0 {name=l112 lab=vdd}
T {as M2 of lo_dff} 460 4310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4480 0 0 {name=MB3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4480 0 1 {name=l113 lab=ckp}
C {lab_pin.sym} 320 4450 0 0 {name=l114 lab=b_mb}
C {lab_pin.sym} 320 4510 0 0 {name=l115 lab=qba}
C {lab_pin.sym} 320 4480 0 0 {name=l116 lab=vss}
T {as M3 of lo_dff} 460 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4640 0 0 {name=MB4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4640 0 1 {name=l117 lab=ckn}
C {lab_pin.sym} 320 4610 0 0 {name=l118 lab=qba}
C {lab_pin.sym} 320 4670 0 0 {name=l119 lab=b_mb}
C {lab_pin.sym} 320 4640 0 0 {name=l120 lab=vdd}
T {as M4 of lo_dff} 460 4630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4800 0 0 {name=MB5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4800 0 1 {name=l121 lab=b_mb}
C {lab_pin.sym} 320 4770 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 320 4830 0 0 {name=l123 lab=b_ma}
C {lab_pin.sym} 320 4800 0 0 {name=l124 lab=vdd}
T {as M5 of lo_dff} 460 4790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4960 0 0 {name=MB6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4960 0 1 {name=l125 lab=b_mb}
C {lab_pin.sym} 320 4930 0 0 {name=l126 lab=b_ma}
C {lab_pin.sym} 320 4990 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 320 4960 0 0 {name=l128 lab=vss}
T {as M6 of lo_dff} 460 4950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 5120 0 0 {name=MB7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 5120 0 1 {name=l129 lab=b_ma}
C {lab_pin.sym} 320 5090 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 320 5150 0 0 {name=l131 lab=b_mb}
C {lab_pin.sym} 320 5120 0 0 {name=l132 lab=vdd}
T {as M7 of lo_dff} 460 5110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5280 0 0 {name=MB8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 5280 0 1 {name=l133 lab=b_ma}
C {lab_pin.sym} 320 5250 0 0 {name=l134 lab=b_mb}
C {lab_pin.sym} 320 5310 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 320 5280 0 0 {name=l136 lab=vss}
T {as M8 of lo_dff} 460 5270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 5440 0 0 {name=MB9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 5440 0 1 {name=l137 lab=b_ma}
C {lab_pin.sym} 320 5410 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 320 5470 0 0 {name=l139 lab=b_pa}
C {lab_pin.sym} 320 5440 0 0 {name=l140 lab=vdd}
T {as M9 of lo_dff} 460 5430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 5600 0 0 {name=MB10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 5600 0 1 {name=l141 lab=ckp}
C {lab_pin.sym} 320 5570 0 0 {name=l142 lab=b_pa}
C {lab_pin.sym} 320 5630 0 0 {name=l143 lab=srst}
C {lab_pin.sym} 320 5600 0 0 {name=l144 lab=vdd}
T {as M10 of lo_dff} 460 5590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5760 0 0 {name=MB11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 5760 0 1 {name=l145 lab=ckn}
C {lab_pin.sym} 320 5730 0 0 {name=l146 lab=srst}
C {lab_pin.sym} 320 5790 0 0 {name=l147 lab=b_na}
C {lab_pin.sym} 320 5760 0 0 {name=l148 lab=vss}
T {as M11 of lo_dff} 460 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5920 0 0 {name=MB12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 5920 0 1 {name=l149 lab=b_ma}
C {lab_pin.sym} 320 5890 0 0 {name=l150 lab=b_na}
C {lab_pin.sym} 320 5950 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 320 5920 0 0 {name=l152 lab=vss}
T {as M12 of lo_dff} 460 5910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 6080 0 0 {name=MB13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 6080 0 1 {name=l153 lab=b_mb}
C {lab_pin.sym} 320 6050 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 320 6110 0 0 {name=l155 lab=b_pb}
C {lab_pin.sym} 320 6080 0 0 {name=l156 lab=vdd}
T {as M13 of lo_dff} 460 6070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 6240 0 0 {name=MB14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 6240 0 1 {name=l157 lab=ckp}
C {lab_pin.sym} 320 6210 0 0 {name=l158 lab=b_pb}
C {lab_pin.sym} 320 6270 0 0 {name=l159 lab=srst_n}
C {lab_pin.sym} 320 6240 0 0 {name=l160 lab=vdd}
T {as M14 of lo_dff} 460 6230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 6400 0 0 {name=MB15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 6400 0 1 {name=l161 lab=ckn}
C {lab_pin.sym} 320 6370 0 0 {name=l162 lab=srst_n}
C {lab_pin.sym} 320 6430 0 0 {name=l163 lab=b_nb}
C {lab_pin.sym} 320 6400 0 0 {name=l164 lab=vss}
T {as M15 of lo_dff} 460 6390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 6560 0 0 {name=MB16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 6560 0 1 {name=l165 lab=b_mb}
C {lab_pin.sym} 320 6530 0 0 {name=l166 lab=b_nb}
C {lab_pin.sym} 320 6590 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 320 6560 0 0 {name=l168 lab=vss}
T {as M16 of lo_dff} 460 6550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 6720 0 0 {name=MB17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 6720 0 1 {name=l169 lab=srst}
C {lab_pin.sym} 320 6690 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 320 6750 0 0 {name=l171 lab=srst_n}
C {lab_pin.sym} 320 6720 0 0 {name=l172 lab=vdd}
T {as M17 of lo_dff} 460 6710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 6880 0 0 {name=MB18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 6880 0 1 {name=l173 lab=srst}
C {lab_pin.sym} 320 6850 0 0 {name=l174 lab=srst_n}
C {lab_pin.sym} 320 6910 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 320 6880 0 0 {name=l176 lab=vss}
T {as M18 of lo_dff} 460 6870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 7040 0 0 {name=MB19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 7040 0 1 {name=l177 lab=srst_n}
C {lab_pin.sym} 320 7010 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 320 7070 0 0 {name=l179 lab=srst}
C {lab_pin.sym} 320 7040 0 0 {name=l180 lab=vdd}
T {as M19 of lo_dff} 460 7030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 7200 0 0 {name=MB20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 7200 0 1 {name=l181 lab=srst_n}
C {lab_pin.sym} 320 7170 0 0 {name=l182 lab=srst}
C {lab_pin.sym} 320 7230 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 320 7200 0 0 {name=l184 lab=vss}
T {as M20 of lo_dff} 460 7190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 7360 0 0 {name=MB21 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 7360 0 1 {name=l185 lab=rst_n}
C {lab_pin.sym} 320 7330 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 320 7390 0 0 {name=l187 lab=srst}
C {lab_pin.sym} 320 7360 0 0 {name=l188 lab=vdd}
T {as M21 of lo_dff} 460 7350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 7520 0 0 {name=MB22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 7520 0 1 {name=l189 lab=rst}
C {lab_pin.sym} 320 7490 0 0 {name=l190 lab=srst_n}
C {lab_pin.sym} 320 7550 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 320 7520 0 0 {name=l192 lab=vss}
T {as M22 of lo_dff} 460 7510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 7680 0 0 {name=MB23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 7680 0 1 {name=l193 lab=rst}
C {lab_pin.sym} 320 7650 0 0 {name=l194 lab=b_ma}
C {lab_pin.sym} 320 7710 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 320 7680 0 0 {name=l196 lab=vss}
T {as MA23} 460 7670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 7840 0 0 {name=MB24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 7840 0 1 {name=l197 lab=rst_n}
C {lab_pin.sym} 320 7810 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 320 7870 0 0 {name=l199 lab=b_mb}
C {lab_pin.sym} 320 7840 0 0 {name=l200 lab=vdd}
T {as MA24} 460 7830 0 0 0.2 0.2 {}
