LO line capacitance of the switching quads and its balance between the outputs, every line off

* fold nodes and outputs at about their operating levels
vsup vdd 0 {vdd}
vvbn vbn 0 0.55
vout_p out_p 0 {vdd-0.3}
vout_n out_n 0 {vdd-0.3}
vfa_p fa_p 0 0.35 ac 0
vfa_n fa_n 0 0.35 ac 0
vfb_p fb_p 0 0.35 ac 0
vfb_n fb_n 0 0.35 ac 0
vfc_p fc_p 0 0.35 ac 0
vfc_n fc_n 0 0.35 ac 0

* each line and fold node is driven in turn while the others are held at AC ground
vlo0_p lo0_p 0 0 ac 0
vlo0_n lo0_n 0 0 ac 0
vlo45_p lo45_p 0 0 ac 0
vlo45_n lo45_n 0 0 ac 0
vlo90_p lo90_p 0 0 ac 0
vlo90_n lo90_n 0 0 ac 0
vlo135_p lo135_p 0 0 ac 0
vlo135_n lo135_n 0 0 ac 0

xquad out_p out_n fa_p fa_n fb_p fb_n fc_p fc_n lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n
+ vbn vdd 0 quad_array

.control
set num_threads=1
let fmeas = 100e6
let caps = vector(8)
let imbalance = vector(8)
let index = 0
foreach line lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n
  alter v$line acmag = 1
  ac lin 1 100meg 100meg
  let femto = -imag(i(v$line)) / (2 * pi * fmeas) * 1e15
  echo ff_$line = $&femto
  let caps[index] = femto

  * coupling to each output; a difference leaks the LO to the IF
  let to_p = imag(i(vout_p)) / (2 * pi * fmeas) * 1e15
  let to_n = imag(i(vout_n)) / (2 * pi * fmeas) * 1e15
  echo ff_out_p_$line = $&to_p
  echo ff_out_n_$line = $&to_n
  let imbalance[index] = abs(to_p - to_n)
  let index = index + 1
  alter v$line acmag = 0
  destroy
end
let spread = (vecmax(caps) - vecmin(caps)) / mean(caps) * 100
echo spread_pct = $&spread
let worst_imbalance = vecmax(imbalance)
echo out_imbalance_ff = $&worst_imbalance

* fold nodes, also per finger of a switch, which sets their time constants
let fingers = vector(6)
let fingers[0] = 12
let fingers[1] = 12
let fingers[2] = 17
let fingers[3] = 17
let fingers[4] = 12
let fingers[5] = 12
let index = 0
foreach fold fa_p fa_n fb_p fb_n fc_p fc_n
  alter v$fold acmag = 1
  ac lin 1 100meg 100meg
  let femto = -imag(i(v$fold)) / (2 * pi * fmeas) * 1e15
  let per_finger = femto / fingers[index]
  echo ff_$fold = $&femto
  echo ff_per_finger_$fold = $&per_finger
  let index = index + 1
  alter v$fold acmag = 0
  destroy
end
.endc
.end
