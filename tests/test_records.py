"""The parser of `signoff sim` output behind the records in runs/."""

import sys

import pytest

from conftest import CASES, ROOT, configuration

sys.path.insert(0, str(ROOT / "scripts"))
from records import RecordError, parse  # noqa: E402


def text(name):
    return (CASES / "records" / name).read_text()


def test_one_corner():
    run = parse("powerup", "tt", ROOT, 0, text("powerup_tt.txt"), "")
    figures = run.point("tt", ["idd_ma", "power_mw"])
    assert figures["idd_ma"] == pytest.approx(3.4189)
    assert figures["power_mw"] == pytest.approx(6.1541)


def test_supply_points_kept_apart():
    run = parse("powerup", "tt", ROOT, 0, text("powerup_sweep.txt"), "")
    low = run.point("tt vdd=1.7", ["idd_ma"])["idd_ma"]
    high = run.point("tt vdd=1.9", ["idd_ma"])["idd_ma"]
    assert (low, high) == (pytest.approx(3.351), pytest.approx(3.4875))


# signoff adds "on the schematic" only while a cell is still a schematic
@pytest.mark.parametrize("case", ["powerup_failed.txt", "powerup_failed_extracted.txt"])
def test_missed_row_is_a_figure(case):
    run = parse("powerup", "tt", ROOT, 1, text(case), "")
    assert run.point("tt", ["idd_ma"])["idd_ma"] == pytest.approx(0.0011)


def test_exit_one_without_a_missed_row_fails():
    with pytest.raises(RecordError):
        parse("powerup", "tt", ROOT, 1, text("powerup_tt.txt"), "")


def test_missing_figure_fails():
    run = parse("powerup", "tt", ROOT, 0, text("powerup_tt.txt"), "")
    with pytest.raises(RecordError):
        run.point("tt", ["iip3_dbm"])


@pytest.mark.parametrize("mangle", [
    lambda lines: lines[1:],                                            # no figures
    lambda lines: lines[:-1],                                           # no closing line
    lambda lines: [lines[0].replace("3.4189", "3.4.189")] + lines[1:],  # garbled number
    lambda lines: ["ngspice stopped"] + lines,                          # stray line
])
def test_garbled_output_fails(mangle):
    lines = text("powerup_tt.txt").splitlines()
    with pytest.raises(RecordError):
        parse("powerup", "tt", ROOT, 0, "\n".join(mangle(lines)) + "\n", "")


def test_failed_runs_listed_or_none():
    from records import failed_runs
    assert failed_runs([])[-1] == "None."
    assert failed_runs(["tone2 tt: no figures"])[-1] == "- tone2 tt: no figures"


# rows of each mode
def test_high_gain_rows_of_the_configuration():
    from records import mode_limits
    found = mode_limits(configuration(), {"hg": 1})
    assert found["sparam.s21_db"] == [("s21_hg", 15, None)]
    assert found["sparam.s11_db"] == [("s11_hg", None, -8)]
    assert found["sparam.mu_min"] == [("mu_hg", 1, None)]
    assert found["sparam.mu_prime_min"] == [("mu_prime_hg", 1, None)]
    assert found["tone2.iip3_dbm"] == [("iip3_hg", -15, None)]
    assert "powerup.idd_ma" not in found


def test_normal_rows_leave_the_modes_out():
    from records import mode_limits
    found = mode_limits(configuration())
    assert sorted(found["sparam.s21_db"]) == [("s21", 10, None), ("s21_guaranteed", 11, None)]
    assert found["tone2.iip3_dbm"] == [("iip3", -10, None)]
    assert found["powerup.idd_ma"] == [("startup", 1, None)]
    assert "powerup.idd_ua" not in found


def test_row_over_both_modes_counts_in_each():
    from records import mode_limits
    documents = [{"spec": [{"name": "gain", "figure": "sparam.s21_db", "min": 9,
                            "at": {"hg": [0, 1]}}]}]
    assert mode_limits(documents, {"hg": 1}) == {"sparam.s21_db": [("gain", 9, None)]}
    assert mode_limits(documents, {"hg": 0}) == {"sparam.s21_db": [("gain", 9, None)]}
    assert mode_limits(documents) == {}


# points of a mode
POINTS = {"tt tank_code=4.0": {}, "tt hg=1 tank_code=4.0": {}, "tt hg=1.0": {},
          "ss_cold hg=1.0": {}}


@pytest.mark.parametrize("settings, key", [
    ({"tank_code": 4}, "tt tank_code=4.0"),
    ({"hg": 1, "tank_code": 4}, "tt hg=1 tank_code=4.0"),
    ({"tank_code": 4.0, "hg": 1}, "tt hg=1 tank_code=4.0"),
    ({"hg": 1}, "tt hg=1.0"),
])
def test_point_of_exactly_these_settings(settings, key):
    from records import Run, point_key
    assert point_key(Run("sparam", "tt", ROOT, points=POINTS), "tt", settings) == key


def test_point_of_another_mode_is_not_taken():
    from records import Run, point_key
    run = Run("sparam", "tt", ROOT, points=POINTS)
    with pytest.raises(RecordError, match="0 points printed for hg=0"):
        point_key(run, "tt", {"hg": 0})
    with pytest.raises(RecordError, match="0 points"):
        point_key(run, "ff_hot", {"hg": 1})
