gm_offset: DC weights and offset currents of the three transconductor cells, range A
* The fold nodes are held at the bias reference's fold replica, so each cell's differential
* fold current is its weight plus its offset. A run with the tails off leaves the sinks alone.
.param vd = 0.1
.param toff = 0

vdd vdd 0 {vdd}
iib vdd ibias 50u
vrs range_sel 0 0
xbias bb_cm ibias range_sel vbp_ref vdd 0 bias_ref

* bench drive of the cell's tail gate, taken to vdd to turn the tails off
bvbp vbp 0 v = v(vbp_ref) + toff*(v(vdd) - v(vbp_ref))
bbp bb_p 0 v = v(bb_cm) + vd/2
bbn bb_n 0 v = v(bb_cm) - vd/2

xgm bb_p bb_n fa_p fa_n fb_p fb_n fc_p fc_n vbp ibias range_sel vdd 0 gm_array
efa_p fa_p 0 xbias.fr 0 1
efa_n fa_n 0 xbias.fr 0 1
efb_p fb_p 0 xbias.fr 0 1
efb_n fb_n 0 xbias.fr 0 1
efc_p fc_p 0 xbias.fr 0 1
efc_n fc_n 0 xbias.fr 0 1

.control
set num_threads=1
let ia = vector(3)*0
let ib = vector(3)*0
let ic = vector(3)*0
alterparam toff = 1
alterparam vd = 0
reset
op
let ia[0] = i(efa_p) - i(efa_n)
let ib[0] = i(efb_p) - i(efb_n)
let ic[0] = i(efc_p) - i(efc_n)
alterparam toff = 0
alterparam vd = 0.1
reset
op
let ia[1] = i(efa_p) - i(efa_n)
let ib[1] = i(efb_p) - i(efb_n)
let ic[1] = i(efc_p) - i(efc_n)
alterparam vd = -0.1
reset
op
let ia[2] = i(efa_p) - i(efa_n)
let ib[2] = i(efb_p) - i(efb_n)
let ic[2] = i(efc_p) - i(efc_n)
print ia ib ic > weights.txt
.endc
.end
