"""Reading the column files that ngspice's wrdata writes."""

from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A record that cannot give a figure: missing, garbled, or outside what the measurement assumes."""


def columns(path, count):
    """The columns of a wrdata file, as arrays. wrdata repeats the scale before each vector, so those copies are dropped."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} is garbled: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * count:
        raise MeasurementError(f"{path} holds {table.shape[1]} columns in {table.shape[0]} rows, not {count} vectors")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds values that are not numbers")
    scale = table[:, 0]
    if not np.allclose(table[:, 0::2], scale[:, None]):
        raise MeasurementError(f"{path} does not repeat one scale before every vector")
    return [scale, *(table[:, 2 * index + 1] for index in range(count))]


def figure(name, value, digits=6):
    """One figure as signoff reads it."""
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not a number")
    print(f"{name} = {value:.{digits}g}")
