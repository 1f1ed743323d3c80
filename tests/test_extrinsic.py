from pathlib import Path

import numpy as np
import pytest

from cavmin import CavminError, kit, tables
from cavmin.spice import runner

BUILD = Path(__file__).resolve().parent.parent / "build"
FREQUENCY = 1e6
# (V_GS, V_DS, V_BS) in the frame of the NMOS, off the 1 mV grid: reverse body bias, forward body bias, a high drain
BIASES = [(0.6537, 0.4123, -0.5371), (0.8129, 0.2871, 0.0987), (0.3171, 0.9213, -0.2219)]
# share of C_gg at the bias
BOUND = 0.02


def label(device, at, driven):
    return f"{'n' if kit.polarity(device) > 0 else 'p'}{at}{driven}"


def deck(models):
    """Each transistor at each bias twice, once with an ac source on the gate and once on the drain."""
    lines = ["* small-signal capacitance of single transistors at 1 MHz", f'.include "{models}"',
             f".option gmin={float(kit.GMIN):.9g}", ".temp 25"]
    prints = []
    for device in kit.DEVICES:
        sign = kit.polarity(device)
        width, length = tables.size(device)
        for at, (gate, drain, body) in enumerate(BIASES):
            for driven in ("g", "d"):
                name = label(device, at, driven)
                lines += [f"x{name} d_{name} g_{name} 0 b_{name} {device} w={width} l={length}",
                          f"vg_{name} g_{name} 0 dc {float(sign * gate):.9g}" + (" ac 1" if driven == "g" else ""),
                          f"vd_{name} d_{name} 0 dc {float(sign * drain):.9g}" + (" ac 1" if driven == "d" else ""),
                          f"vb_{name} b_{name} 0 dc {float(sign * body):.9g}"]
                prints += [f"print imag(i(vg_{name}))", f"print imag(i(vb_{name}))"]
    lines += [".control", "set numdgt=12", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", *prints, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def spice_log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extrinsic")
    models, _ = kit.model_deck("tt", folder / "models")
    return runner.run_one(runner.Run(folder / "ac", deck(models.resolve())))


@pytest.fixture(scope="module")
def device_tables():
    try:
        return {device: tables.load(device, "tt", 25.0, BUILD) for device in kit.DEVICES}
    except CavminError as error:
        pytest.fail(f"the capacitance tests need the tt device tables at 25 C in build/tables ({error}); "
                    "run `.venv/bin/python -m cavmin tables` first", pytrace=False)


def slope(log, source, name):
    """dQ/dV of the terminal on source against the driven terminal; the source's current flows out of the device."""
    found = runner.printed(log, f"imag(i({source}_{name}))")
    assert len(found) == 1, f"{source}_{name}: {len(found)} values in the ngspice log"
    return -found[0] / (2 * np.pi * FREQUENCY)


@pytest.mark.parametrize("at", range(len(BIASES)))
@pytest.mark.parametrize("device", kit.DEVICES)
def test_table_capacitance_matches_an_ac_analysis(spice_log, device_tables, device, at):
    measured = {"C_gg": slope(spice_log, "vg", label(device, at, "g")), "C_gd": -slope(spice_log, "vg", label(device, at, "d")),
                "C_bd": -slope(spice_log, "vb", label(device, at, "d"))}

    # the table holds a PMOS's charges with the signs of an NMOS, and its capacitances are those of either frame
    _, slopes = device_tables[device].total_charges(*BIASES[at], derivatives=True)
    table = {"C_gg": slopes[0, 0], "C_gd": -slopes[0, 1], "C_bd": -slopes[3, 1]}
    assert measured["C_gg"] > 0
    for name in measured:
        assert abs(table[name] - measured[name]) <= BOUND * measured["C_gg"], (
            f"{device} at {BIASES[at]}: {name} {table[name] * 1e15:.4f} fF from the table, {measured[name] * 1e15:.4f} fF from ngspice")
