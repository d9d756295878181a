"""Compare the trim words of two calibration runs made at different simulator settings.

usage: python3 -m dowel.settingcheck REFERENCE_DIR CANDIDATE_DIR

Each folder holds one command.log per corner and sample (signoff's spec/adc/<run>/command.log).
A setting passes when every word is within one step of the reference: a word next to a step boundary
may land either side at the same residual, while two steps is a wrong decision.
"""

import re
import sys
from pathlib import Path

LIMIT_STEPS = 1


class CheckError(RuntimeError):
    pass


def words_of(log_text):
    lines = re.findall(r"^# trim words: (.*)$", log_text, re.M)
    if len(lines) != 1:
        raise CheckError(f"expected one line of trim words, found {len(lines)}")
    words = [int(word) for word in lines[0].split()]
    if len(words) != 30:
        raise CheckError(f"expected 30 trim words, found {len(words)}")
    return words


def compare(reference, candidate):
    """Per comparator, candidate minus reference in steps."""
    if len(reference) != len(candidate):
        raise CheckError("the two runs hold different numbers of words")
    return [b - a for a, b in zip(reference, candidate)]


def runs(folder):
    found = {path.parent.name: path for path in sorted(Path(folder).glob("*/command.log"))}
    if not found:
        raise CheckError(f"no */command.log under {folder}")
    return found


def main(reference_dir, candidate_dir):
    reference, candidate = runs(reference_dir), runs(candidate_dir)
    if sorted(reference) != sorted(candidate):
        raise CheckError(f"the runs differ: {sorted(reference)} against {sorted(candidate)}")
    worst = 0
    for name in sorted(reference):
        difference = compare(words_of(reference[name].read_text()), words_of(candidate[name].read_text()))
        off = [index for index, value in enumerate(difference) if value]
        largest = max(abs(value) for value in difference)
        worst = max(worst, largest)
        print(f"{name}: {len(off)} of 30 words differ, largest by {largest} step(s)"
              + (f" (comparators {', '.join(map(str, off))})" if off else ""))
    verdict = "passes" if worst <= LIMIT_STEPS else "fails"
    print(f"setting {verdict}: largest difference {worst} step(s), limit {LIMIT_STEPS}")
    return worst <= LIMIT_STEPS


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        sys.exit(0 if main(sys.argv[1], sys.argv[2]) else 1)
    except (CheckError, ValueError) as error:
        print(f"setting check failed: {error}", file=sys.stderr)
        sys.exit(2)
