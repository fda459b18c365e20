# Tests of the ADC measurements

import numpy as np
import pytest

import adcmeas
from conftest import geometric

POINTS = [-0.49, -0.35, -0.21, -0.07, 0.07, 0.21, 0.35, 0.49]


def ideal_codes(gain=1.0, offset_v=0.0):
    return [adcmeas.ideal_code(gain * v + offset_v) for v in POINTS]


def test_ideal_converter_has_half_an_lsb_of_inl_or_less():
    assert adcmeas.inl_lsb(POINTS, ideal_codes()) <= 0.5


def test_ideal_codes_sit_at_the_right_place():
    assert adcmeas.ideal_code(0.0) == 512
    assert adcmeas.ideal_code(-1e-6) == 511
    assert adcmeas.ideal_code(0.49) == 512 + int(0.49 / adcmeas.LSB_V)
    assert adcmeas.ideal_code(0.6) == 1023
    assert adcmeas.ideal_code(-0.6) == 0


def test_bowed_transfer_gives_its_known_inl():
    # a parabola of 4 LSB peak across the points leaves a known residual
    x = np.array(POINTS)
    codes = 512 + x / adcmeas.LSB_V + 4.0 * (x / 0.49) ** 2
    expected = np.max(np.abs(codes - np.polyval(np.polyfit(x, codes, 1), x)))
    assert adcmeas.inl_lsb(POINTS, codes) == pytest.approx(expected, rel=1e-9)
    assert 2.0 < expected < 3.0


def test_one_code_off_by_three_lsb_is_seen():
    codes = [512 + v / adcmeas.LSB_V for v in POINTS]
    codes[5] += 3.0
    inl = adcmeas.inl_lsb(POINTS, codes)
    assert 2.0 < inl < 3.0


def test_gain_error_has_its_sign_and_size():
    high = adcmeas.gain_error_pct(POINTS, [512 + 1.02 * v / adcmeas.LSB_V for v in POINTS])
    low = adcmeas.gain_error_pct(POINTS, [512 + 0.98 * v / adcmeas.LSB_V for v in POINTS])
    assert high == pytest.approx(2.0, abs=1e-6)
    assert low == pytest.approx(-2.0, abs=1e-6)


def test_offset_has_its_sign_and_size():
    up = adcmeas.offset_lsb(POINTS, [511.5 + 3 + v / adcmeas.LSB_V for v in POINTS])
    down = adcmeas.offset_lsb(POINTS, [511.5 - 3 + v / adcmeas.LSB_V for v in POINTS])
    assert up == pytest.approx(3.0, abs=1e-9)
    assert down == pytest.approx(-3.0, abs=1e-9)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert adcmeas.worst_magnitude([0.2, -1.5, 1.0]) == -1.5
    assert adcmeas.worst_magnitude([1.0, -1.5, 0.2]) == -1.5
    assert adcmeas.worst_magnitude([2.0, -1.5]) == 2.0
    assert adcmeas.worst_magnitude([-1.5, 2.0]) == 2.0


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.worst_magnitude([])
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.worst_magnitude([1.0, float("nan")])


def test_fit_refuses_short_or_flat_input():
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.inl_lsb([0.1, 0.2], [1, 2])
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.inl_lsb([0.1, 0.1, 0.1], [1, 2, 3])
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.inl_lsb([0.1, 0.2, 0.3], [1, 2])


def strobe_record(code, level=1.2):
    time = np.linspace(0, 100e-9, 1001)
    valid = np.where((time > 40e-9) & (time < 60e-9), level, 0.0)
    bits = [np.full_like(time, level * ((code >> (9 - i)) & 1)) for i in range(10)]
    return time, bits, valid


def test_codes_are_decoded_msb_first():
    for code in (0, 1, 512, 683, 1023):
        time, bits, valid = strobe_record(code)
        assert adcmeas.codes_at_strobes(time, bits, valid, 0.6) == [code]


def test_a_bit_at_mid_level_is_refused():
    time, bits, valid = strobe_record(683)
    bits[3] = np.full_like(time, 0.6)
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.codes_at_strobes(time, bits, valid, 0.6)


def test_missing_or_garbled_waveform_file_fails(tmp_path):
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.read_columns(tmp_path / "absent.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1e-9 x 1e-9 2\n")
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.read_columns(garbled, ["a", "b"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.read_columns(short, ["a", "b", "c"])


def test_relaxation_from_above_gives_its_fixed_point_and_fraction():
    fixed, fraction = adcmeas.relaxation_fixed_point(geometric(30e-3, 12e-3, 0.035, 6))
    assert fixed == pytest.approx(12e-3, rel=1e-9)
    assert fraction == pytest.approx(0.035, rel=1e-9)


def test_relaxation_from_below_toward_a_negative_fixed_point():
    fixed, fraction = adcmeas.relaxation_fixed_point(geometric(-30e-3, -4e-3, 0.19, 5))
    assert fixed == pytest.approx(-4e-3, rel=1e-9)
    assert fraction == pytest.approx(0.19, rel=1e-9)


def test_relaxation_far_from_its_fixed_point_is_not_read_as_the_last_value():
    values = geometric(0.0, 20e-3, 0.035, 5)
    fixed, _ = adcmeas.relaxation_fixed_point(values)
    assert fixed == pytest.approx(20e-3, rel=1e-6)
    assert values[-1] < 3e-3


def test_relaxation_with_small_noise_stays_close():
    noise = np.random.default_rng(7).normal(0.0, 2e-7, 8)
    values = np.array(geometric(10e-3, 2e-3, 0.05, 8)) + noise
    fixed, fraction = adcmeas.relaxation_fixed_point(values, max_residual=0.2)
    assert fixed == pytest.approx(2e-3, abs=0.1e-3)
    assert fraction == pytest.approx(0.05, rel=0.1)


def test_relaxation_needs_four_values():
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.relaxation_fixed_point(geometric(30e-3, 12e-3, 0.035, 3))
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.relaxation_fixed_point([])


def test_diverging_drifting_or_ringing_sequences_fail():
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.relaxation_fixed_point(geometric(13e-3, 12e-3, -0.1, 6))
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.relaxation_fixed_point([1e-3 * n for n in range(6)])
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.relaxation_fixed_point(geometric(13e-3, 12e-3, 2.2, 6))


def test_flat_garbled_or_ragged_sequences_fail():
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.relaxation_fixed_point([5e-3] * 6)
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.relaxation_fixed_point([5e-3, 4e-3, float("nan"), 3e-3, 2.5e-3])
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.relaxation_fixed_point([10e-3, 9e-3, 9.5e-3, 7e-3, 8e-3, 6e-3])


def integration_record(step, time_constants, jump_share=0.5):
    """An integration of 75 ns from 10 ns that settles exponentially, then a hold to 200 ns."""
    time = np.linspace(0.0, 200e-9, 20001)
    start, end, tau = 10e-9, 85e-9, 75e-9 / time_constants
    running = np.clip(time, start, end) - start
    output = np.where(time < start, 0.0, step * (1 - np.exp(-running / tau)))
    error = jump_share * step * np.exp(-running / tau)
    # the summing node returns to its settled level in the hold, and the output keeps what it had
    summing = np.where((time >= start) & (time <= end), error, 0.0)
    return time, output, summing, start, end, 190e-9


def test_settled_fraction_of_a_known_exponential():
    time, output, summing, start, end, final = integration_record(0.26, 7.0)
    step, fraction = adcmeas.settled_fraction(time, output, summing, start, end, final)
    assert step == pytest.approx(0.26 * (1 - np.exp(-7.0)), rel=1e-6)
    assert 1 - fraction == pytest.approx(0.5 * 0.26 * np.exp(-7.0) / step, rel=1e-3)


def test_settled_fraction_is_the_same_for_a_step_of_either_sign():
    up = adcmeas.settled_fraction(*integration_record(0.26, 5.0))[1]
    down = adcmeas.settled_fraction(*integration_record(-0.26, 5.0))[1]
    assert up == pytest.approx(down, rel=1e-9)
    assert 1 - up == pytest.approx(0.5 * np.exp(-5.0) / (1 - np.exp(-5.0)), rel=1e-3)


def test_slower_settling_leaves_a_smaller_fraction():
    fast = adcmeas.settled_fraction(*integration_record(2e-3, 7.0))[1]
    slow = adcmeas.settled_fraction(*integration_record(0.26, 3.5))[1]
    assert slow < fast < 1.0


def test_settled_fraction_refuses_a_summing_node_against_the_step():
    time, output, summing, start, end, final = integration_record(0.26, 7.0)
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.settled_fraction(time, output, -summing, start, end, final)


def test_settled_fraction_refuses_a_window_outside_the_record_or_no_step():
    time, output, summing, start, end, final = integration_record(0.26, 7.0)
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.settled_fraction(time, output, summing, start, end, 250e-9)
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.settled_fraction(time, output, summing, end, start, final)
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.settled_fraction(time, np.zeros_like(time), summing, start, end, final)


def test_bisection_finds_a_known_threshold_within_its_last_step():
    below, above, trials = adcmeas.bisect_transition(lambda v: v >= 0.2603, 0.258, 0.262, 5)
    assert below < 0.2603 <= above
    assert above - below == pytest.approx(0.004 / 32)
    assert len(trials) == 5


def test_bisection_near_either_end_confirms_that_end():
    below, above, trials = adcmeas.bisect_transition(lambda v: v >= 0.2581, 0.258, 0.262, 5)
    assert below == 0.258 and trials[0.258] is False and len(trials) == 6
    below, above, trials = adcmeas.bisect_transition(lambda v: v >= 0.26195, 0.258, 0.262, 5)
    assert above == 0.262 and trials[0.262] is True and len(trials) == 6


def test_bisection_fails_for_a_transition_outside_the_range():
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.bisect_transition(lambda v: v >= 0.27, 0.258, 0.262, 5)
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.bisect_transition(lambda v: v >= 0.25, 0.258, 0.262, 5)
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.bisect_transition(lambda v: v < 0.26, 0.258, 0.262, 5)


def test_bisection_refuses_no_steps_or_an_empty_range():
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.bisect_transition(lambda v: True, 0.258, 0.262, 0)
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.bisect_transition(lambda v: True, 0.262, 0.258, 5)


def switch_columns():
    time = np.linspace(0.0, 4e-6, 41)
    return {"time": time,
            "g1": np.where(time > 2e-6, 0.9, 0.1), "a1": np.full_like(time, 0.3), "b1": np.full_like(time, 0.5),
            "g2": np.full_like(time, 0.4), "a2": np.full_like(time, 0.1), "b2": np.full_like(time, 0.2)}


def test_gate_source_takes_the_lower_side_and_the_window():
    switches = {"s1": ("g1", "a1", "b1"), "s2": ("g2", "a2", "b2")}
    vgs, name = adcmeas.largest_gate_source(switch_columns(), switches, 0.0, 1.5e-6)
    assert name == "s2" and vgs == pytest.approx(0.3)
    vgs, name = adcmeas.largest_gate_source(switch_columns(), switches, 0.0, 4e-6)
    assert name == "s1" and vgs == pytest.approx(0.6)


def test_gate_source_picks_the_worst_in_either_order():
    columns = switch_columns()
    for switches in ({"a": ("g2", "a2", "0"), "b": ("g1", "b1", "a1")},
                     {"a": ("g1", "b1", "a1"), "b": ("g2", "a2", "0")}):
        vgs, _ = adcmeas.largest_gate_source(columns, switches, 3e-6, 4e-6)
        assert vgs == pytest.approx(0.6)


def test_gate_source_refuses_a_missing_column_or_window():
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.largest_gate_source(switch_columns(), {"s": ("gx", "a1", "b1")}, 0.0, 4e-6)
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.largest_gate_source(switch_columns(), {"s": ("g1", "a1", "b1")}, 5e-6, 6e-6)
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.largest_gate_source(switch_columns(), {}, 0.0, 4e-6)
