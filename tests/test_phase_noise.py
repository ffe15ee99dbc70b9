import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import phase_noise  # noqa: E402
from measure import MeasureError  # noqa: E402


def raw_text(names, rows):
    lines = ["Title: * test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(rows):
        lines.append(f" {k}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


# FM conversion

def test_one_hertz_per_root_hertz_at_1_mhz_is_minus_123_dbc():
    # K i = 1e11 Hz/A x 10 pA = 1 Hz/sqrt(Hz): S_phi = 1e-12 rad^2/Hz, L = S_phi / 2
    level = phase_noise.fm_phase_noise([1e6], [1e-11], 1e11)
    assert level[0] == pytest.approx(10 * np.log10(0.5e-12), abs=1e-6)
    assert level[0] == pytest.approx(-123.01, abs=0.01)


def test_fm_noise_falls_20_db_a_decade_and_doubles_with_the_current():
    level = phase_noise.fm_phase_noise([1e5, 1e6], [1e-11, 1e-11], 1e11)
    assert level[0] - level[1] == pytest.approx(20.0, abs=1e-9)
    louder = phase_noise.fm_phase_noise([1e6], [2e-11], 1e11)
    assert louder[0] - level[1] == pytest.approx(6.02, abs=0.01)


def test_the_gain_sign_does_not_matter_but_the_level_is_below_the_carrier():
    up = phase_noise.fm_phase_noise([1e6], [1e-11], 1e11)
    down = phase_noise.fm_phase_noise([1e6], [1e-11], -1e11)
    assert up[0] == pytest.approx(down[0])
    assert up[0] < 0


def test_fm_conversion_fails_on_bad_input():
    with pytest.raises(MeasureError):
        phase_noise.fm_phase_noise([1e6, 2e6], [1e-11], 1e11)
    with pytest.raises(MeasureError):
        phase_noise.fm_phase_noise([0.0], [1e-11], 1e11)
    with pytest.raises(MeasureError):
        phase_noise.fm_phase_noise([1e6], [np.nan], 1e11)


# impulse sensitivity

def test_a_constant_sensitivity_gives_the_plain_fm_gain():
    # a late shift of 1 ps for 1 fC at every phase is -1e3 s/C: gain f0 |h| for white and slow noise alike
    phases = np.arange(16) / 16
    white, slow = phase_noise.isf_gains(phases, np.full(16, 1e-12), 1e-15, 400e6)
    assert white == pytest.approx(4e11)
    assert slow == pytest.approx(-4e11)


def test_a_symmetric_sensitivity_upconverts_no_slow_noise():
    phases = np.arange(16) / 16
    shifts = 1e-12 * np.sin(2 * np.pi * phases)
    white, slow = phase_noise.isf_gains(phases, shifts, 1e-15, 400e6)
    assert white == pytest.approx(4e11 / np.sqrt(2), rel=1e-9)
    assert slow == pytest.approx(0.0, abs=1e-3)


def test_uneven_phases_are_weighted_by_the_cycle_they_stand_for():
    phases = np.array([0.0, 0.1, 0.2, 0.5])
    weights = phase_noise.cycle_weights(phases)
    assert weights == pytest.approx([0.3, 0.1, 0.2, 0.4])
    assert phase_noise.cycle_weights(phases[::-1]) == pytest.approx([0.4, 0.2, 0.1, 0.3])


def test_device_noise_through_a_constant_sensitivity_matches_fm():
    phases = np.arange(16) / 16
    offsets = np.array([1e5, 1e6])
    white = np.full(16, 1e-11)
    level = phase_noise.cyclostationary_phase_noise(offsets, phases, np.full(16, 2.5e-12), 1e-15, 400e6,
                                                    white, np.zeros((16, 2)))
    assert level == pytest.approx(phase_noise.fm_phase_noise(offsets, [1e-11, 1e-11], 1e12), abs=1e-9)


def test_flicker_of_a_device_on_for_half_the_cycle_counts_where_it_is_on():
    phases = np.arange(16) / 16
    on = phases < 0.5
    shifts = np.where(on, 1e-12, -1e-12)
    flicker = np.where(on, 1e-11, 0.0)[:, None] * np.ones((1, 1))
    level = phase_noise.cyclostationary_phase_noise([1e6], phases, shifts, 1e-15, 400e6, np.zeros(16), flicker)
    # mean of h F = 0.5 x 1e3 s/C x 1e-11 A: gain 2e11 Hz/A on 1e-11 A
    assert level[0] == pytest.approx(phase_noise.fm_phase_noise([1e6], [1e-11], 2e11)[0], abs=1e-9)
    swapped = phase_noise.cyclostationary_phase_noise([1e6], phases, -shifts, 1e-15, 400e6, np.zeros(16),
                                                      flicker[::-1])
    assert swapped[0] == pytest.approx(level[0], abs=1e-9)


def test_too_few_phases_or_a_wrong_shape_fails():
    with pytest.raises(MeasureError):
        phase_noise.isf_gains(np.arange(4) / 4, np.zeros(4), 1e-15, 400e6)
    with pytest.raises(MeasureError):
        phase_noise.cyclostationary_phase_noise([1e6], np.arange(16) / 16, np.zeros(16), 1e-15, 400e6,
                                                np.zeros(15), np.zeros((16, 1)))


def test_edge_shifts_recover_steps_of_either_sign():
    period = 2.5e-9
    reference = np.arange(200) * period
    injections = np.array([50.3, 90.3, 130.3]) * period
    steps = np.array([1e-12, -3e-12, 0.5e-12])
    perturbed = reference.copy()
    for at, step in zip(injections, steps):
        perturbed[reference > at] += step
    found = phase_noise.edge_shifts(reference, perturbed, injections, 2.6 * period, 1.2 * period)
    assert found == pytest.approx(steps, abs=1e-18)


def test_edge_shifts_fail_on_a_lost_edge_or_a_crowded_injection():
    period = 2.5e-9
    reference = np.arange(100) * period
    with pytest.raises(MeasureError):
        phase_noise.edge_shifts(reference, reference[:-1], [50.3 * period], period, period)
    shifted = reference + np.where(reference > 50 * period, period, 0.0)
    with pytest.raises(MeasureError):
        phase_noise.edge_shifts(reference, shifted, [50.3 * period], period, period)
    with pytest.raises(MeasureError):
        phase_noise.edge_shifts(reference, reference, [50.3 * period, 51.3 * period], 2 * period, period)


def test_injection_phases_come_from_the_last_edge():
    edges = np.array([0.0, 2.0, 4.0, 6.0])
    assert phase_noise.injection_phases(edges, [0.5, 3.0, 5.5]) == pytest.approx([0.25, 0.5, 0.75])
    with pytest.raises(MeasureError):
        phase_noise.injection_phases(edges, [6.5])


# corner and sums

def test_corner_of_flicker_and_white_fm():
    offsets = np.logspace(4, 8, 41)
    s_phi = 1e-4 / offsets ** 2 * (1 + 1e5 / offsets)
    level = 10 * np.log10(s_phi / 2)
    assert phase_noise.corner_offset(offsets, level) == pytest.approx(1e5, rel=0.02)
    assert phase_noise.level_at(offsets, level, 1e6) == pytest.approx(10 * np.log10(1e-16 * 1.1 / 2), abs=0.01)


def test_equal_levels_add_3_db():
    assert phase_noise.power_sum([np.array([-110.0]), np.array([-110.0])])[0] == pytest.approx(-106.99, abs=0.01)


# raw files

def test_raw_file_is_read_and_device_totals_are_picked(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_n.xvco.xms.nsg13_lv_pmos",
             "onoise_n.xvco.xms.nsg13_lv_pmos_flicker", "onoise_n.xvco.xr0.nr1", "onoise_n.xvco.xr0.nr1_body 1/f noise"]
    rows = [[1e4, 5e-11, 3e-11, 2e-11, 4e-11, 1e-11], [1e5, 5e-12, 3e-12, 1e-12, 4e-12, 1e-12]]
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(names, rows))
    vectors = phase_noise.read_raw(path)
    assert vectors["frequency"] == pytest.approx([1e4, 1e5])
    assert vectors["onoise_n.xvco.xr0.nr1_body 1/f noise"] == pytest.approx([1e-11, 1e-12])
    devices = phase_noise.device_densities(vectors, "xvco")
    assert set(devices) == {"xms", "xr0"}
    assert devices["xms"] == pytest.approx([3e-11, 3e-12])


def test_a_missing_or_garbled_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        phase_noise.read_raw(tmp_path / "none.raw")
    names = ["frequency", "onoise_spectrum"]
    good = raw_text(names, [[1e4, 1e-11], [1e5, 1e-12]])
    cut = tmp_path / "cut.raw"
    cut.write_text(good[: good.rindex("\t")])
    with pytest.raises(MeasureError):
        phase_noise.read_raw(cut)
    word = tmp_path / "word.raw"
    word.write_text(good.replace("1.000000000000000e-12", "nonsense"))
    with pytest.raises(MeasureError):
        phase_noise.read_raw(word)
    text = tmp_path / "text.raw"
    text.write_text("ngspice stopped\n")
    with pytest.raises(MeasureError):
        phase_noise.read_raw(text)
    plain = tmp_path / "plain.raw"
    plain.write_text(good)
    with pytest.raises(MeasureError):
        phase_noise.device_densities(phase_noise.read_raw(plain), "xvco")
