import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import reg_loop  # noqa: E402


def cell():
    return (ROOT / "cells" / "reg.sp").read_text()


def devices(netlist):
    return {line.split()[0]: line.split() for line in netlist.splitlines() if line.startswith("x")}


def test_probe_splits_the_pair_gates_from_the_divider_and_the_reference():
    probed = reg_loop.probe_netlist(cell())
    assert ".subckt reg ibias_reg rst vreg vdd vss fb fbg vref vrefg" in probed
    lines = devices(probed)
    assert lines["xm1"][2] == "fbg"
    assert lines["xm2"][2] == "vrefg"
    # the divider, the filter and the miller capacitor keep their nets
    assert "fb" in lines["xrd1"][1:3] and "fb" in lines["xrd2"][1:3]
    assert "vref" in lines["xcf"][1:3]
    assert devices(cell())["xcc"][1:3] == lines["xcc"][1:3]


def test_probe_fails_without_the_cell_or_a_pair_gate():
    with pytest.raises(reg_loop.LoopError):
        reg_loop.probe_netlist("* empty\n")
    garbled = "\n".join(line for line in cell().splitlines() if not line.startswith("xm1 "))
    with pytest.raises(reg_loop.LoopError):
        reg_loop.probe_netlist(garbled)
    doubled = cell().replace("xm2 d2 vref", "xm2 d2 fb")
    with pytest.raises(reg_loop.LoopError):
        reg_loop.probe_netlist(doubled)
