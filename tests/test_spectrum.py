import math
import pathlib

import numpy as np
import pytest

from ikagain import spectrum

CASES = pathlib.Path(__file__).parent / "cases"
COUNT = 4096
CYCLES = 199


def tone(cycles, amplitude=0.8, count=COUNT, phase=0.3):
    return amplitude * np.sin(2 * math.pi * cycles * np.arange(count) / count + phase)


# THD and SNDR of known records

def test_third_harmonic_at_known_level():
    level = 10 ** (-70 / 20)
    record = tone(CYCLES) + level * tone(3 * CYCLES, phase=1.1)
    thd, _ = spectrum.analyse(record, CYCLES)
    assert thd == pytest.approx(-70.0, abs=0.01)


def test_harmonic_at_twice_the_level_reads_6_db_higher():
    level = 2 * 10 ** (-70 / 20)
    record = tone(CYCLES) + level * tone(3 * CYCLES, phase=1.1)
    thd, _ = spectrum.analyse(record, CYCLES)
    assert thd == pytest.approx(-63.98, abs=0.01)


def test_tone_off_the_harmonic_bins_is_not_distortion():
    # the same tone one bin beside the third harmonic counts as noise and not as THD
    level = 10 ** (-70 / 20)
    record = tone(CYCLES) + level * tone(3 * CYCLES + 1) + 1e-7 * tone(2 * CYCLES)
    thd, sndr = spectrum.analyse(record, CYCLES)
    assert thd == pytest.approx(-140.0, abs=0.01)
    assert sndr == pytest.approx(70.0, abs=0.01)


def test_harmonic_above_nyquist_folds_back():
    cycles = 1021
    level = 10 ** (-80 / 20)
    record = tone(cycles) + level * tone(3 * cycles)
    assert spectrum.harmonic_bin(3, cycles, COUNT) == COUNT - 3 * cycles
    thd, _ = spectrum.analyse(record, cycles)
    assert thd == pytest.approx(-80.0, abs=0.01)


def test_cubic_gives_its_third_harmonic():
    a1, a3, amplitude = 4.0, -2e-3, 0.2
    x = tone(CYCLES, amplitude=amplitude)
    thd, _ = spectrum.analyse(a1 * x + a3 * x ** 3, CYCLES)
    expected = 20 * math.log10(abs(a3) * amplitude ** 3 / 4 / (a1 * amplitude + 0.75 * a3 * amplitude ** 3))
    assert thd == pytest.approx(expected, abs=0.01)
    assert thd == pytest.approx(20 * math.log10(abs(a3) * amplitude ** 2 / (4 * a1)), abs=0.01)


def test_sndr_of_known_noise():
    generator = np.random.default_rng(7)
    sigma = 1e-4
    record = tone(CYCLES) + sigma * generator.standard_normal(COUNT)
    _, sndr = spectrum.analyse(record, CYCLES)
    assert sndr == pytest.approx(10 * math.log10(0.8 ** 2 / 2 / sigma ** 2), abs=0.2)


@pytest.mark.parametrize("second, third", [(-70, -76), (-76, -70)])
def test_thd_sums_unequal_harmonics_in_either_order(second, third):
    record = tone(CYCLES) + 10 ** (second / 20) * tone(2 * CYCLES) + 10 ** (third / 20) * tone(3 * CYCLES)
    thd, _ = spectrum.analyse(record, CYCLES)
    assert thd == pytest.approx(10 * math.log10(10 ** (-7.0) + 10 ** (-7.6)), abs=0.01)


# records that must be refused

def test_record_that_is_not_coherent():
    with pytest.raises(spectrum.RecordError, match="not coherent"):
        spectrum.analyse(tone(CYCLES + 0.37), CYCLES)


def test_tone_in_another_bin_than_stated():
    with pytest.raises(spectrum.RecordError, match="bin"):
        spectrum.analyse(tone(CYCLES + 2), CYCLES)


def test_cycles_sharing_a_factor_with_the_record():
    with pytest.raises(spectrum.RecordError, match="share a factor"):
        spectrum.analyse(tone(200), 200)


def test_truncated_record():
    with pytest.raises(spectrum.RecordError, match="3 samples"):
        spectrum.read_record(CASES / "spectrum_cut_record.txt")


def test_garbled_record():
    with pytest.raises(spectrum.RecordError, match="unparsed"):
        spectrum.read_record(CASES / "spectrum_garbled_record.txt")


def test_missing_record(tmp_path):
    with pytest.raises(spectrum.RecordError):
        spectrum.read_record(tmp_path / "none.txt")


def test_record_round_trip(tmp_path):
    record = tone(CYCLES)
    spectrum.write_record(tmp_path / "record.txt", record, CYCLES, 2e6)
    samples, cycles, rate = spectrum.read_record(tmp_path / "record.txt")
    assert cycles == CYCLES and rate == 2e6
    assert np.allclose(samples, record, atol=1e-12)
