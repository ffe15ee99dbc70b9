"""Sizing checks of the lean 2/3 divider cell: drive ratio from the gm/ID tables,
the first cell's highest working input frequency at the slow corner and the
hold of its dynamic nodes with a slow input."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
HERE = ROOT / "build" / "div_sizing"
CELL = ROOT / "cells" / "div23.sp"
TABLES = ROOT / "build" / "tables"
MODELS = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
FVCO = 403e6
CORNERS = {"slow": ("mos_ss", 1.08, 85), "typ": ("mos_tt", 1.2, 27), "fast": ("mos_ff", 1.32, -20)}
DYNAMIC = ("fout", "modout", "sw", "xa", "ya", "xc", "yd")


def drive_ratio(length=0.13, vgs=1.2):
    """NMOS over PMOS drain current per width at full gate drive."""
    current = {}
    for kind in ("nmos", "pmos"):
        table = np.genfromtxt(TABLES / f"{kind}.csv", delimiter=",", names=True)
        row = table[(table["l_um"] == length) & np.isclose(table["vgs"], vgs)]
        current[kind] = float(row["id_w"][0])
    return current["nmos"] / current["pmos"]


def leakage_per_width(kind, length=0.13):
    """Drain current per width at zero gate drive, typical at 27 C."""
    table = np.genfromtxt(TABLES / f"{kind}.csv", delimiter=",", names=True)
    row = table[(table["l_um"] == length) & np.isclose(table["vgs"], 0)]
    return float(row["id_w"][0])


def spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def cell_deck(corner, frequency, pin, out, periods=24, nodes=()):
    """First cell at fin, loaded by the second cell as in the divider."""
    lib, vdd, temp = CORNERS[corner]
    period = 1 / frequency
    edge = min(50e-12, period / 10)
    ports = {"fout": "f1", "modout": "mod0"}
    probes = " ".join(f"v({ports.get(node, 'x0.' + node)})" for node in nodes)
    return f"""div23 at {frequency / 1e6:.1f} MHz
.lib {MODELS}/cornerMOSlv.lib {lib}
.include {CELL}
.temp {temp}
.options method=gear reltol=1e-4
vdd vdd 0 {vdd}
vfin src 0 pulse(0 {vdd} 0.2n {edge} {edge} {period / 2 - edge} {period})
rfin src fin 50
vrst rst 0 pwl(0 {vdd} 50p 0)
vp p 0 {vdd * pin}
x0 fin p vdd rst f1 mod0 vdd 0 div23
x1 f1 0 vdd rst f2 mod1 vdd 0 div23
.control
tran {min(period / 20, 1e-9)} {periods * period}
wrdata {out} v(fin) v(f1) {probes}
.endc
.end
"""


def rising(time, volts, level):
    above = volts > level
    index = np.flatnonzero(above[1:] & ~above[:-1])
    return time[index] + (level - volts[index]) * (time[index + 1] - time[index]) / (volts[index + 1] - volts[index])


def simulate(corner, frequency, pin, periods=24, nodes=()):
    out = HERE / "cell.dat"
    deck = HERE / "cell.sp"
    deck.write_text(cell_deck(corner, frequency, pin, out, periods, nodes))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=HERE, capture_output=True, text=True)
    if done.returncode or not out.exists():
        sys.exit(f"ngspice failed at {frequency / 1e6:.0f} MHz: {done.stdout[-400:]}{done.stderr[-400:]}")
    data = np.loadtxt(out)
    out.unlink()
    return data


def counts(data, vdd):
    fin = rising(data[:, 0], data[:, 1], vdd / 2)
    fout = rising(data[:, 0], data[:, 3], vdd / 2)[2:]
    return np.diff(np.searchsorted(fin, fout))


def divides(corner, frequency, pin):
    """True when the cell divides by 2 + pin in every output period after the first two."""
    found = counts(simulate(corner, frequency, pin), CORNERS[corner][1])
    return len(found) >= 3 and bool(np.all(found == 2 + pin))


def highest_frequency(corner, pin, steps=(1.0, 1.3, 1.6, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0, 7.0, 8.0, 10.0)):
    """Highest multiple of 403 MHz in steps at which the cell still divides."""
    best = 0.0
    for scale in steps:
        if not divides(corner, scale * FVCO, pin):
            break
        best = scale
    return best


def hold(corner, frequency=5e6, pin=1):
    """Closest approach to mid-rail of each dynamic node while fin rests, from 10 ns after an edge."""
    vdd = CORNERS[corner][1]
    data = simulate(corner, frequency, pin, periods=16, nodes=DYNAMIC)
    time, fin = data[:, 0], data[:, 1]
    edges = np.sort(np.concatenate([rising(time, fin, vdd / 2), rising(time, -fin, -vdd / 2)]))
    resting = np.ones(len(time), bool)
    for edge in edges:
        resting &= ~((time > edge - 1e-9) & (time < edge + 10e-9))
    resting &= time > edges[2]
    worst = {}
    for k, node in enumerate(DYNAMIC):
        volts = data[resting, 2 * k + 5]
        high, low = volts[volts > vdd / 2], volts[volts <= vdd / 2]
        worst[node] = (high.min() if len(high) else vdd, low.max() if len(low) else 0.0)
    return counts(data, vdd), worst


def sizes():
    """Widths of the cell's devices, grouped by model and width."""
    found = {}
    for line in CELL.read_text().splitlines():
        match = re.match(r"x(m\w+?)\s.*(sg13_lv_\wmos) w=([\d.]+)u", line)
        if match:
            found.setdefault((match.group(2), match.group(3)), []).append(match.group(1))
    return found


def main():
    HERE.mkdir(parents=True, exist_ok=True)
    spiceinit(HERE)
    print(f"nmos/pmos drive per width at L = 0.13 um: {drive_ratio():.2f}")
    print(f"leakage per width, typ 27 C: nmos {leakage_per_width('nmos') * 1e12:.0f} pA/um, pmos {leakage_per_width('pmos') * 1e12:.0f} pA/um")
    for (model, width), names in sorted(sizes().items()):
        print(f"{model} w = {width} um: {' '.join(names)}")
    for pin in (0, 1):
        scale = highest_frequency("slow", pin)
        print(f"slow, divide by {2 + pin}: works up to {scale:.1f} x 403 MHz, margin {100 * (scale - 1):.0f} %")
    for corner in ("slow", "fast"):
        found, worst = hold(corner)
        print(f"{corner}, fin 5 MHz, 100 ns rests: counts {found.tolist()}")
        for node, (high, low) in worst.items():
            print(f"  {node:6s} lowest high {high:.3f} V, highest low {low:.3f} V")


if __name__ == "__main__":
    main()
