import numpy as np
import pytest

from lawn import glitch
from lawn.data import MeasurementError

PERIOD, TAU, STEP = 10e-9, 100e-12, 1.5686e-3


def rc_step(before, after, edge=1e-9, delay=200e-12):
    time = np.concatenate([np.linspace(0, edge + delay, 200), edge + delay + np.linspace(1e-15, 9e-9, 20000)])
    value = np.where(time < edge + delay, before, after + (before - after) * np.exp(-(time - edge - delay) / TAU))
    return time, value


def test_rc_step_with_a_static_error_reads_only_the_rc_area():
    # the step lands 0.1 LSB high, and the settled levels of the same run absorb it
    before, after = 0.0, STEP * 1.1
    time, value = rc_step(before, after)
    delay = glitch.latency(time, value, 1e-9, PERIOD, before, after)
    assert delay == pytest.approx(200e-12 + TAU * np.log(2), rel=1e-3)
    measured = glitch.area(time, value, 1e-9, delay, before, after, 1e-9 + 0.7 * PERIOD)
    assert measured == pytest.approx(abs(after - before) * TAU * np.log(2), rel=0.01)


def test_known_damped_sine_reads_its_area():
    time = np.linspace(0, 10e-9, 200001)
    shape = np.exp(-(time - 1.5e-9) / 200e-12) * np.sin(2 * np.pi * (time - 1.5e-9) / 300e-12) * (time > 1.5e-9)
    scale = 1e-12 / np.trapezoid(np.abs(shape), time)
    value = scale * shape
    measured = glitch.area(time, value, 1e-9, 0.3e-9, 0.0, 0.0, 8e-9)
    assert measured == pytest.approx(1e-12, rel=0.05)


def test_falling_and_rising_steps_read_alike():
    rising = rc_step(0.0, STEP)
    falling = rc_step(STEP, 0.0)
    areas = []
    for time, value in (rising, falling):
        low, high = value[0], value[-1]
        delay = glitch.latency(time, value, 1e-9, PERIOD, low, high)
        areas.append(glitch.area(time, value, 1e-9, delay, low, high, 8e-9))
    assert areas[0] == pytest.approx(areas[1], rel=1e-6)


def test_step_without_height_or_outside_the_record_fails():
    time, value = rc_step(0.0, STEP)
    with pytest.raises(MeasurementError):
        glitch.latency(time, value, 1e-9, PERIOD, 0.0, 0.0)
    with pytest.raises(MeasurementError):
        glitch.area(time, value, 1e-9, 0.3e-9, 0.0, STEP, 20e-9)
    value = value.copy()
    value[5] = np.inf
    with pytest.raises(MeasurementError):
        glitch.area(time, value, 1e-9, 0.3e-9, 0.0, STEP, 8e-9)


I_LSB, OHMS = 2e-3 / 255, 100.0


def sine_shape(time, start, decay=200e-12, period=300e-12):
    after = np.clip(time - start, 0, None)
    shape = np.exp(-after / decay) * np.sin(2 * np.pi * after / period) * (time > start)
    return shape / np.trapezoid(np.abs(shape), time)


def whole_record(up, down, delay=600e-12, codes=None):
    """The glitch bench's differential voltage and current: RC steps at each code change, delay after the
    switching edge, and damped sines of areas up and down (V s) 2 ns after the 127 to 128 and 128 to 127 edges."""
    from lawn import stimulus

    codes = glitch.SEQUENCE if codes is None else codes
    time = np.arange(0, 206e-9, 5e-12)
    current = np.full_like(time, (2 * codes[0] - 255) * I_LSB)
    for sample in range(1, len(codes)):
        start = stimulus.output_start(sample) + delay
        change = 2 * (codes[sample] - codes[sample - 1]) * I_LSB
        current += change * (1 - np.exp(-np.clip(time - start, 0, None) / TAU))
    voltage = OHMS * current
    for sample, size in ((glitch.TRANSITIONS["up"][0], up), (glitch.TRANSITIONS["down"][0], down)):
        voltage += size * sine_shape(time, stimulus.output_start(sample) + 2e-9)
    return time, voltage, current


@pytest.mark.parametrize("up, down", [(1.0e-12, 2.0e-12), (2.0e-12, 1.0e-12)])
def test_both_directions_and_the_worse_of_them(up, down):
    time, voltage, current = whole_record(up, down)
    energies, delay, full_scale_ma = glitch.measure(time, voltage, current)
    rc = 2 * I_LSB * OHMS * TAU * np.log(2)
    assert energies["up"] == pytest.approx(up + rc, rel=0.05)
    assert energies["down"] == pytest.approx(down + rc, rel=0.05)
    assert glitch.worse(energies) == (pytest.approx(2e-12 + rc, rel=0.05), "down" if down > up else "up")
    assert delay == pytest.approx(600e-12 + TAU * np.log(2), abs=2e-12)
    assert full_scale_ma == pytest.approx(2.0, rel=1e-3)


def test_worse_of_unequal_areas_in_either_order():
    assert glitch.worse({"up": 1e-12, "down": 3e-12}) == (3e-12, "down")
    assert glitch.worse({"up": 3e-12, "down": 1e-12}) == (3e-12, "up")
    for bad in ({}, {"up": np.nan, "down": 1e-12}, {"up": 1e-12, "down": -1e-12}):
        with pytest.raises(MeasurementError):
            glitch.worse(bad)


def test_sequence_that_does_not_step_back_fails():
    codes = list(glitch.SEQUENCE)
    codes[glitch.TRANSITIONS["down"][0]:] = [128, 128]
    time, voltage, current = whole_record(0.5e-12, 0.5e-12, codes=codes)
    with pytest.raises(MeasurementError):
        glitch.measure(time, voltage, current)


def write_record(path, up=0.5e-12, down=0.7e-12):
    time, voltage, current = whole_record(up, down)
    np.savetxt(path, np.column_stack([time, voltage, time, current]))


def test_bench_file_gives_both_directions(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "glitch.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert glitch.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    rc = 2 * I_LSB * OHMS * TAU * np.log(2) * 1e12
    assert float(printed["energy_up_pvs"]) == pytest.approx(0.5 + rc, rel=0.05)
    assert float(printed["energy_down_pvs"]) == pytest.approx(0.7 + rc, rel=0.05)
    assert float(printed["energy_pvs"]) == pytest.approx(0.7 + rc, rel=0.05)
    assert float(printed["fs_ma"]) == pytest.approx(2.0, rel=1e-3)
    # the full-scale steps settle with TAU, far inside a sample
    assert float(printed["step_settling_lsb"]) == pytest.approx(0, abs=1e-3)


def test_missing_or_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert glitch.main() == 1
    path = tmp_path / "glitch.txt"
    path.write_text("Error: no such vector outn\n")
    assert glitch.main() == 1
    write_record(path)
    np.savetxt(path, np.loadtxt(path)[:, :2])
    assert glitch.main() == 1
    write_record(path)
    np.savetxt(path, np.loadtxt(path)[: len(np.loadtxt(path)) * 9 // 10])
    assert glitch.main() == 1


def test_whole_record_with_a_static_error_reads_only_the_rc_areas():
    # code 128 lands 0.2 LSB high, which the settled levels of the same run absorb in both directions
    codes = [code + 0.2 * (code == 128) for code in glitch.SEQUENCE]
    time, voltage, current = whole_record(0.0, 0.0, codes=codes)
    energies, _, _ = glitch.measure(time, voltage, current)
    rc = 1.2 * 2 * I_LSB * OHMS * TAU * np.log(2)
    assert energies["up"] == pytest.approx(rc, rel=0.05)
    assert energies["down"] == pytest.approx(rc, rel=0.05)


def test_dead_dac_fails():
    time, voltage, current = whole_record(0.0, 0.0)
    with pytest.raises(MeasurementError):
        glitch.measure(time, voltage * 0, current * 0)
