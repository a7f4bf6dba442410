"""Tests of the margin after consecutive identical digits"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from prbs7 import BIT_RATE, LENGTH, sequence  # noqa: E402

INTERVAL = 1.0 / BIT_RATE
START = 50e-9
RUN_AT = 2 * LENGTH


def record(levels, delay=0.3e-9, edge=0.3 * INTERVAL, step=10e-12):
    """Bit levels from START plus a delay, with linear edges centred on the boundaries."""
    times, values = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        boundary = START + delay + k * INTERVAL
        times += [boundary - edge / 2, boundary + edge / 2]
        values += [levels[k - 1], levels[k]]
    time = np.arange(0.0, START + delay + len(levels) * INTERVAL, step)
    return time, np.interp(time, times, values)


def run_bits():
    return sequence(3, 72, RUN_AT)


def drooped(amplitude=0.1, droop=0.2):
    """+-amplitude, the run's ones sagging linearly to (1 - droop) of it at the run's last one."""
    bits = run_bits()
    levels = amplitude * (2.0 * bits - 1)
    levels[RUN_AT:RUN_AT + 72] *= 1 - droop * (np.arange(72) + 1) / 72
    return levels


def write(path, time, columns):
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" time " + " ".join(names) + "\n")
        for k, t in enumerate(time):
            stream.write(f" {t:.8e} " + " ".join(f"{columns[n][k]:.8e}" for n in names) + "\n")
    return path


def measure(path, *options, run_at=RUN_AT):
    command = [sys.executable, str(ROOT / "scripts" / "cid.py"), str(path), "--start", "50n",
               "--window", "100n", "--repeats", "3", "--run", "72", "--run-at", str(run_at), *options]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(result.stderr.strip())
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {key: float(value) for key, value in figures.items()}, result.stderr


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_droop_of_a_fifth(tmp_path, sign):
    print(f"the run's last one at 80% of the swing, sign {sign:+.0f}: 80% of the margin")
    time, value = record(drooped())
    code, figures, _ = measure(write(tmp_path / "cid.txt", time, {"eye": sign * value}),
                               "--signal", "eye")
    assert code == 0
    assert figures["cid_without_mv"] == pytest.approx(100.0, abs=0.5)
    assert figures["cid_margin_pct"] == pytest.approx(80.0, abs=0.5)


def test_no_droop_keeps_the_margin(tmp_path):
    print("a clean run: 100%")
    time, value = record(drooped(droop=0.0))
    code, figures, _ = measure(write(tmp_path / "cid.txt", time, {"eye": value}), "--signal", "eye")
    assert code == 0 and figures["cid_margin_pct"] == pytest.approx(100.0, abs=0.5)


def test_reference_that_follows_the_run(tmp_path):
    print("OUT clean about 1.2 V, OUTREF rising 10 mV over the ones: 90%, all of it the reference's")
    bits = run_bits()
    time, out = record(1.2 + 0.1 * (2.0 * bits - 1))
    rise = np.zeros(bits.size)
    rise[RUN_AT:RUN_AT + 72] = 0.01 * (np.arange(72) + 1) / 72
    rise[RUN_AT + 72:] = 0.01 * np.exp(-(np.arange(bits.size - RUN_AT - 72) + 1) / 40.0)
    _, reference = record(1.2 + rise, edge=INTERVAL)
    code, figures, _ = measure(write(tmp_path / "cid.txt", time, {"v(out)": out, "v(outref)": reference}),
                               "--signal", "v(out)", "--reference", "v(outref)", "--prefix", "slicer")
    assert code == 0
    assert figures["slicer_margin_pct"] == pytest.approx(90.0, abs=0.5)
    assert figures["slicer_reference_pct"] == pytest.approx(10.0, abs=0.5)


def test_run_in_the_wrong_place_fails_the_row(tmp_path):
    print("the run told 40 bits late, then 40 bits early: no figure, or a negative one")
    time, value = record(drooped(droop=0.0))
    path = write(tmp_path / "cid.txt", time, {"eye": value})
    code, figures, message = measure(path, "--signal", "eye", run_at=RUN_AT + 40)
    assert code != 0 and not figures and "closed" in message
    code, figures, _ = measure(path, "--signal", "eye", run_at=RUN_AT - 40)
    assert code == 0 and figures["cid_margin_pct"] < 0


def test_record_cut_inside_the_run_fails(tmp_path):
    print("record ends half way through the zeros")
    time, value = record(drooped())
    keep = time < START + (RUN_AT + 108) * INTERVAL
    code, figures, message = measure(write(tmp_path / "cid.txt", time[keep], {"eye": value[keep]}),
                                     "--signal", "eye")
    assert code != 0 and not figures and "ends before the end of the run" in message


def test_closed_eye_without_the_run_fails(tmp_path):
    print("threshold above the ones")
    time, value = record(drooped())
    code, figures, message = measure(write(tmp_path / "cid.txt", time, {"eye": value}),
                                     "--signal", "eye", "--threshold", "0.2")
    assert code != 0 and not figures and "closed" in message


def test_garbled_record_fails(tmp_path):
    print("record cut in the middle of a line")
    time, value = record(drooped())
    path = write(tmp_path / "cid.txt", time, {"eye": value})
    text = path.read_text()
    path.write_text(text[: len(text) // 2] + "\n 1.0e-6 garbage\n")
    code, figures, message = measure(path, "--signal", "eye")
    assert code != 0 and not figures and "line" in message
