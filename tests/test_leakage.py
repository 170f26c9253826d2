"""The power-down current behind runs/leakage.md, its row and its highest crossing."""

import sys

import pytest

from conftest import ROOT, configuration, logged_run

sys.path.insert(0, str(ROOT / "scripts"))
from leakage import highest, leakage, power_down_row  # noqa: E402
from records import RecordError  # noqa: E402



def powerup(tmp_path, corner, current_ua, key=None):
    points = {key or f"{corner} en=0.0": {"idd_ma": current_ua / 1e3,
                                          "power_mw": current_ua * 1.9e-3,
                                          "idd_ua": current_ua}}
    return logged_run(tmp_path / corner, "powerup", corner, points)


# the row
def test_row_of_the_configuration():
    assert power_down_row(configuration()) == (1, ["tt"])


@pytest.mark.parametrize("change", [
    {"figure": "powerup.idd_ma"},
    {"at": {"en": 0, "hg": 1}},
    {"at": {}},
    {"max": None, "min": 0.5},
])
def test_row_of_another_kind_fails(change):
    row = {"name": "pd_current", "figure": "powerup.idd_ua", "at": {"en": 0}, "max": 1,
           "corners": ["tt"]}
    row.update(change)
    row = {key: value for key, value in row.items() if value is not None}
    with pytest.raises(RecordError, match="pd_current"):
        power_down_row([{"spec": [row]}])


def test_missing_row_fails():
    with pytest.raises(RecordError, match="0 rows named pd_current"):
        power_down_row([{"spec": [{"name": "current_hg", "figure": "powerup.idd_ma"}]}])


# currents
def test_current_as_logged(tmp_path):
    results = {"tt": powerup(tmp_path, "tt", 0.00048549551),
               "ff_hot": powerup(tmp_path, "ff_hot", 3.2514, key="ff_hot en=0")}
    assert leakage(results, "tt") == pytest.approx(0.00048549551, rel=1e-12)
    assert leakage(results, "ff_hot") == pytest.approx(3.2514)


def test_failed_run_fails():
    results = {"tt": RecordError("powerup tt: signoff sim exited with 2")}
    with pytest.raises(RecordError, match="exited with 2"):
        leakage(results, "tt")


def test_missing_run_fails(tmp_path):
    with pytest.raises(RecordError, match="powerup ff_hot: not run"):
        leakage({"tt": powerup(tmp_path, "tt", 0.0005)}, "ff_hot")


def test_current_of_normal_operation_is_not_taken(tmp_path):
    results = {"tt": powerup(tmp_path, "tt", 3290.0, key="tt")}
    with pytest.raises(RecordError, match="0 points printed for en=0"):
        leakage(results, "tt")


@pytest.mark.parametrize("reverse", [False, True])
def test_highest_in_either_order(reverse):
    currents = {"tt_cold_1v7": 0.0002, "ff_hot_1v9_rclow": 4.1, "ss_hot_1v9_rchigh": 1.3,
                "ff_hot_1v9_rchigh": 4.1}
    if reverse:
        currents = dict(reversed(currents.items()))
    assert highest(currents) == (pytest.approx(4.1), "ff_hot_1v9_rchigh")


def test_highest_of_nothing_fails():
    with pytest.raises(RecordError):
        highest({})
