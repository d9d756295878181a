import pytest

from dowel import seqbench

BENCH_LOG = """check failed: run 3 at 94501.0 ns, comparator 10 offset -0.10 flip 1 word 00000, expected 10000
runs 16, cases 92
failures = 7
cycles = 22
cal_seq_tb.sv:264: $finish called at 559501000 (1ps)
"""
RESET_LOG = "reset_x = 0\nreset_checks = 323\n"


def test_both_counts_are_read():
    assert seqbench.results(BENCH_LOG, ("failures", "cycles")) == {"failures": 7, "cycles": 22}
    assert seqbench.results(RESET_LOG, ("reset_x", "reset_checks")) == {"reset_x": 0, "reset_checks": 323}


def test_a_missing_line_fails():
    with pytest.raises(seqbench.BenchError):
        seqbench.results(BENCH_LOG.replace("cycles = 22\n", ""), ("failures", "cycles"))
    with pytest.raises(seqbench.BenchError):
        seqbench.results("", ("reset_x", "reset_checks"))


@pytest.mark.parametrize("line", ["failures = seven", "failures = -1", "failures = 7.5", "failures = 7 ",
                                  "failures=7", "failures = x"])
def test_a_garbled_line_fails(line):
    with pytest.raises(seqbench.BenchError):
        seqbench.results(BENCH_LOG.replace("failures = 7", line), ("failures", "cycles"))


def test_a_line_printed_twice_fails():
    with pytest.raises(seqbench.BenchError):
        seqbench.results(BENCH_LOG + "failures = 0\n", ("failures", "cycles"))
