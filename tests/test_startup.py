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


def test_moving_average_of_a_ripple_is_its_mean():
    t = np.linspace(0, 1e-6, 10001)
    v = 5e-6 + 1e-6 * np.sin(2 * np.pi * 50e6 * t)
    tm, mean = startup.moving_average(t, v, 100e-9)
    assert tm[0] == pytest.approx(100e-9)
    assert np.allclose(mean, 5e-6, rtol=1e-3)


def test_moving_average_follows_a_step_after_one_span():
    t = np.linspace(0, 1e-6, 10001)
    tm, mean = startup.moving_average(t, np.where(t < 0.5e-6, 0.0, 1.0), 100e-9)
    assert np.interp(0.55e-6, tm, mean) == pytest.approx(0.5, abs=1e-3)
    assert np.interp(0.65e-6, tm, mean) == pytest.approx(1.0, abs=1e-6)


def test_moving_average_needs_a_long_enough_waveform():
    with pytest.raises(MeasureError):
        startup.moving_average(np.linspace(0, 50e-9, 11), np.ones(11), 100e-9)
