import json
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import RectBivariateSpline

from cavmin import CavminError, kit, tables
from cavmin.checks import tables as table_check
from cavmin.solver import dc
from cavmin.spice import runner

CASES = Path(__file__).parent / "cases"
BUILD = Path(__file__).parent.parent / "build"
FEMTOAMP = tables.FEMTOAMP
THERMAL = tables.thermal_voltage(25.0)
DEVICE = "sky130_fd_pr__nfet_01v8"

GATE = np.array([0.0, 0.1, 0.25, 0.45, 0.7])
DRAIN = np.array([0.0, 0.02, 0.05, 0.12, 0.3])
BODY = np.array([-0.6, -0.25, 0.0, 0.2])
JUNCTION = np.array([-1.0, -0.6, -0.3, -0.1, 0.0, 0.1, 0.25, 0.4])


def level(vgs, vds, vbs):
    """asinh(G/1 fA) of the synthetic table, cubic in V_GS and V_DS and linear in V_BS."""
    return (3 + 20 * vgs - 8 * vgs**2 + 5 * vgs**3 + 9 * vds - 11 * vds**2 + 6 * vds**3 + 4 * vgs * vds
            + vbs * (2 + 3 * vgs - vds))


def channel(vgs, vds, vbs):
    return FEMTOAMP * np.sinh(level(vgs, vds, vbs)) * -np.expm1(-vds / THERMAL)


def conductance(vgs, vbs):
    return FEMTOAMP * np.sinh(level(vgs, 0.0, vbs)) / THERMAL


def charges(vgs, vds, vbs):
    """Qg, Qd and Qs, each monotone in every bias, and Qb, minus their sum."""
    femto = 1e-15
    three = np.stack([
        femto * (np.exp(2 * vgs) - 0.5 * np.sqrt(vds + 0.1) + 0.3 * vbs),
        -femto * (0.4 * np.tanh(3 * vgs) + 0.8 * vds**2 + 0.1 * np.exp(vbs)),
        -femto * (0.3 * np.log1p(4 * vgs) + 0.2 * np.exp(-vds) - 0.2 * vbs),
    ])
    return np.concatenate([three, -three.sum(axis=0, keepdims=True)])


def junction_current(voltage):
    return 1e-14 * np.expm1(voltage / 0.03)


def write_table(folder, arrays=None, side=None, filed=25):
    """A 4 x 5 x 5 table at 25 C and its side file in folder, filed under the temperature filed; arrays and side
    replace entries."""
    body, gate, drain = np.meshgrid(BODY, GATE, DRAIN, indexing="ij")
    found = {"vgs": GATE, "vds": DRAIN, "vbs": BODY, "vj": JUNCTION, "current": channel(gate, drain, body),
             "zero_line": conductance(gate[:, :, 0], body[:, :, 0]) * THERMAL, "charges": charges(gate, drain, body),
             "junction": junction_current(JUNCTION)}
    found.update(arrays or {})
    info = {"device": DEVICE, "process": "tt", "temp": 25.0, "width": 0.65, "length": 0.15, "polarity": 1,
            "model_hash": "0123456789abcdef", "ngspice": "45", "gmin": kit.GMIN}
    info.update(side or {})
    npz = Path(folder) / f"{DEVICE}_{filed:g}.npz"
    npz.parent.mkdir(parents=True, exist_ok=True)
    np.savez(npz, **{key: value for key, value in found.items() if value is not None})
    npz.with_suffix(".json").write_text(json.dumps(info))
    return npz


@pytest.fixture
def table(tmp_path):
    return tables.DeviceTable(write_table(tmp_path))


# monotone slopes of the current along V_DS

def jittering_planes():
    """Two planes of four V_GS lines each over eight V_DS points: two lines rising in uneven steps, one rising smoothly
    and one falling."""
    drain = np.linspace(0.0, 0.7, 8)
    steps = np.array([1.0, 1.0, 3.0, 1.0, 1.0, 3.0, 1.0]) * 1e-3
    jitter = 0.2 + np.concatenate([[0.0], np.cumsum(steps)])
    lines = [jitter, np.exp(2 * drain), 1.0 - 0.5 * drain ** 2, 2 * jitter]
    return np.array([0.1, 0.4, 0.9, 1.3]), drain, [np.array(lines), np.array(lines) * 1.5]


def least_slopes(patches, gates, drain):
    """The least d/dV_DS along each V_GS grid line of each plane, sampled densely."""
    dense = np.linspace(drain[0], drain[-1], 701)
    return np.array([[patches(np.full(dense.shape, gate), dense, np.full(dense.shape, plane))[2].min() for gate in gates]
                     for plane in range(2)])


def test_a_line_rising_in_uneven_steps_has_its_slopes_limited():
    gates, drain, planes = jittering_planes()
    plain, limited = tables.Patches(gates, drain, planes), tables.Patches(gates, drain, planes, rising=True)
    assert least_slopes(plain, gates, drain)[:, [0, 3]].max() < 0
    assert limited.limited > 0
    least = least_slopes(limited, gates, drain)
    assert np.all(least[:, [0, 3]] >= 0) and np.all(least[:, 1] > 0) and np.all(least[:, 2] < 0)
    assert np.array_equal(limited.corners[..., 0], plain.corners[..., 0])


def test_smooth_and_falling_lines_keep_the_spline_slopes():
    gates, drain, planes = jittering_planes()
    plain, limited = tables.Patches(gates, drain, planes), tables.Patches(gates, drain, planes, rising=True)
    assert np.array_equal(limited.corners[:, 1:3], plain.corners[:, 1:3])


def test_synthetic_levels_all_differ():
    body, gate, drain = np.meshgrid(BODY, GATE, DRAIN, indexing="ij")
    values = level(gate, drain, body)
    assert np.unique(values).size == values.size


# current off the grid

OFF_GRID = {
    "gate": (0.17, 0.05, -0.25),
    "drain": (0.25, 0.083, -0.25),
    "body": (0.25, 0.05, -0.4),
    "all": (0.33, 0.037, -0.11),
    "first": (0.04, 0.007, -0.5),
    "last gate": (0.61, 0.05, -0.25),
    "last drain": (0.25, 0.21, -0.25),
    "last body": (0.25, 0.05, 0.13),
    "last all": (0.66, 0.27, 0.17),
}


@pytest.mark.parametrize("bias", OFF_GRID.values(), ids=OFF_GRID.keys())
def test_current_off_the_grid(table, bias):
    assert table.current(*bias, derivatives=False) == pytest.approx(channel(*bias), rel=1e-9)
    assert table.current(*bias)[0] == pytest.approx(channel(*bias), rel=1e-9)


@pytest.mark.parametrize("bias", OFF_GRID.values(), ids=OFF_GRID.keys())
def test_current_slopes_match_finite_differences(table, bias):
    step = 1e-6
    slopes = table.current(*bias)[1:]
    for at, slope in enumerate(slopes):
        above, below = np.array(bias), np.array(bias)
        above[at] += step
        below[at] -= step
        difference = (table.current(*above, derivatives=False) - table.current(*below, derivatives=False)) / (2 * step)
        assert slope == pytest.approx(difference, rel=1e-6)


def test_current_keeps_the_shape_of_its_biases(table):
    gate = np.array([[0.17, 0.33], [0.61, 0.66]])
    current, by_gate, by_drain, by_body = table.current(gate, 0.083, -0.11)
    assert current.shape == by_gate.shape == by_drain.shape == by_body.shape == (2, 2)
    assert current == pytest.approx(channel(gate, 0.083, -0.11), rel=1e-9)


def test_patches_match_the_scipy_spline():
    rng = np.random.default_rng(11)
    x = np.cumsum(rng.uniform(0.02, 0.3, 12))
    y = -0.5 + np.cumsum(rng.uniform(0.01, 0.2, 9))
    planes = [np.sin(4 * x)[:, None] * np.cosh(y)[None, :] + rng.normal(0, 0.3, (12, 9)),
              np.exp(x[:, None] * y[None, :]) + rng.normal(0, 0.3, (12, 9))]
    patches = tables.Patches(x, y, planes)
    at_x = np.concatenate([rng.uniform(x[0], x[-1], 300), x[[0, -1, 5]]])
    at_y = np.concatenate([rng.uniform(y[0], y[-1], 300), y[[0, -1, 3]]])
    plane = np.arange(len(at_x)) % 2
    value, by_x, by_y = patches(at_x, at_y, plane)
    for index, grid in enumerate(planes):
        spline = RectBivariateSpline(x, y, grid, kx=3, ky=3, s=0)
        chosen = plane == index
        assert value[chosen] == pytest.approx(spline.ev(at_x[chosen], at_y[chosen]), rel=1e-9, abs=1e-12)
        assert by_x[chosen] == pytest.approx(spline.ev(at_x[chosen], at_y[chosen], dx=1), rel=1e-9, abs=1e-10)
        assert by_y[chosen] == pytest.approx(spline.ev(at_x[chosen], at_y[chosen], dy=1), rel=1e-9, abs=1e-10)
    assert patches(at_x, at_y, plane, derivatives=False)[1:] == (None, None)


# grid ends

AXES = [("V_GS", 0, GATE), ("V_DS", 1, DRAIN), ("V_BS", 2, BODY)]
INSIDE = (0.3, 0.07, -0.3)


def biased(at, value):
    bias = list(INSIDE)
    bias[at] = value
    return tuple(bias)


@pytest.mark.parametrize("name, at, grid", AXES, ids=[axis[0] for axis in AXES])
@pytest.mark.parametrize("end, past", [(0, -2e-9), (-1, 2e-9)], ids=["low", "high"])
def test_a_lookup_past_an_end_raises_naming_the_axis(table, name, at, grid, end, past):
    bias = biased(at, grid[end] + past)
    with pytest.raises(CavminError, match=f"{name} lies outside"):
        table.current(*bias)
    with pytest.raises(CavminError, match=f"{name} lies outside"):
        table.charges(*bias)


@pytest.mark.parametrize("name, at, grid", AXES, ids=[axis[0] for axis in AXES])
@pytest.mark.parametrize("end, past", [(0, -2e-9), (-1, 2e-9)], ids=["low", "high"])
def test_a_lookup_at_an_end_or_within_the_edge_does_not_raise(table, name, at, grid, end, past):
    at_end = table.current(*biased(at, grid[end]), derivatives=False)
    assert at_end == pytest.approx(channel(*biased(at, grid[end])), rel=1e-9, abs=1e-30)
    assert table.current(*biased(at, grid[end] + 0.5e-9 * np.sign(past)), derivatives=False) == at_end
    assert table.charges(*biased(at, grid[end])) == pytest.approx(charges(*biased(at, grid[end])), rel=1e-9)


@pytest.mark.parametrize("name, at, grid", AXES, ids=[axis[0] for axis in AXES])
@pytest.mark.parametrize("end, past", [(0, -0.05), (-1, 0.05)], ids=["low", "high"])
def test_a_loose_lookup_clamps_onto_the_end(table, name, at, grid, end, past):
    outside = table.current(*biased(at, grid[end] + past), strict=False)
    on_end = table.current(*biased(at, grid[end]), strict=False)
    assert outside[0] == on_end[0]
    assert outside[1] == on_end[1]


def test_the_error_names_the_case(table):
    with pytest.raises(CavminError, match=r"V_DS lies outside 0 to 0.3 V at case 2 of 3 \(V_GS 0.45 V, V_DS 0.31 V, V_BS -0.3 V\)"):
        table.current([0.1, 0.2, 0.45], [0.07, 0.07, 0.31], -0.3)


# V_DS = 0 line

def test_current_at_zero_drain_voltage_is_exactly_zero(table):
    gate = np.array([0.0, 0.17, 0.45, 0.7])
    assert np.all(table.current(gate, 0.0, -0.4, derivatives=False) == 0)


def test_output_conductance_at_zero_drain_voltage_follows_the_stored_zero_line(table):
    body, gate = np.meshgrid(BODY, GATE, indexing="ij")
    by_drain = table.current(gate, 0.0, body)[2]
    assert by_drain == pytest.approx(table.zero_line / table.thermal, rel=1e-12)
    assert table.current(0.33, 0.0, -0.11)[2] == pytest.approx(conductance(0.33, -0.11), rel=1e-9)


def test_current_at_a_tiny_drain_voltage_is_gds_times_vds(tmp_path):
    # a zero line three times the table's own limit, so only the stored line can give this current
    body, gate = np.meshgrid(BODY, GATE, indexing="ij")
    stored = 3 * conductance(gate, body)
    table = tables.DeviceTable(write_table(tmp_path, {"zero_line": stored * THERMAL}))
    drain = 1e-7
    assert table.current(gate, drain, body, derivatives=False) == pytest.approx(stored * drain, rel=1e-5)


# junction

def test_junction_current_at_the_grid_points(table):
    current = table.junction(JUNCTION)[0]
    assert current == pytest.approx(junction_current(JUNCTION), rel=1e-12, abs=1e-30)
    assert np.all(np.sign(current) == np.sign(JUNCTION))


def test_junction_current_off_the_grid_keeps_its_sign_and_slope(table):
    voltage = np.array([-0.95, -0.45, -0.02, 0.03, 0.33])
    current, slope = table.junction(voltage)
    assert np.all(np.sign(current) == [-1, -1, -1, 1, 1])
    step = 1e-6
    difference = (table.junction(voltage + step)[0] - table.junction(voltage - step)[0]) / (2 * step)
    assert slope == pytest.approx(difference, rel=1e-6)


@pytest.mark.parametrize("voltage", [JUNCTION[0] - 2e-9, JUNCTION[-1] + 2e-9])
def test_junction_past_an_end_raises(table, voltage):
    with pytest.raises(CavminError, match="V_BD lies outside"):
        table.junction(voltage)


def test_a_loose_junction_lookup_clamps(table):
    assert table.junction(JUNCTION[-1] + 0.2, strict=False)[0] == table.junction(JUNCTION[-1])[0]
    assert table.junction(JUNCTION[0] - 0.2, strict=False)[0] == table.junction(JUNCTION[0])[0]


# charges

def test_charges_at_the_grid_points(table):
    body, gate, drain = np.meshgrid(BODY, GATE, DRAIN, indexing="ij")
    found = table.charges(gate, drain, body)
    assert found.shape == (4,) + gate.shape
    assert found == pytest.approx(table.charge_table, rel=1e-12)


def cubic_charges(vgs, vds, vbs):
    """Qg, Qd and Qs, each cubic in every bias, which the patches and the cubic through the V_BS planes hold exactly,
    and Qb, minus their sum."""
    femto = 1e-15
    three = np.stack([
        femto * (0.5 + vgs - 0.3 * vgs**3 + 0.2 * vds**2 - 0.1 * vds**3 + 0.4 * vbs - 0.3 * vbs**3 + 0.2 * vgs * vds * vbs),
        -femto * (0.1 + 0.4 * vgs**2 + 0.8 * vds - 0.5 * vds**3 + 0.13 * vbs - 0.2 * vgs * vbs**3),
        -femto * (0.2 + 0.3 * vgs + 0.2 * vgs**3 * vds - 0.21 * vbs + 0.6 * vbs**2 * vds + 0.07 * vds),
    ])
    return np.concatenate([three, -three.sum(axis=0, keepdims=True)])


@pytest.fixture
def cubic_table(tmp_path):
    body, gate, drain = np.meshgrid(BODY, GATE, DRAIN, indexing="ij")
    return tables.DeviceTable(write_table(tmp_path, {"charges": cubic_charges(gate, drain, body)}))


def test_synthetic_cubic_charges_all_differ():
    body, gate, drain = np.meshgrid(BODY, GATE, DRAIN, indexing="ij")
    for values in cubic_charges(gate, drain, body):
        assert np.unique(values).size == values.size


@pytest.mark.parametrize("bias", OFF_GRID.values(), ids=OFF_GRID.keys())
def test_charges_off_the_grid_are_cubic_in_every_bias(cubic_table, bias):
    assert cubic_table.charges(*bias) == pytest.approx(cubic_charges(*bias), rel=1e-9, abs=1e-27)
    values, slopes = cubic_table.charges(*bias, derivatives=True)
    assert values == pytest.approx(cubic_charges(*bias), rel=1e-9, abs=1e-27)
    step = 1e-6
    for at in range(3):
        above, below = np.array(bias), np.array(bias)
        above[at] += step
        below[at] -= step
        difference = (cubic_charges(*above) - cubic_charges(*below)) / (2 * step)
        assert slopes[:, at] == pytest.approx(difference, rel=1e-6, abs=1e-24)


def test_charges_off_the_grid_lie_between_their_neighbours(table):
    rng = np.random.default_rng(5)
    gate, drain, body = (rng.uniform(grid[0], grid[-1], 400) for grid in (GATE, DRAIN, BODY))
    found = table.charges(gate, drain, body)
    cells = [np.clip(np.searchsorted(grid, values) - 1, 0, len(grid) - 2) for grid, values in
             ((BODY, body), (GATE, gate), (DRAIN, drain))]
    corners = np.stack([table.charge_table[:, cells[0] + a, cells[1] + b, cells[2] + c]
                        for a in (0, 1) for b in (0, 1) for c in (0, 1)])
    assert np.all(found >= corners.min(axis=0) - 1e-24)
    assert np.all(found <= corners.max(axis=0) + 1e-24)


# unreadable tables

def test_a_missing_table_raises(tmp_path):
    write_table(tmp_path).unlink()
    with pytest.raises(CavminError, match="no device table"):
        tables.DeviceTable(tmp_path / f"{DEVICE}_25.npz")


def test_a_missing_side_file_raises(tmp_path):
    npz = write_table(tmp_path)
    npz.with_suffix(".json").unlink()
    with pytest.raises(CavminError, match="side file"):
        tables.DeviceTable(npz)


@pytest.mark.parametrize("text", ['{"device": "sky130_fd_pr__nfet_01v8", "temp"', "", "model_hash = 0123"])
def test_a_garbled_side_file_raises(tmp_path, text):
    npz = write_table(tmp_path)
    npz.with_suffix(".json").write_text(text)
    with pytest.raises(CavminError, match="unreadable"):
        tables.DeviceTable(npz)


@pytest.mark.parametrize("key", ["device", "temp", "model_hash", "polarity"])
def test_a_side_file_without_an_entry_raises(tmp_path, key):
    npz = write_table(tmp_path)
    side = npz.with_suffix(".json")
    info = json.loads(side.read_text())
    del info[key]
    side.write_text(json.dumps(info))
    with pytest.raises(CavminError, match=f"no {key}"):
        tables.DeviceTable(npz)


@pytest.mark.parametrize("entry", [{"temp": "warm"}, {"polarity": "minus"}, {"polarity": 1.0 - 2.0}, {"device": "nokit"}])
def test_a_garbled_side_file_entry_raises(tmp_path, entry):
    with pytest.raises(CavminError):
        tables.DeviceTable(write_table(tmp_path, side=entry))


@pytest.mark.parametrize("arrays", [
    {"current": channel(*np.meshgrid(GATE, DRAIN[:-1], BODY, indexing="ij"))},
    {"zero_line": np.ones((3, 4))},
    {"charges": np.ones((3, 3, 5, 5))},
    {"junction": np.ones(7)},
    {"vgs": GATE[:-1]},
], ids=["current", "zero_line", "charges", "junction", "grid"])
def test_a_table_of_the_wrong_shape_raises(tmp_path, arrays):
    with pytest.raises(CavminError, match="shapes"):
        tables.DeviceTable(write_table(tmp_path, arrays))


def test_a_table_without_an_array_raises(tmp_path):
    with pytest.raises(CavminError, match="unreadable"):
        tables.DeviceTable(write_table(tmp_path, {"junction": None}))


@pytest.mark.parametrize("key", ["current", "zero_line", "charges", "junction"])
def test_a_nan_in_the_table_raises(tmp_path, key):
    table = tables.DeviceTable(write_table(tmp_path))
    values = {"current": table.current_table, "zero_line": table.zero_line, "charges": table.charge_table,
              "junction": table.junction_table}[key].copy()
    values.flat[values.size // 2] = np.nan
    with pytest.raises(CavminError, match="not finite"):
        tables.DeviceTable(write_table(tmp_path, {key: values}))


def test_a_grid_that_does_not_rise_raises(tmp_path):
    with pytest.raises(CavminError):
        table = tables.DeviceTable(write_table(tmp_path, {"vgs": np.array([0.0, 0.1, 0.1, 0.45, 0.7])}))
        table.current(0.3, 0.07, -0.3)


def test_a_table_of_another_model_deck_raises(tmp_path):
    write_table(tmp_path / "tables" / "tt")
    with pytest.raises(CavminError, match="out of date .*model_hash"):
        tables.load(DEVICE, "tt", 25.0, tmp_path)


def current_side(build):
    return {"model_hash": tables.current_hash("tt", build), "grid": tables.grid(), "ngspice": tables.installed_version()}


def test_a_table_of_the_current_model_deck_loads(tmp_path):
    write_table(tmp_path / "tables" / "tt", side=current_side(tmp_path))
    assert tables.load(DEVICE, "tt", 25.0, tmp_path).name == DEVICE


@pytest.mark.parametrize("change, key", [({"gmin": 1e-16}, "gmin"), ({"ngspice": "44"}, "ngspice"),
                                         ({"grid": dict(tables.grid(), vbs=[-1.8, 0.0, 22])}, "grid")])
def test_a_table_of_another_gmin_grid_or_ngspice_raises(tmp_path, change, key):
    write_table(tmp_path / "tables" / "tt", side=current_side(tmp_path) | change)
    with pytest.raises(CavminError, match=f"out of date .*{key}"):
        tables.load(DEVICE, "tt", 25.0, tmp_path)


@pytest.mark.parametrize("built, asked", [(50.0, 25.0), (25.0, 100.0)])
def test_a_table_loaded_at_another_temperature_raises_naming_both(tmp_path, built, asked):
    write_table(tmp_path / "tables" / "tt", side=current_side(tmp_path) | {"temp": built}, filed=asked)
    with pytest.raises(CavminError, match=f"loaded for {asked:g} C was built at {built:g} C"):
        tables.load(DEVICE, "tt", asked, tmp_path)


def test_a_table_filed_under_another_process_raises(tmp_path):
    write_table(tmp_path / "tables" / "tt", side=current_side(tmp_path) | {"process": "ss"})
    with pytest.raises(CavminError, match="holds"):
        tables.load(DEVICE, "tt", 25.0, tmp_path)


# grids

def test_axis_counts_of_the_tables():
    assert len(tables.VGS) == 311 and tables.VGS[0] == -1.00 and tables.VGS[-1] == 2.10
    assert np.allclose(np.diff(tables.VGS), 0.01)
    assert len(tables.VDS) == 301 and tables.VDS[0] == 0.0 and tables.VDS[-1] == 2.20
    assert len(tables.VBS) == 55 and tables.VBS[0] == -1.90 and tables.VBS[-1] == 0.40
    assert np.allclose(np.diff(tables.VBS[tables.VBS <= 0]), 0.05) and np.allclose(np.diff(tables.VBS[tables.VBS >= 0]), 0.025)
    assert len(tables.JUNCTION) == 2251 and tables.JUNCTION[0] == -4.10 and tables.JUNCTION[-1] == 0.40
    assert tables.JUNCTION[0] == pytest.approx(tables.VBS[0] - tables.VDS[-1])
    assert tables.RAMPS == {"gate": 2.10, "drain": 2.20, "body": 0.40}
    for grid in (tables.VGS, tables.VDS, tables.VBS, tables.JUNCTION):
        assert np.all(np.diff(grid) > 0)


def test_axis_keeps_a_repeated_segment_end_once():
    assert np.array_equal(tables.axis((0.0, 0.2, 0.1), (0.2, 0.5, 0.1)), [0.0, 0.1, 0.2, 0.3, 0.4, 0.5])
    assert np.array_equal(tables.axis((0.0, 0.2, 0.1), (0.25, 0.35, 0.05)), [0.0, 0.1, 0.2, 0.25, 0.3, 0.35])


def test_drain_sweeps_cover_the_drain_axis():
    swept = np.concatenate([tables.axis(segment) for segment in tables.SEGMENTS])
    assert np.array_equal(swept, tables.VDS)


# raw files

def test_raw_reads_a_hand_written_file():
    found = runner.raw(CASES / "tables_sweep.raw")
    assert list(found) == ["v(v-sweep)", "v(d)", "i(vd)"]
    assert np.array_equal(found["v(v-sweep)"], [0.0, 0.1, 0.2, 0.3])
    assert np.array_equal(found["v(d)"], [0.7, 0.65, 0.5, 0.125])
    assert np.array_equal(found["i(vd)"], [-1.5e-9, 2.5e-15, -3.25e-6, 0.0])


def test_raw_of_a_missing_file_raises(tmp_path):
    with pytest.raises(runner.RunFailed, match="wrote no"):
        runner.raw(tmp_path / "sweep_0_0.raw")


@pytest.mark.parametrize("damage, message", [
    (lambda data: data[:-3], "bytes of values"),
    (lambda data: data[:-24], "bytes of values"),
    (lambda data: data.replace(b"No. Variables: 3", b"No. Variables: 4"), "announces 4"),
    (lambda data: data.replace(b"No. Variables: 3", b"No. Variables: 2"), "announces 2"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "not real"),
    (lambda data: data.replace(b"\t1\tv(d)", b"\t1\tv(v-sweep)"), "announces 3"),
    (lambda data: data.replace(b"\nBinary:\n", b"\nValues:\n"), "no binary section"),
], ids=["cut", "short", "more vectors", "fewer vectors", "complex", "repeated name", "ascii"])
def test_raw_of_a_damaged_file_raises(tmp_path, damage, message):
    path = tmp_path / "damaged.raw"
    path.write_bytes(damage((CASES / "tables_sweep.raw").read_bytes()))
    with pytest.raises(runner.RunFailed, match=message):
        runner.raw(path)


# real tables

@pytest.fixture(scope="module")
def real_tables():
    for device in kit.DEVICES:
        npz, side = tables.paths(device, "tt", 25.0, BUILD)
        if not npz.is_file() or not side.is_file():
            pytest.fail(f"no {npz.name} with its side file under build/tables/tt; run .venv/bin/python -m cavmin tables")
    # the solver's own load, refused where a table is stale, so that its lookups are built once for every test
    return dc.load_tables("tt", 25.0, BUILD)


def test_real_tables_hold_the_module_grids(real_tables):
    for table in real_tables.values():
        for grid, expected in ((table.vgs, tables.VGS), (table.vds, tables.VDS), (table.vbs, tables.VBS), (table.vj, tables.JUNCTION)):
            assert np.array_equal(grid, expected)
        picked = np.arange(0, len(table.vj), 50)
        assert table.junction(table.vj[picked])[0] == pytest.approx(table.junction_table[picked], rel=1e-9, abs=1e-30)


# biases off every grid line, near the 0.70 V supply, the PMOS one below V_DS = 50 mV
OPERATING = {"sky130_fd_pr__nfet_01v8": (0.4537, 0.3123, -0.1234), "sky130_fd_pr__pfet_01v8_hvt": (0.5371, 0.0271, -0.0876)}


@pytest.mark.parametrize("device", kit.DEVICES)
def test_real_table_agrees_with_an_operating_point(real_tables, tmp_path, device):
    table = real_tables[device]
    biases = tuple(np.array([value]) for value in OPERATING[device])
    models, _ = kit.model_deck("tt", tmp_path / "models")
    log = runner.run_one(runner.Run(tmp_path / "op", table_check.deck(device, "tt", 25.0, models.resolve(), biases)))
    name = tables.instance(device)
    direct = {quantity: runner.printed(log, f"{name}[{quantity}]") for quantity in ("id", "ibd") + tables.CHARGES}
    assert all(len(values) == 1 for values in direct.values())
    assert direct["id"][0] > 1e-12

    current = table.current(*biases, derivatives=False)
    assert table_check.current_error(current, direct["id"]) <= 1
    assert table_check.current_error(table.junction(biases[2] - biases[1])[0], direct["ibd"]) <= 1
    shares = table_check.charge_error(table.charges(*biases), np.array([direct[quantity] for quantity in tables.CHARGES]))
    assert np.all(shares <= 1)


@pytest.mark.xfail(strict=True, reason="listed miss: between its V_GS grid lines the deep off pfet_01v8_hvt's output conductance "
                                       "dips below zero, by -1.7e-31 S here, through the cross slopes that the V_DS limit leaves "
                                       "alone (row 10.8 of the design review)")
def test_output_conductance_between_gate_grid_lines_of_the_real_pfet_table(real_tables):
    table = real_tables["sky130_fd_pr__pfet_01v8_hvt"]
    drain = np.linspace(0.0, table.vds[-1], 4001)
    by_drain = table.current(np.full(drain.shape, -0.995), drain, np.full(drain.shape, -0.80))[2]
    assert by_drain.min() >= 0


# biases in the end intervals of the wider axes: the first gate interval with the last drain and reverse body intervals,
# and the last gate interval with the last drain and forward body intervals
ENDS = [("sky130_fd_pr__nfet_01v8", (-0.9953, 2.1947, -1.8731)), ("sky130_fd_pr__pfet_01v8_hvt", (-0.9953, 2.1947, -1.8731)),
        ("sky130_fd_pr__nfet_01v8", (2.0953, 2.1947, 0.3873)), ("sky130_fd_pr__pfet_01v8_hvt", (2.0953, 2.1947, 0.3873))]


@pytest.mark.parametrize("device, bias", ENDS, ids=["nfet off", "pfet off", "nfet on", "pfet on"])
def test_real_table_in_the_end_intervals_agrees_with_an_operating_point(real_tables, tmp_path, device, bias):
    table = real_tables[device]
    assert table.vgs[0] < bias[0] < table.vgs[1] or table.vgs[-2] < bias[0] < table.vgs[-1]
    assert table.vds[-2] < bias[1] < table.vds[-1]
    assert table.vbs[0] < bias[2] < table.vbs[1] or table.vbs[-2] < bias[2] < table.vbs[-1]
    biases = tuple(np.array([value]) for value in bias)
    models, _ = kit.model_deck("tt", tmp_path / "models")
    log = runner.run_one(runner.Run(tmp_path / "op", table_check.deck(device, "tt", 25.0, models.resolve(), biases)))
    name = tables.instance(device)
    direct = {quantity: runner.printed(log, f"{name}[{quantity}]") for quantity in ("id", "ibd") + tables.CHARGES}
    assert all(len(values) == 1 for values in direct.values())
    assert table_check.current_error(table.current(*biases, derivatives=False), direct["id"]) <= 1
    shares = table_check.charge_error(table.charges(*biases), np.array([direct[quantity] for quantity in tables.CHARGES]))
    assert np.all(shares <= 1)
