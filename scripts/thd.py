#!/usr/bin/env python3
"""Total harmonic distortion of a settled record"""

import argparse

import numpy as np
from scipy.interpolate import CubicSpline

from wrdata import MeasureError, number, progress, read_table, run

MIN_POINTS = 1024
MIN_SAMPLES_PER_PERIOD = 40
HARMONICS = range(2, 10)


def thd(time, value, frequency, periods, points=MIN_POINTS):
    """THD in % over whole periods at the end of the record, harmonics 2 to 9."""
    span = periods / frequency
    begin = time[-1] - span
    if begin < time[0]:
        raise MeasureError(f"record of {time[-1] - time[0]:.4g} s is shorter than {periods} periods")
    inside = time >= begin
    if np.count_nonzero(inside) < MIN_SAMPLES_PER_PERIOD * periods:
        raise MeasureError(f"only {np.count_nonzero(inside)} samples in the last {periods} periods "
                           f"(needs {MIN_SAMPLES_PER_PERIOD} a period)")

    # resample uniformly over exactly the chosen periods
    keep = np.concatenate([[True], np.diff(time) > 0])
    spline = CubicSpline(time[keep], value[keep])
    count = max(points, 64 * periods)
    grid = begin + span * np.arange(count) / count
    spectrum = np.fft.rfft(spline(grid)) / count

    fundamental = abs(spectrum[periods])
    if fundamental <= 1e-9 * max(np.max(np.abs(value[inside])), 1e-30):
        raise MeasureError(f"no component at {frequency:g} Hz")
    harmonics = np.array([abs(spectrum[h * periods]) for h in HARMONICS])
    return 100.0 * np.sqrt(np.sum(harmonics ** 2)) / fundamental, 2 * fundamental


def main():
    parser = argparse.ArgumentParser(description="THD of the last whole periods of a record.")
    parser.add_argument("record", nargs="?", default="out.txt",
                        help="wrdata file, in $SIGNOFF_DIR unless a path (default out.txt)")
    parser.add_argument("--signal", default="v(out)", help="column to measure (default v(out))")
    parser.add_argument("--frequency", default="100meg", help="fundamental in Hz (default 100meg)")
    parser.add_argument("--periods", type=int, default=4, help="whole periods at the end (default 4)")
    parser.add_argument("--points", type=int, default=MIN_POINTS,
                        help=f"resampled points, at least {MIN_POINTS}")
    args = parser.parse_args()
    try:
        frequency = number(args.frequency)
    except ValueError as error:
        parser.error(str(error))
    if frequency <= 0 or args.periods < 1 or args.points < MIN_POINTS:
        parser.error(f"needs a positive frequency, at least one period and {MIN_POINTS} points")

    def measure():
        table = read_table(args.record, scale="time")
        result, amplitude = thd(table.scale, table.column(args.signal).real, frequency, args.periods,
                                args.points)
        progress("thd", f"{args.periods} periods of {frequency:g} Hz, fundamental {amplitude:.4g} "
                        f"peak, THD {result:.4g}%")
        return [("thd_pct", result)]

    run("thd", measure)


if __name__ == "__main__":
    main()
