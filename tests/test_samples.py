from pathlib import Path

import numpy as np
import pytest

from cavmin import kit
from cavmin.liberty import reader

ROOT = Path(__file__).parent.parent


def sample(corner):
    found = sorted((ROOT / "lib" / corner).glob("*.lib"))
    assert len(found) == 1, f"lib/{corner} holds {len(found)} Liberty files"
    return reader.read(found[0])


@pytest.mark.parametrize("cell", ["inv_2", "nor3_1"])
def test_ss_index_holds_every_kit_index_value(cell):
    template = sample("ss_n40C_1v28").find("lu_table_template", f"cavmin_{cell}")
    slews, loads = kit.kit_index(cell, "ss_n40C_1v28")
    for ours, kits in ((template.values("index_1"), slews), (template.values("index_2"), loads)):
        assert all(np.isclose(ours, value, rtol=1e-6).any() for value in kits)
