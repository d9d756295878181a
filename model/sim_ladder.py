"""Ladder and front-end block simulations for the model, at the corner signoff hands us."""

import json
import math
import sys
from pathlib import Path

from model import spice

BENCHES = spice.ROOT / "benches" / "model"
SEGMENTS = 16
UNITS = 16
MISMATCH_SEEDS = (11, 12, 13)
# the segment whose fine units are read under mismatch, the one calibration uses
MISMATCH_SEGMENT = 8
MINIMUM_LEVELS = 3


def positive(name, values):
    for index, value in enumerate(values):
        if not value > 0:
            raise spice.SimulationError(f"{name} {index} is {value}, not a positive resistance")
    return values


def coarse_resistances(found):
    """Each coarse segment from its end voltages and its body current, no segment selected."""
    volts = spice.series(found, "coarse", SEGMENTS + 1)
    amps = spice.series(found, "coarse_current", SEGMENTS)
    return positive("coarse segment", [(volts[k] - volts[k + 1]) / amps[k] for k in range(SEGMENTS)])


def fine_resistances(found, segment):
    """Each fine unit with segment k selected."""
    volts = spice.series(found, f"fine{segment}_", UNITS + 1)
    amps = spice.series(found, f"fine_current{segment}_", UNITS)
    return positive(f"fine unit (segment {segment})", [(volts[j] - volts[j + 1]) / amps[j] for j in range(UNITS)])


def fine_taps(found, segment):
    return [spice.one(found, f"fine{segment}_{j}") for j in range(1, UNITS)]


def switch_resistances(found):
    """Bottom and top switch of every segment, from the extra drop under the test current."""
    current = spice.one(found, "test_current")
    if not current > 0:
        raise spice.SimulationError(f"test current is {current}")
    sides = []
    for side in ("bottom", "top"):
        plain = spice.series(found, f"{side}_drop", SEGMENTS)
        tested = spice.series(found, f"{side}_drop_test", SEGMENTS)
        sides.append(positive(f"{side} switch", [(tested[k] - plain[k]) / current for k in range(SEGMENTS)]))
    return sides


def pooled_sigma(groups):
    """Relative standard deviation, each group taken about its own mean and the groups pooled."""
    squares = 0.0
    count = 0
    for group in groups:
        if len(group) < 2:
            raise spice.SimulationError("a mismatch run needs at least two values")
        mean = sum(group) / len(group)
        if not mean > 0:
            raise spice.SimulationError(f"a mismatch run has the mean {mean}")
        squares += sum((value / mean - 1) ** 2 for value in group)
        count += len(group) - 1
    if count == 0:
        raise spice.SimulationError("no mismatch runs to pool")
    return math.sqrt(squares / count)


def settle_fit(errors, distances):
    """Least-squares ratio of the error at the decision to the starting distance, and the rms residual."""
    if len(errors) != len(distances) or not errors:
        raise spice.SimulationError(f"{len(errors)} tap errors against {len(distances)} distances")
    spread = sum(d * d for d in distances)
    if spread == 0:
        raise spice.SimulationError("every tap started at its settled value, so nothing to fit")
    fraction = sum(e * d for e, d in zip(errors, distances)) / spread
    residual = math.sqrt(sum((e - fraction * d) ** 2 for e, d in zip(errors, distances)) / len(errors))
    return fraction, residual


def segment_of(level, coarse_taps):
    """The segment that holds a level, from t0..t16."""
    for k in range(SEGMENTS):
        if coarse_taps[k] <= level < coarse_taps[k + 1]:
            return k
    raise spice.SimulationError(f"level {level} V lies outside the ladder")


def ladder_figures(found):
    bottom, top = switch_resistances(found)
    rows = [fine_resistances(found, k) for k in range(SEGMENTS)]
    return {"rs_ohm": coarse_resistances(found),
            "rf_ohm": [sum(row[j] for row in rows) / SEGMENTS for j in range(UNITS)],
            "ron_bottom_ohm": bottom,
            "ron_top_ohm": top,
            "coarse_taps_v": [spice.one(found, f"coarse{k}") for k in range(1, SEGMENTS)],
            "fine_taps_v": [fine_taps(found, k) for k in range(SEGMENTS)]}


def front_end_figures(found, coarse_taps, settled_taps):
    """Pedestal, connection step and fine-tap settling of each conversion; settled_taps is fine_taps_v."""
    cycles = 0
    while f"level{cycles}" in found:
        cycles += 1
    if cycles < MINIMUM_LEVELS:
        raise spice.SimulationError(f"the front end converted {cycles} levels, {MINIMUM_LEVELS} expected")

    levels, pedestals, connections, errors, distances, times = [], [], [], [], [], []
    for cycle in range(cycles):
        level = spice.one(found, f"level{cycle}")
        segment = spice.one(found, f"segment{cycle}")
        if segment != segment_of(level, coarse_taps):
            raise spice.SimulationError(f"cycle {cycle} selects segment {segment:g}, but {level} V lies in "
                                        f"segment {segment_of(level, coarse_taps)}")
        start = spice.one(found, f"hold_start{cycle}")
        end = spice.one(found, f"hold_end{cycle}")
        precharge = spice.one(found, f"precharge{cycle}")
        levels.append(level)
        pedestals.append(1000 * (start - level))
        connections.append(1000 * (end - start))
        times.append(spice.one(found, f"settle_time{cycle}"))
        for j in range(1, UNITS):
            settled = settled_taps[int(segment)][j - 1]
            errors.append(spice.one(found, f"tap{cycle}_{j}") - settled)
            distances.append(precharge - settled)

    if max(times) - min(times) > 1e-6 * max(times):
        raise spice.SimulationError(f"the cycles settle for different times: {times}")
    fraction, residual = settle_fit(errors, distances)
    return {"levels_v": levels,
            "pedestal_mv": pedestals,
            "connection_mv": connections,
            "settle_fraction": fraction,
            "settle_time_ns": times[0]}, residual


def simulate(folder, header, netlist, mismatch_seeds=MISMATCH_SEEDS):
    return measure(folder, header, netlist, mismatch_seeds)[0]


def measure(folder, header, netlist, mismatch_seeds=MISMATCH_SEEDS):
    """The model's figures and the rms residual of the settling fit."""
    folder = Path(folder)
    ladder_body = (BENCHES / "ladder_op.sp").read_text()

    # nominal ladder
    found = spice.run("ladder_op", ladder_body, folder, header, netlist)
    ladder = ladder_figures(found)
    coarse_taps = [spice.one(found, f"coarse{k}") for k in range(SEGMENTS + 1)]

    # mismatch, one run a seed; the adc bench's nominal model asks for none
    header_text = Path(header).read_text()
    coarse, fine = [], []
    for seed in mismatch_seeds:
        copy = folder / f"header_seed{seed}.spice"
        copy.write_text(spice.mismatch_header(header_text, seed))
        found = spice.run(f"ladder_seed{seed}", ladder_body, folder, copy, netlist)
        coarse.append(coarse_resistances(found))
        fine.append(fine_resistances(found, MISMATCH_SEGMENT))
    ladder["sigma_rs"] = pooled_sigma(coarse) if mismatch_seeds else None
    ladder["sigma_rf"] = pooled_sigma(fine) if mismatch_seeds else None
    ladder["mismatch_seeds"] = list(mismatch_seeds)

    # front end
    found = spice.run("front_end", (BENCHES / "front_end.sp").read_text(), folder, header, netlist)
    front_end, residual = front_end_figures(found, coarse_taps, ladder["fine_taps_v"])
    return {"ladder": ladder, "front_end": front_end}, residual


def figure_lines(result, residual):
    """The scalars as 'name = number' lines, for signoff's log beside the JSON."""
    front_end = result["front_end"]
    lines = [f"sigma_rs = {result['ladder']['sigma_rs']:.6g}", f"sigma_rf = {result['ladder']['sigma_rf']:.6g}",
             f"settle_fraction = {front_end['settle_fraction']:.6g}",
             f"settle_residual_mv = {1000 * residual:.6g}",
             f"settle_time_ns = {front_end['settle_time_ns']:.6g}"]
    for name in ("pedestal_mv", "connection_mv"):
        lines += [f"{name}{index} = {value:.6g}" for index, value in enumerate(front_end[name])]
    return lines


def main():
    try:
        inputs = spice.signoff_inputs()
        result, residual = measure(inputs["dir"] / "ladder_model", inputs["header"], inputs["netlist"])
    except spice.SimulationError as error:
        print(f"sim_ladder: {error}", file=sys.stderr)
        return 1
    print(json.dumps(result, indent=1))
    print("\n".join(figure_lines(result, residual)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
