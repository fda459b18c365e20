"""Loop deck of the drawn core"""

from pathlib import Path

import pytest

from core_deck import TITLE, core_deck

ROOT = Path(__file__).resolve().parent.parent

DECK = """\
loop deck
vsupply avdd 0 1.2
*> bias
xbias a b bias
*< bias
*core: ibias a 0 10u
*> comparator
xcmp c d comparator
*< comparator
.end
"""


def test_marked_blocks_drop_and_core_lines_open():
    lines = core_deck(DECK).splitlines()
    assert lines == [TITLE, "vsupply avdd 0 1.2", "ibias a 0 10u", ".end"]


def test_unclosed_nested_or_stray_markers_fail():
    with pytest.raises(ValueError, match="never closed"):
        core_deck("title\n*> bias\nxbias a b bias\n")
    with pytest.raises(ValueError, match="inside block bias"):
        core_deck("title\n*> bias\n*> comparator\n*< comparator\n*< bias\n")
    with pytest.raises(ValueError, match="closes no open block"):
        core_deck("title\n*< bias\n")
    with pytest.raises(ValueError, match="empty"):
        core_deck("")


def test_loop_deck_keeps_no_undrawn_cell():
    whole = (ROOT / "benches" / "ota_loop.sp").read_text()
    core = core_deck(whole)
    instances = [line.split()[0] for line in core.splitlines() if line[:1].lower() == "x"]
    assert sorted(instances) == ["xfilt", "xint"]
    assert "xbias" not in core and "xcmp" not in core
    assert ".include $ROOT/benches/core_bias.inc" in core
    assert "set levels = ( low high )" in core
    assert "xbias pd vcmi" in whole and "*core: " in whole
