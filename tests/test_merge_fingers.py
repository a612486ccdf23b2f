"""Known-answer tests of tools/merge_fingers.py on small netlists."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import merge_fingers  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a g vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.13u pre_layout=0
X1 net_1 b vss rhigh l=54.55u w=0.5u
X2 vss g a vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X3 a g vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.3u pre_layout=0
X4 b g a vss sg13_lv_nmos
+ ad=1p pd=5u as=1p ps=5u w=5u l=1u pre_layout=0
Cw0 a b 1.5e-16
Rfloat0 net_1 0 1e15
.ends cell
"""


def devices(text):
    """{name: (nodes, parameters)} of every X line."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            found[words[0]] = (nodes, parameters)
    return found


def test_fingers_merge_with_areas_following_their_nets():
    merged, fingers, count = merge_fingers.merge(NETLIST)
    assert (fingers, count) == (4, 3)
    found = devices(merged)
    assert "X2" not in found
    nodes, parameters = found["X0"]
    assert nodes == ["a", "g", "vss", "vss", "sg13_lv_nmos"]
    assert merge_fingers.value(parameters["w"]) == pytest.approx(20e-6)
    assert parameters["ng"] == "2"
    assert parameters["l"] == "0.13u"
    assert parameters["pre_layout"] == "0"

    # X2 has its drain on vss, so its as and ps go to the drain side
    assert merge_fingers.value(parameters["ad"]) == pytest.approx(3.8e-12)
    assert merge_fingers.value(parameters["as"]) == pytest.approx(5.3e-12)
    assert merge_fingers.value(parameters["pd"]) == pytest.approx(20.76e-6)
    assert merge_fingers.value(parameters["ps"]) == pytest.approx(31.06e-6)


def test_other_lengths_and_elements_are_kept():
    merged, _, _ = merge_fingers.merge(NETLIST)
    found = devices(merged)
    assert found["X3"][1]["ng"] == "1"
    assert found["X4"][0] == ["b", "g", "a", "vss", "sg13_lv_nmos"]
    for line in ("X1 net_1 b vss rhigh l=54.55u w=0.5u", "Cw0 a b 1.5e-16", "Rfloat0 net_1 0 1e15"):
        assert line in merged.splitlines()


def test_given_multiplier_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge("X0 a g vss vss sg13_lv_nmos w=10u l=1u m=2\n")


def test_bad_number_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge("X0 a g vss vss sg13_lv_nmos w=10q l=1u\n")


def test_multiplier_keeps_one_finger():
    merged, _, _ = merge_fingers.merge(NETLIST, multiplier=True)
    nodes, parameters = devices(merged)["X0"]
    assert nodes == ["a", "g", "vss", "vss", "sg13_lv_nmos"]
    assert parameters["w"] == "10u"
    assert parameters["m"] == "2"
    assert "ng" not in parameters
    assert merge_fingers.value(parameters["ad"]) == pytest.approx(1.9e-12)
    assert merge_fingers.value(parameters["as"]) == pytest.approx(2.65e-12)
