"""Stimulus plan of the whole-converter bench: clock, reset, levels, ripple and sample times."""

from dataclasses import dataclass, field

import numpy as np

SEGMENT_ORDER = [0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8]
BITS = 8
EDGE = 1e-9


def level_codes():
    """The 32 codes k = 16 s + p: p = s in the first pass, p = (s + 8) mod 16 in the second."""
    first = [16 * s + s for s in SEGMENT_ORDER]
    second = [16 * s + (s + 8) % 16 for s in SEGMENT_ORDER]
    return first + second


def level_volts(codes, vrefl, vrefh):
    lsb = (vrefh - vrefl) / 2**BITS
    return [vrefl + (k + 0.5) * lsb for k in codes]


@dataclass
class Conversion:
    phase: str          # "levels", "ripple" or "levels_2m"
    code: int           # ideal code
    volts: float
    apply: float        # time the source steps to this level
    sample: float       # time the output register holds its code


@dataclass
class Plan:
    vrefl: float
    vrefh: float
    dvdd: float
    period: float = 1e-6
    fast_period: float = 0.5e-6
    reset_cycles: int = 3
    # A second reset lands mid-search while sel_en is high, and calibration then restarts.
    rearm_cycle: int = 6
    rearm_cycles: int = 2
    start_cycle: int = 33          # first cycle whose track window carries a level
    ripple_vpp: float = 0.05
    ripple_hz: float = 16e6
    ripple_lead: float = 2e-9       # a ripple edge this long before each rising clock edge
    level_delay: float = 50e-9      # level steps this long after the rising edge, once track has resumed
    conversions: list = field(default_factory=list)

    def __post_init__(self):
        codes = level_codes()
        volts = level_volts(codes, self.vrefl, self.vrefh)
        self.first_release = (self.reset_cycles + 0.25) * self.period
        self.rearm = (self.rearm_cycle + 0.75) * self.period
        self.reset_release = self.rearm + self.rearm_cycles * self.period - self.period / 2
        self.conversions = []
        for index, (code, level) in enumerate(zip(codes, volts)):
            self.conversions.append(self._conversion("levels", code, level, (self.start_cycle + index) * self.period, self.period))
        self.ripple_start = (self.start_cycle + 32) * self.period
        for index, (code, level) in enumerate(zip(codes[:16], volts[:16])):
            self.conversions.append(self._conversion("ripple", code, level, self.ripple_start + index * self.period, self.period))
        self.ripple_stop = self.ripple_start + 17 * self.period
        self.fast_start = self.ripple_stop + self.period
        for index, (code, level) in enumerate(zip(codes, volts)):
            self.conversions.append(self._conversion("levels_2m", code, level, self.fast_start + index * self.fast_period, self.fast_period))
        self.stop = self.fast_start + 33 * self.fast_period

    def _conversion(self, phase, code, level, rising, period):
        # held at the next falling edge, decided at the rising edge after it, read well before the next capture
        return Conversion(phase, code, level, rising + self.level_delay, rising + period + 0.6 * period)

    def rising_edges(self):
        slow = np.arange(0, self.fast_start, self.period)
        fast = np.arange(self.fast_start, self.stop + self.fast_period / 2, self.fast_period)
        return np.concatenate([slow, fast])

    def power_window(self):
        """The 32 conversions at 1 MS/s, whole cycles only."""
        return self.start_cycle * self.period, (self.start_cycle + 32) * self.period

    def clock_pwl(self):
        """High while tracking: rising edge at the cycle start, falling edge half a period later."""
        points = [(0.0, self.dvdd)]
        for rising in self.rising_edges():
            period = self.period if rising < self.fast_start else self.fast_period
            falling = rising + period / 2
            if rising > 0:
                points += [(rising - EDGE / 2, 0.0), (rising + EDGE / 2, self.dvdd)]
            points += [(falling - EDGE / 2, self.dvdd), (falling + EDGE / 2, 0.0)]
        return points

    def reset_pwl(self):
        return [(0.0, 0.0), (self.first_release, 0.0), (self.first_release + EDGE, self.dvdd),
                (self.rearm, self.dvdd), (self.rearm + EDGE, 0.0),
                (self.reset_release, 0.0), (self.reset_release + EDGE, self.dvdd)]

    def input_pwl(self):
        middle = (self.vrefl + self.vrefh) / 2
        points = [(0.0, middle)]
        level = middle
        for conversion in self.conversions:
            points += [(conversion.apply, level), (conversion.apply + EDGE, conversion.volts)]
            level = conversion.volts
        return points

    def ripple_pwl(self):
        """Square ripple, +-half of its swing, with one edge ripple_lead before each rising clock edge."""
        half = 0.5 / self.ripple_hz
        first_edge = self.ripple_start - self.period - self.ripple_lead
        edges = first_edge + half * np.arange(int(round((self.ripple_stop - first_edge) / half)) // 2 * 2 + 1)
        points = [(0.0, 0.0)]
        high = True
        for edge in edges:
            before = -self.ripple_vpp / 2 if high else self.ripple_vpp / 2
            after = -before
            if edge == edges[0]:
                before = 0.0
            if edge == edges[-1]:
                after = 0.0
            points += [(edge - EDGE / 2, before), (edge + EDGE / 2, after)]
            high = not high
        return points


def pwl_text(points):
    """PWL pairs for a SPICE source, six pairs a line."""
    pairs = [f"{time:.12g} {value:.9g}" for time, value in points]
    lines = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return "pwl(\n+ " + "\n+ ".join(lines) + " )"
