import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import core  # noqa: E402


def test_rows_pair_in_plan_order():
    rows = [("nmos", False), ("pmos", False), ("nmos", False), ("pmos", False)]
    assert core.pair_rows(rows) == [[0, 1], [2, 3]]


def test_a_capacitor_sits_over_the_row_before_it():
    rows = [("nmos", False), ("pmos", False), ("rppd", False), ("cmim", False), ("nmos", False), ("pmos", False)]
    assert core.pair_rows(rows) == [[0, 1], [2, 3], [4, 5]]


def test_a_capacitor_after_a_full_pair_gets_a_channel_of_its_own():
    rows = [("nmos", False), ("pmos", False), ("cmim", False), ("rppd", False)]
    assert core.pair_rows(rows) == [[0, 1], [None, 2], [3, None]]


def test_a_capacitor_never_sits_below():
    rows = [("cmim", False), ("nmos", False)]
    assert core.pair_rows(rows) == [[None, 0], [1, None]]


def test_a_folded_array_keeps_its_rows_together():
    rows = [("nmos", False), ("nmos", True), ("nmos", False)]
    assert core.pair_rows(rows) == [[0, None], [1, 2]]


def test_inward_puts_the_smallest_device_at_the_centre():
    order = core.centroid_order({"leg": 2, "legs": 18}, inward=True)
    assert order[9:11] == ["leg", "leg"] and order.count("legs") == 18
    assert core.centroid_order({"leg": 2, "legs": 18})[0] == "leg"


def test_an_opening_row_starts_a_channel_of_its_own():
    def device(name, nodes, kind="sg13_lv_nmos"):
        return core.Device(name, nodes, kind, {"w": "1u", "l": "0.13u"})
    devices = [device("a", ["x", "g", "vss", "vss"]), device("b", ["y", "g", "x", "vss"]),
               device("c", ["x", "h", "vdd", "vdd"], "sg13_lv_pmos")]
    rows = core.build_rows(devices, [[("plain", ["a"])], [("opens", None), ("plain", ["b"])], [("plain", ["c"])]])
    assert [opens for _, _, opens in rows] == [False, True, False]
    assert core.pair_rows([(kind, opens) for kind, _, opens in rows]) == [[0, None], [1, 2]]


def test_switch_pairs_interleave_and_move_as_one_block():
    def device(name, nodes, kind="sg13_lv_nmos"):
        return core.Device(name, nodes, kind, {"w": "2u", "l": "0.13u", "ng": "2"})
    devices = [device("out", ["o", "g1", "n", "vss"]), device("dump", ["r", "g2", "n", "vss"]),
               device("buffer", ["g1", "i", "vss", "vss"])]
    rows = core.build_rows(devices, [[("switches", {"kind": "nmos"})]])
    names = [unit.name for _, unit in rows[0][1]]
    assert names[:4] == ["out", "dump", "dump", "out"] and names[4:] == ["buffer", "buffer"]
    assert {unit.block for _, unit in rows[0][1][:4]} == {"pair n"}
    core.shorten(rows, weights={"g1": 10})
    after = [unit.name for _, unit in rows[0][1]]
    assert sorted(after) == sorted(names) and after[after.index("out"):after.index("out") + 4] == ["out", "dump", "dump", "out"]
