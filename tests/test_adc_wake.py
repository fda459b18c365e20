# Tests of the wake-up bench's offset on the OTA's input pair

import importlib.util
from pathlib import Path

import pytest

import adcmeas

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
