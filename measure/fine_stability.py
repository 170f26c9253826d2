"""Post of the sparam_fine bench of runs/records.toml: the lowest mu and mu' on its 1 MHz grid."""

import os
import sys

import numpy as np

from .cli import Parser, result_dir, run
from .sparam import stability
from .wrdata import MeasureError, read_complex, require_increasing

PROG = "measure.fine_stability"
SWEEP_FILE = "sparam_fine.txt"
START_HZ = 4e9
STEP_HZ = 1e6
POINTS = 4001
TOLERANCE_HZ = 1e3


def measure(argv=None):
    args = Parser(PROG, "Lowest mu and mu' of the fine S-parameter sweep").parse_args(argv)
    path = os.path.join(result_dir(args), SWEEP_FILE)
    freq, (s11, s21, s12, s22) = read_complex(path, 4)
    require_increasing(path, freq)

    # a sweep off its grid would put the minima at the wrong frequencies
    if len(freq) != POINTS:
        raise MeasureError(f"{SWEEP_FILE}: {len(freq)} rows, expected {POINTS}")
    off = np.flatnonzero(np.abs(freq - (START_HZ + STEP_HZ * np.arange(POINTS))) > TOLERANCE_HZ)
    if off.size:
        raise MeasureError(f"{SWEEP_FILE}: line {off[0] + 1}: {freq[off[0]]:.15g} Hz is off the grid")

    figures = stability(s11, s21, s12, s22)
    found = []
    for name, values in (("mu", figures.mu), ("mu_prime", figures.mu_prime)):
        lowest = int(np.argmin(values))
        found += [(f"{name}_min", float(values[lowest])), (f"{name}_min_ghz", freq[lowest] / 1e9)]
    return found


if __name__ == "__main__":
    sys.exit(run(PROG, measure))
