* LO generator on the drawn quads, whose fold nodes carry bench currents; the deck drives the clock

.include $ROOT/spice/lo_gen.spice

.param tif = {1/fif}
.param tclk = {tif/4}
.param tedge = {0.075*tclk}
.param ifold = {rsel > 0.5 ? 30u : 120u}

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 50u
vrs range_sel 0 {rsel*vdd}
xbias bb_cm ibias range_sel vbp vdd 0 bias_ref

* clock and reset through their source impedance
rcp clkp_s clk_p 50
rcn clkn_s clk_n 50
rrst rst_s rst_n 50

xlo clk_p clk_n rst_n ibias lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n vdd 0 lo_gen

* quads with their fold currents
xquad vdd vdd fa_p fa_n fb_p fb_n fc_p fc_n lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n
+ ibias vdd 0 quad_array
ifap fa_p 0 {ifold}
ifan fa_n 0 {ifold}
ifbp fb_p 0 {ifold*17/12}
ifbn fb_n 0 {ifold*17/12}
ifcp fc_p 0 {ifold}
ifcn fc_n 0 {ifold}
