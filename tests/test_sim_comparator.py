import math

import pytest

from model import sim_comparator as comparator
from model.spice import SimulationError

FULL = 1.8


def replay(trip_mv, span=comparator.SPAN_MV, steps=comparator.STEPS, flip=False):
    """Probes and decisions that an ideal comparator with this trip point gives a bisection."""
    low, high = -span, span
    probes, balances, outputs = [], [], []
    for _ in range(steps):
        middle = (low + high) / 2
        above = (middle > trip_mv) != flip
        probes.append(middle)
        balances.append(FULL if above else -FULL)
        outputs.append(FULL if above else -FULL)
        if above:
            high = middle
        else:
            low = middle
    return probes, balances, outputs


def printed(case, trip_mv, gate_ratio=1.0):
    probes, balances, outputs = replay(trip_mv)
    found = {}
    for step, (probe, balance, output) in enumerate(zip(probes, balances, outputs)):
        found[f"{case}_p{step}"] = [probe]
        found[f"{case}_l{step}"] = [balance]
        found[f"{case}_d{step}"] = [output]
        found[f"{case}_g{step}"] = [gate_ratio * probe]
    return found


@pytest.mark.parametrize("trip_mv", [-17.3, -0.61, 0.0123, 4.2, 31.0])
def test_bisection_lands_within_half_a_step(trip_mv):
    found = comparator.bisected(*replay(trip_mv))
    assert abs(found - trip_mv) <= 2 * comparator.SPAN_MV / 2 ** comparator.STEPS / 2 + 1e-12


def test_bisection_keeps_the_sign_of_the_trip_point():
    assert comparator.bisected(*replay(5.0)) == pytest.approx(5.0, abs=0.02)
    assert comparator.bisected(*replay(-5.0)) == pytest.approx(-5.0, abs=0.02)


def test_swapped_decisions_do_not_pass_as_a_trip_point():
    probes, balances, outputs = replay(5.0)
    with pytest.raises(SimulationError):
        comparator.bisected(probes, [-value for value in balances], outputs)
    # A comparator that reads the other way runs to an edge of the window.
    with pytest.raises(SimulationError):
        comparator.bisected(*replay(5.0, flip=True))


def test_a_trip_point_outside_the_window_fails():
    with pytest.raises(SimulationError):
        comparator.bisected(*replay(45.0))
    with pytest.raises(SimulationError):
        comparator.bisected(*replay(-45.0))


def test_a_probe_off_the_bracket_fails():
    probes, balances, outputs = replay(3.0)
    probes[4] *= 2
    with pytest.raises(SimulationError):
        comparator.bisected(probes, balances, outputs)


def test_an_unresolved_or_contradicted_decision_fails():
    probes, balances, outputs = replay(3.0)
    with pytest.raises(SimulationError):
        comparator.bisected(probes, balances[:5] + [0.0] + balances[6:], outputs)
    with pytest.raises(SimulationError):
        comparator.bisected(probes, balances[:5] + [math.nan] + balances[6:], outputs)
    with pytest.raises(SimulationError):
        comparator.bisected(probes, balances, outputs[:5] + [-outputs[5]] + outputs[6:])


def test_the_latch_decides_when_the_outputs_are_slow():
    probes, balances, outputs = replay(3.0)
    slow = [1e-4 * value for value in outputs]
    assert comparator.bisected(probes, [0.01 * value for value in balances], slow) == pytest.approx(3.0, abs=0.02)


def test_trip_reads_the_printed_series_and_a_missing_step_fails():
    found = printed("trip_s0m4", -5.09)
    assert comparator.trip(found, "trip_s0m4") == pytest.approx(-5.09, abs=0.02)
    del found["trip_s0m4_l7"]
    with pytest.raises(SimulationError):
        comparator.trip(found, "trip_s0m4")


def test_the_gate_difference_follows_the_divider():
    found = printed("half_s0m0", -0.2, gate_ratio=0.45)
    assert comparator.trip(found, "half_s0m0") == pytest.approx(-0.2, abs=0.02)
    assert comparator.trip(found, "half_s0m0", gate=True) == pytest.approx(-0.09, abs=0.01)
    assert comparator.at_gate([-2.0, 0.0, 2.0], [-0.9, 0.1, 1.1], 1.0) == pytest.approx(0.6)
    with pytest.raises(SimulationError):
        comparator.at_gate([1.0, 1.0], [0.5, 0.5], 1.0)


def test_sigma_is_the_sample_deviation():
    assert comparator.sample_sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    assert comparator.sample_sigma([-2.0, 0.0, 2.0, 4.0]) == pytest.approx(math.sqrt(20 / 3))
    with pytest.raises(SimulationError):
        comparator.sample_sigma([1.0])


def test_range_spread_is_relative_to_the_mean_range():
    low = [-1.0, 0.0, 1.0]
    high = [17.0, 18.0, 21.0]
    ranges = [18.0, 18.0, 20.0]
    expected = comparator.sample_sigma(ranges) / 18.666666666666668
    assert comparator.relative_range_sigma(low, high) == pytest.approx(expected)
    with pytest.raises(SimulationError):
        comparator.relative_range_sigma(high, low)
    with pytest.raises(SimulationError):
        comparator.relative_range_sigma(low, high[:2])


def test_gain_keeps_the_sign_of_its_definition():
    assert comparator.preamp_gain(-0.0045, 0.0013) == pytest.approx(-2.9)
    assert comparator.preamp_gain(0.0013, -0.0045) == pytest.approx(2.9)
    assert comparator.preamp_gain(0.004, -0.004, step_mv=2.0) == pytest.approx(2.0)


def test_noise_is_referred_through_the_gain_magnitude():
    assert comparator.input_noise_mv(0.9e-3, -3.0) == pytest.approx(0.3)
    assert comparator.input_noise_mv(0.9e-3, 3.0) == pytest.approx(0.3)
    assert comparator.input_noise_mv(0.9e-3, 1.5) == pytest.approx(0.6)
    for output, gain in ((0.0, 3.0), (math.nan, 3.0), (0.9e-3, 0.0), (0.9e-3, math.inf)):
        with pytest.raises(SimulationError):
            comparator.input_noise_mv(output, gain)


def test_pole_time_constant():
    assert comparator.pole_tau_ns(1e9 / (2 * math.pi * 7.7)) == pytest.approx(7.7)
    with pytest.raises(SimulationError):
        comparator.pole_tau_ns(0.0)


def nominal_values():
    found = {"preamp_plus": [-0.0045], "preamp_minus": [0.0013], "preamp_corner_hz": [2.0e7],
             "noise_output_v": [0.85e-3], "noise_load_v": [0.12e-3]}
    for sign, magnitude in comparator.WORDS:
        step = 1.1 * (magnitude + 0.5) * (1 if sign else -1)
        found.update(printed(f"trip_s{sign}m{magnitude}", step))
    found.update(printed("half_s0m0", -0.2, 0.45))
    found.update(printed("half_s1m0", -0.2, 0.45))
    found.update(printed("cm_0p75", -0.5))
    found.update(printed("cm_1p55", -0.8))
    return found


def mismatch_values(offsets):
    found = {}
    for index, offset in enumerate(offsets):
        found.update(printed(f"mm_s0m0_{index}", offset - 0.55))
        found.update(printed(f"mm_s1m15_{index}", offset + 17.05 + 0.1 * index))
        found[f"held_first_{index}"] = [offset * 1e-3]
        found[f"held_last_{index}"] = [offset * 1e-3]
    return found


def test_figures_put_each_value_in_its_place():
    offsets = [-3.0, -1.0, 1.0, 3.0]
    result = comparator.figures(nominal_values(), mismatch_values(offsets), len(offsets), 17)["comparator"]
    assert result["trip_mv"]["s1m15"] == pytest.approx(17.05, abs=0.02)
    assert result["trip_mv"]["s0m15"] == pytest.approx(-17.05, abs=0.02)
    assert result["cm_trip_mv"] == pytest.approx({"0.75": -0.5, "1.15": -0.55, "1.55": -0.8}, abs=0.02)
    assert result["half_off_trip_mv"]["s1m0"] == pytest.approx(-0.09, abs=0.01)
    assert result["preamp_gain"] == pytest.approx(-2.9)
    assert result["noise_rms_mv"] == pytest.approx(0.85 / 2.9)
    assert result["sigma_trip_mv"] == pytest.approx(comparator.sample_sigma(offsets), abs=0.02)
    ranges = [17.6 + 0.1 * index for index in range(4)]
    assert result["sigma_range_rel"] == pytest.approx(comparator.sample_sigma(ranges) / 17.75, rel=0.2)
    assert (result["instances"], result["mismatch_seed"]) == (4, 17)


def test_figures_refuse_a_silent_resistor_a_changed_draw_and_no_mismatch():
    nominal = nominal_values()
    nominal["noise_load_v"] = [0.0]
    with pytest.raises(SimulationError):
        comparator.figures(nominal, mismatch_values([-1.0, 1.0]), 2, 17)
    mismatch = mismatch_values([-1.0, 1.0])
    mismatch["held_last_1"] = [0.5e-3]
    with pytest.raises(SimulationError):
        comparator.figures(nominal_values(), mismatch, 2, 17)
    with pytest.raises(SimulationError):
        comparator.figures(nominal_values(), mismatch_values([0.0, 0.0]), 2, 17)


def test_figures_without_the_mismatch_run_leave_the_spreads_out():
    result = comparator.figures(nominal_values(), None, 0, None)["comparator"]
    assert result["sigma_trip_mv"] is None and result["sigma_range_rel"] is None
    assert (result["instances"], result["mismatch_seed"]) == (0, None)
    assert result["trip_mv"]["s0m0"] == pytest.approx(-0.55, abs=0.02)


def test_figures_refuse_a_missing_value():
    nominal = nominal_values()
    del nominal["preamp_corner_hz"]
    with pytest.raises(SimulationError):
        comparator.figures(nominal, mismatch_values([-1.0, 1.0]), 2, 17)
    with pytest.raises(SimulationError):
        comparator.figures(nominal_values(), mismatch_values([-1.0, 1.0]), 3, 17)


def test_word_lines_set_sign_and_magnitude_bits():
    lines = comparator.word_lines(1, 10)
    assert "alter vtrim4 dc = high" in lines
    assert "alter vtrim3 dc = high" in lines
    assert "alter vtrim2 dc = 0" in lines
    assert "alter vtrim1 dc = high" in lines
    assert "alter vtrim0 dc = 0" in lines
    assert "alter vcal_b dc = high" in lines
    assert "alter vcal_b dc = 0" in comparator.word_lines(0, 0, cal_b=False)


def test_flat_names_read_as_figures():
    names = dict(comparator.flat({"cm_trip_mv": {"0.75": 1.0}, "noise_band_hz": [1e3, 1e10], "gain": 2.0}))
    assert names == {"cm_trip_mv_0p75": 1.0, "noise_band_hz_0": 1e3, "noise_band_hz_1": 1e10, "gain": 2.0}
