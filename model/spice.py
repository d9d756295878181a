"""Block simulations for the model: ngspice decks run on signoff's header and netlist."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"could not find a valid modelname|unable to open", re.I | re.M)
MISMATCH_OFF = re.compile(r"(?im)^(\.param\s+mc_mm_switch\s*=\s*)0\s*$")
SEED = re.compile(r"(?im)^(\.options?\s+.*?\bseed\s*=\s*)\d+")
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# what 'rusage all' prints of a run's cost, read from its own log: the processes beside it don't count
USAGE = {"elapsed_s": r"Total elapsed time \(seconds\) = (\S+)",
         "analysis_s": r"Total analysis time \(seconds\) = (\S+)",
         "points": r"Accepted timepoints = (\S+)",
         "iterations": r"Total iterations = (\S+)"}


class SimulationError(RuntimeError):
    pass


def signoff_inputs():
    """The header and netlist that signoff hands a command bench."""
    found = {}
    for name in ("HEADER", "NETLIST", "DIR"):
        value = os.environ.get(f"SIGNOFF_{name}")
        if not value:
            raise SimulationError(f"SIGNOFF_{name} is not set: run this through signoff")
        found[name.lower()] = Path(value)
    return found


def kit_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's standard cells can't be found")
    path = Path(root) / KIT_CELLS
    if not path.is_file():
        raise SimulationError(f"no standard-cell netlist at {path}")
    return path


def mismatch_header(header_text, seed):
    """The corner's header with the kit's mismatch switched on and a seed of our own.

    signoff gives a command bench at a corner without samples the nominal models, so the spread
    that the model draws from is simulated on this copy, one fixed seed a run. The kit's _mm
    sections differ from the nominal ones in this switch alone.
    """
    text, count = MISMATCH_OFF.subn(r"\g<1>1", header_text)
    if count == 0 and not re.search(r"(?im)^\.param\s+mc_mm_switch\s*=\s*1\s*$", header_text):
        raise SimulationError("the header sets no MC_MM_SWITCH, so the kit's mismatch can't be switched on")
    text, count = SEED.subn(rf"\g<1>{int(seed)}", text)
    if count == 0:
        raise SimulationError("the header sets no seed option to replace")
    return text


def batch(folder, deck, minutes, cost=None):
    """Run ngspice -b on a deck in folder, logging to the deck's name with .log; returns the log's text.

    A time-out, a non-zero exit or an error line in the log raises SimulationError. A cost dict, where
    given, gets the run's own CPU seconds and peak resident memory, read from its exit status.
    """
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        child = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        deadline = time.monotonic() + minutes * 60
        while True:
            pid, status, used = os.wait4(child.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                child.kill()
                child.wait()
                raise SimulationError(f"deck {deck} ran past {minutes} minutes")
            time.sleep(0.2)
        child.returncode = os.waitstatus_to_exitcode(status)
    # ru_maxrss is in kilobytes on Linux
    if cost is not None:
        cost.update(cpu_s=used.ru_utime + used.ru_stime, peak_rss_gb=used.ru_maxrss / 1e6)
    text = log.read_text(errors="replace")
    found = FAILURE.search(text)
    if child.returncode != 0 or found:
        raise SimulationError(f"deck {deck} failed (exit {child.returncode}): {found[0] if found else 'see ' + str(log)}")
    return text


def run(name, body, folder, header, netlist, minutes=10, raw=False):
    """Run one deck: header and netlist included, then the body. Returns {name: [values]} of 'name = value' lines,
    or with raw the log's text.

    header and netlist are paths. The body holds the circuit, sources and a control block with
    'set num_threads=1'. Any ngspice error, a non-zero exit or a time-out raises SimulationError.
    The deck's wall time and the cost its log reports go to stderr.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # signoff's start-up file sets the kit's compatibility mode; without it the decks run differently
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise SimulationError("SPICE_USERINIT_DIR is not set: run the block simulations through signoff")
    if "num_threads=1" not in body:
        raise SimulationError(f"deck {name} does not set num_threads=1")
    (folder / f"{name}.sp").write_text(f"* model block simulation {name}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    start = time.monotonic()
    cost = {}
    text = batch(folder, f"{name}.sp", minutes, cost)
    words = ", ".join(f"{key} {value:g}" for key, value in {**usage(text), **cost}.items())
    print(f"{name}: wall {time.monotonic() - start:.1f} s, {words}", file=sys.stderr)
    return text if raw else values(text)


def usage(text):
    """The rusage figures that a run's log holds, where it holds them."""
    found = {}
    for name, pattern in USAGE.items():
        matches = re.findall(pattern, text)
        if matches:
            found[name] = float(matches[-1])
    return found


def values(text):
    """{name: [floats]} of every 'name = number' line; a value that is not a finite number raises."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        try:
            number = float(match[2])
        except ValueError:
            continue
        if number != number or number in (float("inf"), float("-inf")):
            raise SimulationError(f"{match[1]} is {match[2]}, not a finite number")
        found.setdefault(match[1].lower(), []).append(number)
    return found


def one(found, name):
    """The single value printed under a name."""
    if name not in found:
        raise SimulationError(f"the simulation printed no {name}")
    if len(found[name]) != 1:
        raise SimulationError(f"the simulation printed {name} {len(found[name])} times, once expected")
    return found[name][0]


def series(found, name, count):
    """Values printed as name0 .. name<count-1>, in order."""
    return [one(found, f"{name}{index}") for index in range(count)]
