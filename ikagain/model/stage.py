"""The switched-capacitor stage run sample by sample: sample on phase 1, amplify on phase 2."""
import math

import numpy as np

from ikagain import measure

RATE = 2e6
AMPLIFY = 239e-9
READ_BEFORE = 2e-9
STEP = 0.025e-9
SETTLE_PHASE = 1e-6
SETTLE_TAIL = 0.2


class Capacitors:
    """Per-side capacitances of the stage on phase 2, in farads.

    extra is the load on the output besides the ADC and the OTA's own
    capacitance (switches and Cf's bottom plate), and parasitic is what the
    top plate sees besides Cs and Cf.
    """

    def __init__(self, sampling, feedback, parasitic, adc, own, extra):
        self.sampling, self.feedback, self.parasitic = sampling, feedback, parasitic
        self.adc, self.own, self.extra = adc, own, extra

    @property
    def total(self):
        return self.sampling + self.feedback + self.parasitic

    @property
    def beta(self):
        return self.feedback / self.total

    @property
    def gain(self):
        return (self.sampling + self.feedback) / self.feedback

    @property
    def direct(self):
        """Load on the output node itself."""
        return self.adc + self.own + self.extra

    @property
    def load(self):
        """Load that the OTA current charges, Cf in series with the top plate included."""
        return self.direct + self.feedback * (1 - self.beta)


class Stage:
    def __init__(self, loop, capacitors, clock_delay, sampling_noise=0.0, ota_noise=0.0,
                 step=STEP, amplify=AMPLIFY):
        self.loop, self.capacitors = loop, capacitors
        self.clock_delay = clock_delay
        self.sampling_noise, self.ota_noise = sampling_noise, ota_noise
        self.step, self.amplify_time = step, amplify

    def released(self, held, sampled):
        """Output just after the feedback switch closes, by charge sharing with Cf's bottom plate."""
        caps = self.capacitors
        charge = caps.direct * held + caps.feedback * sampled * (1 - caps.beta * caps.gain)
        return charge / caps.load

    def settle_time(self, start=-0.8, sampled=0.2):
        """Settling from the rising edge of phase 2 to 0.025% of the final value, in seconds.

        The output is held at start until the feedback switch closes one clock
        delay after the edge. The final value is the mean over the last part of
        a long phase, as in the transistor bench.
        """
        target = self.capacitors.gain * sampled
        first = self.released(np.array([start]), np.array([sampled]))
        _, waveform = self.loop.amplify(first, np.array([target]), SETTLE_PHASE, self.step, record=True)
        time = np.arange(waveform.shape[0]) * self.step + self.clock_delay
        time = np.concatenate([[0.0], time])
        output = np.concatenate([[start], waveform[:, 0]])
        final = float(np.mean(output[time >= time[-1] - SETTLE_TAIL * SETTLE_PHASE]))
        return measure.settling_time(time, output, 0.0, final)

    def run(self, inputs, seed=1):
        """Held output at the end of each phase 2 for a record of differential inputs.

        Each phase 1 resets the output to zero and samples the input with its
        kT/C noise, so the samples are independent and run side by side.
        """
        generator = np.random.default_rng(seed)
        inputs = np.asarray(inputs, float)
        sampled = inputs + self.sampling_noise * generator.standard_normal(inputs.size)
        target = self.capacitors.gain * sampled
        first = self.released(np.zeros_like(sampled), sampled)
        duration = self.amplify_time - self.clock_delay - READ_BEFORE
        output = self.loop.amplify(first, target, duration, self.step)
        return output + self.ota_noise * generator.standard_normal(inputs.size)


def sine_input(count, cycles, amplitude):
    phase = 2 * math.pi * cycles * np.arange(count) / count
    return amplitude * np.sin(phase)
