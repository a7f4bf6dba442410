"""Tests of the eye measurement"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from prbs7 import BIT_RATE, LENGTH, prbs7  # noqa: E402

INTERVAL = 1.0 / BIT_RATE


def waveform(levels, first, edge=100e-12, stop=None, step=5e-12, offset=0.0, sign=1.0):
    """Held levels from time first, linear edges centred on the boundaries."""
    points_t, points_v = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        boundary = first + k * INTERVAL
        if levels[k] != levels[k - 1]:
            points_t += [boundary - edge / 2, boundary + edge / 2]
            points_v += [levels[k - 1], levels[k]]
    stop = stop or first + len(levels) * INTERVAL
    time = np.arange(0.0, stop, step)
    return time, offset + sign * np.interp(time, points_t, points_v)


def isi_levels(bits, main, post):
    previous = np.concatenate([[0], bits[:-1]])
    return main * bits + post * previous


def write(path, time, value, name="v(out)"):
    with open(path, "w") as stream:
        stream.write(f" time {name}\n")
        for t, v in zip(time, value):
            stream.write(f" {t:.8e} {v:.8e}\n")
    return path


def measure(path, *options):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "eye.py"), str(path), *options],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stderr.strip())
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {key: float(value) for key, value in figures.items()}, result.stderr


def pattern(repeats, skip=0):
    """Pattern bits from bit skip on, repeated."""
    return np.roll(np.tile(prbs7(), repeats + 1), -skip)[: repeats * LENGTH]


def test_clean_eye_full_height(tmp_path):
    print("clean NRZ, 0 to 400 mV, pattern starting at bit 37 after 3.21 ns")
    time, value = waveform(0.4 * pattern(3, 37), first=3.21e-9)
    code, figures, _ = measure(write(tmp_path / "eye.txt", time, value), "--start", "3.21n")
    assert code == 0
    assert figures["eye_mv"] == pytest.approx(400.0, abs=0.5)


def test_inverted_channel(tmp_path):
    print("inverted NRZ around 1.2 V with post-cursor ISI")
    levels = isi_levels(pattern(3, 90), 0.3, 0.1)
    time, value = waveform(levels, first=1.7e-9, offset=1.2, sign=-1.0)
    path = write(tmp_path / "eye.txt", time, value)
    code, figures, _ = measure(path, "--start", "1.7n")
    assert code == 0
    assert figures["eye_mv"] == pytest.approx(200.0, abs=0.5)
    code, figures, _ = measure(path, "--start", "1.7n", "--figure", "eye_pct")
    assert code == 0
    assert figures["eye_pct"] == pytest.approx(50.0, abs=0.2)


def test_closed_eye_is_negative(tmp_path):
    print("two post-cursors of 0.2 V behind a 0.3 V main cursor")
    bits = pattern(3, 5)
    levels = isi_levels(bits, 0.3, 0.2) + 0.2 * np.concatenate([[0, 0], bits[:-2]])
    time, value = waveform(levels, first=2e-9)
    code, figures, _ = measure(write(tmp_path / "eye.txt", time, value), "--start", "2n")
    assert code == 0
    assert figures["eye_mv"] == pytest.approx(-100.0, abs=0.5)


@pytest.mark.parametrize("early, late", [(0.05, 0.15), (0.15, 0.05)])
def test_worst_section_counts(tmp_path, early, late):
    print(f"post-cursor {early} V in the first two patterns, {late} V in the last two")
    bits = pattern(4, 11)
    half = 2 * LENGTH
    levels = np.concatenate([isi_levels(bits, 0.4, early)[:half], isi_levels(bits, 0.4, late)[half:]])
    time, value = waveform(levels, first=1e-9)
    code, figures, _ = measure(write(tmp_path / "eye.txt", time, value), "--start", "1n")
    assert code == 0
    assert figures["eye_mv"] == pytest.approx(1e3 * (0.4 - max(early, late)), abs=0.5)


def test_start_time_drops_early_bits(tmp_path):
    print("closed eye before 0.5 us, clean after")
    bits = pattern(5, 0)
    levels = np.where(np.arange(bits.size) < LENGTH, isi_levels(bits, 0.1, 0.3), 0.4 * bits)
    time, value = waveform(levels, first=0.3e-9)
    path = write(tmp_path / "eye.txt", time, value)
    code, figures, _ = measure(path, "--start", "0.5u")
    assert code == 0
    assert figures["eye_mv"] == pytest.approx(400.0, abs=0.5)
    code, figures, _ = measure(path, "--start", "0.3n")
    assert code == 0
    assert figures["eye_mv"] < 0


def test_stop_time_drops_late_bits(tmp_path):
    print("pattern ends at 0.6 us, record runs on at 0 V to 0.7 us")
    bits = pattern(4, 0)[: int(0.6e-6 / INTERVAL)]
    time, value = waveform(0.4 * bits, first=0.0, stop=0.7e-6)
    path = write(tmp_path / "eye.txt", time, value)
    code, figures, _ = measure(path, "--stop", "0.6u")
    assert code == 0 and figures["eye_mv"] == pytest.approx(400.0, abs=0.5)
    code, figures, _ = measure(path)
    assert code == 0 and figures["eye_mv"] == pytest.approx(0.0, abs=0.5)


def test_signal_dir_and_column(tmp_path, monkeypatch):
    print("file found in SIGNOFF_DIR, column chosen by name")
    time, value = waveform(0.25 * pattern(2, 60), first=0.0)
    with open(tmp_path / "chan.txt", "w") as stream:
        stream.write(" time v(vdd) v(out)\n")
        for t, v in zip(time, value):
            stream.write(f" {t:.8e} 1.8 {v:.8e}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, figures, _ = measure("chan.txt")
    assert code == 0 and figures["eye_mv"] == pytest.approx(250.0, abs=0.5)


def test_missing_file_fails(tmp_path):
    print("missing record")
    code, figures, message = measure(tmp_path / "none.txt")
    assert code != 0 and not figures and "no such file" in message


def test_garbled_file_fails(tmp_path):
    print("record cut in the middle of a line")
    time, value = waveform(0.4 * pattern(2), first=1e-9)
    path = write(tmp_path / "eye.txt", time, value)
    text = path.read_text()
    path.write_text(text[: len(text) // 2] + "\n 1.0e-6 garbage\n")
    code, figures, message = measure(path)
    assert code != 0 and not figures and "line" in message


def test_short_record_fails(tmp_path):
    print("less than one pattern")
    time, value = waveform(0.4 * pattern(1)[:100], first=1e-9)
    code, figures, _ = measure(write(tmp_path / "eye.txt", time, value))
    assert code != 0 and not figures


def test_flat_and_clock_fail(tmp_path):
    print("flat signal, then a 1010 clock")
    time = np.arange(0, 600e-9, 5e-12)
    code, figures, _ = measure(write(tmp_path / "flat.txt", time, 0.9 + 0 * time))
    assert code != 0 and not figures
    clock = np.arange(4 * LENGTH) % 2
    time, value = waveform(0.4 * clock, first=1e-9)
    code, figures, message = measure(write(tmp_path / "clock.txt", time, value))
    assert code != 0 and not figures and "PRBS7" in message


@pytest.mark.parametrize("sign, threshold, expected", [
    (1.0, 0.02, 140.0), (-1.0, 0.02, 140.0), (1.0, -0.1, -100.0), (-1.0, 0.2, -100.0)])
def test_centred_eye_about_threshold(tmp_path, sign, threshold, expected):
    print(f"differential swing -50 to +150 mV, sign {sign:+.0f}, threshold {threshold} V")
    time, value = waveform(0.2 * pattern(2, 19), first=1.1e-9, sign=sign)
    value = value - 0.05 if sign > 0 else value + 0.15
    code, figures, _ = measure(write(tmp_path / "eye.txt", time, value, name="eye"),
                               "--signal", "eye", "--start", "1.1n",
                               "--threshold", str(threshold), "--figure", "eye_centre_mv")
    assert code == 0
    assert figures["eye_centre_mv"] == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("options", [["--threshold", "0"], ["--figure", "eye_centre_mv"],
                                     ["--threshold", "zero", "--figure", "eye_centre_mv"]])
def test_threshold_options_must_agree(tmp_path, options):
    print(f"options {options}")
    time, value = waveform(0.2 * pattern(2, 0), first=0.0)
    code, figures, _ = measure(write(tmp_path / "eye.txt", time, value), *options)
    assert code != 0 and not figures


def skewed(bits, first, amplitude, edge, rise_delay=0.0, step=5e-12):
    """NRZ of +-amplitude with linear 0-100% edges of the given length, each centred on its
    bit boundary, the rising ones rise_delay later (duty-cycle distortion)."""
    points_t, points_v = [0.0], [-amplitude if bits[0] == 0 else amplitude]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            centre = first + k * INTERVAL + (rise_delay if bits[k] else 0.0)
            points_t += [centre - edge / 2, centre + edge / 2]
            points_v += [points_v[-1], amplitude if bits[k] else -amplitude]
    time = np.arange(0.0, first + len(bits) * INTERVAL, step)
    return time, np.interp(time, points_t, points_v)


def width_of(tmp_path, time, value, threshold):
    code, figures, message = measure(write(tmp_path / "eye.txt", time, value, name="eye"),
                                     "--signal", "eye", "--start", "2n", "--threshold", str(threshold),
                                     "--figure", "eye_centre_mv", "--width")
    assert code == 0, message
    return figures["eye_width_ui"], figures["eye_centre_mv"]


def test_width_of_clean_eye(tmp_path):
    print("+-100 mV, 0.4 UI edges centred on the boundaries, threshold in the middle: 1 UI")
    time, value = skewed(pattern(2, 3), 2e-9, 0.1, 0.4 * INTERVAL)
    assert width_of(tmp_path, time, value, 0.0)[0] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("edge, expected", [(0.4, 0.8), (0.8, 0.6)])
def test_width_with_threshold_off_centre(tmp_path, edge, expected):
    print(f"+-100 mV, {edge} UI edges, threshold at +50 mV: the edges cross it {edge / 4} UI "
          f"inside each boundary, so a doubled edge closes the eye twice as far")
    time, value = skewed(pattern(2, 41), 2e-9, 0.1, edge * INTERVAL)
    opening, height = width_of(tmp_path, time, value, 0.05)
    assert opening == pytest.approx(expected, abs=0.01)
    assert height == pytest.approx(100.0, abs=0.5)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_width_with_late_rising_edge(tmp_path, sign):
    print(f"rising edges 0.2 UI late, sign {sign:+.0f} (a falling edge late when inverted): 0.8 UI")
    time, value = skewed(pattern(2, 77), 2e-9, 0.1, 0.2 * INTERVAL, rise_delay=0.2 * INTERVAL)
    assert width_of(tmp_path, time, sign * value, 0.0)[0] == pytest.approx(0.8, abs=0.01)


def test_width_in_ui_at_another_rate(tmp_path):
    print("the same eye at half the bit rate, measured with --rate 311.04e6: the same width in UI")
    bits = pattern(2, 3)
    points_t, points_v = [0.0], [-0.1 if bits[0] == 0 else 0.1]
    slow = 2 * INTERVAL
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            points_t += [2e-9 + k * slow - 0.2 * slow, 2e-9 + k * slow + 0.2 * slow]
            points_v += [points_v[-1], 0.1 if bits[k] else -0.1]
    time = np.arange(0.0, 2e-9 + len(bits) * slow, 5e-12)
    value = np.interp(time, points_t, points_v)
    code, figures, _ = measure(write(tmp_path / "eye.txt", time, value, name="eye"),
                               "--signal", "eye", "--start", "2n", "--rate", "311.04e6",
                               "--threshold", "0.05", "--figure", "eye_centre_mv", "--width")
    assert code == 0 and figures["eye_width_ui"] == pytest.approx(0.8, abs=0.01)


def test_width_of_closed_eye_is_zero(tmp_path):
    print("threshold above every one: no opening")
    time, value = skewed(pattern(2, 3), 2e-9, 0.1, 0.4 * INTERVAL)
    opening, height = width_of(tmp_path, time, value, 0.15)
    assert opening == 0.0 and height < 0


def test_width_of_garbled_record_fails(tmp_path):
    print("record cut in the middle of a line, with --width")
    time, value = skewed(pattern(2, 3), 2e-9, 0.1, 0.4 * INTERVAL)
    path = write(tmp_path / "eye.txt", time, value, name="eye")
    text = path.read_text()
    path.write_text(text[: len(text) // 3] + "\n 1.0e-6 garbage\n")
    code, figures, message = measure(path, "--signal", "eye", "--start", "2n", "--threshold", "0",
                                     "--figure", "eye_centre_mv", "--width")
    assert code != 0 and not figures and "line" in message


def test_width_needs_threshold(tmp_path):
    print("--width without --threshold is refused")
    time, value = skewed(pattern(2, 3), 2e-9, 0.1, 0.4 * INTERVAL)
    code, figures, _ = measure(write(tmp_path / "eye.txt", time, value), "--width")
    assert code != 0 and not figures
