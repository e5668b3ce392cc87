* Whole-mixer test fixture: supply, bias, baseband driver, outputs. The deck sets fif and rsel,
* drives clkp_s, clkn_s and rst_s, and sets its baseband on bbp_s and bbn_s about cm.

.include $ROOT/spice/hrmixer.spice
.include $ROOT/spice/lo_gen.spice

.param tif = {1/fif}
.param tclk = {tif/4}
.param tedge = {0.075*tclk}
.param dcm = 0

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 50u
vrs range_sel 0 {rsel*vdd}

* clock and reset through their source impedance; the deck drives clkp_s, clkn_s and rst_s
rcp clkp_s clk_p 50
rcn clkn_s clk_n 50
rrst rst_s rst_n 50

* baseband driver: its common-mode loop holds bb_p and bb_n at bb_cm, off by dcm
ecm cm0 0 bb_cm 0 1
vdcm cm cm0 {dcm}
rbp bbp_s bb_p 200
rbn bbn_s bb_n 200

xdut bb_p bb_n bb_cm clk_p clk_n rst_n range_sel ibias out_p out_n vdd 0 hrmixer
cop out_p 0 0.3p
con out_n 0 0.3p
