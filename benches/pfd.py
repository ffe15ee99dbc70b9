"""PFD with the divider's one-period fdiv pulse: reset pulse, up/dn widths and the sign of the pump's net charge."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import measure  # noqa: E402
from loop import problems, read  # noqa: E402

# positive: ref leads, so the pump should source charge into vctrl
LEADS_NS = (0, 0.05, -0.05, 0.1, -0.1, 0.2, -0.2, 0.5, -0.5, 1, -1, 2, -2, 5, -5, 10, -10, 20, -20, 50, -50)
SLOT = 200e-9
FIRST = 100e-9
EDGE = 60e-9
WINDOW = (40e-9, 190e-9)
RAMP = 80e-12
REF_HIGH = 50e-9
# fdiv is the first 2/3 cell's modout, high for one vco period
FDIV_HIGH = 1 / 403e6
# below this lead the pump's own switching charge, a few fC, can outweigh the
# lead's charge, so the sign is judged from here on and the offset printed
SIGN_FROM_NS = 0.1


def edges(lead_ns, side):
    """Rising edges of ref or fdiv, one a slot, the later input at EDGE + |lead|."""
    times = []
    for k, lead in enumerate(lead_ns):
        late = (side == "ref") == (lead < 0)
        times.append(FIRST + k * SLOT + EDGE + (abs(lead) * 1e-9 if late else 0))
    return times


def pwl(times, high, vdd):
    points = ["0 0"]
    for start in times:
        points += [f"{start:.5e} 0", f"{start + RAMP:.5e} {vdd}", f"{start + high:.5e} {vdd}", f"{start + high + RAMP:.5e} 0"]
    return "pwl(" + " ".join(points) + ")"


def deck(header, netlist, vdd, data):
    stop = FIRST + len(LEADS_NS) * SLOT
    return f"""* pfd with the pump, every lead in its own 200 ns slot
.include {header}
.include {netlist}
.include {ROOT}/benches/bias.inc

vsup vdd 0 {vdd}
xb ibias_reg ibias_cp vdd bench_bias
rreg ibias_reg 0 50k
vref refi 0 {pwl(edges(LEADS_NS, "ref"), REF_HIGH, vdd)}
vdiv fdivi 0 {pwl(edges(LEADS_NS, "fdiv"), FDIV_HIGH, vdd)}
vrst rsti 0 pwl(0 {vdd} 50n {vdd} 50.08n 0)
rref refi ref 50
rdiv fdivi fdiv 50
rrst rsti rst 50
vctl ctl 0 0.5

xpfd ref fdiv rst up upb dn dnb vdd 0 pfd
xbias ibias_cp ctl 0 vbp vbpc vbn vbnc vrep vdd 0 cp_bias
xpump up upb dn dnb 0 vbp vbpc vbn vbnc vrep ctl vdd 0 cp

.control
save v(up) v(dn) i(vctl)
tran 1n {stop:.4e}
set wr_singlescale
set wr_vecnames
wrdata {data} v(up) v(dn) i(vctl)
.endc
.end
"""


def figures(waves, vdd):
    """Per slot: up and dn widths and the net charge into vctrl; then the bench's figures."""
    t = waves["time"]
    rows = []
    for k, lead in enumerate(LEADS_NS):
        start, stop = FIRST + k * SLOT + WINDOW[0], FIRST + k * SLOT + WINDOW[1]
        up = measure.pulse_width(t, waves["v(up)"], vdd / 2, start, stop)
        dn = measure.pulse_width(t, waves["v(dn)"], vdd / 2, start, stop)
        charge = measure.integral(t, waves["i(vctl)"], start, stop)
        rows.append((lead, up, dn, charge))
    return rows


def summary(rows):
    zero = [row for row in rows if row[0] == 0]
    if len(zero) != 1:
        raise measure.MeasureError("the leads hold no single zero")
    _, up, dn, charge = zero[0]
    wrong = [lead for lead, _, _, q in rows if abs(lead) >= SIGN_FROM_NS and np.sign(q) != np.sign(lead)]
    return {
        "reset_ps": [min(u, d) * 1e12 for _, u, d, _ in rows],
        "width_difference_ps": abs(up - dn) * 1e12,
        "zero_lead_charge_fc": charge * 1e15,
        "sign_errors": len(wrong),
    }, wrong


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = folder / "pfd.data"
    path = folder / "pfd.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, data))
    log = folder / "pfd.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode or problems(text):
        sys.exit(f"ngspice failed on {path.name}, see {log}: " + "; ".join(problems(text)[:3]))

    rows = figures(read(data), vdd)
    with open(folder / "pfd.csv", "w") as table:
        table.write("lead_ns,up_ps,dn_ps,charge_fc\n")
        for lead, up, dn, charge in rows:
            table.write(f"{lead},{up * 1e12:.1f},{dn * 1e12:.1f},{charge * 1e15:.3f}\n")
    values, wrong = summary(rows)
    for width in values.pop("reset_ps"):
        print(f"reset_ps = {width:.1f}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    if wrong:
        print("pfd: the net charge has the wrong sign at leads " + ", ".join(f"{lead} ns" for lead in wrong), file=sys.stderr)


if __name__ == "__main__":
    main()
