"""Phase margins of the replica's vbs and vbh loops, and how fast each settles after a charge kick."""

import os
import sys
from pathlib import Path

import numpy as np

from lawn.data import MeasurementError, columns, figure
from lawn.loop import complex_columns, margins, return_ratio
from lawn.waveform import mean_between, settled_from

LOOPS = ("vbs", "vbh")

# each kick starts its window, which ends at the next kick or the end of the record
KICKS = {"vbs": 100e-9, "vbh": 2.1e-6}
WINDOW = 2.0e-6
TOLERANCE = 1e-3
FINAL_SHARE = 0.2


def loop_margin(folder, name):
    """DC gain in dB, unity-gain frequency and phase margin of one loop from its two injection runs."""
    frequency, sense_v, feedback_v = complex_columns(folder / f"{name}_voltage.txt", 2)
    frequency_i, _, inject_current = complex_columns(folder / f"{name}_current.txt", 2)
    if len(frequency) != len(frequency_i) or not np.allclose(frequency, frequency_i):
        raise MeasurementError(f"the two {name} injection runs do not share one frequency scale")
    return margins(frequency, return_ratio(sense_v, feedback_v, inject_current))


def settle_time(time, value, kick, window=WINDOW, tolerance=TOLERANCE):
    """Time from the kick until value stays within tolerance of its final level.

    The final level is the mean over the last FINAL_SHARE of the window. The kick must move value
    by more than the tolerance, and value must hold within it over that last share, or the record
    cannot give a settling time.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or len(time) < 2 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(value)):
        raise MeasurementError("the kick record needs one finite value per time point, in order")
    stop = kick + window
    if kick < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"the window {kick:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > kick) & (time < stop)
    points = np.concatenate([[kick], time[inside], [stop]])
    values = np.interp(points, time, value)

    tail = points >= stop - FINAL_SHARE * window
    final = mean_between(time, value, stop - FINAL_SHARE * window, stop)
    error = np.abs(values - final)
    if np.max(error[tail]) > tolerance:
        raise MeasurementError(f"the level still moves by {np.max(error[tail]) * 1e3:.3g} mV at the end of its window")
    if np.max(error) <= tolerance:
        raise MeasurementError(f"the kick at {kick:.4g} s moved the level by less than {tolerance * 1e3:.3g} mV")
    return settled_from(points, values, final, tolerance, kick) - kick


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        for name in LOOPS:
            gain_db, unity, margin = loop_margin(folder, name)
            figure(f"{name}_loop_gain_db", gain_db)
            figure(f"{name}_unity_gain_mhz", unity / 1e6)
            figure(f"{name}_phase_margin_deg", margin)
        time, *levels = columns(folder / "replica_kick.txt", len(LOOPS))
        for name, level in zip(LOOPS, levels):
            figure(f"{name}_settle_ns", settle_time(time, level, KICKS[name]) * 1e9, 4)
    except MeasurementError as error:
        print(f"replica_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
