# Transimpedance of the shunt-feedback TIA
from dataclasses import dataclass

import numpy as np
from scipy import optimize

# the specification's mid-band frequency, and the top of the band that the poles are fitted over
MID_BAND_HZ = 10e6
FIT_TOP_HZ = 1e9


@dataclass
class Tia:
    """The channel from photocurrent to OUT at one AGC state.

    The gain stage is A(s) = a0 / ((1 + s / w_o) (1 + s / w_2)) from IN to TIA_OUT, loaded by
    everything on TIA_OUT. The input node has conductance 1 / r_in and capacitance c_in
    (photodiode, pad, input device, injector, shunts, wiring and the feedback path, all with
    TIA_OUT at AC ground). TIA_OUT feeds 1 / r_f + s c_f back into it. At AGC idle r_in and
    r_f are both the feedback resistor R_F. The shunt across R_F lowers r_in by its channel
    conductance, and r_f by that and its transconductance as well, because its gate sits at
    VCTL and its source on TIA_OUT. The buffer is g_b / (1 + s / w_b) into the limiting
    amplifier's input stage.
    """

    a0: float
    output_pole_hz: float
    second_pole_hz: float
    r_in: float
    r_f: float
    c_in: float
    c_f: float
    buffer_gain: float
    buffer_pole_hz: float

    def gain_stage(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.a0 / ((1 + s / (2 * np.pi * self.output_pole_hz))
                          * (1 + s / (2 * np.pi * self.second_pole_hz)))

    def feedback(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return 1 / self.r_f + s * self.c_f

    def buffer(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.buffer_gain / (1 + s / (2 * np.pi * self.buffer_pole_hz))

    def tia_out(self, frequency):
        """Z_t at TIA_OUT: -A / (1/r_in + s c_in + A (1/r_f + s c_f))."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        gain = self.gain_stage(frequency)
        return -gain / (1 / self.r_in + s * self.c_in + gain * self.feedback(frequency))

    def transimpedance(self, frequency):
        """Z_t at OUT, in ohms (negative: light pulls OUT down)."""
        return self.tia_out(frequency) * self.buffer(frequency)

    def mid_band(self):
        return abs(self.transimpedance(MID_BAND_HZ))

    def bandwidth(self):
        frequency = np.logspace(6, 10.5, 4501)
        return bandwidth(frequency, self.transimpedance(frequency))


def bandwidth(frequency, response, reference_hz=MID_BAND_HZ):
    """-3 dB frequency of a response against its level at the reference: the last fall."""
    frequency = np.asarray(frequency, dtype=float)
    level = 20 * np.log10(np.abs(response))
    relative = level - np.interp(np.log(reference_hz), np.log(frequency), level) + 10 * np.log10(2)
    falls = np.nonzero((relative[:-1] >= 0) & (relative[1:] < 0))[0]
    if len(falls) == 0:
        raise ValueError("the response never falls 3 dB below its reference level")
    index = falls[-1]
    log_lower, log_upper = np.log(frequency[index]), np.log(frequency[index + 1])
    share = relative[index] / (relative[index] - relative[index + 1])
    return float(np.exp(log_lower + share * (log_upper - log_lower)))


def at_mid_band(frequency, values):
    """A complex response at the mid-band frequency, interpolated on log frequency."""
    position = np.log(MID_BAND_HZ)
    log_frequency = np.log(np.asarray(frequency, dtype=float))
    if not log_frequency[0] <= position <= log_frequency[-1]:
        raise ValueError("the mid-band frequency is outside the sweep")
    return (np.interp(position, log_frequency, np.real(values))
            + 1j * np.interp(position, log_frequency, np.imag(values)))


def _band(frequency):
    frequency = np.asarray(frequency, dtype=float)
    band = (frequency >= MID_BAND_HZ) & (frequency <= FIT_TOP_HZ)
    if band.sum() < 10:
        raise ValueError("too few points between the mid-band and the top of the fit")
    return frequency, band


def _start_pole(frequency, band, magnitude, gain):
    """Where the magnitude in the band comes nearest to 3 dB under the mid-band gain."""
    return frequency[band][np.argmin(np.abs(magnitude[band] - gain / np.sqrt(2)))]


def fit_pole(frequency, response):
    """Mid-band gain and the single pole that fits a response's magnitude best over the band.

    The buffer is fitted to the magnitude alone, because its Cgs passes a zero that a single
    pole cannot follow in phase.
    """
    frequency, band = _band(frequency)
    magnitude = np.abs(np.asarray(response))
    gain = abs(at_mid_band(frequency, response))

    def error(log_pole):
        model = gain / (1 + 1j * frequency[band] / np.exp(log_pole[0]))
        return np.abs(model) / magnitude[band] - 1

    start = np.log(_start_pole(frequency, band, magnitude, gain))
    fit = optimize.least_squares(error, [start])
    if not fit.success:
        raise ValueError("the pole fit did not converge")
    return gain, float(np.exp(fit.x[0]))


def fit_gain_stage(frequency, response):
    """Mid-band gain and the two real poles that fit the gain stage's complex response.

    The fit is to the complex gain over the band, so that the stage's excess phase near the
    loop's crossover counts as it does in the closed loop. The poles are fitted as time
    constants bounded at zero, so that a stage which the AGC has cut to a single pole
    returns the second at infinity. Returns the gain, the lower (output) pole and the higher
    pole, in Hz.
    """
    frequency, band = _band(frequency)
    response = np.asarray(response)
    magnitude = np.abs(response)
    gain = abs(at_mid_band(frequency, response))
    s = 2j * np.pi * frequency[band]

    # time constants in ns, to keep the fit's steps near unity
    def error(times):
        model = gain / ((1 + s * times[0] * 1e-9) * (1 + s * times[1] * 1e-9))
        relative = (model - response[band]) / magnitude[band]
        return np.concatenate([relative.real, relative.imag])

    start = 1e9 / (2 * np.pi * _start_pole(frequency, band, magnitude, gain))
    fit = optimize.least_squares(error, [start, start / 4], bounds=(0, np.inf))
    if not fit.success:
        raise ValueError("the gain stage's pole fit did not converge")
    slow, fast = sorted(fit.x, reverse=True)
    if slow * 2 * np.pi * FIT_TOP_HZ * 1e-9 < 1e-3:
        raise ValueError("the gain stage shows no pole: it is flat to the top of the fit")
    second = 1e9 / (2 * np.pi * fast) if fast > 0 else np.inf
    return gain, float(1e9 / (2 * np.pi * slow)), float(second)


def _capacitance(frequency, band, admittance):
    """Capacitance that fits the imaginary part of an admittance over the band."""
    omega = 2 * np.pi * frequency[band]
    return float(np.sum(omega * admittance[band].imag) / np.sum(omega ** 2))


def fit_input(frequency, impedance):
    """r_in and c_in from the input node's impedance with TIA_OUT at AC ground."""
    frequency, band = _band(frequency)
    admittance = 1 / np.asarray(impedance)
    r_in = 1 / at_mid_band(frequency, admittance).real
    return float(r_in), _capacitance(frequency, band, admittance)


def fit_feedback(frequency, feedback):
    """r_f and c_f from the current that TIA_OUT feeds into the input node held at AC ground."""
    frequency, band = _band(frequency)
    feedback = np.asarray(feedback)
    r_f = 1 / at_mid_band(frequency, feedback).real
    return float(r_f), _capacitance(frequency, band, feedback)


def from_blocks(frequency, gain, feedback, input_impedance, buffer):
    """Fit the model to one AGC state's block responses."""
    a0, output_pole, second_pole = fit_gain_stage(frequency, gain)
    r_in, c_in = fit_input(frequency, input_impedance)
    r_f, c_f = fit_feedback(frequency, feedback)
    buffer_gain, buffer_pole = fit_pole(frequency, buffer)
    return Tia(a0, output_pole, second_pole, r_in, r_f, c_in, c_f, buffer_gain, buffer_pole)
