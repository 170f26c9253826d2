"""Fit of S21 to two band-pass sections and a delay, the real-number model's band."""

import math
from dataclasses import dataclass

import numpy as np

from .wrdata import MeasureError

CENTER_HZ = 2.44e9
FIT_LOW_HZ = 1.9e9
FIT_HIGH_HZ = 3.0e9
MIN_POINTS = 20


def section(freq, centre_hz, q):
    """Second-order band-pass of unit peak gain: 1 / (1 + j Q (f / f0 - f0 / f))."""
    freq = np.asarray(freq, dtype=float)
    return 1 / (1 + 1j * q * (freq / centre_hz - centre_hz / freq))


@dataclass
class Band:
    """Input section, tank section and delay; the lower Q is taken as the input match."""

    f_in_hz: float
    q_in: float
    f_tank_hz: float
    q_tank: float
    delay_s: float
    error_db: float = math.nan

    def response(self, freq):
        """Complex response, unity at CENTER_HZ."""
        def shape(f):
            return (section(f, self.f_in_hz, self.q_in) * section(f, self.f_tank_hz, self.q_tank)
                    * np.exp(-2j * np.pi * np.asarray(f, dtype=float) * self.delay_s))
        return shape(freq) / shape(CENTER_HZ)

    def noise_bandwidth_hz(self, highest_hz):
        """Integral of the squared magnitude from 0 to highest_hz, against unity at the centre."""
        freq = np.linspace(highest_hz / 200000, highest_hz, 200000)
        return float(np.sum(np.abs(self.response(freq)) ** 2) * (freq[1] - freq[0]))


def simplex(cost, start, steps, iterations):
    """Nelder-Mead minimum of cost from start, with the given first steps."""
    points = [np.asarray(start, dtype=float)]
    for index, step in enumerate(steps):
        point = points[0].copy()
        point[index] += step
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        centroid = np.mean(points[:-1], axis=0)
        reflected = centroid + (centroid - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centroid + 2 * (centroid - points[-1])
            grown = cost(expanded)
            points[-1], values[-1] = (expanded, grown) if grown < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centroid + 0.5 * (points[-1] - centroid)
            shrunk = cost(contracted)
            if shrunk < values[-1]:
                points[-1], values[-1] = contracted, shrunk
            else:
                points = [points[0] + 0.5 * (point - points[0]) for point in points]
                values = [cost(point) for point in points]
    best = int(np.argmin(values))
    return points[best], values[best]


def fit(freq, s21):
    """Band of the model from S21 between FIT_LOW_HZ and FIT_HIGH_HZ.

    The fit matches S21 relative to its value at CENTER_HZ, magnitude and phase, so the
    delay takes up the group delay that the two sections leave.
    """
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    inside = (freq >= FIT_LOW_HZ) & (freq <= FIT_HIGH_HZ)
    if inside.sum() < MIN_POINTS:
        raise MeasureError(f"{inside.sum()} points of S21 from {FIT_LOW_HZ / 1e9:g} to "
                           f"{FIT_HIGH_HZ / 1e9:g} GHz, the band fit needs {MIN_POINTS}")
    centre = int(np.argmin(np.abs(freq - CENTER_HZ)))
    if abs(freq[centre] - CENTER_HZ) > 1e3:
        raise MeasureError("S21 has no point at 2.44 GHz")
    if np.any(s21[inside] == 0):
        raise MeasureError("S21 is zero inside the band")
    freq, target = freq[inside], s21[inside] / s21[centre]

    # centres in GHz, delay in ns
    def band_of(point):
        return Band(point[0] * 1e9, point[1], point[2] * 1e9, point[3], point[4] * 1e-9)

    def cost(point):
        if min(point[1], point[3]) < 0.3 or point[4] < 0 or min(point[0], point[2]) <= 0:
            return math.inf
        return float(np.sum(np.abs(np.log(target / band_of(point).response(freq))) ** 2))

    best = None
    for q_first in (1.5, 3.0):
        for q_second in (3.0, 8.0):
            point, value = simplex(cost, [2.4, q_first, 2.5, q_second, 0.1],
                                   [0.1, 0.5, 0.1, 1.0, 0.1], 1500)
            if best is None or value < best[1]:
                best = (point, value)
    point = best[0]
    if not math.isfinite(best[1]):
        raise MeasureError("the band fit found no sections")

    first, second = (point[0] * 1e9, point[1]), (point[2] * 1e9, point[3])
    (f_in, q_in), (f_tank, q_tank) = sorted([first, second], key=lambda pair: pair[1])
    band = Band(f_in, q_in, f_tank, q_tank, point[4] * 1e-9)
    band.error_db = float(np.max(np.abs(20 * np.log10(np.abs(target / band.response(freq))))))
    return band


def group_delay_s(freq, s21, at_hz=CENTER_HZ):
    """Group delay of S21 at at_hz from the slope of its unwrapped phase."""
    freq = np.asarray(freq, dtype=float)
    phase = np.unwrap(np.angle(np.asarray(s21, dtype=complex)))
    index = int(np.argmin(np.abs(freq - at_hz)))
    if index == 0 or index == freq.size - 1:
        raise MeasureError(f"S21 has no points on both sides of {at_hz / 1e9:g} GHz")
    return float(-(phase[index + 1] - phase[index - 1])
                 / (2 * np.pi * (freq[index + 1] - freq[index - 1])))
