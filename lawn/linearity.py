"""Post script of the linearity bench: INL, DNL and full scale from the 256-code sweep."""

import os
import sys
from pathlib import Path

import numpy as np

from lawn import levels
from lawn.data import MeasurementError, figure


def read_sweep(path):
    """code, I(outp), I(outn) a row, as wrdata writes them (each vector after its own copy of the scale)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} is garbled: {error}") from None
    if table.shape[1] == 6:
        table = table[:, [1, 3, 5]]
    if table.shape[1] != 3:
        raise MeasurementError(f"{path} holds {table.shape[1]} columns, not code, I(outp) and I(outn)")
    return table[:, 0], table[:, 1], table[:, 2]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        inl, dnl, full_scale = levels.inl_dnl(*read_sweep(folder / "linearity.txt"))
    except MeasurementError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    figure("inl_lsb", inl, 4)
    figure("dnl_lsb", dnl, 4)
    figure("fs_ma", full_scale, 5)
    return 0


if __name__ == "__main__":
    sys.exit(main())
