"""Divide check of the div_cosim deck: fin edges in every fdiv period against 32 + P."""
import os
import sys
from pathlib import Path

import numpy as np


def crossings(time, volts, level, rising=True):
    """Interpolated times at which volts crosses level in one direction."""
    above = volts > level
    index = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def divide_counts(fin_rises, fdiv_rises):
    """Number of fin rising edges in each fdiv period [rise k, rise k+1)."""
    index = np.searchsorted(fin_rises, fdiv_rises)
    return np.diff(index)


def ratio_word(time, bits, level, at):
    """32 + P read from the p pins (p4 first) at the given times."""
    word = np.zeros(len(at), dtype=int)
    for volts in bits:
        word = 2 * word + (np.interp(at, time, volts) > level)
    return 32 + word


def bit_changes(time, bits, level):
    """Sorted times at which any of the bits crosses level, either way."""
    found = [crossings(time, volts, level, rising) for volts in bits for rising in (True, False)]
    return np.sort(np.concatenate(found))


def divide_errors(counts, ratios):
    """Periods whose fin edge count differs from the ratio set for them."""
    return int(np.count_nonzero(counts != ratios))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = np.loadtxt(folder / "div_cosim.dat")
    time = data[:, 0]
    fin, fdiv, p4, p3, p2, p1, p0, f4, mod4 = (data[:, 2 * k + 1] for k in range(9))
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.2))
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))

    fin_rises = crossings(time, fin, vdd / 2)
    fdiv_rises = crossings(time, fdiv, vdd / 2)
    fdiv_falls = crossings(time, fdiv, vdd / 2, rising=False)
    if len(fdiv_rises) < 4:
        sys.exit(f"only {len(fdiv_rises)} fdiv edges")

    # the first period after reset is skipped, as its start is the reset release
    counts = divide_counts(fin_rises, fdiv_rises)[1:]
    ratios = ratio_word(time, (p4, p3, p2, p1, p0), vddd / 2, fdiv_rises[1:-1])
    print(f"periods = {len(counts)}")
    print(f"divide_errors = {divide_errors(counts, ratios)}")
    print(f"mean_ratio = {counts.mean():.4f}")

    # p timing against the falls of fdiv and the last cell's reload
    changes = bit_changes(time, (p4, p3, p2, p1, p0), vddd / 2)
    changes = changes[changes > fdiv_falls[0]]
    last_fall = fdiv_falls[np.searchsorted(fdiv_falls, changes) - 1]
    settle = changes - last_fall
    fin_falls = crossings(time, fin, vdd / 2, rising=False)
    sampled = fin_falls[np.searchsorted(fin_falls, last_fall) - 1]
    hold = changes - sampled
    reloads = crossings(time, f4, vdd / 2, rising=False)
    reloads = reloads[np.interp(reloads, time, mod4) > vdd / 2]
    after = [r - fdiv_falls[np.searchsorted(fdiv_falls, r) - 1] for r in reloads if r > fdiv_falls[0]]
    high = fdiv_falls[np.searchsorted(fdiv_falls, fdiv_rises[:-1])] - fdiv_rises[:-1]
    print(f"fdiv_high_ns = {1e9 * np.mean(high):.3f}")
    print(f"p_settle_min_ns = {1e9 * settle.min():.3f}")
    print(f"p_settle_max_ns = {1e9 * settle.max():.3f}")
    print(f"p0_hold_min_ns = {1e9 * hold.min():.3f}")
    print(f"reload_after_fall_min_ns = {1e9 * min(after):.3f}")
    print(f"p_window_ns = {1e9 * (min(after) - settle.max()):.3f}")


if __name__ == "__main__":
    main()
