# Tests of the pauses, marks and repeats of the whole-ADC runner

import pytest

import adcbench


def test_pauses_stop_at_each_mark_and_resume():
    lines = adcbench._pause_lines([2500.0, 4500.0], ["dout9", "valid"]).splitlines()
    assert lines[:3] == ["stop when time = 2500.000n", "stop when time = 4500.000n", "run"]
    assert lines.count("resume") == 2
    assert "let mark_0 = v(dout9)[mark_last]" in lines
    assert "let mark_1 = v(valid)[mark_last]" in lines


def test_no_marks_give_a_plain_run():
    assert adcbench._pause_lines([], []) == "run\n"
    with pytest.raises(ValueError):
        adcbench._pause_lines([2500.0], [])


def test_a_mark_line_reaches_the_callback_in_nanoseconds():
    seen = []
    read = adcbench._mark_reader(["dout9", "valid"], lambda time, values: seen.append((time, values)))
    read("adcbench_mark 2.5e-06 1.2 0\n")
    read("Doing analysis at TEMP = 27\n")
    assert seen == [(pytest.approx(2500.0), {"dout9": 1.2, "valid": 0.0})]


def test_a_garbled_or_short_mark_line_fails():
    read = adcbench._mark_reader(["dout9", "valid"], lambda time, values: None)
    with pytest.raises(adcbench.SimulationError):
        read("adcbench_mark 2.5e-06 1.2\n")
    with pytest.raises(adcbench.SimulationError):
        read("adcbench_mark 2.5e-06 1.2 nine\n")


def _fake_simulations(monkeypatch, tmp_path, stops):
    """Let run() see a stop in the first `stops` attempts, and record the options of each."""
    seen = []

    def simulate(folder, name, sources, stop_ns, vectors, tcq, options, alters, pause, reader):
        seen.append(options)
        (folder / f"{name}.log").write_text(f"attempt {len(seen)}\n")
        if len(seen) <= stops:
            return "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05\n"
        return "ngspice-45 done\n"

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(adcbench, "_simulate", simulate)
    monkeypatch.setattr(adcbench.adcmeas, "read_columns", lambda path, probes: {"time": [0.0]})
    return seen


def test_a_stopped_run_is_repeated_with_each_retry_in_turn(monkeypatch, tmp_path):
    seen = _fake_simulations(monkeypatch, tmp_path, stops=2)
    adcbench.run("deck", "", 1000.0, ["dout9"])
    assert seen == [adcbench.DECK_OPTIONS, *adcbench.RETRY_OPTIONS]
    assert (tmp_path / "deck.stalled1.log").read_text() == "attempt 1\n"
    assert (tmp_path / "deck.stalled2.log").read_text() == "attempt 2\n"
    assert (tmp_path / "deck.log").read_text() == "attempt 3\n"


def test_a_run_that_goes_through_is_not_repeated(monkeypatch, tmp_path):
    seen = _fake_simulations(monkeypatch, tmp_path, stops=0)
    adcbench.run("deck", "", 1000.0, ["dout9"])
    assert seen == [adcbench.DECK_OPTIONS]
    assert not list(tmp_path.glob("*.stalled*"))


def test_a_stop_in_every_attempt_fails(monkeypatch, tmp_path):
    seen = _fake_simulations(monkeypatch, tmp_path, stops=3)
    with pytest.raises(adcbench.SimulationError):
        adcbench.run("deck", "", 1000.0, ["dout9"])
    assert len(seen) == 3
