hr_a: range A harmonic rejection, 100 mV differential DC baseband, IF 367.6 MHz
.param fif = 367.6e6
.param rsel = 0
.param vin = 0.1
.param duty = 0.5
.csparam duty = {duty}
.include $ROOT/benches/mixer_fixture.spice
.include $ROOT/benches/clock.spice
.include $ROOT/benches/headroom.spice

* baseband held at zero for two IF periods after reset release, then ramped over one
vbp bbp_s cm pwl(0 0 {trel+2*tif} 0 {trel+3*tif} {vin/2})
vbn cm bbn_s pwl(0 0 {trel+2*tif} 0 {trel+3*tif} {vin/2})

.control
set num_threads=1
* 4 IF periods from 4 IF periods on, 256 samples a period; the times are literal
* because $& substitution keeps only six digits. Off 50% duty the window opens 10 IF periods
* in instead, because the duty corrector may take 40 clock periods from its preset to settle.
if abs(duty - 0.5) < 1e-6
  tran 1.0626360174102286e-11 2.176278563656148e-08 1.088139281828074e-08 1.0626360174102286e-11
else
  tran 1.0626360174102286e-11 3.808487486398259e-08 2.7203482045701848e-08 1.0626360174102286e-11
end
.include $ROOT/benches/headroom.control
.endc
.end
