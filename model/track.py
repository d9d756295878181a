"""The track-and-hold on a sine: its error beyond a fitted sine, and that error against level and slope."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from model import spice

DECK = spice.ROOT / "benches" / "th_sine.sp"
SAMPLE = re.compile(r"^th_sample\b")
MINIMUM_SAMPLES = 24

# Degree of the delay's polynomial in level. The sine fixes the slope at each level up to its sign,
# so the rising and falling halves of the record separate the level part from the slope part.
DEGREE = 6
# where the model reads the delay
GRID = 17


class TrackError(ValueError):
    pass


def samples(text):
    """level (V), slope (V/s) and held value (V) of every 'th_sample' line, in order."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not SAMPLE.match(line):
            continue
        words = line.split()
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise TrackError(f"line {number} is not three numbers: {line!r}") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise TrackError(f"line {number} is not three finite numbers: {line!r}")
        rows.append(values)
    if len(rows) < MINIMUM_SAMPLES:
        raise TrackError(f"{len(rows)} samples, at least {MINIMUM_SAMPLES} expected")
    level, slope, held = np.array(rows).T
    if np.ptp(level) <= 0 or not np.any(slope > 0) or not np.any(slope < 0):
        raise TrackError("the samples do not cover a sine's rising and falling halves")
    return level, slope, held


def sine_fit(level, slope, held):
    """Least-squares sine at the known frequency: held against 1, level and slope.

    The ideal level and slope are the sine and cosine of the sampling phase, so this is the
    three-parameter fit. Returns the fitted values and the residual.
    """
    basis = np.stack([np.ones_like(level), level, slope], axis=1)
    weights, *_ = np.linalg.lstsq(basis, held, rcond=None)
    fitted = basis @ weights
    return fitted, held - fitted


def distortion(level, slope, held):
    """rms error beyond the fitted sine (mV) and SINAD (dB)."""
    fitted, residual = sine_fit(level, slope, held)
    error = math.sqrt(np.mean(residual ** 2))
    signal = math.sqrt(np.mean((fitted - fitted.mean()) ** 2))
    if error == 0 or signal == 0:
        raise TrackError("the held samples carry no sine or no error at all")
    return 1000 * error, 20 * math.log10(signal / error)


def delay_terms(level, slope, held, degree=DEGREE, points=GRID):
    """The T/H's error split into a level part and a delay, held = level + p(level) - delay(level) * slope.

    Both parts are polynomials in level. Returns the grid of levels (V) and the delay there (ns).
    """
    centre = 0.5 * (level.max() + level.min())
    half = 0.5 * np.ptp(level)
    scale = np.abs(slope).max()
    x = (level - centre) / half
    powers = np.stack([x ** k for k in range(degree + 1)], axis=1)
    basis = np.concatenate([powers, powers * (slope / scale)[:, None]], axis=1)
    if basis.shape[0] < basis.shape[1] + 4:
        raise TrackError(f"{basis.shape[0]} samples are too few for a fit of degree {degree}")
    weights, *_ = np.linalg.lstsq(basis, held - level, rcond=None)
    grid = np.linspace(level.min(), level.max(), points)
    xg = (grid - centre) / half
    delay_s = -sum(weights[degree + 1 + k] * xg ** k for k in range(degree + 1)) / scale
    return grid, 1e9 * delay_s


def figures(text):
    level, slope, held = samples(text)
    error_mv, sinad_db = distortion(level, slope, held)
    _, delay_ns = delay_terms(level, slope, held)
    return {"distortion_mv": error_mv, "sinad_db": sinad_db, "delay_span_ns": float(np.ptp(delay_ns)),
            "delay_mean_ns": float(np.mean(delay_ns))}


def simulate(folder, header, netlist):
    """The model's delay table from the sine deck, run on the corner's header and netlist."""
    # the deck's first line is its title, which spice.run writes itself
    body = DECK.read_text().split("\n", 1)[1]
    text = spice.run("th_sine", f".include {spice.kit_cells()}\n{body}", folder, header, netlist, minutes=20, raw=True)
    try:
        level, slope, held = samples(text)
        grid, delay_ns = delay_terms(level, slope, held)
    except TrackError as error:
        raise spice.SimulationError(f"th_sine: {error}") from None
    return {"track": {"levels_v": grid.tolist(), "delay_ns": delay_ns.tolist()}}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("track: SIGNOFF_DIR is not set: run this as the th_sine bench's post script", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    if not log.is_file():
        print(f"track: {log} is missing", file=sys.stderr)
        return 1
    try:
        found = figures(log.read_text(errors="replace"))
    except TrackError as error:
        print(f"track: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
