"""Loop gain of the VCO's reference amplifier by Tian's probe, at the searched band's DC point.

The amplifier holds x at vgs(xmd) through gp, which drives xmx and xmpd. The probe breaks gp between the
amplifier's output (the drains of xmb, xmlb and the start-up device) and the gates, in a copy of the vco
subcircuit that gains two ports there.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[1] / "model")]

import band as band_search  # noqa: E402
import vco_harness  # noqa: E402
import measure  # noqa: E402
from reg_loop import read_ac, tian_sweeps  # noqa: E402

HEAD = re.compile(r"^\.subckt\s+vco\s+vctrl\s+band1\s+band0\s+vreg\s+out_p\s+out_q\s+vss\s*$", re.I | re.M)
DRIVERS = ("xmb", "xmlb", "xsu")


class LoopError(ValueError):
    pass


def probe_netlist(netlist):
    """Copy of the netlist whose vco drives gpa from the amplifier and takes gp as a port."""
    if len(HEAD.findall(netlist)) != 1:
        raise LoopError("the netlist has no single '.subckt vco vctrl band1 band0 vreg out_p out_q vss'")
    start = HEAD.search(netlist).start()
    end = netlist.lower().index(".ends", start)
    block = HEAD.sub(".subckt vco vctrl band1 band0 vreg out_p out_q vss gpa gp", netlist[start:end], count=1)
    for name in DRIVERS:
        line = re.compile(rf"^({name}\s+)gp(\s)", re.I | re.M)
        if len(line.findall(block)) != 1:
            raise LoopError(f"vco has no single '{name} gp ...' driving the amplifier's output")
        block = line.sub(r"\1gpa\2", block, count=1)
    return netlist[:start] + block + netlist[end:]


def deck(header, netlist, band, data):
    text = vco_harness.harness(band).replace(
        "xvco vctrl band1 band0 vreg ring ringq 0 vco",
        "xvco vctrl band1 band0 vreg ring ringq 0 gpa gp vco\nvz gpa gp dc 0 ac 0\niz 0 gp dc 0 ac 0")
    if "vz gpa gp" not in text:
        raise LoopError("the bench harness changed: cannot place the probe")
    return f"""* vco_ref_loop: Tian's probe at gp, band {band}
{header}
{vco_harness.bench_source(netlist)}
{text}
.control
op
print v(gp) v(xvco.x) v(xvco.vr)
{tian_sweeps(data, "gpa", "gp", 1e2)}
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    probed = probe_netlist(netlist)

    band, found = band_search.search(header, netlist, folder / "band")
    print(f"band = {band}")

    work = folder / "vco_ref_loop"
    vco_harness.spiceinit(work)
    path = work / "probe.sp"
    path.write_text(deck(header, probed, band, "probe.data"))
    vco_harness.run(path)
    freq, (vdrv, vld, ip) = read_ac(work / "probe.data")
    gain = measure.tian_loop_gain(vdrv, vld, ip)
    ugf, pm = measure.phase_margin(freq, gain)
    print(f"ugf_mhz = {ugf / 1e6:.3f}")
    print(f"t0_db = {20 * np.log10(abs(gain[0])):.1f}")
    print(f"phase_margin_deg = {pm:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (vco_harness.SimulationError, measure.MeasureError, LoopError) as error:
        sys.exit(f"vco_ref_loop: {error}")
