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


# 72 consecutive identical digits, the tolerance that SONET and SDH receivers at 622.08 Mbit/s
# are commonly held to
RUN_BITS = 72


def run_margin(response, run=RUN_BITS, bit_rate=BIT_RATE, samples_per_bit=SAMPLES_PER_BIT,
               repeats=40):
    """Share of the slicing margin left at the end of a run of identical digits, in %.

    The record is `repeats` periods of PRBS7 with `run` ones then `run` zeros inserted half way,
    through the channel's response (V/A, slicing reference included) with the slicer at zero.
    It is circular, and its 8 us keep the run's own echo under a part in a thousand of the
    margin with the slicing reference's pole near 0.1 MHz. The margin without the run is the
    worst over the two pattern periods before it, at the phase that opens it most; the margin
    with it is the worst, at that phase, over the run and the period after it. This is the
    measure of scripts/cid.py on the transistors, on a linear channel with no noise.
    """
    pattern = _prbs7()
    at = (repeats // 2) * len(pattern)
    bits = np.concatenate([np.tile(pattern, repeats // 2), np.ones(run), np.zeros(run),
                           np.tile(pattern, repeats - repeats // 2)])
    points = bits.size * samples_per_bit
    step = 1 / (bit_rate * samples_per_bit)
    frequency = np.fft.rfftfreq(points, step)
    wave = np.fft.irfft(np.fft.rfft(np.repeat(bits, samples_per_bit)) * response(frequency), points)
    levels = wave.reshape(bits.size, samples_per_bit)
    # the channel's delay is under a bit, so a bit is sampled within its own interval and the next
    levels = np.concatenate([levels, np.roll(levels, -1, axis=0)], axis=1)
    index = np.arange(bits.size)
    before = (index >= at - 2 * len(pattern)) & (index < at)
    after = (index >= at) & (index < at + 2 * run + len(pattern))

    def margin(phase, chosen):
        ones = levels[chosen & (bits == 1), phase]
        zeros = levels[chosen & (bits == 0), phase]
        return min(ones.min(), -zeros.max())

    phase = max(range(levels.shape[1]), key=lambda p: margin(p, before))
    without = margin(phase, before)
    if without <= 0:
        raise ValueError("the eye without the run is closed")
    return 100 * margin(phase, after) / without


def _prbs7():
    """One period of x^7 + x^6 + 1 from the all-ones seed, as in scripts/prbs7.py."""
    state, bits = 0x7F, []
    for _ in range(127):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits, dtype=float)
