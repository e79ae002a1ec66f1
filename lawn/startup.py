"""Start-up time of the bias generator from the full-scale current after the supply comes up."""

import os
import sys
from pathlib import Path

import numpy as np

from lawn.data import MeasurementError, columns, figure
from lawn.waveform import mean_between, settled_from

BAND = 0.01
SUPPLY_BAND = 0.001
FINAL_WINDOW = 1e-6
FULL_SCALE_RANGE = (1.6e-3, 2.4e-3)


def supply_ready(time, supply):
    """The time at which the supply last enters its final 0.1% band, 0 for a supply that starts there."""
    final = supply[-1]
    if final <= 0:
        raise MeasurementError(f"the supply ends at {final:.3g} V")
    outside = np.flatnonzero(np.abs(supply - final) > SUPPLY_BAND * final)
    if not len(outside):
        return time[0]
    index = outside[-1]
    target = final * (1 - SUPPLY_BAND) if supply[index] < final else final * (1 + SUPPLY_BAND)
    share = (target - supply[index]) / (supply[index + 1] - supply[index])
    return time[index] + share * (time[index + 1] - time[index])


def final_current(time, current):
    """Time average of the full-scale current over the last microsecond of the record."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time[-1] - time[0] < 2 * FINAL_WINDOW:
        raise MeasurementError(f"the record is {1e6 * (time[-1] - time[0]):.3g} us long, too short to find a final value")
    return mean_between(time, current, time[-1] - FINAL_WINDOW, time[-1])


class DeadBias(MeasurementError):
    """The final full-scale current lies outside its window, so no settling time exists."""


def settling(time, supply, current):
    """Settling time after the supply is ready and the final full-scale current, in seconds and amperes.

    The final value must lie in the full-scale window, because a bias generator stuck at zero current
    settles at once. The record must start at zero current, or a run that skipped its zero state would
    read as settled at once too.
    """
    time, supply, current = (np.asarray(vector, float) for vector in (time, supply, current))
    final = final_current(time, current)
    start = supply_ready(time, supply)
    if start >= time[-1] - FINAL_WINDOW:
        raise MeasurementError(f"the supply settles only at {1e6 * start:.3g} us, inside the window that sets the final current")
    if not FULL_SCALE_RANGE[0] <= final <= FULL_SCALE_RANGE[1]:
        raise DeadBias(f"the full-scale current ends at {1e3 * final:.4g} mA, outside "
                       f"{1e3 * FULL_SCALE_RANGE[0]:.3g} to {1e3 * FULL_SCALE_RANGE[1]:.3g} mA")

    if abs(current[0]) > BAND * final:
        raise MeasurementError(f"the record starts at {1e3 * current[0]:.4g} mA, not from zero current")

    try:
        settled = settled_from(time, current, final, BAND * final, start)
    except MeasurementError:
        raise MeasurementError("the full-scale current still leaves the 1% band at the end of the record") from None
    if settled >= time[-1] - FINAL_WINDOW:
        raise MeasurementError(f"the full-scale current still leaves the 1% band at {1e6 * settled:.3g} us, "
                               "inside the window that sets its final value")
    return settled - start, final


def main():
    """Both runs' final currents are always printed, so a dead bias fails its final-current rows with a figure.
    Its settling time does not exist, so that figure is left out and its rows read no value."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        for prefix, record in (("", "startup_ramp.txt"), ("zero_state_", "startup_zero.txt")):
            time, supply, current = columns(folder / record, 2)
            figure(f"{prefix}fs_final_ma", 1e3 * final_current(time, current))
            try:
                settle, _ = settling(time, supply, current)
            except DeadBias as error:
                print(f"startup: {record}: {error}; no settling time", file=sys.stderr)
                continue
            figure(f"{prefix}settle_us", 1e6 * settle)
    except MeasurementError as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
