#!/usr/bin/env python3
"""Datasheet curves from the run folders that `make curves` leaves in build/curves."""

import argparse
import glob
import os
import re
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402


class CurveError(Exception):
    pass


def run_folder(root, bench, run):
    folder = os.path.join(root, bench, "spec", bench, run)
    if not os.path.isdir(folder):
        raise CurveError(f"no run folder {folder}")
    return folder


def read_columns(path):
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CurveError(f"cannot read {path}: {error}") from None
    if table.shape[1] < 2 or table.shape[0] < 2:
        raise CurveError(f"{path} holds no curve")
    return table[:, 0], table[:, 1]


def printed(path, name):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror}") from None
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise CurveError(f"{path} prints no {name}")
    return float(found[-1])


def figure():
    plot, axes = pyplot.subplots(figsize=(5.0, 3.0), dpi=90)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return plot, axes


def save(plot, path):
    plot.tight_layout()
    plot.savefig(path)
    pyplot.close(plot)
    print(f"wrote {path}")


# SPECTRUM
def spectrum_curve(root, corner, label, target):
    folder = run_folder(root, "sfdr", corner)
    samples = spectrum.read_samples(os.path.join(folder, "held.txt"))
    value, _ = spectrum.sfdr_db(samples, 31)
    magnitude = numpy.abs(numpy.fft.rfft(samples - numpy.mean(samples)))
    magnitude[-1] /= 2.0
    level = 20.0 * numpy.log10(numpy.maximum(magnitude / magnitude.max(), 1e-9))
    frequency = numpy.arange(len(magnitude)) / len(samples) * 1000.0
    plot, axes = figure()
    axes.vlines(frequency[1:], -160.0, level[1:], linewidth=1.2)
    axes.set_ylim(-140.0, 5.0)
    axes.set_xlabel("frequency (kHz, fs = 1 MHz)")
    axes.set_ylabel("dB below the fundamental")
    axes.set_title(f"Held spectrum, 64 samples, {corner}: SFDR {value:.1f} dB\n{label}", fontsize=9)
    save(plot, target)


# SETTLING
def settling_curve(root, corner, label, target):
    folder = run_folder(root, "settling", corner + "_curves_1.0")
    time, held = read_columns(os.path.join(folder, "settling_wave.txt"))
    window = (time >= 6.45e-6) & (time <= 7.0e-6)
    if not window.any():
        raise CurveError("the settling wave does not cover the hold from 6.5 us")
    final = printed(os.path.join(folder, "run.log"), "final_rise")
    plot, axes = figure()
    error = numpy.maximum(numpy.abs(held[window] - final) * 1000.0, 1e-4)
    axes.semilogy((time[window] - 6.5e-6) * 1e9, error, linewidth=1.0)
    axes.axhline(0.3, color="red", linewidth=0.6)
    axes.set_ylim(1e-3, 1e3)
    axes.set_xlabel("time from the rising clk edge (ns)")
    axes.set_ylabel("|held output - final| (mV)")
    axes.set_title(f"Hold of +0.55 V from shorted outputs, {corner}\n{label}", fontsize=9)
    save(plot, target)


# TRIM TRANSFER
def trim_curve(root, corner, label, target):
    log = os.path.join(run_folder(root, "trim", corner), "run.log")
    codes = [-31, -1, 0, 1, 31]
    names = ["minus31", "minus1", "zero", "plus1", "plus31"]
    shift = numpy.array([printed(log, name) for name in names]) * 1000.0
    plot, axes = figure()
    axes.plot(codes, shift, "o-", linewidth=1.0)
    axes.set_xlabel("trim code")
    axes.set_ylabel("held output, inputs shorted (mV)")
    axes.set_title(f"Trim transfer, {corner}\n{label}", fontsize=9)
    save(plot, target)


# NOISE DENSITY
def noise_curve(root, corner, label, target):
    folder = run_folder(root, "noise", corner + "_curves_1.0_temp_100.0")
    frequency, density = read_columns(os.path.join(folder, "noise_density.txt"))
    plot, axes = figure()
    axes.loglog(frequency, density * 1e9, linewidth=1.0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title(f"Amplifier output noise density in hold, {corner}, 100 C\n{label}", fontsize=9)
    save(plot, target)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="folder of the curve runs (build/curves)")
    parser.add_argument("target", help="folder for the PNG files (doc)")
    parser.add_argument("--label", required=True, help="the run that made the curves, for titles")
    options = parser.parse_args(arguments)
    try:
        spectrum_curve(options.root, "slow_hot", options.label, os.path.join(options.target, "curve_spectrum.png"))
        settling_curve(options.root, "slow_cold", options.label, os.path.join(options.target, "curve_settling.png"))
        trim_curve(options.root, "typical", options.label, os.path.join(options.target, "curve_trim.png"))
        noise_curve(options.root, "typical", options.label, os.path.join(options.target, "curve_noise.png"))
    except (CurveError, spectrum.RecordError) as error:
        print(f"plot_curves.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
