"""Writes runs/leakage.md (`make leakage`): supply current in power-down over corners and crossings."""

import time

from crossings import crossings
from records import (CONFIG, ROOT, Job, Record, RecordError, bound_text, describe, failed_runs,
                     in_mode, misses, point_key, start, table_head)

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_cold", "ff_hot_rchigh")
BENCH = "powerup"
FIGURE = "idd_ua"
ROW = "pd_current"
POWER_DOWN = {"en": 0}

# design aim at the fast hot corner, which the row leaves out
AIM_CORNER = "ff_hot"
AIM_UA = 20.0


def power_down_row(documents):
    """The row on the power-down current, as (max in uA, corners), checked against this record."""
    found = [row for document in documents for row in document.get("spec", [])
             if row["name"] == ROW]
    if len(found) != 1:
        raise RecordError(f"{len(found)} rows named {ROW} in the configuration")
    row = found[0]
    if row["figure"] != f"{BENCH}.{FIGURE}" or not in_mode(row.get("at", {}), POWER_DOWN):
        raise RecordError(f"row {ROW} judges {row['figure']} at {row.get('at')}, "
                          f"not {BENCH}.{FIGURE} at en 0")
    if row.get("max") is None or row.get("min") is not None:
        raise RecordError(f"row {ROW} is not an upper bound")
    return row["max"], row.get("corners", list(CORNERS))


def leakage(results, corner):
    """The power-down current of one corner or crossing (uA), as its run logged it."""
    result = results.get(corner)
    if result is None:
        raise RecordError(f"{BENCH} {corner}: not run")
    if isinstance(result, RecordError):
        raise result
    return result.full_precision(point_key(result, corner, POWER_DOWN), [FIGURE])[FIGURE]


def highest(currents):
    """The highest of {name: uA} as (uA, name), ties to the first name in sorted order."""
    if not currents:
        raise RecordError("no current to pick from")
    name, value = min(currents.items(), key=lambda item: (-item[1], item[0]))
    return value, name


def verdict(value, limit):
    return "met" if not misses(value, None, limit) else "missed"


def main():
    started = time.monotonic()
    record = Record("leakage")
    limit, row_corners = power_down_row(record.documents())
    points = crossings(record)
    entries = [record.corner(name) for name in CORNERS] + [point.entry() for point in points]
    bench = next((bench for bench in record.read_toml(CONFIG).get("bench", [])
                  if bench["name"] == BENCH), None)
    if bench is None:
        raise RecordError(f"{CONFIG}: no bench {BENCH}")
    scratch = record.scratch("leakage", "Power-down current", entries, [bench])

    names = [entry["name"] for entry in entries]
    setting = ",".join(f"{name}={value}" for name, value in POWER_DOWN.items())
    results = dict(zip(names, record.simulate_all(
        [Job(BENCH, name, scratch, at=setting) for name in names])))

    failures = []
    currents = {}
    for name in names:
        try:
            currents[name] = leakage(results, name)
        except RecordError as error:
            failures.append(str(error))
    netlists = {result.netlists for result in results.values()
                if not isinstance(result, RecordError)}

    # what judges each corner
    judges = {corner: (f"row {ROW}", limit) for corner in row_corners}
    judges.setdefault(AIM_CORNER, ("design aim", AIM_UA))

    def current_cell(name):
        return f"{currents[name]:#.4g}" if name in currents else "failed"

    corner_rows = []
    for name in CORNERS:
        judge = ""
        if name in judges and name in currents:
            what, bound = judges[name]
            judge = f"{what}, {bound_text(None, bound)} uA: {verdict(currents[name], bound)}"
        corner_rows.append(f"| {name} | {describe(record.corner(name))} | {current_cell(name)} "
                           f"| {judge} |")
    crossing_rows = [f"| {point.name} | {describe(point.entry())} | {current_cell(point.name)} |"
                     for point in points]

    findings = []
    for name, (what, bound) in judges.items():
        if name in currents:
            findings.append(f"- At {name} the power-down current is {currents[name]:#.4g} uA "
                            f"against the {what} of {bound:g} uA, "
                            f"{verdict(currents[name], bound)}.")
        else:
            findings.append(f"- The run at {name} failed, so the {what} of {bound:g} uA is "
                            "not judged.")
    crossed = {point.name: currents[point.name] for point in points if point.name in currents}
    temps = sorted({point.temp for point in points})
    for temp in (temps[0], temps[-1]):
        end = {point.name: currents[point.name] for point in points
               if point.temp == temp and point.name in currents}
        if end:
            value, name = highest(end)
            findings.append(f"- The highest of the crossings at {temp:g} C is {value:#.4g} uA, "
                            f"at {name}.")
    if len(crossed) < len(points):
        findings.append("- Runs failed, so the highest of the crossings is taken over those "
                        "that ran.")

    lines = [
        "# Supply current in power-down",
        "",
        "With en low, the power-down switches pull pbias to vdd and nbias and vcas to vss, and "
        "the start-up kick is held off, so only leakage flows from vdd. The powerup bench "
        "(benches/powerup.sp) ramps the supply from zero in 10 us and averages the supply "
        "current from 19 to 20 us, which it prints in uA as idd_ua.",
        "",
        f"The bench was run with en at 0 (the parameter en of benches/package.spice, hg at 0) "
        f"at the five corners and at the {len(points)} crossings of runs/crossings.md, without "
        f"mismatch samples, on {record.source}. Netlists, as signoff reports them: "
        f"{', '.join(sorted(netlists)) or 'none'}. {record.drawn()} The currents are those that "
        "each run logged.",
        "",
        f"The row {ROW} of {CONFIG} bounds the current at {', '.join(row_corners)} to "
        f"{limit:g} uA. At {AIM_CORNER} the design aims at {AIM_UA:g} uA or less, and no row "
        "judges it. The runs use the scratch configuration "
        f"{scratch.relative_to(ROOT)}, which the script writes with the library and cells of "
        f"{CONFIG} and the powerup bench alone, and which CI never reads.",
        "",
        "## Findings",
        "",
        *findings,
        "",
        "## Corners",
        "",
        *table_head(["Corner", "Conditions", "I_DD in power-down (uA)", "Judged by"]),
        *corner_rows,
        "",
        "## Crossings",
        "",
        *table_head(["Crossing", "Conditions", "I_DD in power-down (uA)"]),
        *crossing_rows,
        "",
        *failed_runs(failures),
    ]

    record.write("leakage.py", "leakage", lines)
    print(f"runs/leakage.md: {len(CORNERS)} corners, {len(points)} crossings, "
          f"{len(failures)} failed runs, {time.monotonic() - started:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    start(main, "leakage")
