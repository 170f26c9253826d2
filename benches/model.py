#!/usr/bin/env python3
"""Model bench: the transistors at this corner and mode, the fit, then the model's own runs."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure import compression, noise, settling, sparam, twotone  # noqa: E402
from measure.cli import run  # noqa: E402
from measure.dft import Window, dbm  # noqa: E402
from measure.onetone import check_settled  # noqa: E402
from measure.wrdata import MeasureError, read_real  # noqa: E402

BENCHES = ROOT / "benches"
MODEL_SOURCES = [ROOT / "model" / "lna_model.sv", ROOT / "model" / "lna_model_tb.sv"]

TONE_HZ = 2.44e9
COMPRESS_START_NS = 10.0
COMPRESS_WINDOW_NS = 25.0
TONE2_ARGS = ["--pin-dbm", "-30", "--start-ns", "10", "--window-ns", "50"]

# the small-signal gain is taken at the sweep's lowest power, where a3 costs 0.001 dB
SMALL_SIGNAL_DBM = -40.0

# the model runs on the transistor transients' 5 ps grid, 60 ns like tone2
SAMPLE_HZ = 200e9
TONE2_SAMPLES = 12001
NOISE_SAMPLES = 200000
SEED = 1
R0_OHM = 50.0
BOLTZMANN = 1.380649e-23
T0_K = 290.0

# the transient's small-signal gain must agree with S21, or its time step is too coarse
S21_TOLERANCE_DB = 0.1

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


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


def write_deck(source, folder, header, netlist, tail=()):
    """The bench deck with the corner's header and netlist, its includes made absolute.

    The lines of tail go just before .end, where they override the deck's own .param lines.
    """
    lines = source.read_text(encoding="ascii").splitlines()
    body = []
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if include and not os.path.isabs(include.group(1)):
            line = f".include {ROOT / include.group(1)}"
        body.append(line)
    if tail:
        ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
        if not ends:
            raise BenchError(f"{source.name}: no .end line")
        body[ends[-1]:ends[-1]] = list(tail)
    deck = folder / source.name
    deck.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n",
                    encoding="ascii")
    return deck


def ngspice(deck, folder):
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


def figures_of(measure, argv):
    return dict(measure(argv))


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


def run_model(folder, name, parameters, tones, samples):
    """Compile the model with these parameters and run its testbench; returns the record."""
    image = folder / f"{name}.vvp"
    record = folder / f"{name}.txt"
    overrides = dict(parameters, TONES=tones, SAMPLES=samples, SAMPLE_HZ=SAMPLE_HZ,
                     R0_OHM=R0_OHM, SEED=SEED)
    command = ["iverilog", "-g2012", "-Wall", "-s", "lna_model_tb", "-o", str(image)]
    command += [f"-Plna_model_tb.{key}={float(value)!r}" if isinstance(value, float)
                else f"-Plna_model_tb.{key}={int(value)}" for key, value in overrides.items()]
    command += [str(path) for path in MODEL_SOURCES]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True, check=False)
    if compiled.returncode != 0 or compiled.stdout.strip() or compiled.stderr.strip():
        message = (compiled.stderr or compiled.stdout).strip().splitlines()
        raise BenchError(f"iverilog {name}: " + (message[0] if message else
                                                 f"exit code {compiled.returncode}"))

    ran = subprocess.run(["vvp", "-n", str(image), f"+record={record}"], cwd=folder,
                         capture_output=True, text=True, check=False)
    unexpected = [line for line in ran.stdout.splitlines() + ran.stderr.splitlines()
                  if line.strip() and "$finish called" not in line]
    if ran.returncode != 0 or unexpected or not record.is_file():
        raise BenchError(f"vvp {name}: " + (unexpected[0] if unexpected else
                                            f"exit code {ran.returncode}"))
    return record


def model_parameters(fit, nf_db, hg, en, tau_hg_s, tau_wake_s):
    """Parameters of a model run held in the mode of the pins hg and en.

    Only that mode is fitted, so both enabled sets are the fitted one, and the
    power-down feed-through is the fitted gain in power-down and 0 otherwise.
    """
    fitted = {"A1": fit.a1, "A3": fit.a3, "LIMIT_V": fit.limit_v, "NF_DB": nf_db}
    high_gain = {f"{key}_HG": value for key, value in fitted.items()}
    return dict(fitted, **high_gain, A1_OFF=0.0 if en else fit.a1, TAU_HG_S=tau_hg_s,
                TAU_WAKE_S=tau_wake_s, HG=hg, EN=en)


def model_gain_db(folder, parameters):
    """Small-signal gain of the model from a single tone."""
    record = run_model(folder, "model_gain", dict(parameters, PIN_DBM=SMALL_SIGNAL_DBM), 1,
                       TONE2_SAMPLES)
    window = Window(str(record), COMPRESS_START_NS * 1e-9, COMPRESS_WINDOW_NS * 1e-9)
    return dbm(window.amplitude(TONE_HZ)) - SMALL_SIGNAL_DBM


def model_noise_figure_db(record, a1):
    """Noise figure of the model from its output with no input."""
    _, output = read_real(str(record))
    excess = np.var(output) / a1 ** 2 / (BOLTZMANN * T0_K * R0_OHM * SAMPLE_HZ / 2)
    return 10 * math.log10(1 + excess)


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
    en = mode_pin("SIGNOFF_EN", 1)

    # time constants of the mode pins, from a deck that steps them itself
    settle = write_deck(BENCHES / "settle_tc.sp", folder, header, netlist)
    ngspice(settle, folder)
    steps = deck_parameters(BENCHES / "settle_tc.sp", ("en_at", "hg_at", "hg_back"))
    taus = dict(settling.mode_time_constants(folder, *steps, vdd))
    settle_figures = [(name, taus[name]) for name in ("tau_hg_us", "tau_wake_us")]
    tau_hg_s, tau_wake_s = (value * 1e-6 for _, value in settle_figures)

    # transistors in the row's mode, which the last .param sets
    mode = [f".param hg={hg} en={en}"]
    names = ("sparam", "noise", "compress", "tone2") if en else ("sparam", "compress")
    decks = {name: write_deck(BENCHES / f"{name}.sp", folder, header, netlist, mode)
             for name in names}
    for deck in decks.values():
        ngspice(deck, folder)
    where = ["--dir", str(folder)]
    s21_db = figures_of(sparam.measure, where)["s21_db"]

    record = measure_compression(folder, decks["compress"])
    fit = compression.fit(*compression.read_sweep(str(record)))
    small_signal_db = 20 * math.log10(fit.a1)
    if abs(small_signal_db - s21_db) > S21_TOLERANCE_DB:
        raise BenchError(
            f"the fitted small-signal gain {small_signal_db:.3f} dB differs from S21 "
            f"{s21_db:.3f} dB by more than {S21_TOLERANCE_DB:g} dB")

    # power-down is a linear feed-through, so its gain is all that the model takes from it
    if not en:
        parameters = model_parameters(fit, 0.0, hg, en, tau_hg_s, tau_wake_s)
        return [("gain_db", model_gain_db(folder, parameters)), ("a1", fit.a1),
                ("s21_db", s21_db), *settle_figures]

    nf_db = figures_of(noise.measure, where)["nf_db"]
    transistor_iip3 = figures_of(twotone.measure, where + TONE2_ARGS)["iip3_dbm"]

    # the model: its two-tone is noiseless like the transistor transient, its noise run has no tone
    parameters = model_parameters(fit, 0.0, hg, en, tau_hg_s, tau_wake_s)
    model_gain = model_gain_db(folder, parameters)
    tone2_record = run_model(folder, "model_tone2", parameters, 2, TONE2_SAMPLES)
    model = figures_of(twotone.measure, where + ["--file", tone2_record.name] + TONE2_ARGS)
    noise_record = run_model(folder, "model_noise",
                             model_parameters(fit, nf_db, hg, en, tau_hg_s, tau_wake_s), 0,
                             NOISE_SAMPLES)
    model_nf_db = model_noise_figure_db(noise_record, fit.a1)

    return [
        ("gain_db", model_gain),
        ("iip3_error_db", abs(model["iip3_dbm"] - transistor_iip3)),
        ("model_iip3_dbm", model["iip3_dbm"]),
        ("transistor_iip3_dbm", transistor_iip3),
        ("model_tone2_gain_db", model["gain_db"]),
        ("fit_iip3_dbm", fit.iip3_dbm()),
        ("a1", fit.a1),
        ("a3", fit.a3),
        ("a5", fit.a5),
        ("limit_v", fit.limit_v),
        ("fit_points", fit.points),
        ("fit_residual_db", fit.residual_db),
        ("s21_db", s21_db),
        ("nf_db", nf_db),
        ("model_nf_db", model_nf_db),
        *settle_figures,
    ]


def measure_bench(argv=None):
    try:
        return bench()
    except OSError as error:
        raise BenchError(str(error)) from None


def main():
    return run("model bench", measure_bench)


if __name__ == "__main__":
    sys.exit(main())
