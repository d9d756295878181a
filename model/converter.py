"""Behavioural model of the converter: ladder, string, trimmed comparators, T/H and encoders."""

from dataclasses import dataclass

import numpy as np

BITS = 8
SEGMENTS = 16
COMPARATORS = 15
VREFL = 0.75
VREFH = 1.55
LSB = (VREFH - VREFL) / 2**BITS
# the references come from the bench through 1 Ohm
REFERENCE_OHM = 1.0
# calibration holds the string on segment 8 and the search reads three samples a bit
CALIBRATION_SEGMENT = 8
VOTES = 3
MAGNITUDE_BITS = 4


@dataclass
class Draw:
    """One mismatch sample of the converter: relative errors and raw trip points."""
    segment_error: np.ndarray       # 16 coarse segments
    unit_error: np.ndarray          # 16 fine units
    coarse_trip_mv: np.ndarray      # 15 raw trip points, half unit off, no trim
    fine_trip_mv: np.ndarray
    coarse_scale: np.ndarray        # relative trim strength of each comparator
    fine_scale: np.ndarray


def nominal_draw():
    zero = np.zeros(COMPARATORS)
    return Draw(np.zeros(SEGMENTS), np.zeros(SEGMENTS), zero.copy(), zero.copy(), np.ones(COMPARATORS),
                np.ones(COMPARATORS))


def random_draw(parameters, seed):
    """A mismatch sample from the spreads that the block simulations measured."""
    ladder, comparator = parameters["ladder"], parameters["comparator"]
    generator = np.random.default_rng(seed)
    return Draw(generator.normal(0, ladder["sigma_rs"], SEGMENTS), generator.normal(0, ladder["sigma_rf"], SEGMENTS),
                generator.normal(0, comparator["sigma_trip_mv"], COMPARATORS),
                generator.normal(0, comparator["sigma_trip_mv"], COMPARATORS),
                1 + generator.normal(0, comparator["sigma_range_rel"], COMPARATORS),
                1 + generator.normal(0, comparator["sigma_range_rel"], COMPARATORS))


# ---- ladder and fine string ----------------------------------------------------------------------

def solve_ladder(segment_ohm, unit_ohm=None, bottom_ohm=None, top_ohm=None, segment=None):
    """Node voltages of the coarse ladder, with the fine string across one segment when given.

    Returns (t0..t16, f0..f16 or None). Nodal analysis: the references drive t0 and t16 through
    REFERENCE_OHM, the string's ends meet t_k and t_k+1 through the two switches.
    """
    coarse = SEGMENTS + 1
    size = coarse + (SEGMENTS + 1 if segment is not None else 0)
    matrix = np.zeros((size, size))
    current = np.zeros(size)

    def conductance(a, b, ohm):
        g = 1.0 / ohm
        matrix[a, a] += g
        matrix[b, b] += g
        matrix[a, b] -= g
        matrix[b, a] -= g

    for k in range(SEGMENTS):
        conductance(k, k + 1, segment_ohm[k])
    for node, volts in ((0, VREFL), (SEGMENTS, VREFH)):
        matrix[node, node] += 1.0 / REFERENCE_OHM
        current[node] += volts / REFERENCE_OHM
    if segment is not None:
        for j in range(SEGMENTS):
            conductance(coarse + j, coarse + j + 1, unit_ohm[j])
        conductance(coarse, segment, bottom_ohm[segment])
        conductance(coarse + SEGMENTS, segment + 1, top_ohm[segment])
    volts = np.linalg.solve(matrix, current)
    return volts[:coarse], (volts[coarse:] if segment is not None else None)


def ladder_taps(parameters, draw):
    """Unloaded coarse taps t1..t15 and, for each segment, the loaded fine taps f1..f15 (16 x 15)."""
    ladder = parameters["ladder"]
    segment_ohm = np.array(ladder["rs_ohm"]) * (1 + draw.segment_error)
    unit_ohm = np.array(ladder["rf_ohm"]) * (1 + draw.unit_error)
    coarse, _ = solve_ladder(segment_ohm)
    fine = np.array([solve_ladder(segment_ohm, unit_ohm, ladder["ron_bottom_ohm"], ladder["ron_top_ohm"], k)[1][1:-1]
                     for k in range(SEGMENTS)])
    return coarse[1:-1], fine


# ---- comparators and their trim ------------------------------------------------------------------

def trim_shift_mv(comparator, sign, magnitude):
    """Trip-point shift of a word, from the measured weight of each magnitude bit (half unit excluded)."""
    trip = comparator["trip_mv"]
    base = trip[f"s{sign}m0"]
    shift = np.zeros(np.shape(magnitude))
    for bit in range(MAGNITUDE_BITS):
        weight = trip[f"s{sign}m{1 << bit}"] - base
        shift = shift + weight * ((np.asarray(magnitude) >> bit) & 1)
    return shift


def half_unit_mv(comparator, sign):
    return comparator["trip_mv"][f"s{sign}m0"] - comparator["half_off_trip_mv"][f"s{sign}m0"]


def drift_mv(comparator, common_mode):
    """Trip-point change with input common mode, from its value at 1.15 V."""
    levels = [0.75, 1.15, 1.55]
    values = [comparator["cm_trip_mv"][f"{level:.2f}"] for level in levels]
    return np.interp(common_mode, levels, values) - comparator["cm_trip_mv"]["1.15"]


def raw_trip_mv(comparator):
    """Trip point with no trim current and the half unit off, the same for either sign bit."""
    return 0.5 * (comparator["half_off_trip_mv"]["s0m0"] + comparator["half_off_trip_mv"]["s1m0"])


def trip_mv(comparator, raw, scale, sign, magnitude, common_mode, conversion):
    """Trip point of (vin - ref) in mV, in calibration or in conversion, at a common mode."""
    half = np.where(sign == 1, half_unit_mv(comparator, 1), half_unit_mv(comparator, 0)) if conversion else 0.0
    shift = np.where(sign == 1, trim_shift_mv(comparator, 1, magnitude), trim_shift_mv(comparator, 0, magnitude))
    return raw + scale * (shift + half) + drift_mv(comparator, common_mode)


def search(comparator, raw, scale, common_mode, generator=None):
    """The sequencer's search on each comparator: sign first, then magnitude bits 3 to 0, majority of three.

    In calibration both inputs sit on the reference, so a comparator reads high when its trip point
    is below zero (plus its noise). Returns the signed words as (sign, magnitude) arrays.
    """
    noise = comparator["noise_rms_mv"]

    def reads_high(sign, magnitude):
        trip = trip_mv(comparator, raw, scale, sign, magnitude, common_mode, conversion=False)
        votes = np.zeros(np.shape(raw), dtype=int)
        for _ in range(VOTES):
            sample = generator.normal(0, noise, np.shape(raw)) if generator is not None else 0.0
            votes += (sample > trip).astype(int)
        return (votes * 2 > VOTES).astype(int)

    magnitude = np.zeros(np.shape(raw), dtype=int)
    sign = reads_high(np.zeros_like(magnitude), magnitude)
    magnitude[:] = 1 << (MAGNITUDE_BITS - 1)
    for bit in range(MAGNITUDE_BITS - 1, -1, -1):
        decision = reads_high(sign, magnitude)
        magnitude = np.where(decision != sign, magnitude & ~(1 << bit), magnitude)
        if bit:
            magnitude = magnitude | (1 << (bit - 1))
    return sign, magnitude


# ---- encoders --------------------------------------------------------------------------------------

def coarse_segment(decisions):
    """Segment from the 15 coarse latches (columns): segment k wins when t_k is set and the next two
    are clear, so one bubble next to the transition resolves upward; the ROM ORs the winners' codes."""
    bits = np.asarray(decisions, dtype=int)
    padded = np.concatenate([bits, np.zeros((bits.shape[0], 2), dtype=int)], axis=1)
    code = np.zeros(bits.shape[0], dtype=int)
    for k in range(1, COMPARATORS + 1):
        hot = padded[:, k - 1] & (1 - padded[:, k]) & (1 - padded[:, k + 1])
        code |= hot * k
    return code


def fine_code(decisions):
    """Lower four bits from the 15 fine latches by the binary search that fine_enc wires."""
    t = np.asarray(decisions, dtype=int)
    tap = lambda j: t[:, j - 1]
    msb = tap(8)
    bit2 = np.where(msb == 1, tap(12), tap(4))
    select = bit2 + 2 * msb
    columns = lambda taps: np.stack([tap(j) for j in taps], axis=1)[np.arange(len(select)), select]
    bit1 = columns([2, 6, 10, 14])
    odd_low = columns([1, 5, 9, 13])
    odd_high = columns([3, 7, 11, 15])
    bit0 = np.where(bit1 == 1, odd_high, odd_low)
    return 8 * msb + 4 * bit2 + 2 * bit1 + bit0


# ---- the converter -------------------------------------------------------------------------------

class Converter:
    """One calibrated converter: a mismatch draw, its trim words and its noise."""

    def __init__(self, parameters, draw=None, noise_seed=None):
        self.parameters = parameters
        self.draw = draw if draw is not None else nominal_draw()
        self.generator = np.random.default_rng(noise_seed) if noise_seed is not None else None
        self.coarse_taps, self.fine_taps = ladder_taps(parameters, self.draw)
        comparator = parameters["comparator"]
        # each comparator is trimmed with its inputs on its own reference
        self.coarse_word = search(comparator, self.coarse_raw(), self.draw.coarse_scale, self.coarse_taps, self.generator)
        calibration_taps = self.fine_taps[CALIBRATION_SEGMENT]
        self.fine_word = search(comparator, self.fine_raw(), self.draw.fine_scale, calibration_taps, self.generator)

    def coarse_raw(self):
        return raw_trip_mv(self.parameters["comparator"]) + self.draw.coarse_trip_mv

    def fine_raw(self):
        return raw_trip_mv(self.parameters["comparator"]) + self.draw.fine_trip_mv

    def residual_mv(self):
        """Trip points in conversion after trim at each comparator's own reference (coarse, fine on segment 8)."""
        comparator = self.parameters["comparator"]
        coarse = trip_mv(comparator, self.coarse_raw(), self.draw.coarse_scale, *self.coarse_word, self.coarse_taps, True)
        fine = trip_mv(comparator, self.fine_raw(), self.draw.fine_scale, *self.fine_word,
                       self.fine_taps[CALIBRATION_SEGMENT], True)
        return coarse, fine

    def convert(self, held, coarse_seen=None, noisy=True, slope=None):
        """Codes for input levels (V) at the sampling instant. coarse_seen is what the coarse comparators
        see, if not that level, and slope (V/s) how fast the input moves there."""
        front = self.parameters["front_end"]
        track = self.parameters["track"]
        comparator = self.parameters["comparator"]
        held = np.atleast_1d(np.asarray(held, dtype=float))
        coarse_seen = held if coarse_seen is None else np.atleast_1d(np.asarray(coarse_seen, dtype=float))
        slope = 0.0 if slope is None else np.atleast_1d(np.asarray(slope, dtype=float))
        noise = comparator["noise_rms_mv"] if noisy and self.generator is not None else 0.0

        def noisy_mv(shape):
            return self.generator.normal(0, noise, shape) if noise else 0.0

        def lag(volts):
            return np.interp(volts, track["levels_v"], track["delay_ns"]) * 1e-9 * slope

        # hold: the switch's level-dependent lag behind a moving input, the pedestal on the cap, then
        # the charge the fine preamplifiers take when the string connects
        def pedestal(volts):
            return np.interp(volts, front["levels_v"], front["pedestal_mv"]) * 1e-3

        vhold_coarse = coarse_seen - lag(coarse_seen) + pedestal(coarse_seen)
        vhold = held - lag(held) + pedestal(held)
        vhold_fine = vhold + np.interp(held, front["levels_v"], front["connection_mv"]) * 1e-3

        # coarse decision on the unloaded taps
        coarse_trip = trip_mv(comparator, self.coarse_raw(), self.draw.coarse_scale, *self.coarse_word,
                              self.coarse_taps, True)
        difference = (vhold_coarse[:, None] - self.coarse_taps[None, :]) * 1e3
        segment = coarse_segment(difference + noisy_mv(difference.shape) > coarse_trip[None, :])

        # fine decision on the loaded string, which started from the input and has not quite settled
        settled = self.fine_taps[segment]
        taps = settled + front["settle_fraction"] * (held[:, None] - settled)
        sign, magnitude = self.fine_word
        fine_trip = trip_mv(comparator, self.fine_raw()[None, :], self.draw.fine_scale[None, :], sign[None, :],
                            magnitude[None, :], taps, True)
        difference = (vhold_fine[:, None] - taps) * 1e3
        fine = fine_code(difference + noisy_mv(difference.shape) > fine_trip)
        return SEGMENTS * segment + fine


def ideal_code(volts):
    return np.clip(np.floor((np.asarray(volts) - VREFL) / LSB), 0, 2**BITS - 1).astype(int)
