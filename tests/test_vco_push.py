import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import vco_harness  # noqa: E402
import vco_push  # noqa: E402


def test_steps_go_both_ways_inside_the_range():
    assert vco_push.supply_levels(1.2) == pytest.approx([1.2, 1.25, 1.15])


def test_steps_go_inward_at_the_ends_of_the_range():
    assert vco_push.supply_levels(1.08) == pytest.approx([1.08, 1.13])
    assert vco_push.supply_levels(1.32) == pytest.approx([1.32, 1.27])


def test_a_supply_outside_the_range_fails():
    with pytest.raises(ValueError):
        vco_push.supply_levels(1.37)
    with pytest.raises(ValueError):
        vco_push.supply_levels(1.03)


def test_ripple_stays_inside_the_range():
    assert vco_push.ripple_centre(1.2) == pytest.approx(1.2)
    assert vco_push.ripple_centre(1.08) == pytest.approx(1.10)
    assert vco_push.ripple_centre(1.32) == pytest.approx(1.30)
    with pytest.raises(ValueError):
        vco_push.ripple_centre(1.2, low=1.19, high=1.21)


def test_ring_level_is_the_mean_of_a_floating_swing():
    t = np.linspace(0, 200e-9, 20001)
    ring = 0.25 + 0.25 * np.sin(2 * np.pi * 400e6 * t)
    assert vco_harness.ring_level(t, ring) == pytest.approx(0.25, abs=2e-3)


def test_ring_level_fails_on_a_stopped_ring():
    t = np.linspace(0, 200e-9, 2001)
    with pytest.raises(vco_harness.SimulationError):
        vco_harness.ring_level(t, np.full_like(t, 0.45))
    with pytest.raises(vco_harness.SimulationError):
        vco_harness.ring_level(t[:10], np.zeros(10))
