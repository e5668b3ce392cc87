v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unit: one PMOS pair, a tail a side, a fold sink a side. Units are separate instances so each draws its own mismatch} 0 -300 0 0 0.25 0.25 {}
T {Tails 15 uA, w=72u l=2u. The length sets the offset, which reads as a weight error with a DC input. The width keeps Vdsat low, because the tail room at ff, 1.08 V and 105 C is what lets bb_cm rise to 200 mV at slow_cold} 0 -250 0 0 0.2 0.2 {}
T {Inputs 15 uA, w=8u l=0.5u for gm, since Gm rather than the load sets the gain without costing HR3. No wider, because the drain loads the fold node. Each cell side sits in its own n-well on its source, which takes the body effect (about 60 mV) off the Vsg and lets bb_cm sit higher} 0 -225 0 0 0.2 0.2 {}
T {Sinks 33 uA, tail plus the load branch share: two fingers of the bias unit, so they mirror it in both ranges. No wider, because every drain loads the fold node} 0 -200 0 0 0.2 0.2 {}
T {Degeneration: identical unbent strips rsil w=1u l=2.5u in series, 17 a side in A and C and 12 in B, so the strips follow the weights. A bend would add about 1.27 um of length. The length holds Gm where it was before the inputs were body-tied, which keeps the output stage's IM3 in range A} 0 -175 0 0 0.2 0.2 {}
T {Range B: an extension string of unbent l=11u strips (34 in A and C, 24 in B, 4.4 times the range A string) is shorted in range A by a PMOS at the virtual ground. The degeneration keeps range B as linear at full scale as range A, and holds Gm where the on switches keep their room at fs_hot with the inputs body-tied} 0 -150 0 0 0.2 0.2 {}
T {Cell A, 12 units} 0 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MTAP[11:0] l=2u w=72u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=la1 lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=la2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=la3 lab=sa_p}
C {lab_pin.sym} 20 0 0 0 {name=la4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MTAN[11:0] l=2u w=72u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=la5 lab=vbp}
C {lab_pin.sym} 320 -30 0 0 {name=la6 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=la7 lab=sa_n}
C {lab_pin.sym} 320 0 0 0 {name=la8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MIAP[11:0] l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=la9 lab=bb_p}
C {lab_pin.sym} 20 170 0 0 {name=la10 lab=sa_p}
C {lab_pin.sym} 20 230 0 0 {name=la11 lab=fa_p}
C {lab_pin.sym} 20 200 0 0 {name=la12 lab=sa_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MIAN[11:0] l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=la13 lab=bb_n}
C {lab_pin.sym} 320 170 0 0 {name=la14 lab=sa_n}
C {lab_pin.sym} 320 230 0 0 {name=la15 lab=fa_n}
C {lab_pin.sym} 320 200 0 0 {name=la16 lab=sa_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MSAP[11:0] l=1.5u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=la17 lab=vbn}
C {lab_pin.sym} 20 370 0 0 {name=la18 lab=fa_p}
C {lab_pin.sym} 20 430 0 0 {name=la19 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=la20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MSAN[11:0] l=1.5u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=la21 lab=vbn}
C {lab_pin.sym} 320 370 0 0 {name=la22 lab=fa_n}
C {lab_pin.sym} 320 430 0 0 {name=la23 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=la24 lab=vss}
C {sg13g2_pr/rsil.sym} 600 0 0 0 {name=RAP[16:0] w=1e-6 l=2.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=la25 lab=sa_p,dap[15:0]}
C {lab_pin.sym} 600 30 0 0 {name=la26 lab=dap[15:0],ma_p}
C {sg13g2_pr/rsil.sym} 700 0 0 0 {name=RAN[16:0] w=1e-6 l=2.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=la27 lab=ma_n,dan[15:0]}
C {lab_pin.sym} 700 30 0 0 {name=la28 lab=dan[15:0],sa_n}
C {sg13g2_pr/rsil.sym} 600 200 0 0 {name=RAX[33:0] w=1e-6 l=11e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=la29 lab=ma_p,xa[32:0]}
C {lab_pin.sym} 600 230 0 0 {name=la30 lab=xa[32:0],ma_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MWA l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 400 0 0 {name=la31 lab=range_sel}
C {lab_pin.sym} 720 370 0 0 {name=la32 lab=ma_p}
C {lab_pin.sym} 720 430 0 0 {name=la33 lab=ma_n}
C {lab_pin.sym} 720 400 0 0 {name=la34 lab=vdd}
T {Cell B, 17 units} 1000 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MTBP[16:0] l=2u w=72u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=lb1 lab=vbp}
C {lab_pin.sym} 1020 -30 0 0 {name=lb2 lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=lb3 lab=sb_p}
C {lab_pin.sym} 1020 0 0 0 {name=lb4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MTBN[16:0] l=2u w=72u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=lb5 lab=vbp}
C {lab_pin.sym} 1320 -30 0 0 {name=lb6 lab=vdd}
C {lab_pin.sym} 1320 30 0 0 {name=lb7 lab=sb_n}
C {lab_pin.sym} 1320 0 0 0 {name=lb8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MIBP[16:0] l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=lb9 lab=bb_p}
C {lab_pin.sym} 1020 170 0 0 {name=lb10 lab=sb_p}
C {lab_pin.sym} 1020 230 0 0 {name=lb11 lab=fb_p}
C {lab_pin.sym} 1020 200 0 0 {name=lb12 lab=sb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MIBN[16:0] l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=lb13 lab=bb_n}
C {lab_pin.sym} 1320 170 0 0 {name=lb14 lab=sb_n}
C {lab_pin.sym} 1320 230 0 0 {name=lb15 lab=fb_n}
C {lab_pin.sym} 1320 200 0 0 {name=lb16 lab=sb_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MSBP[16:0] l=1.5u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=lb17 lab=vbn}
C {lab_pin.sym} 1020 370 0 0 {name=lb18 lab=fb_p}
C {lab_pin.sym} 1020 430 0 0 {name=lb19 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=lb20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MSBN[16:0] l=1.5u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 400 0 0 {name=lb21 lab=vbn}
C {lab_pin.sym} 1320 370 0 0 {name=lb22 lab=fb_n}
C {lab_pin.sym} 1320 430 0 0 {name=lb23 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=lb24 lab=vss}
C {sg13g2_pr/rsil.sym} 1600 0 0 0 {name=RBP[11:0] w=1e-6 l=2.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=lb25 lab=sb_p,dbp[10:0]}
C {lab_pin.sym} 1600 30 0 0 {name=lb26 lab=dbp[10:0],mb_p}
C {sg13g2_pr/rsil.sym} 1700 0 0 0 {name=RBN[11:0] w=1e-6 l=2.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=lb27 lab=mb_n,dbn[10:0]}
C {lab_pin.sym} 1700 30 0 0 {name=lb28 lab=dbn[10:0],sb_n}
C {sg13g2_pr/rsil.sym} 1600 200 0 0 {name=RBX[23:0] w=1e-6 l=11e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=lb29 lab=mb_p,xb[22:0]}
C {lab_pin.sym} 1600 230 0 0 {name=lb30 lab=xb[22:0],mb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 400 0 0 {name=MWB l=0.13u w=34u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 400 0 0 {name=lb31 lab=range_sel}
C {lab_pin.sym} 1720 370 0 0 {name=lb32 lab=mb_p}
C {lab_pin.sym} 1720 430 0 0 {name=lb33 lab=mb_n}
C {lab_pin.sym} 1720 400 0 0 {name=lb34 lab=vdd}
T {Cell C, 12 units} 2000 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MTCP[11:0] l=2u w=72u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=lc1 lab=vbp}
C {lab_pin.sym} 2020 -30 0 0 {name=lc2 lab=vdd}
C {lab_pin.sym} 2020 30 0 0 {name=lc3 lab=sc_p}
C {lab_pin.sym} 2020 0 0 0 {name=lc4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MTCN[11:0] l=2u w=72u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 0 0 0 {name=lc5 lab=vbp}
C {lab_pin.sym} 2320 -30 0 0 {name=lc6 lab=vdd}
C {lab_pin.sym} 2320 30 0 0 {name=lc7 lab=sc_n}
C {lab_pin.sym} 2320 0 0 0 {name=lc8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MICP[11:0] l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=lc9 lab=bb_p}
C {lab_pin.sym} 2020 170 0 0 {name=lc10 lab=sc_p}
C {lab_pin.sym} 2020 230 0 0 {name=lc11 lab=fc_p}
C {lab_pin.sym} 2020 200 0 0 {name=lc12 lab=sc_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=MICN[11:0] l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 200 0 0 {name=lc13 lab=bb_n}
C {lab_pin.sym} 2320 170 0 0 {name=lc14 lab=sc_n}
C {lab_pin.sym} 2320 230 0 0 {name=lc15 lab=fc_n}
C {lab_pin.sym} 2320 200 0 0 {name=lc16 lab=sc_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MSCP[11:0] l=1.5u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 400 0 0 {name=lc17 lab=vbn}
C {lab_pin.sym} 2020 370 0 0 {name=lc18 lab=fc_p}
C {lab_pin.sym} 2020 430 0 0 {name=lc19 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=lc20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=MSCN[11:0] l=1.5u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 400 0 0 {name=lc21 lab=vbn}
C {lab_pin.sym} 2320 370 0 0 {name=lc22 lab=fc_n}
C {lab_pin.sym} 2320 430 0 0 {name=lc23 lab=vss}
C {lab_pin.sym} 2320 400 0 0 {name=lc24 lab=vss}
C {sg13g2_pr/rsil.sym} 2600 0 0 0 {name=RCP[16:0] w=1e-6 l=2.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -30 0 0 {name=lc25 lab=sc_p,dcp[15:0]}
C {lab_pin.sym} 2600 30 0 0 {name=lc26 lab=dcp[15:0],mc_p}
C {sg13g2_pr/rsil.sym} 2700 0 0 0 {name=RCN[16:0] w=1e-6 l=2.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -30 0 0 {name=lc27 lab=mc_n,dcn[15:0]}
C {lab_pin.sym} 2700 30 0 0 {name=lc28 lab=dcn[15:0],sc_n}
C {sg13g2_pr/rsil.sym} 2600 200 0 0 {name=RCX[33:0] w=1e-6 l=11e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 170 0 0 {name=lc29 lab=mc_p,xc[32:0]}
C {lab_pin.sym} 2600 230 0 0 {name=lc30 lab=xc[32:0],mc_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 0 {name=MWC l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 400 0 0 {name=lc31 lab=range_sel}
C {lab_pin.sym} 2720 370 0 0 {name=lc32 lab=mc_p}
C {lab_pin.sym} 2720 430 0 0 {name=lc33 lab=mc_n}
C {lab_pin.sym} 2720 400 0 0 {name=lc34 lab=vdd}
C {ipin.sym} 3000 0 0 0 {name=p1 lab=bb_p}
C {ipin.sym} 3000 40 0 0 {name=p2 lab=bb_n}
C {opin.sym} 3000 80 0 0 {name=p3 lab=fa_p}
C {opin.sym} 3000 120 0 0 {name=p4 lab=fa_n}
C {opin.sym} 3000 160 0 0 {name=p5 lab=fb_p}
C {opin.sym} 3000 200 0 0 {name=p6 lab=fb_n}
C {opin.sym} 3000 240 0 0 {name=p7 lab=fc_p}
C {opin.sym} 3000 280 0 0 {name=p8 lab=fc_n}
C {ipin.sym} 3000 320 0 0 {name=p9 lab=vbp}
C {ipin.sym} 3000 360 0 0 {name=p10 lab=vbn}
C {ipin.sym} 3000 400 0 0 {name=p11 lab=range_sel}
C {iopin.sym} 3000 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} 3000 480 0 0 {name=p13 lab=vss}
