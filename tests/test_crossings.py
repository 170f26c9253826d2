"""Figures of both modes and their misses behind runs/crossings.md."""

import sys

import pytest

from conftest import ROOT, logged_run

sys.path.insert(0, str(ROOT / "scripts"))
from crossings import (LIMIT_MARK, Crossing, figures_at, judge, ranked,  # noqa: E402
                       summary)
from records import RecordError  # noqa: E402

CORNER = "ff_hot_1v9_rclow"
SPARAM = {"s21_db": 12.61, "s11_db": -16.94, "s22_db": -11.3, "mu_min": 1.000002, "mu_prime_min": 1.000491,
          "qs": 2.301, "vds_m1": 0.763}


def sparam(tmp_path, normal=12.61, high=13.4):
    return logged_run(tmp_path / "sparam", "sparam", CORNER, {
        f"{CORNER} hg=0.0": dict(SPARAM, s21_db=normal),
        f"{CORNER} hg=1.0": dict(SPARAM, s21_db=high, s11_db=-15.2),
    })


def results(tmp_path):
    return {
        ("sparam", CORNER): sparam(tmp_path),
        ("powerup", CORNER): logged_run(tmp_path / "powerup", "powerup", CORNER, {
            f"{CORNER} hg=0.0": {"idd_ma": 6.562, "power_mw": 12.47},
            f"{CORNER} hg=1.0": {"idd_ma": 9.813, "power_mw": 18.64},
        }),
        ("tone2", CORNER): logged_run(tmp_path / "tone2", "tone2", CORNER, {
            f"{CORNER} hg=0.0": {"iip3_dbm": 2.69},
            f"{CORNER} hg=1.0": {"iip3_dbm": -1.25},
        }),
    }


# figures of one mode
def test_each_mode_reads_its_own_point(tmp_path):
    found = results(tmp_path)
    normal, errors = figures_at(found, CORNER, 0)
    assert errors == []
    assert normal["sparam.s21_db"] == pytest.approx(12.61)
    assert normal["powerup.idd_ma"] == pytest.approx(6.562)
    high, errors = figures_at(found, CORNER, 1)
    assert errors == []
    assert high["sparam.s21_db"] == pytest.approx(13.4)
    assert high["sparam.s11_db"] == pytest.approx(-15.2)
    assert high["powerup.idd_ma"] == pytest.approx(9.813)
    assert high["tone2.iip3_dbm"] == pytest.approx(-1.25)


def test_failed_run_reads_failed_in_both_modes(tmp_path):
    found = results(tmp_path)
    found["tone2", CORNER] = RecordError(f"tone2 {CORNER}: signoff sim exited with 2")
    point = Crossing("ff", 105, 1.9, "low")
    for hg in (0, 1):
        figures, errors = figures_at(found, CORNER, hg)
        assert "tone2.iip3_dbm" not in figures
        assert errors == [f"tone2 {CORNER}: signoff sim exited with 2"]
        rows, _, _, _ = judge([point], found, {}, {}, hg)
        assert rows[0].endswith("| failed |")


def test_missing_run_is_listed(tmp_path):
    found = results(tmp_path)
    del found["powerup", CORNER]
    figures, errors = figures_at(found, CORNER, 1)
    assert "powerup.idd_ma" not in figures
    assert errors == [f"powerup {CORNER}: not run"]


def test_missing_mode_is_listed(tmp_path):
    found = results(tmp_path)
    found["sparam", CORNER] = logged_run(tmp_path / "only", "sparam", CORNER,
                                         {f"{CORNER} hg=0.0": SPARAM})
    figures, errors = figures_at(found, CORNER, 1)
    assert "sparam.s21_db" not in figures
    assert errors == [f"sparam {CORNER}: 0 points printed for hg=1"]


# misses
def test_high_gain_judged_by_its_own_rows(tmp_path):
    point = Crossing("ff", 105, 1.9, "low")
    bounds = {"sparam.s21_db": [("s21_hg", 15, None)], "sparam.s11_db": [("s11_hg", None, -8)]}
    rows, limit_misses, aim_misses, errors = judge([point], results(tmp_path), bounds, {}, 1)
    assert errors == []
    assert f"| 13.40 {LIMIT_MARK} | -15.20 |" in rows[0]
    assert limit_misses == {("sparam.s21_db", ("s21_hg", 15, None)): [(13.4, CORNER)]}
    assert aim_misses == {}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_miss_first_in_either_order(reverse):
    found = [(14.1, "tt_cold_1v9"), (12.3, "ff_hot_1v7_rclow"), (13.2, "ss_hot_1v7_rchigh")]
    found = found[::-1] if reverse else found
    assert [name for _, name in ranked(found, (15, None))] == \
        ["ff_hot_1v7_rclow", "ss_hot_1v7_rchigh", "tt_cold_1v9"]
    assert [name for _, name in ranked(found, (None, 13))] == \
        ["tt_cold_1v9", "ss_hot_1v7_rchigh", "ff_hot_1v7_rclow"]


@pytest.mark.parametrize("reverse", [False, True])
def test_long_summary_names_worst_and_nearest(reverse):
    found = [(14.9 - 0.1 * index, f"crossing_{index}") for index in range(8)]
    found = found[::-1] if reverse else found
    text = summary("S21 (dB)", (15, None), found, ".2f", 28, "s21_hg")
    assert text == ("S21 (dB) misses at least 15 (row s21_hg) at 8 of 28 crossings, worst 14.20 "
                    "at crossing_7 and nearest 14.90 at crossing_0.")
