# Statistical eye of a PRBS through the channel
import numpy as np
from scipy import optimize, special

BIT_RATE = 622.08e6
# BER at Q = 6
TARGET_BER = 0.5 * special.erfc(6 / np.sqrt(2))
SAMPLES_PER_BIT = 32
WINDOW_BITS = 4096
# cursors smaller than this share of the main cursor are dropped
SMALLEST_CURSOR = 1e-6


def q_function(x):
    return 0.5 * special.erfc(np.asarray(x, dtype=float) / np.sqrt(2))


def pulse_response(response, bit_rate=BIT_RATE, samples_per_bit=SAMPLES_PER_BIT,
                   window_bits=WINDOW_BITS):
    """Response to one NRZ bit of unit photocurrent, sampled samples_per_bit times a bit.

    response(frequency) is the channel's transfer function in V/A. The window is circular,
    so it must be long against the slowest time constant (the slicing reference's).
    """
    points = samples_per_bit * window_bits
    step = 1 / (bit_rate * samples_per_bit)
    bit = np.zeros(points)
    bit[:samples_per_bit] = 1.0
    frequency = np.fft.rfftfreq(points, step)
    pulse = np.fft.irfft(np.fft.rfft(bit) * response(frequency), points)
    return pulse


def cursors(pulse, phase, samples_per_bit=SAMPLES_PER_BIT):
    """Main cursor and the others, sampled phase samples after half a bit before the peak."""
    start = int(np.argmax(pulse)) - samples_per_bit // 2 + phase
    samples = np.roll(pulse, -start)[::samples_per_bit]
    return samples[0], samples[1:]


def _shifted(values, places):
    """values moved by a whole number of places, zero-filled."""
    moved = np.zeros_like(values)
    if places >= 0:
        moved[places:] = values[:len(values) - places]
    else:
        moved[:places] = values[-places:]
    return moved


def isi_distribution(others, bins=4096):
    """Distribution of the sum of b_k c_k over independent equiprobable bits b_k in {0, 1}.

    Returns the grid of ISI values and the probability of each. Each cursor splits the
    probability between the two grid points around its offset, so the mean is exact.
    """
    others = np.asarray(others, dtype=float)
    lowest = np.sum(np.minimum(others, 0))
    highest = np.sum(np.maximum(others, 0))
    if highest - lowest <= 0:
        return np.zeros(1), np.ones(1)
    spacing = (highest - lowest) / (bins - 1)
    values = lowest + spacing * (np.arange(bins + 2) - 1)
    probability = np.zeros(bins + 2)
    probability[int(round(-lowest / spacing)) + 1] = 1.0
    for cursor in others:
        shift = cursor / spacing
        whole = int(np.floor(shift))
        share = shift - whole
        moved = (1 - share) * _shifted(probability, whole) + share * _shifted(probability, whole + 1)
        probability = 0.5 * probability + 0.5 * moved
    return values, probability


def bit_error_rate(main, isi_values, isi_probabilities, sigma, threshold):
    """Mean BER of ones (main + ISI) and zeros (ISI) with Gaussian noise sigma at a threshold."""
    ones = q_function((main + isi_values - threshold) / sigma)
    zeros = q_function((threshold - isi_values) / sigma)
    return float(0.5 * np.sum(isi_probabilities * (ones + zeros)))


class Eye:
    """Statistical eye of a unit-photocurrent pulse, at every sampling phase of a bit.

    The slicer's threshold is the signal's mean, as OUTREF gives it. Bits are taken as
    independent and equiprobable, which a 2^23-1 PRBS is over any 23 bits and close to
    over the reference's time constant.
    """

    def __init__(self, pulse, samples_per_bit=SAMPLES_PER_BIT):
        self.samples_per_bit = samples_per_bit
        self.threshold = 0.5 * np.sum(pulse) / samples_per_bit
        self.phases = []
        for phase in range(samples_per_bit):
            main, others = cursors(pulse, phase, samples_per_bit)
            others = others[np.abs(others) >= SMALLEST_CURSOR * abs(main)]
            values, probabilities = isi_distribution(others)
            self.phases.append((main, values, probabilities))

    def bathtub(self, amplitude, sigma):
        """BER at each phase for a peak-to-peak photocurrent and an output noise in volts."""
        return np.array([bit_error_rate(amplitude * main, amplitude * values, probabilities,
                                        sigma, amplitude * self.threshold)
                         for main, values, probabilities in self.phases])

    def best(self, amplitude, sigma):
        """Lowest BER over the phases, which a clock recovery would sample at."""
        return float(np.min(self.bathtub(amplitude, sigma)))

    def sensitivity(self, sigma, target=TARGET_BER):
        """Least peak-to-peak photocurrent at which the best phase meets the target BER."""
        def excess(log_amplitude):
            return np.log(max(self.best(np.exp(log_amplitude), sigma), 1e-300)) - np.log(target)

        low, high = np.log(1e-9), np.log(1e-1)
        if excess(high) > 0:
            raise ValueError("the eye does not reach the target BER at any photocurrent")
        if excess(low) < 0:
            raise ValueError("the target BER is met below 1 nA, so the noise is missing")
        return float(np.exp(optimize.brentq(excess, low, high, xtol=1e-6)))
