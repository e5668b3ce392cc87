* Transient margins of the harmonic benches: the replicas and the nodes they need
.include $ROOT/benches/replicas.spice

.save v(out_p) v(out_n) i(vdd) v(vdd) v(bb_p) v(bb_n)
+ v(xdut.xgm.sb_p) v(xdut.xgm.sb_n) v(xdut.fb_p) v(xdut.fb_n)
+ v(xdut.load_p) v(xdut.load_n) v(xdut.lo45_p) v(xdut.lo45_n)
+ @n.xrtp.nsg13_lv_pmos[vdss] @n.xrtn.nsg13_lv_pmos[vdss] @n.xrip.nsg13_lv_pmos[vdss] @n.xrin.nsg13_lv_pmos[vdss]
+ @n.xrsp.nsg13_lv_nmos[vdss] @n.xrsn.nsg13_lv_nmos[vdss]
+ @n.xrw1.nsg13_lv_nmos[vdss] @n.xrw2.nsg13_lv_nmos[vdss] @n.xrw3.nsg13_lv_nmos[vdss] @n.xrw4.nsg13_lv_nmos[vdss]
+ @n.xrfp.nsg13_lv_nmos[vdss] @n.xrfn.nsg13_lv_nmos[vdss] @n.xrkp.nsg13_lv_nmos[vdss] @n.xrkn.nsg13_lv_nmos[vdss]
