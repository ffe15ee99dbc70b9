"""Regulator loop gain with the VCO and its lvlup as the load, in every band.

The loop is broken at the error amplifier's feedback input: a voltage source in series between the divider
tap fb and xm1's gate, and a current into the gate's side (Middlebrook's double injection, worked by
measure.tian_loop_gain), in a copy of the reg subcircuit that gains both nodes as ports. The Miller capacitor
stays in place, so its local loop through the pass device is closed and the figure is the regulating loop's.
A probe at the pass device's drain would open both loops and read the Miller loop's margin instead.

The AC point must draw the ring's running current (DR-10). The ring's rail is fed by a cascoded source, so at
its DC point it draws the same current, and the match with the running average from a transient in the same
band is checked and printed. Should it miss by more than 10 %, the ring node is clamped through 100 ohm at
the voltage whose DC current lies nearest the running current.

The closed loop's peaking is printed beside the margin, for a source in series with xm1's gate and for one in
series with vref (at xm2's gate), as a check that does not hang on the break point.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[1] / "model")]

import vco_harness  # noqa: E402
import measure  # noqa: E402

MATCH = 0.10
R_CLAMP = 100.0
# the closed loop's peaking is read against its response here: below it the vref source's response still
# carries the reference filter's 5 khz pole and xm2's gate capacitance against the filter capacitor
PEAK_FROM = 100e3
HEAD = re.compile(r"^(\.subckt\s+reg\s+ibias_reg\s+rst\s+vreg\s+vdd\s+vss)\s*$", re.I | re.M)
# the pair's gates, split from their nets: fb from the divider, vref from the reference filter
GATES = {"fb": "fbg", "vref": "vrefg"}
PORTS = "fb fbg vref vrefg"


class LoopError(ValueError):
    pass


def probe_netlist(netlist):
    """Copy of the netlist whose reg brings out fb and vref, and the pair's gates fbg and vrefg, as ports."""
    if len(HEAD.findall(netlist)) != 1:
        raise LoopError("the netlist has no single '.subckt reg ibias_reg rst vreg vdd vss'")
    start = HEAD.search(netlist).start()
    end = netlist.lower().index(".ends", start)
    block = HEAD.sub(rf"\1 {PORTS}", netlist[start:end], count=1)
    lines = block.splitlines()
    for net, gate in GATES.items():
        found = [k for k, line in enumerate(lines)
                 if re.match(r"x\S*\s", line, re.I) and "_nmos" in line.lower()
                 and len(line.split()) > 2 and line.split()[2].lower() == net]
        if len(found) != 1:
            raise LoopError(f"reg has no single nmos with its gate on {net}")
        words = lines[found[0]].split()
        words[2] = gate
        lines[found[0]] = " ".join(words)
    return netlist[:start] + "\n".join(lines) + "\n" + netlist[end:]


def harness(band, probe, clamp=False):
    text = vco_harness.harness(band)
    if probe:
        reg = (f"xreg ibias_reg rst vreg vdd 0 {PORTS} reg\nvam vreg vregv 0\n"
               "vz fb fbg dc 0 ac 0\niz 0 fbg dc 0 ac 0\nvs vrefg vref dc 0 ac 0")
    else:
        reg = "xreg ibias_reg rst vreg vdd 0 reg\nvam vreg vregv 0"
    text = text.replace("xreg ibias_reg rst vreg vdd 0 reg", reg)
    text = text.replace("xvco vctrl band1 band0 vreg ring ringq 0 vco", "xvco vctrl band1 band0 vregv ring ringq 0 vco")
    if probe and clamp:
        text = text.replace(".ic v(ring)=0", f"rclamp ring nclamp {R_CLAMP}\nvclamp nclamp 0 0")
    if "vam vreg vregv" not in text or "vregv ring" not in text:
        raise LoopError("the bench harness changed: cannot place the ammeter")
    return text


def running_deck(header, netlist, band, data):
    return f"""* reg_loop: running current, band {band}
{header}
{vco_harness.bench_source(netlist)}
{harness(band, probe=False)}
.control
save v(ring) v(vreg) i(vam)
tran 5p {vco_harness.STOP} 0 40p
wrdata {data} v(ring) v(vreg) i(vam)
.endc
.end
"""


def tian_sweeps(data, drive, load, start):
    """Tian's two sweeps: voltage into vz, then current into iz, from the probe's two sides."""
    return f"""alter vz acmag=1
ac dec 40 {start:g} 1e9
let vdrv = v({drive})
let vld = v({load})
alter vz acmag=0
alter iz acmag=1
ac dec 40 {start:g} 1e9
let ip = i(vz)
wrdata {data} ac1.vdrv ac1.vld ip"""


def ac_deck(header, netlist, band, data, closed, target, clamp):
    """The probe at the ring's DC point, then the closed loop driven from vref. The ring rail is fed by a current
    source, so its DC current is normally the running current already; otherwise the ring node is clamped at
    the voltage, from a sweep of 0 to 0.45 V, whose DC current lies nearest target."""
    if clamp:
        trim = f"""dc vclamp 0 0.45 0.0025
let err = abs(i(vam) - {target:.6e})
meas dc vmatch min_at err
alter vclamp $&vmatch
print vmatch
"""
    else:
        trim = ""
    return f"""* reg_loop: probe at the feedback input, band {band}{", ring clamped" if clamp else ""}
{header}
{vco_harness.bench_source(netlist)}
{harness(band, True, clamp)}
.control
{trim}op
let idc = i(vam)
print idc
{tian_sweeps(data, "fb", "fbg", 1e3)}
alter iz acmag=0
alter vs acmag=1
ac dec 40 1e3 1e9
wrdata {closed} ac1.vreg v(vreg)
.endc
.end
"""


def read_ac(path, count=3):
    path = Path(path)
    if not path.exists():
        raise vco_harness.SimulationError(f"no data in {path}")
    data = np.loadtxt(path, ndmin=2)
    # wrdata of complex vectors: frequency, real, imag for each vector
    if data.shape[1] != 3 * count:
        raise vco_harness.SimulationError(f"{path} holds {data.shape[1]} columns, expected {3 * count}")
    freq = data[:, 0]
    vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]
    return freq, vectors


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    probed = probe_netlist(netlist)

    work = folder / "reg_loop"
    vco_harness.spiceinit(work)
    paths = []
    for band in range(4):
        path = work / f"run{band}.sp"
        path.write_text(running_deck(header, netlist, band, f"run{band}.data"))
        paths.append(path)
    vco_harness.run_all(paths)
    running = {}
    for band in range(4):
        t, (ring, vreg, iam) = vco_harness.read_data(work / f"run{band}.data", 3)
        _, running[band] = vco_harness.running_means(t, ring, iam)

    # probe at the ring's own dc point, clamped only in the bands where that misses the running current
    clamped = {}
    for attempt in (False, True):
        paths = []
        for band in range(4):
            if attempt and not clamped.get(band):
                continue
            path = work / f"ac{band}.sp"
            path.write_text(ac_deck(header, probed, band, f"ac{band}.data", f"closed{band}.data",
                                    running[band], attempt))
            paths.append(path)
        if not paths:
            break
        vco_harness.run_all(paths)
        for band in range(4):
            found = re.search(r"^idc\s*=\s*(\S+)", (work / f"ac{band}.log").read_text(), re.M)
            if not found:
                raise vco_harness.SimulationError(f"no DC current in ac{band}.log")
            if not attempt:
                clamped[band] = abs(float(found.group(1)) / running[band] - 1) > MATCH

    margins = []
    failures = []
    for band in range(4):
        i_run = running[band]
        log = (work / f"ac{band}.log").read_text()
        trim = re.search(r"^vmatch\s*=\s*(\S+)", log, re.M)
        if clamped[band] and not trim:
            raise vco_harness.SimulationError(f"band {band}: no clamp voltage in 0-0.45 V gives the running current")
        found = re.search(r"^idc\s*=\s*(\S+)", log, re.M)
        if not found:
            raise vco_harness.SimulationError(f"no DC current in ac{band}.log")
        i_dc = float(found.group(1))
        match = (i_dc - i_run) / i_run
        freq, (vdrv, vld, ip) = read_ac(work / f"ac{band}.data")
        gain = measure.tian_loop_gain(vdrv, vld, ip)
        ugf, pm = measure.phase_margin(freq, gain)
        closed_freq, (from_fb, from_vref) = read_ac(work / f"closed{band}.data", 2)
        keep = closed_freq >= PEAK_FROM
        peak_fb, f_fb = measure.peaking(closed_freq[keep], from_fb[keep])
        peak_vref, f_vref = measure.peaking(closed_freq[keep], from_vref[keep])
        print(f"i_run_ua_band{band} = {i_run * 1e6:.1f}")
        print(f"i_dc_ua_band{band} = {i_dc * 1e6:.1f}")
        print(f"dc_match_pct_band{band} = {match * 100:.1f}")
        if trim:
            print(f"clamp_v_band{band} = {float(trim.group(1)):.3f}")
        print(f"t0_db_band{band} = {20 * np.log10(abs(gain[0])):.1f}")
        print(f"ugf_mhz_band{band} = {ugf / 1e6:.2f}")
        print(f"phase_margin_deg_band{band} = {pm:.1f}")
        print(f"peaking_fb_db_band{band} = {peak_fb:.2f}")
        print(f"peaking_fb_mhz_band{band} = {f_fb / 1e6:.2f}")
        print(f"peaking_vref_db_band{band} = {peak_vref:.2f}")
        print(f"peaking_vref_mhz_band{band} = {f_vref / 1e6:.2f}")
        margins.append(pm)
        if abs(match) > MATCH:
            failures.append(f"band {band}: DC current {i_dc * 1e6:.1f} uA against {i_run * 1e6:.1f} uA running")
    worst = int(np.argmin(margins))
    print(f"worst_band = {worst}")
    print(f"phase_margin_deg = {margins[worst]:.1f}")
    if failures:
        sys.exit("reg_loop: the clamped ring's current is not within 10 % of its running average: "
                 + "; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (vco_harness.SimulationError, measure.MeasureError, LoopError) as error:
        sys.exit(f"reg_loop: {error}")
