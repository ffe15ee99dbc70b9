"""Ratioed loads of the 2/3 divider cell from the gm/ID tables, then its checks in simulation."""
import os
import re
import subprocess
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
HERE = ROOT / "build" / "div_sizing"
CELL = ROOT / "cells" / "div23.sp"
PARENT = ROOT / "cells" / "div.sp"
TABLES = ROOT / "build" / "tables"
MODELS = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
FVCO = 403e6
CORNERS = {
    "typ": ("mos_tt", 1.2, 27),
    "slow": ("mos_ss", 1.08, 85),
    "slow_cold": ("mos_ss", 1.08, -20),
    "fast": ("mos_ff", 1.32, -20),
    "fast_hot_low": ("mos_ff", 1.08, 85),
}
DYNAMIC = ("fout", "modout", "sw", "xa", "ya", "xc", "yd")

# ratioed nodes: the load and the weakest path that pulls against it
RATIOED = {"xc": ("xmcl", ("xmcn1", "xmcn2")), "xa": ("xmal", ("xman1",)), "modout": ("xmml", ("xmmn",))}
LENGTHS = (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0)
# rough linear-region resistance of a device at full drive: this voltage over its saturation current
VDSAT = 0.4
# drain and source diffusion per width, taken as the gate capacitance per width of a short nmos
DIFFUSION_LENGTH = 0.13
TARGET = 2 * FVCO
SLOW_VDD = 1.08


@lru_cache(maxsize=None)
def table(kind):
    path = TABLES / f"{kind}.csv"
    if not path.exists():
        sys.exit(f"{path} is missing: make tables")
    return np.genfromtxt(path, delimiter=",", names=True)


def per_width(kind, length, vgs, column):
    """A table column per micrometre of width at one length and gate drive."""
    rows = table(kind)
    rows = rows[np.isclose(rows["l_um"], length)]
    if rows.size == 0:
        sys.exit(f"no {kind} rows at L = {length} um")
    value = float(np.interp(vgs, rows["vgs"], rows[column]))
    return value / 10 if column != "id_w" else value


def devices(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_(\w)mos\s+w=([\d.]+)u\s+l=([\d.]+)u", line)
        if match:
            name, drain, gate, source, kind, width, length = match.groups()
            found[name] = {"drain": drain, "gate": gate, "source": source, "kind": f"{kind}mos",
                           "w": float(width), "l": float(length)}
    if not found:
        sys.exit("no devices read from the cell")
    return found


def wires(text):
    return {node: float(value) * 1e-15 for node, value in re.findall(r"^cw\w+\s+(\w+)\s+vss\s+([\d.]+)f", text, re.M)}


def node_capacitance(node, cell, wire, fanout=()):
    """Gates on the node (and on the fanout ports of the neighbouring cell), diffusions and wire."""
    total = wire.get(node, 0.0)
    for device in cell.values():
        if device["gate"] in (node, *fanout):
            total += device["w"] * per_width(device["kind"], device["l"], 1.2, "cgg_f")
        total += device["w"] * per_width("nmos", DIFFUSION_LENGTH, 1.2, "cgg_f") * [device["drain"], device["source"]].count(node)
    return total


def load_current(length, vdd, width=0.15):
    return width * per_width("pmos", length, vdd, "id_w")


def low_level(cell, path, current, vdd):
    resistance = sum(VDSAT / (cell[name]["w"] * per_width("nmos", cell[name]["l"], vdd, "id_w")) for name in path)
    return current * resistance


def candidates(node, cell, wire):
    load, path = RATIOED[node]
    capacitance = node_capacitance(node, cell, wire, ("modin",) if node == "modout" else ())
    rows = []
    for length in LENGTHS:
        current = load_current(length, 1.2)
        rise = capacitance * SLOW_VDD / 2 / load_current(length, SLOW_VDD)
        rows.append((length, current, low_level(cell, path, current, 1.2), rise))
    return capacitance, rows


def choose(node, rows):
    """xc fights its stack only in one low phase of fin a cycle, so it takes the shortest load
    that keeps its low level within 5 % of vdd. xa and modout fight in a quarter to a half of
    all low phases, so each takes the longest load whose rise at 1.08 V fits in half of the
    half period at twice 403 MHz, leaving the other half to the stage that samples it."""
    if node == "xc":
        fit = [length for length, _, low, _ in rows if low <= 0.05 * 1.2]
        return min(fit) if fit else None
    fit = [length for length, _, _, rise in rows if rise <= 0.5 / (2 * TARGET)]
    return max(fit) if fit else None


def sizing():
    text = CELL.read_text()
    cell, wire = devices(text), wires(text)
    if len(cell) > 23:
        sys.exit(f"{len(cell)} MOS in div23, more than 23")
    print(f"div23: {len(cell)} MOS")
    print(f"nmos/pmos drive per width at L = 0.13 um, 1.2 V: {per_width('nmos', 0.13, 1.2, 'id_w') / per_width('pmos', 0.13, 1.2, 'id_w'):.2f}")
    wrong = []
    for node, (load, _) in RATIOED.items():
        if load not in cell:
            sys.exit(f"the load {load} of {node} is not in the cell")
        capacitance, rows = candidates(node, cell, wire)
        print(f"{node}: {capacitance * 1e15:.2f} fF estimated")
        for length, current, low, rise in rows:
            print(f"  L = {length:4.2f} um: load {current * 1e6:5.1f} uA, low level {1e3 * low:5.0f} mV, rise at 1.08 V {rise * 1e12:4.0f} ps")
        chosen = choose(node, rows)
        print(f"  rule {chosen} um, cell {cell[load]['l']} um")
        if chosen is None or not np.isclose(chosen, cell[load]["l"]):
            wrong.append(node)
    return wrong


def spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def header(corner, title):
    lib, vdd, temp = CORNERS[corner]
    return f"""{title}
.lib {MODELS}/cornerMOSlv.lib {lib}
.include {CELL}
.temp {temp}
.options method=gear reltol=1e-4
vdd vdd 0 {vdd}
"""


def clock(frequency, vdd):
    period = 1 / frequency
    edge = min(50e-12, period / 10)
    return f"vfin src 0 pulse(0 {vdd} 0.2n {edge} {edge} {period / 2 - edge} {period})\nrfin src fin 50\n"


def simulate(name, deck, columns):
    deck_path = HERE / f"{name}.sp"
    out = HERE / f"{name}.dat"
    out.unlink(missing_ok=True)
    deck_path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=HERE, capture_output=True, text=True)
    (HERE / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or not out.exists():
        sys.exit(f"ngspice failed on {name}: {done.stdout[-400:]}{done.stderr[-400:]}")
    data = np.loadtxt(out, ndmin=2)
    if data.shape[1] != 2 * columns:
        sys.exit(f"{out} holds {data.shape[1] // 2} vectors, not {columns}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)], done.stdout


def cell_run(corner, frequency, pin, periods=24, nodes=()):
    """First cell at fin, loaded by the second cell as in the divider."""
    vdd = CORNERS[corner][1]
    ports = {"fout": "f1", "modout": "mod0"}
    probes = " ".join(f"v({ports.get(node, 'x0.' + node)})" for node in nodes)
    deck = header(corner, f"div23 at {frequency / 1e6:.1f} MHz") + clock(frequency, vdd) + f"""vrst rst 0 pwl(0 {vdd} 50p 0)
vp p 0 {vdd * pin}
x0 fin p vdd rst f1 mod0 vdd 0 div23
x1 f1 0 vdd rst f2 mod1 vdd 0 div23
.control
tran {min(0.05 / frequency, 1e-9)} {periods / frequency}
wrdata cell.dat v(fin) v(f1) {probes}
.endc
.end
"""
    return simulate("cell", deck, 2 + len(nodes))


def cell_counts(time, fin, fout, vdd):
    fin_rises = measure.crossings(time, fin, vdd / 2, "rise")
    rises = measure.crossings(time, fout, vdd / 2, "rise")[2:]
    return measure.edge_counts(fin_rises, rises[rises < fin_rises[-1]])


def divides(corner, frequency, pin):
    """True when the cell divides by 2 + pin in every output period after the first two."""
    time, (fin, fout), _ = cell_run(corner, frequency, pin)
    try:
        found = cell_counts(time, fin, fout, CORNERS[corner][1])
    except measure.MeasureError:
        return False
    return len(found) >= 3 and bool(np.all(found == 2 + pin))


def highest_frequency(corner, pin, steps=(1.0, 1.3, 1.6, 2.0, 2.3, 2.6, 3.0, 3.5, 4.0, 5.0, 6.0)):
    """Highest multiple of 403 MHz in steps up to which the cell divides at every step."""
    best = 0.0
    for scale in steps:
        if not divides(corner, scale * FVCO, pin):
            break
        best = scale
    return best


def rests(corner, frequency=5e6, pin=1):
    """Levels of each dynamic node of the first cell while fin rests for 100 ns."""
    vdd = CORNERS[corner][1]
    time, (fin, fout, *nodes), _ = cell_run(corner, frequency, pin, periods=16, nodes=DYNAMIC)
    edges = np.sort(np.concatenate([measure.crossings(time, fin, vdd / 2, edge) for edge in ("rise", "fall")]))
    levels = {name: measure.resting_levels(time, volts, edges, vdd / 2, 10e-9, edges[2]) for name, volts in zip(DYNAMIC, nodes)}
    return cell_counts(time, fin, fout, vdd), levels


def chain_run(corner, ratio, stop, release=0.1e-9, frequency=FVCO, nodes=(), name="chain"):
    """The whole divider at a fixed ratio, rst high until release, nodes of the last cell saved."""
    vdd = CORNERS[corner][1]
    bits = "\n".join(f"vp{k} p{k} 0 {vdd * (((ratio - 32) >> k) & 1)}" for k in range(5))
    ports = {"fout": "xdiv.f5", "modout": "xdiv.mod4"}
    probes = " ".join(f"v({ports.get(node, 'xdiv.x4.' + node)})" for node in nodes)
    deck = header(corner, f"divider at {ratio}") + f".include {PARENT}\n" + clock(frequency, vdd) + f"""vrst rst 0 pwl(0 {vdd} {release} {vdd} {release + 50e-12} 0)
{bits}
xdiv fin rst p4 p3 p2 p1 p0 fdiv vdd 0 div
cfdiv fdiv 0 10f
.control
tran 0.1n {stop}
meas tran idd avg i(vdd) from={stop / 4} to={stop}
wrdata {name}.dat v(fin) v(fdiv) v(xdiv.f4) {probes}
.endc
.end
"""
    time, waves, log = simulate(name, deck, 3 + len(nodes))
    found = re.search(r"^idd\s*=\s*(\S+)", log, re.M)
    if not found:
        sys.exit(f"no supply current in the {name} run")
    return time, waves, -float(found.group(1))


def chain_counts(time, fin, fdiv, vdd, release):
    """fin edges from the release to the first fdiv edge, then in every whole fdiv period."""
    fin_rises = measure.crossings(time, fin, vdd / 2, "rise")
    fdiv_rises = measure.crossings(time, fdiv, vdd / 2, "rise")
    fdiv_rises = fdiv_rises[(fdiv_rises > release) & (fdiv_rises < fin_rises[-1])]
    if fdiv_rises.size < 3:
        sys.exit(f"only {fdiv_rises.size} fdiv edges after the release")
    first = np.count_nonzero((fin_rises > release) & (fin_rises <= fdiv_rises[0]))
    return int(first), measure.edge_counts(fin_rises, fdiv_rises)


def speed(failed):
    for pin in (0, 1):
        scale = highest_frequency("slow", pin)
        print(f"slow, divide by {2 + pin}: works up to {scale:.1f} x 403 MHz")
        if scale < 1.3:
            failed.append(f"slow, divide by {2 + pin}, only {scale:.1f} x 403 MHz")


def hold(failed):
    for corner in ("slow", "fast", "fast_hot_low"):
        found, levels = rests(corner)
        print(f"{corner}, fin 5 MHz, 100 ns rests: counts {found.tolist()}")
        for node, (high, low) in levels.items():
            print(f"  {node:6s} lowest high {'-' if high is None else f'{high:.3f} V'}, highest low {'-' if low is None else f'{low:.3f} V'}")
        if not np.all(found == 3):
            failed.append(f"{corner}: counts {found.tolist()} with 100 ns rests")


def chain(failed):
    vdd = CORNERS["typ"][1]
    time, (fin, fdiv, _), current = chain_run("typ", 40, 1e-6)
    _, counts = chain_counts(time, fin, fdiv, vdd, 0.1e-9)
    print(f"typ, ratio 40: divider current {current * 1e6:.1f} uA, counts {sorted(set(counts.tolist()))}")
    if current > 0.25e-3 or not np.all(counts == 40):
        failed.append("typ: divider current or ratio")

    # reset held with fin running, released at two phases of fin
    firsts = []
    for release in (40e-9, 41.3e-9):
        time, (fin, fdiv, _), _ = chain_run("typ", 45, 0.5e-6, release=release, name="reset")
        high = fdiv[(time > 5e-9) & (time < release)]
        first, counts = chain_counts(time, fin, fdiv, vdd, release)
        firsts.append(first)
        print(f"typ, rst released at {release * 1e9:.1f} ns: fdiv at most {high.max():.3f} V under reset, first edge after {first} fin edges, then {counts.tolist()}")
        if high.max() > vdd / 2 or not np.all(counts == 45):
            failed.append(f"reset released at {release * 1e9:.1f} ns")
    if len(set(firsts)) != 1:
        failed.append(f"first fdiv edge after {firsts} fin edges")

    # longest float: ratio 63, the last cell's nodes
    for corner in ("fast", "fast_hot_low"):
        vdd = CORNERS[corner][1]
        time, (fin, fdiv, f4, *nodes), _ = chain_run(corner, 63, 0.8e-6, nodes=DYNAMIC, name=f"float_{corner}")
        _, counts = chain_counts(time, fin, fdiv, vdd, 0.1e-9)
        edges = np.sort(np.concatenate([measure.crossings(time, f4, vdd / 2, edge) for edge in ("rise", "fall")]))
        print(f"{corner}, ratio 63: counts {counts.tolist()}, longest rest of the last cell's fin {np.diff(edges).max() * 1e9:.1f} ns")
        for node, volts in zip(DYNAMIC, nodes):
            high, low = measure.resting_levels(time, volts, edges, vdd / 2, 2e-9, 0.2e-6)
            print(f"  {node:6s} lowest high {'-' if high is None else f'{high:.3f} V'}, highest low {'-' if low is None else f'{low:.3f} V'}")
            if (high is not None and high < 0.7 * vdd) or (low is not None and low > 0.3 * vdd):
                failed.append(f"{corner}: {node} of the last cell")
        if not np.all(counts == 63):
            failed.append(f"{corner}: counts at 63")


def main():
    parts = {"speed": speed, "hold": hold, "chain": chain}
    chosen = sys.argv[1:] or list(parts)
    if unknown := [name for name in chosen if name not in parts]:
        sys.exit(f"size_div: no part {unknown}; the parts are {list(parts)}")
    HERE.mkdir(parents=True, exist_ok=True)
    spiceinit(HERE)
    wrong = sizing()
    failed = [f"the lengths of {', '.join(wrong)} differ from the rule"] if wrong else []
    for name in chosen:
        parts[name](failed)
    if failed:
        sys.exit("size_div: " + "; ".join(failed))


if __name__ == "__main__":
    main()
