"""Two-tone IIP3 from the transient output of the LNA."""

import os
import sys

from .cli import Parser, result_dir, run
from .dft import Window, dbm

PROG = "measure.twotone"
RECORD_FILE = "tone2.txt"


def measure(argv=None):
    parser = Parser(PROG, "two-tone third-order intercept of the LNA")
    parser.add_argument("--file", default=RECORD_FILE, help="record in the result folder")
    parser.add_argument("--pin-dbm", type=float, default=-30.0,
                        help="available input power per tone")
    parser.add_argument("--start-ns", type=float, default=10.0)
    parser.add_argument("--window-ns", type=float, default=50.0)
    parser.add_argument("--f1-ghz", type=float, default=2.440)
    parser.add_argument("--f2-ghz", type=float, default=2.460)
    args = parser.parse_args(argv)
    folder = result_dir(args)

    window = Window(os.path.join(folder, args.file), args.start_ns * 1e-9, args.window_ns * 1e-9)
    f1 = args.f1_ghz * 1e9
    f2 = args.f2_ghz * 1e9
    tone_low = dbm(window.amplitude(f1))
    tone_high = dbm(window.amplitude(f2))
    im3_low = dbm(window.amplitude(2 * f1 - f2))
    im3_high = dbm(window.amplitude(2 * f2 - f1))

    pin = args.pin_dbm
    iip3_low = pin + (tone_low - im3_low) / 2
    iip3_high = pin + (tone_high - im3_high) / 2

    return [
        ("iip3_dbm", min(iip3_low, iip3_high)),
        ("iip3_low_dbm", iip3_low),
        ("iip3_high_dbm", iip3_high),
        ("gain_db", (tone_low + tone_high) / 2 - pin),
    ]


def main(argv=None):
    return run(PROG, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
