"""Noise sampled at the end of each phase, as standard deviations of differential voltages."""
import math

import numpy as np

BOLTZMANN = 1.380649e-23


def sampled_ktc(capacitance, temp_c):
    """Differential kT/C noise sampled on one capacitance (F) per side, in volts rms."""
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / capacitance)


def ota_output(frequency, density, beta, bandwidth):
    """OTA noise at the stage output at the end of phase 2, in volts rms.

    density is the OTA's input-referred differential density (V/rtHz) against
    frequency. The closed loop shapes it as (1/beta) / (1 + jf/bandwidth). The
    sweep's top density is carried on as white noise above its last point.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise ValueError("noise density must be positive on a rising frequency sweep")
    shaped = density ** 2 / beta ** 2 / (1 + (frequency / bandwidth) ** 2)
    inside = float(np.sum(0.5 * (shaped[1:] + shaped[:-1]) * np.diff(frequency)))
    top = frequency[-1]
    above = density[-1] ** 2 / beta ** 2 * bandwidth * (math.pi / 2 - math.atan(top / bandwidth))
    return math.sqrt(inside + above)
