#!/usr/bin/env python3
"""Plots of the main curves for the datasheet, from the runs of a signoff run."""

import argparse
import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kalvi_measure as km  # noqa: E402
import model_measure as mm  # noqa: E402
import trim_bench  # noqa: E402

LSB = km.FULL_SCALE_V / 255


COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}


def corner_of(folder):
    """The corner of a run folder such as tt, ss_cold_s11 or ff_hot_s3."""
    name = os.path.basename(folder)
    return next(corner for corner in COLOURS if name.startswith(corner))


def inl_plot(runs, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=80, sharex=True)
    for folder in sorted(glob.glob(os.path.join(runs, "inl", "*"))):
        on, off = (km.switch_curves(sweep)
                   for sweep in km.state_sweeps(km.read_table(os.path.join(folder, "inl.dat"))))
        levels, _ = km.solve_levels(on, off)
        step = (levels[-1] - levels[0]) / 255
        inl = (levels - levels[0] - np.arange(256) * step) / step
        colour = COLOURS[corner_of(folder)]
        upper.plot(inl, color=colour, linewidth=0.6, alpha=0.7)
        lower.plot(np.arange(1, 256), np.diff(levels) / step - 1, color=colour, linewidth=0.6, alpha=0.7)
    for name, colour in COLOURS.items():
        upper.plot([], [], color=colour, label=name)
    upper.set_ylabel("INL (LSB)")
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, 255)
    upper.legend(fontsize=8, loc="upper right")
    upper.set_title("INL and DNL, 20 mismatch samples a corner, extracted array", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def trim_plot(runs, out):
    """Full scale against the trim code from each corner's search at 27 C and nominal supplies."""
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=80)
    drawn = set()
    for folder in sorted(glob.glob(os.path.join(runs, "trim", "*"))):
        corner = corner_of(folder)
        if corner in drawn:
            continue
        with open(os.path.join(folder, "search.log")) as handle:
            fullscale = trim_bench.full_scales(handle.read(), "search", read_zero=False)
        codes = sorted(fullscale)
        axes.plot(codes, [fullscale[code] for code in codes], marker="o", markersize=3,
                  color=COLOURS[corner], label=corner)
        drawn.add(corner)
    if drawn != set(COLOURS):
        raise km.MeasurementError(f"trim searches found for {sorted(drawn)} only")
    axes.axhline(km.FULL_SCALE_V, color="grey", linewidth=0.5)
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("full scale (V)")
    axes.legend(fontsize=8, loc="upper left")
    axes.set_title("Trim law at 27 C and nominal supplies, extracted array", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def step_plot(runs, out):
    table = km.read_table(os.path.join(runs, "step", "ss_cold", "step.dat"))
    time, iout, clk = km.transient_columns(table, "v(iout)", "v(clk)")
    figures = km.measure_step(time, iout, clk)
    final = figures["final_v"]
    _, falling, _ = km.clock_edges(time, clk)
    edge = falling[-1]
    inside = (time > edge - 2e-9) & (time < edge + 20e-9)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=80, sharex=True)
    upper.plot((time[inside] - edge) * 1e9, iout[inside], linewidth=0.8)
    upper.set_ylabel("IOUT (V)")
    lower.plot((time[inside] - edge) * 1e9, (iout[inside] - final) * 1e3, linewidth=0.8)
    lower.axhline(1.4, color="grey", linewidth=0.5)
    lower.axhline(-1.4, color="grey", linewidth=0.5)
    lower.set_ylim(-10, 10)
    lower.set_ylabel("error (mV)")
    lower.set_xlabel("time after the falling CLK edge (ns)")
    upper.set_title(f"Code 0 to 255 at ss_cold, extracted array: settles in {figures['settle_ns']:.2f} ns",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def sfdr_plot(runs, out):
    table = km.read_table(os.path.join(runs, "sfdr", "tt", "sfdr.dat"))
    time, iout, clk = km.transient_columns(table, "v(iout)", "v(clk)")
    power, _ = km.record_spectrum(time, iout, clk)
    band = power[1:65]
    level = 10 * np.log10(band / band[6])
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=80)
    frequency = np.arange(1, 65) * 100 / 128
    axes.vlines(frequency, -120, level, linewidth=1.2)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    sfdr = km.measure_sfdr(time, iout, clk)["sfdr_dbc"]
    axes.set_title(f"5.47 MHz full-scale sine at tt, extracted array: SFDR {sfdr:.1f} dBc", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def model_spectrum_plot(runs, out):
    """Spectrum of the model's 20 MHz record at tt, from the samples in its run log."""
    with open(os.path.join(runs, "model_sfdr", "tt", "model_sfdr.log")) as handle:
        text = handle.read()
    points = sum(1 for line in text.splitlines() if line.startswith("sample ")) // mm.RECORD
    record = mm.read_record(text, mm.RECORD * points)
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    band = power[1:mm.RECORD // 2 + 1]
    level = 10 * np.log10(np.maximum(band, 1e-30) / band[mm.RECORD_CYCLES - 1])
    frequency = np.arange(1, mm.RECORD // 2 + 1) * 100 / mm.RECORD
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=80)
    axes.plot(frequency, level, linewidth=0.5)
    axes.set_ylim(-110, 5)
    axes.set_xlim(0, 50)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    sfdr = mm.sfdr_dbc(record)
    axes.set_title(f"20.04 MHz full-scale sine on the model, tt parameters: SFDR {sfdr:.1f} dBc", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff/kalvi/spec")
    parser.add_argument("--out", default="doc/plots")
    options = parser.parse_args()
    os.makedirs(options.out, exist_ok=True)
    inl_plot(options.runs, os.path.join(options.out, "inl.png"))
    step_plot(options.runs, os.path.join(options.out, "step.png"))
    sfdr_plot(options.runs, os.path.join(options.out, "sfdr.png"))
    trim_plot(options.runs, os.path.join(options.out, "trim.png"))
    model_spectrum_plot(options.runs, os.path.join(options.out, "model_sfdr.png"))


if __name__ == "__main__":
    main()
