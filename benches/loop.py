"""Whole loop on transistors: band search, then lock from 0.5 V at ratio 40.3 in the wide setting; then the
behavioural loop from the transistor run's state at its first fdiv edge, for the lock time's agreement."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import band as band_search  # noqa: E402
import measure  # noqa: E402
import model_inputs  # noqa: E402
import modulator  # noqa: E402
import timeloop  # noqa: E402
import vco_harness  # noqa: E402

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
REFERENCE = 10e6
TARGET = 403e6
NINT = 40
FRAC = 314573
# the first accumulator's reset value in benches/mash_cosim.inc
SEED = 524288
FIRST_EDGE = 50e-9
STOP = 7.3e-6
SETTLED = 4e-6
MEAN_CYCLES = 32
SLIDING_CYCLES = 16
LOCK_BAND = 0.002
MAX_STEP = 40e-12
# tanh(a sin) edges: 10-90 % in 2.197 / (a 2 pi fref)
SHARPNESS = 440
ITERATIONS = re.compile(r"^Transient iterations = (\d+)$", re.M)
PROBES = ["out", "fdiv", "ref", "p4", "p3", "p2", "p1", "p0", "xdut.vctrl", "xdut.xlpf.nc1", "xdut.vreg",
          "xdut.xbias.rep"]


def deck(header, netlist, band, data):
    band1, band0 = (band >> 1) & 1, band & 1
    saves = " ".join(f"v({name})" for name in PROBES) + " i(vdd)"
    return f"""* curlo loop, wide, ratio 40.3
.include {header}
.include {netlist}
.include {ROOT}/cells/div.sp
.include {ROOT}/cells/curlo.sp
.include {ROOT}/benches/bias.inc
.include {ROOT}/benches/mash_cosim.inc
.include {KIT_CELLS}

vdd vdd 0 {{vdd}}
vddd vddd 0 {{vddd}}
xbias ibias_reg ibias_cp vdd bench_bias

* reference through 50 ohm, first edge 50 ns after rst falls, edges of 80 ps
* (10-90 %). a pulse source's breakpoints stopped the run at its edges with a
* step of one rounding unit, so the square wave is shaped from a sine, held
* low for the first 10 ns
bref ref_source 0 v={{vdd}}*0.5*(1+tanh((time-10e-9)/1e-9))*0.5*(1+tanh({SHARPNESS}*sin({2 * np.pi * REFERENCE}*(time-{FIRST_EDGE}))))
rref ref_source ref 50
vrst rst_source 0 pwl(0 {{vdd}} 100p 0)
rrst rst_source rst 50
vnarrow narrow 0 0
vband1 band1 0 {band1 * 1.2}
vband0 band0 0 {band0 * 1.2}

xdut ref rst narrow band1 band0 p4 p3 p2 p1 p0 ibias_reg ibias_cp fdiv out vdd 0 curlo
xmash fdiv rst p4 p3 p2 p1 p0 vddd 0 mash_cosim
.model mash d_cosim simulation="{ROOT}/build/mash/mash111_cosim.so" delay=10p
* output load: the next stage's input and its wire
cout out 0 20f

* the loop itself holds the mean frequency and the divide check catches any
* logic slip, so the looser tolerance costs no accuracy in what is measured.
* ngspice lowers trtol to 1 for the whole circuit when it holds an xspice
* instance, and xtrtol gives the usual 7 back. at trtol 7 the ring's steps
* grow until it runs 1 % slow, so the step is held to {MAX_STEP * 1e12:.0f} ps
.option reltol=2e-3

.control
save {saves}
set xtrtol=7
tran 250p {STOP} 0 {MAX_STEP}
rusage traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata {data} {saves}
.endc
.end
"""


def run(path, log):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = Path(log).read_text(errors="replace")
    if done.returncode or vco_harness.ERRORS.search(text):
        sys.exit(f"ngspice failed on {path.name}, see {log}: " + "; ".join(problems(text)[:3]))
    try:
        count = iterations(text)
    except ValueError as problem:
        sys.exit(f"{log}: {problem}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime), count


def problems(log):
    """The log lines that make a run fail."""
    return [line.strip() for line in log.splitlines() if vco_harness.ERRORS.search(line)]


def iterations(log):
    """Newton iterations of the one transient in an ngspice log, from rusage traniter."""
    found = ITERATIONS.findall(log)
    if len(found) != 1:
        raise ValueError(f"the log gives the transient's newton iterations {len(found)} times, not once")
    return int(found[0])


def read(data):
    with open(data) as stream:
        names = stream.readline().split()
    values = np.loadtxt(data, skiprows=1)
    if values.ndim != 2 or values.shape[1] != len(names):
        sys.exit(f"{data} does not hold the saved vectors")
    return {name: values[:, k] for k, name in enumerate(names)}


def lock_time(out, reference):
    """Last exit of the 16-cycle sliding mean from +-0.2 %, from the first reference edge that finds the ring
    running; with the sliding mean itself."""
    marks = reference[(reference > out[0]) & (reference < out[-1])]
    times, sliding = measure.sliding_frequency(out, marks, SLIDING_CYCLES)
    return measure.lock_time(times, sliding, TARGET, LOCK_BAND), (times, sliding)


def figures(waves, vdd, vddd):
    t = waves["time"]
    out = measure.crossings(t, waves["v(out)"], vdd / 2, "rise")
    fdiv = measure.crossings(t, waves["v(fdiv)"], vdd / 2, "rise")
    reference = measure.crossings(t, waves["v(ref)"], vdd / 2, "rise")

    # mean over 32 reference cycles from 4 us on
    start = reference[np.searchsorted(reference, SETTLED)]
    mean = measure.mean_frequency(out, start, start + MEAN_CYCLES / REFERENCE)
    error = abs(mean / TARGET - 1) * 100

    try:
        lock, _ = lock_time(out, reference)
    except measure.MeasureError as problem:
        print(f"loop: no lock time, {problem}", file=sys.stderr)
        lock = None

    # every divider period against the ratio on the p pins at its start; the
    # first period starts at the reset release and is left out
    whole = fdiv[(fdiv > out[0]) & (fdiv < out[-1])][1:]
    counts = measure.edge_counts(out, whole)
    p = [waves[f"v(p{k})"] for k in (4, 3, 2, 1, 0)]
    ratios = 32 + measure.bits(t, p, whole[:-1], vddd / 2)
    wrong = measure.divide_errors(counts, ratios)

    power = measure.mean_power(t, -waves["i(vdd)"], vdd, start, start + MEAN_CYCLES / REFERENCE)
    values = {
        "freq_error_pct": error,
        "mean_freq_mhz": mean / 1e6,
        "divide_errors": len(wrong),
        "divide_periods": len(counts),
        "mean_ratio": np.mean(counts[whole[:-1] > SETTLED]),
    }
    # power counts only for a locked loop
    if lock is not None:
        values["lock_time_us"] = lock * 1e6
        values["analog_power_mw"] = power * 1e3
    else:
        values["unlocked_power_mw"] = power * 1e3
    return values, wrong


def model_start(waves, vdd, vddd):
    """The transistor run's state at its first fdiv edge: time, vctrl, C1's voltage, the replica node's voltage,
    the PFD's state after the edge, the reference's edges, and the ratios that the p pins held at each fdiv edge
    from there on."""
    t = waves["time"]
    fdiv = measure.crossings(t, waves["v(fdiv)"], vdd / 2, "rise")
    reference = measure.crossings(t, waves["v(ref)"], vdd / 2, "rise")
    if fdiv.size < 2:
        raise measure.MeasureError("the divider gives fewer than two edges")
    first = fdiv[0]
    vctrl = float(np.interp(first, t, waves["v(xdut.vctrl)"]))
    vc1 = float(np.interp(first, t, waves["v(xdut.xlpf.nc1)"]))
    rep = float(np.interp(first, t, waves["v(xdut.xbias.rep)"]))
    # a reference edge before the first fdiv edge set up, which that edge clears
    state = 0 if np.any(reference < first) else -1
    p = [waves[f"v(p{k})"] for k in (4, 3, 2, 1, 0)]
    ratios = 32 + measure.bits(t, p, fdiv, vddd / 2)
    return first, vctrl, vc1, rep, state, reference, ratios


def model_ratios(logged):
    """The modulator model's ratios from the first fdiv edge on; they must be the ones the p pins held."""
    # the first period after reset holds the reset value, offset 0 of the model
    ratios = 32 + np.array(modulator.mash111(NINT, FRAC, SEED, 4 * len(logged) + 64))
    differ = np.nonzero(ratios[:len(logged)] != logged)[0]
    if differ.size:
        raise measure.MeasureError(f"the modulator model's ratios differ from the loop's p pins at {differ.size} "
                                   f"fdiv edges, the first at edge {differ[0]}")
    return ratios


def model_lock(waves, vdd, vddd, curve, pump, servo, loop_filter):
    """The behavioural loop from the transistor run's state; its lock time by the same code, and its trace."""
    first, vctrl, vc1, rep, state, reference, logged = model_start(waves, vdd, vddd)
    vco = timeloop.Table(*curve, "the VCO's f(vctrl)")
    volts, _, down = pump
    down = timeloop.Table(volts, down, "the pump's down current")
    outputs, replicas, up, replica, capacitance = servo
    up = timeloop.Servo(timeloop.Grid(outputs, replicas, up, "the pump's up current"),
                        timeloop.Grid(outputs, replicas, replica, "the replica's current"), capacitance, rep)
    out, _ = timeloop.run(vco, up, down, timeloop.Filter(*loop_filter), model_ratios(logged), reference, first,
                          vctrl, vc1, state, STOP)
    return lock_time(out, reference)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    band, found = band_search.search(header.read_text(), netlist.read_text(), folder / "band")
    for code, frequency in sorted(found.items()):
        print(f"f_band{code}_mhz = {frequency / 1e6:.3f}")
    print(f"band = {band}")

    # the behavioural loop's parameters at this corner
    curve = model_inputs.vco_curve(header.read_text(), netlist.read_text(), band, folder / "model_vco")
    pump = model_inputs.pump_currents(header.read_text(), netlist.read_text(), folder / "model_pump")
    servo = model_inputs.servo_tables(header.read_text(), netlist.read_text(), folder / "model_servo")
    loop_filter = model_inputs.filter_values(header.read_text(), netlist.read_text(), folder / "model_filter")
    r, c1, c2 = loop_filter
    print(f"model_r_kohm = {r / 1e3:.4g}")
    print(f"model_c1_pf = {c1 * 1e12:.4g}")
    print(f"model_c2_pf = {c2 * 1e12:.4g}")
    print(f"model_icp_ua = {np.interp(0.5, pump[0], pump[1]) * 1e6:.4g}")
    print(f"model_replica_pf = {servo[-1] * 1e12:.4g}")

    data = folder / "loop.data"
    path = folder / "loop.sp"
    path.write_text(deck(header, netlist, band, data))
    cpu, count = run(path, folder / "loop.log")
    print(f"cpu_s = {cpu:.0f}")
    print(f"nr_iterations = {count}")

    vddd = float(os.environ["SIGNOFF_VDDD"])
    waves = read(data)
    values, wrong = figures(waves, vdd, vddd)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")

    model, (times, sliding) = model_lock(waves, vdd, vddd, curve, pump, servo, loop_filter)
    np.savetxt(folder / "model_lock.csv", np.column_stack([times, sliding]), delimiter=",",
               header="time_s,frequency_hz", comments="")
    print(f"model_lock_time_us = {model * 1e6:.6g}")
    if "lock_time_us" in values:
        print(f"lock_time_error_pct = {abs(model * 1e6 / values['lock_time_us'] - 1) * 100:.4g}")
    if len(wrong):
        sys.exit(f"{len(wrong)} divider periods held other than 32 + P VCO edges, the first at period {wrong[0]}")


if __name__ == "__main__":
    main()
