cg_b: range B conversion gain per sideband, 100 mV peak differential tone at IF/32, IF 50 MHz
.param fif = 50e6
.param rsel = 1
.param vin = 0.1
.include $ROOT/benches/mixer_fixture.spice
.param duty = 0.5
.include $ROOT/benches/clock.spice

* tone starts from zero two IF periods after reset release
vbp bbp_s cm sin(0 {vin/2} {fif/32} {trel+2*tif})
vbn cm bbn_s sin(0 {vin/2} {fif/32} {trel+2*tif})

.save v(out_p) v(out_n) v(bb_p) v(bb_n)

.control
set num_threads=1
* a looser truncation error and reltol cost the sideband gains under 0.002 dB at tt and save
* a quarter to a third of the run; the harmonic benches keep the stricter settings
option trtol=14 reltol=2e-3
* 32 IF periods from 5 IF periods on, 128 samples a period; literal times as in hr_a
tran 1.5625e-10 7.4e-07 1.0e-07 1.5625e-10
linearize v(out_p) v(out_n) v(bb_p) v(bb_n)
let outp = v(out_p)
let outn = v(out_n)
let bbp = v(bb_p)
let bbn = v(bb_n)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata cg.txt outp outn bbp bbn
.endc
.end
