import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import modulator  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

BAND = (1e-3, 0.05)


def shaped(order, count=1 << 19, seed=3):
    """White noise through (1 - z^-1)^order: 20 dB per decade per order well below the rate."""
    noise = np.random.default_rng(seed).standard_normal(count + order)
    for _ in range(order):
        noise = np.diff(noise)
    return noise


# spectrum slope

@pytest.mark.parametrize("order", [2, 3])
def test_differenced_noise_rises_20_db_per_decade_per_order(order):
    assert measure.spectrum_slope(shaped(order), *BAND) == pytest.approx(20 * order, abs=1.0)


def test_integrated_noise_falls():
    assert measure.spectrum_slope(np.cumsum(shaped(0)), *BAND) == pytest.approx(-20, abs=1.0)


def test_slope_follows_the_sample_rate():
    rate = 10e6
    assert measure.spectrum_slope(shaped(3), BAND[0] * rate, BAND[1] * rate, rate=rate) == pytest.approx(60, abs=1.0)


def test_a_sequence_too_short_for_the_lowest_frequency_fails():
    with pytest.raises(MeasureError, match="too few"):
        measure.spectrum_slope(shaped(3, count=40000), *BAND)


@pytest.mark.parametrize("garble", ["nan", "matrix", "flat"])
def test_a_garbled_sequence_fails(garble):
    sequence = shaped(3)
    if garble == "nan":
        sequence[1000] = np.nan
    elif garble == "matrix":
        sequence = sequence.reshape(2, -1)
    else:
        sequence = np.full(sequence.size, 40.0)
    with pytest.raises(MeasureError):
        measure.spectrum_slope(sequence, *BAND)


@pytest.mark.parametrize("band", [(0.05, 1e-3), (0.0, 0.05), (1e-3, 0.6)])
def test_a_band_out_of_order_or_beyond_half_the_rate_fails(band):
    with pytest.raises(MeasureError):
        measure.spectrum_slope(shaped(3), *band)


# model

def test_a_dyadic_fraction_averages_exactly():
    ratios = modulator.ratios(40, 1 << 18, 0, 1 << 12)
    assert sum(ratios) == (40 * 4 + 1) * (1 << 10)
    assert min(ratios) >= 37 and max(ratios) <= 44


def test_the_model_holds_nint_less_32_in_reset():
    assert modulator.mash111(47, 12345, 678, 3)[0] == 15


def test_window_sum_error_finds_the_worst_window():
    ratios = [40] * 2048
    ratios[1500] = 43
    assert modulator.window_sum_error(ratios, 40) == 3
    ratios[1501] = 38
    assert modulator.window_sum_error(ratios, 40) == 3
    ratios[600] = 36
    assert modulator.window_sum_error(ratios, 40) == 4
    assert modulator.window_sum_error([80 - r for r in ratios], 40) == 4


def test_window_sum_error_needs_a_whole_window():
    with pytest.raises(ValueError):
        modulator.window_sum_error([40] * 1000, 40)
