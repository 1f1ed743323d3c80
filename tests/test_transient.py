import re
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from cavmin import CavminError, kit, measure, tables
from cavmin.solver import dc, transient
from test_tables import write_table

BUILD = Path(__file__).resolve().parent.parent / "build"
NFET = kit.DEVICES[0]
VDD = 0.7
LOAD = 5e-15
# a long quiet start and a ramp whose length is no multiple of the steps before it, so steps would straddle both corners
CORNERS = np.array([2e-9, 2e-9 + 1.2345678e-9])
# case 0 holds A low, case 1 ramps it to VDD
LEVELS = np.array([[[0.0, 0.0]], [[0.0, VDD]]])
# rising overlap and junction charges from 0 V, on axes of four points
OVERLAP = 2e-16
JUNCTION = 5e-17
EXTRINSIC = {"overlap_v": np.array([-2.0, -0.5, 0.5, 2.2]), "junction_v": np.array([-0.4, 0.2, 0.9, 2.0])}
EXTRINSIC |= {"overlap_q": OVERLAP * EXTRINSIC["overlap_v"], "junction_q": JUNCTION * EXTRINSIC["junction_v"]}


@pytest.fixture(scope="module")
def device_tables():
    try:
        return dc.load_tables("tt", 25.0, BUILD)
    except CavminError as error:
        pytest.fail(f"the transient tests need the tt device tables at 25 C in build/tables ({error}); "
                    "run `.venv/bin/python -m cavmin tables` first", pytrace=False)


@pytest.fixture(scope="module")
def inv_2(device_tables):
    return transient.Cell("inv_2", device_tables)


@pytest.fixture(scope="module")
def thresholds():
    return measure.Thresholds.from_header(kit.read_header())


def ramped(cell, **options):
    vdd, shifts = np.full(2, VDD), np.zeros((2, len(cell.names)))
    final = cell.solve(vdd, LEVELS[:, :, -1], np.full((2, 1), VDD / 2), shifts)[:, 0]
    return cell.run(vdd, shifts, [LOAD, LOAD], CORNERS, LEVELS, final=final, **options)


def delay(waves, thresholds):
    return measure.edge(waves.time, waves.inputs[1, 0], waves.nodes[1, 0], True, False, 0.0, VDD, thresholds)[0]


@pytest.fixture(scope="module")
def rising(inv_2):
    return ramped(inv_2)


# hand case

def test_one_nfet_discharges_its_load_as_the_hand_integral(device_tables):
    table = device_tables[NFET]
    subcircuit = kit.Subcircuit("sky130_fd_sc_hd__inv_2", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
                                (kit.Device("X0", "Y", "A", "VGND", "VNB", NFET, 0.65, 0.15),), "")
    cell = transient.Cell(subcircuit, {NFET: table})
    gate, load = 0.7, 10e-15

    # V_DS stays above V_GS from 1.8 V down to 1.0 V, so the channel is saturated throughout
    def seconds_per_volt(volts):
        capacitance = load + table.total_charges(gate, volts, 0.0, derivatives=True)[1][1, 1]
        current = table.current(gate, volts, 0.0, derivatives=False) - table.junction(-volts)[0]
        return capacitance / current

    hand = quad(seconds_per_volt, 1.0, 1.8, epsabs=0, epsrel=1e-8, limit=200)[0]
    waves = cell.run([1.8], np.zeros((1, 1)), [load], [0.0, 1e-9], np.full((1, 1, 2), gate), stop=2 * hand, start=[[1.8]])
    assert waves.nodes[0, 0, 0] == 1.8
    found = measure.crossing(waves.time, waves.nodes[0, 0], 1.0, False)
    assert found is not None and found == pytest.approx(hand, rel=0.01), f"solver {found:.4g} s, hand {hand:.4g} s"


# charge neutrality

@pytest.mark.parametrize("device", kit.DEVICES)
def test_charges_sum_to_zero(device_tables, device):
    table = device_tables[device]
    grids = (table.vgs, table.vds, table.vbs)
    rng = np.random.default_rng(23)
    anywhere = [rng.uniform(grid[0], grid[-1], 500) for grid in grids]
    on_grid = [grid[rng.integers(0, len(grid), 500)] for grid in grids]
    ends = [values.ravel() for values in np.meshgrid(*(grid[[0, -1]] for grid in grids), indexing="ij")]
    bias = [np.concatenate(parts) for parts in zip(anywhere, on_grid, ends)]
    # junction voltages past the extrinsic axis are taken on along its end slope here, as a loose lookup does
    for lookup in (table.charges, table.total_charges):
        found = lookup(*bias, strict=False)
        largest = np.abs(found).max(axis=0)
        assert np.all(largest > 0)
        assert np.all(np.abs(found.sum(axis=0)) <= 1e-3 * largest), lookup.__name__


# step control

def test_a_step_cut_past_the_limit_is_refused_naming_case_and_time(inv_2, monkeypatch):
    monkeypatch.setattr(transient, "ITERATIONS", 1)
    monkeypatch.setattr(transient, "CUTS", 2)
    with pytest.raises(transient.StepRefused, match=r"^inv_2 rise at 0\.7 V: the step from 2e-09 s was refused after 3 cuts, .*\(case 1\)$"):
        ramped(inv_2, name=" rise at 0.7 V")


def test_a_newton_failure_cuts_the_step_and_keeps_the_delay(inv_2, rising, thresholds, monkeypatch):
    monkeypatch.setattr(transient, "ITERATIONS", 3)
    waves = ramped(inv_2)
    assert rising.cuts == rising.rejected
    assert waves.cuts - waves.rejected > 0
    assert delay(waves, thresholds) == pytest.approx(delay(rising, thresholds), rel=0.005)


def test_both_ramp_corners_are_time_points_and_the_input_is_straight(rising):
    assert np.all(np.isin(CORNERS, rising.time))
    assert np.abs(rising.inputs[1, 0] - np.interp(rising.time, CORNERS, [0.0, VDD])).max() <= 1e-12
    assert np.all(rising.inputs[0, 0] == 0.0)


# refused input

def arguments(**change):
    found = {"vdd": [VDD], "shifts": np.zeros((1, 4)), "loads": [LOAD], "corners": [1e-10, 2e-10],
             "levels": np.array([[[0.0, VDD]]]), "stop": 1e-9}
    return found | change


BAD = {
    "shifts": {"shifts": np.zeros((1, 3))},
    "loads": {"loads": [LOAD, LOAD]},
    "levels": {"levels": np.zeros((1, 1, 3))},
    "equal corners": {"corners": [1e-10, 1e-10]},
    "falling corners": {"corners": [2e-10, 1e-10]},
    "negative corner": {"corners": [-1e-12, 2e-10]},
    "stop at the last corner": {"stop": 2e-10},
    "stop before the last corner": {"stop": 1.5e-10},
    "no stop or final": {"stop": None},
    "nan level": {"levels": np.array([[[0.0, np.nan]]])},
    "infinite stop": {"stop": np.inf},
    "nan shift": {"shifts": np.array([[0.0, np.nan, 0.0, 0.0]])},
    "nan final": {"stop": None, "final": [np.nan]},
    "negative load": {"loads": [-1e-18]},
    "start": {"start": np.zeros((1, 2))},
    "flat start": {"start": np.zeros(1)},
    "nan start": {"start": np.array([[np.nan]])},
}


@pytest.mark.parametrize("change", BAD.values(), ids=BAD.keys())
def test_bad_input_raises(inv_2, change):
    with pytest.raises(CavminError, match="^inv_2: "):
        inv_2.run(**arguments(**change))


def test_input_at_its_limits_runs(inv_2):
    # the input is held, so only the limits of the arguments are at stake
    waves = inv_2.run(**arguments(loads=[0.0], corners=[0.0, 2e-10], levels=np.zeros((1, 1, 2)), stop=2e-10 * (1 + 1e-6)))
    assert waves.time[0] == 0.0 and waves.time[-1] == 2e-10 * (1 + 1e-6)


# helpers

def test_divided_difference_of_a_cubic_is_its_leading_coefficient():
    times = np.array([0.0, 0.3, 1.1, 1.7])
    values = np.stack([2.5 * times**3 - 4 * times**2 + times - 7, -0.75 * times**3 + 9 * times], axis=1)
    assert transient.divided(times, values) == pytest.approx([2.5, -0.75], rel=1e-12)


# within 0.007 V of 0.7 V from the third point
EARLY = [0.0, 0.5, 0.695, 0.7, 0.7, 0.7]
# within the band at the second point, out of it at the third and fourth, and back from the fifth
LATE = [0.0, 0.695, 0.68, 0.69, 0.698, 0.7]
NEVER = [0.0, 0.3, 0.6, 0.7, 0.7, 0.6]


def waveforms(outputs):
    outputs = np.array(outputs, float)
    return transient.Waveforms(np.arange(outputs.shape[1]) * 1e-10, np.zeros((len(outputs), 1, outputs.shape[1])),
                               outputs[:, None, :], 0, 0, 0, 0)


@pytest.mark.parametrize("order", [(0, 1, 2), (1, 0, 2), (2, 1, 0)])
def test_each_case_settles_at_its_own_time(order):
    curves, times = [EARLY, LATE, NEVER], [2e-10, 4e-10, np.nan]
    found = waveforms([curves[at] for at in order]).settled([VDD] * 3, [VDD] * 3)
    assert found == pytest.approx([times[at] for at in order], rel=1e-12, nan_ok=True)


# charge tables

def test_a_table_without_charges_raises(tmp_path):
    with pytest.raises(CavminError, match="unreadable"):
        tables.DeviceTable(write_table(tmp_path, {"charges": None}))


def test_a_nan_charge_raises(tmp_path):
    values = tables.DeviceTable(write_table(tmp_path)).charge_table.copy()
    values[2, 1, 3, 4] = np.nan
    with pytest.raises(CavminError, match="not finite"):
        tables.DeviceTable(write_table(tmp_path, {"charges": values}))


@pytest.mark.parametrize("share, refused", [(0.5e-9, False), (2e-9, True)], ids=["inside", "past"])
def test_charges_that_miss_a_sum_of_zero_are_refused(tmp_path, share, refused):
    values = tables.DeviceTable(write_table(tmp_path)).charge_table.copy()
    values[3, 1, 3, 4] += share * np.abs(values).max()
    if refused:
        with pytest.raises(CavminError, match="do not sum to zero"):
            tables.DeviceTable(write_table(tmp_path, {"charges": values}))
    else:
        tables.DeviceTable(write_table(tmp_path, {"charges": values}))


@pytest.mark.parametrize("key", list(EXTRINSIC))
def test_a_table_with_part_of_the_extrinsic_arrays_raises(tmp_path, key):
    with pytest.raises(CavminError, match="holds only"):
        tables.DeviceTable(write_table(tmp_path, EXTRINSIC | {key: None}))


@pytest.mark.parametrize("key", ["overlap_q", "junction_q"])
def test_an_extrinsic_charge_that_does_not_rise_raises(tmp_path, key):
    values = EXTRINSIC[key].copy()
    values[2] = values[1]
    with pytest.raises(CavminError, match=f"{key} must be finite and rise"):
        tables.DeviceTable(write_table(tmp_path, EXTRINSIC | {key: values}))


@pytest.mark.parametrize("pair", [("overlap_v", "overlap_q"), ("junction_v", "junction_q")])
def test_an_extrinsic_axis_of_three_points_raises(tmp_path, pair):
    with pytest.raises(CavminError, match="at least 4 points"):
        tables.DeviceTable(write_table(tmp_path, EXTRINSIC | {key: EXTRINSIC[key][:3] for key in pair}))


def test_total_charges_add_the_overlap_and_junctions(tmp_path):
    table = tables.DeviceTable(write_table(tmp_path, EXTRINSIC))
    gate, drain, body = 0.3, 0.07, -0.3
    added = table.total_charges(gate, drain, body) - table.charges(gate, drain, body)
    drain_side, source_side = OVERLAP * (gate - drain), OVERLAP * gate
    drain_junction, source_junction = JUNCTION * (drain - body), -JUNCTION * body
    expected = [drain_side + source_side, drain_junction - drain_side, source_junction - source_side,
                -(drain_junction + source_junction)]
    assert added == pytest.approx(expected, rel=1e-9)


def test_a_strict_lookup_past_the_junction_axis_raises_and_a_loose_one_goes_on_straight(tmp_path):
    short = {"junction_v": np.array([-0.4, 0.0, 0.2, 0.5])}
    short["junction_q"] = JUNCTION * short["junction_v"]
    table = tables.DeviceTable(write_table(tmp_path, EXTRINSIC | short))
    # V_DB of 0.9 V lies past the 0.5 V end of the junction axis, though inside the channel grid
    gate, drain, body = 0.3, 0.3, -0.6
    with pytest.raises(CavminError, match="junction_q lies outside -0.4 to 0.5 V"):
        table.total_charges(gate, drain, body)
    added = table.total_charges(gate, drain, body, strict=False) - table.charges(gate, drain, body)
    assert added[3] == pytest.approx(-JUNCTION * (drain - body) + JUNCTION * body, rel=1e-9)
    table.total_charges(gate, drain, -0.2)


def test_total_charges_without_the_extrinsic_arrays_raise(tmp_path):
    table = tables.DeviceTable(write_table(tmp_path))
    with pytest.raises(CavminError, match="no overlap and junction charges"):
        table.total_charges(0.3, 0.07, -0.3)


# charge jacobian

def test_charge_jacobian_matches_finite_differences(inv_2):
    vdd = np.full(2, VDD)
    inputs = np.array([[0.3137], [0.1219]])
    # the second output lies above VDD, so the PMOS bodies are biased forward
    unknown = np.array([[0.4537], [VDD + 0.0871]])
    shifts = np.array([[0.012, -0.021, 0.017, 0.004]] * 2)
    loads = np.full(2, 1e-15)
    _, jacobian = inv_2.charges(vdd, inputs, unknown, shifts, loads)
    step = 1e-6
    columns = []
    for at in range(len(inv_2.unknown)):
        change = step * np.eye(len(inv_2.unknown))[at]
        columns.append((inv_2.charges(vdd, inputs, unknown + change, shifts, loads)[0]
                        - inv_2.charges(vdd, inputs, unknown - change, shifts, loads)[0]) / (2 * step))
    numeric = np.stack(columns, axis=2)
    largest = np.abs(jacobian).max(axis=(1, 2), keepdims=True)
    assert np.all(largest > 0)
    assert np.all(np.abs(jacobian - numeric) <= 1e-4 * largest)


# compiled kernel

# the kernel sums the same lookups as the numpy assembly in another order
SHARE = 1e-9


def random_cases(cell, count, seed):
    """Supplies, inputs, unknowns, shifts and loads of random cases, some nodes and inputs past the rails."""
    rng = np.random.default_rng(seed)
    vdd = rng.uniform(0.3, 1.8, count)
    inputs = rng.uniform(-0.1, 1.1, (count, len(cell.inputs))) * vdd[:, None]
    unknown = rng.uniform(-0.2, 1.2, (count, len(cell.unknown))) * vdd[:, None]
    shifts = rng.normal(0.0, 0.03, (count, len(cell.names)))
    return vdd, inputs, unknown, shifts, rng.uniform(0.0, 3e-14, count)


def near(found, wanted, scale=None):
    """Within SHARE of the scale of each case, by default its largest value."""
    scale = np.abs(wanted).reshape(len(wanted), -1).max(axis=1) if scale is None else scale
    return np.all(np.abs(found - wanted).reshape(len(wanted), -1) <= SHARE * scale[:, None])


def largest_current(cell, vdd, inputs, unknown, shifts):
    """The largest channel or junction current of any transistor of each case, the scale of its node currents, which
    can cancel to far less."""
    voltage = cell.voltages(vdd, inputs, unknown)
    largest = np.zeros(len(vdd))
    for group in cell.groups:
        _, *bias = cell.biases(group, voltage, shifts)
        body, drain, source = (group.polarity * voltage[:, nodes] for nodes in (group.body, group.drain, group.source))
        leaks = group.table.junction(np.stack([body - drain, body - source]))[0]
        flows = group.table.current(*bias, derivatives=False)
        largest = np.maximum(largest, np.maximum(np.abs(flows).max(axis=1), np.abs(leaks).max(axis=(0, 2))))
    return largest


@pytest.fixture(scope="module")
def nor3_1(device_tables):
    return transient.Cell("nor3_1", device_tables)


@pytest.mark.parametrize("name", ["inv_2", "nor3_1"])
def test_compiled_node_charges_match_the_numpy_assembly(request, name):
    cell = request.getfixturevalue(name)
    cases = random_cases(cell, 300, 41)
    charge, jacobian = cell.compiled_charges(*cases)
    wanted, wanted_jacobian = cell.charges(*cases, strict=False)
    assert np.all(np.abs(wanted).max(axis=1) > 0)
    assert near(charge, wanted)
    assert near(jacobian, wanted_jacobian)


def numpy_step(cell, vdd, inputs, guess, shifts, loads, charge, current, step, theta):
    """One step of Newton on the numpy charges and currents, as the transient solved it before its kernel."""
    unknown = np.clip(guess, -transient.OVERSHOOT, vdd[:, None] + transient.OVERSHOOT)
    active = np.ones(len(vdd), bool)
    for _ in range(transient.ITERATIONS):
        pick = np.flatnonzero(active)
        found, capacitance = cell.charges(vdd[pick], inputs[pick], unknown[pick], shifts[pick], loads[pick], strict=False)
        flowing, conductance = cell.equations(vdd[pick], inputs[pick], unknown[pick], shifts[pick], strict=False)
        residual = found - charge[pick] + step * (theta * flowing + (1 - theta) * current[pick])
        change = -np.linalg.solve(capacitance + theta * step * conductance, residual[..., None])[..., 0]
        unknown[pick] = np.clip(unknown[pick] + np.clip(change, -dc.STEP_LIMIT, dc.STEP_LIMIT), -transient.OVERSHOOT,
                                vdd[pick, None] + transient.OVERSHOOT)
        active[pick[np.abs(change).max(axis=1) < dc.TOLERANCE]] = False
        if not active.any():
            break
    return unknown, ~active


@pytest.mark.parametrize("name", ["inv_2", "nor3_1"])
def test_compiled_step_matches_a_numpy_newton(request, name):
    cell = request.getfixturevalue(name)
    vdd, inputs, _, shifts, loads = random_cases(cell, 40, 43)
    inputs = np.clip(inputs, 0.0, vdd[:, None])
    before = cell.solve(vdd, inputs, 0.5 * np.repeat(vdd[:, None], len(cell.unknown), axis=1), shifts)
    charge, _, current = cell.state(vdd, inputs, before, shifts, loads)
    # every input moves by up to a tenth of VDD in 20 ps
    after = np.clip(inputs + np.random.default_rng(47).uniform(-0.1, 0.1, inputs.shape) * vdd[:, None], 0.0, vdd[:, None])
    for theta in (1.0, 0.5):
        found = cell._newton(vdd, after, before, shifts, loads, charge, current, 2e-11, theta)
        wanted, converged = numpy_step(cell, vdd, after, before, shifts, loads, charge, current, 2e-11, theta)
        assert found.converged.all() and converged.all() and not found.pinned.any()
        assert np.abs(found.unknown - wanted).max() <= 1e-8
        wanted_charge, wanted_capacitance = cell.charges(vdd, after, found.unknown, shifts, loads)
        assert near(found.charge, wanted_charge)
        assert near(found.capacitance, wanted_capacitance)
        assert near(found.current, cell.equations(vdd, after, found.unknown, shifts)[0],
                    largest_current(cell, vdd, after, found.unknown, shifts))


def test_a_state_just_past_the_drain_axis_raises_as_the_numpy_lookup(inv_2, device_tables):
    # with VDD at the end of the V_DS axis, Y at that end biases the nfet to it and the pfet to none, and A at 0.2 V keeps
    # the pfet's gate inside its own axis
    end = device_tables[NFET].vds[-1]
    vdd, inputs, shifts, loads = np.array([end]), np.full((1, 1), 0.2), np.zeros((1, 4)), np.array([1e-15])
    inv_2.state(vdd, inputs, np.array([[end + 0.5 * tables.EDGE]]), shifts, loads)
    text = (f"inv_2: X0 ({NFET}) passes the upper edge of its table's V_DS axis, {end:+.4f} V against {end:+.2f} V, at VDD "
            f"{end:.4g} V (case 0); drain Y {end:+.4f} V, gate A +0.2000 V, source VGND +0.0000 V and body VNB +0.0000 V, shift "
            f"+0.00 mV; in the table's frame V_GS +0.2000 V, V_DS {end:+.4f} V and V_BS +0.0000 V")
    with pytest.raises(tables.OffTable, match="^" + re.escape(text)):
        inv_2.state(vdd, inputs, np.array([[end + 2 * tables.EDGE]]), shifts, loads)


def test_a_state_just_past_the_forward_body_axis_names_the_transistor(inv_2, device_tables):
    # Y below ground biases the body of X0, whose drain it is, forward of its lower channel end
    end = device_tables[NFET].vbs[-1]
    vdd, inputs, shifts, loads = np.array([0.7]), np.zeros((1, 1)), np.zeros((1, 4)), np.array([1e-15])
    inv_2.state(vdd, inputs, np.array([[-end + 0.5 * tables.EDGE]]), shifts, loads)
    with pytest.raises(tables.OffTable, match=rf"^inv_2: X0 \({NFET}\) passes the upper edge of its table's V_BS axis") as raised:
        inv_2.state(vdd, inputs, np.array([[-end - 2 * tables.EDGE]]), shifts, loads)
    assert raised.value.case == 0


def test_a_nan_state_raises(inv_2):
    with pytest.raises(CavminError, match=r"^inv_2: case 1 lies off the tables"):
        inv_2.state(np.full(2, 0.7), np.zeros((2, 1)), np.array([[0.7], [np.nan]]), np.zeros((2, 4)), np.full(2, 1e-15))


# a wrong shape of each argument, and the name that the refusal gives it
KERNEL_SHAPES = {
    "supplies": ("vdd", np.full((2, 1), 0.7)),
    "inputs": ("inputs", np.zeros((2, 2))),
    "unknowns": ("unknown", np.zeros((2, 2))),
    "shifts": ("shifts", np.zeros((2, 3))),
    "loads": ("loads", np.zeros(3)),
}


@pytest.mark.parametrize("name, change", KERNEL_SHAPES.items(), ids=KERNEL_SHAPES.keys())
def test_a_wrong_shape_is_refused_before_the_kernel(inv_2, name, change):
    key, value = change
    arguments = {"vdd": np.full(2, 0.7), "inputs": np.zeros((2, 1)), "unknown": np.full((2, 1), 0.35),
                 "shifts": np.zeros((2, 4)), "loads": np.full(2, 1e-15)}
    with pytest.raises(CavminError, match=f"^inv_2: {name} need shape"):
        inv_2.state(**(arguments | {key: value}))
    with pytest.raises(CavminError, match=f"^inv_2: {name} need shape"):
        inv_2.compiled_charges(**(arguments | {key: value}))


def test_a_node_held_at_the_clamp_is_refused_within_the_cut_limit(inv_2, monkeypatch):
    # with no load a 0.2 ns ramp pushes Y about 0.38 V past VDD, beyond a clamp of 0.20 V; the run must stop at the cut
    # limit rather than creep on in ever shorter steps
    monkeypatch.setattr(transient, "OVERSHOOT", 0.20)
    vdd, shifts = np.array([VDD]), np.zeros((1, len(inv_2.names)))
    levels = np.array([[[0.0, VDD]]])
    final = inv_2.solve(vdd, levels[:, :, -1], np.full((1, 1), VDD / 2), shifts)[:, 0]
    with pytest.raises(transient.StepRefused, match=r"past a rail, the reach of the tables' forward body bias \(case 0\)$"):
        inv_2.run(vdd, shifts, [0.0], [1e-10, 3e-10], levels, final=final)
    assert transient.MAX_STEPS > 1000


def test_a_step_below_the_smallest_share_of_a_segment_is_refused(inv_2, monkeypatch):
    monkeypatch.setattr(transient, "ITERATIONS", 1)
    monkeypatch.setattr(transient, "CUTS", 100)
    monkeypatch.setattr(transient, "SMALLEST", 10)
    with pytest.raises(transient.StepRefused, match=r"refused after \d+ cuts, the last to ([0-9.e-]+) s") as refused:
        ramped(inv_2)
    cuts = int(str(refused.value).split("refused after ")[1].split()[0])
    # the first segment of 2 ns halved ten times is about 2 ps, reached long before a hundred cuts
    assert cuts < 100
