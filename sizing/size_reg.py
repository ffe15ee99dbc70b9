"""First-cut sizes of the regulator from the gm/ID tables (typical corner), printed beside the cell's values.

Run `make tables` first. The slow-corner factor on the pass device's current density and the pair's effective
gm were taken from simulation, and the loop's margin was checked there (benches/reg_loop.py,
benches/vco_push.py).
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parent)]

from size_vco import ROOT, at, cell_widths, table  # noqa: E402

I_PASS = 1.3e-3          # the VCO's most at slow and slow_cold, with margin
HEADROOM = 0.17          # vdd 1.08 V less vreg 0.91 V
SLOW = 0.65              # current density at ss 85 C against typical at the same vsg (simulated)
I_BIAS = 10e-6           # ibias_reg
VREG = 0.9
VREF = 0.68               # reference tap; the bias pin sits just above it, under 0.70 V
C_OUT = 150e-12
R_DIVIDER = 150e3
F_FILTER = 5e3
C_FILTER = 3.8e-12
PAIR_GM_ID = 17          # weak inversion, long L for its flicker
LOAD_GM_ID = 15          # headroom for nt at slow_cold
LOAD_L = 2.0
BETA = VREF / VREG
# fb to the mirror's output current at typ, simulated: the pair sits at about 80 mV of vds under the cascodes,
# so it has less gm than the table's saturated figure
PAIR_GM = 111e-6
# crossover a tenth of the mirror's pole, whose doublet otherwise costs about 15 deg there
MIRROR_MARGIN = 10
RSH = 260.0              # rppd sheet resistance, ohm per square, and its heads, ohm um
RHEAD = 35.0
CMIM = 1.5e-15           # per um2


def resistance(name, cell):
    width, length = cell[name]
    return RSH * length / width + 2 * RHEAD / width


def cell_caps(path):
    caps = {}
    for line in Path(path).read_text().splitlines():
        found = re.match(r"^(x\w+)\s.*\bcap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u(?:\s+m=(\d+))?", line)
        if found:
            caps[found.group(1)] = float(found.group(2)) * float(found.group(3)) * int(found.group(4) or 1) * CMIM
    return caps


def main():
    nmos, pmos = table("nmos"), table("pmos")
    cell = cell_widths(ROOT / "cells" / "reg.sp")
    rows = []
    # pass device: vdsat below the headroom less 40 mV needs gm/ID of about 13 or more; L = 0.5 um
    gmid = 2 / (HEADROOM - 0.04)
    j = at(pmos, 0.5, "id_w", "gm_id", gmid)
    rows.append(("xmp W (um)", I_PASS / (j * SLOW), cell["xmp"][0]))
    gm_pass = I_PASS * gmid
    # output pole against C_OUT, and the crossover set by Cc through the cascode: about gm_pass Cc / (C_o C_OUT)
    cgs = at(pmos, 0.5, "cgg_f", "gm_id", gmid) * cell["xmp"][0] / 10
    print(f"pass device: gm/ID {gmid:.1f}, gm {gm_pass * 1e3:.1f} mS, cgs about {cgs * 1e12:.1f} pF, "
          f"gm/C_out = {gm_pass / (2 * np.pi * C_OUT) / 1e6:.1f} MHz")
    # reference string: VREF / I_BIAS below the tap in three units; divider from vreg: 150 kohm, fb = VREF / VREG
    rows.append(("reference unit below the tap (kohm)", VREF / I_BIAS / 3 / 1e3, cell["xrr2"][1] * 0.26))
    rows.append(("divider top (kohm)", R_DIVIDER / 1e3 * (1 - VREF / VREG), cell["xrd1"][1] * 0.26))
    # reference filter: pole near F_FILTER with C_FILTER small enough to charge from the tap during rst
    rows.append(("filter resistor (Mohm)", 1 / (2 * np.pi * F_FILTER * C_FILTER) / 1e6, resistance("xrf", cell) / 1e6))
    print(f"filter charge from the tap during rst: tau {VREF / I_BIAS * C_FILTER * 1e6:.2f} us")
    # input pair at about 8 uA a side in weak inversion, and a load of lower gm/ID, so that the pair's gm
    # stands above the load's; L = 4 um, beyond the tables, from L = 3 um at 3/4 of the density
    j1 = at(nmos, 3.0, "id_w", "gm_id", PAIR_GM_ID) * 3 / 4
    rows.append(("xm1 W at L = 4 um (um)", 8e-6 / j1, cell["xm1"][0]))
    j3 = at(pmos, LOAD_L, "id_w", "gm_id", LOAD_GM_ID)
    w3 = 8e-6 / j3
    rows.append(("xm3 W at L = 2 um (um)", w3, cell["xm3"][0]))

    # the mirror's pole, gm3 over both gates, and the miller capacitance that puts the crossover
    # beta gm1 / cc a tenth below it
    c_mirror = 2 * at(pmos, LOAD_L, "cgg_f", "gm_id", LOAD_GM_ID) / 10 * w3
    f_mirror = 8e-6 * LOAD_GM_ID / (2 * np.pi * c_mirror)
    f_cross = f_mirror / MIRROR_MARGIN
    print(f"mirror: {c_mirror * 1e12:.2f} pF, pole {f_mirror / 1e6:.1f} MHz; crossover {f_cross / 1e6:.2f} MHz")
    c_cell = cell_caps(ROOT / "cells" / "reg.sp")["xcc"]
    rows.append(("xcc (pF)", BETA * PAIR_GM / (2 * np.pi * f_cross) * 1e12, c_cell * 1e12))

    # nmos cascodes on the pair, gates on the 0.68 V tap: weak inversion leaves the pair about 0.12 V at
    # slow_cold, where vgs is highest
    j5 = at(nmos, 0.5, "id_w", "gm_id", 26)
    rows.append(("xm5 W (um)", 8e-6 / j5, cell["xm5"][0]))
    print(f"{'item':32s} {'from tables':>12s} {'in the cell':>12s}")
    for name, value, used in rows:
        print(f"{name:32s} {value:12.1f} {used:12.1f}")


if __name__ == "__main__":
    main()
