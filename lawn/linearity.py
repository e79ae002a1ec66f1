"""Post script of the linearity bench: INL, DNL and full scale from the 256-code sweep."""

import os
import sys
from pathlib import Path

import numpy as np

from lawn import levels
from lawn.data import MeasurementError, figure

# The sweep runs with the bias outputs pinned at the free solution, so at codes 0 and 255 it
# must repeat the free circuit's currents well inside the resolution of the DNL row.
PIN_TOLERANCE_LSB = 0.01


def read_sweep(path):
    """code, I(outp), I(outn) a row, as wrdata writes them with wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    if path.stat().st_size == 0:
        raise MeasurementError(f"{path} is empty")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} is garbled: {error}") from None
    if table.shape[1] != 3:
        raise MeasurementError(f"{path} holds {table.shape[1]} columns, not code, I(outp) and I(outn)")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds values that are not numbers")
    return table[:, 0], table[:, 1], table[:, 2]


def check_log(path):
    """ngspice falls back to a transient when an operating point fails, and says so only in its log."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    if "transient op" in path.read_text(errors="replace").lower():
        raise MeasurementError(f"{path} shows an operating point taken from a transient, not a DC solution")


def pin_error(sweep, free):
    """Worst difference between the pinned sweep and the free solutions at the codes of free, in LSB."""
    codes, outp, outn = (np.asarray(array, float) for array in sweep)
    free_codes, free_outp, free_outn = (np.asarray(array, float) for array in free)
    if len(free_codes) == 0 or not np.all(np.isin(free_codes, codes)):
        raise MeasurementError(f"the free solutions at codes {free_codes} are not all in the sweep")
    difference = outp - outn
    step = (difference[-1] - difference[0]) / (codes[-1] - codes[0])
    swept = difference[np.searchsorted(codes, free_codes)]
    return np.max(np.abs(swept - (free_outp - free_outn))) / step


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_log(folder / "run.log")
        sweep = read_sweep(folder / "linearity.txt")
        inl, dnl, full_scale = levels.inl_dnl(*sweep)
        error = pin_error(sweep, read_sweep(folder / "free.txt"))
        if not error <= PIN_TOLERANCE_LSB:
            raise MeasurementError(f"the pinned sweep departs from the free circuit by {error:.3g} LSB")
    except MeasurementError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    figure("inl_lsb", inl, 4)
    figure("dnl_lsb", dnl, 4)
    figure("fs_ma", full_scale, 5)
    figure("pin_error_lsb", error, 3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
