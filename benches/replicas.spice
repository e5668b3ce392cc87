* Margin replicas: one device of each kind of the signal path, held by behavioural sources at
* the terminal voltages of a real device, so that its Vdsat can be read while the real units
* keep their own names (and, once drawn, their extracted ones). They run from their own supply,
* so the mixer's supply current leaves them out. Cell B and quad B stand for all three cells.
* The sizes follow the units of gm_array, quad_array and sf_buffer; a test compares them.

.param rep_tail_w = 72u rep_tail_l = 2u rep_tail_ng = 4
.param rep_input_w = 8u rep_input_l = 0.5u rep_input_ng = 2
.param rep_sink_w = 7u rep_sink_l = 1.5u rep_sink_ng = 2
.param rep_switch_w = 5.1u rep_switch_ng = 17
.param rep_follower_w = 20u rep_follower_ng = 4
.param rep_fsink_w = 42u rep_fsink_ng = 12

vrep vdd_rep 0 {vdd}

* tails
brt_g rt_g 0 v=v(xdut.vbp)
brtp_d rtp_d 0 v=v(xdut.xgm.sb_p)
brtn_d rtn_d 0 v=v(xdut.xgm.sb_n)
xrtp rtp_d rt_g vdd_rep vdd_rep sg13_lv_pmos w={rep_tail_w} l={rep_tail_l} ng={rep_tail_ng}
xrtn rtn_d rt_g vdd_rep vdd_rep sg13_lv_pmos w={rep_tail_w} l={rep_tail_l} ng={rep_tail_ng}

* input devices, each in its own n-well on its source
brip_s rip_s 0 v=v(xdut.xgm.sb_p)
brip_d rip_d 0 v=v(xdut.fb_p)
brip_g rip_g 0 v=v(bb_p)
brin_s rin_s 0 v=v(xdut.xgm.sb_n)
brin_d rin_d 0 v=v(xdut.fb_n)
brin_g rin_g 0 v=v(bb_n)
xrip rip_d rip_g rip_s rip_s sg13_lv_pmos w={rep_input_w} l={rep_input_l} ng={rep_input_ng}
xrin rin_d rin_g rin_s rin_s sg13_lv_pmos w={rep_input_w} l={rep_input_l} ng={rep_input_ng}

* fold sinks
brs_g rs_g 0 v=v(ibias)
brsp_d rsp_d 0 v=v(xdut.fb_p)
brsn_d rsn_d 0 v=v(xdut.fb_n)
xrsp rsp_d rs_g 0 0 sg13_lv_nmos w={rep_sink_w} l={rep_sink_l} ng={rep_sink_ng}
xrsn rsn_d rs_g 0 0 sg13_lv_nmos w={rep_sink_w} l={rep_sink_l} ng={rep_sink_ng}

* the four switches of quad B
brw_lp rw_lp 0 v=v(xdut.load_p)
brw_ln rw_ln 0 v=v(xdut.load_n)
brw_gp rw_gp 0 v=v(xdut.lo45_p)
brw_gn rw_gn 0 v=v(xdut.lo45_n)
brw_fp rw_fp 0 v=v(xdut.fb_p)
brw_fn rw_fn 0 v=v(xdut.fb_n)
xrw1 rw_lp rw_gp rw_fp 0 sg13_lv_nmos w={rep_switch_w} l=0.13u ng={rep_switch_ng}
xrw2 rw_ln rw_gn rw_fp 0 sg13_lv_nmos w={rep_switch_w} l=0.13u ng={rep_switch_ng}
xrw3 rw_lp rw_gn rw_fn 0 sg13_lv_nmos w={rep_switch_w} l=0.13u ng={rep_switch_ng}
xrw4 rw_ln rw_gp rw_fn 0 sg13_lv_nmos w={rep_switch_w} l=0.13u ng={rep_switch_ng}

* followers and their sinks
brf_gp rf_gp 0 v=v(xdut.xbuf.g_p)
brf_gn rf_gn 0 v=v(xdut.xbuf.g_n)
brf_sp rf_sp 0 v=v(out_p)
brf_sn rf_sn 0 v=v(out_n)
xrfp vdd_rep rf_gp rf_sp 0 sg13_lv_nmos w={rep_follower_w} l=0.13u ng={rep_follower_ng}
xrfn vdd_rep rf_gn rf_sn 0 sg13_lv_nmos w={rep_follower_w} l=0.13u ng={rep_follower_ng}
xrkp rf_sp rs_g 0 0 sg13_lv_nmos w={rep_fsink_w} l=1.5u ng={rep_fsink_ng}
xrkn rf_sn rs_g 0 0 sg13_lv_nmos w={rep_fsink_w} l=1.5u ng={rep_fsink_ng}
