#!/usr/bin/env python3
"""OUTREF's acquisition: time for OUTREF to come within a share of the half swing of OUT's mean"""

import argparse

import numpy as np

from prbs7 import BIT_RATE, LENGTH
from wrdata import MeasureError, number, progress, read_table, run

STEP = 50e-12


def moving_mean(time, value, period):
    """OUT's mean over one period centred on each point of a uniform grid, NaN within half a
    period of the record's ends."""
    grid = np.arange(time[0], time[-1], STEP)
    sample = np.interp(grid, time, value)
    width = int(round(period / STEP))
    total = np.concatenate([[0.0], np.cumsum(sample)])
    mean = np.full(grid.size, np.nan)
    half = width // 2
    mean[half:grid.size - width + half + 1] = (total[width:] - total[:-width]) / width
    return grid, sample, mean


def settle(grid, error, band, start, stop, period):
    """Time after start of the last moment that |error| exceeds the band, up to half a period
    before stop, where the mean of OUT over a period centred on the moment starts to take in
    what follows stop. The error must stay inside the band over the last period of that, or
    the segment is too short to show the acquisition."""
    inside = (grid >= start) & (grid < stop - period / 2) & np.isfinite(error)
    tail = inside & (grid >= stop - 1.5 * period)
    if not np.any(tail):
        raise MeasureError(f"no samples before {stop:g} s")
    if np.any(np.abs(error[tail]) > band):
        raise MeasureError(f"OUTREF is still {np.max(np.abs(error[tail])) * 1e3:.3g} mV off OUT's mean "
                           f"(band {band * 1e3:.3g} mV) at {stop:g} s: the segment is too short")
    outside = np.flatnonzero(inside & (np.abs(error) > band))
    return 0.0 if outside.size == 0 else float(grid[outside[-1]] - start)


def half_swing(grid, sample, mean, before, period):
    """Mean distance of OUT from its own mean over the two periods before a time."""
    chosen = (grid >= before - 2 * period) & (grid < before) & np.isfinite(mean)
    if not np.any(chosen):
        raise MeasureError(f"no samples of OUT's mean in the two periods before {before:g} s")
    return float(np.mean(np.abs(sample[chosen] - mean[chosen])))


def dark(grid, sample, mean, error, small, light, period, share):
    """Acquisition after light appears from darkness, timed from the light to the record's end."""
    # check that OUT is still before the light and swings just after it
    before = half_swing(grid, sample, mean, light - period / 2, period)
    after = half_swing(grid, sample, mean, light + 2.5 * period, period)
    if before > share * small:
        raise MeasureError(f"OUT already swings {before * 1e3:.3g} mV before the light at {light:g} s "
                           f"({small * 1e3:.3g} mV at the end)")
    if after < 0.5 * small:
        raise MeasureError(f"OUT swings only {after * 1e3:.3g} mV just after the light at {light:g} s "
                           f"({small * 1e3:.3g} mV at the end)")

    # time the acquisition
    step = error[np.searchsorted(grid, light + period / 2)]
    figure = settle(grid, error, share * small, light, grid[-1], period)
    progress("acquire", f"half swing of OUT {small * 1e3:.4g} mV; OUTREF {step * 1e3:.4g} mV off OUT's mean "
                        f"half a period after the light; band {share * small * 1e3:.3g} mV")
    return [("acq_dark_us", figure * 1e6), ("half_swing_mv", small * 1e3)]


def main():
    parser = argparse.ArgumentParser(description="Acquisition of the slicing reference.")
    parser.add_argument("record", help="wrdata file with v(out) and v(outref), in $SIGNOFF_DIR")
    parser.add_argument("--ramp-end", help="end of the supply ramp in s, with --overload")
    case = parser.add_mutually_exclusive_group(required=True)
    case.add_argument("--overload", nargs=2, metavar=("START", "STOP"),
                      help="the overload's first and last bit boundaries in s")
    case.add_argument("--light", help="first bit boundary of the light after darkness in s")
    parser.add_argument("--share", default="0.1",
                        help="band about OUT's mean, as a share of the half swing (default 0.1)")
    parser.add_argument("--rate", default=str(BIT_RATE), help="bit rate (default 622.08e6)")
    args = parser.parse_args()
    if (args.ramp_end is None) != (args.overload is None):
        parser.error("--ramp-end goes with --overload, and not with --light")
    try:
        share, rate = number(args.share), number(args.rate)
        if args.light is None:
            ramp_end = number(args.ramp_end)
            start, stop = (number(value) for value in args.overload)
        else:
            light = number(args.light)
    except ValueError as error:
        parser.error(str(error))
    if not 0 < share < 1:
        parser.error("the share lies between 0 and 1")
    if args.light is None and not ramp_end < start < stop:
        parser.error("the ramp ends before the overload, which starts before it stops")
    if args.light is not None and light <= 0:
        parser.error("the light starts after time 0")

    def measure():
        table = read_table(args.record, scale="time")
        time, out, outref = table.scale, table.column("v(out)").real, table.column("v(outref)").real
        period = LENGTH / rate
        last = stop if args.light is None else light
        if time[-1] < last + 3 * period:
            raise MeasureError(f"the record ends too soon after {last:g} s")
        grid, sample, mean = moving_mean(time, out, period)
        error = np.interp(grid, time, outref) - mean
        small = half_swing(grid, sample, mean, grid[-1] - period, period)
        if args.light is not None:
            return dark(grid, sample, mean, error, small, light, period, share)

        large = half_swing(grid, sample, mean, stop - period / 2, period)
        end = grid[-1]
        figures = [("acq_powerup_us", settle(grid, error, share * small, ramp_end, start, period)),
                   ("acq_overload_us", settle(grid, error, share * large, start, stop, period)),
                   ("acq_recover_us", settle(grid, error, share * small, stop, end, period))]
        progress("acquire", f"half swing of OUT {small * 1e3:.4g} mV at 20 uA pp and {large * 1e3:.4g} mV "
                            f"at overload; bands {share * small * 1e3:.3g} and {share * large * 1e3:.3g} mV")
        figures = [(name, value * 1e6) for name, value in figures]
        figures += [("half_swing_mv", small * 1e3), ("half_swing_overload_mv", large * 1e3)]
        return figures

    run("acquire", measure)


if __name__ == "__main__":
    main()
