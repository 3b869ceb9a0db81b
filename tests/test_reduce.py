"""Parallel-device reduction of the extracted core_a."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import reduce  # noqa: E402

FINGER = "ad=1.824p pd=9.98u as=3.264p ps=19.88u w=9.6u l=0.6u pre_layout=0"
FLIPPED = "ad=3.264p pd=19.88u as=1.824p ps=9.98u w=9.6u l=0.6u pre_layout=0"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5] in reduce.MOS_MODELS:
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def netlist(*lines):
    return "\n".join([".subckt core_a a b c vss"] + list(lines) + [".ends"]) + "\n"


def test_two_fingers_join_into_two_copies():
    text, before, after = reduce.reduce_netlist(netlist(
        f"X1 a b c vss sg13_lv_nmos {FINGER}",
        f"X2 a b c vss sg13_lv_nmos {FINGER}"))
    found = devices(text)
    assert (before, after) == (2, 1)
    nets, settings = found["X1"]
    assert settings["m"] == "2"
    assert reduce.value(settings["w"]) == pytest.approx(9.6e-6)
    assert reduce.value(settings["ad"]) + reduce.value(settings["as"]) == pytest.approx(5.088e-12)


def test_flipped_finger_joins_with_its_areas_on_their_own_nets():
    text, _, after = reduce.reduce_netlist(netlist(
        f"X1 a b c vss sg13_lv_nmos {FINGER}",
        f"X2 c b a vss sg13_lv_nmos {FLIPPED}"))
    (nets, settings), = devices(text).values()
    assert after == 1 and settings["m"] == "2"
    area = {nets[0]: reduce.value(settings["ad"]), nets[2]: reduce.value(settings["as"])}
    assert area["a"] == pytest.approx(1.824e-12)
    assert area["c"] == pytest.approx(3.264e-12)


def test_swapped_areas_on_the_same_nets_stay_apart():
    # The same nets with the drain area on the other side is another device
    _, _, after = reduce.reduce_netlist(netlist(
        f"X1 a b c vss sg13_lv_nmos {FINGER}",
        f"X2 a b c vss sg13_lv_nmos {FLIPPED}"))
    assert after == 2


def test_other_gate_width_or_model_stays_apart():
    _, before, after = reduce.reduce_netlist(netlist(
        f"X1 a b c vss sg13_lv_nmos {FINGER}",
        f"X2 a a c vss sg13_lv_nmos {FINGER}",
        f"X3 a b c vss sg13_lv_nmos {FINGER.replace('w=9.6u', 'w=4.8u')}",
        f"X4 a b c vss sg13_lv_pmos {FINGER}"))
    assert (before, after) == (4, 4)


def test_shorted_dummy_is_dropped_and_capacitors_kept():
    text, before, after = reduce.reduce_netlist(netlist(
        f"X1 vss vss vss vss sg13_lv_nmos {FINGER}",
        f"X2 a a vss vss sg13_lv_nmos {FINGER}",
        "X3 a c cap_cmim l=9u w=9u",
        "C1 a vss 1.5f"))
    assert (before, after) == (2, 1)
    assert "X1 " not in text and "X2 " in text
    assert "X3 a c cap_cmim" in text and "C1 a vss 1.5f" in text


def test_continuation_lines_are_read():
    text, _, after = reduce.reduce_netlist(netlist(
        "X1 a b c vss sg13_lv_nmos ad=1.824p pd=9.98u", "+ as=3.264p ps=19.88u w=9.6u l=0.6u pre_layout=0",
        f"X2 a b c vss sg13_lv_nmos {FINGER}"))
    assert after == 1


@pytest.mark.parametrize("line", [
    "X1 a b c vss sg13_lv_nmos ad=1.824p pd=9.98u as=3.264p ps=19.88u l=0.6u",
    "X1 a b c vss sg13_lv_nmos ad=1.8x4p pd=9.98u as=3.264p ps=19.88u w=9.6u l=0.6u",
    "X1 a b c vss sg13_lv_nmos ad=1.824p pd=9.98u as=3.264p ps=19.88u w=9.6u l=0.6u ng=2",
    "X1 a b c vss sg13_lv_nmos garbled",
])
def test_missing_or_garbled_setting_fails(line):
    with pytest.raises(reduce.ReduceError):
        reduce.reduce_netlist(netlist(line))
