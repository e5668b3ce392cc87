v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static flip-flop with clear, differential data} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=d}
C {ipin.sym} 0 40 0 0 {name=p2 lab=db}
C {ipin.sym} 0 80 0 0 {name=p3 lab=ck}
C {ipin.sym} 0 120 0 0 {name=p4 lab=ckb}
C {ipin.sym} 0 160 0 0 {name=p5 lab=rst}
C {ipin.sym} 0 200 0 0 {name=p6 lab=rst_n}
C {opin.sym} 0 240 0 0 {name=p7 lab=q}
C {opin.sym} 0 280 0 0 {name=p8 lab=qb}
C {iopin.sym} 0 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} 0 360 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 1 {name=l1 lab=ckb}
C {lab_pin.sym} 320 -30 0 0 {name=l2 lab=ma}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=d}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=vss}
T {pass gate, open while ck is low} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 160 0 1 {name=l5 lab=ck}
C {lab_pin.sym} 320 130 0 0 {name=l6 lab=d}
C {lab_pin.sym} 320 190 0 0 {name=l7 lab=ma}
C {lab_pin.sym} 320 160 0 0 {name=l8 lab=vdd}
T {P half of the pass gate at twice M1, so ma settles alike both ways} 460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 320 0 1 {name=l9 lab=ckb}
C {lab_pin.sym} 320 290 0 0 {name=l10 lab=mb}
C {lab_pin.sym} 320 350 0 0 {name=l11 lab=db}
C {lab_pin.sym} 320 320 0 0 {name=l12 lab=vss}
T {twin of M1} 460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 480 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 480 0 1 {name=l13 lab=ck}
C {lab_pin.sym} 320 450 0 0 {name=l14 lab=db}
C {lab_pin.sym} 320 510 0 0 {name=l15 lab=mb}
C {lab_pin.sym} 320 480 0 0 {name=l16 lab=vdd}
T {twin of M2} 460 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 640 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 640 0 1 {name=l17 lab=mb}
C {lab_pin.sym} 320 610 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 320 670 0 0 {name=l19 lab=ma}
C {lab_pin.sym} 320 640 0 0 {name=l20 lab=vdd}
T {keeper: cross-coupled with M7 and M8, so ma and mb hold each other complementary; a fifth of M1, so the pass gates overwrite it} 460 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 800 0 1 {name=l21 lab=mb}
C {lab_pin.sym} 320 770 0 0 {name=l22 lab=ma}
C {lab_pin.sym} 320 830 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l24 lab=vss}
T {N half of the keeper, equal to M5} 460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 960 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 960 0 1 {name=l25 lab=ma}
C {lab_pin.sym} 320 930 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 320 990 0 0 {name=l27 lab=mb}
C {lab_pin.sym} 320 960 0 0 {name=l28 lab=vdd}
T {twin of M5} 460 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1120 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1120 0 1 {name=l29 lab=ma}
C {lab_pin.sym} 320 1090 0 0 {name=l30 lab=mb}
C {lab_pin.sym} 320 1150 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 1120 0 0 {name=l32 lab=vss}
T {twin of M6} 460 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1280 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1280 0 1 {name=l33 lab=ma}
C {lab_pin.sym} 320 1250 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 320 1310 0 0 {name=l35 lab=pa}
C {lab_pin.sym} 320 1280 0 0 {name=l36 lab=vdd}
T {output stage pull-up, wide as qb drives the next flip-flop, a driver and 5 fF} 460 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1440 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1440 0 1 {name=l37 lab=ckb}
C {lab_pin.sym} 320 1410 0 0 {name=l38 lab=pa}
C {lab_pin.sym} 320 1470 0 0 {name=l39 lab=qb}
C {lab_pin.sym} 320 1440 0 0 {name=l40 lab=vdd}
T {clock device at the output, same width as M9} 460 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1600 0 1 {name=l41 lab=ck}
C {lab_pin.sym} 320 1570 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 320 1630 0 0 {name=l43 lab=na}
C {lab_pin.sym} 320 1600 0 0 {name=l44 lab=vss}
T {N half of the output stage at half the P width} 460 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1760 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1760 0 1 {name=l45 lab=ma}
C {lab_pin.sym} 320 1730 0 0 {name=l46 lab=na}
C {lab_pin.sym} 320 1790 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 320 1760 0 0 {name=l48 lab=vss}
T {data pull-down, same as M11} 460 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1920 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1920 0 1 {name=l49 lab=mb}
C {lab_pin.sym} 320 1890 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 320 1950 0 0 {name=l51 lab=pb}
C {lab_pin.sym} 320 1920 0 0 {name=l52 lab=vdd}
T {twin of M9: q rises} 460 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2080 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2080 0 1 {name=l53 lab=ckb}
C {lab_pin.sym} 320 2050 0 0 {name=l54 lab=pb}
C {lab_pin.sym} 320 2110 0 0 {name=l55 lab=q}
C {lab_pin.sym} 320 2080 0 0 {name=l56 lab=vdd}
T {twin of M10} 460 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2240 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2240 0 1 {name=l57 lab=ck}
C {lab_pin.sym} 320 2210 0 0 {name=l58 lab=q}
C {lab_pin.sym} 320 2270 0 0 {name=l59 lab=nb}
C {lab_pin.sym} 320 2240 0 0 {name=l60 lab=vss}
T {twin of M11} 460 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2400 0 1 {name=l61 lab=mb}
C {lab_pin.sym} 320 2370 0 0 {name=l62 lab=nb}
C {lab_pin.sym} 320 2430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 320 2400 0 0 {name=l64 lab=vss}
T {twin of M12} 460 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2560 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2560 0 1 {name=l65 lab=qb}
C {lab_pin.sym} 320 2530 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 320 2590 0 0 {name=l67 lab=q}
C {lab_pin.sym} 320 2560 0 0 {name=l68 lab=vdd}
T {output keeper: cross-coupled with M19 and M20, holds q and qb complementary with the clock stopped; an eighth of M13, so the stage flips it at once} 460 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2720 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2720 0 1 {name=l69 lab=qb}
C {lab_pin.sym} 320 2690 0 0 {name=l70 lab=q}
C {lab_pin.sym} 320 2750 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 320 2720 0 0 {name=l72 lab=vss}
T {N half of the output keeper, as narrow as the master's} 460 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2880 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2880 0 1 {name=l73 lab=q}
C {lab_pin.sym} 320 2850 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 320 2910 0 0 {name=l75 lab=qb}
C {lab_pin.sym} 320 2880 0 0 {name=l76 lab=vdd}
T {twin of M17} 460 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3040 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3040 0 1 {name=l77 lab=q}
C {lab_pin.sym} 320 3010 0 0 {name=l78 lab=qb}
C {lab_pin.sym} 320 3070 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 320 3040 0 0 {name=l80 lab=vss}
T {twin of M18} 460 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3200 0 0 {name=M21 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3200 0 1 {name=l81 lab=rst_n}
C {lab_pin.sym} 320 3170 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 320 3230 0 0 {name=l83 lab=qb}
C {lab_pin.sym} 320 3200 0 0 {name=l84 lab=vdd}
T {clear: qb high. In reset the master of flip-flop 0 holds a 1, so M11 and M12 pull against this while ck is high; 3u keeps qb above 0.7 V at fs, 1.08 V, 105 C} 460 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3360 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3360 0 1 {name=l85 lab=rst}
C {lab_pin.sym} 320 3330 0 0 {name=l86 lab=q}
C {lab_pin.sym} 320 3390 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 320 3360 0 0 {name=l88 lab=vss}
T {clear: q low, against M13 and M14 in flip-flop 0; q stays below 0.2 V at sf} 460 3350 0 0 0.2 0.2 {}
