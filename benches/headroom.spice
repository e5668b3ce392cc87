* Headroom replicas: one device of each kind from cell B, held at the real device's terminal
* voltages, so its Vdsat can be read while the real units keep their own names. They run from
* their own supply, so the mixer's supply current leaves them out.

vrep vdd_rep 0 {vdd}
bt_g rt_g 0 v=v(xdut.vbp)
bt_d rt_d 0 v=v(xdut.xgm.sb_p)
xrt rt_d rt_g vdd_rep vdd_rep sg13_lv_pmos w=12u l=2u ng=2
bi_s ri_s 0 v=v(xdut.xgm.sb_n)
bi_d ri_d 0 v=v(xdut.fb_n)
xri ri_d bb_n ri_s vdd_rep sg13_lv_pmos w=8u l=0.5u ng=2
bs_g rs_g 0 v=v(ibias)
bs_d rs_d 0 v=v(xdut.fb_p)
xrs rs_d rs_g 0 0 sg13_lv_nmos w=7u l=1.5u ng=2
bw_g rw_g 0 v=v(xdut.lo45_p)
bw_d rw_d 0 v=v(xdut.load_p)
bw_s rw_s 0 v=v(xdut.fb_p)
xrw rw_d rw_g rw_s 0 sg13_lv_nmos w=8.5u l=0.13u ng=17

.save v(out_p) v(out_n) i(vdd) v(vdd) v(xdut.xgm.sb_p) v(xdut.xgm.sb_n) v(xdut.fb_p) v(xdut.fb_n)
+ v(xdut.load_p) v(xdut.lo45_p)
+ @n.xrt.nsg13_lv_pmos[vdss] @n.xri.nsg13_lv_pmos[vdss] @n.xrs.nsg13_lv_nmos[vdss] @n.xrw.nsg13_lv_nmos[vdss]
