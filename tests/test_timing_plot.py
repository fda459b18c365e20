# Tests of the waveform reader behind the conversion timing plot

import pytest

from timing_plot import FIRST_LOAD_EDGE, SIGNALS, WaveError, check, edges, read_vcd, simulate, timescale_ns, value_at

# A short hand-written dump in Icarus's format: a clock, PD released at 100 ns, DOUT and VALID
# loaded at 208.332 ns and a real input that changes at 300 ns.
EDGES = """$date
	hand-written test case
$end
$version
	Icarus Verilog
$end
$timescale
	1ps
$end
$scope module tb $end
$var reg 1 ! clk $end
$var reg 1 " pd $end
$var wire 10 # dout [9:0] $end
$var wire 1 $ valid $end
$var real 1 % vin $end
$scope module dut $end
$var wire 1 ! clk $end
$var wire 1 & pd $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
r0.25 %
$end
#0
$dumpvars
0!
1"
1&
bx #
x$
$end
#41666
1!
0$
b0 #
#83333
0!
#100000
0"
0&
#124999
1!
#166666
0!
#208332
1!
b1011010101 #
1$
#249999
0!
#291665
1!
0$
#300000
r-0.125 %
"""

# the same dump with a digit of DOUT garbled, and with its header cut before $enddefinitions
CASES = {
    "edges.vcd": EDGES,
    "garbled.vcd": EDGES.replace("b1011010101 #", "b10110g0101 #"),
    "truncated.vcd": EDGES.replace("$enddefinitions $end\n", ""),
}


def text(name):
    return CASES[name]


def test_edges_come_at_their_times_in_ns():
    changes = read_vcd(text("edges.vcd"), ["clk"])
    assert edges(changes["clk"]) == pytest.approx([41.666, 124.999, 208.332, 291.665], abs=1e-6)
    assert edges(changes["clk"], rising=False) == pytest.approx([83.333, 166.666, 249.999], abs=1e-6)


def test_bus_bit_and_real_values_follow_their_changes():
    changes = read_vcd(text("edges.vcd"), ["dout", "valid", "vin"])
    assert value_at(changes["dout"], 10.0) is None
    assert value_at(changes["dout"], 200.0) == 0
    assert value_at(changes["dout"], 208.332) == 0x2D5
    assert value_at(changes["valid"], 250.0) == 1
    assert value_at(changes["valid"], 291.665) == 0
    assert value_at(changes["vin"], 299.0) == 0.25
    assert value_at(changes["vin"], 300.0) == -0.125


def test_a_name_shared_by_one_variable_in_two_scopes_is_read():
    changes = read_vcd(text("edges.vcd"), ["clk", "valid"])
    assert len(changes["clk"]) == 8


def test_timescales_convert_to_ns():
    assert timescale_ns("1ps") == pytest.approx(1e-3)
    assert timescale_ns(" 10 ns ") == pytest.approx(10.0)
    assert timescale_ns("100fs") == pytest.approx(1e-4)
    with pytest.raises(WaveError):
        timescale_ns("2ps")


def test_a_missing_signal_fails():
    with pytest.raises(WaveError, match="ready"):
        read_vcd(text("edges.vcd"), ["clk", "ready"])


def test_a_name_of_two_different_signals_fails():
    with pytest.raises(WaveError, match="more than one scope"):
        read_vcd(text("edges.vcd"), ["pd"])


def test_a_garbled_value_fails():
    with pytest.raises(WaveError, match="b10110g0101"):
        read_vcd(text("garbled.vcd"), ["clk"])


def test_a_garbled_time_or_a_stray_word_fails():
    good = text("edges.vcd")
    with pytest.raises(WaveError):
        read_vcd(good.replace("#124999", "#124999x"), ["clk"])
    with pytest.raises(WaveError):
        read_vcd(good.replace("0!\n#100000", "0!\nsomething\n#100000"), ["clk"])


def test_a_header_without_its_end_or_timescale_fails():
    with pytest.raises(WaveError, match="enddefinitions"):
        read_vcd(text("truncated.vcd"), ["clk"])
    with pytest.raises(WaveError, match="timescale"):
        read_vcd(text("edges.vcd").replace("$timescale\n\t1ps\n$end\n", ""), ["clk"])
    with pytest.raises(WaveError):
        read_vcd("", ["clk"])


def test_the_testbench_loads_its_codes_at_the_expected_edges(tmp_path):
    changes = read_vcd(simulate(tmp_path), SIGNALS)
    release, rises = check(changes)
    assert 4250.0 <= rises[FIRST_LOAD_EDGE - 1] - release <= 4333.4

    # move READY one clock later, then corrupt one bit of DOUT
    late = dict(changes, ready=[(time + 83.333 if value == 1 else time, value) for time, value in changes["ready"]])
    with pytest.raises(WaveError, match="READY"):
        check(late)
    wrong = dict(changes, dout=[(time, value ^ 1 if value else value) for time, value in changes["dout"]])
    with pytest.raises(WaveError, match="DOUT"):
        check(wrong)
