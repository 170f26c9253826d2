"""Writes the PNG plots of the datasheet into doc/plots/ (`make plots`) from signoff sim runs."""

import argparse
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.dft import LOAD_OHM, Window, dbm  # noqa: E402
from measure.noise import NOISE_FILE, noise_figure_db  # noqa: E402
from measure.sparam import (BAND_FILE, BAND_HIGH_HZ, BAND_LOW_HZ, CENTER_HZ,  # noqa: E402
                            FREQ_TOLERANCE_HZ, WIDE_FILE, stability)
from measure.twotone import RECORD_FILE  # noqa: E402
from measure.wrdata import (MeasureError, read_complex, read_real, read_table,  # noqa: E402
                            require_increasing, row_at)

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_cold", "ff_hot_rchigh")
COLORS = dict(zip(CORNERS, ("tab:blue", "tab:orange", "tab:red", "tab:green", "tab:purple")))
OUTPUT = ROOT / "doc" / "plots"
SIZE = (6.4, 4.0)
DPI = 100

# tone2 bench, as its post-processing reads it
TONE2_CORNER = "ss_cold"
TONE2_START = 10e-9
TONE2_WINDOW = 50e-9
TONES_HZ = (2.44e9, 2.46e9)
SPECTRUM_FLOOR_DBM = -160.0

# linear part of the stability axis around mu = 1
STABILITY_LINEAR = 1e-6

TRIMS = ("tank_code", "bias_code")
CODES = tuple(range(8))

# the records whose runs are drawn too
BUILD = ROOT / "build" / "records"
COMPRESSION = ROOT / "build" / "model_curves"
MODEL_RUNS = BUILD / "model"
TRIM_RUNS = BUILD / "trim-sweep"
IMPEDANCE = BUILD / "supply-impedance" / "supply_impedance"


class RecordError(Exception):
    pass


# readers
def run_folder(runs, bench, corner, settings=None, target="plots"):
    """The folder of one point of a signoff sim run, which signoff names after the point,
    such as tt_hg_0.0_tank_code_3.0 for the place "tt hg=0.0 tank_code=3.0"."""
    parts = [corner] + [f"{key}_{float(value)!r}" for key, value in sorted((settings or {}).items())]
    folder = runs / "spec" / bench / "_".join(parts)
    if not folder.is_dir():
        raise RecordError(f"{folder} is missing, run `make {target}` first")
    return folder


def measured(reader, *args):
    """A reader of the measure package, its MeasureError turned into a RecordError."""
    try:
        return reader(*args)
    except MeasureError as error:
        raise RecordError(str(error)) from None


def sparameters(path):
    """Frequency and S11, S21, S12, S22 of one sp sweep."""
    freq, values = measured(read_complex, str(path), 4)
    measured(require_increasing, str(path), freq)
    return freq, values


def csv_columns(path, header, target):
    """The columns of a CSV with one header line, which must read exactly header."""
    try:
        with open(path) as handle:
            first = handle.readline().strip()
            table = np.loadtxt(handle, delimiter=",", ndmin=2)
    except FileNotFoundError:
        raise RecordError(f"{path} is missing, run `make {target}` first") from None
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: cannot read ({error})") from None
    if first != header:
        raise RecordError(f"{path}: header {first!r}, expected {header!r}")
    if table.shape[0] < 2 or table.shape[1] != header.count(",") + 1:
        raise RecordError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: value out of range")
    return table.T


def s21_center_db(path):
    freq, values = sparameters(path)
    row = measured(row_at, str(path), freq, CENTER_HZ, FREQ_TOLERANCE_HZ, "2.44 GHz (within 1 kHz)")
    return 20 * np.log10(abs(values[1][row]))


# drawing
def figure(columns=1, **options):
    plot, axes = plt.subplots(1, columns, figsize=SIZE, dpi=DPI, squeeze=False, **options)
    for ax in axes.flat:
        ax.grid(True, color="0.85", linewidth=0.6)
        ax.tick_params(labelsize=8)
    return plot, list(axes.flat)


def mark_band(ax):
    ax.axvspan(BAND_LOW_HZ / 1e9, BAND_HIGH_HZ / 1e9, color="0.88", zorder=0)


def corner_legend(ax, **options):
    handles = [Line2D([], [], color=COLORS[corner], label=corner) for corner in CORNERS]
    return ax.legend(handles=handles, fontsize=7, title="Corner", title_fontsize=7, **options)


def save(plot, name):
    OUTPUT.mkdir(parents=True, exist_ok=True)
    path = OUTPUT / f"{name}.png"
    plot.tight_layout()
    plot.savefig(path, dpi=DPI)
    plt.close(plot)
    return path


# plots
def sparam_plot(runs):
    plot, (gain, match) = figure(2)
    for corner in CORNERS:
        freq, (s11, s21, _, s22) = sparameters(run_folder(runs / "sparam", "sparam", corner) / WIDE_FILE)
        shown = (freq >= 1e9) & (freq <= 4e9)
        ghz = freq[shown] / 1e9
        color = COLORS[corner]
        gain.plot(ghz, 20 * np.log10(abs(s21[shown])), color=color, linewidth=1)
        match.plot(ghz, 20 * np.log10(abs(s11[shown])), color=color, linewidth=1)
        match.plot(ghz, 20 * np.log10(abs(s22[shown])), color=color, linewidth=1, linestyle="--")

    for ax in (gain, match):
        mark_band(ax)
        ax.set_xlim(1, 4)
        ax.set_xlabel("Frequency (GHz)", fontsize=9)
    gain.set_ylabel("|S21| (dB)", fontsize=9)
    match.set_ylabel("|S11|, |S22| (dB)", fontsize=9)
    corner_legend(gain, loc="lower center")
    styles = [Line2D([], [], color="0.3", label="S11"),
              Line2D([], [], color="0.3", linestyle="--", label="S22")]
    match.legend(handles=styles, fontsize=7, loc="lower right")
    return save(plot, "sparam")


def noise_plot(runs):
    plot, (ax,) = figure()
    for corner in CORNERS:
        path = run_folder(runs / "noise", "noise", corner) / NOISE_FILE
        freq, inoise = measured(read_real, str(path))
        measured(require_increasing, str(path), freq)
        if np.any(inoise < 0):
            raise RecordError(f"{path}: negative noise density")
        nf = [noise_figure_db(value) for value in inoise]
        ax.plot(freq / 1e9, nf, color=COLORS[corner], linewidth=1)

    mark_band(ax)
    ax.set_xlim(freq[0] / 1e9, freq[-1] / 1e9)
    ax.set_xlabel("Frequency (GHz)", fontsize=9)
    ax.set_ylabel("Noise figure (dB)", fontsize=9)
    corner_legend(ax, loc="upper center", ncol=5)
    return save(plot, "noise")


def stability_plot(runs):
    # mu stays within a few ppm of 1 away from the band, which a linear axis
    # can't resolve, so the margin mu - 1 is drawn on a symmetric log axis.
    plot, axes = figure(2, sharey=True)
    lowest = np.inf
    for corner in CORNERS:
        folder = run_folder(runs / "sparam", "sparam", corner)
        wide_freq, wide = sparameters(folder / WIDE_FILE)
        band_freq, band = sparameters(folder / BAND_FILE)
        freq = np.concatenate([wide_freq, band_freq])
        order = np.argsort(freq, kind="stable")
        figures = stability(*(np.concatenate([wide[index], band[index]])[order]
                              for index in range(4)))
        for ax, value in zip(axes, (figures.mu, figures.mu_prime)):
            ax.plot(freq[order], value - 1, color=COLORS[corner], linewidth=1)
            lowest = min(lowest, float(np.min(value - 1)))

    for ax, name in zip(axes, ("mu", "mu'")):
        ax.set_yscale("symlog", linthresh=STABILITY_LINEAR)
        ax.axhline(0, color="black", linewidth=0.8)
        ax.text(1.2e7, 0, f"{name} = 1", fontsize=7, va="bottom")
        ax.set_xscale("log")
        ax.set_xlim(1e7, 2e10)
        ax.set_xlabel("Frequency (Hz)", fontsize=9)
        ax.set_title(f"{name} (Edwards-Sinsky)", fontsize=9)
    axes[0].set_ylabel("Stability factor less 1", fontsize=9)
    axes[0].set_ylim(min(0.0, 2 * lowest), None)
    corner_legend(axes[1], loc="upper left")
    return save(plot, "stability")


def twotone_plot(runs):
    path = run_folder(runs / "tone2", "tone2", TONE2_CORNER) / RECORD_FILE
    window = measured(Window, str(path), TONE2_START, TONE2_WINDOW)

    # The tones and IM3 lie on bins of the 50 ns window (20 MHz apart), so a
    # rectangular window reads them without leakage.
    amplitude = 2 * np.abs(np.fft.rfft(window.samples)) / window.count
    freq = np.fft.rfftfreq(window.count, window.step)
    power = 10 * np.log10(np.maximum(amplitude ** 2 / (2 * LOAD_OHM) / 1e-3, 1e-30))
    power = np.maximum(power, SPECTRUM_FLOOR_DBM)
    shown = (freq > 2.299e9) & (freq < 2.601e9)

    plot, (ax,) = figure()
    ax.vlines(freq[shown] / 1e9, SPECTRUM_FLOOR_DBM, power[shown], color="tab:blue", linewidth=1.2)
    ax.plot(freq[shown] / 1e9, power[shown], "o", color="tab:blue", markersize=3)

    low, high = TONES_HZ
    lines = [(low, "tone"), (high, "tone"), (2 * low - high, "IM3"), (2 * high - low, "IM3")]
    for line, label in lines:
        level = measured(dbm, measured(window.amplitude, line))
        side = -1 if line < (low + high) / 2 else 1
        ax.annotate(f"{label}\n{line / 1e9:.2f} GHz\n{level:.1f} dBm", (line / 1e9, level),
                    xytext=(6 * side, 4), textcoords="offset points",
                    ha="right" if side < 0 else "left", va="bottom", fontsize=7)

    ax.set_xlim(2.29, 2.61)
    ax.set_ylim(SPECTRUM_FLOOR_DBM, 20)
    ax.set_xlabel("Frequency (GHz)", fontsize=9)
    ax.set_ylabel("Output power into 50 ohm (dBm)", fontsize=9)
    ax.legend(handles=[Line2D([], [], color="tab:blue", marker="o", markersize=3,
                              label=TONE2_CORNER)],
              fontsize=7, title="Corner", title_fontsize=7, loc="upper right")
    ax.set_title("-30 dBm available per tone, 50 ns window from 10 ns", fontsize=9)
    return save(plot, "twotone")


def compression_plot(runs):
    curves = {}
    for corner in CORNERS:
        model = csv_columns(COMPRESSION / corner / "curve_normal.csv", "pin_dbm,model_gain_db",
                            "model-curves")
        sweep = run_folder(MODEL_RUNS, "model", corner, {"hg": 0}, "model-curves")
        powers, gains = measured(read_table, str(sweep / "normal" / "compression.txt"), 2).T
        curves[corner] = (model, (powers, gains))

    plot, (ax,) = figure()
    for corner, (model, transistor) in curves.items():
        ax.plot(*model, color=COLORS[corner], linewidth=1)
        ax.plot(*transistor, "o", color=COLORS[corner], markersize=4, markerfacecolor="none")

    ax.set_xlabel("Available input power (dBm)", fontsize=9)
    ax.set_ylabel("Gain (dB)", fontsize=9)
    first = corner_legend(ax, loc="lower left")
    ax.add_artist(first)
    kinds = [Line2D([], [], color="0.3", label="model"),
             Line2D([], [], color="0.3", marker="o", markerfacecolor="none", linestyle="none",
                    label="transistors")]
    ax.legend(handles=kinds, fontsize=7, loc="lower center")
    return save(plot, "compression")


def trim_plot(runs):
    gains = {(corner, trim): [s21_center_db(run_folder(TRIM_RUNS / f"sparam_{trim}", "sparam", corner,
                                                       {"hg": 0, trim: code}, "trim-sweep")
                                            / BAND_FILE)
                              for code in CODES]
             for trim in TRIMS for corner in CORNERS}

    plot, axes = figure(2, sharey=True)
    for ax, trim in zip(axes, TRIMS):
        for corner in CORNERS:
            ax.plot(CODES, gains[corner, trim], "o-", color=COLORS[corner], linewidth=1,
                    markersize=3)
        other = "bias_code" if trim == "tank_code" else "tank_code"
        ax.set_xticks(CODES)
        ax.set_xlabel(f"{trim} ({other} 4)", fontsize=9)
    axes[0].set_ylabel("|S21| at 2.44 GHz (dB)", fontsize=9)
    corner_legend(axes[1], loc="lower right")
    return save(plot, "trim")


def supply_impedance_plot(runs):
    plot, (ax,) = figure()
    for corner in CORNERS:
        path = run_folder(IMPEDANCE, "supply_impedance", corner, target="supply-impedance")
        path = str(path / "supply_impedance.txt")
        freq, impedance = measured(read_real, path)
        measured(require_increasing, path, freq)
        ax.plot(freq, impedance, color=COLORS[corner], linewidth=1)

    ax.axvline(CENTER_HZ, color="0.5", linewidth=0.8, linestyle=":")
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.set_xlabel("Frequency (Hz)", fontsize=9)
    ax.set_ylabel("|Z| between vdd and vss (ohm)", fontsize=9)
    corner_legend(ax, loc="upper left")
    return save(plot, "supply_impedance")


# the records' plots first, so that a missing record is reported early
PLOTS = {
    "compression": compression_plot,
    "trim": trim_plot,
    "supply_impedance": supply_impedance_plot,
    "sparam": sparam_plot,
    "stability": stability_plot,
    "noise": noise_plot,
    "twotone": twotone_plot,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots")
    parser.add_argument("runs", type=Path, help="folder of the sparam, noise and tone2 runs")
    parser.add_argument("--only", help="comma-separated plots, of " + ", ".join(PLOTS))
    args = parser.parse_args(argv)
    names = list(PLOTS)
    if args.only:
        asked = args.only.split(",")
        unknown = [name for name in asked if name not in PLOTS]
        if unknown:
            raise RecordError(f"no plot named {', '.join(unknown)} (plots: {', '.join(PLOTS)})")
        names = [name for name in PLOTS if name in asked]

    started = time.monotonic()
    failed = []
    for name in names:
        try:
            path = PLOTS[name](args.runs)
        except RecordError as error:
            failed.append(name)
            sys.stderr.write(f"plots: error: {name}.png: {error}\n")
            continue
        print(f"{path.relative_to(ROOT)}: {path.stat().st_size / 1024:.0f} kB")

    print(f"{len(names) - len(failed)} of {len(names)} plots written, "
          f"{time.monotonic() - started:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        sys.stderr.write(f"plots: error: {error}\n")
        sys.exit(1)
