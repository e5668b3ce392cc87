* Clock at 4 x IF, rail to rail, 10 to 90% edges of 6% of the period, differential duty from the
* deck's duty parameter, and reset released once.
* rst_n is asynchronous, so any release point serves; this one is 0.75 of a period after a
* clk_p rise.
.param trel = {2.25*tclk}
vcp clkp_s 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {duty*tclk-tedge} {tclk})
vcn clkn_s 0 pulse({vdd} 0 {tclk/2} {tedge} {tedge} {duty*tclk-tedge} {tclk})
vrst rst_s 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})
