"""Datasheet figures from a sign-off spec folder."""

import argparse
import csv
import io
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import NullFormatter, ScalarFormatter

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from impel import extract, harmonics
from impel.post import read_record

CORNERS = {"tt": "o", "slow": "v", "fast": "^"}
SWEEP_COLUMNS = ("frequency_hz", "measured_us", "measured_deg")
HARMONIC_LIMIT_DBC = -40
SHOWN_PERIODS = 2
SIZE_IN = (6.4, 3.6)
TRIM_CODES = 64
CLOCK_TARGET_HZ = 1.2288e6
DPI = 100


def read_sweep(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        sweep = {key: np.array([float(row[key]) for row in rows]) for key in SWEEP_COLUMNS}
    except KeyError as error:
        raise ValueError(f"{path}: no column {error}") from error
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: unreadable sweep table ({error})") from error
    if not rows:
        raise ValueError(f"{path}: no sweep points")
    return sweep


def new_figure(label, panels, widths=None):
    figure, axes = plt.subplots(1, panels, figsize=SIZE_IN, dpi=DPI,
                                gridspec_kw={"width_ratios": widths} if widths else None)
    figure.text(0.995, 0.01, label, ha="right", va="bottom", fontsize=7, color="0.4")
    return figure, axes


def admittance_figure(sweeps, label):
    figure, (magnitude, phase) = new_figure(label, 2)
    dense = np.geomspace(100, 2400, 200)
    analytic = extract.sensor_admittance(dense)
    magnitude.plot(dense, np.abs(analytic) * 1e6, color="0.3", label="sensor, analytic")
    phase.plot(dense, np.degrees(np.angle(analytic)), color="0.3")
    for corner, sweep in sweeps.items():
        magnitude.plot(sweep["frequency_hz"], sweep["measured_us"], CORNERS[corner],
                       fillstyle="none", label=f"model, {corner}")
        phase.plot(sweep["frequency_hz"], sweep["measured_deg"], CORNERS[corner], fillstyle="none")
    magnitude.set_ylabel("|Y| (µS)")
    phase.set_ylabel("arg Y (deg)")
    magnitude.legend(fontsize=8)
    for axis in (magnitude, phase):
        axis.set_xscale("log")
        axis.set_xlim(90, 2700)
        axis.set_xticks([100, 200, 500, 1000, 2000])
        axis.xaxis.set_major_formatter(ScalarFormatter())
        axis.xaxis.set_minor_formatter(NullFormatter())
        axis.set_xlabel("Frequency (Hz)")
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def electrode_figure(stream, times, volts, label):
    frequency = extract.stream_frequency(stream)
    origin = extract.time_origin(stream)
    periods = extract.measured_periods(stream)
    phasors = harmonics.harmonic_phasors(times, volts, frequency, origin, periods,
                                         [1, *harmonics.HARMONICS])
    levels = harmonics.harmonic_levels(phasors)

    end = origin + SHOWN_PERIODS / frequency
    shown = (times >= origin) & (times <= end)
    wave = volts[shown] - harmonics.mean_between(times, volts, origin, end)
    figure, (trace, bars) = new_figure(label, 2, widths=(3, 2))
    trace.plot((times[shown] - origin) * 1e6, wave * 1e3, color="C0")
    trace.set_xlabel("Time (µs)")
    trace.set_ylabel("DRV - SNS (mV)")
    trace.grid(True, alpha=0.3)

    floor = min(-100, 10 * np.floor(min(levels.values()) / 10))
    orders = list(levels)
    bars.bar(orders, [levels[n] - floor for n in orders], bottom=floor, color="C0")
    bars.axhline(HARMONIC_LIMIT_DBC, color="C3", linestyle="--", label=f"{HARMONIC_LIMIT_DBC} dBc")
    bars.set_ylim(floor, 0)
    bars.set_xticks(orders)
    bars.set_xlabel("Harmonic")
    bars.set_ylabel("Level (dBc)")
    bars.legend(fontsize=8, loc="upper right")
    bars.grid(True, axis="y", alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def codes_figure(streams, label):
    figure, axes = new_figure(label, 2)
    samples = range(extract.SAMPLES_PER_WINDOW)
    for axis, (name, stream) in zip(axes, streams.items()):
        for window in stream.windows:
            axis.plot(samples, window.codes, marker="o", markersize=4, label=f"window {window.index}")
        axis.set_xticks(samples, [f"V{k}" for k in samples])
        axis.set_xlabel(f"Sample, {name} channel")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("DOUT (code)")
    axes[0].legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def read_trim(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        codes = np.array([int(row["code"]) for row in rows])
        frequencies = np.array([float(row["frequency_hz"]) for row in rows])
    except KeyError as error:
        raise ValueError(f"{path}: no column {error}") from error
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: unreadable trim table ({error})") from error
    if codes.size != TRIM_CODES or np.any(codes != np.arange(TRIM_CODES)):
        raise ValueError(f"{path}: expected codes 0 to {TRIM_CODES - 1}")
    return codes, frequencies


def trim_figure(tables, label):
    figure, axis = new_figure(label, 1)
    for corner, (codes, frequencies) in tables.items():
        axis.plot(codes, frequencies / 1e6, CORNERS[corner], markersize=3, fillstyle="none", label=corner)
    axis.axhline(CLOCK_TARGET_HZ / 1e6, color="0.3", linewidth=0.8, label="1.2288 MHz")
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("frequency (MHz)")
    axis.set_xlim(-1, TRIM_CODES)
    axis.grid(True, color="0.9")
    axis.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plots.py")
    parser.add_argument("--spec", type=Path, required=True, help="sign-off spec folder")
    parser.add_argument("--clock", type=Path, required=True, help="the oscillator's sign-off spec folder")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--label", required=True, help="run named in a corner of each figure")
    args = parser.parse_args(argv)

    # read and draw everything first, so that a bad input leaves no partial set behind
    try:
        sweeps = {corner: read_sweep(args.spec / "model" / corner / "model_sweep.csv")
                  for corner in CORNERS}
        stimulus = args.spec / "stimulus" / "tt"
        stimulus_stream = extract.read_stream(stimulus / "codes.txt")
        times, volts = read_record(stimulus / "electrode.txt")
        channel = args.spec / "channel" / "tt"
        channel_streams = {name: extract.read_stream(channel / f"channel_{name}" / f"codes_{name}.txt")
                           for name in ("sensor", "reference")}
        trims = {corner: read_trim(args.clock / "clock_trim" / corner / "trim_codes.csv")
                 for corner in CORNERS}
        figures = {
            "admittance.png": admittance_figure(sweeps, args.label),
            "electrode.png": electrode_figure(stimulus_stream, times, volts, args.label),
            "codes.png": codes_figure(channel_streams, args.label),
            "trim.png": trim_figure(trims, args.label),
        }
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    images = {}
    for name, figure in figures.items():
        buffer = io.BytesIO()
        figure.savefig(buffer, format="png", dpi=DPI)
        images[name] = buffer.getvalue()

    try:
        args.out.mkdir(parents=True, exist_ok=True)
        for name, image in images.items():
            partial = args.out / f".{name}.partial"
            partial.write_bytes(image)
            os.replace(partial, args.out / name)
    except OSError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
