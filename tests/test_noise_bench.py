"""Noise bench's search for the comparator filter's resistors"""

import importlib.util
from pathlib import Path

import pytest

from noisesum import NoiseRun
from spicetext import NetlistError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "noise"
spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
noise_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_bench)


def test_schematic_and_extracted_resistors_are_found():
    schematic = noise_bench.filter_resistors((CASES / "cmpfilter_schematic.spice").read_text())
    extracted = noise_bench.filter_resistors((CASES / "cmpfilter_extracted.spice").read_text())
    assert schematic == [".xfilt.xrfiltp.", ".xfilt.xrfiltm."]
    assert extracted == [".xfilt.x0.", ".xfilt.x1.", ".xfilt.x4.", ".xfilt.x5."]


def test_silent_or_missing_filter_fails(monkeypatch):
    netlist = (CASES / "cmpfilter_extracted.spice").read_text()
    monkeypatch.setattr(noise_bench, "poly_resistors", lambda text: {})
    monkeypatch.setattr(noise_bench, "METERS", {})
    integrate = NoiseRun("integrate", "high", [("onoise_total", 1e-6), ("onoise_n.xota.xmsinkp.nsg13_lv_nmos", 1e-6)])
    loud = {("integrate", "high"): integrate,
            ("strobe", "all"): NoiseRun("strobe", "all", [("onoise_total", 2e-6), ("onoise_n.xfilt.x1.nr1", 2e-6)])}
    noise_bench.check_sources(loud, netlist)
    silent = {("integrate", "high"): integrate,
              ("strobe", "all"): NoiseRun("strobe", "all", [("onoise_total", 2e-6), ("onoise_n.xcmp.xm1.nsg13_lv_nmos", 2e-6)])}
    with pytest.raises(noise_bench.BenchError, match="filter's resistors make no noise"):
        noise_bench.check_sources(silent, netlist)
    with pytest.raises(NetlistError):
        noise_bench.check_sources(loud, "* no filter here\n")
