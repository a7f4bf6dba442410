"""Tests of the settling measurement"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def write(path, time, value, name="v(vctl)"):
    with open(path, "w") as stream:
        stream.write(f" time {name}\n")
        for t, v in zip(time, value):
            stream.write(f" {t:.10e} {v:.10e}\n")
    return path


def measure(path, *options):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "settle.py"), str(path), *options],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stderr.strip())
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {key: float(value) for key, value in figures.items()}, result.stderr


def pwl(points, stop=5e-6, step=1e-9):
    time = np.arange(0.0, stop + step / 2, step)
    return time, np.interp(time, *zip(*points))


def exponential_step(sign, tau=0.2e-6, start=0.5e-6):
    time = np.arange(0.0, 4e-6, 1e-9)
    return time, 0.2 + sign * np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_exponential_step(tmp_path, sign):
    print(f"first-order step of {sign:+g} V, tau 0.2 us, from 0.5 us")
    tau = 0.2e-6
    time, value = exponential_step(sign, tau)
    code, figures, _ = measure(write(tmp_path / "vctl.txt", time, value), "--start", "0.5u",
                               "--window", "0.5u")
    assert code == 0
    assert figures["settle_us"] == pytest.approx(tau * math.log(50) * 1e6, abs=2e-3)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_linear_overshoot(tmp_path, sign):
    print(f"step of {sign:+g} V with 5% overshoot decaying linearly to 2.5 us")
    time, value = pwl([(0, 0), (1e-6, 0), (1.5e-6, 1.05), (2.5e-6, 1.0), (5e-6, 1.0)])
    code, figures, _ = measure(write(tmp_path / "vctl.txt", time, sign * value), "--start", "1u")
    assert code == 0
    assert figures["settle_us"] == pytest.approx(1.1, abs=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.05, 0.08), (0.08, 0.05)])
def test_two_excursions(tmp_path, first, second):
    print(f"excursions of {first:.0%} then {second:.0%}")
    time, value = pwl([(0, 0.3), (1e-6, 0.3), (1.2e-6, 1.0), (1.5e-6, 1.0 + 0.7 * first), (2e-6, 1.0),
                       (2.5e-6, 1.0 + 0.7 * second), (3e-6, 1.0), (5e-6, 1.0)])
    code, figures, _ = measure(write(tmp_path / "vctl.txt", time, value), "--start", "1u")
    entry = 2.5 + 0.5 * (second - 0.02) / second
    assert code == 0
    assert figures["settle_us"] == pytest.approx(entry - 1.0, abs=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(100 * max(first, second), abs=1e-3)


def test_onset_guard(tmp_path):
    print("step to 1.0 V, onset levels 0.9 and 1.1 V")
    time, value = pwl([(0, 0), (1e-6, 0), (1.5e-6, 1.0), (5e-6, 1.0)])
    path = write(tmp_path / "vctl.txt", time, value)
    code, figures, _ = measure(path, "--start", "1u", "--onset", "0.9")
    assert code == 0 and figures["settle_us"] == pytest.approx(0.49, abs=1e-3)
    code, figures, message = measure(path, "--start", "1u", "--onset", "1.1")
    assert code != 0 and not figures and "onset" in message


@pytest.mark.parametrize("target, passes", [(0.125, True), (0.17, True), (0.11, False), (0.21, False)])
def test_swing_guard(tmp_path, target, passes):
    print(f"output swing 0.15 V pp against target {target} V")
    time, value = pwl([(0, 0), (1e-6, 0), (1.5e-6, 1.0), (5e-6, 1.0)])
    path = write(tmp_path / "vctl.txt", time, value)
    swing = write(tmp_path / "out.txt", time, 1.3 + 0.075 * np.sin(2 * np.pi * 1e8 * time), "v(out)")
    code, figures, _ = measure(path, "--start", "1u", "--swing-record", str(swing),
                               "--swing-target", str(target))
    assert (code == 0) == passes
    assert bool(figures) == passes


def write_columns(path, time, columns):
    names = " ".join(columns)
    with open(path, "w") as stream:
        stream.write(f" time {names}\n")
        for row in zip(time, *columns.values()):
            stream.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")
    return path


@pytest.mark.parametrize("offset, passes", [(0.002, True), (-0.002, True), (0.008, False),
                                            (-0.125, False)])
def test_error_guard(tmp_path, offset, passes):
    print(f"integrator inputs {1000 * offset:+g} mV apart on average, with a 20 mV sawtooth")
    time, value = pwl([(0, 0), (1e-6, 0), (1.5e-6, 1.0), (5e-6, 1.0)])
    ripple = 0.02 * ((time * 1e8) % 1.0 - 0.5)
    path = write_columns(tmp_path / "vctl.txt", time,
                         {"v(vctl)": value, "v(det)": 0.9 + offset + ripple, "v(ref)": 0.9 + 0 * time})
    code, figures, message = measure(path, "--start", "1u", "--error", "v(det)", "v(ref)")
    assert (code == 0) == passes
    assert bool(figures) == passes
    if not passes:
        assert "does not regulate" in message
    code, figures, _ = measure(path, "--start", "1u", "--error", "v(ref)", "v(det)")
    assert (code == 0) == passes


def test_error_guard_limit(tmp_path):
    print("8 mV of error against limits of 5 and 10 mV")
    time, value = pwl([(0, 0), (1e-6, 0), (1.5e-6, 1.0), (5e-6, 1.0)])
    path = write_columns(tmp_path / "vctl.txt", time,
                         {"v(vctl)": value, "v(det)": 0.908 + 0 * time, "v(ref)": 0.9 + 0 * time})
    code, _, _ = measure(path, "--start", "1u", "--error", "v(det)", "v(ref)", "--error-limit", "10m")
    assert code == 0
    code, _, _ = measure(path, "--start", "1u", "--error", "v(det)", "v(ref)", "--error-limit", "5m")
    assert code != 0


def test_error_guard_missing_column(tmp_path):
    print("error columns absent from the record")
    time, value = pwl([(0, 0), (1e-6, 0), (1.5e-6, 1.0), (5e-6, 1.0)])
    path = write(tmp_path / "vctl.txt", time, value)
    code, figures, message = measure(path, "--start", "1u", "--error", "v(det)", "v(ref)")
    assert code != 0 and not figures and "no column" in message


def test_figure_choice(tmp_path):
    print("settle_us alone")
    time, value = pwl([(0, 0), (1e-6, 0), (1.5e-6, 1.0), (5e-6, 1.0)])
    code, figures, _ = measure(write(tmp_path / "vctl.txt", time, value), "--start", "1u",
                               "--figures", "settle_us")
    assert code == 0 and list(figures) == ["settle_us"]


def test_unsettled_fails(tmp_path):
    print("ringing that never decays")
    time = np.arange(0.0, 5e-6, 1e-9)
    value = np.where(time > 1e-6, 1.0 + 0.1 * np.sin(2 * np.pi * 5e6 * time), 0.0)
    code, figures, _ = measure(write(tmp_path / "vctl.txt", time, value), "--start", "1u")
    assert code != 0 and not figures


def test_no_step_fails(tmp_path):
    print("flat record")
    time = np.arange(0.0, 5e-6, 1e-9)
    code, figures, message = measure(write(tmp_path / "vctl.txt", time, 0 * time + 0.4), "--start", "1u")
    assert code != 0 and not figures and "no step" in message


def test_missing_file_fails(tmp_path):
    print("missing record")
    code, figures, message = measure(tmp_path / "none.txt", "--start", "1u")
    assert code != 0 and not figures and "no such file" in message


def test_garbled_file_fails(tmp_path):
    print("header without data, then a row with a missing field")
    (tmp_path / "empty.txt").write_text(" time v(vctl)\n")
    code, figures, _ = measure(tmp_path / "empty.txt", "--start", "1u")
    assert code != 0 and not figures
    time, value = pwl([(0, 0), (1e-6, 0), (1.5e-6, 1.0), (5e-6, 1.0)])
    path = write(tmp_path / "vctl.txt", time, value)
    path.write_text(path.read_text() + " 5.1e-06\n")
    code, figures, message = measure(path, "--start", "1u")
    assert code != 0 and not figures and "fields" in message


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_drift_settled(tmp_path, sign):
    print(f"first-order step of {sign:+g} V, tau 0.2 us, from 0.5 us, with the drift guard")
    tau = 0.2e-6
    time, value = exponential_step(sign, tau)
    code, figures, message = measure(write(tmp_path / "vctl.txt", time, value), "--start", "0.5u",
                                     "--window", "0.5u", "--drift")
    assert code == 0
    assert list(figures) == ["settle_us", "overshoot_pct", "vctl_drift_pct"]
    assert figures["settle_us"] == pytest.approx(tau * math.log(50) * 1e6, abs=2e-3)
    assert figures["vctl_drift_pct"] == pytest.approx(0.0, abs=0.01)
    assert "drift over the last 1 us" in message


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_drift_creeping_tail(tmp_path, sign):
    print(f"step of {sign:+g} V that holds from 1.5 to 4 us, then creeps 5% by 5 us")
    time, value = pwl([(0, 0), (1e-6, 0), (1.5e-6, 1.0), (4e-6, 1.0), (5e-6, 1.05)])
    path = write(tmp_path / "vctl.txt", time, sign * value)

    final = 1.045

    # check that the settle figure alone misses the creep
    code, figures, _ = measure(path, "--start", "1u")
    entry = 4.0 + (final - 1.0 - 0.02 * final) / 0.05
    assert code == 0
    assert list(figures) == ["settle_us", "overshoot_pct"]
    assert figures["settle_us"] == pytest.approx(entry - 1.0, abs=1e-3)

    # check that the guard refuses it, with the drift's sign
    code, figures, message = measure(path, "--start", "1u", "--drift")
    assert code != 0 and not figures
    assert f"still drifts {100 * sign * (final - 1.0) / final:.3g}% of the step" in message


@pytest.mark.parametrize("step, creep, span", [(0.5, 1.0, "1u"), (0.5, -1.0, "1u"), (-0.5, 1.0, "1u"),
                                               (-0.5, -1.0, "1u"), (0.5, 1.0, "500n")])
def test_drift_value(tmp_path, step, creep, span):
    print(f"step of {step:+g} V from 0.3 V, then a ramp of {creep * 7.5:+g} mV/us from 2 us, "
          f"drift span {span}")
    rate = creep * 7.5e-3 / 1e-6
    time, value = pwl([(0, 0.3), (1e-6, 0.3), (1.5e-6, 0.3 + step), (2e-6, 0.3 + step),
                       (5e-6, 0.3 + step + rate * 3e-6)])
    code, figures, _ = measure(write(tmp_path / "vctl.txt", time, value), "--start", "1u",
                               "--drift", "--drift-span", span)
    final = 0.3 + step + rate * 2.9e-6
    expected = 100 * rate * {"1u": 1e-6, "500n": 0.5e-6}[span] / abs(final - 0.3)
    assert code == 0
    assert figures["vctl_drift_pct"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("stop, passes", [(1.0e-6, False), (1.35e-6, False), (1.5e-6, True)])
def test_drift_short_record(tmp_path, stop, passes):
    print(f"settled step at 0.2 us in a record to {stop * 1e6:g} us, drift span 1 us and window 0.2 us")
    time, value = pwl([(0, 0), (0.2e-6, 0), (0.3e-6, 1.0), (stop, 1.0)], stop=stop)
    path = write(tmp_path / "vctl.txt", time, value)
    code, figures, message = measure(path, "--start", "200n", "--drift")
    assert (code == 0) == passes
    assert bool(figures) == passes
    if not passes:
        assert "too short for the drift check" in message
        code, _, _ = measure(path, "--start", "200n")
        assert code == 0


@pytest.mark.parametrize("options", [["--drift-span", "1u"], ["--drift", "--drift-span", "0"],
                                     ["--drift", "--drift-span", "1x"],
                                     ["--figures", "vctl_drift_pct"]])
def test_drift_bad_options(tmp_path, options):
    print(f"options {' '.join(options)}")
    time, value = pwl([(0, 0), (1e-6, 0), (1.5e-6, 1.0), (5e-6, 1.0)])
    code, figures, _ = measure(write(tmp_path / "vctl.txt", time, value), "--start", "1u", *options)
    assert code != 0 and not figures
