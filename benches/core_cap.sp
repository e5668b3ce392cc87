core_cap: capacitance of each fold net of the transconductor and quads together, per unit
* The fold nodes are driven at the bias reference's fold replica level, the quads steer one way
* and the outputs sit at their working level. Every fold net must carry the same capacitance per
* unit, so that the three cells' fold time constants agree.

vdd vdd 0 {vdd}
iib vdd ibias 50u
vrs range_sel 0 0
xbias bb_cm ibias range_sel vbp vdd 0 bias_ref
ebp bb_p 0 bb_cm 0 1
ebn bb_n 0 bb_cm 0 1

* LO lines held, one switch of every pair on
vlo0_p lo0_p 0 {vdd}
vlo0_n lo0_n 0 0
vlo45_p lo45_p 0 {vdd}
vlo45_n lo45_n 0 0
vlo90_p lo90_p 0 {vdd}
vlo90_n lo90_n 0 0
vlo135_p lo135_p 0 {vdd}
vlo135_n lo135_n 0 0
vout_p out_p 0 {vdd-0.25}
vout_n out_n 0 {vdd-0.25}

* fold nodes at the replica's level, each driven in turn
efold fold 0 xbias.fr 0 1
vfa_p fold fa_p 0 ac 0
vfa_n fold fa_n 0 ac 0
vfb_p fold fb_p 0 ac 0
vfb_n fold fb_n 0 ac 0
vfc_p fold fc_p 0 ac 0
vfc_n fold fc_n 0 ac 0

xgm bb_p bb_n fa_p fa_n fb_p fb_n fc_p fc_n vbp ibias range_sel vdd 0 gm_array
xquad out_p out_n fa_p fa_n fb_p fb_n fc_p fc_n lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n
+ ibias vdd 0 quad_array

.control
set num_threads=1
let fmeas = 100e6
let units = vector(6)
let units[0] = 12
let units[1] = 12
let units[2] = 17
let units[3] = 17
let units[4] = 12
let units[5] = 12
let per_unit = vector(6)
let index = 0
foreach fold fa_p fa_n fb_p fb_n fc_p fc_n
  alter v$fold acmag = 1
  ac lin 1 100meg 100meg
  let femto = -imag(i(v$fold)) / (2 * pi * fmeas) * 1e15
  let per_unit[index] = femto / units[index]
  let value = per_unit[index]
  echo "ff_per_unit_$fold = $&value"
  let index = index + 1
  alter v$fold acmag = 0
  destroy
end
let spread = (vecmax(per_unit) - vecmin(per_unit)) / mean(per_unit) * 100
echo "fold_cap_spread_pct = $&spread"
.endc
.end
