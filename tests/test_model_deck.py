import re

import pytest

from cavmin import CavminError, kit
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


def test_the_model_hash_follows_a_nested_model_file(tmp_path, monkeypatch):
    kit_root = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    (kit_root / "corners").mkdir(parents=True)
    (kit_root / "sky130.lib.spice").write_text('.lib tt\n.param mismatch_factor=1\n.include "corners/tt.spice"\n.endl\n')
    (kit_root / "corners" / "tt.spice").write_text('.include "fet.spice"\n')
    (kit_root / "corners" / "fet.spice").write_text(".model nfet nmos level=54 vth0=0.40\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    _, before = kit.model_deck("tt", tmp_path / "models")
    (kit_root / "corners" / "fet.spice").write_text(".model nfet nmos level=54 vth0=0.41\n")
    _, after = kit.model_deck("tt", tmp_path / "models")
    assert before != after


def test_a_missing_nested_model_file_raises(tmp_path, monkeypatch):
    kit_root = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    (kit_root / "corners").mkdir(parents=True)
    (kit_root / "sky130.lib.spice").write_text('.lib tt\n.include "corners/tt.spice"\n.endl\n')
    (kit_root / "corners" / "tt.spice").write_text('.include "gone.spice"\n')
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(CavminError, match="gone.spice"):
        kit.model_deck("tt", tmp_path / "models")
