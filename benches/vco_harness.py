"""What the VCO benches share: the ngspice start-up file, running decks, reading wrdata output, and the
VCO, regulator and level shifter harness with the bench bias."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402

VCTRL = 0.5
# the loop filter seen from vctrl: its zero resistor (wide) and C2
R_FILTER = 13.5e3
C2 = 8e-12
# the vco's gate load on vctrl as a cap_cmim, 0.49 pF as reviewed on the corners landing's vco
C_INPUT = "w=17.5u l=17.5u"
# the lvlup output load: divider's first 2/3 cell, output buffer and wire
C_LVL = 25e-15
SETTLE = 100e-9
STOP = 200e-9
# decks run side by side, each ngspice on one thread
WORKERS = int(os.environ.get("CURLO_WORKERS", "3"))
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"could not find|unknown subckt", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def spiceinit(folder):
    """ngspice start-up file for a run folder: one thread, the kit's OSDI models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(path):
    """Run one deck with ngspice -b in its folder; raise SimulationError on any failure. Returns the log text."""
    path = Path(path)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    if done.returncode or ERRORS.search(log):
        raise SimulationError(f"ngspice failed on {path}: {log[-1500:]}")
    return log


def run_all(paths, workers=WORKERS):
    """Run decks side by side, each ngspice on one thread; raise on the first failure."""
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(paths)))) as pool:
        return list(pool.map(run, paths))


def read_data(path, columns):
    """wrdata output as (time, [column...]); wrdata repeats the time before every vector."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no data in {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 10:
        raise SimulationError(f"{path} holds {data.shape}, expected {columns} vectors")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def ring_level(t, ring, start=SETTLE):
    """Crossing level of a ring node: its mean from start on, since the ring's rail floats below vreg."""
    t, ring = np.asarray(t, dtype=float), np.asarray(ring, dtype=float)
    keep = t >= start
    if not keep.any() or np.ptp(ring[keep]) < 0.1:
        raise SimulationError("the ring node does not swing")
    return float(np.mean(ring[keep]))


def running_means(t, ring, *values, start=SETTLE, stop=STOP):
    """The ring's frequency from start to stop, and each value's mean over the ring's whole periods there."""
    level = ring_level(t, ring, start)
    frequency = measure.ring_frequency(t, ring, level, start, stop)
    edges = measure.crossings(t, ring, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    return (frequency, *(measure.period_mean(t, value, edges) for value in values))


def bench_source(netlist_text):
    """The cells and the bench's bias generator as deck text."""
    return f".include {ROOT / 'benches' / 'bias.inc'}\n{netlist_text}\n"


def harness(band, vctrl=VCTRL, vdd="{vdd}"):
    """VCO, regulator and lvlup with the bench bias, band pins and vctrl through the filter's impedance.

    Nodes: vdd, vreg, ring (out_p), ringq (out_q), out (lvlup), vctrl, rst (held low). The ring is started from out_p = 0 by .ic.
    """
    band1, band0 = (band >> 1) & 1, band & 1
    return f"""vdd vdd 0 {vdd}
xbias ibias_reg ibias_cp vdd bench_bias
* the pump's bias pin is not used here: its current goes to a quiet node
vcp ibias_cp 0 0.6
xreg ibias_reg rst vreg vdd 0 reg
xvco vctrl band1 band0 vreg ring ringq 0 vco
xlvl ring ringq out vdd 0 lvlup
cl out 0 {C_LVL}
* band pins: CMOS levels through 1 kohm
vb1 nb1 0 {{{band1}*vdd}}
rb1 nb1 band1 1k
vb0 nb0 0 {{{band0}*vdd}}
rb0 nb0 band0 1k
* reset low
vrst rst 0 0
* vctrl held through the filter's zero resistor, with C2 at the node
vhold hold 0 {vctrl}
rhold hold vctrl {R_FILTER}
cc2 vctrl 0 {C2}
.ic v(ring)=0
"""
