"""First-cut sizes of the level shifter from the gm/ID tables (typical corner), printed beside the cell's values.

Run `make tables` first. The ring's rail and the current density at slow_cold came from simulation, and nb's
capacitance is an estimate; they are constants below.
"""

import sys
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parent)]

from size_vco import F0, RAIL, ROOT, WIDTH, at, cell_widths, table  # noqa: E402

MARGIN = 0.15             # input swing below the ring's rail at which the shifter must still work
VDD = 1.2
MIRROR = 2                # xp2 over xp1
OVERLAP = 2               # xm2's current over the mirrored one while both phases are high
C_NB = 8e-15              # nb: inverter gates, both drains, xm2's overlap and the wire
LENGTHS = (0.13, 0.25, 0.5, 1.0)
SLOW_COLD = 1.25          # typical's current density over slow_cold's, each 0.15 V below its rail (simulated)


def main():
    nmos, pmos = table("nmos"), table("pmos")
    cell = cell_widths(ROOT / "cells" / "lvlup.sp")
    drive = RAIL - MARGIN

    # input length: the kit's halo raises the threshold of short devices, so the current per um at a low
    # gate voltage peaks at a longer length
    density = {length: at(nmos, length, "id_w", "vgs", drive) for length in LENGTHS}
    for length, value in density.items():
        print(f"nmos L = {length} um at {drive:.2f} V: {value * 1e6:.2f} uA/um")
    length = max(density, key=density.get)

    # nb must reach half the supply within the sixth of a period after in_q falls, on the mirrored current
    rise = 1 / (6 * F0)
    current = C_NB * VDD / 2 / rise
    w1 = SLOW_COLD * current / MIRROR / density[length]
    rows = [("xm1 L (um)", length, cell["xm1"][1]),
            ("xm1 W (um)", w1, cell["xm1"][0]),
            ("xp2 / xp1", MIRROR, cell["xp2"][0] / cell["xp1"][0]),
            ("xm2 W (um)", OVERLAP * MIRROR * w1, cell["xm2"][0])]

    # mirror pole: xp1 at the current of the design swing against the gates of xp1 and xp2
    i_design = density[length] * cell["xm1"][0]
    gm_p = i_design * at(pmos, 0.13, "gm_id", "id_w", i_design / cell["xp1"][0])
    c_na = (1 + MIRROR) * at(pmos, 0.13, "cgg_f", "id_w", i_design / cell["xp1"][0]) * cell["xp1"][0] / WIDTH
    print(f"nb needs {current * 1e6:.1f} uA; xm1 gives {i_design * 1e6:.1f} uA; "
          f"mirror pole {gm_p / (2 * np.pi * c_na) / F0:.1f} f0")
    print(f"{'item':32s} {'from tables':>12s} {'in the cell':>12s}")
    for name, value, used in rows:
        print(f"{name:32s} {value:12.2f} {used:12.2f}")


if __name__ == "__main__":
    main()
