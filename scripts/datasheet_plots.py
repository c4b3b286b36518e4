#!/usr/bin/env python3
"""Datasheet plots from the runs of `make datasheet` and from one sign-off run."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet  # noqa: E402

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (6.0, 4.0)
DPI = 100
LIMIT_KB = 100
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)
OUTPUTS = re.compile(r"doc/(datasheet\.md|datasheet_\w+\.png|layout_\w+\.png)")
ERROR_RUN = re.compile(r"^(\w+)_vdd_([0-9.]+)_sample_(\d+)$")
ECO_LOADS = ["10u", "50u", "200u"]
NORMAL_LOADS = ["10u", "100u", "1m", "3m"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
SUPPLIES = ["1.45", "1.95"]
SAMPLES = 30


class PlotError(Exception):
    pass


def limit(row, side):
    """A limit of one of the regulator's rows, as the sign-off configuration gives it."""
    _, rows = datasheet.results_table.rows_of("signoff/aurel.toml")
    found = {entry["name"]: entry for entry in rows}
    if row not in found or side not in found[row]:
        raise PlotError(f"signoff/aurel.toml gives row {row} no {side}")
    return found[row][side]


def table(path, columns):
    """A wrdata file with a header line, checked for its columns."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != columns:
        raise PlotError(f"{path}: expected columns {columns}, found {lines[:1]}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(columns) or len(data) < 10 or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: not a table of {len(columns)} finite columns")
    return data


def figures(log, names):
    """Figures printed as 'name = number' in a run's log."""
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    found = dict(FIGURE.findall(log.read_text()))
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{log} printed no {', '.join(missing)}")
    return {name: float(found[name]) for name in names}


def save(fig, path, footer):
    fig.tight_layout(rect=(0, 0.03 * (footer.count("\n") + 1), 1, 1))
    fig.text(0.99, 0.01, footer, ha="right", va="bottom", fontsize=6, color="0.4")
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = path.stat().st_size / 1024
    if size > LIMIT_KB:
        raise PlotError(f"{path} is {size:.0f} kB, over {LIMIT_KB} kB")
    print(f"wrote {path} ({size:.0f} kB)")


def plot_startup(folder, out, footer):
    data = table(folder / "startup_wave.dat", ["time", "vout", "ready", "vin"])
    found = figures(folder / "run.log", ["startup_us", "ready_us", "overshoot_mv"])
    time_us = data[:, 0] * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time_us, data[:, 1], color="C0")
    top.set_ylabel("VOUT (V)")
    top.set_ylim(-0.05, 1.35)
    top.grid(True)
    top.set_title(f"Eco start-up at tt: {found['startup_us']:.1f} us to 1%, overshoot {found['overshoot_mv']:.1f} mV",
                  fontsize=10)
    bottom.plot(time_us, data[:, 2] / data[:, 3], color="C1", label="READY / VIN")
    bottom.set_ylim(-0.1, 1.1)
    bottom.set_ylabel("READY")
    bottom.set_xlabel("time (us), EN rises at 10 us")
    bottom.grid(True)
    save(fig, out, footer)


def plot_loadstep(row_run, none_run, out, footer):
    """The row's step from 0.1 mA beside the same step from no load."""
    fig, axis = plt.subplots(figsize=SIZE)
    axis.axvspan(160, 170, color="0.9", label="load edge, 10 us")
    for folder, start, colour in ((row_run, "0.1 mA", "C0"), (none_run, "no load", "C1")):
        data = table(folder / "loadstep_wave.dat", ["time", "vout"])
        found = figures(folder / "run.log", ["undershoot_mv"])
        axis.plot(data[:, 0] * 1e6, data[:, 1], color=colour,
                  label=f"from {start}: undershoot {found['undershoot_mv']:.1f} mV")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("Normal range at tt, load step to 3 mA", fontsize=10)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(True)
    save(fig, out, footer)


def plot_loop(folder, name, loads, out, footer):
    """Loop gain and phase broken at FB (solid) and at CMP (dashed), one colour a load."""
    fig, (gain, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for index, load in enumerate(loads):
        data = table(folder / f"loop_ac_{name}_{load}.dat", ["frequency", "mfb", "pfb", "mcmp", "pcmp"])
        for magnitude, angle, style in ((1, 2, "-"), (3, 4, "--")):
            label = f"{load}A" if style == "-" else None
            gain.semilogx(data[:, 0], data[:, magnitude], style, color=f"C{index}", linewidth=1, label=label)
            phase.semilogx(data[:, 0], data[:, angle], style, color=f"C{index}", linewidth=1)
    gain.axhline(0, color="0.5", linewidth=0.8)
    gain.set_ylim(-60, 100)
    gain.set_ylabel("gain (dB)")
    gain.legend(fontsize=7, ncol=len(loads), loc="upper right")
    gain.grid(True, which="both", linewidth=0.3)
    gain.set_title(f"{name.capitalize()} range at tt, chopper held in phase A, broken at FB (solid) and CMP (dashed)",
                   fontsize=8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    phase.set_ylim(-540, 180)
    phase.set_yticks(range(-540, 181, 180))
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", linewidth=0.3)
    save(fig, out, footer)


def plot_ripple(folder, signoff, out, footer):
    """The nominal run's waveform over the read window, and every sample's figure from the sign-off run."""
    data = table(folder / "ripple_wave.dat", ["time", "vout"])
    found = figures(folder / "run.log", ["ripple_mv", "vout_v"])
    values, _ = datasheet.read_values(signoff / "spec" / "values.csv")
    samples = {corner: [] for corner in CORNERS}
    for value, where in values.get("ripple", []):
        corner = where.split()[0]
        if corner not in samples or "sample" not in where:
            raise PlotError(f"ripple value at {where!r} is not a sample of a known corner")
        samples[corner].append(value)
    if any(len(numbers) != SAMPLES for numbers in samples.values()):
        raise PlotError(f"ripple needs {SAMPLES} samples a corner, found {[len(n) for n in samples.values()]}")

    time_us = data[:, 0] * 1e6
    fig, (wave, spread) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [3, 2]})
    wave.plot(time_us, (data[:, 1] - found["vout_v"]) * 1e3, color="C0", linewidth=0.8)
    wave.set_xlabel("time (us)")
    wave.set_ylabel(f"VOUT - {found['vout_v']:.4f} V (mV)")
    wave.set_title(f"tt, no mismatch: {found['ripple_mv']:.2f} mV", fontsize=9)
    wave.grid(True)
    for index, corner in enumerate(CORNERS):
        offsets = np.linspace(-0.25, 0.25, SAMPLES)
        spread.plot(index + offsets, samples[corner], ".", color="C0", markersize=3)
    ceiling = limit("ripple", "max")
    spread.axhline(ceiling, color="C3", linewidth=0.8, linestyle="--")
    spread.set_xticks(range(len(CORNERS)))
    spread.set_xticklabels(CORNERS, fontsize=8)
    spread.set_ylim(0, ceiling * 1.2)
    spread.set_ylabel("ripple (mV peak-to-peak)")
    spread.set_title(f"each of {SAMPLES} samples", fontsize=9)
    spread.grid(True, axis="y")
    fig.suptitle("Eco ripple at 50 uA", fontsize=10)
    save(fig, out, footer)


def error_samples(folder):
    """{(corner, supply): [error_mv of each sample]} from the runs of one sampled bench."""
    found = {}
    for run in sorted(folder.iterdir()) if folder.is_dir() else []:
        match = ERROR_RUN.match(run.name)
        if not match:
            continue
        corner, supply, sample = match.groups()
        found.setdefault((corner, supply), {})[int(sample)] = figures(run / "run.log", ["error_mv"])["error_mv"]
    for corner in CORNERS:
        for supply in SUPPLIES:
            samples = found.get((corner, supply), {})
            if sorted(samples) != list(range(1, SAMPLES + 1)):
                raise PlotError(f"{folder}: {len(samples)} of {SAMPLES} samples at {corner}, {supply} V")
    return {key: [samples[sample] for sample in sorted(samples)] for key, samples in found.items()}


def plot_error(signoff, out, footer):
    chopped = error_samples(signoff / "spec" / "error")
    held = error_samples(signoff / "spec" / "error_held")
    fig, axis = plt.subplots(figsize=SIZE)
    labels = []
    for index, key in enumerate((corner, supply) for corner in CORNERS for supply in SUPPLIES):
        spread = np.linspace(-0.15, 0.15, SAMPLES)
        axis.plot(index - 0.2 + spread, held[key], ".", color="C1", markersize=3, label="held in phase A" if not index else None)
        axis.plot(index + 0.2 + spread, chopped[key], ".", color="C0", markersize=3, label="chopped" if not index else None)
        labels.append(f"{key[0]}\n{key[1]} V")
    for index, level in enumerate((limit("output_error", "min"), limit("output_error", "max"))):
        axis.axhline(level, color="C3", linewidth=0.8, linestyle="--", label="limit of |mean| + 3 sigma" if not index else None)
    axis.set_xticks(range(len(labels)))
    axis.set_xticklabels(labels, fontsize=8)
    axis.set_ylabel("output error (mV)")
    axis.set_title(f"Output error of each of {SAMPLES} samples, normal range, 100 uA", fontsize=10)
    axis.legend(fontsize=8, loc="lower left")
    axis.grid(True, axis="y")
    save(fig, out, footer)


def plot_noise(path, out, footer):
    """Output noise density from the model bench's noise_density.csv."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "freq_hz,vout_v_per_rthz":
        raise PlotError(f"{path}: expected the header freq_hz,vout_v_per_rthz")
    try:
        data = np.array([[float(word) for word in line.split(",")] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: not two finite columns")
    if np.any(data[:, 0] <= 0) or np.any(np.diff(data[:, 0]) <= 0) or np.any(data[:, 1] < 0):
        raise PlotError(f"{path}: frequencies must rise from above zero and densities be positive")
    fig, axis = plt.subplots(figsize=SIZE)
    axis.loglog(data[:, 0], data[:, 1] * 1e9, color="C0")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VOUT noise (nV/rtHz)")
    axis.set_title("Output noise density, eco range (model, an estimate from .noise)", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    save(fig, out, footer)


def commit():
    """Short commit of the checkout, marked when files other than this target's outputs differ."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode:
        raise PlotError("not a git checkout")
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    changed = [line[3:] for line in status.stdout.splitlines() if not OUTPUTS.fullmatch(line[3:])]
    return head.stdout.strip() + (" with local changes" if changed else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder of the runs, one a bench (build/datasheet)")
    parser.add_argument("signoff", type=Path, help="the sign-off run's folder of aurel (build/signoff/aurel)")
    parser.add_argument("out", type=Path, help="folder for the PNGs (doc)")
    parser.add_argument("--signoff-source", required=True, help="the sign-off run, for the error plot's footer")
    parser.add_argument("--noise", type=Path, help="noise_density.csv of the model bench's run")
    args = parser.parse_args(argv)
    try:
        here = f"make datasheet on {commit()}"

        def footer(folder, name, corner="tt"):
            return f"{here}, {name} at {corner}, {datasheet.netlist_label(folder, name)}"

        bench = {name: args.runs / name / "spec" / name for name in ("startup", "loadstep", "loadstep_none", "loop", "ripple")}
        plot_startup(bench["startup"] / "tt", args.out / "datasheet_startup.png", footer(args.runs / "startup", "startup"))
        steps = footer(args.runs / "loadstep", "loadstep") + " and loadstep_none"
        plot_loadstep(bench["loadstep"] / "tt", bench["loadstep_none"] / "tt", args.out / "datasheet_loadstep.png", steps)
        held = sorted(bench["loop"].glob("tt_phase_0*"))
        if len(held) != 1:
            raise PlotError(f"{bench['loop']} needs one run at tt in phase A, found {len(held)}")
        loop = footer(args.runs / "loop", "loop", "tt phase=0 vdd=1.8")
        plot_loop(held[0], "eco", ECO_LOADS, args.out / "datasheet_loop_eco.png", loop)
        plot_loop(held[0], "normal", NORMAL_LOADS, args.out / "datasheet_loop_normal.png", loop)
        ripple = footer(args.runs / "ripple", "ripple") + f"\nsamples from {args.signoff_source}"
        plot_ripple(bench["ripple"] / "tt", args.signoff, args.out / "datasheet_ripple.png", ripple)
        error = f"{args.signoff_source}, error and error_held, {datasheet.netlist_label(args.signoff, 'error')}"
        plot_error(args.signoff, args.out / "datasheet_error.png", error)
        if args.noise:
            where = f"{args.signoff_source}, model bench at {args.noise.parent.name}, an estimate from .noise"
            plot_noise(args.noise, args.out / "datasheet_noise.png", where)
    except (PlotError, datasheet.SheetError) as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
