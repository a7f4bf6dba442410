#!/usr/bin/env python3
"""Slicing margin at the end of a run of consecutive identical digits, against the margin without"""

import argparse

import numpy as np

from eye import STEPS, align
from prbs7 import BIT_RATE, LENGTH, sequence
from wrdata import MeasureError, number, progress, read_table, run


def margins(time, value, centres, bits, threshold, polarity):
    """Smaller margin of the ones and the zeros to the threshold, sampled at the given times."""
    sample = polarity * np.interp(centres, time, value)
    level = polarity * threshold
    return min(sample[bits == 1].min() - level, level - sample[bits == 0].max())


def measure_run(time, value, start, window, repeats, run_length, run_at, rate, threshold,
                reference=None):
    """Margins without and with the run, at the phase that opens the eye without it most.

    The stimulus is `repeats` periods of PRBS7 from the bit boundary at `start`, with
    run_length ones then as many zeros inserted before pattern bit run_at. The margin without
    the run is the worst over the pattern's bits from `window` to the run; the margin with it
    is the worst over the run's bits and every whole bit after it in the record.
    """
    interval = 1.0 / rate
    bits = sequence(repeats, run_length, run_at)
    run_start = start + run_at * interval
    if run_length < 1:
        raise MeasureError("the run must be at least one bit long")
    if not start <= window < run_start - LENGTH * interval:
        raise MeasureError("the window before the run must hold at least one whole pattern")

    # the channel's delay, from the pattern before the run
    before = time <= run_start
    centre, polarity, strength = align(time[before], value[before], window, rate)
    delay = (centre - (start + interval / 2)) % (LENGTH * interval)
    if delay > LENGTH * interval / 2:
        delay -= LENGTH * interval
    if not -interval / 2 < delay < 20 * interval:
        raise MeasureError(f"the record lags the stimulus by {delay * 1e9:.3g} ns, "
                           "not within a few bits: wrong start or pattern")
    centres = start + (np.arange(bits.size) + 0.5) * interval + delay

    # bits wholly inside the windows
    base = (centres - interval / 2 >= window) & (np.arange(bits.size) < run_at)
    after = (np.arange(bits.size) >= run_at) & (centres + interval / 2 <= time[-1])
    if np.count_nonzero(after) < 2 * run_length:
        raise MeasureError(f"the record ends before the end of the run "
                           f"({(run_start + 2 * run_length * interval) * 1e9:.4g} ns)")

    best = None
    for offset in (np.arange(STEPS) / STEPS - 0.5) * interval:
        without = margins(time, value, centres[base] + offset, bits[base], threshold, polarity)
        if best is None or without > best[0]:
            best = (without, offset)
    without, offset = best
    if without <= 0:
        raise MeasureError(f"the eye without the run is closed ({without * 1e3:.4g} mV)")
    with_run = margins(time, value, centres[after] + offset, bits[after], threshold, polarity)

    # where the run's margin is least, for the log
    sample = polarity * np.interp(centres[after] + offset, time, value) - polarity * threshold
    worst = np.argmin(np.where(bits[after] == 1, sample, -sample))
    found = {}
    if reference is not None:
        # how far the reference itself has moved at that bit, from its mean without the run
        moved = (np.interp(centres[after][worst] + offset, time, reference)
                 - np.mean(np.interp(centres[base] + offset, time, reference)))
        found["reference_moved"] = abs(moved)
    return without, with_run, found | {"delay": delay, "phase": offset / interval, "polarity": polarity,
                               "correlation": strength, "bits": np.count_nonzero(after),
                               "worst_bit": int(np.flatnonzero(after)[worst]) - run_at}


def main():
    parser = argparse.ArgumentParser(description="Slicing margin after consecutive identical digits.")
    parser.add_argument("record", help="wrdata file, in $SIGNOFF_DIR unless a path")
    parser.add_argument("--signal", required=True, help="column to measure")
    parser.add_argument("--reference", help="column to subtract from the signal (e.g. v(outref))")
    parser.add_argument("--start", required=True, help="first bit boundary of the stimulus in s")
    parser.add_argument("--window", required=True, help="use the pattern's bits after this time in s")
    parser.add_argument("--repeats", type=int, required=True, help="patterns in the stimulus")
    parser.add_argument("--run", type=int, required=True, help="ones, then as many zeros, inserted")
    parser.add_argument("--run-at", type=int, required=True, help="pattern bit before which they are")
    parser.add_argument("--threshold", default="0", help="decision level in V (default 0)")
    parser.add_argument("--rate", default=str(BIT_RATE), help="bit rate (default 622.08e6)")
    parser.add_argument("--prefix", default="cid", help="figure names' prefix (default cid)")
    args = parser.parse_args()
    try:
        start, window = number(args.start), number(args.window)
        rate, threshold = number(args.rate), number(args.threshold)
    except ValueError as error:
        parser.error(str(error))
    if args.repeats < 1 or not 0 < args.run_at <= args.repeats * LENGTH:
        parser.error("--run-at must fall inside the repeated pattern")

    def measure():
        table = read_table(args.record, scale="time")
        time, value = table.scale, table.column(args.signal).real
        reference = table.column(args.reference).real if args.reference else None
        if reference is not None:
            value = value - reference
        without, with_run, found = measure_run(time, value, start, window, args.repeats, args.run,
                                               args.run_at, rate, threshold, reference)
        share = 100.0 * with_run / without
        progress("cid", f"delay {found['delay'] * 1e9:.4g} ns, phase {found['phase']:+.3f} UI, "
                        f"polarity {found['polarity']:+.0f}; margin {without * 1e3:.4g} mV without "
                        f"the run, {with_run * 1e3:.4g} mV over its {found['bits']} bits and after "
                        f"(least at bit {found['worst_bit']} of the run), {share:.4g}%")
        figures = [(f"{args.prefix}_margin_pct", share), (f"{args.prefix}_without_mv", without * 1e3),
                   (f"{args.prefix}_with_mv", with_run * 1e3)]
        if reference is not None:
            # the share of the margin that the reference's own movement takes; the rest is
            # the signal's, such as the AGC's gain moving over the run
            moved = 100.0 * found["reference_moved"] / without
            progress("cid", f"the reference has moved by {found['reference_moved'] * 1e3:.3g} mV there, "
                            f"{moved:.3g}% of the margin")
            figures.append((f"{args.prefix}_reference_pct", moved))
        return figures

    run("cid", measure)


if __name__ == "__main__":
    main()
