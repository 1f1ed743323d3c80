import numpy as np
import pytest

from cavmin import kit, margins, mismatch
from cavmin.checks import solver as solver_check
from cavmin.solver import dc
from cavmin.spice import transfer

POINTS = 201


@pytest.fixture(scope="module")
def device_tables():
    return dc.load_tables("tt", 25.0, "build")


def state_of(cell, pin, side):
    return next(state for state in solver_check.states(cell) if state.pin == pin and state.side_text == side)


def both_engines(cell, state, cases, device_tables, folder):
    """(solver, ngspice) curves of one arc state, each a pair of arrays of shape (cases, POINTS)."""
    model = dc.Cell(cell, device_tables)
    supplies = np.array([vdd for vdd, _ in cases])
    shifts = np.array([[shifts.get(name, 0.0) for name in model.names] for _, shifts in cases])
    return model.transfer(state, supplies, shifts, POINTS), transfer.curves(cell, state, cases, folder, points=POINTS)


# mux2i_1: S drives the output through both tristate stages and the inner inverter of S, and its curve can fold

def test_mux2i_1_select_curve_folds_and_both_engines_give_one_margin(device_tables, tmp_path):
    # sample 24 of the 3 sigma Sobol set of 64 pairs at 0.25 V: as S rises past 75 mV, the inner inverter switches and
    # its pull-up leaks into the output through the off A1 transistor, so the falling output rises again with a slope
    # above 1 (the case on which the margin code raised before folds were read)
    state = state_of("mux2i_1", "S", "A0=0 A1=1")
    assert state.inverting
    devices = kit.read_cell("mux2i_1").devices
    pair = mismatch.sobol(devices, mismatch.avt("build"), 64, 3.0)[24]
    cases = [(0.25, {device.name: float(shift) for device, shift in zip(devices, pair[instance])}) for instance in range(2)]
    found = []
    for engine, (x, y) in zip(("solver", "ngspice"), both_engines("mux2i_1", state, cases, device_tables, tmp_path)):
        slopes = np.diff(y[0]) / np.diff(x[0])
        assert slopes.max() > 1.0, f"{engine}: the driving curve of sample 24 has no fold (largest slope {slopes.max():.3f})"
        found.append(margins.snm(x[0], y[0], x[1], y[1], True))
    assert np.isfinite(found).all()
    assert found[0] == pytest.approx(found[1], abs=0.5e-3)


# xnor2_1: each input inverts with the other low and follows with it high. On steep curves both rotations measure
# nearly the same squares (102.5 and 109.0 mV for B=1 at 0.30 V), so the sense shows in the value near Vmin, where the
# solver gives +28.1 against 0.0 mV for B=0 at 0.20 V and +10.5 against -12.9 mV for B=1 at 0.15 V

@pytest.mark.parametrize("side, inverting, vdd", [("B=0", True, 0.20), ("B=1", False, 0.15)])
def test_xnor2_1_states_of_both_senses_near_vmin_on_both_engines(device_tables, tmp_path, side, inverting, vdd):
    state = state_of("xnor2_1", "A", side)
    assert state.inverting == inverting
    found = []
    for engine, (x, y) in zip(("solver", "ngspice"), both_engines("xnor2_1", state, [(vdd, {})], device_tables, tmp_path)):
        right = margins.snm(x[0], y[0], x[0], y[0], inverting)
        assert right > 0.005, f"{engine} A with {side} at {vdd:g} V: SNM {right * 1e3:.2f} mV"
        assert abs(margins.snm(x[0], y[0], x[0], y[0], not inverting) - right) > 0.020
        found.append(right)
    assert found[0] == pytest.approx(found[1], abs=0.5e-3)


def test_the_vmin_search_reads_a_folded_loop_as_a_dense_sweep_does(device_tables, tmp_path):
    # pair 168 of the 3 sigma set of 256 at 0.20 V has a bump of a few mV in one curve of mux2i_1's S state; at 40
    # points a sweep read that loop 10.67 mV, and the search sweeps a curve whose guide has a bump at four times the points
    from cavmin.failure import NgspiceTest, SolverTest

    state = state_of("mux2i_1", "S", "A0=0 A1=1")
    devices = kit.read_cell("mux2i_1").devices
    pair = mismatch.sobol(devices, mismatch.avt("build"), 256, 3.0)[[168]]
    with NgspiceTest("mux2i_1", SolverTest("mux2i_1", device_tables, pair), tmp_path / "search") as test:
        guides = test.guided(np.array([0.20]), np.array([0]))[0]
        searched = test.state_margins(test.session, 0.20, 0, guides)[state]
    cases = [(0.20, {device.name: float(shift) for device, shift in zip(devices, pair[0, instance])}) for instance in range(2)]
    x, y = transfer.curves("mux2i_1", state, cases, tmp_path / "dense", points=801)
    assert np.diff(y[0]).max() > 0 or np.diff(y[1]).max() > 0
    assert searched == pytest.approx(margins.snm(x[0], y[0], x[1], y[1], True), abs=0.5e-3)
