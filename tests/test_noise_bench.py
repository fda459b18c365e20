"""Noise bench's search for the comparator filter's resistors"""

import importlib.util
from pathlib import Path

import pytest

from spicetext import NetlistError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "noise"
spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
noise_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_bench)


class Run:
    """Noise sources of one deck, by name."""

    def __init__(self, sources):
        self.sources = sources

    def find(self, fragment):
        return sum(value * value for name, value in self.sources if fragment in name)


def test_schematic_and_extracted_resistors_are_found():
    schematic = noise_bench.filter_resistors((CASES / "cmpfilter_schematic.spice").read_text())
    extracted = noise_bench.filter_resistors((CASES / "cmpfilter_extracted.spice").read_text())
    assert schematic == [".xfilt.xrfiltp.", ".xfilt.xrfiltm."]
    assert extracted == [".xfilt.x0.", ".xfilt.x1.", ".xfilt.x4.", ".xfilt.x5."]


def test_silent_or_missing_filter_fails(monkeypatch):
    netlist = (CASES / "cmpfilter_extracted.spice").read_text()
    monkeypatch.setattr(noise_bench, "poly_resistors", lambda text: {})
    monkeypatch.setattr(noise_bench, "METERS", {})
    loud = {("integrate", "high"): Run([]), ("strobe", "all"): Run([("inoise_xadc.xfilt.x1.nr", 2e-6)])}
    noise_bench.check_sources(loud, netlist)
    silent = {("integrate", "high"): Run([]), ("strobe", "all"): Run([("inoise_xadc.xcmp.xm1.n", 2e-6)])}
    with pytest.raises(noise_bench.BenchError, match="filter's resistors make no noise"):
        noise_bench.check_sources(silent, netlist)
    with pytest.raises(NetlistError):
        noise_bench.check_sources(loud, "* no filter here\n")
