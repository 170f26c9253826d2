"""Two-tone IIP3 from the transient output of the LNA."""

import math
import os
import sys

from .cli import Parser, result_dir, run
from .dft import Window, dbm
from .wrdata import MeasureError

PROG = "measure.twotone"
RECORD_FILE = "tone2.txt"

# A settled tone2 record moves its tones by under 0.02 dB between the halves of
# the window, which is the floor of the fit. A window that starts 1 ns after the
# tones reads 0.1 to 0.3 dB.
SETTLING_TOLERANCE_DB = 0.05


def check_settled(window, f1, f2):
    """Fail unless both tones hold their level from the first half of the window to the second.

    The halves hold no whole number of cycles of the evenly spaced lines, so the
    tones are fitted together with their third- and fifth-order products. This
    catches a switch-on transient but not every drift. A tone that ramps by less
    than the tolerance still leaks into the third-order lines, and can move IIP3
    by several dB when they are 50 dB down.
    """
    freqs = [3 * f1 - 2 * f2, 2 * f1 - f2, f1, f2, 2 * f2 - f1, 3 * f2 - 2 * f1]
    early, late = (window.fitted_amplitudes(half, freqs) for half in window.halves())
    for index in (2, 3):
        if min(early[index], late[index]) <= 0:
            raise MeasureError(
                f"{window.name}: record not settled, the tone at {freqs[index] / 1e9:.10g} GHz "
                f"is missing from one half of the window")
        change = 20 * math.log10(late[index] / early[index])
        if abs(change) > SETTLING_TOLERANCE_DB:
            raise MeasureError(
                f"{window.name}: record not settled, the tone at {freqs[index] / 1e9:.10g} GHz "
                f"changes by {change:+.3f} dB from the first half of the window to the second, "
                f"more than {SETTLING_TOLERANCE_DB:g} dB")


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
    check_settled(window, f1, f2)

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
