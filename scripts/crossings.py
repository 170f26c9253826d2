"""Writes runs/crossings.md (`make crossings`): the shortest benches at every crossing."""

import math
import time
from dataclasses import dataclass

from records import AIMS, CONFIG, ROOT, Job, Record, RecordError, bound_text, failed_runs, misses, start, table_head

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# only fast and slow transistors are set against both extremes of the passives
PASSIVES = {"ss": ("high", "low"), "ff": ("high", "low")}

BENCHES = ("sparam", "powerup", "tone2")
COLUMNS = [
    ("sparam.s21_db", "S21 (dB)", ".2f"),
    ("sparam.s11_db", "S11 (dB)", ".2f"),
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

# a summary names every crossing up to this many misses, else only the worst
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


# figures and marks
def shortfall(value, low, high):
    return max(low - value if low is not None else -math.inf,
               value - high if high is not None else -math.inf)


def summary(heading, bound, found, form, total, row=None):
    """One line on the crossings where a figure misses a bound, worst first."""
    found = sorted(found, key=lambda miss: -shortfall(miss[0], *bound))
    text = f"{heading} misses {bound_text(*bound)}" + (f" (row {row})" if row else "")
    text += f" at {len(found)} of {total} crossings"
    if len(found) > LISTED:
        value, name = found[0]
        return f"{text}, worst {format(value, form)} at {name}."
    return f"{text}: " + ", ".join(f"{name} ({format(value, form)})" for value, name in found) + "."


def cell(value, form, bounds, aim):
    text = format(value, form)
    if any(misses(value, low, high) for _, low, high in bounds):
        return f"{text} {LIMIT_MARK}"
    if aim and misses(value, *aim):
        return f"{text} {AIM_MARK}"
    return text


def main():
    started = time.monotonic()
    record = Record("crossings")
    points = crossings(record)
    scratch = record.scratch("crossings", "Crossings of the ranges", [point.entry() for point in points])

    jobs = [Job(bench, point.name, scratch) for point in points for bench in BENCHES]
    results = dict(zip(((job.bench, job.corner) for job in jobs), record.simulate_all(jobs)))

    bounds = record.limits()
    failures = []
    limit_misses = {}
    aim_misses = {}
    rows = []
    for point in points:
        figures = {}
        for bench in BENCHES:
            names = [figure.split(".")[1] for figure, _, _ in COLUMNS
                     if figure.startswith(bench + ".")]
            try:
                result = results[bench, point.name]
                if isinstance(result, RecordError):
                    raise result
                logged = result.full_precision(point.name, names)
            except RecordError as error:
                failures.append(str(error))
                continue
            figures.update({f"{bench}.{name}": value for name, value in logged.items()})

        cells = [point.name]
        for figure, heading, form in COLUMNS:
            if figure not in figures:
                cells.append("failed")
                continue
            value = figures[figure]
            rows_here = bounds.get(figure, [])
            aim = AIMS.get(figure)
            cells.append(cell(value, form, rows_here, aim))
            for bound in rows_here:
                if misses(value, *bound[1:]):
                    limit_misses.setdefault((figure, bound), []).append((value, point.name))
            if aim and misses(value, *aim):
                aim_misses.setdefault(figure, []).append((value, point.name))
        rows.append("| " + " | ".join(cells) + " |")

    netlists = {result.netlists for result in results.values()
                if not isinstance(result, RecordError)}
    temps = sorted({point.temp for point in points})
    supplies = sorted({point.vdd for point in points})
    lines = [
        "# Crossings",
        "",
        f"The sparam, powerup and tone2 benches were run once at each of {len(points)} crossings "
        f"of the ranges, on {record.source}. Every process ({', '.join(PROCESSES)}) is run "
        f"at {temps[0]:g} and {temps[-1]:g} C and at {supplies[0]:g} and {supplies[-1]:g} V. "
        "The resistors and capacitors are set high and low against ff and ss, and nominal "
        "against the others. Netlists, as signoff reports them: "
        + ", ".join(sorted(netlists) or ["none"]) + ". " + record.drawn(),
        "",
        f"The runs use the scratch configuration {scratch.relative_to(ROOT)}, which "
        f"scripts/crossings.py writes with the library and benches of {CONFIG} and which CI "
        "never reads. The figures are those that each run logged, without mismatch samples.",
        "",
        "A name such as ff_cold_1v7_rchigh stands for ff transistors at the cold end and 1.7 V "
        f"with high resistors and capacitors. {LIMIT_MARK} marks a figure that misses a limit, "
        f"and {AIM_MARK} one that meets its limit but misses the design aim. A run that failed "
        "reads failed.",
        "",
        *table_head(["Crossing"] + [heading for _, heading, _ in COLUMNS]),
    ] + rows + [
        "",
        "## Limits and aims",
        "",
        "| Figure | Limit | Design aim |",
        "|---|---|---|",
    ]
    for figure, heading, _ in COLUMNS:
        limit = "; ".join(f"{bound_text(low, high)} (row {row})"
                          for row, low, high in bounds.get(figure, []))
        aim = bound_text(*AIMS[figure]) if figure in AIMS else ""
        lines.append(f"| {heading} | {limit or 'none at these crossings'} | {aim} |")

    headings = {figure: (heading, form) for figure, heading, form in COLUMNS}
    lines += ["", "## Misses", ""]
    for (figure, (row, low, high)), found in limit_misses.items():
        heading, form = headings[figure]
        lines.append("- " + summary(heading, (low, high), found, form, len(points), row))
    if not limit_misses:
        lines.append("No figure misses a limit.")

    lines += ["", "## Missed aims", ""]
    for figure, found in aim_misses.items():
        heading, form = headings[figure]
        lines.append("- " + summary(heading, AIMS[figure], found, form, len(points)))
    if not aim_misses:
        lines.append("Every figure meets its design aim.")

    lines += [""] + failed_runs(failures)

    record.write("crossings.py", "crossings", lines)
    count = sum(len(found) for found in limit_misses.values())
    print(f"runs/crossings.md: {len(points)} crossings, {count} limit misses, "
          f"{len(failures)} failed runs, {time.monotonic() - started:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    start(main, "crossings")
