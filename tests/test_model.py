# Tests of the behavioural model

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))

import linearity  # noqa: E402
import run  # noqa: E402
import sar_model  # noqa: E402
import spectrum  # noqa: E402

LSB = 2.0 * 0.52 / 1024


def ideal():
    return json.loads((CASES / "ideal.json").read_text())


def with_values(**values):
    params = ideal()
    params.update(values)
    return params


def sweep():
    """Inputs across the whole code range and beyond, each well inside its code."""
    rng = np.random.default_rng(3)
    steps = np.arange(-540, 540) + 0.5 + rng.uniform(-0.4, 0.4, 1080)
    return steps * LSB


def normal_cdf(x):
    return 0.5 * (1.0 + math.erf(x / math.sqrt(2.0)))


def midscale_dnl(ratio_p, ratio_m, span=0.52):
    """DNL of code 512 that the halving algebra predicts, against the end-point LSB.

    Bit k (2 to 10) steps by span/2 (rp^(k-1) + rm^(k-1)). Code 512 runs from
    the bit-1 threshold at zero to the bit-10 threshold of 1000000000, which
    lies at step 2 less steps 3 to 10. The end transitions lie at plus and
    minus the sum of all steps, 1022 codes apart.
    """
    steps = [span / 2 * (ratio_p ** (k - 1) + ratio_m ** (k - 1)) for k in range(2, 11)]
    width = steps[0] - sum(steps[1:])
    average = 2.0 * sum(steps) / 1022
    return width / average - 1.0


# ideal converter

def test_lsb_of_the_model_is_the_reference_span_over_512():
    assert sar_model.lsb_v(sar_model.check_params(ideal())) == pytest.approx(1.015625e-3, rel=1e-12)


def test_ideal_converter_gives_the_ideal_codes():
    params = ideal()
    inputs = sweep()
    codes = sar_model.convert(params, inputs, seed=1, noise=False)
    expected = np.clip(np.floor(inputs / LSB).astype(int) + 512, 0, 1023)
    assert np.array_equal(codes, expected)
    assert codes.min() == 0 and codes.max() == 1023
    assert sar_model.convert(params, [0.0, -1e-6, 0.3, 0.6, -0.6], noise=False).tolist() == [
        512, 511, 512 + int(0.3 / LSB), 1023, 0]


def test_ideal_converter_has_the_sndr_of_a_10_bit_quantiser():
    amplitude = 0.5 * 10.0 ** (-0.1 / 20.0)
    expected = 6.02 * 10 + 1.76 + 20.0 * math.log10(amplitude / 0.52)
    found = run.tone(ideal(), seed=1, noise=False)
    print(f"ideal tone: {found['sndr_db']:.3f} dB against {expected:.3f} dB")
    assert found["sndr_db"] == pytest.approx(expected, abs=0.2)
    assert found["enob"] == pytest.approx((found["sndr_db"] - 1.76) / 6.02, abs=1e-9)
    assert found["signal_bin"] == 2039


def test_ideal_ramp_has_no_dnl():
    dnl, inl = run.ramp(ideal(), seed=1, noise=False)
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9


def test_swapped_decision_fails_the_ideal_codes(monkeypatch):
    monkeypatch.setattr(sar_model, "decide", lambda level: level < 0.0)
    inputs = sweep()
    codes = sar_model.convert(ideal(), inputs, seed=1, noise=False)
    wrong = np.count_nonzero(codes != sar_model.ideal_codes(sar_model.check_params(ideal()), inputs))
    print(f"swapped decision: {wrong} of {inputs.size} codes differ")
    assert wrong > inputs.size // 2


# known errors

@pytest.mark.parametrize("ratio_p, ratio_m", [(0.5005, 0.5005), (0.4995, 0.4995), (0.5008, 0.5), (0.5, 0.4994)])
def test_share_ratio_error_gives_the_predicted_midscale_dnl(ratio_p, ratio_m):
    expected = midscale_dnl(ratio_p, ratio_m)
    dnl, _ = run.ramp(with_values(share_ratio_p=ratio_p, share_ratio_m=ratio_m), seed=1, noise=False)
    print(f"ratios {ratio_p}, {ratio_m}: code 512 DNL {dnl[512]:+.4f}, predicted {expected:+.4f}")

    # a larger ratio makes the bit-2 step outgrow the later ones, narrowing the midscale codes
    assert math.copysign(1.0, expected) == math.copysign(1.0, 0.5 - (ratio_p + ratio_m) / 2)
    assert 0.2 < abs(expected) < 0.8
    assert dnl[512] == pytest.approx(expected, abs=0.03)
    assert dnl[511] == pytest.approx(expected, abs=0.03)


def test_first_order_ratio_dnl_is_about_a_thousand_lsb_per_unit():
    slope = (midscale_dnl(0.5001, 0.5001) - midscale_dnl(0.4999, 0.4999)) / 0.0002
    assert slope == pytest.approx(-1006.0, abs=2.0)


def test_summing_node_offset_adds_once_a_bit():
    # The bit-1 decision carries the offset twice (release and input) and the
    # bit-10 decision eleven times, so code 512 narrows by nine offsets.
    offset = 40e-6
    dnl, _ = run.ramp(with_values(residual_offset_v=offset), seed=1, noise=False)
    assert dnl[512] == pytest.approx(-9.0 * offset / LSB, abs=0.03)
    assert dnl[511] == pytest.approx(9.0 * offset / LSB, abs=0.03)


def test_comparator_offset_moves_every_transition_alike():
    inputs = sweep()[40:-40]
    shift = 0.3 * LSB
    codes = sar_model.convert(with_values(comparator_offset_v=shift), inputs, noise=False)
    expected = sar_model.ideal_codes(sar_model.check_params(ideal()), inputs + shift)
    assert np.array_equal(codes, expected)


def leaky_codes(inputs, keep):
    """Codes of a plain SAR loop whose residue keeps a fraction of itself at every step."""
    residue = np.asarray(inputs, dtype=float).copy()
    code = np.zeros(residue.size, dtype=int)
    for bit in range(1, 11):
        decision = residue >= 0.0
        code |= decision.astype(int) << (10 - bit)
        if bit < 10:
            residue = keep * residue + np.where(decision, -1.0, 1.0) * 0.26 * 0.5 ** (bit - 1)
    return code


def test_finite_gain_leaks_the_integrator_by_the_known_factor():
    # Each later integration keeps (CINT + hold/A) / (CINT + node/A) of the output.
    gain = 100.0
    keep = (1.0 + 1.0 / gain) / (1.0 + 2.0 / gain)
    inputs = sweep()
    codes = sar_model.convert(with_values(ota_gain=gain), inputs, noise=False)
    assert np.array_equal(codes, leaky_codes(inputs, keep))
    assert np.count_nonzero(codes != leaky_codes(inputs, 1.0)) > 100


def test_settling_error_shrinks_the_steps_against_the_input():
    # the steps lose the error and the input its square, a gain of 1 + error
    error = 0.01
    inputs = sweep()[60:-60]
    codes = sar_model.convert(with_values(settling_error=error), inputs, noise=False)
    expected = sar_model.ideal_codes(sar_model.check_params(ideal()), inputs * (1.0 + error))
    assert np.array_equal(codes, expected)
    assert codes[-1] - sar_model.ideal_codes(sar_model.check_params(ideal()), inputs[-1:])[0] >= 4


# noise

@pytest.mark.parametrize("values, input_lsb, sigma_v", [
    ({"comparator_noise_v": 1e-3}, 0, 1e-3),
    ({"comparator_noise_v": 0.5e-3, "c_unit_f": 0.5e-9}, 0, 1e-3),
    ({"ota_noise_strobe_v": 1e-3, "c_unit_f": 0.5e-9}, 0, 1e-3),
    ({"ota_noise_integration_v": 1e-3 * math.sqrt(10)}, 0, 1e-3),
    ({"autozero_noise_v": 5.5e-3}, 0, 1e-3),
    ({"c_unit_f": 1e-15, "c_int_f": 1e-15}, 0, math.sqrt(2 * 1.380649e-23 * 300.0 / 1e-15)),
    ({"ota_noise_integration_v": 0.15e-3}, 1, 0.15e-3),
    ({"autozero_noise_v": 0.15e-3}, 1, 0.15e-3),
])
def test_noise_reaches_the_deciding_bit_at_its_known_rms(values, input_lsb, sigma_v):
    # Inputs one sigma above a transition go up with a probability of 0.841. The
    # transition at zero is decided by bit 1 alone, the one at one LSB by bit 10.
    # Large capacitors keep the kT/C noise out of the other cases.
    count = 6000
    params = with_values(c_unit_f=1e-9, c_int_f=1e-9)
    params.update(values)
    inputs = np.full(count, input_lsb * LSB + sigma_v)
    codes = sar_model.convert(params, inputs, seed=7)
    fraction = np.mean(codes >= 512 + input_lsb)
    print(f"{values}: {fraction:.3f} above the transition")
    assert fraction == pytest.approx(normal_cdf(1.0), abs=0.025)


def switch_noise_at_last_decision(signs, ratio=0.5):
    """Differential rms of the sampling, reset and share kT/C at bit 10, in units of sqrt(kT/C).

    Every draw is tracked as a coefficient: C2's and C1's samples and each
    reset have a variance of kT/C, and each share's loop charge moves a level
    of variance kT/2C onto C1 and off C2. Bit k integrates C2 with signs[k - 2].
    """
    draws = 2 + 2 * 9
    variance = np.array([1.0, 1.0] + [1.0] * 9 + [0.5] * 9)
    unit = np.eye(draws)
    total = unit[0].copy()
    c1 = unit[1].copy()
    for k, sign in enumerate(signs):
        level = ratio * c1 + (1 - ratio) * unit[2 + k]
        c1 = level + unit[11 + k]
        total += sign * (level - unit[11 + k])
    return math.sqrt(2.0 * np.sum(total ** 2 * variance))


def test_switch_noise_reaches_the_last_decision_at_its_known_rms():
    # Code 512 steps down at bit 2 and up at bits 3 to 10, for which the terms
    # sum to exactly 10 kT/C a half. The capacitors are sized for 0.15 mV at
    # bit 10, so the earlier bits keep their decisions.
    weight = switch_noise_at_last_decision([-1] + [1] * 8)
    sigma_v = 0.15e-3
    capacitance = 1.380649e-23 * 300.0 * (weight / sigma_v) ** 2
    params = with_values(c_unit_f=capacitance, c_int_f=capacitance)
    codes = sar_model.convert(params, np.full(6000, LSB + sigma_v), seed=7)
    fraction = np.mean(codes >= 513)
    print(f"switch noise: weight {weight:.3f}, {capacitance * 1e12:.3f} pF, {fraction:.3f} above the transition")
    assert weight == pytest.approx(math.sqrt(20.0), rel=1e-9)
    assert fraction == pytest.approx(normal_cdf(1.0), abs=0.025)


def test_seed_fixes_the_noise():
    params = sar_model.load_params(CASES / "every_error.json")
    inputs = np.full(200, 0.1003)
    first = sar_model.convert(params, inputs, seed=5)
    assert np.array_equal(first, sar_model.convert(params, inputs, seed=5))
    assert not np.array_equal(first, sar_model.convert(params, inputs, seed=6))


# spectrum

def test_power_of_a_tone_is_half_its_amplitude_squared():
    n = np.arange(4096)
    power = spectrum.power_bins(0.8 * np.sin(2 * np.pi * 2039 * n / 4096 + 0.3) + 0.1)
    assert power[2039] == pytest.approx(0.32, rel=1e-9)
    assert power[0] == pytest.approx(0.01, rel=1e-9)


def test_tone_in_white_noise_gives_its_known_sndr():
    n = np.arange(4096)
    noise = np.random.default_rng(11).normal(0.0, 0.01, n.size)
    found = spectrum.analyse(np.sin(2 * np.pi * 2039 * n / 4096) + noise, 2039)
    expected = 10.0 * math.log10(0.5 / 1e-4)
    print(f"tone in noise: {found['sndr_db']:.3f} dB against {expected:.3f} dB")
    assert found["sndr_db"] == pytest.approx(expected, abs=0.25)
    assert found["enob"] == pytest.approx((expected - 1.76) / 6.02, abs=0.05)


@pytest.mark.parametrize("low, high", [(-60.0, -70.0), (-70.0, -60.0)])
def test_sfdr_picks_the_larger_spur_on_either_side_of_the_tone(low, high):
    # the third harmonic of bin 2039 folds to bin 2021
    n = np.arange(4096)
    record = (np.sin(2 * np.pi * 2039 * n / 4096)
              + 10 ** (low / 20) * np.sin(2 * np.pi * 3 * 2039 * n / 4096)
              + 10 ** (high / 20) * np.sin(2 * np.pi * 2045 * n / 4096))
    found = spectrum.analyse(record)
    assert found["signal_bin"] == 2039
    assert found["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert found["spur_bin"] == (2021 if low > high else 2045)


@pytest.mark.parametrize("record, signal_bin", [
    (np.full(4096, np.nan), None),
    (np.ones(32), None),
    (np.ones((64, 64)), None),
    (np.sin(np.arange(4096)), 4000),
    (np.sin(np.arange(4096)), 0),
    (np.zeros(4096), 5),
])
def test_spectrum_refuses_a_bad_record(record, signal_bin):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(record, signal_bin)


# code density

def density_codes(hits):
    return np.repeat(np.arange(hits.size), hits)


def test_one_double_code_gives_its_known_dnl_and_inl():
    hits = np.full(1024, 100)
    hits[100] = 200
    dnl, inl = linearity.code_density(density_codes(hits))
    assert dnl[100] == pytest.approx(2 * 1022 / 1023 - 1, rel=1e-9)
    assert dnl[99] == pytest.approx(-1 / 1023, rel=1e-9)
    assert linearity.worst(inl) == (101, pytest.approx(1 - 101 / 1023, rel=1e-9))
    assert inl[1] == 0.0 and inl[1023] == pytest.approx(0.0, abs=1e-9)


def test_end_point_inl_keeps_its_sign_before_a_late_wide_code():
    hits = np.full(1024, 100)
    hits[900] = 200
    _, inl = linearity.code_density(density_codes(hits))
    assert linearity.worst(inl) == (900, pytest.approx(-899 / 1023, rel=1e-9))


@pytest.mark.parametrize("narrow, wide", [(200, 700), (700, 200)])
def test_worst_dnl_is_the_largest_of_unequal_codes_in_either_order(narrow, wide):
    hits = np.full(1024, 100)
    hits[narrow] = 0
    hits[wide] = 150
    dnl, _ = linearity.code_density(density_codes(hits))
    average = (1020 * 100 + 150) / 1022
    assert linearity.worst(dnl) == (narrow, pytest.approx(-1.0))
    assert dnl[wide] == pytest.approx(150 / average - 1, rel=1e-9)


@pytest.mark.parametrize("codes", [
    np.array([], dtype=int),
    np.arange(1, 1024).repeat(20),
    np.arange(0, 1023).repeat(20),
    np.arange(0, 1024).repeat(20) + 1,
    np.arange(0, 1024).repeat(20).astype(float),
    np.arange(0, 1024).repeat(2),
])
def test_code_density_refuses_a_bad_ramp(codes):
    with pytest.raises(linearity.LinearityError):
        linearity.code_density(codes)


# parameter files and command line

@pytest.mark.parametrize("name, message", [
    ("missing_key.json", "missing share_ratio_m"),
    ("text_value.json", "c_unit_f is '5 pF', not a number"),
    ("nan_value.json", "ota_gain is nan, not finite"),
    ("negative_cap.json", "c_int_f = -5e-12 lies outside"),
    ("garbled.json", "not valid JSON"),
    ("absent.json", "cannot read parameter file"),
])
def test_bad_parameter_file_fails_with_a_clear_error(name, message, capsys):
    with pytest.raises(sar_model.ParameterError, match=message):
        sar_model.load_params(CASES / name)
    assert run.main(["--params", str(CASES / name), "--seed", "1", "--dc", "0"]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("values", [
    {"share_ratio_p": 0.7}, {"share_ratio_m": True}, {"ota_gain": 1.0}, {"settling_error": -0.01},
    {"comparator_noise_v": -1e-6}, {"temperature_k": 27.0}, {"extra_key": 1.0},
])
def test_parameter_out_of_range_is_refused(values):
    with pytest.raises(sar_model.ParameterError):
        sar_model.check_params(with_values(**values))


def test_command_line_prints_the_codes(capsys):
    assert run.main(["--params", str(CASES / "ideal.json"), "--seed", "1", "--dc", "-0.3,0,0.6"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"code_1 = {512 + math.floor(-0.3 / LSB)}", "code_2 = 512", "code_3 = 1023"]


def test_command_line_prints_tone_and_ramp_figures(capsys):
    assert run.main(["--params", str(CASES / "every_error.json"), "--seed", "1", "--tone", "--ramp"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(figures) == ["dnl_max_lsb", "enob", "inl_max_lsb", "sfdr_db", "sndr_db"]
    assert 50.0 < float(figures["sndr_db"]) < 62.0


@pytest.mark.parametrize("argv", [
    ["--seed", "1", "--dc", "0"],
    ["--params", str(CASES / "ideal.json"), "--seed", "1"],
    ["--params", str(CASES / "ideal.json"), "--seed", "x", "--dc", "0"],
])
def test_command_line_refuses_an_incomplete_call(argv):
    with pytest.raises(SystemExit) as stop:
        run.main(argv)
    assert stop.value.code != 0


def test_command_line_refuses_a_garbled_voltage(capsys):
    assert run.main(["--params", str(CASES / "ideal.json"), "--seed", "1", "--dc", "0,zero"]) == 1
    assert "'zero' is not a voltage" in capsys.readouterr().err
    assert run.main(["--params", str(CASES / "ideal.json"), "--seed", "1", "--dc", "0,,1"]) == 1
    assert run.main(["--params", str(CASES / "ideal.json"), "--seed", "1", "--dc", "nan"]) == 1
    assert run.main(["--params", str(CASES / "ideal.json"), "--seed", "1", "--dc"]) == 1
