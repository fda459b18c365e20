# Tests of the layout rule script

import os
import re
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "layout_rules.py"
CASES = sorted((ROOT / "tests" / "cases" / "layout_rules").glob("*.txt"))
FIGURE = re.compile(r"^([a-z_]+) = (\d+)$")
DETAIL = re.compile(r"([A-Za-z0-9_.]+) = ([0-9.]+)")


def klayout_python():
    """A Python that can import klayout, or a failed test."""
    candidates = [os.environ.get("PYTHON_EXE"), sys.executable]
    for candidate in candidates:
        if not candidate or not shutil.which(candidate):
            continue
        probe = subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True)
        if probe.returncode == 0:
            return candidate
    pytest.fail("no Python with the klayout module (set PYTHON_EXE)")


# GDS writer
def record(kind, payload=b""):
    return struct.pack(">H", 4 + len(payload)) + kind + payload


def real8(value):
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + int(round(value * 2**56)).to_bytes(7, "big")


def name(text):
    data = text.encode()
    return data + b"\0" * (len(data) % 2)


def write_gds(path, cells):
    """Write cells of rectangles, each (layer, datatype, x1, y1, x2, y2) in um."""
    stamp = struct.pack(">12h", 2026, 1, 1, 0, 0, 0, 2026, 1, 1, 0, 0, 0)
    data = record(b"\x00\x02", struct.pack(">h", 600))
    data += record(b"\x01\x02", stamp) + record(b"\x02\x06", name("cases"))
    data += record(b"\x03\x05", real8(1e-3) + real8(1e-9))
    for cell, rectangles in cells.items():
        data += record(b"\x05\x02", stamp) + record(b"\x06\x06", name(cell))
        for layer, datatype, x1, y1, x2, y2 in rectangles:
            x1, y1, x2, y2 = (round(value * 1000) for value in (x1, y1, x2, y2))
            corners = [x1, y1, x2, y1, x2, y2, x1, y2, x1, y1]
            data += record(b"\x08\x00") + record(b"\x0d\x02", struct.pack(">h", layer))
            data += record(b"\x0e\x02", struct.pack(">h", datatype))
            data += record(b"\x10\x03", struct.pack(">10i", *corners)) + record(b"\x11\x00")
        data += record(b"\x07\x00")
    data += record(b"\x04\x00")
    Path(path).write_bytes(data)


def read_case(path):
    """Rectangles, expected counts and expected lines of one case file."""
    rectangles, counts, lines = [], {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "expect" and len(words) == 4 and words[2] == "=":
            counts[words[1]] = int(words[3])
        elif words[0] == "expect_text":
            lines.append(line.split(None, 1)[1])
        elif len(words) == 5 and "/" in words[0]:
            layer, datatype = (int(part) for part in words[0].split("/"))
            rectangles.append((layer, datatype, *(float(word) for word in words[1:])))
        else:
            raise ValueError(f"{path.name} line {number} is not understood: {line!r}")
    if not counts:
        raise ValueError(f"{path.name} expects nothing")
    return rectangles, counts, lines


def run_script(*arguments, env=None):
    result = subprocess.run([klayout_python(), str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, env=env)
    print(result.stdout, result.stderr, flush=True)
    return result


def figures(output):
    """Counts from the figure lines and the per-rule detail lines."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = int(match.group(2))
        elif line.startswith(("lu_b_detail:", "metal_spacing_detail:")):
            found.update((key, float(value)) for key, value in DETAIL.findall(line))
    return found


# cases
@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_case(case, tmp_path):
    print(f"layout_rules: case {case.stem}", flush=True)
    rectangles, counts, lines = read_case(case)
    gds = tmp_path / f"{case.stem}.gds"
    write_gds(gds, {"top": rectangles})
    result = run_script(gds)
    found = figures(result.stdout)
    for key, value in counts.items():
        assert found.get(key) == value, f"{key} is {found.get(key)}, expected {value}"
    for line in lines:
        assert any(printed.startswith(line) for printed in result.stdout.splitlines()), f"no line {line!r}"
    violations = found["lu_b_violations"] + found["metal_spacing_violations"]
    assert result.returncode == (1 if violations else 0)


def test_case_files_cover_both_rules():
    names = [case.stem for case in CASES]
    assert len([name for name in names if name.startswith("lu_")]) >= 10
    assert len([name for name in names if name.startswith(("m1_", "m2_", "m3_", "m4_", "tm2_"))]) >= 15


def test_case_reader_refuses_garbled_line(tmp_path):
    case = tmp_path / "garbled.txt"
    case.write_text("expect lu_b_violations = 0\n8/0 0 0 1\n")
    with pytest.raises(ValueError, match="line 2"):
        read_case(case)


# hierarchy and top cell
def test_violation_inside_a_child_cell_is_found(tmp_path):
    gds = tmp_path / "two.gds"
    write_gds(gds, {"child": [(8, 0, 0, 0, 0.31, 2), (8, 0, 0.52, 0, 0.72, 2)], "other": [(8, 0, 0, 0, 1, 1)]})
    assert run_script(gds).returncode == 2

    result = run_script(gds, "--top", "child")
    assert result.returncode == 1
    assert figures(result.stdout)["metal_spacing_violations"] == 1


# inputs that must fail
def test_missing_gds_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no layout file" in result.stderr


def test_empty_gds_fails(tmp_path):
    gds = tmp_path / "empty.gds"
    gds.write_bytes(b"")
    assert run_script(gds).returncode == 2


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert run_script(gds).returncode == 2


def test_truncated_gds_fails(tmp_path):
    gds = tmp_path / "cut.gds"
    write_gds(gds, {"top": [(8, 0, 0, 0, 0.31, 2), (8, 0, 0.52, 0, 0.72, 2)]})
    gds.write_bytes(gds.read_bytes()[:-40])
    assert run_script(gds).returncode == 2


def test_missing_top_cell_fails(tmp_path):
    gds = tmp_path / "one.gds"
    write_gds(gds, {"top": [(8, 0, 0, 0, 1, 1)]})
    result = run_script(gds, "--top", "integrator")
    assert result.returncode == 2
    assert "no cell integrator" in result.stderr


def test_missing_layer_map_fails(tmp_path):
    gds = tmp_path / "one.gds"
    write_gds(gds, {"top": [(8, 0, 0, 0, 1, 1)]})
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    assert run_script(gds, env=env).returncode == 2

    env.pop("PDK_ROOT")
    assert run_script(gds, env=env).returncode == 2


def test_layer_map_without_a_needed_layer_fails(tmp_path):
    gds = tmp_path / "one.gds"
    write_gds(gds, {"top": [(8, 0, 0, 0, 1, 1)]})
    layers = tmp_path / "short.lyp"
    layers.write_text("<layer-properties><properties><name>Metal1.drawing</name>"
                      "<source>8/0@1</source></properties></layer-properties>\n")
    result = run_script(gds, "--layers", layers)
    assert result.returncode == 2
    assert "Activ.drawing" in result.stderr
