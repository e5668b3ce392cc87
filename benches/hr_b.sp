hr_b: range B harmonic rejection, 100 mV differential DC baseband, IF 50 MHz
.param fif = 50e6
.param rsel = 1
.param vin = 0.1
.include $ROOT/benches/mixer_fixture.spice
.param duty = 0.5
.include $ROOT/benches/clock.spice
.include $ROOT/benches/headroom.spice

* baseband held at zero for two IF periods after reset release, then ramped over one
vbp bbp_s cm pwl(0 0 {trel+2*tif} 0 {trel+3*tif} {vin/2})
vbn cm bbn_s pwl(0 0 {trel+2*tif} 0 {trel+3*tif} {vin/2})

.control
set num_threads=1
* 4 IF periods from 5 IF periods on, 256 samples a period with at most 128 steps a period
* (closer to a reltol=1e-4, T/512 reference than T/256 was); the times are literal
* because $& substitution keeps only six digits
tran 7.8125e-11 1.8e-07 1.0e-07 1.5625e-10
.include $ROOT/benches/headroom.control
.endc
.end
