"""Static linearity from a slow code staircase with the bias generator in the circuit: INL, DNL and full scale."""

import os
import sys
from pathlib import Path

import numpy as np

from lawn import levels
from lawn.data import MeasurementError, columns, figure
from lawn.waveform import mean_between

CODES = np.arange(256)
STEP = 12e-9
EDGE = 100e-12

# A step that switches many units kicks the bias lines, which recover over tens of ns, so the codes
# that switch the unary cells (every 16th) and the 8-unit cell (every 8th) are held longer.
HOLDS = ((16, 200e-9), (8, 60e-9))

# Each code is read over the last 30% of its step; the 30% before it must agree, or the code had not settled.
READ, CHECK = (0.7, 1.0), (0.4, 0.7)
SETTLE_TOLERANCE_LSB = 0.05

STIMULUS = Path(__file__).resolve().parent.parent / "bench" / "linearity_codes.spice"


def step_length(code):
    for multiple, length in HOLDS:
        if code and code % multiple == 0:
            return length
    return STEP


def code_starts():
    """Start of each code's step, and the end of the last step, in s."""
    return np.concatenate([[0.0], np.cumsum([step_length(code) for code in CODES])])


def select_levels(cell, codes=CODES):
    """0 or 1 for every code: cells 0 to 3 are the binary bits, 4 to 18 the thermometer lines."""
    if cell < 4:
        return [int(code) >> cell & 1 for code in codes]
    return [int(int(code) >> 4 > cell - 4) for code in codes]


def select_source(cell, starts, codes=CODES):
    """A 0/1 PWL source sel<cell> that follows the codes, each from its own start, with 100 ps edges."""
    states = select_levels(cell, codes)
    points, last = [(0.0, states[0])], states[0]
    for index, level in enumerate(states[1:], start=1):
        if level != last:
            points += [(starts[index], last), (starts[index] + EDGE, level)]
            last = level
    pairs = [f"{time:.6e} {level}" for time, level in points]
    lines = [f"vsel{cell} sel{cell} 0 pwl("]
    for first in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[first:first + 8]))
    lines[-1] += ")"
    return lines


def stimulus_text():
    starts = code_starts()
    lines = ["* Code staircase of the linearity bench: one 0/1 select a cell, codes 0 to 255 in order.",
             "* Written by python3 -m lawn.linearity stimulus; edit lawn/linearity.py, not this file.",
             f"* The staircase ends at {starts[-1]:.6e} s."]
    for cell in range(19):
        lines += select_source(cell, starts)
    return "\n".join(lines) + "\n"


def settled_levels(time, outp, outn, starts=None, codes=CODES):
    """Each step's mean output currents over READ of it, and the worst change from CHECK to READ in LSB.

    starts holds the start of each step and the end of the last (the staircase of code_starts by default),
    and codes the code of each step, in rising order, which sets the LSB.
    """
    time, outp, outn = (np.asarray(array, float) for array in (time, outp, outn))
    starts = code_starts() if starts is None else np.asarray(starts, float)
    codes = np.asarray(codes, float)
    if len(starts) != len(codes) + 1 or np.any(np.diff(codes) <= 0):
        raise MeasurementError("each code needs one step, in rising order")
    if time.shape != outp.shape or time.shape != outn.shape or np.any(np.diff(time) <= 0):
        raise MeasurementError("the record needs one time point per value, in order")
    if time[-1] < starts[-1] * (1 - 1e-9):
        raise MeasurementError(f"the record ends at {time[-1]:.4g} s, before the staircase at {starts[-1]:.4g} s")

    def means(value, window):
        return np.array([mean_between(time, value, start + window[0] * (stop - start), start + window[1] * (stop - start))
                         for start, stop in zip(starts[:-1], starts[1:])])

    read_p, read_n = means(outp, READ), means(outn, READ)
    difference = read_p - read_n
    step = (difference[-1] - difference[0]) / (codes[-1] - codes[0])
    if not step > 0:
        raise MeasurementError("the differential current does not rise from the first code to the last")
    drift = np.max(np.abs(difference - means(outp - outn, CHECK))) / step
    return read_p, read_n, drift


def check_log(path):
    """ngspice falls back to a transient when an operating point fails, and says so only in its log."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    if "transient op" in path.read_text(errors="replace").lower():
        raise MeasurementError(f"{path} shows an operating point taken from a transient, not a DC solution")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_log(folder / "run.log")
        time, outp, outn = columns(folder / "linearity.txt", 2)
        read_p, read_n, drift = settled_levels(time, outp, outn)
        if not drift <= SETTLE_TOLERANCE_LSB:
            raise MeasurementError(f"a code moved by {drift:.3g} LSB within its reading window, so it had not settled")
        inl, dnl, full_scale = levels.inl_dnl(CODES, read_p, read_n)
    except MeasurementError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    figure("inl_lsb", inl, 4)
    figure("dnl_lsb", dnl, 4)
    figure("fs_ma", full_scale, 5)
    figure("settle_lsb", drift, 3)
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["stimulus"]:
        STIMULUS.write_text(stimulus_text())
        sys.exit(0)
    sys.exit(main())
