import importlib
import sys
from pathlib import Path

import numba
import numpy as np
import pytest

from cavmin import CavminError, kit, tables
from cavmin.checks import solver as solver_check
from cavmin.solver import dc, kernel
from test_tables import OFF_GRID, write_table

BUILD = Path(__file__).resolve().parent.parent / "build"
EXTRINSIC = {"overlap_v": np.array([-2.0, -0.5, 0.5, 2.2]), "junction_v": np.array([-0.4, 0.2, 0.9, 2.0])}
EXTRINSIC |= {"overlap_q": np.array([-4.1e-16, -1.2e-16, 0.9e-16, 4.6e-16]),
              "junction_q": np.array([-2.3e-17, 0.8e-17, 4.2e-17, 10.5e-17])}
# the compiled lookups against the numpy ones, which sum the same polynomials in another order
SHARE = 1e-9


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    table = tables.DeviceTable(write_table(tmp_path_factory.mktemp("kernel"), EXTRINSIC))
    return table, kernel.pack([table], with_charges=True)


@numba.njit
def current_of(packed, vgs, vds, vbs):
    return kernel.current(packed, 0, vgs, vds, vbs)


@numba.njit
def junction_of(packed, voltage):
    return kernel.junction(packed, 0, voltage)


@numba.njit
def charges_of(packed, vgs, vds, vbs):
    values, slopes = np.empty(4), np.empty((4, 3))
    kernel.charges(packed, 0, vgs, vds, vbs, values, slopes)
    return values, slopes


def close(found, wanted):
    found, wanted = np.asarray(found, float), np.asarray(wanted, float)
    return np.all(np.abs(found - wanted) <= SHARE * np.abs(wanted).max())


# lookups off the grid of a table whose corners all differ

@pytest.mark.parametrize("bias", OFF_GRID.values(), ids=OFF_GRID.keys())
def test_compiled_current_matches_the_numpy_lookup(synthetic, bias):
    table, packed = synthetic
    wanted = [value[0] for value in table.current(*(np.array([value]) for value in bias))]
    found = current_of(packed, *bias)
    for at in range(4):
        assert found[at] == pytest.approx(wanted[at], rel=SHARE), at


@pytest.mark.parametrize("bias", OFF_GRID.values(), ids=OFF_GRID.keys())
def test_compiled_charges_match_the_numpy_lookup(synthetic, bias):
    table, packed = synthetic
    values, slopes = table.total_charges(*(np.array([value]) for value in bias), derivatives=True)
    found, found_slopes = charges_of(packed, *bias)
    assert close(found, values[:, 0])
    assert close(found_slopes, slopes[..., 0])


@pytest.mark.parametrize("voltage", [-0.93, -0.45, -0.02, 0.07, 0.33])
def test_compiled_junction_matches_the_numpy_lookup(synthetic, voltage):
    table, packed = synthetic
    current, slope = table.junction(np.array([voltage]))
    found = junction_of(packed, voltage)
    assert found[0] == pytest.approx(current[0], rel=SHARE)
    assert found[1] == pytest.approx(slope[0], rel=SHARE)


@pytest.mark.parametrize("bias", [(-0.2, 0.05, -0.25), (0.9, 0.05, -0.25), (0.25, 0.5, -0.25), (0.25, 0.05, -0.9),
                                  (0.25, 0.05, 0.3)])
def test_compiled_current_past_an_end_takes_the_end(synthetic, bias):
    table, packed = synthetic
    wanted = table.current(*(np.array([value]) for value in bias), strict=False)
    assert current_of(packed, *bias)[0] == pytest.approx(wanted[0][0], rel=SHARE)


@pytest.mark.parametrize("value", [0.0, 0.1, 0.17, 0.45, 0.69, 0.7, -0.3, 0.9])
def test_interval_agrees_with_searchsorted(synthetic, value):
    _, packed = synthetic
    wanted = min(max(int(np.searchsorted(packed.vgs.points, value, side="right")) - 1, 0), len(packed.vgs.points) - 2)
    assert interval_of(packed.vgs, value) == wanted


@numba.njit
def interval_of(axis, value):
    return kernel.interval(axis, value)


def test_charges_of_a_table_without_its_extrinsic_charges_are_refused(tmp_path):
    table = tables.DeviceTable(write_table(tmp_path))
    assert kernel.pack([table]).charges.shape[1] == 1
    with pytest.raises(CavminError, match="no overlap and junction charges"):
        kernel.pack([table], with_charges=True)


def test_tables_on_different_axes_are_refused(tmp_path):
    first = tables.DeviceTable(write_table(tmp_path / "first"))
    second = tables.DeviceTable(write_table(tmp_path / "second", {"vgs": np.array([0.0, 0.1, 0.25, 0.45, 0.71])}))
    with pytest.raises(CavminError, match="vgs axis"):
        kernel.pack([first, second])


def test_a_missing_numba_fails_to_load(monkeypatch):
    monkeypatch.setitem(sys.modules, "numba", None)
    monkeypatch.delitem(sys.modules, "cavmin.solver.kernel")
    with pytest.raises(CavminError, match="needs numba"):
        importlib.import_module("cavmin.solver.kernel")


# the compiled newton on the real tables

@pytest.fixture(scope="module")
def device_tables():
    try:
        return dc.load_tables("tt", 25.0, BUILD)
    except CavminError as error:
        pytest.fail(f"the kernel tests need the tt device tables at 25 C in build/tables ({error})", pytrace=False)


def numpy_newton(cell, vdd, inputs, guess, shifts):
    """The solver's Newton iteration written with the numpy equations, as the reference of the kernel."""
    unknown = np.clip(guess.copy(), 0.0, vdd[:, None])
    for _ in range(dc.ITERATIONS):
        residual, jacobian = cell.equations(vdd, inputs, unknown, shifts, strict=False)
        step = -np.linalg.solve(jacobian, residual[..., None])[..., 0]
        unknown = np.clip(unknown + np.clip(step, -dc.STEP_LIMIT, dc.STEP_LIMIT), 0.0, vdd[:, None])
        if np.abs(step).max() < dc.TOLERANCE:
            return unknown
    raise AssertionError("the numpy reference did not converge")


@pytest.mark.parametrize("name", ["inv_2", "nor3_1"])
def test_kernel_newton_matches_the_numpy_equations(name, device_tables):
    cell = dc.Cell(name, device_tables)
    random = np.random.default_rng(17)
    count = 40
    vdd = random.uniform(0.1, 1.8, count)
    inputs = random.uniform(0, 1, (count, len(cell.inputs))) * vdd[:, None]
    shifts = random.normal(0, 0.03, (count, len(cell.names)))
    guess = np.full((count, len(cell.unknown)), 0.5) * vdd[:, None]
    found = cell.solve(vdd, inputs, guess, shifts)
    wanted = np.stack([numpy_newton(cell, vdd[at:at + 1], inputs[at:at + 1], guess[at:at + 1], shifts[at:at + 1])[0]
                       for at in range(count)])
    assert np.abs(found - wanted).max() < 1e-8


# solving from the neighbouring point

CURVES = {
    # a curve that swings rail to rail and makes a loop with both lobes: inv_2 at 0.20 V, nominal and with a weak nfet
    "lobe": ("inv_2", 0.20, [[0.0, 0.0, 0.0, 0.0], [0.05, 0.0, 0.05, 0.0]], (0.0, 0.2, 0.8, 1.0)),
    # near a rail: nor3_1 at 0.10 V, whose three stacked pfets leave the output within 12 mV of ground
    "rail": ("nor3_1", 0.10, [[0.0] * 6, [0.04, -0.02, 0.03, -0.01, 0.02, 0.0]], (0.0, 0.05, 0.0, 0.12)),
}


@pytest.mark.parametrize("case", CURVES.values(), ids=CURVES.keys())
def test_curves_from_the_point_before_equal_curves_from_mid_supply(case, device_tables, monkeypatch):
    name, vdd, shifts, (lowest, below, above, highest) = case
    cell = dc.Cell(name, device_tables)
    state = solver_check.states(name)[0]
    shifts = np.array(shifts)
    supplies = np.full(len(shifts), vdd)
    _, chained = cell.transfer(state, supplies, shifts, 101)
    monkeypatch.setattr(dc, "RESTART", 1)
    _, alone = cell.transfer(state, supplies, shifts, 101)
    assert np.abs(chained - alone).max() < 1e-8
    # the shares of VDD that the curves must reach, or stay within
    assert alone.min() >= lowest * vdd and alone.min() <= below * vdd
    assert alone.max() >= above * vdd and alone.max() <= highest * vdd


def test_curves_from_the_points_before_take_fewer_iterations(device_tables, monkeypatch):
    cell = dc.Cell("nor3_1", device_tables)
    state = solver_check.states("nor3_1")[0]
    points = 101
    supply = np.full(2 * points, 0.27)
    inputs = np.zeros((len(supply), len(cell.inputs)))
    inputs[:, cell.inputs.index(state.pin)] = np.tile(np.linspace(0.0, 0.27, points), 2)
    guess = np.full((len(supply), len(cell.unknown)), 0.135)
    shifts = np.zeros((len(supply), len(cell.names)))
    _, converged, chained = cell.newton(supply, inputs, guess, shifts, curve=points)
    monkeypatch.setattr(dc, "RESTART", 1)
    _, alone_converged, alone = cell.newton(supply, inputs, guess, shifts, curve=points)
    assert converged.all() and alone_converged.all()
    # a start from mid-supply takes 5 to 8 iterations, one on the line through the points before about 3
    assert chained.mean() < 0.75 * alone.mean(), (chained.mean(), alone.mean())


def test_a_case_that_is_not_a_number_does_not_converge(device_tables):
    cell = dc.Cell("inv_2", device_tables)
    shifts = np.array([[0.0, np.nan, 0.0, 0.0]])
    _, converged, _ = cell.newton(np.array([0.5]), np.array([[0.2]]), np.array([[0.25]]), shifts)
    assert not converged.any()
    with pytest.raises(dc.NoConvergence):
        cell.solve(np.array([0.5]), np.array([[0.2]]), np.array([[0.25]]), shifts)


def test_kernel_and_cell_share_the_node_numbers(device_tables):
    cell = dc.Cell("nor3_1", device_tables)
    assert cell.netlist.known == cell.known == 2 + len(cell.inputs)
    assert list(cell.netlist.unknown[cell.known:]) == list(range(len(cell.unknown)))
    assert np.all(cell.netlist.unknown[:cell.known] == -1)
    kinds = sorted({device.model for device in cell.subcircuit.devices})
    assert [kinds[kind] for kind in cell.netlist.kind] == [device.model for device in cell.subcircuit.devices]
    assert [kit.polarity(kinds[kind]) for kind in cell.netlist.kind] == list(cell.netlist.polarity)
