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


def main():
    parser = argparse.ArgumentParser(description="Acquisition of the slicing reference.")
    parser.add_argument("record", help="wrdata file with v(out) and v(outref), in $SIGNOFF_DIR")
    parser.add_argument("--ramp-end", required=True, help="end of the supply ramp in s")
    parser.add_argument("--overload", nargs=2, required=True, metavar=("START", "STOP"),
                        help="the overload's first and last bit boundaries in s")
    parser.add_argument("--share", default="0.1",
                        help="band about OUT's mean, as a share of the half swing (default 0.1)")
    parser.add_argument("--rate", default=str(BIT_RATE), help="bit rate (default 622.08e6)")
    args = parser.parse_args()
    try:
        ramp_end, share, rate = number(args.ramp_end), number(args.share), number(args.rate)
        start, stop = (number(value) for value in args.overload)
    except ValueError as error:
        parser.error(str(error))
    if not 0 < share < 1 or not ramp_end < start < stop:
        parser.error("the share lies between 0 and 1, and the ramp ends before the overload")

    def measure():
        table = read_table(args.record, scale="time")
        time, out, outref = table.scale, table.column("v(out)").real, table.column("v(outref)").real
        period = LENGTH / rate
        if time[-1] < stop + 3 * period:
            raise MeasureError("the record ends too soon after the overload")
        grid, sample, mean = moving_mean(time, out, period)
        error = np.interp(grid, time, outref) - mean

        def half_swing(before):
            chosen = (grid >= before - 2 * period) & (grid < before) & np.isfinite(mean)
            return float(np.mean(np.abs(sample[chosen] - mean[chosen])))

        small, large = half_swing(grid[-1] - period), half_swing(stop - period / 2)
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
