from pathlib import Path

import pytest

from cavmin import kit
from cavmin.spice import runner

TEMPLATES = sorted(Path(runner.TEMPLATES).glob("*.sp"))


def test_there_are_templates():
    assert len(TEMPLATES) >= 2


@pytest.mark.parametrize("path", TEMPLATES, ids=lambda path: path.name)
def test_every_deck_sets_the_gmin_of_the_project(path):
    text = path.read_text()
    assert text.startswith("* "), "a deck starts with its title line"
    assert ".option gmin={gmin}" in text
    assert f"{kit.GMIN:g}" == "1e-15"


def test_characterisation_deck_carries_gmin(tmp_path):
    from cavmin.liberty.characterise import Characteriser

    cell = Characteriser("nor3_1", "ntv", tmp_path)
    cell.windows = {(1e-15, edge): 1e-8 for edge in ("rise", "fall")}
    deck = cell.deck(cell.states[0], [(1e-9, 1e-15)])
    assert ".option gmin=1e-15" in deck
    assert "vside_b B 0 0" in deck and "vside_c C 0 0" in deck
    assert deck.count("tran ") == 2
