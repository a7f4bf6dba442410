#!/usr/bin/env python3
"""Figures for the README from the wrdata files of sign-off runs at one corner"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import MeasureError, progress, read_table  # noqa: E402

BIT = 1 / 622.08e6


def save(path, title, xlabel, ylabel, draw):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    draw(axes)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    axes.set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def response(folder, output):
    table = read_table(folder / "ac" / "tt" / "response.txt")
    frequency = table.scale
    magnitude = table.column("v(out)")

    def draw(axes):
        axes.semilogx(frequency, 20 * np.log10(np.abs(magnitude)))
        axes.set_ylim(40, 80)

    save(output / "response_tt.png", "Transimpedance at OUT, tt, AGC idle", "frequency (Hz)", "|Z_t| (dBOhm)", draw)


def noise(folder, output):
    table = read_table(folder / "noise" / "tt" / "noise_density.txt")
    frequency = table.scale
    density = table.column("inoise_spectrum")

    def draw(axes):
        axes.semilogx(frequency, density * 1e12)
        axes.set_ylim(bottom=0)

    save(output / "noise_tt.png", "Input-referred noise density, tt, AGC idle", "frequency (Hz)", "noise (pA/rtHz)", draw)


def read_csv(path, columns):
    """Return the named columns of a CSV file written by the model bench."""
    if not path.is_file():
        raise MeasureError(f"no file {path}")
    try:
        data = np.genfromtxt(path, delimiter=",", names=True, invalid_raise=True)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    missing = [name for name in columns if data.dtype.names is None or name not in data.dtype.names]
    if missing or data.size < 2:
        raise MeasureError(f"{path}: needs columns {columns} and two rows at least")
    values = [np.atleast_1d(data[name]) for name in columns]
    if any(not np.all(np.isfinite(value)) for value in values):
        raise MeasureError(f"{path}: a value is not a number")
    return values


def model_response(folder, output):
    frequency, model, transistors = read_csv(folder / "model" / "tt" / "model_response.csv",
                                             ["frequency_hz", "model_dbohm", "transistors_dbohm"])

    def draw(axes):
        axes.semilogx(frequency, transistors, label="transistors (extracted core)")
        axes.semilogx(frequency, model, "--", label="model")
        axes.set_ylim(40, 80)
        axes.legend()

    save(output / "model_response_tt.png", "Model against transistors, tt, AGC idle", "frequency (Hz)", "|Z_t| (dBOhm)", draw)


def bathtubs(folder, output):
    curves = {}
    for case in ("sensitivity", "overload"):
        curves[case] = read_csv(folder / "model" / "tt" / f"model_bathtub_{case}.csv", ["phase_ui", "ber"])

    def draw(axes):
        for case, (phase, ber) in curves.items():
            axes.semilogy(phase, np.clip(ber, 1e-30, 1), label=f"at {case}")
        axes.axhline(9.87e-10, color="gray", linestyle=":", label="Q = 6")
        axes.set_ylim(1e-20, 1)
        axes.legend()

    save(output / "bathtub_tt.png", "Model BER against sampling phase, tt", "phase (UI)", "BER", draw)


def acquisition(folder, output):
    table = read_table(folder / "agc" / "tt" / "vctl.txt")
    time = table.scale
    control = table.column("v(xdut.xchannel.vctl)")
    save(output / "agc_tt.png", "AGC acquisition of 2 mA pp at 100 MHz, tt", "time (us)", "VCTL (V)",
         lambda axes: axes.plot(time * 1e6, control))


def eye(folder, output, bench, start, name, title):
    table = read_table(folder / bench / "tt" / "eye.txt")
    time = table.scale
    signal = table.column("v(out)")
    keep = time >= start
    if not keep.any():
        raise MeasureError(f"{bench}: no samples after {start} s")
    window = np.floor((time[keep] - start) / (2 * BIT))
    phase = time[keep] - start - window * 2 * BIT

    # draw each two-interval trace as its own line
    def draw(axes):
        for index in np.unique(window):
            chosen = window == index
            axes.plot(phase[chosen] * 1e9, signal[keep][chosen] * 1e3, color="tab:blue", linewidth=0.6, alpha=0.4)

    save(output / name, title, "time in two unit intervals (ns)", "OUT (mV)", draw)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the spec folder of a sign-off run that holds ac, agc and chan at tt")
    parser.add_argument("output", type=Path, help="folder for the PNG files")
    parser.add_argument("--eye-start", type=float, default=4.1e-6, help="first time of the eye at 20 uA pp in s")
    parser.add_argument("--overload-start", type=float, default=3.3e-6, help="first time of the eye at 2 mA pp in s")
    args = parser.parse_args()
    if not args.output.is_dir():
        raise MeasureError(f"no folder {args.output}")
    progress("plots", "frequency response")
    response(args.runs, args.output)
    progress("plots", "input noise density")
    noise(args.runs, args.output)
    progress("plots", "AGC acquisition")
    acquisition(args.runs, args.output)
    progress("plots", "model against transistors")
    model_response(args.runs, args.output)
    progress("plots", "model bathtubs at sensitivity and overload")
    bathtubs(args.runs, args.output)
    progress("plots", "eye at 20 uA pp")
    eye(args.runs, args.output, "chan", args.eye_start, "eye_tt.png", "Eye at OUT, 20 uA pp PRBS7, tt")
    progress("plots", "eye at 2 mA pp")
    eye(args.runs, args.output, "chan_ovl", args.overload_start, "eye_overload_tt.png",
        "Eye at OUT, 2 mA pp PRBS7 after acquisition, tt")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        sys.exit(1)
