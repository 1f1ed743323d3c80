import numpy as np
import pytest

from cavmin import kit, margins
from cavmin.checks import solver as solver_check
from cavmin.solver import dc
from cavmin.spice import transfer

POINTS = 201


@pytest.fixture(scope="module")
def device_tables():
    return dc.load_tables("tt", 25.0, "build")


def both_engines(cell, state, cases, device_tables, folder, points=POINTS):
    """(solver, ngspice) curves of one arc state, each a pair of arrays of shape (cases, points)."""
    model = dc.Cell(cell, device_tables)
    supplies = np.array([vdd for vdd, _ in cases])
    shifts = np.array([[shifts.get(name, 0.0) for name in model.names] for _, shifts in cases])
    return model.transfer(state, supplies, shifts, points), transfer.curves(cell, state, cases, folder, points=points)


def first_state(cell, pin):
    return next(state for state in solver_check.states(cell) if state.pin == pin)


# a2bb2oi_1: the non-inverting arc through the inner stage and the inverting arc beside it

@pytest.mark.parametrize("pin, sense", [("A1_N", "positive_unate"), ("B1", "negative_unate")])
def test_a2bb2oi_1_margins_change_sign_where_the_loop_loses_a_lobe(device_tables, tmp_path, pin, sense):
    state = first_state("a2bb2oi_1", pin)
    assert state.sense == sense
    # with nominal devices both loops hold at 0.20 V (solver SNM +40 and +24 mV) and have lost a lobe at 0.12 V
    # (-89 and -13 mV)
    cases = [(0.20, {}), (0.12, {})]
    for engine, (x, y) in zip(("solver", "ngspice"), both_engines("a2bb2oi_1", state, cases, device_tables, tmp_path)):
        holds = margins.butterfly(x[0], y[0], x[0], y[0], sense == "negative_unate")
        lost = margins.butterfly(x[1], y[1], x[1], y[1], sense == "negative_unate")
        assert holds.snm > 0.010 and holds.u_m is not None, f"{engine} {pin} at 0.20 V: SNM {holds.snm * 1e3:.2f} mV"
        assert lost.snm < -0.005 and lost.u_m is None, f"{engine} {pin} at 0.12 V: SNM {lost.snm * 1e3:.2f} mV"


# buf_8: three crossings of y = x, and a shift for every finger

def test_buf_8_takes_the_steep_one_of_three_crossings_on_both_engines(device_tables, tmp_path):
    state = first_state("buf_8", "A")
    found = []
    for x, y in both_engines("buf_8", state, [(0.20, {})], device_tables, tmp_path):
        crossings = margins.zeros(x[0], y[0] - x[0])
        # near both rails, where the output stays within a millivolt of them, and steeply in between
        assert [rising for _, rising in crossings] == [False, True, False]
        assert crossings[0][0] < 0.005 and crossings[2][0] > 0.195
        found.append(margins.switching_point(x[0], y[0]))
        assert found[-1] == pytest.approx(crossings[1][0], abs=1e-12)
    assert found[0] == pytest.approx(found[1], abs=1e-3)
    assert 0.05 < found[0] < 0.07


FINGERS = {"one first-stage nfet": ("X13",), "all three first-stage nfets": ("X13", "X14", "X16"),
           "one first-stage pfet": ("X15",), "one output nfet": ("X0",)}


def test_buf_8_shifts_each_finger_on_its_own_in_both_engines(device_tables, tmp_path):
    state = first_state("buf_8", "A")
    cases = [(0.30, {})] + [(0.30, {device: 0.15 for device in devices}) for devices in FINGERS.values()]
    (x, y), (spice_x, spice_y) = both_engines("buf_8", state, cases, device_tables, tmp_path)
    solver = np.array([margins.switching_point(x[at], y[at]) for at in range(len(cases))])
    ngspice = np.array([margins.switching_point(spice_x[at], spice_y[at]) for at in range(len(cases))])
    # from 109.1 mV, a 150 mV shift moves VM by +7.1 mV on one first-stage nfet, +72.9 mV on all three, -7.0 mV on one
    # first-stage pfet and -0.25 mV on one output nfet (solver, agreeing with ngspice within 0.1 µV in the run made
    # here), so a shift dropped or put on another stage or device kind shows; parallel fingers share every net, and a
    # shift moved between two of them cannot show
    assert np.abs(solver - ngspice).max() <= 5e-6, f"solver {solver} against ngspice {ngspice}"
    moved = dict(zip(FINGERS, (solver[1:] - solver[0]) * 1e3))
    assert 0 < moved["one first-stage nfet"] < moved["all three first-stage nfets"]
    assert moved["one first-stage pfet"] < 0
    assert abs(moved["one output nfet"]) < moved["one first-stage nfet"]


# where the remnant of a lost lobe has just flattened in one engine and not yet in the other, the two margins part by
# 50 mV on curves that agree closely; the sign is the same, so no search moves. This was a listed miss while ngspice ran
# under its HSPICE compatibility at its default reltol (design review, rows 8.8 and 9.4)
def test_a2bb2oi_1_lost_margin_agrees_at_its_jump(device_tables, tmp_path):
    state = first_state("a2bb2oi_1", "A1_N")
    # with 401 points both engines read -3.79 mV at 0.15025 V and about -53.7 mV at 0.15020 V; under the compatibility
    # ngspice read -53.63 mV at 0.15025 V
    ((x, y), (spice_x, spice_y)) = both_engines("a2bb2oi_1", state, [(0.15025, {})], device_tables, tmp_path, 401)
    solver = margins.snm(x[0], y[0], x[0], y[0], False)
    ngspice = margins.snm(spice_x[0], spice_y[0], spice_x[0], spice_y[0], False)
    assert solver < 0 and ngspice < 0
    assert abs(solver - ngspice) <= solver_check.BOUND
