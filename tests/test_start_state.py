from pathlib import Path

from cavmin.liberty.characterise import EDGES, Characteriser
from cavmin.spice import runner

CASES = Path(__file__).parent / "cases"


def test_library_delay_is_the_steady_start_and_the_slower(tmp_path):
    # the pfet stack's inner nodes keep charge from an earlier high output for a long time at this corner, so a
    # rise soon after a fall is faster than one from the dc operating point that the library is made from
    cell = Characteriser("nor3_1", "ss_n40C_1v28", tmp_path)
    state = next(state for state in cell.states if state.pin == "A")
    slew, load = 10e-12, 0.5e-15
    for edge in EDGES:
        cell.windows[load, edge], cell.paces[load, edge] = 20e-9, 1e-9
    cell.simulate([(state, slew, load)])
    steady = cell.results[state, slew, load]["rise"][0]

    pulsed = []
    for width in (1e-9, 5e-9):
        fall = 1.0166667e-9 + width
        deck = runner.fill((CASES / "nor3_1_pulse.sp").read_text(), width=f"{width:g}", models=cell.models.resolve(),
                           netlist=cell.netlist.resolve(), fall=f"{fall:.9g}", fallen=f"{fall + 16.666667e-12:.9g}",
                           stop=f"{fall + 20e-9:.9g}")
        log = runner.run_one(runner.Run(tmp_path / f"pulse{width:g}", deck))
        pulsed.append(runner.measured(log, "rise_delay"))
    assert pulsed[0] < pulsed[1] < steady
    assert steady > 1.05 * pulsed[0]
