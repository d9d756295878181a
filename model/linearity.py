"""Static and dynamic figures of a code function: transitions, DNL, INL, code density and SNDR."""

import numpy as np

CODES = 256


class LinearityError(ValueError):
    pass


def transitions(convert, low, high, lsb, grid_per_lsb=32, refinements=14):
    """Transition levels T_1..T_255 of convert(volts) -> codes: the lowest input at which the code reaches k.

    A grid finds the first point at or above each code, bisection then narrows it. A code that is never
    reached raises, since its neighbours' DNL would be undefined.
    """
    grid = np.arange(low, high + lsb / grid_per_lsb, lsb / grid_per_lsb)
    codes = np.maximum.accumulate(np.asarray(convert(grid)))
    wanted = np.arange(1, CODES)
    first = np.searchsorted(codes, wanted, side="left")
    if first[-1] >= len(grid) or first[0] == 0:
        raise LinearityError("the input range does not cover every code transition")
    above, below = grid[first], grid[first - 1]
    for _ in range(refinements):
        middle = 0.5 * (above + below)
        reached = np.asarray(convert(middle)) >= wanted
        above = np.where(reached, middle, above)
        below = np.where(reached, below, middle)
    return 0.5 * (above + below)


def dnl_inl(levels):
    """DNL of codes 1..254 and terminal-based INL of transitions 1..255, in LSB of the endpoint line."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES - 1,) or not np.all(np.isfinite(levels)):
        raise LinearityError(f"{CODES - 1} finite transition levels expected, got shape {levels.shape}")
    step = (levels[-1] - levels[0]) / (CODES - 2)
    if step <= 0:
        raise LinearityError("the transition levels do not rise")
    dnl = np.diff(levels) / step - 1
    inl = (levels - (levels[0] + step * np.arange(CODES - 1))) / step
    return dnl, inl


def density_transitions(codes, offset, amplitude):
    """Transition levels from the code density of a sine (the cumulative histogram method).

    T_k = offset - amplitude * cos(pi * CH_{k-1} / N), CH the cumulative count of codes below k.
    """
    codes = np.asarray(codes)
    if codes.size == 0:
        raise LinearityError("no codes")
    counts = np.bincount(codes, minlength=CODES)[:CODES]
    if counts[0] == 0 or counts[-1] == 0:
        raise LinearityError("the sine does not reach both end codes, so the histogram cannot be used")
    cumulative = np.cumsum(counts)[:-1] / codes.size
    return offset - amplitude * np.cos(np.pi * cumulative)


def sndr_db(codes, signal_bin):
    """SNDR of a coherently sampled record: the signal bin against every other bin but DC."""
    record = np.asarray(codes, dtype=float)
    if record.size < 8 or not 0 < signal_bin < record.size // 2:
        raise LinearityError(f"signal bin {signal_bin} does not fit a record of {record.size}")
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    power[0] = 0.0
    signal = power[signal_bin]
    rest = power.sum() - signal
    if signal <= 0 or rest <= 0:
        raise LinearityError("the record holds no signal or no error at all")
    return 10 * np.log10(signal / rest)


def coherent_sine(samples, cycles, amplitude, offset, phase=0.0):
    """Sample values of a sine with the given number of whole cycles in the record."""
    if np.gcd(samples, cycles) != 1:
        raise LinearityError(f"{cycles} cycles in {samples} samples repeat codes: not coherent")
    n = np.arange(samples)
    return offset + amplitude * np.sin(2 * np.pi * cycles * n / samples + phase)
