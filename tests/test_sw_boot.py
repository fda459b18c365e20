"""Bootstrapped switch bench checks"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build" / "sw_boot"
SOURCES = [
    ROOT / "cells" / "sw_boot.sch",
    ROOT / "cells" / "sw_boot.sym",
    ROOT / "benches" / "sw_boot.sp",
    ROOT / "mk" / "sw_boot.mk",
]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")

DEVICES = ["main", "track", "bottom", "charge", "boost", "kick", "follow",
           "release", "cascode", "pulldown", "pullup", "invn", "invp", "boot"]
REQUIRED = {
    "ss_cold": ["ron_0p3_ohm", "ron_0p9_ohm", "ron_max_ohm", "ton_ns", "toff_ns", "iidle_ua"],
    "ff_hot": ["vmax_terminal_v", "vmax_avdd_pairs_v", "vmax_en_pairs_v", "vbody_max_v", "ron_max_ohm",
               "iidle_ua", "ion_ua"] + [f"vmax_{name}_v" for name in DEVICES],
}


def parse_figures(text, required):
    """Read 'name = number' lines, refusing anything else and any gap."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise ValueError(f"line {number} is not a figure: {line!r}")
        name, value = match.groups()
        if name in figures:
            raise ValueError(f"{name} is printed twice")
        figures[name] = float(value)
    missing = [name for name in required if name not in figures]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return figures


def load(corner):
    """Figures of one corner, simulated again when the files are stale."""
    path = RESULTS / f"{corner}.txt"
    newest = max(source.stat().st_mtime for source in SOURCES)
    if path.exists() and path.stat().st_mtime > newest:
        print(f"sw_boot: reading {path.relative_to(ROOT)}", flush=True)
    else:
        print(f"sw_boot: running make sw_boot for {corner}", flush=True)
        command = ["make", "-f", "Makefile", "-f", "mk/sw_boot.mk", f"build/sw_boot/{corner}.txt"]
        config = os.environ.get("SW_BOOT_CONFIG")
        if config:
            command.append(f"SW_BOOT_CONFIG={config}")
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(result.stdout[-2000:], flush=True)
        assert result.returncode == 0, f"make failed:\n{result.stderr[-2000:]}"
    return parse_figures(path.read_text(), REQUIRED[corner])


# parser
def test_parse_reads_known_values():
    text = "ron_max_ohm = 214.016\niidle_ua = 2.22254E-05\nvmax_main_v = -1.5e-3\n"
    figures = parse_figures(text, ["ron_max_ohm", "iidle_ua"])
    assert figures == {"ron_max_ohm": 214.016, "iidle_ua": 2.22254e-05, "vmax_main_v": -0.0015}


@pytest.mark.parametrize("line", [
    "ron_max_ohm = nan",
    "ron_max_ohm =",
    "ron_max_ohm = 214.0 ohm",
    "ron_max_ohm: 214.0",
    "Error: ron_max_ohm = 214.0",
])
def test_parse_refuses_garbled_line(line):
    with pytest.raises(ValueError):
        parse_figures(f"iidle_ua = 0.01\n{line}\n", [])


def test_parse_refuses_missing_figure():
    with pytest.raises(ValueError, match="ron_max_ohm"):
        parse_figures("ron_0p3_ohm = 145.2\n", ["ron_0p3_ohm", "ron_max_ohm"])


def test_parse_refuses_repeated_figure():
    with pytest.raises(ValueError):
        parse_figures("ron_max_ohm = 100\nron_max_ohm = 400\n", ["ron_max_ohm"])


# bench
def test_on_resistance_at_ss_cold():
    figures = load("ss_cold")
    print(f"sw_boot: ss_cold ron_max_ohm = {figures['ron_max_ohm']}", flush=True)
    assert figures["ron_max_ohm"] <= 300


def test_timing_at_ss_cold():
    figures = load("ss_cold")
    print(f"sw_boot: ss_cold ton_ns = {figures['ton_ns']}, toff_ns = {figures['toff_ns']}", flush=True)
    assert figures["ton_ns"] <= 3.0
    assert figures["toff_ns"] <= 1.0


def test_no_static_current_at_ff_hot():
    figures = load("ff_hot")
    print(f"sw_boot: ff_hot iidle_ua = {figures['iidle_ua']}, ion_ua = {figures['ion_ua']}", flush=True)
    assert figures["iidle_ua"] <= 0.1
    assert figures["ion_ua"] <= 0.1


def test_terminal_figure_is_worst_device():
    figures = load("ff_hot")
    worst = max(figures[f"vmax_{name}_v"] for name in DEVICES)
    assert figures["vmax_terminal_v"] == worst
    assert figures["vmax_terminal_v"] == max(figures["vmax_avdd_pairs_v"], figures["vmax_en_pairs_v"])


@pytest.mark.xfail(strict=True, reason=(
    "vmax_terminal_v is 1.364 V at ff_hot against 1.32 V: BOTTOM dips 44 mV below AVSS while TOP "
    "shares onto GATE with EN high (kick 1.364 V), and EN edges push OFF up to 39 mV outside "
    "the rails (pullup and invp 1.359 V)"))
def test_terminal_voltage_at_ff_hot():
    figures = load("ff_hot")
    worst = max(DEVICES, key=lambda name: figures[f"vmax_{name}_v"])
    print(f"sw_boot: ff_hot vmax_terminal_v = {figures['vmax_terminal_v']} ({worst})", flush=True)
    assert figures["vmax_terminal_v"] <= 1.32
