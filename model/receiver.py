# Slicing reference, receive filter and noise
import numpy as np
from scipy import signal

# 400 MHz fourth-order Bessel low-pass, the filter of the optical measurement in Chen 2006,
# section 5.5. It stands in for the limiting amplifier's bandwidth, which is not designed yet.
RECEIVE_FILTER_HZ = 400e6
RECEIVE_FILTER_ORDER = 4


def receive_filter(frequency, corner_hz=RECEIVE_FILTER_HZ, order=RECEIVE_FILTER_ORDER):
    numerator, denominator = signal.bessel(order, 2 * np.pi * corner_hz, "low", analog=True,
                                           norm="mag")
    _, response = signal.freqs(numerator, denominator, 2 * np.pi * np.asarray(frequency, dtype=float))
    return response


def slicing_path(frequency, reference_pole_hz):
    """OUT less OUTREF, where OUTREF is OUT through a single pole: a high-pass."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 1 - 1 / (1 + s / (2 * np.pi * reference_pole_hz))


def decision(tia, reference_pole_hz):
    """Photocurrent to the slicer's input, in V/A (positive: light raises it)."""
    def response(frequency):
        return (-tia.transimpedance(frequency) * slicing_path(frequency, reference_pole_hz)
                * receive_filter(frequency))
    return response


def output_noise(frequency, input_density, response):
    """RMS noise at the slicer: the input-referred density (A/rtHz) through the response."""
    frequency = np.asarray(frequency, dtype=float)
    density = (np.asarray(input_density) * np.abs(response(frequency))) ** 2
    return float(np.sqrt(np.trapezoid(density, frequency)))
