"""Open-loop gain against output swing, from the gain_swing sweep."""
import numpy as np

REACH = 0.2


class GainCurve:
    """Input that the OTA needs to hold each differential output, offset removed.

    The curve is the static transfer of the OTA itself, so its slope gives the
    gain at each output and its bend gives the stage's harmonics.
    """

    def __init__(self, vout, vin):
        vout, vin = np.asarray(vout, float), np.asarray(vin, float)
        if vout.size < 5 or vout.size != vin.size:
            raise ValueError("a gain curve needs at least five points of equal length")
        order = np.argsort(vout)
        self.vout, self.vin = vout[order], vin[order]
        if np.any(np.diff(self.vout) <= 0):
            raise ValueError("two points of the gain curve share one output voltage")
        self.offset = float(np.interp(0.0, self.vout, self.vin))
        self.end_slopes = ((self.vin[1] - self.vin[0]) / (self.vout[1] - self.vout[0]),
                           (self.vin[-1] - self.vin[-2]) / (self.vout[-1] - self.vout[-2]))

    @classmethod
    def from_gain(cls, vout, gain):
        """Curve of an OTA whose gain at each output is given (V/V)."""
        vout = np.asarray(vout, float)
        slope = 1.0 / np.asarray(gain, float)
        vin = np.concatenate([[0.0], np.cumsum(0.5 * (slope[1:] + slope[:-1]) * np.diff(vout))])
        return cls(vout, vin)

    def error(self, vout):
        """Input-referred error needed to hold vout, in volts.

        Up to REACH beyond the sweep the curve goes on at its end slopes, which
        covers the overshoot of a step. Further out it is not known.
        """
        vout = np.asarray(vout, float)
        if np.any(vout < self.vout[0] - REACH) or np.any(vout > self.vout[-1] + REACH):
            raise ValueError(f"output beyond the gain curve's {self.vout[0]:.3f} to {self.vout[-1]:.3f} V")
        inside = np.interp(vout, self.vout, self.vin)
        below = self.vin[0] + (vout - self.vout[0]) * self.end_slopes[0]
        above = self.vin[-1] + (vout - self.vout[-1]) * self.end_slopes[1]
        value = np.where(vout < self.vout[0], below, np.where(vout > self.vout[-1], above, inside))
        return value - self.offset

    def gain_db(self, vout):
        slope = np.gradient(self.vin, self.vout)
        return -20 * np.log10(np.abs(np.interp(vout, self.vout, slope)))

    def lowest_gain_db(self, span):
        inside = np.abs(self.vout) <= span / 2 + 1e-12
        return float(np.min(self.gain_db(self.vout[inside])))
