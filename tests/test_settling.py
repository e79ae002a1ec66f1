import numpy as np
import pytest

from lawn import settling, stimulus
from lawn.data import MeasurementError

FULL_SCALE = 2e-3
LSB = 2 * FULL_SCALE / 255


def levels_with(rise_error, fall_error):
    """Settled levels of the bench's sequence, each step's first sample off by the given LSB."""
    means = np.array([FULL_SCALE if code == 255 else -FULL_SCALE for code in settling.SEQUENCE])
    means[settling.RISE] += rise_error * LSB
    means[settling.FALL] += fall_error * LSB
    return means


def record(means, tau=0.2e-9):
    """A differential current that steps to each sample's level at its output start, with an RC edge."""
    time = np.linspace(0, stimulus.output_start(len(means)), 40001)
    value = np.full_like(time, means[0])
    for index in range(1, len(means)):
        after = time - stimulus.output_start(index)
        value = np.where(after >= 0, means[index] + (value - means[index]) * np.exp(-np.clip(after, 0, None) / tau), value)
    return time, value


def test_known_step_errors_read_back_with_their_signs():
    rise, fall, full_scale = settling.step_errors(levels_with(-0.6, 0.3))
    assert rise == pytest.approx(-0.6, abs=1e-9)
    assert fall == pytest.approx(0.3, abs=1e-9)
    assert full_scale == pytest.approx(2.0, rel=1e-9)


def test_worse_direction_wins_in_either_order():
    for rise_error, fall_error in ((-0.2, 0.45), (0.45, -0.2)):
        rise, fall, _ = settling.step_errors(levels_with(rise_error, fall_error))
        assert max(abs(rise), abs(fall)) == pytest.approx(0.45, abs=1e-9)


def test_window_means_of_a_waveform_give_the_levels():
    means = levels_with(-0.5, 0.25)
    time, value = record(means)
    rise, fall, _ = settling.step_errors(settling.sample_means(time, value))
    assert rise == pytest.approx(-0.5, abs=0.01)
    assert fall == pytest.approx(0.25, abs=0.01)


def test_slow_edge_reads_as_a_settling_error_of_its_own_sign():
    # the settled window starts 7 ns after the edge, so a 1 ns edge leaves about 0.07 LSB of its 255 LSB step
    time, value = record(levels_with(0, 0), tau=1e-9)
    rise, fall, _ = settling.step_errors(settling.sample_means(time, value))
    expected = 255 * 1e-9 * (np.exp(-7) - np.exp(-10)) / 3e-9
    assert rise == pytest.approx(-expected, rel=0.02)
    assert fall == pytest.approx(expected, rel=0.02)


def test_hold_that_has_not_settled_fails():
    means = levels_with(0, 0)
    means[settling.FALL - 2] -= 0.2 * LSB
    with pytest.raises(MeasurementError):
        settling.step_errors(means)
    means = levels_with(0, 0)
    means[: settling.LEAD] += 0.2 * LSB
    with pytest.raises(MeasurementError):
        settling.step_errors(means)


def test_dead_inverted_or_garbled_records_fail():
    with pytest.raises(MeasurementError):
        settling.step_errors(np.zeros(len(settling.SEQUENCE)))
    with pytest.raises(MeasurementError):
        settling.step_errors(-levels_with(0, 0))
    with pytest.raises(MeasurementError):
        settling.step_errors(levels_with(0, 0)[:-1])
    means = levels_with(0, 0)
    means[4] = np.nan
    with pytest.raises(MeasurementError):
        settling.step_errors(means)
    time, value = record(levels_with(0, 0))
    with pytest.raises(MeasurementError):
        settling.sample_means(time[: len(time) // 2], value[: len(time) // 2])
