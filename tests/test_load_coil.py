import importlib.util
import math
import subprocess
import sys

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("load_coil", ROOT / "scripts" / "load_coil.py")
load_coil = importlib.util.module_from_spec(spec)
spec.loader.exec_module(load_coil)

KIT = {"m4_sheet": 0.047, "m4_area": 8.42, "m4_fringe": 36.68,
       "m5_sheet": 0.029, "m5_area": 6.32, "m5_fringe": 38.85}


def test_wheeler_by_hand():
    # inner 127 um, mean 183.5 um, fill 113/367:
    # 2.25 mu0 20.25 183.5e-6 / (1 + 3.55 * 0.3079) = 5.020 nH
    value = load_coil.inductance(4.5, 11, 2, 240)
    assert value == pytest.approx(5.020e-9, rel=2e-3)


def test_one_turn_is_an_octagon():
    # centre line 90 um across: eight sides of 90 tan(22.5 deg)
    assert load_coil.track_length(1, 10, 2, 100) == pytest.approx(8 * 90 * math.tan(math.pi / 8))
    # half a second turn at 90 - 24 = 66 um
    assert load_coil.track_length(1.5, 10, 2, 100) == pytest.approx(
        8 * math.tan(math.pi / 8) * (90 + 0.5 * 66))


def test_resistance_and_capacitance_of_the_track():
    tech = dict.fromkeys(KIT, 0.0)
    tech.update(m5_sheet=0.1, m5_area=1.0)
    spiral = load_coil.coil(1, 10, 2, 100, tech)
    length = 8 * 90 * math.tan(math.pi / 8)
    assert spiral["r"] == pytest.approx(0.1 * length / 10)
    # area only, 10 um wide, half at each end
    assert spiral["c_end"] == pytest.approx(1e-18 * length * 10 / 2)


def test_the_committed_coil():
    spiral = load_coil.coil(load_coil.TURNS, load_coil.WIDTH_UM, load_coil.SPACE_UM,
                            load_coil.OUTER_UM, KIT)
    assert spiral["l"] == pytest.approx(5.02e-9, abs=0.01e-9)
    assert spiral["c_end"] == pytest.approx(206e-15, abs=1e-15)
    assert spiral["q"] > 10


def test_turns_that_do_not_fit_fail():
    with pytest.raises(ValueError, match="do not fit"):
        load_coil.inductance(6, 20, 2, 240)


def test_kit_values_are_read():
    assert load_coil.tech_values(load_coil.kit_tech()) == pytest.approx(KIT)


def test_tech_file_without_capacitance_fails(tmp_path):
    tech = tmp_path / "nokit.tech"
    tech.write_text("resist (allm4)/metal4 47000\n")
    with pytest.raises(SystemExit, match="m4 area"):
        load_coil.tech_values(tech)


def test_narrow_track_fails_its_q(monkeypatch):
    monkeypatch.setattr(load_coil, "WIDTH_UM", 6.0)
    with pytest.raises(SystemExit, match="under the 10"):
        load_coil.main(["--check"])


def test_committed_file_matches_the_geometry():
    result = subprocess.run([sys.executable, "scripts/load_coil.py", "--check"], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
