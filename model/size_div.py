"""Sizing checks of the 2/3 divider cell: drive ratio from the gm/ID tables and
the first cell's highest working input frequency at the slow corner."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
FVCO = 403e6
CORNERS = {"slow": ("mos_ss", 1.08, 85), "typ": ("mos_tt", 1.2, 27)}


def drive_ratio(length=0.13, vgs=1.2):
    """NMOS over PMOS drain current per width at full gate drive."""
    current = {}
    for kind in ("nmos", "pmos"):
        table = np.genfromtxt(TABLES / f"{kind}.csv", delimiter=",", names=True)
        row = table[(table["l_um"] == length) & np.isclose(table["vgs"], vgs)]
        current[kind] = float(row["id_w"][0])
    return current["nmos"] / current["pmos"]


def spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def cell_deck(corner, frequency, pin, out):
    """First cell at fin, loaded by the second cell as in the divider."""
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    lib, vdd, temp = CORNERS[corner]
    period = 1 / frequency
    periods = 24
    return f"""div23 at {frequency / 1e6:.0f} MHz
.lib {models}/cornerMOSlv.lib {lib}
.include {ROOT}/cells/div23.sp
.temp {temp}
.options method=gear reltol=1e-4
vdd vdd 0 {vdd}
vfin src 0 pulse(0 {vdd} 0.2n 50p 50p {period / 2 - 50e-12} {period})
rfin src fin 50
vrst rst 0 pwl(0 {vdd} 50p 0)
vp p 0 {vdd * pin}
x0 fin p vdd rst f1 mod0 vdd 0 div23
x1 f1 0 vdd rst f2 mod1 vdd 0 div23
.control
save fin f1
tran {period / 20} {periods * period}
wrdata {out} v(fin) v(f1)
.endc
.end
"""


def rising(time, volts, level):
    above = volts > level
    index = np.flatnonzero(above[1:] & ~above[:-1])
    return time[index] + (level - volts[index]) * (time[index + 1] - time[index]) / (volts[index + 1] - volts[index])


def divides(folder, corner, frequency, pin):
    """True when the cell divides by 2 + pin in every output period after the first two."""
    out = folder / "cell.dat"
    deck = folder / "cell.sp"
    deck.write_text(cell_deck(corner, frequency, pin, out))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    if done.returncode or not out.exists():
        sys.exit(f"ngspice failed at {frequency / 1e6:.0f} MHz: {done.stdout[-400:]}{done.stderr[-400:]}")
    data = np.loadtxt(out)
    vdd = CORNERS[corner][1]
    fin = rising(data[:, 0], data[:, 1], vdd / 2)
    fout = rising(data[:, 0], data[:, 3], vdd / 2)[2:]
    counts = np.diff(np.searchsorted(fin, fout))
    out.unlink()
    return len(counts) >= 3 and bool(np.all(counts == 2 + pin))


def highest_frequency(folder, corner, pin, steps=(1.0, 1.3, 1.6, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0)):
    """Highest multiple of 403 MHz in steps at which the cell still divides."""
    best = 0.0
    for scale in steps:
        if not divides(folder, corner, scale * FVCO, pin):
            break
        best = scale
    return best


def sizes():
    """Widths of the cell's devices, grouped by the first letters of their names."""
    found = {}
    for line in (ROOT / "cells" / "div23.sp").read_text().splitlines():
        match = re.match(r"x(m\w+?)\s.*(sg13_lv_\wmos) w=([\d.]+)u", line)
        if match:
            found.setdefault((match.group(2), match.group(3)), []).append(match.group(1))
    return found


def main():
    print(f"nmos/pmos drive per width at L = 0.13 um: {drive_ratio():.2f}")
    for (model, width), names in sorted(sizes().items()):
        print(f"{model} w = {width} um: {' '.join(names)}")
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        spiceinit(folder)
        for pin in (0, 1):
            scale = highest_frequency(folder, "slow", pin)
            print(f"slow, divide by {2 + pin}: works up to {scale:.1f} x 403 MHz, margin {100 * (scale - 1):.0f} %")


if __name__ == "__main__":
    main()
