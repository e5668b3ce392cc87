* Fold wiring outside the drawn cells, as estimated in the top level
cw_fa_p fa_p 0 10f
cw_fa_n fa_n 0 10f
cw_fb_p fb_p 0 12f
cw_fb_n fb_n 0 12f
cw_fc_p fc_p 0 10f
cw_fc_n fc_n 0 10f
