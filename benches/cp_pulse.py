"""Pump, bias and PFD in transient: up/down gain from the charge per unit phase, and a narrow-to-wide change."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import vco_harness  # noqa: E402
import measure  # noqa: E402

PERIOD = 100e-9
FIRST = 100e-9
REF_HIGH = 30e-9
FDIV_HIGH = 1 / 403e6
EDGE = 80e-12
LEVELS = (0.3, 0.5, 0.7)
SETTINGS = {"wide": 0, "narrow": 1}
# the first cycle only settles the pump. every lead sits between two cycles of zero lead, and
# its charge is taken against their mean: vrep's buffer recovers over several cycles, and its slow
# drift would otherwise enter the gain
SIZES = (0.2e-9, 1e-9, 5e-9)
LEADS = (0.0, 0.0) + tuple(lead for size in SIZES for lead in (size, 0.0, -size, 0.0))
WARM = 1
HOLD = 1e-9
# coulombs a volt on the integrating capacitor
CHARGE_SCALE = 1e-12
# narrow to wide: settles in narrow, changes 5 ns before the reference edge of cycle CHANGE
CHANGE_LEADS = tuple(2e-9 if k % 2 == 0 else -2e-9 for k in range(14))
CHANGE = 6
CHANGE_AHEAD = 5e-9
RECOVERY_BAND = 0.01
FINAL = 4
MAX_STEP = "1n"
WORKERS = 1
PUMP_DRIVE = f".include {ROOT}/benches/pump_drive.inc"


def bases(count):
    """Reference edge of every cycle."""
    return FIRST + PERIOD * np.arange(count)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def clock_sources(leads, vdd):
    """ref rises at each cycle's base, fdiv rises lead later for one vco period."""
    ref, fdiv = [(0, 0)], [(0, 0)]
    for base, lead in zip(bases(len(leads)), leads):
        ref += [(base, 0), (base + EDGE, vdd), (base + REF_HIGH, vdd), (base + REF_HIGH + EDGE, 0)]
        start = base + lead
        fdiv += [(start, 0), (start + EDGE, vdd), (start + FDIV_HIGH, vdd), (start + FDIV_HIGH + EDGE, 0)]
    return pwl(ref), pwl(fdiv)


def deck(header, netlist, leads, level, narrow, data, vdd):
    """narrow is a pwl of the setting in volts."""
    ref, fdiv = clock_sources(leads, vdd)
    stop = bases(len(leads))[-1] + PERIOD / 2
    return f"""* cp_pulse
.include {header}
.include {netlist}
.include {ROOT}/benches/bias.inc

vsup vdd 0 {{vdd}}
xb ibias_reg ibias_cp vdd bench_bias
rreg ibias_reg 0 50k

* clocks and pins through 50 ohm, reset released before the first cycle
vref refi 0 {ref}
vdiv fdivi 0 {fdiv}
vrst rsti 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vnar nari 0 {narrow}
rref refi ref 50
rdiv fdivi fdiv 50
rrst rsti rst 50
rnar nari narrow 50

xpfd ref fdiv rst up upb dn dnb vdd 0 pfd
xbias ibias_cp ctl narrow vbp vbpc vbn vbnc vrep vdd 0 cp_bias
xpump up upb dn dnb narrow vbp vbpc vbn vbnc vrep out vdd 0 cp
cw1 up 0 5f
cw2 upb 0 5f
cw3 dn 0 5f
cw4 dnb 0 5f
cw5 ctl 0 20f
cw6 vrep 0 10f

* vctrl held on a large capacitor, charge read through vq
vq out ctl 0
chold ctl 0 {HOLD}
vlevel lev 0 {level}
rlevel lev ctl 1meg

* the simulator integrates vq's current on a 1 pF capacitor, with the same
* steps and method as the circuit: a trapezoid over the saved points was off
* by up to 0.3 fC a cycle on the switching spikes
fq 0 qint vq 1
cq qint 0 1p
rq qint 0 1e12
.ic v(qint)=0

.control
* wrdata's default 8 digits merge time steps closer than 10 fs near 1 us
set numdgt=12
save v(qint) v(vrep)
tran 10p {stop:.6e} 0 {MAX_STEP}
wrdata {data} v(qint) v(vrep)
.endc
.end
"""


def cycle_charges(t, charge, edges, period):
    """Charge of each cycle from a running charge, half a period either side of its edge."""
    t, charge = measure._trace(t, charge)
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or edges[0] - period / 2 < t[0] or edges[-1] + period / 2 > t[-1] * (1 + 1e-9):
        raise measure.MeasureError("a cycle's window lies outside the waveform")
    bounds = np.concatenate([edges - period / 2, [edges[-1] + period / 2]])
    return np.diff(np.interp(bounds, t, charge))


def side_gains(leads, charges):
    """Charge per unit lead on each side between successive lead sizes: (spans, up gains, down gains).

    Each lead's charge is taken against the mean of the zero-lead cycles either side of it. The step
    across zero lead is the PFD's offset, not a gain, and is left out."""
    leads = np.asarray(leads, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if leads.shape != charges.shape or not np.all(np.isfinite(charges)):
        raise measure.MeasureError("leads and charges must match and be finite")
    moved = {}
    for k in np.nonzero(leads)[0]:
        if k == 0 or k == leads.size - 1 or leads[k - 1] != 0 or leads[k + 1] != 0 or leads[k] in moved:
            raise measure.MeasureError("every lead needs a zero-lead cycle either side, and appears once")
        moved[leads[k]] = charges[k] - (charges[k - 1] + charges[k + 1]) / 2
    sizes = np.array(sorted(lead for lead in moved if lead > 0))
    if sizes.size < 2 or sorted(-lead for lead in moved if lead < 0) != list(sizes):
        raise measure.MeasureError("the leads need at least two sizes, each with its negative")
    up = np.diff([moved[size] for size in sizes]) / np.diff(sizes)
    down = -np.diff([moved[-size] for size in sizes]) / np.diff(sizes)
    if np.any(up <= 0) or np.any(down <= 0):
        raise measure.MeasureError("the charge does not follow the sign of the lead")
    return list(zip(sizes[:-1], sizes[1:])), up, down


def gain_mismatch(up, down):
    """Worst up/down difference over the spans, in % of their mean."""
    up, down = np.asarray(up, dtype=float), np.asarray(down, dtype=float)
    if up.shape != down.shape or up.size == 0:
        raise measure.MeasureError("up and down gains must match")
    return float(np.max(np.abs(up - down) / ((up + down) / 2)) * 100)


def recovery_cycles(charges, change, band, final=FINAL):
    """Cycles from the change on, up to the last one whose charge lies outside band of its final value.

    The final value of each sign is the mean of that sign's cycles among the last final ones."""
    charges = np.asarray(charges, dtype=float)
    if not 0 <= change < charges.size - final or final < 2 or not np.all(np.isfinite(charges)):
        raise measure.MeasureError("too few cycles after the change")
    tail = charges[-final:]
    settled = {}
    for sign in (1, -1):
        values = tail[np.sign(tail) == sign]
        if values.size == 0:
            raise measure.MeasureError("the last cycles need charge of both signs")
        settled[sign] = np.mean(values)
    after = charges[change:]
    reference = np.array([settled.get(np.sign(q), np.nan) for q in after])
    outside = ~(np.abs(after / reference - 1) <= band)
    if outside[-1]:
        raise measure.MeasureError("the charge ends outside its band")
    hits = np.nonzero(outside)[0]
    return int(hits[-1] + 1) if hits.size else 0


def pump_dc_deck(title, header, netlist, output, control, drive=PUMP_DRIVE):
    """Pump and bias with static switch pins from drive, out held by the output lines (a source vout)."""
    return f"""* {title}
{header}
{netlist}
.include {ROOT}/benches/bias.inc
{drive}

{output}
xbias ibias_cp out narrow vbp vbpc vbn vbnc vrep vdd 0 cp_bias
xpump up upb dn dnb narrow vbp vbpc vbn vbnc vrep out vdd 0 cp

.control
{control}
.endc
.end
"""


def dc_deck(header, netlist):
    """Static up and down currents at each level and setting."""
    lines = []
    for name, narrow in SETTINGS.items():
        for level in LEVELS:
            for side, up in (("up", 1), ("dn", 0)):
                lines += [f"alter vselnar dc = {narrow}", f"alter vselup dc = {up}", f"alter vout dc = {level}",
                          "op", "let q = abs(i(vout)) * 1e6", f"echo \"static {name} {level} {side} $&q\""]
    return pump_dc_deck("cp_pulse: static currents", f".include {header}", f".include {netlist}", "vout out 0 0.5",
                        "\n".join(lines))


def static_currents(log):
    """Static currents in uA by (setting, level, side) from the dc deck's log."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "static":
            found[(words[1], float(words[2]), words[3])] = float(words[4])
    if len(found) != 2 * len(SETTINGS) * len(LEVELS):
        raise measure.MeasureError(f"the dc deck gives {len(found)} static currents, not {2 * len(SETTINGS) * len(LEVELS)}")
    return found


def tag(name, level):
    return f"{name}_{round(level * 10):02d}"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    work = folder / "pulse"
    vco_harness.spiceinit(work)

    # decks
    decks = {}
    for name, narrow in SETTINGS.items():
        for level in LEVELS:
            key = f"{name}_{level}"
            decks[key] = deck(header, netlist, LEADS, level, narrow * vdd, f"{key}.data", vdd)
    at = bases(len(CHANGE_LEADS))[CHANGE] - CHANGE_AHEAD
    step = pwl([(0, vdd), (at, vdd), (at + 100e-12, 0)])
    decks["change"] = deck(header, netlist, CHANGE_LEADS, 0.5, step, "change.data", vdd)
    paths = []
    for key, text in decks.items():
        path = work / f"{key}.sp"
        path.write_text(text)
        paths.append(path)
    dc_path = work / "dc.sp"
    dc_path.write_text(dc_deck(header, netlist))
    paths.append(dc_path)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    logs = vco_harness.run_all(paths, WORKERS)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    static = static_currents(logs[-1])

    # gains
    for name in SETTINGS:
        for level in LEVELS:
            t, (qint, *_) = vco_harness.read_data(work / f"{name}_{level}.data", 2)
            charges = cycle_charges(t, qint * CHARGE_SCALE, bases(len(LEADS)), PERIOD)[WARM:]
            spans, up, down = side_gains(LEADS[WARM:], charges)
            mismatch = gain_mismatch(up, down)
            up_dc, down_dc = static[(name, level, "up")], static[(name, level, "dn")]
            dc = abs(up_dc - down_dc) / ((up_dc + down_dc) / 2) * 100
            label = tag(name, level)
            print(f"{label}: up gain " + " ".join(f"{g * 1e6:.4f}" for g in up)
                  + " uA, down gain " + " ".join(f"{g * 1e6:.4f}" for g in down)
                  + " uA over leads " + " ".join(f"{a * 1e9:g}-{b * 1e9:g}" for a, b in spans) + " ns")
            print(f"up_static_{label}_ua = {up_dc:.4f}")
            print(f"down_static_{label}_ua = {down_dc:.4f}")
            print(f"offset_{label}_fc = {charges[list(LEADS[WARM:]).index(0.0)] * 1e15:.3f}")
            print(f"dc_mismatch_{label}_pct = {dc:.4f}")
            print(f"gain_mismatch_{label}_pct = {mismatch:.4f}")
            print(f"gain_mismatch_pct = {mismatch:.4f}")

    # setting change
    t, (qint, *_) = vco_harness.read_data(work / "change.data", 2)
    charges = cycle_charges(t, qint * CHARGE_SCALE, bases(len(CHANGE_LEADS)), PERIOD)
    print("charge per cycle across the change, fC: " + " ".join(f"{q * 1e15:.2f}" for q in charges))
    print(f"recovery_cycles = {recovery_cycles(charges, CHANGE, RECOVERY_BAND)}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (vco_harness.SimulationError, measure.MeasureError, ValueError) as error:
        sys.exit(f"cp_pulse: {error}")
