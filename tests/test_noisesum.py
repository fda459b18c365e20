"""Noise combination checks"""

import math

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


def test_integration_counts_variance_above_and_amplitude_below_the_split():
    assert noisesum.integration_variance(0.0, 1.0) == pytest.approx(10.0)
    assert noisesum.integration_variance(1.0, 0.0) == pytest.approx(100.0)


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
