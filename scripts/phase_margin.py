#!/usr/bin/env python3
"""Loop phase margin by Tian's method

T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2)), with the voltage probe Vprobe X Y and the current
probe Iprobe 0 X at the break point; run 1 has ac 1 on Vprobe, run 2 ac 1 on Iprobe, v is v(X) and i is
i(Vprobe) in each run. For any linear network whose break point has impedance matrix Z (port 1 on
the Y side, port 2 on X) this is T = -(Z12 + Z21) / (Z11 + Z22), which is the return ratio of a
unilateral loop and is positive at low frequency for negative feedback.
"""

import argparse

import numpy as np

from wrdata import MeasureError, number, progress, read_table, run


def tian(v1, i1, v2, i2):
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def crossings(frequency, gain):
    """Phase margin in degrees at every unity crossing of the loop gain."""
    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    logf = np.log(frequency)
    found = []
    for k in np.flatnonzero(magnitude[:-1] * magnitude[1:] <= 0):
        if magnitude[k] == magnitude[k + 1]:
            continue
        fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        found.append((float(np.exp(logf[k] + fraction * (logf[k + 1] - logf[k]))),
                      180.0 + phase[k] + fraction * (phase[k + 1] - phase[k])))
    return sorted(set(found))


def response(frequency, magnitude, reference, min_bandwidth):
    """Peaking in dB over the reference frequency's value and the -3 dB bandwidth above it."""
    if not frequency[0] <= reference <= frequency[-1]:
        raise MeasureError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz misses {reference:g} Hz")
    logf = np.log(frequency)
    level = np.exp(np.interp(np.log(reference), logf, np.log(magnitude)))
    above = frequency >= reference
    peaking = 20.0 * np.log10(magnitude[above].max() / level)
    low = np.flatnonzero(above & (magnitude < level / np.sqrt(2.0)))
    if low.size == 0:
        if frequency[-1] < min_bandwidth:
            raise MeasureError(f"sweep ends at {frequency[-1]:g} Hz, below the bandwidth limit")
        return peaking, float(frequency[-1])
    k = low[0]
    target = np.log(level / np.sqrt(2.0))
    fraction = (np.log(magnitude[k - 1]) - target) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    return peaking, float(np.exp(logf[k - 1] + fraction * (logf[k] - logf[k - 1])))


def main():
    parser = argparse.ArgumentParser(description="Least loop phase margin over several AGC states.")
    parser.add_argument("--state", nargs=3, action="append", default=[],
                        metavar=("VOLTAGE_RUN", "CURRENT_RUN", "RESPONSE"),
                        help="wrdata files of one state: the .ac with the voltage probe on, the .ac with "
                             "the current probe on, and the closed-loop .ac of the output")
    parser.add_argument("--series", nargs=3, metavar=("VOLTAGE_PATTERN", "CURRENT_PATTERN", "COUNT"),
                        help="states 0 to COUNT-1 after any --state, with {} in each pattern for the "
                             "state's number; the current run also holds the output")
    parser.add_argument("--ratio", action="store_true",
                        help="also print loop_gain_ratio, the largest low-frequency loop gain over "
                             "the first state's (the idle state)")
    parser.add_argument("--node", default="v(x)", help="voltage at the probe node (default v(x))")
    parser.add_argument("--probe", default="i(vprobe)",
                        help="current through the voltage probe (default i(vprobe))")
    parser.add_argument("--output", default="v(out)", help="output column (default v(out))")
    parser.add_argument("--reference", default="10meg", help="mid-band frequency (default 10meg)")
    parser.add_argument("--max-peaking", default="0.7", help="peaking limit in dB (default 0.7)")
    parser.add_argument("--min-bandwidth", default="300meg", help="bandwidth limit (default 300meg)")
    args = parser.parse_args()
    try:
        reference, max_peaking = number(args.reference), number(args.max_peaking)
        min_bandwidth = number(args.min_bandwidth)
    except ValueError as error:
        parser.error(str(error))
    states = list(args.state)
    if args.series:
        voltage_pattern, current_pattern, count = args.series
        if "{}" not in voltage_pattern or "{}" not in current_pattern:
            parser.error("--series patterns need {} for the state's number")
        if not count.isdigit() or int(count) < 1:
            parser.error("--series needs a positive count")
        states += [(voltage_pattern.format(k), current_pattern.format(k), current_pattern.format(k))
                   for k in range(int(count))]
    if not states:
        parser.error("give at least one --state or a --series")
    if args.ratio and len(states) < 2:
        parser.error("--ratio needs the idle state and at least one more")

    def measure():
        margins, low = [], []
        for count, (voltage_run, current_run, closed_run) in enumerate(states):
            first = read_table(voltage_run, scale="frequency")
            second = read_table(current_run, scale="frequency")
            if first.scale.shape != second.scale.shape or not np.allclose(first.scale, second.scale,
                                                                            rtol=1e-9):
                raise MeasureError(f"{first.path} and {second.path} have different frequencies")
            if first.scale[0] <= 0:
                raise MeasureError(f"{first.path}: frequencies must be positive")
            columns = [first.column(args.node), first.column(args.probe),
                       second.column(args.node), second.column(args.probe)]
            if any(not np.iscomplexobj(column) for column in columns):
                raise MeasureError(f"state {count}: {args.node} and {args.probe} must be complex "
                                   "(real and imaginary columns)")
            gain = tian(*columns)
            if low and not np.isclose(first.scale[0], low[0][0], rtol=1e-9):
                raise MeasureError(f"state {count} starts at {first.scale[0]:g} Hz, state 0 at "
                                   f"{low[0][0]:g} Hz")
            low.append((first.scale[0], abs(gain[0])))
            found = crossings(first.scale, gain)
            if not found:
                raise MeasureError(f"state {count}: loop gain never crosses unity "
                                   f"(|T| from {abs(gain).min():.3g} to {abs(gain).max():.3g})")
            worst = min(margin for _, margin in found)
            text = ", ".join(f"{margin:.2f} deg at {freq / 1e6:.4g} MHz" for freq, margin in found)
            progress("phase_margin", f"state {count}: low-frequency loop gain {abs(gain[0]):.4g} "
                                     f"({abs(gain[0]) / low[0][1]:.3g} x idle), {text}")

            # closed-loop guard
            closed = read_table(closed_run, scale="frequency")
            peaking, bandwidth = response(closed.scale, np.abs(closed.column(args.output)), reference,
                                          min_bandwidth)
            progress("phase_margin", f"state {count}: peaking {peaking:.3g} dB, bandwidth "
                                     f"{bandwidth / 1e6:.4g} MHz")
            if peaking > max_peaking:
                raise MeasureError(f"state {count}: response peaks {peaking:.3g} dB above its "
                                   f"{reference:g} Hz value (limit {max_peaking:g} dB)")
            if bandwidth < min_bandwidth:
                raise MeasureError(f"state {count}: bandwidth {bandwidth / 1e6:.4g} MHz is below "
                                   f"{min_bandwidth / 1e6:g} MHz")
            margins.append(worst)
        worst_state = int(np.argmin(margins))
        progress("phase_margin", f"least margin {margins[worst_state]:.2f} deg in state {worst_state}")
        figures = [("pm_deg", min(margins))]
        if args.ratio:
            ratios = [gain / low[0][1] for _, gain in low]
            highest = int(np.argmax(ratios))
            progress("phase_margin", f"highest low-frequency loop gain {ratios[highest]:.3g} x idle "
                                     f"in state {highest}, at {low[0][0]:g} Hz")
            figures.append(("loop_gain_ratio", max(ratios)))
        return figures

    run("phase_margin", measure)


if __name__ == "__main__":
    main()
