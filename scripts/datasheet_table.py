"""Writes doc/datasheet_figures.rst (`make datasheet-table`) from the last `make signoff` run."""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "partrack_lna"
VALUES = RUN / "spec" / "values.csv"
CONFIG = ROOT / "signoff" / "partrack_lna.toml"
LIMITS = ROOT / "signoff" / "partrack_lna.limits.toml"
OUTPUT = ROOT / "doc" / "datasheet_figures.rst"
CORNERS = ("tt", "ss_cold", "ff_hot", "ff_cold", "ff_hot_rchigh")
LOGGED = re.compile(r"([A-Za-z_]\w*)\s*=\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)")

# rows of the limits and the project, in the order of the table
ROWS = (
    ("s21", "S21 at 2.44 GHz (dB)", ".2f"),
    ("s21_mismatch", "S21 at 2.44 GHz, lowest of 16 mismatch samples (dB)", ".2f"),
    ("s21_guaranteed_mismatch", "Guaranteed S21, lowest of 16 mismatch samples (dB)", ".2f"),
    ("s11", "Highest S11, 2.400 to 2.4835 GHz (dB)", ".2f"),
    ("s22", "Highest S22, 2.400 to 2.4835 GHz (dB)", ".2f"),
    ("mu", "Lowest mu, 10 MHz to 20 GHz", ".7f"),
    ("mu_prime", "Lowest mu', 10 MHz to 20 GHz", ".5f"),
    ("qs", "Q_s at 2.44 GHz", ".3f"),
    ("nf", "NF at 2.44 GHz, 290 K source (dB)", ".2f"),
    ("iip3", "IIP3, tones at 2.440 and 2.460 GHz (dBm)", ".2f"),
    ("amplify", "Gain of a tone after power-up (dB)", ".2f"),
    ("power", "Supply power (mW)", ".2f"),
    ("startup", "Supply current after a slow ramp (mA)", ".2f"),
    ("startup_mismatch", "Same, lowest of 16 mismatch samples (mA)", ".2f"),
    ("model_gain", "Model gain (dB)", ".2f"),
    ("model_gain_error", "Model gain against the transistors (dB)", ".3f"),
    ("model_nf_error", "Model NF against .noise (dB)", ".3f"),
    ("model_compression_error", "Model compression error to 3 dB (dB)", ".3f"),
    ("model_p1db", "Model P1dB against the transistors (dB)", ".3f"),
    ("model_band", "Model gain against S21 at 2.0 and 2.9 GHz (dB)", ".3f"),
    ("model_iip3", "Model IIP3 against the transistors (dB)", ".2f"),
    ("model_modes", "Model gain through hg and en steps (dB)", ".3f"),
    ("model_settling", "Model time constants against the transistors (%)", ".2f"),
    ("load_conductance", "Conductance of lna_load at the tank port (mS)", ".3f"),
)

# the project's own rows of the two modes, in the order of their table
MODE_ROWS = (
    ("s21_hg", "S21 at 2.44 GHz (dB)", ".2f"),
    ("s11_hg", "Highest S11, 2.400 to 2.4835 GHz (dB)", ".2f"),
    ("s22_hg", "Highest S22, 2.400 to 2.4835 GHz (dB)", ".2f"),
    ("mu_hg", "Lowest mu, 10 MHz to 20 GHz", ".7f"),
    ("mu_prime_hg", "Lowest mu', 10 MHz to 20 GHz", ".5f"),
    ("nf_hg", "NF at 2.44 GHz, 290 K source (dB)", ".2f"),
    ("iip3_hg", "IIP3, tones at 2.440 and 2.460 GHz (dBm)", ".2f"),
    ("power_hg", "Supply power (mW)", ".2f"),
    ("current_hg", "Supply current after a slow ramp (mA)", ".2f"),
    ("model_gain_error_hg", "Model gain against the transistors (dB)", ".3f"),
    ("model_nf_error_hg", "Model NF against .noise (dB)", ".3f"),
    ("model_compression_error_hg", "Model compression error to 3 dB (dB)", ".3f"),
    ("model_p1db_hg", "Model P1dB against the transistors (dB)", ".3f"),
    ("model_band_hg", "Model gain against S21 at 2.0 and 2.9 GHz (dB)", ".3f"),
    ("model_iip3_hg", "Model IIP3 against the transistors (dB)", ".2f"),
    ("model_modes_hg", "Model gain through hg and en steps (dB)", ".3f"),
    ("model_settling_hg", "Model time constants against the transistors (%)", ".2f"),
    ("load_conductance_hg", "Conductance of lna_load at the tank port (mS)", ".3f"),
    ("mode_settle", "Gain 2 us after hg changes, from its final value (dB)", ".4f"),
    ("mode_settle_normal", "Final gain after hg falls (dB)", ".2f"),
    ("mode_settle_hg", "Final gain after hg rises (dB)", ".2f"),
    ("pd_current", "Supply current in power-down (uA)", ".5f"),
    ("wake", "Gain 2 us after en rises, from its final value (dB)", ".4f"),
    ("wake_gain", "Final gain after en rises (dB)", ".2f"),
    ("wake_1us", "Gain 1 us after en rises, from its final value (dB)", ".3f"),
    ("wake_current", "Supply current after en rises (mA)", ".2f"),
    ("tau_hg", "Time constant after hg changes, no tone (us)", ".3f"),
    ("tau_wake", "Time constant after en rises, no tone (us)", ".3f"),
)

# where a mode row runs, as its run folders are named
MODE_FOLDERS = {"hg=1": "_hg_1", "en=0": "_en_0"}

# figures that no row judges, from the run logs of the same run
INFORMATION = (
    ("sparam", "post.log", "s12_db", "S12 at 2.44 GHz (dB)", ".2f"),
    ("sparam", "post.log", "s12_band_db", "Highest S12, 2.400 to 2.4835 GHz (dB)", ".2f"),
    ("sparam", "post.log", "s21_flatness_db", "S21 flatness, 2.400 to 2.4835 GHz (dB)", ".2f"),
    ("sparam", "post.log", "mu_inner_min", "Lowest mu inside the sweep", ".4f"),
    ("sparam", "post.log", "mu_prime_inner_min", "Lowest mu' inside the sweep", ".4f"),
    ("sparam", "run.log", "vds_m1", "Drain-source voltage of M1 (V)", ".3f"),
    ("powerup", "run.log", "power_mw", "Supply power (mW)", ".2f"),
    ("model", "command.log", "transistor_p1db_dbm", "Input P1dB, model bench's sweep (dBm)",
     ".2f"),
    ("model", "command.log", "model_iip3_dbm", "Model IIP3 (dBm)", ".2f"),
)

STRETCH = {"nf_stretch": "nf", "iip3_stretch": "iip3"}

SOURCES = {
    "model_gain": "model",
    **{name + suffix: "model and extracted"
       for name in ("model_gain_error", "model_nf_error", "model_compression_error", "model_p1db",
                    "model_band", "model_iip3", "model_modes", "model_settling")
       for suffix in ("", "_hg")},
    "tau_hg": "extracted",
    "tau_wake": "extracted",
}

# the high-gain figures for information, from the same run's logs
MODE_INFORMATION = (
    ("sparam", "post.log", "s12_db", "S12 at 2.44 GHz (dB)", ".2f"),
    ("sparam", "post.log", "s12_band_db", "Highest S12, 2.400 to 2.4835 GHz (dB)", ".2f"),
    ("sparam", "post.log", "s21_flatness_db", "S21 flatness, 2.400 to 2.4835 GHz (dB)", ".2f"),
    ("model", "command.log", "transistor_p1db_dbm", "Input P1dB, model bench's sweep (dBm)",
     ".2f"),
    ("sparam", "run.log", "vds_m1", "Drain-source voltage of M1 (V)", ".3f"),
    ("sparam", "run.log", "vgs_m1", "Gate-source voltage of M1 (V)", ".3f"),
    ("sparam", "run.log", "qs", "Q_s at 2.44 GHz", ".3f"),
)


class TableError(Exception):
    pass


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None


def bounds():
    found = {}
    stretch = {}
    for document in (load_toml(LIMITS), load_toml(CONFIG)):
        for row in document.get("spec", []):
            text = []
            if "min" in row:
                text.append(f"{row['min']:g} or more")
            if "max" in row:
                text.append(f"{row['max']:g} or less")
            if row.get("stretch"):
                if row["name"] in STRETCH:
                    stretch[STRETCH[row["name"]]] = text
                else:
                    found[row["name"]] = ", ".join(text) + " (stretch)"
                continue
            if "corners" in row:
                text.append(f"at {', '.join(row['corners'])}")
            found[row["name"]] = ", ".join(text)
    for name, text in stretch.items():
        found[name] += f" (stretch {', '.join(text)})"
    return found


def values():
    if not VALUES.is_file():
        raise TableError(f"{VALUES} is missing: run `make signoff` first")
    table = {}
    with open(VALUES, newline="") as handle:
        for entry in csv.DictReader(handle):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise TableError(f"{VALUES}: row {entry.get('row')} at {entry.get('where')} "
                                 f"has no number: {entry.get('value')!r}") from None
            table.setdefault(entry["row"], []).append((entry["where"], value))
    return table


def logged(bench, log, name, corner, folder=""):
    path = RUN / "spec" / bench / (corner + folder) / log
    if not path.is_file():
        raise TableError(f"{path} is missing")
    found = [float(match[2]) for line in path.read_text(errors="replace").splitlines()
             if (match := LOGGED.fullmatch(line.strip())) and match[1] == name]
    if len(found) != 1:
        raise TableError(f"{path}: {name} logged {len(found)} times")
    return found[0]


def row_cells(name, entries, form, lowest):
    by_corner = {}
    for where, value in entries:
        corner = where.split()[0]
        if corner not in CORNERS:
            raise TableError(f"{VALUES}: row {name} at unknown place {where!r}")
        if " sample " in where or corner not in by_corner:
            previous = by_corner.get(corner)
            by_corner[corner] = value if previous is None else (
                min(previous, value) if lowest else max(previous, value))
        else:
            raise TableError(f"{VALUES}: row {name} twice at {corner}")
    return [format(by_corner[corner], form) if corner in by_corner else "" for corner in CORNERS]


def list_table(title, headings, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for cells in [headings] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines + [""]


def table_rows(rows, table, limits):
    found = []
    for name, label, form in rows:
        if name not in table:
            raise TableError(f"{VALUES}: no row {name}")
        # the mismatch and start-up rows hold a minimum, so their worst sample is the lowest
        cells = row_cells(name, table[name], form, lowest=True)
        found.append([label, limits.get(name, ""), SOURCES.get(name, "extracted")] + cells)
    return found


def information_rows(figures, folder=""):
    return [[label, bench] + [format(logged(bench, log, name, corner, folder), form)
                              for corner in CORNERS]
            for bench, log, name, label, form in figures]


def main():
    limits = bounds()
    table = values()
    rows = table_rows(ROWS, table, limits)
    information = information_rows(INFORMATION)
    modes = table_rows(MODE_ROWS, table, limits)
    mode_information = information_rows(MODE_INFORMATION, MODE_FOLDERS["hg=1"])

    lines = [
        ".. Written by scripts/datasheet_table.py (`make datasheet-table`) from",
        "   build/signoff/partrack_lna of the last `make signoff`. Do not edit by hand.",
        "",
        *list_table("Figures at the five corners", ["Figure", "Limit", "Source", *CORNERS],
                    rows, "30 14 12 9 9 9 9 9"),
        *list_table("Figures for information, same run", ["Figure", "Bench", *CORNERS],
                    information, "34 10 11 11 11 11 11"),
        *list_table("High gain, power-down, mode change and wake-up, same run",
                    ["Figure", "Limit", "Source", *CORNERS], modes, "30 14 12 9 9 9 9 9"),
        *list_table("High gain, figures for information, same run",
                    ["Figure", "Bench", *CORNERS], mode_information, "34 10 11 11 11 11 11"),
    ]
    OUTPUT.write_text("\n".join(lines))
    print(f"{OUTPUT.relative_to(ROOT)}: {len(rows)} rows, {len(modes)} mode rows, "
          f"{len(information) + len(mode_information)} figures for information")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        sys.stderr.write(f"datasheet_table: error: {error}\n")
        sys.exit(1)
