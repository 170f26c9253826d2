"""The 1 MHz stability sweep behind runs/stability_fine.md, its post and its minima."""

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, logged_run, write_columns

sys.path.insert(0, str(ROOT / "scripts"))
from measure.wrdata import MeasureError  # noqa: E402
from records import RecordError  # noqa: E402
from stability_fine import (fine_sweep, grid_rows, local_minima, lowest_point,  # noqa: E402
                            missed_dips, read_point, shortfall)

GRID = 4e9 + 1e6 * np.arange(4001)

# S11, S21, S12, S22 of test_sparam's stable two-port: mu 2.269367155, mu' 1.636726154.
# With S11 at 0.8j instead, mu is 0.36 / (|0.108 - 0.08j| + 0.1) = 1.535821 from the definition.
STABLE = (0.5j, 2, 0.05, 0.3)


def write_fine(path, freq, s11):
    columns = []
    for value in (s11, *STABLE[1:]):
        value = np.broadcast_to(np.asarray(value, dtype=complex), freq.shape)
        columns += [freq, value.real, value.imag]
    write_columns(path, *columns)


def post(folder):
    return subprocess.run([sys.executable, "scripts/stability_fine.py", "--post", "--dir",
                           str(folder)], cwd=ROOT, capture_output=True, text=True, timeout=60)


# sweep and post
def test_flat_two_port(tmp_path):
    write_fine(tmp_path / "sparam_fine.txt", GRID, STABLE[0])
    freq, values = fine_sweep(tmp_path / "sparam_fine.txt")
    assert freq[1] - freq[0] == 1e6
    assert values["mu"] == pytest.approx(np.full(4001, 2.269367155), rel=1e-9)
    assert values["mu_prime"] == pytest.approx(np.full(4001, 1.636726154), rel=1e-9)


def test_post_finds_a_dip_between_coarse_points(tmp_path):
    bump = np.exp(-((GRID - 5.505e9) / 2e6) ** 2)
    write_fine(tmp_path / "sparam_fine.txt", GRID, 0.5j + 0.3j * bump)
    completed = post(tmp_path)
    assert completed.returncode == 0, completed.stderr
    figures = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert float(figures["mu_min"]) == pytest.approx(1.535821, abs=1e-6)
    assert float(figures["mu_min_ghz"]) == pytest.approx(5.505)

    freq, values = fine_sweep(tmp_path / "sparam_fine.txt")
    found = missed_dips(freq, values["mu"], grid_rows(freq, 10e6))
    assert [row for row, _ in found] == [1505]
    assert found[0][1] > 0.7


def test_post_without_a_sweep_fails(tmp_path):
    completed = post(tmp_path)
    assert completed.returncode == 1
    assert completed.stdout == ""
    assert "sparam_fine.txt: file not found" in completed.stderr


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        fine_sweep(tmp_path / "sparam_fine.txt")


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "sparam_fine.txt"
    write_fine(path, GRID, STABLE[0])
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e-01", "e-O1", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 8: not a number"):
        fine_sweep(path)


def test_coarse_sweep_fails(tmp_path):
    path = tmp_path / "sparam_fine.txt"
    write_fine(path, GRID[::10], STABLE[0])
    with pytest.raises(MeasureError, match="401 rows, expected 4001"):
        fine_sweep(path)


def test_shifted_grid_fails(tmp_path):
    path = tmp_path / "sparam_fine.txt"
    write_fine(path, GRID + 0.5e6, STABLE[0])
    with pytest.raises(MeasureError, match="line 1: .* off the 1 MHz grid"):
        fine_sweep(path)


# grids and minima
def test_every_tenth_point_is_on_the_10mhz_grid():
    assert np.array_equal(grid_rows(GRID, 10e6), np.arange(0, 4001, 10))


def test_sweep_off_the_coarse_grid_fails():
    with pytest.raises(RecordError, match="0 rows on the 10 MHz grid"):
        grid_rows(GRID + 0.5e6, 10e6)


def test_no_coarse_point_near_fails():
    coarse = np.array([0, 100])
    with pytest.raises(RecordError, match="no 10 MHz point within 20 MHz of 4.050 GHz"):
        shortfall(GRID, np.ones(4001), coarse, 50)


def test_local_minima_inside_the_window():
    freq = np.arange(10) * 1e9
    value = np.array([3, 1, 2, 2, 0.5, 4, 4, 3, 5, 0])
    assert local_minima(freq, value) == [1, 4, 7]
    assert local_minima(freq, value, 2e9, 6e9) == [4]


def test_broad_minimum_is_not_missed():
    value = 1.2 + ((GRID - 5.505e9) / 1e9) ** 2
    coarse = grid_rows(GRID, 10e6)
    assert shortfall(GRID, value, coarse, 1505) == pytest.approx(2.5e-5)
    assert missed_dips(GRID, value, coarse) == []


# both modes
def mode_run(tmp_path, figures, s11):
    """A run of ff_cold at tank_code 7 in both modes, high gain with the given sweep."""
    points = {"ff_cold hg=0.0 tank_code=7.0": dict(figures, mu_min=2.269367155),
              "ff_cold hg=1.0 tank_code=7.0": figures}
    run = logged_run(tmp_path, "sparam_fine", "ff_cold", points)
    for key, sweep in (("ff_cold_hg_0.0_tank_code_7.0", STABLE[0]),
                       ("ff_cold_hg_1.0_tank_code_7.0", s11)):
        write_fine(tmp_path / "spec" / "sparam_fine" / key / "sparam_fine.txt", GRID, sweep)
    return run


def dip():
    return 0.5j + 0.3j * np.exp(-((GRID - 5.505e9) / 2e6) ** 2)


def posted(tmp_path):
    """The four figures that the post prints for the sweep with a dip at 5.505 GHz."""
    write_fine(tmp_path / "sparam_fine.txt", GRID, dip())
    freq, values = fine_sweep(tmp_path / "sparam_fine.txt")
    figures = {}
    for kind in ("mu", "mu_prime"):
        figures[f"{kind}_min"] = float(values[kind].min())
        figures[f"{kind}_min_ghz"] = float(freq[values[kind].argmin()] / 1e9)
    return figures


def test_high_gain_point_read_against_its_post(tmp_path):
    figures = posted(tmp_path)
    assert figures["mu_min"] == pytest.approx(1.535821, abs=1e-6)
    run = mode_run(tmp_path / "run", figures, dip())
    freq, values = read_point(run, "ff_cold", 1, 7)
    assert values["mu"].min() == pytest.approx(1.535821, abs=1e-6)
    assert freq[values["mu"].argmin()] == pytest.approx(5.505e9)


def test_post_that_disagrees_fails(tmp_path):
    run = mode_run(tmp_path / "run", dict(posted(tmp_path), mu_min=1.6), dip())
    with pytest.raises(RecordError, match="the post logged"):
        read_point(run, "ff_cold", 1, 7)


def test_missing_mode_fails(tmp_path):
    run = logged_run(tmp_path, "sparam_fine", "ff_cold",
                     {"ff_cold tank_code=7.0": posted(tmp_path)})
    with pytest.raises(RecordError, match="0 points printed for hg=1 tank_code=7"):
        read_point(run, "ff_cold", 1, 7)


def flat(mu):
    return GRID, {"mu": np.full(4001, mu), "mu_prime": np.full(4001, mu + 0.5)}


@pytest.mark.parametrize("reverse", [False, True])
def test_lowest_point_in_either_order(reverse):
    points = {("tt", 0, 4): flat(1.2), ("ff_cold", 1, 7): flat(1.08), ("ss_cold", 1, 0): flat(1.1),
              ("ff_hot", 0, 0): flat(1.08)}
    if reverse:
        points = dict(reversed(points.items()))
    assert lowest_point(points, "mu") == ("ff_hot", 0, 0)
    high = {point: found for point, found in points.items() if point[1] == 1}
    assert lowest_point(high, "mu_prime") == ("ff_cold", 1, 7)
