"""The readings of S21 peaks, trim points and supply resonances behind the records in runs/."""

import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, write_columns

sys.path.insert(0, str(ROOT / "scripts"))
from records import RecordError, Run, parse  # noqa: E402
from supply_impedance import impedance  # noqa: E402
from sweeps import merge, peak_frequency, read_sweep, resonances, s21_db  # noqa: E402
from trim_sweep import point_key  # noqa: E402


def parallel_rlc(freq, center, q, resistance=10.0):
    """|Z| of a parallel RLC, whose half-power band is exactly center / q wide."""
    return np.abs(resistance / (1 + 1j * q * (freq / center - center / freq)))


def write_sparam(path, freq, s21):
    zeros = np.zeros_like(freq)
    write_columns(path, freq, zeros + 0.1, zeros, freq, s21.real, s21.imag,
                  freq, zeros + 0.01, zeros, freq, zeros + 0.2, zeros)


# reading
def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        read_sweep(tmp_path / "sparam_wide.txt", 12)


def test_garbled_number_fails():
    with pytest.raises(RecordError, match="not a number"):
        s21_db(CASES / "sparam" / "garbled" / "sparam_band.txt")


def test_short_row_fails(tmp_path):
    path = tmp_path / "supply_impedance.txt"
    write_columns(path, [1e6, 2e6, 3e6], [0.2, 0.3, 0.4])
    path.write_text(path.read_text() + " 4e6\n")
    with pytest.raises(RecordError, match="line 4: 1 columns"):
        read_sweep(path, 2)


def test_falling_frequency_fails(tmp_path):
    path = tmp_path / "supply_impedance.txt"
    write_columns(path, [1e6, 3e6, 2e6], [0.2, 0.3, 0.4])
    with pytest.raises(RecordError, match="line 3: frequency does not rise"):
        read_sweep(path, 2)


def test_too_few_rows_fail(tmp_path):
    path = tmp_path / "supply_impedance.txt"
    write_columns(path, [1e6, 2e6], [0.2, 0.3])
    with pytest.raises(RecordError, match="2 rows"):
        read_sweep(path, 2)


# S21 peak
def test_peak_between_grid_points():
    freq = np.arange(2.3e9, 2.6e9, 10e6)
    gain = 13.5 - ((freq - 2.4567e9) / 1e8) ** 2
    assert peak_frequency(freq, gain) == pytest.approx(2.4567e9, abs=1.0)


def test_peak_from_both_sweeps(tmp_path):
    wide = np.linspace(1e7, 2e10, 2000)
    band = np.linspace(2.4e9, 2.4835e9, 168)
    for name, freq in (("sparam_wide.txt", wide), ("sparam_band.txt", band)):
        s21 = 0.05 + 4.0 * np.exp(-((freq - 2.4431e9) / 3e8) ** 2) + 0j
        write_sparam(tmp_path / name, freq, s21)
    freq, gain = merge(s21_db(tmp_path / "sparam_wide.txt"), s21_db(tmp_path / "sparam_band.txt"))
    assert np.all(np.diff(freq) > 0)
    assert peak_frequency(freq, gain) == pytest.approx(2.4431e9, abs=0.1e6)


def test_peak_at_the_end_fails():
    freq = np.linspace(2e9, 3e9, 11)
    with pytest.raises(RecordError, match="end of the sweep"):
        peak_frequency(freq, freq / 1e9)


# trim points
def test_point_key_reads_a_float_code():
    run = Run("sparam", "tt", ROOT, points={"tt tank_code=0.0": {}, "tt tank_code=4.0": {}})
    assert point_key(run, "tt", "tank_code", 4) == "tt tank_code=4.0"


def test_point_key_missing_code_fails():
    run = Run("sparam", "tt", ROOT, points={"tt tank_code=0.0": {}})
    with pytest.raises(RecordError, match="0 points"):
        point_key(run, "tt", "tank_code", 4)
    with pytest.raises(RecordError, match="0 points"):
        point_key(run, "tt", "bias_code", 0)


def test_point_key_after_parse():
    stdout = ("sparam ss_cold bias_code=7.0: s21_db=13.1, mu_min=1.0001\n"
              "Not a sign-off. Schematic of lna_load; runs in build/x/spec\n")
    run = parse("sparam", "ss_cold", ROOT, 0, stdout, "")
    assert point_key(run, "ss_cold", "bias_code", 7) == "ss_cold bias_code=7.0"


# supply resonances
def test_resonance_q_of_a_parallel_rlc():
    freq = np.logspace(6, np.log10(2e10), 431)
    found = resonances(freq, parallel_rlc(freq, 480e6, 2.0))
    assert len(found) == 1
    assert found[0].freq_hz == pytest.approx(480e6, rel=0.025)
    assert found[0].z_ohm == pytest.approx(10.0, rel=1e-3)
    assert found[0].q == pytest.approx(2.0, rel=0.02)


def test_two_resonances_kept_apart():
    freq = np.logspace(6, np.log10(2e10), 431)
    z = parallel_rlc(freq, 100e6, 5.0) + parallel_rlc(freq, 3e9, 8.0, resistance=4.0)
    found = resonances(freq, z)
    assert [round(resonance.freq_hz / 1e8) for resonance in found] == [1, 30]
    assert found[0].q == pytest.approx(5.0, rel=0.05)
    assert found[1].q == pytest.approx(8.0, rel=0.05)


def test_no_half_power_band_gives_no_q():
    freq = np.logspace(6, 8, 201)
    found = resonances(freq, parallel_rlc(freq, 1.2e6, 0.3))
    assert len(found) == 1
    assert found[0].q is None


def test_monotonic_impedance_has_no_resonance():
    freq = np.logspace(6, 10, 401)
    assert resonances(freq, 0.2 + freq * 1e-9) == []


def test_impedance_against_printed_peak(tmp_path):
    folder = tmp_path / "spec" / "supply_impedance" / "tt"
    folder.mkdir(parents=True)
    freq = np.logspace(6, np.log10(2e10), 431)
    z = parallel_rlc(freq, 480e6, 2.0)
    write_columns(folder / "supply_impedance.txt", freq, z)
    run = Run("supply_impedance", "tt", tmp_path)
    top = int(z.argmax())
    printed = {"z_peak_ohm": z[top], "f_peak_mhz": freq[top] / 1e6}
    assert len(impedance(run, "tt", printed)[0]) == 431

    printed["z_peak_ohm"] *= 1.01
    with pytest.raises(RecordError, match="the deck printed"):
        impedance(run, "tt", printed)


def test_point_folders_of_both_trims_kept(tmp_path):
    from types import SimpleNamespace

    from trim_sweep import point_folders, put_back, set_aside

    record = SimpleNamespace(folder=tmp_path)
    tank = point_folders(record, "sparam", "tt") / "tt_tank_code_0.0"
    tank.mkdir(parents=True)
    (tank / "sparam_wide.txt").write_text("kept\n")
    set_aside(record, "tank_code")
    assert not tank.exists()

    (point_folders(record, "sparam", "tt") / "tt_bias_code_0.0").mkdir()
    put_back(record)
    assert (tank / "sparam_wide.txt").read_text() == "kept\n"
    assert (point_folders(record, "sparam", "tt") / "tt_bias_code_0.0").is_dir()
    assert not (tmp_path / "aside").exists()


# trim sweep in high gain
def test_point_key_of_high_gain():
    run = Run("sparam", "tt", ROOT, points={"tt tank_code=4.0": {}, "tt hg=1.0 tank_code=4.0": {},
                                            "tt hg=1.0 tank_code=5.0": {}})
    assert point_key(run, "tt", "tank_code", 4, {"hg": 1}) == "tt hg=1.0 tank_code=4.0"
    assert point_key(run, "tt", "tank_code", 4) == "tt tank_code=4.0"
    with pytest.raises(RecordError, match="0 points"):
        point_key(run, "tt", "tank_code", 5)


def test_mode_chosen_on_the_command_line():
    from trim_sweep import arguments, mode_of
    assert mode_of(arguments(["--hg", "1"]).hg) == {"hg": 1}
    assert mode_of(arguments([]).hg) == {}
    with pytest.raises(SystemExit):
        arguments(["--hg", "2"])


def trim_figures(s21, mu):
    """{(corner, code): figures} over every corner and code, from {(corner, code): value}."""
    from trim_sweep import CODES, CORNERS
    return {(corner, code): {"sparam.s21_db": s21.get((corner, code), 16.0),
                             "sparam.mu_min": mu.get((corner, code), 1.01)}
            for corner in CORNERS for code in CODES}


@pytest.mark.parametrize("order", [("tank_code", "bias_code"), ("bias_code", "tank_code")])
def test_extremes_over_both_sweeps_in_either_order(order):
    from trim_sweep import extreme
    sweeps = {"tank_code": trim_figures({("ff_hot", 7): 13.1}, {("ss_cold", 0): 1.000003}),
              "bias_code": trim_figures({("tt", 7): 17.2}, {})}
    sweeps = {trim: sweeps[trim] for trim in order}
    assert extreme(sweeps, "sparam.mu_min") == (pytest.approx(1.000003), "tank_code", "ss_cold", 0)
    assert extreme(sweeps, "sparam.s21_db") == (pytest.approx(13.1), "tank_code", "ff_hot", 7)
    assert extreme(sweeps, "sparam.s21_db", lowest=False) == \
        (pytest.approx(17.2), "bias_code", "tt", 7)


@pytest.mark.parametrize("order", [("tank_code", "bias_code"), ("bias_code", "tank_code")])
def test_tied_extremes_in_either_order(order):
    from trim_sweep import extreme
    sweeps = {"tank_code": trim_figures({("ff_cold", 2): 17.0}, {("ff_cold", 2): 1.000002}),
              "bias_code": trim_figures({("ss_cold", 5): 17.0}, {("ss_cold", 5): 1.000002})}
    sweeps = {trim: sweeps[trim] for trim in order}
    assert extreme(sweeps, "sparam.mu_min")[1:] == ("bias_code", "ss_cold", 5)
    assert extreme(sweeps, "sparam.s21_db", lowest=False)[1:] == ("bias_code", "ss_cold", 5)


def test_extreme_with_a_failed_point_fails():
    from trim_sweep import extreme
    tank = trim_figures({}, {})
    del tank["ff_cold", 3]["sparam.mu_min"]
    with pytest.raises(RecordError, match="tank_code=3 at ff_cold"):
        extreme({"tank_code": tank, "bias_code": trim_figures({}, {})}, "sparam.mu_min")


def test_rows_counted_over_both_sweeps():
    from trim_sweep import miss_counts
    limits = {"sparam.s21_db": [("s21_hg", 15, None)], "sparam.mu_min": [("mu_hg", 1, None)]}
    tank = trim_figures({("tt", 0): 14.2, ("ss_cold", 1): 13.9}, {("ff_hot", 2): 0.9995})
    bias = trim_figures({("tt", 5): 14.8}, {})
    del bias["tt", 6]["sparam.s21_db"]
    counts = miss_counts(bias, "bias_code", limits, miss_counts(tank, "tank_code", limits, {}))
    assert counts == {"s21_hg": [3, 79], "mu_hg": [1, 80]}


def test_point_folders_of_high_gain_kept(tmp_path):
    from types import SimpleNamespace

    from trim_sweep import point_folders, put_back, set_aside

    record = SimpleNamespace(folder=tmp_path)
    folders = point_folders(record, "tone2", "ff_hot")
    tank = folders / "ff_hot_hg_1.0_tank_code_7.0"
    tank.mkdir(parents=True)
    set_aside(record, "tank_code")
    assert not tank.exists()

    (folders / "ff_hot_bias_code_7.0_hg_1.0").mkdir()
    put_back(record)
    assert tank.is_dir()
    assert (folders / "ff_hot_bias_code_7.0_hg_1.0").is_dir()
