"""Phase noise of the VCO from .noise densities: the rail source's current noise as FM through df/dI, and the
ring's own devices through the impulse sensitivity function of a ring node."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[1] / "model")]

import band as band_search  # noqa: E402
import measure  # noqa: E402
import phase_noise  # noqa: E402
import vco_harness  # noqa: E402

HEAD = re.compile(r"^\.subckt\s+vco\s+vctrl\s+band1\s+band0\s+vreg\s+out_p\s+out_q\s+vss\s*$", re.I | re.M)
RING = ("xn0", "xp0", "xn1", "xp1", "xn2", "xp2")
# charge goes into out_q, the first stage's drain node, and into the rail: a pmos's noise flows between the
# two, so its sensitivity is their difference, while an nmos's flows from out_q to ground
STAGE = ("xn0", "xp0")
STAGES = 3
VCTRL_STEP = 0.02
OFFSETS = "dec 10 10k 100meg"

# injections: 16 phases, one every four periods and a 16th, each a 3 fC trapezoid of 10 ps. 3 fC is about
# 0.5 % of a ring node's swing charge. after an injection the ring's edges settle to their lasting shift
# within about 2.5 periods, as the rail's charge settles
PHASES = 16
PERIODS = 4
CHARGE = 3e-15
PULSE = (3e-12, 7e-12, 3e-12)
ISF_START = 25e-9
ISF_STEP = 10e-12
SETTLE_PERIODS = 2.6
WINDOW_PERIODS = 1.2


class NoiseError(RuntimeError):
    pass


def run_all(paths):
    """Run decks as vco_harness does, and fail on an operating point that fell back to a transient one, since
    the filtered gate of the rail source would then sit wherever the pseudo-transient left it."""
    logs = vco_harness.run_all(paths)
    for path, log in zip(paths, logs):
        if re.search(r"source stepping failed|transient op started", log, re.I):
            raise NoiseError(f"{Path(path).name}: the operating point did not converge")
    return logs


def vco_block(netlist):
    """Start and end of the vco subcircuit's text, and the text itself."""
    if len(HEAD.findall(netlist)) != 1:
        raise NoiseError("the netlist has no single '.subckt vco vctrl band1 band0 vreg out_p out_q vss'")
    start = HEAD.search(netlist).start()
    end = netlist.lower().index(".ends", start)
    return start, end, netlist[start:end]


def device_line(block, name):
    lines = [line for line in block.splitlines() if re.match(rf"^{name}\s", line, re.I)]
    if len(lines) != 1:
        raise NoiseError(f"vco has no single device {name}")
    return lines[0]


def ammeter_netlist(netlist):
    """Copy whose ring pmos sources and bulks sit on rail_ring, fed from rail through the ammeter vring."""
    start, end, block = vco_block(netlist)
    for name in RING:
        line = device_line(block, name)
        if name.startswith("xp"):
            fields = line.split()
            if fields[3] != "rail" or fields[4] != "rail":
                raise NoiseError(f"{name} does not have its source and bulk on rail")
            fields[3] = fields[4] = "rail_ring"
            block = block.replace(line, " ".join(fields))
    block += "vring rail rail_ring 0\n"
    return netlist[:start] + block + netlist[end:]


def source_netlist(netlist):
    """The netlist and a copy of vco without the ring's devices, its rail a port (vco_source ... rail)."""
    start, end, block = vco_block(netlist)
    nodes = set()
    for name in RING:
        line = device_line(block, name)
        nodes.update(line.split()[1:5])
        block = block.replace(line + "\n", "")

    # the ring's nodes, left with capacitors alone, are held so that the operating point converges
    for node in sorted(nodes - {"rail", "vss"}):
        block += f"rhold_{node} {node} vss 1meg\n"
    block = HEAD.sub(".subckt vco_source vctrl band1 band0 vreg out_p out_q vss rail", block, count=1)
    return f"{netlist}\n{block}.ends vco_source\n"


def rail_netlist(netlist):
    """The netlist and a copy of vco whose rail is a port (vco_rail ... rail)."""
    _, _, block = vco_block(netlist)
    block = HEAD.sub(".subckt vco_rail vctrl band1 band0 vreg out_p out_q vss rail", block, count=1)
    return f"{netlist}\n{block}.ends vco_rail\n"


def band_pins(band):
    band1, band0 = (band >> 1) & 1, band & 1
    return f"vb1 band1 0 {{{band1}*vdd}}\nvb0 band0 0 {{{band0}*vdd}}"


def running_deck(header, netlist, band, vctrl, data):
    return f"""* vco_noise: running point, band {band}, vctrl {vctrl} V
{header}
{vco_harness.bench_source(netlist)}
{vco_harness.harness(band, vctrl)}
.control
save v(ring) v(vreg) v(xvco.rail) i(v.xvco.vring)
tran 5p {vco_harness.STOP} 0 40p
wrdata {data} v(ring) v(vreg) v(xvco.rail) i(v.xvco.vring)
.endc
.end
"""


def noise_control(source, raw):
    """.noise of v(nout) against source over OFFSETS, written to raw as an ascii rawfile."""
    return f""".control
op
noise v(nout) {source} {OFFSETS} 1
setplot noise1
set filetype=ascii
write {raw} all
.endc
.end
"""


def source_deck(header, netlist, band, vctrl, vreg, rail, raw):
    """.noise of the rail source alone, the rail held at its running mean, the rail current through a CCVS."""
    return f"""* vco_noise: rail source, band {band}
{header}
{netlist}
vdd vdd 0 {{vdd}}
vreg vreg 0 {vreg:.6f}
vctrl vctrl 0 dc {vctrl} ac 1
{band_pins(band)}
xvco vctrl band1 band0 vreg ring ringq 0 rail vco_source
vrail nrail 0 {rail:.6f}
vsense rail nrail 0
hsense nout 0 vsense 1
{noise_control("vctrl", raw)}"""


def isf_deck(header, netlist, band, vctrl, vreg, rail, injections, node, amplitude, data):
    """The VCO and its lvlup load on vreg held at its running mean, charge pulses into node (ringq or rail).

    Every run carries both pulse sources, so that all of them step on the same time grid."""
    rise, flat, fall = PULSE
    points = ["0 0"]
    for start in injections:
        points.append(f"{start:.6e} 0 {start + rise:.6e} {amplitude:.6e} {start + rise + flat:.6e} {amplitude:.6e} "
                      f"{start + rise + flat + fall:.6e} 0")
    zero = re.sub(r"(\S+) (\S+)", r"\1 0", " ".join(points))
    stop = injections[-1] + (PERIODS + 1) * (injections[1] - injections[0]) / (PERIODS + 1 / PHASES)
    return f"""* vco_noise: impulse sensitivity, band {band}, {amplitude:.3e} A pulses
{header}
{netlist}
vdd vdd 0 {{vdd}}
vreg vreg 0 {vreg:.6f}
vctrl vctrl 0 {vctrl}
{band_pins(band)}
xvco vctrl band1 band0 vreg ring ringq 0 rail vco_rail
xlvl ring ringq out vdd 0 lvlup
cl out 0 {vco_harness.C_LVL}
iring 0 ringq pwl({' '.join(points) if node == "ringq" else zero})
irail 0 rail pwl({' '.join(points) if node == "rail" else zero})
.ic v(ring)=0 v(rail)={rail:.6f}
.control
save v(ring) v(ringq) v(rail)
tran 5p {stop:.6e} 0 {ISF_STEP}
wrdata {data} v(ring) v(ringq) v(rail)
.endc
.end
"""


def device_deck(header, block, biases, raw):
    """.noise of the first stage's two devices at each sampled point of the cycle, each drain current read
    through its own CCVS, the CCVS in series so that every device reaches the output with a gain of one."""
    lines = []
    for name in STAGE:
        fields = device_line(block, name).split()
        rest = " ".join(fields[5:])
        for k, (gate, drain, rail) in enumerate(biases):
            source = "0" if name.startswith("xn") else f"s{name}k{k}"
            lines.append(f"{name}k{k} d{name}k{k} g{name}k{k} {source} {source} {rest}")
            lines.append(f"vg{name}k{k} g{name}k{k} 0 {gate:.6f}")
            lines.append(f"vd{name}k{k} d{name}k{k} 0 {drain:.6f}")
            if source != "0":
                lines.append(f"vs{name}k{k} {source} 0 {rail:.6f}")
    chain = [f"{name}k{k}" for name in STAGE for k in range(len(biases))]
    previous = "0"
    for k, device in enumerate(chain):
        node = "nout" if k == len(chain) - 1 else f"c{k}"
        lines.append(f"h{device} {node} {previous} vd{device} 1")
        previous = node
    body = "\n".join(lines)
    return f"""* vco_noise: ring devices through the cycle
{header}
{body}
vin nin 0 dc 0 ac 1
rin nin 0 1k
{noise_control("vin", raw)}"""


def running_point(path):
    t, (ring, vreg, rail, current) = vco_harness.read_data(path, 4)
    frequency, vreg, rail, current = vco_harness.running_means(t, ring, vreg, rail, current)
    return {"frequency": frequency, "vreg": vreg, "rail": rail, "current": current}


def ring_spectra(vectors, device):
    """A ring device copy's total and flicker density in the device deck."""
    names = sorted((name for name in vectors if name.startswith(f"onoise_n.{device}.")), key=len)
    if not names:
        raise NoiseError(f"no noise for {device}")
    flicker = names[0] + "_flicker"
    if flicker not in vectors:
        raise NoiseError(f"no flicker noise for {device}")
    return vectors[names[0]], vectors[flicker]


def estimate(header_text, netlist_text, band, vctrl, folder):
    """L(f) of the VCO at a band and vctrl, and each source's share; raises when a simulation fails.

    shares holds 'rail' and 'ring', the rail source's devices as 'rail.<device>' and the ring's pmos and
    nmos of all three stages as 'ring.xp' and 'ring.xn'; 'rail' and 'ring' are the sums of their parts."""
    folder = Path(folder)
    vco_harness.spiceinit(folder)
    metered = ammeter_netlist(netlist_text)
    _, _, block = vco_block(netlist_text)

    # running point and df/dI from a second vctrl
    paths = []
    for name, level in (("run", vctrl), ("step", vctrl + VCTRL_STEP)):
        path = folder / f"{name}.sp"
        path.write_text(running_deck(header_text, metered, band, level, f"{name}.data"))
        paths.append(path)
    run_all(paths)
    point = running_point(folder / "run.data")
    stepped = running_point(folder / "step.data")
    if not abs(stepped["current"] - point["current"]) > 1e-3 * abs(point["current"]):
        raise NoiseError("the rail current does not follow vctrl")
    df_di = (stepped["frequency"] - point["frequency"]) / (stepped["current"] - point["current"])
    kvco = (stepped["frequency"] - point["frequency"]) / VCTRL_STEP

    # rail source, and the impulse sensitivity runs with and without charge
    source = folder / "source.sp"
    source.write_text(source_deck(header_text, source_netlist(netlist_text), band, vctrl, point["vreg"],
                                  point["rail"], "source.raw"))
    period = 1 / point["frequency"]
    injections = ISF_START + np.arange(PHASES) * (PERIODS + 1 / PHASES) * period
    amplitude = CHARGE / (PULSE[1] + (PULSE[0] + PULSE[2]) / 2)
    decks = [source]
    railed = rail_netlist(netlist_text)
    for name, node, level in (("still", "ringq", 0.0), ("node", "ringq", amplitude), ("rail", "rail", amplitude)):
        path = folder / f"{name}.sp"
        path.write_text(isf_deck(header_text, railed, band, vctrl, point["vreg"], point["rail"],
                                 injections, node, level, f"{name}.data"))
        decks.append(path)
    run_all(decks)

    vectors = phase_noise.read_raw(folder / "source.raw")
    offsets = vectors["frequency"]
    rail_total = vectors.get("onoise_spectrum")
    if rail_total is None:
        raise NoiseError("source.raw has no onoise_spectrum")
    shares = {"rail": phase_noise.fm_phase_noise(offsets, rail_total, df_di)}
    for device, density in phase_noise.device_densities(vectors, "xvco").items():
        shares[f"rail.{device}"] = phase_noise.fm_phase_noise(offsets, density, df_di)

    t, (still, still_q, still_rail) = vco_harness.read_data(folder / "still.data", 3)
    level = vco_harness.ring_level(t, still, ISF_START)
    edges = measure.crossings(t, still, level, "rise")
    phases = phase_noise.injection_phases(edges, injections)
    shifts = {}
    for name in ("node", "rail"):
        t_kick, (kicked, _, _) = vco_harness.read_data(folder / f"{name}.data", 3)
        edges_kicked = measure.crossings(t_kick, kicked, level, "rise")
        # the lasting shift can move the run's last edge past its end, so a surplus edge there is dropped;
        # any other loss or gain still fails in edge_shifts
        count = min(edges.size, edges_kicked.size)
        if abs(edges.size - edges_kicked.size) > 1:
            raise NoiseError(f"{edges.size} edges undisturbed against {edges_kicked.size} with charge into {name}")
        shifts[name] = phase_noise.edge_shifts(edges[:count], edges_kicked[:count], injections,
                                               SETTLE_PERIODS * period, WINDOW_PERIODS * period)
    shifts = {"xn": shifts["node"], "xp": shifts["node"] - shifts["rail"], "rail": shifts["rail"]}
    gains = {name: phase_noise.isf_gains(phases, value, CHARGE, point["frequency"]) for name, value in shifts.items()}

    # each device's bias at the injection instants, from the undisturbed run
    biases = [(float(np.interp(at, t, still)), float(np.interp(at, t, still_q)), float(np.interp(at, t, still_rail)))
              for at in injections]
    devices = folder / "devices.sp"
    devices.write_text(device_deck(header_text, block, biases, "devices.raw"))
    run_all([devices])
    spectra = phase_noise.read_raw(folder / "devices.raw")
    if not np.allclose(spectra["frequency"], offsets):
        raise NoiseError("the device and rail noise runs have different offsets")
    white_band = offsets >= 1e6
    ring = []
    for name in STAGE:
        white = np.empty(PHASES)
        flicker = np.empty((PHASES, offsets.size))
        for k in range(PHASES):
            total, slow = ring_spectra(spectra, f"{name}k{k}")
            white[k] = np.sqrt(np.mean(np.maximum(total[white_band] ** 2 - slow[white_band] ** 2, 0)))
            flicker[k] = slow
        # the three stages alike: each adds the first stage's share
        level_one = phase_noise.cyclostationary_phase_noise(offsets, phases, shifts[name[:2]], CHARGE,
                                                            point["frequency"], white, flicker)
        shares[f"ring.{name[:2]}"] = level_one + 10 * np.log10(STAGES)
        ring.append(shares[f"ring.{name[:2]}"])
    shares["ring"] = phase_noise.power_sum(ring)

    total = phase_noise.power_sum([shares["rail"], shares["ring"]])
    return {
        "offsets_hz": np.asarray(offsets),
        "l_dbc": total,
        "shares": shares,
        "l_100k_dbc": phase_noise.level_at(offsets, total, 1e5),
        "l_1m_dbc": phase_noise.level_at(offsets, total, 1e6),
        "rail_noise_100k": float(np.exp(np.interp(np.log(1e5), np.log(offsets), np.log(rail_total)))),
        "rail_noise_1m": float(np.exp(np.interp(np.log(1e6), np.log(offsets), np.log(rail_total)))),
        "df_di_hz_per_a": float(df_di),
        "rail_v": point["rail"],
        "rail_i": point["current"],
        "frequency_hz": point["frequency"],
        "vreg_v": point["vreg"],
        "kvco_hz_per_v": float(kvco),
        "corner_hz": phase_noise.corner_offset(offsets, total),
        "isf_gains_hz_per_a": {name: (float(white), float(slow)) for name, (white, slow) in gains.items()},
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    band, found = band_search.search(header, netlist, folder / "band")
    print(f"band = {band}")
    print(f"f_band_mhz = {found[band] / 1e6:.3f}")
    result = estimate(header, netlist, band, vco_harness.VCTRL, folder / "vco_noise")
    print(f"frequency_mhz = {result['frequency_hz'] / 1e6:.3f}")
    print(f"rail_v = {result['rail_v']:.4f}")
    print(f"rail_ma = {result['rail_i'] * 1e3:.4f}")
    print(f"kvco_mhz_per_v = {result['kvco_hz_per_v'] / 1e6:.1f}")
    print(f"df_di_mhz_per_ma = {result['df_di_hz_per_a'] / 1e9:.2f}")
    for name, (white, slow) in result["isf_gains_hz_per_a"].items():
        print(f"isf_{name}_white_mhz_per_ma = {white / 1e9:.2f}")
        print(f"isf_{name}_slow_mhz_per_ma = {slow / 1e9:.2f}")
    print(f"rail_noise_100k_pa = {result['rail_noise_100k'] * 1e12:.1f}")
    print(f"rail_noise_1m_pa = {result['rail_noise_1m'] * 1e12:.1f}")
    offsets = result["offsets_hz"]
    ranked = sorted(result["shares"].items(), key=lambda item: -phase_noise.level_at(offsets, item[1], 1e6))
    for name, level in ranked:
        print(f"pn_1m_{name.replace('.', '_')}_dbc = {phase_noise.level_at(offsets, level, 1e6):.1f}")
    print(f"vco_corner_khz = {result['corner_hz'] / 1e3:.1f}")
    print(f"vco_pn_100k_dbc = {result['l_100k_dbc']:.1f}")
    print(f"vco_pn_1m_dbc = {result['l_1m_dbc']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (vco_harness.SimulationError, measure.MeasureError, NoiseError) as error:
        sys.exit(f"vco_noise: {error}")
