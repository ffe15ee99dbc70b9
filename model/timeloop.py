"""Behavioural loop in time: tri-state PFD, pump, passive filter, VCO and divider, stepped through each period.

The filter is solved exactly for the constant current of each step. The PFD is ideal: its reset overlap adds
no net charge while the pump's up and down currents match, so it is left out. The up current may come from a
Servo, whose replica node lags vctrl.
"""

import math
from dataclasses import dataclass

import numpy as np


class ModelError(ValueError):
    pass


@dataclass
class Filter:
    r: float
    c1: float
    c2: float

    def __post_init__(self):
        if min(self.r, self.c1, self.c2) <= 0:
            raise ModelError(f"filter values must be positive: R {self.r}, C1 {self.c1}, C2 {self.c2}")

    @property
    def tau(self):
        return self.r * self.c1 * self.c2 / (self.c1 + self.c2)

    def step(self, v2, v1, current, dt):
        """(vctrl, C1's voltage) after dt with the given current into vctrl.

        The charge on both capacitors grows with the current; their difference settles with tau."""
        total = self.c1 + self.c2
        charge = self.c2 * v2 + self.c1 * v1 + current * dt
        settled = current * self.r * self.c1 / total
        difference = settled + (v2 - v1 - settled) * math.exp(-dt / self.tau)
        v1 = (charge - self.c2 * difference) / total
        return v1 + difference, v1


class Table:
    """A measured curve y(x), interpolated, held at its ends."""

    def __init__(self, x, y, what):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.ndim != 1 or x.shape != y.shape or x.size < 2:
            raise ModelError(f"{what}: a table needs two or more points of equal count")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))) or np.any(np.diff(x) <= 0):
            raise ModelError(f"{what}: points must be finite with x rising")
        self.x, self.y, self.what = x, y, what

    def __call__(self, value):
        return float(np.interp(value, self.x, self.y))


class Grid:
    """A measured surface z(x, y) on a rectangular grid, interpolated bilinearly, held at its edges."""

    def __init__(self, x, y, z, what):
        x, y, z = (np.asarray(a, dtype=float) for a in (x, y, z))
        if x.ndim != 1 or y.ndim != 1 or x.size < 2 or y.size < 2 or z.shape != (x.size, y.size):
            raise ModelError(f"{what}: a grid needs two or more points on each axis and a value at each pair")
        if not np.all(np.isfinite(z)) or np.any(np.diff(x) <= 0) or np.any(np.diff(y) <= 0):
            raise ModelError(f"{what}: values must be finite and both axes rising")
        self.x, self.y, self.z, self.what = x, y, z, what

    def __call__(self, u, v):
        i = min(max(int(np.searchsorted(self.x, u)) - 1, 0), self.x.size - 2)
        j = min(max(int(np.searchsorted(self.y, v)) - 1, 0), self.y.size - 2)
        a = min(max((u - self.x[i]) / (self.x[i + 1] - self.x[i]), 0.0), 1.0)
        b = min(max((v - self.y[j]) / (self.y[j + 1] - self.y[j]), 0.0), 1.0)
        z = self.z
        return float((1 - a) * (1 - b) * z[i, j] + a * (1 - b) * z[i + 1, j] + (1 - a) * b * z[i, j + 1]
                     + a * b * z[i + 1, j + 1])


class Servo:
    """The pump's current-matching loop: the up current follows vctrl and the replica node rep, and rep moves
    with the replica's net current on its capacitance.

    up(vctrl, rep) and replica(vctrl, rep) are Grids in A, the replica's current taken into rep."""

    def __init__(self, up, replica, capacitance, rep):
        if not capacitance > 0:
            raise ModelError(f"the replica node's capacitance must be positive, not {capacitance}")
        self.up, self.replica, self.capacitance, self.rep = up, replica, capacitance, float(rep)

    def __call__(self, vctrl):
        return self.up(vctrl, self.rep)

    def advance(self, vctrl, dt):
        self.rep += dt * self.replica(vctrl, self.rep) / self.capacitance


def run(vco, up, down, loop_filter, ratios, reference_edges, start, vctrl, vc1, state, stop, step=0.1e-9):
    """Step the loop from start to stop.

    vco(v) in Hz, up(v) and down(v) in A (both positive), up may be a Servo, which moves on with each step, ratios the divider's ratio for each period from
    start on, reference_edges the reference's rising edges, state the PFD's (+1 up, -1 down, 0 idle) just
    after start, which is an fdiv edge. Returns the VCO's edge times and the (time, vctrl, C1's voltage) trace."""
    if state not in (-1, 0, 1):
        raise ModelError(f"the PFD state is -1, 0 or 1, not {state}")
    if not stop > start:
        raise ModelError("stop must come after start")
    reference = [edge for edge in np.asarray(reference_edges, dtype=float) if start < edge < stop]
    ratios = list(ratios)

    t, phase, target = start, 0.0, float(ratios[0])
    period, next_reference = 0, 0
    times, phases, controls, holds = [t], [0.0], [vctrl], [vc1]
    frequency = vco(vctrl)
    while t < stop:
        dt = min(step, stop - t)
        if next_reference < len(reference):
            dt = min(dt, reference[next_reference] - t)
        current = up(vctrl) if state == 1 else -down(vctrl) if state == -1 else 0.0
        v2, v1 = loop_filter.step(vctrl, vc1, current, dt)
        frequency_end = vco(v2)
        advance = 0.5 * (frequency + frequency_end) * dt

        # fdiv edge inside the step: cut the step there
        if phase + advance >= target:
            share = (target - phase) / advance
            dt *= share
            v2, v1 = loop_filter.step(vctrl, vc1, current, dt)
            frequency_end = vco(v2)
            phase = target
            period += 1
            if period >= len(ratios):
                raise ModelError(f"the ratio sequence ends after {len(ratios)} periods, before {stop} s")
            target += ratios[period]
            state = 0 if state == 1 else -1
        else:
            phase += advance
        if isinstance(up, Servo):
            up.advance(vctrl, dt)
        t += dt
        vctrl, vc1, frequency = v2, v1, frequency_end

        if next_reference < len(reference) and t >= reference[next_reference] - 1e-18:
            next_reference += 1
            state = 0 if state == -1 else 1
        times.append(t)
        phases.append(phase)
        controls.append(vctrl)
        holds.append(vc1)

    times, phases = np.array(times), np.array(phases)
    edges = np.interp(np.arange(1, math.floor(phases[-1]) + 1), phases, times)
    return edges, (times, np.array(controls), np.array(holds))
