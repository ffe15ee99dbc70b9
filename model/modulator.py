"""MASH 1-1-1 modulator, cycle by cycle as rtl/mash111.sv computes it."""

WIDTH = 20
MODULUS = 1 << WIDTH


def mash111(nint, frac, seed, count):
    """Divider offsets P: the value held during reset, then one after each falling edge of fdiv."""
    acc1, acc2, acc3 = seed, 0, 0
    c2_last = c3_last = c3_before = 0
    offsets = [nint - 32]
    for _ in range(count):
        sum1 = acc1 + frac
        c1, acc1 = sum1 >> WIDTH, sum1 % MODULUS
        sum2 = acc2 + acc1
        c2, acc2 = sum2 >> WIDTH, sum2 % MODULUS
        sum3 = acc3 + acc2
        c3, acc3 = sum3 >> WIDTH, sum3 % MODULUS
        y = c1 + c2 - c2_last + c3 - 2 * c3_last + c3_before
        c2_last, c3_before, c3_last = c2, c3_last, c3
        offsets.append(nint - 32 + y)
    return offsets


def ratios(nint, frac, seed, count):
    """Division ratios 32 + P after reset, count of them."""
    return [32 + p for p in mash111(nint, frac, seed, count)[1:]]


def window_sum_error(ratios, nint, window=1024):
    """Largest distance of any window's ratio sum from window * nint."""
    if len(ratios) < window:
        raise ValueError(f"{len(ratios)} ratios are fewer than one window of {window}")
    total = sum(ratios[:window])
    worst = abs(total - window * nint)
    for k in range(window, len(ratios)):
        total += ratios[k] - ratios[k - window]
        worst = max(worst, abs(total - window * nint))
    return worst
