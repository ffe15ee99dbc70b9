"""Measurements on simulated waveforms: edges, frequency, lock time, divide ratio, pulses, charge, power and spectra."""

import numpy as np
from scipy import signal


class MeasureError(ValueError):
    pass


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value must be one-dimensional and of equal length, not {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    return t, v


def _edges(edges, what="edges"):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{what} must be a finite one-dimensional list")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{what} must rise strictly")
    return edges


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated; edge is rise or fall."""
    t, v = _trace(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    above = v >= level
    if edge == "rise":
        where = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        where = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[where], v[where + 1]
    return t[where] + (level - v0) / (v1 - v0) * (t[where + 1] - t[where])


def phase(edges, times):
    """Cycles elapsed at each time, counted from the first edge and interpolated between edges."""
    edges = _edges(edges)
    if edges.size < 2:
        raise MeasureError("a phase needs at least two edges")
    times = np.asarray(times, dtype=float)
    if np.any(times < edges[0]) or np.any(times > edges[-1]):
        raise MeasureError("a time lies outside the edges")
    return np.interp(times, edges, np.arange(edges.size, dtype=float))


def mean_frequency(edges, start, stop):
    """Mean frequency between start and stop from the interpolated phase of the edges."""
    if not stop > start:
        raise MeasureError("stop must come after start")
    cycles = phase(edges, [start, stop])
    return (cycles[1] - cycles[0]) / (stop - start)


def sliding_frequency(edges, marks, count):
    """Mean frequency over the last count intervals of marks, sampled at each mark from the count-th on."""
    marks = _edges(marks, "marks")
    if count < 1 or marks.size <= count:
        raise MeasureError(f"a sliding mean over {count} cycles needs more than {count} marks")
    ends = marks[count:]
    starts = marks[:-count]
    return ends, (phase(edges, ends) - phase(edges, starts)) / (ends - starts)


def lock_time(times, frequency, target, tolerance):
    """Last exit of frequency from target within a relative tolerance, interpolated between samples.

    Returns the time of the first sample when the frequency never leaves the band; raises when it ends outside."""
    times = _edges(times, "times")
    frequency = np.asarray(frequency, dtype=float)
    if frequency.shape != times.shape or not np.all(np.isfinite(frequency)):
        raise MeasureError("frequency must be finite and match times")
    error = np.abs(frequency / target - 1) - tolerance
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return times[0]
    last = outside[-1]
    if last == times.size - 1:
        raise MeasureError("the frequency ends outside the band: no lock")
    share = error[last] / (error[last] - error[last + 1])
    return times[last] + share * (times[last + 1] - times[last])


def edge_counts(fast, slow):
    """Edges of fast within each period of slow, a period taken from one slow edge to the next."""
    fast = _edges(fast, "fast edges")
    slow = _edges(slow, "slow edges")
    if slow.size < 2:
        raise MeasureError("no whole period of the slow clock")
    if fast.size == 0 or fast[0] > slow[0] or fast[-1] < slow[-1]:
        raise MeasureError("the fast edges do not span the slow clock's periods")
    return np.diff(np.searchsorted(fast, slow, side="right"))


def divide_errors(counts, ratios):
    """Indices of the periods whose edge count differs from the expected ratio."""
    counts = np.asarray(counts)
    ratios = np.asarray(ratios)
    if counts.shape != ratios.shape or counts.size == 0:
        raise MeasureError(f"{counts.size} counted periods against {ratios.size} expected ratios")
    return np.nonzero(counts != ratios)[0]


def bits(t, levels, times, threshold):
    """The word (first level the most significant) sampled at each time."""
    word = np.zeros(len(times), dtype=int)
    for v in levels:
        tt, vv = _trace(t, v)
        word = 2 * word + (np.interp(times, tt, vv) >= threshold)
    return word


def integral(t, v, start, stop):
    """Integral of v over time from start to stop, trapezoidal on the waveform's own points."""
    t, v = _trace(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("the window lies outside the waveform")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    samples = np.interp(grid, t, v)
    return np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid))


def period_mean(t, v, edges):
    """Mean of v over time across the whole periods from the first to the last of edges, so that the simulator's
    uneven steps weigh nothing."""
    edges = _edges(edges)
    if edges.size < 2:
        raise MeasureError("a mean over whole periods needs two or more edges")
    return integral(t, v, edges[0], edges[-1]) / (edges[-1] - edges[0])


def mean_power(t, current, volts, start, stop):
    """Mean power drawn from a supply of volts between start and stop; current flows out of the supply."""
    return volts * integral(t, current, start, stop) / (stop - start)


def pulse_width(t, v, level, start, stop):
    """Width of the one high pulse of v between start and stop, at level."""
    rise = crossings(t, v, level, "rise")
    fall = crossings(t, v, level, "fall")
    rise = rise[(rise > start) & (rise < stop)]
    fall = fall[(fall > start) & (fall < stop)]
    if rise.size != 1 or fall.size != 1 or fall[0] < rise[0]:
        raise MeasureError(f"{rise.size} rising and {fall.size} falling edges between {start:.4g} and {stop:.4g} s, not one pulse")
    return fall[0] - rise[0]


def resting_levels(t, v, edges, level, settle, start):
    """Lowest high and highest low of a dynamic node from start on, leaving out settle after each clock edge."""
    t, v = _trace(t, v)
    edges = _edges(edges, "clock edges")
    if not settle > 0:
        raise MeasureError(f"the settling time must be positive, not {settle}")
    resting = t >= start
    after = np.searchsorted(edges, t, side="right") - 1
    known = after >= 0
    resting &= ~known | (t - edges[np.maximum(after, 0)] >= settle)
    if not np.any(resting):
        raise MeasureError("no resting samples")
    high = v[resting & (v >= level)]
    low = v[resting & (v < level)]
    return (high.min() if high.size else None), (low.max() if low.size else None)


def cycle_frequency(t, v, level, start, stop):
    """Per-cycle frequency from rising crossings between start and stop: (mid-times, 1/period)."""
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 10:
        raise MeasureError(f"only {edges.size} edges from {start:g} s to {stop:g} s")
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / np.diff(edges)


def ring_frequency(t, v, level, start, stop):
    """Mean frequency over the whole cycles between the first and the last rising crossing in a window."""
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 10:
        raise MeasureError(f"the ring does not run from {start:g} s to {stop:g} s ({edges.size} edges)")
    return mean_frequency(edges, edges[0], edges[-1])


def fm_amplitude(times, frequency, modulation):
    """Amplitude of a frequency modulation at a known rate, by least squares of a + b sin + c cos."""
    times = np.asarray(times, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if times.shape != frequency.shape or times.size < 8 or not np.all(np.isfinite(frequency)):
        raise MeasureError("a modulation fit needs at least 8 finite samples")
    w = 2 * np.pi * modulation
    basis = np.column_stack([np.ones_like(times), np.sin(w * times), np.cos(w * times)])
    if np.linalg.cond(basis) > 1e3:
        raise MeasureError("the samples do not span enough of a modulation period")
    (_, b, c), *_ = np.linalg.lstsq(basis, frequency, rcond=None)
    return float(np.hypot(b, c))


def tian_loop_gain(v_driver, v_load, i_probe):
    """Loop gain from Tian's two injections.

    The voltage run gives the driver and load sides of the probe source, the current run the probe's current
    from driver to load for a unit current into the load side."""
    v_driver, v_load, i_probe = (np.asarray(x, dtype=complex) for x in (v_driver, v_load, i_probe))
    tv = -v_driver / v_load
    ti = -i_probe / (1 + i_probe)
    return (tv * ti - 1) / (tv + ti + 2)


def _response(frequency, values, what):
    """A complex response on rising frequencies, with every value finite."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.size < 3 or frequency.shape != values.shape or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{what} needs rising frequencies")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what} holds nan or inf")
    return frequency, values


def phase_margin(frequency, gain):
    """Unity-gain frequency and phase margin in degrees of a loop gain that is above 1 at the lowest frequency."""
    frequency, gain = _response(frequency, gain, "the loop gain")
    magnitude = np.abs(gain)
    if not magnitude[0] > 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls below 1")
    k = below[0]
    phase = np.unwrap(np.angle(gain))
    x0, x1 = np.log10(frequency[k - 1]), np.log10(frequency[k])
    y0, y1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    x = x0 - y0 * (x1 - x0) / (y1 - y0)
    angle = phase[k - 1] + (phase[k] - phase[k - 1]) * (x - x0) / (x1 - x0)
    return 10 ** x, 180.0 + np.degrees(angle)


def peaking(frequency, response):
    """Peak of a closed-loop response over its magnitude at the lowest frequency: (dB, frequency of the peak)."""
    frequency, response = _response(frequency, response, "the response")
    magnitude = np.abs(response)
    if not magnitude[0] > 0:
        raise MeasureError("the response is zero at the lowest frequency")
    k = int(np.argmax(magnitude))
    return 20 * np.log10(magnitude[k] / magnitude[0]), frequency[k]


def spectrum_slope(sequence, low, high, rate=1.0, per_decade=10):
    """Rise of a sequence's power spectrum from low to high, in dB per decade, by a straight-line fit.

    Welch's estimate with segments long enough for 16 bins below low; each bin is weighted so that every
    log-spaced band of the fit counts alike, as linear bins would let the top decade swamp the bottom one."""
    sequence = np.asarray(sequence, dtype=float)
    if sequence.ndim != 1:
        raise MeasureError("a spectrum needs a one-dimensional sequence")
    if not np.all(np.isfinite(sequence)):
        raise MeasureError("the sequence holds nan or inf")
    if not (rate > 0 and 0 < low < high <= rate / 2):
        raise MeasureError(f"the band {low} to {high} does not fit below half the rate {rate}")

    length = 1 << int(np.ceil(np.log2(16 * rate / low)))
    if sequence.size < 4 * length:
        raise MeasureError(f"{sequence.size} samples are too few: the band needs at least {4 * length}")
    frequency, power = signal.welch(sequence, fs=rate, window="hann", nperseg=length, detrend="constant")

    inside = (frequency >= low) & (frequency <= high)
    frequency, power = frequency[inside], power[inside]
    if not np.all(power > 0):
        raise MeasureError("the spectrum holds no power in part of the band")

    # weights by band
    decades = np.log10(frequency)
    edges = np.linspace(np.log10(low), np.log10(high), int(np.ceil(per_decade * np.log10(high / low))) + 1)
    band = np.clip(np.searchsorted(edges, decades, side="right") - 1, 0, edges.size - 2)
    counts = np.bincount(band, minlength=edges.size - 1)
    if np.any(counts == 0):
        raise MeasureError("a band of the fit holds no bin")
    weights = 1.0 / counts[band]

    slope, _ = np.polyfit(decades, 10 * np.log10(power), 1, w=np.sqrt(weights))
    return slope
