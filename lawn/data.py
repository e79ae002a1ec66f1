"""Reading the column files that ngspice's wrdata writes."""

from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A record that cannot give a figure: missing, garbled, or outside what the measurement assumes."""


def load(path):
    """A whitespace table of numbers, two dimensional; a missing or unreadable file fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} is garbled: {error}") from None


def columns(path, count):
    """The columns of a wrdata file, as arrays. wrdata repeats the scale before each vector, so those copies are dropped."""
    table = load(path)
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


def write_table(path, title, heading, rows, notes):
    """A small table of figures: title, (name, text) notes and column heading as '#' lines, then a row a line."""
    lines = [f"# {title}"] + [f"# {name}: {text}" for name, text in notes] + [f"# {heading}"]
    lines += [" ".join(row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path, width):
    """The notes of a table that write_table made, as a dict, and its rows as lists of width finite numbers.

    A table must say which command made it.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    notes, rows = {}, []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            name, colon, text = line[1:].strip().partition(": ")
            if colon:
                notes[name] = text
            continue
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}: unreadable line: {line}") from None
        if len(row) != width or not np.all(np.isfinite(row)):
            raise MeasurementError(f"{path}: a line of {width} numbers was expected: {line}")
        rows.append(row)
    if "command" not in notes:
        raise MeasurementError(f"{path} does not say which command made it")
    return notes, rows
