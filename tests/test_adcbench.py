# Tests of the pauses and marks of the whole-ADC runner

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
