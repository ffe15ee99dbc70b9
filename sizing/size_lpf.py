"""Loop filter values from the loop numbers, and the wide switch's on-resistance at the corners."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
OSDI = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
SHEET = 260.0
CMIM = 1.5e-15
CMIM_MAX = 8e-12
CORNERS = {"typ": ("tt", 1.2, 27), "slow": ("ss", 1.08, 85), "slow_cold": ("ss", 1.08, -20), "fast": ("ff", 1.32, -20)}

ICP_WIDE = 50e-6
KVCO = 150e6
DIVIDER = 40.3
CROSSOVER_WIDE = 380e3
RATIO = 16
VCO_INPUT = 0.5e-12
VREG = 0.9
TAP = 0.5
TAP_THEVENIN = 1.2e3
PRECHARGE_TIME = 1.5e-6


def filter_values():
    """R sets the wide crossover, the zero sits a factor 4 below it and the C2 pole 4 above."""
    wc = 2 * math.pi * CROSSOVER_WIDE
    r_wide = wc * DIVIDER / (ICP_WIDE * KVCO)
    c1 = math.sqrt(RATIO) / (wc * r_wide)
    return c1, c1 / RATIO, r_wide, 3.2 * r_wide


def switch_resistance(corner, folder):
    process, vdd, temp = CORNERS[corner]
    deck = f"""wide switch at {corner}
.lib {MODELS}/cornerMOSlv.lib mos_{process}
.temp {temp}
vdd vdd 0 {vdd}
vn nr 0 0.5
vt nt nc1 0
vc nc1 0 0.499
xn nr vdd nt 0 sg13_lv_nmos w=80u l=0.13u ng=8
xp nr 0 nt vdd sg13_lv_pmos w=160u l=0.13u ng=16
.control
op
let ron = 1m / i(vt)
echo "ron = $&ron"
.endc
.end
"""
    path = folder / f"switch_{corner}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    found = re.search(r"^ron = ([-+\d.eE]+)$", done.stdout, re.M)
    if done.returncode or not found:
        sys.exit(f"ngspice failed at {corner}: {done.stdout[-500:]}")
    return abs(float(found.group(1)))


if __name__ == "__main__":
    c1, c2, r_wide, r_narrow = filter_values()
    cells = math.ceil(c1 / CMIM_MAX)
    print(f"c1 = {c1 * 1e12:.1f} pF, at least {cells} mim cells; chosen 130 pF as 17 cells of 71.4 um square")
    print(f"c2 = {c2 * 1e12:.2f} pF, of which {(c2 - VCO_INPUT) * 1e12:.2f} pF in the filter")
    print(f"r wide = {r_wide / 1e3:.2f} kohm, r narrow = {r_narrow / 1e3:.2f} kohm, switched part {(r_narrow - r_wide) / 1e3:.2f} kohm")
    folder = ROOT / "build" / "lpf_sizing"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(["set ng_nomodcheck"] + [f"osdi {p}" for p in sorted(OSDI.glob("*.osdi"))]) + "\n")
    ron = {corner: switch_resistance(corner, folder) for corner in CORNERS}
    for corner, value in ron.items():
        print(f"wide switch at {corner}: {value:.0f} ohm, {value / r_wide * 100:.2f} % of r wide")
    r_wide = 13.5e3
    r_narrow = 3.2 * r_wide
    print("built with r wide = 13.5 kohm, which leaves phase for the sampling delay")
    fixed = r_wide - ron["typ"]
    print(f"fixed wide part = {fixed / 1e3:.2f} kohm = {fixed / SHEET:.1f} squares of rppd, 1 um wide")
    print(f"switched part = {(r_narrow - r_wide) / SHEET:.1f} squares of rppd, 1 um wide")

    slowest = 1.1 * (c1 + c2)
    r_limit = PRECHARGE_TIME / (math.log(100) * slowest)
    print(f"precharge: 1 % in {PRECHARGE_TIME * 1e6:.1f} us into {slowest * 1e12:.0f} pF allows {r_limit / 1e3:.2f} kohm in all")
    top, bottom = TAP_THEVENIN * VREG / TAP, TAP_THEVENIN * VREG / (VREG - TAP)
    print(f"tap thevenin {TAP_THEVENIN / 1e3:.1f} kohm leaves the rest to the switches: "
          f"{top / 1e3:.2f} kohm over {bottom / 1e3:.2f} kohm, {VREG / (top + bottom) * 1e6:.0f} uA while rst")
    print(f"as rppd 2 um wide: {2 * top / SHEET:.1f} um over {2 * bottom / SHEET:.1f} um, less the foot switch")
