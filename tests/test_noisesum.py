"""Noise combination checks"""

import math

import numpy as np
import pytest

import noisesum

LOG = """\
noise_run integrate high
onoise_total = 5.0000000000e-06
onoise_total_n.xota.xminp.nsg13_lv_pmos = 3.6177456327e+04
onoise_total_n.xota.xminp.nsg13_lv_pmos_flicker = 0.0000000000e+00
onoise_total_n.xota.xminp.nsg13_lv_pmos_flicker = 0.0000000000e+00
onoise_total_n.xota.xminp.nsg13_lv_pmos_idid = 3.0000000000e-06
onoise_total_n.xota.xrzerop.nr1 = 1.0000000000e+00
onoise_total_n.xota.xrzerop.nr1_body thermal noise = 0.0000000000e+00
onoise_total_n.xmis_p.nsg13_lv_nmos = 9.9000000000e+00
onoise_total_n.xmis_p.nsg13_lv_nmos_idid = 4.0000000000e-06
inoise_total = 1.0000000000e-03
measure c_unit_integrate 5.0e-12
noise_run integrate low
onoise_total = 1.0000000000e-06
onoise_total_n.xmis_p.nsg13_lv_nmos_idid = 1.0000000000e-06
"""


def quiet_events(**values):
    events = {name: 0.0 for name in noisesum.EVENTS}
    events.update(alpha=1.0 / 9.0, aux_ratio=0.1)
    events.update(values)
    return events


def test_root_sum_square_of_three_equal_shares():
    assert noisesum.rss([100.0, 100.0, 100.0]) == pytest.approx(173.205, abs=0.01)


def test_ktc_of_a_unit_capacitor_at_105_c():
    assert noisesum.ktc_uv(5e-12, 105.0) == pytest.approx(32.31, abs=0.02)


def test_c1_tail_is_a_third():
    assert noisesum.halving_tail(9) == pytest.approx((1.0 - 4.0 ** -9) / 3.0, rel=1e-12)
    assert noisesum.sampling_variance(1.0, 1.0) == pytest.approx(4.0 / 3.0, abs=1e-5)


def test_reset_and_share_weights():
    assert noisesum.reset_variance(1.0) == pytest.approx(2.888889, abs=1e-5)
    assert noisesum.share_variance(1.0) == pytest.approx(11.555557, abs=1e-5)


def test_kernel_is_the_square_of_the_count_at_dc():
    assert noisesum.integration_kernel([0.0, 1.0])[0] == pytest.approx(100.0)
    assert noisesum.integration_kernel([1.0])[0] == pytest.approx(100.0, rel=1e-6)


def test_kernel_first_null_is_at_the_conversion_rate_of_bits():
    null = 1.0 / (10 * noisesum.BIT_PERIOD)
    assert null == pytest.approx(6e5)
    weights = noisesum.integration_kernel([0.5 * null, null, 1.5 * null])
    assert weights[1] == pytest.approx(0.0, abs=1e-9)
    assert weights[0] == pytest.approx(1.0 / math.sin(math.pi / 20) ** 2, rel=1e-9)
    assert weights[2] > 1.0


def test_kernel_averages_to_the_count_over_one_period():
    f = np.linspace(0.0, 1.0 / noisesum.BIT_PERIOD, 200001)
    mean = np.mean(noisesum.integration_kernel(f))
    assert mean == pytest.approx(10.0, rel=1e-3)


def test_autozero_removes_dc_and_passes_high_frequencies():
    gain = noisesum.autozero_highpass([0.0, 1e5, 1e7], 1.0 / 32)
    assert gain[0] == pytest.approx(0.0, abs=1e-12)
    assert gain[1] == pytest.approx(0.968, abs=0.002)
    assert gain[2] == 1.0


def test_autozero_corner_follows_the_fraction():
    # the error's power is half at about alpha fs / (2 pi) for a small alpha
    for alpha in (1.0 / 64, 1.0 / 32):
        corner = alpha / (2 * math.pi * noisesum.SAMPLE_PERIOD)
        assert noisesum.autozero_highpass([corner], alpha)[0] == pytest.approx(0.5, abs=0.04)


def test_autozero_refuses_a_fraction_outside_its_range():
    for alpha in (0.0, -0.1, 1.5):
        with pytest.raises(ValueError):
            noisesum.autozero_highpass([1e3], alpha)


def test_white_density_adds_once_an_integration():
    f = np.geomspace(100.0, 1e11, 181)
    total = noisesum.integration_variance(f, np.full_like(f, 1e-30), 1.0 / 32)
    assert total == pytest.approx(10 * 1e-30 * 1e11, rel=1e-3)


def test_slow_density_adds_in_amplitude_without_autozero():
    f = np.geomspace(100.0, 1e4, 81)
    total = noisesum.integration_variance(f, 1e-20 / f, 1e-7)
    assert total == pytest.approx(100 * 1e-20 * math.log(100.0), rel=1e-3)


def test_autozero_takes_slow_density_away_the_more_the_larger_the_fraction():
    f = np.geomspace(100.0, 1e4, 81)
    weak = noisesum.integration_variance(f, 1e-20 / f, 1.0 / 32)
    strong = noisesum.integration_variance(f, 1e-20 / f, 0.19)
    reference = 100 * 1e-20 * math.log(100.0)
    assert 0.2 * reference < weak < 0.4 * reference
    assert strong < 0.05 * reference


def test_integration_refuses_a_sweep_that_starts_too_high_or_is_garbled():
    f = np.geomspace(1e4, 1e9, 50)
    with pytest.raises(noisesum.NoiseOutputError):
        noisesum.integration_variance(f, np.ones_like(f), 1.0 / 32)
    f = np.geomspace(100.0, 1e9, 50)
    bad = np.ones_like(f)
    bad[3] = -1.0
    with pytest.raises(noisesum.NoiseOutputError):
        noisesum.integration_variance(f, bad, 1.0 / 32)
    with pytest.raises(noisesum.NoiseOutputError):
        noisesum.integration_variance(f, np.ones(10), 1.0 / 32)


RAW = """\
Title: noise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 3
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_n.xota.xminp.nsg13_lv_pmos_idid\tvoltage-density
\t2\tonoise_n.xmis_p.nsg13_lv_nmos_idid\tvoltage-density
\t3\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+02
\t3.0e-09
\t4.0e-09
\t5.0e-09

 1\t1.0e+03
\t3.0e-10
\t4.0e-10
\t5.0e-10

 2\t1.0e+04
\t0.0
\t1.0e-10
\t1.0e-10
"""


def test_spectrum_keeps_only_the_selected_sources():
    f, density = noisesum.read_spectrum(RAW, lambda name: noisesum.is_amplifier(name) and "spectrum" not in name)
    assert list(f) == [100.0, 1000.0, 10000.0]
    assert density[0] == pytest.approx(9e-18)
    assert density[2] == 0.0


def test_spectrum_refuses_a_cut_or_garbled_file():
    with pytest.raises(noisesum.NoiseOutputError):
        noisesum.read_spectrum(RAW[: RAW.index(" 2\t")], lambda name: True)
    with pytest.raises(noisesum.NoiseOutputError):
        noisesum.read_spectrum(RAW.replace("4.0e-10", "four"), lambda name: True)
    with pytest.raises(noisesum.NoiseOutputError):
        noisesum.read_spectrum(RAW, lambda name: "nothing" in name)
    with pytest.raises(noisesum.NoiseOutputError):
        noisesum.read_spectrum("", lambda name: True)


def test_averaging_gives_ca_over_two_cs_plus_ca():
    ca, cs = 0.3, 2.4
    assert noisesum.stored_variance(1.0, ca / (ca + cs)) == pytest.approx(ca / (2 * cs + ca), rel=1e-12)
    with pytest.raises(ValueError):
        noisesum.stored_variance(1.0, 0.0)


def test_autozero_residual_adds_eleven_times():
    assert noisesum.autozero_variance(1.0, 0.1) == pytest.approx(1.21)


def test_shares_of_one_ktc_event():
    ktc = (noisesum.ktc_uv(5e-12, 105.0) * 1e-6) ** 2
    values = noisesum.shares(quiet_events(sample_c2=ktc, release=ktc, strobe=ktc))
    assert values["sampling"] * 1e6 == pytest.approx(32.31, abs=0.02)
    assert noisesum.total(values) * 1e6 == pytest.approx(32.31 * math.sqrt(3.0), abs=0.05)


def test_shares_refuse_a_missing_or_negative_event():
    events = quiet_events()
    del events["strobe"]
    with pytest.raises(noisesum.NoiseOutputError):
        noisesum.shares(events)
    with pytest.raises(noisesum.NoiseOutputError):
        noisesum.shares(quiet_events(reset=-1e-12))
    with pytest.raises(noisesum.NoiseOutputError):
        noisesum.shares(quiet_events(reset=float("nan")))


def test_largest_share_in_both_orders():
    assert noisesum.largest({"ota": 3.0, "strobe": 5.0}) == "strobe"
    assert noisesum.largest({"strobe": 5.0, "ota": 3.0}) == "strobe"
    assert noisesum.largest({"strobe": 5.0, "ota": 5.0}) == "ota"


def test_log_is_read_by_source():
    runs, measures = noisesum.read_log(LOG)
    high = runs[("integrate", "high")]
    assert high.variance() == pytest.approx(25e-12)
    assert high.variance(noisesum.is_amplifier) == pytest.approx(9e-12)
    assert high.variance(noisesum.is_switch) == pytest.approx(16e-12)
    assert measures["c_unit_integrate"] == pytest.approx(5e-12)
    bands = noisesum.band_variances(runs, "integrate", ("low", "high"), noisesum.is_switch)
    assert bands == {"low": pytest.approx(1e-12), "high": pytest.approx(16e-12)}


def test_device_paths():
    assert noisesum.device_path("onoise_total_n.xota.xminp.nsg13_lv_pmos_idid") == "xota.xminp"
    assert noisesum.device_path("onoise_total_n.xota.xrzerop.nr1_body thermal noise") == "xota.xrzerop"
    assert noisesum.is_switch("onoise_total_r.xc2.r1_thermal")


@pytest.mark.parametrize("broken", [
    LOG.replace("onoise_total = 5.0000000000e-06\n", ""),
    LOG.replace("4.0000000000e-06", "4.0O00000000e-06"),
    LOG.replace("4.0000000000e-06", "nan"),
    LOG.replace("4.0000000000e-06", "-4.0000000000e-06"),
    LOG.replace("4.0000000000e-06", "8.0000000000e-06"),
    LOG.replace("noise_run integrate low", "noise_run integrate high"),
])
def test_garbled_log_fails(broken):
    with pytest.raises(noisesum.NoiseOutputError):
        noisesum.read_log(broken)


def test_missing_band_or_measure_fails():
    runs, measures = noisesum.read_log(LOG.split("noise_run integrate low")[0])
    with pytest.raises(noisesum.NoiseOutputError):
        noisesum.band_variances(runs, "integrate", ("low", "high"))
    with pytest.raises(noisesum.NoiseOutputError):
        noisesum.measure(measures, "aux_ratio")
    with pytest.raises(noisesum.NoiseOutputError):
        noisesum.band_variances(noisesum.read_log("")[0], "integrate", ("high",))
