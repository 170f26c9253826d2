"""Noise figure of the LNA from the ngspice input-referred noise."""

import math
import os
import sys

from .cli import Parser, result_dir, run
from .wrdata import MeasureError, read_real, require_increasing, row_at

PROG = "measure.noise"
NOISE_FILE = "noise.txt"
BOLTZMANN = 1.380649e-23
FREQ_TOLERANCE_HZ = 1e3


def noise_figure_db(inoise, rs_ohm=50.0, t0_k=290.0):
    """Noise figure from an input-referred noise density (V/sqrt(Hz)) of a noiseless-source bench."""
    return 10 * math.log10(1 + inoise ** 2 / (4 * BOLTZMANN * t0_k * rs_ohm))


def measure(argv=None):
    parser = Parser(PROG, "spot noise figure of the LNA")
    parser.add_argument("--file", default=NOISE_FILE, help="noise table in the result folder")
    parser.add_argument("--freq-ghz", type=float, default=2.44)
    parser.add_argument("--rs-ohm", type=float, default=50.0)
    parser.add_argument("--t0-k", type=float, default=290.0)
    args = parser.parse_args(argv)
    folder = result_dir(args)

    if args.rs_ohm <= 0 or args.t0_k <= 0:
        raise MeasureError("source resistance and temperature must be positive")
    path = os.path.join(folder, args.file)
    freq, inoise = read_real(path)
    require_increasing(path, freq)
    row = row_at(path, freq, args.freq_ghz * 1e9, FREQ_TOLERANCE_HZ,
                 f"{args.freq_ghz:.10g} GHz (within 1 kHz)")
    if inoise[row] < 0:
        raise MeasureError(f"{os.path.basename(path)}: negative noise density at row {row + 1}")
    return [("nf_db", noise_figure_db(inoise[row], args.rs_ohm, args.t0_k))]


def main(argv=None):
    return run(PROG, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
