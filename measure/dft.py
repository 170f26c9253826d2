"""Single-line DFT over a settled window of an evenly sampled transient."""

import math
import os

import numpy as np

from .wrdata import MeasureError, read_real

LOAD_OHM = 50.0
SPACING_TOLERANCE = 1e-6
CYCLE_TOLERANCE = 1e-6


class Window:
    """The samples of a record that fall in [start, start + length)."""

    def __init__(self, path, start, length):
        time, value = read_real(path)
        name = os.path.basename(path)
        if time.size < 2:
            raise MeasureError(f"{name}: fewer than two samples")

        step = (time[-1] - time[0]) / (time.size - 1)
        if step <= 0:
            raise MeasureError(f"{name}: time does not increase")
        spacing = np.diff(time)
        bad = np.flatnonzero(np.abs(spacing - step) > SPACING_TOLERANCE * step)
        if bad.size:
            raise MeasureError(
                f"{name}: samples not evenly spaced (line {bad[0] + 2}, step "
                f"{spacing[bad[0]]:.6g} s against {step:.6g} s)")

        count = round(length / step)
        if count < 1 or abs(count * step - length) > SPACING_TOLERANCE * step:
            raise MeasureError(
                f"{name}: window of {length * 1e9:g} ns is not a whole number "
                f"of {step * 1e9:.6g} ns steps")

        # first sample at or after the start, allowing for rounding of the time column
        first = math.ceil((start - time[0]) / step - SPACING_TOLERANCE)
        if first < 0 or first + count > time.size:
            raise MeasureError(
                f"{name}: window {start * 1e9:g} to {(start + length) * 1e9:g} ns is not "
                f"inside the record ({time[0] * 1e9:g} to {time[-1] * 1e9:g} ns)")

        self.name = name
        self.step = step
        self.count = count
        self.samples = value[first:first + count]

    def amplitude(self, freq):
        """Peak amplitude of the line at freq, which must fit the window a whole number of times."""
        cycles = freq * self.count * self.step
        if abs(cycles - round(cycles)) > CYCLE_TOLERANCE:
            raise MeasureError(
                f"{self.name}: {freq / 1e9:.10g} GHz makes {cycles:.9g} cycles in the "
                f"window, not a whole number")
        phase = 2 * np.pi * round(cycles) * np.arange(self.count) / self.count
        return 2 * abs(np.dot(self.samples, np.exp(-1j * phase))) / self.count


def dbm(amplitude, load=LOAD_OHM):
    """Power of a sine of the given peak amplitude into the load, in dBm."""
    power = amplitude ** 2 / (2 * load)
    if power <= 0:
        raise MeasureError("line amplitude is zero, its power in dBm is undefined")
    return 10 * math.log10(power / 1e-3)
