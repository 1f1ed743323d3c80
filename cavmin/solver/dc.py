from dataclasses import dataclass

import numpy as np

from cavmin import CavminError, kit, tables
from cavmin.spice.transfer import checked_points, checked_state

ITERATIONS = 50
# the largest change of a node voltage in one Newton step
STEP_LIMIT = 0.1
TOLERANCE = 1e-9
# cases solved together, which holds a batch near half a gigabyte whatever the number of curves
BLOCK = 50_000
# gmin stepping from a conductance that swamps every channel down to none at all
GMIN_STEPS = tuple(10.0 ** -exponent for exponent in range(3, 19)) + (0.0,)


class NoConvergence(CavminError):
    pass


@dataclass(frozen=True)
class Group:
    """The transistors of one device kind, as node and shift columns."""

    table: object
    polarity: int
    columns: np.ndarray
    drain: np.ndarray
    gate: np.ndarray
    source: np.ndarray
    body: np.ndarray


class Cell:
    """Nodal equations of one cell on the device tables: supplies and inputs known, outputs and inner nets unknown."""

    def __init__(self, cell, device_tables):
        self.subcircuit = cell if isinstance(cell, kit.Subcircuit) else kit.read_cell(cell)
        self.short = kit.short_name(self.subcircuit.name)
        self.inputs = self.subcircuit.inputs
        self.outputs = self.subcircuit.outputs
        nets = sorted({net for device in self.subcircuit.devices for net in (device.drain, device.gate, device.source, device.body)})
        known = ["vdd", "ground"] + list(self.inputs)
        self.unknown = list(self.outputs) + [net for net in nets if net not in kit.SUPPLIES and net not in self.inputs
                                             and net not in self.outputs]
        index = {name: at for at, name in enumerate(known + self.unknown)}
        for net, level in kit.SUPPLIES.items():
            index[net] = index["vdd"] if level == "vdd" else index["ground"]
        self.known = len(known)
        self.nodes = len(known) + len(self.unknown)
        self.names = [device.name for device in self.subcircuit.devices]
        models = sorted({device.model for device in self.subcircuit.devices})
        if missing := [model for model in models if model not in device_tables]:
            raise CavminError(f"{self.short}: no device table for {', '.join(missing)}")
        self.groups = []
        for model in models:
            members = [(at, device) for at, device in enumerate(self.subcircuit.devices) if device.model == model]
            self.groups.append(Group(device_tables[model], kit.polarity(model), np.array([at for at, _ in members]),
                                     *(np.array([index[getattr(device, terminal)] for _, device in members])
                                       for terminal in ("drain", "gate", "source", "body"))))

    # node voltages

    def voltages(self, vdd, inputs, unknown):
        """All node voltages, shape (cases, nodes), from the supply, the inputs and the unknowns."""
        return np.concatenate([vdd[:, None], np.zeros((len(vdd), 1)), inputs, unknown], axis=1)

    @staticmethod
    def biases(group, voltage, shifts):
        """Whether each transistor of a group conducts from its drain, and its shifted V_GS, V_DS and V_BS from the
        lower of its channel ends, all with the signs of the NMOS."""
        drain, gate, source, body = (group.polarity * voltage[:, nodes] for nodes in (group.drain, group.gate, group.source, group.body))
        forward = drain >= source
        high, low = np.where(forward, drain, source), np.where(forward, source, drain)
        return forward, gate - low - shifts[:, group.columns], high - low, body - low

    def equations(self, vdd, inputs, unknown, shifts, conductance=0.0, strict=True):
        """Currents into the devices at each unknown node and their Jacobian, with a conductance to ground at each."""
        voltage = self.voltages(vdd, inputs, unknown)
        cases = len(vdd)
        residual = np.zeros((cases, self.nodes))
        jacobian = np.zeros((cases, self.nodes, self.nodes))
        for group in self.groups:
            sign = group.polarity
            forward, *bias = self.biases(group, voltage, shifts)
            current, by_gate, by_drain, by_body = group.table.current(*bias, strict=strict)
            body, drain, source = (sign * voltage[:, nodes] for nodes in (group.body, group.drain, group.source))
            by_source = -(by_gate + by_drain + by_body)
            direction = np.where(forward, 1.0, -1.0)
            junction, slope = group.table.junction(np.stack([body - drain, body - source]), strict)

            # channel current into the drain terminal, and its slopes against the real node voltages
            into_drain = sign * direction * current
            slopes = [(group.gate, by_gate), (group.body, by_body), (group.drain, np.where(forward, by_drain, by_source)),
                      (group.source, np.where(forward, by_source, by_drain))]
            terms = [(group.drain, into_drain, [(column, direction * value) for column, value in slopes]),
                     (group.source, -into_drain, [(column, -direction * value) for column, value in slopes]),
                     (group.drain, -sign * junction[0], [(group.drain, slope[0]), (group.body, -slope[0])]),
                     (group.source, -sign * junction[1], [(group.source, slope[1]), (group.body, -slope[1])]),
                     (group.body, sign * (junction[0] + junction[1]),
                      [(group.body, slope[0] + slope[1]), (group.drain, -slope[0]), (group.source, -slope[1])])]
            for rows, value, derivatives in terms:
                for member, row in enumerate(rows):
                    residual[:, row] += value[:, member]
                    for columns, derivative in derivatives:
                        jacobian[:, row, columns[member]] += derivative[:, member]
        count = len(self.unknown)
        residual = residual[:, self.known:] + conductance * unknown
        jacobian = jacobian[:, self.known:, self.known:] + conductance * np.eye(count)
        return residual, jacobian

    def newton(self, vdd, inputs, guess, shifts, conductance=0.0):
        """Newton iteration with step limiting; returns (unknowns, converged mask)."""
        unknown = np.clip(guess.copy(), 0.0, vdd[:, None])
        active = np.ones(len(vdd), bool)
        for _ in range(ITERATIONS):
            pick = np.flatnonzero(active)
            if not len(pick):
                break
            residual, jacobian = self.equations(vdd[pick], inputs[pick], unknown[pick], shifts[pick], conductance, strict=False)
            try:
                step = -np.linalg.solve(jacobian, residual[..., None])[..., 0]
            except np.linalg.LinAlgError:
                step = -np.stack([np.linalg.lstsq(matrix, vector, rcond=None)[0] for matrix, vector in zip(jacobian, residual)])
            largest = np.abs(step).max(axis=1)
            # each node is limited on its own, because one scale for all would let a node pinned at a rail and
            # pushing outward freeze every other node of the case
            unknown[pick] = np.clip(unknown[pick] + np.clip(step, -STEP_LIMIT, STEP_LIMIT), 0.0, vdd[pick, None])
            active[pick[largest < TOLERANCE]] = False
        return unknown, ~active

    def solve(self, vdd, inputs, guess, shifts):
        """Operating points of a batch: plain Newton from the guess, and gmin stepping for the cases it misses."""
        unknown, done = self.newton(vdd, inputs, guess, shifts)
        if not done.all():
            pick = np.flatnonzero(~done)
            stepped = guess[pick]
            for conductance in GMIN_STEPS:
                stepped, converged = self.newton(vdd[pick], inputs[pick], stepped, shifts[pick], conductance)
                if not converged.all():
                    case = pick[np.flatnonzero(~converged)[0]]
                    raise NoConvergence(f"{self.short}: no operating point within {ITERATIONS} iterations at gmin {conductance:g} S "
                                        f"(case {case}: VDD {vdd[case]:.6g} V, inputs {inputs[case].round(6).tolist()})")
            unknown[pick] = stepped
        # an iterate may stray off the tables, a solution may not
        self.equations(vdd, inputs, unknown, shifts)
        return unknown

    def transfer(self, state, vdd, shifts, points=401):
        """Output of one arc state against its input swept from 0 to VDD in equal steps; arrays (cases, points).

        Every point of every curve is solved from mid-supply in blocks of BLOCK points, because a static gate has
        exactly one operating point for each input and a large batch costs far less a case than a sweep from point
        to point."""
        vdd = np.asarray(vdd, float)
        shifts = np.asarray(shifts, float)
        if vdd.ndim != 1 or not len(vdd):
            raise CavminError(f"{self.short}: supplies must be a list of at least one value")
        if shifts.shape != (len(vdd), len(self.names)):
            raise CavminError(f"{self.short}: shifts need shape ({len(vdd)}, {len(self.names)}), not {shifts.shape}")
        state = checked_state(self.subcircuit, state)
        points = checked_points(points)
        if np.any(~np.isfinite(vdd)) or np.any(vdd <= 0) or np.any(~np.isfinite(shifts)):
            raise CavminError(f"{self.short}: supplies must be positive and shifts finite")
        levels = dict(state.side)
        fraction = np.linspace(0.0, 1.0, points)
        supply = np.repeat(vdd, points)
        inputs = np.array([levels.get(pin, 0) for pin in self.inputs], float)[None, :] * supply[:, None]
        inputs[:, self.inputs.index(state.pin)] = np.tile(fraction, len(vdd)) * supply
        guess = np.full((len(supply), len(self.unknown)), 0.5) * supply[:, None]
        shifts = np.repeat(shifts, points, axis=0)
        column = self.unknown.index(state.output)
        outputs = np.empty(len(supply))
        for start in range(0, len(supply), BLOCK):
            part = slice(start, start + BLOCK)
            outputs[part] = self.solve(supply[part], inputs[part], guess[part], shifts[part])[:, column]
        outputs = outputs.reshape(len(vdd), points)
        return fraction[None, :] * vdd[:, None], outputs


def load_tables(process, temp, build):
    return {device: tables.load(device, process, temp, build) for device in kit.DEVICES}
