import importlib.util
import math
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from measure import twotone
from measure.dft import Window, dbm
from measure.wrdata import read_real

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

A1 = 4.7
A3 = -190.0
CUBIC = {"A1": A1, "A3": A3, "LIMIT_V": 0.0, "NF_DB": 0.0}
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
