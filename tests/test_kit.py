from pathlib import Path

import pytest

from cavmin import CavminError, kit


def variant(cases, tmp_path, old, new):
    text = (cases / "header.lib").read_text()
    assert old in text
    path = tmp_path / "header.lib"
    path.write_text(text.replace(old, new))
    return path


# header

def test_shipped_header():
    header = kit.read_header()
    for edge in ("rise", "fall"):
        assert header[f"input_threshold_pct_{edge}"] == 50
        assert header[f"output_threshold_pct_{edge}"] == 50
        assert header[f"slew_lower_threshold_pct_{edge}"] == 20
        assert header[f"slew_upper_threshold_pct_{edge}"] == 80
    assert header["slew_derate_from_library"] == 1
    assert header["time_unit_si"] == pytest.approx(1e-9, rel=1e-12)
    assert header["capacitive_load_unit_si"] == pytest.approx(1e-12, rel=1e-12)


def test_header_copy_reads_like_the_kit(cases):
    assert kit.read_header(cases / "header.lib") == kit.read_header()


def test_header_without_an_attribute(cases):
    with pytest.raises(CavminError, match="slew_lower_threshold_pct_rise"):
        kit.read_header(cases / "header_no_lower_rise.lib")


def test_garbled_unit(cases, tmp_path):
    path = variant(cases, tmp_path, 'time_unit : "1ns"', 'time_unit : "1parsec"')
    with pytest.raises(CavminError, match="time_unit"):
        kit.read_header(path)


def test_garbled_load_unit(cases, tmp_path):
    path = variant(cases, tmp_path, '"pf"', '"furlong"')
    with pytest.raises(CavminError, match="capacitive_load_unit"):
        kit.read_header(path)


# a header line, its key, values just past its limits and values just inside them
LIMITED = [("output_threshold_pct_fall : 50.000000000", "output_threshold_pct_fall", ["100", "0", "100.000001"], ["99.9", "0.1"]),
           ("slew_derate_from_library : 1.0000000000", "slew_derate_from_library", ["0", "0.0", "-1e-06"], ["1e-06", "0.5"])]


@pytest.mark.parametrize("line, key, value", [(line, key, value) for line, key, past, _ in LIMITED for value in past])
def test_header_value_past_its_limit(cases, tmp_path, line, key, value):
    path = variant(cases, tmp_path, line, f"{key} : {value}")
    with pytest.raises(CavminError, match=key):
        kit.read_header(path)


@pytest.mark.parametrize("line, key, value", [(line, key, value) for line, key, _, inside in LIMITED for value in inside])
def test_header_value_inside_its_limit(cases, tmp_path, line, key, value):
    path = variant(cases, tmp_path, line, f"{key} : {value}")
    assert kit.read_header(path)[key] == float(value)


def test_threshold_that_is_no_number(cases, tmp_path):
    path = variant(cases, tmp_path, "input_threshold_pct_rise : 50.000000000", "input_threshold_pct_rise : half")
    with pytest.raises(CavminError, match="input_threshold_pct_rise"):
        kit.read_header(path)


# cell names

def test_full_name():
    assert kit.full_name("inv_2") == "sky130_fd_sc_hd__inv_2"
    assert kit.full_name("sky130_fd_sc_hd__inv_2") == "sky130_fd_sc_hd__inv_2"
    assert kit.short_name("sky130_fd_sc_hd__nor3_1") == "nor3_1"


def test_full_name_of_another_library():
    with pytest.raises(CavminError, match="nokit"):
        kit.full_name("nokit__inv_2")


def test_full_name_of_an_unknown_cell():
    with pytest.raises(CavminError, match="inv_99"):
        kit.full_name("inv_99")


# kit folder

def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CavminError, match="PDK_ROOT"):
        kit.pdk_root()


def test_pdk_root_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CavminError, match=kit.KIT):
        kit.pdk_root()


# cell netlist

def test_read_inv_2():
    cell = kit.read_cell("inv_2")
    assert cell.name == "sky130_fd_sc_hd__inv_2"
    assert len(cell.devices) == 4
    assert sorted(device.width for device in cell.devices) == pytest.approx([0.65, 0.65, 1.0, 1.0], rel=1e-12)
    assert [device.length for device in cell.devices] == pytest.approx([0.15] * 4, rel=1e-12)
    assert {device.model for device in cell.devices} == set(kit.DEVICES)
    assert cell.inputs == ("A",)
    assert cell.outputs == ("Y",)
    assert cell.text.rstrip().endswith(".ends")


def test_read_nor3_1():
    assert kit.read_cell("nor3_1").inputs == ("A", "B", "C")


def test_garbled_transistor_line(cases):
    path = cases / "inv_2_garbled.spice"
    with pytest.raises(CavminError, match=rf"{path.name}:3\b"):
        kit.read_cell("inv_2", path)


def test_unknown_device_model(cases):
    with pytest.raises(CavminError, match="sky130_fd_pr__nfet_01v8_lvt"):
        kit.read_cell("inv_2", cases / "inv_2_unknown_model.spice")


def test_missing_ends(cases):
    with pytest.raises(CavminError, match=r"\.ends"):
        kit.read_cell("inv_2", cases / "inv_2_no_ends.spice")


def test_missing_netlist(tmp_path):
    with pytest.raises(CavminError, match="no cell netlist"):
        kit.read_cell("inv_2", tmp_path / "absent.spice")


# models and layout

def test_model_lines_of_tt():
    lines = kit.model_lines("tt")
    params = [line for line in lines if line.lower().startswith(".param")]
    includes = [line for line in lines if line.lower().startswith(".include")]
    assert params and includes
    assert len(params) + len(includes) == len(lines)
    for line in includes:
        target = Path(line.split(None, 1)[1].strip('"'))
        assert target.is_absolute()
        assert target.is_file()


def test_model_lines_of_an_unknown_section():
    with pytest.raises(CavminError, match="nokit"):
        kit.model_lines("nokit")


def test_cell_area():
    assert kit.cell_area("inv_2") == pytest.approx(3.7536, abs=1e-9)
