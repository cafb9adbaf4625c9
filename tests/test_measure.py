import math
import pathlib

import numpy as np
import pytest

from ikagain import measure, post

CASES = pathlib.Path(__file__).parent / "cases"


def exponential_step(tau, final=0.8, start=10e-9, stop=400e-9, points=40001):
    time = np.linspace(0, stop, points)
    signal = np.where(time < start, -final, final - 2 * final * np.exp(-(time - start) / tau))
    return time, signal


def write_record(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# settling

def test_settling_of_known_exponential():
    tau = 10e-9
    time, signal = exponential_step(tau)
    expected = tau * math.log(2 / measure.SETTLE_TOLERANCE)
    assert measure.settling_time(time, signal, 10e-9, 0.8) == pytest.approx(expected, rel=2e-3)


def test_settling_of_negative_step_uses_its_own_sign():
    tau = 10e-9
    time, signal = exponential_step(tau, final=-0.8)
    expected = tau * math.log(2 / measure.SETTLE_TOLERANCE)
    assert measure.settling_time(time, signal, 10e-9, -0.8) == pytest.approx(expected, rel=2e-3)
    with pytest.raises(measure.NotSettled):
        measure.settling_time(time, signal, 10e-9, 0.8)


def test_step_that_settles_too_late():
    tau = 30e-9
    time, signal = exponential_step(tau)
    settle = measure.settling_time(time, signal, 10e-9, 0.8)
    assert settle == pytest.approx(tau * math.log(2 / measure.SETTLE_TOLERANCE), rel=2e-3)
    assert settle > 200e-9


def test_late_ringing_sets_the_time():
    time, signal = exponential_step(5e-9)
    signal = signal + np.where((time > 150e-9) & (time < 151e-9), 1e-3, 0.0)
    assert measure.settling_time(time, signal, 10e-9, 0.8) == pytest.approx(141e-9, abs=0.2e-9)


def test_record_ending_outside_the_band():
    time, signal = exponential_step(100e-9)
    with pytest.raises(measure.NotSettled):
        measure.settling_time(time, signal, 10e-9, 0.8)


def test_last_phase_edge_and_final_value():
    time = np.linspace(0, 600e-9, 60001)
    clock = np.where((time > 100e-9) & (time < 300e-9) | (time > 400e-9), 1.8, 0.0)
    differential = np.where(time < 400e-9, -0.8, 0.8 - 1.6 * np.exp(-(time - 400e-9) / 8e-9))
    settle, final, edge = measure.settling_of_last_phase(time, clock, differential)
    assert edge == pytest.approx(400e-9, abs=1e-11)
    assert final == pytest.approx(0.8, abs=1e-6)
    assert settle == pytest.approx(8e-9 * math.log(2 / measure.SETTLE_TOLERANCE), rel=3e-3)


def test_record_not_ending_in_amplify_phase():
    time = np.linspace(0, 600e-9, 6001)
    clock = np.where((time > 100e-9) & (time < 500e-9), 1.8, 0.0)
    with pytest.raises(measure.RecordError):
        measure.settling_of_last_phase(time, clock, np.full_like(time, 0.8))


# records

def test_truncated_record(tmp_path):
    time, signal = exponential_step(10e-9)
    path = tmp_path / "settling.dat"
    write_record(path, {"time": time, "v(phi2)": np.full_like(time, 1.8),
                        "v(outp)": 0.9 + signal / 2, "v(outn)": 0.9 - signal / 2})
    measure.read_record(path, ["time", "v(outp)"], until=400e-9)
    with pytest.raises(measure.RecordError, match="short of"):
        measure.read_record(path, ["time", "v(outp)"], until=800e-9)


def test_missing_garbled_and_cut_records(tmp_path):
    with pytest.raises(measure.RecordError):
        measure.read_record(tmp_path / "absent.dat", ["time"])
    with pytest.raises(measure.RecordError, match="unparsed"):
        measure.read_record(CASES / "garbled_record.dat", ["time", "v(outp)"])
    with pytest.raises(measure.RecordError, match="unequal"):
        measure.read_record(CASES / "cut_record.dat", ["time", "v(outp)"])
    with pytest.raises(measure.RecordError, match="no column"):
        measure.read_record(CASES / "garbled_record.dat", ["time", "v(xp)"])


# staircase

def test_staircase_gain_offset_and_inl():
    inputs = np.linspace(-0.2, 0.2, 17)
    bow = 2 * measure.OUTPUT_LSB * (1 - (inputs / 0.2) ** 2)
    gain, offset, inl = measure.staircase(inputs, 4.0 * inputs + 1e-3 + bow)
    assert gain == pytest.approx(4.0, abs=1e-4)
    assert offset == pytest.approx(1e-3 + bow.mean(), abs=2e-5)
    assert 1.0 < inl < 1.5


def test_staircase_of_half_gain():
    inputs = np.linspace(-0.2, 0.2, 9)
    gain, _, inl = measure.staircase(inputs, 2.0 * inputs)
    assert gain == pytest.approx(2.0)
    assert inl == pytest.approx(0.0, abs=1e-9)


def test_staircase_needs_steps():
    with pytest.raises(ValueError):
        measure.staircase([0.1, 0.1, 0.1], [0.4, 0.4, 0.4])


def test_held_samples_read_ends_of_phases():
    time = np.linspace(0, 2e-6, 200001)
    phase = np.mod(time, 500e-9)
    phi1 = np.where((phase > 5e-9) & (phase < 245e-9), 1.8, 0.0)
    phi2 = np.where((phase > 255e-9) & (phase < 495e-9), 1.8, 0.0)
    step = np.floor(time / 500e-9)
    vin = 0.05 * step
    vout = np.where(phi2 > 0, 4 * vin, 0.0)
    inputs, outputs = measure.held_samples(time, phi2, vout, vin, phi1)
    assert np.allclose(inputs, [0.0, 0.05, 0.1, 0.15])
    assert np.allclose(outputs, 4 * inputs)


# gain against swing

def sweep(gain_at_low, gain_at_high):
    vout = np.linspace(-0.9, 0.9, 181)
    middle = 0.5 * (vout[1:] + vout[:-1])
    gain = np.interp(middle, [-0.9, 0.9], [gain_at_low, gain_at_high])
    vin = np.concatenate([[0.0], np.cumsum(np.diff(vout) / gain)])
    return vin - vin[90], vout


@pytest.mark.parametrize("low, high, side", [(1e3, 1e4, -1), (1e4, 1e3, 1)])
def test_gain_against_swing_picks_the_worst_side(low, high, side):
    vin, vout = sweep(low, high)
    gain_db, where = measure.gain_against_swing(vin, vout, 1.6)
    worst = 20 * math.log10(np.interp(0.8 * side, [-0.9, 0.9], [low, high]))
    assert gain_db == pytest.approx(worst, abs=0.05)
    assert where == pytest.approx(0.8 * side, abs=0.011)


def test_gain_against_swing_inverting_sign():
    vin, vout = sweep(1e4, 1e4)
    gain_db, _ = measure.gain_against_swing(-vin, vout, 1.6)
    assert gain_db == pytest.approx(80.0, abs=0.05)


def test_gain_against_swing_short_sweep():
    vin, vout = sweep(1e4, 1e4)
    inside = np.abs(vout) < 0.7
    with pytest.raises(measure.RecordError):
        measure.gain_against_swing(vin[inside], vout[inside], 1.6)


def test_gain_against_swing_repeated_output():
    vin, vout = sweep(1e4, 1e4)
    with pytest.raises(measure.RecordError, match="share"):
        measure.gain_against_swing(np.append(vin, vin[5]), np.append(vout, vout[5]), 1.6)


def split_sweep(low, high):
    """A sweep of known gain in the deck's three records: fine at the edges, coarse in the middle."""
    vin, vout = sweep(low, high)
    targets = np.round(vout, 3)
    parts = {
        "gain_swing_low.dat": (targets >= -0.82) & (targets <= -0.71),
        "gain_swing_middle.dat": np.isin(targets, np.round(np.arange(-0.7, 0.71, 0.1), 3)),
        "gain_swing_high.dat": (targets >= 0.71) & (targets <= 0.82),
    }
    return {name: (targets[keep], vin[keep], vout[keep]) for name, keep in parts.items()}


@pytest.mark.parametrize("low, high, side", [(2e3, 1e4, -1), (1e4, 2e3, 1)])
def test_post_gain_swing_joins_the_records(tmp_path, monkeypatch, capsys, low, high, side):
    for name, (target, vin, vout) in split_sweep(low, high).items():
        write_record(tmp_path / name, {"v-sweep": target, "v(vin)": vin, "v(vout)": vout})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["gain_swing"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    worst = 20 * math.log10(np.interp(0.8 * side, [-0.9, 0.9], [low, high]))
    assert float(printed["min_gain_db"]) == pytest.approx(worst, abs=0.05)
    assert float(printed["min_gain_at_v"]) == pytest.approx(0.8 * side, abs=1e-3)


def test_post_gain_swing_fails_without_a_record(tmp_path, monkeypatch):
    for name, (target, vin, vout) in split_sweep(1e4, 1e4).items():
        if name != "gain_swing_middle.dat":
            write_record(tmp_path / name, {"v-sweep": target, "v(vin)": vin, "v(vout)": vout})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["gain_swing"]) == 1


def test_post_gain_swing_fails_on_a_garbled_record(tmp_path, monkeypatch):
    for name, (target, vin, vout) in split_sweep(1e4, 1e4).items():
        write_record(tmp_path / name, {"v-sweep": target, "v(vin)": vin, "v(vout)": vout})
    (tmp_path / "gain_swing_high.dat").write_text((CASES / "garbled_record.dat").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["gain_swing"]) == 1


# post-processing commands

def test_post_settling_prints_figure(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 600e-9, 30001)
    clock = np.where(time > 100e-9, 1.8, 0.0)
    differential = np.where(time < 100e-9, -0.8, 0.8 - 1.6 * np.exp(-(time - 100e-9) / 10e-9))
    write_record(tmp_path / "settling.dat", {"time": time, "v(phi2)": clock,
                                             "v(outp)": 0.9 + differential / 2,
                                             "v(outn)": 0.9 - differential / 2})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["settling", "--until", "600e-9"]) == 0
    figure = float(capsys.readouterr().out.split("settle_ns =")[1].split()[0])
    assert figure == pytest.approx(10 * math.log(2 / measure.SETTLE_TOLERANCE), rel=3e-3)
    assert post.main(["settling", "--until", "700e-9"]) == 1


# wake-up

def wake_record(ready_at, settle_phase, tau=5e-9, release=1.0e-6, stop=6.0e-6):
    time = np.linspace(0, stop, 600001)
    pd = np.where(time < release, 1.8, 0.0)
    ready = np.where(time > ready_at, 1.8, 0.0)
    phase = np.mod(time, 500e-9)
    clock = np.where((phase > 255e-9) & (phase < 495e-9), 1.8, 0.0)
    start = settle_phase * 500e-9 + 255e-9
    differential = np.where(time < start, 0.3, 0.8 - 0.5 * np.exp(-np.maximum(time - start, 0) / tau))
    return time, pd, ready, clock, differential, start


@pytest.mark.parametrize("ready_at, settle_phase", [(3.3e-6, 7), (4.2e-6, 5)])
def test_wake_times_in_both_orders(ready_at, settle_phase):
    time, pd, ready, clock, differential, start = wake_record(ready_at, settle_phase)
    to_ready, to_settled = measure.wake_times(time, pd, ready, clock, differential)
    assert to_ready == pytest.approx(ready_at - 1.0e-6, abs=1e-10)
    expected = start + 5e-9 * math.log(0.5 / (0.8 * measure.SETTLE_TOLERANCE)) - 1.0e-6
    assert to_settled == pytest.approx(expected, abs=0.1e-9)


def test_wake_without_ready():
    time, pd, _, clock, differential, _ = wake_record(3.3e-6, 5)
    with pytest.raises(measure.RecordError, match="ready"):
        measure.wake_times(time, pd, np.zeros_like(time), clock, differential)


def test_wake_settling_only_in_last_phase():
    time, pd, ready, clock, differential, _ = wake_record(3.3e-6, 11)
    with pytest.raises(measure.NotSettled):
        measure.wake_times(time, pd, ready, clock, differential)


# start-up

def test_post_startup_takes_the_later_run(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 4e-6, 40001)
    ramp = np.where(time < 100e-9, 0.0, 140e-6 * (1 - np.exp(-(time - 100e-9) / 20e-9)))
    release = np.where(time < 1e-6, 0.0, 140e-6 * (1 - np.exp(-(time - 1e-6) / 50e-9)))
    write_record(tmp_path / "startup.dat", {"time": time, "i(vmeter_ramp)": ramp,
                                            "i(vmeter_release)": release})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup", "--until", "4e-6", "--copy", "ramp=100e-9", "--copy", "release=1e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ramp_settle_ns"]) == pytest.approx(20 * math.log(100), rel=5e-3)
    assert float(printed["settle_ns"]) == pytest.approx(50 * math.log(100), rel=5e-3)


def test_current_spread_of_known_finals():
    assert measure.current_spread([100e-6, -99e-6, 100e-6]) == pytest.approx(0.01)
    assert measure.current_spread([140e-6, 140e-6]) == 0.0


@pytest.mark.parametrize("finals", [[140e-6], [0.0, 0.0, 0.0]])
def test_current_spread_refuses_one_copy_or_all_at_zero(finals):
    with pytest.raises(ValueError):
        measure.current_spread(finals)


def test_record_names_in_lower_case(tmp_path):
    write_record(tmp_path / "startup.dat", {"time": [0.0, 1.0, 2.0], "I(vmeter_FAST)": [0.0, 1.0, 1.0]})
    assert measure.record_names(tmp_path / "startup.dat") == ["time", "i(vmeter_fast)"]
    with pytest.raises(measure.RecordError):
        measure.record_names(tmp_path / "none.dat")


def charging(time, start, tau, final=-140e-6):
    return final * (1 - np.exp(-np.clip(time - start, 0.0, None) / tau))


def startup_records(folder, slow_final=-140e-6, slow_ota_final=-1.5e-3, cut=False):
    """The startup bench's two records: fast ramp and release to 4 us, slow ramp to 100.6 us."""
    time = np.linspace(0, 4e-6, 40001)
    write_record(folder / "startup.dat", {
        "time": time,
        "i(vmeter_fast)": charging(time, 1e-6, 20e-9),
        "i(vmeter_fast_ota)": charging(time, 1e-6, 200e-9, -1.5e-3),
        "i(vmeter_release)": charging(time, 2.0005e-6, 50e-9),
        "i(vmeter_release_ota)": charging(time, 2.0005e-6, 100e-9, -1.5e-3)})
    slow = np.linspace(0, 100.6e-6 if not cut else 60e-6, 5031)
    write_record(folder / "startup_slow.dat", {
        "time": slow,
        "i(vmeter_slow)": charging(slow, 100e-6, 30e-9, slow_final),
        "i(vmeter_slow_ota)": charging(slow, 100e-6, 30e-9, slow_ota_final)})


STARTUP_ARGUMENTS = [
    "startup", "--until", "4e-6", "--extra-record", "startup_slow.dat=100.6e-6",
    "--copy", "fast=1e-6", "--load", "fast_ota", "--copy", "release=2.0005e-6", "--load", "release_ota",
    "--copy", "slow=100e-6", "--load", "slow_ota",
    "--agree", "fast,slow,release", "--agree", "fast_ota,slow_ota,release_ota"]


def test_post_startup_copies_loads_and_extra_record(tmp_path, monkeypatch, capsys):
    startup_records(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(STARTUP_ARGUMENTS) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["fast_settle_ns"]) == pytest.approx(20 * math.log(100), rel=5e-3)
    assert float(printed["release_settle_ns"]) == pytest.approx(50 * math.log(100), rel=5e-3)
    assert float(printed["slow_settle_ns"]) == pytest.approx(30 * math.log(100), rel=2e-2)
    assert float(printed["settle_ns"]) == pytest.approx(50 * math.log(100), rel=5e-3)
    assert float(printed["release_final_ua"]) == pytest.approx(140.0, rel=1e-4)
    assert float(printed["slow_ota_final_ua"]) == pytest.approx(1500.0, rel=1e-4)
    assert float(printed["spread_fast_pct"]) == pytest.approx(0.0, abs=0.01)


def test_post_startup_fails_on_a_copy_stuck_at_a_few_nanoamps(tmp_path, monkeypatch, capsys):
    startup_records(tmp_path, slow_final=-3e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(STARTUP_ARGUMENTS) == 1
    assert "apart" in capsys.readouterr().err


def test_post_startup_fails_on_a_load_that_ends_apart(tmp_path, monkeypatch):
    startup_records(tmp_path, slow_ota_final=-1.4e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(STARTUP_ARGUMENTS) == 1


def test_post_startup_refuses_a_cut_extra_record(tmp_path, monkeypatch, capsys):
    startup_records(tmp_path, cut=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(STARTUP_ARGUMENTS) == 1
    assert "short of" in capsys.readouterr().err


def test_post_startup_refuses_a_garbled_record(tmp_path, monkeypatch, capsys):
    startup_records(tmp_path)
    lines = (tmp_path / "startup.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "#-", 1)
    (tmp_path / "startup.dat").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(STARTUP_ARGUMENTS) == 1
    assert "unparsed value" in capsys.readouterr().err


def test_post_startup_refuses_a_missing_ammeter(tmp_path, monkeypatch, capsys):
    startup_records(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(STARTUP_ARGUMENTS[:3] + STARTUP_ARGUMENTS[5:]) == 1
    assert "no record has the ammeter of slow, slow_ota" in capsys.readouterr().err
