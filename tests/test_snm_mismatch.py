import numpy as np
import pytest

from cavmin import kit, margins, mismatch
from cavmin.checks import solver as solver_check
from cavmin.solver import dc
from cavmin.spice import transfer

# sample 1 of the 3 sigma Sobol set of 256 pairs: at 0.40 V its left stable crossing lies outside the common u range
SAMPLE = 1
COUNT = 256
LEVEL = 3.0
SUPPLIES = np.round(np.arange(0.05, 0.801, 0.05), 3)


@pytest.fixture(scope="module")
def pair():
    devices = kit.read_cell("inv_2").devices
    return mismatch.sobol(devices, mismatch.avt("build"), COUNT, LEVEL)[SAMPLE]


@pytest.fixture(scope="module")
def cell():
    return dc.Cell("inv_2", dc.load_tables("tt", 25.0, "build"))


def margins_over_supply(inputs, outputs):
    return np.array([margins.snm(inputs[2 * at], outputs[2 * at], inputs[2 * at + 1], outputs[2 * at + 1], True)
                     for at in range(len(SUPPLIES))])


def sign_changes(values):
    return int(np.count_nonzero(np.diff(np.sign(values))))


def test_left_crossing_lies_outside_the_common_range_at_0v40(cell, pair):
    state = solver_check.states("inv_2")[0]
    inputs, outputs = cell.transfer(state, np.array([0.40, 0.40]), pair, 401)
    loop = margins.butterfly(inputs[0], outputs[0], inputs[1], outputs[1], True)
    assert loop.u_m is not None
    assert not [place for place, _ in loop.crossings if place < loop.u_m]
    assert loop.snm > 0.1


def test_snm_changes_sign_once_with_supply_on_both_engines(cell, pair, tmp_path):
    state = solver_check.states("inv_2")[0]
    supplies = np.repeat(SUPPLIES, 2)
    shifts = np.tile(pair, (len(SUPPLIES), 1))
    solver = margins_over_supply(*cell.transfer(state, supplies, shifts, 401))
    ngspice = margins_over_supply(*transfer.curves("inv_2", state, [(vdd, dict(zip(cell.names, values)))
                                                                     for vdd, values in zip(supplies, shifts)], tmp_path))
    assert sign_changes(solver) == 1, f"solver SNM against supply: {np.round(solver * 1e3, 2).tolist()} mV"
    assert sign_changes(ngspice) == 1, f"ngspice SNM against supply: {np.round(ngspice * 1e3, 2).tolist()} mV"


def test_a_failing_5_sigma_loop_approaches_zero_without_a_jump(cell):
    # sample 1 of the 5 sigma set loses its right lobe beyond the end of the common range below 0.20 V
    pair = mismatch.sobol(kit.read_cell("inv_2").devices, mismatch.avt("build"), COUNT, 5.0)[SAMPLE]
    supplies = np.round(np.arange(0.16, 0.211, 0.01), 3)
    inputs, outputs = cell.transfer(solver_check.states("inv_2")[0], np.repeat(supplies, 2), np.tile(pair, (len(supplies), 1)), 401)
    found = np.array([margins.snm(inputs[2 * at], outputs[2 * at], inputs[2 * at + 1], outputs[2 * at + 1], True)
                      for at in range(len(supplies))])
    steps = np.diff(found)
    assert np.all(steps > 0), f"SNM against supply: {np.round(found * 1e3, 2).tolist()} mV"
    assert np.all(steps < 0.015), f"SNM against supply: {np.round(found * 1e3, 2).tolist()} mV"
    assert sign_changes(found) == 1
