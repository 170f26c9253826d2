"""The step, the best figures and the edits behind runs/hg_attempts.md."""

import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "scripts"))
from hg_attempts import best, best_worst, corner_figures, currents, edit, mode_point  # noqa: E402
from records import RecordError, Run, parse  # noqa: E402

CORNERS = ("tt", "ff_hot")
SPARAM = {"s21_db": 0.0, "s11_db": -19.0, "qs": 2.1, "vgs_m1": 1.0, "vds_m1": 0.5}


def text(name):
    return (CASES / "records" / name).read_text()


def sparam_run(corner, normal, high, keys=("hg=0.0", "hg=1.0")):
    points = {f"{corner} {keys[0]}": dict(SPARAM, s21_db=normal),
              f"{corner} {keys[1]}": dict(SPARAM, s21_db=high)}
    return Run("sparam", corner, ROOT, points=points)


def noise_run(corner, nf):
    return Run("noise", corner, ROOT, points={f"{corner} hg=1.0": {"nf_db": nf}})


def figures(s21, nf=2.5, s11=-18.0):
    return {"s21_hg": s21, "nf_hg": nf, "s11_hg": s11}


# step
def test_step_from_signoff_output():
    sparam = parse("sparam", "ff_hot_rchigh", ROOT, 0, text("sparam_hg.txt"), "")
    noise = parse("noise", "ff_hot_rchigh", ROOT, 0, text("noise_hg.txt"), "")
    found = corner_figures(sparam, noise, "ff_hot_rchigh")
    assert found["s21_normal"] == pytest.approx(11.567)
    assert found["s21_hg"] == pytest.approx(12.169)
    assert found["step"] == pytest.approx(0.602)
    assert found["s11_hg"] == pytest.approx(-20.526)
    assert found["nf_hg"] == pytest.approx(3.3013)
    assert found["vds_hg"] == pytest.approx(0.53417)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_step_whatever_order_the_points_come_in(order):
    points = {f"tt hg={hg}.0": dict(SPARAM, s21_db=(12.8, 13.7)[hg]) for hg in order}
    sparam = Run("sparam", "tt", ROOT, points=points)
    assert corner_figures(sparam, noise_run("tt", 2.6), "tt")["step"] == pytest.approx(0.9)


def test_step_can_be_negative():
    found = corner_figures(sparam_run("ff_hot", 12.8, 12.3), noise_run("ff_hot", 2.9), "ff_hot")
    assert found["step"] == pytest.approx(-0.5)


def test_setting_read_as_integer_or_float():
    run = sparam_run("tt", 12.8, 13.7, keys=("hg=0", "hg=1"))
    assert mode_point(run, "tt", 1, ["s21_db"])["s21_db"] == pytest.approx(13.7)


# failed and missing runs
def test_failed_run_fails():
    with pytest.raises(RecordError, match="exited"):
        corner_figures(RecordError("sparam tt: signoff sim exited with 2"),
                       noise_run("tt", 2.6), "tt")
    with pytest.raises(RecordError, match="exited"):
        corner_figures(sparam_run("tt", 12.8, 13.7),
                       RecordError("noise tt: signoff sim exited with 2"), "tt")


def test_missing_run_fails():
    with pytest.raises(RecordError, match="not run"):
        corner_figures(sparam_run("tt", 12.8, 13.7), None, "tt")
    with pytest.raises(RecordError, match="not run"):
        currents(None)


def test_missing_mode_fails():
    sparam = Run("sparam", "tt", ROOT, points={"tt hg=0.0": dict(SPARAM)})
    with pytest.raises(RecordError, match="no figures at hg=1"):
        corner_figures(sparam, noise_run("tt", 2.6), "tt")


def test_missing_figure_fails():
    noise = Run("noise", "tt", ROOT, points={"tt hg=1.0": {"onoise": 1e-9}})
    with pytest.raises(RecordError, match="nf_db not printed"):
        corner_figures(sparam_run("tt", 12.8, 13.7), noise, "tt")


def test_figures_of_another_corner_are_not_taken():
    with pytest.raises(RecordError, match="no figures"):
        corner_figures(sparam_run("ss_cold", 12.3, 13.2), noise_run("tt", 2.6), "tt")


# best figures
TABLE = {
    ("as_designed", "tt"): figures(13.75, nf=2.64),
    ("as_designed", "ff_hot"): figures(12.20, nf=3.21),
    ("every_lever", "tt"): figures(14.50, nf=2.35),
    ("every_lever", "ff_hot"): figures(12.26, nf=2.95),
    ("more_current", "tt"): figures(14.09, nf=2.59),
    ("more_current", "ff_hot"): figures(11.86, nf=3.23),
}
ATTEMPTS = ["as_designed", "more_current", "every_lever"]


@pytest.mark.parametrize("attempts", [ATTEMPTS, ATTEMPTS[::-1]])
def test_best_in_either_order(attempts):
    assert best(TABLE, attempts, CORNERS, "s21_hg", True) == \
        (pytest.approx(14.50), "every_lever", "tt")
    assert best(TABLE, attempts, CORNERS[::-1], "nf_hg", False) == \
        (pytest.approx(2.35), "every_lever", "tt")


@pytest.mark.parametrize("attempts", [ATTEMPTS, ATTEMPTS[::-1]])
def test_best_worst_corner_in_either_order(attempts):
    assert best_worst(TABLE, attempts, CORNERS, "s21_hg", True) == \
        (pytest.approx(12.26), "every_lever", "ff_hot")
    assert best_worst(TABLE, attempts, CORNERS, "nf_hg", False) == \
        (pytest.approx(2.95), "every_lever", "ff_hot")


def test_best_lowest_s11():
    table = dict(TABLE)
    table["more_current", "ff_hot"] = figures(11.86, s11=-20.5)
    assert best(table, ATTEMPTS, CORNERS, "s11_hg", False) == \
        (pytest.approx(-20.5), "more_current", "ff_hot")


@pytest.mark.parametrize("best_of", [best, best_worst])
def test_best_with_a_failed_corner_fails(best_of):
    table = dict(TABLE)
    table["every_lever", "ff_hot"] = None
    with pytest.raises(RecordError, match="every_lever ff_hot"):
        best_of(table, ATTEMPTS, CORNERS, "s21_hg", True)


@pytest.mark.parametrize("best_of", [best, best_worst])
def test_best_with_a_missing_corner_fails(best_of):
    table = {key: value for key, value in TABLE.items() if key != ("as_designed", "ff_hot")}
    with pytest.raises(RecordError, match="as_designed ff_hot"):
        best_of(table, ATTEMPTS, CORNERS, "nf_hg", False)


# edits to a copy
def test_edit_changes_the_copy(tmp_path):
    (tmp_path / "lna.spice").write_text("xls src vss_rf coil l=0.3n\n")
    edit(tmp_path, [("lna.spice", "coil l=0.3n\n", "coil l=0.05n\n")])
    assert (tmp_path / "lna.spice").read_text() == "xls src vss_rf coil l=0.05n\n"


@pytest.mark.parametrize("content", ["xls src vss_rf coil l=0.2n\n", "l=0.3n\nl=0.3n\n"])
def test_edit_not_found_exactly_once_fails(tmp_path, content):
    (tmp_path / "lna.spice").write_text(content)
    with pytest.raises(RecordError, match="expected once"):
        edit(tmp_path, [("lna.spice", "l=0.3n\n", "l=0.05n\n")])
    assert (tmp_path / "lna.spice").read_text() == content


def test_edit_through_a_symlink_fails(tmp_path):
    project = tmp_path / "project.spice"
    project.write_text(".param rg_m1=21.45\n")
    (tmp_path / "copy").mkdir()
    (tmp_path / "copy" / "gate_resistance.spice").symlink_to(project)
    with pytest.raises(RecordError, match="symlink"):
        edit(tmp_path / "copy", [("gate_resistance.spice", "21.45", "7.2")])
    assert project.read_text() == ".param rg_m1=21.45\n"
