import subprocess

import pytest

from conftest import ROOT

PATCHES = sorted((ROOT / "tests" / "faults" / "model").glob("*.patch"))


def test_five_model_faults():
    assert [patch.stem for patch in PATCHES] == ["a3_flipped", "a3_zero", "hg_inverted",
                                                 "noise_removed", "output_scaled"]


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.stem)
def test_fault_applies_to_the_model(patch):
    assert patch.read_text().startswith("Deliberate test bug: ")
    checked = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(patch)], cwd=ROOT,
                             capture_output=True, text=True, check=False)
    assert checked.returncode == 0, checked.stdout + checked.stderr
