import pytest

from model import spice

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/continuous/models_fet.spice
.option seed=1 trtol=2 xtrtol=2
.temp 27
"""


def test_mismatch_header_switches_the_kit_mismatch_on_with_our_seed():
    text = spice.mismatch_header(HEADER, 17)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".param MC_PR_SWITCH=0" in text
    assert ".option seed=17 trtol=2 xtrtol=2" in text
    assert text.count("\n") == HEADER.count("\n")


def test_mismatch_header_refuses_a_header_without_the_switch_or_the_seed():
    with pytest.raises(spice.SimulationError):
        spice.mismatch_header(HEADER.replace(".param MC_MM_SWITCH=0\n", ""), 3)
    with pytest.raises(spice.SimulationError):
        spice.mismatch_header(HEADER.replace("seed=1 ", ""), 3)


def test_values_read_each_printed_figure_and_refuse_a_non_number():
    found = spice.values("noise\ntrip0 = -1.25e-3\ntrip1 = 4\ngain = 2.5\nNo. of Data Rows : 3\n")
    assert spice.series(found, "trip", 2) == [-1.25e-3, 4.0]
    assert spice.one(found, "gain") == 2.5
    with pytest.raises(spice.SimulationError):
        spice.one(found, "missing")
    with pytest.raises(spice.SimulationError):
        spice.values("gain = nan\n")
    with pytest.raises(spice.SimulationError):
        spice.one(spice.values("gain = 1\ngain = 2\n"), "gain")


def test_run_refuses_a_deck_that_runs_more_than_one_thread(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="num_threads"):
        spice.run("deck", ".control\nop\n.endc\n", tmp_path, tmp_path / "h", tmp_path / "n")


def test_run_refuses_to_start_without_signoffs_start_up_file(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(spice.SimulationError, match="SPICE_USERINIT_DIR"):
        spice.run("deck", ".control\nset num_threads=1\nop\n.endc\n", tmp_path, tmp_path / "h", tmp_path / "n")


def test_the_rusage_lines_are_read_from_a_log():
    text = ("Total elapsed time (seconds) = 40.1\nTotal iterations = 3549\nAccepted timepoints = 778\n"
            "Total analysis time (seconds) = 32.8\n")
    assert spice.usage(text) == {"elapsed_s": 40.1, "analysis_s": 32.8, "points": 778, "iterations": 3549}
    assert spice.usage("no figures\n") == {}


def test_batch_returns_the_log_of_a_deck_and_fails_on_an_error_line(tmp_path):
    (tmp_path / "good.sp").write_text("* good\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"current = $&v1#branch\"\n.endc\n.end\n")
    cost = {}
    text = spice.batch(tmp_path, "good.sp", 1, cost)
    # ngspice itself takes tens of MB and well under a minute for this deck
    assert 0 < cost["cpu_s"] < 60
    assert 0.005 < cost["peak_rss_gb"] < 2
    assert spice.one(spice.values(text), "current") == pytest.approx(-1e-3)
    assert (tmp_path / "good.log").read_text() == text
    (tmp_path / "bad.sp").write_text("* bad\n.include nowhere.spice\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.batch(tmp_path, "bad.sp", 1)


def test_batch_stops_a_deck_past_its_time(tmp_path):
    (tmp_path / "slow.sp").write_text("* slow\nr1 a 0 1k\nv1 a 0 sin(0 1 1meg)\n.control\nset num_threads=1\n"
                                      "tran 1p 100m\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError, match="ran past"):
        spice.batch(tmp_path, "slow.sp", 0.02)
