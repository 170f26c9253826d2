"""Gain of the LNA in short tone bursts around a mode change."""

import argparse
import os
import re
import sys

import numpy as np

from .cli import Parser, result_dir, run
from .dft import Window, dbm
from .onetone import check_settled
from .wrdata import MeasureError, read_real, require_increasing

PROG = "measure.settle"

FIGURE = re.compile(r"[a-z][a-z0-9_]*")

# a step more than twice the finest one is the gap between two bursts
GAP_FACTOR = 2.0

# a burst must start within 10 fs of its given time
START_TOLERANCE = 1e-14


def figure_name(text):
    if not FIGURE.fullmatch(text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a figure name")
    return text


def gain_option(text):
    figure, equals, start = text.partition("=")
    if not equals:
        raise argparse.ArgumentTypeError(f"expected FIGURE=START_NS, got {text!r}")
    try:
        start_ns = float(start)
    except ValueError:
        raise argparse.ArgumentTypeError(f"burst start {start!r} is not a number") from None
    if not np.isfinite(start_ns) or start_ns < 0:
        raise argparse.ArgumentTypeError(f"burst start {start!r} must be zero or later")
    return figure_name(figure), start_ns


def error_option(text):
    figure, equals, pair = text.partition("=")
    gains = pair.split(",")
    if not equals or len(gains) != 2:
        raise argparse.ArgumentTypeError(f"expected FIGURE=EARLY,FINAL, got {text!r}")
    return figure_name(figure), tuple(figure_name(gain) for gain in gains)


def bursts(path):
    """The evenly sampled stretches of a record, as (time, value) pairs in time order."""
    time, value = read_real(path)
    require_increasing(path, time)
    if time.size < 2:
        raise MeasureError(f"{os.path.basename(path)}: fewer than two samples")
    step = np.diff(time)
    ends = np.flatnonzero(step > GAP_FACTOR * step.min()) + 1
    return list(zip(np.split(time, ends), np.split(value, ends)))


def burst_at(name, stretches, start):
    for time, value in stretches:
        if abs(time[0] - start) <= START_TOLERANCE:
            return time, value
    end = stretches[-1][0][-1]
    if end < start:
        raise MeasureError(
            f"{name}: record ends at {end * 1e9:g} ns, before the burst at {start * 1e9:g} ns")
    starts = ", ".join(f"{time[0] * 1e9:g}" for time, _ in stretches)
    raise MeasureError(f"{name}: no burst starts at {start * 1e9:g} ns (bursts start at {starts} ns)")


def measure(argv=None):
    parser = Parser(PROG, "gain of the LNA in tone bursts around a mode change")
    parser.add_argument("--file", required=True, help="record of bursts in the result folder")
    parser.add_argument("--pin-dbm", type=float, default=-30.0, help="available input power")
    parser.add_argument("--freq-ghz", type=float, default=2.44)
    parser.add_argument("--settle-ns", type=float, default=10.0,
                        help="time from the start of a burst to its window")
    parser.add_argument("--window-ns", type=float, default=25.0)
    parser.add_argument("--gain", type=gain_option, action="append", required=True,
                        metavar="FIGURE=START_NS", help="gain in the burst that starts at START_NS")
    parser.add_argument("--error", type=error_option, action="append", default=[],
                        metavar="FIGURE=EARLY,FINAL",
                        help="absolute difference in dB between two of the gains")
    parser.add_argument("--worst", type=figure_name, metavar="FIGURE",
                        help="largest of the errors")
    args = parser.parse_args(argv)

    names = [figure for figure, _ in args.gain] + [figure for figure, _ in args.error]
    if args.worst:
        names.append(args.worst)
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        parser.error(f"figure {repeated[0]} is named twice")
    gain_names = {figure for figure, _ in args.gain}
    for figure, pair in args.error:
        unknown = [gain for gain in pair if gain not in gain_names]
        if unknown:
            parser.error(f"--error {figure} refers to {unknown[0]}, which no --gain names")
    if args.worst and not args.error:
        parser.error("--worst needs at least one --error")
    if args.window_ns <= 0 or args.settle_ns < 0:
        parser.error("the window must be longer than zero and the settling time not negative")

    folder = result_dir(args)
    path = os.path.join(folder, args.file)
    stretches = bursts(path)
    freq = args.freq_ghz * 1e9

    gains = {}
    for figure, start_ns in args.gain:
        name = f"{args.file} burst at {start_ns:g} ns"
        time, value = burst_at(args.file, stretches, start_ns * 1e-9)
        window = Window.from_samples(name, time, value, (start_ns + args.settle_ns) * 1e-9,
                                     args.window_ns * 1e-9)
        check_settled(window, freq)
        gains[figure] = dbm(window.amplitude(freq)) - args.pin_dbm

    errors = [(figure, abs(gains[early] - gains[final])) for figure, (early, final) in args.error]
    figures = list(gains.items()) + errors
    if args.worst:
        figures.append((args.worst, max(error for _, error in errors)))
    return figures


def main(argv=None):
    return run(PROG, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
