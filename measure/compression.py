"""Fit of a one-tone compression sweep to the real-number model's a1, a3 and soft limit."""

import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from .cli import Parser, result_dir, run
from .wrdata import MeasureError, read_table, require_increasing

PROG = "measure.compression"
SWEEP_FILE = "compression.txt"
R0_OHM = 50.0
COMPRESSION_LIMIT_DB = 1.0
SATURATION_DEPTH_DB = 3.0
SMOOTHNESS = (1.0, 1.5, 2.0, 3.0, 4.0, 6.0)
MIN_POINTS = 4


def amplitude_v(pin_dbm, r0_ohm=R0_OHM):
    """Peak incident wave of a tone of the given available power."""
    return np.sqrt(2 * r0_ohm * 1e-3 * 10 ** (np.asarray(pin_dbm, dtype=float) / 10))


@dataclass
class Fit:
    """Small-signal a1 and a3 of the sweep, and the soft limit of the model fitted above them.

    a5 is the fifth-order term of the small-signal fit, printed and not used.
    """

    a1: float
    a3: float
    a5: float
    points: int
    residual_db: float
    r0_ohm: float = R0_OHM
    limit_v: float = 0.0
    smooth: float = 1.0
    saturation_points: int = 0
    saturation_error_db: float = math.nan

    def iip3_dbm(self):
        if self.a3 == 0:
            raise MeasureError("the fitted a3 is zero, so there is no third-order intercept")
        amplitude_sq = 4 / 3 * abs(self.a1 / self.a3)
        return 10 * math.log10(amplitude_sq / (2 * self.r0_ohm) / 1e-3)

    def gain_db(self, pin_dbm):
        """One-tone gain of the fitted polynomial, its describing function."""
        amplitude = amplitude_v(pin_dbm, self.r0_ohm)
        gain = self.a1 + 0.75 * self.a3 * amplitude ** 2 + 0.625 * self.a5 * amplitude ** 4
        return 20 * np.log10(np.abs(gain))

    def model_gain_db(self, pin_dbm):
        """One-tone gain of the model's compressive stage and limit at these powers."""
        return model_gain_db(self.a1, self.a3, self.limit_v, self.smooth,
                             amplitude_v(pin_dbm, self.r0_ohm))


# phases of one cycle for the describing function
PHASES = (np.arange(512) + 0.5) / 512 * 2 * np.pi


def model_stage(u, a1, a3, limit_v, smooth):
    """The model's memoryless part: v = a1 u (1 + |k| u^2)^(-sign(k)/2), then the soft limit."""
    k = -2 * a3 / a1
    v = a1 * u / np.sqrt(1 + k * u * u) if k > 0 else a1 * u * np.sqrt(1 - k * u * u)
    if limit_v > 0:
        v = v / (1 + np.abs(v / limit_v) ** (2 * smooth)) ** (0.5 / smooth)
    return v


def model_gain_db(a1, a3, limit_v, smooth, amplitude):
    """Describing function of model_stage at each peak amplitude, in dB."""
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    sine = np.sin(PHASES)
    output = model_stage(amplitude[:, None] * sine, a1, a3, limit_v, smooth)
    return 20 * np.log10(2 * np.mean(output * sine, axis=1) / amplitude)


def compressed_range(pin_dbm, gain_db, depth_db=SATURATION_DEPTH_DB):
    """Points of the sweep up to the first one compressed by depth_db or more."""
    compression = gain_db[0] - np.asarray(gain_db)
    beyond = np.flatnonzero(compression >= depth_db)
    if beyond.size == 0:
        raise MeasureError(
            f"the sweep compresses by {compression.max():.2f} dB at most, it must reach "
            f"{depth_db:g} dB")
    return slice(0, int(beyond[0]) + 1)


def input_compression_dbm(pin_dbm, gain_db, depth_db=1.0):
    """Available input power at depth_db of compression (P1dB by default), interpolated
    between sweep points."""
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    compression = gain_db[0] - np.asarray(gain_db, dtype=float)
    beyond = np.flatnonzero(compression >= depth_db)
    if beyond.size == 0 or beyond[0] == 0:
        raise MeasureError(f"the sweep does not cross {depth_db:g} dB of compression")
    upper = int(beyond[0])
    lower = upper - 1
    share = (depth_db - compression[lower]) / (compression[upper] - compression[lower])
    return float(pin_dbm[lower] + share * (pin_dbm[upper] - pin_dbm[lower]))


def fit_saturation(result, pin_dbm, gain_db):
    """Soft limit and smoothness that bring the model nearest the sweep to 3 dB of compression.

    a1 and a3 stay as fitted below 1 dB; the worst gain error over the range is minimised
    on a grid of smoothness and a logarithmic grid of limits refined once.
    """
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    used = compressed_range(pin_dbm, gain_db)
    amplitude = amplitude_v(pin_dbm[used], result.r0_ohm)
    target = gain_db[used]

    def error(limit_v, smooth):
        model = model_gain_db(result.a1, result.a3, limit_v, smooth, amplitude)
        return float(np.max(np.abs(model - target)))

    best = (error(0.0, 1.0), 0.0, 1.0)
    for smooth in SMOOTHNESS:
        limits = np.geomspace(0.02, 20.0, 121)
        errors = [error(limit, smooth) for limit in limits]
        centre = int(np.argmin(errors))
        fine = np.geomspace(limits[max(centre - 1, 0)], limits[min(centre + 1, limits.size - 1)],
                            41)
        for limit in fine:
            candidate = (error(limit, smooth), float(limit), smooth)
            best = min(best, candidate)
    result.saturation_error_db, result.limit_v, result.smooth = best
    result.saturation_points = int(target.size)
    return result


def read_sweep(path):
    """Available input power (dBm) and gain (dB) of each point of a sweep record."""
    table = read_table(path, 2)
    name = os.path.basename(path)
    if table.shape[0] < MIN_POINTS:
        raise MeasureError(f"{name}: {table.shape[0]} points, the fit needs at least {MIN_POINTS}")
    require_increasing(path, table[:, 0])
    return table[:, 0], table[:, 1]


def fit(pin_dbm, gain_db, r0_ohm=R0_OHM):
    """Least-squares fit of the describing function a1 + 3/4 a3 A^2 + 5/8 a5 A^4.

    Only points within 1 dB of the lowest power's gain take part, and at least
    MIN_POINTS of them must.
    """
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if pin_dbm.shape != gain_db.shape or pin_dbm.ndim != 1:
        raise MeasureError("the sweep needs one gain for each input power")
    if pin_dbm.size < MIN_POINTS:
        raise MeasureError(f"{pin_dbm.size} points, the fit needs at least {MIN_POINTS}")
    if np.any(np.diff(pin_dbm) <= 0):
        raise MeasureError("input powers of the sweep do not increase")

    compression = gain_db - gain_db[0]
    used = compression > -COMPRESSION_LIMIT_DB
    if used.sum() < MIN_POINTS:
        raise MeasureError(
            f"only {used.sum()} points lie within {COMPRESSION_LIMIT_DB:g} dB of the small-signal "
            f"gain, the fit needs at least {MIN_POINTS}")

    # columns scaled to the largest amplitude, so the matrix is well conditioned
    amplitude = amplitude_v(pin_dbm[used], r0_ohm)
    scale = amplitude.max()
    ratio = amplitude / scale
    gain = 10 ** (gain_db[used] / 20)
    matrix = np.stack([np.ones_like(ratio), 0.75 * ratio ** 2, 0.625 * ratio ** 4], axis=1)
    (a1, a3, a5), _, _, _ = np.linalg.lstsq(matrix, gain, rcond=None)
    result = Fit(a1=float(a1), a3=float(a3 / scale ** 2), a5=float(a5 / scale ** 4),
                 points=int(used.sum()), residual_db=0.0, r0_ohm=r0_ohm)
    if result.a1 <= 0:
        raise MeasureError(f"the fitted small-signal gain a1 = {result.a1:.4g} is not positive")

    residual = result.gain_db(pin_dbm[used]) - gain_db[used]
    result.residual_db = float(np.sqrt(np.mean(residual ** 2)))
    return result


def measure(argv=None):
    parser = Parser(PROG, "fit of a one-tone compression sweep")
    parser.add_argument("--file", default=SWEEP_FILE, help="sweep record in the result folder")
    args = parser.parse_args(argv)
    folder = result_dir(args)

    pin_dbm, gain_db = read_sweep(os.path.join(folder, args.file))
    result = fit_saturation(fit(pin_dbm, gain_db), pin_dbm, gain_db)
    return [
        ("a1", result.a1),
        ("a3", result.a3),
        ("a5", result.a5),
        ("limit_v", result.limit_v),
        ("smooth", result.smooth),
        ("saturation_error_db", result.saturation_error_db),
        ("p1db_dbm", input_compression_dbm(pin_dbm, gain_db)),
        ("fit_iip3_dbm", result.iip3_dbm()),
        ("fit_points", result.points),
        ("fit_residual_db", result.residual_db),
    ]


def main(argv=None):
    return run(PROG, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
