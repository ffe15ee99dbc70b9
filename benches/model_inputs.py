"""Short block runs that give the behavioural loop its parameters at a corner: the VCO's f(vctrl) in one band,
the pump's up and down currents against its output, the matching loop's up and replica currents against the
output and the replica node, with that node's capacitance, and the filter's R, C1 and C2 from its admittance."""

import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[1] / "model")]

import cp_pulse  # noqa: E402
import measure  # noqa: E402
import vco_harness  # noqa: E402

CONTROLS = np.round(np.arange(0.35, 0.851, 0.05), 3)
OUTPUTS = np.round(np.arange(0.0, 0.901, 0.05), 3)
REPLICAS = np.round(np.arange(0.2, 0.901, 0.05), 3)
REPLICA_AC = (1e5, 2e5, 3e5)
BIAS_HEAD = re.compile(r"^(\.subckt\s+cp_bias\s+ibias_cp\s+vctrl\s+narrow\s+vbp\s+vbpc\s+vbn\s+vbnc\s+vrep\s+vdd\s+vss)\s*$",
                       re.I | re.M)
ADMITTANCE_BAND = (1e3, 10e6)


def vco_deck(header, netlist, band, vctrl, data):
    return f"""* model inputs: vco in band {band} at vctrl {vctrl} V
{header}
{vco_harness.bench_source(netlist)}
{vco_harness.harness(band, vctrl)}
.control
save v(ring)
tran 5p {vco_harness.STOP} 0 40p
wrdata {data} v(ring)
.endc
.end
"""


def vco_curve(header, netlist, band, folder, controls=CONTROLS):
    """The open-loop ring's frequency at each vctrl, in Hz."""
    folder = Path(folder)
    vco_harness.spiceinit(folder)
    paths = []
    for k, vctrl in enumerate(controls):
        path = folder / f"vco{k}.sp"
        path.write_text(vco_deck(header, netlist, band, vctrl, f"vco{k}.data"))
        paths.append(path)
    vco_harness.run_all(paths)
    found = []
    for k in range(len(controls)):
        t, (ring,) = vco_harness.read_data(folder / f"vco{k}.data", 1)
        level = vco_harness.ring_level(t, ring)
        found.append(measure.ring_frequency(t, ring, level, vco_harness.SETTLE, vco_harness.STOP))
    return np.asarray(controls, dtype=float), np.array(found)


def table_run(folder, name, text, columns):
    """Run the deck text as name.sp in folder and return its name.data, which must hold columns columns."""
    folder = Path(folder)
    vco_harness.spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    vco_harness.run(path)
    data = np.loadtxt(folder / f"{name}.data", ndmin=2)
    if data.shape[1] != columns:
        raise vco_harness.SimulationError(f"{folder / f'{name}.data'} holds {data.shape[1]} columns, not {columns}")
    return data


def pump_deck(header, netlist, data):
    sweep = f"{OUTPUTS[0]} {OUTPUTS[-1]} {OUTPUTS[1] - OUTPUTS[0]:.3f}"
    control = f"""set wr_singlescale
dc vout {sweep}
alter vselup dc = 0
dc vout {sweep}
let up = dc1.i(vout)
let down = -dc2.i(vout)
wrdata {data} up down"""
    output = "* the forced output is also the bias cell's vctrl, as in the loop\nvout out 0 0.5"
    return cp_pulse.pump_dc_deck("model inputs: pump currents against the output, wide", header, netlist, output,
                                 control)


def pump_currents(header, netlist, folder):
    """Output voltages and the wide setting's up and down currents there, both positive, in A."""
    folder = Path(folder)
    volts, up, down = table_run(folder, "pump", pump_deck(header, netlist, "pump.data"), 3).T
    if volts.size != OUTPUTS.size or not np.allclose(volts, OUTPUTS, atol=1e-6):
        raise vco_harness.SimulationError(f"{folder / 'pump.data'} does not hold the sweep {OUTPUTS[0]}-{OUTPUTS[-1]} V")
    if np.any(up[(volts >= 0.3) & (volts <= 0.7)] <= 0) or np.any(down[(volts >= 0.3) & (volts <= 0.7)] <= 0):
        raise vco_harness.SimulationError("the pump's current has the wrong sign inside 0.3-0.7 V")
    return volts, up, down


def replica_port(netlist):
    """Copy of the netlist whose cp_bias brings out its replica node rep as a last port."""
    if len(BIAS_HEAD.findall(netlist)) != 1:
        raise vco_harness.SimulationError("the netlist has no single '.subckt cp_bias ibias_cp vctrl narrow vbp vbpc "
                                          "vbn vbnc vrep vdd vss'")
    start = BIAS_HEAD.search(netlist).start()
    end = netlist.lower().index(".ends", start)
    if not re.search(r"\srep\s", netlist[start:end]):
        raise vco_harness.SimulationError("cp_bias has no net rep")
    return netlist[:start] + BIAS_HEAD.sub(r"\1 rep", netlist[start:end], count=1) + netlist[end:]


def servo_deck(header, netlist, data, admittance):
    """The up current and the replica's current into rep, out swept inside each held rep; then rep's admittance."""
    step = f"{OUTPUTS[1] - OUTPUTS[0]:.3f}"
    control = f"""set wr_singlescale
dc vout {OUTPUTS[0]} {OUTPUTS[-1]} {step} vrep {REPLICAS[0]} {REPLICAS[-1]} {step}
let up = i(vout)
let replica = i(vrep)
wrdata {data} up replica
alter vout dc = 0.55
alter vrep dc = 0.55
alter vrep acmag = 1
ac lin {len(REPLICA_AC)} {REPLICA_AC[0]:g} {REPLICA_AC[-1]:g}
let y = -i(vrep)
wrdata {admittance} y"""
    output = """* the forced output is also the bias cell's vctrl, as in the loop; rep is held through a small resistor
vout out 0 0.5
vrep repf 0 dc 0.5 ac 0
rrep repf rep 1m"""
    deck = cp_pulse.pump_dc_deck("model inputs: matching loop against the output and its replica node", header,
                                 replica_port(netlist), output, control)
    line = "xbias ibias_cp out narrow vbp vbpc vbn vbnc vrep vdd 0 cp_bias"
    if line not in deck:
        raise vco_harness.SimulationError("the pump deck changed: cannot reach the replica node")
    return deck.replace(line, line.replace(" cp_bias", " rep cp_bias"))


def replica_capacitance(frequency, y):
    """rep's capacitance from its admittance, the same within 10 % at each frequency."""
    frequency = np.asarray(frequency, dtype=float)
    y = np.asarray(y, dtype=complex)
    if frequency.size < 2 or frequency.shape != y.shape or not np.all(np.isfinite(y)) or np.any(frequency <= 0):
        raise measure.MeasureError("the replica node's admittance needs two or more finite points")
    each = y.imag / (2 * np.pi * frequency)
    if np.any(each <= 0) or np.ptp(each) > 0.1 * np.mean(each):
        raise measure.MeasureError(f"rep's admittance is not a capacitance: {each} F")
    return float(np.mean(each))


def servo_tables(header, netlist, folder):
    """The matching loop as timeloop needs it: up and replica currents on (output, rep) grids, and rep's
    capacitance. The replica current must fall through zero as rep rises at every output from 0.3 to 0.7 V."""
    folder = Path(folder)
    data = table_run(folder, "servo", servo_deck(header, netlist, "servo.data", "replica_ac.data"), 3)
    shape = (REPLICAS.size, OUTPUTS.size)
    if data.shape != (shape[0] * shape[1], 3) or not np.allclose(data[:OUTPUTS.size, 0], OUTPUTS, atol=1e-6):
        raise vco_harness.SimulationError(f"{folder / 'servo.data'} does not hold the {shape[1]} x {shape[0]} sweep")
    up, replica = (data[:, k].reshape(shape).T for k in (1, 2))
    for k in np.nonzero((OUTPUTS >= 0.3) & (OUTPUTS <= 0.7))[0]:
        if not (replica[k, 0] > 0 > replica[k, -1]):
            raise measure.MeasureError(f"the replica current does not fall through zero at {OUTPUTS[k]} V")
    ac = np.loadtxt(folder / "replica_ac.data", ndmin=2)
    if ac.shape[1] != 3:
        raise vco_harness.SimulationError(f"{folder / 'replica_ac.data'} holds {ac.shape[1]} columns, not 3")
    capacitance = replica_capacitance(ac[:, 0], ac[:, 1] + 1j * ac[:, 2])
    return OUTPUTS, REPLICAS, up, replica, capacitance


def filter_deck(header, netlist, data):
    low, high = ADMITTANCE_BAND
    return f"""* model inputs: filter admittance at vctrl, wide
{header}
{netlist}
vsup vdd 0 {{vdd}}
vreg vreg 0 0.9
vnarrow narrow 0 0
vrst rst 0 0
vin vctrl 0 dc 0.5 ac 1
xlpf vctrl narrow rst vreg vdd 0 lpf
* the vco's input
xcv vctrl 0 cap_cmim {vco_harness.C_INPUT}
.control
set wr_singlescale
ac dec 20 {low} {high}
let y = -i(vin)
let yre = real(y)
let yim = imag(y)
wrdata {data} yre yim
.endc
.end
"""


def admittance(frequency, r, c1, c2):
    """Y of C2 in parallel with R in series with C1."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return s * c2 + s * c1 / (1 + s * r * c1)


def fit_filter(frequency, y):
    """R, C1 and C2 whose admittance fits the measured one, each point weighted by its own size."""
    frequency = np.asarray(frequency, dtype=float)
    y = np.asarray(y, dtype=complex)
    if frequency.size < 10 or frequency.shape != y.shape or not np.all(np.isfinite(y)):
        raise measure.MeasureError("an admittance fit needs ten or more finite points")
    w = 2 * np.pi * frequency
    c_total = y[0].imag / w[0]
    c2 = y[-1].imag / w[-1]
    r = 1 / max(y[-1].real, 1e-12)
    if not (c_total > c2 > 0 and r > 0):
        raise measure.MeasureError("the admittance is not that of a series RC beside a capacitor")

    def residual(logs):
        model = admittance(frequency, *np.exp(logs))
        error = (model - y) / np.abs(y)
        return np.concatenate([error.real, error.imag])

    fit = optimize.least_squares(residual, np.log([r, c_total - c2, c2]))
    worst = np.max(np.abs(residual(fit.x)))
    if not fit.success or worst > 0.05:
        raise measure.MeasureError(f"the admittance fits a series RC beside a capacitor only within {worst:.1%}")
    return tuple(np.exp(fit.x))


def filter_values(header, netlist, folder):
    """R, C1 and C2 of the filter in the wide setting."""
    data = table_run(folder, "filter", filter_deck(header, netlist, "filter.data"), 3)
    return fit_filter(data[:, 0], data[:, 1] + 1j * data[:, 2])
