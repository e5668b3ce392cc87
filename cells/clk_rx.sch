v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock receiver with duty corrector} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=clk_p}
C {ipin.sym} 0 40 0 0 {name=p2 lab=clk_n}
C {ipin.sym} 0 80 0 0 {name=p3 lab=vbn}
C {ipin.sym} 0 120 0 0 {name=p4 lab=rst_n}
C {ipin.sym} 0 160 0 0 {name=p5 lab=range_sel}
C {opin.sym} 0 200 0 0 {name=p6 lab=ckp}
C {opin.sym} 0 240 0 0 {name=p7 lab=ckn}
C {iopin.sym} 0 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 320 0 0 {name=p9 lab=vss}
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
T {Duty corrector} 0 3170 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3230 0 0 {name=MC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3230 0 1 {name=l81 lab=vc}
C {lab_pin.sym} 320 3200 0 0 {name=l82 lab=o1}
C {lab_pin.sym} 320 3260 0 0 {name=l83 lab=tn}
C {lab_pin.sym} 320 3230 0 0 {name=l84 lab=vss}
T {control input beside M1: vc adds to clk_p where the pair is steered, moving the switching point. At 4 um the receiver glitched at fs_hot} 460 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3390 0 0 {name=MC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3390 0 1 {name=l85 lab=dm}
C {lab_pin.sym} 320 3360 0 0 {name=l86 lab=o2}
C {lab_pin.sym} 320 3420 0 0 {name=l87 lab=tn}
C {lab_pin.sym} 320 3390 0 0 {name=l88 lab=vss}
T {twin of MC1 on the reference dm, so that vc = dm is no correction. Both sit off while the clock stands, as tn is then above their gates} 460 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 3550 0 0 {name=RSP w=0.5e-6 l=50e-6 model=rsil body=vss spiceprefix=X b=35 m=1}
C {lab_pin.sym} 300 3520 0 0 {name=l89 lab=ckp}
C {lab_pin.sym} 300 3580 0 0 {name=l90 lab=sp}
T {sense low-pass from ckp, 25 kohm; with CS and the sense gates about 3 ns, under a tenth of the loop's settling} 460 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 3710 0 0 {name=RSN w=0.5e-6 l=50e-6 model=rsil body=vss spiceprefix=X b=35 m=1}
C {lab_pin.sym} 300 3680 0 0 {name=l91 lab=ckn}
C {lab_pin.sym} 300 3740 0 0 {name=l92 lab=sn}
T {twin of RSP} 460 3700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 3870 0 0 {name=CS model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 3840 0 0 {name=l93 lab=sp}
C {lab_pin.sym} 300 3900 0 0 {name=l94 lab=sn}
T {differential sense capacitor, 14 fF, between the halves so that common ripple stays off the pair} 460 3860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 4030 0 0 {name=CSB model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 4000 0 0 {name=l95 lab=sp}
C {lab_pin.sym} 300 4060 0 0 {name=l96 lab=sb}
T {range B sense capacitor, 294 fF: at the 200 MHz clock the ripple would otherwise swing the sense pair past its linear range} 460 4020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4190 0 0 {name=MSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4190 0 1 {name=l97 lab=range_sel}
C {lab_pin.sym} 320 4160 0 0 {name=l98 lab=sb}
C {lab_pin.sym} 320 4220 0 0 {name=l99 lab=sn}
C {lab_pin.sym} 320 4190 0 0 {name=l100 lab=vss}
T {switches CSB in with range_sel; its 2 kohm is under a tenth of RSP} 460 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4350 0 0 {name=MS1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4350 0 1 {name=l101 lab=sp}
C {lab_pin.sym} 320 4320 0 0 {name=l102 lab=vc}
C {lab_pin.sym} 320 4380 0 0 {name=l103 lab=ts}
C {lab_pin.sym} 320 4350 0 0 {name=l104 lab=vss}
T {sense pair, 10 um2 a device for about 1 mV of offset sigma against the 4.8 mV allocation} 460 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4510 0 0 {name=MS2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4510 0 1 {name=l105 lab=sn}
C {lab_pin.sym} 320 4480 0 0 {name=l106 lab=dm}
C {lab_pin.sym} 320 4540 0 0 {name=l107 lab=ts}
C {lab_pin.sym} 320 4510 0 0 {name=l108 lab=vss}
T {twin of MS1} 460 4500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4670 0 0 {name=MS3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4670 0 1 {name=l109 lab=dm}
C {lab_pin.sym} 320 4640 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 320 4700 0 0 {name=l111 lab=dm}
C {lab_pin.sym} 320 4670 0 0 {name=l112 lab=vdd}
T {mirror diode; wide, so dm sits one low Vsg under vdd, where MC2 is well on at the crossing} 460 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4830 0 0 {name=MS4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4830 0 1 {name=l113 lab=dm}
C {lab_pin.sym} 320 4800 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 320 4860 0 0 {name=l115 lab=vc}
C {lab_pin.sym} 320 4830 0 0 {name=l116 lab=vdd}
T {mirror output; vc is the integrator node} 460 4820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4990 0 0 {name=MS5 l=3u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4990 0 1 {name=l117 lab=vbn}
C {lab_pin.sym} 320 4960 0 0 {name=l118 lab=ts}
C {lab_pin.sym} 320 5020 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 320 4990 0 0 {name=l120 lab=vss}
T {sense tail, 1/26 of the vbn reference: 1.9 uA in range A, 0.5 uA in B, so the loop gain follows the clock} 460 4980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5150 0 0 {name=MS6 l=3u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 5150 0 1 {name=l121 lab=vbn}
C {lab_pin.sym} 320 5120 0 0 {name=l122 lab=tb}
C {lab_pin.sym} 320 5180 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 320 5150 0 0 {name=l124 lab=vss}
T {two more tail units in range B, where vbn gives a quarter, so the sense current is 3/4 of range A's (1.4 uA) and range B's slower clock still settles in 40 periods} 460 5140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5310 0 0 {name=MS7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 5310 0 1 {name=l125 lab=range_sel}
C {lab_pin.sym} 320 5280 0 0 {name=l126 lab=ts}
C {lab_pin.sym} 320 5340 0 0 {name=l127 lab=tb}
C {lab_pin.sym} 320 5310 0 0 {name=l128 lab=vss}
T {switches MS6 in with range_sel} 460 5300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 5470 0 0 {name=CI model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 5440 0 0 {name=l129 lab=vc}
C {lab_pin.sym} 300 5500 0 0 {name=l130 lab=vss}
T {integrator, 182 fF: the loop gain is highest at fs_hot, where it must still settle without ringing, and lowest at tt} 460 5460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5630 0 0 {name=MK1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 5630 0 1 {name=l131 lab=vc}
C {lab_pin.sym} 320 5600 0 0 {name=l132 lab=vc}
C {lab_pin.sym} 320 5660 0 0 {name=l133 lab=dm}
C {lab_pin.sym} 320 5630 0 0 {name=l134 lab=vss}
T {clamp: holds vc within a threshold of dm with the clock stopped, about the range that 48 to 52% needs} 460 5620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5790 0 0 {name=MK2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 5790 0 1 {name=l135 lab=dm}
C {lab_pin.sym} 320 5760 0 0 {name=l136 lab=dm}
C {lab_pin.sym} 320 5820 0 0 {name=l137 lab=vc}
C {lab_pin.sym} 320 5790 0 0 {name=l138 lab=vss}
T {clamp the other way} 460 5780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 5950 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 5950 0 1 {name=l139 lab=rst_n}
C {lab_pin.sym} 320 5920 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 320 5980 0 0 {name=l141 lab=rb}
C {lab_pin.sym} 320 5950 0 0 {name=l142 lab=vdd}
T {reset inverter} 460 5940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 6110 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 6110 0 1 {name=l143 lab=rst_n}
C {lab_pin.sym} 320 6080 0 0 {name=l144 lab=rb}
C {lab_pin.sym} 320 6140 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 320 6110 0 0 {name=l146 lab=vss}
T {reset inverter pull-down} 460 6100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 6270 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 6270 0 1 {name=l147 lab=rst_n}
C {lab_pin.sym} 320 6240 0 0 {name=l148 lab=dm}
C {lab_pin.sym} 320 6300 0 0 {name=l149 lab=vc}
C {lab_pin.sym} 320 6270 0 0 {name=l150 lab=vdd}
T {preset: vc = dm, the value a 50% clock needs, while rst_n is low} 460 6260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 6430 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 6430 0 1 {name=l151 lab=rb}
C {lab_pin.sym} 320 6400 0 0 {name=l152 lab=vc}
C {lab_pin.sym} 320 6460 0 0 {name=l153 lab=dm}
C {lab_pin.sym} 320 6430 0 0 {name=l154 lab=vss}
T {preset, NMOS half of the gate} 460 6420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 6590 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 6590 0 1 {name=l155 lab=rb}
C {lab_pin.sym} 320 6560 0 0 {name=l156 lab=sp}
C {lab_pin.sym} 320 6620 0 0 {name=l157 lab=sn}
C {lab_pin.sym} 320 6590 0 0 {name=l158 lab=vss}
T {equalises the sense nodes in reset, so a clock that stood does not start the loop off} 460 6580 0 0 0.2 0.2 {}
