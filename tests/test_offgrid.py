from dataclasses import dataclass

import pandas as pd
import pytest

from cavmin import CavminError
from cavmin.checks import offgrid

INDEX_1 = [1e-9, 2e-9, 4e-9, 8e-9]
INDEX_2 = [1e-15, 3e-15, 7e-15]
AXES = {"index_1": (True, False), "index_2": (False, True), "both": (True, True),
        "last_1": (True, False), "last_2": (False, True), "last_both": (True, True)}


@dataclass(frozen=True)
class Side:
    name: str


FIRST, SECOND = Side("first"), Side("second")


def off_grid(value, index):
    return index[0] < value < index[-1] and value not in index and value not in midpoints(index)


def midpoints(index):
    return [(a + b) / 2 for a, b in zip(index[:-1], index[1:])]


# points

@pytest.mark.parametrize("index_1, index_2", [(INDEX_1, INDEX_2), (INDEX_2, INDEX_1), (INDEX_1[:3], INDEX_2)])
def test_points(index_1, index_2):
    spots = offgrid.points(index_1, index_2)
    assert set(spots) == set(AXES)
    for name, (slew, load) in spots.items():
        off_1, off_2 = AXES[name]
        assert off_grid(slew, index_1) if off_1 else slew in index_1, name
        assert off_grid(load, index_2) if off_2 else load in index_2, name
    assert index_1[-2] < spots["last_1"][0] < index_1[-1]
    assert index_2[-2] < spots["last_2"][1] < index_2[-1]
    assert index_1[-2] < spots["last_both"][0] < index_1[-1]
    assert index_2[-2] < spots["last_both"][1] < index_2[-1]


@pytest.mark.parametrize("index_1, index_2", [(INDEX_1[:2], INDEX_2), (INDEX_1, INDEX_2[:2])])
def test_points_of_a_short_index(index_1, index_2):
    with pytest.raises(CavminError, match="three"):
        offgrid.points(index_1, index_2)


# compare

def found_with(value):
    table = [[value] * len(INDEX_2) for _ in INDEX_1]
    tables = {kind: table for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    return {"cell": "sky130_fd_sc_hd__nor3_1", "corner": {"name": "ntv"}, "index_1": INDEX_1, "index_2": INDEX_2,
            "capacitance": {}, "groups": [{"related_pin": "A", "output": "Y", "timing_sense": "negative_unate", "tables": tables}]}


def measured_with(results):
    """Direct results at every off-grid point; results maps a state to its (delay, slew) for both edges."""
    spots = offgrid.points(INDEX_1, INDEX_2).values()
    return {(state, slew, load): {"rise": pair, "fall": pair} for state, pair in results.items() for slew, load in spots}


def compared(found, results):
    rows = offgrid.compare(found, measured_with(results), lambda group: list(results), lambda pin: list(results))
    return pd.DataFrame(rows, columns=offgrid.COLUMNS)


# capacitance

def capacitance_rows(stated, charges):
    """Rows for pin A with the given rise and fall capacitance, against states whose charge over swing is given."""
    found = found_with(1e-9) | {"capacitance": {"A": {"rise_capacitance": stated, "fall_capacitance": stated}}}
    spots = offgrid.points(INDEX_1, INDEX_2).values()
    measured = {(state, slew, load): {"rise": (1e-9, 1e-9), "fall": (1e-9, 1e-9), "cap_rise": farads, "cap_fall": farads}
                for state, farads in charges.items() for slew, load in spots}
    rows = offgrid.compare(found, measured, lambda group: list(charges), lambda pin: list(charges))
    frame = pd.DataFrame(rows, columns=offgrid.COLUMNS)
    return frame[frame["kind"] == "capacitance"]


@pytest.mark.parametrize("charges", [{FIRST: 1.0e-15, SECOND: 1.5e-15}, {FIRST: 1.5e-15, SECOND: 1.0e-15}])
def test_capacitance_takes_the_largest_side_state(charges):
    frame = capacitance_rows(1.5e-15, charges)
    assert len(frame) == 6 * 2
    assert (frame["ngspice"] == 1.5e-15).all() and frame["pass"].all()


@pytest.mark.parametrize("stated, passes", [(1.0499e-15, True), (1.0501e-15, False), (0.9501e-15, True), (0.9499e-15, False)])
def test_capacitance_bound(stated, passes):
    frame = capacitance_rows(stated, {FIRST: 1e-15})
    assert (frame["pass"] == passes).all()
    assert frame["error_ps"].isna().all()


@pytest.mark.parametrize("results, slowest", [
    ({FIRST: (1.0e-9, 0.3e-9), SECOND: (1.2e-9, 0.2e-9)}, SECOND),
    ({FIRST: (1.2e-9, 0.2e-9), SECOND: (1.0e-9, 0.3e-9)}, FIRST),
])
def test_compare_takes_the_slowest_side_state(results, slowest):
    frame = compared(found_with(1.1e-9), results)
    assert len(frame) == 6 * 2 * 2
    delay, slew = results[slowest]
    assert (frame.loc[frame["kind"] == "delay", "ngspice"] == delay).all()
    assert (frame.loc[frame["kind"] == "slew", "ngspice"] == slew).all()


@pytest.mark.parametrize("measured, table, passes", [
    (1e-9, 1.0499e-9, True), (1e-9, 1.0501e-9, False), (1e-9, 0.9501e-9, True), (1e-9, 0.9499e-9, False),
    (20e-12, 21.99e-12, True), (20e-12, 22.01e-12, False),
])
def test_compare_bound(measured, table, passes):
    frame = compared(found_with(table), {FIRST: (measured, measured)})
    assert (frame["pass"] == passes).all()
    assert frame["table"].to_numpy() == pytest.approx([table] * len(frame), rel=1e-12)
    share = abs(table - measured) / max(0.05 * measured, 2e-12)
    assert frame["share_of_bound"].to_numpy() == pytest.approx([share] * len(frame), rel=1e-6)
    assert (frame["share_of_bound"] <= 1).all() == passes


def test_compare_of_a_zero_measurement():
    with pytest.raises(CavminError):
        compared(found_with(1e-9), {FIRST: (0.0, 0.0)})


# worst row of each table

def frame_of(rows):
    return pd.DataFrame([["sky130_fd_sc_hd__inv_2", "ntv", "A->Y negative_unate", edge, "delay", point, 1e-9, 1e-15,
                          1e-9, 1e-9, 0.0, 0.0, share, share <= 1] for edge, point, share in rows], columns=offgrid.COLUMNS)


@pytest.mark.parametrize("rows", [
    [("rise", "index_1", 0.3), ("rise", "both", 0.7), ("fall", "last_1", 1.2), ("fall", "last_2", 0.4)],
    [("rise", "both", 0.7), ("rise", "index_1", 0.3), ("fall", "last_2", 0.4), ("fall", "last_1", 1.2)],
])
def test_worst(rows):
    picked = offgrid.worst(frame_of(rows)).set_index("edge")
    assert len(picked) == 2
    assert picked.loc["rise", "point"] == "both"
    assert picked.loc["fall", "point"] == "last_1"


def test_worst_of_no_rows():
    with pytest.raises(CavminError):
        offgrid.worst(pd.DataFrame(columns=offgrid.COLUMNS))
