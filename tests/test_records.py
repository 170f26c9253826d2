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
