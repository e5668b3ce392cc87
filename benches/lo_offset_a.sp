lo_offset_a: duty corrector settled at 50% duty, LO generator on the quads, range A clock
.param fif = 367.6e6
.param rsel = 0
.include $ROOT/benches/lo_fixture.spice

* 50% clock from half a period in, reset released 1.75 periods later
.param nseg = 32
.param tstart = {tclk/2}
.param trel = {tstart + 1.75*tclk}
vcp clkp_s 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tclk/2-tedge} {tclk})
vcn clkn_s 0 pulse({vdd} 0 {tstart} {tedge} {tedge} {tclk/2-tedge} {tclk})
vrst rst_s 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})

.csparam tstop = {tstart + nseg*tclk - tclk/4}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
option reltol=5e-3
save rst_n xlo.ckp xlo.ckn lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n
tran 10p $&tstop 0 20p
let ckp = v(xlo.ckp)
let ckn = v(xlo.ckn)
wrdata lo_duty.txt rst_n ckp ckn lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n
.endc

.end
