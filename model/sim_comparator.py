"""Comparator and bias block simulations: trip points, preamplifier, noise estimate and mismatch."""

import json
import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

from model import spice
from model.spice import SimulationError

BENCH = spice.ROOT / "benches/model/comparator.sp"
COPY = spice.ROOT / "benches/model/comparator_copy.sp"

SPAN_MV = 40.0
STEPS = 12
MISMATCH_SEED = 4099
INSTANCES = 16
WORDS = [(sign, magnitude) for sign in (0, 1) for magnitude in (0, 1, 2, 4, 8, 15)]
COMMON_MODES = ("0.75", "1.15", "1.55")
GAIN_STEP_MV = 1.0

# The latch samples d1 - d2 at fire, so the preamplifier's output noise counts over its whole
# spectrum. The band starts at 1 kHz, below which flicker noise drifts slower than a 1 ms record
# and acts as offset, and ends at 10 GHz, where a single pole near 20 MHz leaves under 1% of the
# power uncounted.
NOISE_BAND_HZ = (1e3, 1e10)

# fire rises near 1 ns and the outputs are read at 6 ns. The step is capped at 20 ps because the
# latch needs short trapezoidal steps. Against a 10 ps cap, the trip points of four mismatched
# copies moved by at most 0.02 mV (one bisection step) at 20 ps, and by 0.27 mV at 50 ps.
TRAN = "tran 20p 6n"
RESOLVED_V = 0.5
BALANCED_V = 1e-6

FIRE_LINE_F = 47e-15
FIRE_INPUT_F = 4.5e-15
ROW = 15


def word_name(sign, magnitude):
    return f"s{sign}m{magnitude}"


def circuit(copies):
    load = max(ROW - copies, 0) * FIRE_INPUT_F + FIRE_LINE_F
    text = [Template(BENCH.read_text()).substitute(kit=spice.kit_cells(), fire_load=f"{load:.4g}")]
    for index in range(copies):
        text.append(Template(COPY.read_text()).substitute(k=index))
    return "\n".join(text)


# control language

def word_lines(sign, magnitude, cal_b=True):
    levels = [(4, sign)] + [(bit, (magnitude >> bit) & 1) for bit in (3, 2, 1, 0)]
    lines = [f"alter vtrim{bit} dc = {'high' if high else 0}" for bit, high in levels]
    lines += ["alter vcal dc = 0", f"alter vcal_b dc = {'high' if cal_b else 0}"]
    return lines


def bisection_lines(cases, common_mode):
    """One bisection over the +-SPAN_MV window for each (case, copy), all stepped together."""
    lines = [f"alter vref dc = {common_mode}"]
    for case, index in cases:
        lines += [f"let lo_{case} = {-SPAN_MV}", f"let hi_{case} = {SPAN_MV}"]
    # alter takes a vector at full precision; $& would round the level to six digits
    lines += ["let step = 0", f"while step < {STEPS}"]
    for case, index in cases:
        lines += [f"let mid_{case} = (lo_{case} + hi_{case})/2",
                  f"let level_{case} = {common_mode} + mid_{case}/1000",
                  f"alter vvin{index} dc = level_{case}"]
    lines += [TRAN, "let last = length(time) - 1"]
    for case, index in cases:
        lines += [f"let decision_{case} = v(outp{index})[last] - v(outn{index})[last]",
                  f"let gate_{case} = 1000*(v(xdut{index}.inp)[0] - v(ref{index})[0])",
                  f'echo "{case}_p$&step = $&mid_{case}"',
                  f"let balance_{case} = v(xdut{index}.la)[last] - v(xdut{index}.lb)[last]",
                  f'echo "{case}_d$&step = $&decision_{case}"',
                  f'echo "{case}_l$&step = $&balance_{case}"',
                  f'echo "{case}_g$&step = $&gate_{case}"',
                  f"if balance_{case} > 0", f"set up_{case} = 1", "else", f"set up_{case} = 0", "end"]
    # Vectors made after tran sit in its plot and go with it, so the bracket lives in const.
    lines.append("destroy all")
    for case, index in cases:
        lines += [f"if $up_{case} = 1", f"let hi_{case} = mid_{case}", "else", f"let lo_{case} = mid_{case}", "end"]
    lines += ["let step = step + 1", "end"]
    return lines


def control(lines, solver):
    return "\n".join([f".options {solver}", ".control", "set num_threads=1", "let high = @vdvdd[dc]", *lines,
                      "rusage all", ".endc"])


def nominal_body():
    saved = ["outp0", "outn0", "xdut0.la", "xdut0.lb", "xdut0.inp", "ref0"]
    lines = word_lines(0, 0)

    # preamplifier gain and pole, latch in reset
    lines += ["alter vref dc = 1.15"]
    for name, offset in (("plus", GAIN_STEP_MV), ("minus", -GAIN_STEP_MV)):
        lines += [f"alter vvin0 dc = {1.15 + offset / 1000:.6f}", "op",
                  "let split = v(xdut0.d1) - v(xdut0.d2)", f'echo "preamp_{name} = $&split"', "destroy all"]
    lines += ["alter vvin0 dc = 1.15", "ac dec 20 1e4 1e10",
              "let response = mag((v(xdut0.d1) - v(xdut0.d2))/(v(vhold0) - v(ref0)))",
              "meas ac corner_hz when response = response[0]/sqrt(2) fall=1",
              'echo "preamp_corner_hz = $&corner_hz"', "destroy all"]

    # noise estimate; the summary argument keeps each device's total for the resistor check
    lo, hi = NOISE_BAND_HZ
    lines += [f"noise v(xdut0.d1, xdut0.d2) vvin0 dec 20 {lo:g} {hi:g} 1", "setplot noise2",
              "let total = onoise_total", "let load = onoise_total_r.xdut0.xrla1.x0.rbody",
              'echo "noise_output_v = $&total"', 'echo "noise_load_v = $&load"', "destroy all"]

    # trip points in conversion
    lines.append("save " + " ".join(saved))
    for sign, magnitude in WORDS:
        name = word_name(sign, magnitude)
        lines += word_lines(sign, magnitude) + bisection_lines([(f"trip_{name}", 0)], 1.15)
    # With cal and cal_b both low the reference's PMOS switch conducts beside the input's, so inp
    # sits between vin and ref and the trip point is read as the pair's gate difference.
    for sign in (0, 1):
        lines += word_lines(sign, 0, cal_b=False) + bisection_lines([(f"half_s{sign}m0", 0)], 1.15)
    for level in COMMON_MODES:
        if level != "1.15":
            lines += word_lines(0, 0) + bisection_lines([(f"cm_{level.replace('.', 'p')}", 0)], level)
    # KLU breaks .noise, so this deck keeps to Sparse.
    return circuit(1) + "\n" + control(lines, "sparse")


def mismatch_body(instances, solver="klu"):
    saved = [f"{node}{index}" for index in range(instances) for node in ("outp", "outn", "ref")]
    saved += [f"xdut{index}.{node}" for index in range(instances) for node in ("inp", "la", "lb")]

    # ngspice draws the kit's mismatch again at the first alter, so the deck alters before its first
    # analysis, and the preamplifier splits at the start and the end show that the draw held.
    lines = word_lines(0, 0) + held_lines("first", instances) + ["save " + " ".join(saved)]
    for sign, magnitude in ((0, 0), (1, 15)):
        name = word_name(sign, magnitude)
        lines += word_lines(sign, magnitude)
        lines += bisection_lines([(f"mm_{name}_{index}", index) for index in range(instances)], 1.15)
    lines += ["save all"] + word_lines(0, 0) + held_lines("last", instances)
    return circuit(instances) + "\n" + control(lines, solver)


def held_lines(name, instances):
    lines = ["alter vref dc = 1.15"] + [f"alter vvin{index} dc = 1.15" for index in range(instances)] + ["op"]
    for index in range(instances):
        lines += [f"let split = v(xdut{index}.d1) - v(xdut{index}.d2)", f'echo "held_{name}_{index} = $&split"']
    return lines + ["destroy all"]


# post-processing

def bisected(probes, balances, outputs, span=SPAN_MV):
    """The trip point that a bisection's probes and decisions bracket, checked against a replay.

    The latch's own nodes decide (la - lb above zero reads the input above the trip point), since
    an input within microvolts of the trip point can leave the outputs unresolved at the read.
    Resolved outputs must agree. A bracket that never left an edge of the window means that the
    trip point lies outside it.
    """
    if not probes or not len(probes) == len(balances) == len(outputs):
        raise SimulationError("a bisection needs one decision for each probe")
    low, high = -span, span
    for probe, balance, output in zip(probes, balances, outputs):
        middle = (low + high) / 2
        if abs(probe - middle) > 1e-4 * span:
            raise SimulationError(f"probe {probe} mV is not the bracket's middle {middle} mV")
        if not (math.isfinite(balance) and abs(balance) > BALANCED_V):
            raise SimulationError(f"the latch had not left its balance at {probe} mV")
        if abs(output) >= RESOLVED_V and (output > 0) != (balance > 0):
            raise SimulationError(f"the outputs and the latch disagree at {probe} mV")
        if balance > 0:
            high = middle
        else:
            low = middle
    if low == -span or high == span:
        raise SimulationError(f"the trip point lies outside +-{span} mV")
    return (low + high) / 2


def at_gate(probes, gates, trip):
    """The pair's gate difference at a trip point, from a straight line through (probe, gate)."""
    if len(probes) != len(gates) or len(probes) < 2:
        raise SimulationError("the gate difference needs two probes or more")
    mean_probe = statistics.fmean(probes)
    mean_gate = statistics.fmean(gates)
    spread = sum((probe - mean_probe) ** 2 for probe in probes)
    if spread == 0:
        raise SimulationError("all probes are equal")
    slope = sum((probe - mean_probe) * (gate - mean_gate) for probe, gate in zip(probes, gates)) / spread
    return mean_gate + slope * (trip - mean_probe)


def trip(found, case, gate=False):
    probes = spice.series(found, f"{case}_p", STEPS)
    point = bisected(probes, spice.series(found, f"{case}_l", STEPS), spice.series(found, f"{case}_d", STEPS))
    if gate:
        return at_gate(probes, spice.series(found, f"{case}_g", STEPS), point)
    return point


def sample_sigma(values):
    if len(values) < 2:
        raise SimulationError("a spread needs two values or more")
    return statistics.stdev(values)


def relative_range_sigma(low, high):
    """std over instances of (high - low), relative to its mean."""
    if len(low) != len(high):
        raise SimulationError("each instance needs both trip points")
    ranges = [top - bottom for bottom, top in zip(low, high)]
    mean = statistics.fmean(ranges)
    if mean <= 0:
        raise SimulationError(f"the trim range has mean {mean} mV, not above zero")
    return sample_sigma(ranges) / mean


def preamp_gain(plus, minus, step_mv=GAIN_STEP_MV):
    """d(v(d1) - v(d2))/d(vin - ref) from operating points at +-step_mv."""
    return (plus - minus) / (2 * step_mv / 1000)


def input_noise_mv(output_rms_v, gain):
    """An estimate: the preamplifier's integrated output noise over the magnitude of its DC gain."""
    if not (math.isfinite(output_rms_v) and output_rms_v > 0):
        raise SimulationError(f"output noise {output_rms_v} V is not a positive number")
    if not (math.isfinite(gain) and abs(gain) > 0.1):
        raise SimulationError(f"preamplifier gain {gain} is too small to refer noise through")
    return 1000 * output_rms_v / abs(gain)


def pole_tau_ns(corner_hz):
    if not (math.isfinite(corner_hz) and corner_hz > 0):
        raise SimulationError(f"the -3 dB frequency {corner_hz} Hz is not a positive number")
    return 1e9 / (2 * math.pi * corner_hz)


def figures(nominal, mismatch, instances, seed):
    gain = preamp_gain(spice.one(nominal, "preamp_plus"), spice.one(nominal, "preamp_minus"))
    output_noise = spice.one(nominal, "noise_output_v")
    # A silent load resistor would read the noise low without any error.
    if not spice.one(nominal, "noise_load_v") > 0.01 * output_noise:
        raise SimulationError("the poly load resistor makes no noise in .noise")
    common = {level: trip(nominal, f"cm_{level.replace('.', 'p')}") for level in COMMON_MODES if level != "1.15"}
    trips = {word_name(*word): trip(nominal, f"trip_{word_name(*word)}") for word in WORDS}
    common["1.15"] = trips["s0m0"]
    sigma = range_sigma = None
    if mismatch is not None:
        for index in range(instances):
            first, last = spice.one(mismatch, f"held_first_{index}"), spice.one(mismatch, f"held_last_{index}")
            if abs(first - last) > 1e-6:
                raise SimulationError(f"copy {index} changed its mismatch draw during the run")
        low = [trip(mismatch, f"mm_s0m0_{index}") for index in range(instances)]
        high = [trip(mismatch, f"mm_s1m15_{index}") for index in range(instances)]
        sigma, range_sigma = sample_sigma(low), relative_range_sigma(low, high)
        if sigma < 1e-3:
            raise SimulationError("the copies show no mismatch")
    return {"comparator": {
        "trip_mv": trips,
        "half_off_trip_mv": {f"s{sign}m0": trip(nominal, f"half_s{sign}m0", gate=True) for sign in (0, 1)},
        "cm_trip_mv": {level: common[level] for level in COMMON_MODES},
        "preamp_gain": gain,
        "preamp_tau_ns": pole_tau_ns(spice.one(nominal, "preamp_corner_hz")),
        "noise_rms_mv": input_noise_mv(output_noise, gain),
        "noise_band_hz": list(NOISE_BAND_HZ),
        "sigma_trip_mv": sigma,
        "sigma_range_rel": range_sigma,
        "instances": instances, "mismatch_seed": seed}}


# runs

def simulate(folder, header, netlist, mismatch_seed=MISMATCH_SEED, instances=INSTANCES):
    """The comparator's parameters at the header's corner. A mismatch_seed of None leaves out the
    mismatch run, and its spreads are then None."""
    folder = Path(folder).resolve()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        nominal = pool.submit(spice.run, "comparator", nominal_body(), folder, header, netlist)
        spread = None
        if mismatch_seed is not None:
            mismatched = folder / "header_mismatch.spice"
            mismatched.write_text(spice.mismatch_header(header.read_text(), mismatch_seed))
            spread = pool.submit(spice.run, "comparator_mismatch", mismatch_body(instances), folder, mismatched, netlist)
        nominal = nominal.result()
        spread = spread.result() if spread else None
    return figures(nominal, spread, instances if spread else 0, mismatch_seed)


def flat(tree, prefix=""):
    """(name, number) pairs of a nested result, named as signoff reads figures."""
    items = tree.items() if isinstance(tree, dict) else enumerate(tree)
    for key, value in items:
        name = f"{prefix}{str(key).replace('.', 'p')}"
        if isinstance(value, (dict, list)):
            yield from flat(value, name + "_")
        else:
            yield name, value


def main():
    try:
        inputs = spice.signoff_inputs()
        result = simulate(inputs["dir"], inputs["header"], inputs["netlist"])
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(json.dumps(result, indent=1))
    for name, value in flat(result["comparator"]):
        if value is not None:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
