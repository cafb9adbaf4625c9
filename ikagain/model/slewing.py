"""Slewing: the OTA's output current is limited to what its tail can steer."""
import numpy as np


class CurrentLimit:
    """Transconductor gm (A/V) whose differential output current is clipped.

    Currents are in the differential frame of the loop, so a slew rate is the
    limit over the per-side load. The rising and falling limits may differ.
    """

    def __init__(self, gm, rise, fall):
        if gm <= 0 or rise <= 0 or fall <= 0:
            raise ValueError("gm and both current limits must be positive")
        self.gm, self.rise, self.fall = gm, rise, fall

    @classmethod
    def from_slew(cls, gm, slew_rise, slew_fall, load):
        """Limits from slew rates (V/s) measured on a known per-side load (F)."""
        return cls(gm, slew_rise * load, slew_fall * load)

    def current(self, drive):
        return np.clip(self.gm * drive, -self.fall, self.rise)
