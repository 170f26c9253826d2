"""Writes runs/supply_sweep.md (`make supply-sweep`): supply current of the core against vdd in both modes."""

import time

from records import (Job, Record, RecordError, bound_text, describe, failed_runs, misses, point_key, start,
                     table_head)

CORNERS = ("tt", "ff_cold")
SUPPLIES = (1.7, 1.8, 1.9)
NOMINAL = 1.8
AIM_PCT = 5.0
MODES = (0, 1)
MODE_NAMES = {0: "normal", 1: "high gain"}


def main():
    started = time.monotonic()
    record = Record("supply_sweep")
    sweep = "vdd=" + ",".join(f"{vdd:g}" for vdd in SUPPLIES)
    results = record.simulate_all([Job("powerup", name, at=(sweep, "hg=0,1")) for name in CORNERS])

    startup = record.limits().get("powerup.idd_ma", [])
    failures = []
    dead = []
    rows = []
    netlists = set()
    for name, result in zip(CORNERS, results):
        for hg in MODES:
            mode = MODE_NAMES[hg]
            try:
                if isinstance(result, RecordError):
                    raise result
                current = {vdd: result.point(point_key(result, name, {"hg": hg, "vdd": vdd}),
                                             ["idd_ma"])["idd_ma"]
                           for vdd in SUPPLIES}
            except RecordError as error:
                failures.append(str(error))
                rows.append(f"| {name} | {mode} | " + " | ".join(["failed"] * (len(SUPPLIES) + 2)) + " |")
                continue
            netlists.add(result.netlists)
            cells = []
            for vdd in SUPPLIES:
                missed = [row for row, low, high in startup if misses(current[vdd], low, high)]
                cells.append(f"{current[vdd]:.4g}" + (" ✗" if missed else ""))
                if missed:
                    dead.append(f"{name} in {mode} at {vdd:g} V ({current[vdd]:.4g} mA)")
            change = (current[max(SUPPLIES)] - current[min(SUPPLIES)]) / current[NOMINAL] * 100
            verdict = "meets" if abs(change) <= AIM_PCT else "misses"
            rows.append(f"| {name} ({describe(record.corner(name), supply=False)}) | {mode} | "
                        + " | ".join(cells) + f" | {change:+.1f} | {verdict} |")

    lines = [
        "# Supply current against supply voltage",
        "",
        f"The powerup bench was run at {' and '.join(CORNERS)} in both modes (hg 0 and 1) with vdd swept over "
        f"{', '.join(f'{vdd:g}' for vdd in SUPPLIES)} V and no mismatch samples, on "
        f"{record.source}. Netlists, as signoff reports them: "
        f"{', '.join(sorted(netlists)) or 'none'}. {record.drawn()} The current is the bench's idd_ma. The "
        f"change is taken from {min(SUPPLIES):g} to {max(SUPPLIES):g} V as a share of the "
        f"current at {NOMINAL:g} V, against a design aim of {AIM_PCT:g} % or less.",
        "",
        *table_head(["Corner", "Mode"] + [f"I_DD at {vdd:g} V (mA)" for vdd in SUPPLIES]
                    + ["Change (%)", "Aim"]),
    ] + rows + [""]
    if dead:
        limit = "; ".join(f"{bound_text(low, high)} mA (row {row})" for row, low, high in startup)
        lines += [f"✗ marks a current below the start-up limit of {limit}, so the core did "
                  f"not start there: {', '.join(dead)}. The change of such a row says nothing "
                  "about the regulation of a running core.", ""]
    lines += failed_runs(failures)

    record.write("supply_sweep.py", "supply-sweep", lines)
    print(f"runs/supply_sweep.md: {len(CORNERS)} corners in {len(MODES)} modes, {len(failures)} failed runs, "
          f"{time.monotonic() - started:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    start(main, "supply_sweep")
