import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
from pad_sweep import design_lg_nh  # noqa: E402
from records import RecordError  # noqa: E402


def test_design_lg_is_read_from_the_top_level(tmp_path):
    deck = tmp_path / "lna.spice"
    deck.write_text(".param pad_in=100f\n.param lg=13.5n\n")
    assert design_lg_nh(deck) == 13.5


def test_design_lg_missing_fails(tmp_path):
    deck = tmp_path / "lna.spice"
    deck.write_text(".param pad_in=100f\n")
    with pytest.raises(RecordError, match="lg"):
        design_lg_nh(deck)
