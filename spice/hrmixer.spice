* Harmonic-rejection mixer, top level

* bb_cm is the baseband common mode that the driver's loop must hold
.subckt hrmixer bb_p bb_n bb_cm clk_p clk_n rst_n range_sel ibias out_p out_n vdd vss

* bias; the ibias node is the NMOS mirror gate for every block
xbias bb_cm ibias range_sel vbp vdd vss bias_ref

* transconductors, switching quads, load and buffer
xgm bb_p bb_n fa_p fa_n fb_p fb_n fc_p fc_n vbp ibias range_sel vdd vss gm_array
xquad load_p load_n fa_p fa_n fb_p fb_n fc_p fc_n lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n
+ lo135_p lo135_n ibias vdd vss quad_array
xload load_p load_n range_sel vdd vss rload
xbuf load_p load_n out_p out_n ibias vdd vss sf_buffer

* eight-phase LO
xlo clk_p clk_n rst_n ibias lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n vdd vss lo_gen

* estimated wire loads outside the drawn cells; the fold nets lie inside them, because
* gm_array and quad_array abut along the fold pins
cw_bb_p bb_p vss 20f
cw_bb_n bb_n vss 20f
cw_load_p load_p vss 25f
cw_load_n load_n vss 25f
cw_out_p out_p vss 10f
cw_out_n out_n vss 10f
cw_vbp vbp vss 30f
cw_ibias ibias vss 30f

.ends hrmixer
