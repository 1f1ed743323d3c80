import re
import tomllib
from pathlib import Path

from cavmin import kit

ROOT = Path(__file__).parent.parent


def config():
    return tomllib.loads((ROOT / "signoff" / "cavmin.toml").read_text())


def test_signoff_runs_at_the_gmin_of_the_decks():
    assert f"gmin={kit.GMIN:g}" in config()["spice"]["options"].split()


def test_signoff_corners_are_the_project_corners():
    corners = {entry["name"]: entry for entry in config()["corner"]}
    assert set(corners) == set(kit.CORNERS)
    for name, entry in corners.items():
        corner = kit.CORNERS[name]
        assert (entry["process"], entry["vdd"], entry["temp"]) == (corner.process, corner.vdd, corner.temp)
        assert entry["lib"] == [f"build/lib/{name}/*.lib"]


def test_signoff_judges_the_cells_that_make_builds():
    cells = re.search(r"^CELLS := (.*)$", (ROOT / "Makefile").read_text(), re.M)[1].split()
    assert config()["library"]["cells"] == [kit.full_name(cell) for cell in cells]
