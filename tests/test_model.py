import importlib.util
import math
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from measure import compression, twotone
from measure.dft import Window, dbm
from measure.wrdata import read_real

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

A1 = 4.7
A3 = -190.0
A1_HG = 8.0
A1_OFF = 0.05
TAU_HG_S = 20e-9
TAU_WAKE_S = 30e-9
MODES = {"A1_HG": A1_HG, "A3_HG": -300.0, "LIMIT_V_HG": 0.0, "NF_DB_HG": 0.0, "A1_OFF": A1_OFF,
         "TAU_HG_S": TAU_HG_S, "TAU_WAKE_S": TAU_WAKE_S}
CUBIC = {"A1": A1, "A3": A3, "LIMIT_V": 0.0, "NF_DB": 0.0, **MODES}
TONE2 = ["--start-ns", "10", "--window-ns", "50"]


def iip3_dbm(a1, a3):
    return 10 * math.log10(4 / 3 * abs(a1 / a3) / 100 / 1e-3)


def rapp_gain_db(a1, limit, amplitude):
    """Describing function of a1 x / (1 + (a1 x / L)^4)^(1/4), by quadrature."""
    phase = (np.arange(20000) + 0.5) / 20000 * 2 * np.pi
    linear = a1 * amplitude * np.sin(phase)
    output = linear / (1 + (linear / limit) ** 4) ** 0.25
    return 20 * math.log10(2 * np.mean(output * np.sin(phase)) / amplitude)


def one_tone_gain_db(folder, name, parameters, pin_dbm):
    record = bench.run_model(folder, name, dict(parameters, PIN_DBM=pin_dbm), 1, 12001)
    window = Window(str(record), 10e-9, 25e-9)
    return dbm(window.amplitude(2.44e9)) - pin_dbm


def test_compiles_without_warnings(tmp_path):
    command = ["iverilog", "-g2012", "-Wall", "-s", "lna_model_tb", "-o", str(tmp_path / "m.vvp")]
    command += [f"-Plna_model_tb.{key}={value}" for key, value in CUBIC.items()]
    compiled = subprocess.run(command + [str(path) for path in bench.MODEL_SOURCES],
                              capture_output=True, text=True, check=False)
    assert compiled.returncode == 0
    assert compiled.stdout == "" and compiled.stderr == ""


def test_missing_parameter_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="iverilog"):
        bench.run_model(tmp_path, "nogain", {"A3": A3, "LIMIT_V": 0.0, "NF_DB": 0.0}, 2, 101)


def test_two_tone_of_a_known_cubic(tmp_path):
    record = bench.run_model(tmp_path, "tone2", dict(CUBIC, PIN_DBM=-40.0), 2, 12001)
    figures = dict(twotone.measure(["--dir", str(tmp_path), "--file", record.name,
                                    "--pin-dbm", "-40"] + TONE2))
    assert iip3_dbm(A1, A3) == pytest.approx(-4.817, abs=0.001)
    assert figures["iip3_dbm"] == pytest.approx(iip3_dbm(A1, A3), abs=0.05)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(A1), abs=0.05)


def test_sign_of_a3(tmp_path):
    small = 20 * math.log10(A1)
    compressing = one_tone_gain_db(tmp_path, "down", CUBIC, -20.0)
    expanding = one_tone_gain_db(tmp_path, "up", dict(CUBIC, A3=-A3), -20.0)
    # at -20 dBm A^2 is 1e-3 V^2, so 3/4 a3 A^2 is 3.03% of a1
    assert compressing == pytest.approx(small + 20 * math.log10(1 - 0.0303), abs=0.01)
    assert expanding == pytest.approx(small + 20 * math.log10(1 + 0.0303), abs=0.01)


def test_cubic_held_at_its_turning_point(tmp_path):
    record = bench.run_model(tmp_path, "held", dict(CUBIC, PIN_DBM=10.0), 1, 2001)
    _, output = read_real(str(record))
    turn = math.sqrt(-A1 / (3 * A3))
    assert np.max(np.abs(output)) == pytest.approx(2 / 3 * A1 * turn, rel=1e-6)


def test_soft_limit(tmp_path):
    parameters = dict(CUBIC, A3=0.0, LIMIT_V=0.5)
    record = bench.run_model(tmp_path, "limit", dict(parameters, PIN_DBM=20.0), 1, 2001)
    _, output = read_real(str(record))
    assert 0.49 < np.max(np.abs(output)) < 0.5
    # at -10 dBm the linear part peaks at 0.47 V, near the limit
    gain = one_tone_gain_db(tmp_path, "limited", parameters, -10.0)
    assert gain == pytest.approx(rapp_gain_db(A1, 0.5, 0.1), abs=0.01)
    assert gain < 20 * math.log10(A1) - 0.5


@pytest.mark.parametrize("nf_db", [1.0, 3.0])
def test_noise_figure(tmp_path, nf_db):
    record = bench.run_model(tmp_path, "noise", dict(CUBIC, NF_DB=nf_db), 0, 100000)
    assert bench.model_noise_figure_db(record, A1) == pytest.approx(nf_db, abs=0.05)


@pytest.mark.parametrize("nf_db", [1.0, 3.0])
def test_noise_figure_at_high_gain(tmp_path, nf_db):
    parameters = dict(CUBIC, NF_DB=4.0 - nf_db, NF_DB_HG=nf_db, HG=1)
    record = bench.run_model(tmp_path, "noise", parameters, 0, 100000)
    assert bench.model_noise_figure_db(record, A1_HG) == pytest.approx(nf_db, abs=0.05)


@pytest.mark.parametrize("hg, en, gain", [(0, 1, A1), (1, 1, A1_HG), (0, 0, A1_OFF),
                                          (1, 0, A1_OFF)])
def test_gain_of_each_mode(tmp_path, hg, en, gain):
    parameters = dict(CUBIC, HG=hg, EN=en)
    measured = one_tone_gain_db(tmp_path, "mode", parameters, -40.0)
    assert measured == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_power_down_without_feed_through(tmp_path):
    parameters = dict(CUBIC, A1_OFF=0.0, NF_DB=3.0, EN=0, PIN_DBM=-20.0)
    _, output = read_real(str(bench.run_model(tmp_path, "off", parameters, 1, 2001)))
    assert np.max(np.abs(output)) == 0.0


@pytest.mark.parametrize("name", sorted(MODES))
def test_missing_mode_parameter_fails(tmp_path, name):
    parameters = {key: value for key, value in CUBIC.items() if key != name}
    with pytest.raises(bench.BenchError, match="iverilog"):
        bench.run_model(tmp_path, "nomode", parameters, 1, 101)


def test_mode_pin_out_of_range_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="vvp"):
        bench.run_model(tmp_path, "badpin", dict(CUBIC, HG=2), 1, 101)


# A linear model is stepped at sample 1000 (5 ns) and read 1 and 3 time constants later,
# where 1/e and 1/e^3 of the change remain.
STEP_AT = 1000


def gain_after_step(folder, pin, start, tau):
    toggle = {"hg": "HG_TOGGLE_AT", "en": "EN_TOGGLE_AT"}[pin]
    parameters = dict(CUBIC, A3=0.0, A3_HG=0.0, PIN_DBM=-20.0, **start, **{toggle: STEP_AT})
    samples = STEP_AT + round(3.2 * tau * 200e9)
    time, output = read_real(str(bench.run_model(folder, "step", parameters, 1, samples)))
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (-2))
    incident = amplitude * np.sin(2 * np.pi * 2.44e9 * time)

    # instantaneous gain at the samples nearest each time whose input is not near zero
    def gain_at(delay):
        near = np.flatnonzero((np.abs(time - time[STEP_AT] - delay) < 0.1e-9)
                              & (np.abs(incident) > amplitude / 2))
        assert near.size > 0
        return np.mean(output[near] / incident[near])

    return gain_at(-1e-9), gain_at(tau), gain_at(3 * tau)


@pytest.mark.parametrize("pin, start, before, after, tau", [
    ("hg", {"HG": 0}, A1, A1_HG, TAU_HG_S),
    ("hg", {"HG": 1}, A1_HG, A1, TAU_HG_S),
    ("en", {"EN": 0}, A1_OFF, A1, TAU_WAKE_S),
    ("en", {"EN": 1}, A1, A1_OFF, TAU_WAKE_S),
    ("en", {"EN": 0, "HG": 1}, A1_OFF, A1_HG, TAU_WAKE_S),
])
def test_first_order_settling(tmp_path, pin, start, before, after, tau):
    held, one, three = gain_after_step(tmp_path, pin, start, tau)
    assert held == pytest.approx(before, rel=1e-9)
    # a time constant off by a factor of 1.5 (the other pin's) leaves 51% or 13% at one tau
    assert (one - after) / (before - after) == pytest.approx(math.exp(-1), abs=0.01)
    assert (three - after) / (before - after) == pytest.approx(math.exp(-3), abs=0.005)


@pytest.mark.parametrize("text, level", [(None, "default"), ("0", 0), ("1", 1), ("1.0", 1)])
def test_mode_pin(monkeypatch, text, level):
    if text is None:
        monkeypatch.delenv("SIGNOFF_HG", raising=False)
        assert bench.mode_pin("SIGNOFF_HG", 0) == 0
        assert bench.mode_pin("SIGNOFF_HG", 1) == 1
    else:
        monkeypatch.setenv("SIGNOFF_HG", text)
        assert bench.mode_pin("SIGNOFF_HG", 1 - level) == level


@pytest.mark.parametrize("text", ["2", "0.5", "-1", "on", "", "nan"])
def test_mode_pin_out_of_range(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_EN", text)
    with pytest.raises(bench.BenchError, match="SIGNOFF_EN"):
        bench.mode_pin("SIGNOFF_EN", 1)


def test_mode_line_goes_last(tmp_path):
    source = tmp_path / "source" / "deck.sp"
    source.parent.mkdir()
    source.write_text("* title\n.param hg=0\nr1 a 0 1\n.control\nop\n.endc\n\n.end\n")
    deck = bench.write_deck(source, tmp_path, "header.spice", "cells.spice", [".param hg=1 en=0"])
    lines = deck.read_text().splitlines()
    assert lines[:3] == ["* title", ".include header.spice", ".include cells.spice"]
    assert lines[-2:] == [".param hg=1 en=0", ".end"]


def test_mode_line_needs_an_end(tmp_path):
    source = tmp_path / "source.sp"
    source.write_text("* title\nr1 a 0 1\n")
    with pytest.raises(bench.BenchError, match="no .end"):
        bench.write_deck(source, tmp_path, "h", "n", [".param hg=1 en=1"])


def test_step_times_of_the_settle_deck():
    times = bench.deck_parameters(bench.BENCHES / "settle_tc.sp", ("en_at", "hg_at", "hg_back"))
    assert times == pytest.approx([0.5e-6, 4e-6, 7e-6], rel=1e-12)


@pytest.mark.parametrize("text, value", [("0.5u", 0.5e-6), ("4U", 4e-6), ("1n", 1e-9),
                                         ("2.5e-6", 2.5e-6), ("3", 3.0), ("20m", 0.02)])
def test_spice_number(text, value):
    assert bench.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1us", "1meg", "{hg_at}", "u", "1e"])
def test_spice_number_garbled(text):
    with pytest.raises(bench.BenchError, match="not a plain SPICE number"):
        bench.spice_number(text)


def test_later_param_wins_and_missing_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param en_at=1u hg_at=2u\n.PARAM hg_at=3u\n.end\n")
    assert bench.deck_parameters(deck, ("en_at", "hg_at")) == pytest.approx([1e-6, 3e-6])
    with pytest.raises(bench.BenchError, match="no .param for hg_back"):
        bench.deck_parameters(deck, ("en_at", "hg_back"))


@pytest.mark.parametrize("hg, en", [(0, 1), (1, 1), (0, 0)])
def test_model_parameters_hold_the_fitted_set(hg, en):
    fit = compression.Fit(a1=4.7, a3=-190.0, a5=-1000.0, points=7, residual_db=0.0)
    parameters = bench.model_parameters(fit, 2.4, hg, en, 2e-7, 3e-7)
    for suffix in ("", "_HG"):
        assert parameters["A1" + suffix] == 4.7
        assert parameters["A3" + suffix] == -190.0
        assert parameters["LIMIT_V" + suffix] == fit.limit_v > 0
        assert parameters["NF_DB" + suffix] == 2.4
    assert parameters["A1_OFF"] == (0.0 if en else 4.7)
    assert (parameters["TAU_HG_S"], parameters["TAU_WAKE_S"]) == (2e-7, 3e-7)
    assert (parameters["HG"], parameters["EN"]) == (hg, en)
