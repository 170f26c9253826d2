"""Writes runs/trim_sweep.md (`make trim-sweep`) and, with --hg 1, runs/trim_sweep_hg.md
(`make trim-sweep-hg`): the LNA's figures over its two trim codes in one mode."""

import argparse
import math
import shutil
import time

from records import (CONFIG, ROOT, Job, Record, RecordError, describe, failed_runs, misses,
                     mode_text, start, table_head)
from records import point_key as settings_key
from sweeps import merge, peak_frequency, s21_db

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_cold", "ff_hot_rchigh")
CODES = tuple(range(8))
DEFAULT = 4
CENTER_GHZ = 2.44

# tone2 first, so the longest runs start before the short ones
BENCHES = ("tone2", "sparam", "noise")
FIGURES = {
    "sparam": ("s21_db", "s11_db", "s22_db", "mu_min", "mu_min_ghz", "vgs_m1"),
    "noise": ("nf_db",),
    "tone2": ("iip3_dbm",),
}
PEAK = "s21_peak_ghz"
COLUMNS = [
    (PEAK, "S21 peak (GHz)", ".3f"),
    ("sparam.s21_db", "S21 (dB)", ".2f"),
    ("sparam.s11_db", "S11 (dB)", ".2f"),
    ("sparam.s22_db", "S22 (dB)", ".2f"),
    ("sparam.mu_min", "Lowest mu", ".6f"),
    ("sparam.mu_min_ghz", "at (GHz)", ".2f"),
    ("noise.nf_db", "NF (dB)", ".2f"),
    ("tone2.iip3_dbm", "IIP3 (dBm)", ".2f"),
    ("sparam.vgs_m1", "V_GS of M1 (V)", ".3f"),
]
MARK = "✗"

# the figures that the bias code trades against their limits
MARGINS = ("sparam.s21_db", "noise.nf_db", "tone2.iip3_dbm")


def point_key(run, corner, trim, code, mode=None):
    """The name under which a run printed one code in one mode, such as "tt tank_code=4.0"
    or "tt hg=1.0 tank_code=4.0"."""
    return settings_key(run, corner, {**(mode or {}), trim: code})


def s21_peak_ghz(run, key):
    """Frequency of the S21 peak over the wide and in-band sweeps of one point's run folder."""
    folder = run.out / "spec" / run.bench / key.replace(" ", "_").replace("=", "_")
    try:
        freq, gain = merge(s21_db(folder / "sparam_wide.txt"), s21_db(folder / "sparam_band.txt"))
        return peak_frequency(freq, gain) / 1e9
    except RecordError as error:
        raise RecordError(f"sparam {key}: S21 peak: {error}") from None


def mode_of(hg):
    """The parameters that a run sets for the mode; normal mode keeps the deck's own hg 0."""
    return {"hg": 1} if hg else {}


def sweep(record, config, trim, hg):
    """Every figure of one trim's sweep, {(corner, code): {figure: value}}, and the failures.

    A run of the same bench and corner clears the folder of the last one, so each trim's
    runs are read before the other trim's start.
    """
    mode = mode_of(hg)
    setting = f"{trim}=" + ",".join(str(code) for code in CODES)
    at = (setting, *(f"{name}={value}" for name, value in mode.items()))
    jobs = [Job(bench, corner, config, at=at) for bench in BENCHES for corner in CORNERS]
    results = record.simulate_all(jobs)

    figures = {(corner, code): {} for corner in CORNERS for code in CODES}
    failures = []
    netlists = set()
    for job, result in zip(jobs, results):
        if isinstance(result, RecordError):
            failures.append(f"{trim} sweep: {result}")
            continue
        netlists.add(result.netlists)
        for code in CODES:
            point = figures[job.corner, code]
            try:
                key = point_key(result, job.corner, trim, code, mode)
                found = result.full_precision(key, FIGURES[job.bench])
                point.update({f"{job.bench}.{name}": value for name, value in found.items()})
                if job.bench == "sparam":
                    point[PEAK] = s21_peak_ghz(result, key)
            except RecordError as error:
                failures.append(f"{trim} sweep: {error}")
    return figures, failures, netlists


def point_folders(record, bench, corner):
    return record.folder / "runs" / bench / corner / "spec" / bench


def set_aside(record, trim):
    """Move the point folders of one trim's runs out of the way of the next trim's runs."""
    aside = record.folder / "aside"
    for bench in BENCHES:
        for corner in CORNERS:
            folders = point_folders(record, bench, corner)
            if not folders.is_dir():
                continue
            for folder in sorted(folders.glob(f"{corner}_*")):
                if f"_{trim}_" not in folder.name:
                    continue
                target = aside / bench / corner / folder.name
                target.parent.mkdir(parents=True, exist_ok=True)
                folder.rename(target)


def put_back(record):
    """Return the point folders set aside, beside those of the last trim's runs."""
    aside = record.folder / "aside"
    for folder in sorted(aside.glob("*/*/*")):
        bench, corner = folder.parent.parent.name, folder.parent.name
        target = point_folders(record, bench, corner) / folder.name
        target.parent.mkdir(parents=True, exist_ok=True)
        folder.rename(target)
    if aside.is_dir():
        shutil.rmtree(aside)


# marks and tables
def cell(point, figure, form, limits):
    if figure not in point:
        return "failed"
    value = point[figure]
    missed = any(misses(value, low, high) for _, low, high in limits.get(figure, []))
    return format(value, form) + (f" {MARK}" if missed else "")


def code_table(figures, corner, trim, limits):
    lines = table_head([trim] + [heading for _, heading, _ in COLUMNS])
    for code in CODES:
        point = figures[corner, code]
        lines.append(f"| {code} | "
                     + " | ".join(cell(point, figure, form, limits) for figure, _, form in COLUMNS)
                     + " |")
    return lines


def name_and_unit(figure):
    """("S21", " dB") for sparam.s21_db, from its column heading."""
    heading = next(heading for name, heading, _ in COLUMNS if name == figure)
    name, _, unit = heading.partition(" (")
    return name, f" {unit.rstrip(')')}" if unit else ""


def judged(figures, limits):
    """Every (corner, code, figure, form, row, low, high) that a row judges."""
    for corner in CORNERS:
        for code in CODES:
            point = figures[corner, code]
            for figure, _, form in COLUMNS:
                if figure not in point:
                    continue
                for row, low, high in limits.get(figure, []):
                    yield corner, code, figure, form, row, low, high


def miss_counts(figures, trim, limits, counts):
    """Add to counts, {row: [missed, judged]}, the points of one trim's sweep."""
    for corner, code, figure, _, row, low, high in judged(figures, limits):
        count = counts.setdefault(row, [0, 0])
        count[0] += misses(figures[corner, code][figure], low, high)
        count[1] += 1
    return counts


def limit_misses(figures, trim, limits):
    found = []
    for corner, code, figure, form, row, low, high in judged(figures, limits):
        point = figures[corner, code]
        if misses(point[figure], low, high):
            name, unit = name_and_unit(figure)
            text = f"{name} {format(point[figure], form)}{unit}"
            if figure == "sparam.mu_min":
                text += (f" at {point['sparam.mu_min_ghz']:.2f} GHz, "
                         "potentially unstable")
            found.append(f"{trim}={code} at {corner}: {text} (row {row})")
    return found


# figures over the codes
def values(figures, corner, figure):
    """{code: value} of one figure at one corner, for the codes that gave it."""
    return {code: figures[corner, code][figure] for code in CODES
            if figure in figures[corner, code]}


def complete(figures, corner, figure):
    """{code: value} when every code gave the figure, else None."""
    found = values(figures, corner, figure)
    return found if len(found) == len(CODES) else None


def spread(figures, corner, figure):
    found = complete(figures, corner, figure)
    return max(found.values()) - min(found.values()) if found else None


def nearest_code(figures, corner):
    """The tank code whose S21 peak lies nearest 2.44 GHz, and that peak."""
    peaks = complete(figures, corner, PEAK)
    if not peaks:
        return None, None
    code = min(peaks, key=lambda code: abs(peaks[code] - CENTER_GHZ))
    return code, peaks[code]


def least_margin(figures, corner, limits):
    """The smallest margin to a limit of S21, NF or IIP3 over the codes: (dB, figure, code)."""
    found = []
    for figure in MARGINS:
        if not complete(figures, corner, figure):
            return None
        for code, value in complete(figures, corner, figure).items():
            for _, low, high in limits.get(figure, []):
                room = min(value - low if low is not None else math.inf,
                           high - value if high is not None else math.inf)
                found.append((room, figure, code))
    return min(found) if found else None


def extreme(sweeps, figure, lowest=True):
    """The lowest (or highest) value of a figure over every trim, corner and code, as
    (value, trim, corner, code), ties to the first trim by name, then corner and code.
    Every point must have it, since a pick among the points left by a failed run could be
    wrong."""
    found = []
    for trim, figures in sweeps.items():
        for corner in CORNERS:
            for code in CODES:
                point = figures.get((corner, code), {})
                if figure not in point:
                    raise RecordError(f"{trim}={code} at {corner}: no {figure}")
                found.append((point[figure], trim, corner, code))
    sign = 1 if lowest else -1
    return min(found, key=lambda item: (sign * item[0], item[1], CORNERS.index(item[2]), item[3]))


def unstable(figures, corner):
    return [code for code, mu in values(figures, corner, "sparam.mu_min").items() if mu < 1]


def words(items):
    items = [str(item) for item in items]
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def codes_text(codes):
    """Codes in words, a run of three or more as "2 to 7"."""
    codes = sorted(codes)
    if len(codes) > 2 and codes == list(range(codes[0], codes[-1] + 1)):
        return f"{codes[0]} to {codes[-1]}"
    return words(codes)


def grouped(found):
    """{corner: text} as "text at corner and corner; ..." with corners of equal text together."""
    groups = {}
    for corner, text in found.items():
        groups.setdefault(text, []).append(corner)
    return "; ".join(
        f"{text} at {'every corner' if len(corners) == len(CORNERS) else words(corners)}"
        for text, corners in groups.items())


def between(low, high, form, unit):
    if format(low, form) == format(high, form):
        return f"at {format(low, form)} {unit}"
    return f"between {format(low, form)} and {format(high, form)} {unit}"


def ends(figures, corner, figure, form, unit):
    found = complete(figures, corner, figure)
    if not found:
        return "failed"
    return f"{format(found[CODES[0]], form)} to {format(found[CODES[-1]], form)} {unit}"


# findings
def tank_findings(tank):
    lines = []
    peaks = complete(tank, "tt", PEAK)
    step = None
    if peaks:
        step = (peaks[CODES[-1]] - peaks[CODES[0]]) / (len(CODES) - 1) * 1e3
        lines.append(
            f"- A higher tank_code {'lowers' if step < 0 else 'raises'} the S21 peak, by about "
            f"{abs(step):.0f} MHz a code at tt ({peaks[CODES[0]]:.3f} GHz at code 0, "
            f"{peaks[CODES[-1]]:.3f} GHz at code 7).")

    nearest = {corner: nearest_code(tank, corner) for corner in CORNERS}
    nearest = {corner: found for corner, found in nearest.items() if found[0] is not None}
    if nearest:
        lines.append(f"- The code that puts the S21 peak nearest {CENTER_GHZ:g} GHz is "
                     + grouped({corner: f"{code}" for corner, (code, _) in nearest.items()})
                     + ".")
    if step:
        short = {corner: (peak - CENTER_GHZ) * 1e3 for corner, (code, peak) in nearest.items()
                 if code in (CODES[0], CODES[-1])
                 and abs(peak - CENTER_GHZ) * 1e3 > abs(step) / 2}
        for corner, offset in short.items():
            lines.append(
                f"- At {corner} even code {nearest[corner][0]} leaves the peak "
                f"{abs(offset):.0f} MHz {'above' if offset > 0 else 'below'} {CENTER_GHZ:g} GHz, "
                "so the bank runs out of range there.")

    s21 = [spread(tank, corner, "sparam.s21_db") for corner in CORNERS]
    if None not in s21:
        lines.append(f"- S21 at {CENTER_GHZ:g} GHz changes by at most {max(s21):.2f} dB over the "
                     "tank codes at any corner.")

    found = {corner: unstable(tank, corner) for corner in CORNERS}
    found = {corner: codes for corner, codes in found.items() if codes}
    if found:
        places = [tank[corner, code]["sparam.mu_min_ghz"]
                  for corner, codes in found.items() for code in codes]
        lines.append(
            "- mu falls below 1, so the LNA is potentially unstable, at tank_code "
            + grouped({corner: codes_text(codes) for corner, codes in found.items()})
            + f". The lowest mu lies {between(min(places), max(places), '.2f', 'GHz')} there.")
        stable = [code for code in CODES
                  if all(code not in codes for codes in found.values())]
        lines.append(f"- Codes {codes_text(stable)} keep mu above 1 at every corner that ran.")
        clash = [corner for corner, (code, _) in nearest.items() if code in found.get(corner, [])]
        if clash:
            lines.append(f"- The code nearest {CENTER_GHZ:g} GHz is potentially unstable at "
                         f"{words(clash)}.")
        elif nearest:
            lines.append(f"- At each corner, the code nearest {CENTER_GHZ:g} GHz keeps mu "
                         "above 1.")
    return lines


def bias_findings(bias, corners):
    lines = []
    vgs = complete(bias, "tt", "sparam.vgs_m1")
    if vgs:
        moves = []
        for figure, name in (("sparam.s21_db", "S21"), ("noise.nf_db", "NF"),
                             ("tone2.iip3_dbm", "IIP3")):
            found = complete(bias, "tt", figure)
            if found:
                moves.append(f"{name} {'rises' if found[CODES[-1]] > found[CODES[0]] else 'falls'}")
        direction = "raises" if vgs[CODES[-1]] > vgs[CODES[0]] else "lowers"
        lines.append(f"- A higher bias_code {direction} V_GS of M1 at tt, and "
                     + words(moves) + " with it.")
    for corner in corners:
        lines.append(
            f"- From bias_code 0 to 7 at {corner}, V_GS of M1 goes from "
            f"{ends(bias, corner, 'sparam.vgs_m1', '.3f', 'V')}, S21 from "
            f"{ends(bias, corner, 'sparam.s21_db', '.2f', 'dB')}, NF from "
            f"{ends(bias, corner, 'noise.nf_db', '.2f', 'dB')} and IIP3 from "
            f"{ends(bias, corner, 'tone2.iip3_dbm', '.2f', 'dBm')}.")
    swings = {corner: spread(bias, corner, "tone2.iip3_dbm") for corner in CORNERS}
    swings = {corner: swing for corner, swing in swings.items() if swing is not None}
    if swings:
        widest = max(swings, key=swings.get)
        lines.append(f"- The bias code moves IIP3 the most at {widest}, by "
                     f"{swings[widest]:.2f} dB over the codes.")
    found = {corner: unstable(bias, corner) for corner in CORNERS}
    found = {corner: codes for corner, codes in found.items() if codes}
    if found:
        lines.append("- mu falls below 1, so the LNA is potentially unstable, at bias_code "
                     + grouped({corner: codes_text(codes) for corner, codes in found.items()})
                     + ".")
    else:
        lines.append("- Every bias_code keeps mu above 1 at every corner that ran.")
    return lines


def arguments(argv):
    parser = argparse.ArgumentParser(prog="trim_sweep", description="Trim sweep record")
    parser.add_argument("--hg", type=int, choices=(0, 1), default=0,
                        help="1 for high gain, 0 (default) for normal mode")
    return parser.parse_args(argv)


def mode_paragraph(hg, limits):
    shown = {figure for figure, _, _ in COLUMNS}
    rows = sorted({row for figure, bounds in limits.items() if figure in shown
                   for row, _, _ in bounds})
    if hg:
        return ("Every run is in high gain: hg is 1, so the fourth Rb arm RH is switched in and "
                "the de-Q resistor Rdeq is switched off the tank. The figures are judged against "
                f"the high-gain rows of {CONFIG} ({', '.join(rows)}). The same sweeps in normal "
                "mode are in runs/trim_sweep.md.")
    return ("Every run is in normal mode: hg stays 0 and en 1, as benches/package.spice sets "
            f"them. The figures are judged against the rows of {CONFIG} that name no mode "
            f"({', '.join(rows)}). The same sweeps in high gain are in runs/trim_sweep_hg.md.")


def extreme_findings(tank, bias):
    sweeps = {"tank_code": tank, "bias_code": bias}
    try:
        mu, mu_trim, mu_corner, mu_code = extreme(sweeps, "sparam.mu_min")
        low, low_trim, low_corner, low_code = extreme(sweeps, "sparam.s21_db")
        high, high_trim, high_corner, high_code = extreme(sweeps, "sparam.s21_db", lowest=False)
    except RecordError:
        return ["- Runs failed, so the lowest mu and the range of S21 over both sweeps are not "
                "given."]
    at = tank if mu_trim == "tank_code" else bias
    return [
        f"- The lowest mu of both sweeps is {mu:.6f}, at "
        f"{at[mu_corner, mu_code]['sparam.mu_min_ghz']:.2f} GHz ({mu_trim}={mu_code} at "
        f"{mu_corner}).",
        f"- S21 at {CENTER_GHZ:g} GHz lies between {low:.2f} dB ({low_trim}={low_code} at "
        f"{low_corner}) and {high:.2f} dB ({high_trim}={high_code} at {high_corner}) over both "
        "sweeps.",
    ]


def main(argv=None):
    args = arguments(argv)
    started = time.monotonic()
    name, target = ("trim_sweep_hg", "trim-sweep-hg") if args.hg else ("trim_sweep", "trim-sweep")
    record = Record(name)
    limits = record.limits(at=mode_of(args.hg))
    config = record.scratch(name, "Trim sweeps", [record.corner(corner) for corner in CORNERS])

    # signoff clears a run's folder, so the tank runs' point folders are set aside while the
    # bias runs take the same folders, then put back beside them for the plots
    tank, failures, netlists = sweep(record, config, "tank_code", args.hg)
    set_aside(record, "tank_code")
    bias, bias_failures, bias_netlists = sweep(record, config, "bias_code", args.hg)
    put_back(record)
    failures += bias_failures
    netlists |= bias_netlists

    # the corner where each trim matters most
    offsets = {corner: (tank[corner, DEFAULT][PEAK] - CENTER_GHZ) * 1e3 for corner in CORNERS
               if PEAK in tank[corner, DEFAULT]}
    tank_corner = max((corner for corner in offsets if corner != "tt"),
                      key=lambda corner: abs(offsets[corner]), default=None)
    margins = {corner: least_margin(bias, corner, limits) for corner in CORNERS}
    bias_corner = min((corner for corner in CORNERS if corner != "tt" and margins[corner]),
                      key=lambda corner: margins[corner][0], default=None)

    lines = [
        "# Trim codes in high gain" if args.hg else "# Trim codes",
        "",
        "The LNA has two static 3-bit trims, both at code 4 unless set otherwise. tank_code "
        "switches a binary bank of MIM capacitors (units of about 10 fF) onto the drain tank and so "
        "moves the band, and bias_code trims the resistor Rb of the constant-gm bias and so "
        "the bias current. benches/package.spice drives the trim pins from the parameters "
        "tank_code and bias_code.",
        "",
        f"The sparam, noise and tone2 benches were run at the five corners with tank_code swept "
        f"over 0 to 7 at bias_code {DEFAULT}, and with bias_code swept over 0 to 7 at tank_code "
        f"{DEFAULT}, without mismatch samples, in {mode_text(args.hg)}, on {record.source}. "
        f"Netlists, as signoff reports them: {', '.join(sorted(netlists)) or 'none'}. "
        f"{record.drawn()} The figures are those that each run logged. The S21 peak is found "
        "over the wide (10 MHz steps) and in-band (0.5 MHz steps) sweeps of the sparam run, "
        "from a parabola through the highest point and its two neighbours. The lowest mu is "
        "taken from 10 MHz to 20 GHz, and mu below 1 means potentially unstable. "
        f"{MARK} marks a figure that misses a row.",
        "",
        mode_paragraph(args.hg, limits),
        "",
        f"The runs use the scratch configuration {config.relative_to(ROOT)}, which the script "
        f"writes with the library, cells and benches of {CONFIG} and none of its rows, so that "
        "each run holds only the points asked for. CI never reads it.",
        "",
        "## Findings",
        "",
    ]
    lines += tank_findings(tank)
    lines += bias_findings(bias, [corner for corner in ("tt", bias_corner) if corner])
    lines += extreme_findings(tank, bias)
    lines += ["", "## Choice of corner", ""]

    lines += table_head(["Corner", "S21 peak at tank_code 4 (GHz)", "Offset (MHz)",
                         "tank_code nearest 2.44 GHz", "Its S21 peak (GHz)",
                         "IIP3 range over bias_code (dB)", "S21 range over bias_code (dB)",
                         "Least margin over bias_code (dB)"])
    for corner in CORNERS:
        code, peak = nearest_code(tank, corner)
        cells = [f"{corner} ({describe(record.corner(corner))})"]
        if corner in offsets:
            cells += [f"{tank[corner, DEFAULT][PEAK]:.3f}", f"{offsets[corner]:+.0f}"]
        else:
            cells += ["failed", "failed"]
        cells += [str(code), f"{peak:.3f}"] if code is not None else ["failed", "failed"]
        for figure in ("tone2.iip3_dbm", "sparam.s21_db"):
            value = spread(bias, corner, figure)
            cells.append(f"{value:.2f}" if value is not None else "failed")
        if margins[corner]:
            room, figure, worst = margins[corner]
            cells.append(f"{room:.2f} ({name_and_unit(figure)[0]}, code {worst})")
        else:
            cells.append("failed")
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")

    choice = []
    if tank_corner:
        choice.append(
            f"The tank sweep is shown in full at tt and at {tank_corner}, the corner whose S21 "
            f"peak at the default code lies farthest from {CENTER_GHZ:g} GHz "
            f"({offsets[tank_corner]:+.0f} MHz), so it needs the largest correction.")
    if bias_corner:
        room, figure, worst = margins[bias_corner]
        side = "inside" if room >= 0 else "beyond"
        choice.append(
            f"The bias sweep is shown in full at tt and at {bias_corner}, the corner where a "
            f"bias code takes S21, NF or IIP3 nearest its limit ({name_and_unit(figure)[0]} "
            f"{abs(room):.2f} dB {side} it at code {worst}).")
    lines += [" ".join(choice), ""] if choice else []

    for trim, figures, corner in (("tank_code", tank, "tt"), ("tank_code", tank, tank_corner),
                                  ("bias_code", bias, "tt"), ("bias_code", bias, bias_corner)):
        if corner is None:
            continue
        other = "bias_code" if trim == "tank_code" else "tank_code"
        lines += [f"## {trim} at {corner}", "",
                  f"{describe(record.corner(corner))}, {other} {DEFAULT}.", ""]
        lines += code_table(figures, corner, trim, limits) + [""]

    lines += ["## Misses", ""]
    counts = miss_counts(bias, "bias_code", limits, miss_counts(tank, "tank_code", limits, {}))
    missed = {row: count for row, count in counts.items() if count[0]}
    if missed:
        lines += [f"Row {row} is missed at {count[0]} of the {count[1]} points that ran."
                  for row, count in missed.items()] + [""]
    found = limit_misses(tank, "tank_code", limits) + limit_misses(bias, "bias_code", limits)
    lines += [f"- {miss}" for miss in found] or ["No figure misses a row."]
    lines += [""] + failed_runs(failures)

    record.write("trim_sweep.py", target, lines)
    print(f"runs/{name}.md: {len(CORNERS)} corners, {len(found)} misses, "
          f"{len(failures)} failed runs, {time.monotonic() - started:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    start(main, "trim_sweep")
