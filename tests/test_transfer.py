import re

import numpy as np
import pytest

from cavmin import CavminError, kit, mismatch
from cavmin.arcs import ArcState, arc_states
from cavmin.spice import runner, transfer

VDD = 0.70
NMOS = ("X0", "X2")
PMOS = ("X1", "X3")
BATCH = [
    (VDD, {}),
    (VDD, {name: 0.03 for name in NMOS}),
    (VDD, {name: 0.03 for name in PMOS}),
    (0.55, {"X0": -0.02, "X3": 0.015}),
]


def state_of(cell, pin="A"):
    subcircuit = kit.read_cell(cell)
    return next(state for state in arc_states(kit.FUNCTIONS[cell]["Y"], "Y", subcircuit.inputs) if state.pin == pin)


def switching_point(inputs, outputs):
    """Input where a falling curve crosses y = x, by a straight line between the two points around it."""
    gap = outputs - inputs
    found = np.flatnonzero((gap[:-1] > 0) & (gap[1:] <= 0))
    assert len(found) == 1
    at = found[0]
    return inputs[at] + (inputs[at + 1] - inputs[at]) * gap[at] / (gap[at] - gap[at + 1])


@pytest.fixture(scope="module")
def batch(tmp_path_factory):
    folder = tmp_path_factory.mktemp("batch")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("CAVMIN_JOBS", "1")
        inputs, outputs = transfer.curves("inv_2", state_of("inv_2"), BATCH, folder)
    return folder, inputs, outputs


# netlist

def test_netlist_puts_a_source_in_series_with_every_gate():
    lines = transfer.netlist(kit.read_cell("inv_2")).splitlines()
    assert lines == [
        "vshift_x0 n_A g_x0 0",
        "x0 n_Y g_x0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        "vshift_x1 g_x1 n_A 0",
        "x1 vdd g_x1 n_Y vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
        "vshift_x2 n_A g_x2 0",
        "x2 0 g_x2 n_Y 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        "vshift_x3 g_x3 n_A 0",
        "x3 n_Y g_x3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
    ]


def test_netlist_prefixes_inner_nets():
    text = transfer.netlist(kit.read_cell("nor3_1"))
    assert "x2 n_a_193_297# g_x2 vdd vdd" in text
    assert "vshift_x5 g_x5 n_B 0" in text


def test_flattened_sizes_give_the_kit_drain_current(tmp_path, cases):
    sizes = dict(re.findall(r"^(x0|x1) .* (w=\S+ l=\S+)$", transfer.netlist(kit.read_cell("inv_2")), re.M))
    text = kit.read_cell("inv_2").text
    assert "w=650000u l=150000u" in text and "w=1e+06u l=150000u" in text
    models, _ = kit.model_deck("tt", tmp_path / "models")
    deck = runner.fill((cases / "transfer_drain.sp").read_text(), models=models.resolve(), nfet=sizes["x0"], pfet=sizes["x1"])
    log = runner.run_one(runner.Run(tmp_path / "drain", deck))
    currents = {name: runner.printed(log, f"i(vd{name})") for name in ("n_flat", "n_kit", "p_flat", "p_kit")}
    assert all(len(values) == 1 for values in currents.values())
    assert abs(currents["n_flat"][0]) > 1e-6 and abs(currents["p_flat"][0]) > 1e-8
    assert currents["n_flat"] == currents["n_kit"]
    assert currents["p_flat"] == currents["p_kit"]


# curves

def test_zero_shifts_match_the_kit_subcircuit(batch, cases):
    folder, inputs, outputs = batch
    models, _ = kit.model_deck("tt", folder / "models")
    netlist = kit.write_netlist(kit.read_cell("inv_2"), folder / "netlists")
    step = VDD / 400
    deck = runner.fill((cases / "transfer_inv_2_kit.sp").read_text(), models=models.resolve(), netlist=netlist.resolve(),
                       stop=repr(VDD + step / 2), step=repr(step), reltol=f"{transfer.RELTOL:g}")
    runner.run_one(runner.Run(folder / "kit", deck, ("kit.raw",), compatible=False))
    kit_inputs, kit_outputs = transfer.read_raw(folder / "kit" / "kit.raw", ("v(v-sweep)", "v(y)"), 401)
    assert np.array_equal(kit_inputs, inputs[0])
    # seven significant digits, as ngspice prints by default
    np.testing.assert_allclose(outputs[0], kit_outputs, rtol=5e-7, atol=0)
    assert outputs[0][0] > 0.99 * VDD and outputs[0][-1] < 0.01 * VDD


def test_curves_sweep_from_0_to_vdd(batch):
    _, inputs, outputs = batch
    assert inputs.shape == outputs.shape == (len(BATCH), 401)
    for (vdd, _), row in zip(BATCH, inputs):
        assert row[0] == 0 and row[-1] == pytest.approx(vdd, abs=1e-12)


def test_a_positive_shift_weakens_either_kind(batch):
    _, inputs, outputs = batch
    base, slow_nmos, slow_pmos = (switching_point(inputs[at], outputs[at]) for at in range(3))
    assert slow_nmos > base + 0.005
    assert slow_pmos < base - 0.005


def test_a_batch_gives_each_case_as_run_alone(batch, tmp_path, monkeypatch):
    _, inputs, outputs = batch
    monkeypatch.setenv("CAVMIN_JOBS", str(len(BATCH)))
    alone_inputs, alone_outputs = transfer.curves("inv_2", state_of("inv_2"), BATCH, tmp_path)
    assert sorted(path.name for path in tmp_path.glob("part*")) == [f"part{at}" for at in range(len(BATCH))]
    np.testing.assert_allclose(alone_inputs, inputs, rtol=0, atol=1e-9)
    np.testing.assert_allclose(alone_outputs, outputs, rtol=0, atol=1e-9)
    assert np.abs(outputs[1] - outputs[0]).max() > 1e-3


def test_awkward_supplies_keep_every_point(tmp_path, monkeypatch):
    monkeypatch.setenv("CAVMIN_JOBS", "1")
    supplies = (0.1, 0.3, 0.7, 1.1, 1.7)
    inputs, _ = transfer.curves("inv_2", state_of("inv_2"), [(vdd, {}) for vdd in supplies], tmp_path, points=7)
    for vdd, row in zip(supplies, inputs):
        assert np.abs(row - vdd * np.arange(7) / 6).max() < 1e-12


def test_nor3_holds_its_side_inputs_low(tmp_path):
    subcircuit = kit.read_cell("nor3_1")
    states = arc_states(kit.FUNCTIONS["nor3_1"]["Y"], "Y", subcircuit.inputs)
    assert [state.pin for state in states] == ["A", "B", "C"]
    for state in states:
        others = [pin for pin in ("A", "B", "C") if pin != state.pin]
        assert state.side == tuple((pin, 0) for pin in others)
        folder = tmp_path / state.pin
        _, outputs = transfer.curves("nor3_1", state, [(VDD, {})], folder, points=41)
        deck = (folder / "part0" / "deck.sp").read_text()
        for pin in others:
            assert f"vside_{pin.lower()} n_{pin} 0 0" in deck
            assert f"alter vside_{pin.lower()} dc=0.0" in deck
        assert f"vin n_{state.pin} 0 0" in deck
        assert outputs[0][0] > 0.99 * VDD and outputs[0][-1] < 0.01 * VDD


# refusals before a run

@pytest.mark.parametrize("name", ["X9", "x0", "X", 0])
def test_an_unknown_device_raises(tmp_path, name):
    with pytest.raises(CavminError, match="no device"):
        transfer.curves("inv_2", state_of("inv_2"), [(VDD, {"X0": 0.01}), (VDD, {name: 0.01})], tmp_path)
    assert not list(tmp_path.glob("part*"))


@pytest.mark.parametrize("case", [
    (0.0, {}), (-0.1, {}), (float("inf"), {}), (VDD, {"X0": float("nan")}), (VDD, {"X0": "abc"}), (VDD, None), (VDD,),
])
def test_a_bad_case_raises(case):
    with pytest.raises(CavminError):
        transfer.checked_cases(kit.read_cell("inv_2"), [case])


def test_a_small_supply_and_negative_shift_pass():
    checked = transfer.checked_cases(kit.read_cell("inv_2"), [(1e-3, {"X1": -0.05})])
    assert checked == [(1e-3, [0.0, -0.05, 0.0, 0.0])]


def test_no_case_raises():
    with pytest.raises(CavminError, match="no case"):
        transfer.checked_cases(kit.read_cell("inv_2"), [])


@pytest.mark.parametrize("points", [1, 0, 2.0, True])
def test_too_few_points_raise(points):
    with pytest.raises(CavminError, match="points"):
        transfer.checked_points(points)


def test_two_points_pass():
    assert transfer.checked_points(2) == 2


@pytest.mark.parametrize("state", [
    ArcState("B", "Y", "negative_unate", ()),
    ArcState("A", "X", "negative_unate", ()),
    ArcState("A", "Y", "negative_unate", (("B", 0),)),
])
def test_a_state_of_another_cell_raises(state):
    with pytest.raises(CavminError):
        transfer.checked_state(kit.read_cell("inv_2"), state)


def test_a_side_level_other_than_0_or_1_raises():
    with pytest.raises(CavminError, match="neither"):
        transfer.checked_state(kit.read_cell("nor3_1"), ArcState("A", "Y", "negative_unate", (("B", 0), ("C", 2))))


# raw files

def test_read_raw(cases):
    values = transfer.read_raw(cases / "transfer_three_points.raw", ("v(v-sweep)", "v(n_y)"), 3)
    assert np.array_equal(values, [[0.0, 0.35, 0.7], [0.7, 0.3125, 0.001]])


@pytest.mark.parametrize("vectors, points", [
    (("v(v-sweep)", "v(n_y)"), 4),
    (("v(v-sweep)", "v(n_y)"), 2),
    (("v(v-sweep)", "v(n_a)"), 3),
    (("v(n_y)", "v(v-sweep)"), 3),
    (("v(v-sweep)",), 3),
])
def test_read_raw_of_other_vectors_or_points_raises(cases, vectors, points):
    with pytest.raises(runner.RunFailed):
        transfer.read_raw(cases / "transfer_three_points.raw", vectors, points)


@pytest.mark.parametrize("damage", [
    lambda data: data[:-8],
    lambda data: data[:-1],
    lambda data: data + b"\0",
    lambda data: data.replace(b"Binary:", b"Values:"),
    lambda data: data.replace(b"Flags: real", b"Flags: complex"),
    lambda data: data.replace(b"No. Points: 3", b"No. Points: three"),
    lambda data: data.replace(b"No. Variables: 2", b"No. Variables: 3"),
    lambda data: data.replace(b"\t1\tv(n_y)\tvoltage\n", b""),
    lambda data: data[:-8] + np.array([np.nan]).tobytes(),
    lambda data: b"",
], ids=["short", "cut", "long", "no binary", "complex", "garbled count", "variables", "vector gone", "nan", "empty"])
def test_a_damaged_raw_file_raises(cases, tmp_path, damage):
    path = tmp_path / "damaged.raw"
    path.write_bytes(damage((cases / "transfer_three_points.raw").read_bytes()))
    with pytest.raises(runner.RunFailed):
        transfer.read_raw(path, ("v(v-sweep)", "v(n_y)"), 3)


def test_a_missing_raw_file_raises(tmp_path):
    with pytest.raises(runner.RunFailed, match="wrote no"):
        transfer.read_raw(tmp_path / "case0.raw", ("v(v-sweep)", "v(n_y)"), 3)


@pytest.mark.parametrize("offset, fails", [(0.5e-9, False), (2e-9, True)])
def test_an_input_off_the_grid_raises(offset, fails):
    sweep = VDD * np.arange(5) / 4
    sweep[2] += offset
    if fails:
        with pytest.raises(runner.RunFailed, match="equal steps"):
            transfer.check_sweep(sweep, VDD, 5, "case0.raw")
    else:
        transfer.check_sweep(sweep, VDD, 5, "case0.raw")


def test_a_short_sweep_raises():
    with pytest.raises(runner.RunFailed, match="equal steps"):
        transfer.check_sweep(VDD * np.arange(4) / 3, VDD, 5, "case0.raw")


# failed runs

def test_a_truncated_raw_file_from_a_run_raises(tmp_path, monkeypatch):
    run_all = runner.run_all

    def cut(runs):
        logs = run_all(runs)
        path = runs[0].folder / "case1.raw"
        path.write_bytes(path.read_bytes()[:-8])
        return logs

    monkeypatch.setenv("CAVMIN_JOBS", "1")
    monkeypatch.setattr(runner, "run_all", cut)
    with pytest.raises(runner.RunFailed, match="case1.raw"):
        transfer.curves("inv_2", state_of("inv_2"), [(VDD, {}), (VDD, {})], tmp_path, points=11)


def test_an_ngspice_error_raises_naming_the_folder(tmp_path, monkeypatch):
    netlist = transfer.netlist
    monkeypatch.setattr(transfer, "netlist", lambda subcircuit: netlist(subcircuit) + "\nq9 n_Y 0 1k")
    with pytest.raises(runner.RunFailed, match=re.escape(str(tmp_path / "part0"))):
        transfer.curves("inv_2", state_of("inv_2"), [(VDD, {})], tmp_path, points=11)


def test_a_failed_sweep_leaves_no_plot_to_write(tmp_path):
    models, _ = kit.model_deck("tt", tmp_path / "models")
    subcircuit = kit.read_cell("inv_2")
    cases = transfer.checked_cases(subcircuit, [(VDD, {}), (VDD, {})])
    first, second = transfer.deck(subcircuit, state_of("inv_2"), cases, models, points=11).rsplit("dc vin", 1)
    with pytest.raises(runner.RunFailed):
        runner.run_one(runner.Run(tmp_path / "part0", first + "dc vnone" + second, ("case0.raw", "case1.raw")))
    assert (tmp_path / "part0" / "case0.raw").is_file()
    assert not (tmp_path / "part0" / "case1.raw").exists()


# the sweep's own settings against a converged reference

def test_curves_without_compatibility_lie_on_the_converged_curve(tmp_path):
    # ngspice's HSPICE compatibility at reltol 1e-5 is the reference, and the sweep must lie within a hundredth of the
    # 5 mV bound on SNM below 0.5 V (13 uV at this commit); in a probe of this work the compatible sweep at its default
    # reltol left one point of a 40-point sweep of this state 0.13 mV off
    cell = "a2bb2oi_1"
    subcircuit = kit.read_cell(cell)
    state = arc_states(kit.FUNCTIONS[cell]["Y"], "Y", subcircuit.inputs)[1]
    pair = mismatch.sobol(subcircuit.devices, mismatch.avt("build"), 64, 3.0)[1]
    cases = [(0.26, {device.name: float(shift) for device, shift in zip(subcircuit.devices, pair[instance])}) for instance in range(2)]
    inputs, outputs = transfer.curves(cell, state, cases, tmp_path / "sweep", points=201)
    models, _ = kit.model_deck("tt", tmp_path / "models")
    deck = transfer.deck(subcircuit, state, transfer.checked_cases(subcircuit, cases), models, points=201)
    assert f"reltol={transfer.RELTOL:g}" in deck
    reference = runner.Run(tmp_path / "reference", deck.replace(f"reltol={transfer.RELTOL:g}", "reltol=1e-05"),
                           ("case0.raw", "case1.raw"), compatible=True)
    runner.run_one(reference)
    for at in range(2):
        found = transfer.read_raw(reference.folder / f"case{at}.raw", (transfer.SWEEP, "v(n_Y)"), 201)
        assert np.array_equal(found[0], inputs[at])
        assert np.abs(found[1] - outputs[at]).max() < 50e-6
    assert "ngbehavior" not in (tmp_path / "sweep" / "part0" / ".spiceinit").read_text()
