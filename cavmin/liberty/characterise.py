import json
from dataclasses import asdict
from pathlib import Path

import numpy as np

from cavmin import CavminError, kit, measure, source_commit
from cavmin.arcs import cell_states, timing_groups
from cavmin.liberty.interpolate import bilinear, error, within
from cavmin.spice import runner

POINTS_PER_RUN = 24
MAX_TIME_POINTS = 100_000
MAX_WIDENINGS = 4
SETTLED = 0.01
RAMP_STEPS = 20
EDGES = ("rise", "fall")
BOUND = (5.0, 2.0)
# refinement target, tighter than the bound to leave room for a fresh simulation with other tolerances
TARGET = (3.0, 1.5)
ROUNDS = 2
NTV_POINTS = 7
NTV_MARGIN = 1.25


def geometric(low, high, count):
    return [float(f"{value:.4g}") for value in np.geomspace(low, high, count)]


def midpoints(index):
    return [float(f"{(a + b) / 2:.6g}") for a, b in zip(index[:-1], index[1:])]


def key(value):
    return float(f"{value:.6g}")


class Characteriser:
    """Transient runs of one cell at one corner, cached by arc state, slew and load."""

    def __init__(self, cell, corner, build):
        self.name = kit.full_name(cell)
        self.short = kit.short_name(cell)
        self.corner = kit.corner(corner) if isinstance(corner, str) else corner
        self.build = Path(build)
        self.header = kit.read_header()
        self.thresholds = measure.Thresholds.from_header(self.header)
        self.subcircuit = kit.read_cell(self.short)
        self.models, self.model_hash = kit.model_deck(self.corner.process, self.build / "models")
        self.netlist = kit.write_netlist(self.subcircuit, self.build / "netlists")
        self.states = cell_states(kit.FUNCTIONS[self.short], self.subcircuit.inputs)
        self.groups = timing_groups(self.states)
        self.results, self.windows, self.paces, self.batch, self.widened = {}, {}, {}, 0, 0
        self.folder = self.build / "runs" / self.corner.name / self.short

    def restore(self, found):
        """Takes the settling windows of an earlier characterisation of the same cell and corner."""
        if found["cell"] != self.name or found["corner"]["name"] != self.corner.name:
            raise CavminError(f"results of {found['cell']} at {found['corner']['name']} do not belong to {self.name} at {self.corner.name}")
        if found["model_hash"] != self.model_hash:
            raise CavminError(f"{self.name} at {self.corner.name} was characterised with another model deck; characterise again")
        for name in ("paces", "windows"):
            setattr(self, name, {(float(load), edge): value for load, edge, value in found[name]})

    # decks

    def schedule(self, slew, edge, window):
        """Start and end of the input ramp and the end of the run, for an input edge."""
        start = 0.02 * window
        ramp = measure.ramp_points(0, edge == "rise", slew, 0, 1, self.thresholds)[1][0]
        return start, start + ramp, start + ramp + window

    def deck(self, state, points):
        """Two transients a point, one for each input edge, each from its own operating point."""
        vdd = self.corner.vdd
        lines = []
        for at, (slew, load) in enumerate(points):
            lines.append(f"alter cload = {load:.9g}")
            for edge in EDGES:
                window = self.window(load, edge)
                start, end, stop = self.schedule(slew, edge, window)
                low, high = (0, vdd) if edge == "rise" else (vdd, 0)
                step = max(self.pace(load, edge), (end - start) / 2) / 100
                if stop / step > MAX_TIME_POINTS / 2:
                    raise CavminError(f"{self.name}: a transient of {stop:.4g} s in steps of {step:.4g} s would pass "
                                      f"{MAX_TIME_POINTS // 2} time points")
                # the ramp is cut into equal steps so that each corner forces a time point, and the input charge
                # is integrated over the ramp however long the step is elsewhere
                ramp = " ".join(f"{start + (end - start) * k / RAMP_STEPS:.9g} {low + (high - low) * k / RAMP_STEPS:.9g}"
                                for k in range(1, RAMP_STEPS + 1))
                lines += [f"alter @vin[pwl] = [ 0 {low:g} {start:.9g} {low:g} {ramp} ]",
                          f"tran {step:.6g} {stop:.9g} 0 {step:.6g}",
                          f"wrdata p{at}{edge}.txt v({state.pin}) v({state.output}) i(vin)",
                          "destroy all"]
        supplies = "\n".join(f"v{port.lower()} {port} 0 {self.corner.supply(port):g}" for port in kit.SUPPLIES)
        sides = "\n".join(f"vside_{pin.lower()} {pin} 0 {vdd * level:g}" for pin, level in state.side)
        return runner.fill(runner.template("transient.sp"), cell=self.name, pin=state.pin, side=state.side_text,
                           corner=self.corner.name, count=len(points), models=self.models.resolve(),
                           netlist=self.netlist.resolve(), gmin=f"{kit.GMIN:g}", temp=f"{self.corner.temp:g}",
                           supplies=supplies, sides=sides, ports=" ".join(self.subcircuit.ports),
                           output=state.output, points="\n".join(lines))

    # measurement

    def read(self, folder, at, state, slew, load, edge):
        """(delay, slew, charge over swing) of one input edge, or None where the output has not settled."""
        path = Path(folder) / f"p{at}{edge}.txt"
        time, volts_in, volts_out, current = runner.waveform(path, 3)
        if len(time) > MAX_TIME_POINTS:
            raise CavminError(f"{path}: {len(time)} time points, more than {MAX_TIME_POINTS}")
        vdd, rising = self.corner.vdd, edge == "rise"
        output_rises = rising == (state.sense == "positive_unate")
        if abs(volts_out[-1] - (vdd if output_rises else 0.0)) > SETTLED * vdd:
            return None
        delay, slew_out = measure.edge(time, volts_in, volts_out, rising, output_rises, 0, vdd, self.thresholds)
        if slew_out <= 0:
            raise CavminError(f"{path}: a slew that is not positive")
        return delay, slew_out, abs(measure.charge(time, -current, 0, time[-1])) / vdd

    def simulate(self, wanted):
        """Runs every (state, slew, load) not yet known, widening the window where an output has not settled."""
        todo = [item for item in dict.fromkeys(wanted) if item not in self.results]
        for widening in range(MAX_WIDENINGS + 1):
            if not todo:
                return
            runs, plans = [], []
            for state in self.states:
                mine = [(slew, load) for item_state, slew, load in todo if item_state == state]
                for start in range(0, len(mine), POINTS_PER_RUN):
                    chunk = mine[start:start + POINTS_PER_RUN]
                    self.batch += 1
                    folder = self.folder / f"b{self.batch:04d}"
                    files = tuple(f"p{at}{edge}.txt" for at in range(len(chunk)) for edge in EDGES)
                    runs.append(runner.Run(folder, self.deck(state, chunk), files))
                    plans.append((folder, state, chunk))
            runner.run_all(runs)
            unsettled, widen = [], set()
            for folder, state, chunk in plans:
                for at, (slew, load) in enumerate(chunk):
                    found = {edge: self.read(folder, at, state, slew, load, edge) for edge in EDGES}
                    late = [edge for edge in EDGES if found[edge] is None]
                    widen.update((self.known(load, edge), edge) for edge in late)
                    if late:
                        unsettled.append((state, slew, load))
                        continue
                    positive = state.sense == "positive_unate"
                    by_output = {"rise": found["rise" if positive else "fall"], "fall": found["fall" if positive else "rise"]}
                    self.results[state, slew, load] = {edge: by_output[edge][:2] for edge in EDGES} | {
                        "cap_rise": found["rise"][2], "cap_fall": found["fall"][2]}
            for item in widen:
                self.windows[item] *= 2
            todo = list(dict.fromkeys(unsettled))
            self.widened += len(todo)
        raise CavminError(f"{self.name} at {self.corner.name}: outputs still unsettled after {MAX_WIDENINGS} widenings, "
                          f"for example {todo[0][0].pin} with {todo[0][0].side_text} at slew {todo[0][1]:.4g} s, load {todo[0][2]:.4g} F")

    def known(self, load, edge):
        """The load itself or the next heavier load that the first pass ran."""
        heavier = [known for known, which in self.windows if known >= load and which == edge]
        if not heavier:
            raise CavminError(f"no settling window for load {load:.4g} F; the first pass sets it")
        return min(heavier)

    def pace(self, load, edge):
        """Delay plus slew of an input edge at the fastest input, from the first pass; the corner's window before it."""
        return self.paces.get((self.known(load, edge), edge), self.corner.window / 6)

    def window(self, load, edge):
        return self.windows[self.known(load, edge), edge]

    # grid

    def first_pass(self, loads, slew):
        """Settling windows per load and input edge from the fastest input, and the range of output slews.

        The time step follows the window, so the pass runs twice: once in the corner's long window for a rough
        settling time, then again in windows cut to fit, whose results are kept."""
        for load in loads:
            for edge in EDGES:
                self.windows[load, edge] = self.corner.window
        for rough in (True, False):
            self.simulate([(state, slew, load) for state in self.states for load in loads])
            slews = []
            for load in loads:
                found = [self.results[state, slew, load] for state in self.states]
                if rough:
                    for state in self.states:
                        del self.results[state, slew, load]
                for edge in EDGES:
                    positive = [state.sense == "positive_unate" for state in self.states]
                    output = [edge if same else ("fall" if edge == "rise" else "rise") for same in positive]
                    self.paces[load, edge] = max(abs(item[out][0]) + item[out][1] for item, out in zip(found, output))
                    self.windows[load, edge] = 6 * self.paces[load, edge]
                slews += [item[edge][1] for item in found for edge in EDGES]
        return min(slews), max(slews)

    def grid(self):
        unit_time, unit_load = self.header["time_unit_si"], self.header["capacitive_load_unit_si"]
        if self.corner.kit_liberty:
            slews, loads = kit.kit_index(self.short, self.corner.kit_liberty)
            slews, loads = [key(value * unit_time) for value in slews], [key(value * unit_load) for value in loads]
            self.first_pass(loads, slews[0])
            return slews, loads
        _, loads = kit.kit_index(self.short, kit.HEADER_CORNER)
        loads = [key(value * unit_load) for value in loads]
        fastest, slowest = self.first_pass(loads, key(0.01 * unit_time))
        return geometric(fastest / NTV_MARGIN, slowest * NTV_MARGIN, NTV_POINTS), loads

    # tables

    def value(self, states, edge, kind, slew, load):
        """The slowest side state's delay, or its slew."""
        worst = max(states, key=lambda state: self.results[state, slew, load][edge][0])
        return self.results[worst, slew, load][edge][0 if kind == "delay" else 1]

    def table(self, states, edge, kind, slews, loads):
        return np.array([[self.value(states, edge, kind, slew, load) for load in loads] for slew in slews])

    def checks(self, slews, loads, points, bound):
        """[(group, edge, kind, slew, load, table, measured)] of points whose table value misses bound."""
        missed = []
        for (pin, output, sense), states in self.groups.items():
            for edge in EDGES:
                for kind in ("delay", "slew"):
                    values = self.table(states, edge, kind, slews, loads)
                    for slew, load in points:
                        stated = bilinear(slews, loads, values, slew, load)
                        measured = self.value(states, edge, kind, slew, load)
                        if not within(stated, measured, *bound):
                            missed.append(((pin, output, sense), edge, kind, slew, load, stated, measured))
        return missed

    def refine(self, slews, loads):
        """Adds index points where a midpoint misses the target; returns the grid and the misses of the bound left."""
        self.simulate([(state, slew, load) for state in self.states for slew in slews for load in loads])
        worst = []
        for round_ in range(ROUNDS + 1):
            middle_slews, middle_loads = midpoints(slews), midpoints(loads)
            self.simulate([(state, slew, load) for state in self.states
                           for slew in sorted(slews + middle_slews) for load in sorted(loads + middle_loads)])
            along_slew = [(slew, load) for slew in middle_slews for load in loads]
            along_load = [(slew, load) for slew in slews for load in middle_loads]
            centres = [(slew, load) for slew in middle_slews for load in middle_loads]
            missed = self.checks(slews, loads, along_slew + along_load + centres, TARGET)
            if not missed or round_ == ROUNDS:
                worst = self.checks(slews, loads, along_slew + along_load + centres, BOUND)
                return slews, loads, worst, self.midpoint_error(slews, loads, along_slew + along_load + centres)
            new_slews = {miss[3] for miss in missed if miss[3] in middle_slews and miss[4] in loads}
            new_loads = {miss[4] for miss in missed if miss[4] in middle_loads and miss[3] in slews}
            grown_slews, grown_loads = sorted(set(slews) | new_slews), sorted(set(loads) | new_loads)
            for miss in self.checks(grown_slews, grown_loads, [point for point in centres
                                                             if point[0] not in grown_slews or point[1] not in grown_loads], TARGET):
                new_slews.add(miss[3])
                new_loads.add(miss[4])
            slews, loads = sorted(set(slews) | new_slews), sorted(set(loads) | new_loads)
        raise AssertionError("unreachable")

    def midpoint_error(self, slews, loads, points):
        """Per group, edge and kind, (percent, picoseconds, share of the bound) of the midpoint that takes most of it."""
        found = {}
        for (pin, output, sense), states in self.groups.items():
            for edge in EDGES:
                for kind in ("delay", "slew"):
                    values = self.table(states, edge, kind, slews, loads)
                    rows = []
                    for point in points:
                        stated, measured = bilinear(slews, loads, values, *point), self.value(states, edge, kind, *point)
                        share = abs(stated - measured) / max(BOUND[0] / 100 * abs(measured), BOUND[1] * 1e-12)
                        rows.append((*error(stated, measured), share))
                    found[f"{pin}->{output} {sense} {edge} {kind}"] = max(rows, key=lambda row: row[2])
        return found

    def run(self):
        slews, loads = self.grid()
        slews, loads, missed, worst = self.refine(slews, loads)
        capacitance = {}
        for pin in self.subcircuit.inputs:
            mine = [state for state in self.states if state.pin == pin]
            first = [self.results[state, slews[0], loads[0]] for state in mine]
            capacitance[pin] = {"rise_capacitance": max(item["cap_rise"] for item in first),
                                "fall_capacitance": max(item["cap_fall"] for item in first)}
        groups, produced = [], []
        for (pin, output, sense), states in self.groups.items():
            tables = {f"cell_{edge}": self.table(states, edge, "delay", slews, loads).tolist() for edge in EDGES}
            tables |= {f"{edge}_transition": self.table(states, edge, "slew", slews, loads).tolist() for edge in EDGES}
            produced += [value for edge in EDGES for line in tables[f"{edge}_transition"] for value in line]
            groups.append({"related_pin": pin, "output": output, "timing_sense": sense,
                           "side_states": [state.side_text for state in states], "tables": tables})
        if not self.corner.kit_liberty and not slews[0] <= min(produced) <= max(produced) <= slews[-1]:
            raise CavminError(f"{self.name} at {self.corner.name}: output slews of {min(produced):.4g} to {max(produced):.4g} s "
                              f"leave the slew index of {slews[0]:.4g} to {slews[-1]:.4g} s")
        return {
            "cell": self.name, "corner": asdict(self.corner), "model_hash": self.model_hash, "commit": source_commit(),
            "area": kit.cell_area(self.short), "inputs": list(self.subcircuit.inputs),
            "functions": kit.FUNCTIONS[self.short], "index_1": slews, "index_2": loads,
            "capacitance": capacitance, "groups": groups, "output_slews": [min(produced), max(produced)],
            "midpoint_worst": {name: list(pair) for name, pair in worst.items()},
            "midpoint_misses": [{"arc": f"{group[0]}->{group[1]} {group[2]} {edge} {kind}", "slew": slew, "load": load,
                                 "table": stated, "ngspice": measured}
                                for group, edge, kind, slew, load, stated, measured in missed],
            "points": len(self.results), "widened": self.widened,
            "paces": [[load, edge, value] for (load, edge), value in self.paces.items()],
            "windows": [[load, edge, value] for (load, edge), value in self.windows.items()],
        }


def characterise(cell, corner, build):
    """Writes build/char/CORNER/CELL.json; nothing is written when a run fails."""
    found = Characteriser(cell, corner, build).run()
    path = Path(build) / "char" / found["corner"]["name"] / f"{kit.short_name(cell)}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(found, indent=1))
    return path


def first_pass_index(cell, corner, build):
    """Writes build/index/CORNER/CELL.json, the index of the first pass before any refinement, for a cell whose tables
    are not characterised yet."""
    found = Characteriser(cell, corner, build)
    slews, loads = found.grid()
    path = Path(build) / "index" / found.corner.name / f"{found.short}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": found.name, "corner": asdict(found.corner), "model_hash": found.model_hash,
                                "commit": source_commit(), "index_1": slews, "index_2": loads}, indent=1))
    return path
