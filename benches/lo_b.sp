lo_b: LO generator in the whole mixer, range B clock of 200 MHz
.param fif = 50e6
.param rsel = 1
.include $ROOT/benches/mixer_fixture.spice

* baseband held at bb_cm
vbp bbp_s cm 0
vbn cm bbn_s 0

* clock
* clk_p crosses mid-rail rising at tp0 + n tclk. It runs nrun periods, stops high for thold, runs nmid
* periods, stops low for thold and runs on. Each stop is a step source in series with the pulse
* sources, so that nothing holds the time step down while the clock stands.
.param thold = 2u
.param nrun = 49
.param nmid = 2
.param tstart = {tclk/2}
.param tp0 = {tstart + tedge/2}
.param thigh = {tstart + nrun*tclk}
.param tmid = {thigh + tclk/2 + thold}
.param tlow = {tmid + nmid*tclk}
.param tend = {tlow + tclk/2 + thold}

vcp1 clkp_s cp1 pulse(0 {vdd} {tstart} {tedge} {tedge} {tclk/2-tedge} {tclk} {nrun})
vcp2 cp1 cp2 pwl(0 0 {thigh} 0 {thigh+tedge} {vdd})
vcp3 cp2 cp3 pulse(0 {-vdd} {tmid} {tedge} {tedge} {tclk/2-tedge} {tclk} {nmid})
vcp4 cp3 cp4 pwl(0 0 {tlow} 0 {tlow+tedge} {-vdd})
vcp5 cp4 0 pulse(0 {vdd} {tend} {tedge} {tedge} {tclk/2-tedge} {tclk})

vcn1 clkn_s cn1 pulse({vdd} 0 {tstart} {tedge} {tedge} {tclk/2-tedge} {tclk} {nrun})
vcn2 cn1 cn2 pwl(0 0 {thigh} 0 {thigh+tedge} {-vdd})
vcn3 cn2 cn3 pulse(0 {vdd} {tmid} {tedge} {tedge} {tclk/2-tedge} {tclk} {nmid})
vcn4 cn3 cn4 pwl(0 0 {tlow} 0 {tlow+tedge} {vdd})
vcn5 cn4 0 pulse(0 {-vdd} {tend} {tedge} {tedge} {tclk/2-tedge} {tclk})

* reset
* Release k comes ph_k of a period after a clk_p rise, and rst_n falls again hold later, at least a
* period before the next release. Four releases come 100 to 400 ps after the edge. The last, half a
* period from any clk_p edge, starts the counter for the stops.
.param ph0 = 0
.param ph1 = 0.02
.param ph2 = 0.04
.param ph3 = 0.06
.param ph4 = 0.08
.param ph5 = 0.125
.param ph6 = 0.25
.param ph7 = 0.375
.param ph8 = 0.625
.param ph9 = 0.75
.param ph10 = 0.875
.param ph11 = 0.5
.param tr = {tedge/2}
.param hold = {3*tclk}
.param r0 = {tp0 + (1 + ph0)*tclk}
.param r1 = {tp0 + (5 + ph1)*tclk}
.param r2 = {tp0 + (9 + ph2)*tclk}
.param r3 = {tp0 + (13 + ph3)*tclk}
.param r4 = {tp0 + (17 + ph4)*tclk}
.param r5 = {tp0 + (21 + ph5)*tclk}
.param r6 = {tp0 + (25 + ph6)*tclk}
.param r7 = {tp0 + (29 + ph7)*tclk}
.param r8 = {tp0 + (33 + ph8)*tclk}
.param r9 = {tp0 + (37 + ph9)*tclk}
.param r10 = {tp0 + (41 + ph10)*tclk}
.param r11 = {tp0 + (46 + ph11)*tclk}

vrst rst_s 0 pwl(0 0 {r0-tr} 0 {r0+tr} {vdd} {r0+hold-tr} {vdd} {r0+hold+tr} 0
+ {r1-tr} 0 {r1+tr} {vdd} {r1+hold-tr} {vdd} {r1+hold+tr} 0 {r2-tr} 0 {r2+tr} {vdd}
+ {r2+hold-tr} {vdd} {r2+hold+tr} 0 {r3-tr} 0 {r3+tr} {vdd} {r3+hold-tr} {vdd} {r3+hold+tr} 0
+ {r4-tr} 0 {r4+tr} {vdd} {r4+hold-tr} {vdd} {r4+hold+tr} 0 {r5-tr} 0 {r5+tr} {vdd}
+ {r5+hold-tr} {vdd} {r5+hold+tr} 0 {r6-tr} 0 {r6+tr} {vdd} {r6+hold-tr} {vdd} {r6+hold+tr} 0
+ {r7-tr} 0 {r7+tr} {vdd} {r7+hold-tr} {vdd} {r7+hold+tr} 0 {r8-tr} 0 {r8+tr} {vdd}
+ {r8+hold-tr} {vdd} {r8+hold+tr} 0 {r9-tr} 0 {r9+tr} {vdd} {r9+hold-tr} {vdd} {r9+hold+tr} 0
+ {r10-tr} 0 {r10+tr} {vdd} {r10+hold-tr} {vdd} {r10+hold+tr} 0 {r11-tr} 0 {r11+tr} {vdd})

* forced state 0100 for the second run, with the synchroniser released. In the first run the clear
* overrides it at once. clk_p starts low, so the masters of ff0 and ff2 follow their data and those
* of ff1 and ff3 hold what their outputs show.
.ic v(xdut.xlo.q0)=0 v(xdut.xlo.qb0)={vdd} v(xdut.xlo.xff0.ma)={vdd} v(xdut.xlo.xff0.mb)=0
.ic v(xdut.xlo.q1)={vdd} v(xdut.xlo.qb1)=0 v(xdut.xlo.xff1.ma)={vdd} v(xdut.xlo.xff1.mb)=0
.ic v(xdut.xlo.q2)=0 v(xdut.xlo.qb2)={vdd} v(xdut.xlo.xff2.ma)={vdd} v(xdut.xlo.xff2.mb)=0
.ic v(xdut.xlo.q3)=0 v(xdut.xlo.qb3)={vdd} v(xdut.xlo.xff3.ma)=0 v(xdut.xlo.xff3.mb)={vdd}
.ic v(xdut.xlo.xsync.qa)={vdd} v(xdut.xlo.xsync.qba)=0 v(xdut.xlo.xsync.a_ma)={vdd} v(xdut.xlo.xsync.a_mb)=0
.ic v(xdut.xlo.srst_n)={vdd} v(xdut.xlo.srst)=0 v(xdut.xlo.xsync.b_ma)={vdd} v(xdut.xlo.xsync.b_mb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save rst_n xdut.xlo.ckp xdut.xlo.ckn xdut.lo0_p xdut.lo0_n xdut.lo45_p xdut.lo45_n xdut.lo90_p xdut.lo90_n
+ xdut.lo135_p xdut.lo135_n vdd#branch

* releases and stops, to tend + 2.5 tclk (written out, as $& keeps six digits). The states are
* judged against the rails and mid-rail only, so a looser reltol serves here. The step grows
* freely while the clock stands.
option reltol=5e-3
tran 10p 4.275e-06 0 100n
let idd = -vdd#branch
let ckp = v(xdut.xlo.ckp)
let ckn = v(xdut.xlo.ckn)
let lo0_p = v(xdut.lo0_p)
let lo0_n = v(xdut.lo0_n)
let lo45_p = v(xdut.lo45_p)
let lo45_n = v(xdut.lo45_n)
let lo90_p = v(xdut.lo90_p)
let lo90_n = v(xdut.lo90_n)
let lo135_p = v(xdut.lo135_p)
let lo135_n = v(xdut.lo135_n)
wrdata lo_sweep.txt rst_n ckp ckn lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n idd

* forced state with rst_n high throughout, at the project's options again. The pair spacing
* needs steps of at most 30p; steps of 100p moved it by 2.6 ps at slow_hot.
reset
let vhigh = @vdd[dc]
alter @vrst[pwl] = [ 0 $&vhigh 1e-9 $&vhigh ]
tran 1p 3.25e-08 0 30p
let idd = -vdd#branch
let ckp = v(xdut.xlo.ckp)
let ckn = v(xdut.xlo.ckn)
let lo0_p = v(xdut.lo0_p)
let lo0_n = v(xdut.lo0_n)
let lo45_p = v(xdut.lo45_p)
let lo45_n = v(xdut.lo45_n)
let lo90_p = v(xdut.lo90_p)
let lo90_n = v(xdut.lo90_n)
let lo135_p = v(xdut.lo135_p)
let lo135_n = v(xdut.lo135_n)
wrdata lo_forced.txt rst_n ckp ckn lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n idd
.endc

.end
