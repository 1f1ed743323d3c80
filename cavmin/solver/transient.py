from dataclasses import dataclass

import numpy as np

from cavmin import CavminError, measure, tables
from cavmin.solver import dc, kernel

# newton iterations of one step before the step is cut
ITERATIONS = 20
# cuts of one step in a row, for newton or for truncation error, before the step is refused
CUTS = 12
# steps of one run, taken or refused, and the halvings of the shortest segment between breakpoints below which a step
# is refused
MAX_STEPS = 20_000
SMALLEST = 24
# truncation error bound on a node charge: a share of the node's capacitance times VDD, above a floor of 1 aC (1 mV on
# 1 fF), as the charge itself has no fixed zero
RELTOL = 1e-3
CHARGE_FLOOR = 1e-18
GROWTH = 2.0
SAFETY = 0.8
# a segment between breakpoints takes at least this many steps, and starts with a step this many times shorter
SEGMENT_STEPS = 20
FIRST_SHARE = 8
# a node may pass a rail by as much as the tables' forward body bias reaches
OVERSHOOT = 0.40
SETTLED = 0.01
# the largest move of a node in one step, as a share of VDD, so that a measured crossing falls between close points
MOVE = 0.01


class StepRefused(dc.NoConvergence):
    pass


@dataclass
class Waveforms:
    """Node voltages of a batch on its shared time grid, with the counts of the step control."""

    time: np.ndarray
    inputs: np.ndarray
    nodes: np.ndarray
    steps: int
    rejected: int
    cuts: int
    iterations: int

    def settled(self, final, vdd):
        """Per case, the first time from which the output stays within SETTLED of VDD of final, or nan."""
        near = np.abs(self.nodes[:, 0, :] - np.asarray(final)[:, None]) <= SETTLED * np.asarray(vdd)[:, None]
        away = np.where(~near, np.arange(len(self.time))[None, :], -1).max(axis=1) + 1
        return np.where(away < len(self.time), self.time[np.minimum(away, len(self.time) - 1)], np.nan)


def divided(times, values):
    """Divided difference of the highest order over the given times; values stacked along the first axis."""
    values = list(values)
    for order in range(1, len(times)):
        values = [(values[at + 1] - values[at]) / (times[at + order] - times[at]) for at in range(len(values) - 1)]
    return values[0]


@dataclass
class Step:
    """The unknowns at the end of one step with the masks of its cases, and the state at the solutions with a mask of
    those that lie off the tables."""

    unknown: np.ndarray
    converged: np.ndarray
    pinned: np.ndarray
    taken: int
    charge: np.ndarray
    capacitance: np.ndarray
    current: np.ndarray
    outside: np.ndarray


class Cell(dc.Cell):
    """The DC cell with the table charges of its transistors and a load capacitor on its output."""

    with_charges = True

    def charges(self, vdd, inputs, unknown, shifts, loads, strict=True):
        """Charge at each unknown node and its Jacobian against the unknowns."""
        voltage = self.voltages(vdd, inputs, unknown)
        cases = len(vdd)
        charge = np.zeros((cases, self.nodes))
        jacobian = np.zeros((cases, self.nodes, self.nodes))
        for group in self.groups:
            sign = group.polarity
            forward, *bias = self.biases(group, voltage, shifts)
            values, slopes = group.table.total_charges(*bias, derivatives=True, strict=strict)

            # slopes of the table's Qg, Q_high, Q_low and Qb against the four terminals, the low one taking the rest
            terminal = []
            for kind in range(4):
                by_gate, by_high, by_body = slopes[kind]
                by_low = -(by_gate + by_high + by_body)
                terminal.append({"drain": np.where(forward, by_high, by_low), "gate": by_gate,
                                 "source": np.where(forward, by_low, by_high), "body": by_body})
            owned = {
                "gate": (values[0], terminal[0]),
                "drain": (np.where(forward, values[1], values[2]),
                          {name: np.where(forward, terminal[1][name], terminal[2][name]) for name in terminal[1]}),
                "source": (np.where(forward, values[2], values[1]),
                           {name: np.where(forward, terminal[2][name], terminal[1][name]) for name in terminal[1]}),
                "body": (values[3], terminal[3]),
            }
            # the table holds a PMOS's charges with the signs of an NMOS, and the mirrored voltages cancel that sign
            # in the slopes
            for name, (value, by) in owned.items():
                rows = getattr(group, name)
                for member, row in enumerate(rows):
                    charge[:, row] += sign * value[:, member]
                    for other, slope in by.items():
                        jacobian[:, row, getattr(group, other)[member]] += slope[:, member]
        output = self.known
        charge[:, output] += loads * voltage[:, output]
        jacobian[:, output, output] += loads
        return charge[:, self.known:], jacobian[:, self.known:, self.known:]

    def _stepped(self, vdd, inputs, guess, shifts, loads, charge, current, step, theta, iterations):
        vdd, inputs, guess, shifts, loads, charge, current = (np.ascontiguousarray(value, float) for value in
                                                              (vdd, inputs, guess, shifts, loads, charge, current))
        cases, count = len(vdd), len(self.unknown)

        # the kernel reads its arrays unchecked, so a wrong shape is refused here
        shapes = {"supplies": (vdd, (cases,)), "inputs": (inputs, (cases, len(self.inputs))),
                  "unknowns": (guess, (cases, count)), "shifts": (shifts, (cases, len(self.names))),
                  "loads": (loads, (cases,)), "charges": (charge, (cases, count)), "currents": (current, (cases, count))}
        for name, (value, shape) in shapes.items():
            if value.shape != shape:
                raise CavminError(f"{self.short}: {name} need shape {shape}, not {value.shape}")
        unknown, found, flowing = (np.empty((cases, count)) for _ in range(3))
        capacitance = np.empty((cases, count, count))
        converged, pinned, outside = (np.zeros(cases, bool) for _ in range(3))
        taken = np.zeros(cases, np.int64)
        kernel.step_of(self.packed, self.netlist, vdd, inputs, guess, shifts, loads, charge, current, float(step), float(theta),
                       iterations, dc.STEP_LIMIT, dc.TOLERANCE, OVERSHOOT, tables.EDGE, unknown, converged, pinned, taken,
                       found, capacitance, flowing, outside, np.empty(self.nodes), np.empty(4), np.empty((4, 3)),
                       np.empty(count), np.empty((count, count)), np.empty(count), np.empty((count, count)),
                       np.empty(count))
        return Step(unknown, converged & ~pinned, pinned, int(taken.max()), found, capacitance, flowing, outside)

    def compiled_charges(self, vdd, inputs, unknown, shifts, loads):
        """Cell.charges from the compiled kernel, loose as the Newton iterates take it."""
        empty = np.zeros(np.shape(unknown))
        found = self._stepped(vdd, inputs, unknown, shifts, loads, empty, empty, 0.0, 1.0, 0)
        return found.charge, found.capacitance

    def _strict(self, vdd, inputs, unknown, shifts, loads, outside, moment=None):
        """Raises, naming the case, the transistor and the edge, where the kernel found a case off the tables."""
        if outside.any():
            if not np.all(np.isfinite(unknown)):
                case = int(np.flatnonzero(~np.isfinite(unknown).all(axis=1))[0])
                raise tables.OffTable(f"{self.short}: case {case} lies off the tables at node voltages "
                                      f"{unknown[case].round(6).tolist()}", case)
            found = self.off_tables(vdd, inputs, unknown, shifts)
            if found is None:
                case = int(np.flatnonzero(outside)[0])
                raise CavminError(f"{self.short}: the kernel puts case {case} off the tables, where the strict lookups find "
                                  f"it on them, at node voltages {unknown[case].round(6).tolist()}")
            if moment is not None:
                found.args = (f"{found.args[0]}, at {moment:.6g} s",)
            raise found

    def state(self, vdd, inputs, unknown, shifts, loads):
        """Node charges, their Jacobians and the currents of every case at the given unknowns; raises where a bias
        lies off the tables."""
        empty = np.zeros(np.shape(unknown))
        found = self._stepped(vdd, inputs, unknown, shifts, loads, empty, empty, 0.0, 1.0, 0)
        self._strict(vdd, inputs, unknown, shifts, loads, found.outside)
        return found.charge, found.capacitance, found.current

    def _newton(self, vdd, inputs, guess, shifts, loads, charge, current, step, theta):
        """One step of every case in the compiled kernel, with the state at the solutions for the step control."""
        return self._stepped(vdd, inputs, guess, shifts, loads, charge, current, step, theta, ITERATIONS)

    def run(self, vdd, shifts, loads, corners, levels, stop=None, final=None, start=None, name=""):
        """Node voltages of a batch of cases on one time grid from t = 0.

        The inputs are straight between corners (shape (corners,)) at levels (cases, inputs, corners) and hold their
        end levels outside them. Every corner is a breakpoint. The run starts from the operating point at t = 0, or
        from the unknowns given as start, and ends at stop, or, where final holds each case's settled output, at the
        first time after the last corner at which every output lies within SETTLED of VDD of it."""
        vdd, shifts, loads = (np.ascontiguousarray(value, float) for value in (vdd, shifts, loads))
        corners, levels = np.asarray(corners, float), np.asarray(levels, float)
        cases = len(vdd)
        checks = [(vdd.ndim == 1 and cases > 0, "supplies must be a list of at least one value"),
                  (shifts.shape == (cases, len(self.names)), f"shifts need shape ({cases}, {len(self.names)})"),
                  (loads.shape == (cases,), f"loads need shape ({cases},)"),
                  (corners.ndim == 1 and len(corners) > 0 and np.all(np.diff(corners) > 0) and corners[0] >= 0,
                   "corners must rise from t = 0 or later"),
                  (levels.shape == (cases, len(self.inputs), len(corners)),
                   f"levels need shape ({cases}, {len(self.inputs)}, {len(corners)})"),
                  (stop is not None or final is not None, "a run needs a stop time or the settled outputs"),
                  (stop is not None or (len(corners) > 0 and corners[-1] > 0), "a run without a stop time needs a corner after t = 0")]
        for passed, text in checks:
            if not passed:
                raise CavminError(f"{self.short}: {text}")
        values = [vdd, shifts, loads, corners, levels] + [np.asarray(item, float) for item in (stop, final, start) if item is not None]
        if not all(np.all(np.isfinite(value)) for value in values) or np.any(vdd <= 0) or np.any(loads < 0):
            raise CavminError(f"{self.short}: supplies must be positive, loads at least zero and every value finite")
        if stop is not None and stop <= corners[-1]:
            raise CavminError(f"{self.short}: stop {stop:.6g} s does not lie after the last corner {corners[-1]:.6g} s")
        final = None if final is None else np.asarray(final, float)

        def drive(moment):
            at = np.clip(np.searchsorted(corners, moment, side="right") - 1, 0, max(len(corners) - 2, 0))
            if len(corners) == 1 or moment <= corners[0]:
                return levels[:, :, 0]
            if moment >= corners[-1]:
                return levels[:, :, -1]
            share = (moment - corners[at]) / (corners[at + 1] - corners[at])
            return levels[:, :, at] + share * (levels[:, :, at + 1] - levels[:, :, at])

        unknown = (self.solve(vdd, drive(0.0), 0.5 * np.repeat(vdd[:, None], len(self.unknown), axis=1), shifts)
                   if start is None else np.array(start, float))
        if unknown.shape != (cases, len(self.unknown)):
            raise CavminError(f"{self.short}: a start needs shape ({cases}, {len(self.unknown)})")
        charge, _, current = self.state(vdd, drive(0.0), unknown, shifts, loads)

        breaks = sorted({float(corner) for corner in corners if corner > 0} | ({float(stop)} if stop is not None else set()))
        least = float(np.diff([0.0] + breaks).min()) * 2.0 ** -SMALLEST
        times, inputs, nodes = [0.0], [drive(0.0)], [unknown]
        history = [(0.0, charge)]
        previous = None
        upcoming = breaks[0]
        largest = upcoming / SEGMENT_STEPS
        step = largest / FIRST_SHARE
        counts = {"steps": 0, "rejected": 0, "cuts": 0, "iterations": 0}
        while True:
            moment = times[-1]
            cuts = 0
            while True:
                counts["steps"] += 1
                if counts["steps"] > MAX_STEPS:
                    raise StepRefused(f"{self.short}{name}: more than {MAX_STEPS} steps by {moment:.6g} s")
                if upcoming is not None:
                    step = min(step, largest)
                    if upcoming - moment <= step * (1 + 1e-9):
                        step = upcoming - moment
                    elif upcoming - moment < 1.5 * step:
                        step = (upcoming - moment) / 2
                ahead = upcoming if upcoming is not None and step == upcoming - moment else moment + step
                theta = 1.0 if len(history) < 2 else 0.5
                estimated = False
                guess = unknown if previous is None else unknown + (unknown - previous[1]) * step / (moment - previous[0])
                there = drive(ahead)
                result = self._newton(vdd, there, guess, shifts, loads, charge, current, step, theta)
                solved, converged = result.unknown, result.converged
                counts["iterations"] += result.taken
                if result.pinned.any():
                    reason = (f"a node is held {OVERSHOOT:g} V past a rail, the reach of the tables' forward body bias "
                              f"(case {int(np.flatnonzero(result.pinned)[0])})")
                elif not converged.all():
                    reason = f"newton did not converge in {ITERATIONS} iterations (case {int(np.flatnonzero(~converged)[0])})"
                else:
                    self._strict(vdd, there, solved, shifts, loads, result.outside, ahead)
                    found, capacitance, flowing = result.charge, result.capacitance, result.current
                    ratio = 0.0
                    estimated = theta == 0.5 and len(history) >= 3
                    if estimated:
                        points = history[-3:] + [(ahead, found)]
                        error = step ** 3 * np.abs(divided([time for time, _ in points], [value for _, value in points])) / 2
                        bound = RELTOL * np.diagonal(capacitance, axis1=1, axis2=2) * vdd[:, None] + CHARGE_FLOOR
                        ratio = float((error / bound).max())
                    moves = np.abs(solved - unknown).max(axis=1) / (MOVE * vdd)
                    move = float(moves.max())
                    if ratio <= 1 and move <= 1:
                        break
                    counts["rejected"] += 1
                    if ratio > 1:
                        worst = int(np.unravel_index(np.argmax(error / bound), error.shape)[0])
                        reason = f"the truncation error is {ratio:.3g} times its bound (case {worst})"
                    else:
                        reason = f"a node moves {move * MOVE:.3g} of VDD in one step (case {int(np.argmax(moves))})"
                cuts += 1
                counts["cuts"] += 1
                if cuts > CUTS or step < least:
                    raise StepRefused(f"{self.short}{name}: the step from {moment:.6g} s was refused after {cuts} cuts, the "
                                      f"last to {step:.3g} s: {reason}")
                step *= 0.5 if not converged.all() else max(0.25, min(SAFETY * max(ratio, 1) ** (-1 / 3), SAFETY / max(move, 1)))

            previous = (moment, unknown)
            unknown, charge, current = solved, found, flowing
            times.append(ahead)
            inputs.append(there)
            nodes.append(unknown)
            history = (history + [(ahead, charge)])[-3:]
            # steps grow once the truncation error can be estimated, and never so far that a node would move more than
            # its share of the swing
            step *= min(GROWTH if estimated else 1.0, SAFETY * ratio ** (-1 / 3) if ratio > 0 else GROWTH,
                        SAFETY / move if move > 0 else GROWTH)
            if upcoming is not None and ahead == upcoming:
                history, previous = [(ahead, charge)], None
                later = [moment for moment in breaks if moment > ahead]
                if not later:
                    if stop is not None:
                        break
                    upcoming = None
                    step /= FIRST_SHARE
                else:
                    upcoming = later[0]
                    largest = (upcoming - ahead) / SEGMENT_STEPS
                    step = min(step, largest) / FIRST_SHARE
            if final is not None and ahead >= corners[-1] and np.all(np.abs(unknown[:, 0] - final) <= SETTLED * vdd):
                break
        time = np.array(times)
        return Waveforms(time, np.stack(inputs, axis=-1), np.stack(nodes, axis=-1), counts["steps"], counts["rejected"],
                         counts["cuts"], counts["iterations"])


def ramp(state, inputs, edge, slew, vdd, start, thresholds):
    """Corners and levels (cases, inputs, 2) of the switching input's straight ramp with the side inputs held."""
    (begin, before), (end, after) = measure.ramp_points(start, edge == "rise", slew, 0.0, 1.0, thresholds)
    vdd = np.asarray(vdd, float)
    levels = np.zeros((len(vdd), len(inputs), 2))
    held = dict(state.side)
    for at, pin in enumerate(inputs):
        share = (before, after) if pin == state.pin else (held[pin], held[pin])
        levels[:, at, :] = np.array(share, float)[None, :] * vdd[:, None]
    return np.array([begin, end]), levels
