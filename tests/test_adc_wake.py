# Tests of the wake-up bench's offset on the OTA's input pair

import importlib.util
from pathlib import Path

import pytest

import adcmeas
from conftest import geometric

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "adc_wake"
spec = importlib.util.spec_from_file_location("adc_wake", ROOT / "benches" / "adc_wake.py")
adc_wake = importlib.util.module_from_spec(spec)
spec.loader.exec_module(adc_wake)


def test_schematic_pair_gets_half_the_offset_each_way():
    alters = adc_wake.offset_alters(CASES / "schematic.spice")
    assert alters == ["alter @n.xadc.xint.xota.xminp.nsg13_lv_pmos[delvto]=0.0015",
                      "alter @n.xadc.xint.xota.xminm.nsg13_lv_pmos[delvto]=-0.0015"]


def test_extracted_fingers_get_the_sign_of_their_gate():
    alters = adc_wake.offset_alters(CASES / "extracted.spice")
    assert sorted(alters) == sorted([
        "alter @n.xadc.xint.x18.nsg13_lv_pmos[delvto]=0.0015",
        "alter @n.xadc.xint.x20.nsg13_lv_pmos[delvto]=0.0015",
        "alter @n.xadc.xint.x9.nsg13_lv_pmos[delvto]=-0.0015",
        "alter @n.xadc.xint.x32.nsg13_lv_pmos[delvto]=-0.0015",
    ])


def test_lopsided_missing_or_absent_netlist_fails():
    with pytest.raises(adcmeas.MeasurementError):
        adc_wake.offset_alters(CASES / "lopsided.spice")
    with pytest.raises(adcmeas.MeasurementError):
        adc_wake.offset_alters(CASES / "no_integrator.spice")
    with pytest.raises(OSError):
        adc_wake.offset_alters(CASES / "absent.spice")


def test_resolved_relaxation_is_fitted():
    fixed, fraction, fitted = adc_wake.starting_point(geometric(-30e-3, -4e-3, 0.19, 5))
    assert fitted
    assert fixed == pytest.approx(-4e-3, abs=1e-9)
    assert fraction == pytest.approx(0.19, rel=1e-6)


def test_small_unresolved_steps_are_extrapolated_with_the_guess():
    # steps of 0.25 mV with a wobble that hides the fraction, as adc_wake gave at tt
    values = [-82.341e-3, -82.093e-3, -81.838e-3, -81.594e-3, -81.360e-3]
    fixed, fraction, fitted = adc_wake.starting_point(values)
    assert not fitted
    assert fraction == adc_wake.GUESSED_FRACTION
    # the last step, 0.234 mV upward, over the guessed fraction
    assert fixed == pytest.approx(-81.360e-3 + 0.234e-3 / adc_wake.GUESSED_FRACTION, abs=1e-9)


def test_small_downward_steps_extrapolate_downward():
    values = [10.0e-3, 9.8e-3, 9.61e-3, 9.41e-3, 9.22e-3]
    fixed, _, fitted = adc_wake.starting_point(values)
    assert not fitted
    assert fixed < 9.22e-3


def test_large_unfitted_or_garbled_steps_still_fail():
    with pytest.raises(adcmeas.MeasurementError):
        adc_wake.starting_point([0.0, 2e-3, 4e-3, 6e-3, 8e-3])
    with pytest.raises(adcmeas.MeasurementError):
        adc_wake.starting_point([5e-3, 4e-3, float("nan"), 3e-3, 2.5e-3])
    with pytest.raises(adcmeas.MeasurementError):
        adc_wake.starting_point([1e-3, 1e-3, 1e-3, 1e-3])
