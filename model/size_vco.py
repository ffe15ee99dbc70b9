"""First-cut sizes of the VCO from the gm/ID tables (typical corner), printed beside the cell's values.

Run `make tables` first (build/tables/{nmos,pmos}.csv). What the tables cannot give, the ring's gain
(d ln f / d ln I, about 0.6), its supply sensitivity at a fixed bias (about +0.2 f per volt) and the
spread of the corners, came from simulation; those trims are constants below with where they came from.
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"

F0 = 403e6
VREG = 0.9
I_RING = 0.75e-3          # running ring current at 403 MHz (simulated: 0.75-0.92 mA over the bands, typical)
KVCO = 150e6              # Hz/V at the lock point
RING_GAIN = 0.6           # d ln f / d ln I of this ring, from the band steps in simulation
BAND_STEP = 0.09          # current step a band code, about 6 % in frequency


def table(kind):
    path = TABLES / f"{kind}.csv"
    if not path.exists():
        sys.exit(f"{path} is missing: run make tables")
    return np.genfromtxt(path, delimiter=",", names=True)


def at(tab, length, column, key, value):
    rows = tab[np.isclose(tab["l_um"], length)]
    order = np.argsort(rows[key])
    return float(np.interp(value, rows[key][order], rows[column][order]))


def cell_widths(path):
    widths = {}
    for line in Path(path).read_text().splitlines():
        found = re.match(r"^(x\w+)\s.*\bw=([\d.]+)u\s+l=([\d.]+)u", line)
        if found:
            widths[found.group(1)] = (float(found.group(2)), float(found.group(3)))
    return widths


def main():
    nmos, pmos = table("nmos"), table("pmos")
    cell = cell_widths(ROOT / "cells" / "vco.sp")
    rows = []

    # starving devices: N at vgs about 0.52 V (g), P at vsg about 0.58 V (pb), both L = 0.5 um, sized so that
    # each carries the ring current with room for the band's 27 % on top
    i_peak = I_RING * 1.1
    jn = at(nmos, 0.5, "id_w", "vgs", 0.52) * 1e6
    jp = at(pmos, 0.5, "id_w", "vgs", 0.58) * 1e6
    rows.append(("xns0 (starving nmos) W", i_peak / (jn * 1e-6), cell["xns0"][0]))
    rows.append(("xps0 (starving pmos) W", i_peak / (jp * 1e-6), cell["xps0"][0]))

    # inverters: at least three times the starving current with the full vreg on the gate (L = 0.25 um)
    jn_on = at(nmos, 0.25, "id_w", "vgs", 0.85) * 1e6
    jp_on = at(pmos, 0.25, "id_w", "vgs", 0.8) * 1e6
    rows.append(("xni0 (inverter nmos) W", 3 * I_RING / (jn_on * 1e-6), cell["xni0"][0]))
    rows.append(("xpi0 (inverter pmos) W", 3 * I_RING / (jp_on * 1e-6), cell["xpi0"][0]))

    # node capacitance this gives: the next stage's gates plus about a third more in junctions and wire
    cg = (at(nmos, 0.25, "cgg_f", "vgs", 0.6) * cell["xni0"][0] / 10
          + at(pmos, 0.25, "cgg_f", "vgs", 0.6) * cell["xpi0"][0] / 10)
    print(f"ring node: next stage's gates {cg * 1e15:.0f} fF, about {1.33 * cg * 1e15:.0f} fF with junctions "
          f"(the inverters are wider than the tables ask so that the starving devices set the slew)")

    # mirror ratios: ring starving : diode = 1 : 16.7 on both sides at about 48 uA in g
    i_g = I_RING / 16.7 * 1.07
    rows.append(("xmnd (diode g) W", cell["xns0"][0] / 16.7, cell["xmnd"][0]))
    rows.append(("xm4 (diode pb) W", cell["xps0"][0] / 15.0, cell["xm4"][0]))

    # reference: x = vgs(xmd) at about 3.4 uA/um, L = 1 um; vgs/R holds within a few % over the corners
    # because ss raises vgs as wcs raises rppd
    vgs = at(nmos, 1.0, "vgs", "id_w", 3.4e-6)
    r0, rn = 16.0e3, 75.0e3
    i_x = vgs / r0 - (VREG - vgs) / rn
    print(f"reference: vgs(xmd) {vgs:.3f} V, i(xmx) = {i_x * 1e6:.1f} uA; supply coefficient of i(xmx) "
          f"{-(1 / rn) / i_x * VREG:.2f} (d ln i / d ln vreg), set against the ring's own +0.2 f/V")

    # vctrl V-to-I: the summed current in g is about 2 (i_x + i_c); Kvco = RING_GAIN * f * 2 slope / i_g
    slope = KVCO * i_g / (RING_GAIN * F0 * 2)
    rows.append(("xrc + 1/gm(xmc) kohm", 1 / slope / 1e3, 61.0 + 6.0))

    # band fingers: BAND_STEP and 2 BAND_STEP of the base summing mirrors
    rows.append(("xms1b0 W", BAND_STEP * cell["xms1"][0] * 1.3, cell["xms1b0"][0]))
    rows.append(("xms1b1 W", 2 * BAND_STEP * cell["xms1"][0] * 1.3, cell["xms1b1"][0]))

    print(f"{'device':32s} {'from tables':>12s} {'in the cell':>12s}")
    for name, value, used in rows:
        print(f"{name:32s} {value:12.1f} {used:12.1f}")


if __name__ == "__main__":
    main()
