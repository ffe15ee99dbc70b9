"""Reset pulse width and power of the PFD at the corners, driving the pump."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
OSDI = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
CORNERS = {
    "typ": ("tt", "typ", 1.2, 27),
    "slow": ("ss", "wcs", 1.08, 85),
    "slow_cold": ("ss", "wcs", 1.08, -20),
    "fast": ("ff", "bcs", 1.32, -20),
}


def deck(corner):
    process, rc, vdd, temp = CORNERS[corner]
    cells = "".join(f".include {ROOT}/cells/{name}.sp\n" for name in ("pfd", "cp", "cp_bias"))
    return f"""pfd reset pulse at {corner}
.lib {MODELS}/cornerMOSlv.lib mos_{process}
.lib {MODELS}/cornerRES.lib res_{rc}
.lib {MODELS}/cornerCAP.lib cap_{rc}
.include {ROOT}/benches/bias.inc
{cells}.temp {temp}
.option method=gear reltol=1e-4
vsup vdd 0 {vdd}
vpfd vddp 0 {vdd}
xb ibias_reg ibias_cp vdd bench_bias
rreg ibias_reg 0 50k
vref refi 0 pulse(0 {vdd} 100n 80p 80p 49.92n 100n)
vdiv fdivi 0 pulse(0 {vdd} 100n 80p 80p 49.92n 100n)
vrst rsti 0 pwl(0 {vdd} 50n {vdd} 50.08n 0)
rref refi ref 50
rdiv fdivi fdiv 50
rrst rsti rst 50
vctl ctl 0 0.5
xpfd ref fdiv rst up upb dn dnb vddp 0 pfd
xbias ibias_cp ctl 0 vbp vbpc vbn vbnc vrep vdd 0 cp_bias
xpump up upb dn dnb 0 vbp vbpc vbn vbnc vrep ctl vdd 0 cp
.control
set num_threads=1
tran 0.1n 320n
meas tran up_rise when v(up)={vdd / 2} rise=2
meas tran up_fall when v(up)={vdd / 2} fall=2
meas tran dn_rise when v(dn)={vdd / 2} rise=2
meas tran dn_fall when v(dn)={vdd / 2} fall=2
meas tran ipfd avg i(vpfd) from=200n to=300n
let width_up = (up_fall - up_rise) * 1e12
let width_dn = (dn_fall - dn_rise) * 1e12
let power_uw = -ipfd * {vdd} * 1e6
meas tran level_cross find v(up) when v(up)=v(upb) cross=3
echo "width_up_ps = $&width_up"
echo "width_dn_ps = $&width_dn"
echo "power_uw = $&power_uw"
echo "cross_level_v = $&level_cross"
.endc
.end
"""


def run(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    path = folder / f"pfd_{corner}.sp"
    path.write_text(deck(corner))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = ([-+\d.eE]+)$", done.stdout, re.M))
    if done.returncode or len(figures) < 4:
        sys.exit(f"ngspice failed at {corner}: {done.stdout[-800:]}{done.stderr[-800:]}")
    return {name: float(value) for name, value in figures.items()}


if __name__ == "__main__":
    folder = ROOT / "build" / "pfd_sizing"
    for corner in sys.argv[1:] or CORNERS:
        result = run(corner, folder)
        print(corner, " ".join(f"{name}={value:.4g}" for name, value in result.items()))
