"""Step settling: the first sample after a full-scale step against the level that the step settles to.

The glitch bench plays these steps first and prints the figures."""

import numpy as np

from lawn import levels, stimulus
from lawn.data import MeasurementError

# the first launched codes of bench/glitch.sp, one a sample
LEAD, HOLD = 3, 5
SEQUENCE = [0] * LEAD + [255] * HOLD + [0] * HOLD
RISE, FALL = LEAD, LEAD + HOLD

# A hold whose last two samples still differ has not reached its final level, and a code-0 level that
# differs from the one before the steps shows a drift longer than the hold. Either would make the
# figure read low, so both fail the measurement.
SETTLED_LSB = 0.05


def sample_means(time, current, count=len(SEQUENCE)):
    """Settled mean of the last 30% of each output sample, in order."""
    starts = [stimulus.output_start(index) for index in range(count)]
    return levels.settled_means(time, current, starts, stimulus.PERIOD)


def step_errors(means):
    """Distance of the first sample of each step from the step's final level, in LSB: (rise, fall, full scale in mA).

    means are the settled differential currents I(outp) - I(outn) of the samples of SEQUENCE, in A.
    """
    means = np.asarray(means, float)
    if means.shape != (len(SEQUENCE),) or not np.all(np.isfinite(means)):
        raise MeasurementError(f"the record must give {len(SEQUENCE)} finite sample levels")
    high, low = means[FALL - 1], means[-1]
    full_scale_ma = levels.check_full_scale((high - low) / 2 * 1e3)
    lsb = (high - low) / levels.CODES
    for name, last in (("255", FALL - 1), ("0", len(SEQUENCE) - 1)):
        drift = abs(means[last] - means[last - 1]) / lsb
        if drift > SETTLED_LSB:
            raise MeasurementError(f"code {name} still moves by {drift:.3f} LSB between the last two samples of its hold")
    drift = abs(low - means[LEAD - 1]) / lsb
    if drift > SETTLED_LSB:
        raise MeasurementError(f"code 0 after the steps lies {drift:.3f} LSB from code 0 before them")
    rise = (means[RISE] - high) / lsb
    fall = (means[FALL] - low) / lsb
    return rise, fall, full_scale_ma
