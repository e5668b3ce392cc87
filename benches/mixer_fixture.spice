* Whole-mixer test fixture: supply, bias, clock, reset, outputs. The deck sets fif and rsel
* and drives cm with its own baseband.

.include $ROOT/spice/hrmixer.spice
.include $ROOT/spice/lo_gen.spice

.param tif = {1/fif}
.param tclk = {tif/4}
.param tedge = {0.075*tclk}
.param trel = {2.25*tclk}
.param kcm = {0.9 - 0.2*rsel}

* supply and bias
vdd vdd 0 {vdd}
iib 0 ibias 50u
vrs range_sel 0 {rsel*vdd}

* clock at 4 x IF, rail to rail through 50 ohm, 10 to 90% edges of 6% of the period. Reset is
* released 0.75 of a period after a clk_p rise, clear of the window in which the first
* flip-flop can still load the edge before release
vcp clkp_s 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
vcn clkn_s 0 pulse({vdd} 0 {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rcp clkp_s clk_p 50
rcn clkn_s clk_n 50
vrst rst_s 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})
rrst rst_s rst_n 50

* baseband common mode sits a fixed offset below vdd, as the fold nodes do: 0.90 V in range A
* and 0.70 V in range B, where both the input and switch Vgs are about 0.1 V smaller
vcm cm 0 {vdd-kcm}
rbp bbp_s bb_p 200
rbn bbn_s bb_n 200

xdut bb_p bb_n clk_p clk_n rst_n range_sel ibias out_p out_n vdd 0 hrmixer
cop out_p 0 0.3p
con out_n 0 0.3p
