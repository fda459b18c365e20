"""Logic bench's reading of the testbench figures"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def test_figures_of_known_runs():
    assert logic_bench.figure((CASES / "sar_logic_tb_clean.txt").read_text(), "failures") == 0
    assert logic_bench.figure((CASES / "sar_logic_tb_fault.txt").read_text(), "failures") == 100
    assert logic_bench.figure((CASES / "sar_logic_reset_tb_clean.txt").read_text(), "reset_unknowns") == 0


def test_missing_figure_fails():
    text = (CASES / "sar_logic_tb_fault.txt").read_text().replace("failures = 100\n", "")
    with pytest.raises(logic_bench.BenchError, match="no line"):
        logic_bench.figure(text, "failures")
    with pytest.raises(logic_bench.BenchError, match="no line"):
        logic_bench.figure((CASES / "sar_logic_tb_clean.txt").read_text(), "reset_unknowns")


@pytest.mark.parametrize("line", ["failures = 1O0", "failures = ", "failures = -1", "failures: 100",
                                  "failures = 100 of 109", "failures = 1e2"])
def test_garbled_figure_fails(line):
    text = (CASES / "sar_logic_tb_fault.txt").read_text().replace("failures = 100", line)
    with pytest.raises(logic_bench.BenchError, match="unreadable"):
        logic_bench.figure(text, "failures")


def test_doubled_figure_fails():
    text = (CASES / "sar_logic_tb_clean.txt").read_text()
    with pytest.raises(logic_bench.BenchError, match="printed 2 times"):
        logic_bench.figure(text + "failures = 0\n", "failures")
    with pytest.raises(logic_bench.BenchError, match="printed 2 times"):
        logic_bench.figure(text.replace("failures = 0", "failures = 0\nfailures = 3"), "failures")


def test_failed_compile_prints_no_figure(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb;\n  initial $display(\"failures = 0\")\nendmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "TESTBENCHES", [("broken_tb", [broken], "failures")])
    assert logic_bench.main() != 0
    assert "failures = 0\n" not in capsys.readouterr().out.splitlines(keepends=True)
