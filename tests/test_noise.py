import math
import shutil
import subprocess

import pytest

from conftest import CASES, write_columns

FOUR_K_T0_RS = 4 * 1.380649e-23 * 290 * 50


def test_pad_reads_its_loss(run_cli, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / "pad3db.sp", tmp_path)
    completed = subprocess.run([ngspice, "-b", "pad3db.sp"], cwd=tmp_path,
                               capture_output=True, text=True, timeout=60)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert (tmp_path / "noise.txt").is_file(), completed.stdout + completed.stderr

    result = run_cli("noise", "--dir", tmp_path, "--freq-ghz", 2.44)
    assert result.returncode == 0, result.stderr
    assert result.figures["nf_db"] == pytest.approx(10 * math.log10(2), abs=0.005)


def test_synthetic_density(run_cli, tmp_path):
    # F = 10 at 2.44 GHz, and a row 1 MHz away that must not be picked
    inoise = math.sqrt(9 * FOUR_K_T0_RS)
    write_columns(tmp_path / "noise.txt", [2.439e9, 2.44e9, 2.441e9], [1e-9, inoise, 1e-9])
    result = run_cli("noise", env_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures == {"nf_db": pytest.approx(10.0, abs=1e-9)}

    # same density from a 100 ohm source is half the excess
    result = run_cli("noise", "--dir", tmp_path, "--rs-ohm", 100)
    assert result.figures["nf_db"] == pytest.approx(10 * math.log10(5.5), abs=1e-9)


def test_frequency_not_present(run_cli, tmp_path):
    write_columns(tmp_path / "noise.txt", [2.43e9, 2.45e9], [1e-9, 1e-9])
    run_cli("noise", "--dir", tmp_path).expect_failure("2.44 GHz")


def test_missing_file(run_cli, tmp_path):
    run_cli("noise", "--dir", tmp_path).expect_failure("noise.txt")


def test_garbled_line(run_cli, tmp_path):
    (tmp_path / "noise.txt").write_text(" 2.440000000000000e+09  8.9486234e-1O \n")
    run_cli("noise", "--dir", tmp_path).expect_failure("not a number")
