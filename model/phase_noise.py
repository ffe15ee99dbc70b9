"""Phase noise of the ring VCO from current noise: FM through df/dI, and the ring's own devices through their
impulse sensitivity function."""

import re
from pathlib import Path

import numpy as np

from measure import MeasureError


def read_raw(path):
    """Vectors of an ngspice ASCII raw file as a dict name -> real array; repeated names add in power."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"no noise file {path}")
    text = path.read_text()
    try:
        head, values = text.split("Values:\n", 1)
        count = int(re.search(r"^No\. Variables:\s*(\d+)", head, re.M).group(1))
        points = int(re.search(r"^No\. Points:\s*(\d+)", head, re.M).group(1))
        listing = head.split("Variables:\n", 1)[1].strip("\n").splitlines()
    except (ValueError, AttributeError, IndexError):
        raise MeasureError(f"{path} is not an ngspice ASCII raw file") from None
    names = [line.split("\t")[2] if line.startswith("\t") else line.split()[1] for line in listing[:count]]
    if len(names) != count or count < 2:
        raise MeasureError(f"{path} lists {len(names)} of {count} variables")

    fields = values.split()
    if len(fields) != points * (count + 1):
        raise MeasureError(f"{path} holds {len(fields)} numbers, expected {points * (count + 1)}")
    try:
        table = np.array([float(field.split(",")[0]) for field in fields]).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if points < 2 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds too few points or nan")

    vectors = {}
    for column, name in enumerate(names):
        if name in vectors:
            vectors[name] = np.sqrt(vectors[name] ** 2 + table[:, column] ** 2)
        else:
            vectors[name] = table[:, column].copy()
    return vectors


def device_densities(vectors, instance_path):
    """Each device's whole density (V/sqrt(Hz) at the output) under one instance path, such as 'xvco'.

    Keys are the device names inside that instance."""
    pattern = re.compile(rf"^onoise_\w\.{re.escape(instance_path)}\.(\w+)\.\S+$")
    shortest = {}
    for name in vectors:
        match = pattern.match(name)
        if match and len(name) < len(shortest.get(match.group(1), name + " ")):
            shortest[match.group(1)] = name

    # a device's parts carry its total's name and a suffix, so the total is the shortest name
    found = {device: vectors[name] for device, name in shortest.items()}
    if not found:
        raise MeasureError(f"no device spectra under {instance_path}")
    return found


def fm_phase_noise(offsets, density, gain):
    """L(f) in dBc/Hz of a current of single-sided density (A/sqrt(Hz)) that moves the frequency by gain Hz/A.

    S_phi(f) = (gain density)^2 / f^2, and L = S_phi / 2."""
    offsets = np.asarray(offsets, dtype=float)
    density = np.asarray(density, dtype=float)
    if offsets.shape != density.shape or offsets.size == 0:
        raise MeasureError("offsets and density must be of equal length")
    if not (np.all(offsets > 0) and np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise MeasureError("offsets must be positive and the density finite and not negative")
    if not np.isfinite(gain):
        raise MeasureError("the FM gain is not finite")
    s_phi = (gain * density) ** 2 / offsets ** 2
    return 10 * np.log10(np.maximum(s_phi / 2, 1e-300))


def isf_gains(phases, shifts, charge, frequency):
    """FM gains (Hz/A) of a node's white and slow noise from the lasting edge shifts of charge injections.

    Shifts are in seconds, positive when the later edges come late; h = -shift / charge is the phase advance
    per charge in seconds per coulomb. White noise reaches the phase through the rms of h over the cycle,
    noise slower than the ring through its mean (Hajimiri and Lee's Gamma_rms and c0)."""
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if phases.shape != shifts.shape or phases.size < 8:
        raise MeasureError("an impulse sensitivity function needs at least 8 phases")
    if not (np.all((phases >= 0) & (phases < 1)) and np.all(np.isfinite(shifts))):
        raise MeasureError("phases must lie in [0, 1) and the shifts be finite")
    if not (charge > 0 and frequency > 0):
        raise MeasureError("charge and frequency must be positive")
    h = -shifts / charge
    weights = cycle_weights(phases)
    return frequency * np.sqrt(np.sum(weights * h ** 2)), frequency * np.sum(weights * h)


def cycle_weights(phases):
    """Share of the cycle that each of a set of phases stands for: half the distance to each neighbour."""
    phases = np.asarray(phases, dtype=float)
    order = np.argsort(phases)
    ordered = phases[order]
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + 1]]))
    share = 0.5 * (gaps + np.roll(gaps, 1))
    weights = np.empty_like(share)
    weights[order] = share
    return weights


def cyclostationary_phase_noise(offsets, phases, shifts, charge, frequency, white, flicker):
    """L(f) in dBc/Hz of one device's drain noise, injected at the node whose edge shifts were measured.

    white holds the device's white density (A/sqrt(Hz)) at each phase, flicker its flicker density at each
    phase (rows) and offset (columns). White noise: S_phi = f0^2 <h^2 W^2> / f^2. Flicker noise, modulated
    by the cycle: S_phi = f0^2 <h F(f)>^2 / f^2."""
    offsets = np.asarray(offsets, dtype=float)
    phases = np.asarray(phases, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    isf_gains(phases, shifts, charge, frequency)
    if white.shape != phases.shape or flicker.shape != (phases.size, offsets.size):
        raise MeasureError("white must have one value a phase and flicker one row a phase")
    if not (np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise MeasureError("the device densities hold nan or inf")
    h = -np.asarray(shifts, dtype=float) / charge
    weights = cycle_weights(phases)
    white_gain_squared = frequency ** 2 * np.sum(weights * (h * white) ** 2)
    slow = frequency * np.sum((weights * h)[:, None] * flicker, axis=0)
    s_phi = (white_gain_squared + slow ** 2) / offsets ** 2
    return 10 * np.log10(np.maximum(s_phi / 2, 1e-300))


def edge_shifts(reference, perturbed, injections, settle, window):
    """Lasting shift of the perturbed run's edges against the reference's, at each injection.

    The shift after an injection is the mean edge difference from settle to settle + window after it,
    less the mean over the same span after the previous injection (or before the first one)."""
    reference = np.asarray(reference, dtype=float)
    perturbed = np.asarray(perturbed, dtype=float)
    injections = np.asarray(injections, dtype=float)
    if reference.shape != perturbed.shape or reference.size < 4:
        raise MeasureError(f"{reference.size} reference edges against {perturbed.size} perturbed ones")
    if injections.size == 0 or np.any(np.diff(injections) <= 0):
        raise MeasureError("injections must rise strictly")
    difference = perturbed - reference
    if np.max(np.abs(difference)) > 0.25 * np.median(np.diff(reference)):
        raise MeasureError("the runs' edges are more than a quarter period apart: an edge was lost or gained")

    def level(start):
        keep = (reference >= start + settle) & (reference <= start + settle + window)
        if not keep.any():
            raise MeasureError(f"no edge from {start + settle:.4g} s to {start + settle + window:.4g} s")
        return float(np.mean(difference[keep]))

    before = reference[(reference < injections[0])]
    if before.size < 2:
        raise MeasureError("no edges before the first injection")
    levels = [float(np.mean(difference[reference < injections[0]][-2:]))]
    levels += [level(start) for start in injections]
    for start, stop in zip(injections[:-1], injections[1:]):
        if start + settle + window > stop:
            raise MeasureError("an injection falls inside the previous one's measuring window")
    return np.diff(levels)


def injection_phases(edges, injections):
    """Phase of each injection within the reference's cycle, from the last edge before it."""
    edges = np.asarray(edges, dtype=float)
    injections = np.asarray(injections, dtype=float)
    index = np.searchsorted(edges, injections, side="right") - 1
    if np.any(index < 0) or np.any(index >= edges.size - 1):
        raise MeasureError("an injection lies outside the reference's edges")
    return (injections - edges[index]) / (edges[index + 1] - edges[index])


def corner_offset(offsets, l_dbc, white_band=(1e6, 10e6)):
    """1/f^3 corner: the highest offset below the white band where f^2 S_phi reaches twice its white level."""
    offsets = np.asarray(offsets, dtype=float)
    l_dbc = np.asarray(l_dbc, dtype=float)
    if offsets.shape != l_dbc.shape or offsets.size < 3 or np.any(np.diff(offsets) <= 0):
        raise MeasureError("a corner needs rising offsets and one L a offset")
    scaled = 10 ** (l_dbc / 10) * offsets ** 2
    band = (offsets >= white_band[0]) & (offsets <= white_band[1])
    if not band.any():
        raise MeasureError("no offset in the white band")
    white = float(np.min(scaled[band]))
    above = np.nonzero((scaled >= 2 * white) & (offsets < white_band[0]))[0]
    if above.size == 0:
        return float(offsets[0])
    k = above[-1]
    if k + 1 >= offsets.size:
        return float(offsets[k])
    x0, x1 = np.log10(offsets[k]), np.log10(offsets[k + 1])
    y0, y1 = np.log10(scaled[k] / white), np.log10(scaled[k + 1] / white)
    target = np.log10(2)
    return float(10 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0)))


def level_at(offsets, l_dbc, offset):
    """L at one offset, interpolated in log offset."""
    offsets = np.asarray(offsets, dtype=float)
    if not offsets[0] <= offset <= offsets[-1]:
        raise MeasureError(f"{offset} Hz lies outside the offsets")
    return float(np.interp(np.log10(offset), np.log10(offsets), np.asarray(l_dbc, dtype=float)))


def power_sum(levels):
    """Sum in power of several L(f) arrays, in dBc/Hz."""
    levels = [np.asarray(level, dtype=float) for level in levels]
    if not levels:
        raise MeasureError("nothing to add")
    return 10 * np.log10(sum(10 ** (level / 10) for level in levels))
