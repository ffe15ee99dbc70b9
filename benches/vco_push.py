"""Supply pushing of the VCO through the regulator, DC to 2 MHz, at the searched band.

The 0.2 MHz ripple runs as four quarter-period pieces, each from its own operating point, which holds
because the regulator settles in well under 1 % of a period. The ripple runs use reltol = 1e-3: against
1e-4 the ring's frequency moved by under 0.05 % and the cost fell by a factor of 1.7.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[1] / "model")]

import band as band_search  # noqa: E402
import vco_harness  # noqa: E402
import measure  # noqa: E402

STEP = 0.05
RIPPLE = 0.02
SUPPLY = (1.08, 1.32)
START = 100e-9           # ring and regulator settled (band search: within 0.2 % by 100 ns)
DC_HOLD = 250e-9         # each DC level; the mean is taken over its last 120 ns
DC_WINDOW = 120e-9
RIPPLES = {"2mhz": (2e6, 2.0, 1), "1mhz": (1e6, 1.0, 1), "0p2mhz": (0.2e6, 0.5, 4)}   # f, periods, pieces
VREG_STEP = 0.02
OPTIONS = ".options reltol=1e-3"


def supply_levels(vdd, low=SUPPLY[0], high=SUPPLY[1]):
    """The corner's supply and the steps from it that stay inside the operating range."""
    if not low <= vdd <= high:
        raise ValueError(f"supply {vdd} V lies outside {low}-{high} V")
    steps = [vdd + STEP, vdd - STEP]
    inside = [level for level in steps if low - 1e-9 <= level <= high + 1e-9]
    if not inside:
        raise ValueError(f"no step of {STEP} V from {vdd} V stays inside {low}-{high} V")
    return [vdd] + inside


def ripple_centre(vdd, low=SUPPLY[0], high=SUPPLY[1]):
    """The ripple's mean: the corner's supply, moved inward until the ripple stays inside the range."""
    if high - low < 2 * RIPPLE:
        raise ValueError("the range is narrower than the ripple")
    return min(max(vdd, low + RIPPLE), high - RIPPLE)


def system_deck(header, netlist, band, source, stop, data, options=""):
    """VCO, regulator and lvlup with vdd from the given source line (node vdd)."""
    harness = vco_harness.harness(band).replace("vdd vdd 0 {vdd}\n", source + "\n")
    return f"""* vco_push: band {band}
{header}
{options}
{vco_harness.bench_source(netlist)}
{harness}
.control
save v(ring) v(vreg) v(vdd)
tran 5p {stop} 0 40p
wrdata {data} v(ring) v(vreg) v(vdd)
.endc
.end
"""


def vco_deck(header, netlist, band, data, source, stop, options=""):
    """The VCO alone with its lvlup load, vreg from an ideal source line (node vreg)."""
    band1, band0 = (band >> 1) & 1, band & 1
    return f"""* vco_push: df/dvreg, band {band}
{header}
{options}
{netlist}
vdd vdd 0 {{vdd}}
{source}
xvco vctrl band1 band0 vreg ring ringq 0 vco
xlvl ring ringq out vdd 0 lvlup
cl out 0 {vco_harness.C_LVL}
vb1 nb1 0 {{{band1}*vdd}}
rb1 nb1 band1 1k
vb0 nb0 0 {{{band0}*vdd}}
rb0 nb0 band0 1k
vhold hold 0 {vco_harness.VCTRL}
rhold hold vctrl {vco_harness.R_FILTER}
cc2 vctrl 0 {vco_harness.C2}
.ic v(ring)=0
.control
save v(ring) v(vreg)
tran 5p {stop} 0 40p
wrdata {data} v(ring) v(vreg)
.endc
.end
"""


def level_means(t, ring, stops):
    """Mean frequency over the last DC_WINDOW before each stop."""
    level = vco_harness.ring_level(t, ring)
    return [measure.ring_frequency(t, ring, level, stop - DC_WINDOW, stop) for stop in stops]


def db(ratio):
    return 20 * np.log10(max(abs(ratio), 1e-12))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels = supply_levels(vdd)
    centre = ripple_centre(vdd)

    band, found = band_search.search(header, netlist, folder / "band")
    print(f"band = {band}")
    print(f"f_band_mhz = {found[band] / 1e6:.3f}")

    work = folder / "push"
    vco_harness.spiceinit(work)
    decks = {}

    # dc steps inward from the corner's supply
    stops = [START + (k + 1) * DC_HOLD for k in range(len(levels))]
    points = [f"0 {levels[0]}"]
    for k in range(1, len(levels)):
        points.append(f"{stops[k - 1]} {levels[k - 1]} {stops[k - 1] + 10e-9} {levels[k]}")
    decks["dc"] = (f"vdd vdd 0 pwl({' '.join(points)})", stops[-1], "")

    # ripple pieces: each piece starts at its own phase and settles for START before its window
    pieces = {}
    for name, (fmod, periods, count) in RIPPLES.items():
        span = periods / fmod / count
        for k in range(count):
            phase0 = 2 * np.pi * fmod * k * span
            # sin(w (t - START) + phase0) as ngspice's SIN with a phase in degrees and a delay of START
            source = f"vdd vdd 0 sin({centre} {RIPPLE} {fmod} {START} 0 {np.degrees(phase0):.6f})"
            key = f"{name}_{k}"
            decks[key] = (source, START + span, OPTIONS)
            pieces.setdefault(name, []).append((key, k * span))
    paths = []
    for key, (source, stop, options) in decks.items():
        path = work / f"{key}.sp"
        path.write_text(system_deck(header, netlist, band, source, stop, f"{key}.data", options))
        paths.append(path)

    # the vco alone on an ideal vreg: steps, and ripple at 2 MHz
    vreg_stops = [START + (k + 1) * DC_HOLD for k in range(3)]
    t1, t2 = vreg_stops[0], vreg_stops[1]
    steps = (f"vreg vreg 0 pwl(0 0.9 {t1} 0.9 {t1 + 5e-9} {0.9 + VREG_STEP} {t2} {0.9 + VREG_STEP} "
             f"{t2 + 5e-9} {0.9 - VREG_STEP})")
    vpath = work / "vreg.sp"
    vpath.write_text(vco_deck(header, netlist, band, "vreg.data", steps, vreg_stops[-1]))
    paths.append(vpath)
    fmod = RIPPLES["2mhz"][0]
    ripple = f"vreg vreg 0 sin(0.9 {VREG_STEP} {fmod} {START} 0 0)"
    rpath = work / "vreg_2mhz.sp"
    rpath.write_text(vco_deck(header, netlist, band, "vreg_2mhz.data", ripple, START + 2 / fmod, OPTIONS))
    paths.append(rpath)
    vco_harness.run_all(paths)

    results = {}
    t, (ring, vreg, _) = vco_harness.read_data(work / "dc.data", 3)
    freqs = level_means(t, ring, stops)
    regs = [float(np.mean(vreg[(t >= stop - DC_WINDOW) & (t <= stop)])) for stop in stops]
    rejection_dc = 0.0
    for k in range(1, len(levels)):
        change = levels[k] - levels[0]
        label = "up" if change > 0 else "down"
        results[f"push_dc_{label}_mhz_per_v"] = abs(freqs[k] - freqs[0]) / abs(change) / 1e6
        rejection_dc = max(rejection_dc, abs(regs[k] - regs[0]) / abs(change))
    rejection_2mhz = None
    for name, parts in pieces.items():
        fmod = RIPPLES[name][0]
        times, freqs = [], []
        for key, offset in parts:
            t, (ring, vreg, supply) = vco_harness.read_data(work / f"{key}.data", 3)
            level = vco_harness.ring_level(t, ring)
            mid, f = measure.cycle_frequency(t, ring, level, START, t[-1])
            times.append(mid - START + offset)
            freqs.append(f)
            if name == "2mhz":
                keep = t >= START
                rejection_2mhz = (measure.fm_amplitude(t[keep], vreg[keep], fmod)
                                  / measure.fm_amplitude(t[keep], supply[keep], fmod))
        results[f"push_{name}_mhz_per_v"] = measure.fm_amplitude(np.concatenate(times), np.concatenate(freqs), fmod) / RIPPLE / 1e6

    t, (ring, vreg) = vco_harness.read_data(work / "vreg.data", 2)
    g0, gup, gdn = level_means(t, ring, vreg_stops)
    dfdvreg = (gup - gdn) / (2 * VREG_STEP) / 1e6
    t, (ring, vreg) = vco_harness.read_data(work / "vreg_2mhz.data", 2)
    mid, f = measure.cycle_frequency(t, ring, vco_harness.ring_level(t, ring), START, t[-1])
    fmod = RIPPLES["2mhz"][0]
    dfdvreg_2mhz = measure.fm_amplitude(mid, f, fmod) / VREG_STEP / 1e6

    # pushing by ripple frequency, the dc steps at 0 hz
    rows = ["step,ripple_hz,push_mhz_per_v"]
    for key, value in results.items():
        step = key.removeprefix("push_").removesuffix("_mhz_per_v")
        ripple = RIPPLES[step][0] if step in RIPPLES else 0.0
        rows.append(f"{step},{ripple:g},{value:.4f}")
    (folder / "push.csv").write_text("\n".join(rows) + "\n")

    print(f"supply_levels_v = {' '.join(f'{level:.3f}' for level in levels)}")
    print(f"ripple_centre_v = {centre:.3f}")
    for name, value in results.items():
        print(f"{name} = {value:.2f}")
    print(f"dfdvreg_mhz_per_v = {dfdvreg:.1f}")
    print(f"dfdvreg_up_mhz_per_v = {(gup - g0) / VREG_STEP / 1e6:.1f}")
    print(f"dfdvreg_down_mhz_per_v = {(g0 - gdn) / VREG_STEP / 1e6:.1f}")
    print(f"dfdvreg_2mhz_mhz_per_v = {dfdvreg_2mhz:.1f}")
    print(f"vreg_vdd_dc_db = {db(rejection_dc):.1f}")
    print(f"vreg_vdd_2mhz_db = {db(rejection_2mhz):.1f}")
    print(f"push_mhz_per_v = {max(results.values()):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (vco_harness.SimulationError, measure.MeasureError) as error:
        sys.exit(f"vco_push: {error}")
