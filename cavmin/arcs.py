import itertools
import re
from dataclasses import dataclass

from cavmin import CavminError

WORD = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([!&|^()*+'])|(\S))")


def parse(expression):
    """A Liberty function as nested tuples: ('pin', name), ('not', x), ('and'|'or'|'xor', x, y)."""
    symbols = []
    for match in WORD.finditer(expression):
        name, mark, other = match.groups()
        if other:
            raise CavminError(f"function {expression!r}: unexpected {other!r}")
        if name or mark:
            symbols.append(name or mark)
    position = 0

    def peek():
        return symbols[position] if position < len(symbols) else None

    def take():
        nonlocal position
        position += 1
        return symbols[position - 1]

    # liberty precedence, loosest first: | and +, then & * and juxtaposition, then ^, then ! and '
    def either():
        node = both()
        while peek() in ("|", "+"):
            take()
            node = ("or", node, both())
        return node

    def both():
        node = exclusive()
        while peek() in ("&", "*") or (peek() is not None and (peek() in "(!" or peek()[0].isalpha() or peek()[0] == "_")):
            if peek() in ("&", "*"):
                take()
            node = ("and", node, exclusive())
        return node

    def exclusive():
        node = unary()
        while peek() == "^":
            take()
            node = ("xor", node, unary())
        return node

    def unary():
        symbol = peek()
        if symbol == "!":
            take()
            return ("not", unary())
        if symbol == "(":
            take()
            node = either()
            if take_if(")") is None:
                raise CavminError(f"function {expression!r}: unbalanced parentheses")
            return complement(node)
        if symbol is None or not (symbol[0].isalpha() or symbol[0] == "_"):
            raise CavminError(f"function {expression!r}: expected a pin at {symbol!r}")
        take()
        return complement(("pin", symbol))

    def complement(node):
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def take_if(symbol):
        return take() if peek() == symbol else None

    if not symbols:
        raise CavminError("empty function")
    tree = either()
    if position != len(symbols):
        raise CavminError(f"function {expression!r}: unexpected {symbols[position]!r}")
    return tree


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise CavminError(f"function names pin {tree[1]}, which has no level")
        return bool(levels[tree[1]])
    if kind == "not":
        return not evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(pins(branch) for branch in tree[1:]))


@dataclass(frozen=True)
class ArcState:
    """An input that switches with the other inputs held so that the output follows it."""

    pin: str
    output: str
    sense: str
    side: tuple

    @property
    def inverting(self):
        return self.sense == "negative_unate"

    @property
    def side_text(self):
        return " ".join(f"{pin}={level}" for pin, level in self.side) or "none"


def arc_states(function, output, inputs):
    tree = parse(function)
    if unknown := pins(tree) - set(inputs):
        raise CavminError(f"function of {output} names {sorted(unknown)}, which are no inputs")
    states = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            low, high = (evaluate(tree, side | {pin: level}) for level in (0, 1))
            if low != high:
                sense = "positive_unate" if high else "negative_unate"
                states.append(ArcState(pin, output, sense, tuple(side.items())))
    return states


def cell_states(functions, inputs):
    """Arc states of every output of a cell, from its {output: function}."""
    return [state for output, function in functions.items() for state in arc_states(function, output, inputs)]


def timing_groups(states):
    """{(related pin, output, sense): [arc states]}, one Liberty timing group each."""
    groups = {}
    for state in states:
        groups.setdefault((state.pin, state.output, state.sense), []).append(state)
    return groups


def slowest(values):
    """The side state whose value is greatest, as (state, value); values maps state to a number."""
    if not values:
        raise CavminError("no side state to pick the slowest from")
    state = max(values, key=lambda key: values[key])
    return state, values[state]
