import numpy as np
import pytest

from lawn import startup
from lawn.data import MeasurementError

TIME = np.linspace(0, 7e-6, 7001)
RAMP = 1e-6
FULL_SCALE = 1.95e-3


def ramp_supply(time=TIME, ramp=RAMP, vdd=1.8):
    return vdd * np.clip(time / ramp, 0, 1) if ramp else np.full_like(time, vdd)


def exponential(time=TIME, start=RAMP, tau=0.2e-6, final=FULL_SCALE, first=0.0):
    """Zero before start, then a first-order approach from first to final: 1% is reached tau ln(|final - first| / 0.01 final) later."""
    return np.where(time < start, 0.0, final + (first - final) * np.exp(-(time - start) / tau))


def write(path, time, supply, current):
    np.savetxt(path, np.column_stack([time, supply, time, current]))


def test_first_order_settling_reads_its_known_time():
    settle, final = startup.settling(TIME, ramp_supply(), exponential())
    assert 1e6 * settle == pytest.approx(0.2 * np.log(100), rel=0.01)
    assert final == pytest.approx(FULL_SCALE, rel=1e-4)


@pytest.mark.parametrize("first", [0.0, 2 * FULL_SCALE])
def test_approach_from_below_and_above_read_alike(first):
    settle, _ = startup.settling(TIME, ramp_supply(), exponential(first=first))
    assert 1e6 * settle == pytest.approx(0.2 * np.log(100), rel=0.01)


def test_time_counts_from_the_end_of_the_ramp():
    # a 2 us ramp and a start at 2 us read the same time as a 1 us ramp and a start at 1 us, within
    # the 0.1% of the ramp that the supply band takes off its end
    late = startup.settling(TIME, ramp_supply(ramp=2e-6), exponential(start=2e-6))[0]
    early = startup.settling(TIME, ramp_supply(), exponential())[0]
    assert late == pytest.approx(early, abs=3e-9)
    # a supply at full from the start counts from t = 0
    held = startup.settling(TIME, ramp_supply(ramp=0), exponential())[0]
    assert held == pytest.approx(early + RAMP, rel=1e-3)


@pytest.mark.parametrize("sizes", [(0.2, 0.02), (0.02, 0.2)])
def test_the_last_excursion_sets_the_time(sizes):
    current = exponential(tau=0.05e-6)
    for at, size in zip((1.5e-6, 3.0e-6), sizes):
        current = np.where((TIME > at) & (TIME < at + 0.1e-6), FULL_SCALE * (1 + size), current)
    settle = startup.settling(TIME, ramp_supply(), current)[0]
    assert 1e6 * settle == pytest.approx(3.1 - 1.0, abs=0.002)


@pytest.mark.parametrize("final", [0.0, 1e-9, 1.0e-3, 3.0e-3, -FULL_SCALE])
def test_dead_or_wrong_full_scale_fails(final):
    # a bias generator stuck at zero current would otherwise read a settling time of 0
    with pytest.raises(MeasurementError, match="outside"):
        startup.settling(TIME, ramp_supply(), exponential(final=final))


def test_record_that_starts_at_full_scale_fails():
    with pytest.raises(MeasurementError, match="not from zero current"):
        startup.settling(TIME, ramp_supply(ramp=0), np.full_like(TIME, FULL_SCALE))


def test_current_still_moving_at_the_end_fails():
    with pytest.raises(MeasurementError, match="still leaves"):
        startup.settling(TIME, ramp_supply(), exponential(tau=2e-6))


def test_supply_still_ramping_fails():
    with pytest.raises(MeasurementError, match="supply"):
        startup.settling(TIME, ramp_supply(ramp=8e-6), exponential())


def test_main_prints_both_runs(tmp_path, monkeypatch, capsys):
    write(tmp_path / "startup_ramp.txt", TIME, ramp_supply(), exponential())
    write(tmp_path / "startup_zero.txt", TIME, ramp_supply(ramp=0), exponential(start=0, tau=0.3e-6, final=2.0e-3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    startup.main()
    printed = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["settle_us"] == pytest.approx(0.2 * np.log(100), rel=0.01)
    assert printed["fs_final_ma"] == pytest.approx(1.95, rel=1e-3)
    assert printed["zero_state_settle_us"] == pytest.approx(0.3 * np.log(100), rel=0.01)
    assert printed["zero_state_fs_final_ma"] == pytest.approx(2.0, rel=1e-3)


def test_missing_or_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path / "startup_ramp.txt", TIME, ramp_supply(), exponential())
    with pytest.raises(SystemExit) as stop:
        startup.main()
    assert stop.value.code != 0

    (tmp_path / "startup_zero.txt").write_text("0 1.8 0 x\n1e-6 1.8 1e-6 2e-3\n")
    with pytest.raises(SystemExit) as stop:
        startup.main()
    assert stop.value.code != 0

    np.savetxt(tmp_path / "startup_zero.txt", np.column_stack([TIME, ramp_supply(), TIME]))
    with pytest.raises(SystemExit) as stop:
        startup.main()
    assert stop.value.code != 0


def test_dead_bias_prints_its_final_current_and_no_settling_time(tmp_path, monkeypatch, capsys):
    write(tmp_path / "startup_ramp.txt", TIME, ramp_supply(), exponential())
    write(tmp_path / "startup_zero.txt", TIME, ramp_supply(ramp=0), np.full_like(TIME, 1e-10))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    startup.main()
    printed = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["zero_state_fs_final_ma"] == pytest.approx(1e-7, rel=1e-3)
    assert "zero_state_settle_us" not in printed
    assert printed["settle_us"] == pytest.approx(0.2 * np.log(100), rel=0.01)
