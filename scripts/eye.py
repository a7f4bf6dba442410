#!/usr/bin/env python3
"""PRBS7 eye opening"""

import argparse

import numpy as np

from prbs7 import BIT_RATE, LENGTH, prbs7
from wrdata import MeasureError, number, progress, read_table, run

STEPS = 64
MIN_CORRELATION = 0.3


def align(time, value, start, rate):
    """Find the bit centre of pattern bit 0 and the polarity by folding the record onto one period."""
    interval = 1.0 / rate
    step = interval / STEPS
    period = LENGTH * STEPS
    count = int(np.floor((time[-1] - start) / step)) + 1
    if count < period:
        raise MeasureError(f"record after {start:g} s is shorter than one pattern "
                           f"({LENGTH * interval:.4g} s)")
    grid = start + step * np.arange(count)
    samples = np.interp(grid, time, value)
    if np.ptp(samples) <= 0:
        raise MeasureError("signal is flat after the start time")

    # fold onto one period and correlate with the NRZ pattern
    folded = np.bincount(np.arange(count) % period, weights=samples, minlength=period)
    folded /= np.bincount(np.arange(count) % period, minlength=period)
    folded -= folded.mean()
    template = np.repeat(2.0 * prbs7() - 1.0, STEPS)
    correlation = np.fft.irfft(np.fft.rfft(folded) * np.conj(np.fft.rfft(template)), period)
    lag = int(np.argmax(np.abs(correlation)))
    strength = abs(correlation[lag]) / (np.linalg.norm(folded) * np.linalg.norm(template))
    if strength < MIN_CORRELATION:
        raise MeasureError(f"no PRBS7 pattern in the record (correlation {strength:.2f})")
    polarity = 1.0 if correlation[lag] > 0 else -1.0
    centre = start + (lag + (STEPS - 1) / 2.0) * step
    return centre, polarity, strength


def width(margins, centre):
    """Horizontal opening, in UI, of margins sampled at STEPS phases a UI, centre being the best.

    The opening is the span of phases around the best one where the margin stays positive,
    each end interpolated linearly to its zero crossing. The margins hold one bit's label on
    either side of it, so a crossing cannot hide behind the next bit. An opening wider than
    one UI is taken as one UI, and a margin positive at no phase opens nothing.
    """
    margins = np.asarray(margins, dtype=float)
    if margins[centre] <= 0:
        return 0.0
    ends = []
    for direction in (-1, 1):
        inside = centre
        while 0 <= inside + direction < margins.size and margins[inside + direction] > 0:
            inside += direction
        if not 0 <= inside + direction < margins.size:
            return 1.0
        here, beyond = margins[inside], margins[inside + direction]
        ends.append(inside + direction * here / (here - beyond))
    return float(min((ends[1] - ends[0]) / STEPS, 1.0))


def eye(time, value, start, rate, threshold=None):
    """Inner and outer eye height at the best phase, in the signal's own polarity.

    With a threshold, the best phase is the one that opens the eye most about that fixed
    level, found["centred"] is twice the smaller margin of the ones and zeros to it, and
    found["width"] is the span of phases, in UI, over which that margin is positive.
    """
    interval = 1.0 / rate
    centre, polarity, strength = align(time, value, start, rate)

    # bits whose whole interval lies inside the record after the start
    first = int(np.ceil((start + interval / 2 - centre) / interval))
    last = int(np.floor((time[-1] - interval / 2 - centre) / interval))
    index = np.arange(first, last + 1)
    bits = prbs7()[index % LENGTH]
    if index.size < LENGTH or bits.min() == bits.max():
        raise MeasureError(f"only {max(index.size, 0)} whole bits after {start:g} s")

    # scan the phase over one unit interval
    best = None
    for offset in (np.arange(STEPS) / STEPS - 0.5) * interval:
        sample = polarity * np.interp(centre + index * interval + offset, time, value)
        ones, zeros = sample[bits == 1], sample[bits == 0]
        inner = ones.min() - zeros.max()
        outer = ones.max() - zeros.min()
        centred = None
        if threshold is not None:
            level = polarity * threshold
            centred = 2.0 * min(ones.min() - level, level - zeros.max())
        score = inner if centred is None else centred
        if best is None or score > best[0]:
            best = (score, inner, outer, centred, offset)
    _, inner, outer, centred, offset = best

    # the opening about the threshold, from the best phase out to a UI on either side
    opening = None
    if threshold is not None:
        level = polarity * threshold
        margins = []
        for shift in np.arange(-STEPS, STEPS + 1) / STEPS * interval:
            sample = polarity * np.interp(centre + index * interval + offset + shift, time, value)
            margins.append(min(sample[bits == 1].min() - level, level - sample[bits == 0].max()))
        opening = width(margins, STEPS)
    delay = (centre - start) % (LENGTH * interval)
    return inner, outer, {"bits": index.size, "polarity": polarity, "phase": offset / interval,
                          "delay": delay, "correlation": strength, "centred": centred,
                          "width": opening}


def main():
    parser = argparse.ArgumentParser(description="Vertical eye opening of a PRBS7 record.")
    parser.add_argument("record", nargs="?", default="eye.txt",
                        help="wrdata file, in $SIGNOFF_DIR unless a path (default eye.txt)")
    parser.add_argument("--signal", default="v(out)", help="column to measure (default v(out))")
    parser.add_argument("--start", default="0", help="use the bits after this time in s")
    parser.add_argument("--stop", help="use the bits before this time in s (default: end of record)")
    parser.add_argument("--rate", default=str(BIT_RATE), help="bit rate (default 622.08e6)")
    parser.add_argument("--threshold", help="decision level in V for --figure eye_centre_mv")
    parser.add_argument("--figure", choices=("eye_mv", "eye_pct", "eye_centre_mv"), default="eye_mv")
    parser.add_argument("--width", action="store_true",
                        help="with --figure eye_centre_mv, also print eye_width_ui: the phases, in UI, "
                             "over which the eye is open about the threshold")
    args = parser.parse_args()
    try:
        start, rate = number(args.start), number(args.rate)
        stop = None if args.stop is None else number(args.stop)
        threshold = None if args.threshold is None else number(args.threshold)
    except ValueError as error:
        parser.error(str(error))
    if (threshold is None) != (args.figure != "eye_centre_mv"):
        parser.error("--threshold goes with --figure eye_centre_mv, and only with it")
    if args.width and threshold is None:
        parser.error("--width goes with --threshold and --figure eye_centre_mv")

    def measure():
        table = read_table(args.record, scale="time")
        time, value = table.scale, table.column(args.signal).real
        if stop is not None:
            if stop <= start:
                raise MeasureError("--stop must come after --start")
            value, time = value[time <= stop], time[time <= stop]
        inner, outer, found = eye(time, value, start, rate, threshold)
        progress("eye", f"{found['bits']} bits, polarity {found['polarity']:+.0f}, pattern start "
                        f"{found['delay'] * 1e9:.4f} ns after {start:g} s, phase {found['phase']:+.3f} UI, "
                        f"inner {inner * 1e3:.4g} mV, outer {outer * 1e3:.4g} mV")
        if args.figure == "eye_centre_mv":
            progress("eye", f"opening about {threshold:g} V: {found['centred'] * 1e3:.4g} mV, "
                            f"{found['width']:.4g} UI")
            figures = [("eye_centre_mv", found["centred"] * 1e3)]
            if args.width:
                figures.append(("eye_width_ui", found["width"]))
            return figures
        if args.figure == "eye_mv":
            return [("eye_mv", inner * 1e3)]
        if outer <= 0:
            raise MeasureError("outer eye height is not positive")
        return [("eye_pct", 100.0 * inner / outer)]

    run("eye", measure)


if __name__ == "__main__":
    main()
