"""Tests of the channel model's equations"""

import numpy as np
import pytest

from model import link, optics, receiver, tia


def butterworth_tia(a0=19.0, r=5e3, c=1e-12):
    """A two-pole TIA placed maximally flat, with its -3 dB frequency."""
    rc = r * c
    # (1 + a0) rc tau / (rc + tau)^2 = 1/2, the smaller root
    b = 2 * (1 + a0) - 2
    ratio = (b - np.sqrt(b * b - 4)) / 2
    tau = ratio * rc
    model = tia.Tia(a0=a0, output_pole_hz=1 / (2 * np.pi * tau), second_pole_hz=np.inf, r_in=r,
                    r_f=r, c_in=c, c_f=0.0, buffer_gain=1.0, buffer_pole_hz=1e15)
    natural = np.sqrt((1 + a0) / (rc * tau)) / (2 * np.pi)
    return model, natural


def test_single_pole_bandwidth():
    print("single pole at 300 MHz")
    frequency = np.logspace(6, 10, 801)
    assert tia.bandwidth(frequency, 1 / (1 + 1j * frequency / 300e6)) == pytest.approx(300e6, rel=2e-3)


def test_bandwidth_takes_the_last_fall():
    print("response that dips 4 dB at 50 MHz, recovers, and falls at 800 MHz")
    frequency = np.logspace(6, 10, 2001)
    dip = 1 - 0.37 * np.exp(-np.log(frequency / 50e6) ** 2 / 0.05)
    response = dip / (1 + 1j * frequency / 800e6)
    assert tia.bandwidth(frequency, response) == pytest.approx(800e6, rel=0.01)


def test_bandwidth_without_a_fall_fails():
    frequency = np.logspace(6, 9, 301)
    with pytest.raises(ValueError):
        tia.bandwidth(frequency, np.ones_like(frequency))


def test_two_pole_bandwidth_known():
    model, natural = butterworth_tia()
    print(f"maximally flat two-pole TIA, -3 dB at {natural / 1e6:.1f} MHz")
    assert model.bandwidth() == pytest.approx(natural, rel=2e-3)
    assert model.mid_band() == pytest.approx(5e3 * 19 / 20, rel=1e-3)


def test_two_pole_bandwidth_moves_with_the_input_capacitance():
    slow, natural = butterworth_tia(c=2e-12)
    print(f"twice the input capacitance: {slow.bandwidth() / 1e6:.1f} MHz")
    assert slow.bandwidth() == pytest.approx(natural, rel=2e-3)
    assert slow.bandwidth() == pytest.approx(butterworth_tia()[1] / 2, rel=2e-3)


KNOWN = tia.Tia(a0=18.0, output_pole_hz=700e6, second_pole_hz=2.5e9, r_in=4.8e3, r_f=3.6e3,
                c_in=1.15e-12, c_f=14e-15, buffer_gain=0.9, buffer_pole_hz=1.3e9)
FIELDS = ("a0", "output_pole_hz", "second_pole_hz", "r_in", "r_f", "c_in", "c_f", "buffer_gain",
          "buffer_pole_hz")


def test_feedback_capacitance_sets_the_last_pole():
    print("gain stage of 1e6 with no poles: Z_t is R_F parallel to C_F, 5 kOhm and 20 fF at 1.59 GHz")
    model = tia.Tia(a0=1e6, output_pole_hz=np.inf, second_pole_hz=np.inf, r_in=5e3, r_f=5e3,
                    c_in=1e-12, c_f=20e-15, buffer_gain=1.0, buffer_pole_hz=np.inf)
    frequency = np.logspace(6, 11, 5001)
    expected = 1 / (2 * np.pi * 5e3 * 20e-15)
    assert tia.bandwidth(frequency, model.tia_out(frequency)) == pytest.approx(expected, rel=2e-3)
    assert abs(model.tia_out(tia.MID_BAND_HZ)) == pytest.approx(5e3, rel=1e-3)


def test_fits_recover_the_blocks():
    print("block responses of a known model, fitted back")
    frequency = np.logspace(4, np.log10(2e10), 253)
    s = 2j * np.pi * frequency
    gain = KNOWN.gain_stage(frequency)
    impedance = 1 / (1 / KNOWN.r_in + s * KNOWN.c_in)
    fitted = tia.from_blocks(frequency, gain, KNOWN.feedback(frequency), impedance,
                             KNOWN.buffer(frequency))
    for name in FIELDS:
        assert getattr(fitted, name) == pytest.approx(getattr(KNOWN, name), rel=1e-3), name


@pytest.mark.parametrize("poles", [(700e6, 2.5e9), (1.25e9, 1.25e9), (3e9, 800e6)])
def test_gain_stage_fit_recovers_two_poles(poles):
    print(f"gain of 17.5 with poles at {poles[0] / 1e6:g} and {poles[1] / 1e6:g} MHz")
    frequency = np.logspace(4, np.log10(2e10), 253)
    s = 2j * np.pi * frequency
    response = 17.5 / ((1 + s / (2 * np.pi * poles[0])) * (1 + s / (2 * np.pi * poles[1])))
    gain, output_pole, second_pole = tia.fit_gain_stage(frequency, response)
    assert gain == pytest.approx(abs(tia.at_mid_band(frequency, response)), rel=1e-9)
    assert output_pole == pytest.approx(min(poles), rel=1e-3)
    assert second_pole == pytest.approx(max(poles), rel=1e-3)


def test_gain_stage_fit_of_one_pole():
    print("gain of 4 with one pole at 2 GHz: the second pole goes out of the band")
    frequency = np.logspace(4, np.log10(2e10), 253)
    response = 4 / (1 + 1j * frequency / 2e9)
    _, output_pole, second_pole = tia.fit_gain_stage(frequency, response)
    assert output_pole == pytest.approx(2e9, rel=1e-3)
    assert second_pole > 100 * tia.FIT_TOP_HZ


def test_gain_stage_without_a_pole_fails():
    print("a flat gain stage has no pole to fit")
    frequency = np.logspace(4, np.log10(2e10), 253)
    with pytest.raises(ValueError, match="no pole"):
        tia.fit_gain_stage(frequency, np.full(253, 18.0 + 0j))


def test_gain_stage_fit_needs_the_band():
    print("a sweep that stops at 12 MHz")
    frequency = np.logspace(4, np.log10(12e6), 124)
    with pytest.raises(ValueError, match="too few points"):
        tia.fit_gain_stage(frequency, 18 / (1 + 1j * frequency / 1e9))


def test_feedback_fit_known():
    print("4.2 kOhm and 15 fF from TIA_OUT into IN")
    frequency = np.logspace(4, np.log10(2e10), 253)
    feedback = 1 / 4.2e3 + 2j * np.pi * frequency * 15e-15
    r_f, c_f = tia.fit_feedback(frequency, feedback)
    assert r_f == pytest.approx(4.2e3, rel=1e-6)
    assert c_f == pytest.approx(15e-15, rel=1e-6)


def test_isi_distribution_known():
    print("three cursors: eight equiprobable sums")
    values, probabilities = link.isi_distribution([0.1, -0.2, 0.05])
    assert probabilities.sum() == pytest.approx(1.0)
    assert np.sum(values * probabilities) == pytest.approx(-0.025)
    sums = sorted({round(a + b + c, 6) for a in (0, 0.1) for b in (0, -0.2) for c in (0, 0.05)})
    held = values[probabilities > 1e-9]
    assert np.allclose(held, sums, atol=1e-4)
    assert np.allclose(probabilities[probabilities > 1e-9], 0.125)


def test_gaussian_ber_at_q6():
    print("no ISI, eye of 1, sigma 1/12: Q = 6")
    ber = link.bit_error_rate(1.0, np.zeros(1), np.ones(1), 1 / 12, 0.5)
    assert ber == pytest.approx(9.866e-10, rel=1e-3)
    assert link.TARGET_BER == pytest.approx(9.866e-10, rel=1e-3)
    assert link.bit_error_rate(1.0, np.zeros(1), np.ones(1), 1 / 6, 0.5) == pytest.approx(1.35e-3, rel=1e-2)


def test_ideal_pulse_has_no_isi():
    print("flat channel: one bit in, one bit out")
    pulse = link.pulse_response(lambda frequency: np.ones_like(frequency), window_bits=64)
    main, others = link.cursors(pulse, link.SAMPLES_PER_BIT // 2)
    assert main == pytest.approx(1.0)
    assert np.max(np.abs(others)) < 1e-9
    eye = link.Eye(pulse)
    sigma = 1e-7
    assert eye.sensitivity(sigma) == pytest.approx(12 * sigma, rel=1e-3)


def test_known_isi_case():
    print("one post-cursor of 0.2: ones at 1 or 1.2, zeros at 0 or 0.2, slicer at 0.6")
    sigma = 0.1
    values, probabilities = link.isi_distribution([0.2])
    ber = link.bit_error_rate(1.0, values, probabilities, sigma, 0.6)
    expected = 0.5 * (link.q_function(0.4 / sigma) + link.q_function(0.6 / sigma))
    assert ber == pytest.approx(expected, rel=1e-3)


def test_pulse_through_a_pole_spreads():
    print("single pole at 0.3 of the bit rate: the tail falls by exp(-2 pi 0.3) a bit")
    corner = 0.3 * link.BIT_RATE
    pulse = link.pulse_response(lambda f: 1 / (1 + 1j * f / corner), window_bits=64)
    tail = link.SAMPLES_PER_BIT + link.SAMPLES_PER_BIT // 2
    decay = np.exp(-2 * np.pi * corner / link.BIT_RATE)
    assert pulse[tail + link.SAMPLES_PER_BIT] / pulse[tail] == pytest.approx(decay, rel=0.01)


def eye_of(phases):
    eye = link.Eye.__new__(link.Eye)
    eye.samples_per_bit = len(phases)
    eye.threshold = 0.5
    eye.phases = [(main, np.zeros(1), np.ones(1)) for main in phases]
    return eye


@pytest.mark.parametrize("phases", [(1.0, 0.8), (0.8, 1.0)])
def test_best_phase_in_both_orders(phases):
    print(f"two phases with eyes {phases}: the open one is taken")
    expected = link.bit_error_rate(1.0, np.zeros(1), np.ones(1), 0.1, 0.5)
    assert eye_of(phases).best(1.0, 0.1) == pytest.approx(expected)


def test_responsivity_known():
    print("1310 nm, every photon counted: 1.0566 A/W")
    assert optics.responsivity(1.0) == pytest.approx(1.0566, rel=1e-3)
    assert optics.responsivity() == pytest.approx(0.8 * 1.0566, rel=1e-3)


def test_average_power_known():
    print("1 uA pp, 10 dB extinction: ones 1.111 uA, zeros 0.111 uA")
    assert optics.one_level(1e-6) == pytest.approx(1.1111e-6, rel=1e-4)
    assert optics.peak_to_peak(optics.one_level(1e-6)) == pytest.approx(1e-6)
    expected = (1.1111e-6 + 0.1111e-6) / 2 / optics.responsivity()
    assert optics.average_power(1e-6) == pytest.approx(expected, rel=1e-3)
    assert optics.dbm(1e-3) == pytest.approx(0.0)
    assert optics.dbm(1e-6) == pytest.approx(-30.0)


def test_receive_filter_corner():
    print("Bessel receive filter: -3 dB at 400 MHz, flat at 10 MHz")
    response = np.abs(receiver.receive_filter(np.array([10e6, 400e6])))
    assert response[0] == pytest.approx(1.0, abs=1e-3)
    assert response[1] == pytest.approx(1 / np.sqrt(2), rel=1e-3)


def test_slicing_path_is_a_high_pass():
    print("OUT less OUTREF: zero at DC, -3 dB at the reference pole")
    response = np.abs(receiver.slicing_path(np.array([1.0, 1e6, 1e9]), 1e6))
    assert response[0] < 1e-5
    assert response[1] == pytest.approx(1 / np.sqrt(2), rel=1e-6)
    assert response[2] == pytest.approx(1.0, rel=1e-5)


def test_output_noise_of_a_flat_band():
    print("1 pA/rtHz through 1 kOhm over 1 GHz: 31.6 uV rms")
    frequency = np.linspace(0, 1e9, 1001)
    sigma = receiver.output_noise(frequency, np.full_like(frequency, 1e-12),
                                  lambda f: np.full_like(f, 1e3, dtype=complex))
    assert sigma == pytest.approx(1e-9 * np.sqrt(1e9), rel=1e-6)
