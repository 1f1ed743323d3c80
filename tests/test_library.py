import json

import pandas as pd
import pytest

from cavmin import CavminError
from cavmin.checks import listed, offgrid
from cavmin.liberty import library

INV = "sky130_fd_sc_hd__inv_2"
NOR = "sky130_fd_sc_hd__nor3_1"
LIBRARY = "cavmin__tt_025C_0v70"


def offgrid_row(cell, arc, point, error_pct, passes):
    measured = 1e-9
    table = measured * (1 + error_pct / 100)
    return [cell, "ntv", arc, "fall", "slew", point, 2e-9, 3e-15, table, measured, error_pct, (table - measured) * 1e12,
            abs(error_pct) / 5, passes]


def make_build(tmp_path, small_char, rows, cells=("inv_2", "nor3_1")):
    build = tmp_path / "build"
    (build / "char" / "ntv").mkdir(parents=True)
    (build / "check").mkdir()
    for cell in cells:
        (build / "char" / "ntv" / f"{cell}.json").write_text(json.dumps(small_char(cell, "ntv")))
    pd.DataFrame(rows, columns=offgrid.COLUMNS).to_csv(build / "check" / "offgrid_ntv.csv", index=False)
    return build


PASSING = [offgrid_row(INV, "A->Y negative_unate", "index_1", 1.2, True),
           offgrid_row(NOR, "A->Y negative_unate", "index_1", -0.8, True),
           offgrid_row(NOR, "C->Y negative_unate", "last_2", 4.99, True)]
FAILING = offgrid_row(NOR, "B->Y negative_unate", "both", 7.31, False)


# library stage

def test_failing_cell_is_left_out(tmp_path, small_char):
    build = make_build(tmp_path, small_char, PASSING + [FAILING])
    path = library.build_library(["inv_2", "nor3_1"], "ntv", build)
    assert path == build / "lib" / "ntv" / f"{LIBRARY}.lib"
    text = path.read_text()
    assert INV in text
    assert "nor3_1" not in text
    left = pd.read_csv(build / "check" / "left_out_ntv.csv")
    assert list(left.columns) == library.LEFT_OUT
    assert left.to_dict("records") == [{"cell": NOR, "corner": "ntv", "reason": "off-grid both",
                                        "arc": "B->Y negative_unate fall slew", "error_pct": 7.31,
                                        "error_ps": pytest.approx(73.1, rel=1e-9)}]


def test_passing_cells_are_all_written(tmp_path, small_char):
    build = make_build(tmp_path, small_char, PASSING)
    text = library.build_library(["inv_2", "nor3_1"], "ntv", build).read_text()
    assert INV in text and NOR in text
    assert pd.read_csv(build / "check" / "left_out_ntv.csv").empty


def test_midpoint_miss_is_left_out(tmp_path, small_char):
    build = make_build(tmp_path, small_char, PASSING, cells=("inv_2",))
    path = build / "char" / "ntv" / "inv_2.json"
    found = json.loads(path.read_text())
    found["midpoint_misses"] = [{"arc": "A->Y negative_unate rise delay", "slew": 2e-9, "load": 3e-15,
                                 "table": 1.06e-9, "ngspice": 1e-9}]
    path.write_text(json.dumps(found))
    assert library.build_library(["inv_2"], "ntv", build) is None
    assert not list((build / "lib" / "ntv").glob("*.lib"))
    (row,) = pd.read_csv(build / "check" / "left_out_ntv.csv").to_dict("records")
    assert (row["cell"], row["reason"]) == (INV, "midpoint")
    assert row["error_pct"] == pytest.approx(6.0, rel=1e-9)


def test_missing_offgrid_check(tmp_path, small_char):
    build = make_build(tmp_path, small_char, PASSING)
    (build / "check" / "offgrid_ntv.csv").unlink()
    with pytest.raises(CavminError, match="offgrid_ntv.csv"):
        library.build_library(["inv_2", "nor3_1"], "ntv", build)


def test_offgrid_check_with_wrong_columns(tmp_path, small_char):
    build = make_build(tmp_path, small_char, PASSING)
    path = build / "check" / "offgrid_ntv.csv"
    pd.read_csv(path).drop(columns="share_of_bound").to_csv(path, index=False)
    with pytest.raises(CavminError, match="columns"):
        library.build_library(["inv_2", "nor3_1"], "ntv", build)


def test_offgrid_check_with_a_garbled_pass(tmp_path, small_char):
    build = make_build(tmp_path, small_char, PASSING[:2] + [PASSING[2][:-1] + ["maybe"]])
    with pytest.raises(CavminError, match="pass"):
        library.build_library(["inv_2", "nor3_1"], "ntv", build)


def test_cell_without_offgrid_rows(tmp_path, small_char):
    build = make_build(tmp_path, small_char, PASSING[:1])
    with pytest.raises(CavminError, match="nor3_1"):
        library.build_library(["inv_2", "nor3_1"], "ntv", build)


def test_missing_characterisation(tmp_path, small_char):
    build = make_build(tmp_path, small_char, PASSING, cells=("inv_2",))
    with pytest.raises(CavminError, match="nor3_1.json"):
        library.build_library(["inv_2", "nor3_1"], "ntv", build)


# pending list of left-out cells

KEY = f"cavmin:liberty:{NOR}/ntv/present"
WORST = "B->Y negative_unate fall slew misses by -9.1% (-45.6 ps) at the off-grid both check"
OTHER = "C->Y negative_unate rise delay misses by +7.3% (+36.0 ps) at the off-grid last_1 check"
MISSES = [[NOR, "ntv", "off-grid both", "B->Y negative_unate fall slew", -9.12, -45.6],
          [NOR, "ntv", "off-grid last_1", "C->Y negative_unate rise delay", 7.31, 36.04]]


def make_left_out(tmp_path, rows):
    build = tmp_path / "build"
    (build / "check").mkdir(parents=True)
    pd.DataFrame(rows, columns=library.LEFT_OUT).to_csv(build / "check" / "left_out_ntv.csv", index=False)
    return build


def make_pending(tmp_path, *rows):
    path = tmp_path / "pending"
    lines = ["# open items", "plan:leakage    leakage_power of every input state is not written yet", *rows]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_listed_passes(tmp_path, order):
    build = make_left_out(tmp_path, MISSES[::order])
    listed.check("ntv", build, make_pending(tmp_path, f"{KEY}  left out: {WORST}"))


def test_listed_ignores_another_corner(tmp_path):
    build = make_left_out(tmp_path, MISSES)
    other = f"cavmin:liberty:{INV}/ss_n40C_1v28/present  left out: {OTHER}"
    listed.check("ntv", build, make_pending(tmp_path, f"{KEY}  left out: {WORST}", other))


def test_listed_passes_with_nothing_left_out(tmp_path):
    listed.check("ntv", make_left_out(tmp_path, []), make_pending(tmp_path))


def test_listed_without_the_row(tmp_path):
    build = make_left_out(tmp_path, MISSES)
    with pytest.raises(CavminError, match="add"):
        listed.check("ntv", build, make_pending(tmp_path))


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("reason", [OTHER, "left out: the off-grid check fails", WORST.replace("-9.1%", "-9.2%")])
def test_listed_with_the_wrong_reason(tmp_path, order, reason):
    build = make_left_out(tmp_path, MISSES[::order])
    with pytest.raises(CavminError, match="must state"):
        listed.check("ntv", build, make_pending(tmp_path, f"{KEY}  {reason}"))


def test_listed_with_a_cell_in_the_library(tmp_path):
    build = make_left_out(tmp_path, MISSES)
    extra = f"cavmin:liberty:{INV}/ntv/present  left out: {OTHER}"
    with pytest.raises(CavminError, match="remove"):
        listed.check("ntv", build, make_pending(tmp_path, f"{KEY}  left out: {WORST}", extra))


def test_listed_without_a_pending_list(tmp_path):
    build = make_left_out(tmp_path, MISSES)
    with pytest.raises(CavminError, match="no pending list"):
        listed.check("ntv", build, tmp_path / "absent")


@pytest.mark.parametrize("reason", ["left out", "", "left  out"])
def test_listed_with_a_short_reason(tmp_path, reason):
    build = make_left_out(tmp_path, MISSES)
    with pytest.raises(CavminError, match="three words"):
        listed.check("ntv", build, make_pending(tmp_path, f"{KEY}  left out: {WORST}", f"plan:short  {reason}"))


def test_listed_with_a_row_twice(tmp_path):
    build = make_left_out(tmp_path, MISSES)
    row = f"{KEY}  left out: {WORST}"
    with pytest.raises(CavminError, match="twice"):
        listed.check("ntv", build, make_pending(tmp_path, row, row))


def test_listed_without_left_out_cells(tmp_path):
    with pytest.raises(CavminError, match="left_out_ntv.csv"):
        listed.check("ntv", tmp_path, make_pending(tmp_path))


def test_listed_left_out_with_wrong_columns(tmp_path):
    build = make_left_out(tmp_path, MISSES)
    path = build / "check" / "left_out_ntv.csv"
    pd.read_csv(path).drop(columns="error_ps").to_csv(path, index=False)
    with pytest.raises(CavminError, match="columns"):
        listed.check("ntv", build, make_pending(tmp_path, f"{KEY}  left out: {WORST}"))


def test_listed_states_a_capacitance_miss_without_picoseconds(tmp_path):
    build = tmp_path / "build"
    (build / "check").mkdir(parents=True)
    (build / "check" / "left_out_ntv.csv").write_text(
        "cell,corner,reason,arc,error_pct,error_ps\n"
        f"{NOR},ntv,off-grid both,B rise capacitance,6.2,\n")
    reason = "B rise capacitance misses by +6.2% at the off-grid both check"
    listed.check("ntv", build, make_pending(tmp_path, f"{KEY}  left out: {reason}"))
    with pytest.raises(CavminError, match="must state"):
        listed.check("ntv", build, make_pending(tmp_path, f"{KEY}  left out: {reason.replace('%', '% (+nan ps)')}"))
