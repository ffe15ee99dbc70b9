"""Self-checking run of rtl/mash111.sv under Verilator against tb/mash_ref.py."""
import random
import re
import subprocess
import sys
from pathlib import Path

from mash_ref import mash111, window_sum_error

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "tb"


def cases():
    """Ratio 40.3, dyadic fractions, range ends, and fraction zero with random seeds."""
    draw = random.Random(7)
    chosen = [(40, 314573, 524288, 4096), (35, 0, 0, 256), (59, MASK, MASK, 256),
              (47, 1 << 19, 0, 512), (40, 1, 0, 512), (40, 1 << 10, 12345, 2048)]
    chosen += [(40, 0, draw.randrange(1 << 20), 2048) for _ in range(4)]
    chosen += [(draw.randrange(35, 60), draw.randrange(1 << 20), draw.randrange(1 << 20), 1024) for _ in range(4)]
    return chosen


MASK = (1 << 20) - 1


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    lines = []
    spread = []
    window = []
    for nint, frac, seed, count in cases():
        offsets = mash111(nint, frac, seed, count)
        lines.append(f"{nint} {frac} {seed} {count}")
        lines += [str(p % 32) for p in offsets]
        spread += [p + 32 - nint for p in offsets[1:]]
        if frac == 0 and count >= 1024:
            window.append(window_sum_error(offsets[1:], nint))
    (BUILD / "mash_cases.txt").write_text("\n".join(lines) + "\n")

    build = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", "mash_tb",
                            "--Mdir", str(BUILD / "obj"), "-o", "mash_tb",
                            str(ROOT / "tb" / "mash_tb.sv"), str(ROOT / "rtl" / "mash111.sv")],
                           capture_output=True, text=True)
    if build.returncode:
        sys.exit(build.stdout[-2000:] + build.stderr[-2000:])
    run = subprocess.run([str(BUILD / "obj" / "mash_tb")], cwd=ROOT, capture_output=True, text=True)
    found = re.search(r"model_mismatches = (\d+)", run.stdout)
    if run.returncode or not found:
        sys.exit(run.stdout[-2000:] + run.stderr[-2000:])
    print("\n".join(line for line in run.stdout.splitlines() if " = " in line and not line.startswith("-")))
    print(f"ratio_offset_min = {min(spread)}")
    print(f"ratio_offset_max = {max(spread)}")
    print(f"window_sum_error = {max(window)}")
    sys.exit(1 if int(found.group(1)) else 0)


if __name__ == "__main__":
    main()
