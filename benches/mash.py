"""Modulator bench: the RTL against model/modulator.py, its reset under Icarus, and the model's noise slope."""

import os
import random
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model")]

import modulator  # noqa: E402
import measure  # noqa: E402

FULL = (1 << modulator.WIDTH) - 1
SEEDS = [1, 524288, 0x5a5a5, 0xfffff, 0x12345, 0xc0ffe, 0x80001, 0x3c3c3]
WINDOW = 1024
SLOPE_NINT, SLOPE_FRAC, SLOPE_SEED = 40, 314573, 524288    # 40.3, as in the loop
SLOPE_COUNT = 1 << 20
SLOPE_BAND = (1e-3, 0.05)                                   # fref/1000 to fref/20
TIMEOUT = 600


def dyadic_cases():
    """Ratio 40.3, the ends of nint and frac, single bits, and a few drawn at random with a fixed seed."""
    draw = random.Random(7)
    chosen = [(40, 314573, 524288, 4096), (35, 0, 0, 256), (59, FULL, FULL, 256), (35, FULL, 0, 512),
              (59, 1, 0, 512), (47, 1 << 19, 0, 512), (40, 1, 0, 512), (40, 1 << 10, 12345, 2048)]
    chosen += [(draw.randrange(35, 60), draw.randrange(1 << 20), draw.randrange(1 << 20), 1024) for _ in range(6)]
    return chosen


def zero_cases():
    """Fraction zero with a seed in the first accumulator, at the middle and both ends of nint."""
    return [(nint, 0, seed, 4 * WINDOW) for seed in SEEDS for nint in (35, 40, 59)]


def run(command, what, cwd):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        sys.exit(f"{what} timed out after {TIMEOUT} s")
    except FileNotFoundError as error:
        sys.exit(f"{what}: {error}")
    if done.returncode:
        sys.exit(f"{what} failed ({done.returncode}):\n{done.stdout[-3000:]}{done.stderr[-3000:]}")
    return done.stdout


def verilator(work, cases):
    """Offsets p of the RTL for each case: one during reset, then one after each falling edge."""
    (work / "mash_cases.txt").write_text("".join(f"{n} {f} {s} {c}\n" for n, f, s, c in cases))
    run(["verilator", "--binary", "--timing", "-Wall", "-Wno-fatal", "--top-module", "mash_tb",
         "--Mdir", str(work / "obj"), "-o", "mash_tb",
         str(ROOT / "tb" / "mash_tb.sv"), str(ROOT / "rtl" / "mash111.sv")], "verilator build", work)
    log = run([str(work / "obj" / "mash_tb"), f"+cases={work / 'mash_cases.txt'}", f"+out={work / 'mash_out.txt'}"],
              "verilator run", work)
    found = re.search(r"^cases = (\d+)$", log, re.M)
    if not found or int(found.group(1)) != len(cases):
        sys.exit(f"the verilator bench ran {found.group(1) if found else 'no'} of {len(cases)} cases")

    lines = (work / "mash_out.txt").read_text().split()
    expected = sum(count + 1 for *_, count in cases)
    if len(lines) != expected:
        sys.exit(f"the verilator bench wrote {len(lines)} outputs, not {expected}")
    offsets, start = [], 0
    for *_, count in cases:
        offsets.append(lines[start:start + count + 1])
        start += count + 1
    return offsets


def word_value(word):
    """A 5-bit p read back as nint - 32 + y; None when any bit is unknown."""
    if not re.fullmatch(r"[01]{5}", word):
        return None
    return int(word, 2)


def mismatches(cases, observed):
    errors = 0
    for (nint, frac, seed, count), words in zip(cases, observed):
        model = [p % 32 for p in modulator.mash111(nint, frac, seed, count)]
        errors += sum(word_value(word) != p for word, p in zip(words, model))
    return errors


def spread(cases, observed):
    """Lowest and highest ratio less N, and the worst window sum, from the RTL's own ratios."""
    low, high, window = None, None, 0
    for (nint, _, _, _), words in zip(cases, observed):
        values = [word_value(word) for word in words[1:]]
        if None in values:
            sys.exit(f"unknown p after reset at nint {nint}, fraction zero")
        ratios = [32 + v for v in values]
        offsets = [r - nint for r in ratios]
        low = min(offsets) if low is None else min(low, min(offsets))
        high = max(offsets) if high is None else max(high, max(offsets))
        window = max(window, modulator.window_sum_error(ratios, nint, WINDOW))
    return low, high, window


def icarus(work):
    run(["iverilog", "-g2012", "-Wall", "-o", str(work / "mash_reset.vvp"),
         str(ROOT / "tb" / "mash_reset_tb.sv"), str(ROOT / "rtl" / "mash111.sv")], "iverilog build", work)
    log = run(["vvp", "-n", str(work / "mash_reset.vvp")], "icarus run", work)
    start = re.search(r"^start p (\S+)$", log, re.M)
    if not start or "x" not in start.group(1):
        sys.exit("p was known before reset, so the reset test shows nothing: is the simulation four-state?")
    samples = re.search(r"^samples = (\d+)$", log, re.M)
    unknown = re.search(r"^reset_unknown_outputs = (\d+)$", log, re.M)
    if not samples or not unknown or int(samples.group(1)) < 100:
        sys.exit(f"the reset test did not finish:\n{log[-2000:]}")
    return int(unknown.group(1))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "mash_tb")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # rtl against the model
    dyadic, zero = dyadic_cases(), zero_cases()
    observed = verilator(work, dyadic + zero)
    errors = mismatches(dyadic + zero, observed)
    low, high, window = spread(zero, observed[len(dyadic):])

    # reset
    unknown = icarus(work)

    # model spectrum
    ratios = np.array(modulator.ratios(SLOPE_NINT, SLOPE_FRAC, SLOPE_SEED, SLOPE_COUNT), dtype=float)
    slope = measure.spectrum_slope(ratios, *SLOPE_BAND)

    print(f"model_mismatches = {errors}")
    print(f"ratio_offset_min = {low}")
    print(f"ratio_offset_max = {high}")
    print(f"window_sum_error = {window}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"noise_slope_db_per_decade = {slope:.2f}")


if __name__ == "__main__":
    main()
