"""The inputs that scripts/plots.py reads, and its refusals."""

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_columns

sys.path.insert(0, str(ROOT / "scripts"))
import plots  # noqa: E402
from plots import RecordError  # noqa: E402


def write_csv(path, header, rows):
    path.write_text(header + "\n" + "".join(",".join(f"{value:g}" for value in row) + "\n"
                                            for row in rows))


# CSV inputs
def test_csv_columns(tmp_path):
    path = tmp_path / "impedance_tt.csv"
    write_csv(path, "freq_hz,z_ohm", [(1e6, 0.2), (1e7, 0.25), (1e8, 1.3)])
    freq, impedance = plots.csv_columns(path, "freq_hz,z_ohm", "supply-impedance")
    assert list(freq) == [1e6, 1e7, 1e8]
    assert impedance[-1] == 1.3


def test_missing_csv_names_its_target(tmp_path):
    with pytest.raises(RecordError, match="run `make model-curves` first"):
        plots.csv_columns(tmp_path / "curve.csv", "pin_dbm,model_gain_db", "model-curves")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "curve.csv"
    write_csv(path, "pin_dbm,gain_db", [(-40, 12.0), (-39, 12.0)])
    with pytest.raises(RecordError, match="header"):
        plots.csv_columns(path, "pin_dbm,model_gain_db", "model-curves")


def test_garbled_csv_fails(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("pin_dbm,model_gain_db\n-40,12.0\n-39,twelve\n")
    with pytest.raises(RecordError, match="cannot read"):
        plots.csv_columns(path, "pin_dbm,model_gain_db", "model-curves")


def test_compression_plot_fails_without_its_record(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "COMPRESSION", tmp_path)
    monkeypatch.setattr(plots, "OUTPUT", tmp_path / "plots")
    with pytest.raises(RecordError, match="make model-curves"):
        plots.compression_plot(None)
    assert not (tmp_path / "plots").exists()


# run folders
def test_run_folder_named_after_the_point(tmp_path):
    folder = tmp_path / "spec" / "sparam" / "tt_hg_0.0_tank_code_3.0"
    folder.mkdir(parents=True)
    assert plots.run_folder(tmp_path, "sparam", "tt", {"tank_code": 3, "hg": 0}) == folder


def test_missing_run_folder_names_its_target(tmp_path):
    (tmp_path / "spec" / "sparam" / "tt_hg_0.0_tank_code_3.0").mkdir(parents=True)
    with pytest.raises(RecordError, match="make trim-sweep"):
        plots.run_folder(tmp_path, "sparam", "tt", {"tank_code": 4, "hg": 0}, "trim-sweep")


def test_s21_at_center(tmp_path):
    freq = np.linspace(2.4e9, 2.4835e9, 168)
    s21 = np.full(freq.size, 4.0 + 0j)
    s21[np.argmin(abs(freq - 2.44e9))] = 3.0 + 4.0j
    zeros = np.zeros_like(freq)
    path = tmp_path / "sparam_band.txt"
    write_columns(path, freq, zeros + 0.1, zeros, freq, s21.real, s21.imag,
                  freq, zeros + 0.01, zeros, freq, zeros + 0.2, zeros)
    assert plots.s21_center_db(path) == pytest.approx(20 * np.log10(5.0))


# command line
def test_unknown_plot_fails_on_one_line():
    completed = subprocess.run([sys.executable, str(ROOT / "scripts" / "plots.py"),
                                str(ROOT / "build"), "--only", "sparam,smith"],
                               capture_output=True, text=True, timeout=60)
    assert completed.returncode == 1
    lines = completed.stderr.strip().splitlines()
    assert len(lines) == 1 and "no plot named smith" in lines[0]
