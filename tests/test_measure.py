import numpy as np
import pytest

from dowel import measure


def square_code_waves(code_before, code_after, switch=1e-6):
    time = np.linspace(0, 2e-6, 2001)
    waves = {"time": time}
    for bit in range(8):
        level = np.where(time < switch, (code_before >> bit) & 1, (code_after >> bit) & 1) * 1.8
        waves[f"v(d{bit})"] = level
    return waves


def test_codes_read_each_bit_in_place():
    waves = square_code_waves(0b00010110, 0b10000001)
    assert list(measure.codes(waves, [0.5e-6, 1.5e-6], 0.9)) == [22, 129]


def test_codes_refuse_an_unsettled_bit():
    waves = square_code_waves(0, 255)
    with pytest.raises(measure.MeasureError):
        measure.codes(waves, [1.0e-6 - 0.5e-9], 0.9)


def test_codes_refuse_a_missing_bit_and_a_time_outside():
    waves = square_code_waves(1, 2)
    del waves["v(d3)"]
    with pytest.raises(measure.MeasureError):
        measure.codes(waves, [0.5e-6], 0.9)
    with pytest.raises(measure.MeasureError):
        measure.codes(square_code_waves(1, 2), [3e-6], 0.9)


def test_worst_error_is_the_largest_either_way():
    assert measure.worst_error([10, 22, 30], [10, 20, 31]) == 2
    assert measure.worst_error([10, 18, 30], [10, 20, 31]) == 2
    assert measure.worst_error([12, 20], [10, 21]) == 2
    assert measure.worst_error([10, 21], [12, 20]) == 2
    with pytest.raises(measure.MeasureError):
        measure.worst_error([1, 2], [1])


def test_crossing_finds_the_edge_direction():
    time = np.array([0, 1, 2, 3, 4.0])
    values = np.array([0, 1.8, 1.8, 0, 0])
    waves = {"time": time, "v(a)": values}
    assert measure.crossing(waves, "v(a)", 0.9, 0, rising=True) == pytest.approx(0.5)
    assert measure.crossing(waves, "v(a)", 0.9, 0, rising=False) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        measure.crossing(waves, "v(a)", 0.9, 3.0, rising=True)


def test_average_power_of_a_known_load():
    time = np.linspace(0, 1e-6, 101)
    # 1.8 V source delivering 100 uA: ngspice gives -100 uA through the source
    waves = {"time": time, "i(vdd)": np.full_like(time, -100e-6), "i(vref)": np.full_like(time, 20e-6)}
    assert measure.average_power(waves, {"i(vdd)": 1.8}, 0, 1e-6) == pytest.approx(180e-6)
    # a source sinking current takes power back
    both = measure.average_power(waves, {"i(vdd)": 1.8, "i(vref)": 0.75}, 0, 1e-6)
    assert both == pytest.approx(180e-6 - 15e-6)


def test_average_power_of_a_pulse_counts_its_duty():
    time = np.array([0, 0.25e-6, 0.25e-6 + 1e-12, 0.5e-6, 0.5e-6 + 1e-12, 1e-6])
    amps = np.array([0, 0, -1e-3, -1e-3, 0, 0])
    waves = {"time": time, "i(vdd)": amps}
    assert measure.average_power(waves, {"i(vdd)": 2.0}, 0, 1e-6) == pytest.approx(0.5e-3, rel=1e-3)


def test_average_power_refuses_a_bad_window_or_input():
    time = np.linspace(0, 1e-6, 11)
    waves = {"time": time, "i(vdd)": np.full_like(time, np.nan)}
    with pytest.raises(measure.MeasureError):
        measure.average_power(waves, {"i(vdd)": 1.8}, 0, 1e-6)
    waves["i(vdd)"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.average_power(waves, {"i(vdd)": 1.8}, 0.5e-6, 0.2e-6)
    with pytest.raises(measure.MeasureError):
        measure.average_power(waves, {"i(vdd)": 1.8}, 0, 2e-6)


def test_largest_shift_compares_paired_instants():
    time = np.linspace(0, 2, 201)
    waves = {"time": time, "v(t8)": np.where(time > 1, 0.003, 0.0) + np.where((time > 1.5) & (time < 1.6), 0.002, 0)}
    assert measure.largest_shift(waves, "v(t8)", [1.2, 1.55], [0.2, 0.55]) == pytest.approx(0.005)
    assert measure.largest_shift(waves, "v(t8)", [0.2, 0.55], [1.2, 1.55]) == pytest.approx(0.005)


def test_signed_word_takes_the_sign_bit():
    assert measure.signed_word(0b10101) == 5
    assert measure.signed_word(0b00101) == -5
    assert measure.signed_word(0b11111) == 15
    with pytest.raises(measure.MeasureError):
        measure.signed_word(32)


def test_longest_overlap_counts_two_at_once():
    time = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8.0])
    a = np.array([1, 1, 1, 0, 0, 1, 1, 1, 0.0]) * 1.8
    b = np.array([0, 1, 1, 0, 0, 0, 1, 0, 0.0]) * 1.8
    c = np.zeros_like(time)
    waves = {"time": time, "a": a, "b": b, "c": c}
    assert measure.longest_overlap(waves, ["a", "b", "c"], 0.9) == pytest.approx(3.0)
    assert measure.longest_overlap(waves, ["c", "b", "a"], 0.9) == pytest.approx(3.0)
    assert measure.longest_overlap(waves, ["a", "c"], 0.9) == 0.0
    with pytest.raises(measure.MeasureError):
        measure.longest_overlap(waves, ["a", "missing"], 0.9)
