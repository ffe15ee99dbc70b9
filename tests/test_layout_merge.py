import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import core  # noqa: E402

HEAD = "* cell, extracted by Magic\n.subckt cell a b c vdd vss\n"
TAIL = "Cw0 a b 1.5e-16\n.ends\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def values(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_parallel_fingers_join_in_either_orientation():
    text = HEAD + (
        "X0 a b c vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0\n"
        "X1 c b a vss sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=3u l=0.5u pre_layout=0\n"
    ) + TAIL
    found = devices(core.merge_fingers(text))
    assert len(found) == 1
    size = values(found[0])
    assert core.spice_number(size["w"]) == pytest.approx(5e-6)
    assert size["ng"] == "2"
    drain, source = found[0][1], found[0][3]
    junction = {drain: core.spice_number(size["ad"]), source: core.spice_number(size["as"])}
    assert junction["a"] == pytest.approx(1e-12 + 5e-12)
    assert junction["c"] == pytest.approx(2e-12 + 3e-12)
    assert size["pre_layout"] == "0"


def test_other_lengths_gates_and_kinds_stay_apart():
    text = HEAD + (
        "X0 a b c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u\n"
        "X1 a b c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u\n"
        "X2 a c b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u\n"
        "X3 a b c vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u\n"
    ) + TAIL
    assert len(devices(core.merge_fingers(text))) == 4


def test_shorted_dummies_go_and_wiring_stays():
    text = HEAD + (
        "X0 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=9n ps=1m w=2u l=0.5u\n"
        "X1 a b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u\n"
        "X2 a c vss rppd l=10u w=0.5u b=0\n"
    ) + TAIL
    merged = core.merge_fingers(text)
    assert [words[0] for words in devices(merged)] == ["X1", "X2"]
    assert "Cw0 a b 1.5e-16" in merged
    assert merged.index("X1") > merged.index(".subckt")


@pytest.mark.parametrize("line", [
    "X0 a b c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u l=0.5u",
    "X0 a b c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2q l=0.5u",
])
def test_a_garbled_device_fails(line):
    with pytest.raises(ValueError):
        core.merge_fingers(HEAD + line + "\n" + TAIL)


def test_a_netlist_without_subckt_fails():
    with pytest.raises(ValueError):
        core.merge_fingers("X0 a b c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u\n")
