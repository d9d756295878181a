import numpy as np
import pytest

from dowel.plan import (SPREAD_FILE, Plan, level_codes, level_volts, pwl_text, read_spread_positions, spread_levels,
                        spread_text)


def test_level_order_uses_every_segment_and_position_twice():
    codes = level_codes()
    assert len(codes) == 32
    assert codes[:3] == [0, 255, 17]
    assert codes[16:18] == [8, 247]
    segments = sorted(code // 16 for code in codes)
    positions = sorted(code % 16 for code in codes)
    assert segments == sorted(list(range(16)) * 2)
    assert positions == sorted(list(range(16)) * 2)


def test_levels_sit_at_code_centres():
    volts = level_volts([0, 255], 0.75, 1.55)
    assert volts[0] == pytest.approx(0.75 + 0.5 * 3.125e-3)
    assert volts[1] == pytest.approx(1.55 - 0.5 * 3.125e-3)


def test_consecutive_levels_move_far():
    steps = np.abs(np.diff(level_volts(level_codes()[:16], 0.75, 1.55)))
    assert steps.max() == pytest.approx(15 * 0.05 + 15 * 3.125e-3, rel=1e-6)


def test_samples_follow_the_decision_edge():
    plan = Plan(0.75, 1.55, 1.8)
    first = plan.conversions[0]
    assert plan.start_cycle == 28
    assert first.apply == pytest.approx(28e-6 + 50e-9)
    assert first.sample == pytest.approx(29.6e-6)
    assert [c.phase for c in plan.conversions].count("levels") == 32
    assert [c.phase for c in plan.conversions].count("ripple") == 16
    assert plan.stop > plan.conversions[-1].sample
    fast = Plan(0.75, 1.55, 1.8, kind="fast")
    assert [c.phase for c in fast.conversions] == ["levels_2m"] * 32
    assert fast.conversions[1].sample - fast.conversions[0].sample == pytest.approx(0.5e-6)
    assert fast.stop > fast.conversions[-1].sample


def test_calibration_run_holds_no_level_and_an_unknown_kind_fails():
    plan = Plan(0.75, 1.55, 1.8, kind="calibration")
    assert plan.conversions == []
    assert plan.stop == pytest.approx(28e-6)
    assert plan.ripple_pwl() == [(0.0, 0.0)]
    with pytest.raises(ValueError):
        Plan(0.75, 1.55, 1.8, kind="nokind")


def test_phases_follow_one_another():
    plan = Plan(0.75, 1.55, 1.8)
    bounds = plan.phase_bounds()
    assert [name for name, _, _ in bounds] == ["calibration", "levels", "ripple"]
    assert bounds[0][1] == 0 and bounds[-1][2] == pytest.approx(plan.stop)
    for (_, _, stop), (_, start, _) in zip(bounds, bounds[1:]):
        assert stop == pytest.approx(start)
    assert bounds[1][2] == pytest.approx(plan.ripple_start)


def test_clock_starts_low_then_is_high_while_tracking():
    plan = Plan(0.75, 1.55, 1.8)
    times, values = np.array(plan.clock_pwl()).T
    assert np.all(np.diff(times) > 0)
    assert np.interp(0.5e-6, times, values) == pytest.approx(0.0)
    assert np.interp(1.25e-6, times, values) == pytest.approx(1.8)
    assert np.interp(1.75e-6, times, values) == pytest.approx(0.0)
    fast = Plan(0.75, 1.55, 1.8, kind="fast")
    times, values = np.array(fast.clock_pwl()).T
    assert np.interp(fast.fast_start + 0.1e-6, times, values) == pytest.approx(1.8)
    assert np.interp(fast.fast_start + 0.3e-6, times, values) == pytest.approx(0.0)
    assert np.interp(fast.fast_start + 0.6e-6, times, values) == pytest.approx(1.8)


def test_ripple_starts_after_the_last_quiet_decision_and_keeps_its_phase():
    plan = Plan(0.75, 1.55, 1.8)
    times, values = np.array(plan.ripple_pwl()).T
    assert np.all(np.diff(times) > 0)
    assert values.max() - values.min() == pytest.approx(0.05)
    # last ripple-free level decided at ripple_start, first rippled hold half a period later
    assert np.interp(plan.ripple_start + 10e-9, times, values) == 0
    first = plan.first_ripple_edge()
    assert first == pytest.approx(plan.ripple_start + 60.5e-9)
    assert plan.power_window()[1] < first
    rising = plan.ripple_start + 3 * plan.period
    before = np.interp(rising - 2e-9 - 2e-9, times, values)
    after = np.interp(rising - 2e-9 + 2e-9, times, values)
    assert abs(after - before) == pytest.approx(0.05)


def test_pwl_text_is_a_spice_continuation():
    text = pwl_text([(0, 0), (1e-9, 1.8)])
    assert text.startswith("pwl(") and "1e-09 1.8" in text and text.endswith(")")


def test_input_rises_with_the_supplies():
    plan = Plan(0.75, 1.55, 1.8)
    times, values = np.array(plan.input_pwl()).T
    assert values[0] == 0 and np.interp(plan.ramp, times, values) == pytest.approx(1.15)
    assert np.interp(plan.conversions[0].apply + 2e-9, times, values) == pytest.approx(plan.conversions[0].volts)


def test_reset_rearms_mid_search_while_holding():
    plan = Plan(0.75, 1.55, 1.8, kind="rearm")
    times, values = np.array(plan.reset_pwl()).T
    assert np.all(np.diff(times) > 0)
    assert np.interp(plan.first_release + 1e-6, times, values) == pytest.approx(1.8)
    assert np.interp(plan.rearm + 0.1e-6, times, values) == pytest.approx(0.0)
    assert (plan.rearm / plan.period) % 1 == pytest.approx(0.75)
    assert plan.reset_release > plan.rearm
    assert np.interp(plan.reset_release + 1e-6, times, values) == pytest.approx(1.8)
    single = Plan(0.75, 1.55, 1.8)
    assert len(single.reset_pwl()) == 3 and single.reset_release == single.first_release


def test_spread_file_is_what_its_generator_gives_with_two_levels_a_segment():
    assert SPREAD_FILE.read_text() == spread_text()
    positions = read_spread_positions()
    assert sorted(int(position) // 16 for position in positions) == sorted(list(range(16)) * 2)


def test_spread_file_must_hold_32_numbers(tmp_path):
    lines = spread_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError):
        read_spread_positions(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:-1] + ["12,5"]) + "\n")
    with pytest.raises(ValueError):
        read_spread_positions(garbled)


def test_spread_codes_round_down_and_clamp_beyond_the_references():
    codes, volts = spread_levels([37.61, 40.0, 0.0, 255.99], 0.75, 1.55)
    assert codes == [37, 40, 0, 255, 0, 255]
    assert volts[0] == pytest.approx(0.75 + 37.61 * 3.125e-3)
    assert volts[1] == pytest.approx(0.875)
    assert volts[-2] == pytest.approx(0.74)
    assert volts[-1] == pytest.approx(1.56)


def test_spread_run_holds_each_level_until_its_decision():
    plan = Plan(0.75, 1.55, 1.8, kind="spread")
    conversions = plan.conversions
    assert [c.phase for c in conversions] == ["spread"] * 34
    assert plan.start_cycle == 28
    assert conversions[0].apply == pytest.approx(28.05e-6)
    assert conversions[0].volts == pytest.approx(0.75 + read_spread_positions()[0] * 3.125e-3)
    assert conversions[-1].sample == pytest.approx(62.6e-6)
    assert plan.stop == pytest.approx(62.7e-6)
    volts = np.array([c.volts for c in conversions])
    assert [c.code for c in conversions] == list(np.clip(np.floor((volts - 0.75) / 3.125e-3), 0, 255).astype(int))
    assert (conversions[-2].code, conversions[-1].code) == (0, 255)
    assert volts[-2:] == pytest.approx([0.74, 1.56])
    times, values = np.array(plan.input_pwl()).T
    for conversion in conversions:
        assert conversion.apply < conversion.sample < plan.stop
        decision = conversion.sample - 0.6e-6
        assert np.interp([conversion.apply + 2e-9, decision], times, values) == pytest.approx([conversion.volts] * 2)
    assert [name for name, _, _ in plan.phase_bounds()] == ["calibration", "spread"]
    assert plan.phase_bounds()[1][1:] == pytest.approx((28e-6, plan.stop))
