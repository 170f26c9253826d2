import math

import numpy as np
import pytest

from conftest import CASES, write_columns

FREQ = 2.44e9
STEP = 5e-12
BURST_POINTS = 7001
PIN_DBM = -30.0

NORMAL_DB = 13.0
HIGH_DB = 18.0
STARTS_NS = [1400, 3500, 6400, 8500, 11400]

MODE = ["--file", "mode_settle.txt",
        "--gain", "gain_before_db=1400", "--gain", "gain_rise_2us_db=3500",
        "--gain", "gain_hg_db=6400", "--gain", "gain_fall_2us_db=8500",
        "--gain", "gain_normal_db=11400",
        "--error", "rise_error_db=gain_rise_2us_db,gain_hg_db",
        "--error", "fall_error_db=gain_fall_2us_db,gain_normal_db",
        "--worst", "error_db"]


def amplitude(gain_db):
    # peak volts on 50 ohm for the gain at -30 dBm available
    return math.sqrt(2 * 50 * 1e-3 * 10 ** ((PIN_DBM + gain_db) / 10))


def burst(start_ns, gain_db, envelope=None):
    time = start_ns * 1e-9 + np.arange(BURST_POINTS) * STEP
    local = time - start_ns * 1e-9
    level = amplitude(gain_db) * (envelope(local) if envelope else 1.0)
    # DC, a second harmonic and a ring near the band that is gone by 10 ns
    ring = 0.3 * np.exp(-local / 0.7e-9) * np.sin(2 * np.pi * 2.3e9 * local)
    value = (0.02 + level * np.cos(2 * np.pi * FREQ * time + 0.4)
             + 0.1 * level * np.cos(2 * np.pi * 2 * FREQ * time) + ring)
    return time, value


def write_record(folder, bursts, name="mode_settle.txt"):
    time = np.concatenate([time for time, _ in bursts])
    value = np.concatenate([value for _, value in bursts])
    write_columns(folder / name, time, value)
    return folder


def mode_record(folder, rise_below_db, fall_below_db):
    gains = [NORMAL_DB, HIGH_DB - rise_below_db, HIGH_DB, NORMAL_DB - fall_below_db, NORMAL_DB]
    return write_record(folder, [burst(start, gain) for start, gain in zip(STARTS_NS, gains)])


@pytest.mark.parametrize("rise_below_db, fall_below_db", [(0.1, 1.3), (1.3, 0.1)])
def test_known_gains_and_worst_change(run_cli, tmp_path, rise_below_db, fall_below_db):
    result = run_cli("settle", "--dir", mode_record(tmp_path, rise_below_db, fall_below_db), *MODE)
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert list(figures) == ["gain_before_db", "gain_rise_2us_db", "gain_hg_db",
                             "gain_fall_2us_db", "gain_normal_db",
                             "rise_error_db", "fall_error_db", "error_db"]
    assert figures["gain_before_db"] == pytest.approx(NORMAL_DB, abs=0.01)
    assert figures["gain_rise_2us_db"] == pytest.approx(HIGH_DB - rise_below_db, abs=0.01)
    assert figures["gain_hg_db"] == pytest.approx(HIGH_DB, abs=0.01)
    assert figures["gain_fall_2us_db"] == pytest.approx(NORMAL_DB - fall_below_db, abs=0.01)
    assert figures["gain_normal_db"] == pytest.approx(NORMAL_DB, abs=0.01)
    assert figures["rise_error_db"] == pytest.approx(rise_below_db, abs=0.01)
    assert figures["fall_error_db"] == pytest.approx(fall_below_db, abs=0.01)
    assert figures["error_db"] == pytest.approx(1.3, abs=0.01)


def test_wake_figures_and_overshoot(run_cli, tmp_path):
    # a 2 us gain above the final one counts as an error of the same size
    folder = write_record(tmp_path, [burst(4000, NORMAL_DB + 0.4), burst(7900, NORMAL_DB)],
                          name="wake.txt")
    result = run_cli("settle", "--dir", folder, "--file", "wake.txt",
                     "--gain", "gain_2us_db=4000", "--gain", "gain_db=7900",
                     "--error", "error_db=gain_2us_db,gain_db")
    assert result.returncode == 0, result.stderr
    assert result.figures == {"gain_2us_db": pytest.approx(NORMAL_DB + 0.4, abs=0.01),
                              "gain_db": pytest.approx(NORMAL_DB, abs=0.01),
                              "error_db": pytest.approx(0.4, abs=0.01)}


def test_input_power_and_window(run_cli, tmp_path):
    folder = write_record(tmp_path, [burst(4000, NORMAL_DB)], name="wake.txt")
    result = run_cli("settle", "--dir", folder, "--file", "wake.txt", "--gain", "gain_db=4000",
                     "--pin-dbm", -25, "--freq-ghz", 2.44, "--settle-ns", 8, "--window-ns", 25)
    assert result.returncode == 0, result.stderr
    assert result.figures == {"gain_db": pytest.approx(NORMAL_DB - 5, abs=0.01)}


def test_settling_is_skipped(run_cli, tmp_path):
    folder = mode_record(tmp_path, 0.1, 1.3)
    run_cli("settle", "--dir", folder, *MODE, "--settle-ns", 0).expect_failure("not settled")


def test_amplitude_doubles_in_window(run_cli, tmp_path):
    def doubling(local):
        return np.where(local < 22e-9, 1.0, 2.0)

    bursts = [burst(start, NORMAL_DB) for start in STARTS_NS]
    bursts[3] = burst(8500, NORMAL_DB, doubling)
    folder = write_record(tmp_path, bursts)
    run_cli("settle", "--dir", folder, *MODE).expect_failure("burst at 8500 ns: record not settled")


def test_missing_burst(run_cli, tmp_path):
    bursts = [burst(start, NORMAL_DB) for start in STARTS_NS if start != 8500]
    folder = write_record(tmp_path, bursts)
    run_cli("settle", "--dir", folder, *MODE).expect_failure("no burst starts at 8500 ns")


def test_record_ends_before_last_burst(run_cli, tmp_path):
    folder = write_record(tmp_path, [burst(start, NORMAL_DB) for start in STARTS_NS[:-1]])
    run_cli("settle", "--dir", folder, *MODE).expect_failure(
        "record ends at 8535 ns, before the burst at 11400 ns")


def test_record_cut_inside_last_burst(run_cli, tmp_path):
    bursts = [burst(start, NORMAL_DB) for start in STARTS_NS]
    time, value = bursts[-1]
    bursts[-1] = time[:5000], value[:5000]
    folder = write_record(tmp_path, bursts)
    run_cli("settle", "--dir", folder, *MODE).expect_failure("not inside the record")


def test_uneven_samples(run_cli, tmp_path):
    bursts = [burst(start, NORMAL_DB) for start in STARTS_NS]
    bursts[1][0][4000] += 0.01 * STEP
    folder = write_record(tmp_path, bursts)
    run_cli("settle", "--dir", folder, *MODE).expect_failure("evenly spaced")


def test_missing_file(run_cli, tmp_path):
    run_cli("settle", "--dir", tmp_path, *MODE).expect_failure("mode_settle.txt: file not found")


@pytest.mark.parametrize("case, text", [
    ("garbled.txt", "line 3: not a number"),
    ("descending.txt", "line 4: scale does not increase")])
def test_bad_record(run_cli, case, text):
    run_cli("settle", "--dir", CASES / "settle", "--file", case,
            "--gain", "gain_db=1400").expect_failure(text)


@pytest.mark.parametrize("arguments, text", [
    (["--gain", "gain_db=1400", "--error", "error_db=gain_db,gain_hg_db"], "no --gain names"),
    (["--gain", "gain_db=1400", "--gain", "gain_db=3500"], "named twice"),
    (["--gain", "gain_db=14O0"], "not a number"),
    (["--gain", "gain_db=1400", "--worst", "error_db"], "needs at least one --error"),
    (["--gain", "gain_db=1400", "--window-ns", 0], "longer than zero")])
def test_bad_arguments(run_cli, tmp_path, arguments, text):
    folder = mode_record(tmp_path, 0.1, 1.3)
    run_cli("settle", "--dir", folder, "--file", "mode_settle.txt", *arguments).expect_failure(text)
