import numpy as np
import pytest

from measure import model_curves
from measure.spectrum import MeasurementError
from model import decks, tones
from model.run import COMPRESSION_AMPLITUDES, SAMPLES_PER_PERIOD

SPAN = decks.RANGES["a"]


def write_table(path, periods, output, baseband):
    """A model table of `periods` IF periods and one sample more, as the model runs write it."""
    step = SPAN.period / SAMPLES_PER_PERIOD
    time = 1e-8 + np.arange(periods * SAMPLES_PER_PERIOD + 1) * step
    outp = 0.6 + output(time) / 2
    outn = 0.6 - output(time) / 2
    bbp = 0.3 + baseband(time) / 2
    bbn = 0.3 - baseband(time) / 2
    rows = np.column_stack([time, outp, outn, bbp, bbn])
    lines = [" time outp outn bbp bbn"] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def tone(frequency, amplitude):
    return lambda time: amplitude * np.cos(2 * np.pi * frequency * time)


def sweep_folder(folder, upper_gain, lower_gain):
    periods = 32
    fb = SPAN.fif / periods
    for index, amplitude in enumerate(COMPRESSION_AMPLITUDES):
        upper = tone(SPAN.fif + fb, upper_gain * amplitude)
        lower = tone(SPAN.fif - fb, lower_gain * amplitude)
        write_table(folder / f"compression_{index}.txt", periods,
                    lambda time, u=upper, l=lower: u(time) + l(time), tone(fb, amplitude))


def test_compression_reads_each_sideband(tmp_path):
    sweep_folder(tmp_path, 0.5, 0.25)
    amplitudes, upper, lower = model_curves.compression(tmp_path, SPAN)
    assert amplitudes == pytest.approx(COMPRESSION_AMPLITUDES)
    assert upper == pytest.approx(0.5 * amplitudes, rel=1e-3)
    assert lower == pytest.approx(0.25 * amplitudes, rel=1e-3)


def test_compression_missing_step_fails(tmp_path):
    sweep_folder(tmp_path, 0.5, 0.5)
    (tmp_path / "compression_3.txt").unlink()
    with pytest.raises(MeasurementError):
        model_curves.compression(tmp_path, SPAN)


def test_two_tone_levels_against_weakest_tone(tmp_path):
    periods = tones.TWO_TONE_PERIODS
    fb = SPAN.fif / periods
    low, high = tones.TWO_TONE_BINS
    product = 2 * low - high
    parts = [tone(SPAN.fif + low * fb, 0.1), tone(SPAN.fif + high * fb, 0.1),
             tone(SPAN.fif - low * fb, 0.05), tone(SPAN.fif - high * fb, 0.1),
             tone(SPAN.fif + product * fb, 0.0005)]
    write_table(tmp_path / "two_tone.txt", periods, lambda time: sum(part(time) for part in parts),
                lambda time: 0 * time)
    offsets, levels = model_curves.two_tone(tmp_path, SPAN)
    level = dict(zip(offsets.tolist(), levels.tolist()))
    assert level[-low] == pytest.approx(0.0, abs=0.01)
    assert level[low] == pytest.approx(6.02, abs=0.01)
    assert level[product] == pytest.approx(-40.0, abs=0.05)


def test_two_tone_garbled_table_fails(tmp_path):
    (tmp_path / "two_tone.txt").write_text(" time outp outn bbp bbn\n1 2 x 4 5\n")
    with pytest.raises(MeasurementError):
        model_curves.two_tone(tmp_path, SPAN)


def test_main_draws_from_both_ranges(tmp_path):
    folder_a = tmp_path / "a"
    folder_a.mkdir()
    sweep_folder(folder_a, 0.5, 0.5)
    periods = tones.TWO_TONE_PERIODS
    fb = SPAN.fif / periods
    write_table(folder_a / "two_tone.txt", periods,
                lambda time: sum(tone(SPAN.fif + side * k * fb, 0.1)(time)
                                 for side in (1, -1) for k in tones.TWO_TONE_BINS),
                lambda time: 0 * time)
    png = tmp_path / "curves.png"
    assert model_curves.main(["--range-a", str(folder_a), "--range-b", str(tmp_path / "missing"),
                              "--png", str(png)]) == 1
    assert not png.exists()
