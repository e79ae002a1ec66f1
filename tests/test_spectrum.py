import numpy as np
import pytest

from lawn import spectrum
from lawn.data import MeasurementError

SAMPLES, PERIOD = 64, 10e-9


def held(levels, edge=1e-12, points=7):
    """A sample-and-hold waveform as piecewise-linear points, 1 ps edges and a few points inside each sample."""
    time, value = [0.0], [float(levels[0])]
    for index, level in enumerate(levels):
        start = index * PERIOD
        inner = start + edge + (PERIOD - 2 * edge) * np.arange(points + 1) / points
        time += list(inner)
        value += [float(level)] * len(inner)
    return np.array(time + [len(levels) * PERIOD]), np.array(value + [value[-1]])


def with_glitch(time, value, centre, width, height):
    """Add a triangle of the given width and height, its corners as points of the waveform."""
    corners = np.array([centre - width / 2, centre, centre + width / 2])
    grid = np.union1d(time, corners)
    return grid, np.interp(grid, time, value) + height * np.clip(1 - np.abs(grid - centre) / (width / 2), 0, None)


def test_quantization_floor_of_the_tone():
    assert spectrum.floor_dbc(spectrum.tone_codes(), 3) == pytest.approx(55.36, abs=0.01)


def test_known_spur_reads_its_level():
    n = np.arange(SAMPLES)
    record = spectrum.nrz(np.sin(2 * np.pi * 3 * n / SAMPLES) + 0.01 * np.sin(2 * np.pi * 11 * n / SAMPLES))
    # the hold's own sinc lowers bin 11 against bin 3
    droop = 20 * np.log10(np.sinc(3 / SAMPLES) / np.sinc(11 / SAMPLES))
    assert spectrum.sfdr_dbc(record, SAMPLES, 3) == pytest.approx(40.0 + droop, abs=0.02)


def test_spur_twice_as_large_reads_6_db_less():
    n = np.arange(SAMPLES)
    small = spectrum.nrz(np.sin(2 * np.pi * 3 * n / SAMPLES) + 0.01 * np.cos(2 * np.pi * 20 * n / SAMPLES))
    large = spectrum.nrz(np.sin(2 * np.pi * 3 * n / SAMPLES) + 0.02 * np.cos(2 * np.pi * 20 * n / SAMPLES))
    assert spectrum.sfdr_dbc(small, SAMPLES, 3) - spectrum.sfdr_dbc(large, SAMPLES, 3) == pytest.approx(6.02, abs=0.05)


def test_boxcar_of_a_held_waveform_gives_its_levels():
    levels = spectrum.tone_codes()
    time, value = held(levels)
    averaged = spectrum.boxcar(time, value, 0.0, PERIOD, SAMPLES)
    # only the 2 ps edges, about 0.1 code at most, keep the means from the levels
    assert np.max(np.abs(averaged - spectrum.nrz(levels))) < 0.1


def test_glitch_counts_alike_at_every_grid_phase():
    levels = spectrum.tone_codes()
    grid = PERIOD / spectrum.SUBSAMPLES
    readings = []
    for phase in (0.0, 0.25, 0.5, 0.75):
        # a 100 ps glitch of 100 codes, placed at four phases against the averaging grid
        time, value = with_glitch(*held(levels), 17 * PERIOD + 0.3e-9 + phase * grid, 100e-12, 100.0)
        readings.append(spectrum.sfdr_dbc(spectrum.boxcar(time, value, 0.0, PERIOD, SAMPLES), SAMPLES, 3))
    assert max(readings) - min(readings) < 0.1
    assert abs(readings[0] - spectrum.floor_dbc(levels, 3)) > 0.5


def test_waveform_too_short_fails():
    time, value = held(spectrum.tone_codes())
    with pytest.raises(MeasurementError):
        spectrum.boxcar(time[: len(time) // 2], value[: len(time) // 2], 0.0, PERIOD, SAMPLES)


def test_garbled_waveform_fails():
    time, value = held(spectrum.tone_codes())
    value[100] = np.nan
    with pytest.raises(MeasurementError):
        spectrum.boxcar(time, value, 0.0, PERIOD, SAMPLES)


def test_missing_carrier_fails():
    with pytest.raises(MeasurementError):
        spectrum.sfdr_dbc(np.zeros(SAMPLES * 16), SAMPLES, 3)
