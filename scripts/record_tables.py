"""Writes a record of runs/ from the spec/values.csv of one or more `signoff sim` runs."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the mode pins as benches/package.spice sets them; a row without at is judged at these
DEFAULTS = {"hg": 0.0, "en": 1.0}
MODE_NAMES = {("hg", 1.0): "high gain", ("en", 0.0): "power-down"}

MISS = "✗"
STRETCH_MISS = "○"
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
ITEM = rf"(\w+)=({NUMBER})(?:\.\.{NUMBER}\(sigma {NUMBER}\))?"
FIGURES = re.compile(rf"{ITEM}(?:, {ITEM})*")
FIGURE = re.compile(ITEM)
HEADER = ["row", "where", "value", "unit", "netlist"]
CLOSING = "Not a sign-off."


class RecordError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float = None
    high: float = None
    stretch: bool = False
    corners: tuple = ()
    at: tuple = ()
    unit: str = ""

    def judges(self, point):
        return (not self.corners or point.corner in self.corners) and self.holds(point)

    def holds(self, point, swept=()):
        """Whether the row's mode is the point's, leaving out the parameters that --at sweeps."""
        at = dict(self.at)
        return all(same(at.get(key, DEFAULTS.get(key)), point.setting(key))
                   for key in set(DEFAULTS) | set(at) if key not in swept)

    def misses(self, value):
        return (self.low is not None and value < self.low) or \
            (self.high is not None and value > self.high)

    def bound(self):
        text = " to ".join(f"{value:g}" for value in (self.low, self.high) if value is not None)
        if self.high is None:
            text = f"at least {text}"
        elif self.low is None:
            text = f"at most {text}"
        return f"{self.name} {text}" + (" (stretch)" if self.stretch else "")


@dataclass(frozen=True)
class Point:
    corner: str
    settings: tuple = ()

    @classmethod
    def parse(cls, where):
        corner, *parts = where.split()
        settings = []
        for part in parts:
            key, equals, value = part.partition("=")
            if not equals:
                raise RecordError(f"place {where!r} has a setting without a value")
            settings.append((key, number(value)))
        return cls(corner, tuple(sorted(settings)))

    def setting(self, key):
        value = dict(self.settings).get(key)
        return DEFAULTS.get(key) if value is None else value

    def mode(self):
        return tuple((key, float(self.setting(key))) for key in sorted(DEFAULTS)
                     if not same(self.setting(key), DEFAULTS[key]))

    def label(self):
        rest = [f"{key}={value}" for key, value in self.settings if key not in DEFAULTS]
        return " ".join([self.corner] + rest)


@dataclass
class Run:
    bench: str
    command: str
    swept: tuple = ()
    points: list = field(default_factory=list)
    failed: dict = field(default_factory=dict)
    printed: dict = field(default_factory=dict)
    unmeasured: set = field(default_factory=set)


def same(first, second):
    try:
        return float(first) == float(second)
    except (TypeError, ValueError):
        return first == second


def number(text):
    try:
        return f"{float(text):g}"
    except ValueError:
        return text


def show(value, unit):
    return f"{value:.2f}" if unit in ("dB", "dBm") else f"{value:.7g}"


# inputs
def documents(path, seen=()):
    """A configuration and every file that it includes, parsed."""
    if path in seen:
        raise RecordError(f"{path} includes itself")
    try:
        with open(ROOT / path, "rb") as handle:
            found = [tomllib.load(handle)]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from None
    included = found[0].get("include", [])
    for name in [included] if isinstance(included, str) else included:
        found += documents(name, seen + (path,))
    return found


def load_rows(config):
    """Every [[spec]] row of a configuration and its includes, by name."""
    rows = {}
    for entry in (entry for document in documents(config) for entry in document.get("spec", [])):
        at = tuple(sorted((key, float(value)) for key, value in entry.get("at", {}).items()
                          if not isinstance(value, list)))
        rows[entry["name"]] = Row(entry["name"], entry["figure"], entry.get("min"),
                                  entry.get("max"), entry.get("stretch", False),
                                  tuple(entry.get("corners", ())), at, entry.get("unit", ""))
    return rows


def read_text(path):
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read ({error})") from None


def read_run(folder):
    """The bench, command, points and failures of one `signoff sim`, from the files beside its folder."""
    command = read_text(folder.with_suffix(".command")).strip()
    words = command.split()
    if len(words) < 4 or words[1] != "sim":
        raise RecordError(f"{folder}.command: not a signoff sim command: {command!r}")
    status = read_text(folder.with_suffix(".status")).strip()
    if status not in ("0", "1"):
        raise RecordError(f"{folder}: signoff sim exited with {status!r}, see {folder}.log")

    swept = tuple(after.partition("=")[0] for before, after in zip(words, words[1:])
                  if before == "--at")
    run = Run(words[3], command, swept)
    closed = False
    for line in read_text(folder.with_suffix(".log")).splitlines():
        if line.startswith("row "):
            name, _, status = line[4:].partition(", ")
            if status.startswith("not measured"):
                run.unmeasured.add(name)
            continue
        if not line.strip():
            continue
        if line.startswith(CLOSING):
            closed = True
            continue
        head, colon, rest = line.partition(": ")
        bench, _, where = head.partition(" ")
        if not colon or bench != run.bench or not where:
            raise RecordError(f"{folder}.log: unexpected line {line!r}")
        point = Point.parse(where.removesuffix(" mismatch"))
        if point not in run.points:
            run.points.append(point)
        if not FIGURES.fullmatch(rest):
            run.failed[point] = f"{where}: {rest}"
        elif not where.endswith(" mismatch"):
            run.printed[point] = {f"{run.bench}.{item[1]}": float(item[2])
                                  for item in FIGURE.finditer(rest)}
    if not closed:
        raise RecordError(f"{folder}.log: no closing line, signoff sim did not finish")
    return run


def read_values(path, rows):
    """{(figure, point): [nominal value or None, {sample: value}]}."""
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            table = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise RecordError(f"{path}: cannot read ({error})") from None
    if not table or table[0] != HEADER:
        raise RecordError(f"{path}: header {table[0] if table else None}, expected {HEADER}")

    values = {}
    for line, entry in enumerate(table[1:], start=2):
        if len(entry) != len(HEADER):
            raise RecordError(f"{path}: line {line}: {len(entry)} fields, expected {len(HEADER)}")
        name, where, text, _, _ = entry
        if name not in rows:
            raise RecordError(f"{path}: line {line}: no row {name} in the configuration")
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}: line {line}: not a number: {text!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: line {line}: value out of range: {text!r}")

        where, _, sample = where.partition(" sample ")
        figure = rows[name].figure
        slot = values.setdefault((figure, Point.parse(where)), [None, {}])
        if sample:
            slot[1][sample] = value
        elif slot[0] is None:
            slot[0] = value
        elif slot[0] != value:
            raise RecordError(f"{path}: line {line}: {figure} at {where} is both {slot[0]} "
                              f"and {value}")
    return values


# judging
def judged(value, rows):
    """A value with its mark, and the rows that it misses."""
    missed = [row for row in rows if row.misses(value)]
    if any(not row.stretch for row in missed):
        return MISS, missed
    return (STRETCH_MISS if missed else ""), missed


def extremes(found):
    """The lowest and highest of (value, place) pairs, the first place on a tie."""
    lowest = min(found, key=lambda item: item[0])
    highest = max(found, key=lambda item: item[0])
    return lowest, highest


def mode_title(mode):
    if not mode:
        return "Normal mode"
    return ", ".join(MODE_NAMES.get(item, f"{item[0]} {item[1]:g}") for item in mode).capitalize()


def tables(runs, values, rows, figures):
    """The Markdown of every mode, the mismatch samples, the misses and the failed runs."""
    units = {row.figure: row.unit for row in rows.values()}
    points = list(dict.fromkeys(point for run in runs for point in run.points))
    known = set(points)
    for _, point in values:
        if point not in known:
            raise RecordError(f"values at {point.label()} {point.mode()} that no run printed")
    figures = figures or list(dict.fromkeys(figure for figure, _ in values))
    failed = {(run.bench, point) for run in runs for point in run.failed}

    def judging(figure, point):
        return [row for row in rows.values() if row.figure == figure and row.judges(point)]

    lines = []
    misses = []
    samples = []
    for mode in dict.fromkeys(point.mode() for point in points):
        members = [point for point in points if point.mode() == mode]
        shown = [figure for figure in figures
                 if any((figure, point) in values for point in members)]
        if not shown:
            continue
        lines += ["", f"## {mode_title(mode)}", "",
                  "| Point | " + " | ".join(figure.split(".")[1] for figure in shown) + " |",
                  "|---" * (len(shown) + 1) + "|"]
        ranges = {figure: [] for figure in shown}
        for point in members:
            cells = [point.label()]
            for figure in shown:
                nominal, sampled = values.get((figure, point), (None, {}))
                if nominal is None:
                    cells.append("failed" if (figure.split(".")[0], point) in failed else "")
                else:
                    mark, missed = judged(nominal, judging(figure, point))
                    cells.append(f"{show(nominal, units[figure])} {mark}".strip())
                    ranges[figure].append((nominal, point.label()))
                    misses += [(figure, point, nominal, row) for row in missed]
                if sampled:
                    samples.append((figure, point, nominal, sampled))
            lines.append("| " + " | ".join(cells) + " |")

        lines += ["", f"Range over the points of {mode_title(mode).lower()}:", "",
                  "| Figure | Lowest | Highest | Judged by |", "|---|---|---|---|"]
        for figure in shown:
            if not ranges[figure]:
                continue
            (low, low_at), (high, high_at) = extremes(ranges[figure])
            bounds = {row.bound() for point in members for row in judging(figure, point)
                      if row.low is not None or row.high is not None}
            lines.append(f"| {figure} | {show(low, units[figure])} ({low_at}) | "
                         f"{show(high, units[figure])} ({high_at}) | "
                         f"{'; '.join(sorted(bounds)) or 'no row'} |")

    if samples:
        lines += ["", "## Mismatch samples", "",
                  "| Point | Figure | Samples | Nominal | Lowest | Highest |",
                  "|---|---|---|---|---|---|"]
        for figure, point, nominal, sampled in samples:
            found = [(value, f"sample {sample}") for sample, value in sampled.items()]
            cells = []
            for value, sample in extremes(found):
                mark, missed = judged(value, judging(figure, point))
                cells.append(f"{show(value, units[figure])} ({sample}) {mark}".strip())
                misses += [(figure, point, value, row) for row in missed]
            lines.append(f"| {point.label()}{mode_suffix(point)} | {figure} | {len(sampled)} | "
                         f"{'' if nominal is None else show(nominal, units[figure])} | "
                         + " | ".join(cells) + " |")

    lines += ["", "## Misses", ""]
    lines += [f"- {figure} {show(value, units[figure])} at {point.label()}{mode_suffix(point)}: "
              f"{row.bound()}" for figure, point, value, row in dict.fromkeys(misses)] or ["None."]
    lines += ["", "## Failed runs", ""]
    lines += [f"- {run.bench} {reason}" for run in runs
              for reason in run.failed.values()] or ["None."]
    return lines


def mode_suffix(point):
    return f" ({mode_title(point.mode()).lower()})" if point.mode() else ""


def corner_table(runs, config):
    """Process, temperature, supply and passives of every corner that the runs used."""
    entries = {entry["name"]: entry for document in documents(config)
               for entry in document.get("corner", [])}
    used = dict.fromkeys(point.corner for run in runs for point in run.points)
    lines = ["| Corner | Process | Temperature (C) | vdd (V) | Resistors and capacitors |",
             "|---|---|---|---|---|"]
    for name in used:
        if name not in entries:
            raise RecordError(f"{config}: no corner {name}")
        entry = entries[name]
        passives = " and ".join(sorted({entry.get("res", "nominal"), entry.get("cap", "nominal")}))
        lines.append(f"| {name} | {entry['process']} | {entry['temp']:g} | {entry['vdd']:g} | "
                     f"{passives} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="record_tables", description=__doc__)
    parser.add_argument("output", help="runs/NAME.md")
    parser.add_argument("folders", nargs="+", type=Path, help="--out folders of signoff sim")
    parser.add_argument("--title", required=True)
    parser.add_argument("--target", required=True, help="the make target that ran the record")
    parser.add_argument("--revision", required=True)
    parser.add_argument("--about", default="", help="what the record holds, a paragraph")
    parser.add_argument("--not-run", default="", help="what the record leaves out")
    parser.add_argument("--figures", default="", help="columns as BENCH.NAME, in order")
    args = parser.parse_args(argv)

    runs = [read_run(folder) for folder in args.folders]
    configs = {run.command.split()[2] for run in runs}
    if len(configs) != 1:
        raise RecordError(f"the runs use {len(configs)} configurations, one is needed")
    config = configs.pop()
    rows = load_rows(config)
    values = {}
    for folder in args.folders:
        values.update(read_values(folder / "spec" / "values.csv", rows))

    figures = [figure for figure in args.figures.split(",") if figure]
    unknown = [figure for figure in figures if figure not in {row.figure for row in rows.values()}]
    if unknown:
        raise RecordError(f"no row of {config} reads {', '.join(unknown)}")

    # signoff writes no value of a row that it reports as not measured (one of its runs
    # failed, or a figure seemed to lack its unit), so those come from its printed lines
    borrowed = {}
    for run in runs:
        missing = [rows[name] for name in run.unmeasured if name in rows]
        for point, printed in run.printed.items():
            for figure, value in printed.items():
                if (figure, point) not in values and figure in (figures or [figure]) and any(
                        row.figure == figure and row.holds(point, run.swept) for row in missing):
                    borrowed[(figure, point)] = [value, {}]
    values.update(borrowed)

    lines = [
        f"Written by scripts/record_tables.py (`make {args.target}`) from the values that "
        "signoff sim wrote. Do not edit by hand.",
        "",
        f"# {args.title}",
        "",
        *([args.about, ""] if args.about else []),
        f"The runs were made on revision {args.revision} by `make {args.target}`, which ran:",
        "",
        *[f"    {run.command}" for run in runs],
        "",
        "Not run: " + (args.not_run or "nothing else") + ".",
        "",
        *corner_table(runs, config),
        "",
        f"Each figure is judged by the rows of {config} and the files that it includes that hold "
        f"in its mode and at its corner. {MISS} marks a figure that misses a row, {STRETCH_MISS} "
        "one that misses only a stretch row. A run that failed reads failed.",
        *(["", f"signoff wrote no values for the rows that it reported as not measured, so "
            f"{len(borrowed)} figures come from the lines that signoff sim printed, to five "
            "significant digits."] if borrowed else []),
        *tables(runs, values, rows, figures),
    ]
    output = ROOT / args.output
    output.write_text("\n".join(lines) + "\n", encoding="utf-8")
    failures = sum(len(run.failed) for run in runs)
    print(f"{args.output}: {failures} failed runs")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        sys.stderr.write(f"record_tables: error: {error}\n")
        sys.exit(1)
