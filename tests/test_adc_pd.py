# Tests of the power-down bench's search for the bootstrapped switches

import importlib.util
from pathlib import Path

import pytest

import adcmeas
from spicetext import NetlistError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "adc_pd"
spec = importlib.util.spec_from_file_location("adc_pd", ROOT / "benches" / "adc_pd.py")
adc_pd = importlib.util.module_from_spec(spec)
spec.loader.exec_module(adc_pd)


def find(cells):
    return adc_pd.bootstrapped_switches((CASES / cells).read_text(), (CASES / "schematic.spice").read_text(),
                                        (CASES / "analog.spice").read_text())


def test_schematic_switches_are_probed_inside_their_instances():
    assert find("schematic.spice") == {
        "xsin_p": ("xadc.xint.xsin_p.gate", "vinp", "xadc.xint.n2"),
        "xsref_p": ("xadc.xint.xsref_p.gate", "vrefp", "xadc.xint.n1"),
    }


def test_flat_core_gives_the_same_switches_on_its_flat_gate_nets():
    assert find("extracted.spice") == {
        "xsin_p": ("xadc.xint.xsin_p_gate", "vinp", "xadc.xint.n2"),
        "xsref_p": ("xadc.xint.xsref_p_gate", "vrefp", "xadc.xint.n1"),
    }


def test_flat_core_without_a_gate_net_fails():
    with pytest.raises(adcmeas.MeasurementError, match="xsref_p_gate"):
        find("extracted_no_gate.spice")


def test_netlist_without_an_integrator_fails():
    with pytest.raises(NetlistError):
        find("analog.spice")
