v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switch finger w=0.3u l=0.13u: its Vgs at 18 uA puts the fold nodes low enough for the PMOS input devices at fs_hot, and the narrow finger keeps the fold nodes light} 0 -300 0 0 0.25 0.25 {}
T {Quad A, 12 fingers a switch, LO 0 deg} 0 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA1 l=0.13u w=3.6u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=lo0_p}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=out_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=fa_p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MA2 l=0.13u w=3.6u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=lo0_n}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=out_n}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=fa_p}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MA3 l=0.13u w=3.6u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=lo0_n}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=out_p}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=fa_n}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MA4 l=0.13u w=3.6u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=lo0_p}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=out_n}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=fa_n}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {Quad B, 17 fingers a switch, LO 45 deg} 0 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MB1 l=0.13u w=5.1u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=lo45_p}
C {lab_pin.sym} 20 170 0 0 {name=l18 lab=out_p}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=fb_p}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MB2 l=0.13u w=5.1u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l21 lab=lo45_n}
C {lab_pin.sym} 220 170 0 0 {name=l22 lab=out_n}
C {lab_pin.sym} 220 230 0 0 {name=l23 lab=fb_p}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MB3 l=0.13u w=5.1u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l25 lab=lo45_n}
C {lab_pin.sym} 420 170 0 0 {name=l26 lab=out_p}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=fb_n}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MB4 l=0.13u w=5.1u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l29 lab=lo45_p}
C {lab_pin.sym} 620 170 0 0 {name=l30 lab=out_n}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=fb_n}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=vss}
T {Quad C, 12 fingers a switch, LO 90 deg} 0 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MC1 l=0.13u w=3.6u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l33 lab=lo90_p}
C {lab_pin.sym} 20 370 0 0 {name=l34 lab=out_p}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=fc_p}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MC2 l=0.13u w=3.6u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l37 lab=lo90_n}
C {lab_pin.sym} 220 370 0 0 {name=l38 lab=out_n}
C {lab_pin.sym} 220 430 0 0 {name=l39 lab=fc_p}
C {lab_pin.sym} 220 400 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MC3 l=0.13u w=3.6u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l41 lab=lo90_n}
C {lab_pin.sym} 420 370 0 0 {name=l42 lab=out_p}
C {lab_pin.sym} 420 430 0 0 {name=l43 lab=fc_n}
C {lab_pin.sym} 420 400 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MC4 l=0.13u w=3.6u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l45 lab=lo90_p}
C {lab_pin.sym} 620 370 0 0 {name=l46 lab=out_n}
C {lab_pin.sym} 620 430 0 0 {name=l47 lab=fc_n}
C {lab_pin.sym} 620 400 0 0 {name=l48 lab=vss}
T {Dummies pad every LO line to 48 fingers, with source and drain on dum near the fold voltage so they load like real switches} 0 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MD0P l=0.13u w=7.2u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=lo0_p}
C {lab_pin.sym} 20 570 0 0 {name=l50 lab=dum}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=dum}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MD0N l=0.13u w=7.2u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l53 lab=lo0_n}
C {lab_pin.sym} 220 570 0 0 {name=l54 lab=dum}
C {lab_pin.sym} 220 630 0 0 {name=l55 lab=dum}
C {lab_pin.sym} 220 600 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MD45P l=0.13u w=4.2u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l57 lab=lo45_p}
C {lab_pin.sym} 420 570 0 0 {name=l58 lab=dum}
C {lab_pin.sym} 420 630 0 0 {name=l59 lab=dum}
C {lab_pin.sym} 420 600 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MD45N l=0.13u w=4.2u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l61 lab=lo45_n}
C {lab_pin.sym} 620 570 0 0 {name=l62 lab=dum}
C {lab_pin.sym} 620 630 0 0 {name=l63 lab=dum}
C {lab_pin.sym} 620 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MD90P l=0.13u w=7.2u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l65 lab=lo90_p}
C {lab_pin.sym} 20 770 0 0 {name=l66 lab=dum}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=dum}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MD90N l=0.13u w=7.2u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 800 0 0 {name=l69 lab=lo90_n}
C {lab_pin.sym} 220 770 0 0 {name=l70 lab=dum}
C {lab_pin.sym} 220 830 0 0 {name=l71 lab=dum}
C {lab_pin.sym} 220 800 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MD135P l=0.13u w=14.4u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 800 0 0 {name=l73 lab=lo135_p}
C {lab_pin.sym} 420 770 0 0 {name=l74 lab=dum}
C {lab_pin.sym} 420 830 0 0 {name=l75 lab=dum}
C {lab_pin.sym} 420 800 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MD135N l=0.13u w=14.4u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=l77 lab=lo135_n}
C {lab_pin.sym} 620 770 0 0 {name=l78 lab=dum}
C {lab_pin.sym} 620 830 0 0 {name=l79 lab=dum}
C {lab_pin.sym} 620 800 0 0 {name=l80 lab=vss}
T {Replica of an on switch at one finger's current sets dum} 0 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 20 970 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 20 1030 0 0 {name=l83 lab=dum}
C {lab_pin.sym} 20 1000 0 0 {name=l84 lab=vss}
T {One finger of the bias unit, 17 uA} 200 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MRS l=1.5u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1100 0 0 {name=l85 lab=vbn}
C {lab_pin.sym} 220 1070 0 0 {name=l86 lab=dum}
C {lab_pin.sym} 220 1130 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 220 1100 0 0 {name=l88 lab=vss}
C {opin.sym} 1000 0 0 0 {name=p1 lab=out_p}
C {opin.sym} 1000 40 0 0 {name=p2 lab=out_n}
C {iopin.sym} 1000 80 0 0 {name=p3 lab=fa_p}
C {iopin.sym} 1000 120 0 0 {name=p4 lab=fa_n}
C {iopin.sym} 1000 160 0 0 {name=p5 lab=fb_p}
C {iopin.sym} 1000 200 0 0 {name=p6 lab=fb_n}
C {iopin.sym} 1000 240 0 0 {name=p7 lab=fc_p}
C {iopin.sym} 1000 280 0 0 {name=p8 lab=fc_n}
C {ipin.sym} 1000 320 0 0 {name=p9 lab=lo0_p}
C {ipin.sym} 1000 360 0 0 {name=p10 lab=lo0_n}
C {ipin.sym} 1000 400 0 0 {name=p11 lab=lo45_p}
C {ipin.sym} 1000 440 0 0 {name=p12 lab=lo45_n}
C {ipin.sym} 1000 480 0 0 {name=p13 lab=lo90_p}
C {ipin.sym} 1000 520 0 0 {name=p14 lab=lo90_n}
C {ipin.sym} 1000 560 0 0 {name=p15 lab=lo135_p}
C {ipin.sym} 1000 600 0 0 {name=p16 lab=lo135_n}
C {ipin.sym} 1000 640 0 0 {name=p17 lab=vbn}
C {iopin.sym} 1000 680 0 0 {name=p18 lab=vdd}
C {iopin.sym} 1000 720 0 0 {name=p19 lab=vss}
