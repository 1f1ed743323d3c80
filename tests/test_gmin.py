import numpy as np

from cavmin import margins
from cavmin.checks import solver as solver_check
from cavmin.spice import transfer

SUPPLY = 0.15
BOUND = 0.5e-3


def test_a_tenth_of_gmin_moves_vm_and_snm_of_inv_2_at_0v15_by_under_half_a_millivolt(tmp_path):
    state = solver_check.states("inv_2")[0]
    found = {}
    for gmin in (1e-15, 1e-16):
        inputs, outputs = transfer.curves("inv_2", state, [(SUPPLY, {})], tmp_path / f"{gmin:g}", points=401, gmin=gmin)
        found[gmin] = (margins.switching_point(inputs[0], outputs[0]),
                       margins.snm(inputs[0], outputs[0], inputs[0], outputs[0], True))
    vm_shift = abs(found[1e-15][0] - found[1e-16][0])
    snm_shift = abs(found[1e-15][1] - found[1e-16][1])
    assert vm_shift < BOUND, f"VM moves by {vm_shift * 1e3:.3f} mV"
    assert snm_shift < BOUND, f"SNM moves by {snm_shift * 1e3:.3f} mV"
    assert found[1e-15][1] > 0, "inv_2 must be bistable at 0.15 V with gmin 1e-15"
