"""Divide check of the div_cosim deck: fin edges in every fdiv period against 32 + P."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import measure  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = np.loadtxt(folder / "div_cosim.dat", ndmin=2)
    if data.shape[1] != 18:
        sys.exit("div_cosim.dat does not hold the nine saved vectors")
    time = data[:, 0]
    fin, fdiv, p4, p3, p2, p1, p0, f4, mod4 = (data[:, 2 * k + 1] for k in range(9))
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.2))
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))

    fin_rises = measure.crossings(time, fin, vdd / 2, "rise")
    fdiv_rises = measure.crossings(time, fdiv, vdd / 2, "rise")
    fdiv_falls = measure.crossings(time, fdiv, vdd / 2, "fall")
    if len(fdiv_rises) < 4:
        sys.exit(f"only {len(fdiv_rises)} fdiv edges")

    # the first period starts at the reset release and is left out
    whole = fdiv_rises[1:]
    counts = measure.edge_counts(fin_rises, whole)
    ratios = 32 + measure.bits(time, (p4, p3, p2, p1, p0), whole[:-1], vddd / 2)
    print(f"periods = {len(counts)}")
    print(f"divide_errors = {len(measure.divide_errors(counts, ratios))}")
    print(f"mean_ratio = {counts.mean():.4f}")

    # p timing against the falls of fdiv and the last cell's reload
    changes = np.sort(np.concatenate([measure.crossings(time, v, vddd / 2, edge)
                                      for v in (p4, p3, p2, p1, p0) for edge in ("rise", "fall")]))
    changes = changes[changes > fdiv_falls[0]]
    last_fall = fdiv_falls[np.searchsorted(fdiv_falls, changes) - 1]
    settle = changes - last_fall
    reloads = measure.crossings(time, f4, vdd / 2, "fall")
    reloads = reloads[np.interp(reloads, time, mod4) > vdd / 2]
    after = [r - fdiv_falls[np.searchsorted(fdiv_falls, r) - 1] for r in reloads if r > fdiv_falls[0]]
    high = fdiv_falls[np.searchsorted(fdiv_falls, fdiv_rises[:-1])] - fdiv_rises[:-1]
    print(f"fdiv_high_ns = {1e9 * np.mean(high):.3f}")
    print(f"p_settle_max_ns = {1e9 * settle.max():.3f}")
    print(f"reload_after_fall_min_ns = {1e9 * min(after):.3f}")
    print(f"p_window_ns = {1e9 * (min(after) - settle.max()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"div_cosim: {error}")
