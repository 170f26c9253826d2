"""Runs of `signoff sim` for the model records (scripts/model_curves.py), and the figures that they print."""

import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/partrack_lna.toml"
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
BUILD = ROOT / "build" / "records"
RUNS = ROOT / "runs"

# never more than three ngspice runs on the shared machine
WORKERS = 3

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
NAME = r"[A-Za-z_]\w*"
FIGURE = re.compile(rf"({NAME})=({NUMBER})")
LOGGED = re.compile(rf"({NAME})\s*=\s*({NUMBER})")
RESULT = re.compile(rf"({NAME}) ([^:]+): (.+)")
TRAILER = re.compile(r"Not a sign-off\. (.+); runs in (\S+)")
ROW = re.compile(rf"row {NAME}, (\w+)[ :].*")


class RecordError(Exception):
    """A run whose figures can't be trusted."""


@dataclass
class Run:
    bench: str
    corner: str
    out: Path
    netlists: str = ""
    points: dict = field(default_factory=dict)

    def point(self, where, names):
        """Figures of one point (such as "tt" or "tt vdd=1.7"), every one of names present."""
        if where not in self.points:
            raise RecordError(f"{self.bench} {where}: no figures printed")
        missing = [name for name in names if name not in self.points[where]]
        if missing:
            raise RecordError(f"{self.bench} {where}: {', '.join(missing)} not printed")
        return {name: self.points[where][name] for name in names}

    def full_precision(self, where, names):
        """The figures of a point as its run folder logged them, beyond the five printed digits.

        Each must be logged exactly once as "name = number" and agree with the printed value.
        """
        printed = self.point(where, names)
        folder = self.out / "spec" / self.bench / where.replace(" ", "_").replace("=", "_")
        logged = {}
        for log in ("run.log", "post.log", "command.log"):
            path = folder / log
            if not path.is_file():
                continue
            for line in path.read_text(errors="replace").splitlines():
                match = LOGGED.fullmatch(line.strip())
                if match and match[1] in printed:
                    logged.setdefault(match[1], []).append(float(match[2]))

        figures = {}
        for name, value in printed.items():
            values = logged.get(name, [])
            if len(values) != 1:
                raise RecordError(
                    f"{self.bench} {where}: {name} logged {len(values)} times in {folder}")
            if not math.isclose(values[0], value, rel_tol=1e-4, abs_tol=1e-12):
                raise RecordError(f"{self.bench} {where}: {name} logged as {values[0]:.10g}, "
                                  f"printed as {value:.5g}")
            figures[name] = values[0]
        return figures


def parse(bench, corner, out, returncode, stdout, stderr):
    """A Run from the output of `signoff sim`, or RecordError for a failed or unreadable one."""
    run = Run(bench, corner, out)
    failures = []
    unparsed = []
    trailer = False
    missed = False
    for line in stdout.splitlines():
        if not line.strip():
            continue

        match = ROW.fullmatch(line)
        if match:
            missed |= match[1] == "missed"
            continue

        match = TRAILER.fullmatch(line)
        if match:
            run.netlists = match[1]
            trailer = True
            continue

        match = RESULT.fullmatch(line)
        if not match or match[1] != bench:
            unparsed.append(line)
            continue
        figures = [FIGURE.fullmatch(item) for item in match[3].split(", ")]
        if all(figures):
            run.points[match[2]] = {item[1]: float(item[2]) for item in figures}
        else:
            failures.append(f"{match[2]}: {match[3]}")

    # A bench that fails prints its reason in place of its figures. signoff also
    # exits with 1 when a row of the configuration is missed, which is a figure.
    if returncode not in (0, 1) or (returncode == 1 and not missed) or failures:
        text = "; ".join(failures + unparsed + stderr.strip().splitlines())
        status = f"exited with {returncode}" if returncode else "printed a result without figures"
        raise RecordError(f"{bench} {corner}: signoff sim {status}: {text or 'no output'}")
    if unparsed or stderr.strip():
        line = (unparsed or stderr.strip().splitlines())[0]
        raise RecordError(f"{bench} {corner}: unparsed line from signoff sim: {line!r}")
    if not trailer:
        raise RecordError(f"{bench} {corner}: signoff sim printed no closing line")
    if not run.points:
        raise RecordError(f"{bench} {corner}: signoff sim printed no figures")
    return run


@dataclass
class Job:
    bench: str
    corner: str
    config: str = CONFIG


def ignored(folder, names):
    skip = {".git", "__pycache__", ".pytest_cache"}
    if Path(folder) == ROOT:
        skip.add("runs")
    if Path(folder) == ROOT / "build":
        skip.update({"records", "signoff"})
    return [name for name in names if name in skip]


class Record:
    """One record of runs/: a copy of the project, the runs made in it, and its Markdown file."""

    def __init__(self, name):
        self.name = name
        self.folder = BUILD / name
        self.tree = self.folder / "tree"

        # Others edit the schematics, netlists and benches while a record runs, so
        # every run of a record works in one copy of the project taken at its start.
        if self.folder.exists():
            shutil.rmtree(self.folder)
        shutil.copytree(ROOT, self.tree, symlinks=True, ignore=ignored)
        self.revision = revision()
        digest = hashlib.sha256()
        for path in sorted(self.tree.rglob("*")):
            if path.is_file() and not path.is_symlink():
                digest.update(str(path.relative_to(self.tree)).encode() + b"\0")
                digest.update(path.read_bytes())
        self.fingerprint = digest.hexdigest()[:12]

    @property
    def source(self):
        """Where the runs came from, for the text of the record."""
        return (f"revision {self.revision} of the project, copied at the start of the record "
                f"(files fingerprint {self.fingerprint})")

    def simulate(self, job):
        """One `signoff sim` of a bench at one corner, in its own folder."""
        out = self.folder / "runs" / job.bench / job.corner
        command = [SIGNOFF, "sim", str(job.config), job.bench, "--corner", job.corner,
                   "--samples", "0", "-j", "1", "--out", str(out)]
        try:
            completed = subprocess.run(command, cwd=self.tree, capture_output=True, text=True)
        except OSError as error:
            raise RecordError(
                f"{job.bench} {job.corner}: cannot start {SIGNOFF} ({error})") from None
        return parse(job.bench, job.corner, out, completed.returncode, completed.stdout,
                     completed.stderr)

    def simulate_all(self, jobs):
        """Run the jobs a few at a time; each result is a Run or a RecordError."""

        def attempt(job):
            try:
                return self.simulate(job)
            except RecordError as error:
                return error

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            return list(pool.map(attempt, jobs))

    def documents(self, config=CONFIG):
        """A configuration and the files that it includes, parsed."""
        found = []
        try:
            while config:
                with open(self.tree / config, "rb") as handle:
                    found.append(tomllib.load(handle))
                config = found[-1].get("include")
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RecordError(f"{config}: {error}") from None
        return found

    def corner(self, name, config=CONFIG):
        """The [[corner]] entry of that name."""
        for document in self.documents(config):
            for entry in document.get("corner", []):
                if entry["name"] == name:
                    return entry
        raise RecordError(f"{config}: no corner {name}")

    def drawn(self, config=CONFIG):
        """A sentence naming the cells that the runs simulate from their extracted layout."""
        cells = sorted(entry["name"] for document in self.documents(config)
                       for entry in document.get("cell", []) if entry.get("layout"))
        if not cells:
            return "Every cell is simulated from its schematic."
        return (f"{', '.join(cells)} {'is' if len(cells) == 1 else 'are'} simulated from the "
                f"extraction of {'its' if len(cells) == 1 else 'their'} layout, by the layout "
                f"key of {config}.")

    def write(self, script, target, lines):
        """Write runs/NAME.md with the line that names its generator on top."""
        RUNS.mkdir(exist_ok=True)
        header = f"Written by scripts/{script} (`make {target}`). Do not edit by hand."
        (RUNS / f"{self.name}.md").write_text("\n".join([header, ""] + lines) + "\n")


def describe(entry, supply=True):
    """A corner in words, such as "ff, -40 C, 1.7 V, resistors and capacitors low"."""
    text = f"{entry['process']}, {entry['temp']:g} C"
    if supply:
        text += f", {entry['vdd']:g} V"
    passives = {entry.get("res", "nominal"), entry.get("cap", "nominal")}
    if passives != {"nominal"}:
        text += ", resistors and capacitors " + " and ".join(sorted(passives))
    return text


def revision():
    completed = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                               capture_output=True, text=True)
    if completed.returncode != 0:
        raise RecordError(f"git describe failed: {completed.stderr.strip()}")
    return completed.stdout.strip()


def table_head(headings):
    """The heading and rule lines of a Markdown table."""
    return ["| " + " | ".join(headings) + " |", "|---" * len(headings) + "|"]


def failed_runs(failures):
    """The closing section of a record: every run that gave no figures, or None."""
    return ["## Failed runs", ""] + ([f"- {failure}" for failure in failures] or ["None."])


def start(main, name):
    """Run a record's main; a RecordError ends it with its message and exit code 1."""
    try:
        sys.exit(main())
    except RecordError as error:
        sys.stderr.write(f"{name}: error: {error}\n")
        sys.exit(1)
