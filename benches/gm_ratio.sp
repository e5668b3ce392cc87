gm_ratio: range A DC transconductance of cells B and C against cell A, fold nodes held, input stepped by plus and minus 10 mV
.include $ROOT/build/xschem/bias_ref.spice

* supply, bias cell and range A
vdd vdd 0 {vdd}
iib vdd ibias 50u
vrs range_sel 0 0
xbias bb_cm ibias range_sel vbp vdd 0 bias_ref

* baseband about the bias cell's common-mode reference, differential step on vdiff
ecm cm 0 bb_cm 0 1
vdiff vdiff 0 0
ebp bb_p cm vdiff 0 0.5
ebn bb_n cm vdiff 0 -0.5

* fold nodes held one switch Vgs below the supply, as the quads hold them
vfap fa_p 0 {vdd - 0.6}
vfan fa_n 0 {vdd - 0.6}
vfbp fb_p 0 {vdd - 0.6}
vfbn fb_n 0 {vdd - 0.6}
vfcp fc_p 0 {vdd - 0.6}
vfcn fc_n 0 {vdd - 0.6}

xdut bb_p bb_n fa_p fa_n fb_p fb_n fc_p fc_n vbp ibias range_sel vdd 0 gm_array

.control
set num_threads=1
dc vdiff -0.01 0.01 0.02
let ia = i(vfap) - i(vfan)
let ib = i(vfbp) - i(vfbn)
let ic = i(vfcp) - i(vfcn)
let gm_a = (ia[1] - ia[0]) / 0.02
let gm_b = (ib[1] - ib[0]) / 0.02
let gm_c = (ic[1] - ic[0]) / 0.02
let gm_a_us = 1e6 * abs(gm_a)
let ba_error_pct = 100 * (gm_b / gm_a / (17 / 12) - 1)
let ca_error_pct = 100 * (gm_c / gm_a - 1)
let cm_v = v(bb_cm)[0]
echo "gm_a_us = $&gm_a_us"
echo "bb_cm_v = $&cm_v"
echo "ba_error_pct = $&ba_error_pct"
echo "ca_error_pct = $&ca_error_pct"
.endc
.end
