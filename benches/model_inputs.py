"""Short block runs that give the behavioural loop its parameters at a corner: the VCO's f(vctrl) in one band,
the pump's up and down currents against its output, and the filter's R, C1 and C2 from its admittance."""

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
