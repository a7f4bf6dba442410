# Photocurrent and optical power
import numpy as np
from scipy import constants

# 1310 nm InGaAs/InP PIN photodiode, as in the optical measurement of Chen 2006, section 5.5,
# which does not give its quantum efficiency: 0.8 is assumed
WAVELENGTH_M = 1310e-9
QUANTUM_EFFICIENCY = 0.8
# extinction ratio of the transmitter, assumed (P1 / P0)
EXTINCTION_DB = 10.0


def responsivity(efficiency=QUANTUM_EFFICIENCY, wavelength=WAVELENGTH_M):
    """R = eta q lambda / (h c), in A/W."""
    return efficiency * constants.e * wavelength / (constants.h * constants.c)


def extinction_ratio(extinction_db=EXTINCTION_DB):
    return 10 ** (extinction_db / 10)


def one_level(peak_to_peak, extinction_db=EXTINCTION_DB):
    """Photocurrent of a one, from the peak-to-peak photocurrent."""
    ratio = extinction_ratio(extinction_db)
    return peak_to_peak * ratio / (ratio - 1)


def peak_to_peak(one, extinction_db=EXTINCTION_DB):
    ratio = extinction_ratio(extinction_db)
    return one * (ratio - 1) / ratio


def average_power(peak_to_peak_current, extinction_db=EXTINCTION_DB, efficiency=QUANTUM_EFFICIENCY):
    """Mean optical power in W, for a balanced pattern with that peak-to-peak photocurrent."""
    ratio = extinction_ratio(extinction_db)
    return peak_to_peak_current * (ratio + 1) / (2 * (ratio - 1) * responsivity(efficiency))


def dbm(power):
    return 10 * np.log10(power / 1e-3)
