"""Loop gain from the two AC runs of the Tian method: DC loop gain, unity-gain frequency and phase margin."""

import os
import sys
from pathlib import Path

import numpy as np

from lawn.data import MeasurementError, figure, load


def complex_columns(path, count):
    """The complex vectors of a wrdata file of an AC run: frequency, real and imaginary part for each vector."""
    table = load(path)
    if table.shape[0] < 2 or table.shape[1] != 3 * count:
        raise MeasurementError(f"{path} holds {table.shape[1]} columns in {table.shape[0]} rows, not {count} complex vectors")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds values that are not numbers")
    frequency = table[:, 0]
    if not np.allclose(table[:, 0::3], frequency[:, None]) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError(f"{path} does not hold one rising frequency scale before every vector")
    return [frequency, *(table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(count))]


def return_ratio(sense_v, feedback_v, inject_current):
    """Return ratio T = (Tv Ti - 1) / (Tv + Ti + 2) of a loop broken by vinject from sense to feedback.

    The voltage run injects 1 V with vinject and gives Tv = -v(sense)/v(feedback). The current run injects
    1 A into sense with iinject and gives Ti = -i_drive/i_load, where i(vinject) is minus the load current.
    Ti is multiplied out, so that a load that draws no current (Ti infinite) leaves T = Tv.
    """
    feedback_v = np.asarray(feedback_v)
    load_current = -np.asarray(inject_current)
    drive_current = load_current - 1.0
    if np.any(feedback_v == 0):
        raise MeasurementError("the voltage injection run left no signal on the feedback side")
    voltage_ratio = -np.asarray(sense_v) / feedback_v
    denominator = voltage_ratio * load_current - drive_current + 2 * load_current
    if np.any(denominator == 0):
        raise MeasurementError("the two injection runs give no finite return ratio")
    return (-voltage_ratio * drive_current - load_current) / denominator


def margins(frequency, loop):
    """DC gain in dB, unity-gain frequency and the smallest phase margin over every unity crossing."""
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasurementError(f"the loop gain at {frequency[0]:.3g} Hz is {magnitude[0]:.3g}, not above 1")
    if abs(np.angle(loop[0], deg=True)) > 45:
        raise MeasurementError(f"the loop phase at {frequency[0]:.3g} Hz is {np.angle(loop[0], deg=True):.1f} deg: "
                               "the feedback is not negative")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    above = magnitude > 1
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if not len(crossings) or above[-1]:
        raise MeasurementError("the loop gain does not fall below 1 within the swept range")
    results = []
    for index in crossings:
        lower, upper = np.log10(frequency[index:index + 2]), np.log10(magnitude[index:index + 2])
        share = (0 - upper[0]) / (upper[1] - upper[0])
        unity = 10 ** (lower[0] + share * (lower[1] - lower[0]))
        phase_at = phase[index] + share * (phase[index + 1] - phase[index])
        results.append((180 + phase_at, unity))
    margin, unity = min(results)
    return 20 * np.log10(magnitude[0]), unity, margin


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        frequency, sense_v, feedback_v = complex_columns(folder / "loop_voltage.txt", 2)
        frequency_i, _, inject_current = complex_columns(folder / "loop_current.txt", 2)
        if len(frequency) != len(frequency_i) or not np.allclose(frequency, frequency_i):
            raise MeasurementError("the two injection runs do not share one frequency scale")
        gain_db, unity, margin = margins(frequency, return_ratio(sense_v, feedback_v, inject_current))
        figure("loop_gain_db", gain_db)
        figure("unity_gain_mhz", unity / 1e6)
        figure("phase_margin_deg", margin)
    except MeasurementError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
