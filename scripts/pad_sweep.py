"""Writes runs/pad_sweep.md (`make pad-sweep`): the match against the input pad's estimate."""

import re
import time

from records import ROOT, Job, Record, RecordError, describe, failed_runs, misses, start, table_head

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_cold", "ff_hot_rchigh")
PADS_FF = (70, 100, 130)
LG_NH = (13.0, 13.5, 14.0, 14.5, 15.0, 15.5, 16.0, 16.5, 17.0)
FIGURES = (("s11_db", "S11 (dB)", ".2f"), ("s21_db", "S21 (dB)", ".2f"), ("qs", "Q_s", ".3f"),
           ("mu_min", "Lowest mu", ".6f"))


def design_lg_nh(path=ROOT / "spice" / "lna.spice"):
    """L_g of the design, from the .param line of the top-level SPICE."""
    found = re.search(r"^\.param lg=([\d.]+)n\s*$", path.read_text(encoding="ascii"), re.MULTILINE)
    if not found:
        raise RecordError(f"{path}: no line .param lg=...n")
    return float(found.group(1))


def main():
    started = time.monotonic()
    record = Record("pad_sweep")
    design_lg = design_lg_nh()
    sweep = "pad_in=" + ",".join(f"{pad}f" for pad in PADS_FF)
    results = record.simulate_all([Job("sparam", name, at=sweep) for name in CORNERS])

    limits = record.limits()
    failures = []
    found = []
    rows = []
    netlists = set()
    for name, result in zip(CORNERS, results):
        for pad in PADS_FF:
            try:
                if isinstance(result, RecordError):
                    raise result
                figures = result.point(f"{name} pad_in={pad}f", [key for key, _, _ in FIGURES])
            except RecordError as error:
                failures.append(str(error))
                rows.append(f"| {name} | {pad} | " + " | ".join(["failed"] * len(FIGURES)) + " |")
                continue
            netlists.add(result.netlists)
            cells = []
            for key, _, form in FIGURES:
                bounds = limits.get(f"sparam.{key}", [])
                missed = [row for row, low, high in bounds if misses(figures[key], low, high)]
                cells.append(f"{figures[key]:{form}}" + (" ✗" if missed else ""))
                if missed:
                    found.append(f"{key} {figures[key]:{form}} at {name} with {pad} fF "
                                 f"(row {', '.join(missed)})")
            rows.append(f"| {name} ({describe(record.corner(name))}) | {pad} | "
                        + " | ".join(cells) + " |")

    # L_g chosen again for the pads away from the estimate
    other_pads = [pad for pad in PADS_FF if pad != 100]
    jobs = [Job("sparam", name, at=(f"pad_in={pad}f", "lg=" + ",".join(f"{lg:g}n" for lg in LG_NH)))
            for pad in other_pads for name in CORNERS]
    searched = record.simulate_all(jobs)
    choice_rows = []
    choices = []
    for pad in other_pads:
        table = {}
        for job, result in zip(jobs, searched):
            if not job.at[0].startswith(f"pad_in={pad}f"):
                continue
            for lg in LG_NH:
                try:
                    if isinstance(result, RecordError):
                        raise result
                    table[job.corner, lg] = result.point(
                        f"{job.corner} lg={lg:g}n pad_in={pad}f", [key for key, _, _ in FIGURES])
                except RecordError as error:
                    failures.append(str(error))
        passing = []
        for lg in LG_NH:
            if any((name, lg) not in table for name in CORNERS):
                continue
            missed = [key for name in CORNERS for key, _, _ in FIGURES
                      for _, low, high in limits.get(f"sparam.{key}", [])
                      if misses(table[name, lg][key], low, high)]
            if not missed:
                passing.append((max(table[name, lg]["s11_db"] for name in CORNERS), lg))
        if not passing:
            choices.append(f"With {pad} fF no L_g from {LG_NH[0]:g} to {LG_NH[-1]:g} nH meets "
                           "every row at every corner.")
            continue
        worst_s11, best = min(passing)
        choices.append(
            f"With {pad} fF, L_g of {', '.join(f'{lg:g}' for _, lg in sorted(passing, key=lambda item: item[1]))} "
            f"nH meets every row at every corner, and {best:g} nH gives the lowest worst-corner "
            f"S11 ({worst_s11:.2f} dB).")
        for name in CORNERS:
            figures = table[name, best]
            choice_rows.append(f"| {name} | {pad} | {best:g} | " + " | ".join(
                f"{figures[key]:{form}}" for key, _, form in FIGURES) + " |")

    lines = [
        "# Match against the input pad's capacitance",
        "",
        f"The sparam bench was run at the five corners with the pad and ESD estimate at the "
        f"input pad swept over {', '.join(str(pad) for pad in PADS_FF)} fF (the design's "
        f"estimate is 100 fF) and no mismatch samples, on {record.source}. Netlists, as "
        f"signoff reports them: {', '.join(sorted(netlists)) or 'none'}. {record.drawn()} ✗ marks a figure "
        "that misses a row of signoff/partrack_lna.toml.",
        "",
        *table_head(["Corner", "Pad (fF)"] + [title for _, title, _ in FIGURES]),
    ] + rows + ["", "## Misses", ""]
    lines += [f"- {miss}" for miss in found] or ["No figure misses a row."]
    lines += [
        "",
        "## L_g chosen again for the pad",
        "",
        f"L_g is a board part, so it can follow the pad once the pad cell is drawn. The sparam "
        f"bench was run again with the pads of {' and '.join(str(pad) for pad in other_pads)} fF "
        f"and L_g swept over {', '.join(f'{lg:g}' for lg in LG_NH)} nH (the design's value is "
        f"{design_lg:g} nH), and an L_g is kept when S21, S11 and Q_s meet their rows at all "
        "five corners.",
        "",
        *choices,
        "",
        *table_head(["Corner", "Pad (fF)", "L_g (nH)"] + [title for _, title, _ in FIGURES]),
        *choice_rows,
    ]
    lines += [""] + failed_runs(failures)

    record.write("pad_sweep.py", "pad-sweep", lines)
    print(f"runs/pad_sweep.md: {len(CORNERS)} corners, {len(found)} misses, "
          f"{len(failures)} failed runs, {time.monotonic() - started:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    start(main, "pad_sweep")
