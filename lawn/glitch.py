"""Glitch areas of 127 to 128 and of 128 to 127, against the settled levels of the same run, and the step
settling of the full-scale steps before them."""

import numpy as np

from lawn import settling
from lawn.data import MeasurementError
from lawn.waveform import crossing


def latency(time, value, edge, period, low, high):
    """Delay from a switching clock edge to the 50% point of a step between the settled levels low and high."""
    if not abs(high - low) > 0:
        raise MeasurementError("the step has no height, so it has no 50% point")
    return crossing(time, value, edge, edge + period, (low + high) / 2) - edge


def area(time, value, edge, delay, before, after, end):
    """Integral of |value - step| from edge to end, where step goes from before to after at edge + delay. In V s."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise MeasurementError("the waveform needs finite values and time in order")
    if not time[0] <= edge < edge + delay < end <= time[-1] * (1 + 1e-12):
        raise MeasurementError("the step must fall inside the integration window, and the window inside the waveform")
    switch = edge + delay
    inside = time[(time > edge) & (time < end)]
    points = np.unique(np.concatenate([[edge, switch, end], inside]))
    values = np.interp(points, time, value)
    total = 0.0
    for left, right, at_left, at_right in zip(points[:-1], points[1:], values[:-1], values[1:]):
        # the step's corner is a grid point, so each interval lies wholly on one side of it
        level = before if right <= switch else after
        low, high = at_left - level, at_right - level
        if low * high >= 0:
            total += (right - left) * (abs(low) + abs(high)) / 2
        else:
            # a zero inside the interval: two triangles
            total += (right - left) * (low * low + high * high) / (2 * (abs(low) + abs(high)))
    return total


# glitch bench: the code sequence that bench/glitch.sp launches, one code a sample. The full-scale steps of
# the settling measurement come first, and give the settled 0 and 255 and the latency.
SEQUENCE = settling.SEQUENCE + [127, 127, 128, 128, 127, 127]
SETTLED = {0: settling.RISE - 1, 255: settling.FALL - 1}
STEP_SAMPLE = settling.RISE

# each transition: its sample, and the samples whose settled windows give the levels before and after
TRANSITIONS = {"up": (15, 14, 15), "down": (17, 16, 17)}


def worse(energies):
    """The larger glitch area and its direction."""
    if not energies or not all(np.isfinite(value) and value >= 0 for value in energies.values()):
        raise MeasurementError("every direction needs a finite, non-negative glitch area")
    direction = max(energies, key=energies.get)
    return energies[direction], direction


def measure(time, difference, current):
    """Glitch areas of 127 to 128 and of 128 to 127 in V s, each against the settled levels of the same run, at the
    latency of the 0 to 255 step. Returns the areas by direction, the latency and the full scale in mA."""
    from lawn import levels, stimulus

    period = stimulus.PERIOD
    samples = sorted(set(SETTLED.values()) | {sample for steps in TRANSITIONS.values() for sample in steps[1:]})
    starts = [stimulus.output_start(sample) for sample in samples]
    voltage = dict(zip(samples, levels.settled_means(time, difference, starts, period)))
    amps = dict(zip(samples, levels.settled_means(time, current, starts, period)))
    full_scale_ma = levels.check_full_scale((amps[SETTLED[255]] - amps[SETTLED[0]]) / 2 * 1e3)

    step_edge = stimulus.output_start(STEP_SAMPLE)
    delay = latency(time, difference, step_edge, period, voltage[SETTLED[0]], voltage[SETTLED[255]])
    energies = {}
    for direction, (sample, before, after) in TRANSITIONS.items():
        if not (amps[after] - amps[before]) * (SEQUENCE[after] - SEQUENCE[before]) > 0:
            raise MeasurementError(f"the {direction} step of sample {sample} goes the wrong way")
        edge = stimulus.output_start(sample)
        energies[direction] = area(time, difference, edge, delay, voltage[before], voltage[after], edge + 0.7 * period)
    return energies, delay, full_scale_ma


def main():
    import os
    import sys
    from pathlib import Path

    from lawn.data import columns, figure

    try:
        time, difference, current = columns(Path(os.environ.get("SIGNOFF_DIR", ".")) / "glitch.txt", 2)
        energies, delay, full_scale_ma = measure(time, difference, current)
        energy, _ = worse(energies)
        rise, fall, _ = settling.step_errors(settling.sample_means(time, current))
    except MeasurementError as error:
        print(f"glitch: {error}", file=sys.stderr)
        return 1
    figure("energy_up_pvs", energies["up"] * 1e12, 4)
    figure("energy_down_pvs", energies["down"] * 1e12, 4)
    figure("energy_pvs", energy * 1e12, 4)
    figure("latency_ns", delay * 1e9, 4)
    figure("fs_ma", full_scale_ma, 5)
    figure("step_settling_lsb", max(abs(rise), abs(fall)), 4)
    figure("rise_settling_lsb", rise, 4)
    figure("fall_settling_lsb", fall, 4)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
