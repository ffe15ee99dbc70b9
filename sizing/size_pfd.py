"""Reset pulse, power, dead zone and held-clock checks of the PFD, driving the pump."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

MAIN = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
OSDI = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
FOLDER = MAIN / "build" / "pfd_sizing"
CORNERS = {
    "typ": ("tt", "typ", 1.2, 27),
    "slow": ("ss", "wcs", 1.08, 85),
    "slow_cold": ("ss", "wcs", 1.08, -20),
    "fast": ("ff", "bcs", 1.32, -20),
}
OFFSETS_NS = (-50, -45, -20, -2, -0.5, -0.1, 0, 0.1, 0.5, 2, 20, 45, 50)
# fdiv is the first 2/3 cell's modout, high for one vco period
FDIV_HIGH_NS = 1e3 / 403


def header(corner, title):
    process, rc, vdd, temp = CORNERS[corner]
    return f"""{title}
.lib {MODELS}/cornerMOSlv.lib mos_{process}
.lib {MODELS}/cornerRES.lib res_{rc}
.lib {MODELS}/cornerCAP.lib cap_{rc}
.include {MAIN}/benches/bias.inc
.include {MAIN}/cells/pfd.sp
.include {MAIN}/cells/cp.sp
.include {MAIN}/cells/cp_bias.sp
.temp {temp}
.option method=gear reltol=1e-4
vsup vdd 0 {vdd}
vpfd vddp 0 {vdd}
xb ibias_reg ibias_cp vdd bench_bias
rreg ibias_reg 0 50k
vrst rsti 0 pwl(0 {vdd} 50n {vdd} 50.08n 0)
rref refi ref 50
rdiv fdivi fdiv 50
rrst rsti rst 50
vctl ctl 0 0.5
xpfd ref fdiv rst up upb dn dnb vddp 0 pfd
xbias ibias_cp ctl 0 vbp vbpc vbn vbnc vrep vdd 0 cp_bias
xpump up upb dn dnb 0 vbp vbpc vbn vbnc vrep ctl vdd 0 cp
"""


def pulse_deck(corner):
    vdd = CORNERS[corner][2]
    return header(corner, f"pfd reset pulse at {corner}") + f"""vref refi 0 pulse(0 {vdd} 100n 80p 80p 49.92n 100n)
vdiv fdivi 0 pulse(0 {vdd} 100n 80p 80p {FDIV_HIGH_NS - 0.08:.3f}n 100n)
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
meas tran level_cross_dn find v(dn) when v(dn)=v(dnb) cross=3
echo "width_up_ps = $&width_up"
echo "width_dn_ps = $&width_dn"
echo "power_uw = $&power_uw"
echo "cross_level_v = $&level_cross"
echo "cross_level_dn_v = $&level_cross_dn"
.endc
.end
"""


def sweep_deck(corner, offset_ns):
    vdd = CORNERS[corner][2]
    ref_delay = 100 + max(0.0, offset_ns)
    div_delay = 100 + max(0.0, -offset_ns)
    return header(corner, f"pfd phase offset {offset_ns} ns at {corner}") + f"""vref refi 0 pulse(0 {vdd} {ref_delay}n 80p 80p 49.92n 100n)
vdiv fdivi 0 pulse(0 {vdd} {div_delay}n 80p 80p {FDIV_HIGH_NS - 0.08:.3f}n 100n)
.control
set num_threads=1
tran 0.1n 360n
meas tran charge integ i(vctl) from=240n to=340n
let charge_fc = charge * 1e15
echo "charge_fc = $&charge_fc"
.endc
.end
"""


def hold_deck(corner, held):
    vdd = CORNERS[corner][2]
    long = f"pwl(0 0 100n 0 100.08n {vdd} 160n {vdd} 160.08n 0)"
    short = f"pwl(0 0 130n 0 130.08n {vdd} 135n {vdd} 135.08n 0)"
    first, second = (long, short) if held == "ref" else (short, long)
    return header(corner, f"pfd held {held} at {corner}") + f"""vref refi 0 {first}
vdiv fdivi 0 {second}
.control
set num_threads=1
tran 0.1n 200n
wrdata hold_{held}_{corner}.txt v(up) v(dn)
meas tran clear_end when v(xpfd.clr)={vdd / 2} fall=2
meas tran ua_at_release find v(xpfd.ua) at=clear_end
meas tran da_at_release find v(xpfd.da) at=clear_end
echo "ua_at_release_v = $&ua_at_release"
echo "da_at_release_v = $&da_at_release"
.endc
.end
"""


def spice(name, text):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    (FOLDER / ".spiceinit").write_text("\n".join(lines) + "\n")
    (FOLDER / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=FOLDER, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = ([-+\d.eE]+)$", done.stdout, re.M))
    if done.returncode or not figures:
        sys.exit(f"ngspice failed on {name}: {done.stdout[-800:]}{done.stderr[-800:]}")
    return {key: float(value) for key, value in figures.items()}


def edges(values, level):
    high = [value > level for value in values]
    return sum(1 for before, after in zip(high, high[1:]) if after and not before)


def hold(corner, held):
    figures = spice(f"hold_{held}_{corner}.sp", hold_deck(corner, held))
    vdd = CORNERS[corner][2]
    text = (FOLDER / f"hold_{held}_{corner}.txt").read_text()
    rows = [list(map(float, line.split())) for line in text.split("\n") if line.strip()]
    window = [row for row in rows if 95e-9 < row[0] < 200e-9]
    column = 1 if held == "ref" else 3
    early = [row[column] for row in window if 105e-9 < row[0] < 129e-9]
    late = [row[column] for row in window if 132e-9 < row[0] < 200e-9]
    figures.update(up_edges=edges([row[1] for row in window], vdd / 2),
                   dn_edges=edges([row[3] for row in window], vdd / 2),
                   held_min_v=min(early), held_max_after_v=max(late))
    return figures


if __name__ == "__main__":
    FOLDER.mkdir(exist_ok=True)
    mode = sys.argv[1] if len(sys.argv) > 1 else "pulse"
    corners = sys.argv[2:] or list(CORNERS)
    with ThreadPoolExecutor(max_workers=int(os.environ.get("JOBS", "2"))) as pool:
        if mode == "pulse":
            jobs = {corner: pool.submit(spice, f"pfd_{corner}.sp", pulse_deck(corner)) for corner in corners}
        elif mode == "sweep":
            jobs = {(corner, offset): pool.submit(spice, f"sweep_{corner}_{offset}.sp", sweep_deck(corner, offset))
                    for corner in corners for offset in OFFSETS_NS}
        else:
            jobs = {(corner, held): pool.submit(hold, corner, held) for corner in corners for held in ("ref", "fdiv")}
        for key, job in jobs.items():
            print(key, " ".join(f"{name}={value:.4g}" for name, value in job.result().items()), flush=True)
