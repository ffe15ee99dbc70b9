import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1] / "benches"), str(Path(__file__).resolve().parents[1] / "model")]
import startup  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_last_exit_of_a_settling_exponential():
    t = np.linspace(0, 5e-6, 5001)
    v = 0.9 * (1 - np.exp(-t / 0.5e-6))
    # within 2 % once exp(-t/tau) < 0.02, at tau ln 50
    assert startup.last_exit(t, v, 0.9, 0.02) == pytest.approx(0.5e-6 * np.log(50), abs=2e-9)


def test_last_exit_sees_an_overshoot_from_above_and_below():
    t = np.linspace(0, 4e-6, 4001)
    above = np.where(t < 2e-6, 1.0, 0.9)
    below = np.where(t < 3e-6, 0.8, 0.9)
    assert startup.last_exit(t, above, 0.9, 0.02) == pytest.approx(2e-6, abs=2e-9)
    assert startup.last_exit(t, below, 0.9, 0.02) == pytest.approx(3e-6, abs=2e-9)


def test_last_exit_fails_when_it_ends_outside():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        startup.last_exit(t, np.linspace(0, 1, 101), 0.5, 0.02)


def test_running_since_finds_the_last_start():
    t = np.arange(0, 3e-6, 50e-12)
    running = ((t > 0.5e-6) & (t < 1e-6)) | (t > 1.5e-6)
    out = np.where(running & (((t * 400e6) % 1) < 0.5), 1.2, 0.0)
    assert startup.running_since(t, out, 0.6, 403e6) == pytest.approx(1.5e-6, abs=3e-9)


def test_running_since_fails_on_a_stopped_ring():
    t = np.arange(0, 3e-6, 50e-12)
    out = np.where((t < 2e-6) & (((t * 400e6) % 1) < 0.5), 1.2, 0.0)
    with pytest.raises(MeasureError):
        startup.running_since(t, out, 0.6, 403e6)
