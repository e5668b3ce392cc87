LO generator with its switch loads, range B clock of 200 MHz
.include $ROOT/spice/lo_gen.spice

.param fclk = 200e6
.param tclk = {1/fclk}
.param tedge = {0.075*tclk}
.param tdelay = {0.25*tclk}
.param trel = {tdelay + 0.75*tclk}
.param rsel = 1
.param rload = 1480
.param ifold_a = 45u
.param ifold_b = 63.75u

* supplies, the LO generator on its own
vlo vdd_lo 0 {vdd}
vsup vdd 0 {vdd}

* bias
iref vdd ibias 50u
vrange range_sel 0 {rsel*vdd}
xbias ibias range_sel vbp vdd 0 bias_ref

* clock and clear
* rst_n rises three quarters of a clock period after a clk_p edge, well clear of the receiver delay
vclk_p clk_p_src 0 pulse(0 {vdd} {tdelay} {tedge} {tedge} {tclk/2-tedge} {tclk})
vclk_n clk_n_src 0 pulse({vdd} 0 {tdelay} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk_p clk_p_src clk_p 50
rclk_n clk_n_src clk_n 50
vrst rst_n 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})

* LO generator
xlo clk_p clk_n rst_n ibias lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n vdd_lo 0 lo_gen

* switch loads
xquad out_p out_n fa_p fa_n fb_p fb_n fc_p fc_n lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n
+ ibias vdd 0 quad_array
rout_p vdd out_p {rload}
rout_n vdd out_n {rload}
ifa_p fa_p 0 {ifold_a}
ifa_n fa_n 0 {ifold_a}
ifb_p fb_p 0 {ifold_b}
ifb_n fb_n 0 {ifold_b}
ifc_p fc_p 0 {ifold_a}
ifc_n fc_n 0 {ifold_a}

* state 0100 for the second run; in the first the clear overrides it at once
.ic v(xlo.q0)=0 v(xlo.qb0)={vdd} v(xlo.xff0.ma)=0 v(xlo.xff0.mb)={vdd}
.ic v(xlo.q1)={vdd} v(xlo.qb1)=0 v(xlo.xff1.ma)={vdd} v(xlo.xff1.mb)=0
.ic v(xlo.q2)=0 v(xlo.qb2)={vdd} v(xlo.xff2.ma)=0 v(xlo.xff2.mb)={vdd}
.ic v(xlo.q3)=0 v(xlo.qb3)={vdd} v(xlo.xff3.ma)=0 v(xlo.xff3.mb)={vdd}

.control
set num_threads=1
option numdgt=10
set wr_singlescale
set wr_vecnames
save clk_p clk_n rst_n lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n vlo#branch

* from the clear
tran 2p 58n 0 20p
let idd_lo = -vlo#branch
linearize
wrdata lo_reset.txt clk_p clk_n rst_n lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n idd_lo

* from the forced state, rst_n high throughout
let vhigh = v(rst_n)[length(v(rst_n)) - 1]
alter @vrst[pwl] = [ 0 $&vhigh 1e-9 $&vhigh ]
tran 2p 16n 0 20p
let idd_lo = -vlo#branch
linearize
wrdata lo_forced.txt clk_p clk_n rst_n lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n idd_lo
.endc

.end
