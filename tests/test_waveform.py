import numpy as np
import pytest

from lawn import waveform
from lawn.data import MeasurementError

TIME = np.linspace(0, 4, 401)
TRIANGLE = np.interp(TIME, [0, 1, 2, 3, 4], [0, 1, 0, 1, 0])


def test_crossing_reads_a_known_time_and_keeps_its_direction():
    assert waveform.crossing(TIME, TRIANGLE, 0, 4, 0.25) == pytest.approx(0.25)
    assert waveform.crossing(TIME, TRIANGLE, 0, 4, 0.25, rising=True) == pytest.approx(0.25)
    assert waveform.crossing(TIME, TRIANGLE, 0, 4, 0.25, rising=False) == pytest.approx(1.75)
    assert waveform.crossing(TIME, TRIANGLE, 1.5, 4, 0.25) == pytest.approx(1.75)
    with pytest.raises(MeasurementError):
        waveform.crossing(TIME, TRIANGLE, 0, 0.9, 0.25, rising=False)
    with pytest.raises(MeasurementError):
        waveform.crossing(TIME, TRIANGLE, 0, 4, 1.5)


def test_mean_between_reads_a_known_mean_between_grid_points():
    assert waveform.mean_between(TIME, TRIANGLE, 0.255, 0.755) == pytest.approx(0.505)
    assert waveform.mean_between(TIME, TRIANGLE, 0.5, 1.5) == pytest.approx(0.75)
    with pytest.raises(MeasurementError):
        waveform.mean_between(TIME, TRIANGLE, 3.5, 4.5)
    with pytest.raises(MeasurementError):
        waveform.mean_between(TIME, TRIANGLE, 2, 2)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_from_reads_the_last_exit_from_either_side(sign):
    time = np.linspace(0, 10, 10001)
    value = 1 + sign * np.exp(-time)
    assert waveform.settled_from(time, value, 1, 0.01, 0) == pytest.approx(np.log(100), abs=1e-4)
    assert waveform.settled_from(time, value, 1, 0.01, 6) == 6
    with pytest.raises(MeasurementError):
        waveform.settled_from(time, value, 0, 0.01, 0)
