lo_duty_b: duty corrector steps, LO generator on the quads, range B clock of 200 MHz
.param fif = 50e6
.param rsel = 1
.include $ROOT/benches/lo_fixture.spice

* clock duty 49% from the reset release, 51% from nseg periods later and 49% again after 2 nseg.
* Each segment is a counted pulse train, and the trains are in series.
.param nseg = 40
.param dlow = 0.49
.param dhigh = 0.51
.param tstart = {tclk/2}
.param t1 = {tstart + nseg*tclk}
.param t2 = {tstart + 2*nseg*tclk}
.param trel = {tstart + 1.75*tclk}
vcp1 clkp_s cp1 pulse(0 {vdd} {tstart} {tedge} {tedge} {dlow*tclk-tedge} {tclk} {nseg})
vcp2 cp1 cp2 pulse(0 {vdd} {t1} {tedge} {tedge} {dhigh*tclk-tedge} {tclk} {nseg})
vcp3 cp2 0 pulse(0 {vdd} {t2} {tedge} {tedge} {dlow*tclk-tedge} {tclk} {nseg})
vcn0 clkn_s cn1 {vdd}
vcn1 cn1 cn2 pulse(0 {-vdd} {tstart} {tedge} {tedge} {dlow*tclk-tedge} {tclk} {nseg})
vcn2 cn2 cn3 pulse(0 {-vdd} {t1} {tedge} {tedge} {dhigh*tclk-tedge} {tclk} {nseg})
vcn3 cn3 0 pulse(0 {-vdd} {t2} {tedge} {tedge} {dlow*tclk-tedge} {tclk} {nseg})
vrst rst_s 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})

.csparam tstop = {tstart + 3*nseg*tclk - tclk/4}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* The spacing is read to a tenth of a degree, so 100 ps steps and a looser reltol serve.
option reltol=5e-3
save rst_n xlo.ckp xlo.ckn lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n
tran 50p $&tstop 0 100p
let ckp = v(xlo.ckp)
let ckn = v(xlo.ckn)
wrdata lo_duty.txt rst_n ckp ckn lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n
.endc

.end
