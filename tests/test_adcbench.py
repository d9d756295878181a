import numpy as np
import pytest

from dowel import adcbench, measure
from dowel.plan import Plan


def rusage(seconds, iterations, points):
    return (f"Total analysis time (seconds) = {seconds}\nTransient iterations = {iterations}\n"
            f"Accepted timepoints = {points}\nRejected timepoints = 7\n")


def test_phase_costs_are_the_differences_of_the_running_totals():
    log = ("noise\nphase calibration ends\n" + rusage(120.0, 9000, 1500) +
           "phase levels ends\n" + rusage(300.0, 20000, 3100) +
           "phase ripple ends\n" + rusage(420.5, 26000, 4000))
    costs = adcbench.phase_costs(log, ["calibration", "levels", "ripple"])
    assert costs["calibration"] == {"seconds": 120.0, "iterations": 9000, "points": 1500}
    assert costs["levels"] == {"seconds": 180.0, "iterations": 11000, "points": 1600}
    assert costs["ripple"] == {"seconds": 120.5, "iterations": 6000, "points": 900}


def test_phase_costs_refuse_a_missing_phase_or_figure_or_a_shrinking_total():
    good = "phase calibration ends\n" + rusage(10, 100, 50)
    with pytest.raises(adcbench.BenchError):
        adcbench.phase_costs(good, ["calibration", "levels"])
    with pytest.raises(adcbench.BenchError):
        adcbench.phase_costs("phase calibration ends\nTotal analysis time (seconds) = 3\n", ["calibration"])
    shrinking = good + "phase levels ends\n" + rusage(20, 90, 60)
    with pytest.raises(adcbench.BenchError):
        adcbench.phase_costs(shrinking, ["calibration", "levels"])


def test_control_stops_at_each_phase_boundary():
    plan = Plan(0.75, 1.55, 1.8)
    lines = adcbench.control_lines(plan, "xtrtol=1", "50n")
    stops = [index for index, line in enumerate(lines) if line.startswith("stop when")]
    assert [lines[index] for index in stops] == ["stop when time > 2.8e-05", "stop when time > 6e-05"]
    assert lines.count("resume") == 2
    # the second stop is set after the first has fired and been deleted
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran"))
    assert stops[0] < tran < lines.index("delete all") < stops[1]
    assert lines[:2] == [".options klu", ".options xtrtol=1"]
    assert adcbench.control_lines(plan, None, "50n")[:2] == [".options klu", ".control"]
    assert any(line.startswith("tran 1n 7.67e-05 0 50n") for line in lines)


def test_trim_words_need_all_thirty():
    log = "".join(f"cal_seq word {i} {16 + i % 16}\n" for i in range(30))
    words = adcbench.trim_words(log)
    assert words[0] == 0 and words[1] == 1 and words[15] == 15 and words[16] == 0
    assert adcbench.trim_words(log.replace("cal_seq word 3 19", "cal_seq word 3 3"))[3] == -3
    with pytest.raises(adcbench.BenchError):
        adcbench.trim_words(log.replace("cal_seq word 29 29\n", ""))


def test_a_fallen_back_operating_point_is_caught():
    assert adcbench.FALLBACK.search("Warning: Dynamic gmin stepping failed")
    assert adcbench.FALLBACK.search("Note: Transient op started")
    assert adcbench.FALLBACK.search("Warning: source stepping failed")
    assert not adcbench.FALLBACK.search("Initial Transient Solution\nUsing KLU as Direct Linear Solver")
    assert not adcbench.FALLBACK.search("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed")


def test_options_come_from_the_header():
    header = ".param MC_MM_SWITCH=0\n.option seed=3 klu trtol=2 xtrtol=2 bypass=1\n.temp 27\n"
    assert adcbench.header_options(header) == "klu trtol=2 xtrtol=2 bypass=1"
    with pytest.raises(adcbench.BenchError):
        adcbench.header_options(".option seed=3\n.temp 27\n")
    with pytest.raises(adcbench.BenchError):
        adcbench.header_options("")


def test_model_agreement_is_the_largest_code_difference_either_way():
    from test_model import ideal_parameters

    plan = Plan(vrefl=0.75, vrefh=1.55, dvdd=1.8)
    ideal = [c.code for c in plan.conversions if c.phase == "levels"]
    assert adcbench.model_agreement(ideal_parameters(), plan, {"levels": list(ideal)}) == 0
    high = list(ideal)
    high[5] += 2
    low = list(ideal)
    low[20] -= 3
    assert adcbench.model_agreement(ideal_parameters(), plan, {"levels": high}) == 2
    assert adcbench.model_agreement(ideal_parameters(), plan, {"levels": low}) == 3


def test_model_agreement_needs_the_32_levels():
    plan = Plan(vrefl=0.75, vrefh=1.55, dvdd=1.8, kind="calibration")
    from test_model import ideal_parameters
    with pytest.raises(adcbench.BenchError):
        adcbench.model_agreement(ideal_parameters(), plan, {})


def spread_waves(plan, codes, offset, droop):
    """Each code on the output bits around its sample, and vhold following the input with an offset and droop in each hold."""
    time = np.arange(0.0, plan.stop, 1e-9)
    waves = {"time": time}
    register = np.zeros(time.size, dtype=int)
    in_times, in_values = np.array(plan.input_pwl()).T
    vhold = np.interp(time, in_times, in_values)
    for conversion, code in zip(plan.conversions, codes):
        register[np.abs(time - conversion.sample) < 0.3 * plan.period] = code
        start = conversion.sample - 1.1 * plan.period
        hold = (time >= start) & (time < start + plan.period / 2)
        vhold[hold] += offset - droop * (time[hold] - start) / (plan.period / 2)
    for bit in range(8):
        waves[f"v(d{bit})"] = np.where(register >> bit & 1, plan.dvdd, 0.0)
    waves["v(vhold)"] = vhold
    return waves


def test_spread_figures_count_every_level_against_its_ideal_code():
    plan = Plan(vrefl=0.75, vrefh=1.55, dvdd=1.8, kind="spread")
    ideal = [c.code for c in plan.conversions]
    results, measured = adcbench.conversion_figures(plan, spread_waves(plan, ideal, 0.0, 0.0), 1.8)
    assert list(measured["spread"]) == ideal
    assert results["spread_err_lsb"] == 0 and results["spread_mean_err_lsb"] == 0
    assert results["vhold_err_mv"] == pytest.approx(0, abs=1e-6)

    high = list(ideal)
    high[-2] += 1
    results, _ = adcbench.conversion_figures(plan, spread_waves(plan, high, 1e-3, 4e-3), 1.8)
    assert results["spread_err_lsb"] == 1
    assert results["spread_mean_err_lsb"] == pytest.approx(1 / 34)
    # 5 ns after the hold starts to 2 ns before the decision, of a 4 mV droop over the 500 ns hold
    assert results["vhold_disturb_mv"] == pytest.approx(4 * 493 / 500, abs=0.01)
    assert results["vhold_err_mv"] == pytest.approx(4 * 498 / 500 - 1, abs=0.01)
    assert "code_err_lsb" not in results and "power_mw" not in results


def test_spread_figures_fail_on_a_missing_bit():
    plan = Plan(vrefl=0.75, vrefh=1.55, dvdd=1.8, kind="spread")
    waves = spread_waves(plan, [c.code for c in plan.conversions], 0.0, 0.0)
    del waves["v(d3)"]
    with pytest.raises(measure.MeasureError):
        adcbench.conversion_figures(plan, waves, 1.8)
