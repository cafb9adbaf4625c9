"""Pole-zero doublet of a boosted cascode, and the fit of the OTA's open-loop curve."""
import numpy as np


class Doublet:
    """(1 + s/wz) / (1 + s/wp), with wz at frequency (Hz) and wp = wz (1 + spread).

    The booster's loop closes near its own unity-gain frequency, where the
    zero sits, and the pole lies above it by about 1 / (wz R0 C), R0 being
    the unboosted output resistance.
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

    def scaled(self, factor):
        """The same doublet with its spread scaled, as on a larger load."""
        return Doublet(self.frequency, self.spread * factor)

    def split(self):
        """Weights of the direct path and of the low-pass on the pole, which sum to one."""
        direct = self.pole / self.zero
        return direct, 1 - direct


def open_loop(frequency, gm_over_c, dc_gain, second_pole, doublets):
    """Open-loop gain of a single-stage OTA with one higher pole and its doublets."""
    s = 2j * np.pi * np.asarray(frequency, float)
    gain = dc_gain / (1 + s * dc_gain / gm_over_c) / (1 + s / (2 * np.pi * second_pole))
    for doublet in doublets:
        gain = gain * doublet.response(frequency)
    return gain


def fit_open_loop(frequency, gain, gm_over_c, dc_gain, doublet_frequencies, upper):
    """Second pole (Hz) and doublet spreads that fit a measured open-loop curve.

    The curve is fitted in log magnitude and phase from a decade above the
    dominant pole up to upper Hz, with the doublets held at the boosters' own
    unity-gain frequencies. Gauss-Newton with a numerical Jacobian, from a
    second pole placed by the phase at the top of the range.
    """
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    lowest = 10 * gm_over_c / (2 * np.pi * dc_gain)
    keep = (frequency >= lowest) & (frequency <= upper)
    if np.count_nonzero(keep) < 2 * (1 + len(doublet_frequencies)) + 2:
        raise ValueError("too few points of the open-loop curve to fit")
    frequency, target = frequency[keep], np.log(gain[keep])

    def residual(parameters):
        pole, spreads = np.exp(parameters[0]), parameters[1:]
        doublets = [Doublet(f, spread) for f, spread in zip(doublet_frequencies, spreads)]
        model = np.log(open_loop(frequency, gm_over_c, dc_gain, pole, doublets))
        difference = model - target
        difference.imag = (difference.imag + np.pi) % (2 * np.pi) - np.pi
        return np.concatenate([difference.real, difference.imag])

    excess = -np.angle(gain[keep][-1] * 1j)
    first = frequency[-1] / np.tan(np.clip(excess, 0.05, 1.5))
    parameters = np.concatenate([[np.log(first)], np.zeros(len(doublet_frequencies))])
    for _ in range(50):
        error = residual(parameters)
        jacobian = np.empty((error.size, parameters.size))
        for index in range(parameters.size):
            step = np.zeros_like(parameters)
            step[index] = 1e-6
            jacobian[:, index] = (residual(parameters + step) - error) / 1e-6
        update = np.linalg.lstsq(jacobian, -error, rcond=None)[0]
        update = np.clip(update, -0.5, 0.5)
        parameters = parameters + update
        parameters[1:] = np.clip(parameters[1:], -0.5, 2.0)
        if np.max(np.abs(update)) < 1e-9:
            break
    rms = float(np.sqrt(np.mean(residual(parameters) ** 2)))
    return float(np.exp(parameters[0])), [float(value) for value in parameters[1:]], rms
