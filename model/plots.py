"""The datasheet's plots, from the run folders of a signoff run."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TARGET = 403e6
SLIDING_CYCLES = 16
LOCK_BAND = 0.002
PUSH_LIMIT = 20.0
DPI = 100


class PlotError(ValueError):
    pass


def bench_folder(runs, bench, corner):
    """A bench's run folder in a whole run, or else in a signoff sim run of that bench alone."""
    whole = Path(runs) / "spec" / bench / corner
    alone = Path(f"{runs}.sim.{bench}") / "spec" / bench / corner
    for folder in (whole, alone):
        if folder.is_dir():
            return folder
    raise PlotError(f"no run folder of {bench} at {corner}: neither {whole} nor {alone}")


def need(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path


def numbers(path, columns):
    """A whitespace table of numbers with the given count of columns."""
    try:
        values = np.loadtxt(need(path), ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if values.shape[1] != columns or values.shape[0] < 2:
        raise PlotError(f"{path} holds {values.shape[1]} columns in {values.shape[0]} rows, not {columns} columns")
    return values


def table(path, first):
    """A csv file whose first column is named first, as a name-to-array map in column order."""
    with open(need(path), newline="") as stream:
        rows = list(csv.reader(stream))
    if len(rows) < 3 or not rows[0] or rows[0][0].strip() != first:
        raise PlotError(f"{path} does not start with a {first} column and two rows of data")
    names = [name.strip() for name in rows[0]]
    if len(names) < 2 or len(set(names)) != len(names):
        raise PlotError(f"{path} has no data columns, or one named twice")
    try:
        values = np.array([[float(cell) for cell in row] for row in rows[1:] if row], dtype=float)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if values.ndim != 2 or values.shape[1] != len(names) or not np.all(np.isfinite(values)):
        raise PlotError(f"{path} has rows of the wrong length or values that are not finite")
    return {name: values[:, k] for k, name in enumerate(names)}


def pump_currents(path):
    """Output voltage and the wide and narrow up and down currents of cp_dc.data, in A."""
    data = numbers(path, 5)
    voltage, up_wide, down_wide, up_narrow, down_narrow = data.T
    if np.any(np.diff(voltage) <= 0):
        raise PlotError(f"{path}: the output voltage does not rise")
    return voltage, {"wide": (up_wide, down_wide), "narrow": (up_narrow, down_narrow)}


def mismatch_pct(up, down):
    """Up less down, in per cent of their mean: positive where up is the larger."""
    up, down = np.asarray(up, dtype=float), np.asarray(down, dtype=float)
    return (up - down) / ((up + down) / 2) * 100


def pushing(path):
    """The dc steps and the ripple points of push.csv, each as (ripple_hz, MHz/V) arrays."""
    with open(need(path), newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or set(rows[0]) != {"step", "ripple_hz", "push_mhz_per_v"}:
        raise PlotError(f"{path} lacks its columns step, ripple_hz, push_mhz_per_v")
    steps, ripples = {}, []
    try:
        for row in rows:
            frequency, value = float(row["ripple_hz"]), float(row["push_mhz_per_v"])
            if frequency == 0:
                steps[row["step"]] = value
            else:
                ripples.append((frequency, value))
    except (TypeError, ValueError):
        raise PlotError(f"{path} holds a value that is not a number") from None
    if not steps or not ripples:
        raise PlotError(f"{path} lacks the dc steps or the ripple points")
    ripples.sort()
    return steps, np.array(ripples)


def loop_frequency(path, cycles=SLIDING_CYCLES):
    """The VCO's mean frequency over the last cycles reference periods, at each reference edge of loop.data."""
    path = need(path)
    with open(path) as stream:
        names = stream.readline().split()
    for name in ("time", "v(out)", "v(ref)"):
        if name not in names:
            raise PlotError(f"{path} has no {name} column")
    try:
        values = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if values.shape[1] != len(names):
        raise PlotError(f"{path} has {values.shape[1]} columns under {len(names)} names")
    waves = {name: values[:, k] for k, name in enumerate(names)}
    t = waves["time"]
    level = np.max(waves["v(out)"]) / 2
    out = measure.crossings(t, waves["v(out)"], level, "rise")
    reference = measure.crossings(t, waves["v(ref)"], np.max(waves["v(ref)"]) / 2, "rise")
    marks = reference[(reference > out[0]) & (reference < out[-1])]
    return measure.sliding_frequency(out, marks, cycles)


def figure(size=(6.4, 4.0)):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt, plt.figure(figsize=size)


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path}")


def plot_pump(folder, out, corner):
    voltage, settings = pump_currents(folder / "cp_dc.data")
    plt, fig = figure((6.4, 6.0))
    axes = fig.subplots(3, 1, sharex=True)
    for axis, name in zip(axes[:2], ("wide", "narrow")):
        up, down = settings[name]
        axis.plot(voltage, up * 1e6, label="up")
        axis.plot(voltage, down * 1e6, "--", label="down")
        axis.set_ylabel(f"{name} (µA)")
        axis.legend(loc="best")
        axis.grid(True, alpha=0.3)
    for name, style in (("wide", "-"), ("narrow", "--")):
        axes[2].plot(voltage, mismatch_pct(*settings[name]), style, label=name)
    axes[2].set_ylabel("up - down (% of mean)")
    axes[2].set_xlabel("output voltage (V)")
    axes[2].legend(loc="best")
    axes[2].grid(True, alpha=0.3)
    axes[0].set_title(f"Charge pump current, extracted layout ({corner})")
    save(plt, fig, out)


def plot_push(folder, out, corner):
    steps, ripples = pushing(folder / "push.csv")
    plt, fig = figure()
    axis = fig.gca()
    axis.semilogx(ripples[:, 0], ripples[:, 1], "o-", label="supply ripple, 20 mV")
    for (name, value), style in zip(sorted(steps.items()), (":", "-.")):
        axis.axhline(value, linestyle=style, color="gray", label=f"DC step {name.removeprefix('dc_')}")
    axis.axhline(PUSH_LIMIT, color="red", label="limit")
    axis.set_ylim(0, PUSH_LIMIT * 1.15)
    axis.set_xlabel("ripple frequency (Hz)")
    axis.set_ylabel("pushing (MHz/V)")
    axis.set_title(f"VCO supply pushing, schematic ({corner})")
    axis.legend(loc="best")
    axis.grid(True, which="both", alpha=0.3)
    save(plt, fig, out)


def plot_lock(folder, out, corner):
    each, single = loop_frequency(folder / "loop.data", 1)
    times, frequency = loop_frequency(folder / "loop.data")
    plt, fig = figure()
    axis = fig.gca()
    axis.plot(each * 1e6, single / 1e6, color="lightsteelblue", label="transistors, each reference cycle")
    axis.plot(times * 1e6, frequency / 1e6, color="tab:blue", label=f"transistors, {SLIDING_CYCLES}-cycle mean")
    model = folder / "model_lock.csv"
    if model.exists():
        data = table(model, "time_s")
        if "frequency_hz" not in data:
            raise PlotError(f"{model} has no frequency_hz column")
        axis.plot(data["time_s"] * 1e6, data["frequency_hz"] / 1e6, "--", color="tab:orange", label="model")
    for sign in (-1, 1):
        axis.axhline(TARGET * (1 + sign * LOCK_BAND) / 1e6, color="gray", linestyle=":",
                     label=f"lock band, ±{LOCK_BAND * 100:g} %" if sign > 0 else None)
    axis.set_xlabel("time (µs)")
    axis.set_ylabel("VCO frequency (MHz)")
    axis.set_title(f"Lock from 0.5 V, wide setting, ratio 40.3 ({corner})")
    axis.legend(loc="best")
    axis.grid(True, alpha=0.3)
    save(plt, fig, out)


def plot_noise(folder, out, corner):
    data = table(folder / "model_noise_spectra.csv", "offset_hz")
    offset = data.pop("offset_hz")
    if np.any(offset <= 0):
        raise PlotError(f"{folder / 'model_noise_spectra.csv'}: offsets must be positive")
    plt, fig = figure()
    axis = fig.gca()
    for name, values in data.items():
        axis.semilogx(offset, values, label=name.removesuffix("_dbc"), lw=2.2 if name == "total_dbc" else 1.2)
    # the modulator's noise has a null at the reference frequency, which would set the scale
    top = max(float(np.max(values)) for values in data.values())
    axis.set_ylim(top - 120, top + 10)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(f"Phase noise by source, model ({corner})")
    axis.legend(loc="best", fontsize="small")
    axis.grid(True, which="both", alpha=0.3)
    save(plt, fig, out)


PLOTS = {
    "cp_dc": ("cp_dc.data", "cp_current.png", plot_pump),
    "vco_push": ("push.csv", "push.png", plot_push),
    "loop": ("loop.data", "lock.png", plot_lock),
    "model_noise": ("model_noise_spectra.csv", "phase_noise.png", plot_noise),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff" / "curlo"),
                        help="a signoff run's folder; build/signoff/curlo by default")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--folder", action="append", default=[], metavar="BENCH=DIR",
                        help="take this bench's files from DIR instead")
    options = parser.parse_args()

    chosen = {}
    for item in options.folder:
        bench, _, folder = item.partition("=")
        if bench not in PLOTS or not folder:
            sys.exit(f"plots: --folder wants BENCH=DIR with BENCH one of {', '.join(PLOTS)}")
        chosen[bench] = Path(folder)
    Path(options.out).mkdir(parents=True, exist_ok=True)
    # every input is found before any plot is written
    try:
        folders = {bench: chosen.get(bench) or bench_folder(options.runs, bench, options.corner) for bench in PLOTS}
        for bench, (data, _, _) in PLOTS.items():
            need(folders[bench] / data)
        for bench, (_, name, plot) in PLOTS.items():
            print(f"{bench} from {folders[bench]}")
            plot(folders[bench], Path(options.out) / name, options.corner)
    except PlotError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
