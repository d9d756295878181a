import math

import numpy as np
import pytest

from model import track

CYCLES = 4
SAMPLES = 41
AMPLITUDE = 0.39
OFFSET = 1.15
OMEGA = 2 * math.pi * CYCLES / SAMPLES * 1e6


def sine():
    phase = 2 * math.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
    return OFFSET + AMPLITUDE * np.sin(phase), AMPLITUDE * OMEGA * np.cos(phase), phase


def log(level, slope, held):
    lines = ["Total elapsed time (seconds) = 1"]
    lines += [f"th_sample {a:.12g} {b:.12g} {c:.12g}" for a, b, c in zip(level, slope, held)]
    return "\n".join(lines) + "\n"


def test_a_known_second_harmonic_is_its_rms_and_sinad():
    level, slope, phase = sine()
    held = level + 1e-3 * np.cos(2 * phase)
    error_mv, sinad_db = track.distortion(level, slope, held)
    assert error_mv == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert sinad_db == pytest.approx(20 * math.log10(AMPLITUDE / 1e-3), abs=1e-4)


def test_gain_offset_and_a_constant_delay_are_no_distortion():
    level, slope, _ = sine()
    held = 2e-3 + 0.98 * level - 25e-9 * slope
    error_mv, sinad_db = track.distortion(level, slope, held)
    assert error_mv < 1e-9
    assert sinad_db > 200


def test_the_delay_comes_back_against_level_with_its_sign():
    level, slope, _ = sine()
    x = (level - OFFSET) / AMPLITUDE
    delay = 20e-9 + 8e-9 * x ** 2 - 3e-9 * x
    pedestal = 0.2e-3 * x ** 2
    grid, delay_ns = track.delay_terms(level, slope, level + pedestal - delay * slope)
    xg = (grid - OFFSET) / AMPLITUDE
    assert delay_ns == pytest.approx(20 + 8 * xg ** 2 - 3 * xg, abs=0.05)
    # a lead reads as a negative delay
    _, lead_ns = track.delay_terms(level, slope, level + 20e-9 * slope)
    assert lead_ns == pytest.approx(np.full(track.GRID, -20.0), abs=0.01)


def test_figures_from_a_log():
    level, slope, phase = sine()
    held = level - (15e-9 + 10e-9 * (level - OFFSET) / AMPLITUDE) * slope
    found = track.figures(log(level, slope, held))
    # the level-dependent half of the delay gives a second harmonic of 10 ns * A * omega / 2
    assert found["distortion_mv"] == pytest.approx(1e3 * 10e-9 * AMPLITUDE * OMEGA / 2 / math.sqrt(2), rel=1e-3)
    assert found["delay_span_ns"] == pytest.approx(20.0, abs=0.05)
    assert found["delay_mean_ns"] == pytest.approx(15.0, abs=0.05)


@pytest.mark.parametrize("damage", ["short", "word", "nan", "columns", "rising"])
def test_missing_or_garbled_samples_fail(damage):
    level, slope, held = sine()
    text = log(level, slope, level)
    if damage == "short":
        text = log(level[:10], slope[:10], level[:10])
    elif damage == "word":
        text = text.replace("th_sample 1.15", "th_sample one")
    elif damage == "nan":
        text = text.replace(text.splitlines()[5].split()[3], "nan")
    elif damage == "columns":
        text = text.replace(text.splitlines()[5], text.splitlines()[5] + " 0.1")
    else:
        keep = slope > 0
        text = log(level[keep], slope[keep], level[keep]) * 2
    with pytest.raises(track.TrackError):
        track.figures(text)


def test_post_script_reads_its_run_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert track.main() == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert track.main() == 1
    level, slope, phase = sine()
    (tmp_path / "run.log").write_text(log(level, slope, level + 1e-3 * np.cos(2 * phase)))
    assert track.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["distortion_mv"]) == pytest.approx(0.7071, abs=1e-3)
