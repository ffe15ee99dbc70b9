import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import vco_noise  # noqa: E402


def cell():
    return (ROOT / "cells" / "vco.sp").read_text()


def devices(text, subckt):
    start = text.index(f".subckt {subckt} ")
    block = text[start:text.index(".ends", start)]
    return {line.split()[0]: line.split() for line in block.splitlines() if line.startswith(("x", "v"))}


def test_ammeter_feeds_the_ring_pmos_from_the_rail():
    found = devices(vco_noise.ammeter_netlist(cell()), "vco")
    assert found["vring"][1:4] == ["rail", "rail_ring", "0"]
    for name in ("xp0", "xp1", "xp2"):
        assert found[name][3:5] == ["rail_ring", "rail_ring"]
    for name in ("xn0", "xn1", "xn2"):
        assert found[name][3:5] == ["vss", "vss"]


def test_source_copy_drops_the_ring_and_keeps_the_cell():
    text = vco_noise.source_netlist(cell())
    source = devices(text, "vco_source")
    assert not set(vco_noise.RING) & set(source)
    assert ".subckt vco_source vctrl band1 band0 vreg out_p out_q vss rail" in text
    assert set(vco_noise.RING) <= set(devices(text, "vco"))


def test_a_netlist_without_the_cell_or_a_ring_device_fails():
    with pytest.raises(vco_noise.NoiseError):
        vco_noise.source_netlist("* empty\n")
    garbled = "\n".join(line for line in cell().splitlines() if not line.startswith("xp1 "))
    with pytest.raises(vco_noise.NoiseError):
        vco_noise.ammeter_netlist(garbled)


def test_device_deck_chains_every_copy_into_the_output():
    _, _, block = vco_noise.vco_block(cell())
    deck = vco_noise.device_deck("* header", block, [(0.2, 0.3, 0.49), (0.4, 0.1, 0.49)], "d.raw")
    lines = [line.split() for line in deck.splitlines() if line.startswith("h")]
    assert len(lines) == 4
    assert lines[0][2] == "0" and lines[-1][1] == "nout"
    assert [line[2] for line in lines[1:]] == [line[1] for line in lines[:-1]]
    pmos = [line.split() for line in deck.splitlines() if line.startswith("xp0k")]
    assert all(fields[3] == fields[4] == f"s{fields[0]}" for fields in pmos)
