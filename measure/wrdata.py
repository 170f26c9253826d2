"""Reader for ngspice wrdata tables."""

import math
import os
import re

import numpy as np


# float() alone would also take "1_0", "nan" and "infinity"
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class MeasureError(Exception):
    """A result file or request that cannot give a trustworthy figure."""


def read_table(path, columns):
    """Return the rows of a wrdata file as a float64 array of shape (rows, columns)."""
    name = os.path.basename(path)
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    # trailing blank lines are harmless, inner ones mean a split record
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(
                f"{name}: line {number}: expected {columns} columns, found {len(fields)}")
        values = []
        for field in fields:
            if not NUMBER.fullmatch(field):
                kind = "NaN or infinite value" if field.lower().lstrip("+-") in (
                    "nan", "inf", "infinity") else "not a number"
                raise MeasureError(f"{name}: line {number}: {kind}: {field!r}")
            values.append(float(field))
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{name}: line {number}: NaN or infinite value")
        rows.append(values)
    return np.array(rows, dtype=np.float64)


def read_complex(path, vectors):
    """Read a table of complex vectors, three columns each (scale, real, imag).

    Returns the scale and an array of shape (vectors, rows) of complex values.
    """
    table = read_table(path, 3 * vectors)
    name = os.path.basename(path)
    scale = table[:, 0]
    for index in range(1, vectors):
        other = table[:, 3 * index]
        bad = np.flatnonzero(np.abs(other - scale) > 1e-12 * np.abs(scale))
        if bad.size:
            raise MeasureError(
                f"{name}: line {bad[0] + 1}: scale of vector {index + 1} "
                f"({other[bad[0]]:.15g}) differs from the first ({scale[bad[0]]:.15g})")
    values = table[:, 1::3] + 1j * table[:, 2::3]
    return scale, values.T


def read_real(path):
    """Read a table of one real vector (scale, value)."""
    table = read_table(path, 2)
    return table[:, 0], table[:, 1]


def require_increasing(path, scale):
    """Fail unless the scale rises from row to row."""
    step = np.diff(scale)
    bad = np.flatnonzero(step <= 0)
    if bad.size:
        raise MeasureError(
            f"{os.path.basename(path)}: line {bad[0] + 2}: scale does not increase")


def row_at(path, scale, value, tolerance, label):
    """Index of the single row whose scale is within tolerance of value.

    The label names the value and tolerance in the error message (for example
    "2.44 GHz (within 1 kHz)").
    """
    hits = np.flatnonzero(np.abs(scale - value) <= tolerance)
    if hits.size == 0:
        raise MeasureError(f"{os.path.basename(path)}: no row at {label}")
    if hits.size > 1:
        raise MeasureError(f"{os.path.basename(path)}: {hits.size} rows at {label}")
    return int(hits[0])
