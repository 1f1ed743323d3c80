import math

import numpy as np
import pandas as pd
import pytest

from cavmin import CavminError, kit, margins
from cavmin.arcs import ArcState
from cavmin.checks import solver as solver_check

NFET, PFET = kit.DEVICES
# A_VT in V*um
AVTS = {NFET: 0.0052, PFET: 0.0031}
COLUMNS = ["figure", "vdd", "sample", "instance", "value"]
NEAR = 1e-12


def figures(rows):
    return pd.DataFrame(rows, columns=COLUMNS)


def engines(errors, figure="vm", vdd=0.3, ngspice=0.2):
    """Frames of both engines with one row a sample, the solver off by the given errors."""
    ngspice = np.broadcast_to(np.asarray(ngspice, float), (len(errors),))
    keys = [(figure, vdd, sample, 1 if figure == "vm" else 0) for sample in range(len(errors))]
    return (figures([key + (value + error,) for key, value, error in zip(keys, ngspice, errors)]),
            figures([key + (value,) for key, value in zip(keys, ngspice)]))


def compared(errors, **options):
    return solver_check.compare(*engines(errors, **options))


def agreement_frame(cell, arc, vm_errors, snm_errors, vdd=0.3):
    """A frame as the agreement check builds it for one arc, one sample a row."""
    frame = pd.concat([compared(vm_errors, vdd=vdd), compared(snm_errors, figure="snm", vdd=vdd, ngspice=0.08)],
                      ignore_index=True)
    frame.insert(0, "arc", arc)
    frame.insert(0, "cell", cell)
    return frame


def knee(x, vdd, level, width, inverting=True):
    """A piecewise-linear gate switching between level - width and level + width."""
    rising = np.clip((x - level + width) / (2 * width), 0.0, 1.0)
    return vdd * (1 - rising if inverting else rising)


# compare

def test_compare_passes_just_inside_the_bound_and_fails_just_past_it():
    frame = compared([0.0099, -0.0099, 0.0101, -0.0101, 0.0])
    assert frame["pass"].tolist() == [True, True, False, False, True]
    assert np.allclose(frame["error"], [0.0099, -0.0099, 0.0101, -0.0101, 0.0], atol=NEAR)


@pytest.mark.parametrize("vdd", [0.30, 0.49])
def test_snm_below_half_a_volt_of_supply_passes_just_inside_5_mv_and_fails_just_past_it(vdd):
    frame = compared([0.0049, -0.0049, 0.0051, -0.0051], figure="snm", vdd=vdd, ngspice=0.08)
    assert frame["pass"].tolist() == [True, True, False, False]


def test_the_5_mv_bound_takes_the_supply_not_the_margin():
    # a margin below 0.5 V at a supply of 1.80 V keeps the 10 mV bound, and so does VM at a low supply
    frame = compared([0.0090, 0.0101], figure="snm", vdd=1.80, ngspice=0.45)
    assert frame["pass"].tolist() == [True, False]
    frame = compared([0.0090, 0.0101], figure="snm", vdd=0.50, ngspice=0.6)
    assert frame["pass"].tolist() == [True, False]
    assert compared([0.0090, 0.0101], figure="vm", vdd=0.30)["pass"].tolist() == [True, False]


def test_compare_raises_on_a_figure_without_counterpart():
    solver = figures([("vm", 0.3, 0, 1, 0.15), ("snm", 0.3, 0, 0, 0.05)])
    ngspice = figures([("vm", 0.3, 0, 1, 0.15), ("vm", 0.3, 1, 1, 0.16)])
    with pytest.raises(CavminError, match="no counterpart"):
        solver_check.compare(solver, ngspice)


def test_compare_raises_on_a_figure_of_no_value():
    solver, ngspice = engines([0.001, 0.002])
    solver.loc[1, "value"] = np.nan
    with pytest.raises(CavminError):
        solver_check.compare(solver, ngspice)


def test_compare_raises_on_unequal_lengths():
    solver, ngspice = engines([0.001, 0.002, 0.003])
    with pytest.raises(CavminError):
        solver_check.compare(solver, ngspice.iloc[:2])
    with pytest.raises(CavminError):
        solver_check.compare(solver.iloc[:2], ngspice)


def test_compare_raises_on_a_duplicated_solver_figure():
    solver, ngspice = engines([0.001, 0.002])
    solver.loc[1, "sample"] = 0
    with pytest.raises(CavminError):
        solver_check.compare(solver, ngspice)


def test_compare_raises_on_a_duplicated_ngspice_figure():
    solver, ngspice = engines([0.001, 0.002])
    ngspice.loc[1, "sample"] = 0
    with pytest.raises(CavminError):
        solver_check.compare(solver, ngspice)


# worst

@pytest.mark.parametrize("errors", [[0.003, 0.005], [0.005, 0.003]])
def test_worst_picks_the_largest_error_in_either_order(errors):
    assert solver_check.worst(compared(errors), "vm")["error"] == pytest.approx(0.005, abs=NEAR)


@pytest.mark.parametrize("errors", [[-0.008, 0.007], [0.007, -0.008]])
def test_worst_compares_errors_by_size_not_sign(errors):
    assert solver_check.worst(compared(errors), "vm")["error"] == pytest.approx(-0.008, abs=NEAR)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_worst_below_a_supply_leaves_out_rows_at_or_above_it(order):
    parts = [compared([0.009, 0.0095], figure="snm", vdd=0.5, ngspice=0.2),
             compared([0.002, -0.003], figure="snm", vdd=0.4, ngspice=0.6)]
    frame = pd.concat([parts[at] for at in order], ignore_index=True)
    assert solver_check.worst(frame, "snm")["vdd"] == 0.5
    picked = solver_check.worst(frame, "snm", below=0.5)
    assert picked["vdd"] == 0.4
    assert picked["error"] == pytest.approx(-0.003, abs=NEAR)


def test_worst_of_no_rows_raises():
    frame = compared([0.001, 0.002])
    with pytest.raises(CavminError, match="no snm figures"):
        solver_check.worst(frame, "snm")
    with pytest.raises(CavminError, match="no vm figures"):
        solver_check.worst(frame, "vm", below=0.2)


# summary

def test_summary_lists_exactly_the_misses():
    frame = pd.concat([
        agreement_frame("inv_2", "A->Y none", [0.001, 0.012345, -0.0031], [-0.015432, 0.0098]),
        agreement_frame("nor3_1", "B->Y A=0 C=0", [0.0021, -0.0099], [0.0045, -0.010567], vdd=0.15),
    ], ignore_index=True)
    lines, misses = solver_check.summary(frame)

    assert len(lines) == 2
    assert lines[0].startswith("inv_2: 3 VM and 2 SNM figures")
    assert "worst SNM error -15.432 mV" in lines[0]
    assert lines[1].startswith("nor3_1: 2 VM and 2 SNM figures")

    failing = frame[~frame["pass"]]
    # the SNM of 9.8 mV at 0.3 V misses the 5 mV bound below 0.5 V, the one of 4.5 mV at 0.15 V meets it
    assert len(misses) == len(failing) == 4
    for line, (_, row) in zip(misses, failing.iterrows()):
        assert line.startswith(f"{row['cell']} {row['arc']} {row['figure'].upper()} ")
        assert f"at {row['vdd']:g} V sample {row['sample']} " in line
        assert line.endswith(f"error {row['error'] * 1e3:+.3f} mV")
    assert [line.split("error ")[-1] for line in misses] == ["+12.345 mV", "-15.432 mV", "+9.800 mV", "-10.567 mV"]


def test_summary_without_misses():
    lines, misses = solver_check.summary(agreement_frame("inv_2", "A->Y none", [0.001, -0.002], [0.003]))
    assert len(lines) == 1
    assert misses == []


# fixed samples

@pytest.mark.parametrize("cell", ["inv_2", "nor3_1"])
def test_fixed_samples_are_two_sigma_of_each_device(cell):
    devices = kit.read_cell(cell).devices
    values = solver_check.fixed_samples(cell, AVTS)
    assert values.shape == (8, 2, len(devices))
    sigma = np.array([AVTS[device.model] / math.sqrt(device.width * device.length) for device in devices])
    assert np.allclose(np.abs(values), 2 * sigma, rtol=1e-12, atol=0)
    assert (values > 0).any() and (values < 0).any()


def test_fixed_samples_use_the_sizes_of_the_kit():
    values = solver_check.fixed_samples("inv_2", AVTS)
    nmos = 2 * 0.0052 / math.sqrt(0.65 * 0.15)
    pmos = 2 * 0.0031 / math.sqrt(1.0 * 0.15)
    assert np.allclose(np.abs(values[0, 0]), [nmos, pmos, nmos, pmos], rtol=1e-12, atol=0)


def test_fixed_samples_repeat_for_a_seed_and_differ_between_samples():
    first = solver_check.fixed_samples("nor3_1", AVTS)
    assert np.array_equal(first, solver_check.fixed_samples("nor3_1", AVTS))
    other = solver_check.fixed_samples("nor3_1", AVTS, seed=11)
    assert np.array_equal(other, solver_check.fixed_samples("nor3_1", AVTS, seed=11))
    assert not np.array_equal(first, other)
    assert len({tuple(sample.ravel()) for sample in first}) > 1
    assert any(not np.array_equal(pair[0], pair[1]) for pair in first)


def test_fixed_samples_with_a_bad_avt_raise():
    with pytest.raises(CavminError):
        solver_check.fixed_samples("inv_2", {NFET: 0.0052, PFET: -0.0031})


def test_fixed_samples_without_an_avt_raise():
    with pytest.raises(CavminError):
        solver_check.fixed_samples("inv_2", {NFET: 0.0052})


# cases

def test_cases_hold_the_nominal_curve_and_both_instances_of_every_sample():
    found = solver_check.cases("inv_2", AVTS)
    pairs = solver_check.fixed_samples("inv_2", AVTS)
    assert len(found) == 7 * (1 + 2 * 8)
    for block, vdd in enumerate(solver_check.SUPPLIES):
        part = found[17 * block:17 * (block + 1)]
        assert all(case[0] == vdd for case in part)
        assert part[0][1:3] == (0, 1)
        assert np.array_equal(part[0][3], np.zeros(4))
        assert [case[1:3] for case in part[1:]] == [(sample, instance) for sample in range(1, 9) for instance in (1, 2)]
        for vdd, sample, instance, shifts in part[1:]:
            assert np.array_equal(shifts, pairs[sample - 1, instance - 1])
    assert solver_check.SUPPLIES == (0.10, 0.15, 0.20, 0.30, 0.50, 0.70, 1.80)


@pytest.mark.parametrize("cell, sample_set, supplies, pairs_taken, transistors", [
    ("buf_8", "reduced", [0.20, 0.40, 0.70], 2, 22),
    ("inv_2", "temperature", [0.15, 0.20, 0.70], 8, 4),
])
def test_a_sample_set_takes_its_supplies_and_its_first_pairs(cell, sample_set, supplies, pairs_taken, transistors):
    found = solver_check.cases(cell, AVTS, sample_set)
    pairs = solver_check.fixed_samples(cell, AVTS)
    per_supply = 1 + 2 * pairs_taken
    assert len(found) == len(supplies) * per_supply
    assert [case[0] for case in found[::per_supply]] == supplies
    for vdd, sample, instance, shifts in found:
        assert shifts.shape == (transistors,)
        assert np.array_equal(shifts, pairs[sample - 1, instance - 1] if sample else np.zeros(transistors))
    assert {case[1] for case in found} == set(range(pairs_taken + 1))


def test_an_unknown_sample_set_raises():
    with pytest.raises(CavminError, match="no sample set 'hottest'"):
        solver_check.cases("inv_2", AVTS, "hottest")


# figures

def curve_set(inverting=True):
    """(keys, inputs, outputs) of piecewise-linear curves at two supplies, instance 2 listed ahead of instance 1."""
    keys, inputs, outputs = [], [], []
    levels = {(0.5, 0, 1): 0.24, (0.5, 1, 2): 0.31, (0.5, 1, 1): 0.19, (0.5, 2, 1): 0.27, (0.5, 2, 2): 0.22,
              (0.3, 0, 1): 0.16, (0.3, 1, 2): 0.12, (0.3, 1, 1): 0.17}
    for (vdd, sample, instance), level in levels.items():
        x = np.linspace(0.0, vdd, 41)
        keys.append((vdd, sample, instance))
        inputs.append(x)
        outputs.append(knee(x, vdd, level, 0.04 + 0.01 * sample + 0.005 * instance, inverting))
    return keys, np.array(inputs), np.array(outputs)


@pytest.mark.parametrize("inverting", [True, False])
def test_figures_take_vm_and_snm_from_margins(inverting):
    keys, inputs, outputs = curve_set(inverting)
    state = ArcState("A", "Y", "negative_unate", ()) if inverting else ArcState("A", "X", "positive_unate", ())
    frame = solver_check.figures(state, keys, inputs, outputs)
    at = {key[:3]: number for number, key in enumerate(keys)}

    vm = frame[frame["figure"] == "vm"]
    assert len(vm) == len(keys)
    for row in vm.itertuples():
        number = at[(row.vdd, row.sample, row.instance)]
        assert row.value == margins.switching_point(inputs[number], outputs[number])

    expected = {}
    for vdd, sample in [(0.5, 0), (0.5, 1), (0.5, 2), (0.3, 0), (0.3, 1)]:
        first, second = at[(vdd, sample, 1)], at[(vdd, sample, 2 if sample else 1)]
        expected[(vdd, sample)] = margins.snm(inputs[first], outputs[first], inputs[second], outputs[second], inverting)
    snm = frame[frame["figure"] == "snm"]
    assert {(row.vdd, row.sample): row.value for row in snm.itertuples()} == expected
    assert (snm["instance"] == 0).all()
    assert len(snm) == len(expected)


def test_figures_pair_instance_1_with_instance_2_of_the_same_sample():
    keys, inputs, outputs = curve_set()
    state = solver_check.states("inv_2")[0]
    frame = solver_check.figures(state, keys, inputs, outputs)
    at = {key[:3]: number for number, key in enumerate(keys)}
    value = frame[(frame["figure"] == "snm") & (frame["vdd"] == 0.5) & (frame["sample"] == 1)]["value"].item()

    def loop(first, second):
        return margins.snm(inputs[at[first]], outputs[at[first]], inputs[at[second]], outputs[at[second]], True)

    assert value == loop((0.5, 1, 1), (0.5, 1, 2))
    for first, second in [((0.5, 1, 1), (0.5, 1, 1)), ((0.5, 1, 2), (0.5, 1, 2)), ((0.5, 1, 1), (0.5, 2, 2)),
                          ((0.5, 1, 1), (0.3, 1, 2))]:
        assert abs(value - loop(first, second)) > 1e-4


def test_figures_of_a_sample_without_its_second_instance_raise():
    keys, inputs, outputs = curve_set()
    keep = [number for number, key in enumerate(keys) if key[:3] != (0.5, 2, 2)]
    with pytest.raises(CavminError):
        solver_check.figures(solver_check.states("inv_2")[0], [keys[number] for number in keep], inputs[keep], outputs[keep])
