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
