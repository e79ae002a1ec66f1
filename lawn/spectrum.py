"""SFDR of a sampled-and-held DAC output, and the tone that the benches play."""

import numpy as np

from lawn.data import MeasurementError

SUBSAMPLES = 16


def tone_codes(count=64, cycles=3, offset=0):
    """code[n] = floor(127.5 + 127.5 sin(2 pi cycles n / count) + 0.5), for n from offset."""
    n = np.arange(offset, offset + count)
    return np.floor(127.5 + 127.5 * np.sin(2 * np.pi * cycles * n / count) + 0.5).astype(int)


def boxcar(time, value, start, period, count, subsamples=SUBSAMPLES):
    """Mean of the piecewise-linear waveform over each 1/subsamples of a sample, from start for count samples.

    The integral is exact between the simulator's own points, so a short edge or glitch counts in full
    wherever it falls against the averaging grid.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasurementError("the waveform needs time and value of one equal length")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise MeasurementError("the waveform holds non-numbers or time running backwards")
    edges = start + period / subsamples * np.arange(count * subsamples + 1)
    if edges[0] < time[0] or edges[-1] > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"the waveform ({time[0]:.4g} to {time[-1]:.4g} s) does not cover {edges[0]:.4g} to {edges[-1]:.4g} s")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    # the area up to an edge: the area up to the point before, plus the trapezoid up to the edge
    index = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, len(time) - 2)
    fraction = (edges - time[index]) / np.maximum(time[index + 1] - time[index], 1e-30)
    at_edge = value[index] + fraction * (value[index + 1] - value[index])
    running = area[index] + (edges - time[index]) * (value[index] + at_edge) / 2
    return np.diff(running) / (period / subsamples)


def sfdr_dbc(record, samples, carrier):
    """Carrier over the largest other bin from DC (excluded) to fs/2, coherent and without a window.

    record holds samples x subsamples points (a boxcar-averaged waveform); the bins are those of the
    samples-point record, so bin samples/2 is fs/2.
    """
    record = np.asarray(record, float)
    if record.ndim != 1 or len(record) % samples or not np.all(np.isfinite(record)):
        raise MeasurementError("the record must be finite and hold a whole number of points per sample")
    if not 0 < carrier < samples // 2:
        raise MeasurementError(f"carrier bin {carrier} lies outside 1 to {samples // 2 - 1}")
    power = np.abs(np.fft.rfft(record)[1:samples // 2 + 1]) ** 2
    carrier_power = power[carrier - 1]
    spurs = np.delete(power, carrier - 1)
    if carrier_power <= 0 or carrier_power <= spurs.max():
        raise MeasurementError("the carrier is not the largest bin")
    return 10 * np.log10(carrier_power / max(spurs.max(), 1e-300))


def nrz(codes, subsamples=SUBSAMPLES):
    """The ideal sample-and-hold waveform of a code sequence, at subsamples points a sample."""
    return np.repeat(np.asarray(codes, float), subsamples)


def floor_dbc(codes, carrier):
    """SFDR of the ideal quantized NRZ waveform: what quantization alone allows."""
    return sfdr_dbc(nrz(codes), len(codes), carrier)
