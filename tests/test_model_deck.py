import re

import pytest

from cavmin import kit
from cavmin.spice import runner

NUMBER = re.compile(r"^\s*\d+\s+\S+\s+(\S+)\s*$", re.M)


def currents(folder, models, form, device, width, sweep):
    deck = runner.fill(runner.template("idvg.sp"), device=device, form=form, models=models, gmin=f"{kit.GMIN:g}",
                       temp="-40", width=width, length=0.15, gate=sweep[0], drain=sweep[1])
    log = runner.run_one(runner.Run(folder, deck))
    found = NUMBER.findall(log)
    if not found:
        raise AssertionError(f"no currents printed in {folder}")
    return found


@pytest.mark.parametrize("device, width, sweep", [
    ("sky130_fd_pr__nfet_01v8", 0.65, ("0 1.8 0.3", "0.05 1.85 0.6")),
    ("sky130_fd_pr__pfet_01v8_hvt", 1.0, ("0 -1.8 -0.3", "-0.05 -1.85 -0.6")),
])
def test_included_deck_equals_lib_section(tmp_path, device, width, sweep):
    path, _ = kit.model_deck("ss", tmp_path / "models")
    included = currents(tmp_path / "include", f'.include "{path}"', "include", device, width, sweep)
    loaded = currents(tmp_path / "lib", f'.lib "{kit.combined_library()}" ss', "lib", device, width, sweep)
    assert len(included) == 28
    assert included == loaded
