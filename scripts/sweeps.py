"""Frequency sweeps that the benches write with wrdata, read back for the records in runs/."""

import math
import re
from dataclasses import dataclass

import numpy as np

from records import NUMBER, RecordError


def read_sweep(path, columns):
    """The rows of a wrdata file as an array of shape (rows, columns), the first column rising."""
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read ({error})") from None

    # trailing blank lines are harmless, inner ones mean a split table
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 3:
        raise RecordError(f"{path}: {len(lines)} rows, a sweep needs at least 3")

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != columns:
            raise RecordError(f"{path}: line {number}: {len(fields)} columns, expected {columns}")
        for text in fields:
            if not re.fullmatch(NUMBER, text):
                raise RecordError(f"{path}: line {number}: not a number: {text!r}")
        values = [float(text) for text in fields]
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}: line {number}: value out of range")
        rows.append(values)

    table = np.array(rows)
    falling = np.flatnonzero(np.diff(table[:, 0]) <= 0)
    if falling.size:
        raise RecordError(f"{path}: line {falling[0] + 2}: frequency does not rise")
    return table


def s21_db(path):
    """Frequency and |S21| in dB from an sp sweep written as S_1_1 S_2_1 S_1_2 S_2_2."""
    table = read_sweep(path, 12)
    s21 = table[:, 4] + 1j * table[:, 5]
    if np.any(s21 == 0):
        raise RecordError(f"{path}: S21 is zero")
    return table[:, 0], 20 * np.log10(np.abs(s21))


def merge(*sweeps):
    """Sweeps of (frequency, value) pooled into one, sorted, with repeated frequencies once."""
    freq = np.concatenate([sweep[0] for sweep in sweeps])
    value = np.concatenate([sweep[1] for sweep in sweeps])
    freq, first = np.unique(freq, return_index=True)
    return freq, value[first]


def peak_frequency(freq, value):
    """Frequency of the highest value, from a parabola through it and its two neighbours."""
    top = int(np.argmax(value))
    if top in (0, len(value) - 1):
        raise RecordError(f"highest value at the end of the sweep ({freq[top]:.6g} Hz)")
    x = freq[top - 1:top + 2] - freq[top]
    a, b, _ = np.polyfit(x, value[top - 1:top + 2], 2)
    if a >= 0:
        raise RecordError(f"no peak at {freq[top]:.6g} Hz")
    return float(freq[top] - b / (2 * a))


@dataclass
class Resonance:
    freq_hz: float
    z_ohm: float
    q: float = None


def half_power(freq, z, top, step):
    """Frequency where |Z| falls to 1/sqrt(2) of the peak at index top, walking by step.

    None when the sweep ends, or |Z| rises above the peak, before it falls that far.
    """
    level = z[top] / math.sqrt(2)
    index = top
    while 0 <= index + step < len(z):
        nearer, index = index, index + step
        if z[index] > z[top]:
            return None
        if z[index] < level:
            share = (z[nearer] - level) / (z[nearer] - z[index])
            return math.exp(math.log(freq[nearer])
                            + share * (math.log(freq[index]) - math.log(freq[nearer])))
    return None


def resonances(freq, z):
    """Every local maximum of |Z| inside the sweep, with its Q from the half-power width."""
    found = []
    for top in range(1, len(z) - 1):
        if not (z[top] > z[top - 1] and z[top] >= z[top + 1]):
            continue
        low = half_power(freq, z, top, -1)
        high = half_power(freq, z, top, 1)
        q = freq[top] / (high - low) if low is not None and high is not None else None
        found.append(Resonance(float(freq[top]), float(z[top]), q))
    return found
