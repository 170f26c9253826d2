"""Post of the sparam_peak bench of runs/records.toml: the frequency of the S21 peak."""

import sys

import numpy as np

from .cli import Parser, result_dir, run
from .sparam import BAND_FILE, WIDE_FILE, db20, read_sweep
from .wrdata import MeasureError

PROG = "measure.s21_peak"


def measure(argv=None):
    """The highest |S21| of the wide (10 MHz) and in-band (0.5 MHz) sweeps together, placed by a
    parabola through it and its two neighbours."""
    folder = result_dir(Parser(PROG, "Frequency of the S21 peak").parse_args(argv))
    sweeps = [read_sweep(folder, name) for name in (WIDE_FILE, BAND_FILE)]
    freq, first = np.unique(np.concatenate([sweep[1] for sweep in sweeps]), return_index=True)
    gain = db20(np.concatenate([sweep[3] for sweep in sweeps]))[first]

    top = int(np.argmax(gain))
    if top in (0, len(gain) - 1):
        raise MeasureError(f"highest S21 at the end of the sweep ({freq[top]:.6g} Hz)")
    a, b, _ = np.polyfit(freq[top - 1:top + 2] - freq[top], gain[top - 1:top + 2], 2)
    if a >= 0:
        raise MeasureError(f"no S21 peak at {freq[top]:.6g} Hz")
    return [("s21_peak_ghz", float(freq[top] - b / (2 * a)) / 1e9)]


if __name__ == "__main__":
    sys.exit(run(PROG, measure))
