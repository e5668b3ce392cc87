# azohrmixer

azohrmixer is a baseband-to-IF harmonic-rejection mixer for a narrow-band transmitter on IHP
SG13G2. Three current-commutating sub-mixers, weighted 1 : root 2 : 1 and driven by LO phases
45 degrees apart, sum into one rsil load. The sum multiplies the baseband by an eight-step sine
with no 3rd or 5th harmonic, so those LO harmonics are rejected without an IF filter. The
differential path removes the even ones. An eight-phase LO generator, a transistor-level
Johnson counter clocked on both edges of a clock at four times the IF, drives the quads, and
AC-coupled NMOS followers drive the next stage.

```
bb_p, bb_n ──┬── gm A (12 units) ── quad A (LO 0°)  ──┐
             ├── gm B (17 units) ── quad B (LO 45°) ──┼── rsil load ── cmim ── followers ── out_p, out_n
             └── gm C (12 units) ── quad C (LO 90°) ──┘                                    (0.3 pF each)
clk_p, clk_n, rst_n ── clock receiver, reset synchroniser ── Johnson counter ── 4 identical drivers ── 0°, 45°, 90°, 135° pairs
ibias, range_sel ── bias reference ── tails, fold sinks, followers, bb_cm; range_sel also switches load and degeneration
```

Range A covers an IF of 327.6 to 367.6 MHz at full bias. Range B covers 40 to 50 MHz at a
quarter of the bias, with the degeneration five times larger and the load 3.4 times, for
low-power operation at about the same gain.

The transconductor is folded, because NMOS quads stacked on NMOS input devices do not fit in
1.08 V. Each unit is a PMOS pair with a PMOS tail a side and rsil degeneration between the
sources, and NMOS fold sinks take the tails' current. The quads' sources sit on the fold
nodes, one switch Vgs below vdd, and the input pairs must sit between those nodes and their
tails, so the window for the baseband common mode moves with process, supply, temperature and
range. The IP therefore gives its driver the common mode as an output, bb_cm, from a replica of
a switch and an input device in the bias reference. The transconductor (gm_array) and the
quads (quad_array) are drawn in common centroid and abut along the fold nodes, so the fold
wiring is extracted with them. The design notes in doc/ keep the failures met on the way, and
doc/design_review.rst the cases found in the plan and in the first cut.

## Results

Every figure in this section comes from one CI run of commit 2acf74a: `.ci/run` from a fresh
clone, which runs `make spectrum` and then `make check`, whose last step is `signoff run
signoff/azohrmixer.toml`. In that run the transconductor and the quads are simulated extracted
from their drawn layouts (Magic's extraction with the fingers of each device merged per
schematic instance, wire capacitance included), and the bias reference, load, followers and LO
generator as schematics with junction areas and estimated wire loads. signoff prints such rows
as "on the schematic" because part of the mixer is a schematic. The model rows come from the
Verilog-A model (model/hrmixer.va), which model_a, model_b, model_match_a and model_match_b fit
again to block runs of the extracted core at their own corner. "Worst" is over the five corners
of the specification (tt, slow_cold, slow_hot, fast_cold, fs_hot), or over the 20 mismatch
samples at tt, and the corner or sample is given. For the mismatch rows "Typical" is the median
of the 20 samples. The run ends SIGNOFF OPEN with 55 of its 57 rows met.

| Row | Figure | Limit | Typical (tt) | Worst | Bench |
|---|---|---|---|---|---|
| function_a_tt | Range A, worse of HR3 and HR5, whole mixer | at least 40 dBc | 45.2 dBc | taken at tt only | hr_a |
| function_b_tt | Range B, the same | at least 40 dBc | 50.2 dBc | taken at tt only | hr_b |
| lo_sequence_a, lo_sequence_b | LO states off the Johnson sequence from reset release, range A and B clock | 0 | 0, 0 | 0, 0 | lo_a, lo_b |
| hr3_a | HR3, range A at 367.6 MHz, 100 mV differential DC input | at least 40 dBc | 45.2 dBc | 41.2 dBc (fs_hot) | hr_a |
| hr5_a | HR5, range A | at least 40 dBc | 49.9 dBc | 47.8 dBc (slow_hot) | hr_a |
| hr3_b | HR3, range B at 50 MHz | at least 40 dBc | 50.5 dBc | 46.0 dBc (fs_hot) | hr_b |
| hr5_b | HR5, range B | at least 40 dBc | 50.2 dBc | 46.6 dBc (slow_hot) | hr_b |
| hr3_mismatch_a | HR3, range A, 20 mismatch samples at tt, untrimmed | at least 32 dBc | 45.7 dBc | 38.9 dBc (sample 2) | hr_a |
| hr5_mismatch_a | HR5, range A, the same samples | at least 32 dBc | 47.0 dBc | 42.8 dBc (sample 6) | hr_a |
| hr3_mismatch_b | HR3, range B, 20 mismatch samples at tt | at least 32 dBc | 46.6 dBc | 36.8 dBc (sample 2) | hr_b |
| hr5_mismatch_b | HR5, range B, the same samples | at least 32 dBc | 48.1 dBc | 42.8 dBc (sample 16) | hr_b |
| cg_usb_a, cg_lsb_a | Conversion gain, upper and lower sideband, range A, 100 mV peak tone at IF/32 | at least -9 dB | -6.46, -6.41 dB | -7.23, -7.19 dB (fast_cold) | cg_a |
| cg_usb_b, cg_lsb_b | The same, range B | at least -9 dB | -6.70, -6.70 dB | -7.29, -7.29 dB (fast_cold) | cg_b |
| carrier_a | Carrier leak, range A: output at the IF against the weaker sideband of the gain tone | at most -50 dBc | -62.9 dBc | -61.0 dBc (fs_hot) | cg_a |
| carrier_b | Carrier leak, range B | at most -50 dBc | -82.9 dBc | -74.0 dBc (slow_hot) | cg_b |
| im3_model_a | IM3, range A, two baseband tones of 100 mV peak each, model | at most -40 dBc | -45.3 dBc | -42.1 dBc (fast_cold) | model_a |
| idd_a | Supply current, whole mixer with ibias counted, range A | at most 6 mA | 4.82 mA | taken at tt only | hr_a |
| idd_b | Supply current, range B | at most 1.2 mA | 1.185 mA | taken at tt only | hr_b |
| model_match_a, model_match_b | Model against transistors, largest sideband gain difference, range A and B | at most 1 dB | 0.71, 0.54 dB | taken at tt only | model_match_a, model_match_b |
| transient_sink_a | Fold sink Vds less Vdsat through each commutation, 100 mV input, range A | at least 0 mV | 99.0 mV | -68.8 mV (slow_hot), unmet | hr_a |
| transient_sink_b | The same, range B | at least 0 mV | 328.7 mV | 150.8 mV (slow_hot) | hr_b |
| margin_tail_a | Vds less Vdsat at 200 mV full scale, bb_cm off by 0 and 50 mV either way, range A: PMOS tail | at least 0 mV | 61.7 mV | 16.6 mV (fs_hot) | margin_a |
| margin_input_a | Range A, PMOS input device | at least 0 mV | 123.4 mV | 61.2 mV (fs_hot) | margin_a |
| margin_sink_a | Range A, NMOS fold sink | at least 0 mV | 136.4 mV | -47.6 mV (slow_hot), unmet | margin_a |
| margin_switch_a | Range A, on switch of the quads | at least 0 mV | 186.0 mV | 34.4 mV (fs_hot) | margin_a |
| margin_follower_a | Range A, source follower | at least 0 mV | 423.5 mV | 326.5 mV (fs_hot) | margin_a |
| margin_follower_sink_a | Range A, source follower sink | at least 0 mV | 415.8 mV | 246.4 mV (slow_hot) | margin_a |
| margin_a_fast_crossings | Range A, every device kind at ff with 1.08 and 1.32 V, -40 and 105 C | at least 0 mV | | 3.0 mV (1.08 V, 105 C) | margin_a |
| margin_tail_b | Range B, PMOS tail | at least 0 mV | 65.8 mV | 18.8 mV (fs_hot) | margin_b |
| margin_input_b | Range B, PMOS input device | at least 0 mV | 83.9 mV | 17.2 mV (fs_hot) | margin_b |
| margin_sink_b | Range B, NMOS fold sink | at least 0 mV | 337.1 mV | 170.2 mV (slow_hot) | margin_b |
| margin_switch_b | Range B, on switch of the quads | at least 0 mV | 156.5 mV | 3.9 mV (fs_hot) | margin_b |
| margin_follower_b | Range B, source follower | at least 0 mV | 373.0 mV | 268.3 mV (fs_hot) | margin_b |
| margin_follower_sink_b | Range B, source follower sink | at least 0 mV | 550.8 mV | 388.1 mV (slow_cold) | margin_b |
| margin_b_fast_crossings | Range B, every device kind at ff with 1.08 and 1.32 V, -40 and 105 C | at least 0 mV | | 2.6 mV (1.08 V, 105 C) | margin_b |
| bb_cm_a | bb_cm with no load, range A | at least 200 mV | 394.8 mV | 203.8 mV (slow_cold) | margin_a |
| bb_pins_a | Least room of bb_p or bb_n to either rail at full scale, common mode at bb_cm and 50 mV either side, range A | at least 50 mV | 244.8 mV | 53.8 mV (slow_cold) | margin_a |
| bb_pins_a_fast_crossings | The same at ff with 1.08 and 1.32 V, -40 and 105 C | at least 50 mV | | 175.3 mV (1.08 V, -40 C) | margin_a |
| bb_cm_load_a | Shift of bb_cm under 2 pF and 20 nA out of it or into it, range A | at most 10 mV | 2.2 mV | 2.8 mV (slow_hot) | margin_a |
| bb_cm_b | bb_cm with no load, range B | at least 200 mV | 507.3 mV | 298.8 mV (slow_cold) | margin_b |
| bb_pins_b | Least room of the baseband pins, range B | at least 50 mV | 357.3 mV | 148.8 mV (slow_cold) | margin_b |
| bb_pins_b_fast_crossings | The same at ff with 1.08 and 1.32 V, -40 and 105 C | at least 50 mV | | 275.8 mV (1.08 V, -40 C) | margin_b |
| bb_cm_load_b | Shift of bb_cm under the sense load, range B | at most 10 mV | 5.0 mV | 7.0 mV (slow_hot) | margin_b |
| fold_cap_per_unit | Spread of the six fold nets' capacitance per unit | at most 3% | 1.40% | 1.60% (fs_hot) | core_cap |
| logic_bench, logic_reset | LO sequencer RTL, testbench failures and unknown outputs after reset | 0 | 0, 0 | | logic_bench |
| logic_period, logic_derate | Clock period and derate of the stock flow | at most 0.6801 ns, at least 5% | 0.680 ns, 5% | | logic_flow |
| logic_setup_slow, logic_hold_slow | Setup and hold slack, slow library | at least 0 ns | | 0.111, 0.265 ns | logic_flow |
| logic_setup_fast, logic_hold_fast | Setup and hold slack, fast library | at least 0 ns | | 0.452, 0.108 ns | logic_flow |
| logic_route | Violations left by the detailed router | 0 | 0 | | logic_flow |
| hr3_mismatch_a_stretch, hr3_mismatch_b_stretch | HR3, worst of the 20 mismatch samples, range A and B (stretch) | at least 50 dBc | | 38.9, 36.8 dBc (sample 2), missed | hr_a, hr_b |
| op1db_a, op1db_b | Output 1 dB compression, output sideband peak differential, model, range A and B (stretch) | printed | 191, 145 mV | | model_a, model_b |

The receiver has no duty corrector yet, so the clock must hold its differential duty within
50 +- 0.2%. Two corrector designs met their rows at some corners and broke the LO at others and
were taken out (design notes, "Duty corrector"), and the part stands in `signoff/pending`. Its
rows (duty_spacing, duty_settle, duty_overshoot, duty_residual_mismatch_a, hr3_a_duty and
hr5_a_duty) are kept in benches/duty.toml and run by `make duty`, not by the sign-off, until it
is built. Single runs of its benches on this design (`signoff sim benches/duty.toml`, schematic
receiver, extracted core) read a spacing error of 0.89 degree at 49% duty in lo_duty_a at tt, and
HR3 of 37.3 dBc at 49% and HR5 of 42.8 dBc at 51% in hr_a at fs_hot.

The fold sinks of range A leave saturation at slow_hot in this run, at full scale (-47.6 mV,
margin_sink_a) and in the dips at each commutation with the harmonic benches' 100 mV input
(-68.8 mV, transient_sink_a). The dips also read -27.0 mV at slow_cold and -10.7 mV at fs_hot.
Four attempts to make room for the sinks, the last with the switches in isolated p-wells, cost
HR3 or the room of the input devices or switches at fs_hot (design notes, "Fold sinks at
slow_hot"). signoff therefore prints both rows unmet as out of reach, and they stand open in
`signoff/pending`. The stretch row of HR3 at least 50 dBc over mismatch is missed in this run,
with 38.9 dBc in range A and 36.8 dBc in range B, both at sample 2.

Two checks were not run again on this design, and their figures come from the runs made on the
design of commit b5fcd41. There the transistors read an IM3 of -42.0 dBc at fast_cold against
the model's -42.4 dBc (`make im3-transistor`). Over 300 mismatch samples at tt (`make
mismatch-300`) the worst HR3 and HR5 were 35.4 and 38.7 dBc in range A and 35.8 and 38.7 dBc in
range B, and no sample fell under 32 dBc. The datasheet, doc/datasheet.rst, gives the figures
with their runs, bb_cm over the corners and the curves.

In the same CI run both drawn cells pass DRC, LVS and their own rows (`signoff run
signoff/gm_array.toml` and `signoff/quad_array.toml`), among them the cells' transconductance
ratios against 17/12 and 1 and the LO lines' capacitance to out_p and out_n. gm_array is
178 x 327 um and quad_array 55 x 59 um.

| gm_array | quad_array |
|---|---|
| ![gm_array layout](doc/gm_array.png) | ![quad_array layout](doc/quad_array.png) |

![Range A output spectrum at typical](doc/hr_a_spectrum.png)

The spectrum above is the differential output of hr_a at typical in the CI run of 2acf74a,
drawn by `measure/plot.py` (`make datasheet-png`; `make spectrum` draws the same plot of a fresh
run in build/). The 7th and 9th harmonics are the ones an eight-step sine keeps.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| bb_p, bb_n | input | Baseband, 200 mV peak differential full scale. The driver's common-mode loop must hold their common mode at bb_cm within 50 mV either way; the benches drive each side through 200 ohm |
| bb_cm | output | Common-mode reference for the baseband driver, at least 200 mV at every corner. It is a node of 90 to 340 kohm for the drivers' loops to sense with MOS gates: up to 2 pF and 20 nA of leakage either way move it by at most 10 mV |
| clk_p, clk_n | input | LO clock at four times the IF, rail to rail, differential duty within 50 +- 0.2%. Each 1% of duty error moves the 45 and 135 degree pairs by 0.9 degree of the IF, and the receiver does not correct it yet (design notes, "Duty corrector"); the benches drive each side through 50 ohm with 10 to 90% edges of 6% of the period |
| rst_n | input | Asynchronous. Low holds the counter at 0000 and must stay low for at least one clock period. It may rise at any point of the clock period. The counter then starts from 1000 on the second clk_p edge after it, or on the first when rst_n rises just after a clk_p edge |
| range_sel | input | Static. Low selects range A, high selects range B |
| ibias | input | 50 uA into a diode-connected NMOS, drawn from vdd, so the supply current counts it |
| out_p, out_n | output | IF output of the source followers, for a load of 0.3 pF each |

### The model's pins

The Verilog-A model stands for the signal path from the baseband pins to the outputs, and its
LO inputs stand for the LO generator's output lines, not for the clock.

| Model pin | IP pin or node | Note |
|---|---|---|
| bb_p, bb_n | bb_p, bb_n | Only the differential voltage counts, and the model draws no current. The common mode is taken to be at bb_cm |
| lo0_p, lo0_n | LO pair 0 (quad A) | Driven by pulse sources whose edges carry the crossing times, duty and edge rate measured on the LO generator at the bench's corner |
| lo45_p, lo45_n | LO pair 45 (quad B) | As lo0 |
| lo90_p, lo90_n | LO pair 90 (quad C) | As lo0 |
| out_p, out_n | out_p, out_n | Ideal voltages about a fixed common mode. The 0.3 pF load is inside the fitted output pole |

clk_p, clk_n, rst_n, range_sel, ibias and bb_cm have no model pins. The range and the corner
enter through the parameters, which each model bench fits to block runs at its own corner
(model/run.py), and the 135 degree pair is not used, because no quad takes it in the single
mixer.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, Magic, netgen,
KLayout, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME`, make, Python 3.11 with its venv module and `signoff`, the project's sign-off tool.
From a fresh clone these two commands are the whole set-up, because the Makefile makes its own
Python environment in .venv from `requirements.txt` and builds the netlists, layouts and
extracted cells that each target needs:

```
make spectrum       # range A harmonic bench at typical: prints HR3 and HR5, writes build/hr_a_spectrum.png
make check          # the tests: pytest, then the sign-off of both drawn cells and of the whole mixer
```

Longer records and the pieces on their own:

```
make model          # compiles the Verilog-A model with OpenVAF
make logic          # the sequencer's Icarus testbench, then the stock OpenROAD flow in build/flow
make crossings      # the benches once at crossings of process, supply, temperature and rsil
make mismatch-dc    # the transconductor cells' weights and offsets over 300 mismatch samples
make mismatch-300   # HR3 and HR5 over 300 mismatch samples at tt, the worst, median and count under 32 dBc, doc/hr_mismatch.png
make im3-transistor # range A two-tone IM3 on the transistors at the model's worst corner
make cg-sweep       # conversion gain at tt with the tone at 1, 2, 4 and 8 x IF/32, writes doc/cg_sweep.png
make duty           # the clock duty records: duty steps, settling, offset over 20 samples and hr_a at 49 and 51%
make datasheet-png  # the datasheet's curves from a run (DATASHEET_RUN, by default the sign-off run of make check)
```

`make check` ends with the verdict of `signoff run signoff/azohrmixer.toml`. Only its last line
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed, with
its reason, in `signoff/pending`, which CI prints. `.ci/run` checks the tools and runs the same
two commands. The CI run of commit 2acf74a in "Results" took 1510 s of wall time and 153 CPU
minutes on 8 cores, and a run of commit 3320ee4 with the same figures 1846 s and 189 CPU
minutes, both over the 150 CPU minutes that CI allows on a 2-core machine (design notes, "Run
times").

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | Leaf cells as xschem schematics |
| spice/ | The top level (hrmixer.spice) and the LO generator (lo_gen.spice) |
| layout/ | One Magic script a drawn cell, the picture script and the finger merge of the extraction |
| benches/ | ngspice decks, one per bench, and the fixture and replicas they share |
| measure/ | Spectra and figures from the saved nodes (numpy, scipy) |
| tests/ | pytest cases, with the project's own inputs in tests/cases/ and the planted faults in tests/faults/ |
| model/ | The Verilog-A model and the Python that fits it to block runs and runs its benches |
| rtl/ | The LO sequencer in SystemVerilog and its Icarus testbench |
| flow/ | The sequencer's configuration, constraints and script for the stock OpenROAD flow |
| signoff/ | The sign-off configurations (the mixer and its two drawn cells), the locked limits and the pending list |
| doc/ | Datasheet, design review, design notes and the pictures |
