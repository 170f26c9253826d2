"""Gain, match and stability figures from the S-parameter sweeps."""

import os
import sys
from dataclasses import dataclass

import numpy as np

from .cli import Parser, result_dir, run
from .wrdata import MeasureError, read_complex, require_increasing, row_at

PROG = "measure.sparam"

WIDE_FILE = "sparam_wide.txt"
BAND_FILE = "sparam_band.txt"

BAND_LOW_HZ = 2.400e9
BAND_HIGH_HZ = 2.4835e9
CENTER_HZ = 2.44e9
FREQ_TOLERANCE_HZ = 1e3


@dataclass
class Stability:
    """Stability figures of one two-port (arrays when given arrays)."""

    k: np.ndarray
    delta: np.ndarray
    mu: np.ndarray
    mu_prime: np.ndarray

    @property
    def unconditional(self):
        # mu > 1 alone is necessary and sufficient (Edwards and Sinsky)
        return self.mu > 1

    @property
    def label(self):
        if np.ndim(self.mu):
            raise ValueError("label is defined for a single frequency only")
        return "unconditionally stable" if self.unconditional else "potentially unstable"


def stability(s11, s21, s12, s22):
    """Rollett K, |Delta| and the Edwards-Sinsky mu and mu' of a two-port."""
    s11, s21, s12, s22 = (np.asarray(value, dtype=np.complex128) for value in (s11, s21, s12, s22))
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)

    with np.errstate(divide="ignore", invalid="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    k = np.where(loop == 0, np.inf, k)

    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + loop)
    mu_prime = (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + loop)

    return Stability(k=k[()], delta=np.abs(delta)[()], mu=mu[()], mu_prime=mu_prime[()])


def inner_minimum(values):
    """Index of the lowest local minimum that is not at either end of the sweep."""
    values = np.asarray(values)
    inside = np.flatnonzero((values[1:-1] < values[:-2]) & (values[1:-1] <= values[2:])) + 1
    if inside.size == 0:
        raise MeasureError("no local minimum inside the sweep")
    return int(inside[np.argmin(values[inside])])


def db20(value):
    return 20 * np.log10(np.abs(value))


def read_sweep(folder, name):
    path = os.path.join(folder, name)
    freq, (s11, s21, s12, s22) = read_complex(path, 4)
    require_increasing(path, freq)
    return path, freq, s11, s21, s12, s22


def measure(argv=None):
    parser = Parser(PROG, "S-parameter figures of the LNA")
    args = parser.parse_args(argv)
    folder = result_dir(args)

    wide = read_sweep(folder, WIDE_FILE)
    band = read_sweep(folder, BAND_FILE)
    band_path, band_freq, b11, b21, b12, b22 = band

    # band edges and center
    ghz = "GHz (within 1 kHz)"
    low = row_at(band_path, band_freq, BAND_LOW_HZ, FREQ_TOLERANCE_HZ, f"2.4 {ghz}")
    high = row_at(band_path, band_freq, BAND_HIGH_HZ, FREQ_TOLERANCE_HZ, f"2.4835 {ghz}")
    center = row_at(band_path, band_freq, CENTER_HZ, FREQ_TOLERANCE_HZ, f"2.44 {ghz}")

    s11_db = float(np.max(db20(b11[low:high + 1])))
    s22_db = float(np.max(db20(b22[low:high + 1])))
    s21_band = db20(b21[low:high + 1])

    # stability over both sweeps
    freq = np.concatenate([wide[1], band_freq])
    figures = stability(*(np.concatenate([wide[i], band[i]]) for i in range(2, 6)))
    worst_mu = int(np.argmin(figures.mu))
    worst_mu_prime = int(np.argmin(figures.mu_prime))

    # the ends tend to 1 where the ports are nearly lossless, so the dips inside are printed
    # too, where there are any
    order = np.argsort(freq, kind="stable")
    inner = []
    for name, values in (("mu", figures.mu), ("mu_prime", figures.mu_prime)):
        try:
            index = int(order[inner_minimum(values[order])])
        except MeasureError:
            inner.append((f"{name}_inner_minima", 0))
            continue
        inner += [(f"{name}_inner_minima", 1), (f"{name}_inner_min", float(values[index])),
                  (f"{name}_inner_min_ghz", float(freq[index] / 1e9))]

    return [
        ("s21_db", float(db20(b21[center]))),
        ("s11_db", s11_db),
        ("s22_db", s22_db),
        ("s12_db", float(db20(b12[center]))),
        ("s12_band_db", float(np.max(db20(b12[low:high + 1])))),
        ("s21_flatness_db", float(np.max(s21_band) - np.min(s21_band))),
        ("mu_min", float(figures.mu[worst_mu])),
        ("mu_min_ghz", float(freq[worst_mu] / 1e9)),
        ("mu_prime_min", float(figures.mu_prime[worst_mu_prime])),
        ("mu_prime_min_ghz", float(freq[worst_mu_prime] / 1e9)),
        *inner,
    ]


def main(argv=None):
    return run(PROG, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
