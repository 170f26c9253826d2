"""Single-line DFT over a settled window of an evenly sampled transient."""

import math
import os

import numpy as np

from .wrdata import MeasureError, read_real

LOAD_OHM = 50.0
SPACING_TOLERANCE = 1e-6
CYCLE_TOLERANCE = 1e-6
FIT_CONDITION_LIMIT = 1000.0


class Window:
    """The samples of a record that fall in [start, start + length)."""

    def __init__(self, path, start, length):
        time, value = read_real(path)
        self._select(os.path.basename(path), time, value, start, length)

    @classmethod
    def from_samples(cls, name, time, value, start, length):
        """The window cut from samples already read, such as one burst of a record."""
        window = cls.__new__(cls)
        window._select(name, time, value, start, length)
        return window

    def _select(self, name, time, value, start, length):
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

    def halves(self):
        """The first and second half of the window, less the middle sample of an odd count."""
        size = self.count // 2
        return self.samples[:size], self.samples[self.count - size:]

    def fitted_amplitudes(self, samples, freqs):
        """Peak amplitudes of the lines at freqs, fitted together with a constant by least squares.

        The samples need not hold whole cycles of the lines. The rows are weighted by
        a sine window, so lines far from freqs leak little into the fit, but every
        strong line near them must be among freqs.
        """
        count = samples.size
        time = (np.arange(count) - (count - 1) / 2) * self.step
        columns = [np.ones(count)]
        for freq in freqs:
            columns += [np.cos(2 * np.pi * freq * time), np.sin(2 * np.pi * freq * time)]
        weight = np.sin(np.pi * (np.arange(count) + 0.5) / count)
        matrix = np.stack(columns, axis=1) * weight[:, None]

        solution, _, _, singular = np.linalg.lstsq(matrix, samples * weight, rcond=None)
        if singular[-1] * FIT_CONDITION_LIMIT < singular[0]:
            raise MeasureError(
                f"{self.name}: lines {', '.join(f'{freq / 1e9:.10g}' for freq in freqs)} GHz "
                f"are too close to be fitted apart over {count * self.step * 1e9:g} ns")
        pairs = solution[1:].reshape(-1, 2)
        return np.hypot(pairs[:, 0], pairs[:, 1])


def dbm(amplitude, load=LOAD_OHM):
    """Power of a sine of the given peak amplitude into the load, in dBm."""
    power = amplitude ** 2 / (2 * load)
    if power <= 0:
        raise MeasureError("line amplitude is zero, its power in dBm is undefined")
    return 10 * math.log10(power / 1e-3)
