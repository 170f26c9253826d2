import importlib.util
import subprocess
import sys

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("gate_resistance", ROOT / "scripts" / "gate_resistance.py")
gate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gate)

SHEET = 48.2
CONTACT = 152.0 + 9.3


def test_one_end_is_a_third_of_the_poly():
    # ten 5 by 0.15 um fingers: 1607 ohm of poly each, a third of it plus one contact
    assert gate.gate_resistance(5, 0.15, 10, 1, SHEET, CONTACT) == pytest.approx(69.69, abs=0.01)


def test_both_ends_is_a_twelfth_and_two_contacts():
    assert gate.gate_resistance(5, 0.15, 10, 2, SHEET, CONTACT) == pytest.approx(21.45, abs=0.01)
    assert gate.gate_resistance(5, 0.15, 20, 2, SHEET, CONTACT) == pytest.approx(10.73, abs=0.01)


def test_kit_values_are_read():
    values = gate.tech_values(gate.kit_tech())
    assert values == {"poly_sheet": 48.2, "poly_contact": 152.0, "li_contact": 9.3}


def test_tech_file_without_poly_fails(tmp_path):
    tech = tmp_path / "nokit.tech"
    tech.write_text("contact pc,xpc 152000\ncontact mcon 9300\n")
    with pytest.raises(SystemExit, match="poly_sheet"):
        gate.tech_values(tech)


def test_committed_file_matches_the_layout():
    result = subprocess.run([sys.executable, "scripts/gate_resistance.py", "--check"], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
