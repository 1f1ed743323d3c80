from dataclasses import asdict
from pathlib import Path

import pytest

from cavmin import kit

CASES = Path(__file__).parent / "cases"

SLEWS = [1.23456789e-9, 4.5678912e-9, 2.0123456e-8]
LOADS = [5.0e-16, 3.2109876e-15, 1.2345678e-14]
INPUTS = {"inv_2": ["A"], "nor3_1": ["A", "B", "C"]}
AREAS = {"inv_2": 3.7536, "nor3_1": 5.0048}
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def table(pin_number, kind_number):
    """A 3x3 table in seconds whose nine values differ from each other and from every other table."""
    base = 1.23456789e-9 * (1 + 0.29 * pin_number + 0.061 * kind_number)
    return [[base * (1 + 1.13 * i + 0.37 * j) for j in range(len(LOADS))] for i in range(len(SLEWS))]


def characterisation(cell="inv_2", corner="ntv"):
    """A small hand-made result of the char stage, one negative_unate group per input."""
    short = kit.short_name(cell)
    groups = []
    for pin_number, pin in enumerate(INPUTS[short]):
        groups.append({"related_pin": pin, "output": "Y", "timing_sense": "negative_unate", "side_states": ["none"],
                       "tables": {kind: table(pin_number, kind_number) for kind_number, kind in enumerate(KINDS)}})
    return {
        "cell": kit.full_name(short), "corner": asdict(kit.corner(corner)), "model_hash": "0123456789abcdef",
        "area": AREAS[short], "inputs": INPUTS[short], "functions": kit.FUNCTIONS[short],
        "index_1": list(SLEWS), "index_2": list(LOADS),
        "capacitance": {pin: {"rise_capacitance": 1.7654321e-15 + 1e-17 * at, "fall_capacitance": 1.6543219e-15 + 1e-17 * at}
                        for at, pin in enumerate(INPUTS[short])},
        "groups": groups, "midpoint_misses": [],
    }


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def small_char():
    return characterisation
