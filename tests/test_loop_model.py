import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]
import linear_loop  # noqa: E402
import modulator  # noqa: E402
import spur  # noqa: E402
import timeloop  # noqa: E402

CARRIER = 403e6


# jitter

def test_flat_phase_noise_integrates_over_both_sidebands():
    f = np.geomspace(1e3, 1e8, 51)
    level = 1e-10
    expected = np.sqrt(2 * level * (10e6 - 10e3)) / (2 * np.pi * CARRIER)
    assert linear_loop.rms_jitter(f, np.full_like(f, level), CARRIER) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(17.65e-12, rel=1e-3)


def test_falling_phase_noise_integrates_as_one_over_f():
    f = np.geomspace(1e4, 1e7, 7)
    scale = 100.0
    expected = np.sqrt(2 * scale * (1 / 10e3 - 1 / 10e6)) / (2 * np.pi * CARRIER)
    assert linear_loop.rms_jitter(f, scale / f ** 2, CARRIER) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(55.8e-12, rel=1e-3)


def test_jitter_needs_offsets_that_span_the_band():
    f = np.geomspace(2e4, 1e7, 20)
    with pytest.raises(linear_loop.LoopError):
        linear_loop.rms_jitter(f, np.full_like(f, 1e-10), CARRIER)


def test_jitter_fails_on_a_garbled_record():
    f = np.geomspace(1e3, 1e8, 20)
    level = np.full_like(f, 1e-10)
    level[3] = np.nan
    with pytest.raises(linear_loop.LoopError):
        linear_loop.rms_jitter(f, level, CARRIER)
    with pytest.raises(linear_loop.LoopError):
        linear_loop.rms_jitter(f[::-1], np.full_like(f, 1e-10), CARRIER)
    with pytest.raises(linear_loop.LoopError):
        linear_loop.rms_jitter(f, level[:-1], CARRIER)


# quantization

def test_mash_level_at_one_megahertz():
    # (2 pi)^2 / (12 * 10 MHz) * (2 sin(0.1 pi))^4 = 3.2899e-7 * 0.14590
    assert linear_loop.mash_output_l(1e6, 10e6) == pytest.approx(4.800e-8, rel=1e-3)
    assert linear_loop.dbc(linear_loop.mash_output_l(1e6, 10e6)) == pytest.approx(-73.19, abs=0.01)


def test_mash_at_the_divider_is_the_output_over_n_squared():
    f = np.array([1e5, 1e6])
    assert linear_loop.mash_divider_l(f, 10e6, 40.3) * 40.3 ** 2 == pytest.approx(linear_loop.mash_output_l(f, 10e6))


def test_mash_through_a_fast_loop_keeps_its_level_in_band():
    fast = linear_loop.Loop(icp=1e-3, r=1e3, c1=1e-9, c2=1e-11, kvco=1e9, n=40.3, fref=10e6, delay=0)
    f = 1e3
    out = linear_loop.mash_divider_l(f, 10e6, 40.3) * np.abs(fast.from_divider(f)) ** 2
    assert out == pytest.approx(linear_loop.mash_output_l(f, 10e6), rel=1e-3)


# conversions

def test_a_negative_density_fails():
    with pytest.raises(linear_loop.LoopError):
        linear_loop.current_to_l(np.array([1e-12, -1e-12]), 1.0)


# margins

def optimal_loop(delay):
    """A loop whose crossover sits at the geometric mean of its zero and pole, where the margin is
    atan(sqrt(b)) - atan(1/sqrt(b)) with b = 1 + C1/C2."""
    r, c1, c2, kvco, n = 20e3, 100e-12, 10e-12, 200e6, 40.0
    tz = r * c1
    tp = r * c1 * c2 / (c1 + c2)
    wc = 1 / np.sqrt(tz * tp)
    lift = abs(1 + 1j * wc * tz) / abs(1 + 1j * wc * tp)
    icp = n * (c1 + c2) * wc ** 2 / (kvco * lift)
    b = 1 + c1 / c2
    pm = np.degrees(np.arctan(np.sqrt(b)) - np.arctan(1 / np.sqrt(b)))
    return linear_loop.Loop(icp, r, c1, c2, kvco, n, 10e6, delay=delay), wc / (2 * np.pi), pm


def test_margin_of_a_loop_with_a_closed_form():
    model, crossover, pm = optimal_loop(0.0)
    found_crossover, found_pm = model.margin()
    assert found_crossover == pytest.approx(crossover, rel=1e-4)
    assert found_pm == pytest.approx(pm, abs=0.01)
    assert pm == pytest.approx(56.44, abs=0.01)


def test_sampling_delay_takes_its_phase_at_crossover():
    model, crossover, pm = optimal_loop(50e-9)
    found_crossover, found_pm = model.margin()
    assert found_crossover == pytest.approx(crossover, rel=1e-4)
    assert found_pm == pytest.approx(pm - 360 * crossover * 50e-9, abs=0.02)


def test_exact_loop_gain_is_one_at_the_crossover():
    model, crossover, _ = optimal_loop(50e-9)
    assert abs(model.open_loop(crossover)) == pytest.approx(1, rel=1e-9)


def test_noise_transfers_at_their_limits():
    model, crossover, _ = optimal_loop(50e-9)
    low, high = crossover / 1e3, crossover * 1e3
    assert abs(model.from_divider(low)) == pytest.approx(40.0, rel=1e-3)
    assert abs(model.from_divider(high)) < 0.01
    assert abs(model.from_vco(low)) < 1e-4
    assert abs(model.from_vco(high)) == pytest.approx(1, rel=1e-3)
    assert abs(model.from_pump(low)) == pytest.approx(2 * np.pi / model.icp * 40.0, rel=1e-3)


def test_a_loop_needs_positive_parts():
    with pytest.raises(linear_loop.LoopError):
        linear_loop.Loop(5e-6, -1, 1e-10, 1e-11, 1e8, 40, 1e7)


# spur

def test_largest_tone_of_a_phase_record():
    fref = 10e6
    k = np.arange(1 << 14)
    tone = 0.01 * np.sin(2 * np.pi * 64 * k / k.size)
    level, offset = spur.largest_spur(tone, fref)
    assert level == pytest.approx(20 * np.log10(0.005), abs=0.01)
    assert offset == pytest.approx(64 * fref / k.size)


def test_largest_tone_is_picked_in_either_order():
    k = np.arange(1 << 14)
    small = 0.001 * np.sin(2 * np.pi * 64 * k / k.size)
    large = 0.004 * np.sin(2 * np.pi * 640 * k / k.size)
    for first, second, at in ((small, large, 640), (large, small, 640)):
        level, offset = spur.largest_spur(first + second, 1.0)
        assert level == pytest.approx(20 * np.log10(0.002), abs=0.01)
        assert offset == pytest.approx(at / k.size)
    level, offset = spur.largest_spur(0.004 * np.sin(2 * np.pi * 64 * k / k.size)
                                      + 0.001 * np.sin(2 * np.pi * 640 * k / k.size), 1.0)
    assert offset == pytest.approx(64 / k.size)


def test_charge_table_keeps_the_offset_and_drops_a_drift():
    leads = [0.0, 1e-9, 0.0, -1e-9, 0.0, 2e-9, 0.0, -2e-9, 0.0]
    up, down, offset, drift = 5e-6, 4e-6, -2e-16, 1e-17
    charges = [offset + drift * k + (up * lead if lead > 0 else down * lead) for k, lead in enumerate(leads)]
    points, values = spur.charge_table(leads, charges)
    assert points == pytest.approx([-2e-9, -1e-9, 0.0, 1e-9, 2e-9])
    base = offset + 4 * drift
    assert values == pytest.approx([-8e-15 + base, -4e-15 + base, base, 5e-15 + base, 10e-15 + base], abs=1e-19)


def test_charge_table_needs_zero_leads_around_each_lead():
    with pytest.raises(spur.SpurError):
        spur.charge_table([0.0, 1e-9, -1e-9, 0.0], [0, 1e-15, -1e-15, 0])
    with pytest.raises(spur.SpurError):
        spur.charge_table([0.0, 1e-9, 0.0], [0, np.nan, 0])


def test_charge_beyond_the_table_follows_the_end_slopes():
    points = np.array([-1e-9, 0.0, 1e-9])
    values = np.array([-4e-15, 0.0, 5e-15])
    assert spur.charge_at(3e-9, points, values) == pytest.approx(15e-15)
    assert spur.charge_at(-2e-9, points, values) == pytest.approx(-8e-15)
    assert spur.charge_at(0.5e-9, points, values) == pytest.approx(2.5e-15)


def test_a_pump_offset_settles_at_the_lead_that_cancels_it():
    points = np.array([-5e-9, 0.0, 5e-9])
    values = np.array([-25e-15 - 1e-15, -1e-15, 25e-15 - 1e-15])
    ratios = np.full(20000, 40.0)
    phase = spur.output_phase(ratios, points, values, 43.2e3, 130e-12, 8.1e-12, 170e6, 10e6)
    lead = -phase[-1] / (2 * np.pi) / (40 * 10e6)
    assert lead == pytest.approx(0.2e-9, rel=1e-3)


def test_cycle_model_follows_the_time_stepped_loop():
    fref, period = 10e6, 1e-7
    r, c1, c2, kvco, icp = 43.2e3, 130e-12, 8.1e-12, 170e6, 5e-6
    count = 400
    ratios = np.array(modulator.ratios(40, 1024, 524288, count), dtype=float)
    carrier = ratios.mean() * fref
    edges, _ = timeloop.run(lambda v: carrier + kvco * (v - 0.5), lambda v: icp, lambda v: icp,
                            timeloop.Filter(r, c1, c2), ratios, period * np.arange(1, count + 2), 0.0, 0.5, 0.5, 0,
                            (count - 5) * period)
    times = period * np.arange(1, count - 10)
    stepped = 2 * np.pi * (np.interp(times, edges, np.arange(1, edges.size + 1)) - carrier * times)
    points = np.array([-5e-9, 0.0, 5e-9])
    cycled = spur.output_phase(ratios, points, icp * points, r, c1, c2, kvco, fref)[:times.size]
    assert np.std(stepped) > 0.5
    assert np.std(stepped - cycled) < 0.01 * np.std(stepped)
