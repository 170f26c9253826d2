"""Tables of the model bench's runs: the fitted sets and the model's long sweeps."""

import argparse
import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import compression, twotone  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_cold", "ff_hot_rchigh")
ERRORS = (("gain_error_db", "Gain"), ("nf_error_db", "NF"), ("compression_error_db", "Compression"),
          ("p1db_error_db", "P1dB"), ("band_error_db", "Band"), ("iip3_error_db", "IIP3"),
          ("mode_error_db", "Modes"), ("tau_error_pct", "Time constants (%)"))
CURVE_POWERS = np.arange(-40.0, 5.5, 1.0)
SHOWN_POWERS = (-40.0, -20.0, -15.0, -10.0, -5.0, 0.0, 5.0)
SLOPE_POWERS = np.arange(-50.0, -19.0, 5.0)
SLOPE_FIT_HIGHEST = -20.0
FOLDER = re.compile(r"(?P<corner>[a-z_]+?)(?:_hg_(?P<hg>[01])(?:\.0)?)?")
LINE = re.compile(r"([a-z_0-9]+) = (\S+)")


def read_runs(folder):
    """Figures and parameters of every model run under folder/model, by corner and hg.

    Each run's transistor sweep in its own mode is kept as the figure "sweep", where present.
    """
    runs = {}
    for place in sorted((folder / "model").glob("*")):
        match = FOLDER.fullmatch(place.name)
        if not match or match["corner"] not in CORNERS:
            continue
        figures = {}
        log = place / "command.log"
        if not log.is_file():
            raise MeasureError(f"{log}: missing")
        for line in log.read_text(encoding="utf-8").splitlines():
            found = LINE.fullmatch(line.strip())
            if not found:
                raise MeasureError(f"{log}: unparsed line {line!r}")
            figures[found[1]] = float(found[2])
        sweep = place / ("high" if match["hg"] == "1" else "normal") / "compression.txt"
        if sweep.is_file():
            figures["sweep"] = np.loadtxt(sweep, ndmin=2)
        runs[match["corner"], int(match["hg"] or 0)] = figures
    missing = [f"{corner} hg={hg}" for corner in CORNERS for hg in (0, 1)
               if (corner, hg) not in runs]
    if missing:
        raise MeasureError(f"{folder}: no model run for {', '.join(missing)}")
    return runs


def model_set(figures):
    return {key[4:].upper(): value for key, value in figures.items() if key.startswith("set_")}


def table(head, rows):
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + \
        ["| " + " | ".join(row) + " |" for row in rows] + [""]


def curve(image, hg):
    return np.array([bench.tone_gain_db(bench.run_model(image, "curve", samples=bench.TONE_SAMPLES,
                                                        tones=1, pin_dbm=float(pin), hg=hg), pin)
                     for pin in CURVE_POWERS])


def slopes(image, folder):
    points = []
    for pin in SLOPE_POWERS:
        record = bench.run_model(image, "slope", samples=bench.TONE2_SAMPLES, tones=2,
                                 pin_dbm=float(pin))
        measured = dict(twotone.measure(["--dir", str(folder), "--file", record.name,
                                         "--pin-dbm", f"{pin:g}"] + bench.TONE2_ARGS[2:]))
        tone = pin + measured["gain_db"]
        points.append((pin, tone, tone - 2 * (measured["iip3_dbm"] - pin)))
    points = np.array(points)
    low = points[:, 0] <= SLOPE_FIT_HIGHEST
    return points, np.polyfit(points[low, 0], points[low, 1], 1)[0], \
        np.polyfit(points[low, 0], points[low, 2], 1)[0]


def record(runs, scratch, revision, command):
    lines = [f"Written by scripts/model_curves.py (`{command}`) on revision {revision}. "
             "Do not edit by hand.", "", "# The model against the transistors", "",
             "The model bench ran at the five corners in both modes on the extracted cells. "
             "Each run fits both modes' sets and power-down, so the two runs of a corner give "
             "the same set. The errors are the bench's own figures, each in size, against the "
             "bounds of the model rows.", ""]
    lines += table(["Corner", "Mode"] + [f"{label} (dB)" if "%" not in label else label
                                         for _, label in ERRORS],
                   [[corner, "high gain" if hg else "normal"]
                    + [f"{runs[corner, hg][name]:.3f}" for name, _ in ERRORS]
                    for corner in CORNERS for hg in (0, 1)])

    curves, summary, slope_rows = {}, [], []
    for corner in CORNERS:
        folder = scratch / corner
        folder.mkdir(parents=True, exist_ok=True)
        quiet = dict(model_set(runs[corner, 0]), NF_DB=0.0, NF_DB_HG=0.0)
        image = bench.compile_model(folder, "curves", quiet, bench.SAMPLE_HZ)
        for hg in (0, 1):
            gains = curve(image, hg)
            curves[corner, hg] = gains
            np.savetxt(folder / f"curve_{'high' if hg else 'normal'}.csv",
                       np.column_stack([CURVE_POWERS, gains]), delimiter=",",
                       header="pin_dbm,model_gain_db", comments="")
            figures = runs[corner, hg]
            if "sweep" not in figures:
                raise MeasureError(f"{corner} hg={hg}: the transistor sweep is missing")
            powers, measured = figures["sweep"].T
            model_at = np.interp(powers, CURVE_POWERS, gains)
            summary.append([corner, "high gain" if hg else "normal", f"{gains[0]:.2f}",
                            f"{compression.input_compression_dbm(CURVE_POWERS, gains):.2f}",
                            f"{figures['transistor_p1db_dbm']:.2f}",
                            f"{compression.input_compression_dbm(CURVE_POWERS, gains, 3.0):.2f}",
                            f"{np.max(np.abs(model_at - measured)):.2f} at "
                            f"{powers[np.argmax(np.abs(model_at - measured))]:g} dBm",
                            f"{gains[-1] + CURVE_POWERS[-1]:.2f}"])
        _, tone_slope, im3_slope = slopes(image, folder)
        slope_rows.append([corner, f"{tone_slope:.3f}", f"{im3_slope:.3f}"])

    lines += ["## Compression", "",
              f"Each set ran one tone from {CURVE_POWERS[0]:g} to {CURVE_POWERS[-1]:g} dBm in "
              "1 dB steps in Icarus (noise off, 25 ns DFT window after 10 ns). P1dB and P3dB "
              "are interpolated between steps; the transistor P1dB is the bench's own sweep, "
              "which runs "
              "from -40 dBm to its last point, beyond the 3 dB to which the set is fitted.", ""]
    lines += table(["Corner", "Mode", "Gain (dB)", "Model P1dB (dBm)", "Transistor P1dB (dBm)",
                    "Model P3dB (dBm)", "Largest difference over the transistor sweep (dB)",
                    f"Output at {CURVE_POWERS[-1]:g} dBm in (dBm)"], summary)
    lines += table(["Input (dBm)"] + [f"{corner} {'hg' if hg else 'normal'} (dB)"
                                      for corner in CORNERS for hg in (0, 1)],
                   [[f"{pin:g}"] + [f"{curves[corner, hg][np.argmin(abs(CURVE_POWERS - pin))]:.2f}"
                                    for corner in CORNERS for hg in (0, 1)]
                    for pin in SHOWN_POWERS])
    lines += ["## Two-tone slopes in normal mode", "",
              f"Tones at 2.440 and 2.460 GHz from {SLOPE_POWERS[0]:g} to {SLOPE_POWERS[-1]:g} "
              "dBm per tone in 5 dB steps, the worse IM3 side. Slopes are straight-line fits up "
              f"to {SLOPE_FIT_HIGHEST:g} dBm per tone; a cubic gives 1 and 3.", ""]
    return lines + table(["Corner", "Tone slope (dB/dB)", "IM3 slope (dB/dB)"], slope_rows)


def rst_table(title, head, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [head] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def parameters(runs, revision, command):
    """The datasheet's tables of the model from a sign-off run."""
    modes = [(corner, hg) for corner in CORNERS for hg in (0, 1)]
    lines = [f".. Written by scripts/model_curves.py (``{command}``) from the sign-off run on "
             f"revision {revision}. Do not edit by hand.", ""]
    lines += rst_table(
        "Model against the transistors, in size (dB unless stated)",
        ["Corner", "Mode"] + [label for _, label in ERRORS],
        [[corner, "high gain" if hg else "normal"]
         + [f"{runs[corner, hg][name]:.3f}" for name, _ in ERRORS] for corner, hg in modes])

    def limit(figures):
        if "vgs_limit_dbm" in figures:
            return f"{figures['vgs_limit_dbm']:.1f}"
        return f"above the sweep ({figures['vgs_peak_top_v']:.2f} V at its top)"

    lines += rst_table(
        "Compression and gate-source limit of the transistors, with the model's P1dB",
        ["Corner", "Mode", "Transistor P1dB (dBm)", "Model P1dB (dBm)",
         "Input at 1.8 V gate-source peak (dBm)"],
        [[corner, "high gain" if hg else "normal",
          f"{runs[corner, hg]['transistor_p1db_dbm']:.2f}",
          f"{runs[corner, hg]['model_p1db_dbm']:.2f}", limit(runs[corner, hg])]
         for corner, hg in modes])
    names = list(model_set(runs["tt", 0]))
    lines += rst_table("Fitted parameters", ["Parameter"] + list(CORNERS),
                       [[name] + [f"{model_set(runs[corner, 0])[name]:.5g}" for corner in CORNERS]
                        for name in names])
    return lines


def main():
    parser = argparse.ArgumentParser(prog="model_curves")
    parser.add_argument("runs", type=Path, help="spec folder of a signoff run of the model bench")
    parser.add_argument("--revision", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--scratch", type=Path, default=ROOT / "build" / "model_curves")
    parser.add_argument("--parameters", action="store_true", help="the datasheet's table only")
    args = parser.parse_args()
    try:
        runs = read_runs(args.runs)
        lines = (parameters(runs, args.revision, args.command) if args.parameters
                 else record(runs, args.scratch, args.revision, args.command))
    except MeasureError as error:
        print(f"model_curves: {error}", file=sys.stderr)
        return 1
    sys.stdout.write("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
