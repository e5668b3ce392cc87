import math
import shutil
import subprocess

import pytest

from helpers import ROOT, run_cli
from measure import spectrum
from measure.spectrum import MeasurementError
from model import decks, tones
from model import run as run_module
from model.spice import Bench, run

MODEL = ROOT / "model" / "hrmixer.va"
VDD = 1.2


@pytest.fixture
def folder(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return tmp_path


# Runner

def test_bench_outside_signoff_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not run by signoff"):
        Bench({"SIGNOFF_DIR": str(tmp_path)})


def test_bench_with_a_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2"}
    with pytest.raises(MeasurementError, match="missing"):
        Bench(environment)


def test_ngspice_error_fails(folder):
    deck = "broken\nr1 a 0 1k\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(MeasurementError):
        run(folder, "broken", deck, {"out.txt": ("v-sweep", "va")})


def test_missing_table_fails(folder):
    deck = "no table\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(MeasurementError, match="cannot read"):
        run(folder, "silent", deck, {"out.txt": ("v-sweep", "va")})


def test_stale_table_is_not_read(folder):
    (folder / "out.txt").write_text(" v-sweep va\n 0 1\n")
    deck = "no table\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(MeasurementError, match="cannot read"):
        run(folder, "silent", deck, {"out.txt": ("v-sweep", "va")})


def test_table_of_a_sweep_is_read(folder):
    deck = ("sweep\nv1 a 0 0\nr1 a 0 1k\n.control\ndc v1 0 1 0.5\nlet va = v(a)\n"
            "set wr_singlescale\nset wr_vecnames\nwrdata out.txt va\n.endc\n.end\n")
    tables, _ = run(folder, "sweep", deck, {"out.txt": ("v-sweep", "va")})
    assert list(tables["out.txt"]["va"]) == pytest.approx([0, 0.5, 1])


def test_cli_outside_signoff_exits_non_zero():
    result = run_cli("model.run", "--range", "a")
    assert result.returncode != 0
    assert " = " not in result.stdout


# Decks

def test_transistor_gain_keeps_the_bench_and_replaces_its_step(tmp_path):
    deck = tmp_path / "cg.sp"
    deck.write_text("gain bench\n.param fif = 50e6\n.control\ntran 1e-10 7e-07 1e-07 1e-10\n.endc\n.end\n")
    span = decks.Range("b", 50e6, 1, deck, 5, 30e-12)
    text = decks.transistor_gain(".include header\n", span, 2e-10)
    lines = text.splitlines()
    assert lines[0] == "gain bench" and lines[1] == ".include header"
    assert [line for line in lines if line.startswith("tran")] == ["tran 1e-10 7e-07 1e-07 2.000000000000e-10"]
    assert "tran 1e-10 7e-07 1e-07 1e-10" in decks.transistor_gain(".include header\n", span)


def test_transistor_gain_needs_one_transient(tmp_path):
    deck = tmp_path / "cg.sp"
    deck.write_text("gain bench\n.control\ntran 1e-10 7e-07\ntran 1e-10 7e-07\n.endc\n.end\n")
    with pytest.raises(ValueError):
        decks.transistor_gain("", decks.Range("b", 50e6, 1, deck, 5, 30e-12))


# Verilog-A model

@pytest.fixture(scope="module")
def model_folder(tmp_path_factory):
    assert shutil.which("openvaf"), "openvaf is not installed"
    assert shutil.which("ngspice"), "ngspice is not installed"
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["openvaf", str(MODEL), "-o", str(folder / "hrmixer.osdi")], check=True, capture_output=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {folder / 'hrmixer.osdi'}\n")
    return folder


LINEAR = {"vfs": 0.5, "ifs": 1e-3, "l1": -0.3, "kmid": 1.0, "fcouple": 1e3, "vgfs": 0.5, "f1": 0.5,
          "fload": 1e12, "fout": 1e12, "wa": 0.3, "wb": 0.3, "wc": 0.3}


def model_output(folder, parameters, lo):
    """Output of the model for a 10 mV peak differential input at 10 MHz, LO pairs held at lo (volts)."""
    sources = "\n".join(f"v{pair}p {pair}_p 0 {VDD / 2 + level / 2}\nv{pair}n {pair}_n 0 {VDD / 2 - level / 2}"
                        for pair, level in zip(("lo0", "lo45", "lo90"), lo))
    deck = (f"model known answer\n{decks.model_instance(parameters)}{sources}\n"
            "vbp bb_p cm sin(0 5m 10meg)\nvbn cm bb_n sin(0 5m 10meg)\nvcm cm 0 0.3\n"
            ".control\ntran 1n 1u 0 1n\nlinearize v(out_p) v(out_n) v(bb_p) v(bb_n)\nlet outp = v(out_p)\n"
            "let outn = v(out_n)\nlet bbp = v(bb_p)\nlet bbn = v(bb_n)\n"
            "set wr_singlescale\nset wr_vecnames\nwrdata out.txt outp outn bbp bbn\n.endc\n.end\n")
    tables, _ = run(folder, "known", deck, {"out.txt": ("time", "outp", "outn", "bbp", "bbn")})
    table = tables["out.txt"]
    output = spectrum.spectrum((table["outp"] - table["outn"])[:1000])[10]
    baseband = spectrum.spectrum((table["bbp"] - table["bbn"])[:1000])[10]
    return output / baseband


def test_model_gain_and_sign_with_pair_a_on_its_p_side(model_folder):
    # 2 mS of cell A into -300 ohm of load, through a follower of gain 1: -0.6
    gain = model_output(model_folder, dict(LINEAR, a1=1e-3), (VDD, 0, 0))
    assert gain.real == pytest.approx(-0.6 * math.tanh(VDD / 0.3), rel=1e-3)
    assert abs(gain.imag) < 1e-3


def test_model_pair_on_its_n_side_inverts(model_folder):
    gain = model_output(model_folder, dict(LINEAR, a1=1e-3), (-VDD, 0, 0))
    assert gain.real == pytest.approx(0.6 * math.tanh(VDD / 0.3), rel=1e-3)


def test_model_crossed_pair_inverts(model_folder):
    gain = model_output(model_folder, dict(LINEAR, a1=1e-3, wa=-0.3), (VDD, 0, 0))
    assert gain.real == pytest.approx(0.6 * math.tanh(VDD / 0.3), rel=1e-3)


@pytest.mark.parametrize("cell, lo", [("b", (0, VDD, 0)), ("c", (0, 0, VDD))])
def test_model_cells_follow_their_own_pairs(model_folder, cell, lo):
    assert model_output(model_folder, dict(LINEAR, **{f"{cell}1": 1e-3}), lo).real == pytest.approx(
        -0.6 * math.tanh(VDD / 0.3), rel=1e-3)
    assert abs(model_output(model_folder, dict(LINEAR, **{f"{cell}1": 1e-3}), (VDD, 0, 0))) < 1e-6


def test_model_follower_curve_compresses(model_folder):
    small = model_output(model_folder, dict(LINEAR, a1=1e-3), (VDD, 0, 0))
    # a cubic term of the follower worth -1% of gain at 6 mV on its gate
    squeezed = model_output(model_folder, dict(LINEAR, a1=1e-3, f3=-0.5 * 0.01 / (0.006 / 0.5) ** 2 * 4 / 3),
                            (VDD, 0, 0))
    assert abs(squeezed) / abs(small) == pytest.approx(0.99, abs=2e-4)


def test_model_two_tone_im3_of_a_known_cubic(model_folder):
    # cell A alone, d = a1 u + a3 u^3 with u = vin / vfs; two tones of U each give products of
    # 3/4 a3 U^3 against tones of a1 U + 9/4 a3 U^3, whatever the LO does to both
    span = decks.RANGES["a"]
    a1, a3, scale = 1e-3, -2e-4, 0.5
    parameters = dict(LINEAR, a1=a1, a3=a3, vfs=scale, fcouple=1e4)
    square = {"delay": 0.0, "rise": 5e-12, "fall": 5e-12, "width": span.period / 2 - 5e-12, "period": span.period}
    sources = {pair: square for pair in ("lo0", "lo45", "lo90")}
    frequencies = [k * span.fif / tones.TWO_TONE_PERIODS for k in tones.TWO_TONE_BINS]
    deck = decks.model_run(parameters, sources, VDD, run_module.tone_stimulus(span, frequencies),
                           [(["vin=0.1"], run_module.window_tran(span, tones.TWO_TONE_PERIODS, 4), "two_tone.txt")],
                           "known cubic")
    tables, _ = run(model_folder, "cubic", deck, {"two_tone.txt": ("time", "outp", "outn", "bbp", "bbn")})
    figures = tones.im3(run_module.trim(tables["two_tone.txt"], span, tones.TWO_TONE_PERIODS), span.fif)
    tone = 0.1 / scale
    expected = 20 * math.log10(0.75 * abs(a3) * tone ** 3 / abs(a1 * tone + 2.25 * a3 * tone ** 3))
    assert figures["im3_dbc"] == pytest.approx(expected, abs=0.2)


# Model against transistors

def gains(usb, lsb):
    return {"cg_usb_db": usb, "cg_lsb_db": lsb}


def test_match_takes_the_worse_sideband_upper_first():
    result = run_module.match_figures(gains(-6.0, -6.5), gains(-6.2, -6.0), {"usb": 10.0, "lsb": 20.0},
                                      {"usb": 12.0, "lsb": 15.0})
    assert result["cg_error_db"] == pytest.approx(0.5)
    assert result["cg_phase_error_deg"] == pytest.approx(5.0)


def test_match_takes_the_worse_sideband_lower_first():
    result = run_module.match_figures(gains(-6.5, -6.0), gains(-6.0, -6.2), {"usb": 20.0, "lsb": 10.0},
                                      {"usb": 15.0, "lsb": 12.0})
    assert result["cg_error_db"] == pytest.approx(0.5)
    assert result["cg_phase_error_deg"] == pytest.approx(5.0)


def test_match_reads_a_model_gain_below_and_above_alike():
    below = run_module.match_figures(gains(-7.0, -7.0), gains(-6.0, -6.0), {"usb": 0.0, "lsb": 0.0},
                                     {"usb": 0.0, "lsb": 0.0})
    above = run_module.match_figures(gains(-5.0, -5.0), gains(-6.0, -6.0), {"usb": 0.0, "lsb": 0.0},
                                     {"usb": 0.0, "lsb": 0.0})
    assert below["cg_error_db"] == pytest.approx(1.0)
    assert above["cg_error_db"] == pytest.approx(1.0)


def test_match_of_an_inverted_model_fails():
    with pytest.raises(MeasurementError, match="sign is wrong"):
        run_module.match_figures(gains(-6.0, -6.0), gains(-6.0, -6.0), {"usb": 185.0, "lsb": 5.0},
                                 {"usb": 5.0, "lsb": 5.0})


def test_match_across_the_phase_wrap_is_near():
    result = run_module.match_figures(gains(-6.0, -6.0), gains(-6.0, -6.0), {"usb": 178.0, "lsb": 0.0},
                                      {"usb": -178.0, "lsb": 0.0})
    assert result["cg_phase_error_deg"] == pytest.approx(4.0)
