"""Writes runs/pad_sweep.md (`make pad-sweep`): the match against the input pad's estimate."""

import time

from records import Job, Record, RecordError, describe, failed_runs, misses, start, table_head

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_cold", "ff_hot_rchigh")
PADS_FF = (70, 100, 130)
FIGURES = (("s11_db", "S11 (dB)", ".2f"), ("s21_db", "S21 (dB)", ".2f"), ("qs", "Q_s", ".3f"))


def main():
    started = time.monotonic()
    record = Record("pad_sweep")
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
    lines += [""] + failed_runs(failures)

    record.write("pad_sweep.py", "pad-sweep", lines)
    print(f"runs/pad_sweep.md: {len(CORNERS)} corners, {len(found)} misses, "
          f"{len(failures)} failed runs, {time.monotonic() - started:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    start(main, "pad_sweep")
