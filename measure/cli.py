"""Command-line plumbing shared by the measure scripts."""

import argparse
import math
import os
import sys

from .wrdata import MeasureError


class Parser(argparse.ArgumentParser):
    """Argument parser that reports a bad option on one line."""

    def __init__(self, prog, description):
        super().__init__(prog=prog, description=description)
        self.add_argument(
            "--dir", default=None,
            help="folder with the simulator output (default: $SIGNOFF_DIR)")

    def error(self, message):
        sys.stderr.write(f"{self.prog}: error: {message}\n")
        sys.exit(2)


def result_dir(args):
    folder = args.dir if args.dir is not None else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no result folder: set SIGNOFF_DIR or give --dir")
    if not os.path.isdir(folder):
        raise MeasureError(f"result folder {folder} does not exist")
    return folder


def run(prog, measure, argv=None):
    """Run measure(argv) and print its figures, or one error line and exit 1.

    Every figure is computed before the first one is printed, so a failure
    never leaves a partial set on stdout.
    """
    try:
        figures = measure(argv)
    except MeasureError as error:
        sys.stderr.write(f"{prog}: error: {error}\n")
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            sys.stderr.write(f"{prog}: error: {name} is not finite ({value})\n")
            return 1
    for name, value in figures:
        print(f"{name} = {value:.10g}")
    return 0
