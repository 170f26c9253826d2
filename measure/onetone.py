"""Large-signal gain of the LNA from a one-tone transient."""

import math
import os
import sys

from .cli import Parser, result_dir, run
from .dft import Window, dbm
from .wrdata import MeasureError

PROG = "measure.onetone"

# as for the two tones: a settled record moves its tone by under 0.02 dB
SETTLING_TOLERANCE_DB = 0.05


def check_settled(window, freq):
    """Fail unless the tone holds its level from the first half of the window to the second.

    The halves hold no whole number of cycles, so the tone is fitted together with
    its second and third harmonics.
    """
    early, late = (window.fitted_amplitudes(half, [freq, 2 * freq, 3 * freq])
                   for half in window.halves())
    if min(early[0], late[0]) <= 0:
        raise MeasureError(f"{window.name}: record not settled, the tone is missing from one "
                           "half of the window")
    change = 20 * math.log10(late[0] / early[0])
    if abs(change) > SETTLING_TOLERANCE_DB:
        raise MeasureError(
            f"{window.name}: record not settled, the tone changes by {change:+.3f} dB from the "
            f"first half of the window to the second, more than {SETTLING_TOLERANCE_DB:g} dB")
    return change


def measure(argv=None):
    parser = Parser(PROG, "one-tone gain of the LNA")
    parser.add_argument("--file", default="amplify.txt", help="record in the result folder")
    parser.add_argument("--pin-dbm", type=float, default=-30.0, help="available input power")
    parser.add_argument("--freq-ghz", type=float, default=2.44)
    parser.add_argument("--start-ns", type=float, required=True)
    parser.add_argument("--window-ns", type=float, required=True)
    args = parser.parse_args(argv)
    folder = result_dir(args)

    if args.window_ns <= 0:
        raise MeasureError("window must be longer than zero")
    window = Window(os.path.join(folder, args.file), args.start_ns * 1e-9, args.window_ns * 1e-9)
    gain = dbm(window.amplitude(args.freq_ghz * 1e9)) - args.pin_dbm
    return [("gain_db", gain)]


def main(argv=None):
    return run(PROG, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
