"""The post-processing of the benches that runs/records.toml adds, on synthetic sweeps."""

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_columns


def run_post(module, folder):
    completed = subprocess.run([sys.executable, "-m", f"measure.{module}", "--dir", str(folder)],
                               cwd=ROOT, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in completed.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return completed, figures


def write_sparameters(path, freq, s11, s21, s12, s22):
    columns = []
    for value in (s11, s21, s12, s22):
        value = np.broadcast_to(np.asarray(value, dtype=complex), freq.shape)
        columns += [freq, value.real, value.imag]
    write_columns(path, *columns)


# lowest mu on the 1 MHz grid
def fine_sweep(folder, dip_hz, freq=None):
    """Matched ports, so mu = mu' = 1 / |S12 S21|, lowest (1 / 0.6) where S12 peaks."""
    freq = np.linspace(4e9, 8e9, 4001) if freq is None else freq
    s12 = 0.2 + 0.1 * np.exp(-((freq - dip_hz) / 1e8) ** 2)
    write_sparameters(folder / "sparam_fine.txt", freq, 0, 2.0, s12, 0)


@pytest.mark.parametrize("dip_hz", [4.5e9, 7.25e9])
def test_lowest_mu_and_its_frequency(tmp_path, dip_hz):
    fine_sweep(tmp_path, dip_hz)
    completed, figures = run_post("fine_stability", tmp_path)
    assert completed.returncode == 0, completed.stderr
    assert figures["mu_min"] == pytest.approx(1 / 0.6, rel=1e-9)
    assert figures["mu_prime_min"] == pytest.approx(1 / 0.6, rel=1e-9)
    assert figures["mu_min_ghz"] == pytest.approx(dip_hz / 1e9)
    assert figures["mu_prime_min_ghz"] == pytest.approx(dip_hz / 1e9)


def test_sweep_off_the_grid_fails(tmp_path):
    fine_sweep(tmp_path, 5e9, np.linspace(4e9, 8e9, 2001))
    completed, figures = run_post("fine_stability", tmp_path)
    assert completed.returncode == 1 and not figures
    assert "2001 rows, expected 4001" in completed.stderr


def test_missing_fine_sweep_fails(tmp_path):
    completed, figures = run_post("fine_stability", tmp_path)
    assert completed.returncode == 1 and not figures


# S21 peak
def peak_sweeps(folder, peak_hz):
    """|S21| a parabola in dB about peak_hz over the wide and in-band grids."""
    for name, freq in (("sparam_wide.txt", np.arange(1e9, 4e9 + 1, 10e6)),
                       ("sparam_band.txt", np.arange(2.4e9, 2.4835e9 + 1, 0.5e6))):
        s21 = 10 ** ((12 - ((freq - peak_hz) / 1e8) ** 2) / 20)
        write_sparameters(folder / name, freq, 0.1, s21, 0.01, 0.2)


@pytest.mark.parametrize("peak_hz", [2.4312e9, 2.9e9])
def test_s21_peak(tmp_path, peak_hz):
    peak_sweeps(tmp_path, peak_hz)
    completed, figures = run_post("s21_peak", tmp_path)
    assert completed.returncode == 0, completed.stderr
    assert figures["s21_peak_ghz"] == pytest.approx(peak_hz / 1e9, abs=1e-6)


def test_peak_at_the_end_of_the_sweep_fails(tmp_path):
    peak_sweeps(tmp_path, 5e9)
    completed, figures = run_post("s21_peak", tmp_path)
    assert completed.returncode == 1 and not figures
    assert "end of the sweep" in completed.stderr
