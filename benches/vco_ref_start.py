"""Equilibria of the VCO's Vgs/R reference at DC, from its loop broken at gp.

A zero-current or partly started state shows as a second zero of the current that the amplifier's side pushes
into gp, or as a pull-down of leakage size, which a supply ramp does not start within microseconds. Neither an
operating point nor a closed-loop sweep of vreg shows either: both follow the running branch even with the
start-up device removed.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[1] / "model")]

import vco_harness  # noqa: E402
from measure import MeasureError  # noqa: E402
from vco_ref_loop import LoopError, probe_netlist  # noqa: E402

VREGS = (0.6, 0.75, 0.9, 0.95)
NOMINAL = 0.9
STEP = 0.5e-3
# the pull-down is judged from this far above the operating point, where it no longer tends to zero
CLEAR = 0.05
VECTORS = "i(vam) @n.xvco.xmx.nsg13_lv_pmos[ids]"


def deck(header, netlist, vreg, data):
    return f"""* vco_ref_start: reference loop broken at gp, vreg {vreg}
{header}
{vco_harness.bench_source(netlist)}
vreg vreg 0 {vreg}
vctrl vctrl 0 0.5
vb1 band1 0 0
vb0 band0 0 0
xvco vctrl band1 band0 vreg ring ringq 0 gpa gp vco
vam gpa gp 0
vgp gp 0 0
.control
save {VECTORS}
dc vgp 0 {vreg} {STEP}
wrdata {data} {VECTORS}
.endc
.end
"""


def read_sweep(path):
    """gp, the current pushed into gp, and i(xmx) from a sweep's wrdata file."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"no sweep data in {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or data.shape[0] < 10:
        raise MeasureError(f"{path} holds {data.shape}, expected two vectors")
    return data[:, 0], data[:, 1], data[:, 3]


def _ordered(gp, push):
    gp, push = np.asarray(gp, dtype=float), np.asarray(push, dtype=float)
    if gp.shape != push.shape or gp.size < 3 or not np.all(np.isfinite(gp)) or not np.all(np.isfinite(push)):
        raise MeasureError("the sweep is short, unequal or not finite")
    order = np.argsort(gp)
    return gp[order], push[order]


def equilibria(gp, push):
    """Zeros of the pushed current, in rising gp, as (gp, stable). Stable where it falls through zero."""
    gp, push = _ordered(gp, push)
    found = []
    for k in np.nonzero(np.sign(push[:-1]) != np.sign(push[1:]))[0]:
        if push[k] == 0 and k > 0:
            continue
        at = gp[k] - push[k] * (gp[k + 1] - gp[k]) / (push[k + 1] - push[k])
        found.append((float(at), bool(push[k] > push[k + 1])))
    return found


def weakest_pull(gp, push, above):
    """Smallest pull-down (the negated pushed current) at gp from above upwards, and where it is."""
    gp, push = _ordered(gp, push)
    keep = gp >= above
    if not keep.any():
        raise MeasureError("nothing of the sweep lies above the operating point")
    k = np.argmin(-push[keep])
    return float(-push[keep][k]), float(gp[keep][k])


def figures(sweeps):
    """From {vreg: (gp, push, ix)}: the most equilibria in any sweep, the weakest pull-down from CLEAR above the
    operating point over all sweeps, and the reference current at NOMINAL."""
    most, pulls, current = 0, [], None
    for vreg, (gp, push, ix) in sorted(sweeps.items()):
        found = equilibria(gp, push)
        most = max(most, len(found))
        stable = [at for at, kind in found if kind]
        if not stable:
            raise MeasureError(f"the reference has no operating point at vreg {vreg} V")
        pulls.append(weakest_pull(gp, push, max(stable) + CLEAR)[0])
        if vreg == NOMINAL:
            order = np.argsort(gp)
            current = float(np.interp(max(stable), np.asarray(gp)[order], np.asarray(ix)[order]))
    if current is None:
        raise MeasureError(f"no sweep at {NOMINAL} V")
    return most, min(pulls), current


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) / "vco_ref_start"
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = probe_netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    vco_harness.spiceinit(folder)
    paths = []
    for vreg in VREGS:
        path = folder / f"map_{vreg:.2f}.sp"
        path.write_text(deck(header, netlist, vreg, path.with_suffix(".data").name))
        paths.append(path)
    vco_harness.run_all(paths)
    sweeps = {vreg: read_sweep(path.with_suffix(".data")) for vreg, path in zip(VREGS, paths)}
    most, pull, current = figures(sweeps)
    print(f"equilibria_max = {most}")
    print(f"pull_min_ua = {pull * 1e6:.3f}")
    print(f"iref_ua = {current * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (vco_harness.SimulationError, MeasureError, LoopError) as error:
        sys.exit(f"vco_ref_start: {error}")
