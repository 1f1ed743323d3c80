import json
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from cavmin import CavminError, kit, tables
from cavmin.checks import tables as table_check

FEMTOAMP = 1e-15
THERMAL = tables.thermal_voltage(25.0)
GATE = np.array([0.0, 0.2, 0.4, 0.7])
DRAIN = np.array([0.0, 0.01, 0.05, 0.2, 0.5])
BODY = np.array([-0.5, -0.2, 0.0, 0.15])
JUNCTION = np.linspace(-1.0, 0.3, 14)


def write_table(folder, slope=3.0):
    """A 4 x 4 x 5 table at 25 C whose asinh(G/1 fA) is 5 + 10 V_GS + slope V_DS + V_BS."""
    body, gate, drain = np.meshgrid(BODY, GATE, DRAIN, indexing="ij")
    level = 5 + 10 * gate + slope * drain + body
    charges = 1e-15 * np.stack([0.5 + gate + 0.1 * body, -0.1 * gate - 0.2 * drain, -0.2 * gate + 0.1 * drain,
                               -0.5 - 0.7 * gate - 0.1 * body + 0.1 * drain])
    npz = folder / "sky130_fd_pr__nfet_01v8_25.npz"
    np.savez(npz, vgs=GATE, vds=DRAIN, vbs=BODY, vj=JUNCTION, current=FEMTOAMP * np.sinh(level) * -np.expm1(-drain / THERMAL),
             zero_line=FEMTOAMP * np.sinh(level[:, :, 0]), charges=charges,
             junction=3e-15 * np.expm1(JUNCTION / 0.03))
    npz.with_suffix(".json").write_text(json.dumps({"device": "sky130_fd_pr__nfet_01v8", "temp": 25.0, "polarity": 1,
                                                    "model_hash": "0123456789abcdef", "gmin": kit.GMIN}))
    return tables.DeviceTable(npz)


# current bound

@pytest.mark.parametrize("direct", [2e-15, -2e-15])
@pytest.mark.parametrize("error, passes", [(0.0099, True), (0.0101, False)])
def test_current_error_is_relative_above_one_femtoamp(direct, error, passes):
    share = table_check.current_error(direct * (1 + error), direct)
    assert share == pytest.approx(error / 0.01, rel=1e-6)
    assert (share <= 1) == passes


@pytest.mark.parametrize("direct", [0.5e-15, -0.5e-15])
@pytest.mark.parametrize("error, passes", [(0.0099e-15, True), (0.0101e-15, False)])
def test_current_error_is_absolute_below_one_femtoamp(direct, error, passes):
    share = table_check.current_error(direct + error, direct)
    assert share == pytest.approx(error / 0.01e-15, rel=1e-6)
    assert (share <= 1) == passes


@pytest.mark.parametrize("error, passes", [(0.0099e-15, True), (0.0101e-15, False)])
def test_current_error_at_exactly_one_femtoamp(error, passes):
    assert (table_check.current_error(1e-15 + error, 1e-15) <= 1) == passes


def test_current_error_takes_the_relative_rule_at_exactly_one_femtoamp(monkeypatch):
    # a wider absolute bound, so the two rules give different shares at 1 fA
    monkeypatch.setattr(table_check, "ABSOLUTE", 0.05e-15)
    assert table_check.current_error(1.0101e-15, 1e-15) == pytest.approx(1.01, rel=1e-6)
    assert table_check.current_error(0.9999e-15 + 0.0101e-15, 0.9999e-15) == pytest.approx(0.202, rel=1e-6)


def test_current_error_keeps_the_shape():
    share = table_check.current_error([2.0198e-15, 0.5101e-15, 1e-9], [2e-15, 0.5e-15, 1e-9])
    assert share == pytest.approx([0.99, 1.01, 0.0], abs=1e-6)


@pytest.mark.parametrize("table_value, direct", [(np.nan, 1e-15), (1e-15, np.inf), (-np.inf, 1e-15), ([1e-15, np.nan], [1e-15, 1e-15])])
def test_current_error_of_a_value_that_is_not_finite_raises(table_value, direct):
    with pytest.raises(CavminError, match="not finite"):
        table_check.current_error(table_value, direct)


# charge bound

@pytest.mark.parametrize("direct, changed", [
    ([[5e-16, 1e-15], [-2e-16, -3e-16], [-1e-16, -2e-16], [-2e-16, -5e-16]], 2),
    ([[1e-16, 2e-16], [-2e-16, -3e-16], [-1e-16, -5e-16], [-5e-16, -1e-15]], 0),
], ids=["largest first", "largest last"])
@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_charge_error_against_the_largest_charge(direct, changed, share, passes):
    direct = np.array(direct)
    found = direct.copy()
    found[changed] += share * 0.01 * np.abs(direct).max(axis=0)
    shares = table_check.charge_error(found, direct)
    assert shares.shape == (4, 2)
    assert shares[changed] == pytest.approx([share, share], rel=1e-6)
    assert np.delete(shares, changed, axis=0) == pytest.approx(0, abs=1e-12)
    assert np.all(shares.max(axis=0) <= 1) == passes


def test_charge_error_at_a_point_without_charge_raises():
    direct = np.array([[5e-16, 0.0], [-2e-16, 0.0], [-1e-16, 0.0], [-2e-16, 0.0]])
    with pytest.raises(CavminError, match="no charge"):
        table_check.charge_error(direct, direct)


@pytest.mark.parametrize("table_shape, direct_shape", [((4, 2), (4, 3)), ((3, 2), (3, 2)), ((4,), (4,)), ((2, 4), (4, 2))])
def test_charge_error_of_the_wrong_shape_raises(table_shape, direct_shape):
    with pytest.raises(CavminError, match="four rows"):
        table_check.charge_error(np.full(table_shape, 1e-16), np.full(direct_shape, 1e-16))


def test_charge_error_of_a_value_that_is_not_finite_raises():
    direct = np.full((4, 2), 1e-16)
    found = direct.copy()
    found[1, 1] = np.nan
    with pytest.raises(CavminError, match="not finite"):
        table_check.charge_error(found, direct)


# summary

def frame(rows):
    data = pd.DataFrame(rows, columns=["vgs", "vds", "vbs", "current_share", "junction_share", "charge_share"])
    data["pass"] = (data[["current_share", "junction_share", "charge_share"]] <= 1).all(axis=1)
    return data


LINES = pd.DataFrame({"vbs": [0.0, 0.0], "vgs": [0.3, 0.4], "vds_at_least": [1.9, 1.9], "least_gds": [2e-9, 5e-8]})
WORST = (0.3, 0.02, -0.1, 0.5, 0.2, 1.3)
NEXT = (0.6, 0.4, -0.7, 0.9, 0.1, 0.4)
LEAST = (1.1, 1.2, -1.5, 0.1, 0.3, 0.2)


@pytest.mark.parametrize("rows", [[WORST, NEXT, LEAST], [LEAST, NEXT, WORST]], ids=["worst first", "worst last"])
def test_summary_reports_the_worst_point(rows):
    text, misses = table_check.summary("sky130_fd_pr__nfet_01v8", frame(rows), LINES)
    assert text.startswith("sky130_fd_pr__nfet_01v8: 3 points (1 below V_DS 50 mV)")
    assert "current 0.900, junction 0.300, charge 1.300" in text
    assert "worst point V_GS 0.3000, V_DS 0.0200, V_BS -0.1000" in text
    assert "least gds on the grid lines 2e-09 S" in text
    assert misses == ["1 points miss a bound"]


@pytest.mark.parametrize("rows", [[NEXT, LEAST], [LEAST, NEXT]], ids=["worst first", "worst last"])
def test_summary_of_a_passing_frame(rows):
    text, misses = table_check.summary("sky130_fd_pr__nfet_01v8", frame(rows), LINES)
    assert "worst point V_GS 0.6000, V_DS 0.4000, V_BS -0.7000" in text
    assert misses == []


def test_summary_of_a_negative_output_conductance():
    lines = LINES.copy()
    lines.loc[1, "least_gds"] = -1e-12
    text, misses = table_check.summary("sky130_fd_pr__nfet_01v8", frame([NEXT, LEAST]), lines)
    assert "least gds on the grid lines -1e-12 S" in text
    assert misses == ["1 V_DS lines have a negative output conductance"]


# off-grid points

GRID = SimpleNamespace(vgs=tables.VGS, vds=tables.VDS, vbs=tables.VBS)


def distance_to(grid, values):
    return np.abs(values[:, None] - grid[None, :]).min(axis=1)


def test_points_lie_off_the_grid_with_a_quarter_below_fifty_millivolts():
    gate, drain, body = table_check.points(GRID)
    assert len(gate) == len(drain) == len(body) == 200
    assert (drain < 0.05).sum() == 50
    assert np.all((gate >= tables.VGS[0]) & (gate <= tables.VGS[-1]))
    assert np.all((drain > 0) & (drain <= tables.VDS[-1]))
    assert np.all((body >= tables.VBS[0]) & (body <= tables.VBS[-1]))
    for grid, values in ((tables.VGS, gate), (tables.VDS, drain), (tables.VBS, body)):
        assert distance_to(grid, values).min() > 5e-8


def test_points_repeat_for_a_seed():
    first, again, other = table_check.points(GRID), table_check.points(GRID, 200, 7), table_check.points(GRID, seed=8)
    assert all(np.array_equal(one, two) for one, two in zip(first, again))
    assert not np.array_equal(first[0], other[0])


# compare on a synthetic table

def direct_value(table_value, share):
    if abs(table_value) >= 1e-15:
        return table_value / (1 - share * 0.01)
    return table_value + share * 0.01e-15


def test_compare_just_inside_and_past_each_bound(tmp_path):
    table = write_table(tmp_path)
    # junction at -0.005 V is below 1 fA, so its last two points take the absolute bound
    biases = (np.array([0.13, 0.27, 0.33, 0.51, 0.22, 0.61]), np.array([0.31, 0.12, 0.023, 0.43, 0.003, 0.004]),
              np.array([-0.15, -0.37, -0.41, -0.09, -0.002, -0.001]))
    expected = {"current": [0.99, 1.01, 0.99, 0.99, 0.99, 0.99], "junction": [0.99, 0.99, 1.01, 0.99, 0.99, 1.01],
                "charge": [0.99, 0.99, 0.99, 1.01, 0.99, 0.99]}
    current = table.current(*biases, derivatives=False)
    junction = table.junction(biases[2] - biases[1])[0]
    charges = table.charges(*biases)
    assert np.all(np.abs(current) > 1e-15)
    assert np.array_equal(np.abs(junction) < 1e-15, [False] * 4 + [True] * 2)

    direct = {"id": np.array([direct_value(value, share) for value, share in zip(current, expected["current"])]),
              "ibd": np.array([direct_value(value, share) for value, share in zip(junction, expected["junction"])])}
    scale = np.abs(charges).max(axis=0)
    smallest = np.abs(charges).argmin(axis=0)
    found = charges.copy()
    found[smallest, np.arange(6)] -= np.array(expected["charge"]) * 0.01 * scale
    for row, quantity in enumerate(tables.CHARGES):
        direct[quantity] = found[row]

    result = table_check.compare(table, direct, biases)
    assert result["current_share"].to_numpy() == pytest.approx(expected["current"], rel=1e-6)
    assert result["junction_share"].to_numpy() == pytest.approx(expected["junction"], rel=1e-6)
    assert result["charge_share"].to_numpy() == pytest.approx(expected["charge"], rel=1e-6)
    assert result["pass"].tolist() == [True, False, False, False, True, False]
    assert np.array_equal(result["current"], current) and np.array_equal(result["current_ngspice"], direct["id"])
    assert np.array_equal(result["qd"], charges[1]) and np.array_equal(result["qd_ngspice"], direct["qd"])


# output conductance lines

def test_conductance_lines_of_a_rising_table(tmp_path):
    lines = table_check.conductance_lines(write_table(tmp_path))
    assert len(lines) == len(BODY) * len(GATE)
    assert np.all(lines["least_gds"] > 0)


def test_conductance_lines_of_a_falling_table(tmp_path):
    lines = table_check.conductance_lines(write_table(tmp_path, slope=-8.0))
    assert len(lines) == len(BODY) * len(GATE)
    assert np.all(lines["least_gds"] < 0)
    assert table_check.summary("sky130_fd_pr__nfet_01v8", frame([NEXT]), lines)[1] == [
        "16 V_DS lines have a negative output conductance"]


# forward body bias

def test_forward_points_lie_between_zero_and_the_last_plane_and_repeat():
    gate, drain, body = table_check.forward_points(GRID)
    assert len(gate) == len(drain) == len(body) == table_check.FORWARD_POINTS
    assert np.all((body > 0) & (body <= tables.VBS[-1]))
    assert np.all((drain >= 0) & (drain <= tables.VDS[-1])) and np.all((gate >= tables.VGS[0]) & (gate <= tables.VGS[-1]))
    again, other = table_check.forward_points(GRID), table_check.forward_points(GRID, seed=9)
    assert all(np.array_equal(one, two) for one, two in zip((gate, drain, body), again))
    assert not np.array_equal(body, other[2])


def test_reverse_points_keep_their_body_at_or_below_zero():
    assert np.all(table_check.points(GRID)[2] <= 0)


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_current_error_never_below_its_least(share, passes):
    # 40 fA off at 1 pA, within 1e-6 of a 40 nA channel current only up to the share
    least = 1e-6 * 40e-9
    found = table_check.current_error(1e-12 + share * least, 1e-12, least)
    assert found == pytest.approx(share, rel=1e-6)
    assert (found <= 1) == passes


def test_current_error_takes_the_larger_of_its_own_bound_and_the_least():
    assert table_check.current_error([1.0099e-12, 1.0099e-12], [1e-12, 1e-12], [0.0, 1e-13]) == pytest.approx([0.99, 0.099], rel=1e-6)
    assert table_check.current_error([1.0099e-12, 1.0099e-12], [1e-12, 1e-12], [1e-13, 0.0]) == pytest.approx([0.099, 0.99], rel=1e-6)


def test_current_error_of_a_least_that_is_not_finite_raises():
    with pytest.raises(CavminError, match="not finite"):
        table_check.current_error(1e-12, 1e-12, np.nan)


def test_compare_bounds_the_junction_by_the_channel_only_under_forward_bias(tmp_path, monkeypatch):
    monkeypatch.setitem(globals(), "BODY", np.array([-0.5, -0.2, 0.1, 0.2]))
    table = write_table(tmp_path)
    biases = (np.array([0.69, 0.69]), np.array([0.31, 0.31]), np.array([-0.002, 0.002]))
    current = table.current(*biases, derivatives=False)
    junction = table.junction(biases[2] - biases[1])[0]
    # both junctions off by the same amount, well past 1 % and within 1e-6 of the channel current
    offset = 0.5e-6 * np.abs(current)
    direct = {"id": current, "ibd": junction + offset}
    for row, quantity in enumerate(tables.CHARGES):
        direct[quantity] = table.charges(*biases)[row]
    result = table_check.compare(table, direct, biases)
    assert result["junction_share"].iloc[0] > 1 and result["junction_share"].iloc[1] <= 1
