import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import vco_ref_start  # noqa: E402
from measure import MeasureError  # noqa: E402


def single(gp, op=0.43, slope=-2e-4):
    # pushes up below op and pulls down above it, as a working loop does
    return slope * (gp - op)


def test_one_stable_point_where_the_current_falls_through_zero():
    gp = np.linspace(0, 0.9, 1801)
    found = vco_ref_start.equilibria(gp, single(gp))
    assert len(found) == 1
    assert found[0][0] == pytest.approx(0.43, abs=1e-6)
    assert found[0][1] is True


def test_a_rising_zero_is_unstable():
    gp = np.linspace(0, 0.9, 1801)
    found = vco_ref_start.equilibria(gp, -single(gp))
    assert [kind for _, kind in found] == [False]


def test_a_second_state_gives_three_zeros_in_either_order():
    gp = np.linspace(0, 0.9, 901)
    # stable at 0.3, unstable at 0.6, stable at 0.8: a start-up that lets go too early
    push = -(gp - 0.3) * (gp - 0.6) * (gp - 0.8)
    for order in (slice(None), slice(None, None, -1)):
        found = vco_ref_start.equilibria(gp[order], push[order])
        assert [round(at, 4) for at, _ in found] == [0.3, 0.6, 0.8]
        assert [kind for _, kind in found] == [True, False, True]


def test_weakest_pull_is_the_smallest_pull_down_above_the_point_in_either_order():
    gp = np.linspace(0, 0.9, 901)
    push = np.where(gp < 0.5, 1e-6, -2e-6)
    push[gp > 0.7] = -5e-7
    for order in (slice(None), slice(None, None, -1)):
        pull, at = vco_ref_start.weakest_pull(gp[order], push[order], 0.55)
        assert pull == pytest.approx(5e-7)
        assert at > 0.7


def test_figures_take_the_most_zeros_and_the_weakest_pull_over_the_sweeps():
    gp = np.linspace(0, 0.9, 1801)
    ix = 20e-6 * (0.9 - gp)
    strong = (gp, single(gp, 0.43, -4e-4), ix)
    weak = (gp, single(gp, 0.25, -1e-4), ix)
    most, pull, current = vco_ref_start.figures({0.6: weak, 0.9: strong})
    assert most == 1
    # weakest just above 0.25 + 0.05 in the weak sweep: 1e-4 * 0.05
    assert pull == pytest.approx(5e-6, rel=0.02)
    assert current == pytest.approx(20e-6 * 0.47, rel=1e-3)


def test_a_loop_without_an_operating_point_fails():
    gp = np.linspace(0, 0.9, 91)
    with pytest.raises(MeasureError):
        vco_ref_start.figures({0.9: (gp, np.full_like(gp, -1e-6), gp)})


def test_missing_or_garbled_sweeps_fail(tmp_path):
    with pytest.raises(MeasureError):
        vco_ref_start.read_sweep(tmp_path / "none.data")
    short = tmp_path / "short.data"
    short.write_text("0 1 0\n" * 20)
    with pytest.raises(MeasureError):
        vco_ref_start.read_sweep(short)
    gp = np.linspace(0, 0.9, 91)
    push = single(gp)
    push[40] = np.nan
    with pytest.raises(MeasureError):
        vco_ref_start.equilibria(gp, push)
    with pytest.raises(MeasureError):
        vco_ref_start.figures({0.6: (gp, single(gp), gp)})
