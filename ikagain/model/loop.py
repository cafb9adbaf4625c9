"""Amplify phase of the stage: charge on the output, OTA current from its filtered drive."""
import numpy as np


class Loop:
    """Closed loop of the stage on phase 2, every quantity differential.

    The top plate holds the charge sampled on phase 1, so the OTA input is
    beta (v - G vin), and the ideal output G vin is the target. The output group (load, and Cf's bottom plate) takes the
    OTA current, so dv/dt = i / load, where load is the per-side load seen
    through Cf. The OTA's drive passes its second pole and its doublets before
    the transconductor, less the static error that holds the output.
    """

    def __init__(self, beta, load, limit, second_pole, doublets=(), curve=None):
        self.beta, self.load = beta, load
        self.limit, self.curve = limit, curve
        self.second_pole = 2 * np.pi * second_pole
        self.doublets = list(doublets)

    def bandwidth(self):
        """Closed-loop bandwidth, in rad/s, of the loop's single pole."""
        return self.beta * self.limit.gm / self.load

    def amplify(self, start, target, duration, step, record=False):
        """Output after duration (s) from start, for the ideal output target.

        start and target are arrays of samples run side by side. With record,
        the waveform of every step comes back too.
        """
        start, target = np.atleast_1d(np.asarray(start, float)), np.atleast_1d(np.asarray(target, float))
        count = int(round(duration / step))
        output = start.copy()
        decay = 1 - np.exp(-self.second_pole * step)
        weights = [doublet.split() for doublet in self.doublets]
        decays = [1 - np.exp(-doublet.pole * step) for doublet in self.doublets]

        # The OTA input sat at zero through phase 1, so every filter starts from rest.
        pole_state = np.zeros_like(output)
        doublet_states = [np.zeros_like(output) for _ in self.doublets]
        waveform = [output.copy()] if record else None
        for _ in range(count):
            drive = self.beta * (target - output)
            pole_state += (drive - pole_state) * decay
            filtered = pole_state
            for (direct, slow), doublet_decay, state in zip(weights, decays, doublet_states):
                state += (filtered - state) * doublet_decay
                filtered = direct * filtered + slow * state
            if self.curve is not None:
                filtered = filtered - self.curve.error(output)
            output = output + self.limit.current(filtered) / self.load * step
            if record:
                waveform.append(output.copy())
        if record:
            return output, np.array(waveform)
        return output
