"""Decks of the block runs and of the model, written out for one range and corner."""

from dataclasses import dataclass
from pathlib import Path

from model.spice import ROOT

# ngspice reads $ROOT from the environment, which model.spice sets
FIXTURE = ".include $ROOT/benches/mixer_fixture.spice"
# the model's block runs take the clock at 50% duty
CLOCK = ".param duty = 0.5\n.include $ROOT/benches/clock.spice"

# Input sweeps of the transconductor and of the output path reach past the 200 mV full scale, so
# that the model's compression point lies inside its curves.
SWEEP = 0.7
SWEEP_STEP = 0.01
GATE_SWEEP = 0.8
LO_SWEEP = 0.8

WRITE = "set wr_singlescale\nset wr_vecnames\noption numdgt=10\n"


@dataclass(frozen=True)
class Range:
    name: str
    fif: float
    rsel: int
    cg_deck: Path
    settle_periods: int
    lo_step: float
    match_step: float = None
    match_options: str = ""

    @property
    def period(self):
        return 1 / self.fif

    @property
    def release(self):
        """Reset release of the fixture's clock, 2.25 clock periods in."""
        return 2.25 * self.period / 4

    @property
    def tone_start(self):
        return self.release + 2 * self.period


RANGES = {
    "a": Range("a", 367.6e6, 0, ROOT / "benches" / "cg_a.sp", 4, 10e-12),
    # Range B keeps its CPU budget with coarser steps. The LO run takes steps of up to 100 ps, which
    # moved the edges by 16 ps against 30 ps steps (0.3 degree at 50 MHz) and the skews by less
    # than 0.1 ps. The transistor run of model_match_b takes steps of up to T/64 at trtol 14 and
    # reltol 2e-3, in place of the gain bench's T/128, 7 and 1e-3. At tt that cut its CPU time from
    # about 310 s to 180 s, and its gains read within 0.02 dB of the gain bench's.
    "b": Range("b", 50e6, 1, ROOT / "benches" / "cg_b.sp", 5, 100e-12, 3.125e-10, ".options trtol=14 reltol=2e-3"),
}


def number(value):
    return f"{value:.12e}"


# Block runs

def transconductor(includes, span):
    return f"""gm_array alone, fold nodes held at the fold replica, differential input swept
{includes}.param rsel = {span.rsel}
vdd vdd 0 {{vdd}}
iib vdd ibias 50u
vrs range_sel 0 {{rsel*vdd}}
xbias bb_cm ibias range_sel vbp vdd 0 bias_ref
vin vin 0 0
bbp bb_p 0 v = v(bb_cm) + v(vin)/2
bbn bb_n 0 v = v(bb_cm) - v(vin)/2
xgm bb_p bb_n fa_p fa_n fb_p fb_n fc_p fc_n vbp ibias range_sel vdd 0 gm_array
efa_p fa_p 0 xbias.fr 0 1
efa_n fa_n 0 xbias.fr 0 1
efb_p fb_p 0 xbias.fr 0 1
efb_n fb_n 0 xbias.fr 0 1
efc_p fc_p 0 xbias.fr 0 1
efc_n fc_n 0 xbias.fr 0 1

.control
dc vin {-SWEEP} {SWEEP} {SWEEP_STEP}
* switch current into the p fold node less that into n
let da = i(efa_n) - i(efa_p)
let db = i(efb_n) - i(efb_p)
let dc = i(efc_n) - i(efc_p)
{WRITE}wrdata gm.txt da db dc
.endc
.end
"""


def output_path(includes, span):
    return f"""whole mixer held in reset, every quad steered one way: DC sweep and .ac of the output path
{includes}.param fif = {number(span.fif)}
.param rsel = {span.rsel}
{FIXTURE}
vcp clkp_s 0 0
vcn clkn_s 0 {{vdd}}
vrst rst_s 0 0
vbp bbp_s cm dc 0
ebn cm bbn_s bbp_s cm 1
iap 0 xdut.load_p dc 0 ac 0.5
ian xdut.load_n 0 dc 0 ac 0.5

.control
save bb_p bb_n xdut.load_p xdut.load_n out_p out_n
dc vbp {-SWEEP / 2} {SWEEP / 2} {SWEEP_STEP / 2}
let vin = v(bb_p) - v(bb_n)
let vload = v(xdut.load_p) - v(xdut.load_n)
{WRITE}wrdata path_dc.txt vin vload
* 1 A of differential current into the load nodes
ac dec 40 1e4 3e10
let zload = mag(v(xdut.load_p) - v(xdut.load_n))
let zout = mag(v(out_p) - v(out_n))
wrdata path_ac.txt zload zout
.endc
.end
"""


def follower(includes, span):
    return f"""sf_buffer alone, gates driven about vdd, where the bias resistors hold them
{includes}.param rsel = {span.rsel}
vdd vdd 0 {{vdd}}
iib vdd ibias 50u
vrs range_sel 0 {{rsel*vdd}}
xbias bb_cm ibias range_sel vbp vdd 0 bias_ref
vlp ld_p 0 {{vdd/2}}
vln ld_n 0 {{vdd/2}}
xbuf ld_p ld_n out_p out_n ibias vdd 0 sf_buffer
cop out_p 0 0.3p
con out_n 0 0.3p
vg vg 0 0
bgp xbuf.g_p 0 v = v(vdd) + v(vg)/2
bgn xbuf.g_n 0 v = v(vdd) - v(vg)/2

.control
dc vg {-GATE_SWEEP} {GATE_SWEEP} {SWEEP_STEP}
let vout = v(out_p) - v(out_n)
{WRITE}wrdata follower.txt vout
.endc
.end
"""


def lo_edges(includes, span, begin, end):
    return f"""whole mixer with the baseband at bb_cm: LO edges after the reset release
{includes}.param fif = {number(span.fif)}
.param rsel = {span.rsel}
{FIXTURE}
{CLOCK}
vbp bbp_s cm 0
vbn cm bbn_s 0

.control
save xdut.lo0_p xdut.lo0_n xdut.lo45_p xdut.lo45_n xdut.lo90_p xdut.lo90_n
tran 1p {number(end)} 0 {number(span.lo_step)}
let lo0_p = v(xdut.lo0_p)
let lo0_n = v(xdut.lo0_n)
let lo45_p = v(xdut.lo45_p)
let lo45_n = v(xdut.lo45_n)
let lo90_p = v(xdut.lo90_p)
let lo90_n = v(xdut.lo90_n)
{WRITE}wrdata lo.txt lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n
.endc
.end
"""


def switch_pairs(includes, span):
    """Each switch pair swept about vdd while the other two stay on their p side.

    About vdd the fold node follows the pair freely, so the sinks hold the cell's current. About
    the LO crossing level (0.66 V at slow_hot) the fold node fell so far at vd = 0 that the sinks
    left saturation, which in a real edge the fold capacitance prevents."""
    return f"""transconductor, quads and load with bench LO levels: split of each switch pair
{includes}.param rsel = {span.rsel}
.param level = {{vdd}}
vdd vdd 0 {{vdd}}
iib vdd ibias 50u
vrs range_sel 0 {{rsel*vdd}}
xbias bb_cm ibias range_sel vbp vdd 0 bias_ref
bbp bb_p 0 v = v(bb_cm) + 0.05
bbn bb_n 0 v = v(bb_cm) - 0.05
xgm bb_p bb_n fa_p fa_n fb_p fb_n fc_p fc_n vbp ibias range_sel vdd 0 gm_array
xquad load_p load_n fa_p fa_n fb_p fb_n fc_p fc_n lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n
+ ibias vdd 0 quad_array
xload load_p load_n range_sel vdd 0 rload
vda da 0 1
vdb db 0 1
vdc dc 0 1
b0p lo0_p 0 v = level + v(da)/2
b0n lo0_n 0 v = level - v(da)/2
b45p lo45_p 0 v = level + v(db)/2
b45n lo45_n 0 v = level - v(db)/2
b90p lo90_p 0 v = level + v(dc)/2
b90n lo90_n 0 v = level - v(dc)/2
v135p lo135_p 0 {{vdd}}
v135n lo135_n 0 0

.control
{WRITE}dc vda {-LO_SWEEP} {LO_SWEEP} {SWEEP_STEP}
let vload = v(load_p) - v(load_n)
wrdata pair_a.txt vload
dc vdb {-LO_SWEEP} {LO_SWEEP} {SWEEP_STEP}
let vload = v(load_p) - v(load_n)
wrdata pair_b.txt vload
dc vdc {-LO_SWEEP} {LO_SWEEP} {SWEEP_STEP}
let vload = v(load_p) - v(load_n)
wrdata pair_c.txt vload
.endc
.end
"""


# Transistor gain

def transistor_gain(includes, span, step=None, options=""):
    """The range's gain bench as it stands, with the cells and corner of this run.

    step replaces the bench's time step limit, keeping its window, and options follow the includes."""
    lines = span.cg_deck.read_text().splitlines()
    out = [lines[0], includes.rstrip()] + ([options] if options else [])
    found = 0
    for line in lines[1:]:
        if line.startswith("tran "):
            found += 1
            if step is not None:
                fields = line.split()
                line = " ".join(fields[:4] + [number(step)])
        out.append(line)
    if found != 1:
        raise ValueError(f"{span.cg_deck} holds {found} tran lines, not one")
    return "\n".join(out) + "\n"


def transistor_two_tone(includes, span, bins, amplitude, periods, tran):
    f1, f2 = (k * span.fif / periods for k in bins)
    return f"""whole mixer, two baseband tones of {amplitude * 1e3:g} mV peak differential each
{includes}.param fif = {number(span.fif)}
.param rsel = {span.rsel}
{FIXTURE}
{CLOCK}
vbp bbp_s mid sin(0 {amplitude / 2} {number(f1)} {number(span.tone_start)})
vbp2 mid cm sin(0 {amplitude / 2} {number(f2)} {number(span.tone_start)})
vbn cm bbn_m sin(0 {amplitude / 2} {number(f1)} {number(span.tone_start)})
vbn2 bbn_m bbn_s sin(0 {amplitude / 2} {number(f2)} {number(span.tone_start)})

.save v(out_p) v(out_n) v(bb_p) v(bb_n)

.control
set num_threads=1
{tran}
linearize v(out_p) v(out_n) v(bb_p) v(bb_n)
let outp = v(out_p)
let outn = v(out_n)
let bbp = v(bb_p)
let bbn = v(bb_n)
{WRITE}wrdata two_tone.txt outp outn bbp bbn
.endc
.end
"""


# Model

def model_instance(parameters):
    lines = ["nmix bb_p bb_n lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n out_p out_n hrmixer_model"]
    lines += [f"+ {name}={value:.10e}" for name, value in sorted(parameters.items())]
    return "\n".join(lines) + "\n.model hrmixer_model hrmixer\n"


def lo_sources(sources, vdd):
    lines = []
    for pair, source in sources.items():
        timing = " ".join(number(source[key]) for key in ("delay", "rise", "fall", "width", "period"))
        lines.append(f"v{pair}p {pair}_p 0 pulse(0 {vdd} {timing})")
        lines.append(f"v{pair}n {pair}_n 0 pulse({vdd} 0 {timing})")
    return "\n".join(lines) + "\n"


def model_run(parameters, sources, vdd, stimulus, runs, title):
    """Model deck: LO sources, baseband stimulus, and one transient for each entry of runs.

    runs lists (settings, tran line, table file), where settings are param=value strings that
    hold for that transient."""
    params = "".join(f".param {setting}\n" for setting in runs[0][0])
    control = []
    for index, (settings, tran, table) in enumerate(runs):
        if index and settings:
            control += [f"alterparam {setting}" for setting in settings]
            control.append("reset")
        control += [tran, "linearize v(out_p) v(out_n) v(bb_p) v(bb_n)", "let outp = v(out_p)",
                    "let outn = v(out_n)", "let bbp = v(bb_p)", "let bbn = v(bb_n)",
                    f"wrdata {table} outp outn bbp bbn"]
    return (f"{title}\n{params}{model_instance(parameters)}{lo_sources(sources, vdd)}vcm cm 0 0.3\n{stimulus}\n"
            f".control\nset num_threads=1\n{WRITE}" + "\n".join(control) + "\n.endc\n.end\n")
