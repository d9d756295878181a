import numpy as np
import pytest

from dowel.plan import Plan, level_codes, level_volts, pwl_text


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
    assert first.apply == pytest.approx(33e-6 + 50e-9)
    assert first.sample == pytest.approx(34.6e-6)
    fast = [c for c in plan.conversions if c.phase == "levels_2m"]
    assert fast[1].sample - fast[0].sample == pytest.approx(0.5e-6)
    assert [c.phase for c in plan.conversions].count("ripple") == 16


def test_clock_is_high_while_tracking_and_speeds_up():
    plan = Plan(0.75, 1.55, 1.8)
    times, values = np.array(plan.clock_pwl()).T
    assert np.interp(0.25e-6, times, values) == pytest.approx(1.8)
    assert np.interp(0.75e-6, times, values) == pytest.approx(0.0)
    assert np.interp(plan.fast_start + 0.1e-6, times, values) == pytest.approx(1.8)
    assert np.interp(plan.fast_start + 0.3e-6, times, values) == pytest.approx(0.0)
    assert np.all(np.diff(times) > 0)


def test_ripple_has_its_swing_and_an_edge_before_each_rising_clock_edge():
    plan = Plan(0.75, 1.55, 1.8)
    times, values = np.array(plan.ripple_pwl()).T
    assert np.all(np.diff(times) > 0)
    assert values.max() - values.min() == pytest.approx(0.05)
    rising = plan.ripple_start + 3 * plan.period
    before = np.interp(rising - 2e-9 - 2e-9, times, values)
    after = np.interp(rising - 2e-9 + 2e-9, times, values)
    assert abs(after - before) == pytest.approx(0.05)
    assert np.interp(plan.start_cycle * plan.period + 0.3e-6, times, values) == 0
    assert np.interp(plan.fast_start + 1e-6, times, values) == 0


def test_pwl_text_is_a_spice_continuation():
    text = pwl_text([(0, 0), (1e-9, 1.8)])
    assert text.startswith("pwl(") and "1e-09 1.8" in text and text.endswith(")")


def test_reset_rearms_mid_search_while_holding():
    plan = Plan(0.75, 1.55, 1.8)
    times, values = np.array(plan.reset_pwl()).T
    assert np.all(np.diff(times) > 0)
    assert np.interp(plan.first_release + 1e-6, times, values) == pytest.approx(1.8)
    assert np.interp(plan.rearm + 0.1e-6, times, values) == pytest.approx(0.0)
    assert (plan.rearm / plan.period) % 1 == pytest.approx(0.75)
    assert plan.reset_release > plan.rearm
    assert np.interp(plan.reset_release + 1e-6, times, values) == pytest.approx(1.8)
