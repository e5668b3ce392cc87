"""Model benches: block runs at the bench's corner, the fitted model, and its figures."""

import argparse
import sys

import numpy as np

from measure import cg
from measure.spectrum import MeasurementError, emit
from model import decks, fit, tones
from model.spice import Bench, run

LO_COLUMNS = ("time",) + tuple(f"{pair}_{side}" for pair in fit.PAIRS for side in ("p", "n"))
TABLE_COLUMNS = ("time", "outp", "outn", "bbp", "bbn")

CG_AMPLITUDE = 0.1
TWO_TONE_AMPLITUDE = 0.1
# Peak differential inputs, up to the end of the block sweeps less a margin
COMPRESSION_AMPLITUDES = (0.01, 0.1, 0.15, 0.2, 0.25, 0.3, 0.325, 0.35, 0.375, 0.4, 0.425, 0.45, 0.5, 0.55, 0.6)
SAMPLES_PER_PERIOD = 128

# LO edges are read from this many IF periods after the release to the end of the run
LO_BEGIN = 1.5
LO_END = 3.05

# The model's sidebands may lie this far in phase from the transistors' (degrees) before its sign
# is taken as wrong
INVERTED = 90


# Block runs

def block_runs(bench, span):
    """Every model parameter and the LO sources, fitted to this corner's block runs."""
    folder = bench.transistor_folder()
    includes = bench.includes()

    tables, _ = run(folder, "gm", decks.transconductor(includes, span), {"gm.txt": ("v-sweep", "da", "db", "dc")})
    gm = tables["gm.txt"]
    currents = {"a": gm["da"], "b": gm["db"], "c": gm["dc"]}
    parameters = fit.transconductors(gm["v-sweep"], currents)

    tables, _ = run(folder, "path", decks.output_path(includes, span),
                    {"path_dc.txt": ("v-sweep", "vin", "vload"), "path_ac.txt": ("frequency", "zload", "zout")})
    static, response = tables["path_dc.txt"], tables["path_ac.txt"]
    summed = fit.summed_current(gm["v-sweep"], currents, static["vin"])
    parameters.update(fit.load_curve(static["vin"], summed, static["vload"]))

    tables, _ = run(folder, "follower", decks.follower(includes, span), {"follower.txt": ("v-sweep", "vout")})
    parameters.update(fit.follower_curve(tables["follower.txt"]["v-sweep"], tables["follower.txt"]["vout"]))

    load_slope = fit.slope_at_zero(parameters, "l", "ifs")
    follower_slope = fit.slope_at_zero(parameters, "f", "vgfs")
    parameters.update(fit.output_response(response["frequency"], response["zload"], response["zout"], span.fif,
                                          load_slope, follower_slope))

    begin = span.release + LO_BEGIN * span.period
    end = span.release + LO_END * span.period
    tables, _ = run(folder, "lo", decks.lo_edges(includes, span, begin, end), {"lo.txt": LO_COLUMNS})
    edges = fit.lo_edges(tables["lo.txt"], bench.vdd, span.fif, begin)
    sources = fit.lo_sources(edges, bench.vdd, span.fif)

    level = float(np.mean([edge["level"] for edge in edges.values()]))
    names = {f"pair_{cell}.txt": ("v-sweep", "vload") for cell in fit.CELLS}
    tables, _ = run(folder, "pairs", decks.switch_pairs(includes, span), names)
    for cell in fit.CELLS:
        table = tables[f"pair_{cell}.txt"]
        parameters[f"w{cell}"] = fit.switch_width(table["v-sweep"], table["vload"])

    figures = {
        "lo_skew_45_ps": edges["lo45"]["skew"] * 1e12,
        "lo_skew_90_ps": edges["lo90"]["skew"] * 1e12,
        "lo_edge_ps": float(np.mean([edge["rise_edge"] + edge["fall_edge"] for edge in edges.values()])) / 2 * 1e12,
        "lo_level_v": level,
        "switch_width_mv": float(np.mean([abs(parameters[f"w{cell}"]) for cell in fit.CELLS])) * 1e3,
        "load_ohm": abs(load_slope),
        "load_pole_mhz": parameters["fload"] / 1e6,
        "coupling_corner_mhz": parameters["fcouple"] / 1e6,
    }
    return parameters, sources, figures


# Model runs

def window_tran(span, periods, settle):
    """Transient over `periods` IF periods after `settle`, sampled 128 times an IF period.

    The run goes one sample past the window, because a clock edge falls exactly on the window's
    end, and ngspice failed with a time step too small when told to stop a rounding error past it.
    trim() drops that sample again."""
    sample = span.period / SAMPLES_PER_PERIOD
    start = settle * span.period
    stop = start + periods * span.period + sample
    return f"tran {decks.number(sample)} {decks.number(stop)} {decks.number(start)} {decks.number(sample)}"


def trim(table, span, periods):
    """The table up to the end of its window of `periods` IF periods."""
    time = table["time"]
    end = time[0] + (periods + 0.25 / SAMPLES_PER_PERIOD) * span.period
    keep = time <= end
    return {name: values[keep] for name, values in table.items()}


def tone_stimulus(span, frequencies):
    """Baseband tones of {vin} peak differential each, stacked in series on both sides of cm."""
    start = decks.number(span.tone_start)
    plus = ["bb_p"] + [f"bp{index}" for index in range(1, len(frequencies))] + ["cm"]
    minus = ["cm"] + [f"bn{index}" for index in range(1, len(frequencies))] + ["bb_n"]
    lines = []
    for index, frequency in enumerate(frequencies):
        tone = f"sin(0 {{vin/2}} {decks.number(frequency)} {start})"
        lines.append(f"vbp{index} {plus[index]} {plus[index + 1]} {tone}")
        lines.append(f"vbn{index} {minus[index]} {minus[index + 1]} {tone}")
    return "\n".join(lines)


def model_gain(bench, span, parameters, sources):
    """Sideband gains and phases of the model for the gain bench's tone and window."""
    folder = bench.model_folder()
    periods = cg.BASEBAND_DIVIDER
    deck = decks.model_run(parameters, sources, bench.vdd,
                           tone_stimulus(span, [span.fif / periods]),
                           [([f"vin={CG_AMPLITUDE}"], window_tran(span, periods, span.settle_periods), "cg.txt")],
                           "model, 100 mV peak differential tone at IF/32")
    tables, _ = run(folder, "model_cg", deck, {"cg.txt": TABLE_COLUMNS})
    table = trim(tables["cg.txt"], span, periods)
    gains = cg.measure(table, span.fif, periods)
    phases = tones.sideband_phases(table, span.fif, periods, periods // cg.BASEBAND_DIVIDER)
    return gains, phases


def model_two_tone(bench, span, parameters, sources):
    folder = bench.model_folder()
    periods = tones.TWO_TONE_PERIODS
    frequencies = [k * span.fif / periods for k in tones.TWO_TONE_BINS]
    deck = decks.model_run(parameters, sources, bench.vdd, tone_stimulus(span, frequencies),
                           [([f"vin={TWO_TONE_AMPLITUDE}"], window_tran(span, periods, span.settle_periods),
                             "two_tone.txt")],
                           "model, two baseband tones of 100 mV peak differential each")
    tables, _ = run(folder, "model_two_tone", deck, {"two_tone.txt": TABLE_COLUMNS})
    return tones.im3(trim(tables["two_tone.txt"], span, periods), span.fif, periods)


def model_compression(bench, span, parameters, sources):
    """Output sideband amplitude at 1 dB compression, the lower of the two sidebands."""
    folder = bench.model_folder()
    periods = cg.BASEBAND_DIVIDER
    tran = window_tran(span, periods, span.settle_periods)
    runs = [([f"vin={amplitude}"], tran, f"compression_{index}.txt")
            for index, amplitude in enumerate(COMPRESSION_AMPLITUDES)]
    deck = decks.model_run(parameters, sources, bench.vdd, tone_stimulus(span, [span.fif / periods]), runs,
                           "model, tone at IF/32 swept in amplitude")
    tables, _ = run(folder, "model_compression", deck, {name: TABLE_COLUMNS for _, _, name in runs})

    upper, lower = [], []
    for amplitude, (_, _, name) in zip(COMPRESSION_AMPLITUDES, runs):
        gains = cg.measure(trim(tables[name], span, periods), span.fif, periods)
        upper.append(amplitude * 10 ** (gains["cg_usb_db"] / 20))
        lower.append(amplitude * 10 ** (gains["cg_lsb_db"] / 20))
    return tones.worst_compression(COMPRESSION_AMPLITUDES, upper, lower)


# Transistor runs

def transistor_gain(bench, span):
    folder = bench.transistor_folder()
    deck = decks.transistor_gain(bench.includes(), span, span.match_step, span.match_options)
    tables, seconds = run(folder, "transistor_cg", deck, {"cg.txt": TABLE_COLUMNS})
    table = tables["cg.txt"]
    periods = cg.BASEBAND_DIVIDER
    gains = cg.measure(table, span.fif, periods)
    phases = tones.sideband_phases(table, span.fif, periods, periods // cg.BASEBAND_DIVIDER)
    return gains, phases, seconds


def transistor_two_tone(bench, span):
    folder = bench.transistor_folder()
    periods = tones.TWO_TONE_PERIODS
    deck = decks.transistor_two_tone(bench.includes(), span, tones.TWO_TONE_BINS, TWO_TONE_AMPLITUDE, periods,
                                     window_tran(span, periods, span.settle_periods))
    tables, seconds = run(folder, "transistor_two_tone", deck, {"two_tone.txt": TABLE_COLUMNS})
    return tones.im3(trim(tables["two_tone.txt"], span, periods), span.fif, periods), seconds


# Benches

def model_bench(bench, span):
    parameters, sources, figures = block_runs(bench, span)
    gains, _ = model_gain(bench, span, parameters, sources)
    result = {"im3_dbc": model_two_tone(bench, span, parameters, sources)["im3_dbc"],
              "op1db_mv": model_compression(bench, span, parameters, sources) * 1e3,
              "model_cg_usb_db": gains["cg_usb_db"], "model_cg_lsb_db": gains["cg_lsb_db"]}
    result.update(figures)
    return result


def match_figures(model, transistors, model_phases, transistor_phases):
    """Worst sideband gain difference of model and transistors, and the worst phase difference."""
    phase = max(abs(tones.phase_difference(model_phases[side], transistor_phases[side])) for side in ("usb", "lsb"))
    if phase > INVERTED:
        raise MeasurementError(f"model sidebands are {phase:.1f} degrees off the transistors', so its sign is wrong")
    return {
        "cg_error_db": max(abs(model[name] - transistors[name]) for name in ("cg_usb_db", "cg_lsb_db")),
        "cg_usb_db": transistors["cg_usb_db"], "cg_lsb_db": transistors["cg_lsb_db"],
        "model_cg_usb_db": model["cg_usb_db"], "model_cg_lsb_db": model["cg_lsb_db"],
        "cg_phase_error_deg": phase,
    }


def match_bench(bench, span):
    parameters, sources, figures = block_runs(bench, span)
    model, model_phases = model_gain(bench, span, parameters, sources)
    transistors, transistor_phases, seconds = transistor_gain(bench, span)
    result = match_figures(model, transistors, model_phases, transistor_phases)
    result["transistor_cpu_s"] = seconds
    result.update(figures)
    return result


def transistor_im3_bench(bench, span):
    parameters, sources, _ = block_runs(bench, span)
    model = model_two_tone(bench, span, parameters, sources)
    transistors, seconds = transistor_two_tone(bench, span)
    return {"im3_dbc": transistors["im3_dbc"], "model_im3_dbc": model["im3_dbc"], "transistor_cpu_s": seconds}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.run", description=__doc__)
    parser.add_argument("--range", choices=sorted(decks.RANGES), required=True)
    parser.add_argument("--bench", choices=("model", "match", "two-tone"), default="model")
    args = parser.parse_args(argv)

    span = decks.RANGES[args.range]
    benches = {"model": model_bench, "match": match_bench, "two-tone": transistor_im3_bench}
    return emit("model.run", lambda: benches[args.bench](Bench(), span))


if __name__ == "__main__":
    sys.exit(main())
