"""Pole-zero doublet of a boosted cascode, and the fit of the OTA's open-loop curve."""
import numpy as np


class Doublet:
    """(1 + s/wz) / (1 + s/wp), with wz at frequency (Hz) and wp = wz (1 + spread).

    The boosters' loops close near their own unity-gain frequency, and the
    folding nodes that they regulate leave a pole and a zero near it in the
    OTA's gain. A negative spread puts the pole below the zero.
    """

    def __init__(self, frequency, spread):
        if frequency <= 0 or spread <= -0.9:
            raise ValueError("a doublet needs a positive frequency and a spread above -0.9")
        self.frequency, self.spread = frequency, spread
        self.zero = 2 * np.pi * frequency
        self.pole = self.zero * (1 + spread)

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, float)
        return (1 + s / self.zero) / (1 + s / self.pole)

    def split(self):
        """Weights of the direct path and of the low-pass on the pole, which sum to one."""
        direct = self.pole / self.zero
        return direct, 1 - direct


def open_loop(frequency, gm_over_c, dc_gain, second_pole, doublets):
    """Open-loop gain of a single-stage OTA with one higher pole and its doublets.

    gm_over_c is in rad/s and second_pole in Hz.
    """
    s = 2j * np.pi * np.asarray(frequency, float)
    gain = dc_gain / (1 + s * dc_gain / gm_over_c) / (1 + s / (2 * np.pi * second_pole))
    for doublet in doublets:
        gain = gain * doublet.response(frequency)
    return gain


def fit_open_loop(frequency, gain, gm_over_c, dc_gain, booster, upper):
    """Doublet and higher pole that fit a measured open-loop curve.

    The curve is fitted in log magnitude and phase from a decade above the
    dominant pole up to upper (Hz), starting from a closed doublet at the
    boosters' unity-gain frequency booster (Hz). Gauss-Newton with a numerical
    Jacobian from a few starting poles, the best fit kept. Returns the doublet,
    the pole (Hz) and the rms misfit.
    """
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    lowest = 10 * gm_over_c / (2 * np.pi * dc_gain)
    keep = (frequency >= lowest) & (frequency <= upper)
    if np.count_nonzero(keep) < 8:
        raise ValueError("too few points of the open-loop curve to fit")
    frequency, target = frequency[keep], np.log(gain[keep])

    def residual(parameters):
        pair = Doublet(np.exp(parameters[0]), parameters[1])
        model = np.log(open_loop(frequency, gm_over_c, dc_gain, np.exp(parameters[2]), [pair]))
        difference = model - target
        difference.imag = (difference.imag + np.pi) % (2 * np.pi) - np.pi
        return np.concatenate([difference.real, difference.imag])

    best = None
    for pole in (2 * upper, 5 * upper, 20 * upper):
        parameters = np.array([np.log(booster), 0.0, np.log(pole)])
        for _ in range(100):
            error = residual(parameters)
            jacobian = np.empty((error.size, parameters.size))
            for index in range(parameters.size):
                step = np.zeros_like(parameters)
                step[index] = 1e-6
                jacobian[:, index] = (residual(parameters + step) - error) / 1e-6
            update = np.clip(np.linalg.lstsq(jacobian, -error, rcond=None)[0], -0.3, 0.3)
            parameters = parameters + update
            parameters[1] = np.clip(parameters[1], -0.8, 4.0)
            if np.max(np.abs(update)) < 1e-10:
                break
        rms = float(np.sqrt(np.mean(residual(parameters) ** 2)))
        if best is None or rms < best[0]:
            best = (rms, parameters)
    rms, parameters = best
    return Doublet(float(np.exp(parameters[0])), float(parameters[1])), float(np.exp(parameters[2])), rms
