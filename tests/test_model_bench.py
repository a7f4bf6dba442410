"""Tests of the model bench's reading and its AGC states"""

import os
from pathlib import Path

import numpy as np
import pytest

from model import bench, link, optics, spice, tia

CASES = Path(__file__).resolve().parent / "cases"
KNOWN = tia.Tia(a0=18.0, output_pole_hz=700e6, second_pole_hz=2.5e9, r_in=4.8e3, r_f=3.6e3,
                c_in=1.15e-12, c_f=14e-15, buffer_gain=0.9, buffer_pole_hz=1.3e9)


def write_table(path, frequency, columns, complex_values=True):
    with open(path, "w") as stream:
        stream.write(" frequency" + " value" * len(columns) * (2 if complex_values else 1) + "\n")
        for index, point in enumerate(frequency):
            words = [f"{point:.10e}"]
            for column in columns:
                value = column[index]
                words += [f"{value.real:.10e}", f"{value.imag:.10e}"] if complex_values else [f"{value:.10e}"]
            stream.write(" " + "  ".join(words) + "\n")


def write_state(folder, index, model=KNOWN, vctl=0.5, ceiling=1.7, v_in=0.8, vdd=1.8):
    frequency = np.logspace(4, np.log10(2e10), 253)
    s = 2j * np.pi * frequency
    tia_out = model.tia_out(frequency)
    out = tia_out * model.buffer(frequency)
    outref = out / (1 + s / (2 * np.pi * 0.75e6))
    write_table(folder / f"input_{index}.txt", frequency, [1 / (1 / model.r_in + s * model.c_in)])
    write_table(folder / f"gain_{index}.txt", frequency, [model.gain_stage(frequency)])
    write_table(folder / f"feedback_{index}.txt", frequency, [model.feedback(frequency)])
    write_table(folder / f"channel_{index}.txt", frequency, [out, tia_out, outref])
    noise_frequency = np.logspace(5, np.log10(5e9), 188)
    write_table(folder / f"noise_{index}.txt", noise_frequency,
                [np.full(188, 5e-12), np.full(188, 2e-8)], complex_values=False)
    write_table(folder / f"state_{index}.txt", [vdd], [[vctl], [ceiling], [v_in], [vdd]],
                complex_values=False)


def test_missing_result_fails(tmp_path):
    print("a block result that was never written")
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.read_table(tmp_path / "gain_0.txt", 1)


def test_garbled_result_fails():
    print("a block result with a garbled number")
    with pytest.raises(spice.SimulationError, match="unreadable"):
        spice.read_table(CASES / "model_gain_garbled.txt", 1)


def test_truncated_result_fails():
    print("a block result whose last line lost a column")
    with pytest.raises(spice.SimulationError):
        spice.read_table(CASES / "model_gain_truncated.txt", 1)


def test_short_and_wide_results_fail(tmp_path):
    print("too few rows, too many columns, a value that is not finite")
    frequency = np.logspace(6, 9, 20)
    write_table(tmp_path / "short.txt", frequency, [np.ones(20, complex)])
    with pytest.raises(spice.SimulationError, match="rows"):
        spice.read_table(tmp_path / "short.txt", 1, least_rows=200)
    with pytest.raises(spice.SimulationError, match="columns"):
        spice.read_table(tmp_path / "short.txt", 2)
    values = np.ones(20, complex)
    values[3] = np.nan
    write_table(tmp_path / "nan.txt", frequency, [values])
    with pytest.raises(spice.SimulationError, match="finite"):
        spice.read_table(tmp_path / "nan.txt", 1)


def test_empty_result_fails(tmp_path):
    (tmp_path / "empty.txt").write_text(" frequency gain gain\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "empty.txt", 1)


@pytest.mark.parametrize("line", [
    "Error: no such vector v(out)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "Warning: singular matrix:  check node in",
    "run simulation(s) aborted",
])
def test_ngspice_errors_fail(line):
    print(f"log line: {line}")
    with pytest.raises(spice.SimulationError):
        spice.check_log(f"Circuit: * deck\n{line}\nDone\n", "deck.sp")


def test_clean_log_passes():
    spice.check_log("Note: Starting dynamic gmin stepping\nWarning: Model issue on line 120 :\n", "deck.sp")


def test_state_round_trip(tmp_path):
    print("a state written in ngspice's format from a known model, read and fitted back")
    write_state(tmp_path, 0)
    state = bench.State(tmp_path, 0, 0.0)
    model = state.fit()
    for name in ("a0", "output_pole_hz", "second_pole_hz", "r_in", "r_f", "c_in", "c_f",
                 "buffer_gain", "buffer_pole_hz"):
        assert getattr(model, name) == pytest.approx(getattr(KNOWN, name), rel=1e-3), name
    assert state.headroom == pytest.approx(1.2)
    assert state.input_headroom == pytest.approx(1.0)


def test_state_with_a_missing_deck_fails(tmp_path):
    write_state(tmp_path, 0)
    os.remove(tmp_path / "feedback_0.txt")
    with pytest.raises(spice.SimulationError, match="missing"):
        bench.State(tmp_path, 0, 0.0)


def test_main_prints_no_figure_without_results(tmp_path, monkeypatch, capsys):
    print("the decks 'ran' but wrote nothing: the bench fails and prints no figure")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    monkeypatch.setattr(spice, "run_deck", lambda path: None)
    with pytest.raises(spice.SimulationError):
        bench.main()
    assert " = " not in capsys.readouterr().out


def fake_state(current, vctl, headroom, input_headroom=0.5):
    state = bench.State.__new__(bench.State)
    state.current, state.vctl = current, vctl
    state.ceiling, state.v_in, state.vdd = vctl + headroom, 1.8 - input_headroom, 1.8
    state.model = None
    return state


class FixedEye:
    def __init__(self, ber):
        self.ber = ber

    def best(self, amplitude, sigma):
        return self.ber


def test_regulated_states_stop_where_vctl_falls():
    print("VCTL falls back at 5 mA, where the clamp takes over")
    states = [fake_state(0, 0.02, 1.7), fake_state(1e-3, 0.9, 0.8), fake_state(4e-3, 1.5, 0.3),
              fake_state(5e-3, 1.3, 0.5)]
    assert len(bench.regulated_states(states)) == 3
    eyes = [FixedEye(0.0)] * 3
    amplitude, index = bench.overload(states, eyes, [1e-4] * 3, 1e-6)
    assert index == 2
    assert amplitude == pytest.approx(optics.peak_to_peak(4e-3))


@pytest.mark.parametrize("bound, below, above", [
    ("VCTL", (0.3, 0.99), (0.1, -0.01)),
    ("IN", (0.299, 0.1), (0.199, -0.1)),
])
def test_overload_takes_the_first_bound_in_both_orders(bound, below, above):
    print(f"both margins fall through between 2 and 3 mA, {bound}'s halfway and the other's near 3 mA")
    states = [fake_state(0, 0.02, 1.7, 1.0), fake_state(2e-3, 1.2, *below),
              fake_state(3e-3, 1.4, *above)]
    amplitude, index = bench.overload(states, [FixedEye(0.0)] * 2, [1e-4] * 2, 1e-6)
    assert index == 1
    midway = np.exp(0.5 * (np.log(2e-3) + np.log(3e-3)))
    assert optics.one_level(amplitude) == pytest.approx(midway, rel=1e-6)


def test_overload_stops_at_a_closed_eye():
    print("the eye at 2 mA misses the target BER: overload is the state below")
    states = [fake_state(0, 0.02, 1.7), fake_state(1e-3, 0.9, 0.8), fake_state(2e-3, 1.2, 0.5),
              fake_state(3e-3, 1.5, 0.1)]
    eyes = [FixedEye(0.0), FixedEye(0.0), FixedEye(1e-6)]
    amplitude, index = bench.overload(states, eyes, [1e-4] * 3, 1e-6)
    assert index == 1
    assert amplitude == pytest.approx(optics.peak_to_peak(1e-3))


def test_overload_skips_states_below_the_sensitivity():
    print("at 1 uA the eye is closed, as it must be below a 2 uA sensitivity")
    states = [fake_state(0, 0.02, 1.7), fake_state(1e-6, 0.03, 1.6), fake_state(1e-3, 0.9, 0.8),
              fake_state(2e-3, 1.2, 0.5), fake_state(3e-3, 1.5, 0.1)]
    eyes = [FixedEye(0.0), FixedEye(0.5), FixedEye(0.0), FixedEye(1e-6)]
    amplitude, index = bench.overload(states, eyes, [1e-4] * 4, 2e-6)
    assert index == 2
    assert amplitude == pytest.approx(optics.peak_to_peak(1e-3))


def test_overload_fails_when_the_eye_never_opens():
    states = [fake_state(0, 0.02, 1.7), fake_state(1e-6, 0.03, 1.6), fake_state(1e-3, 0.9, 0.8),
              fake_state(3e-3, 1.5, 0.1)]
    eyes = [FixedEye(0.0), FixedEye(0.5), FixedEye(1e-3)]
    with pytest.raises(ValueError, match="sensitivity"):
        bench.overload(states, eyes, [1e-4] * 3, 2e-6)


def test_overload_needs_the_end_of_regulation():
    states = [fake_state(0, 0.02, 1.7), fake_state(1e-3, 0.9, 0.8)]
    with pytest.raises(ValueError, match="extend"):
        bench.overload(states, [FixedEye(0.0)] * 2, [1e-4] * 2, 1e-6)


def test_target_is_q6():
    assert link.TARGET_BER == pytest.approx(link.q_function(6.0))
