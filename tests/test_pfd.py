import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]
import measure  # noqa: E402
import pfd  # noqa: E402
from measure import MeasureError  # noqa: E402


def pulse(start, width, stop=100e-9, step=10e-12, high=1.2):
    t = np.arange(0, stop, step)
    return t, np.where((t >= start) & (t < start + width), high, 0.0)


# pulse width

def test_width_of_a_known_pulse():
    t, v = pulse(20e-9, 300e-12)
    assert measure.pulse_width(t, v, 0.6, 10e-9, 90e-9) == pytest.approx(300e-12, abs=15e-12)


def test_width_sees_a_factor_of_two():
    t, v = pulse(20e-9, 600e-12)
    assert measure.pulse_width(t, v, 0.6, 10e-9, 90e-9) == pytest.approx(600e-12, abs=15e-12)


def test_two_pulses_in_the_window_fail():
    t, v = pulse(20e-9, 300e-12)
    v = v + pulse(50e-9, 300e-12)[1]
    with pytest.raises(MeasureError):
        measure.pulse_width(t, v, 0.6, 10e-9, 90e-9)


def test_no_pulse_or_a_pulse_cut_by_the_window_fails():
    t, v = pulse(20e-9, 300e-12)
    with pytest.raises(MeasureError):
        measure.pulse_width(t, np.zeros_like(v), 0.6, 10e-9, 90e-9)
    with pytest.raises(MeasureError):
        measure.pulse_width(t, v, 0.6, 20.1e-9, 90e-9)


# charge

def test_integral_of_a_known_current_pulse_and_its_sign():
    t, v = pulse(20e-9, 2e-9, high=50e-6)
    assert measure.integral(t, v, 10e-9, 90e-9) == pytest.approx(100e-15, rel=0.02)
    assert measure.integral(t, -v, 10e-9, 90e-9) == pytest.approx(-100e-15, rel=0.02)


def test_integral_outside_the_waveform_fails():
    t, v = pulse(20e-9, 2e-9)
    with pytest.raises(MeasureError):
        measure.integral(t, v, 10e-9, 200e-9)


def test_garbled_current_fails():
    t, v = pulse(20e-9, 2e-9)
    v[5] = np.nan
    with pytest.raises(MeasureError):
        measure.integral(t, v, 10e-9, 90e-9)


# bench figures

def test_a_positive_lead_puts_ref_first():
    ref = pfd.edges((2, -3), "ref")
    fdiv = pfd.edges((2, -3), "fdiv")
    assert fdiv[0] - ref[0] == pytest.approx(2e-9)
    assert ref[1] - fdiv[1] == pytest.approx(3e-9)


def test_summary_counts_charge_against_the_lead_in_both_orders():
    rows = [(0, 300e-12, 320e-12, -5e-15), (1, 1.3e-9, 300e-12, 40e-15), (-1, 300e-12, 1.3e-9, 45e-15)]
    values, wrong = pfd.summary(rows)
    assert wrong == [-1]
    assert values["sign_errors"] == 1
    assert values["width_difference_ps"] == pytest.approx(20)
    assert values["reset_ps"] == pytest.approx([300, 300, 300])
    flipped = [(0, 320e-12, 300e-12, -5e-15), (1, 1.3e-9, 300e-12, -40e-15), (-1, 300e-12, 1.3e-9, -45e-15)]
    values, wrong = pfd.summary(flipped)
    assert wrong == [1]
    assert values["width_difference_ps"] == pytest.approx(20)


def test_sign_is_judged_from_the_smallest_lead_on():
    rows = [(0, 300e-12, 300e-12, 3e-15), (-0.05, 300e-12, 350e-12, 1e-15), (-0.1, 300e-12, 400e-12, 1e-15)]
    values, wrong = pfd.summary(rows)
    assert wrong == [-0.1]
    assert values["zero_lead_charge_fc"] == pytest.approx(3)


def test_summary_without_a_zero_lead_fails():
    with pytest.raises(MeasureError):
        pfd.summary([(1, 1.3e-9, 300e-12, 40e-15)])
