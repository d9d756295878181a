"""Figures of the whole-converter bench, from its waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _vector(waves, name):
    if name not in waves:
        raise MeasureError(f"no vector {name} in the waveforms")
    values = np.asarray(waves[name], dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"vector {name} is empty or not finite")
    return values


def sample(waves, name, times):
    """The vector's value at each time, linearly interpolated."""
    time = _vector(waves, "time")
    values = _vector(waves, name)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.min() < time[0] or times.max() > time[-1]:
        raise MeasureError(f"a sample of {name} falls outside the run ({time[0]:g} to {time[-1]:g} s)")
    return np.interp(times, time, values)


def codes(waves, times, threshold, bits=8, pattern="v(d{bit})"):
    """Output codes at each time, bit b read from vector d<b> against the threshold."""
    total = np.zeros(np.size(times), dtype=int)
    for bit in range(bits):
        level = sample(waves, pattern.format(bit=bit), times)
        if np.any(np.abs(level - threshold) < 0.1 * threshold):
            raise MeasureError(f"d{bit} is between levels at a sample, so the code is not settled")
        total += (level > threshold).astype(int) << bit
    return total


def worst_error(measured, ideal):
    """Largest |measured - ideal| in LSB."""
    measured, ideal = np.asarray(measured), np.asarray(ideal)
    if measured.shape != ideal.shape or measured.size == 0:
        raise MeasureError("measured and ideal codes differ in count")
    return int(np.max(np.abs(measured - ideal)))


def crossing(waves, name, level, after, rising):
    """First time after 'after' that the vector crosses the level in the given direction."""
    time = _vector(waves, "time")
    values = _vector(waves, name)
    above = values > level
    edges = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))
    if edges.size == 0:
        raise MeasureError(f"{name} never {'rises' if rising else 'falls'} through {level:g} V after {after:g} s")
    i = edges[0]
    return time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])


def average_power(waves, supplies, start, stop):
    """Mean power delivered by the named sources between start and stop.

    supplies maps a branch current vector (ngspice's sign: current into the source's plus node) to the
    voltage vector or fixed voltage of that source. Power delivered is -V * I.
    """
    if stop <= start:
        raise MeasureError("the power window is empty")
    time = _vector(waves, "time")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the power window falls outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    total = np.zeros_like(grid)
    for current, volts in supplies.items():
        amps = np.interp(grid, time, _vector(waves, current))
        level = volts if np.isscalar(volts) else np.interp(grid, time, _vector(waves, volts))
        total += -level * amps
    return float(np.trapezoid(total, grid) / (stop - start))


def largest_shift(waves, name, times, reference_times):
    """Largest |v(t) - v(t_ref)| over paired instants, in volts."""
    if len(times) != len(reference_times) or len(times) == 0:
        raise MeasureError("instants and reference instants differ in count")
    return float(np.max(np.abs(sample(waves, name, times) - sample(waves, name, reference_times))))


def signed_word(word):
    """A 5-bit trim word as a signed step count: the sign bit set means the trip point is raised."""
    if not 0 <= word < 32:
        raise MeasureError(f"trim word {word} is not 5 bits")
    magnitude = word & 15
    return magnitude if word & 16 else -magnitude


def longest_overlap(waves, names, threshold):
    """Longest time during which two or more of the named vectors stand above the threshold."""
    time = _vector(waves, "time")
    count = np.zeros(time.size, dtype=int)
    for name in names:
        count += (_vector(waves, name) > threshold).astype(int)
    both = count >= 2
    longest, start = 0.0, None
    for index in range(time.size):
        if both[index] and start is None:
            start = time[index - 1] if index else time[0]
        if not both[index] and start is not None:
            longest = max(longest, time[index] - start)
            start = None
    if start is not None:
        longest = max(longest, time[-1] - start)
    return float(longest)
