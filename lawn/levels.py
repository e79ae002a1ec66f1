"""Static accuracy: settled levels against the code, and INL and DNL, each with a check on the full scale it found."""

import numpy as np

from lawn.data import MeasurementError
from lawn.waveform import mean_between

FULL_SCALE_MA = (1.6, 2.4)
CODES = 255


def check_full_scale(full_scale_ma):
    """A fit or an endpoint line normalises away a dead, inverted or half-gain DAC, so its full scale must be checked."""
    low, high = FULL_SCALE_MA
    if not np.isfinite(full_scale_ma) or not low <= full_scale_ma <= high:
        raise MeasurementError(f"the full scale found is {full_scale_ma:.4g} mA, outside {low} to {high} mA")
    return full_scale_ma


def settled_means(time, value, starts, period, fraction=0.3):
    """Mean of the last fraction of each sample, each sample starting at one of starts."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or len(time) < 2 or not np.all(np.isfinite(value)):
        raise MeasurementError("the waveform needs finite values at every time point")
    return np.array([mean_between(time, value, start + (1 - fraction) * period, start + period) for start in starts])


def level_error(levels, codes):
    """Worst level against its code after a least-squares gain and offset fit, in LSB, and the step per code.

    levels are differential output currents I(outp) - I(outn) in A, so one code moves them by 2 I_LSB;
    the full scale is 255 I_LSB.
    """
    levels, codes = np.asarray(levels, float), np.asarray(codes, float)
    if levels.shape != codes.shape or len(levels) < 3 or not np.all(np.isfinite(levels)):
        raise MeasurementError("levels and codes must be finite and of one length, three or more")
    if np.ptp(codes) == 0:
        raise MeasurementError("the codes do not vary, so no gain can be fitted")
    slope, offset = np.polyfit(codes, levels, 1)
    full_scale_ma = CODES * slope / 2 * 1e3
    check_full_scale(full_scale_ma)
    error = np.max(np.abs(levels - (offset + slope * codes))) / slope
    return error, full_scale_ma


def inl_dnl_curves(codes, outp, outn):
    """Endpoint INL at every code and step DNL at every step against the mean step, in LSB, over a sweep of every
    code in order, and the full scale in mA.

    outp and outn are the currents sunk from each output in A.
    """
    codes, outp, outn = (np.asarray(array, float) for array in (codes, outp, outn))
    if not (codes.shape == outp.shape == outn.shape) or len(codes) != CODES + 1:
        raise MeasurementError(f"the sweep must hold {CODES + 1} codes with both output currents, not {len(codes)}")
    if not np.array_equal(codes, np.arange(CODES + 1)) or not np.all(np.isfinite(outp)) or not np.all(np.isfinite(outn)):
        raise MeasurementError("the sweep must hold codes 0 to 255 in order, with finite currents")
    difference = outp - outn
    step = (difference[-1] - difference[0]) / CODES
    full_scale_ma = CODES * step / 2 * 1e3
    check_full_scale(full_scale_ma)
    inl = (difference - (difference[0] + step * codes)) / step
    dnl = np.diff(difference) / step - 1
    return inl, dnl, full_scale_ma


def inl_dnl(codes, outp, outn):
    """Worst |INL|, worst |DNL| and the full scale in mA, as inl_dnl_curves defines them."""
    inl, dnl, full_scale_ma = inl_dnl_curves(codes, outp, outn)
    return np.max(np.abs(inl)), np.max(np.abs(dnl)), full_scale_ma
