import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import measure  # noqa: E402
import vco_chain  # noqa: E402
import vco_harness  # noqa: E402

RING = 150e-9 + np.arange(170) * 2.5e-9


def test_a_divider_by_40_gives_no_error():
    counts, errors = vco_chain.chain_errors(RING, RING[3::40] + 0.1e-9)
    assert list(counts) == [40, 40, 40, 40]
    assert errors == 0


def test_a_divider_by_41_or_by_20_is_caught():
    counts, errors = vco_chain.chain_errors(RING, RING[3::41] + 0.1e-9)
    assert list(counts) == [41, 41, 41, 41]
    assert errors == 4
    counts, errors = vco_chain.chain_errors(RING, RING[3::20] + 0.1e-9)
    assert set(counts) == {20}
    assert errors == len(counts)


def test_no_fdiv_edge_counts_every_edge_that_the_ring_calls_for():
    counts, errors = vco_chain.chain_errors(RING, [])
    assert counts.size == 0
    assert errors == 4


def test_a_slow_ring_needs_one_fdiv_edge():
    _, errors = vco_chain.chain_errors(RING[:50], [])
    assert errors == 1
    counts, errors = vco_chain.chain_errors(RING[:50], [RING[20]])
    assert counts.size == 0
    assert errors == 0


def test_a_missed_fdiv_edge_is_caught():
    fdiv = np.delete(RING[3::40], 2) + 0.1e-9
    counts, errors = vco_chain.chain_errors(RING, fdiv)
    assert list(counts) == [40, 80, 40]
    assert errors == 1


def test_too_few_ring_cycles_fail():
    with pytest.raises(measure.MeasureError):
        vco_chain.chain_errors(RING[:40], [RING[20]])


def test_the_deck_fails_when_the_harness_loses_its_load(monkeypatch):
    monkeypatch.setattr(vco_harness, "harness", lambda band, vctrl: "vdd vdd 0 {vdd}\n")
    with pytest.raises(vco_harness.SimulationError):
        vco_chain.deck("", "", 0, 0.5, "x.data")


def test_the_deck_divides_by_40_and_meters_the_shifter():
    text = vco_chain.deck("* header", "* cells", 2, 0.3, "x.data")
    assert "xdiv out divrst 0 vdd 0 0 0 fdiv vdd 0 div" in text
    assert "xlvl ring ringq out vddl 0 lvlup" in text
    assert "cl out 0" not in text
    assert "vhold hold 0 0.3" in text


def test_a_garbled_data_file_fails(tmp_path):
    path = tmp_path / "x.data"
    path.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(vco_harness.SimulationError):
        vco_chain.point(path, 1.2)


def test_running_means_count_whole_ring_periods():
    t = np.linspace(0, 200e-9, 200001)
    ring = 0.25 + 0.25 * np.sin(2 * np.pi * 400e6 * t)
    current = 1e-3 + 1e-3 * np.sin(2 * np.pi * 400e6 * t + 0.3)
    frequency, mean = vco_harness.running_means(t, ring, current)
    assert frequency == pytest.approx(400e6, rel=1e-4)
    assert mean == pytest.approx(1e-3, rel=1e-3)
