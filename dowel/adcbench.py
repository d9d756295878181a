"""The adc bench: the whole converter in ngspice, then its figures.

Run by signoff as a command bench at one corner and sample. It writes its deck, log and raw file in
$SIGNOFF_DIR and prints 'name = number' lines. ADC_BENCH_RUN picks the run (dowel.plan.KINDS).
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dowel import measure, rawfile
from dowel.plan import Plan, pwl_text
from model import bench as model_bench
from model import figures as model_figures
from model import params as model_params
from model import spice as model_spice

ROOT = Path(__file__).resolve().parent.parent
SAVED = ["v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(d4)", "v(d5)", "v(d6)", "v(d7)", "v(cal_int)",
         "v(vhold)", "v(t8)", "v(f8)", "v(clk)",
         *(f"v(sel{k})" for k in range(16)), "i(vavdd)", "i(vdvdd)", "i(vrefh_src)", "i(vrefl_src)"]
# A failed operating point silently becomes a transient one that leaves latches metastable. The supplies start
# from zero, so this should never happen; gmin stepping that completes is a converged operating point.
FALLBACK = re.compile(r"stepping failed|transient op", re.I)

# The simulator setting comes from [spice] options of the configuration, through the header, and was proven
# against a trtol 1, reltol 1e-4 run of the converter's own calibration (doc/simulation_cost.rst).
TMAX = "50n"


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise BenchError(f"SIGNOFF_{name} is not set: run this through signoff")
    return value


def circuit_text():
    lines = (ROOT / "benches/adc.sp").read_text().splitlines()[1:]
    core = (ROOT / "cells/adc_core.spice").read_text()
    return "\n".join(core if line.startswith(".include ../cells/adc_core.spice") else line for line in lines)


def header_options(text):
    """The simulator options that signoff's header sets, less the seed."""
    words = []
    for line in text.splitlines():
        if re.match(r"^\s*\.options?\b", line, re.I):
            words += [word for word in line.split()[1:] if not word.lower().startswith("seed=")]
    if not words:
        raise BenchError("the header sets no simulator options: give them in [spice] options of the configuration")
    return " ".join(words)


def control_lines(plan, override, tmax):
    """The transient, stopped at each phase boundary to print what the phase cost."""
    bounds = plan.phase_bounds()
    # KLU solves the 2500-MOSFET matrix fastest. It changes no tolerance, so the setting stays the
    # configuration's. A later .options line wins over the header's, which the setting check uses.
    lines = [".options klu"] + ([f".options {override}"] if override else [])
    lines += [".control", "set num_threads=1", "set filetype=binary", "save " + " ".join(SAVED)]
    # 'delete all' also drops stops still to come, so each stop is set once the one before has fired
    if len(bounds) > 1:
        lines.append(f"stop when time > {bounds[0][2]:.9g}")
    lines.append(f"tran 1n {plan.stop:.9g} 0 {tmax}")
    for index, (name, _, _) in enumerate(bounds[:-1]):
        lines += [f"echo phase {name} ends", "rusage time traniter accept rejected", "delete all"]
        if index + 1 < len(bounds) - 1:
            lines.append(f"stop when time > {bounds[index + 1][2]:.9g}")
        lines.append("resume")
    lines += [f"echo phase {bounds[-1][0]} ends", "rusage time traniter accept rejected",
              "write adc.raw " + " ".join(SAVED), ".endc"]
    return lines


def deck(plan, header, netlist, kit, minutes, override=None, tmax=TMAX):
    stimulus = [
        f"vclk_src clk_src 0 {pwl_text(plan.clock_pwl())}",
        f"vrst_src rst_n 0 {pwl_text(plan.reset_pwl())}",
        f"vin_src vin_src 0 {pwl_text(plan.input_pwl())}",
        f"vripple avdd_ripple avdd_src {pwl_text(plan.ripple_pwl())}",
        f".param ramp={plan.ramp:.6g}",
    ]
    return "\n".join([f"* adc bench, {plan.kind} run, {minutes} minutes allowed", f".include {header}",
                      f".include {netlist}", f".include {kit}", circuit_text(), *stimulus,
                      *control_lines(plan, override, tmax), ".end", ""])


def run_ngspice(folder, text, minutes):
    (folder / "adc_run.sp").write_text(text)
    vvp = ROOT / "build/cosim/cal_seq.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing: run 'make cosim' first")
    link = folder / "cal_seq.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    cost = {}
    text = model_spice.batch(folder, "adc_run.sp", minutes, cost)
    fallback = FALLBACK.search(text)
    if fallback:
        raise BenchError(f"the operating point did not converge directly ({fallback[0]}): see adc_run.log")
    return text, cost


def trim_words(log_text):
    words = {int(i): int(w) for i, w in re.findall(r"^cal_seq word (\d+) (\d+)\s*$", log_text, re.M)}
    if sorted(words) != list(range(30)):
        raise BenchError(f"the log holds {len(words)} of the 30 trim words: calibration did not finish")
    return [measure.signed_word(words[i]) for i in range(30)]


def phase_costs(log_text, names):
    """Accepted points, iterations and seconds of each phase, from the cumulative rusage after each one."""
    blocks = re.split(r"^phase (\S+) ends\s*$", log_text, flags=re.M)
    found = dict(zip(blocks[1::2], blocks[2::2]))
    if list(found) != list(names):
        raise BenchError(f"the log reports phases {list(found)}, expected {list(names)}")
    keys = {"seconds": r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", "iterations": r"Transient iterations = (\d+)",
            "points": r"Accepted timepoints = (\d+)"}
    totals = []
    for name in names:
        entry = {}
        for key, pattern in keys.items():
            match = re.search(pattern, found[name])
            if not match:
                raise BenchError(f"no '{key}' in the rusage after phase {name}")
            entry[key] = float(match[1])
        totals.append(entry)
    costs = {}
    previous = {key: 0.0 for key in keys}
    for name, entry in zip(names, totals):
        step = {key: entry[key] - previous[key] for key in keys}
        if min(step.values()) < 0:
            raise BenchError(f"the rusage after phase {name} counts less than the phase before")
        costs[name] = step
        previous = entry
    return costs


def calibration_figures(plan, waves, words):
    threshold = plan.dvdd / 2
    results = {}
    done = measure.crossing(waves, "v(cal_int)", threshold, plan.reset_release, rising=False)
    if plan.conversions and done > plan.conversions[0].apply - plan.period:
        raise BenchError(f"calibration ended at {done * 1e6:.2f} us, too late for the first level "
                         f"at {plan.conversions[0].apply * 1e6:.2f} us")
    results["cal_cycles"] = (done - plan.reset_release) / plan.period
    results["cal_end_us"] = done * 1e6
    # reset mid-search and the end of calibration must never select two segments at once
    results["overlap_ns"] = measure.longest_overlap(waves, [f"v(sel{k})" for k in range(16)], threshold) * 1e9
    results["trim_spread"] = max(words) - min(words)
    results["trim_mean"] = float(np.mean(words))
    return results


def conversion_figures(plan, waves, vdd):
    threshold = plan.dvdd / 2
    results = {}
    by_phase = {}
    for conversion in plan.conversions:
        by_phase.setdefault(conversion.phase, []).append(conversion)
    measured = {phase: measure.codes(waves, [c.sample for c in items], threshold) for phase, items in by_phase.items()}
    ideal = {phase: np.array([c.code for c in items]) for phase, items in by_phase.items()}
    names = {"levels": "code_err_lsb", "levels_2m": "code_err_2m_lsb", "spread": "spread_err_lsb"}
    for phase in measured:
        if phase in names:
            results[names[phase]] = measure.worst_error(measured[phase], ideal[phase])
        results[f"{phase}_mean_err_lsb"] = float(np.mean(measured[phase] - ideal[phase]))

    if "ripple" in measured:
        results["ripple_shift_lsb"] = measure.worst_error(measured["ripple"], measured["levels"][:16])
        # ripple on a coarse tap, a fine tap and vhold: each rippled hold against the same level 32 cycles earlier,
        # at the fine decision and over the settled part of the hold (from 100 ns in)
        lag = plan.ripple_start - plan.start_cycle * plan.period
        decisions = np.array([c.sample - 0.6 * plan.period - 1e-9 for c in by_phase["ripple"]])
        windows = np.concatenate([np.arange(t - plan.period / 2 + 101e-9, t, 2e-9) for t in decisions])
        for name, vector in (("ripple_tap", "v(t8)"), ("ripple_fine_tap", "v(f8)"), ("ripple_vhold", "v(vhold)")):
            results[f"{name}_mv"] = measure.largest_shift(waves, vector, decisions, decisions - lag) * 1e3
            results[f"{name}_peak_mv"] = measure.largest_shift(waves, vector, windows, windows - lag) * 1e3

    if "levels" in measured and plan.kind == "main":
        start, stop = plan.power_window()
        supplies = {"i(vavdd)": vdd, "i(vdvdd)": plan.dvdd, "i(vrefh_src)": plan.vrefh, "i(vrefl_src)": plan.vrefl}
        results["power_mw"] = measure.average_power(waves, supplies, start, stop) * 1e3
        results["analog_mw"] = measure.average_power(waves, {"i(vavdd)": vdd}, start, stop) * 1e3
        results["digital_mw"] = measure.average_power(waves, {"i(vdvdd)": plan.dvdd}, start, stop) * 1e3

    # vhold from just after the hold starts to just before the fine decision
    periods = {"levels": plan.period, "levels_2m": plan.fast_period, "spread": plan.period}
    phase = next(name for name in periods if name in by_phase)
    holds, period = by_phase[phase], periods[phase]
    settled = [c.sample - 0.6 * period - period / 2 + 5e-9 for c in holds]
    decided = [c.sample - 0.6 * period - 2e-9 for c in holds]
    drift = measure.sample(waves, "v(vhold)", decided) - measure.sample(waves, "v(vhold)", settled)
    results["vhold_disturb_mv"] = float(np.max(np.abs(drift))) * 1e3
    held = measure.sample(waves, "v(vhold)", decided)
    results["vhold_err_mv"] = float(np.max(np.abs(held - np.array([c.volts for c in holds])))) * 1e3
    return results, measured


def model_agreement(parameters, plan, measured):
    """Largest |model code - transistor code| over the 32 levels, the model without mismatch or noise."""
    levels = [c for c in plan.conversions if c.phase == "levels"]
    if len(levels) != 32 or "levels" not in measured:
        raise BenchError(f"the run holds {len(levels)} of the 32 levels, so the model can't be compared")
    predicted = model_figures.nominal_codes(parameters, [c.volts for c in levels])
    print("# model: " + " ".join(f"{model}/{transistor}" for model, transistor in zip(predicted, measured["levels"])))
    return measure.worst_error(predicted, measured["levels"])


def main():
    folder = Path(environment("DIR"))
    vdd = float(environment("VDD"))
    kind = os.environ.get("ADC_BENCH_RUN", "main")
    plan = Plan(vrefl=float(environment("VREFL")), vrefh=float(environment("VREFH")), dvdd=float(environment("DVDD")),
                kind=kind)
    minutes = int(os.environ.get("ADC_BENCH_MINUTES", "100"))
    override = os.environ.get("ADC_BENCH_OPTIONS")
    tmax = os.environ.get("ADC_BENCH_TMAX", TMAX)
    kit = model_spice.kit_cells()
    header = environment("HEADER")
    options = header_options(Path(header).read_text()) + " klu"
    if override:
        options += f", then {override}"
    netlist = environment("NETLIST")
    text = deck(plan, header, netlist, kit, minutes, override, tmax)
    # The model's block simulations run beside the converter, on this corner's and sample's header.
    with ThreadPoolExecutor(max_workers=1) as pool:
        blocks = pool.submit(model_bench.block_parameters, folder / "model", header, netlist, False) \
            if plan.kind == "main" else None
        log_text, run_cost = run_ngspice(folder, text, minutes)
        parameters, block_seconds = blocks.result() if blocks else (None, 0.0)
    costs = phase_costs(log_text, [name for name, _, _ in plan.phase_bounds()])
    waves = rawfile.read(folder / "adc.raw")
    words = trim_words(log_text)
    results = calibration_figures(plan, waves, words)
    if plan.conversions:
        more, measured = conversion_figures(plan, waves, vdd)
        results.update(more)
        for phase, codes in measured.items():
            ideal = [c.code for c in plan.conversions if c.phase == phase]
            print(f"# {phase}: " + " ".join(f"{got}/{want}" for got, want in zip(codes, ideal)))
        if "spread" in measured:
            print("# spread volts: " + " ".join(f"{c.volts:.4f}" for c in plan.conversions if c.phase == "spread"))
        if parameters is not None:
            results["model_diff_lsb"] = model_agreement(parameters, plan, measured)
            results["model_block_minutes"] = block_seconds / 60
    print("# trim words: " + " ".join(f"{word:+d}" for word in words))
    print(f"# run {kind}, options '{options}', tmax {tmax}")
    for name, cost in costs.items():
        print(f"# cost {name}: {cost['points']:.0f} points, {cost['iterations']:.0f} iterations, "
              f"{cost['seconds'] / 60:.1f} minutes")
    results["run_minutes"] = sum(cost["seconds"] for cost in costs.values()) / 60
    results["run_points"] = sum(cost["points"] for cost in costs.values())
    # the ngspice process's own CPU time and peak resident memory, from its exit status
    results["run_cpu_minutes"] = run_cost["cpu_s"] / 60
    results["run_peak_gb"] = run_cost["peak_rss_gb"]
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, measure.MeasureError, rawfile.RawFileError, model_spice.SimulationError,
            model_params.ParameterError) as error:
        print(f"adc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
