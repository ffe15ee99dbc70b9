import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import vco_ref_loop  # noqa: E402


def cell():
    return (ROOT / "cells" / "vco.sp").read_text()


def test_probe_splits_gp_between_the_amplifier_and_the_gates():
    probed = vco_ref_loop.probe_netlist(cell())
    assert ".subckt vco vctrl band1 band0 vreg out_p out_q vss gpa gp" in probed
    lines = {line.split()[0]: line.split() for line in probed.splitlines() if line.startswith("x")}
    assert lines["xmb"][1] == "gpa"
    assert lines["xmlb"][1] == "gpa"
    assert lines["xsu"][1] == "gpa"
    # the gates stay on gp
    assert lines["xmx"][2] == "gp"
    assert lines["xmpd"][2] == "gp"


def test_probe_fails_without_the_cell_or_a_driver():
    with pytest.raises(vco_ref_loop.LoopError):
        vco_ref_loop.probe_netlist("* empty\n")
    garbled = "\n".join(line for line in cell().splitlines() if not line.startswith("xmlb"))
    with pytest.raises(vco_ref_loop.LoopError):
        vco_ref_loop.probe_netlist(garbled)
