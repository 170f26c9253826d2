#!/usr/bin/env python3
"""Model bench: the transistors in both modes and in power-down, the fit, then the model's runs."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure import band, compression, noise, settling, twotone  # noqa: E402
from measure.cli import run  # noqa: E402
from measure.dft import Window, dbm  # noqa: E402
from measure.onetone import check_settled  # noqa: E402
from measure.sparam import BAND_FILE, WIDE_FILE, read_sweep  # noqa: E402
from measure.wrdata import MeasureError, read_real  # noqa: E402

BENCHES = ROOT / "benches"
MODEL_SOURCES = [ROOT / "model" / "lna_model.sv", ROOT / "model" / "lna_model_tb.sv"]
PARAMETER_FILE = "model_parameters.txt"

TONE_HZ = 2.44e9
COMPRESS_START_NS = 10.0
COMPRESS_WINDOW_NS = 25.0
TONE2_ARGS = ["--pin-dbm", "-30", "--start-ns", "10", "--window-ns", "50"]

# the model runs on the transistor transients' 5 ps grid; the mode steps at the lowest rate
SAMPLE_HZ = 200e9
LOWEST_SAMPLE_HZ = 50e9
TONE_SAMPLES = 7001
TONE2_SAMPLES = 12001
NOISE_SAMPLES = 800000
NOISE_SKIP = 2000
SEED = 1
R0_OHM = 50.0
BOLTZMANN = 1.380649e-23
T0_K = 290.0

# band edges of the model against S21, each with a window of whole cycles
BAND_TONES = ((2.0e9, 25.0), (2.9e9, 20.0))
SMALL_SIGNAL_DBM = -40.0

# the mode steps: hg toggles at 100 ns, each state then lasts this many of its time constants
STEP_START_S = 100e-9
HG_SPAN = 12
WAKE_SPAN = 14
STEP_WINDOW_S = 25e-9
STEP_GUARD_S = 5e-9

# the kit's limit on a thin-oxide device's gate-source voltage
VGS_LIMIT_V = 1.8

# the transient's small-signal gain must agree with S21, or its time step is too coarse
S21_TOLERANCE_DB = 0.1

# ngspice runs side by side, one thread each
WORKERS = 4

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

MODES = {"normal": (0, 1), "high": (1, 1), "off": (0, 0)}


class BenchError(MeasureError):
    """A run that failed or gave no trustworthy figure."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def mode_pin(name, default):
    """Level of a mode pin that signoff gives as name, 0 or 1."""
    text = os.environ.get(name)
    if text is None:
        return default
    try:
        level = float(text)
    except ValueError:
        level = None
    if level not in (0.0, 1.0):
        raise BenchError(f"{name} is {text!r}, it must be 0 or 1")
    return int(level)


def write_deck(source, folder, header, netlist, tail=(), name=None, powers=None):
    """The bench deck with the corner's header and netlist, its includes made absolute.

    The lines of tail go just before .end, where they override the deck's own .param lines.
    A sweep deck can be written under another name with only some of its powers.
    """
    lines = source.read_text(encoding="ascii").splitlines()
    body = []
    for line in lines[1:]:
        if powers is not None and line.split()[:2] == ["foreach", "below"]:
            line = "foreach below " + " ".join(powers)
        include = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if include and not os.path.isabs(include.group(1)):
            line = f".include {ROOT / include.group(1)}"
        body.append(line)
    if tail:
        ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
        if not ends:
            raise BenchError(f"{source.name}: no .end line")
        body[ends[-1]:ends[-1]] = list(tail)
    deck = folder / (name or source.name)
    deck.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n",
                    encoding="ascii")
    return deck


def ngspice(deck):
    folder = deck.parent
    log = folder / (deck.stem + ".log")
    with open(log, "w", encoding="utf-8") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    errors = [line for line in log.read_text(encoding="utf-8", errors="replace").splitlines()
              if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit code {result.returncode}"
        raise BenchError(f"ngspice {deck.name}: {detail}; see {log}")


def spice_number(text):
    """Value of a number such as 0.5u, with no unit after its scale letter."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise BenchError(f"{text!r} is not a plain SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def deck_parameters(deck, names):
    """Values of the named .param entries of a deck, the last of each name counting."""
    found = {}
    for line in deck.read_text(encoding="ascii").splitlines():
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for word in words[1:]:
            name, equals, value = word.partition("=")
            if not equals:
                raise BenchError(f"{deck.name}: .param entry {word!r} is not NAME=VALUE")
            found[name.lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck.name}: no .param for {', '.join(missing)}")
    return [spice_number(found[name]) for name in names]


def compression_points(deck):
    """Available powers (dBm) of the sweep, from the deck's foreach line."""
    for line in deck.read_text(encoding="ascii").splitlines():
        words = line.split()
        if words[:2] == ["foreach", "below"]:
            return [-float(word) for word in words[2:]], words[2:]
    raise BenchError(f"{deck.name}: no 'foreach below' line")


def measure_compression(folder, deck):
    """Gain of each point of the one-tone sweep, written as the sweep record."""
    powers, labels = compression_points(deck)
    rows = []
    for pin_dbm, label in zip(powers, labels):
        window = Window(str(folder / f"compress_{label}.txt"), COMPRESS_START_NS * 1e-9,
                        COMPRESS_WINDOW_NS * 1e-9)
        check_settled(window, TONE_HZ)
        rows.append((pin_dbm, dbm(window.amplitude(TONE_HZ)) - pin_dbm))
    record = folder / compression.SWEEP_FILE
    record.write_text("".join(f"{pin:.6f} {gain:.12f}\n" for pin, gain in rows), encoding="ascii")
    return record


def gate_source_limit_dbm(folder, deck):
    """Available input power at which M1's gate-source voltage first peaks at VGS_LIMIT_V.

    Returns the power, interpolated between sweep points, or None if the sweep stays below.
    """
    powers, labels = compression_points(deck)
    peaks = []
    for label in labels:
        time, value = read_real(str(folder / f"vgs_{label}.txt"))
        window = value[time >= COMPRESS_START_NS * 1e-9]
        if window.size == 0:
            raise BenchError(f"vgs_{label}.txt: no samples after {COMPRESS_START_NS:g} ns")
        peaks.append(float(np.max(np.abs(window))))
    over = [index for index, peak in enumerate(peaks) if peak >= VGS_LIMIT_V]
    if not over:
        return None, peaks[-1]
    upper = over[0]
    if upper == 0:
        raise BenchError(f"M1's gate-source voltage is {peaks[0]:.3f} V at the sweep's lowest power")
    share = (VGS_LIMIT_V - peaks[upper - 1]) / (peaks[upper] - peaks[upper - 1])
    return powers[upper - 1] + share * (powers[upper] - powers[upper - 1]), peaks[upper]


def s21_at(folder):
    """Frequencies and S21 of both sweeps of a sparam run, in frequency order."""
    _, wide_freq, _, wide_s21, _, _ = read_sweep(folder, WIDE_FILE)
    _, band_freq, _, band_s21, _, _ = read_sweep(folder, BAND_FILE)
    freq = np.concatenate([wide_freq, band_freq])
    s21 = np.concatenate([wide_s21, band_s21])
    freq, first = np.unique(freq, return_index=True)
    return freq, s21[first]


def compile_model(folder, name, parameters, sample_hz, clock_hz=None):
    """An Icarus image of the testbench with this set of the model."""
    image = folder / f"{name}.vvp"
    overrides = dict(parameters, SAMPLE_HZ=sample_hz, R0_OHM=R0_OHM, SEED=SEED)
    if clock_hz is not None:
        overrides["CLOCK_HZ"] = clock_hz
    command = ["iverilog", "-g2012", "-Wall", "-s", "lna_model_tb", "-o", str(image)]
    command += [f"-Plna_model_tb.{key}={float(value)!r}" if isinstance(value, float)
                else f"-Plna_model_tb.{key}={int(value)}" for key, value in overrides.items()]
    command += [str(path) for path in MODEL_SOURCES]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True, check=False)
    if compiled.returncode != 0 or compiled.stdout.strip() or compiled.stderr.strip():
        message = (compiled.stderr or compiled.stdout).strip().splitlines()
        raise BenchError(f"iverilog {name}: " + (message[0] if message else
                                                 f"exit code {compiled.returncode}"))
    return image


def run_model(image, name, **stimulus):
    """Run an image with the testbench's plusargs; returns the record."""
    record = image.parent / f"{name}.txt"
    plusargs = [f"+{key}={value!r}" if isinstance(value, float) else f"+{key}={value}"
                for key, value in stimulus.items()]
    ran = subprocess.run(["vvp", "-n", str(image), f"+record={record}", *plusargs],
                         cwd=image.parent, capture_output=True, text=True, check=False)
    unexpected = [line for line in ran.stdout.splitlines() + ran.stderr.splitlines()
                  if line.strip() and "$finish called" not in line]
    if ran.returncode != 0 or unexpected or not record.is_file():
        raise BenchError(f"vvp {name}: " + (unexpected[0] if unexpected else
                                            f"exit code {ran.returncode}"))
    return record


def tone_gain_db(record, pin_dbm, freq=TONE_HZ, window_ns=COMPRESS_WINDOW_NS):
    window = Window(str(record), COMPRESS_START_NS * 1e-9, window_ns * 1e-9)
    check_settled(window, freq)
    return dbm(window.amplitude(freq)) - pin_dbm


def model_set(fit, bands, nf_db, a1_off, taus):
    """Parameters of the model from the fits of both modes and of power-down."""
    parameters = {}
    for mode, suffix in (("normal", ""), ("high", "_HG")):
        result, shape = fit[mode], bands[mode]
        parameters.update({
            "A1" + suffix: result.a1, "A3" + suffix: result.a3,
            "LIMIT_V" + suffix: result.limit_v, "SMOOTH" + suffix: result.smooth,
            "NF_DB" + suffix: nf_db[mode],
            "F_IN_HZ" + suffix: shape.f_in_hz, "Q_IN" + suffix: shape.q_in,
            "F_TANK_HZ" + suffix: shape.f_tank_hz, "Q_TANK" + suffix: shape.q_tank,
        })
    parameters.update(A1_OFF=a1_off, TAU_HG_S=taus[0], TAU_WAKE_S=taus[1],
                      DELAY_S=(bands["normal"].delay_s + bands["high"].delay_s) / 2)
    return {key: float(value) for key, value in parameters.items()}


def noise_figure_db(record, a1, shape):
    """Noise figure of the model from its output with no input, over its own noise bandwidth."""
    _, output = read_real(str(record))
    if output.size <= 2 * NOISE_SKIP:
        raise BenchError(f"{record.name}: {output.size} samples, too few for the noise figure")
    variance = np.var(output[NOISE_SKIP:])
    bandwidth = shape.noise_bandwidth_hz(SAMPLE_HZ / 2)
    return 10 * math.log10(1 + variance / (a1 ** 2 * BOLTZMANN * T0_K * R0_OHM * bandwidth))


def mode_steps(image, taus, hg):
    """Gains of the model through a toggle of hg, power-down and wake-up, at the lowest rate.

    Returns the settled gains (row's mode, other mode, power-down, other mode after wake)
    and the model's own time constants, read where one time constant of each step has passed.
    """
    tau_hg, tau_wake = taus
    toggle = STEP_START_S
    off = toggle + HG_SPAN * tau_hg
    on = off + WAKE_SPAN * tau_wake
    end = on + WAKE_SPAN * tau_wake

    def sample(time):
        return int(round(time * LOWEST_SAMPLE_HZ))

    record = run_model(image, "model_steps", samples=sample(end), tones=1,
                       pin_dbm=SMALL_SIGNAL_DBM, hg=hg, en=1, hg_toggle=sample(toggle),
                       en_off=sample(off), en_on=sample(on))
    time, value = read_real(str(record))

    def amplitude(start):
        window = Window.from_samples(record.name, time, value, start, STEP_WINDOW_S)
        return window.amplitude(TONE_HZ)

    def settled(at):
        return amplitude(at - STEP_GUARD_S - STEP_WINDOW_S)

    levels = [settled(toggle), settled(off), settled(on), settled(end)]
    hg_share = (amplitude(toggle + tau_hg - STEP_WINDOW_S / 2) - levels[0]) / (levels[1] - levels[0])
    wake_share = (amplitude(on + tau_wake - STEP_WINDOW_S / 2) - levels[2]) / (levels[3] - levels[2])
    for share in (hg_share, wake_share):
        if not 0 < share < 1:
            raise BenchError(f"model_steps: a step is {share:.3f} of the way one time constant "
                             "after its edge")
    taus_model = (-tau_hg / math.log(1 - hg_share), -tau_wake / math.log(1 - wake_share))
    gains = [dbm(level) - SMALL_SIGNAL_DBM for level in levels]
    return gains, taus_model


def transistor_runs(folder, header, netlist, hg):
    """Every ngspice run of the bench, side by side; returns the folder of each mode."""
    jobs = [write_deck(BENCHES / "settle_tc.sp", folder, header, netlist)]
    folders = {}
    for mode, (mode_hg, mode_en) in MODES.items():
        place = folder / mode
        place.mkdir(exist_ok=True)
        folders[mode] = place
        tail = [f".param hg={mode_hg} en={mode_en}"]
        names = ["sparam"] if mode == "off" else ["sparam", "noise"]
        if mode != "off" and mode_hg == hg:
            names.append("tone2")
        jobs += [write_deck(BENCHES / f"{name}.sp", place, header, netlist, tail)
                 for name in names]

        # each sweep in two decks of alternate points, which take about as long
        if mode != "off":
            _, labels = compression_points(BENCHES / "compress.sp")
            jobs += [write_deck(BENCHES / "compress.sp", place, header, netlist, tail,
                                f"compress_{half}.sp", labels[start::2])
                     for half, start in (("even", 0), ("odd", 1))]

    # the sweeps first, as they take longest
    jobs.sort(key=lambda deck: not deck.stem.startswith("compress"))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for result in [pool.submit(ngspice, deck) for deck in jobs]:
            result.result()
    return folders


def bench():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    environment("SPICE_USERINIT_DIR")
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number") from None
    hg = mode_pin("SIGNOFF_HG", 0)
    if mode_pin("SIGNOFF_EN", 1) != 1:
        raise BenchError("the model bench runs with en high; it fits power-down in every run")
    row_mode, other_mode = ("high", "normal") if hg else ("normal", "high")

    folders = transistor_runs(folder, header, netlist, hg)

    # time constants of the mode pins
    steps = deck_parameters(BENCHES / "settle_tc.sp", ("en_at", "hg_at", "hg_back"))
    taus_us = dict(settling.mode_time_constants(folder, *steps, vdd))
    taus = (taus_us["tau_hg_us"] * 1e-6, taus_us["tau_wake_us"] * 1e-6)

    # fits of each mode
    sweeps, fits, bands, nf_db, s21 = {}, {}, {}, {}, {}
    for mode, place in folders.items():
        freq, s21[mode] = s21_at(place)
        if mode == "off":
            continue
        record = measure_compression(place, BENCHES / "compress.sp")
        sweeps[mode] = compression.read_sweep(str(record))
        fits[mode] = compression.fit_saturation(compression.fit(*sweeps[mode]), *sweeps[mode])
        small_db = sweeps[mode][1][0]
        s21_db = 20 * math.log10(abs(s21[mode][np.argmin(abs(freq - TONE_HZ))]))
        if abs(small_db - s21_db) > S21_TOLERANCE_DB:
            raise BenchError(f"{mode}: the one-tone gain at {SMALL_SIGNAL_DBM:g} dBm "
                             f"{small_db:.3f} dB differs from S21 {s21_db:.3f} dB by more than "
                             f"{S21_TOLERANCE_DB:g} dB")
        bands[mode] = band.fit(freq, s21[mode])
        nf_db[mode] = dict(noise.measure(["--dir", str(place)]))["nf_db"]
    a1_off = float(abs(s21["off"][np.argmin(abs(freq - TONE_HZ))]))
    parameters = model_set(fits, bands, nf_db, a1_off, taus)
    (folder / PARAMETER_FILE).write_text(
        "".join(f"{key} = {value!r}\n" for key, value in parameters.items()), encoding="ascii")

    # the model, noiseless for its tones as the transistor transients are
    quiet = dict(parameters, NF_DB=0.0, NF_DB_HG=0.0)
    tones = compile_model(folder, "model_tones", quiet, SAMPLE_HZ)
    powers, gains = sweeps[row_mode]
    if powers[0] != SMALL_SIGNAL_DBM:
        raise BenchError(f"the sweep starts at {powers[0]:g} dBm, not {SMALL_SIGNAL_DBM:g} dBm")
    model_gains = np.array([
        tone_gain_db(run_model(tones, "model_tone", samples=TONE_SAMPLES, tones=1,
                               pin_dbm=float(pin), hg=hg), pin)
        for pin in powers])
    span = compression.compressed_range(powers, gains)
    model_p1db = compression.input_compression_dbm(powers, model_gains)
    transistor_p1db = compression.input_compression_dbm(powers, gains)

    band_errors = []
    for tone_hz, window_ns in BAND_TONES:
        record = run_model(tones, "model_band", samples=TONE_SAMPLES, tones=1,
                           pin_dbm=SMALL_SIGNAL_DBM, f1_hz=tone_hz, hg=hg)
        model_db = tone_gain_db(record, SMALL_SIGNAL_DBM, tone_hz, window_ns)
        band_errors.append(model_db - 20 * math.log10(abs(s21[row_mode][np.argmin(abs(freq - tone_hz))])))

    tone2_record = run_model(tones, "model_tone2", samples=TONE2_SAMPLES, tones=2,
                             pin_dbm=-30.0, hg=hg)
    where = ["--dir", str(folder)]
    model_tone2 = dict(twotone.measure(where + ["--file", tone2_record.name] + TONE2_ARGS))
    transistor_iip3 = dict(twotone.measure(["--dir", str(folders[row_mode])] + TONE2_ARGS))["iip3_dbm"]

    noisy = compile_model(folder, "model_noise", parameters, SAMPLE_HZ)
    noise_record = run_model(noisy, "model_noise", samples=NOISE_SAMPLES, tones=0, hg=hg)
    model_nf_db = noise_figure_db(noise_record, fits[row_mode].a1, bands[row_mode])

    lowest = compile_model(folder, "model_steps", quiet, LOWEST_SAMPLE_HZ)
    step_gains, model_taus = mode_steps(lowest, taus, hg)
    off_db = 20 * math.log10(a1_off)
    references = [sweeps[row_mode][1][0], sweeps[other_mode][1][0], off_db,
                  sweeps[other_mode][1][0]]

    vgs_limit_dbm, vgs_peak = gate_source_limit_dbm(folders[row_mode], BENCHES / "compress.sp")
    group_delay = band.group_delay_s(freq, s21[row_mode])
    model_delay = band.group_delay_s(freq, bands[row_mode].response(freq))

    figures = [
        ("gain_db", model_gains[0]),
        ("gain_error_db", abs(model_gains[0] - gains[0])),
        ("compression_error_db", float(np.max(np.abs(model_gains[span] - gains[span])))),
        ("p1db_error_db", abs(model_p1db - transistor_p1db)),
        ("band_error_db", max(abs(error) for error in band_errors)),
        ("nf_error_db", abs(model_nf_db - nf_db[row_mode])),
        ("iip3_error_db", abs(model_tone2["iip3_dbm"] - transistor_iip3)),
        ("mode_error_db", max(abs(a - b) for a, b in zip(step_gains, references))),
        ("tau_error_pct", 100 * max(abs(model / set_ - 1) for model, set_ in zip(model_taus, taus))),
        ("transistor_gain_db", gains[0]),
        ("transistor_p1db_dbm", transistor_p1db),
        ("model_p1db_dbm", model_p1db),
        ("transistor_p1db_other_dbm", compression.input_compression_dbm(*sweeps[other_mode])),
        ("compression_points", span.stop),
        ("band_error_2g0_db", band_errors[0]),
        ("band_error_2g9_db", band_errors[1]),
        ("band_fit_error_db", bands[row_mode].error_db),
        ("group_delay_ns", group_delay * 1e9),
        ("model_group_delay_ns", model_delay * 1e9),
        ("transistor_iip3_dbm", transistor_iip3),
        ("model_iip3_dbm", model_tone2["iip3_dbm"]),
        ("nf_db", nf_db[row_mode]),
        ("model_nf_db", model_nf_db),
        ("model_gain_steps_db", step_gains[0]),
        ("model_gain_other_db", step_gains[1]),
        ("model_gain_off_db", step_gains[2]),
        ("model_gain_woken_db", step_gains[3]),
        ("gain_off_db", off_db),
        ("model_tau_hg_us", model_taus[0] * 1e6),
        ("model_tau_wake_us", model_taus[1] * 1e6),
        ("a5", fits[row_mode].a5),
        ("fit_points", fits[row_mode].points),
        ("fit_residual_db", fits[row_mode].residual_db),
        ("saturation_fit_error_db", fits[row_mode].saturation_error_db),
        ("tau_hg_us", taus_us["tau_hg_us"]),
        ("tau_wake_us", taus_us["tau_wake_us"]),
    ]
    if vgs_limit_dbm is None:
        figures.append(("vgs_peak_top_v", vgs_peak))
    else:
        figures.append(("vgs_limit_dbm", vgs_limit_dbm))
    return figures + [("set_" + key.lower(), value) for key, value in parameters.items()]


def measure_bench(argv=None):
    try:
        return bench()
    except OSError as error:
        raise BenchError(str(error)) from None


def main():
    return run("model bench", measure_bench)


if __name__ == "__main__":
    sys.exit(main())
