"""GDS fix-up of the resistor layers"""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIXUP = ROOT / "tools" / "gds_fixup.py"
CELLS = ROOT / "tests" / "cases" / "gds_fixup" / "make_cells.py"

# the checks run in a Python that has KLayout's module, which the project's own environment lacks
READ = """
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
for cell in layout.each_cell():
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            box = shape.bbox().to_dtype(layout.dbu)
            print(cell.name, f"{info.layer}/{info.datatype}", round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))
"""


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE must name a Python with KLayout's module")
    return python


def run(*args):
    print("running", " ".join(str(arg) for arg in args))
    return subprocess.run([klayout_python(), *map(str, args)], capture_output=True, text=True)


def shapes(path):
    result = run("-c", READ, path)
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        cell, layer, *box = line.split()
        found.setdefault((cell, layer), []).append(tuple(float(value) for value in box))
    return found


@pytest.fixture
def fixed(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    assert run(CELLS, source, "good").returncode == 0
    result = run(FIXUP, source, target)
    assert result.returncode == 0, result.stderr
    return shapes(target)


def test_rhigh_gets_psd_nsd_and_extblock_over_its_poly(fixed):
    for layer in ("14/0", "7/0", "111/0"):
        assert fixed[("rhigh_A", layer)] == [(-0.18, -0.18, 0.68, 10.18)]


def test_rppd_gets_psd_and_extblock_but_no_nsd(fixed):
    for layer in ("14/0", "111/0"):
        assert fixed[("rppd_B", layer)] == [(-0.18, -0.18, 1.18, 4.18)]
    assert ("rppd_B", "7/0") not in fixed


def test_other_cells_are_left_alone(fixed):
    assert not [key for key in fixed if key[0] == "sg13_lv_nmos_C" and key[1] in ("14/0", "7/0", "111/0")]
    assert fixed[("sg13_lv_nmos_C", "5/0")] == [(0.0, 0.0, 0.13, 1.0)]


def test_resistor_without_poly_fails(tmp_path):
    source = tmp_path / "in.gds"
    assert run(CELLS, source, "no_poly").returncode == 0
    result = run(FIXUP, source, tmp_path / "out.gds")
    assert result.returncode != 0
    assert "rppd_B has no poly" in result.stderr + result.stdout


def test_missing_layout_fails(tmp_path):
    result = run(FIXUP, tmp_path / "none.gds", tmp_path / "out.gds")
    assert result.returncode != 0
    assert not (tmp_path / "out.gds").exists()
