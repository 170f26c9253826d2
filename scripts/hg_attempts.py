"""Writes runs/hg_attempts.md (`make hg-attempts`): three attempts at the high-gain rows."""

import shutil
import subprocess
import time
from dataclasses import dataclass

from records import (ROOT, RUNS, Job, Record, RecordError, bound_text, describe, failed_runs, misses,
                     start, table_head)

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_cold", "ff_hot_rchigh")

# rows of the configuration, by the figure that each judges here
HIGH_ROWS = {"s21_hg": "s21_hg", "s11_hg": "s11_hg", "nf_hg": "nf_hg"}
NORMAL_ROWS = {"s21_normal": "s21", "s11_normal": "s11", "qs_normal": "qs"}

NORMAL_FIGURES = (("s21_normal", "S21 (dB)", ".2f"), ("s11_normal", "S11 (dB)", ".2f"),
                  ("qs_normal", "Q_s", ".3f"))
HIGH_FIGURES = (("s21_hg", "S21 (dB)", ".2f"), ("step", "Step over normal mode (dB)", ".2f"),
                ("s11_hg", "S11 (dB)", ".2f"), ("nf_hg", "NF (dB)", ".2f"),
                ("qs_hg", "Q_s", ".3f"), ("vgs_hg", "V_GS of M1 (V)", ".3f"),
                ("vds_hg", "V_DS of M1 (V)", ".3f"))


@dataclass
class Attempt:
    name: str
    title: str
    text: str
    edits: tuple = ()


RH = ("xschem/lna_bias.sch", "{name=RH W=1.41 L=8.9 ")

ATTEMPTS = (
    Attempt("as_designed", "As designed",
            "No edit. The fourth Rb arm RH is one 2.3 kohm unit (W 1.41 um, L 8.9 um), and the "
            "de-Q switch MDQ takes Rdeq off the tank in high gain."),
    Attempt("more_current", "More current",
            "RH is one wider unit (W 2.85 um, L 8.9 um, about 1.1 kohm), so that the high-gain "
            "current rises about 2.3 times over normal mode in place of 1.5.",
            ((*RH, "{name=RH W=2.85 L=8.9 "),)),
    Attempt("every_lever", "Every lever",
            "RH is wider again (W 5.73 um, L 8.9 um, about 0.55 kohm). Rfeed is doubled (L 110 um "
            "in place of 55 um) so that its noise current at the gate falls. The on-chip part of "
            "L_s is cut from 0.1 nH to 0.05 nH, which leaves 0.7 nH with the downbonds. "
            "Rfeed and L_s act in normal mode too. M1's gate resistance is already down to 7.4 ohm "
            "in the design, with 20 fingers of 2.5 um contacted at both ends.",
            ((*RH, "{name=RH W=5.73 L=8.9 "),
             ("xschem/lna_gm.sch", "{name=Rfeed W=0.35 L=55 ", "{name=Rfeed W=0.35 L=110 "),
             ("spice/lna.spice", "xls src vss_rf coil l=0.1n\n", "xls src vss_rf coil l=0.05n\n"))),
)


# edited copies
def edit(tree, edits):
    """Apply (path, old, new) edits to a copy of the project, each old text found exactly once."""
    for path, old, new in edits:
        file = tree / path

        # A symlinked file would carry the edit back into the project.
        if file.is_symlink():
            raise RecordError(f"{path}: a symlink, not edited")
        try:
            text = file.read_text()
        except OSError as error:
            raise RecordError(f"{path}: cannot read ({error})") from None
        count = text.count(old)
        if count != 1:
            raise RecordError(f"{path}: {old.strip()!r} found {count} times, expected once")
        file.write_text(text.replace(old, new))


def prepare(record, attempt):
    """A copy of the record's tree with the attempt's edits, its netlists written afresh."""
    tree = record.folder / "attempts" / attempt.name / "tree"
    shutil.copytree(record.tree, tree, symlinks=True)
    edit(tree, attempt.edits)
    for folder in ("build/sim", "build/lvs"):
        shutil.rmtree(tree / folder, ignore_errors=True)
    completed = subprocess.run(["make", "netlists"], cwd=tree, capture_output=True, text=True)
    if completed.returncode != 0:
        lines = (completed.stderr or completed.stdout).strip().splitlines() or ["no output"]
        raise RecordError(f"make netlists exited with {completed.returncode}: {lines[-1]}")
    return tree


def jobs(tree, config):
    common = {"config": config, "schematic": True, "tree": tree}
    return ([Job("sparam", corner, at="hg=0,1", **common) for corner in CORNERS]
            + [Job("noise", corner, at="hg=1", **common) for corner in CORNERS]
            + [Job("powerup", "tt", at="hg=0,1", **common)])


# figures
def mode_point(run, corner, hg, names):
    """Figures of a corner at hg 0 or 1, whether signoff writes the setting as 1 or 1.0."""
    for key in run.points:
        where, *settings = key.split()
        if where != corner or len(settings) != 1:
            continue
        name, _, value = settings[0].partition("=")
        try:
            if name == "hg" and float(value) == hg:
                return run.point(key, names)
        except ValueError:
            continue
    raise RecordError(f"{run.bench} {corner}: no figures at hg={hg}")


def corner_figures(sparam, noise, corner):
    """S21, S11 and Q_s in both modes, the step in S21, and NF and M1's bias in high gain."""
    for result in (sparam, noise):
        if result is None:
            raise RecordError(f"{corner}: not run")
        if isinstance(result, RecordError):
            raise result
    normal = mode_point(sparam, corner, 0, ["s21_db", "s11_db", "qs"])
    high = mode_point(sparam, corner, 1, ["s21_db", "s11_db", "qs", "vgs_m1", "vds_m1"])
    return {
        "s21_normal": normal["s21_db"],
        "s11_normal": normal["s11_db"],
        "qs_normal": normal["qs"],
        "s21_hg": high["s21_db"],
        "step": high["s21_db"] - normal["s21_db"],
        "s11_hg": high["s11_db"],
        "nf_hg": mode_point(noise, corner, 1, ["nf_db"])["nf_db"],
        "qs_hg": high["qs"],
        "vgs_hg": high["vgs_m1"],
        "vds_hg": high["vds_m1"],
    }


def currents(powerup):
    """Supply current at tt in normal mode and in high gain (mA)."""
    if powerup is None:
        raise RecordError("powerup tt: not run")
    if isinstance(powerup, RecordError):
        raise powerup
    return {hg: mode_point(powerup, "tt", hg, ["idd_ma"])["idd_ma"] for hg in (0, 1)}


def config_rows(record, names):
    """The named [[spec]] rows of the configuration and its includes."""
    found = {row["name"]: row for document in record.documents()
             for row in document.get("spec", []) if row["name"] in names}
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"no row {', '.join(missing)} in the configuration")
    return found


# best figures
def worst(table, attempt, corners, key, higher):
    """An attempt's worst corner for one figure, as (value, corner)."""
    values = []
    for corner in corners:
        figures = table.get((attempt, corner))
        if figures is None:
            raise RecordError(f"{attempt} {corner}: no figures, so no worst corner for {key}")
        values.append((figures[key], corner))
    return (min if higher else max)(values, key=lambda item: item[0])


def best(table, attempts, corners, key, higher):
    """The best value of one figure over every attempt and corner, as (value, attempt, corner).

    Every attempt must have figures at every corner, since a best taken over what is left
    of a failed run could be wrong.
    """
    values = []
    for attempt in attempts:
        for corner in corners:
            figures = table.get((attempt, corner))
            if figures is None:
                raise RecordError(f"{attempt} {corner}: no figures, so no best {key}")
            values.append((figures[key], attempt, corner))
    return (max if higher else min)(values, key=lambda item: item[0])


def best_worst(table, attempts, corners, key, higher):
    """The attempt whose worst corner comes nearest the row, as (value, attempt, corner)."""
    values = [(*worst(table, attempt, corners, key, higher), attempt) for attempt in attempts]
    value, corner, attempt = (max if higher else min)(values, key=lambda item: item[0])
    return value, attempt, corner


# record
def figure_table(record, attempt, table, figures, limits):
    lines = table_head(["Corner"] + [title for _, title, _ in figures])
    for corner in CORNERS:
        found = table.get((attempt.name, corner))
        if found is None:
            lines.append(f"| {corner} | " + " | ".join(["failed"] * len(figures)) + " |")
            continue
        cells = []
        for key, _, form in figures:
            missed = key in limits and misses(found[key], *limits[key])
            cells.append(f"{found[key]:{form}}" + (" ✗" if missed else ""))
        lines.append(f"| {corner} ({describe(record.corner(corner))}) | "
                     + " | ".join(cells) + " |")
    return lines


def write_attempt(name, lines):
    """runs/hg_attempt_NAME.md, one attempt with the record's introduction."""
    header = "Written by scripts/hg_attempts.py (`make hg-attempts`). Do not edit by hand."
    (RUNS / f"hg_attempt_{name}.md").write_text("\n".join([header, ""] + lines) + "\n")


def main():
    started = time.monotonic()
    record = Record("hg_attempts")
    rows = config_rows(record, [*HIGH_ROWS.values(), *NORMAL_ROWS.values()])
    judged = {**NORMAL_ROWS, **HIGH_ROWS}
    limits = {key: (rows[row].get("min"), rows[row].get("max")) for key, row in judged.items()}
    config = record.scratch("hg_attempts", "Attempts at the high-gain rows",
                            [record.corner(name) for name in CORNERS])

    failures = []
    trees = {}
    for attempt in ATTEMPTS:
        try:
            trees[attempt.name] = prepare(record, attempt)
        except RecordError as error:
            failures.append(f"{attempt.title}: {error}")

    queued = [(attempt, job) for attempt in ATTEMPTS if attempt.name in trees
              for job in jobs(trees[attempt.name], config)]
    results = record.simulate_all([job for _, job in queued])
    found = {(attempt.name, job.bench, job.corner): result
             for (attempt, job), result in zip(queued, results)}
    netlists = {result.netlists for result in results if not isinstance(result, RecordError)}

    # figures of every attempt
    table = {}
    supply = {}
    for attempt in ATTEMPTS:
        if attempt.name not in trees:
            continue
        for corner in CORNERS:
            try:
                table[attempt.name, corner] = corner_figures(
                    found.get((attempt.name, "sparam", corner)),
                    found.get((attempt.name, "noise", corner)), corner)
            except RecordError as error:
                failures.append(f"{attempt.title}: {error}")
        try:
            supply[attempt.name] = currents(found.get((attempt.name, "powerup", "tt")))
        except RecordError as error:
            failures.append(f"{attempt.title}: {error}")

    lines = [
        "# High gain: three attempts",
        "",
        "In high gain (pin hg) the fourth Rb arm RH, switched in by MSH, raises M1's current, "
        "RCH with MSC halves RC so that M1 keeps its drain-source voltage, and the de-Q switch "
        "MDQ takes Rdeq off the tank. Two things bound the gain. M1's transconductance "
        "saturates with current at L 0.15 um (velocity saturation), and the gain of an "
        "inductively degenerated stage is bounded near 1/(omega L_s), with L_s about 0.75 nH "
        "(0.1 nH on chip and 0.65 nH of downbonds). Each attempt below edits a copy of the "
        "project, which is then netlisted afresh. The project's own files are not edited.",
        "",
        "The figures are of the schematic with its wire loads (signoff sim --schematic), not of "
        "the extraction, because the edits of the attempts reach inside the drawn core, so all "
        "three attempts run on the schematic to compare alike. The sparam bench was run "
        "at hg 0 and 1 and the noise bench at hg 1 at the five corners, and the powerup bench "
        f"at tt in both modes, without mismatch samples, on {record.source}. Netlists, as "
        f"signoff reports them: {', '.join(sorted(netlists)) or 'none'}.",
        "",
        f"The runs use the scratch configuration {config.relative_to(ROOT)}, with the library, "
        "benches and corners of signoff/partrack_lna.toml and none of its rows, so that each "
        "run holds only the points asked for. The rows below are judged here with the limits "
        "of the configuration, at every corner. ✗ marks a figure that misses its row, and a "
        "run that failed reads failed.",
        "",
        *table_head(["Row", "Mode", "Figure", "Limit"]),
    ]
    limit_text = {key: " ".join([bound_text(*limits[key]), rows[row].get("unit", "")]).strip()
                  for key, row in judged.items()}
    for key, row in judged.items():
        mode = "high gain" if key in HIGH_ROWS else "normal"
        lines.append(f"| {row} | {mode} | {rows[row].get('about', '')} | {limit_text[key]} |")

    # one section for each attempt, also kept as a record of its own
    introduction = list(lines)
    sections = {}
    for attempt in ATTEMPTS:
        section = ["", f"## {attempt.title}", "", attempt.text]
        if attempt.edits:
            section += ["", "Edits to the copy:", ""]
            section += [f"- {path}: `{old.strip()}` becomes `{new.strip()}`"
                        for path, old, new in attempt.edits]
        current = supply.get(attempt.name)
        if current:
            section += ["", f"Supply current at tt: {current[0]:.3f} mA in normal mode and "
                            f"{current[1]:.3f} mA in high gain, {current[1] / current[0]:.2f} times."]
        section += ["", "### Normal mode", "",
                    *figure_table(record, attempt, table, NORMAL_FIGURES, limits),
                    "", "### High gain", "",
                    *figure_table(record, attempt, table, HIGH_FIGURES, limits)]
        sections[attempt.name] = section
        lines += section

    # rows against each attempt
    lines += ["", "## Rows", "", "Each cell gives the attempt's worst corner for the row.", "",
              *table_head(["Row", "Limit"] + [attempt.title for attempt in ATTEMPTS])]
    forms = {key: form for key, _, form in NORMAL_FIGURES + HIGH_FIGURES}
    met_by = {row: [] for row in judged.values()}
    for key, row in judged.items():
        higher = limits[key][0] is not None
        cells = []
        for attempt in ATTEMPTS:
            try:
                value, corner = worst(table, attempt.name, CORNERS, key, higher)
            except RecordError:
                cells.append("failed")
                continue
            met = not misses(value, *limits[key])
            if met:
                met_by[row].append(attempt.title)
            cells.append(f"{value:{forms[key]}} at {corner}, {'met' if met else 'missed'}")
        lines.append(f"| {row} | {limit_text[key]} | " + " | ".join(cells) + " |")

    # best figures over the attempts
    lines += ["", "## Best figures", "",
              "The best figure of each high-gain row at any one corner, and the best of the "
              "attempts' worst corners, which is what the row judges.", "",
              *table_head(["Row", "Limit (dB)", "Best at one corner (dB)", "Where",
                           "Best worst corner (dB)", "Where"])]
    titles = {attempt.name: attempt.title for attempt in ATTEMPTS}
    attempts = [attempt.name for attempt in ATTEMPTS]
    complete = True
    for key, row in HIGH_ROWS.items():
        higher = limits[key][0] is not None
        try:
            top, top_attempt, top_corner = best(table, attempts, CORNERS, key, higher)
            floor, floor_attempt, floor_corner = best_worst(table, attempts, CORNERS, key, higher)
        except RecordError:
            complete = False
            lines.append(f"| {row} | {bound_text(*limits[key])} | failed | | failed | |")
            continue
        lines.append(f"| {row} | {bound_text(*limits[key])} | {top:.2f} | "
                     f"{titles[top_attempt]}, {top_corner} | {floor:.2f} | "
                     f"{titles[floor_attempt]}, {floor_corner} |")
    lines.append("")
    if not complete:
        lines.append("Some runs failed, so the best figures are not given.")
    else:
        sentences = []
        for row in HIGH_ROWS.values():
            if not met_by[row]:
                sentences.append(f"No attempt meets {row} at every corner.")
            elif len(met_by[row]) == len(ATTEMPTS):
                sentences.append(f"Every attempt meets {row} at every corner.")
            else:
                sentences.append(f"{row} is met at every corner by {' and '.join(met_by[row])}.")
        lines.append(" ".join(sentences))
    lines += ["", *failed_runs(failures)]

    record.write("hg_attempts.py", "hg-attempts", lines)
    for name, section in sections.items():
        write_attempt(name, introduction + section + ["", *failed_runs(failures)])
    print(f"runs/hg_attempts.md: {len(ATTEMPTS)} attempts, {len(failures)} failed runs, "
          f"{time.monotonic() - started:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    start(main, "hg_attempts")
