"""First-cut sizes of the VCO from the gm/ID tables (typical corner), printed beside the cell's values.

Run `make tables` first (build/tables/{nmos,pmos}.csv). The ring's gain d ln f / d ln I (about 0.85), the
rail voltage where it runs at 403 MHz and the corner spread of the frequency at a fixed current came from
simulation of the ring on an ideal current; they are constants below.
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"

F0 = 403e6
VREG = 0.9
RAIL = 0.49               # ring rail at 403 MHz, typical (0.45 fast, 0.59 slow_cold)
I_RING = 1.0e-3           # ring current at lock, typical
I_REF = 100e-6            # source's reference current
KVCO = 170e6              # Hz/V at the lock point
RING_GAIN = 0.85          # d ln f / d ln I of the current-fed ring
CORNER_SPREAD = 1.31      # fast over slow_cold, frequency at vctrl = 0.5 V in one band
CHARGE_SHARE = 0.3        # share of the ring current that charges the nodes; the rest is crowbar current
                          # through both devices near the trip point (ring on an ideal current, typical)
WIDTH = 10.0              # table device width, um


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

    # ring: self-loaded, so the node charge 3 C V f carries the charging share of the current. pmos at
    # L = 0.13 um, nmos at L = 0.25 um (its lowest threshold), a quarter of the pmos width; gates fully on,
    # half again for junctions and miller
    c_p = at(pmos, 0.13, "cgg_f", "vgs", RAIL) / WIDTH
    c_n = at(nmos, 0.25, "cgg_f", "vgs", RAIL) / WIDTH
    per_um = 1.5 * (c_p + c_n / 4)
    wp = CHARGE_SHARE * I_RING / (3 * RAIL * F0 * per_um)
    rows.append(("xp0 (ring pmos) W", wp, cell["xp0"][0]))
    rows.append(("xn0 (ring nmos) W", wp / 4, cell["xn0"][0]))

    # source: weak inversion (gm/ID about 20) so that it and its cascode share 0.3 V at slow_cold
    j_source = at(pmos, 0.5, "id_w", "gm_id", 20) * 1e6
    rows.append(("xms (source) W at 1.2 I_ring", 1.2 * I_RING / (j_source * 1e-6), cell["xms"][0]))
    rows.append(("xmr (reference diode) W", cell["xms"][0] * I_REF / I_RING / 1.04, cell["xmr"][0]))

    # band legs: steps of 12 % of the base leg, so that adjacent windows of +-0.1 V overlap and four codes
    # span the corner spread
    window = KVCO * 0.2 / F0
    step = 0.12
    span = (1 + 3 * step) ** RING_GAIN * (1 + window)
    print(f"band window {window * 100:.1f} % of f, step {RING_GAIN * step * 100:.1f} %, "
          f"span {span:.2f} against a corner spread of {CORNER_SPREAD:.2f}")
    rows.append(("xms0 (band0 leg) W", step * cell["xms"][0], cell["xms0"][0]))
    rows.append(("xms1 (band1 leg) W", 2 * step * cell["xms"][0], cell["xms1"][0]))

    # vctrl V-to-I: kvco = RING_GAIN f0 gm_total / I_ref, where the floor copy's own drain
    # sensitivity adds about as much again as 1/xrc
    gm_total = KVCO * I_REF / (RING_GAIN * F0)
    rows.append(("xrc (kohm)", 2 / gm_total / 1e3, cell["xrc"][1] * 0.26))

    print(f"{'device':32s} {'from tables':>12s} {'in the cell':>12s}")
    for name, value, used in rows:
        print(f"{name:32s} {value:12.1f} {used:12.1f}")


if __name__ == "__main__":
    main()
