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
MIN_POINTS = 4


def amplitude_v(pin_dbm, r0_ohm=R0_OHM):
    """Peak incident wave of a tone of the given available power."""
    return np.sqrt(2 * r0_ohm * 1e-3 * 10 ** (np.asarray(pin_dbm, dtype=float) / 10))


@dataclass
class Fit:
    """y = a1 x + a3 x^3 + a5 x^5 about the small-signal point, x the incident wave."""

    a1: float
    a3: float
    a5: float
    points: int
    residual_db: float
    r0_ohm: float = R0_OHM

    @property
    def limit_v(self):
        """Soft limit L of y = p / (1 + (p/L)^4)^(1/4), whose fifth-order term is a5; 0 for none.

        The limit's expansion is p - p^5 / (4 L^4), so a5 = -a1^5 / (4 L^4). A sweep
        that compresses no faster than its cubic (a5 >= 0) gets no limit.
        """
        if self.a5 >= 0:
            return 0.0
        return (self.a1 ** 5 / (4 * -self.a5)) ** 0.25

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
    result = fit(pin_dbm, gain_db)
    return [
        ("a1", result.a1),
        ("a3", result.a3),
        ("a5", result.a5),
        ("limit_v", result.limit_v),
        ("fit_iip3_dbm", result.iip3_dbm()),
        ("fit_points", result.points),
        ("fit_residual_db", result.residual_db),
    ]


def main(argv=None):
    return run(PROG, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
