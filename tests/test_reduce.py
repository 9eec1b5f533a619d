"""Merging of parallel fingers in an extracted netlist"""

import pytest

from kenthal.reduce import NetlistError, reduce

NETLIST = """* extracted
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.51p ps=3.68u w=2u l=2u
X1 b g a vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.68p ps=4.68u w=2u l=2u
X2 a g b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.51p ps=3.68u w=2u l=2u m=2
X3 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=2u
X4 a g b vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=2u l=2u
X5 a b vss rppd l=1.75u w=4u b=0
Cw0 a b 1e-15
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X") and "nmos" in line]


def test_identical_fingers_merge_in_both_orientations():
    text, before, after = reduce(NETLIST)
    assert (before, after) == (5, 2)
    merged = {words[0]: words for words in devices(text)}
    assert merged["X0"][-1] == "m=4"
    assert merged["X4"][-1] == "m=1"
    assert "ad=0.68p" in merged["X0"] and "as=0.51p" in merged["X0"]


def test_swapped_areas_follow_their_terminals():
    text, _, after = reduce(NETLIST.replace("X1 b g a vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.68p",
                                             "X1 b g a vss sg13_lv_nmos ad=0.68p pd=3.68u as=0.51p"))
    assert after == 3


def test_shorted_dummy_is_dropped_and_other_lines_stay():
    text, _, _ = reduce(NETLIST)
    assert "X3 " not in text
    assert "X5 a b vss rppd" in text
    assert "Cw0 a b 1e-15" in text
    assert text.count(".ends cell") == 1


def test_continuation_lines_are_joined():
    text, before, after = reduce(NETLIST.replace(" w=2u l=2u m=2", "\n+ w=2u l=2u m=2"))
    assert (before, after) == (5, 2)


def test_garbled_parameter_fails():
    with pytest.raises(NetlistError):
        reduce(NETLIST.replace("ad=0.68p pd=4.68u as=0.51p ps=3.68u w=2u l=2u m=2", "ad=0.68p 4.68u"))


def test_fractional_multiplier_fails():
    with pytest.raises(NetlistError):
        reduce(NETLIST.replace("m=2", "m=1.5"))


def test_netlist_without_devices_fails():
    with pytest.raises(NetlistError):
        reduce("* empty\n.subckt cell a\n.ends cell\n")
