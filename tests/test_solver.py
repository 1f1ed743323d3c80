import re
from pathlib import Path

import numpy as np
import pytest

from cavmin import CavminError, kit, margins, tables
from cavmin.arcs import ArcState
from cavmin.checks import solver as solver_check
from cavmin.solver import dc
from cavmin.spice import transfer

BUILD = Path(__file__).resolve().parent.parent / "build"
CASES = Path(__file__).parent / "cases"
NFET, PFET = kit.DEVICES
SHIFT = 0.03

# KCL at a solution, against the largest current into the node
KCL_SHARE = 1e-6
KCL_FLOOR = 1e-21
KCL_ROUNDING = 4

# nominal inv_2 loop of the design, from ngspice
DESIGN_SNM = {0.10: -0.0067, 0.15: 0.0178}
DESIGN_LIMIT = 0.2e-3
SPICE_SUPPLIES = (0.10, 0.15, 0.70)
SPICE_LIMIT = 1e-3

# nor3_1 patterns as fractions of VDD
NOR_PATTERNS = [(0, 0, 0), (0.3, 0, 0), (0.6, 0, 0), (1, 0, 0), (0, 0.4, 0), (0, 1, 0), (0, 0, 0.5), (0.5, 0.5, 0.5),
                (1, 1, 1)]
INV_PATTERNS = [(0,), (0.25,), (0.5,), (0.75,), (1,)]
SUPPLIES = (0.10, 0.30, 0.70, 1.80)


@pytest.fixture(scope="module")
def device_tables():
    try:
        return dc.load_tables("tt", 25.0, BUILD)
    except CavminError as error:
        pytest.fail(f"the solver tests need the tt device tables at 25 C in build/tables ({error}); "
                    "run `.venv/bin/python -m cavmin tables` first", pytrace=False)


@pytest.fixture(scope="module")
def inv_2(device_tables):
    return dc.Cell("inv_2", device_tables)


@pytest.fixture(scope="module")
def nor3_1(device_tables):
    return dc.Cell("nor3_1", device_tables)


@pytest.fixture(scope="module")
def exchanged(device_tables):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(kit, "cell_netlist_file", lambda: CASES / "solver_inv_2_exchanged.spice")
        return dc.Cell("inv_2", device_tables)


def inv_state():
    return solver_check.states("inv_2")[0]


def zero_shifts(cell, count):
    return np.zeros((count, len(cell.names)))


def batch(cell, patterns, supplies=SUPPLIES):
    """(vdd, inputs, guess) of every pattern at every supply, the guess at mid-supply."""
    vdd = np.repeat(np.array(supplies, float), len(patterns))
    inputs = np.tile(np.array(patterns, float), (len(supplies), 1)) * vdd[:, None]
    return vdd, inputs, np.full((len(vdd), len(cell.unknown)), 0.5) * vdd[:, None]


def node_voltages(cell, vdd, inputs, unknown):
    found = {net: vdd if level == "vdd" else np.zeros(len(vdd)) for net, level in kit.SUPPLIES.items()}
    found.update(zip(cell.inputs, inputs.T))
    found.update(zip(cell.unknown, unknown.T))
    return found


def terminal_currents(cell, device_tables, vdd, inputs, unknown, shifts):
    """Every channel and junction current into the transistors, listed under the unknown net it enters from."""
    voltage = node_voltages(cell, vdd, inputs, unknown)
    found = {net: [] for net in cell.unknown}
    for at, device in enumerate(cell.subcircuit.devices):
        table = device_tables[device.model]
        drain, gate, source, body = (voltage[getattr(device, terminal)] for terminal in ("drain", "gate", "source", "body"))
        high, low = np.maximum(drain, source), np.minimum(drain, source)
        shift = shifts[:, at]
        if device.model == NFET:
            magnitude = table.current(gate - low - shift, high - low, body - low, derivatives=False)
            into_drain = np.where(drain >= source, magnitude, -magnitude)
            junctions = [(device.drain, -table.junction(body - drain)[0]), (device.source, -table.junction(body - source)[0])]
        else:
            magnitude = table.current(high - gate - shift, high - low, high - body, derivatives=False)
            into_drain = np.where(source >= drain, -magnitude, magnitude)
            junctions = [(device.drain, table.junction(drain - body)[0]), (device.source, table.junction(source - body)[0])]
        for net, current in [(device.drain, into_drain), (device.source, -into_drain)] + junctions:
            if net in found:
                found[net].append(current)
    return found


def near_solutions(cell, patterns, random, supplies=(0.15, 0.40, 0.70, 1.20)):
    """(vdd, inputs, unknown, shifts) a few mV inside from the operating points of every pattern, with random shifts.

    Points near an operating point keep every bias on the tables, and the random offsets keep every V_DS clear of zero."""
    vdd, inputs, guess = batch(cell, patterns, supplies)
    shifts = random.normal(0, 0.02, (len(vdd), len(cell.names)))
    solution = cell.solve(vdd, inputs, guess, shifts)
    inward = np.where(solution < vdd[:, None] / 2, 1.0, -1.0)
    return vdd, inputs, solution + inward * random.uniform(0.002, 0.02, solution.shape), shifts


def finite_differences(cell, vdd, inputs, unknown, shifts, step=1e-6):
    columns = []
    for at in range(len(cell.unknown)):
        up, down = unknown.copy(), unknown.copy()
        up[:, at] += step
        down[:, at] -= step
        columns.append((cell.equations(vdd, inputs, up, shifts)[0] - cell.equations(vdd, inputs, down, shifts)[0]) / (2 * step))
    return np.stack(columns, axis=2)


def refused(call):
    try:
        call()
    except CavminError:
        return True
    return False


def switching_points(inputs, outputs):
    return np.array([margins.switching_point(x, y) for x, y in zip(inputs, outputs)])


# nodal equations

def test_unknowns_are_the_output_and_inner_nets(inv_2, nor3_1):
    assert inv_2.unknown == ["Y"]
    assert nor3_1.unknown == ["Y", "a_109_297#", "a_193_297#"]
    assert nor3_1.inputs == ("A", "B", "C")


@pytest.mark.parametrize("name, patterns", [("inv_2", INV_PATTERNS), ("nor3_1", NOR_PATTERNS)])
def test_equations_sum_the_device_currents_at_each_node(name, patterns, device_tables):
    cell = dc.Cell(name, device_tables)
    vdd, inputs, unknown, shifts = near_solutions(cell, patterns, np.random.default_rng(11))
    residual, _ = cell.equations(vdd, inputs, unknown, shifts)
    currents = terminal_currents(cell, device_tables, vdd, inputs, unknown, shifts)
    for at, net in enumerate(cell.unknown):
        parts = np.array(currents[net])
        scale = np.abs(parts).max(axis=0)
        assert np.all(np.abs(residual[:, at] - parts.sum(axis=0)) <= 1e-9 * scale), net


@pytest.mark.parametrize("name, patterns", [("inv_2", INV_PATTERNS), ("nor3_1", NOR_PATTERNS)])
def test_kcl_holds_at_the_solution(name, patterns, device_tables):
    cell = dc.Cell(name, device_tables)
    vdd, inputs, guess = batch(cell, patterns)
    shifts = np.random.default_rng(3).normal(0, 0.02, (len(vdd), len(cell.names)))
    unknown = cell.solve(vdd, inputs, guess, shifts)
    residual, jacobian = cell.equations(vdd, inputs, unknown, shifts)
    currents = terminal_currents(cell, device_tables, vdd, inputs, unknown, shifts)
    for at, net in enumerate(cell.unknown):
        scale = np.abs(np.array(currents[net])).max(axis=0)

        # a node held by a large conductance at a small current cannot settle its sum below that conductance
        # times the rounding of its voltage
        rounding = KCL_ROUNDING * np.finfo(float).eps * vdd * np.abs(jacobian[:, at, at])
        limit = np.maximum.reduce([KCL_SHARE * scale, np.full(len(vdd), KCL_FLOOR), rounding])
        worst = int(np.argmax(np.abs(residual[:, at]) / limit))
        assert np.all(np.abs(residual[:, at]) <= limit), (
            f"{name} {net} at VDD {vdd[worst]:g} V, inputs {inputs[worst]}: {residual[worst, at]:.3g} A "
            f"against {scale[worst]:.3g} A through the node")


def test_jacobian_matches_finite_differences(nor3_1):
    vdd, inputs, unknown, shifts = near_solutions(nor3_1, NOR_PATTERNS, np.random.default_rng(7))
    _, jacobian = nor3_1.equations(vdd, inputs, unknown, shifts)
    numeric = finite_differences(nor3_1, vdd, inputs, unknown, shifts)
    scale = np.abs(jacobian).max(axis=2, keepdims=True)
    assert np.all(scale > 0)
    assert np.all(np.abs(jacobian - numeric) <= 1e-6 * scale)


def test_conductance_adds_to_every_unknown_node(nor3_1):
    vdd, inputs, guess = batch(nor3_1, [(0.3, 0.2, 0.1)], (0.7,))
    shifts = zero_shifts(nor3_1, 1)
    unknown = guess * np.array([1.0, 1.3, 1.6])
    residual, jacobian = nor3_1.equations(vdd, inputs, unknown, shifts)
    loaded, loaded_jacobian = nor3_1.equations(vdd, inputs, unknown, shifts, 1e-6)
    assert np.allclose(loaded - residual, 1e-6 * unknown, rtol=1e-9, atol=0)
    assert np.allclose(loaded_jacobian - jacobian, 1e-6 * np.eye(3), rtol=1e-9, atol=1e-20)


# threshold shifts

@pytest.mark.parametrize("device, shift", [("X0", SHIFT), ("X0", -0.02), ("X3", SHIFT), ("X3", -0.02)])
def test_a_shift_moves_the_gate_drive_of_its_own_transistor(device, shift, inv_2, device_tables):
    vdd = np.full(4, 0.7)
    gate = np.array([0.2, 0.3, 0.4, 0.5])
    output = np.array([0.6, 0.45, 0.25, 0.1])
    shifts = zero_shifts(inv_2, 4)
    nominal = inv_2.equations(vdd, gate[:, None], output[:, None], shifts)[0][:, 0]
    shifts[:, inv_2.names.index(device)] = shift
    change = inv_2.equations(vdd, gate[:, None], output[:, None], shifts)[0][:, 0] - nominal

    # X0 conducts from Y to VGND with V_GS = A, X3 from VPWR to Y with V_SG = VPWR - A
    if device == "X0":
        table = device_tables[NFET]
        expected = table.current(gate - shift, output, 0.0, False) - table.current(gate, output, 0.0, False)
    else:
        table = device_tables[PFET]
        drive = vdd - gate
        expected = table.current(drive, vdd - output, 0.0, False) - table.current(drive - shift, vdd - output, 0.0, False)
    assert np.all(np.sign(expected) == (-1 if device == "X0" else 1) * np.sign(shift))
    assert np.allclose(change, expected, rtol=1e-9, atol=1e-20)


def test_an_nmos_shift_equals_a_lower_input_with_the_pmos_shifted_alike(inv_2):
    vdd, inputs, guess = batch(inv_2, [(0.0,), (0.2,), (0.4,), (0.6,), (0.8,), (1.0,)], (0.15, 0.40, 0.70))
    nmos, pmos = zero_shifts(inv_2, len(vdd)), zero_shifts(inv_2, len(vdd))
    nmos[:, [inv_2.names.index("X0"), inv_2.names.index("X2")]] = SHIFT
    pmos[:, [inv_2.names.index("X1"), inv_2.names.index("X3")]] = SHIFT

    # a lower input gives the NMOS the same drive, and the PMOS shift takes back what the PMOS gained
    shifted = inv_2.solve(vdd, inputs, guess, nmos)
    lowered = inv_2.solve(vdd, inputs - SHIFT, guess, pmos)
    assert np.abs(shifted - lowered).max() < 1e-9


def test_weaker_nmos_raises_vm_and_weaker_pmos_lowers_it(inv_2):
    supplies = np.array([0.15, 0.40, 0.70])
    shifts = zero_shifts(inv_2, 9)
    shifts[3:6, [inv_2.names.index("X0"), inv_2.names.index("X2")]] = SHIFT
    shifts[6:, [inv_2.names.index("X1"), inv_2.names.index("X3")]] = SHIFT
    inputs, outputs = inv_2.transfer(inv_state(), np.tile(supplies, 3), shifts, 201)
    nominal, nmos, pmos = switching_points(inputs, outputs).reshape(3, 3)
    assert np.all(nmos > nominal)
    assert np.all(pmos < nominal)


# drain and source

def test_the_exchanged_netlist_puts_every_drain_on_y(inv_2, exchanged):
    assert [device.drain for device in inv_2.subcircuit.devices] == ["Y", "VPWR", "VGND", "Y"]
    assert [device.drain for device in exchanged.subcircuit.devices] == ["Y"] * 4


def test_exchanging_drain_and_source_keeps_the_equations(inv_2, exchanged, device_tables):
    vdd = np.repeat([0.10, 0.70, 1.80], 20)
    fractions = np.array([(gate, output) for gate in (0, 0.3, 0.6, 1) for output in (0, 0.2, 0.5, 0.9, 1)], float)
    inputs, unknown = (np.tile(fractions[:, at], 3)[:, None] * vdd[:, None] for at in (0, 1))
    shifts = np.random.default_rng(5).normal(0, 0.02, (len(vdd), 4))
    residual, jacobian = inv_2.equations(vdd, inputs, unknown, shifts)
    other, other_jacobian = exchanged.equations(vdd, inputs, unknown, shifts)
    scale = np.abs(np.array(terminal_currents(inv_2, device_tables, vdd, inputs, unknown, shifts)["Y"])).max(axis=0)
    assert np.all(np.abs(residual - other)[:, 0] <= 1e-12 * scale)
    assert np.allclose(jacobian, other_jacobian, rtol=1e-12, atol=0)


def test_exchanging_drain_and_source_keeps_the_transfer_curve(inv_2, exchanged):
    supplies = np.array([0.10, 0.70, 1.80])
    shifts = np.random.default_rng(9).normal(0, 0.02, (3, 4))
    _, outputs = inv_2.transfer(inv_state(), supplies, shifts, 41)
    _, other = exchanged.transfer(inv_state(), supplies, shifts, 41)
    assert np.abs(outputs - other).max() < 1e-9


# convergence and the grid

def test_no_convergence_names_the_case(inv_2, monkeypatch):
    vdd, inputs, guess = batch(inv_2, [(0.0,)], (0.7,))
    shifts = zero_shifts(inv_2, 1)
    solution = inv_2.solve(vdd, inputs, guess, shifts)
    monkeypatch.setattr(dc, "ITERATIONS", 1)
    monkeypatch.setattr(dc, "GMIN_STEPS", (0.0,))

    # case 0 starts on its solution, case 1 at mid-supply, 0.35 V and more than one limited step away
    starts = np.concatenate([solution, guess])
    with pytest.raises(dc.NoConvergence, match=r"inv_2: .*case 1: VDD 0\.7 V, inputs \[0\.0\]") as error:
        inv_2.solve(np.repeat(vdd, 2), np.repeat(inputs, 2, axis=0), starts, np.repeat(shifts, 2, axis=0))
    assert "case 0" not in str(error.value)


def test_no_convergence_of_a_transfer_curve_raises(inv_2, monkeypatch):
    monkeypatch.setattr(dc, "ITERATIONS", 1)
    monkeypatch.setattr(dc, "GMIN_STEPS", (1e-3,))
    with pytest.raises(dc.NoConvergence, match="inv_2: no operating point within 1 iterations"):
        inv_2.transfer(inv_state(), [0.7], zero_shifts(inv_2, 1), 5)


@pytest.mark.parametrize("vdd, shift, bias", [
    (2.3, 0.0, "X0 (sky130_fd_pr__nfet_01v8) passes the upper edge of its table's V_DS axis"),
    (1.8, -0.4, "X1 (sky130_fd_pr__pfet_01v8_hvt) passes the upper edge of its table's V_GS axis"),
    (0.5, 1.05, "X0 (sky130_fd_pr__nfet_01v8) passes the lower edge of its table's V_GS axis"),
])
def test_a_solution_off_the_table_raises(vdd, shift, bias, inv_2):
    with pytest.raises(tables.OffTable, match="^inv_2: " + re.escape(bias)) as error:
        inv_2.transfer(inv_state(), [vdd], np.full((1, 4), shift), 21)
    assert not isinstance(error.value, dc.NoConvergence)


def test_a_supply_at_the_top_of_the_table_solves(inv_2):
    inputs, outputs = inv_2.transfer(inv_state(), [2.1], zero_shifts(inv_2, 1), 21)
    assert outputs[0, 0] == pytest.approx(2.1, abs=1e-6)
    assert outputs[0, -1] == pytest.approx(0.0, abs=1e-6)


# garbled input

@pytest.mark.parametrize("supplies, shifts", [
    ([0.5], np.zeros((1, 3))),
    ([0.5], np.zeros((2, 4))),
    ([0.5], np.zeros(4)),
    ([0.5], np.array([[0.0, np.nan, 0.0, 0.0]])),
    ([0.5], np.array([[0.0, 0.0, np.inf, 0.0]])),
    ([0.0], np.zeros((1, 4))),
    ([-0.5], np.zeros((1, 4))),
    ([np.nan], np.zeros((1, 4))),
    ([0.5, 0.0], np.zeros((2, 4))),
])
def test_garbled_supplies_and_shifts_raise(supplies, shifts, inv_2):
    with pytest.raises(CavminError):
        inv_2.transfer(inv_state(), supplies, shifts, 5)


@pytest.mark.parametrize("state", [
    solver_check.states("nor3_1")[1],
    ArcState("A", "X", "positive_unate", ()),
])
def test_an_arc_the_cell_lacks_raises(state, inv_2):
    with pytest.raises(CavminError, match="inv_2 has no (input|output)"):
        inv_2.transfer(state, [0.5], zero_shifts(inv_2, 1), 5)


@pytest.mark.parametrize("state", [
    solver_check.states("inv_2")[0],
    ArcState("A", "Y", "negative_unate", (("B", 2), ("C", 0))),
    ArcState("A", "Y", "negative_unate", (("A", 1), ("B", 0), ("C", 0))),
], ids=["inv_2 arc", "level 2", "swept pin on the side"])
def test_a_side_state_that_does_not_fit_the_cell_raises(state, nor3_1):
    assert refused(lambda: nor3_1.transfer(state, [0.3], zero_shifts(nor3_1, 1), 5))


@pytest.mark.parametrize("points", [0, 1])
def test_too_few_points_raise(points, inv_2):
    assert refused(lambda: inv_2.transfer(inv_state(), [0.5], zero_shifts(inv_2, 1), points))


def test_no_case_raises(inv_2):
    assert refused(lambda: inv_2.transfer(inv_state(), [], zero_shifts(inv_2, 0), 5))


def test_a_missing_device_table_raises(device_tables):
    with pytest.raises(CavminError, match=f"inv_2: no device table for {PFET}"):
        dc.Cell("inv_2", {NFET: device_tables[NFET]})


def test_tables_missing_from_the_build_raise(tmp_path):
    with pytest.raises(CavminError, match="no device table"):
        dc.load_tables("tt", 25.0, tmp_path)


def test_a_cell_of_another_library_raises(device_tables):
    with pytest.raises(CavminError, match="nokit"):
        dc.Cell("nokit__inv_2", device_tables)


# margins of inv_2

@pytest.fixture(scope="module")
def nominal_curves(inv_2):
    supplies = np.array(SPICE_SUPPLIES)
    return inv_2.transfer(inv_state(), supplies, zero_shifts(inv_2, len(supplies)), solver_check.POINTS)


@pytest.fixture(scope="module")
def spice_curves(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("CAVMIN_JOBS", "1")
        return transfer.curves("inv_2", inv_state(), [(vdd, {}) for vdd in SPICE_SUPPLIES], tmp_path_factory.mktemp("inv_2"),
                               points=solver_check.POINTS)


@pytest.mark.parametrize("vdd", list(DESIGN_SNM))
def test_inv_2_snm_matches_the_design(vdd, nominal_curves):
    inputs, outputs = (values[SPICE_SUPPLIES.index(vdd)] for values in nominal_curves)
    value = margins.snm(inputs, outputs, inputs, outputs, True)
    assert abs(value - DESIGN_SNM[vdd]) <= DESIGN_LIMIT, f"SNM {value * 1e3:.3f} mV at {vdd} V"


@pytest.mark.parametrize("vdd", SPICE_SUPPLIES)
def test_inv_2_vm_matches_ngspice(vdd, nominal_curves, spice_curves):
    at = SPICE_SUPPLIES.index(vdd)
    solver = margins.switching_point(nominal_curves[0][at], nominal_curves[1][at])
    ngspice = margins.switching_point(spice_curves[0][at], spice_curves[1][at])
    assert abs(solver - ngspice) <= SPICE_LIMIT, f"VM at {vdd} V: solver {solver * 1e3:.3f} mV, ngspice {ngspice * 1e3:.3f} mV"


def test_mux2i_1_select_arc_at_1v8_solves_and_matches_ngspice(device_tables, tmp_path):
    # one scale on the whole Newton step once froze this case: a_204_297# sat at 0 V pushing outward
    cell = dc.Cell("mux2i_1", device_tables)
    state = next(state for state in solver_check.states("mux2i_1") if state.pin == "S" and dict(state.side) == {"A0": 0, "A1": 1})
    inputs, outputs = cell.transfer(state, [1.8], zero_shifts(cell, 1), 201)
    spice_inputs, spice_outputs = transfer.curves("mux2i_1", state, [(1.8, {})], tmp_path, points=201)
    solver, ngspice = margins.switching_point(inputs[0], outputs[0]), margins.switching_point(spice_inputs[0], spice_outputs[0])
    assert abs(solver - ngspice) <= solver_check.BOUND


def test_curves_of_one_batch_equal_curves_solved_alone(inv_2):
    # each curve starts afresh from mid-supply, so no curve of a batch takes its start from the curve before
    supplies = [0.15, 0.3, 0.7]
    shifts = np.array([[0.03, -0.01, 0.0, 0.02], [0.0, 0.0, 0.0, 0.0], [-0.02, 0.01, 0.03, -0.03]])
    whole = inv_2.transfer(inv_state(), supplies, shifts, 41)[1]
    for at, vdd in enumerate(supplies):
        assert np.array_equal(inv_2.transfer(inv_state(), [vdd], shifts[at:at + 1], 41)[1][0], whole[at])


# the edges of the tables' gate axis

@pytest.mark.parametrize("end, input_level, past", [(0, 0.0, -1), (-1, 1.0, 1)], ids=["lower", "upper"])
def test_a_gate_just_past_an_edge_of_its_table_is_named(device_tables, end, input_level, past):
    # X0's own shift takes its V_GS to the edge of the gate axis, with A at a rail of a 1.80 V supply
    cell = dc.Cell("inv_2", device_tables)
    edge = device_tables["sky130_fd_pr__nfet_01v8"].vgs[end]
    vdd = np.array([1.8])
    inputs = np.array([[input_level * 1.8]])
    guess = np.full((1, 1), 0.9)

    def shifted(offset):
        shifts = np.zeros((1, 4))
        shifts[0, 0] = input_level * 1.8 - edge - offset
        return shifts

    inside = cell.solve(vdd, inputs, guess, shifted(-past * 1e-6))
    assert np.all(np.isfinite(inside))
    text = (f"inv_2: X0 (sky130_fd_pr__nfet_01v8) passes the {['lower', 'upper'][end]} edge of its table's V_GS axis, "
            f"{edge + past * 2e-9:+.4f} V against {edge:+.2f} V")
    with pytest.raises(tables.OffTable, match="^" + re.escape(text)) as raised:
        cell.solve(vdd, inputs, guess, shifted(past * 2e-9))
    assert raised.value.case == 0


def test_reach_of_inv_2_over_three_points_by_hand(device_tables):
    # A rises while Y falls past ground, with X0 weakened by 30 mV; X0 conducts from Y until Y is below ground
    cell = dc.Cell("inv_2", device_tables)
    inputs = np.array([[0.0], [0.35], [0.7]])
    unknown = np.array([[0.7], [0.35], [-0.02]])
    found = cell.reach(0.7, inputs, unknown, [0.03, 0.0, 0.0, 0.0])
    assert list(dc.REACH) == ["least_vgs", "greatest_vgs", "greatest_vds", "least_vbs", "greatest_vbs", "greatest_vdb"]
    assert found[cell.names.index("X0")] == pytest.approx([-0.03, 0.69, 0.7, 0.0, 0.02, 0.7], abs=1e-12)
    assert found[cell.names.index("X1")] == pytest.approx([0.0, 0.7, 0.72, 0.0, 0.0, 0.72], abs=1e-12)
