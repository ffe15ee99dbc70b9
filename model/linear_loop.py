"""Phase-domain model of the locked loop: open-loop gain, margins, and each noise source's share of the output phase.

Phase densities are kept as L(f) in rad²/Hz, one sideband: half the single-sided density of the phase, which is
what ngspice's .noise gives for a current or a voltage. The PFD's sampling delay of half a reference period is a
Padé approximant in the transfer functions that control judges, and the exact e^(-sT/2) wherever a transfer is
evaluated on a frequency grid.
"""

import numpy as np
import control


class LoopError(ValueError):
    pass


PADE_ORDER = 4


class Loop:
    """Pump gain Icp/2π, filter Z(s) of R in series with C1 and C2 across both, VCO 2πKvco/s, divider 1/N."""

    def __init__(self, icp, r, c1, c2, kvco, n, fref, delay=None):
        values = dict(icp=icp, r=r, c1=c1, c2=c2, kvco=kvco, n=n, fref=fref)
        for name, value in values.items():
            if not (np.isfinite(value) and value > 0):
                raise LoopError(f"{name} must be positive and finite, not {value}")
        self.icp, self.r, self.c1, self.c2 = icp, r, c1, c2
        self.kvco, self.n, self.fref = kvco, n, fref
        self.delay = 0.5 / fref if delay is None else delay
        if not self.delay >= 0:
            raise LoopError(f"the delay must not be negative, not {delay}")

    # parts
    def filter_tf(self):
        """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
        total = self.c1 + self.c2
        series = self.r * self.c1 * self.c2 / total
        return control.tf([self.r * self.c1, 1], [series * total, total, 0])

    def delay_tf(self):
        if self.delay == 0:
            return control.tf([1], [1])
        return control.tf(*control.pade(self.delay, PADE_ORDER))

    def open_loop_tf(self):
        pump = self.icp / (2 * np.pi)
        vco = control.tf([2 * np.pi * self.kvco], [1, 0])
        return pump * self.filter_tf() * vco * self.delay_tf() / self.n

    def margin(self):
        """Crossover in Hz and phase margin in degrees, from control on the Padé loop."""
        _, pm, _, _, wc, _ = control.stability_margins(self.open_loop_tf())
        if not (np.isfinite(pm) and np.isfinite(wc) and wc > 0):
            raise LoopError("the open loop has no gain crossover")
        return wc / (2 * np.pi), pm

    # exact frequency responses
    def impedance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return 1 / (s * self.c2 + 1 / (self.r + 1 / (s * self.c1)))

    def open_loop(self, f):
        """Loop gain with the exact sampling delay."""
        f = np.asarray(f, dtype=float)
        s = 2j * np.pi * f
        return (self.icp / (2 * np.pi) * self.impedance(f) * 2 * np.pi * self.kvco / s / self.n
                * np.exp(-s * self.delay))

    def from_divider(self, f):
        """Output phase per radian of phase at the PFD's input (reference or divider): N L / (1 + L)."""
        gain = self.open_loop(f)
        return self.n * gain / (1 + gain)

    def from_pump(self, f):
        """Output phase per ampere of noise current at the pump's output."""
        return 2 * np.pi / self.icp * self.from_divider(f)

    def from_vctrl(self, f):
        """Output phase per volt of open-loop noise at vctrl (the filter's own noise with the pump open)."""
        f = np.asarray(f, dtype=float)
        return 2 * np.pi * self.kvco / (2j * np.pi * f) / (1 + self.open_loop(f))

    def from_vco(self, f):
        """Output phase per radian of the free-running VCO's phase: the loop's high pass."""
        return 1 / (1 + self.open_loop(f))


def mash_output_l(f, fref):
    """MASH 1-1-1 quantization as L(f) at the VCO output, before the loop: (2π)²/(12 fref) |2 sin(π f/fref)|⁴.

    The modulator's error is (1 - z⁻¹)³ e with e of variance 1/12 in VCO cycles; the divider integrates it
    once, so the output phase is 2π (1 - z⁻¹)² e. The loop's low pass, T = L/(1 + L), multiplies this."""
    f = np.asarray(f, dtype=float)
    if not (fref > 0 and np.all(f >= 0)):
        raise LoopError("frequencies must not be negative and fref must be positive")
    return (2 * np.pi) ** 2 / (12 * fref) * np.abs(2 * np.sin(np.pi * f / fref)) ** 4


def mash_divider_l(f, fref, n):
    """The same quantization as phase at the divider's output, in radians of the reference cycle."""
    return mash_output_l(f, fref) / n ** 2


def current_to_l(density, transfer):
    """L(f) of the output phase from a single-sided noise density (A/√Hz or V/√Hz) and its transfer to phase."""
    density = np.asarray(density, dtype=float)
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise LoopError("a noise density must be finite and not negative")
    return np.abs(transfer) ** 2 * density ** 2 / 2


def rms_jitter(f, l_rad2, carrier, low=10e3, high=10e6, points=4000):
    """RMS jitter in seconds from L(f) over both sidebands: sqrt(2 ∫ L df) / (2π f0).

    L is interpolated linearly in log-log between the given offsets, which must span the band."""
    f = np.asarray(f, dtype=float)
    l_rad2 = np.asarray(l_rad2, dtype=float)
    if f.ndim != 1 or f.shape != l_rad2.shape or f.size < 2:
        raise LoopError("offsets and densities must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(l_rad2))) or np.any(np.diff(f) <= 0):
        raise LoopError("offsets must be finite and rise strictly, densities finite")
    if np.any(l_rad2 <= 0):
        raise LoopError("densities must be positive")
    if not (0 < low < high and f[0] <= low * (1 + 1e-9) and f[-1] >= high * (1 - 1e-9)):
        raise LoopError(f"the offsets {f[0]:g} to {f[-1]:g} Hz do not span {low:g} to {high:g} Hz")
    if not carrier > 0:
        raise LoopError("the carrier must be positive")
    grid = np.geomspace(low, high, points)
    level = np.exp(np.interp(np.log(grid), np.log(f), np.log(l_rad2)))
    # trapezoid over ln f, where the integrand is L f
    x = np.log(grid)
    y = level * grid
    area = np.sum((y[1:] + y[:-1]) / 2 * np.diff(x))
    return np.sqrt(2 * area) / (2 * np.pi * carrier)


def dbc(l_rad2):
    return 10 * np.log10(np.asarray(l_rad2, dtype=float))


def from_dbc(l_dbc):
    return 10 ** (np.asarray(l_dbc, dtype=float) / 10)
