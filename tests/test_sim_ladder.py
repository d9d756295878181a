import math

import pytest

from model import sim_ladder
from model.spice import SimulationError

RS = 4000.0
RF = 50000.0
LADDER_CURRENT = 12.5e-6
STRING_CURRENT = 60e-9


def ladder_values(rs=None, rf=None, bottom=30.0, top=20.0, test=100e-6):
    """What the ladder deck prints for a ladder of known resistors and switches."""
    rs = rs or [RS] * 16
    rf = rf or [RF] * 16
    found = {"test_current": [test]}
    volts = 0.75
    for k in range(17):
        found[f"coarse{k}"] = [volts]
        if k < 16:
            # ngspice gives the body current from the low end to the high end: negative here
            found[f"coarse_current{k}"] = [-LADDER_CURRENT]
            volts += rs[k] * LADDER_CURRENT
    for k in range(16):
        volts = 0.75 + 0.05 * k
        for j in range(17):
            found[f"fine{k}_{j}"] = [volts]
            if j < 16:
                found[f"fine_current{k}_{j}"] = [-STRING_CURRENT]
                volts += rf[j] * STRING_CURRENT
        found[f"bottom_drop{k}"] = [2e-6]
        found[f"top_drop{k}"] = [-2e-6]
        found[f"bottom_drop_test{k}"] = [2e-6 + bottom * test]
        found[f"top_drop_test{k}"] = [-2e-6 + top * test]
    return found


def test_resistances_come_back_from_the_printed_drops():
    rs = [RS * (1 + 0.01 * k) for k in range(16)]
    rf = [RF * (1 - 0.005 * j) for j in range(16)]
    found = ladder_values(rs, rf)
    assert sim_ladder.coarse_resistances(found) == pytest.approx(rs, rel=1e-9)
    assert sim_ladder.fine_resistances(found, 8) == pytest.approx(rf, rel=1e-9)
    bottom, top = sim_ladder.switch_resistances(found)
    assert bottom == pytest.approx([30.0] * 16, rel=1e-6)
    assert top == pytest.approx([20.0] * 16, rel=1e-6)


def test_a_doubled_test_current_halves_the_switch():
    found = ladder_values()
    found["test_current"] = [200e-6]
    bottom, _ = sim_ladder.switch_resistances(found)
    assert bottom[0] == pytest.approx(15.0, rel=1e-6)


def test_a_reversed_current_is_refused():
    found = ladder_values()
    found["coarse_current3"] = [LADDER_CURRENT]
    with pytest.raises(SimulationError):
        sim_ladder.coarse_resistances(found)
    found = ladder_values()
    found["bottom_drop_test5"] = [1e-6]
    with pytest.raises(SimulationError):
        sim_ladder.switch_resistances(found)


def test_a_missing_value_raises():
    for name in ("coarse16", "coarse_current0", "fine8_16", "fine_current8_15", "top_drop_test15", "test_current"):
        found = ladder_values()
        del found[name]
        with pytest.raises(SimulationError):
            sim_ladder.ladder_figures(found)


def test_ladder_figures_hold_every_row():
    figures = sim_ladder.ladder_figures(ladder_values())
    assert len(figures["rs_ohm"]) == 16 and len(figures["coarse_taps_v"]) == 15
    assert len(figures["fine_taps_v"]) == 16 and all(len(row) == 15 for row in figures["fine_taps_v"])
    assert figures["coarse_taps_v"][0] == pytest.approx(0.75 + RS * LADDER_CURRENT)
    assert figures["fine_taps_v"][3][0] == pytest.approx(0.90 + RF * STRING_CURRENT)


def test_pooled_sigma_of_known_spreads():
    # +-1% about each group's own mean, whatever the mean
    groups = [[99.0, 101.0], [198.0, 202.0, 198.0, 202.0]]
    assert sim_ladder.pooled_sigma(groups) == pytest.approx(math.sqrt(6e-4 / 4))
    assert sim_ladder.pooled_sigma([[98.0, 102.0]]) == pytest.approx(2 * sim_ladder.pooled_sigma([[99.0, 101.0]]))
    assert sim_ladder.pooled_sigma([[5.0, 5.0, 5.0]]) == 0


def test_pooled_sigma_refuses_too_little():
    with pytest.raises(SimulationError):
        sim_ladder.pooled_sigma([])
    with pytest.raises(SimulationError):
        sim_ladder.pooled_sigma([[100.0]])


def test_settle_fit_recovers_a_known_fraction():
    distances = [0.025 - 0.003 * j for j in range(15)] + [-0.02 + 0.002 * j for j in range(15)]
    errors = [0.01 * d for d in distances]
    fraction, residual = sim_ladder.settle_fit(errors, distances)
    assert fraction == pytest.approx(0.01)
    assert residual == pytest.approx(0, abs=1e-12)
    fraction, _ = sim_ladder.settle_fit([-2 * e for e in errors], distances)
    assert fraction == pytest.approx(-0.02)


def test_settle_fit_residual_is_the_rms_misfit():
    fraction, residual = sim_ladder.settle_fit([1.0, -1.0], [1.0, 1.0])
    assert fraction == 0
    assert residual == pytest.approx(1.0)


def test_settle_fit_refuses_what_it_cannot_fit():
    with pytest.raises(SimulationError):
        sim_ladder.settle_fit([], [])
    with pytest.raises(SimulationError):
        sim_ladder.settle_fit([0.1, 0.2], [0.1])
    with pytest.raises(SimulationError):
        sim_ladder.settle_fit([0.1, 0.2], [0.0, 0.0])


def front_end_values(settled, coarse, fraction=0.01, pedestal=0.5e-3, step=-0.2e-3):
    found = {}
    for cycle, segment in enumerate((2, 8, 13)):
        level = coarse[segment] + 0.02
        found[f"level{cycle}"] = [level]
        found[f"precharge{cycle}"] = [level]
        found[f"segment{cycle}"] = [float(segment)]
        found[f"hold_start{cycle}"] = [level + pedestal]
        found[f"hold_end{cycle}"] = [level + pedestal + step]
        found[f"settle_time{cycle}"] = [485.0]
        for j in range(1, 16):
            tap = settled[segment][j - 1]
            found[f"tap{cycle}_{j}"] = [tap + fraction * (level - tap)]
    return found


def test_front_end_figures_of_a_known_front_end():
    ladder = sim_ladder.ladder_figures(ladder_values())
    coarse = [0.75 + RS * LADDER_CURRENT * k for k in range(17)]
    found = front_end_values(ladder["fine_taps_v"], coarse)
    figures, residual = sim_ladder.front_end_figures(found, coarse, ladder["fine_taps_v"])
    assert figures["pedestal_mv"] == pytest.approx([0.5] * 3)
    assert figures["connection_mv"] == pytest.approx([-0.2] * 3)
    assert figures["settle_fraction"] == pytest.approx(0.01)
    assert figures["settle_time_ns"] == 485
    assert residual == pytest.approx(0, abs=1e-9)
    assert sorted(figures) == ["connection_mv", "levels_v", "pedestal_mv", "settle_fraction", "settle_time_ns"]


def test_front_end_refuses_a_wrong_segment_and_a_short_run():
    ladder = sim_ladder.ladder_figures(ladder_values())
    coarse = [0.75 + RS * LADDER_CURRENT * k for k in range(17)]
    found = front_end_values(ladder["fine_taps_v"], coarse)
    found["segment1"] = [9.0]
    with pytest.raises(SimulationError):
        sim_ladder.front_end_figures(found, coarse, ladder["fine_taps_v"])
    found = front_end_values(ladder["fine_taps_v"], coarse)
    for name in ("level2", "precharge2", "segment2", "hold_start2", "hold_end2", "settle_time2"):
        del found[name]
    for j in range(1, 16):
        del found[f"tap2_{j}"]
    with pytest.raises(SimulationError):
        sim_ladder.front_end_figures(found, coarse, ladder["fine_taps_v"])
    found = front_end_values(ladder["fine_taps_v"], coarse)
    del found["tap1_7"]
    with pytest.raises(SimulationError):
        sim_ladder.front_end_figures(found, coarse, ladder["fine_taps_v"])


def test_figure_lines_read_back_as_figures():
    from model.spice import values

    result = {"ladder": {"sigma_rs": 0.0011, "sigma_rf": 0.005},
              "front_end": {"settle_fraction": -2e-4, "settle_time_ns": 485.0, "pedestal_mv": [0.3, 1.4],
                            "connection_mv": [0.2, -0.5]}}
    found = values("\n".join(sim_ladder.figure_lines(result, 36e-6)))
    assert found["settle_residual_mv"] == [pytest.approx(0.036)]
    assert found["pedestal_mv1"] == [1.4] and found["connection_mv1"] == [-0.5]
    assert found["sigma_rf"] == [0.005]
