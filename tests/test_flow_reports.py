# Tests of the flow script's report readers

import re
from pathlib import Path

import pytest

from flowreports import (ReportError, antenna_violations, clock_to_output, read_report, route_violations,
                         timing_paths, unannotated_drivers, unrouted_nets, worst_slack)

CASES = Path(__file__).resolve().parent / "cases" / "flow"
PHASES = ["en_rst_h", "en_smp"]


def text(name):
    return (CASES / name).read_text()


def reversed_paths(report):
    blocks = re.split(r"^(?=Startpoint: )", report, flags=re.MULTILINE)
    return "".join(reversed(blocks))


def test_counts_come_from_the_last_iteration_and_check():
    assert route_violations(text("route.log")) == 3
    assert antenna_violations(text("route.log")) == 1
    assert unrouted_nets(text("final_report.log")) == 1


def test_a_log_without_its_count_fails():
    with pytest.raises(ReportError):
        route_violations(text("final_report.log"))
    with pytest.raises(ReportError):
        antenna_violations(text("final_report.log"))
    with pytest.raises(ReportError):
        unrouted_nets(text("route.log"))


def test_a_missing_or_empty_report_fails(tmp_path):
    with pytest.raises(ReportError):
        read_report(tmp_path / "setup.rpt")
    (tmp_path / "empty.rpt").write_text("\n")
    with pytest.raises(ReportError):
        read_report(tmp_path / "empty.rpt")


def test_paths_are_read_with_their_launching_edge():
    paths = timing_paths(text("setup.rpt"))
    assert [path.endpoint for path in paths] == ["dout[8]", "en_rst_h", "en_smp"]
    assert paths[1].startpoint == "en_rst_h$_DFF_NP0_"
    assert paths[1].launch_ns == pytest.approx(41.6665)
    assert paths[1].arrival_ns == pytest.approx(42.4794)
    assert paths[0].slack_ns == pytest.approx(19.8363)


@pytest.mark.parametrize("order", [str, reversed_paths])
def test_worst_slack_is_the_negative_one_in_either_order(order):
    assert worst_slack(timing_paths(order(text("setup.rpt")))) == pytest.approx(-0.4123)
    assert worst_slack(timing_paths(order(text("hold.rpt")))) == pytest.approx(0.15)


@pytest.mark.parametrize("order", [str, reversed_paths])
def test_clock_to_output_counts_from_each_path_edge_in_either_order(order):
    hold = timing_paths(order(text("hold.rpt")))
    setup = timing_paths(order(text("setup.rpt")))
    assert clock_to_output(hold, PHASES, longest=False) == pytest.approx(0.25)
    assert clock_to_output(hold, PHASES, longest=True) == pytest.approx(0.30)
    assert clock_to_output(setup, PHASES, longest=True) == pytest.approx(0.9510)
    assert clock_to_output(setup, PHASES, longest=False) == pytest.approx(0.8129)


def test_an_output_without_a_path_fails():
    with pytest.raises(ReportError, match="en_park"):
        clock_to_output(timing_paths(text("hold.rpt")), PHASES + ["en_park"], longest=False)


@pytest.mark.parametrize("name", ["garbled.rpt", "mismarked.rpt", "no_paths.rpt", "route.log"])
def test_a_garbled_timing_report_fails(name):
    with pytest.raises(ReportError):
        timing_paths(text(name))


def test_unannotated_drivers_are_listed():
    assert unannotated_drivers(text("annotation.rpt")) == ["clkload0/X", "output7/X", "_183_/Y"]


@pytest.mark.parametrize("name", ["annotation_short.rpt", "route.log"])
def test_an_annotation_report_that_does_not_add_up_fails(name):
    with pytest.raises(ReportError):
        unannotated_drivers(text(name))
