"""Netlist reading checks"""

import pytest

import spicetext

TEXT = """\
* cells
.subckt pair A B
+ C
XM1 A B C sg13_lv_nmos w=1u
+ l=0.5u
* a comment
.ends
.subckt open X
XR1 X 0 rppd
"""


def test_continuations_join_and_comments_drop():
    ports, body = spicetext.subcircuit(TEXT, "pair")
    assert ports == ["A", "B", "C"]
    assert body == ["XM1 A B C sg13_lv_nmos w=1u l=0.5u"]


def test_missing_or_unclosed_subcircuit_fails():
    with pytest.raises(spicetext.NetlistError):
        spicetext.subcircuit(TEXT, "nothing")
    with pytest.raises(spicetext.NetlistError):
        spicetext.subcircuit(TEXT, "open")
