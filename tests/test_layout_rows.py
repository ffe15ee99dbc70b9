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
