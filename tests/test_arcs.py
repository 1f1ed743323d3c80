import itertools

import pytest

from cavmin import CavminError, margins
from cavmin.arcs import ArcState, arc_states, evaluate, parse, pins, slowest


def truth(function, names):
    tree = parse(function)
    return [evaluate(tree, dict(zip(names, levels))) for levels in itertools.product((0, 1), repeat=len(names))]


def reference(rule, count):
    return [bool(rule(*levels)) for levels in itertools.product((0, 1), repeat=count)]


# functions

@pytest.mark.parametrize("function, count, rule", [
    ("!A", 1, lambda a: not a),
    ("A'", 1, lambda a: not a),
    ("A & B", 2, lambda a, b: a and b),
    ("A * B", 2, lambda a, b: a and b),
    ("A B", 2, lambda a, b: a and b),
    ("A | B", 2, lambda a, b: a or b),
    ("A + B", 2, lambda a, b: a or b),
    ("A ^ B", 2, lambda a, b: a != b),
    ("!(A ^ B)", 2, lambda a, b: a == b),
    ("!A & B | C", 3, lambda a, b, c: (not a and b) or c),
    ("!A & (B | C)", 3, lambda a, b, c: not a and (b or c)),
    ("A (B + C)", 3, lambda a, b, c: a and (b or c)),
    ("A !B C", 3, lambda a, b, c: a and not b and c),
    ("(A + B)' C", 3, lambda a, b, c: not (a or b) and c),
    ("A | B ^ C", 3, lambda a, b, c: a or (b != c)),
    ("!(A | B | C)", 3, lambda a, b, c: not (a or b or c)),
    ("!((!A1_N & !A2_N) | (B1 & B2))", 4, lambda a1, a2, b1, b2: not ((not a1 and not a2) or (b1 and b2))),
])
def test_function(function, count, rule):
    names = sorted(pins(parse(function)))
    assert len(names) == count
    assert truth(function, names) == reference(rule, count)


def test_xor_binds_tighter_than_and():
    assert truth("A & B ^ C", ["A", "B", "C"]) == reference(lambda a, b, c: a and (b != c), 3)


@pytest.mark.parametrize("function", ["A &", "(A|B", "A $ B", "A | | B", "A B)", "", "!"])
def test_garbled_function(function):
    with pytest.raises(CavminError):
        parse(function)


def test_pin_without_a_level():
    with pytest.raises(CavminError, match="B"):
        evaluate(parse("A & B"), {"A": 1})


# arc states

def test_inv_2_states():
    assert arc_states("!A", "Y", ("A",)) == [ArcState("A", "Y", "negative_unate", ())]


def test_nor3_1_states():
    states = arc_states("!(A | B | C)", "Y", ("A", "B", "C"))
    assert [state.pin for state in states] == ["A", "B", "C"]
    for state in states:
        assert state.sense == "negative_unate"
        assert dict(state.side) == {pin: 0 for pin in "ABC" if pin != state.pin}


def test_a2bb2oi_1_states():
    states = arc_states("!((!A1_N & !A2_N) | (B1 & B2))", "Y", ("A1_N", "A2_N", "B1", "B2"))
    # A1_N and A2_N pass through the inner NOR and follow their pin while the other is low and B1 & B2 is not high;
    # B1 and B2 invert while their partner is high and either A input is
    assert len(states) == 12
    for state in states:
        side = dict(state.side)
        if state.pin in ("A1_N", "A2_N"):
            assert state.sense == "positive_unate"
            assert side["A2_N" if state.pin == "A1_N" else "A1_N"] == 0 and not (side["B1"] and side["B2"])
        else:
            assert state.sense == "negative_unate"
            assert side["B2" if state.pin == "B1" else "B1"] == 1 and (side["A1_N"] or side["A2_N"])
    assert [state.pin for state in states].count("A1_N") == 3


def test_buf_8_state():
    assert arc_states("A", "X", ("A",)) == [ArcState("A", "X", "positive_unate", ())]


def test_xnor2_states():
    states = arc_states("!(A ^ B)", "Y", ("A", "B"))
    found = {(state.pin, state.sense, state.side) for state in states}
    assert found == {("A", "negative_unate", (("B", 0),)), ("A", "positive_unate", (("B", 1),)),
                     ("B", "negative_unate", (("A", 0),)), ("B", "positive_unate", (("A", 1),))}


def test_mux2i_select_states():
    states = [state for state in arc_states("!((A0 & !S) | (A1 & S))", "Y", ("A0", "A1", "S")) if state.pin == "S"]
    assert len(states) == 2
    for state in states:
        side = dict(state.side)
        assert side["A0"] != side["A1"]
        assert state.sense == ("negative_unate" if side["A1"] else "positive_unate")


def test_function_naming_no_input():
    with pytest.raises(CavminError, match="D"):
        arc_states("!(A & D)", "Y", ("A", "B"))


# slowest side state

@pytest.mark.parametrize("values, expected", [({"first": 1.0e-9, "second": 2.0e-9}, "second"),
                                              ({"first": 2.0e-9, "second": 1.0e-9}, "first")])
def test_slowest(values, expected):
    assert slowest(values) == (expected, values[expected])


def test_slowest_of_nothing():
    with pytest.raises(CavminError):
        slowest({})


def test_the_rotation_sense_follows_the_timing_sense():
    assert ArcState("B1", "Y", "negative_unate", ()).inverting
    assert not ArcState("A1_N", "Y", "positive_unate", ()).inverting


# a pin with both senses: S of mux2i_1. Each state's curve below has gain 1.05 and swings from 0.3 to 0.7 V, so its
# symmetric loop has W = ±0.02 at √2·u = ±0.39 from the middle and an SNM of 0.02/2 in its own rotation sense. In the
# other sense the same curves lose bistability and give -0.70 V, which a test on the value catches.
LOW_GAIN = {True: ([0.0, 0.31, 0.69, 1.0], [0.7, 0.7, 0.3, 0.3]), False: ([0.0, 0.31, 0.69, 1.0], [0.3, 0.3, 0.7, 0.7])}


def test_a_pin_with_both_senses_has_a_state_of_each_rotation():
    states = [state for state in arc_states("!((A0 & !S) | (A1 & S))", "Y", ("A0", "A1", "S")) if state.pin == "S"]
    assert sorted((state.side_text, state.inverting) for state in states) == [("A0=0 A1=1", True), ("A0=1 A1=0", False)]
    for state in states:
        curve = LOW_GAIN[state.inverting]
        assert margins.snm(*curve, *curve, state.inverting) == pytest.approx(0.01, abs=1e-12)
        assert margins.snm(*curve, *curve, not state.inverting) == pytest.approx(-0.70, abs=1e-12)
