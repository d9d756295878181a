"""cal_seq through ORFS in $FLOW_HOME, then final timing at the slow and the fast corner.

usage: python3 flow/run.py   (from the project's root; works in $SIGNOFF_DIR, else build/flow)
"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
LIBS = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
TOOLS = ("make", "yosys", "openroad")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

# One corner in each session, clocks propagated, 5% derate both ways. Recovery and removal
# of the reset pins count with setup and hold.
TIMING = """\
read_db {odb}
read_liberty {lib}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
sta::set_recovery_removal_checks_enabled 1
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "result setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "result hold [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "result endpoints [llength [sta::endpoints]]"
"""
# what check_setup says of a missing constraint
SETUP_WARNING = re.compile(r"^Warning: There (?:is|are) \d+ .*$", re.M)


class FlowError(RuntimeError):
    pass


def environment_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"${name} is not set to a folder")
    return Path(value)


def run(command, log, **options):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, text=True, **options)
    if done.returncode != 0:
        tail = Path(log).read_text().strip().splitlines()[-5:]
        raise FlowError(f"{command[0]} exited {done.returncode} (log {log}): " + " | ".join(tail))
    return Path(log).read_text()


def timing_results(text):
    """Setup and hold slack in ns from one timing session's log."""
    found = dict(re.findall(rf"^result (\w+) ({NUMBER})$", text, re.M))
    for key in ("setup", "hold", "endpoints"):
        if key not in found:
            raise FlowError(f"the timing log has no '{key}' result")
    warnings = SETUP_WARNING.findall(text)
    if warnings:
        raise FlowError("the constraints leave paths untimed: " + " ".join(warnings))
    if int(found["endpoints"]) == 0:
        raise FlowError("the timing session found no endpoints")
    setup, hold = float(found["setup"]), float(found["hold"])
    if abs(setup) > 1e6 or abs(hold) > 1e6:
        raise FlowError("no path was timed: the worst slack is infinite")
    return setup, hold


def worst_slacks(corners):
    """Worst setup and worst hold slack over {corner: (setup, hold)}."""
    if not corners:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def route_violations(text):
    """Violations after the last iteration of detailed routing, from its log."""
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise FlowError("the detailed routing log reports no violation count")
    return int(counts[-1])


def design_size(report):
    """Standard cells and their area in um2, from the flow's final metrics."""
    metrics = json.loads(report)
    try:
        return int(metrics["finish__design__instance__count__stdcell"]), \
            float(metrics["finish__design__instance__area__stdcell"])
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"the final metrics lack the cell count or area: {error}") from error


def main():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    flow_home = environment_path("FLOW_HOME")
    pdk_root = environment_path("PDK_ROOT")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    cores = min(len(os.sched_getaffinity(0)), 2)

    start = time.monotonic()
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores}",
         "finish"], work / "flow.log")
    minutes = (time.monotonic() - start) / 60

    stage = Path("sky130hd/cal_seq/base")
    results, logs = work / "results" / stage, work / "logs" / stage
    slacks = {}
    for corner, lib in CORNERS.items():
        script = work / f"timing_{corner}.tcl"
        script.write_text(TIMING.format(odb=results / "6_final.odb", lib=pdk_root / LIBS / lib, sdc=SDC,
                                        spef=results / "6_final.spef"))
        slacks[corner] = timing_results(run(["openroad", "-exit", "-no_init", str(script)],
                                            work / f"timing_{corner}.log"))
        print(f"# {corner}: setup {slacks[corner][0]:.3f} ns, hold {slacks[corner][1]:.3f} ns")
    worst_setup, worst_hold = worst_slacks(slacks)

    violations = route_violations((logs / "5_2_route.log").read_text())
    cells, area = design_size((logs / "6_report.json").read_text())
    print(f"setup_slack_ns = {worst_setup:.4f}")
    print(f"hold_slack_ns = {worst_hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"flow_minutes = {minutes:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
