"""Tests of the THD measurement"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 100e6


def write(path, time, value, name="v(out)"):
    with open(path, "w") as stream:
        stream.write(f" time {name}\n")
        for t, v in zip(time, value):
            stream.write(f" {t:.12e} {v:.12e}\n")
    return path


def measure(path, *options):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "thd.py"), str(path), *options],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stderr.strip())
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {key: float(value) for key, value in figures.items()}, result.stderr


def uneven_time(stop, step=10e-12, seed=3):
    """Time points with jittered spacing, as a variable-step transient gives."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(1.2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def tone(time, components, offset=1.3):
    return offset + sum(amplitude * np.cos(2 * np.pi * order * FREQUENCY * time + phase)
                        for order, amplitude, phase in components)


def test_known_harmonics(tmp_path):
    print("0.1 V fundamental with 3% second and 4% third: 5% THD")
    time = uneven_time(103e-9)
    value = tone(time, [(1, 0.1, 0.3), (2, 0.003, 1.1), (3, 0.004, -0.7)])
    code, figures, _ = measure(write(tmp_path / "out.txt", time, value))
    assert code == 0
    assert figures["thd_pct"] == pytest.approx(5.0, abs=0.01)


def test_high_harmonics_count(tmp_path):
    print("ninth harmonic at 2% counts, tenth at 5% does not")
    time = uneven_time(50e-9, step=2e-12)
    value = tone(time, [(1, 0.1, 0.0), (9, 0.002, 0.5), (10, 0.005, 0.2)])
    code, figures, _ = measure(write(tmp_path / "out.txt", time, value))
    assert code == 0
    assert figures["thd_pct"] == pytest.approx(2.0, abs=0.02)


def test_only_the_last_periods(tmp_path):
    print("distorted start, clean last 4 periods, then 8 periods")
    time = uneven_time(200e-9)
    clean = tone(time, [(1, 0.1, 0.0), (3, 0.001, 0.0)])
    value = np.where(time < 150e-9, tone(time, [(1, 0.1, 0.0), (2, 0.03, 0.0)]), clean)
    path = write(tmp_path / "out.txt", time, value)
    code, figures, _ = measure(path)
    assert code == 0 and figures["thd_pct"] == pytest.approx(1.0, abs=0.01)
    code, figures, _ = measure(path, "--periods", "8")
    assert code == 0 and figures["thd_pct"] > 5


def test_clean_sine_reads_near_zero(tmp_path):
    print("pure sine")
    time = uneven_time(60e-9)
    code, figures, _ = measure(write(tmp_path / "out.txt", time, tone(time, [(1, 0.2, 0.4)])))
    assert code == 0 and figures["thd_pct"] < 0.01


def test_short_record_fails(tmp_path):
    print("three periods for a four-period measurement")
    time = uneven_time(30e-9)
    code, figures, message = measure(write(tmp_path / "out.txt", time, tone(time, [(1, 0.1, 0)])))
    assert code != 0 and not figures and "shorter" in message


def test_coarse_record_fails(tmp_path):
    print("ten samples a period")
    time = np.arange(0, 60e-9, 1e-9)
    code, figures, _ = measure(write(tmp_path / "out.txt", time, tone(time, [(1, 0.1, 0)])))
    assert code != 0 and not figures


def test_no_fundamental_fails(tmp_path):
    print("DC only")
    time = uneven_time(60e-9)
    code, figures, _ = measure(write(tmp_path / "out.txt", time, 0 * time + 1.3))
    assert code != 0 and not figures


def test_missing_file_fails(tmp_path):
    print("missing record")
    code, figures, message = measure(tmp_path / "none.txt")
    assert code != 0 and not figures and "no such file" in message


def test_garbled_file_fails(tmp_path):
    print("a nan in the record, then a header without wr_vecnames")
    time = uneven_time(60e-9)
    value = tone(time, [(1, 0.1, 0)])
    value[100] = np.nan
    code, figures, _ = measure(write(tmp_path / "out.txt", time, value))
    assert code != 0 and not figures
    path = tmp_path / "plain.txt"
    path.write_text("".join(f" {t:.6e} {v:.6e}\n" for t, v in zip(time, tone(time, [(1, 0.1, 0)]))))
    code, figures, message = measure(path)
    assert code != 0 and not figures and "header" in message
