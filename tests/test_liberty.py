import shutil
import subprocess
from dataclasses import asdict

import numpy as np
import pytest

from cavmin import CavminError, kit
from cavmin.liberty import reader, writer

NAMES = {"ntv": ("cavmin__tt_025C_0v70", "tt_025C_0v70", 0.7, 25.0),
         "ss_n40C_1v28": ("cavmin__ss_n40C_1v28", "ss_n40C_1v28", 1.28, -40.0)}


@pytest.fixture
def header(cases):
    return kit.read_header(cases / "header.lib")


def written(small_char, header, corner="ntv", cells=("inv_2", "nor3_1")):
    found = [small_char(cell, corner) for cell in cells]
    return found, writer.write(found, found[0]["corner"], header, "tests")


def close(read, wanted):
    np.testing.assert_allclose(read, wanted, rtol=5e-7, atol=0)


# write and read back

def test_tables_read_back(small_char, header):
    found, text = written(small_char, header)
    top = reader.parse(text)
    for item in found:
        cell = top.find("cell", item["cell"])
        assert float(cell.attributes["area"]) == pytest.approx(item["area"], rel=5e-7)
        output = cell.find("pin", "Y")
        assert output.attributes["function"] == item["functions"]["Y"]
        timings = output.all("timing")
        assert [timing.attributes["related_pin"] for timing in timings] == item["inputs"]
        for timing, group in zip(timings, item["groups"]):
            assert timing.attributes["timing_sense"] == "negative_unate"
            for kind, values in group["tables"].items():
                (table,) = timing.all(kind)
                close(table.values("index_1"), np.array(item["index_1"]) / 1e-9)
                close(table.values("index_2"), np.array(item["index_2"]) / 1e-12)
                close(table.values("values").reshape(3, 3), np.array(values) / 1e-9)


def test_pin_capacitance_reads_back(small_char, header):
    found, text = written(small_char, header, cells=("nor3_1",))
    cell = reader.parse(text).find("cell", found[0]["cell"])
    for pin, caps in found[0]["capacitance"].items():
        attributes = cell.find("pin", pin).attributes
        assert attributes["direction"] == "input"
        assert float(attributes["rise_capacitance"]) == pytest.approx(caps["rise_capacitance"] / 1e-12, rel=5e-7)
        assert float(attributes["fall_capacitance"]) == pytest.approx(caps["fall_capacitance"] / 1e-12, rel=5e-7)


@pytest.mark.parametrize("corner", sorted(NAMES))
def test_library_name_and_conditions(small_char, header, corner):
    library, condition, vdd, temp = NAMES[corner]
    top = reader.parse(written(small_char, header, corner)[1])
    assert top.names == [library]
    assert top.attributes["default_operating_conditions"] == condition
    conditions = top.find("operating_conditions", condition)
    assert float(conditions.attributes["voltage"]) == vdd
    assert float(conditions.attributes["temperature"]) == temp
    assert float(top.attributes["nom_voltage"]) == vdd
    assert float(top.attributes["nom_temperature"]) == temp
    assert writer.library_name(asdict(kit.corner(corner))) == library


def test_write_nothing(header):
    with pytest.raises(CavminError, match="no cell"):
        writer.write([], {"name": "ntv"}, header, "tests")


def test_write_cells_of_another_corner(small_char, header):
    found = [small_char("inv_2", "ntv"), small_char("nor3_1", "ss_n40C_1v28")]
    with pytest.raises(CavminError, match="ss_n40C_1v28"):
        writer.write(found, found[0]["corner"], header, "tests")


# reader

@pytest.mark.parametrize("text", [
    "library (x) { cell (y) { area : 1; }",
    "library (x) { area : 1 }",
    "library (x) { cell (y) { area : 1 } }",
    "library (x) { area : 1; } }",
    "cell (y) { area : 1; }",
    "library (x) { area 1; }",
    'library (x) { time_unit : "1ns; }',
    "",
], ids=["unclosed_group", "no_semicolon", "no_semicolon_in_cell", "extra_brace", "no_library", "no_colon",
        "unclosed_string", "empty"])
def test_garbled_liberty(text):
    with pytest.raises(CavminError):
        reader.parse(text)


def test_missing_semicolon_between_attributes():
    with pytest.raises(CavminError):
        reader.parse('library (x) { time_unit : "1ns" voltage_unit : "1V"; }')


def test_empty_string_attribute():
    assert reader.parse('library (x) { a : ""; }').attributes["a"] == ""


def test_missing_file(tmp_path):
    with pytest.raises(CavminError):
        reader.read(tmp_path / "absent.lib")


# other readers of the written file

@pytest.fixture(params=sorted(NAMES))
def library_file(request, small_char, header, tmp_path):
    path = tmp_path / f"{NAMES[request.param][0]}.lib"
    path.write_text(written(small_char, header, request.param)[1])
    return path


def test_opensta_reads_the_library(library_file):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    commands = f"read_liberty {library_file}\nreport_lib_cell {library_file.stem}/sky130_fd_sc_hd__nor3_1\n"
    done = subprocess.run([sta, "-no_init", "-exit"], input=commands, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert "Warning" not in log and "Error" not in log, log
    assert f"Library {library_file.stem}" in log, log


def test_yosys_reads_the_library(library_file):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    done = subprocess.run([yosys, "-q", "-p", f"read_liberty -lib {library_file}"], capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert "ERROR" not in log.upper(), log
