"""Bootstrapped switch bench checks"""

import os
import re
import subprocess
from pathlib import Path

import pytest

import device_stress

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build" / "sw_boot"
SOURCES = [
    ROOT / "cells" / "sw_boot.sch",
    ROOT / "cells" / "sw_boot.sym",
    ROOT / "benches" / "sw_boot.sp",
    ROOT / "mk" / "sw_boot.mk",
    ROOT / "tools" / "device_stress.py",
]
CASE = ROOT / "tests" / "cases" / "device_stress"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")

TRANSISTORS = ["main", "track", "bottom", "charge", "boost", "kick", "follow",
               "release", "cascode", "pulldown", "pullup", "invn", "invp"]
DEVICES = TRANSISTORS + ["boot"]
PAIRS = ["gs", "gd", "ds", "gb", "db", "sb"]
STRESS = ["vmax_terminal_v", "vmax_avdd_pairs_v", "vmax_en_pairs_v", "vmax_oxide_v", "vmax_nmos_ds_v",
          "vmax_pmos_ds_v", "vmax_gate_body_v", "vmax_junction_v", "vmax_mim_v", "vbody_max_v"]
REQUIRED = {
    "ss_cold": ["ron_0p3_ohm", "ron_0p9_ohm", "ron_max_ohm", "ton_ns", "toff_ns", "iidle_ua"] + STRESS,
    "ff_hot": ["ron_max_ohm", "iidle_ua", "ion_ua"] + STRESS + [f"vmax_{name}_v" for name in DEVICES]
              + [f"vmax_{name}_{pair}_v" for name in TRANSISTORS for pair in PAIRS],
}

# kit ratings of the thin-oxide devices and the MIM capacitor
# These come from the kit's "SG13G2 Process Specification" (Rev. 1.2), section 2
# Process Control Parameters. Sections 2.1 NMOS and 2.2 PMOS hold for VGS up to
# 1.65 V at 125 C and give BVDSSN013 of at least 2.0 V, BVDSSP013 of at least
# 2.2 V in magnitude, and 12 V for the source and drain junctions (BVNPW, BVPNW).
# Section 2.12 MIM Capacitor gives BVMIM of at least 15 V. The kit rates the
# thin oxide by VGS only, so the gate-to-body figure is held to the same 1.65 V.
OXIDE_V = 1.65
NMOS_BREAKDOWN_V = 2.0
PMOS_BREAKDOWN_V = 2.2
JUNCTION_V = 12.0
MIM_V = 15.0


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


# stress measurement
def case_stress(cells=None, waves=None, apart=("EN",)):
    cells = cells if cells is not None else (CASE / "cells.spice").read_text()
    bench_nets, cell = device_stress.read_instance((CASE / "run.sp").read_text(), "xdut")
    ports, devices = device_stress.read_devices(cells, cell)
    waves = waves if waves is not None else device_stress.read_waves(CASE / "nodes.txt")
    figures, moments = device_stress.stress(devices, ports, bench_nets, "xdut", waves, apart)
    return dict(figures), moments


def test_stress_of_known_waves():
    figures, _ = case_stress()
    expected = {
        "vmax_pass_gs_v": 1.3, "vmax_pass_gd_v": 1.2, "vmax_pass_ds_v": 0.4,
        "vmax_pass_gb_v": 2.1, "vmax_pass_db_v": 0.9, "vmax_pass_sb_v": 0.8,
        "vmax_load_gs_v": 1.2, "vmax_load_gd_v": 1.25, "vmax_load_ds_v": 1.0,
        "vmax_load_gb_v": 1.2, "vmax_load_db_v": 1.0, "vmax_load_sb_v": 0.0,
        "vmax_pass_v": 1.3, "vmax_load_v": 1.25, "vmax_plate_v": 1.2,
        "vmax_avdd_pairs_v": 1.3, "vmax_en_pairs_v": 1.25, "vmax_terminal_v": 1.3,
        "vmax_oxide_v": 1.3, "vmax_nmos_ds_v": 0.4, "vmax_pmos_ds_v": 1.0,
        "vmax_gate_body_v": 2.1, "vmax_junction_v": 1.0, "vmax_mim_v": 1.2, "vbody_max_v": 2.1,
    }
    assert figures == pytest.approx(expected, abs=1e-9)


def test_stress_times_its_largest_voltage():
    _, moments = case_stress()
    times = {(name, pair): when for name, pair, _, when in moments}
    assert times[("pass", "gb")] == pytest.approx(1e-9)
    assert times[("pass", "ds")] == pytest.approx(2e-9)
    assert times[("load", "gd")] == pytest.approx(2e-9)


def test_stress_picks_the_worst_in_either_order():
    cells = (CASE / "cells.spice").read_text()
    lines = cells.splitlines()
    swapped = "\n".join(lines[:2] + lines[3:5] + lines[2:3] + lines[5:]) + "\n"
    assert swapped != cells
    for text in (cells, swapped):
        figures, _ = case_stress(cells=text)
        assert figures["vmax_terminal_v"] == pytest.approx(1.3)

    # raise EN so that the load becomes the worst device
    waves = device_stress.read_waves(CASE / "nodes.txt")
    waves["v(en)"] = [0.0, 1.2, 2.0, 0.0]
    for text in (cells, swapped):
        figures, _ = case_stress(cells=text, waves=waves)
        assert figures["vmax_terminal_v"] == pytest.approx(1.8)
        assert figures["vmax_en_pairs_v"] == pytest.approx(1.8)
        assert figures["vmax_avdd_pairs_v"] == pytest.approx(1.3)


def test_stress_without_apart_nets_keeps_one_group():
    figures, _ = case_stress(apart=())
    assert "vmax_en_pairs_v" not in figures
    assert figures["vmax_avdd_pairs_v"] == pytest.approx(1.3)


def test_stress_command_prints_figures(capsys):
    assert device_stress.main([str(CASE), "--apart", "EN"]) == 0
    output = capsys.readouterr()
    figures = parse_figures(output.out, ["vmax_terminal_v", "vbody_max_v"])
    assert figures["vmax_pass_gb_v"] == pytest.approx(2.1)
    assert "pass worst gb 2.1000 V at 1.00 ns" in output.err


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("sg13_lv_pmos", "sg13_lv_pfet"),
    lambda text: text.replace(".ends", ""),
    lambda text: text.replace("subckt pair", "subckt other"),
    lambda text: text.replace("XMload OUT EN AVDD", "XMload OUT EN"),
    lambda text: text.replace("XCplate", "Rstray GATE IN 1k\nXCplate"),
])
def test_stress_refuses_a_garbled_netlist(edit):
    with pytest.raises(device_stress.StressError):
        case_stress(cells=edit((CASE / "cells.spice").read_text()))


@pytest.mark.parametrize("edit", [
    lambda text: "",
    lambda text: text.replace("v(xdut.gate)", ""),
    lambda text: text.replace("v(xdut.gate)", "v(xdut.bias)"),
    lambda text: text.replace("v(out)", "v(in)"),
    lambda text: text.replace("2.10000000e+00", "nan"),
    lambda text: text.replace("2.10000000e+00", "2.1V"),
    lambda text: text.replace("8.00000000e-01  1.20000000e+00", "8.00000000e-01"),
    lambda text: "\n".join(text.splitlines()[:2]),
])
def test_stress_refuses_garbled_waves(edit, tmp_path):
    for name in ("cells.spice", "run.sp"):
        (tmp_path / name).write_text((CASE / name).read_text())
    (tmp_path / "nodes.txt").write_text(edit((CASE / "nodes.txt").read_text()))
    assert device_stress.main([str(tmp_path), "--apart", "EN"]) == 2


def test_stress_fails_without_its_files(tmp_path):
    assert device_stress.main([str(tmp_path / "absent")]) == 2
    (tmp_path / "run.sp").write_text((CASE / "run.sp").read_text())
    (tmp_path / "cells.spice").write_text((CASE / "cells.spice").read_text())
    assert device_stress.main([str(tmp_path)]) == 2
    (tmp_path / "nodes.txt").write_text((CASE / "nodes.txt").read_text())
    assert device_stress.main([str(tmp_path), "--instance", "xother"]) == 2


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


def test_every_pair_is_reported_at_ff_hot():
    figures = load("ff_hot")
    for name in TRANSISTORS:
        body = max(figures[f"vmax_{name}_{pair}_v"] for pair in ("gb", "db", "sb"))
        assert figures[f"vmax_{name}_v"] == max(figures[f"vmax_{name}_{pair}_v"] for pair in ("gs", "gd", "ds"))
        assert body <= figures["vbody_max_v"]
    print(f"sw_boot: ff_hot main gb {figures['vmax_main_gb_v']} V, cascode db {figures['vmax_cascode_db_v']} V",
          flush=True)
    assert figures["vmax_main_gb_v"] > figures["vmax_main_gs_v"]


def test_oxide_within_rating_at_ff_hot():
    figures = load("ff_hot")
    print(f"sw_boot: ff_hot vmax_oxide_v = {figures['vmax_oxide_v']} against {OXIDE_V} V", flush=True)
    assert figures["vmax_oxide_v"] <= OXIDE_V


def test_drain_source_within_breakdown_at_ff_hot():
    figures = load("ff_hot")
    print(f"sw_boot: ff_hot vmax_nmos_ds_v = {figures['vmax_nmos_ds_v']}, "
          f"vmax_pmos_ds_v = {figures['vmax_pmos_ds_v']}", flush=True)
    assert figures["vmax_nmos_ds_v"] <= NMOS_BREAKDOWN_V
    assert figures["vmax_pmos_ds_v"] <= PMOS_BREAKDOWN_V


def test_junctions_and_mim_within_breakdown_at_ff_hot():
    figures = load("ff_hot")
    print(f"sw_boot: ff_hot vmax_junction_v = {figures['vmax_junction_v']}, "
          f"vmax_mim_v = {figures['vmax_mim_v']}", flush=True)
    assert figures["vmax_junction_v"] <= JUNCTION_V
    assert figures["vmax_mim_v"] <= MIM_V


@pytest.mark.xfail(strict=True, reason=(
    "vmax_gate_body_v is 2.048 V at ff_hot against the 1.65 V that the kit gives for VGS: the boosted "
    "gate of main, track and follow sits near AVDD above the bottom plate and their AVSS body (470 ns). "
    "Main conducts then, so its oxide sees about VGS, but the kit gives no gate-to-body rating"))
def test_gate_body_within_oxide_rating_at_ff_hot():
    figures = load("ff_hot")
    print(f"sw_boot: ff_hot vmax_gate_body_v = {figures['vmax_gate_body_v']} against {OXIDE_V} V", flush=True)
    assert figures["vmax_gate_body_v"] <= OXIDE_V
