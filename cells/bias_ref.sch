v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias unit of three 3.5u fingers, l=1.5u, at 50 uA, about 0.2 V of overdrive in range A. Every NMOS mirror uses the same finger, because at the quarter bias of range B a narrower finger is off by tens of percent. Its Vgs then sits near the Vds of the sinks and followers, and range B stays out of deep weak inversion, so the mirrors hold their ratio in both ranges} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD l=1.5u w=10.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {Three more units join the diode in range B, so every mirror falls to a quarter} 200 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MDB[2:0] l=1.5u w=10.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=dx}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {Wide switch keeps its drop small with only 0.5 V of Vgs at slow_cold} 400 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MSW l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=range_sel}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=dx}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {One unit feeds the PMOS diode} 0 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MN l=1.5u w=10.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 20 220 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 20 280 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l16 lab=vss}
T {PMOS diode of thirteen tail fingers (18u, l=2u), so the four-finger tails carry 15.4 uA} 200 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MP l=2u w=234u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 250 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 220 220 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 220 280 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 220 250 0 0 {name=l20 lab=vdd}
T {bb_cm replica: a switch at the quads' current density with its gate at vdd sits where the fold nodes sit} 0 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MRS l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 20 470 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 20 530 0 0 {name=l23 lab=fr}
C {lab_pin.sym} 20 500 0 0 {name=l24 lab=vss}
T {Eight switch fingers near the fold current density, plus the divider's current} 200 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MRF l=1.5u w=28u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 220 470 0 0 {name=l26 lab=fr}
C {lab_pin.sym} 220 530 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l28 lab=vss}
T {Strings of 26 and 32 segments: sr stands for the pairs' source nodes, 0.448 of the switch Vgs below vdd in range B, where the tail and input windows balance at ff, 1.08 V and 105 C} 400 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 500 0 0 {name=RDH w=0.5e-6 l=50e-6 model=rsil body=vss spiceprefix=X b=20 m=1}
C {lab_pin.sym} 400 470 0 0 {name=l29 lab=tp}
C {lab_pin.sym} 400 530 0 0 {name=l30 lab=sr}
C {sg13g2_pr/rsil.sym} 500 500 0 0 {name=RDL w=0.5e-6 l=50e-6 model=rsil body=vss spiceprefix=X b=31 m=1}
C {lab_pin.sym} 500 470 0 0 {name=l31 lab=sr}
C {lab_pin.sym} 500 530 0 0 {name=l32 lab=fr}
T {Input device at a unit's current density (a twentieth of its width and current), a Vsg below sr, so bb_cm follows the input pairs' Vsg over process, supply and temperature. Its n-well is on its source like the inputs'. The small current keeps its drop across the upper string to a few millivolts} 0 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPR l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l33 lab=bb_cm}
C {lab_pin.sym} 20 670 0 0 {name=l34 lab=sr}
C {lab_pin.sym} 20 730 0 0 {name=l35 lab=bb_cm}
C {lab_pin.sym} 20 700 0 0 {name=l36 lab=sr}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MPS l=3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l37 lab=ibias}
C {lab_pin.sym} 220 670 0 0 {name=l38 lab=bb_cm}
C {lab_pin.sym} 220 730 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 220 700 0 0 {name=l40 lab=vss}
C {opin.sym} 700 80 0 0 {name=p3 lab=bb_cm}
T {In range B two more tail fingers join the PMOS diode, so the tails take less of the sink current and the pairs keep their full-scale window at ff, 1.08 V and 105 C} 0 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPB l=2u w=36u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l41 lab=vbp}
C {lab_pin.sym} 20 870 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l43 lab=pb}
C {lab_pin.sym} 20 900 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MPBS l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 900 0 0 {name=l45 lab=rsel_b}
C {lab_pin.sym} 220 870 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 220 930 0 0 {name=l47 lab=vbp}
C {lab_pin.sym} 220 900 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l49 lab=range_sel}
C {lab_pin.sym} 420 870 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 420 930 0 0 {name=l51 lab=rsel_b}
C {lab_pin.sym} 420 900 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l53 lab=range_sel}
C {lab_pin.sym} 620 870 0 0 {name=l54 lab=rsel_b}
C {lab_pin.sym} 620 930 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l56 lab=vss}
T {Range A shorts the top five segments, so the tap sits at 0.396 of the switch Vgs. The wider window of range A at slow_cold goes to the inputs, which puts bb_cm above 200 mV there} 400 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 1100 0 0 {name=RDA w=0.5e-6 l=50e-6 model=rsil body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 400 1070 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 400 1130 0 0 {name=l58 lab=tp}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MTS l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1100 0 0 {name=l59 lab=range_sel}
C {lab_pin.sym} 620 1070 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 620 1130 0 0 {name=l61 lab=tp}
C {lab_pin.sym} 620 1100 0 0 {name=l62 lab=vdd}
C {iopin.sym} 700 0 0 0 {name=p1 lab=ibias}
C {ipin.sym} 700 40 0 0 {name=p2 lab=range_sel}
C {opin.sym} 700 120 0 0 {name=p4 lab=vbp}
C {iopin.sym} 700 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 700 200 0 0 {name=p6 lab=vss}
