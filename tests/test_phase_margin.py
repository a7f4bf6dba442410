"""Tests of the phase-margin measurement"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from phase_margin import tian  # noqa: E402

FREQUENCY = np.logspace(4, 10, 1201) * 1.0007


def write_ac(path, frequency, columns):
    """wrdata layout of an .ac: each complex vector as a real and an imaginary column."""
    names = ["frequency"]
    data = [frequency]
    for name, value in columns.items():
        value = np.asarray(value)
        if np.iscomplexobj(value):
            names += [name, name]
            data += [value.real, value.imag]
        else:
            names.append(name)
            data.append(value)
    with open(path, "w") as stream:
        stream.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in zip(*data):
            stream.write(" " + " ".join(f"{item:.10e}" for item in row) + "\n")
    return path


def probe_runs(z11, z12, z21, z22):
    """Solve the break point: port 1 on the Y side, port 2 on the probe node X."""
    results = []
    for source, injection in ((1.0, 0.0), (0.0, 1.0)):
        voltage, current = [], []
        for a11, a12, a21, a22 in np.broadcast(z11, z12, z21, z22):
            # unknowns v_y, v_x, i(Vprobe) from X to Y
            matrix = np.array([[1, 0, -(a11 - a12)], [0, 1, -(a21 - a22)], [-1, 1, 0]], dtype=complex)
            solution = np.linalg.solve(matrix, [a12 * injection, a22 * injection, source])
            voltage.append(solution[1])
            current.append(solution[2])
        results += [np.array(voltage), np.array(current)]
    return results


def write_state(folder, name, gain, frequency=FREQUENCY, response=None):
    """Probe runs of a loop with loop gain T, built as Z11 = Z22 = 1, Z21 = 0.2, Z12 = -2 T - 0.2."""
    v1, i1, v2, i2 = probe_runs(1.0, -2.0 * gain - 0.2, 0.2, 1.0)
    first = write_ac(folder / f"{name}_v.txt", frequency, {"v(x)": v1, "i(vprobe)": i1})
    second = write_ac(folder / f"{name}_i.txt", frequency, {"v(x)": v2, "i(vprobe)": i2})
    if response is None:
        response = 1.0 / (1.0 + 1j * frequency / 1e9)
    closed = write_ac(folder / f"{name}_zt.txt", frequency, {"v(out)": response})
    return [str(first), str(second), str(closed)]


def two_pole(gain, pole1, pole2, frequency=FREQUENCY):
    return gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def two_pole_margin(gain, pole1, pole2):
    crossing = brentq(lambda f: abs(two_pole(gain, pole1, pole2, f)) - 1.0, 1.0, 1e12)
    return 180.0 - np.degrees(np.arctan(crossing / pole1) + np.arctan(crossing / pole2))


def measure(*arguments):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "phase_margin.py"), *arguments],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stderr.strip())
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {key: float(value) for key, value in figures.items()}, result.stderr


def test_formula_on_bilateral_networks():
    print("random bilateral break points: T = -(Z12 + Z21) / (Z11 + Z22)")
    generator = np.random.default_rng(7)
    for _ in range(20):
        z11, z12, z21, z22 = generator.normal(size=4) + 1j * generator.normal(size=4)
        v1, i1, v2, i2 = probe_runs(z11, z12, z21, z22)
        assert tian(v1, i1, v2, i2)[0] == pytest.approx(-(z12 + z21) / (z11 + z22), rel=1e-9)


def test_formula_gives_return_ratio():
    print("unilateral loop loaded on both sides: T = gain * Zx / (Zy + Zx)")
    gain, side_y, side_x = -40.0 + 3.0j, 2.0 - 1.0j, 5.0 + 0.5j
    v1, i1, v2, i2 = probe_runs(side_y, gain * side_x, 0.0, side_x)
    assert tian(v1, i1, v2, i2)[0] == pytest.approx(-gain * side_x / (side_y + side_x), rel=1e-9)


def test_two_pole_margin(tmp_path):
    print("synthetic two-pole loop, 1000 x, poles at 1 MHz and 200 MHz")
    expected = two_pole_margin(1000, 1e6, 200e6)
    code, figures, _ = measure("--state", *write_state(tmp_path, "a", two_pole(1000, 1e6, 200e6)))
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("first, second", [(70.0, 40.0), (40.0, 70.0)])
def test_worst_crossing(tmp_path, first, second):
    print(f"loop gain crossing up at 100 kHz ({first} deg) and down at 464 MHz ({second} deg)")
    logf = np.log10(FREQUENCY)
    magnitude = 10 ** np.interp(logf, [4, 6, 8, 10], [-1, 1, 1, -2])
    crossings = [5.0, 8 + 2 / 3]
    phase = np.interp(logf, crossings, [first - 180.0, second - 180.0])
    gain = magnitude * np.exp(1j * np.radians(phase))
    code, figures, message = measure("--state", *write_state(tmp_path, "a", gain))
    assert code == 0 and message.count(" deg at ") == 2
    assert figures["pm_deg"] == pytest.approx(min(first, second), abs=0.2)


@pytest.mark.parametrize("order", [(30e6, 300e6), (300e6, 30e6)])
def test_worst_state(tmp_path, order):
    print(f"two AGC states with second poles at {order[0]:g} and {order[1]:g} Hz")
    arguments = []
    for count, pole in enumerate(order):
        arguments += ["--state", *write_state(tmp_path, f"s{count}", two_pole(300, 2e6, pole))]
    code, figures, _ = measure(*arguments)
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(two_pole_margin(300, 2e6, 30e6), abs=0.1)


@pytest.mark.parametrize("quality, pole, passes", [(0.8, None, True), (1.0, None, False),
                                                   (None, 350e6, True), (None, 250e6, False)])
def test_response_guard(tmp_path, quality, pole, passes):
    print(f"closed loop with Q {quality} or a pole at {pole} Hz")
    if quality:
        ratio = FREQUENCY / 1e9
        response = 1.0 / (1 - ratio ** 2 + 1j * ratio / quality)
    else:
        response = 1.0 / (1.0 + 1j * FREQUENCY / pole)
    code, figures, _ = measure("--state", *write_state(tmp_path, "a", two_pole(100, 1e6, 500e6),
                                                       response=np.abs(response)))
    assert (code == 0) == passes
    assert bool(figures) == passes


@pytest.mark.parametrize("gain", [0.5, 1e6])
def test_no_unity_crossing_fails(tmp_path, gain):
    print(f"flat loop gain of {gain}")
    code, figures, message = measure("--state", *write_state(tmp_path, "a", gain + 0 * FREQUENCY))
    assert code != 0 and not figures and "unity" in message


def test_ngspice_two_pole_loop(tmp_path):
    print("ngspice .ac of a loaded two-pole loop of ideal elements")
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "loop.sp").write_text("""two-pole loop
G1 n1 0 x 0 20m
R1 n1 0 10k
C1 n1 0 3.1831p
E2 n2 0 n1 0 1
R2 n2 y 1k
C2 y 0 212.21f
Rx x 0 3k
Vprobe x y dc 0 ac 1
Iprobe 0 x dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
ac dec 100 1e5 1e10
wrdata tian_v.txt v(x) i(vprobe)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 100 1e5 1e10
wrdata tian_i.txt v(x) i(vprobe) v(n1)
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    # loop gain 200 x 3k / 4k with poles at 1 / (2 pi 10k C1) and 1 / (2 pi 750 C2)
    expected = two_pole_margin(150.0, 1 / (2 * np.pi * 10e3 * 3.1831e-12),
                               1 / (2 * np.pi * 750 * 212.21e-15))
    code, figures, _ = measure("--state", str(tmp_path / "tian_v.txt"), str(tmp_path / "tian_i.txt"),
                               str(tmp_path / "tian_i.txt"), "--output", "v(n1)")
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(expected, abs=1.0)
    print(f"pm {figures['pm_deg']:.3f} deg against {expected:.3f} deg")


def test_missing_file_fails(tmp_path):
    print("current run missing")
    files = write_state(tmp_path, "a", two_pole(100, 1e6, 500e6))
    Path(files[1]).unlink()
    code, figures, message = measure("--state", *files)
    assert code != 0 and not figures and "no such file" in message


def test_garbled_files_fail(tmp_path):
    print("probe current written as magnitude only, then a truncated row")
    files = write_state(tmp_path, "a", two_pole(100, 1e6, 500e6))
    v2, i2 = probe_runs(1.0, -2.0 * two_pole(100, 1e6, 500e6) - 0.2, 0.2, 1.0)[2:]
    write_ac(Path(files[1]), FREQUENCY, {"v(x)": v2, "i(vprobe)": np.abs(i2)})
    code, figures, message = measure("--state", *files)
    assert code != 0 and not figures and "complex" in message
    files = write_state(tmp_path, "b", two_pole(100, 1e6, 500e6))
    text = Path(files[0]).read_text()
    Path(files[0]).write_text(text[: len(text) - 30] + "\n")
    code, figures, _ = measure("--state", *files)
    assert code != 0 and not figures


def write_series_state(folder, count, gain):
    """Probe runs of one state as the loop bench writes them: the output rides in the current run."""
    v1, i1, v2, i2 = probe_runs(1.0, -2.0 * gain - 0.2, 0.2, 1.0)
    response = 1.0 / (1.0 + 1j * FREQUENCY / 1e9)
    write_ac(folder / f"tian_v{count}.txt", FREQUENCY, {"v(x)": v1, "i(vprobe)": i1})
    write_ac(folder / f"tian_i{count}.txt", FREQUENCY, {"v(x)": v2, "i(vprobe)": i2, "v(out)": response})


@pytest.mark.parametrize("gains", [(100, 250, 50), (100, 50, 250)])
def test_loop_gain_ratio(tmp_path, gains):
    print(f"idle loop gain {gains[0]}, then {gains[1]} and {gains[2]}")
    for count, gain in enumerate(gains):
        write_series_state(tmp_path, count, two_pole(gain, 2e6, 500e6))
    code, figures, message = measure("--series", str(tmp_path / "tian_v{}.txt"),
                                     str(tmp_path / "tian_i{}.txt"), "3", "--ratio")
    assert code == 0, message
    assert figures["loop_gain_ratio"] == pytest.approx(2.5, rel=1e-3)
    expected = min(two_pole_margin(gain, 2e6, 500e6) for gain in gains)
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.1)


def test_ratio_below_idle(tmp_path):
    print("loop gain falling from its idle value in every state")
    for count, gain in enumerate((200, 150, 20)):
        write_series_state(tmp_path, count, two_pole(gain, 2e6, 500e6))
    code, figures, _ = measure("--series", str(tmp_path / "tian_v{}.txt"),
                               str(tmp_path / "tian_i{}.txt"), "3", "--ratio")
    assert code == 0
    assert figures["loop_gain_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_series_matches_states(tmp_path):
    print("two states given as a series and as --state triples")
    for count, gain in enumerate((300, 80)):
        write_series_state(tmp_path, count, two_pole(gain, 2e6, 300e6))
    _, series, _ = measure("--series", str(tmp_path / "tian_v{}.txt"), str(tmp_path / "tian_i{}.txt"), "2")
    triples = []
    for count in range(2):
        triples += ["--state", str(tmp_path / f"tian_v{count}.txt"), str(tmp_path / f"tian_i{count}.txt"),
                    str(tmp_path / f"tian_i{count}.txt")]
    _, states, _ = measure(*triples)
    assert series["pm_deg"] == pytest.approx(states["pm_deg"], abs=1e-9)


def test_series_missing_state_fails(tmp_path):
    print("series of three states with the last one missing")
    for count in range(2):
        write_series_state(tmp_path, count, two_pole(100, 2e6, 500e6))
    code, figures, message = measure("--series", str(tmp_path / "tian_v{}.txt"),
                                     str(tmp_path / "tian_i{}.txt"), "3", "--ratio")
    assert code != 0 and not figures and "no such file" in message


@pytest.mark.parametrize("arguments", [["--series", "tian_v.txt", "tian_i{}.txt", "2"],
                                       ["--series", "tian_v{}.txt", "tian_i{}.txt", "two"],
                                       ["--ratio", "--series", "tian_v{}.txt", "tian_i{}.txt", "1"], []])
def test_bad_arguments_fail(tmp_path, arguments):
    print(f"arguments {arguments}")
    code, figures, _ = measure(*arguments)
    assert code != 0 and not figures
