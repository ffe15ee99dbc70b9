import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def square(frequency, duty, stop, high=1.2, step=20e-12, delay=0.0):
    t = np.arange(0, stop, step)
    cycle = ((t - delay) * frequency) % 1.0
    return t, np.where((t >= delay) & (cycle < duty), high, 0.0)


def sine(frequency, stop, step=10e-12):
    t = np.arange(0, stop, step)
    return t, 0.6 + 0.3 * np.sin(2 * np.pi * frequency * t)


# crossings

def test_rising_edges_of_a_sine_fall_on_the_period():
    t, v = sine(403e6, 100e-9)
    edges = measure.crossings(t, v, 0.6, "rise")
    assert np.allclose(np.diff(edges), 1 / 403e6, rtol=1e-4)
    assert edges[0] == pytest.approx(1 / 403e6, rel=1e-3)


def test_rising_and_falling_edges_are_told_apart():
    t, v = square(10e6, 0.3, 1e-6, delay=5e-9)
    rise = measure.crossings(t, v, 0.6, "rise")
    fall = measure.crossings(t, v, 0.6, "fall")
    assert rise[0] == pytest.approx(5e-9, abs=20e-12)
    assert fall[0] - rise[0] == pytest.approx(30e-9, abs=40e-12)


def test_an_unknown_edge_fails():
    t, v = sine(1e6, 1e-6)
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.6, "both")


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
])
def test_a_garbled_waveform_fails(t, v):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5)


# frequency

def test_mean_frequency_of_a_known_clock():
    t, v = square(403e6, 0.5, 3e-6)
    edges = measure.crossings(t, v, 0.6)
    assert measure.mean_frequency(edges, 1e-6, 2.5e-6) == pytest.approx(403e6, rel=1e-5)


def test_mean_frequency_sees_a_factor_of_two():
    t, v = square(201.5e6, 0.5, 3e-6)
    edges = measure.crossings(t, v, 0.6)
    assert measure.mean_frequency(edges, 1e-6, 2.5e-6) == pytest.approx(201.5e6, rel=1e-5)


def test_mean_frequency_outside_the_edges_fails():
    edges = np.arange(10) * 1e-9
    with pytest.raises(MeasureError):
        measure.mean_frequency(edges, 0, 20e-9)
    with pytest.raises(MeasureError):
        measure.mean_frequency(edges, 5e-9, 2e-9)


def test_sliding_frequency_follows_a_step():
    first = np.arange(0, 2e-6, 1 / 400e6)
    second = first[-1] + np.arange(1, 1000) / 406e6
    edges = np.concatenate([first, second])
    marks = np.arange(0, 4.4e-6, 100e-9)
    ends, frequency = measure.sliding_frequency(edges, marks, 16)
    assert ends[0] == pytest.approx(1.6e-6)
    assert frequency[0] == pytest.approx(400e6, rel=1e-3)
    assert frequency[-1] == pytest.approx(406e6, rel=1e-3)


def test_sliding_frequency_needs_enough_marks():
    with pytest.raises(MeasureError):
        measure.sliding_frequency(np.arange(100) * 1e-9, np.arange(16) * 1e-8, 16)


# lock time

def test_lock_time_is_the_last_exit_interpolated():
    times = np.arange(10) * 1e-7
    frequency = 403e6 * np.array([1.01, 1.0, 1.003, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    # 0.3 % at 2e-7, inside at 3e-7: the band edge 0.2 % is a third of the way
    assert measure.lock_time(times, frequency, 403e6, 0.002) == pytest.approx(2e-7 + 1e-7 / 3)


def test_lock_time_takes_the_later_of_two_excursions_in_either_order():
    times = np.arange(10) * 1e-7
    big_first = 403e6 * np.array([1.05, 1.0, 1.0, 1.0, 0.995, 1.0, 1.0, 1.0, 1.0, 1.0])
    small_first = 403e6 * np.array([1.0, 0.995, 1.0, 1.0, 1.05, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert measure.lock_time(times, big_first, 403e6, 0.002) == pytest.approx(4e-7 + 0.6 * 1e-7)
    assert measure.lock_time(times, small_first, 403e6, 0.002) == pytest.approx(4e-7 + 48 / 50 * 1e-7)


def test_lock_time_sees_a_low_frequency_as_well_as_a_high_one():
    times = np.arange(6) * 1e-7
    low = 403e6 * np.array([1.0, 1.0, 0.99, 1.0, 1.0, 1.0])
    assert measure.lock_time(times, low, 403e6, 0.002) > 2e-7


def test_lock_time_without_a_lock_fails():
    times = np.arange(5) * 1e-7
    with pytest.raises(MeasureError):
        measure.lock_time(times, 403e6 * np.array([1.0, 1.0, 1.0, 1.0, 1.01]), 403e6, 0.002)
    with pytest.raises(MeasureError):
        measure.lock_time(times, [403e6] * 4, 403e6, 0.002)


def test_lock_time_of_a_run_always_locked_is_its_first_sample():
    times = 1e-6 + np.arange(5) * 1e-7
    assert measure.lock_time(times, [403e6] * 5, 403e6, 0.002) == pytest.approx(1e-6)


# divide check

def test_edge_counts_of_a_known_divider():
    fast = np.arange(0, 2000) * 1.0
    slow = np.array([0.5, 40.5, 81.5, 121.5])
    counts = measure.edge_counts(fast, slow)
    assert list(counts) == [40, 41, 40]
    assert list(measure.divide_errors(counts, [40, 41, 40])) == []
    assert list(measure.divide_errors(counts, [40, 40, 41])) == [1, 2]


def test_edge_counts_need_the_fast_clock_over_every_period():
    with pytest.raises(MeasureError):
        measure.edge_counts(np.arange(10, 100) * 1.0, np.array([0.5, 40.5]))
    with pytest.raises(MeasureError):
        measure.divide_errors([40, 41], [40])


def test_bits_read_the_most_significant_first():
    t = np.array([0.0, 1.0])
    levels = [np.array([1.2, 1.2]), np.array([0.0, 0.0]), np.array([0.0, 1.2])]
    assert list(measure.bits(t, levels, [0.0, 1.0], 0.6)) == [4, 5]


def test_resting_levels_see_a_droop_and_leave_out_the_edges():
    t = np.linspace(0, 100e-9, 10001)
    clock = np.array([10e-9, 50e-9])
    # high from 10 ns drooping 5 mV/ns, low from 50 ns creeping up 2 mV/ns
    v = np.where(t < 10e-9, 0.0, np.where(t < 50e-9, 1.2 - 5e6 * (t - 10e-9), 2e6 * (t - 50e-9)))
    high, low = measure.resting_levels(t, v, clock, 0.6, 1e-9, 0.0)
    assert high == pytest.approx(1.0, abs=1e-3)
    assert low == pytest.approx(0.1, abs=1e-3)
    # a glitch within the settling time after an edge is not a level
    glitch = v.copy()
    glitch[(t > 50e-9) & (t < 50.5e-9)] = 0.55
    assert measure.resting_levels(t, glitch, clock, 0.6, 1e-9, 0.0)[1] == pytest.approx(0.1, abs=1e-3)
    assert measure.resting_levels(t, glitch, clock, 0.6, 0.2e-9, 0.0)[1] == pytest.approx(0.55)


def test_resting_levels_of_a_node_that_never_falls():
    t = np.linspace(0, 10e-9, 101)
    high, low = measure.resting_levels(t, np.full(101, 1.1), [1e-9], 0.6, 1e-9, 0.0)
    assert high == pytest.approx(1.1) and low is None


def test_resting_levels_fail_on_garbled_input():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.resting_levels(t, np.ones(101), [5e-9, 2e-9], 0.6, 1e-9, 0.0)
    with pytest.raises(MeasureError):
        measure.resting_levels(t, np.ones(100), [5e-9], 0.6, 1e-9, 0.0)
    with pytest.raises(MeasureError):
        measure.resting_levels(t, np.ones(101), [5e-9], 0.6, 1e-9, 20e-9)
    with pytest.raises(MeasureError):
        measure.resting_levels(t, np.ones(101), [5e-9], 0.6, 0.0, 0.0)


# power

def test_mean_power_of_a_known_current():
    t = np.linspace(0, 1e-6, 1001)
    current = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 10e6 * t)
    assert measure.mean_power(t, current, 1.2, 0, 1e-6) == pytest.approx(1.2e-3, rel=1e-4)
    assert measure.mean_power(t, 2 * current, 1.2, 0, 1e-6) == pytest.approx(2.4e-3, rel=1e-4)


def test_mean_power_outside_the_waveform_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.mean_power(t, np.ones(11), 1.2, 0, 2e-6)


# supply pushing

def test_cycle_frequency_of_a_known_clock():
    t, v = sine(400e6, 200e-9)
    mid, frequency = measure.cycle_frequency(t, v, 0.6, 10e-9, 190e-9)
    assert np.allclose(frequency, 400e6, rtol=1e-3)
    assert np.all(np.diff(mid) > 0)


def test_ring_frequency_needs_a_running_ring():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        measure.ring_frequency(t, np.zeros_like(t), 0.45, 0, 100e-9)


def test_fm_amplitude_of_a_known_modulation():
    times = np.linspace(0, 1e-6, 400)
    frequency = 400e6 + 2e6 * np.sin(2 * np.pi * 2e6 * times + 0.7)
    assert measure.fm_amplitude(times, frequency, 2e6) == pytest.approx(2e6, rel=1e-6)
    assert measure.fm_amplitude(times, 400e6 + 1e6 * np.sin(2 * np.pi * 2e6 * times), 2e6) == pytest.approx(1e6, rel=1e-6)


def test_fm_amplitude_ignores_another_rate():
    times = np.linspace(0, 1e-6, 400)
    frequency = 400e6 + 2e6 * np.sin(2 * np.pi * 4e6 * times)
    assert measure.fm_amplitude(times, frequency, 2e6) < 2e4


def test_fm_amplitude_fails_on_too_little_data():
    with pytest.raises(MeasureError):
        measure.fm_amplitude([0.0, 1e-9], [1.0, 2.0], 2e6)
    with pytest.raises(MeasureError):
        measure.fm_amplitude(np.linspace(0, 1e-9, 20), np.ones(20), 2e6)


# stability

def two_pole(frequency, dc_gain=1000.0, first=1e3, second=1e6):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(0, 9, 2000)
    ugf, margin = measure.phase_margin(frequency, two_pole(frequency))
    # |T| = 1 near 786 kHz; margin = 180 - atan(ugf/1k) - atan(ugf/1M)
    expected = 180 - np.degrees(np.arctan(ugf / 1e3) + np.arctan(ugf / 1e6))
    assert ugf == pytest.approx(786e3, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.2)
    assert margin == pytest.approx(51.9, abs=0.5)


def test_phase_margin_sees_a_lower_second_pole():
    frequency = np.logspace(0, 9, 2000)
    _, wide = measure.phase_margin(frequency, two_pole(frequency, second=2e6))
    _, narrow = measure.phase_margin(frequency, two_pole(frequency, second=0.5e6))
    assert wide > 60 and narrow < 40


def test_phase_margin_fails_without_a_crossing():
    frequency = np.logspace(0, 3, 50)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, two_pole(frequency))
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, 0.5 * np.ones(50))
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency[::-1], two_pole(frequency))


def test_tian_loop_gain_reduces_to_either_injection_when_the_other_is_ideal():
    t = np.array([10 + 2j, 0.5 - 1j])
    # a current run whose probe current tends to -1 makes Ti unbounded, so T equals Tv
    assert np.allclose(measure.tian_loop_gain(-t, np.ones(2), -np.ones(2) + 1e-12), t, rtol=1e-6)
    # and the formula is symmetric in its two ratios
    tv, ti = 2.0, 3.0
    i_probe = -ti / (1 + ti)
    assert measure.tian_loop_gain(-tv, 1.0, i_probe) == pytest.approx((tv * ti - 1) / (tv + ti + 2))
    assert measure.tian_loop_gain(-ti, 1.0, -tv / (1 + tv)) == pytest.approx((tv * ti - 1) / (tv + ti + 2))


def test_tian_loop_gain_of_an_amplifier_loaded_on_both_sides():
    # unilateral gain A behind Zo driving Zi, probed between them: the return ratio is A Zi / (Zi + Zo)
    gain, z_in, z_out = 40 * np.exp(-1.2j), 1e3 * (1 - 0.5j), 300 + 200j
    v_load = -1 / (1 + gain + z_out / z_in)
    v_driver = v_load + 1
    v_shorted = 1 / (1 / z_in + (gain + 1) / z_out)
    i_probe = v_shorted / z_in - 1
    expected = gain * z_in / (z_in + z_out)
    assert measure.tian_loop_gain(v_driver, v_load, i_probe) == pytest.approx(expected, rel=1e-9)
    # the voltage run alone reads high here, since Zo is not small against Zi
    assert abs(-v_driver / v_load) > 1.1 * abs(expected)


# closed-loop peaking

def second_order(frequency, natural, damping, dc=1.0):
    s = 1j * frequency / natural
    return dc / (1 + 2 * damping * s + s**2)


def test_peaking_of_a_second_order_response():
    frequency = np.logspace(3, 9, 4000)
    peak, at = measure.peaking(frequency, second_order(frequency, 3e6, 0.3, dc=-1.32))
    # 1 / (2 z sqrt(1 - z^2)) = 4.85 db at fn sqrt(1 - 2 z^2)
    assert peak == pytest.approx(4.85, abs=0.02)
    assert at == pytest.approx(3e6 * np.sqrt(1 - 2 * 0.3**2), rel=0.01)


def bump(frequency, centre, damping):
    # flat at both ends, 0.7 / damping at the centre
    s = 1j * frequency / centre
    return (1 + 1.4 * s + s**2) / (1 + 2 * damping * s + s**2)


def test_peaking_takes_the_larger_of_two_in_either_order():
    frequency = np.logspace(3, 10, 6000)
    for low, high in ((0.2, 0.4), (0.4, 0.2)):
        peak, at = measure.peaking(frequency, bump(frequency, 1e6, low) * bump(frequency, 1e8, high))
        assert peak == pytest.approx(20 * np.log10(0.7 / 0.2), abs=0.05)
        assert at == pytest.approx(1e6 if low == 0.2 else 1e8, rel=0.02)


def test_peaking_of_a_first_order_response_is_zero():
    frequency = np.logspace(3, 9, 100)
    peak, at = measure.peaking(frequency, 1 / (1 + 1j * frequency / 1e6))
    assert peak == 0.0 and at == frequency[0]


def test_peaking_fails_on_garbled_input():
    frequency = np.logspace(3, 9, 100)
    response = second_order(frequency, 3e6, 0.3)
    with pytest.raises(MeasureError):
        measure.peaking(frequency[::-1], response)
    with pytest.raises(MeasureError):
        measure.peaking(frequency[:-1], response)
    with pytest.raises(MeasureError):
        measure.peaking(frequency, np.where(frequency > 1e6, np.nan, response))
    with pytest.raises(MeasureError):
        measure.peaking(frequency, response * (frequency > 1e4))
    with pytest.raises(MeasureError):
        measure.peaking([], [])


def test_a_period_mean_weighs_time_not_samples():
    # a 10 % pulse in each 1 ns period, sampled 50 times inside it and 5 times outside
    t, v = [], []
    for k in range(20):
        inside = k * 1e-9 + np.linspace(0, 0.1e-9, 50, endpoint=False)
        outside = k * 1e-9 + np.linspace(0.1e-9, 0.999e-9, 5)
        t += list(inside) + list(outside)
        v += [1.0] * 50 + [0.0] * 5
    t, v = np.array(t), np.array(v)
    edges = np.arange(2, 19) * 1e-9
    assert measure.period_mean(t, v, edges) == pytest.approx(0.1, rel=0.02)
    assert np.mean(v) > 0.8


def test_a_period_mean_needs_a_whole_period_inside_the_waveform():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.period_mean(t, np.ones_like(t), [2e-9])
    with pytest.raises(measure.MeasureError):
        measure.period_mean(t, np.ones_like(t), [2e-9, 12e-9])
    with pytest.raises(measure.MeasureError):
        measure.period_mean(t, np.ones_like(t), [5e-9, 2e-9])
