"""Writes runs/supply_impedance.md (`make supply-impedance`): |Z| between the chip's vdd and vss."""

import math
import time

from records import (CONFIG, ROOT, Job, Record, RecordError, describe, failed_runs, start,
                     table_head)
from sweeps import read_sweep, resonances

BENCH = "supply_impedance"
DECK = "benches/supply_impedance.sp"

# |Z| at these frequencies, as the deck prints them
POINTS = [
    ("z_10mhz_ohm", "10 MHz"),
    ("z_100mhz_ohm", "100 MHz"),
    ("z_1ghz_ohm", "1 GHz"),
    ("z_2g44_ohm", "2.44 GHz"),
    ("z_5ghz_ohm", "5 GHz"),
]
LOW = "z_1mhz_ohm"
PEAK = "z_peak_ohm"
PEAK_MHZ = "f_peak_mhz"
FIGURES = [LOW, PEAK, PEAK_MHZ] + [name for name, _ in POINTS]

# a resonance whose half-power band is narrower than its centre frequency
UNDERDAMPED_Q = 1.0

# the CSV for plots keeps every tenth point of the 100 a decade
DECIMATION = 10



def impedance(run, corner, printed):
    """Frequency and |Z| as the run wrote them, checked against the peak that the deck printed."""
    path = run.out / "spec" / BENCH / corner / "supply_impedance.txt"
    table = read_sweep(path, 2)
    freq, z = table[:, 0], table[:, 1]
    top = int(z.argmax())
    if abs(z[top] - printed[PEAK]) > 1e-6 * printed[PEAK] or \
            abs(freq[top] / 1e6 - printed[PEAK_MHZ]) > 1e-6 * printed[PEAK_MHZ]:
        raise RecordError(f"{path}: highest |Z| {z[top]:.6g} ohm at {freq[top] / 1e6:.6g} MHz, "
                          f"the deck printed {printed[PEAK]:.6g} ohm at "
                          f"{printed[PEAK_MHZ]:.6g} MHz")
    return freq, z


def write_csv(path, freq, z):
    keep = sorted(set(range(0, len(z), DECIMATION)) | {len(z) - 1, int(z.argmax())})
    rows = ["freq_hz,z_ohm"] + [f"{freq[index]:.6e},{z[index]:.6e}" for index in keep]
    path.write_text("\n".join(rows) + "\n")


def main():
    started = time.monotonic()
    record = Record(BENCH)
    corners = [entry for document in record.documents() for entry in document.get("corner", [])]
    if not corners:
        raise RecordError(f"{CONFIG}: no corners")
    scratch = record.scratch(BENCH, "Supply impedance", corners,
                             [{"name": BENCH, "deck": DECK}])

    names = [corner["name"] for corner in corners]
    results = record.simulate_all([Job(BENCH, name, scratch) for name in names])

    failures = []
    netlists = set()
    figures = {}
    peaks = {}
    for name, result in zip(names, results):
        try:
            if isinstance(result, RecordError):
                raise result
            figures[name] = result.full_precision(name, FIGURES)
            freq, z = impedance(result, name, figures[name])
        except RecordError as error:
            failures.append(str(error))
            continue
        netlists.add(result.netlists)
        peaks[name] = resonances(freq, z)
        write_csv(record.folder / f"impedance_{name}.csv", freq, z)

    rows = []
    for corner in corners:
        name = corner["name"]
        if name not in figures:
            rows.append(f"| {name} | " + " | ".join(["failed"] * (len(POINTS) + 5)) + " |")
            continue
        found = figures[name]
        highest = max(peaks[name], key=lambda resonance: resonance.z_ohm, default=None)
        q = "none"
        if highest and highest.q is not None and math.isclose(highest.z_ohm, found[PEAK],
                                                              rel_tol=1e-6):
            q = f"{highest.q:.2f}"
        rows.append(f"| {name} ({describe(corner)}) | {found[LOW]:.3f} | "
                    + " | ".join(f"{found[point]:.3f}" for point, _ in POINTS)
                    + f" | {found[PEAK]:.2f} | {found[PEAK_MHZ]:.0f} | {q} | "
                    f"{found[PEAK] / found[LOW]:.0f} |")

    lines = [
        "# Supply impedance at the chip",
        "",
        "The supply reaches the chip through two bondwires, 1 nH and 0.1 ohm each on vdd and on "
        "vss (benches/supply_bonds.spice). On the chip, lna_core holds 60 pF of MIM "
        "decoupling between vdd and vss, 20 pF of it direct and 40 pF in series with a damping "
        "resistor (net damp). The bond inductance and this decoupling form a parallel resonance "
        "as seen from the chip, and the damping resistor sets its height.",
        "",
        f"The bench {DECK} drives an AC current of 1 A from the chip's vss into its vdd (the "
        "nodes vdd and vss of benches/package.spice), with the whole LNA in place, the supply "
        "source an AC short at the board, both RF ports in 50 ohm and the trims at code 4. "
        "The voltage between the two nodes is the impedance in ohm. The sweep runs from 1 MHz "
        f"to 20 GHz at 100 points a decade. It was run once at each corner of {CONFIG}, without "
        f"mismatch samples, on {record.source}. The runs use the scratch configuration "
        f"{scratch.relative_to(ROOT)}, which the script writes with the library and cells of "
        f"{CONFIG} and this bench alone, and which CI never reads. Netlists, as signoff reports "
        f"them: {', '.join(sorted(netlists)) or 'none'}. {record.drawn()}",
        "",
        "## Impedance",
        "",
        "The peak frequency is a point of the sweep, whose steps are 2.3 % apart. Q is the peak "
        "frequency over the width of the band in which |Z| stays above 1/sqrt(2) of the peak.",
        "",
        *table_head(["Corner", "1 MHz (ohm)"] + [f"{label} (ohm)" for _, label in POINTS]
                    + ["Peak (ohm)", "Peak at (MHz)", "Q", "Peak over 1 MHz"]),
    ] + rows + ["", "## Damping", ""]

    text = ""
    if figures:
        low_ends = [found[LOW] for found in figures.values()]
        text = (f"At 1 MHz |Z| is only {min(low_ends):.3f} to {max(low_ends):.3f} ohm, the "
                "resistance of the supply path to the board's short, so the ratio of the peak to "
                "it says little about the damping. ")
    lines += [text + "The damping is judged by Q instead. A resonance is called underdamped "
              f"here when its Q is above {UNDERDAMPED_Q:g}, that is when its half-power band is "
              "narrower than its centre frequency.", ""]

    single = bool(peaks) and all(len(found) == 1 for found in peaks.values())
    if not single:
        for name, found in peaks.items():
            texts = [f"{resonance.z_ohm:.2f} ohm at {resonance.freq_hz / 1e6:.0f} MHz"
                     + (f" (Q {resonance.q:.2f})" if resonance.q is not None
                        else " (no half-power band inside the sweep)") for resonance in found]
            lines.append(f"- {name}: " + ("; ".join(texts) or "no local maximum") + ".")
        lines.append("")
    judged = {name: found[0] for name, found in peaks.items() if found and found[0].q is not None}
    if single and len(judged) == len(peaks):
        under = [name for name, resonance in judged.items() if resonance.q > UNDERDAMPED_Q]
        low = min(judged, key=lambda name: judged[name].q)
        high = max(judged, key=lambda name: judged[name].q)
        heights = [resonance.z_ohm for resonance in judged.values()]
        places = [resonance.freq_hz / 1e6 for resonance in judged.values()]
        verdict = ("It is underdamped at every corner" if len(under) == len(judged) else
                   f"It is underdamped at {', '.join(under)}" if under else
                   "It is not underdamped at any corner")
        lines += [
            "|Z| has exactly one local maximum inside the sweep at every corner that ran, the "
            f"peak of the table. {verdict}, with Q from {judged[low].q:.2f} ({low}) to "
            f"{judged[high].q:.2f} ({high}) and a peak of {min(heights):.1f} to "
            f"{max(heights):.1f} ohm between {min(places):.0f} and {max(places):.0f} MHz.",
            "",
        ]

    lines += [
        f"A CSV of |Z| against frequency (every {DECIMATION}th point of the sweep and the peak, "
        f"columns freq_hz and z_ohm) is written for each corner to "
        f"{record.folder.relative_to(ROOT)}/impedance_CORNER.csv, outside runs/.",
        "",
    ] + failed_runs(failures)

    record.write("supply_impedance.py", "supply-impedance", lines)
    print(f"runs/supply_impedance.md: {len(corners)} corners, {len(failures)} failed runs, "
          f"{time.monotonic() - started:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    start(main, BENCH)
