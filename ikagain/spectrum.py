"""THD and SNDR of a coherently sampled sine record."""
import math

import numpy as np

HARMONICS = 9
LEAKAGE_DBC = -60.0
LEAKAGE_BINS = 3


class RecordError(Exception):
    """A record that is cut short, garbled, or not sampled coherently."""


def write_record(path, samples, cycles, rate):
    samples = np.asarray(samples, float)
    with open(path, "w") as handle:
        handle.write(f"# samples={samples.size} cycles={cycles} rate_hz={rate:.9g}\n")
        for value in samples:
            handle.write(f"{value:.12e}\n")


def read_record(path):
    """Samples, cycles and rate of a record written by write_record."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error
    if not lines or not lines[0].startswith("#"):
        raise RecordError(f"{path}: no header line")
    try:
        fields = dict(item.split("=", 1) for item in lines[0][1:].split())
        count, cycles, rate = int(fields["samples"]), int(fields["cycles"]), float(fields["rate_hz"])
    except (KeyError, ValueError) as error:
        raise RecordError(f"{path}: unreadable header ({lines[0]})") from error
    body = lines[1:]
    if len(body) != count:
        raise RecordError(f"{path}: {len(body)} samples, the header says {count}")
    try:
        samples = np.array([float(line) for line in body])
    except ValueError as error:
        raise RecordError(f"{path}: unparsed sample ({error})") from error
    if not np.all(np.isfinite(samples)):
        raise RecordError(f"{path}: sample that is not a number")
    return samples, cycles, rate


def power_spectrum(samples):
    """One-sided power of each bin, in the square of the samples' unit."""
    count = samples.size
    spectrum = np.abs(np.fft.rfft(samples)) ** 2 / count ** 2
    spectrum[1:] *= 2
    if count % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def harmonic_bin(order, cycles, count):
    """Bin of a harmonic after folding about the Nyquist frequency."""
    folded = (order * cycles) % count
    return min(folded, count - folded)


def check_coherent(samples, cycles):
    """Refuse a record whose stated cycles do not give one clean fundamental bin."""
    count = samples.size
    if count < 64:
        raise RecordError(f"{count} samples, too few for a spectrum")
    if not 0 < cycles < count / 2:
        raise RecordError(f"{cycles} cycles in {count} samples is not below Nyquist")
    if math.gcd(cycles, count) != 1:
        raise RecordError(f"{cycles} cycles and {count} samples share a factor, so phases repeat")
    spectrum = power_spectrum(samples - np.mean(samples))
    peak = int(np.argmax(spectrum[1:])) + 1
    if peak != cycles:
        raise RecordError(f"largest tone in bin {peak}, not in bin {cycles}")
    near = [cycles + offset for offset in range(-LEAKAGE_BINS, LEAKAGE_BINS + 1)
            if offset and 0 < cycles + offset < spectrum.size]
    leakage = 10 * math.log10(np.sum(spectrum[near]) / spectrum[cycles])
    if leakage > LEAKAGE_DBC:
        raise RecordError(f"{leakage:.1f} dBc beside the fundamental, the record is not coherent")
    return spectrum


def analyse(samples, cycles, harmonics=HARMONICS):
    """THD (dBc, harmonics 2 to harmonics) and SNDR (dB) of a coherent record."""
    samples = np.asarray(samples, float)
    spectrum = check_coherent(samples, cycles)
    count = samples.size
    fundamental = spectrum[cycles]

    bins = [harmonic_bin(order, cycles, count) for order in range(2, harmonics + 1)]
    if any(index in (0, cycles) for index in bins) or len(set(bins)) != len(bins):
        raise RecordError(f"harmonics of bin {cycles} fold onto DC, the fundamental or each other")
    distortion = float(np.sum(spectrum[bins]))
    rest = float(np.sum(spectrum[1:]) - fundamental)
    if distortion <= 0 or rest <= 0:
        raise RecordError("a spectrum with no power beside the fundamental")
    return 10 * math.log10(distortion / fundamental), 10 * math.log10(fundamental / rest)
