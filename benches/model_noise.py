"""The loop's model fed by block simulations at the corner: margins in both settings, jitter in narrow from
.noise densities with each source's share, the VCO's phase noise, and the fractional spur from the pump's
charge per lead."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import band as band_search  # noqa: E402
import cp_pulse  # noqa: E402
import linear_loop  # noqa: E402
import measure  # noqa: E402
import modulator  # noqa: E402
import phase_noise  # noqa: E402
import spur  # noqa: E402
import vco_harness  # noqa: E402
import vco_noise  # noqa: E402

FREF = 10e6
NINT, FRAC = 40, 314573
RATIO = NINT + FRAC / modulator.MODULUS
TARGET = RATIO * FREF
LOW, HIGH = 10e3, 10e6
OFFSETS = np.geomspace(LOW, HIGH, 301)

# vctrl search and Kvco
NOMINAL_KVCO = 170e6
GUESS_MISS = 0.015
WINDOW = (0.35, 0.75)
KVCO_STEP = 0.01
VREG_STEP = 0.005
HOLD = 200e-9
MEAN = 90e-9
R_CLAMP = 100.0

NOISE_SWEEP = "dec 20 1k 100meg"

# spur: leads in steps under 1 ns near zero, each between two cycles of zero lead
SPUR_SIZES = (0.1e-9, 0.25e-9, 0.5e-9, 1e-9, 2e-9, 3.5e-9, 5e-9)
SPUR_LEADS = (0.0, 0.0) + tuple(lead for size in SPUR_SIZES for lead in (size, 0.0, -size, 0.0))
SPUR_FRAC = 1024
SPUR_SEED = 524288
SPUR_SETTLE = 1 << 14
SPUR_RECORD = 1 << 16

SOURCES = ("mash", "pump", "filter", "regulator", "bias_pin", "vco")


class NoiseFileError(ValueError):
    pass


def read_spectrum(path):
    """Frequencies and densities from a two-column wrdata file of one real noise vector."""
    path = Path(path)
    if not path.exists():
        raise NoiseFileError(f"no noise data in {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseFileError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise NoiseFileError(f"{path} holds {data.shape}, expected rows of frequency and density")
    f, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(f > 0) and np.all(np.diff(f) > 0) and np.all(density >= 0)):
        raise NoiseFileError(f"{path} holds a bad frequency or a negative or non-finite density")
    return f, density


def on_grid(f, density, grid):
    """A density interpolated in log-log onto grid, which it must span."""
    f, density, grid = (np.asarray(x, dtype=float) for x in (f, density, grid))
    if grid[0] < f[0] * (1 - 1e-9) or grid[-1] > f[-1] * (1 + 1e-9):
        raise NoiseFileError(f"the spectrum {f[0]:g} to {f[-1]:g} Hz does not span {grid[0]:g} to {grid[-1]:g} Hz")
    floor = np.maximum(density, 1e-30)
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(floor)))


def fit_filter(f, z):
    """R, C1 and C2 of a series R-C1 with C2 across both, from its measured impedance.

    C2 is the admittance's capacitance at the top, C1 + C2 at the bottom, and R the one value that makes the
    rest of the admittance sC1/(1 + sRC1) fit best; the worst relative miss of the fitted impedance is returned."""
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    w = 2 * np.pi * f
    y = 1 / z
    total = y[0].imag / w[0]
    c2 = y[-1].imag / w[-1]
    c1 = total - c2
    if not (c1 > 0 and c2 > 0):
        raise linear_loop.LoopError(f"the impedance gives C1 {c1:g} F and C2 {c2:g} F")
    branch = y - 1j * w * c2
    # sC1 / branch = 1 + sRC1
    estimates = ((1j * w * c1 / branch - 1) / (1j * w * c1)).real
    middle = (f > 1e4) & (f < 1e7)
    r = float(np.median(estimates[middle]))
    model = linear_loop.Loop(1, r, c1, c2, 1, 1, 1).impedance(f)
    miss = float(np.max(np.abs(model[middle] / z[middle] - 1)))
    return r, c1, c2, miss


# decks

def ammeter(text):
    """The harness with an ammeter vam between vreg and the vco's vreg pin."""
    line = re.compile(r"^(xvco\s.*?\s)vreg(\s.*\svco)$", re.M)
    if len(line.findall(text)) != 1:
        raise vco_harness.SimulationError("the harness changed: cannot place the vco's ammeter")
    return line.sub(r"vam vreg vregv 0\n\1vregv\2", text)


def vctrl_deck(header, netlist, band, vctrl, data):
    """VCO, regulator and lvlup with the bench bias at one vctrl; the ring, vreg and the VCO's current."""
    return f"""* model_noise: band {band}, vctrl {vctrl:.4f} V
{header}
{vco_harness.bench_source(netlist)}
{ammeter(vco_harness.harness(band, vctrl))}
.control
save v(ring) v(vreg) i(vam)
tran 5p {vco_harness.STOP} 0 40p
wrdata {data} v(ring) v(vreg) i(vam)
.endc
.end
"""


def vreg_deck(header, netlist, band, vctrl, centre, data):
    """The VCO on a stepped vreg, regulator removed: df/dvreg at centre less and plus VREG_STEP."""
    text = vco_harness.harness(band, vctrl)
    low, high = centre - VREG_STEP, centre + VREG_STEP
    source = f"vreg vreg 0 pwl(0 {low:.5f} {HOLD:.4e} {low:.5f} {HOLD + 5e-9:.4e} {high:.5f})"
    replaced = text.replace("xreg ibias_reg rst vreg vdd 0 reg\n", source + "\n")
    if replaced == text:
        raise vco_harness.SimulationError("the harness changed: cannot replace the regulator")
    return f"""* model_noise: df/dvreg, band {band}, vctrl {vctrl:.4f} V
{header}
{vco_harness.bench_source(netlist)}
{replaced}
.control
save v(ring)
tran 5p {2 * HOLD:.4e} 0 40p
wrdata {data} v(ring)
.endc
.end
"""


def regulator_deck(header, netlist, band, vctrl, running, data, pin_current=None):
    """.noise at vreg with the VCO as the load at its running current: its ring node is clamped through
    R_CLAMP at the voltage, from a sweep, whose DC current lies nearest running.

    With pin_current the bench's bias mirror gives way to a noiseless source of that current into ibias_reg,
    which leaves the regulator's own noise; otherwise the mirror's current is read."""
    text = ammeter(vco_harness.harness(band, vctrl))
    text = text.replace("vdd vdd 0 {vdd}\n", "vdd vdd 0 {vdd} ac 1\n")
    text = text.replace(".ic v(ring)=0\n", f"rclamp ring nclamp {R_CLAMP}\nvclamp nclamp 0 0\n")
    if pin_current is None:
        bias = "xbias ibias_pin ibias_cp vdd bench_bias\nvpin ibias_pin ibias_reg 0\n"
    else:
        bias = f"xbias ibias_pin ibias_cp vdd bench_bias\nvpin ibias_pin 0 0.68\nipin vdd ibias_reg dc {pin_current:.6e}\n"
    replaced = text.replace("xbias ibias_reg ibias_cp vdd bench_bias\n", bias)
    if "ac 1" not in replaced or "vclamp" not in replaced or replaced == text:
        raise vco_harness.SimulationError("the harness changed: cannot set up the regulator's noise run")
    return f"""* model_noise: regulator noise, band {band}, vctrl {vctrl:.4f} V
{header}
{vco_harness.bench_source(netlist)}
{replaced}
.control
dc vclamp 0 0.45 0.0025
let err = abs(i(vam) - {running:.6e})
meas dc vmatch min_at err
alter vclamp $&vmatch
op
let load = i(vam)
let pin = i(vpin)
echo "load_a $&load"
echo "pin_a $&pin"
noise v(vreg) vdd {NOISE_SWEEP}
setplot previous
wrdata {data} onoise_spectrum
.endc
.end
"""


def rail_gain_deck(header, netlist, band, vctrl, vreg, rail, vdd, data):
    """The rail source's current per volt of vreg against frequency, the rail held at its running voltage:
    the vco_noise bench's rail source deck with its ac input moved from vctrl to vreg."""
    text = vco_noise.source_deck(header, vco_noise.source_netlist(netlist), band, vctrl, vreg, rail, "unused.raw")
    moves = ((f"vreg vreg 0 {vreg:.6f}\n", f"vreg vreg 0 dc {vreg:.6f} ac 1\n"),
             (f"vctrl vctrl 0 dc {vctrl} ac 1\n", f"vctrl vctrl 0 dc {vctrl}\n"),
             ("vdd vdd 0 {vdd}\n", f"vdd vdd 0 {vdd}\n"))
    for old, new in moves:
        if old not in text:
            raise vco_harness.SimulationError("the vco_noise source deck changed: cannot move its ac input")
        text = text.replace(old, new)
    start, end = text.index(".control\n"), text.index(".endc")
    control = f""".control
ac {NOISE_SWEEP}
let gr = real(i(vsense))
let gi = imag(i(vsense))
wrdata {data} gr gi
"""
    return text[:start] + control + text[end:]


def pump_deck(header, netlist, vctrl, vdd, on_data, off_data):
    """Pump and bias with the output held at vctrl: static currents of each side in both settings, then the
    output current's noise in narrow with both sides on (as in the PFD's reset pulse) and both off."""
    states = {"up": (1, 0, 0, 1), "dn": (0, 1, 1, 0), "on": (1, 0, 1, 0), "off": (0, 1, 0, 1)}

    def set_state(name):
        up, upb, dn, dnb = states[name]
        return (f"alter vup dc = {up * vdd}\nalter vupb dc = {upb * vdd}\n"
                f"alter vdn dc = {dn * vdd}\nalter vdnb dc = {dnb * vdd}")

    lines = []
    for setting, narrow in (("wide", 0), ("narrow", 1)):
        for side in ("up", "dn"):
            lines += [f"alter vnar dc = {narrow * vdd}", set_state(side), "op",
                      "let q = abs(i(vout)) * 1e6", f"echo \"static {setting} {side} $&q\""]
    lines += [f"alter vnar dc = {vdd}", set_state("on"), f"noise v(nsense) vout {NOISE_SWEEP}",
              "setplot previous", f"wrdata {on_data} onoise_spectrum", set_state("off"),
              f"noise v(nsense) vout {NOISE_SWEEP}", "setplot previous", f"wrdata {off_data} onoise_spectrum"]
    # each side's switch pins on a source of their own, since the noise runs want both sides on or off
    drive = f"""vsup vdd 0 {vdd}
xb ibias_reg ibias_cp vdd bench_bias
rreg ibias_reg 0 50k
vup upi 0 0
vupb upbi 0 {vdd}
vdn dni 0 0
vdnb dnbi 0 {vdd}
vnar nari 0 {vdd}
rup upi up 50
rupb upbi upb 50
rdn dni dn 50
rdnb dnbi dnb 50
rnar nari narrow 50"""
    output = f"""* the output held at vctrl, its current read as a voltage
vout out 0 dc {vctrl:.5f} ac 1
hsense nsense 0 vout 1"""
    return cp_pulse.pump_dc_deck(f"model_noise: pump at vctrl {vctrl:.4f} V", header, netlist, output,
                                 "\n".join(lines), drive)


def filter_deck(header, netlist, vctrl, vdd, data):
    """The filter's impedance from a unit current at vctrl in both settings, and its noise in narrow with
    the pump open. The DC path that sets vctrl is made noiseless."""
    return f"""* model_noise: filter at vctrl {vctrl:.4f} V
{header}
{netlist}
vdd vdd 0 {vdd}
vreg vreg 0 0.9
vnar narrow 0 0
vrst rst 0 0
xlpf vctrl narrow rst vreg vdd 0 lpf
* the vco's input
xcv vctrl 0 cap_cmim {vco_harness.C_INPUT}
iin 0 vctrl dc 0 ac 1
rdc vctrl vfix 1e9 noisy=0
vfix vfix 0 {vctrl:.5f}

.control
ac {NOISE_SWEEP}
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
wrdata {data}_wide.ac zr zi
alter vnar dc = {vdd}
ac {NOISE_SWEEP}
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
wrdata {data}_narrow.ac zr zi
noise v(vctrl) iin {NOISE_SWEEP}
setplot previous
wrdata {data}_noise.data onoise_spectrum
.endc
.end
"""


def spur_deck(header, netlist, vctrl, vdd, data):
    """The pump's pulse bench at the lock vctrl in narrow, with the PFD's outputs saved for the on-time."""
    text = cp_pulse.deck(header, netlist, SPUR_LEADS, f"{vctrl:.5f}", vdd, data, vdd)
    saved = text.replace("save v(qint) v(vrep)", "save v(qint) v(up) v(dn)").replace(
        f"wrdata {data} v(qint) v(vrep)", f"wrdata {data} v(qint) v(up) v(dn)")
    if saved.count("v(up) v(dn)") != 2:
        raise vco_harness.SimulationError("the pulse deck changed: cannot save the PFD's outputs")
    return saved


# readings

def static_currents(log):
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "static":
            found[(words[1], words[2])] = float(words[3]) * 1e-6
    if len(found) != 4:
        raise vco_harness.SimulationError(f"the pump deck gives {len(found)} static currents, not 4")
    return found


def ring_run(path):
    t, (ring, vreg, current) = vco_harness.read_data(path, 3)
    return vco_harness.running_means(t, ring, vreg, current)


def lock_vctrl(points):
    """The vctrl at which a quadratic through (vctrl, f) points meets the target, the root nearest the points."""
    v, f = (np.array(x, dtype=float) for x in zip(*sorted(points)))
    coefficients = np.polyfit(v, f - TARGET, min(2, v.size - 1))
    roots = [root.real for root in np.roots(coefficients) if abs(root.imag) < 1e-12]
    inside = [root for root in roots if WINDOW[0] <= root <= WINDOW[1]]
    if not inside:
        raise measure.MeasureError(f"{TARGET / 1e6:.1f} MHz is met at vctrl {roots}, not in {WINDOW} V")
    return min(inside, key=lambda root: abs(root - v.mean()))


def pfd_on_time(t, up, dn, vdd, leads):
    """Mean width of the up and dn pulses over the zero-lead cycles."""
    widths = []
    for base, lead in zip(cp_pulse.bases(len(leads)), leads):
        if lead == 0 and base > cp_pulse.FIRST:
            for wave in (up, dn):
                widths.append(measure.pulse_width(t, wave, vdd / 2, base - 10e-9, base + 20e-9))
    return float(np.mean(widths))


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_path = Path(os.environ["SIGNOFF_HEADER"])
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    header, netlist = header_path.read_text(), netlist_path.read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    work = folder / "model"
    vco_harness.spiceinit(work)
    before = cpu_seconds()

    # band and lock vctrl
    band, found = band_search.search(header, netlist, folder / "band")
    print(f"band = {band}")
    cpu = {"band search": cpu_seconds()}

    # a pair of runs KVCO_STEP either side of the guessed lock vctrl; again about the found one if it
    # lies farther than GUESS_MISS from the guess
    points = [(vco_harness.VCTRL, found[band], None, None)]
    guess = min(max(vco_harness.VCTRL + (TARGET - found[band]) / NOMINAL_KVCO, WINDOW[0]), WINDOW[1])
    for attempt in range(2):
        paths = []
        for side, vctrl in (("low", guess - KVCO_STEP), ("high", guess + KVCO_STEP)):
            path = work / f"kvco_{side}_{attempt}.sp"
            path.write_text(vctrl_deck(header, netlist, band, vctrl, path.with_suffix(".data").name))
            paths.append((vctrl, path))
        vco_harness.run_all([path for _, path in paths])
        pair = [(vctrl, *ring_run(path.with_suffix(".data"))) for vctrl, path in paths]
        points += pair
        vlock = lock_vctrl([point[:2] for point in points[-3:]])
        if abs(vlock - guess) <= GUESS_MISS:
            break
        guess = vlock
    (v_low, f_low, vreg_low, i_low), (v_high, f_high, vreg_high, i_high) = pair
    kvco = (f_high - f_low) / (v_high - v_low)
    centre = (vreg_low + vreg_high) / 2
    estimate = (i_low + i_high) / 2
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"kvco_at_v = {guess:.4f}")
    cpu["vctrl search"] = cpu_seconds()

    # the VCO's phase noise
    vco = vco_noise.estimate(header, netlist, band, vlock, folder / "vco_noise")
    cpu["vco_noise"] = cpu_seconds()

    # block runs at the lock vctrl
    decks = {
        "pulse": spur_deck(header_path, netlist_path, vlock, vdd, "pulse.data"),
        "vreg": vreg_deck(header, netlist, band, vlock, centre, "vreg.data"),
        "pump": pump_deck(header, netlist, vlock, vdd, "pump_on.data", "pump_off.data"),
        "filter": filter_deck(header, netlist, vlock, vdd, "filter"),
        "regulator": regulator_deck(header, netlist, band, vlock, estimate, "regulator.data"),
        "rail_gain": rail_gain_deck(header, netlist, band, vlock, centre, vco["rail_v"], vdd, "rail_gain.data"),
    }
    paths = {}
    for name, text in decks.items():
        paths[name] = work / f"{name}.sp"
        paths[name].write_text(text)
    logs = dict(zip(paths, vco_harness.run_all(list(paths.values()))))

    pin = re.search(r"^pin_a\s+(\S+)", logs["regulator"], re.M)
    if not pin:
        raise vco_harness.SimulationError("the regulator deck gives no bias pin current")
    path = work / "regulator_quiet.sp"
    path.write_text(regulator_deck(header, netlist, band, vlock, estimate, "regulator_quiet.data",
                                   abs(float(pin.group(1)))))
    vco_harness.run(path)
    cpu["block runs"] = cpu_seconds()
    t, (ring,) = vco_harness.read_data(work / "vreg.data", 1)
    level = vco_harness.ring_level(t, ring)
    below = measure.ring_frequency(t, ring, level, HOLD - MEAN, HOLD)
    above = measure.ring_frequency(t, ring, level, 2 * HOLD - MEAN, 2 * HOLD)
    dfdvreg = (above - below) / (2 * VREG_STEP)
    data = np.loadtxt(work / "rail_gain.data", ndmin=2)
    if data.shape[1] != 4 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise NoiseFileError("rail_gain.data is not the rail current's table")
    gain_f, rail_gain = data[:, 0], np.hypot(data[:, 1], data[:, 3])
    # df/dvreg against offset: the rail current per volt of vreg through the VCO's df/dI
    dfdvreg_f = abs(vco["df_di_hz_per_a"]) * on_grid(gain_f, rail_gain, OFFSETS)

    # pump
    static = static_currents(logs["pump"])
    icp = {setting: (static[(setting, "up")] + static[(setting, "dn")]) / 2 for setting in ("wide", "narrow")}
    t, (qint, up, dn) = vco_harness.read_data(work / "pulse.data", 3)
    on_time = pfd_on_time(t, up, dn, vdd, SPUR_LEADS)
    charges = cp_pulse.cycle_charges(t, qint * cp_pulse.CHARGE_SCALE, cp_pulse.bases(len(SPUR_LEADS)), cp_pulse.PERIOD)
    table = spur.charge_table(SPUR_LEADS[cp_pulse.WARM:], charges[cp_pulse.WARM:])
    f_on, on = read_spectrum(work / "pump_on.data")
    f_off, off = read_spectrum(work / "pump_off.data")
    # both sides on through the pulse, and the lead's one side counted as both: an upper bound
    static_lead = abs(float(np.interp(0.0, table[1], table[0])))
    duty = min(1.0, (on_time + static_lead) * FREF)
    pump_density = np.sqrt(duty * on_grid(f_on, on, OFFSETS) ** 2 + (1 - duty) * on_grid(f_off, off, OFFSETS) ** 2)

    # filter
    fits = {}
    for setting in ("wide", "narrow"):
        data = np.loadtxt(work / f"filter_{setting}.ac", ndmin=2)
        if data.ndim != 2 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
            raise NoiseFileError(f"filter_{setting}.ac is not the impedance's table")
        fits[setting] = fit_filter(data[:, 0], data[:, 1] + 1j * data[:, 3])
    f_filter, filter_noise = read_spectrum(work / "filter_noise.data")
    f_reg, reg_noise = read_spectrum(work / "regulator.data")
    f_quiet, quiet_noise = read_spectrum(work / "regulator_quiet.data")
    reg_all = on_grid(f_reg, reg_noise, OFFSETS)
    reg_own = on_grid(f_quiet, quiet_noise, OFFSETS)
    # the bias pin's share is what the bench's mirror adds
    pin_noise = np.sqrt(np.maximum(reg_all ** 2 - reg_own ** 2, 0))
    load = re.search(r"^load_a\s+(\S+)", logs["regulator"], re.M)
    if not load:
        raise vco_harness.SimulationError("the regulator deck gives no load current")
    load_match = float(load.group(1)) / estimate - 1

    # the loops
    loops = {}
    for setting in ("wide", "narrow"):
        r, c1, c2, miss = fits[setting]
        if miss > 0.1:
            raise linear_loop.LoopError(f"the {setting} filter's fit misses its impedance by {miss * 100:.0f} %")
        loops[setting] = linear_loop.Loop(icp[setting], r, c1, c2, kvco, RATIO, FREF)
    margins = {setting: model.margin() for setting, model in loops.items()}
    narrow = loops["narrow"]

    # output phase of each source, narrow
    vco_offsets = np.asarray(vco["offsets_hz"], dtype=float)
    vco_l = on_grid(vco_offsets, linear_loop.from_dbc(vco["l_dbc"]), OFFSETS)
    shares = {
        "mash": linear_loop.mash_divider_l(OFFSETS, FREF, RATIO) * np.abs(narrow.from_divider(OFFSETS)) ** 2,
        "pump": linear_loop.current_to_l(pump_density, narrow.from_pump(OFFSETS)),
        "filter": linear_loop.current_to_l(on_grid(f_filter, filter_noise, OFFSETS), narrow.from_vctrl(OFFSETS)),
        "regulator": linear_loop.from_dbc(phase_noise.fm_phase_noise(OFFSETS, reg_own * dfdvreg_f, 1.0))
        * np.abs(narrow.from_vco(OFFSETS)) ** 2,
        "bias_pin": linear_loop.from_dbc(phase_noise.fm_phase_noise(OFFSETS, pin_noise * dfdvreg_f, 1.0))
        * np.abs(narrow.from_vco(OFFSETS)) ** 2,
        "vco": vco_l * np.abs(narrow.from_vco(OFFSETS)) ** 2,
    }
    total = sum(shares.values())
    jitter = {name: linear_loop.rms_jitter(OFFSETS, l, TARGET, LOW, HIGH) for name, l in shares.items()}
    jitter_total = linear_loop.rms_jitter(OFFSETS, total, TARGET, LOW, HIGH)

    # spectra for the datasheet
    names = ["total"] + list(shares)
    rows = np.column_stack([OFFSETS] + [linear_loop.dbc(total)] + [linear_loop.dbc(shares[name]) for name in shares])
    np.savetxt(folder / "model_noise_spectra.csv", rows, delimiter=",", fmt="%.6g",
               header="offset_hz," + ",".join(f"{name}_dbc" for name in names), comments="")

    # spur, narrow, 40 + 1/1024
    ratios = modulator.ratios(NINT, SPUR_FRAC, SPUR_SEED, SPUR_SETTLE + SPUR_RECORD)
    r, c1, c2, _ = fits["narrow"]
    phase = spur.output_phase(ratios, table[0], table[1], r, c1, c2, kvco, FREF)
    spur_dbc, spur_offset = spur.largest_spur(phase[SPUR_SETTLE:], FREF)
    gain = np.gradient(table[1], table[0])
    near = np.abs(table[0]) <= 1e-9

    for setting in ("wide", "narrow"):
        r, c1, c2, miss = fits[setting]
        print(f"filter_{setting}: R {r / 1e3:.2f} kohm, C1 {c1 * 1e12:.1f} pF, C2 {c2 * 1e12:.2f} pF, fit within {miss * 100:.2f} %")
        print(f"icp_{setting}_ua = {icp[setting] * 1e6:.3f}")
    for setting, (crossover, pm) in margins.items():
        print(f"crossover_{setting}_khz = {crossover / 1e3:.1f}")
        print(f"loop_pm_{setting}_deg = {pm:.2f}")
    print(f"loop_pm_deg = {min(pm for _, pm in margins.values()):.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"dfdvreg_step_mhz_per_v = {dfdvreg / 1e6:.2f}")
    for offset, label in ((1e5, "100k"), (1e6, "1m"), (1e7, "10m")):
        print(f"dfdvreg_{label}_mhz_per_v = {float(np.interp(offset, OFFSETS, dfdvreg_f)) / 1e6:.2f}")
    print(f"vco_current_ma = {estimate * 1e3:.3f}")
    print(f"regulator_load_match_pct = {load_match * 100:.1f}")
    print(f"pfd_on_time_ps = {on_time * 1e12:.1f}")
    print(f"static_lead_ps = {static_lead * 1e12:.1f}")
    print(f"pump_duty = {duty:.5f}")
    print(f"charge_zero_lead_fc = {float(np.interp(0.0, table[0], table[1])) * 1e15:.3f}")
    print("pump gain near lock, uA: " + " ".join(f"{lead * 1e9:g}ns {g * 1e6:.3f}" for lead, g in zip(table[0][near], gain[near])))
    print(f"vco_pn_100k_dbc = {vco['l_100k_dbc']:.2f}")
    print(f"vco_pn_1m_dbc = {vco['l_1m_dbc']:.2f}")
    print(f"vco_rail_noise_1m_pa = {vco['rail_noise_1m'] * 1e12:.2f}")
    for name, l in vco["shares"].items():
        label = re.sub(r"\W", "_", name)
        print(f"vco_pn_1m_{label}_dbc = {float(np.interp(np.log(1e6), np.log(vco_offsets), l)):.2f}")
    for name in SOURCES:
        print(f"jitter_{name}_ps = {jitter[name] * 1e12:.3f}")
    print(f"jitter_ps = {jitter_total * 1e12:.3f}")
    print(f"l_out_100k_dbc = {float(linear_loop.dbc(np.interp(1e5, OFFSETS, total))):.2f}")
    print(f"l_out_1m_dbc = {float(linear_loop.dbc(np.interp(1e6, OFFSETS, total))):.2f}")
    print(f"spur_offset_khz = {spur_offset / 1e3:.3f}")
    print(f"spur_dbc = {spur_dbc:.2f}")
    stages = [before] + list(cpu.values())
    print("cpu by stage, s: " + ", ".join(f"{name} {stages[k + 1] - stages[k]:.0f}" for k, name in enumerate(cpu)))
    print(f"cpu_s = {cpu_seconds() - before:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (vco_harness.SimulationError, measure.MeasureError, NoiseFileError, linear_loop.LoopError, spur.SpurError,
            vco_noise.NoiseError, ValueError, KeyError) as error:
        sys.exit(f"model_noise: {error}")
