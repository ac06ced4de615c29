#!/usr/bin/env python3
"""Draw the datasheet's curves from a sign-off run folder (default build/signoff/ladref)."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import ptat  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
HERE = Path(__file__).parent


def folder(run, bench, corner, condition=""):
    path = Path(run) / "spec" / bench / (corner + condition)
    if not path.is_dir():
        raise SystemExit(f"plots: {path} is missing; run the sign-off first")
    return path


def table(path, columns):
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 * columns:
        raise SystemExit(f"plots: {path} has {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def finish(figure, axes, xlabel, ylabel, name, legend_size=None):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=legend_size)
    figure.tight_layout()
    figure.savefig(HERE / name, dpi=110)


def per_supply(run, bench, name, columns):
    """Yield (label, x, columns) for each corner at both ends of the supply range."""
    for corner in CORNERS:
        for vdd in ("2.3", "3.6"):
            x, values = table(folder(run, bench, corner, f"_vdd_{vdd}") / name, columns)
            yield f"{corner}, {vdd} V", x, values


def sweep(run, corner):
    path = folder(run, "trim", corner) / "trim_sweep.csv"
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing")
    with open(path) as stream:
        return list(csv.DictReader(stream))


def trimmed(run):
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        rows = sweep(run, corner)
        temps = [float(row["temp_c"]) for row in rows]
        vrefs = [1000 * (float(row["vref_v"]) - 1.2) for row in rows]
        axes.plot(temps, vrefs, marker=".", label=corner)
    finish(figure, axes, "temperature (C)", "VREF after trim - 1.200 V (mV)", "vref_temperature.png")


def reading(run):
    """Error of the temperature reading after the datasheet's two-point conversion, from the trimmed sweeps."""
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        rows = sweep(run, corner)
        temps = [float(row["temp_c"]) for row in rows]
        ratios = [float(row["vptat_v"]) / float(row["vref_v"]) for row in rows]
        calibration = [(temp, value) for temp, value in zip(temps, ratios) if temp in (ptat.ROOM, ptat.HOT)]
        conversion = ptat.two_point(calibration)
        errors = [conversion.temperature(value) - temp for temp, value in zip(temps, ratios)]
        axes.plot(temps, errors, marker=".", label=corner)
    finish(figure, axes, "temperature (C)", "reading - temperature (C)", "ptat_error.png")


def rejection(run):
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for label, frequency, (value,) in per_supply(run, "psrr", "psrr_curve.txt", 1):
        axes.semilogx(frequency, value, label=label)
    finish(figure, axes, "frequency (Hz)", "PSRR (dB)", "psrr.png", legend_size=7)


def startup(run):
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for label, time, (vref, _) in per_supply(run, "startup", "startup_curve.txt", 2):
        axes.plot(1e6 * time, vref, label=label)
    axes.axvline(200, color="grey", linestyle=":")
    axes.set_xlim(0, 300)
    finish(figure, axes, "time from the start of the supply ramp (us)", "VREF (V)", "startup.png", legend_size=7)


def noise(run):
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    frequency, (density,) = table(folder(run, "noise", "tt") / "noise_curve.txt", 1)
    axes.loglog(frequency, 1e9 * density, label="tt, centre codes")
    axes.axvspan(0.05, 150, color="grey", alpha=0.15, label="0.05 to 150 Hz")
    finish(figure, axes, "frequency (Hz)", "output noise (nV/sqrt(Hz))", "noise.png", legend_size=7)


if __name__ == "__main__":
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ladref"
    trimmed(run)
    reading(run)
    rejection(run)
    startup(run)
    noise(run)
