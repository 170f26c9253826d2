"""Writes runs/model_compression.md (`make model-compression`) or runs/model_slope.md
(`make model-slope`): long sweeps on the real-number model, fitted at each corner."""

import argparse
import importlib.util
import math
import time

import numpy as np

from records import Job, Record, RecordError, describe, failed_runs, start, table_head

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_cold", "ff_hot_rchigh")
PARAMETERS = ("a1", "a3", "limit_v", "gain_db", "model_iip3_dbm", "transistor_iip3_dbm")
TONE_HZ = 2.44e9

COMPRESSION_POWERS = np.arange(-40.0, 5.5, 1.0)
SHOWN_POWERS = (-40.0, -30.0, -20.0, -15.0, -10.0, -5.0, 0.0, 5.0)
SLOPE_POWERS = np.arange(-50.0, -19.0, 5.0)
SLOPE_FIT_HIGHEST = -20.0


def load_bench(record):
    """benches/model.py of the record's copy, for its model runner and constants."""
    spec = importlib.util.spec_from_file_location("model_bench", record.tree / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def model_parameters(fitted):
    """The fitted set held in normal mode, where the high-gain copy and time constants go unused."""
    normal = {"A1": fitted["a1"], "A3": fitted["a3"], "LIMIT_V": fitted["limit_v"], "NF_DB": 0.0}
    high_gain = {f"{key}_HG": value for key, value in normal.items()}
    return dict(normal, **high_gain, A1_OFF=0.0, TAU_HG_S=0.0, TAU_WAKE_S=0.0)


def one_tone_gain_db(bench, measures, folder, parameters, pin_dbm):
    record = bench.run_model(folder, "tone", dict(parameters, PIN_DBM=pin_dbm, F1_HZ=TONE_HZ), 1,
                             bench.TONE2_SAMPLES)
    window = measures.Window(str(record), 10e-9, 25e-9)
    return measures.dbm(window.amplitude(TONE_HZ)) - pin_dbm


def crossing(powers, compression, depth=-1.0):
    """Input power where the compression first reaches depth, by linear interpolation; None if never."""
    for index in range(1, len(powers)):
        if compression[index] <= depth < compression[index - 1]:
            share = (depth - compression[index - 1]) / (compression[index] - compression[index - 1])
            return powers[index - 1] + share * (powers[index] - powers[index - 1])
    return None


def fitted_runs(record):
    results = record.simulate_all([Job("model", name) for name in CORNERS])
    fitted = {}
    failures = []
    for name, result in zip(CORNERS, results):
        try:
            if isinstance(result, RecordError):
                raise result
            fitted[name] = (result, result.full_precision(name, list(PARAMETERS)))
        except RecordError as error:
            failures.append(str(error))
    return fitted, failures


def compression_record(record):
    bench = load_bench(record)
    from measure import compression as fitting
    from measure import dft

    fitted, failures = fitted_runs(record)
    summary = []
    curves = {}
    for name in CORNERS:
        if name not in fitted:
            summary.append(f"| {name} | " + " | ".join(["failed"] * 7) + " |")
            continue
        result, figures = fitted[name]
        folder = record.folder / "model" / name
        folder.mkdir(parents=True, exist_ok=True)
        parameters = model_parameters(figures)
        try:
            model = np.array([one_tone_gain_db(bench, dft, folder, parameters, pin)
                              for pin in COMPRESSION_POWERS])
            sweep = result.out / "spec" / "model" / name / fitting.SWEEP_FILE
            powers, transistor = fitting.read_sweep(str(sweep))
        except (bench.BenchError, bench.MeasureError) as error:
            failures.append(f"model {name}: {error}")
            summary.append(f"| {name} | " + " | ".join(["failed"] * 7) + " |")
            continue
        curves[name] = model
        np.savetxt(folder / "curve.csv", np.column_stack([COMPRESSION_POWERS, model]),
                   delimiter=",", header="pin_dbm,model_gain_db", comments="")
        np.savetxt(folder / "transistor.csv", np.column_stack([powers, transistor]),
                   delimiter=",", header="pin_dbm,transistor_gain_db", comments="")

        model_compression = model - model[0]
        transistor_compression = transistor - transistor[0]
        model_p1db = crossing(COMPRESSION_POWERS, model_compression)
        transistor_p1db = crossing(powers, transistor_compression)
        top = powers[-1]
        model_at_top = np.interp(top, COMPRESSION_POWERS, model_compression)
        summary.append(
            f"| {name} ({describe(record.corner(name))}) | {model[0]:.2f} | "
            + (f"{model_p1db:.2f}" if model_p1db is not None else "not reached") + " | "
            + (f"{transistor_p1db:.2f}" if transistor_p1db is not None
               else f"not reached by {top:g}") + " | "
            + f"{model_at_top:.2f} | {transistor_compression[-1]:.2f} | "
            + f"{model_at_top - transistor_compression[-1]:+.2f} | "
            + f"{model[-1] + COMPRESSION_POWERS[-1]:.2f} |")

    shown = [f"| {pin:g} | " + " | ".join(
        f"{curves[name][np.argmin(abs(COMPRESSION_POWERS - pin))]:.2f}" if name in curves
        else "failed" for name in CORNERS) + " |" for pin in SHOWN_POWERS]

    lines = [
        "# Gain compression of the model against the transistors",
        "",
        f"The model bench was run at the five corners on {record.source}. {record.drawn()} "
        "Each corner's fitted a1, a3 and soft limit were then given to model/lna_model.sv, "
        f"whose one-tone gain was taken from {COMPRESSION_POWERS[0]:g} to "
        f"{COMPRESSION_POWERS[-1]:g} dBm in 1 dB steps (Icarus, the DFT of the tone2 bench "
        "on a 25 ns window, the model's noise off). The transistor column is the model "
        "bench's own one-tone sweep of the extracted core, whose last point is the one point "
        "compared beyond 1 dB. P1dB is the available input power where the gain has fallen "
        "1 dB below its value at the lowest power, interpolated between sweep points.",
        "",
        *table_head(["Corner", "Model gain (dB)", "Model P1dB (dBm)", "Transistor P1dB (dBm)",
                     "Model compression at the last point (dB)",
                     "Transistor compression there (dB)", "Difference (dB)",
                     f"Model output at {COMPRESSION_POWERS[-1]:g} dBm in (dBm)"]),
        *summary,
        "",
        "## Model gain against input power",
        "",
        *table_head(["Input (dBm)"] + [f"{name} (dB)" for name in CORNERS]),
        *shown,
        "",
    ] + failed_runs(failures)
    record.write("model_curves.py", "model-compression", lines)
    return failures


def slope_record(record):
    bench = load_bench(record)
    from measure import twotone

    fitted, failures = fitted_runs(record)
    rows = []
    points = {}
    for name in CORNERS:
        if name not in fitted:
            rows.append(f"| {name} | failed | failed | failed |")
            continue
        _, figures = fitted[name]
        folder = record.folder / "model" / name
        folder.mkdir(parents=True, exist_ok=True)
        parameters = model_parameters(figures)
        table = []
        try:
            for pin in SLOPE_POWERS:
                tone2 = bench.run_model(folder, "tone2", dict(parameters, PIN_DBM=pin), 2,
                                        bench.TONE2_SAMPLES)
                measured = dict(twotone.measure(
                    ["--dir", str(folder), "--file", tone2.name, "--pin-dbm", f"{pin:g}"]
                    + bench.TONE2_ARGS[2:]))
                tone_out = pin + measured["gain_db"]
                im3_out = tone_out - 2 * (measured["iip3_dbm"] - pin)
                table.append((pin, tone_out, im3_out))
        except (bench.BenchError, bench.MeasureError) as error:
            failures.append(f"model {name}: {error}")
            rows.append(f"| {name} | failed | failed | failed |")
            continue
        table = np.array(table)
        points[name] = table
        np.savetxt(folder / "slope.csv", table, delimiter=",",
                   header="pin_dbm,tone_out_dbm,im3_out_dbm", comments="")
        low = table[:, 0] <= SLOPE_FIT_HIGHEST
        tone_slope = np.polyfit(table[low, 0], table[low, 1], 1)[0]
        im3_slope = np.polyfit(table[low, 0], table[low, 2], 1)[0]
        rows.append(f"| {name} ({describe(record.corner(name))}) | {tone_slope:.3f} | "
                    f"{im3_slope:.3f} | {figures['model_iip3_dbm']:.2f} |")

    detail = []
    if "tt" in points:
        detail = ["## Points at tt", "",
                  *table_head(["Input per tone (dBm)", "Tone out (dBm)", "IM3 out (dBm)",
                               "Tone less IM3 (dB)"])]
        detail += [f"| {pin:g} | {tone:.2f} | {im3:.2f} | {tone - im3:.2f} |"
                   for pin, tone, im3 in points["tt"]]
        detail.append("")

    lines = [
        "# Two-tone slopes of the model",
        "",
        f"The model bench was run at the five corners on {record.source}. {record.drawn()} "
        "Each corner's fitted model then ran a two-tone test in Icarus at 2.440 and 2.460 GHz "
        f"with {SLOPE_POWERS[0]:g} to {SLOPE_POWERS[-1]:g} dBm per tone in 5 dB steps, "
        "measured by the DFT of the tone2 bench (the worse IM3 side, the model's noise off). "
        f"The slopes are straight-line fits of output power against input power up to "
        f"{SLOPE_FIT_HIGHEST:g} dBm per tone. A cubic gives 1 for the tones and 3 for the "
        "third-order products. The sweep stops at -20 dBm per tone because above it the "
        "two tones together drive the cubic past its turning point at some corners, and the "
        "higher-order products then fail the DFT's settling check.",
        "",
        *table_head(["Corner", "Tone slope (dB/dB)", "IM3 slope (dB/dB)",
                     "Model IIP3 at -30 dBm (dBm)"]),
        *rows,
        "",
        *detail,
    ] + failed_runs(failures)
    record.write("model_curves.py", "model-slope", lines)
    return failures


def main():
    parser = argparse.ArgumentParser(prog="model_curves")
    parser.add_argument("record", choices=("compression", "slope"))
    args = parser.parse_args()
    started = time.monotonic()
    if args.record == "compression":
        record = Record("model_compression")
        failures = compression_record(record)
    else:
        record = Record("model_slope")
        failures = slope_record(record)
    print(f"runs/{record.name}.md: {len(CORNERS)} corners, {len(failures)} failed runs, "
          f"{time.monotonic() - started:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    start(main, "model_curves")
