import importlib.util

import pytest

from conftest import ROOT
from measure.wrdata import MeasureError

spec = importlib.util.spec_from_file_location("model_curves", ROOT / "scripts" / "model_curves.py")
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)


def write_runs(folder, names, text="gain_db = 14.5\nset_a1 = 5.29\nset_a3_hg = -138\n"):
    for name in names:
        place = folder / "model" / name
        place.mkdir(parents=True)
        (place / "command.log").write_text(text)


ALL = [name for corner in curves.CORNERS for name in (corner, corner + "_hg_1")]


@pytest.mark.parametrize("names", [ALL, [name.replace("_hg_1", "_hg_1.0") for name in ALL]
                                   + [corner + "_hg_0.0" for corner in curves.CORNERS]])
def test_runs_of_a_signoff_run_and_of_a_sweep(tmp_path, names):
    if "tt_hg_0.0" in names:
        names = [name for name in names if name not in curves.CORNERS]
    write_runs(tmp_path, names)
    runs = curves.read_runs(tmp_path)
    assert sorted(runs) == sorted((corner, hg) for corner in curves.CORNERS for hg in (0, 1))
    assert runs["ff_hot_rchigh", 1]["gain_db"] == 14.5
    assert curves.model_set(runs["tt", 0]) == {"A1": 5.29, "A3_HG": -138.0}


def test_missing_corner_fails(tmp_path):
    write_runs(tmp_path, [name for name in ALL if name != "ff_cold_hg_1"])
    with pytest.raises(MeasureError, match="no model run for ff_cold hg=1"):
        curves.read_runs(tmp_path)


def test_garbled_log_fails(tmp_path):
    write_runs(tmp_path, ALL, "gain_db = 14.5\nTraceback (most recent call last):\n")
    with pytest.raises(MeasureError, match="unparsed line"):
        curves.read_runs(tmp_path)


def test_missing_log_fails(tmp_path):
    write_runs(tmp_path, ALL)
    (tmp_path / "model" / "tt" / "command.log").unlink()
    with pytest.raises(MeasureError, match="missing"):
        curves.read_runs(tmp_path)
