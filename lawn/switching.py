"""Switching delay of one unary cell against its output levels, its spread over the swing, and the difference
between its two directions."""

import numpy as np

from lawn import levels
from lawn.data import MeasurementError
from lawn.waveform import crossing, mean_between

# outp's drop under vdda in switching0.txt to switching5.txt, outn dropping by the rest of 0.25 V
DROPS = [0.0, 0.05, 0.10, 0.15, 0.20, 0.25]
UNITS = 16

# the cell turns on at the first falling clock edge of each record after a long off, off at the
# second, on again at the third after 10 ns off, and off at the fourth
EDGES = ("on", "off", "on_again", "off_again")
BEFORE = (-1.2e-9, -0.2e-9)
AFTER = (2.5e-9, 4.5e-9)


def falling_edges(time, clock):
    """Times where the clock falls through the middle of its own range, interpolated."""
    time, clock = np.asarray(time, float), np.asarray(clock, float)
    middle = (np.max(clock) + np.min(clock)) / 2
    if not np.ptp(clock) > 0:
        raise MeasurementError("the clock never moves")
    above = clock > middle
    turns = np.flatnonzero(above[:-1] & ~above[1:])
    return time[turns] + (middle - clock[turns]) * (time[turns + 1] - time[turns]) / (clock[turns + 1] - clock[turns])


def edge_delay(time, current, edge, rising, cells=1):
    """Delay from a clock edge to the 50% point of the current's step, and the step in A.

    The step must go the expected way and be cells times one unary cell, 16 LSB of a full scale
    that the levels module accepts, so a dead cell or swapped edges fail. A differential current
    moves by two cells.
    """
    before = mean_between(time, current, edge + BEFORE[0], edge + BEFORE[1])
    after = mean_between(time, current, edge + AFTER[0], edge + AFTER[1])
    step = after - before if rising else before - after
    levels.check_full_scale(step / cells * levels.CODES / UNITS * 1e3)
    return crossing(time, current, edge, edge + AFTER[0], (before + after) / 2, rising) - edge, step


def record_edges(time, clock, *signals):
    """The record's arrays and its falling clock edges, one for each of EDGES."""
    time, clock, *signals = (np.asarray(array, float) for array in (time, clock, *signals))
    if any(array.shape != time.shape for array in (clock, *signals)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("the record needs one time point per value, in order")
    edges = falling_edges(time, clock)
    if len(edges) != len(EDGES):
        raise MeasurementError(f"the record holds {len(edges)} falling clock edges, not {len(EDGES)}")
    return time, edges, *signals


def record_delays(time, clock, current, sign=1):
    """Delays of the on and off edges of one record. sign -1 reads an output that loses the current at the on edge."""
    time, edges, current = record_edges(time, clock, current)
    return {name: edge_delay(time, current, edge, name.startswith("on") == (sign > 0))[0] for name, edge in zip(EDGES, edges)}


def differential_delays(time, clock, sunk_p, sunk_n):
    """Delays of each edge of one record on the cell's differential current, outp side less outn side."""
    time, edges, sunk_p, sunk_n = record_edges(time, clock, sunk_p, sunk_n)
    difference = sunk_p - sunk_n
    return {name: edge_delay(time, difference, edge, name.startswith("on"), cells=2)[0] for name, edge in zip(EDGES, edges)}


def direction_difference(delays):
    """Worst difference between the on and off delays of one pair of edges, over the levels, in s."""
    pairs = [(delays[on], delays[off]) for on, off in (("on", "off"), ("on_again", "off_again"))]
    differences = [np.abs(np.asarray(on, float) - np.asarray(off, float)) for on, off in pairs if len(on) == len(off)]
    if len(differences) != 2 or not len(differences[0]) or not all(np.all(np.isfinite(each)) for each in differences):
        raise MeasurementError("the on and off delays do not pair up")
    return max(np.max(each) for each in differences)


def source_dips(time, clock, source):
    """Fall of the cell's common source node below its level before each edge, in V, by edge.

    The level before is the mean over the same window as the currents'; the lowest point is taken
    from the edge to the start of the settled window after it.
    """
    time, edges, source = record_edges(time, clock, source)
    if not np.all(np.isfinite(source)) or not np.ptp(source) > 0:
        raise MeasurementError("the source node never moves")
    dips = {}
    for name, edge in zip(EDGES, edges):
        before = mean_between(time, source, edge + BEFORE[0], edge + BEFORE[1])
        inside = (time >= edge) & (time <= edge + AFTER[0])
        if not np.any(inside):
            raise MeasurementError(f"no source waveform after the {name} edge")
        dips[name] = before - np.min(source[inside])
    return dips


def spread(delays):
    """Largest minus smallest delay, in s."""
    delays = np.asarray(delays, float)
    if len(delays) < 2 or not np.all(np.isfinite(delays)):
        raise MeasurementError("a spread needs two or more finite delays")
    return np.max(delays) - np.min(delays)


def history(delays):
    """Worst change of the turn-on delay between a long off and a 10 ns off, over the levels, in s."""
    first, again = np.asarray(delays["on"], float), np.asarray(delays["on_again"], float)
    if not len(first) or first.shape != again.shape:
        raise MeasurementError("the turn-on delays after a long and a short off do not pair up")
    return np.max(np.abs(first - again))


def worst_spread(records):
    """Worst spread over the levels of any edge on either output.

    records holds one (time, clock, outp, outn) per level, the currents sunk from each output.
    Returns the worst spread and the delays on outp, each a list over the levels, by edge.
    """
    outp = {name: [] for name in EDGES}
    outn = {name: [] for name in EDGES}
    for time, clock, sunk_p, sunk_n in records:
        for delays, current, sign in ((outp, sunk_p, 1), (outn, sunk_n, -1)):
            for name, delay in record_delays(time, clock, current, sign).items():
                delays[name].append(delay)
    worst = max(spread(delays[name]) for delays in (outp, outn) for name in EDGES)
    return worst, outp


def directions(records):
    """Differential delays, their worst direction difference, and the worst source dips of each direction.

    records holds one (time, clock, outp, outn, source) per level. Returns the differential delays by edge
    (lists over the levels), the direction difference in s, and the worst dip in V on turning on and off.
    """
    delays = {name: [] for name in EDGES}
    dips = {name: [] for name in EDGES}
    for time, clock, sunk_p, sunk_n, source in records:
        for name, delay in differential_delays(time, clock, sunk_p, sunk_n).items():
            delays[name].append(delay)
        for name, dip in source_dips(time, clock, source).items():
            dips[name].append(dip)
    dip_on = max(max(dips["on"]), max(dips["on_again"]))
    dip_off = max(max(dips["off"]), max(dips["off_again"]))
    return delays, direction_difference(delays), dip_on, dip_off


def main():
    import os
    import sys
    from pathlib import Path

    from lawn.data import columns, figure

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        cascoded, plain, cells = [], [], []
        for index in range(len(DROPS)):
            time, clock, sunk_p, sunk_n, plain_p, plain_n, source = columns(folder / f"switching{index}.txt", 6)
            cascoded.append((time, clock, sunk_p, sunk_n))
            plain.append((time, clock, plain_p, plain_n))
            cells.append((time, clock, sunk_p, sunk_n, source))
        difference, delays = worst_spread(cascoded)
        difference_plain, _ = worst_spread(plain)
        differential, between, dip_on, dip_off = directions(cells)
        figure("delay_difference_ps", difference * 1e12, 4)
        figure("delay_difference_plain_ps", difference_plain * 1e12, 4)
        figure("delay_on_ps", np.mean(delays["on"]) * 1e12, 5)
        figure("delay_off_ps", np.mean(delays["off"]) * 1e12, 5)
        figure("delay_history_ps", history(delays) * 1e12, 4)
        figure("differential_delay_on_ps", np.mean(differential["on"]) * 1e12, 5)
        figure("differential_delay_off_ps", np.mean(differential["off"]) * 1e12, 5)
        figure("direction_difference_ps", between * 1e12, 4)
        figure("source_dip_on_mv", dip_on * 1e3, 4)
        figure("source_dip_off_mv", dip_off * 1e3, 4)
    except MeasurementError as error:
        print(f"switching: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
