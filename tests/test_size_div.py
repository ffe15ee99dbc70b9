import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "sizing"), str(ROOT / "model")]
import size_div  # noqa: E402
from measure import MeasureError  # noqa: E402


def clock(edges, stop, step=10e-12, width=0.5e-9, high=1.2):
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for edge in edges:
        v[(t >= edge) & (t < edge + width)] = high
    return t, v


# counts of the whole divider

def test_chain_counts_of_a_known_divider():
    fin_edges = 1e-9 * np.arange(1, 400)
    fdiv_edges = 1e-9 * np.array([20.2, 60.2, 101.2, 141.2])
    t, fin = clock(fin_edges, 400e-9)
    _, fdiv = clock(fdiv_edges, 400e-9, width=2e-9)
    first, counts = size_div.chain_counts(t, fin, fdiv, 1.2, 5.1e-9)
    # rises at 6..20 ns after the release at 5.1 ns
    assert first == 15
    assert list(counts) == [40, 41, 40]


def test_chain_counts_leave_out_fdiv_edges_before_the_release():
    fin_edges = 1e-9 * np.arange(1, 400)
    t, fin = clock(fin_edges, 400e-9)
    _, fdiv = clock(1e-9 * np.array([3.2, 20.2, 60.2, 101.2]), 400e-9, width=1e-9)
    first, counts = size_div.chain_counts(t, fin, fdiv, 1.2, 10.1e-9)
    assert first == 10
    assert list(counts) == [40, 41]


def test_chain_counts_need_three_fdiv_edges():
    t, fin = clock(1e-9 * np.arange(1, 100), 100e-9)
    _, fdiv = clock([20.2e-9, 60.2e-9], 100e-9)
    with pytest.raises(SystemExit):
        size_div.chain_counts(t, fin, fdiv, 1.2, 0.0)


def test_cell_counts_see_a_divide_by_three():
    fin_edges = 1e-9 * np.arange(1, 60)
    t, fin = clock(fin_edges, 60e-9)
    _, by_two = clock(fin_edges[::2] + 0.1e-9, 60e-9, width=1e-9)
    _, by_three = clock(fin_edges[::3] + 0.1e-9, 60e-9, width=1e-9)
    assert set(size_div.cell_counts(t, fin, by_two, 1.2)) == {2}
    assert set(size_div.cell_counts(t, fin, by_three, 1.2)) == {3}


def test_cell_counts_fail_on_a_garbled_waveform():
    t, fin = clock(1e-9 * np.arange(1, 60), 60e-9)
    with pytest.raises(MeasureError):
        size_div.cell_counts(t, fin, fin[:-1], 1.2)


# load rules

def rows(rises_ps, lows_mv):
    return [(length, 10e-6, low * 1e-3, rise * 1e-12) for length, rise, low in zip(size_div.LENGTHS, rises_ps, lows_mv)]


def test_xc_takes_the_shortest_load_within_its_low_level():
    found = rows([10] * 7, [116, 79, 59, 44, 32, 22, 17])
    assert size_div.choose("xc", found) == 0.25
    assert size_div.choose("xc", rows([10] * 7, [200] * 7)) is None


def test_a_ratioed_node_takes_the_longest_load_that_still_rises_in_time():
    budget = 0.5 / (2 * size_div.TARGET) * 1e12
    rises = [budget / 4, budget / 2, budget * 0.9, budget * 1.1, budget * 2, budget * 3, budget * 4]
    assert size_div.choose("xa", rows(rises, [10] * 7)) == 0.25
    assert size_div.choose("modout", rows(rises[::-1], [10] * 7)) == 1.0
    assert size_div.choose("xa", rows([budget * 2] * 7, [10] * 7)) is None


def test_the_cell_is_read_device_by_device():
    text = "xmcl xc fin vdd vdd sg13_lv_pmos w=0.15u l=0.25u ng=1\nxmmn modout xc vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1\ncwxc xc vss 0.5f\n"
    cell = size_div.devices(text)
    assert cell["xmcl"] == {"drain": "xc", "gate": "fin", "source": "vdd", "kind": "pmos", "w": 0.15, "l": 0.25}
    assert cell["xmmn"]["gate"] == "xc"
    assert size_div.wires(text) == {"xc": pytest.approx(0.5e-15)}
    with pytest.raises(SystemExit):
        size_div.devices("rxc xc vss 1k\n")
