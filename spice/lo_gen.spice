* Eight-phase LO generator

.subckt lo_gen clk_p clk_n rst_n vbn lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n vdd vss

* clock receiver
xrx clk_p clk_n vbn ckp ckn vdd vss clk_rx

* reset synchroniser
* rst_n is sampled on clk_p and the clear is released on the following clk_n edge, so the counter
* sees the release as data from a clk_n flip-flop and flip-flop 0 first loads on the next clk_p edge.
xsync rst_n ckp ckn srst srst_n vdd vss lo_sync

* Johnson counter
* ff0 and ff2 load on the rising edge of clk_p, ff1 and ff3 on that of clk_n. Every flip-flop takes
* both polarities of its data, so ff0 gets not q3 by swapping the pair, and every output carries
* the same gates.
xff0 qb3 q3 ckp ckn srst srst_n q0 qb0 vdd vss lo_dff
xff1 q0 qb0 ckn ckp srst srst_n q1 qb1 vdd vss lo_dff
xff2 q1 qb1 ckp ckn srst srst_n q2 qb2 vdd vss lo_dff
xff3 q2 qb2 ckn ckp srst srst_n q3 qb3 vdd vss lo_dff

* LO drivers
xdrv0 q0 qb0 lo0_p lo0_n vdd vss lo_drv
xdrv1 q1 qb1 lo45_p lo45_n vdd vss lo_drv
xdrv2 q2 qb2 lo90_p lo90_n vdd vss lo_drv
xdrv3 q3 qb3 lo135_p lo135_n vdd vss lo_drv

* estimated wire loads
cw_clk_p clk_p vss 10f
cw_clk_n clk_n vss 10f
cw_ckp ckp vss 12f
cw_ckn ckn vss 12f
cw_vbn vbn vss 5f
cw_rst_n rst_n vss 5f
cw_srst srst vss 10f
cw_srst_n srst_n vss 10f
cw_q0 q0 vss 5f
cw_qb0 qb0 vss 5f
cw_q1 q1 vss 5f
cw_qb1 qb1 vss 5f
cw_q2 q2 vss 5f
cw_qb2 qb2 vss 5f
cw_q3 q3 vss 5f
cw_qb3 qb3 vss 5f
cw_lo0_p lo0_p vss 20f
cw_lo0_n lo0_n vss 20f
cw_lo45_p lo45_p vss 20f
cw_lo45_n lo45_n vss 20f
cw_lo90_p lo90_p vss 20f
cw_lo90_n lo90_n vss 20f
cw_lo135_p lo135_p vss 20f
cw_lo135_n lo135_n vss 20f

.ends lo_gen
