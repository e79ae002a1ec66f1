"""Glitch area of one code transition, against the settled levels of the same run."""

import numpy as np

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


# glitch bench: the code sequence that bench/glitch.sp launches, one code a sample
SEQUENCE = [0, 0, 0, 0, 255, 255, 127, 127, 128, 128]
SETTLED = {0: 3, 255: 5, 127: 7, 128: 8}
STEP_SAMPLE, GLITCH_SAMPLE = 4, 8


def measure(time, difference, current):
    """Glitch area of 127 to 128 in V s, against the settled levels, at the latency of the 0 to 255 step."""
    from lawn import levels, stimulus

    period = stimulus.PERIOD
    start = {code: stimulus.output_start(sample) for code, sample in SETTLED.items()}
    voltage = {code: levels.settled_means(time, difference, [at], period)[0] for code, at in start.items()}
    amps = {code: levels.settled_means(time, current, [at], period)[0] for code, at in start.items()}
    full_scale_ma = levels.check_full_scale((amps[255] - amps[0]) / 2 * 1e3)
    if not amps[128] > amps[127]:
        raise MeasurementError("code 128 does not sink more differential current than code 127")
    step_edge, glitch_edge = stimulus.output_start(STEP_SAMPLE), stimulus.output_start(GLITCH_SAMPLE)
    delay = latency(time, difference, step_edge, period, voltage[0], voltage[255])
    energy = area(time, difference, glitch_edge, delay, voltage[127], voltage[128], glitch_edge + 0.7 * period)
    return energy, delay, full_scale_ma


def main():
    import os
    import sys
    from pathlib import Path

    from lawn.data import columns, figure

    try:
        time, difference, current = columns(Path(os.environ.get("SIGNOFF_DIR", ".")) / "glitch.txt", 2)
        energy, delay, full_scale_ma = measure(time, difference, current)
    except MeasurementError as error:
        print(f"glitch: {error}", file=sys.stderr)
        return 1
    figure("energy_pvs", energy * 1e12, 4)
    figure("latency_ns", delay * 1e9, 4)
    figure("fs_ma", full_scale_ma, 5)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
