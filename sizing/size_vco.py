"""First-cut sizes of the VCO from the gm/ID tables (typical corner), printed beside the cell's values.

Run `make tables` first (build/tables/{nmos,pmos}.csv). The ring's gain d ln f / d ln I (about 0.85) and the
rail voltage where it runs at 403 MHz came from simulation of the ring on an ideal current, the reference's
branch current and the vctrl share from the cell's operating point; they are constants below.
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
KVCO = 170e6              # Hz/V at the lock point
RING_GAIN = 0.85          # d ln f / d ln I of the current-fed ring
CHARGE_SHARE = 0.3        # share of the ring current that charges the nodes; the rest is crowbar current
                          # through both devices near the trip point (ring on an ideal current, typical)
WIDTH = 10.0              # table device width, um
KT4 = 4 * 1.380649e-23 * 300
RSH = 260.0               # rppd sheet resistance, ohm per square, and its heads, ohm um
RHEAD = 35.0

I_VCTRL = 110e-6          # vctrl share at 0.5 V; 200 uA at 0.75 V
I_FLOOR = I_RING - I_VCTRL
DEGENERATION = 0.12       # volts across the floor source's resistor
GM_ID_FLOOR = 12          # floor source and its diode: moderate inversion, vdsat about 0.13 V
GM_ID_VCTRL = 20          # xmc in weak inversion, so that its 1/gm is a small part of the slope
GM_ID_MIRROR = 15         # xmr and xms: ps high enough for xmc at vctrl 0.75 V
I_REF = 3.8e-6            # xmd's branch
FLOOR_COPY = 46 / 9       # xmfn against xmd
PRECHARGE = 10            # precharge diode and sink against the floor diode
STEP = 0.105              # band step, share of the ring current at vctrl 0.5 V (about 9 % in frequency)
VCTRL_LEG = 0.15          # band leg 0's share of the vctrl mirror
RAIL_BUDGET_100K = 4e-12  # what the filter may pass at 100 kHz, A/sqrt(Hz)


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


def resistance(name, cell):
    width, length = cell[name]
    return RSH * length / width + 2 * RHEAD / width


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

    # floor source: degenerated, so gate and channel noise reach the rail through 1 / (R + 1 / gm)
    j_floor = at(pmos, cell["xfs"][1], "id_w", "gm_id", GM_ID_FLOOR)
    r_source = DEGENERATION / I_FLOOR
    gm_floor = GM_ID_FLOOR * I_FLOOR
    g_floor = 1 / (r_source + 1 / gm_floor)
    rows.append(("xfs (floor source) W", I_FLOOR / j_floor, cell["xfs"][0]))
    rows.append(("xrs (ohm)", r_source, resistance("xrs", cell)))
    ratio = I_FLOOR / (FLOOR_COPY * I_REF)
    rows.append(("xfd (floor diode) W", cell["xfs"][0] / ratio, cell["xfd"][0]))
    rows.append(("xrd (kohm)", r_source * ratio / 1e3, resistance("xrd", cell) / 1e3))
    white = np.sqrt(KT4 * (2 / 3) * gm_floor) / (1 + gm_floor * r_source)
    white = np.hypot(white, np.sqrt(KT4 / r_source) * gm_floor * r_source / (1 + gm_floor * r_source))
    print(f"floor source: G {g_floor * 1e3:.2f} mS against gm {gm_floor * 1e3:.1f} mS, white {white * 1e12:.1f} pA/rtHz")

    # filter: the resistor's own noise, sqrt(4kT/R) / (2 pi f C) at the gate, through G at 100 kHz
    text = (ROOT / "cells" / "vco.sp").read_text()
    bends = int(re.search(r"^xrf\s.*\bb=(\d+)", text, re.M).group(1))
    copies = int(re.search(r"^xcf\s.*\bm=(\d+)", text, re.M).group(1))
    gates = cell["xfs"][0] + cell["xfs0"][0] + cell["xfs1"][0]
    c_gate = at(pmos, cell["xfs"][1], "cgg_f", "gm_id", GM_ID_FLOOR) / WIDTH * gates
    c_filter = copies * cell["xcf"][0] * cell["xcf"][1] * 1.5e-15
    c_total = c_filter + c_gate
    r_cell = resistance("xrf", cell) * (bends + 1)
    r_filter = KT4 * (g_floor / (2 * np.pi * 1e5 * c_total * RAIL_BUDGET_100K)) ** 2
    rows.append(("xrf (mohm)", r_filter / 1e6, r_cell / 1e6))
    print(f"filter: {c_filter * 1e12:.0f} pF cmim and {c_gate * 1e12:.0f} pF of gates, pole "
          f"{1 / (2 * np.pi * r_cell * c_total):.0f} Hz")
    slew = c_total * 0.6 / ((1 + PRECHARGE) * FLOOR_COPY * I_REF)
    print(f"precharge: {slew * 1e9:.0f} ns to slew gf by 0.6 V")

    # vctrl V-to-I: kvco = RING_GAIN f0 / I_ring x slope, slope = 1 / (R + 1 / gm)
    slope = KVCO * I_RING / (RING_GAIN * F0)
    gm_c = GM_ID_VCTRL * I_VCTRL
    rows.append(("xrc (ohm)", 1 / slope - 1 / gm_c, resistance("xrc", cell)))
    rows.append(("xmc (V-to-I) W", I_VCTRL / at(nmos, 0.5, "id_w", "gm_id", GM_ID_VCTRL), cell["xmc"][0]))
    rows.append(("xmr, xms (mirror) W", 220e-6 / at(pmos, 1.0, "id_w", "gm_id", GM_ID_MIRROR), cell["xmr"][0]))
    print(f"vctrl share: {slope * 1e6:.0f} uA/V; mirror white {np.sqrt(2 * 4 * 1.6e-19 * I_VCTRL / 2) * 1e12:.1f} pA/rtHz")

    # band legs: each step a STEP share of the ring current, VCTRL_LEG of it from the vctrl mirror
    share = (STEP * I_RING - VCTRL_LEG * I_VCTRL) / I_FLOOR
    rows.append(("xfs0 (band0 floor leg) W", share * cell["xfs"][0], cell["xfs0"][0]))
    rows.append(("xfs1 (band1 floor leg) W", 2 * share * cell["xfs"][0], cell["xfs1"][0]))
    rows.append(("xms0 (band0 vctrl leg) W", VCTRL_LEG * cell["xms"][0], cell["xms0"][0]))

    print(f"{'device':32s} {'from tables':>12s} {'in the cell':>12s}")
    for name, value, used in rows:
        print(f"{name:32s} {value:12.1f} {used:12.1f}")


if __name__ == "__main__":
    main()
