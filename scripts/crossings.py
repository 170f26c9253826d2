"""Writes runs/crossings.md (`make crossings`): the shortest benches at every crossing, in both modes."""

import math
import time
from dataclasses import dataclass

from records import (AIMS, CONFIG, ROOT, Job, Record, RecordError, bound_text, failed_runs,
                     misses, mode_text, point_key, start, table_head)

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# only fast and slow transistors are set against both extremes of the passives
PASSIVES = {"ss": ("high", "low"), "ff": ("high", "low")}

MODES = (0, 1)
TITLES = {0: "Normal mode", 1: "High gain"}

BENCHES = ("sparam", "powerup", "tone2")
COLUMNS = [
    ("sparam.s21_db", "S21 (dB)", ".2f"),
    ("sparam.s11_db", "S11 (dB)", ".2f"),
    ("sparam.s22_db", "S22 (dB)", ".2f"),
    ("sparam.mu_min", "mu", ".6f"),
    ("sparam.mu_prime_min", "mu'", ".6f"),
    ("sparam.qs", "Q_s", ".3f"),
    ("sparam.vds_m1", "V_DS of M1 (V)", ".3f"),
    ("powerup.idd_ma", "I_DD (mA)", "#.4g"),
    ("powerup.power_mw", "Power (mW)", "#.3g"),
    ("tone2.iip3_dbm", "IIP3 (dBm)", ".2f"),
]

LIMIT_MARK = "✗"
AIM_MARK = "○"

# a summary names every crossing up to this many misses, else only the worst and the nearest
LISTED = 6


@dataclass
class Crossing:
    process: str
    temp: float
    vdd: float
    passives: str = None

    @property
    def name(self):
        side = "cold" if self.temp < 25 else "hot"
        name = f"{self.process}_{side}_{self.vdd:.1f}".replace(".", "v")
        return name + (f"_rc{self.passives}" if self.passives else "")

    def entry(self):
        entry = {"name": self.name, "process": self.process, "vdd": self.vdd, "temp": self.temp}
        if self.passives:
            entry.update(res=self.passives, cap=self.passives)
        return entry


def crossings(record):
    """Every process at both ends of the temperature and supply ranges of the locked corners."""
    entries = [entry for document in record.documents() for entry in document.get("corner", [])]
    temps = sorted({entry["temp"] for entry in entries})
    supplies = sorted({entry["vdd"] for entry in entries})
    found = []
    for process in PROCESSES:
        for temp in (temps[0], temps[-1]):
            for vdd in (supplies[0], supplies[-1]):
                for passives in PASSIVES.get(process, (None,)):
                    found.append(Crossing(process, temp, vdd, passives))
    return found


# figures of one crossing
def figures_at(results, corner, hg):
    """Every column's figure of one crossing in one mode, as {figure: value}, and the errors
    of the benches that gave none."""
    figures = {}
    errors = []
    for bench in BENCHES:
        names = [figure.split(".")[1] for figure, _, _ in COLUMNS
                 if figure.startswith(bench + ".")]
        try:
            result = results.get((bench, corner))
            if result is None:
                raise RecordError(f"{bench} {corner}: not run")
            if isinstance(result, RecordError):
                raise result
            logged = result.full_precision(point_key(result, corner, {"hg": hg}), names)
        except RecordError as error:
            errors.append(str(error))
            continue
        figures.update({f"{bench}.{name}": value for name, value in logged.items()})
    return figures, errors


# marks and summaries
def shortfall(value, low, high):
    return max(low - value if low is not None else -math.inf,
               value - high if high is not None else -math.inf)


def ranked(found, bound):
    """Misses as (value, crossing), the farthest beyond the bound first, ties by name."""
    return sorted(found, key=lambda miss: (-shortfall(miss[0], *bound), miss[1]))


def summary(heading, bound, found, form, total, row=None):
    """One line on the crossings where a figure misses a bound, worst first."""
    found = ranked(found, bound)
    text = f"{heading} misses {bound_text(*bound)}" + (f" (row {row})" if row else "")
    text += f" at {len(found)} of {total} crossings"
    if len(found) > LISTED:
        (worst, worst_name), (nearest, nearest_name) = found[0], found[-1]
        return (f"{text}, worst {format(worst, form)} at {worst_name} and nearest "
                f"{format(nearest, form)} at {nearest_name}.")
    return f"{text}: " + ", ".join(f"{name} ({format(value, form)})" for value, name in found) + "."


def cell(value, form, bounds, aim):
    text = format(value, form)
    if any(misses(value, low, high) for _, low, high in bounds):
        return f"{text} {LIMIT_MARK}"
    if aim and misses(value, *aim):
        return f"{text} {AIM_MARK}"
    return text


def judge(points, results, bounds, aims, hg):
    """The table rows of one mode, its misses of rows and aims, and the errors met."""
    rows = []
    limit_misses = {}
    aim_misses = {}
    errors = []
    for point in points:
        figures, found = figures_at(results, point.name, hg)
        errors += found
        cells = [point.name]
        for figure, _, form in COLUMNS:
            if figure not in figures:
                cells.append("failed")
                continue
            value = figures[figure]
            aim = aims.get(figure)
            cells.append(cell(value, form, bounds.get(figure, []), aim))
            for bound in bounds.get(figure, []):
                if misses(value, *bound[1:]):
                    limit_misses.setdefault((figure, bound), []).append((value, point.name))
            if aim and misses(value, *aim):
                aim_misses.setdefault(figure, []).append((value, point.name))
        rows.append("| " + " | ".join(cells) + " |")
    return rows, limit_misses, aim_misses, errors


def corner_rows(record):
    """Names of the rows on these columns that hold at some corners only."""
    figures = {figure for figure, _, _ in COLUMNS}
    return sorted(row["name"] for document in record.documents()
                  for row in document.get("spec", [])
                  if "corners" in row and row["figure"] in figures)


def main():
    started = time.monotonic()
    record = Record("crossings")
    points = crossings(record)
    scratch = record.scratch("crossings", "Crossings of the ranges", [point.entry() for point in points])

    modes = "hg=" + ",".join(str(hg) for hg in MODES)
    jobs = [Job(bench, point.name, scratch, at=modes) for point in points for bench in BENCHES]
    results = dict(zip(((job.bench, job.corner) for job in jobs), record.simulate_all(jobs)))

    bounds = {hg: record.limits(at={"hg": hg} if hg else None) for hg in MODES}
    aims = {0: AIMS, 1: {}}
    judged = {hg: judge(points, results, bounds[hg], aims[hg], hg) for hg in MODES}

    # a failed run fails both modes, so its error is listed once
    failures = list(dict.fromkeys(error for hg in MODES for error in judged[hg][3]))

    netlists = {result.netlists for result in results.values()
                if not isinstance(result, RecordError)}
    temps = sorted({point.temp for point in points})
    supplies = sorted({point.vdd for point in points})
    lines = [
        "# Crossings",
        "",
        f"The sparam, powerup and tone2 benches were run at each of {len(points)} crossings of "
        f"the ranges, in {mode_text(0)} and in {mode_text(1)}, on {record.source}. Every "
        f"process ({', '.join(PROCESSES)}) is run at {temps[0]:g} and {temps[-1]:g} C and at "
        f"{supplies[0]:g} and {supplies[-1]:g} V. The resistors and capacitors are set high and "
        "low against ff and ss, and nominal against the others. Netlists, as signoff reports "
        "them: " + ", ".join(sorted(netlists) or ["none"]) + ". " + record.drawn(),
        "",
        "In high gain the fourth Rb arm RH raises the bias current and the de-Q resistor Rdeq "
        "is switched off the tank. Each run sets hg to 0 and then to 1 through the parameter hg "
        "of benches/package.spice, with en at 1. The I_DD and power columns of the high-gain "
        "table are the supply current and power in high gain.",
        "",
        f"The runs use the scratch configuration {scratch.relative_to(ROOT)}, which "
        f"scripts/crossings.py writes with the library and benches of {CONFIG} and which CI "
        "never reads. The figures are those that each run logged, without mismatch samples.",
        "",
        "A name such as ff_cold_1v7_rchigh stands for ff transistors at the cold end and 1.7 V "
        "with high resistors and capacitors. Each mode is judged by its own rows, normal mode by "
        "the rows that name no mode and high gain by the rows at hg 1. "
        f"{LIMIT_MARK} marks a figure that misses a row of its mode, and {AIM_MARK} one of "
        "normal mode that meets its rows but misses the design aim. A run that failed reads "
        "failed.",
    ]
    for hg in MODES:
        lines += ["", f"## {TITLES[hg]}", "",
                  *table_head(["Crossing"] + [heading for _, heading, _ in COLUMNS]),
                  *judged[hg][0]]

    lines += ["", "## Rows and aims", "",
              *table_head(["Figure", "Normal mode", "High gain", "Design aim, normal mode"])]
    for figure, heading, _ in COLUMNS:
        limits = ["; ".join(f"{bound_text(low, high)} (row {row})"
                            for row, low, high in bounds[hg].get(figure, [])) or "none"
                  for hg in MODES]
        aim = bound_text(*AIMS[figure]) if figure in AIMS else ""
        lines.append(f"| {heading} | {limits[0]} | {limits[1]} | {aim} |")
    limited = corner_rows(record)
    if limited:
        lines += ["", f"The rows {', '.join(limited)} hold at some corners only and are not "
                      "judged at the crossings."]

    headings = {figure: (heading, form) for figure, heading, form in COLUMNS}
    count = 0
    lines += ["", "## Misses"]
    for hg in MODES:
        limit_misses = judged[hg][1]
        lines += ["", f"### {TITLES[hg]}", ""]
        for (figure, (row, low, high)), found in limit_misses.items():
            heading, form = headings[figure]
            lines.append("- " + summary(heading, (low, high), found, form, len(points), row))
            count += len(found)
        if not limit_misses:
            lines.append(f"No figure misses a row of {TITLES[hg].lower()}.")

    lines += ["", "## Missed aims", ""]
    aim_misses = judged[0][2]
    for figure, found in aim_misses.items():
        heading, form = headings[figure]
        lines.append("- " + summary(heading, AIMS[figure], found, form, len(points)))
    if not aim_misses:
        lines.append("Every figure of normal mode meets its design aim.")

    lines += [""] + failed_runs(failures)

    record.write("crossings.py", "crossings", lines)
    print(f"runs/crossings.md: {len(points)} crossings in {len(MODES)} modes, {count} limit "
          f"misses, {len(failures)} failed runs, {time.monotonic() - started:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    start(main, "crossings")
