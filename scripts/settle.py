#!/usr/bin/env python3
"""Step settling time and overshoot"""

import argparse

import numpy as np

from wrdata import MeasureError, number, progress, read_table, run


def settle(time, value, start, window, band):
    """Settling time from start into +-band of the step around the final value, and overshoot in %."""
    if time[0] > start or time[-1] - window <= start:
        raise MeasureError(f"record ({time[0]:g} to {time[-1]:g} s) does not span the start "
                           f"{start:g} s and a final window of {window:g} s after it")
    tail = time >= time[-1] - window
    if np.count_nonzero(tail) < 2:
        raise MeasureError("fewer than two samples in the final window")
    final = value[tail].mean()
    initial = np.interp(start, time, value)
    step = final - initial
    if step == 0 or abs(step) < 1e-6 * max(abs(final), abs(initial), 1e-3):
        raise MeasureError(f"no step: initial {initial:.6g}, final {final:.6g}")
    direction = np.sign(step)

    after = time >= start
    t, v = np.concatenate([[start], time[after]]), np.concatenate([[initial], value[after]])
    error = (v - final) / abs(step)
    outside = np.flatnonzero(np.abs(error) > band)
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError(f"signal is outside the {100 * band:g}% band at the end of the record")

    # interpolate the last entry into the band
    edge = band * np.sign(error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    entry = t[last] + fraction * (t[last + 1] - t[last])

    excursion = max(0.0, np.max(direction * (v - final)))
    return entry - start, 100.0 * excursion / abs(step), initial, final


def drift(time, value, start, span, window):
    """Mean over the final window less the mean over an equally long window ending span earlier."""
    end = time[-1]
    if end - span - window < max(start, time[0]):
        raise MeasureError(f"record ({time[0]:g} to {end:g} s) is too short for the drift check: "
                           f"it needs the drift span {span:g} s and the final window {window:g} s "
                           f"after the start {start:g} s")
    late = time >= end - window
    early = (time >= end - span - window) & (time <= end - span)
    if np.count_nonzero(late) < 2 or np.count_nonzero(early) < 2:
        raise MeasureError("fewer than two samples in a drift window")
    return value[late].mean() - value[early].mean()


def main():
    parser = argparse.ArgumentParser(description="Settling time and overshoot of a step response.")
    parser.add_argument("record", nargs="?", default="vctl.txt",
                        help="wrdata file, in $SIGNOFF_DIR unless a path (default vctl.txt)")
    parser.add_argument("--signal", default="v(vctl)", help="column to measure (default v(vctl))")
    parser.add_argument("--start", required=True, help="time of the step in s")
    parser.add_argument("--window", default="200n", help="final window in s (default 200n)")
    parser.add_argument("--band", default="2", help="settling band in %% of the step (default 2)")
    parser.add_argument("--onset", help="level in V that the signal must pass, in the step's direction")
    parser.add_argument("--swing-record", help="wrdata file of the output for the swing check")
    parser.add_argument("--swing-signal", default="v(out)", help="output column (default v(out))")
    parser.add_argument("--swing-target", help="peak-to-peak target in V over the final window")
    parser.add_argument("--swing-tolerance", default="25", help="allowed swing error in %% (default 25)")
    parser.add_argument("--error", nargs=2, metavar=("PLUS", "MINUS"),
                        help="two columns of the record whose difference must average near zero "
                             "over the final window, for example the integrator's inputs")
    parser.add_argument("--error-limit", default="5m",
                        help="largest mean error in V over the final window (default 5m)")
    parser.add_argument("--drift", action="store_true",
                        help="also measure the drift, which is the mean over the final window less "
                             "the mean over an equally long window that ends --drift-span earlier, "
                             "fail when it exceeds the band, and print it as vctl_drift_pct "
                             "(in %% of the step, positive when the signal rises)")
    parser.add_argument("--drift-span",
                        help="offset in s between the ends of the two drift windows (default 1u)")
    parser.add_argument("--figures",
                        help="comma-separated figures to print (default settle_us,overshoot_pct, "
                             "and vctl_drift_pct with --drift)")
    args = parser.parse_args()
    try:
        start, window, band = number(args.start), number(args.window), number(args.band) / 100
        span = number(args.drift_span or "1u")
        onset = None if args.onset is None else number(args.onset)
        target = None if args.swing_target is None else number(args.swing_target)
        tolerance = number(args.swing_tolerance) / 100
        error_limit = number(args.error_limit)
    except ValueError as error:
        parser.error(str(error))
    known = ["settle_us", "overshoot_pct"] + (["vctl_drift_pct"] if args.drift else [])
    wanted = known if args.figures is None else [
        name.strip() for name in args.figures.split(",") if name.strip()]
    if not wanted or set(wanted) - set(known):
        parser.error(f"--figures takes {', '.join(known)}")
    if args.drift_span is not None and not args.drift:
        parser.error("--drift-span needs --drift")
    if span <= 0:
        parser.error("--drift-span must be positive")
    if (args.swing_record is None) != (target is None):
        parser.error("--swing-record and --swing-target go together")
    if error_limit <= 0:
        parser.error("--error-limit must be positive")
    if window <= 0 or not 0 < band < 1:
        parser.error("--window must be positive and --band between 0 and 100")

    def measure():
        table = read_table(args.record, scale="time")
        time, value = table.scale, table.column(args.signal).real

        # refuse a loop that does not regulate
        if args.error is not None:
            tail = time >= time[-1] - window
            if np.count_nonzero(tail) < 2:
                raise MeasureError("fewer than two samples in the final window")
            plus, minus = (table.column(name).real for name in args.error)
            error = np.mean(plus[tail] - minus[tail])
            progress("settle", f"mean {args.error[0]} - {args.error[1]} over the final window "
                               f"{error * 1e3:.3g} mV")
            if abs(error) > error_limit:
                raise MeasureError(f"the loop does not regulate: mean error {error * 1e3:.3g} mV "
                                   f"exceeds {error_limit * 1e3:.3g} mV")

        settling, overshoot, initial, final = settle(time, value, start, window, band)
        progress("settle", f"initial {initial:.5g}, final {final:.5g}, settles {settling * 1e6:.4g} us "
                           f"after {start:g} s, overshoot {overshoot:.3g}%")

        # guards
        if onset is not None:
            later = value[time >= start]
            reached = later.max() >= onset if final > initial else later.min() <= onset
            if not reached:
                raise MeasureError(f"{args.signal} never passes the onset level {onset:g}")
        if target is not None:
            swing_table = read_table(args.swing_record, scale="time")
            tail = swing_table.scale >= swing_table.scale[-1] - window
            if np.count_nonzero(tail) < 2:
                raise MeasureError(f"{swing_table.path}: fewer than two samples in the final window")
            swing = np.ptp(swing_table.column(args.swing_signal).real[tail])
            progress("settle", f"final swing {swing:.4g} V pp against {target:.4g} V")
            if abs(swing - target) > tolerance * target:
                raise MeasureError(f"final swing {swing:.4g} V pp is off the target {target:.4g} V "
                                   f"by more than {100 * tolerance:g}%")
        if args.drift:
            change = drift(time, value, start, span, window)
            drift_pct = 100.0 * change / abs(final - initial)
            progress("settle", f"drift over the last {span * 1e6:g} us {change * 1e3:.4g} mV, "
                               f"{drift_pct:.3g}% of the step")
            if abs(drift_pct) > 100 * band:
                raise MeasureError(f"{args.signal} still drifts {drift_pct:.3g}% of the step over the "
                                   f"last {span * 1e6:g} us, beyond the {100 * band:g}% band")

        values = {"settle_us": settling * 1e6, "overshoot_pct": overshoot}
        if args.drift:
            values["vctl_drift_pct"] = drift_pct
        return [(name, values[name]) for name in wanted]

    run("settle", measure)


if __name__ == "__main__":
    main()
