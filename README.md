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

Every figure below comes from `signoff run signoff/azohrmixer.toml` in a CI run of this design
from a fresh clone. The transconductor and the quads are simulated extracted from their drawn
layouts (Magic's extraction with every finger merged per device, wire capacitance included);
the bias reference, load, followers and LO generator are simulated as schematics with junction
areas and estimated wire loads. "Worst" is over the five corners of the specification (tt,
slow_cold, slow_hot, fast_cold, fs_hot), and the corner is given.

| Figure | Limit | Typical | Worst | Bench |
|---|---|---|---|---|
| HR3, range A, 367.6 MHz, 100 mV DC input | at least 40 dBc | 46.4 dBc | 41.8 dBc (fs_hot) | hr_a |
| HR5, range A | at least 40 dBc | 50.0 dBc | 46.9 dBc (fs_hot) | hr_a |
| HR3, range B, 50 MHz | at least 40 dBc | 51.9 dBc | 47.4 dBc (fs_hot) | hr_b |
| HR5, range B | at least 40 dBc | 50.9 dBc | 47.2 dBc (slow_hot) | hr_b |
| HR3 / HR5, worst of 20 mismatch samples, range A | at least 32 dBc | | 37.7 / 41.9 dBc | hr_a at tt, 20 fixed seeds |
| HR3 / HR5, worst of 20 mismatch samples, range B | at least 32 dBc | | 39.1 / 42.2 dBc | hr_b at tt, 20 fixed seeds |
| Conversion gain per sideband, range A, tone at IF/32 | at least -9 dB | -6.7 dB | -7.5 dB (fast_cold) | cg_a |
| Conversion gain per sideband, range B | at least -9 dB | -6.1 dB | -6.8 dB (fast_cold) | cg_b |
| Supply current, range A, whole mixer | at most 6 mA | 4.87 mA | | hr_a at tt |
| Supply current, range B, whole mixer | at most 1.2 mA | 1.16 mA | | hr_b at tt |
| LO states off the Johnson sequence, any reset release, clock stopped high and low | 0 | 0 | 0 | lo_a, lo_b |
| Edges to join the sequence from state 0100 | at most 2 | 1 | 1 | lo_a, lo_b |
| Vds less Vdsat at 200 mV full scale, bb_cm off by 50 mV, range A: tail, input, switch, follower | at least 0 mV | | 27, 34, 34, 337 mV (fs_hot) | margin_a |
| The same, range B | at least 0 mV | | 22, 16, 6, 278 mV (fs_hot) | margin_b |
| Worst of every device kind at ff, 1.08 and 1.32 V, -40 and 105 C | at least 0 mV | | 10.8 mV (A), 1.0 mV (B), both at 1.08 V, 105 C | margin_a, margin_b |
| Fold sinks at full scale, range A / range B | at least 0 mV | | -48 mV (slow_hot) / 171 mV | margin_a, margin_b |
| Fold sinks through commutation, 100 mV input, range A / range B | at least 0 mV | | -72 mV (slow_hot), -30 mV (slow_cold), -16 mV (fs_hot) / 151 mV | hr_a, hr_b |
| Spread of the fold capacitance per unit | at most 3% | 0.8% | 0.9% (fs_hot) | core_cap |
| IM3, range A, two baseband tones of 100 mV peak each, model | at most -40 dBc | -45.6 dBc | -42.4 dBc (fast_cold) | model_a |
| Model against transistors, conversion gain per sideband | at most 1 dB | 0.34 dB (A), 0.05 dB (B) | | model_match_a, model_match_b at tt |
| Output 1 dB compression, output sideband peak differential, model (stretch) | printed | 167 mV (A), 141 mV (B) | | model_a, model_b at tt |
| LO sequencer RTL: testbench failures, unknown outputs after reset | 0 | 0, 0 | | logic_bench |
| LO sequencer in the stock flow at 0.680 ns, 5% derate: setup / hold slack, slow library | at least 0 ns | | 0.111 / 0.265 ns | logic_flow |
| The same, fast library | at least 0 ns | | 0.452 / 0.108 ns | logic_flow |
| Detailed routing violations | 0 | 0 | | logic_flow |

The fold sinks of range A leave saturation at slow_hot, both at full scale and in the dips at
each commutation with the benches' 100 mV, and through the commutations at tt as well when the
supply is 1.08 V (-3.3 mV). Four attempts to make room for them, the last with the switches in
isolated p-wells, cost HR3 or the room of the input devices or switches at fs_hot (design notes,
"Fold sinks at slow_hot"), so both rows are recorded as out of reach and stand open in
`signoff/pending` with these figures. The stretch row of HR3 at least 50 dBc over
mismatch is missed (37.7 dBc in range A, 39.1 dBc in range B).

The IM3, compression and model rows come from the Verilog-A model (model/hrmixer.va), which each
model bench fits again to block runs at its own corner on the extracted core. At fast_cold the
transistors read an IM3 of -42.0 dBc against the model's -42.4 dBc (`make im3-transistor`, run
once). Over 300 mismatch samples at tt (`make mismatch-300`) the worst HR3 and HR5 are 35.4 and
38.7 dBc in range A and 35.8 and 38.7 dBc in range B, and no sample is under 32 dBc. The
datasheet, doc/datasheet.rst, gives every figure with its run, the supply current and headroom
over the corners, and the curves.

Both drawn cells are clean in DRC and LVS (`signoff run signoff/gm_array.toml` and
`signoff/quad_array.toml`). gm_array is 178 x 327 um, and its cells' DC transconductance ratios
on the extracted netlist read within 1e-7 % of 17/12 and 1 (the capacitance-only extraction
leaves out the metal between strips). quad_array is 55 x 59 um, its eight LO lines'
capacitance spreads by at most 1.0% (slow_hot), and no line's capacitance to out_p and to out_n
differs by more than 0.0016 fF, so the LO does not leak to the IF through the drawing.

The carrier rows carrier_a and carrier_b (output at the IF against the weaker sideband of the
gain benches' tone, at most -50 dBc) and the quads' row lo_out_imbalance came after the CI run
above. Single runs of cg_a and cg_b on the redrawn quads read at worst -58.8 dBc (range A,
fs_hot) and -73.4 dBc (range B, slow_hot) over the five corners, against -28.5 dBc at tt for
the first drawing. The fold shields that this took cost some HR3: on the redrawn quads hr_a
reads 41.3 dBc at fs_hot and hr_b 46.9 dBc, against 41.8 and 47.4 dBc in the table (design
notes, "Carrier leak of the drawn quads").

| gm_array | quad_array |
|---|---|
| ![gm_array layout](doc/gm_array.png) | ![quad_array layout](doc/quad_array.png) |

![Range A output spectrum at typical](doc/hr_a_spectrum.png)

The spectrum above is the differential output of hr_a at typical in that CI run, written by
`measure/plot.py` (`make spectrum` makes the same plot in build/). The 7th and 9th harmonics are
the ones an eight-step sine keeps.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| bb_p, bb_n | input | Baseband, 200 mV peak differential full scale. The driver's common-mode loop must hold their common mode at bb_cm within 50 mV either way; the benches drive each side through 200 ohm |
| bb_cm | output | Common-mode reference for the baseband driver, at least 200 mV at every corner. It is a node of 90 to 340 kohm for the drivers' loops to sense with MOS gates: up to 2 pF and 20 nA of leakage either way move it by at most 10 mV |
| clk_p, clk_n | input | LO clock at four times the IF, rail to rail, differential duty within 50 +- 0.2%. Each 1% of duty error moves the 45 and 135 degree pairs by 0.9 degree of the IF, and the receiver does not correct it yet (design notes, "Duty corrector"); the benches drive each side through 50 ohm with 10 to 90% edges of 6% of the period |
| rst_n | input | Asynchronous. Low holds the counter at 0000 and must stay low for at least one clock period. It may rise at any point of the clock period; the counter then starts from 1000 on the second clk_p edge |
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
make datasheet-png  # the datasheet's curves from a run (DATASHEET_RUN, by default the sign-off run of make check)
```

`make check` ends with the verdict of `signoff run signoff/azohrmixer.toml`. Only its last line
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed, with
its reason, in `signoff/pending`, which CI prints. `.ci/run` checks the tools and runs the same
two commands. With the model and the logic added, two runs from a fresh clone on an 8-core
machine took 1344 and 1771 s of wall time and 130 and 157 CPU minutes, the second over the
150 CPU minutes that CI allows on a 2-core machine (design notes, "Run times").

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
