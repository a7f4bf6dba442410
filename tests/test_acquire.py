"""Tests of the slicing reference's acquisition times"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from prbs7 import BIT_RATE, prbs7  # noqa: E402

INTERVAL = 1.0 / BIT_RATE
STOP = 14e-6


def level(times, first, levels):
    """Piecewise-constant NRZ of +-1 from time first, one bit a level."""
    index = np.clip(np.floor((times - first) / INTERVAL).astype(int), 0, len(levels) - 1)
    return np.where(times < first, -1.0, levels[index])


def synthetic(tau=1e-6, small=0.04, large=0.13, overload=(4e-6, 8e-6)):
    """OUT: PRBS7 of +-small about 1.2 V, +-large about 1.1 V during the overload. OUTREF
    starts 30 mV low at the end of the ramp (1 us) and follows each mean with time constant
    tau."""
    bits = 2.0 * np.tile(prbs7(), int(STOP / INTERVAL / 127) + 2) - 1
    edges = 50e-9 + np.arange(1, int((STOP - 50e-9) / INTERVAL)) * INTERVAL
    times = np.union1d(np.concatenate([edges - 1e-12, edges + 1e-12]), np.arange(0, STOP, 10e-9))
    start, stop = overload
    during = (times >= start) & (times < stop)
    swing = np.where(during, large, small)
    # a period of PRBS7 has one more one than zeros: centre its mean on 1.2 V and 1.1 V
    out = np.where(during, 1.1, 1.2) + swing * (level(times, 50e-9, bits) - 1 / 127)
    reference = np.full(times.size, 1.17)
    after = times >= 1e-6
    reference[after] = 1.2 - 0.03 * np.exp(-(times[after] - 1e-6) / tau)
    on = times >= start
    reference[on] = 1.1 + (reference[np.searchsorted(times, start)] - 1.1) * np.exp(-(times[on] - start) / tau)
    off = times >= stop
    reference[off] = 1.2 + (reference[np.searchsorted(times, stop) - 1] - 1.2) * np.exp(-(times[off] - stop) / tau)
    return times, out, reference


def write(path, times, out, reference):
    with open(path, "w") as stream:
        stream.write(" time v(out) v(outref)\n")
        for t, o, r in zip(times, out, reference):
            stream.write(f" {t:.10e} {o:.8e} {r:.8e}\n")
    return path


def lit(tau=1e-6, small=0.04, sign=1.0, light=4e-6, stop=9e-6):
    """OUT: dark at 1.2 V, then PRBS7 of +-small from light, its mean sign * small away from the
    dark level. OUTREF sits on the dark level and follows the new mean with time constant tau."""
    bits = 2.0 * np.tile(prbs7(), int((stop - light) / INTERVAL / 127) + 2) - 1
    edges = light + np.arange(0, int((stop - light) / INTERVAL)) * INTERVAL
    times = np.union1d(np.concatenate([edges - 1e-12, edges + 1e-12]), np.arange(0, stop, 10e-9))
    centre = 1.2 + sign * small
    out = np.where(times < light, 1.2, centre + small * (level(times, light, bits) - 1 / 127))
    reference = np.where(times < light, 1.2, centre - sign * small * np.exp(-(times - light) / tau))
    return times, out, reference


def measure(path, *options, case=("--ramp-end", "1u", "--overload", "4u", "8u")):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "acquire.py"), str(path),
                             *case, *options],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stderr.strip())
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {key: float(value) for key, value in figures.items()}, result.stderr


@pytest.mark.parametrize("tau", [0.5e-6, 1e-6])
def test_known_exponentials(tmp_path, tau):
    print(f"OUTREF follows with {tau * 1e6} us: 30 mV into 4 mV, 100 mV into 13 mV and 100 mV into 4 mV")
    code, figures, _ = measure(write(tmp_path / "acq.txt", *synthetic(tau=tau)))
    assert code == 0
    assert figures["half_swing_mv"] == pytest.approx(40.0, abs=0.5)
    assert figures["half_swing_overload_mv"] == pytest.approx(130.0, abs=1.5)
    assert figures["acq_powerup_us"] == pytest.approx(tau * 1e6 * np.log(30 / 4), rel=0.03)
    assert figures["acq_overload_us"] == pytest.approx(tau * 1e6 * np.log(100 / 13), rel=0.03)
    assert figures["acq_recover_us"] == pytest.approx(tau * 1e6 * np.log(100 / 4), rel=0.03)


def test_unsettled_segment_fails(tmp_path):
    print("OUTREF with a 3 us time constant has not reached OUT's mean when the overload comes")
    code, figures, message = measure(write(tmp_path / "acq.txt", *synthetic(tau=3e-6)))
    assert code != 0 and not figures and "too short" in message


def test_garbled_record_fails(tmp_path):
    print("record cut in the middle of a line")
    path = write(tmp_path / "acq.txt", *synthetic())
    text = path.read_text()
    path.write_text(text[: len(text) // 2] + "\n 1.0e-6 garbage\n")
    code, figures, message = measure(path)
    assert code != 0 and not figures and "line" in message


@pytest.mark.parametrize("tau", [0.5e-6, 1e-6])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_light_from_darkness(tmp_path, tau, sign):
    print(f"light at 4 us moves OUT's mean {'up' if sign > 0 else 'down'} by 40 mV, "
          f"OUTREF follows with {tau * 1e6} us into 4 mV")
    path = write(tmp_path / "dark.txt", *lit(tau=tau, sign=sign))
    code, figures, _ = measure(path, case=("--light", "4u"))
    assert code == 0
    assert figures["half_swing_mv"] == pytest.approx(40.0, abs=0.5)
    assert figures["acq_dark_us"] == pytest.approx(tau * 1e6 * np.log(10), rel=0.03)


@pytest.mark.parametrize("given, words", [("5u", "already swings"), ("3u", "swings only")])
def test_light_at_wrong_time_fails(tmp_path, given, words):
    print(f"light at 4 us, given as {given}")
    path = write(tmp_path / "dark.txt", *lit())
    code, figures, message = measure(path, case=("--light", given))
    assert code != 0 and not figures and words in message


def test_light_without_outref_fails(tmp_path):
    print("record of the light with no v(outref) column, then --light given with --ramp-end")
    times, out, _ = lit()
    path = tmp_path / "dark.txt"
    path.write_text(" time v(out)\n" + "".join(f" {t:.10e} {o:.8e}\n" for t, o in zip(times, out)))
    code, figures, message = measure(path, case=("--light", "4u"))
    assert code != 0 and not figures and "no column v(outref)" in message
    code, figures, message = measure(write(path, *lit()), case=("--ramp-end", "1u", "--light", "4u"))
    assert code == 2 and not figures and "--ramp-end" in message
