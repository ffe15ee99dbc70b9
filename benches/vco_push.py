"""Supply pushing of the VCO through the regulator, DC to 2 MHz, at the searched band.

The 0.2 MHz ripple runs as four quarter-period pieces, each from its own operating point, which holds
because the regulator settles in well under 1 % of a period. The ripple runs use reltol = 1e-3: against
1e-4 the ring's frequency moved by under 0.05 % and the cost fell by a factor of 1.7.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parent)]

import band as common  # noqa: E402
import measure  # noqa: E402

STEP = 0.05
RIPPLE = 0.02
START = 100e-9           # ring and regulator settled (band search: within 0.2 % by 100 ns)
DC_HOLD = 250e-9         # each DC level; the mean is taken over its last 120 ns
DC_WINDOW = 120e-9
RIPPLES = {"2mhz": (2e6, 2.0, 1), "1mhz": (1e6, 1.0, 1), "0p2mhz": (0.2e6, 0.5, 4)}   # f, periods, pieces
VREG_STEP = 0.02
OPTIONS = ".options reltol=1e-3"






def system_deck(header, netlist, band, source, stop, data, options=""):
    """VCO, regulator and lvlup with vdd from the given source line (node vdd)."""
    harness = common.harness(band).replace("vdd vdd 0 {vdd}\n", source + "\n")
    return f"""* vco_push: band {band}
{header}
{options}
{common.bench_source(netlist)}
{harness}
.control
save v(ring) v(vreg) v(vdd)
tran 5p {stop} 0 40p
wrdata {data} v(ring) v(vreg) v(vdd)
.endc
.end
"""


def vco_deck(header, netlist, band, data):
    """The VCO alone with its lvlup load, vreg an ideal source stepped by +-VREG_STEP."""
    t1, t2, t3 = START + DC_HOLD, START + 2 * DC_HOLD, START + 3 * DC_HOLD
    band1, band0 = (band >> 1) & 1, band & 1
    return f"""* vco_push: df/dvreg, band {band}
{header}
{netlist}
vdd vdd 0 {{vdd}}
vreg vreg 0 pwl(0 0.9 {t1} 0.9 {t1 + 5e-9} {0.9 + VREG_STEP} {t2} {0.9 + VREG_STEP} {t2 + 5e-9} {0.9 - VREG_STEP})
xvco vctrl band1 band0 vreg ring ringq 0 vco
xlvl ring ringq out vdd 0 lvlup
cl out 0 {common.C_LVL}
vb1 nb1 0 {{{band1}*vdd}}
rb1 nb1 band1 1k
vb0 nb0 0 {{{band0}*vdd}}
rb0 nb0 band0 1k
vhold hold 0 {common.VCTRL}
rhold hold vctrl {common.R_FILTER}
cc2 vctrl 0 {common.C2}
.ic v(ring)=0
.control
save v(ring) v(vreg)
tran 5p {t3} 0 40p
wrdata {data} v(ring) v(vreg)
.endc
.end
"""


def level_means(t, ring, vreg, stops):
    """Mean frequency over the last DC_WINDOW before each stop."""
    level = float(np.mean(vreg)) / 2
    return [measure.ring_frequency(t, ring, level, stop - DC_WINDOW, stop) for stop in stops]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])

    band, found = common.search(header, netlist, folder / "band")
    print(f"band = {band}")
    print(f"f_band_mhz = {found[band] / 1e6:.3f}")

    work = folder / "push"
    common.spiceinit(work)
    decks = {}
    # DC steps: nominal, +STEP, -STEP
    t1, t2, t3 = START + DC_HOLD, START + 2 * DC_HOLD, START + 3 * DC_HOLD
    steps = f"vdd vdd 0 pwl(0 {vdd} {t1} {vdd} {t1 + 10e-9} {vdd + STEP} {t2} {vdd + STEP} {t2 + 10e-9} {vdd - STEP})"
    decks["dc"] = (steps, t3, "")
    # ripple pieces: each piece starts at its own phase and settles for START before its window
    pieces = {}
    for name, (fmod, periods, count) in RIPPLES.items():
        span = periods / fmod / count
        for k in range(count):
            phase0 = 2 * np.pi * fmod * k * span
            # sin(w (t - START) + phase0) as ngspice's SIN with a phase in degrees and a delay of START
            source = f"vdd vdd 0 sin({vdd} {RIPPLE} {fmod} {START} 0 {np.degrees(phase0):.6f})"
            key = f"{name}_{k}"
            decks[key] = (source, START + span, OPTIONS)
            pieces.setdefault(name, []).append((key, k * span))
    paths = []
    for key, (source, stop, options) in decks.items():
        path = work / f"{key}.sp"
        path.write_text(system_deck(header, netlist, band, source, stop, f"{key}.data", options))
        paths.append(path)
    vpath = work / "vreg.sp"
    vpath.write_text(vco_deck(header, netlist, band, "vreg.data"))
    paths.append(vpath)
    common.run_all(paths)

    results = {}
    t, (ring, vreg, _) = common.read_data(work / "dc.data", 3)
    f0, fup, fdn = level_means(t, ring, vreg, [t1, t2, t3])
    results["push_dc_up_mhz_per_v"] = abs(fup - f0) / STEP / 1e6
    results["push_dc_down_mhz_per_v"] = abs(fdn - f0) / STEP / 1e6
    for name, parts in pieces.items():
        fmod = RIPPLES[name][0]
        times, freqs = [], []
        for key, offset in parts:
            t, (ring, vreg, _) = common.read_data(work / f"{key}.data", 3)
            level = float(np.mean(vreg[t >= START])) / 2
            mid, f = measure.cycle_frequency(t, ring, level, START, t[-1])
            times.append(mid - START + offset)
            freqs.append(f)
        results[f"push_{name}_mhz_per_v"] = measure.fm_amplitude(np.concatenate(times), np.concatenate(freqs), fmod) / RIPPLE / 1e6

    t, (ring, vreg) = common.read_data(work / "vreg.data", 2)
    g0, gup, gdn = level_means(t, ring, np.full_like(t, 0.9), [t1, t2, t3])
    dfdvreg = (gup - gdn) / (2 * VREG_STEP) / 1e6

    for name, value in results.items():
        print(f"{name} = {value:.2f}")
    print(f"dfdvreg_mhz_per_v = {dfdvreg:.1f}")
    print(f"dfdvreg_up_mhz_per_v = {(gup - g0) / VREG_STEP / 1e6:.1f}")
    print(f"dfdvreg_down_mhz_per_v = {(g0 - gdn) / VREG_STEP / 1e6:.1f}")
    print(f"push_mhz_per_v = {max(results.values()):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (common.SimulationError, measure.MeasureError) as error:
        sys.exit(f"vco_push: {error}")
