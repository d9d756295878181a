"""The seq bench: cal_seq's self-checking testbench and its reset test in Icarus.

Run from the project's root. It builds in $SIGNOFF_DIR (build/seq outside signoff) and prints
'name = number' lines.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/cal_seq.sv"
BENCHES = {
    "cal_seq_tb": (ROOT / "benches/cal_seq_tb.sv", ("failures", "cycles")),
    "cal_seq_reset_tb": (ROOT / "benches/cal_seq_reset_tb.sv", ("reset_x", "reset_checks")),
}
RESULT = re.compile(r"^(\w+) = (\S+)$")
SHOWN = 20


class BenchError(RuntimeError):
    pass


def results(text, names):
    """The integer result lines of a bench log, each of names exactly once."""
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"'{name}' is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"'{name} = {value}' is not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return found


def run(command, log):
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not installed") from error
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise BenchError(f"{' '.join(command)} exited {done.returncode}: {' | '.join(tail)}")
    return done.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/seq")
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")

    figures = {}
    for name, (bench, names) in BENCHES.items():
        image = folder / f"{name}.vvp"
        image.unlink(missing_ok=True)
        run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(bench)], folder / f"{name}_compile.log")
        # -n keeps a stray $stop from waiting for input
        text = run(["vvp", "-n", str(image)], folder / f"{name}.log")
        reports = [line for line in text.splitlines() if line.startswith(("check failed", "unknown outputs"))]
        for line in reports[:SHOWN]:
            print(f"# {line}")
        if len(reports) > SHOWN:
            print(f"# {len(reports) - SHOWN} more in {folder / (name + '.log')}")
        figures.update(results(text, names))

    if figures["reset_checks"] == 0 or figures["cycles"] == 0:
        raise BenchError("a bench made no checks")
    for name in ("failures", "reset_x", "cycles", "reset_checks"):
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"seq bench failed: {error}", file=sys.stderr)
        sys.exit(1)
