"""Ring, level shifter and divider together: the divider's ratio while the ring drives it through lvlup, in
every band at vctrl 0.3 to 0.7 V, P = 8. A point fails when any whole fdiv period holds other than 40 ring
cycles, or when fdiv gives fewer edges than the ring's cycles call for."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[1] / "model")]

import measure  # noqa: E402
import vco_harness  # noqa: E402

RATIO = 40
VCTRLS = (0.3, 0.4, 0.5, 0.6, 0.7)
START = 130e-9
STOP = 460e-9
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                 "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def chain_errors(ring_rises, fdiv_rises, ratio=RATIO):
    """Whole fdiv periods counted in ring cycles, and the errors: periods of another count, and fdiv edges
    missing against the ring's cycles."""
    ring_rises = np.sort(np.asarray(ring_rises, dtype=float))
    fdiv_rises = np.sort(np.asarray(fdiv_rises, dtype=float))
    if ring_rises.size <= ratio:
        raise measure.MeasureError(f"{ring_rises.size} ring cycles, fewer than one period of {ratio}")
    fdiv_rises = fdiv_rises[(fdiv_rises >= ring_rises[0]) & (fdiv_rises <= ring_rises[-1])]
    counts = np.diff(np.searchsorted(ring_rises, fdiv_rises, side="right"))
    wrong = int(np.count_nonzero(counts != ratio))
    missing = max(0, (ring_rises.size - 1) // ratio - fdiv_rises.size)
    return counts, wrong + missing


def deck(header, netlist, band, vctrl, data):
    """The VCO harness with the divider at P = 8, a kit buffer's input and 10 fF on out in place of the lumped
    load, and lvlup on a supply of its own for its current."""
    harness = vco_harness.harness(band, vctrl=vctrl)
    lumped = f"cl out 0 {vco_harness.C_LVL}\n"
    shifter = "xlvl ring ringq out vdd 0 lvlup\n"
    if lumped not in harness or shifter not in harness:
        raise vco_harness.SimulationError("the bench harness changed: no lumped load on out or no lvlup")
    harness = harness.replace(shifter, "vlvl vdd vddl 0\nxlvl ring ringq out vddl 0 lvlup\n")
    load = """* the divider's own reset for the first 20 ns gives its operating point one state
vdivrst divrst 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xdiv out divrst 0 vdd 0 0 0 fdiv vdd 0 div
xbuf bufout out vdd 0 sg13g2_buf_2
cbuf bufout 0 5f
cwire out 0 10f
"""
    return f"""* vco_chain: band {band}, vctrl {vctrl} V, ratio {RATIO}
{header}
{vco_harness.bench_source(netlist)}
.include {vco_harness.ROOT / 'cells' / 'div.sp'}
.include {KIT_CELLS}
{harness.replace(lumped, load)}
.control
save v(ring) v(out) v(fdiv) i(vlvl)
tran 5p {STOP} 0 40p
wrdata {data} v(ring) v(out) v(fdiv) i(vlvl)
.endc
.end
"""


def point(path, vdd):
    """Ring frequency, out's swing, lvlup's mean current, whole periods and errors of one run."""
    t, (ring, out, fdiv, current) = vco_harness.read_data(path, 4)
    keep = t >= START
    level = vco_harness.ring_level(t, ring, START)
    rises = measure.crossings(t[keep], ring[keep], level, "rise")
    frequency = measure.ring_frequency(t, ring, level, START, STOP)
    fdiv_rises = measure.crossings(t[keep], fdiv[keep], vdd / 2, "rise") if np.ptp(fdiv[keep]) > vdd / 2 else []
    counts, errors = chain_errors(rises, fdiv_rises)
    shifter = measure.integral(t, current, START, STOP) / (STOP - START)
    return frequency, float(out[keep].min()), float(out[keep].max()), shifter, counts, errors


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])

    work = folder / "chain"
    vco_harness.spiceinit(work)
    runs = {}
    for band in range(4):
        for vctrl in VCTRLS:
            name = f"b{band}_v{round(vctrl * 100):03d}"
            path = work / f"{name}.sp"
            path.write_text(deck(header, netlist, band, vctrl, f"{name}.data"))
            runs[name] = (band, vctrl, path)
    vco_harness.run_all([path for _, _, path in runs.values()])

    failed = 0
    most = 0.0
    for name, (band, vctrl, path) in runs.items():
        frequency, low, high, shifter, counts, errors = point(path.with_suffix(".data"), vdd)
        shown = " ".join(str(count) for count in counts) or "none"
        print(f"band {band} vctrl {vctrl:.1f} V: ring {frequency / 1e6:.1f} MHz, out {low:.2f} to {high:.2f} V, "
              f"lvlup {shifter * 1e6:.1f} uA, fdiv periods {shown}, errors {errors}")
        failed += errors > 0
        most = max(most, shifter)
    print(f"lvlup_current_max_ua = {most * 1e6:.1f}")
    print(f"chain_failures = {failed}")


if __name__ == "__main__":
    try:
        main()
    except (vco_harness.SimulationError, measure.MeasureError) as error:
        sys.exit(f"vco_chain: {error}")
