import json
from pathlib import Path

import pandas as pd

from cavmin import CavminError, kit
from cavmin.liberty.characterise import BOUND, EDGES, Characteriser
from cavmin.liberty.interpolate import bilinear, error, within

# shares of an interval, away from the midpoints that the grid refinement already ran
SHARE = (0.37, 0.61)
# the project's own bound on pin capacitance, inside sign-off's factor of 1.35; a whole transient's input charge
# depends mainly on the start and end states, so it moves little with slew and load
CAPACITANCE_BOUND = 5.0
COLUMNS = ["cell", "corner", "arc", "edge", "kind", "point", "slew", "load", "table", "ngspice", "error_pct", "error_ps",
           "share_of_bound", "pass"]


def between(index, interval, share):
    return index[interval] + share * (index[interval + 1] - index[interval])


def points(index_1, index_2):
    """Named points off the grid in index_1, in index_2, in both, and in the last interval of each axis."""
    if len(index_1) < 3 or len(index_2) < 3:
        raise CavminError("the off-grid points need three index values or more on each axis")
    middle_1, middle_2 = len(index_1) // 2 - 1, len(index_2) // 2 - 1
    return {
        "index_1": (between(index_1, middle_1, SHARE[0]), index_2[middle_2 + 1]),
        "index_2": (index_1[middle_1 + 1], between(index_2, middle_2, SHARE[0])),
        "both": (between(index_1, middle_1, SHARE[1]), between(index_2, middle_2, SHARE[1])),
        "last_1": (between(index_1, len(index_1) - 2, SHARE[1]), index_2[1]),
        "last_2": (index_1[1], between(index_2, len(index_2) - 2, SHARE[1])),
        "last_both": (between(index_1, len(index_1) - 2, SHARE[0]), between(index_2, len(index_2) - 2, SHARE[0])),
    }


def compare(found, measured, states_of, pin_states):
    """Rows of the check from a characterisation and direct results {(state, slew, load): result}."""
    rows = []
    spots = points(found["index_1"], found["index_2"])
    for pin, caps in found["capacitance"].items():
        for edge in EDGES:
            stated = caps[f"{edge}_capacitance"]
            for name, (slew, load) in spots.items():
                value = max(measured[state, slew, load][f"cap_{edge}"] for state in pin_states(pin))
                percent = error(stated, value)[0]
                rows.append([found["cell"], found["corner"]["name"], pin, edge, "capacitance", name, slew, load, stated, value,
                             percent, float("nan"), abs(percent) / CAPACITANCE_BOUND, abs(percent) <= CAPACITANCE_BOUND])
    for group in found["groups"]:
        states = states_of(group)
        arc = f"{group['related_pin']}->{group['output']} {group['timing_sense']}"
        for edge in EDGES:
            for kind, form in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition")):
                for name, (slew, load) in spots.items():
                    results = [measured[state, slew, load] for state in states]
                    worst = max(results, key=lambda result: result[edge][0])
                    value = worst[edge][0 if kind == "delay" else 1]
                    stated = bilinear(found["index_1"], found["index_2"], group["tables"][form], slew, load)
                    percent, picoseconds = error(stated, value)
                    share = abs(stated - value) / max(BOUND[0] / 100 * abs(value), BOUND[1] * 1e-12)
                    rows.append([found["cell"], found["corner"]["name"], arc, edge, kind, name, slew, load, stated, value,
                                 percent, picoseconds, share, within(stated, value, *BOUND)])
    return rows


def check(cell, corner, build):
    """Direct ngspice runs at the off-grid points of every table of one cell; returns the rows."""
    source = Path(build) / "char" / corner / f"{kit.short_name(cell)}.json"
    if not source.is_file():
        raise CavminError(f"no characterisation {source}; run the char stage first")
    found = json.loads(source.read_text())
    runs = Characteriser(cell, corner, build)
    runs.restore(found)
    runs.folder = runs.folder / "offgrid"
    spots = points(found["index_1"], found["index_2"])
    runs.simulate([(state, slew, load) for state in runs.states for slew, load in spots.values()])
    by_group = {(group["related_pin"], group["output"], group["timing_sense"]): group for group in found["groups"]}
    if set(by_group) != set(runs.groups):
        raise CavminError(f"{source}: its timing groups differ from the cell's arcs now")

    def states_of(group):
        return runs.groups[group["related_pin"], group["output"], group["timing_sense"]]

    def pin_states(pin):
        return [state for state in runs.states if state.pin == pin]

    return compare(found, runs.results, states_of, pin_states)


def run(cells, corner, build):
    rows = [row for cell in cells for row in check(cell, corner, build)]
    frame = pd.DataFrame(rows, columns=COLUMNS)
    path = Path(build) / "check" / f"offgrid_{corner}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    frame.to_csv(path, index=False)
    return path


def worst(frame):
    """The row of each table (cell, arc, edge, kind) that takes the largest share of its bound."""
    if frame.empty:
        raise CavminError("the off-grid check has no rows")
    index = frame.groupby(["cell", "arc", "edge", "kind"])["share_of_bound"].idxmax()
    return frame.loc[index.values].reset_index(drop=True)
