import math

import numpy as np
import pytest

from conftest import write_columns

STEP = 10e-12
WINDOW = ("--pin-dbm", -30, "--freq-ghz", 2.44, "--start-ns", 5, "--window-ns", 25)


def write_sine(folder, amplitude):
    t = np.arange(4001) * STEP
    # DC and a second harmonic must not leak into the line
    y = 0.2 + amplitude * np.cos(2 * np.pi * 2.44e9 * t + 0.4) + 0.05 * np.cos(2 * np.pi * 4.88e9 * t)
    write_columns(folder / "amplify.txt", t, y)
    return folder


@pytest.mark.parametrize("amplitude", [0.3, 0.03])
def test_known_gain(run_cli, tmp_path, amplitude):
    folder = write_sine(tmp_path, amplitude)
    result = run_cli("onetone", "--dir", folder, "--file", "amplify.txt", *WINDOW)
    assert result.returncode == 0, result.stderr
    # 0.3 V peak into 50 ohm is 0.9 mW
    expected = 10 * math.log10(amplitude ** 2 / 100 / 1e-3) + 30
    assert result.figures == {"gain_db": pytest.approx(expected, abs=0.01)}
    if amplitude == 0.3:
        assert expected == pytest.approx(29.54242509, abs=1e-8)


def test_missing_file(run_cli, tmp_path):
    run_cli("onetone", "--dir", tmp_path, *WINDOW).expect_failure("amplify.txt")


def test_garbled_line(run_cli, tmp_path):
    path = write_sine(tmp_path, 0.3) / "amplify.txt"
    text = path.read_text().splitlines()
    text[7] = "garbage"
    path.write_text("\n".join(text) + "\n")
    run_cli("onetone", "--dir", tmp_path, *WINDOW).expect_failure("line 8")


def test_window_not_whole_cycles(run_cli, tmp_path):
    folder = write_sine(tmp_path, 0.3)
    run_cli("onetone", "--dir", folder, "--start-ns", 5, "--window-ns", 25.1).expect_failure(
        "whole number")
