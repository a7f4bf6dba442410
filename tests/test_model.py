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
    model = tia.Tia(a0, 1 / (2 * np.pi * tau), r, r, c, 1.0, 1e15)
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


def test_fits_recover_the_blocks():
    print("block responses of a known model, fitted back")
    known = tia.Tia(18.0, 700e6, 4.8e3, 3.6e3, 1.15e-12, 0.9, 1.3e9)
    frequency = np.logspace(4, np.log10(2e10), 253)
    s = 2j * np.pi * frequency
    gain = known.gain_stage(frequency)
    impedance = 1 / (1 / known.r_in + s * known.c_in)
    feedback = np.full_like(s, 1 / known.r_f)
    fitted = tia.from_blocks(frequency, gain, feedback, impedance, known.buffer(frequency))
    for name in ("a0", "output_pole_hz", "r_in", "r_f", "c_in", "buffer_gain", "buffer_pole_hz"):
        assert getattr(fitted, name) == pytest.approx(getattr(known, name), rel=1e-3), name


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
