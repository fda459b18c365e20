# Tests of the ADC measurements

import numpy as np
import pytest

import adcmeas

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
