#!/usr/bin/env python3
"""Model bench: the transistors at this corner, the fit, then the real-number model's own runs."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure import compression, noise, sparam, twotone  # noqa: E402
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


class BenchError(MeasureError):
    """A run that failed or gave no trustworthy figure."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def write_deck(source, folder, header, netlist):
    """The bench deck with the corner's header and netlist, its includes made absolute."""
    lines = source.read_text(encoding="ascii").splitlines()
    body = []
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if include and not os.path.isabs(include.group(1)):
            line = f".include {ROOT / include.group(1)}"
        body.append(line)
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

    # transistors
    decks = {name: write_deck(BENCHES / f"{name}.sp", folder, header, netlist)
             for name in ("sparam", "noise", "compress", "tone2")}
    for deck in decks.values():
        ngspice(deck, folder)
    where = ["--dir", str(folder)]
    s21_db = figures_of(sparam.measure, where)["s21_db"]
    nf_db = figures_of(noise.measure, where)["nf_db"]
    transistor_iip3 = figures_of(twotone.measure, where + TONE2_ARGS)["iip3_dbm"]

    record = measure_compression(folder, decks["compress"])
    fit = compression.fit(*compression.read_sweep(str(record)))
    small_signal_db = 20 * math.log10(fit.a1)
    if abs(small_signal_db - s21_db) > S21_TOLERANCE_DB:
        raise BenchError(
            f"the fitted small-signal gain {small_signal_db:.3f} dB differs from S21 "
            f"{s21_db:.3f} dB by more than {S21_TOLERANCE_DB:g} dB")

    # the model: its two-tone is noiseless like the transistor transient, its noise run has no tone
    parameters = {"A1": fit.a1, "A3": fit.a3, "LIMIT_V": fit.limit_v, "NF_DB": 0.0}
    gain_record = run_model(folder, "model_gain", dict(parameters, PIN_DBM=SMALL_SIGNAL_DBM), 1,
                            TONE2_SAMPLES)
    window = Window(str(gain_record), COMPRESS_START_NS * 1e-9, COMPRESS_WINDOW_NS * 1e-9)
    model_gain_db = dbm(window.amplitude(TONE_HZ)) - SMALL_SIGNAL_DBM
    tone2_record = run_model(folder, "model_tone2", parameters, 2, TONE2_SAMPLES)
    model = figures_of(twotone.measure, where + ["--file", tone2_record.name] + TONE2_ARGS)
    noise_record = run_model(folder, "model_noise", dict(parameters, NF_DB=nf_db), 0,
                             NOISE_SAMPLES)
    model_nf_db = model_noise_figure_db(noise_record, fit.a1)

    return [
        ("gain_db", model_gain_db),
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
