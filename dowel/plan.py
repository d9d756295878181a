"""Stimulus plans of the whole-converter runs: clock, reset, levels, ripple and sample times."""

from dataclasses import dataclass, field

import numpy as np

SEGMENT_ORDER = [0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8]
BITS = 8
EDGE = 1e-9
KINDS = ("main", "calibration", "fast", "rearm")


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
    """One whole-converter run.

    main: calibration, the 32 levels, then the first 16 again under ripple (the locked rows).
    calibration: calibration alone, for comparing simulator settings.
    fast: calibration at 1 MS/s, then the 32 levels at 2 MS/s.
    rearm: reset asserted again in the middle of the search, then calibration and 4 levels.
    """
    vrefl: float
    vrefh: float
    dvdd: float
    kind: str = "main"
    period: float = 1e-6
    fast_period: float = 0.5e-6
    ramp: float = 100e-9            # supplies, references and bias rise from zero
    reset_cycles: int = 3
    # The second reset lands while sel_en is high, and calibration then restarts.
    rearm_cycle: int = 6
    rearm_cycles: int = 2
    calibration_cycles: int = 24    # cal_seq needs 22 after reset release
    ripple_vpp: float = 0.05
    ripple_hz: float = 16e6
    ripple_lead: float = 2e-9       # a ripple edge this long before each rising clock edge
    level_delay: float = 50e-9      # level steps this long after the rising edge, once track has resumed
    conversions: list = field(default_factory=list)

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"unknown run kind {self.kind!r}, expected one of {', '.join(KINDS)}")
        self.first_release = (self.reset_cycles + 0.25) * self.period
        if self.kind == "rearm":
            self.rearm = (self.rearm_cycle + 0.75) * self.period
            self.reset_release = self.rearm + self.rearm_cycles * self.period - self.period / 2
        else:
            self.rearm = None
            self.reset_release = self.first_release
        self.start_cycle = int(np.ceil(self.reset_release / self.period)) + self.calibration_cycles
        self.conversions = []
        self.ripple_start = self.ripple_stop = None
        self.fast_start = None
        codes = level_codes()
        volts = level_volts(codes, self.vrefl, self.vrefh)
        start = self.start_cycle * self.period

        if self.kind == "calibration":
            self.stop = start
        elif self.kind == "rearm":
            for index in range(4):
                self._add("levels", codes[index], volts[index], start + index * self.period, self.period)
            self.stop = start + 4.7 * self.period
        elif self.kind == "fast":
            self.fast_start = start
            for index, (code, level) in enumerate(zip(codes, volts)):
                self._add("levels_2m", code, level, start + index * self.fast_period, self.fast_period)
            self.stop = start + 33.2 * self.fast_period
        else:
            for index, (code, level) in enumerate(zip(codes, volts)):
                self._add("levels", code, level, start + index * self.period, self.period)
            self.ripple_start = start + 32 * self.period
            for index, (code, level) in enumerate(zip(codes[:16], volts[:16])):
                self._add("ripple", code, level, self.ripple_start + index * self.period, self.period)
            self.ripple_stop = self.ripple_start + 16.7 * self.period
            self.stop = self.ripple_stop

    def _add(self, phase, code, level, rising, period):
        # held at the next falling edge, decided at the rising edge after it, read well before the next capture
        self.conversions.append(Conversion(phase, code, level, rising + self.level_delay, rising + period + 0.6 * period))

    def phase_bounds(self):
        """(name, start, stop) of each phase of the run, in order."""
        start = self.start_cycle * self.period
        if self.kind == "calibration":
            return [("calibration", 0.0, self.stop)]
        if self.kind == "main":
            return [("calibration", 0.0, start), ("levels", start, self.ripple_start), ("ripple", self.ripple_start, self.stop)]
        return [("calibration", 0.0, start), (self.conversions[0].phase, start, self.stop)]

    def rising_edges(self):
        if self.fast_start is None:
            return np.arange(self.period, self.stop + self.period / 2, self.period)
        slow = np.arange(self.period, self.fast_start, self.period)
        fast = np.arange(self.fast_start, self.stop + self.fast_period / 2, self.fast_period)
        return np.concatenate([slow, fast])

    def power_window(self):
        """The 32 conversions at 1 MS/s, whole cycles only, ending before any ripple edge."""
        return self.start_cycle * self.period, (self.start_cycle + 32) * self.period

    def clock_pwl(self):
        """Low through power-up, then high while tracking: rising at each cycle start, falling half a period later."""
        points = [(0.0, 0.0)]
        for rising in self.rising_edges():
            period = self.fast_period if self.fast_start is not None and rising >= self.fast_start else self.period
            falling = rising + period / 2
            points += [(rising - EDGE / 2, 0.0), (rising + EDGE / 2, self.dvdd)]
            points += [(falling - EDGE / 2, self.dvdd), (falling + EDGE / 2, 0.0)]
        return points

    def reset_pwl(self):
        points = [(0.0, 0.0), (self.first_release, 0.0), (self.first_release + EDGE, self.dvdd)]
        if self.rearm is not None:
            points += [(self.rearm, self.dvdd), (self.rearm + EDGE, 0.0),
                       (self.reset_release, 0.0), (self.reset_release + EDGE, self.dvdd)]
        return points

    def input_pwl(self):
        """Mid scale after power-up, then each level through the run."""
        middle = (self.vrefl + self.vrefh) / 2
        points = [(0.0, 0.0), (self.ramp, middle)]
        level = middle
        for conversion in self.conversions:
            points += [(conversion.apply, level), (conversion.apply + EDGE, conversion.volts)]
            level = conversion.volts
        return points

    def first_ripple_edge(self):
        """The first edge after the last ripple-free decision, in phase with the edges before each rising clock edge."""
        return self.ripple_start - self.ripple_lead + 1 / self.ripple_hz

    def ripple_pwl(self):
        """Square ripple, +-half of its swing, with one edge ripple_lead before each rising clock edge."""
        if self.ripple_start is None:
            return [(0.0, 0.0)]
        half = 0.5 / self.ripple_hz
        first_edge = self.first_ripple_edge()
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
