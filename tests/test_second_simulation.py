from pathlib import Path

import pytest

from cavmin.liberty.characterise import EDGES, Characteriser
from cavmin.spice import runner

CASES = Path(__file__).parent / "cases"


def test_measurement_agrees_with_ngspice_measure(tmp_path):
    cell = Characteriser("inv_2", "ntv", tmp_path)
    slew, load = 2e-9, 10e-15
    # what the first pass finds at this load: A rising gives Y falling in about 5.5 ns, A falling Y rising in 65 ns
    cell.paces[load, "rise"], cell.paces[load, "fall"] = 5.5e-9, 65e-9
    for edge in EDGES:
        cell.windows[load, edge] = 6 * cell.paces[load, edge]
    cell.simulate([(cell.states[0], slew, load)])
    ours = cell.results[cell.states[0], slew, load]

    deck = runner.fill((CASES / "inv_2_meas.sp").read_text(), models=cell.models.resolve(), netlist=cell.netlist.resolve())
    log = runner.run_one(runner.Run(tmp_path / "measure", deck))
    theirs = {name: [runner.measured(log, name)] for name in ("fall_delay", "fall_slew", "rise_delay", "rise_slew")}

    # inv_2 falls when A rises, so a swapped edge or a lost derate shows here
    assert ours["fall"][0] == pytest.approx(theirs["fall_delay"][0], rel=0.01)
    assert ours["fall"][1] == pytest.approx(theirs["fall_slew"][0], rel=0.01)
    assert ours["rise"][0] == pytest.approx(theirs["rise_delay"][0], rel=0.01)
    assert ours["rise"][1] == pytest.approx(theirs["rise_slew"][0], rel=0.01)
    assert ours["rise"][0] > 2 * ours["fall"][0]
