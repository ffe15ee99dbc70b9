"""Fractional spur from a cycle-by-cycle model of the linearised loop, with the pump's measured charge per lead."""

import numpy as np
from scipy import linalg


class SpurError(ValueError):
    pass


def charge_table(leads, charges):
    """Charge of each lead from a pulse run in which every lead sits between two cycles of zero lead.

    Each lead's charge is its own against the mean of its neighbours, plus the mean of all zero-lead cycles,
    so that a slow drift of the bench drops out and the offset at zero lead stays. Returns rising leads and
    their charges, zero lead included."""
    leads = np.asarray(leads, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if leads.shape != charges.shape or leads.ndim != 1 or not np.all(np.isfinite(charges)):
        raise SpurError("leads and charges must be one-dimensional, of equal length and finite")
    zero = leads == 0
    if not zero.any():
        raise SpurError("the run holds no cycle of zero lead")
    offset = float(np.mean(charges[zero]))
    table = {0.0: offset}
    for k in np.nonzero(~zero)[0]:
        if k == 0 or k == leads.size - 1 or leads[k - 1] != 0 or leads[k + 1] != 0 or leads[k] in table:
            raise SpurError("every lead needs a zero-lead cycle either side, and appears once")
        table[float(leads[k])] = charges[k] - (charges[k - 1] + charges[k + 1]) / 2 + offset
    points = np.array(sorted(table))
    values = np.array([table[lead] for lead in points])
    if points[0] >= 0 or points[-1] <= 0:
        raise SpurError("the table needs leads of both signs")
    return points, values


def charge_at(lead, points, values):
    """Charge for any lead: linear between the table's points, and on the end slopes beyond them."""
    lead = np.asarray(lead, dtype=float)
    inside = np.interp(lead, points, values)
    low = values[0] + (lead - points[0]) * (values[1] - values[0]) / (points[1] - points[0])
    high = values[-1] + (lead - points[-1]) * (values[-1] - values[-2]) / (points[-1] - points[-2])
    return np.where(lead < points[0], low, np.where(lead > points[-1], high, inside))


def propagator(r, c1, c2, kvco, period):
    """State step over one reference period for x = (v1, vctrl, phase in VCO cycles), no pump current.

    C1 sits behind R, C2 on vctrl, and the VCO's excess phase integrates Kvco vctrl."""
    a = np.array([[-1 / (r * c1), 1 / (r * c1), 0.0],
                  [1 / (r * c2), -1 / (r * c2), 0.0],
                  [0.0, kvco, 0.0]])
    return linalg.expm(a * period)


def output_phase(ratios, points, values, r, c1, c2, kvco, fref):
    """The VCO's excess phase in radians at each reference edge, for a list of division ratios.

    The divider's edge comes (sum of ratios less the mean, less the excess phase) / f0 after the reference's:
    a positive lead, reference first, gives the table's up charge, dumped on C2 at the reference edge."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or ratios.size < 2:
        raise SpurError("the model needs a sequence of ratios")
    mean = ratios.mean()
    carrier = mean * fref
    step = propagator(r, c1, c2, kvco, 1 / fref)
    state = np.zeros(3)
    count = 0.0
    phase = np.empty(ratios.size)
    for k, ratio in enumerate(ratios):
        lead = (count - state[2]) / carrier
        state[1] += float(charge_at(lead, points, values)) / c2
        state = step @ state
        count += ratio - mean
        phase[k] = 2 * np.pi * state[2]
    return phase


def largest_spur(phase, fref, skip=3):
    """Largest tone of a phase record sampled at fref, in dBc, and its offset in Hz.

    Hann window, amplitude from the window's coherent gain; a tone of peak deviation A rad is 20 log(A/2)
    dBc on each side. The first skip bins, the window's spread of the mean, are left out."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < 64 or not np.all(np.isfinite(phase)):
        raise SpurError("a spur needs at least 64 finite phase samples")
    window = np.hanning(phase.size)
    spectrum = np.fft.rfft((phase - phase.mean()) * window)
    amplitude = 2 * np.abs(spectrum) / window.sum()
    amplitude[:skip] = 0
    k = int(np.argmax(amplitude))
    return 20 * np.log10(amplitude[k] / 2), k * fref / phase.size
