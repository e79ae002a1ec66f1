import numpy as np
import pytest
from scipy.optimize import brentq

from lawn import replica_loop
from lawn.data import MeasurementError

FREQUENCY = np.logspace(-2, 9, 221)
KICK, TAU, STEP = 100e-9, 20e-9, 6e-3


def loop_gain(frequency, gain, poles):
    s = 2j * np.pi * np.asarray(frequency, float)
    return gain / ((1 + s / (2 * np.pi * poles[0])) * (1 + s / (2 * np.pi * poles[1])))


def write_loop(folder, name, gain, poles):
    """Two injection runs whose voltage and current ratios are equal, X = 2 T + 1, so the return ratio is T."""
    ratio = 2 * loop_gain(FREQUENCY, gain, poles) + 1
    one = np.ones_like(ratio)
    for run, vectors in (("voltage", (-ratio, one)), ("current", (one, -1 / (1 + ratio)))):
        columns = []
        for vector in vectors:
            columns += [FREQUENCY, np.real(vector), np.imag(vector)]
        np.savetxt(folder / f"{name}_{run}.txt", np.column_stack(columns))


def expected_margin(gain, poles):
    unity = brentq(lambda f: abs(loop_gain(f, gain, poles)) - 1, 1, 1e9)
    return 180 + np.degrees(np.angle(loop_gain(unity, gain, poles)))


def kick_record(taus, length=4.1e-6):
    """vbs kicked at 100 ns and vbh at 2.1 us, each decaying from STEP with its own time constant."""
    time = np.union1d(np.linspace(0, length, 8001), np.linspace(0, 300e-9, 3001) + KICK)
    time = np.union1d(time, np.linspace(0, 300e-9, 3001) + replica_loop.KICKS["vbh"])
    levels = []
    for base, kick, tau in ((1.46, replica_loop.KICKS["vbs"], taus[0]), (1.34, replica_loop.KICKS["vbh"], taus[1])):
        after = time >= kick
        level = np.full_like(time, base)
        level[after] += STEP * np.exp(-(time[after] - kick) / tau)
        levels.append(level)
    return time, levels


def write_kick(folder, time, levels):
    np.savetxt(folder / "replica_kick.txt", np.column_stack([time, levels[0], time, levels[1]]))


def read(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_exponential_settles_at_its_log_ratio():
    time, levels = kick_record((TAU, 2 * TAU))
    expected = TAU * np.log(STEP / replica_loop.TOLERANCE)
    assert replica_loop.settle_time(time, levels[0], KICK) == pytest.approx(expected, rel=0.01)
    assert replica_loop.settle_time(time, levels[1], replica_loop.KICKS["vbh"]) == pytest.approx(2 * expected, rel=0.01)


def test_both_loops_read_from_their_own_files(tmp_path, monkeypatch, capsys):
    write_loop(tmp_path, "vbs", 300, (1e4, 40e6))
    write_loop(tmp_path, "vbh", 30, (1e5, 8e6))
    write_kick(tmp_path, *kick_record((TAU, 3 * TAU)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert replica_loop.main() == 0
    printed = read(capsys)
    assert printed["vbs_loop_gain_db"] == pytest.approx(20 * np.log10(300), abs=0.01)
    assert printed["vbh_loop_gain_db"] == pytest.approx(20 * np.log10(30), abs=0.01)
    assert printed["vbs_phase_margin_deg"] == pytest.approx(expected_margin(300, (1e4, 40e6)), abs=0.3)
    assert printed["vbh_phase_margin_deg"] == pytest.approx(expected_margin(30, (1e5, 8e6)), abs=0.3)
    settle = TAU * np.log(STEP / replica_loop.TOLERANCE) * 1e9
    assert printed["vbs_settle_ns"] == pytest.approx(settle, rel=0.01)
    assert printed["vbh_settle_ns"] == pytest.approx(3 * settle, rel=0.01)


def test_a_ringing_level_fails():
    time, levels = kick_record((TAU, TAU))
    ringing = levels[0] + 5e-3 * np.sin(2 * np.pi * time / 35.8e-9) * (time > KICK)
    with pytest.raises(MeasurementError):
        replica_loop.settle_time(time, ringing, KICK)


def test_a_missing_kick_fails():
    time, _ = kick_record((TAU, TAU))
    with pytest.raises(MeasurementError):
        replica_loop.settle_time(time, np.full_like(time, 1.46), KICK)


def test_a_window_past_the_record_fails():
    time, levels = kick_record((TAU, TAU), length=3e-6)
    with pytest.raises(MeasurementError):
        replica_loop.settle_time(time, levels[1], replica_loop.KICKS["vbh"])


def test_positive_feedback_fails(tmp_path, monkeypatch):
    write_loop(tmp_path, "vbs", -300, (1e4, 40e6))
    write_loop(tmp_path, "vbh", 30, (1e5, 8e6))
    write_kick(tmp_path, *kick_record((TAU, TAU)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert replica_loop.main() == 1


def test_missing_or_garbled_files_fail(tmp_path, monkeypatch):
    write_loop(tmp_path, "vbs", 300, (1e4, 40e6))
    write_loop(tmp_path, "vbh", 30, (1e5, 8e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert replica_loop.main() == 1
    (tmp_path / "replica_kick.txt").write_text("0 1.46 0\n1e-9 oops\n")
    assert replica_loop.main() == 1
    write_kick(tmp_path, *kick_record((TAU, TAU)))
    (tmp_path / "vbh_current.txt").unlink()
    assert replica_loop.main() == 1
