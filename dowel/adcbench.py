"""The adc bench: the whole converter in ngspice, then its figures.

Run by signoff as a command bench at one corner and sample. It writes its deck, log and raw file in
$SIGNOFF_DIR and prints 'name = number' lines.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from dowel import measure, rawfile
from dowel.plan import Plan, pwl_text

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SAVED = ["v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(d4)", "v(d5)", "v(d6)", "v(d7)", "v(cal_int)",
         "v(vhold)", "v(t8)", "v(clk)",
         *(f"v(sel{k})" for k in range(16)), "i(vavdd)", "i(vdvdd)", "i(vrefh_src)", "i(vrefl_src)"]
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector", re.I | re.M)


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


def deck(plan, header, netlist, kit, minutes):
    stimulus = [
        f"vclk_src clk_src 0 {pwl_text(plan.clock_pwl())}",
        f"vrst_src rst_n 0 {pwl_text(plan.reset_pwl())}",
        f"vin_src vin_src 0 {pwl_text(plan.input_pwl())}",
        f"vripple avdd_ripple avdd_src {pwl_text(plan.ripple_pwl())}",
    ]
    control = [
        "* XSPICE bridges make ngspice cut trtol from 7 to 1, which took four times the time points.",
        "* xtrtol=2 halves that cost; at 4 and above the latch decisions of the comp bench go wrong.",
        ".options klu xtrtol=2",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save " + " ".join(SAVED),
        f"tran 1n {plan.stop:.9g} 0 5n",
        "write adc.raw " + " ".join(SAVED),
        ".endc",
    ]
    return "\n".join([f"* adc bench, {minutes} minutes allowed", f".include {header}", f".include {netlist}",
                      f".include {kit}", circuit_text(), *stimulus, *control, ".end", ""])


def run_ngspice(folder, text, minutes):
    (folder / "adc_run.sp").write_text(text)
    vvp = ROOT / "build/cosim/cal_seq.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing: run 'make cosim' first")
    link = folder / "cal_seq.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    log = folder / "adc_run.log"
    with open(log, "w") as out:
        try:
            done = subprocess.run(["ngspice", "-b", "adc_run.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"ngspice ran past {minutes} minutes") from error
    text = log.read_text(errors="replace")
    if done.returncode != 0 or FAILURE.search(text):
        found = FAILURE.search(text)
        raise BenchError(f"ngspice failed (exit {done.returncode}): {found[0] if found else 'see adc_run.log'}")
    return text


def trim_words(log_text):
    words = {int(i): int(w) for i, w in re.findall(r"^cal_seq word (\d+) (\d+)\s*$", log_text, re.M)}
    if sorted(words) != list(range(30)):
        raise BenchError(f"the log holds {len(words)} of the 30 trim words: calibration did not finish")
    return [measure.signed_word(words[i]) for i in range(30)]


def figures(plan, waves, words, vdd):
    threshold = plan.dvdd / 2
    results = {}
    by_phase = {}
    for conversion in plan.conversions:
        by_phase.setdefault(conversion.phase, []).append(conversion)
    measured = {phase: measure.codes(waves, [c.sample for c in items], threshold) for phase, items in by_phase.items()}
    ideal = {phase: np.array([c.code for c in items]) for phase, items in by_phase.items()}

    done = measure.crossing(waves, "v(cal_int)", threshold, plan.reset_release, rising=False)
    first_level = plan.conversions[0].apply
    if done > first_level - plan.period:
        raise BenchError(f"calibration ended at {done * 1e6:.2f} us, too late for the first level at {first_level * 1e6:.2f} us")
    results["cal_cycles"] = (done - plan.reset_release) / plan.period
    results["cal_end_us"] = done * 1e6
    # reset mid-search and the end of calibration must never select two segments at once
    results["overlap_ns"] = measure.longest_overlap(waves, [f"v(sel{k})" for k in range(16)], threshold) * 1e9

    results["code_err_lsb"] = measure.worst_error(measured["levels"], ideal["levels"])
    results["ripple_shift_lsb"] = measure.worst_error(measured["ripple"], measured["levels"][:16])
    results["code_err_2m_lsb"] = measure.worst_error(measured["levels_2m"], ideal["levels_2m"])
    for phase in ("levels", "ripple", "levels_2m"):
        error = measured[phase] - ideal[phase]
        results[f"{phase}_mean_err_lsb"] = float(np.mean(error))

    start, stop = plan.power_window()
    supplies = {"i(vavdd)": vdd, "i(vdvdd)": plan.dvdd, "i(vrefh_src)": plan.vrefh, "i(vrefl_src)": plan.vrefl}
    results["power_mw"] = measure.average_power(waves, supplies, start, stop) * 1e3
    results["analog_mw"] = measure.average_power(waves, {"i(vavdd)": vdd}, start, stop) * 1e3
    results["digital_mw"] = measure.average_power(waves, {"i(vdvdd)": plan.dvdd}, start, stop) * 1e3

    results["trim_spread"] = max(words) - min(words)
    results["trim_mean"] = float(np.mean(words))

    # ripple: the rippled cycles against the same levels 32 cycles earlier
    lag = plan.ripple_start - plan.start_cycle * plan.period
    grid = np.arange(plan.ripple_start, plan.ripple_start + 16 * plan.period, 2e-9)
    results["ripple_tap_mv"] = measure.largest_shift(waves, "v(t8)", grid, grid - lag) * 1e3
    results["ripple_vhold_mv"] = measure.largest_shift(waves, "v(vhold)", grid, grid - lag) * 1e3

    # vhold from just after the hold starts to just before the fine decision
    holds = [c for c in by_phase["levels"]]
    settled = [c.sample - 0.6 * plan.period - plan.period / 2 + 5e-9 for c in holds]
    decided = [c.sample - 0.6 * plan.period - 2e-9 for c in holds]
    drift = measure.sample(waves, "v(vhold)", decided) - measure.sample(waves, "v(vhold)", settled)
    results["vhold_disturb_mv"] = float(np.max(np.abs(drift))) * 1e3
    held = measure.sample(waves, "v(vhold)", decided)
    results["vhold_err_mv"] = float(np.max(np.abs(held - np.array([c.volts for c in holds])))) * 1e3
    return results, measured


def main():
    folder = Path(environment("DIR"))
    vdd = float(environment("VDD"))
    plan = Plan(vrefl=float(environment("VREFL")), vrefh=float(environment("VREFH")), dvdd=float(environment("DVDD")))
    minutes = int(os.environ.get("ADC_BENCH_MINUTES", "45"))
    kit = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    text = deck(plan, environment("HEADER"), environment("NETLIST"), kit, minutes)
    log_text = run_ngspice(folder, text, minutes)
    waves = rawfile.read(folder / "adc.raw")
    words = trim_words(log_text)
    results, measured = figures(plan, waves, words, vdd)
    for phase, codes in measured.items():
        ideal = [c.code for c in plan.conversions if c.phase == phase]
        print(f"# {phase}: " + " ".join(f"{got}/{want}" for got, want in zip(codes, ideal)))
    print("# trim words: " + " ".join(f"{word:+d}" for word in words))
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"adc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
