"""Writes runs/iip3_mismatch.md (`make iip3-mismatch`) and any IIP3 record named by --output."""

import argparse
import re
import time

from records import AIMS, CONFIG, WORKERS, Job, Record, RecordError, bound_text, describe, failed_runs, misses, start

FIGURE = "tone2.iip3_dbm"
ROWS = [
    ("iip3_dbm", "IIP3, worse side (dBm)"),
    ("iip3_low_dbm", "IIP3 from the lower product (dBm)"),
    ("iip3_high_dbm", "IIP3 from the upper product (dBm)"),
    ("gain_db", "Two-tone gain (dB)"),
]


def arguments(argv):
    parser = argparse.ArgumentParser(prog="iip3", description="IIP3 record from tone2 runs")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples, fixed seeds")
    parser.add_argument("--output", required=True, help="runs/NAME.md")
    parser.add_argument("--target", required=True, help="make target named in the record")
    parser.add_argument("--title", default=None)
    args = parser.parse_args(argv)
    if args.samples < 0:
        parser.error("--samples must not be negative")
    if not re.fullmatch(r"runs/\w+\.md", args.output):
        parser.error("--output must be runs/NAME.md")
    if args.title is None:
        args.title = f"IIP3 at {args.corner}"
        if args.samples:
            args.title += f" over {args.samples} mismatch samples"
    return args


def main(argv=None):
    args = arguments(argv)
    started = time.monotonic()
    record = Record(args.output.removeprefix("runs/").removesuffix(".md"))
    lines = [f"# {args.title}", ""]
    names = [figure for figure, _ in ROWS]
    try:
        result = record.simulate(
            Job("tone2", args.corner, args.config, samples=args.samples, cores=WORKERS))
        nominal = result.point(args.corner, names)
        spread = result.spread(args.corner, names) if args.samples else {}
    except RecordError as error:
        lines += [f"The tone2 run at {args.corner} failed, on {record.source}.", "",
                  *failed_runs([str(error)])]
        record.write("iip3.py", args.target, lines)
        raise

    where = describe(record.corner(args.corner, args.config))
    samples = (f"{args.samples} mismatch samples drawn from signoff's fixed seeds"
               if args.samples else "no mismatch samples")
    lines += [
        f"The tone2 bench of {args.config} was run at {args.corner} ({where}) with {samples}, "
        f"on {record.source}. Netlists, as signoff reports them: {result.netlists}. "
        f"{record.drawn(args.config)}",
        "",
    ]
    if args.samples:
        lines += [
            "signoff prints the range and sigma of each figure over the samples, not each "
            "sample's figure, so the samples are given by their range.",
            "",
            "| Figure | Nominal | Lowest sample | Highest sample | Sigma |",
            "|---|---|---|---|---|",
        ]
        for figure, heading in ROWS:
            low, high, sigma = spread[figure]
            lines.append(f"| {heading} | {nominal[figure]:.2f} | {low:.2f} | {high:.2f} "
                         f"| {sigma:.3f} |")
    else:
        lines += ["| Figure | Value |", "|---|---|"]
        lines += [f"| {heading} | {nominal[figure]:.2f} |" for figure, heading in ROWS]

    worst = min([nominal["iip3_dbm"]] + ([spread["iip3_dbm"][0]] if args.samples else []))
    bounds = [(f"the limit of {bound_text(low, high)} dBm (row {row})", (low, high))
              for row, low, high in record.limits(args.config).get(FIGURE, [])]
    bounds.append((f"the design aim of {bound_text(*AIMS[FIGURE])} dBm", AIMS[FIGURE]))
    verdicts = " and ".join(f"{'misses' if misses(worst, *bound) else 'meets'} {text}"
                            for text, bound in bounds)
    lines += ["", f"The worst IIP3 is {worst:.2f} dBm, which {verdicts}."]

    record.write("iip3.py", args.target, lines)
    print(f"{args.output}: worst IIP3 {worst:.2f} dBm, {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    start(main, "iip3")
