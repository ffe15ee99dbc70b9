"""Start-up figures from the startup deck's data: settle time and the pump current at the end."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import measure  # noqa: E402

VREG_BAND = 0.02
BIAS_BAND = 0.02
PUMP_BAND = 0.10
RUNNING = 0.5
FINAL = 200e-9
AVERAGE = 100e-9


def last_exit(t, v, final, band):
    """Last time v lies outside final within a relative band; the first time when it never does."""
    outside = np.nonzero(np.abs(v / final - 1) > band)[0]
    if outside.size == 0:
        return t[0]
    if outside[-1] == t.size - 1:
        raise measure.MeasureError("the waveform ends outside its band")
    return t[outside[-1] + 1]


def moving_average(t, v, span):
    """Mean of v over the last span before each sample; the first span is left out."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size < 2 or t[-1] - t[0] <= span:
        raise measure.MeasureError("the waveform is shorter than the averaging span")
    charge = np.concatenate([[0], np.cumsum((v[1:] + v[:-1]) / 2 * np.diff(t))])
    keep = t >= t[0] + span
    return t[keep], (charge[keep] - np.interp(t[keep] - span, t, charge)) / span


def running_since(t, out, level, nominal):
    """Start of the last unbroken run of cycles no longer than 1/(RUNNING nominal)."""
    edges = measure.crossings(t, out, level, "rise")
    if edges.size < 10:
        raise measure.MeasureError("the vco does not run")
    if t[-1] - edges[-1] > 1 / (RUNNING * nominal):
        raise measure.MeasureError("the vco stops before the end")
    gaps = np.nonzero(np.diff(edges) > 1 / (RUNNING * nominal))[0]
    return edges[gaps[-1] + 1] if gaps.size else edges[0]


def figures(t, vreg, out, up, bias, vdd):
    end = t >= t[-1] - FINAL
    # the pump current carries the ring's ripple, so it is judged as a mean over a reference period
    tm, mean_up = moving_average(t, up, AVERAGE)
    settled = {
        "vreg": last_exit(t, vreg, np.mean(vreg[end]), VREG_BAND),
        "pump": last_exit(tm, mean_up, np.mean(up[end]), BIAS_BAND),
        "vco": running_since(t, out, vdd / 2, 403e6),
    }
    errors = {"pump_error_pct": (np.mean(up[end]) / np.mean(bias[end]) - 1) * 100}
    return settled, errors


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = np.loadtxt(folder / "startup.data", ndmin=2)
    if data.shape[1] != 10:
        sys.exit("startup.data does not hold the five saved vectors")
    t = data[:, 0]
    vreg, out, _, up, bias = (data[:, 2 * k + 1] for k in range(5))
    settled, errors = figures(t, vreg, out, up, bias, vdd)
    for name, value in settled.items():
        print(f"settle_{name}_us = {value * 1e6:.3f}")
    for name, value in errors.items():
        print(f"{name} = {value:.2f}")
    print(f"settle_us = {max(settled.values()) * 1e6:.3f}")
    if max(abs(value) for value in errors.values()) > PUMP_BAND * 100:
        sys.exit("the pump current is more than 10 % from nominal at the end")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"startup: {error}")
