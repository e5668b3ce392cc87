margin_a: range A DC headroom at full scale, rst_n low, baseband common mode moved 50 mV each way, bb_cm loaded
.param fif = 367.6e6
.param rsel = 0
.param vin = 0.2
.include $ROOT/benches/mixer_fixture.spice
.include $ROOT/benches/replicas.spice

* clock stopped, counter held in reset, so every quad steers one way
vcp clkp_s 0 0
vcn clkn_s 0 {vdd}
vrst rst_s 0 0

vbp bbp_s cm dc 0
vbn cm bbn_s dc 0

* sense inputs of the I and Q drivers' common-mode loops on bb_cm: MOS gates with their
* leakage, stepped to 20 nA either way by the sweep
cbbcm bb_cm 0 2p
ibbcm bb_cm 0 dc 0

.control
set num_threads=1
.include $ROOT/benches/margin_sweep.control
.endc
.end
