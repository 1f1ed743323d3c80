import numpy as np

from cavmin import kit, margins
from cavmin.checks import solver as solver_check
from cavmin.solver import dc
from cavmin.spice import transfer

SUPPLIES = (0.20, 0.70)


def test_solver_vm_of_inv_2_against_ngspice(tmp_path):
    tables = dc.load_tables("tt", 25.0, "build")
    cell = dc.Cell("inv_2", tables)
    state = solver_check.states("inv_2")[0]
    supplies = np.array(SUPPLIES)
    inputs, outputs = cell.transfer(state, supplies, np.zeros((len(supplies), len(cell.names))), 201)
    spice_inputs, spice_outputs = transfer.curves("inv_2", state, [(vdd, {}) for vdd in SUPPLIES], tmp_path, points=201)
    for at, vdd in enumerate(SUPPLIES):
        solver = margins.switching_point(inputs[at], outputs[at])
        ngspice = margins.switching_point(spice_inputs[at], spice_outputs[at])
        assert abs(solver - ngspice) <= solver_check.BOUND, (
            f"inv_2 VM at {vdd} V: solver {solver * 1e3:.2f} mV against ngspice {ngspice * 1e3:.2f} mV")
