import copy
import json

import numpy as np
import pytest

from model import converter, figures, linearity, params

LSB = converter.LSB
STEP_MV = 1.0


def ideal_parameters(step_mv=1e-6):
    """An ideal converter: equal segments, an unloading string, ideal switches, no pedestal, a fine trim."""
    trip = {}
    for magnitude in (0, 1, 2, 4, 8, 15):
        trip[f"s1m{magnitude}"] = (magnitude + 0.5) * step_mv
        trip[f"s0m{magnitude}"] = -(magnitude + 0.5) * step_mv
    table = {
        "ladder": {"rs_ohm": [4000.0] * 16, "rf_ohm": [1e12] * 16, "ron_bottom_ohm": [1e-3] * 16,
                   "ron_top_ohm": [1e-3] * 16, "sigma_rs": 0.0, "sigma_rf": 0.0},
        "front_end": {"levels_v": [0.75, 1.55], "pedestal_mv": [0.0, 0.0], "connection_mv": [0.0, 0.0],
                      "settle_fraction": 0.0},
        "comparator": {"trip_mv": trip, "half_off_trip_mv": {"s0m0": 0.0, "s1m0": 0.0},
                       "cm_trip_mv": {"0.75": 0.0, "1.15": 0.0, "1.55": 0.0}, "preamp_tau_ns": 0.0,
                       "noise_rms_mv": 0.0, "sigma_trip_mv": 0.0, "sigma_range_rel": 0.0},
        "track": {"levels_v": [0.75, 1.55], "delay_ns": [0.0, 0.0]},
    }
    return params.check(table)


def code_centres(codes):
    return converter.VREFL + (np.asarray(codes) + 0.5) * LSB


# ---- ladder and static linearity -------------------------------------------------------------------

def test_ideal_converter_reads_every_code_centre_and_has_no_dnl_or_inl():
    adc = converter.Converter(ideal_parameters())
    codes = np.arange(256)
    assert np.array_equal(adc.convert(code_centres(codes)), codes)
    dnl, inl, _ = figures.static_figures(adc)
    assert dnl < 2e-3 and inl < 2e-3


def test_one_long_segment_gives_the_dnl_of_the_equation():
    table = ideal_parameters()
    table["ladder"]["rs_ohm"][5] *= 1.01
    dnl_worst, _, levels = figures.static_figures(converter.Converter(table))
    # fine steps of 1.01 / 16.01 of the range in segment 5 and 1 / 16.01 elsewhere, against the endpoint line
    normal = 1 / 16.01 / 16
    endpoint = (16.01 * 16 - 2) * normal / 254
    assert dnl_worst == pytest.approx(1.01 * normal / endpoint - 1, abs=2e-4)
    dnl, _ = linearity.dnl_inl(levels)
    assert np.argmax(dnl) // 16 == 5


def test_fine_string_loading_follows_the_resistor_network():
    table = ideal_parameters()
    table["ladder"]["rf_ohm"] = [4000.0 * 200 / 16] * 16
    taps, fine = converter.ladder_taps(table, converter.nominal_draw())
    # segment 7 in parallel with a string of 200 R_S carries (R || 200 R) / (15 R + R || 200 R) of the range
    parallel = 200 / 201
    span = (converter.VREFH - converter.VREFL) * parallel / (15 + parallel)
    assert fine[7][-1] - fine[7][0] == pytest.approx(span * 14 / 16, abs=50e-6)
    ladder = table["ladder"]
    _, string = converter.solve_ladder(ladder["rs_ohm"], ladder["rf_ohm"], ladder["ron_bottom_ohm"], ladder["ron_top_ohm"], 7)
    assert string[1] - string[0] == pytest.approx(span / 16, abs=10e-6)
    # the loaded segment pulls the taps below it up, the unloaded t7 sits lower
    assert string[0] > taps[6] + 100e-6
    half = ideal_parameters()
    half["ladder"]["rf_ohm"] = [4000.0 * 100 / 16] * 16
    assert converter.ladder_taps(half, converter.nominal_draw())[1][7][-1] < fine[7][-1] - 100e-6


def test_transitions_refuse_a_range_that_misses_codes():
    adc = converter.Converter(ideal_parameters())
    with pytest.raises(linearity.LinearityError):
        linearity.transitions(lambda v: adc.convert(v, noisy=False), 0.9, 1.55, LSB)


def test_dnl_inl_refuse_garbled_levels():
    with pytest.raises(linearity.LinearityError):
        linearity.dnl_inl(np.arange(100.0))
    with pytest.raises(linearity.LinearityError):
        linearity.dnl_inl(np.full(255, np.nan))


# ---- code density against the transition edges ---------------------------------------------------------

def test_code_density_agrees_with_transition_edges_on_a_known_error():
    table = ideal_parameters()
    table["ladder"]["rs_ohm"][3] *= 1.04
    table["ladder"]["rf_ohm"] = [1e9] * 16
    table["ladder"]["rf_ohm"][9] *= 1.3
    adc = converter.Converter(table)
    _, _, levels = figures.static_figures(adc)
    edge_dnl, edge_inl = linearity.dnl_inl(levels)

    amplitude, offset = 0.41, 1.15
    phases = (np.arange(2**20) + 0.5) / 2**20 * 2 * np.pi
    codes = adc.convert(offset + amplitude * np.sin(phases), noisy=False)
    density_dnl, density_inl = linearity.dnl_inl(linearity.density_transitions(codes, offset, amplitude))
    assert np.max(np.abs(edge_dnl)) > 0.25
    assert np.max(np.abs(density_dnl - edge_dnl)) < 0.05
    assert np.max(np.abs(density_inl - edge_inl)) < 0.05


def test_code_density_needs_both_end_codes():
    with pytest.raises(linearity.LinearityError):
        linearity.density_transitions(np.arange(10, 200), 1.15, 0.3)


# ---- SNDR ----------------------------------------------------------------------------------------------

def test_sndr_of_a_sine_with_a_known_harmonic():
    record = linearity.coherent_sine(1000, 97, 1.0, 0.0) + linearity.coherent_sine(1000, 291, 0.01, 0.0)
    assert linearity.sndr_db(record, 97) == pytest.approx(40.0, abs=0.1)
    assert linearity.sndr_db(record, 97) != pytest.approx(34.0, abs=0.1)


def test_sndr_of_the_ideal_converter_is_the_quantisation_limit():
    adc = converter.Converter(ideal_parameters())
    codes = figures.sine_codes(adc, 0.0)
    expected = 6.02 * 8 + 1.76 + 20 * np.log10(figures.SINE_AMPLITUDE / 0.4)
    assert linearity.sndr_db(codes, figures.SINE_CYCLES) == pytest.approx(expected, abs=0.5)


def test_sine_must_be_coherent():
    with pytest.raises(linearity.LinearityError):
        linearity.coherent_sine(1000, 100, 1.0, 0.0)


def test_comparator_noise_lowers_sndr():
    table = ideal_parameters()
    table["comparator"]["noise_rms_mv"] = 2.0
    quiet = linearity.sndr_db(figures.sine_codes(converter.Converter(ideal_parameters(), noise_seed=3), 0.0), 97)
    noisy = linearity.sndr_db(figures.sine_codes(converter.Converter(table, noise_seed=3), 0.0), 97)
    assert noisy < quiet - 1.0


# ---- terms that act on the hold ---------------------------------------------------------------------------

def test_pedestal_raises_every_code_with_its_sign():
    codes = np.array([3, 17, 100, 200, 250])
    for sign in (1, -1):
        table = ideal_parameters()
        table["front_end"]["pedestal_mv"] = [sign * LSB * 1e3] * 2
        assert np.array_equal(converter.Converter(table).convert(code_centres(codes)), codes + sign)


def test_connection_charge_moves_only_the_fine_thresholds():
    table = ideal_parameters()
    table["front_end"]["connection_mv"] = [-0.6 * LSB * 1e3] * 2
    codes = np.array([16 * 5, 16 * 5 + 1, 16 * 5 + 9, 16 * 12])
    got = converter.Converter(table).convert(code_centres(codes))
    # a segment's first code is set by the coarse tap, which the connection charge does not reach
    assert list(got) == [80, 80, 88, 192]


def test_settling_pulls_the_taps_towards_the_input():
    table = ideal_parameters(step_mv=STEP_MV)
    table["comparator"]["half_off_trip_mv"] = {"s0m0": 0.3, "s1m0": 0.3}
    adc = converter.Converter(table)
    level = code_centres([100])
    assert adc.convert(level)[0] == 100
    table["front_end"]["settle_fraction"] = 0.999
    # with the taps at the input the fine decisions are set by the residual trip points alone
    assert converter.Converter(table).convert(level)[0] != 100


def test_coarse_skew_reads_a_rising_input_earlier():
    adc = converter.Converter(ideal_parameters())
    held = code_centres([16 * 6]) - 0.7 * LSB
    assert adc.convert(held + 0.4 * LSB, coarse_seen=held)[0] == 16 * 5 + 15


def test_the_switch_lag_reads_a_moving_input_behind_it():
    table = ideal_parameters()
    table["track"]["delay_ns"] = [100.0, 100.0]
    adc = converter.Converter(table)
    level = code_centres([120])
    # 100 ns behind an input moving 0.8 LSB in that time
    slope = 0.8 * LSB / 100e-9
    assert adc.convert(level, slope=slope)[0] == 119
    assert adc.convert(level, slope=-slope)[0] == 121
    assert adc.convert(level)[0] == 120


def test_a_delay_that_moves_with_level_costs_sndr_and_a_constant_one_does_not():
    plain = linearity.sndr_db(figures.sine_codes(converter.Converter(ideal_parameters()), 0.0), 97)
    table = ideal_parameters()
    table["track"]["delay_ns"] = [30.0, 30.0]
    constant = linearity.sndr_db(figures.sine_codes(converter.Converter(table), 0.0), 97)
    table["track"]["delay_ns"] = [10.0, 50.0]
    moving = linearity.sndr_db(figures.sine_codes(converter.Converter(table), 0.0), 97)
    assert constant == pytest.approx(plain, abs=0.3)
    assert moving < plain - 3.0


def test_nominal_parameters_may_leave_out_the_tracking_delay():
    table = copy.deepcopy(ideal_parameters())
    del table["track"]
    with pytest.raises(params.ParameterError):
        params.check(table)
    level = code_centres([77])
    adc = converter.Converter(params.check(table, spreads=False))
    assert adc.convert(level, slope=1e6)[0] == 77


# ---- trim search ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("raw", [-7.3, -2.6, -0.4, 0.2, 1.49, 2.51, 9.9, 14.9])
def test_search_leaves_half_a_step_at_most(raw):
    table = ideal_parameters(step_mv=STEP_MV)
    comparator = table["comparator"]
    sign, magnitude = converter.search(comparator, np.array([raw]), np.ones(1), np.array([1.15]))
    trip = converter.trip_mv(comparator, np.array([raw]), np.ones(1), sign, magnitude, np.array([1.15]), True)
    assert abs(trip[0]) <= 0.5 * STEP_MV + 1e-9
    assert sign[0] == (1 if raw < 0 else 0)


def test_search_saturates_beyond_the_trim_range():
    comparator = ideal_parameters(step_mv=STEP_MV)["comparator"]
    sign, magnitude = converter.search(comparator, np.array([-30.0, 30.0]), np.ones(2), np.full(2, 1.15))
    assert list(sign) == [1, 0] and list(magnitude) == [15, 15]


def test_search_with_a_swapped_trim_sign_leaves_a_large_residual():
    table = ideal_parameters(step_mv=STEP_MV)
    comparator = table["comparator"]
    for word in list(comparator["trip_mv"]):
        comparator["trip_mv"][word] *= -1
    raw = np.array([4.2])
    sign, magnitude = converter.search(comparator, raw, np.ones(1), np.array([1.15]))
    trip = converter.trip_mv(comparator, raw, np.ones(1), sign, magnitude, np.array([1.15]), True)
    assert abs(trip[0]) > 4.0


def test_a_doubled_half_unit_is_seen_in_the_residual():
    table = ideal_parameters(step_mv=STEP_MV)
    comparator = table["comparator"]
    for magnitude in (0, 1, 2, 4, 8, 15):
        comparator["trip_mv"][f"s1m{magnitude}"] = magnitude + 1.0
        comparator["trip_mv"][f"s0m{magnitude}"] = -(magnitude + 1.0)
    adc = converter.Converter(table, converter.Draw(np.zeros(16), np.zeros(16), np.full(15, -0.05), np.full(15, -0.05),
                                                    np.ones(15), np.ones(15)))
    coarse, _ = adc.residual_mv()
    assert np.max(np.abs(coarse)) > 0.5 * STEP_MV


def test_common_mode_drift_shifts_fine_comparators_away_from_segment_8():
    table = ideal_parameters(step_mv=0.2)
    table["comparator"]["cm_trip_mv"] = {"0.75": 0.7 * LSB * 1e3, "1.15": 0.0, "1.55": -0.7 * LSB * 1e3}
    adc = converter.Converter(table)
    _, fine = adc.residual_mv()
    assert np.max(np.abs(fine)) < 0.11
    # coarse comparators are trimmed at their own taps, fine ones on segment 8
    assert adc.convert(code_centres([16 * 1 + 5]))[0] != 16 * 1 + 5
    assert adc.convert(code_centres([16 * 1]))[0] == 16 * 1


# ---- encoders ---------------------------------------------------------------------------------------

def test_fine_code_counts_a_thermometer():
    thermometers = np.array([[1] * count + [0] * (15 - count) for count in range(16)])
    assert list(converter.fine_code(thermometers)) == list(range(16))


def test_coarse_segment_resolves_one_bubble_upward():
    clean = np.array([[1] * 6 + [0] * 9])
    bubble = np.array([[1] * 5 + [0, 1] + [0] * 8])
    assert converter.coarse_segment(clean)[0] == 6
    assert converter.coarse_segment(bubble)[0] == 7
    assert converter.coarse_segment(np.ones((1, 15), dtype=int))[0] == 15
    assert converter.coarse_segment(np.zeros((1, 15), dtype=int))[0] == 0


# ---- parameter file -----------------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    params.save(ideal_parameters(), path)
    assert params.load(path) == ideal_parameters()


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(params.ParameterError):
        params.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"ladder": {"rs_ohm": [4000')
    with pytest.raises(params.ParameterError):
        params.load(garbled)


@pytest.mark.parametrize("damage", ["drop", "short", "nan", "text", "word"])
def test_damaged_parameters_fail(damage):
    table = copy.deepcopy(ideal_parameters())
    if damage == "drop":
        del table["front_end"]["settle_fraction"]
    elif damage == "short":
        table["ladder"]["rf_ohm"] = table["ladder"]["rf_ohm"][:15]
    elif damage == "nan":
        table["comparator"]["noise_rms_mv"] = float("nan")
    elif damage == "text":
        table["ladder"]["sigma_rs"] = "0.1"
    else:
        del table["comparator"]["trip_mv"]["s1m8"]
    with pytest.raises(params.ParameterError):
        params.check(json.loads(json.dumps(table)))


def test_nominal_parameters_may_leave_out_the_spreads():
    table = copy.deepcopy(ideal_parameters())
    table["ladder"]["sigma_rs"] = None
    with pytest.raises(params.ParameterError):
        params.check(table)
    assert params.check(table, spreads=False)["ladder"]["sigma_rs"] == 0.0
