"""Writes runs/stability_fine.md (`make stability-fine`): mu and mu' from 4 to 8 GHz in 1 MHz steps,
in normal mode and in high gain.

With --post it is the post of the bench instead, and prints the lowest mu and mu' of one run.
"""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

# the post runs as a plain script, so the project's root must be on the path for measure
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.cli import Parser, result_dir, run  # noqa: E402
from measure.sparam import stability  # noqa: E402
from measure.wrdata import MeasureError, read_complex, require_increasing  # noqa: E402
from records import (CONFIG, ROOT, Job, Record, RecordError, describe,  # noqa: E402
                     failed_runs, mode_text, start, table_head)
from trim_sweep import point_key, words  # noqa: E402

NAME = "stability_fine"
PROG = "scripts/stability_fine.py --post"
BENCH = "sparam_fine"
DECK = "benches/sparam_fine.sp"
SWEEP_FILE = "sparam_fine.txt"

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_cold", "ff_hot_rchigh")
TRIM = "tank_code"
CODES = (0, 4, 7)

# high gain takes the de-Q resistor off the tank, so both modes are swept
MODES = (0, 1)

# the deck's sweep, and the grid of the sparam bench inside it
START_HZ = 4e9
STOP_HZ = 8e9
STEP_HZ = 1e6
COARSE_HZ = 10e6
TOLERANCE_HZ = 1e3

WINDOWS = (
    ("Near the tap's resonance", 5.2e9, 5.85e9),
    ("Near the former dip", 6.9e9, 7.5e9),
)

# A local minimum of the fine grid counts as missed by the 10 MHz grid when it lies this far
# below every 10 MHz point within 20 MHz of it. A broad minimum lies less than 1e-5 below them.
MISSED = 1e-3
NEAR_HZ = 20e6

FIGURES = ("mu_min", "mu_min_ghz", "mu_prime_min", "mu_prime_min_ghz")
KINDS = (("mu", "mu"), ("mu_prime", "mu'"))
MARK = "✗"


# sweep and post
def fine_sweep(path):
    """Frequency, mu and mu' of one run's sweep, which must lie exactly on the 1 MHz grid."""
    freq, (s11, s21, s12, s22) = read_complex(path, 4)
    require_increasing(path, freq)
    name = os.path.basename(path)
    rows = round((STOP_HZ - START_HZ) / STEP_HZ) + 1
    if len(freq) != rows:
        raise MeasureError(f"{name}: {len(freq)} rows, expected {rows}")
    off = np.flatnonzero(np.abs(freq - (START_HZ + STEP_HZ * np.arange(rows))) > TOLERANCE_HZ)
    if off.size:
        raise MeasureError(
            f"{name}: line {off[0] + 1}: {freq[off[0]]:.15g} Hz is off the 1 MHz grid")
    figures = stability(s11, s21, s12, s22)
    return freq, {"mu": figures.mu, "mu_prime": figures.mu_prime}


def lowest(freq, value, rows=None):
    """The lowest value and its frequency, over the given rows or all of them."""
    rows = np.arange(len(value)) if rows is None else np.asarray(rows)
    index = rows[int(np.argmin(value[rows]))]
    return float(value[index]), float(freq[index])


def post(argv=None):
    parser = Parser(PROG, "Lowest mu and mu' of the fine S-parameter sweep")
    args = parser.parse_args(argv)
    freq, values = fine_sweep(os.path.join(result_dir(args), SWEEP_FILE))
    figures = []
    for kind, _ in KINDS:
        value, at = lowest(freq, values[kind])
        figures += [(f"{kind}_min", value), (f"{kind}_min_ghz", at / 1e9)]
    return figures


# grids and minima
def grid_rows(freq, step):
    """Rows of the sweep that lie on a grid of the given step, such as the 10 MHz of sparam."""
    rows = np.flatnonzero(np.abs(freq - np.round(freq / step) * step) <= TOLERANCE_HZ)
    if rows.size < 3:
        raise RecordError(f"{rows.size} rows on the {step / 1e6:g} MHz grid, at least 3 needed")
    return rows


def local_minima(freq, value, low=-np.inf, high=np.inf):
    """Rows from low to high, not at the ends, below the row before and not above the row after."""
    inner = np.arange(1, len(value) - 1)
    found = inner[(value[inner] < value[inner - 1]) & (value[inner] <= value[inner + 1])]
    return [int(row) for row in found if low <= freq[row] <= high]


def shortfall(freq, value, coarse, row):
    """How far the value at row lies below the lowest coarse point within NEAR_HZ of it."""
    near = coarse[np.abs(freq[coarse] - freq[row]) <= NEAR_HZ]
    if near.size == 0:
        raise RecordError(f"no {COARSE_HZ / 1e6:g} MHz point within {NEAR_HZ / 1e6:g} MHz "
                           f"of {freq[row] / 1e9:.3f} GHz")
    return float(value[near].min() - value[row])


def missed_dips(freq, value, coarse):
    """Local minima that lie more than MISSED below the coarse points near them, as (row, depth)."""
    found = [(row, shortfall(freq, value, coarse, row)) for row in local_minima(freq, value)]
    return [(row, depth) for row, depth in found if depth > MISSED]




# one point of the runs
def read_point(result, corner, hg, code):
    """Frequency, mu and mu' of one corner, mode and code, checked against what the post logged."""
    key = point_key(result, corner, TRIM, code, {"hg": hg})
    printed = result.full_precision(key, FIGURES)
    path = result.out / "spec" / BENCH / key.replace(" ", "_").replace("=", "_") / SWEEP_FILE
    try:
        freq, values = fine_sweep(path)
    except MeasureError as error:
        raise RecordError(f"{BENCH} {key}: {error}") from None
    for kind, _ in KINDS:
        value, at = lowest(freq, values[kind])
        if not math.isclose(value, printed[f"{kind}_min"], rel_tol=1e-8) or \
                abs(at - printed[f"{kind}_min_ghz"] * 1e9) > TOLERANCE_HZ:
            raise RecordError(f"{path}: lowest {kind} {value:.10g} at {at / 1e9:.6g} GHz, the "
                              f"post logged {printed[f'{kind}_min']:.10g} at "
                              f"{printed[f'{kind}_min_ghz']:.6g} GHz")
    return freq, values


# text
def value_text(value, at=None):
    text = f"{value:.6f}" + (f" {MARK}" if value <= 1 else "")
    return text if at is None else f"{text} at {at / 1e9:.3f} GHz"


def between(low, high):
    if f"{low / 1e9:.3f}" == f"{high / 1e9:.3f}":
        return f"at {low / 1e9:.3f} GHz"
    return f"between {low / 1e9:.3f} and {high / 1e9:.3f} GHz"


def place(corner, hg, code):
    return f"{corner}, hg {hg}, {TRIM} {code}"


def each_point():
    return [(corner, hg, code) for corner in CORNERS for hg in MODES for code in CODES]


def lowest_point(points, kind):
    """The point whose lowest mu (kind "mu") or mu' is the lowest of all, ties to the first in
    the order of the corners, modes and codes."""
    if not points:
        raise RecordError("no point to pick from")
    order = {point: index for index, point in enumerate(each_point())}
    return min(points, key=lambda point: (lowest(points[point][0], points[point][1][kind])[0],
                                          order.get(point, len(order))))


def summary_rows(points):
    rows = []
    for corner, hg, code in each_point():
        if (corner, hg, code) not in points:
            rows.append(f"| {corner} | {hg} | {code} | " + " | ".join(["failed"] * 8) + " |")
            continue
        freq, values = points[corner, hg, code]
        coarse = grid_rows(freq, COARSE_HZ)
        cells = []
        for kind, _ in KINDS:
            for rows_used in (None, coarse):
                value, at = lowest(freq, values[kind], rows_used)
                cells += [value_text(value), f"{at / 1e9:.3f}"]
        rows.append(f"| {corner} | {hg} | {code} | " + " | ".join(cells) + " |")
    return rows


def window_rows(points, low, high):
    rows = []
    for corner, hg, code in each_point():
        if (corner, hg, code) not in points:
            rows.append(f"| {corner} | {hg} | {code} | " + " | ".join(["failed"] * 4) + " |")
            continue
        freq, values = points[corner, hg, code]
        inside = np.flatnonzero((freq >= low) & (freq <= high))
        cells = []
        for kind, _ in KINDS:
            minima = local_minima(freq, values[kind], low, high)
            cells.append("; ".join(value_text(values[kind][row], freq[row]) for row in minima)
                         or "none")
        for kind, _ in KINDS:
            cells.append(value_text(*lowest(freq, values[kind], inside)))
        rows.append(f"| {corner} | {hg} | {code} | " + " | ".join(cells) + " |")
    return rows


def findings(points):
    lines = []
    if not points:
        return ["No run gave a sweep."]

    # lowest over everything
    for kind, label in KINDS:
        worst = lowest_point(points, kind)
        value, at = lowest(points[worst][0], points[worst][1][kind])
        lines.append(f"- The lowest {label} of every point that ran is {value:.6f}, at "
                     f"{at / 1e9:.3f} GHz ({place(*worst)}).")
        for hg in MODES:
            mode = {point: found for point, found in points.items() if point[1] == hg}
            if mode and len(mode) < len(points):
                worst = lowest_point(mode, kind)
                value, at = lowest(mode[worst][0], mode[worst][1][kind])
                lines.append(f"- In {mode_text(hg)} the lowest {label} is {value:.6f}, at "
                             f"{at / 1e9:.3f} GHz ({place(*worst)}).")

    # shape of each curve
    for kind, label in KINDS:
        counts = [len(local_minima(freq, values[kind])) for freq, values in points.values()]
        places = [lowest(freq, values[kind])[1] for freq, values in points.values()]
        if set(counts) == {1}:
            lines.append(
                f"- At every point {label} has exactly one local minimum from 4 to "
                f"8 GHz, its lowest, {between(min(places), max(places))}.")
        elif set(counts) == {0} and set(places) == {STOP_HZ}:
            lines.append(
                f"- {label} has no local minimum from 4 to 8 GHz at any point and "
                f"still falls at {STOP_HZ / 1e9:g} GHz, so its lowest lies at the end of the "
                f"sweep. Above "
                f"{STOP_HZ / 1e9:g} GHz it is judged by the 10 MHz grid of the sparam bench "
                "alone.")
        else:
            lines.append(f"- {label} has {min(counts)} to {max(counts)} local minima from 4 to "
                         "8 GHz at a point.")

    # at or below 1
    low = []
    for point, (freq, values) in points.items():
        for kind, label in KINDS:
            rows = np.flatnonzero(values[kind] <= 1)
            if rows.size:
                value, at = lowest(freq, values[kind])
                low.append(f"{label} at {place(*point)}, {rows.size} points from "
                           f"{freq[rows[0]] / 1e9:.3f} to {freq[rows[-1]] / 1e9:.3f} GHz, "
                           f"lowest {value:.6f} at {at / 1e9:.3f} GHz")
    if low:
        lines.append("- Values at or below 1, so potentially unstable: " + "; ".join(low) + ".")
    else:
        lines.append("- No value of mu or mu' is at or below 1 on the 1 MHz grid, at any point "
                     "that ran.")

    # against the 10 MHz grid
    gaps = []
    hidden = []
    missed = []
    for point, (freq, values) in points.items():
        coarse = grid_rows(freq, COARSE_HZ)
        for kind, label in KINDS:
            fine_value, _ = lowest(freq, values[kind])
            coarse_value, _ = lowest(freq, values[kind], coarse)
            gaps.append(coarse_value - fine_value)
            if fine_value <= 1 < coarse_value:
                hidden.append(f"{label} at {place(*point)}")
            for row, depth in missed_dips(freq, values[kind], coarse):
                missed.append(f"{label} at {place(*point)}, {values[kind][row]:.6f} at "
                              f"{freq[row] / 1e9:.3f} GHz, {depth:.4f} below the 10 MHz points "
                              "near it")
    if not hidden and not missed:
        lines.append(
            "- The 1 MHz grid finds nothing that the 10 MHz grid misses. At each point "
            f"the lowest mu and mu' lie at most {max(gaps):.2g} below the lowest of the 10 MHz "
            f"points, and no local minimum lies more than {MISSED:g} below the 10 MHz points "
            f"within {NEAR_HZ / 1e6:g} MHz of it.")
    else:
        if hidden:
            lines.append("- The 1 MHz grid reaches 1 or below where the 10 MHz grid stays above "
                         "1: " + "; ".join(hidden) + ".")
        if missed:
            lines.append("- Dips that the 10 MHz grid misses: " + "; ".join(missed) + ".")

    # the two windows
    for title, low_hz, high_hz in WINDOWS:
        span = f"{low_hz / 1e9:g} and {high_hz / 1e9:g} GHz"
        for kind, label in KINDS:
            found = [(point, row) for point, (freq, values) in points.items()
                     for row in local_minima(freq, values[kind], low_hz, high_hz)]
            if not found:
                lines.append(f"- Between {span}, {label} has no local minimum at any point "
                             "that ran.")
                continue
            point, row = min(found, key=lambda item: points[item[0]][1][kind][item[1]])
            freq, values = points[point]
            share = len({point for point, _ in found})
            text = (f"- Between {span}, {label} has a local minimum at {share} of {len(points)} "
                    f"points, the lowest {value_text(values[kind][row], freq[row])} "
                    f"({place(*point)}).")
            if all(row == np.argmin(points[point][1][kind]) for point, row in found):
                text += (f" Each is the lowest {label} of its point from 4 to 8 GHz, not a "
                         "separate dip.")
            lines.append(text)
    return lines


def main():
    started = time.monotonic()
    record = Record(NAME)
    corners = [record.corner(name) for name in CORNERS]
    scratch = record.scratch(BENCH, "Fine stability sweep", corners,
                             [{"name": BENCH, "deck": DECK, "post": f"python3 {PROG.split()[0]} --post"}])

    setting = (f"{TRIM}=" + ",".join(str(code) for code in CODES),
               "hg=" + ",".join(str(hg) for hg in MODES))
    jobs = [Job(BENCH, corner, scratch, at=setting) for corner in CORNERS]
    results = record.simulate_all(jobs)

    failures = []
    netlists = set()
    points = {}
    for job, result in zip(jobs, results):
        if isinstance(result, RecordError):
            failures.append(str(result))
            continue
        netlists.add(result.netlists)
        for hg in MODES:
            for code in CODES:
                try:
                    points[job.corner, hg, code] = read_point(result, job.corner, hg, code)
                except RecordError as error:
                    failures.append(str(error))

    corner_rows = [f"| {entry['name']} | {describe(entry)} |" for entry in corners]
    lines = [
        "# Stability on a 1 MHz grid",
        "",
        "The output of the LNA is matched to 50 ohm by a tap on the drain tank in lna_load, a "
        "series capacitor Ca and a shunt capacitor Cb of 0.4 pF. Cb returns to its own ground "
        "pad vss_tap through a 1 nH bond (benches/package.spice), and the two are series "
        "resonant near 8 GHz. Rtap (about 10 ohm) in series with Cb damps that branch. At 3 ohm "
        "mu' fell to 0.99 near 5 GHz at ff_cold in high gain (doc/design_notes.rst).",
        "",
        "In high gain (pin hg) the de-Q resistor Rdeq (1.2 kohm) is switched off the tank, "
        "which raises the tank's Q, and the fourth Rb arm raises the bias current. Both modes "
        "are swept here, and a point below is one corner, mode and tank code.",
        "",
        "The sparam bench judges mu and mu' from 10 MHz to 20 GHz on a 10 MHz grid, so a dip "
        "narrower than that can lie between its points. The bench "
        f"{DECK} repeats its S-parameter sweep, with the same package, supply and 50 ohm ports, "
        "from 4 to 8 GHz in 1 MHz steps (4001 points). The 10 MHz points of the sparam bench in "
        "this range are every tenth point of that sweep, so the 10 MHz columns below are read "
        "from the same runs.",
        "",
        f"It was run at the five corners below with {TRIM} at {words(CODES)} and bias_code 4, "
        f"each in {mode_text(0)} and in {mode_text(1)}, without mismatch samples, on "
        f"{record.source}. The runs use the scratch configuration "
        f"{scratch.relative_to(ROOT)}, which the script writes with the library and cells of "
        f"{CONFIG} and this bench alone, and which CI never reads. Netlists, as signoff reports "
        f"them: {', '.join(sorted(netlists)) or 'none'}. {record.drawn()} mu and mu' "
        "(Edwards and Sinsky) are computed with measure.sparam from the S-parameters that each "
        "run wrote, and the lowest of each must agree with the figures that the bench's post "
        f"logged. mu above 1 means unconditionally stable, and {MARK} marks a value at or "
        "below 1.",
        "",
        *table_head(["Corner", "Conditions"]),
        *corner_rows,
        "",
        "## Findings",
        "",
        *findings(points),
        "",
        "## Lowest mu and mu' from 4 to 8 GHz",
        "",
        *table_head(["Corner", "hg", TRIM, "Lowest mu (1 MHz grid)", "at (GHz)", "Lowest mu (10 MHz grid)",
                     "at (GHz)", "Lowest mu' (1 MHz grid)", "at (GHz)", "Lowest mu' (10 MHz grid)",
                     "at (GHz)"]),
        *summary_rows(points),
        "",
    ]
    for title, low, high in WINDOWS:
        lines += [
            f"## {title} ({low / 1e9:g} to {high / 1e9:g} GHz)",
            "",
            "Local minima are points of the 1 MHz grid inside the window that lie below the "
            "point before them and not above the point after. The lowest value in the window "
            "can lie at its edge."
            if title == WINDOWS[0][0] else "Local minima and lowest values as above.",
            "",
            *table_head(["Corner", "hg", TRIM, "Local minima of mu", "Local minima of mu'",
                         "Lowest mu", "Lowest mu'"]),
            *window_rows(points, low, high),
            "",
        ]
    lines += failed_runs(failures)

    record.write("stability_fine.py", "stability-fine", lines)
    print(f"runs/{NAME}.md: {len(CORNERS)} corners, {len(MODES)} modes, {len(CODES)} codes, "
          f"{len(failures)} failed "
          f"runs, {time.monotonic() - started:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["--post"]:
        sys.exit(run(PROG, post, sys.argv[2:]))
    start(main, NAME)
