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
clk_p, clk_n, rst_n ── clock receiver ── Johnson counter ── 4 identical drivers ── 0°, 45°, 90°, 135° pairs
ibias, range_sel ── bias reference ── tails, fold sinks, followers; range_sel also switches load and degeneration
```

Range A covers an IF of 327.6 to 367.6 MHz at full bias. Range B covers 40 to 50 MHz at a
quarter of the bias, with the degeneration four times larger and the load 3.4 times, for
low-power operation at the same gain.

The transconductor is folded, because NMOS quads stacked on NMOS input devices do not fit in
1.08 V. Each unit is a PMOS pair with a PMOS tail a side and rsil degeneration between the
sources, and NMOS fold sinks take the tails' current. The quads' sources sit on the fold
nodes, one switch Vgs below vdd, so the baseband common mode is specified as an offset below
vdd too. Both Vgs shrink at a quarter of the bias, so the offset is 0.90 V in range A and
0.70 V in range B. The design notes in doc/ keep the failures met on the way, and
doc/design_review.rst the cases found in the plan.

## Results

Every figure below comes from the schematic (xschem leaf cells with junction areas and estimated
wire loads, the LO generator as transistors), simulated by `signoff run signoff/azohrmixer.toml`
on this commit. Each names the bench that made it. "Worst" is over the five corners of the
specification (tt, slow_cold, slow_hot, fast_cold, fs_hot), and the corner is given.

| Figure | Limit | Typical | Worst | Bench |
|---|---|---|---|---|
| HR3, range A, 367.6 MHz, 100 mV DC input | at least 40 dBc | 46.4 dBc | 41.5 dBc (fs_hot) | hr_a |
| HR5, range A | at least 40 dBc | 48.6 dBc | 44.6 dBc (fs_hot) | hr_a |
| HR3, range B, 50 MHz | at least 40 dBc | 51.1 dBc | 46.5 dBc (fs_hot) | hr_b |
| HR5, range B | at least 40 dBc | 51.1 dBc | 45.9 dBc (fs_hot) | hr_b |
| HR3 / HR5, worst of 20 mismatch samples, range A | at least 32 dBc | | 34.2 / 39.2 dBc | hr_a at tt, 20 fixed seeds |
| HR3 / HR5, worst of 20 mismatch samples, range B | at least 32 dBc | | 39.6 / 42.9 dBc | hr_b at tt, 20 fixed seeds |
| Conversion gain per sideband, range A, tone at IF/32 | at least -9 dB | -6.5 dB | -7.2 dB (fast_cold) | cg_a |
| Conversion gain per sideband, range B | at least -9 dB | -6.1 dB | -6.6 dB (fast_cold) | cg_b |
| Supply current, range A, whole mixer | at most 6 mA | 4.52 mA | | hr_a at tt |
| Supply current, range B, whole mixer | at most 1.2 mA | 1.06 mA | | hr_b at tt |
| LO states off the Johnson sequence | 0 | 0 | 0 | lo_a, lo_b |
| Edges to join the sequence from state 0100 | at most 2 | 1 | 1 | lo_a, lo_b |
| LO pair spacing error (budget 1.5 ps) | | 0.24 ps | 0.29 ps (range A, slow_hot) | lo_a, lo_b |
| Input device margin at 1.32 V and 105 C | at least 0 mV | | 14 mV (A), 21 mV (B) | hr_a, hr_b at fast_cold taken hot |

The stretch row of HR3 at least 50 dBc over mismatch is missed (34.2 dBc in range A, 39.6 dBc
in range B). The IM3 row, the model's agreement with the transistors, the logic rows, the
drawn blocks and the planted faults are not built yet and stand in `signoff/pending`.

![Range A output spectrum at typical](doc/hr_a_spectrum.png)

The spectrum above is the differential output of hr_a at typical, written by `measure/plot.py`
from that run (`make spectrum` makes the same plot in build/). The 7th and 9th harmonics are
the ones an eight-step sine keeps.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| bb_p, bb_n | input | Baseband, 200 mV peak differential full scale. The common mode tracks the supply: vdd - 0.90 V in range A and vdd - 0.70 V in range B |
| clk_p, clk_n | input | LO clock at four times the IF, rail to rail, 50% duty |
| rst_n | input | Low holds the counter at 0000. Release it 0.75 of a clock period after a clk_p rising edge, as the benches do. A release 0.2 to 0.4 of a period after that edge corrupts the count at slow_hot |
| range_sel | input | Static. Low selects range A, high selects range B |
| ibias | input | 50 uA into a diode-connected NMOS |
| out_p, out_n | output | IF output of the source followers, for a load of 0.3 pF each |

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, make, Python 3.11
and `signoff`, the project's sign-off tool. Python packages are in `requirements.txt`.

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt && export PATH=$PWD/.venv/bin:$PATH
make spectrum    # range A harmonic bench at typical: prints HR3 and HR5, writes build/hr_a_spectrum.png
make check       # the tests: pytest, then the whole sign-off
```

`make check` ends with the verdict of `signoff run signoff/azohrmixer.toml`. Only its last line
SIGNOFF PASS means signed off. `.ci/run` installs the Python packages and runs `make check`; on
an 8-core machine it took 547 s of wall time and 64 CPU minutes. SIGNOFF OPEN means that everything that failed is listed, with
its reason, in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | Leaf cells as xschem schematics |
| spice/ | The top level (hrmixer.spice) and the LO generator (lo_gen.spice) |
| benches/ | ngspice decks, one per bench, and the fixture they share |
| measure/ | Spectra and figures from the saved nodes (numpy, scipy) |
| tests/ | pytest cases, with the project's own inputs in tests/cases/ |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Design review and design notes |
