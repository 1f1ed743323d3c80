import functools
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cavmin import CavminError, kit, tables
from cavmin.solver import kernel
from cavmin.spice.transfer import checked_points, checked_state

ITERATIONS = 50
# the largest change of a node voltage in one Newton step
STEP_LIMIT = 0.1
TOLERANCE = 1e-9
# a curve's points are solved one after another from the points before, and every tenth from mid-supply again
RESTART = 10
# gmin stepping from a conductance that swamps every channel down to none at all
GMIN_STEPS = tuple(10.0 ** -exponent for exponent in range(3, 19)) + (0.0,)
# the extremes of a transistor's biases over a run, each against the edge of the tables that it approaches
REACH = ("least_vgs", "greatest_vgs", "greatest_vds", "least_vbs", "greatest_vbs", "greatest_vdb")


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

    with_charges = False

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
        self.packed = packed(tuple(device_tables[model] for model in models), self.with_charges)
        devices = self.subcircuit.devices
        unknown = np.full(self.nodes, -1)
        unknown[self.known:] = np.arange(len(self.unknown))
        self.netlist = kernel.Netlist(np.array([models.index(device.model) for device in devices]),
                                      np.array([float(kit.polarity(device.model)) for device in devices]),
                                      *(np.array([index[getattr(device, terminal)] for device in devices])
                                        for terminal in ("drain", "gate", "source", "body")), unknown, self.known)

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

    def newton(self, vdd, inputs, guess, shifts, conductance=0.0, curve=0):
        """Newton iteration with step limiting in the compiled kernel; returns (unknowns, converged mask, iterations
        taken by each case).

        With curve > 0 the cases are curves of that many points in order, each point started on the straight line
        through the two points before and every RESTART-th point from its guess. A singular Jacobian stops a case
        unconverged, so that gmin stepping takes it."""
        vdd, inputs, guess, shifts = (np.ascontiguousarray(value, float) for value in (vdd, inputs, guess, shifts))
        unknown = np.empty_like(guess)
        converged = np.zeros(len(vdd), bool)
        taken = np.zeros(len(vdd), np.int64)
        count = len(self.unknown)
        kernel.newton(self.packed, self.netlist, vdd, inputs, guess, shifts, float(conductance), ITERATIONS, STEP_LIMIT,
                      TOLERANCE, curve, RESTART, unknown, converged, taken, np.empty(self.nodes), np.empty(count),
                      np.empty((count, count)), np.empty(count))
        return unknown, converged, taken

    def solve(self, vdd, inputs, guess, shifts, curve=0):
        """Operating points of a batch: plain Newton from the guess, and gmin stepping for the cases it misses."""
        unknown, done, _ = self.newton(vdd, inputs, guess, shifts, curve=curve)
        if not done.all():
            pick = np.flatnonzero(~done)
            stepped = guess[pick]
            for conductance in GMIN_STEPS:
                stepped, converged, _ = self.newton(vdd[pick], inputs[pick], stepped, shifts[pick], conductance)
                if not converged.all():
                    case = pick[np.flatnonzero(~converged)[0]]
                    raise NoConvergence(f"{self.short}: no operating point within {ITERATIONS} iterations at gmin {conductance:g} S "
                                        f"(case {case}: VDD {vdd[case]:.6g} V, inputs {inputs[case].round(6).tolist()})")
            unknown[pick] = stepped
        self.on_tables(vdd, inputs, unknown, shifts)
        return unknown

    def on_tables(self, vdd, inputs, unknown, shifts):
        """Raises where a bias of a solution lies off the tables; an iterate may stray off them, a solution may not."""
        if not np.all(np.isfinite(unknown)):
            case = int(np.flatnonzero(~np.isfinite(unknown).all(axis=1))[0])
            raise NoConvergence(f"{self.short}: a solution that is not a number (case {case}: VDD {vdd[case]:.6g} V)")
        if found := self.off_tables(vdd, inputs, unknown, shifts):
            raise found

    def off_tables(self, vdd, inputs, unknown, shifts):
        """An OffTable for the first case whose solution puts a transistor past an edge of its table, naming the
        transistor, its terminals and the edge, or None where every case lies on the tables.

        The axes are those of the strict lookups: V_GS, V_DS and V_BS of the channel, the junction currents against
        body to drain and body to source, and the junction charges against drain and source to body."""
        voltage = self.voltages(vdd, inputs, unknown)
        found = []
        for group in self.groups:
            table = group.table
            _, vgs, vds, vbs = self.biases(group, voltage, shifts)
            body, drain, source = (group.polarity * voltage[:, nodes] for nodes in (group.body, group.drain, group.source))
            onto_vds, onto_vbs = np.clip(vds, table.vds[0], table.vds[-1]), np.clip(vbs, table.vbs[0], table.vbs[-1])
            junction = table.extrinsic.get("junction_v") if table.extrinsic else None
            axes = [("V_GS", vgs, table.vgs), ("V_DS", vds, table.vds), ("V_BS", vbs, table.vbs),
                    ("V_BD of the junction current", body - drain, table.vj),
                    ("V_BS of the junction current", body - source, table.vj)]
            if self.with_charges and junction is not None:
                axes += [("V_DB of the junction charge", onto_vds - onto_vbs, junction),
                         ("V_SB of the junction charge", -onto_vbs, junction)]
            for order, (name, value, grid) in enumerate(axes):
                outside = (value < grid[0] - tables.EDGE) | (value > grid[-1] + tables.EDGE)
                for case, member in zip(*np.nonzero(outside)):
                    found.append((case, group.columns[member], order, member, name, value[case, member],
                                  grid[0] if value[case, member] < grid[0] else grid[-1], group))
        if not found:
            return None
        case, column, _, member, name, value, edge, group = min(found, key=lambda item: item[:3])
        vgs, vds, vbs = (item[case, member] for item in self.biases(group, voltage, shifts)[1:])
        device = self.subcircuit.devices[column]
        drain, gate, source, body = (f"{terminal} {getattr(device, terminal)} {voltage[case, getattr(group, terminal)[member]]:+.4f} V"
                                     for terminal in ("drain", "gate", "source", "body"))
        side = "lower" if value < edge else "upper"
        return tables.OffTable(
            f"{self.short}: {device.name} ({device.model}) passes the {side} edge of its table's {name} axis, "
            f"{value:+.4f} V against {edge:+.2f} V, at VDD {vdd[case]:.4g} V (case {case}); {drain}, {gate}, {source} and "
            f"{body}, shift {shifts[case, column] * 1e3:+.2f} mV; in the table's frame V_GS {vgs:+.4f} V, V_DS {vds:+.4f} V "
            f"and V_BS {vbs:+.4f} V", int(case))

    def reach(self, vdd, inputs, unknown, shifts):
        """Least and greatest V_GS, greatest V_DS, least and greatest V_BS, and the greatest V_DB of its upper channel end
        of each transistor over the points of one case, in the tables' frame; inputs (points, inputs), unknown (points,
        unknowns), result (transistors, REACH)."""
        unknown = np.asarray(unknown, float)
        points = len(unknown)
        voltage = self.voltages(np.full(points, float(vdd)), np.asarray(inputs, float), unknown)
        shifts = np.broadcast_to(np.asarray(shifts, float), (points, len(self.names)))
        found = np.empty((len(self.names), len(REACH)))
        for group in self.groups:
            _, vgs, vds, vbs = self.biases(group, voltage, shifts)
            found[group.columns] = np.stack([vgs.min(axis=0), vgs.max(axis=0), vds.max(axis=0), vbs.min(axis=0),
                                             vbs.max(axis=0), (vds - vbs).max(axis=0)], axis=1)
        return found

    def transfer(self, state, vdd, shifts, points=401):
        """Output of one arc state against its input swept from 0 to VDD in equal steps; arrays (cases, points).

        Each point starts from the points before it and every RESTART-th point from mid-supply. A static gate has
        exactly one operating point for each input, so the start changes only the iterations that Newton takes."""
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
        outputs = self.solve(supply, inputs, guess, shifts, curve=points)[:, column].reshape(len(vdd), points)
        return fraction[None, :] * vdd[:, None], outputs


@functools.lru_cache(maxsize=4)
def packed(device_tables, with_charges):
    """The kernel's arrays of these tables, packed once a process, because every cell takes the same two kinds and the
    charges alone stack to hundreds of MB."""
    return kernel.pack(list(device_tables), with_charges)


def load_tables(process, temp, build):
    """Both devices' tables; a process loads them once for each folder of tables, whichever build folder links to it, so
    that the lookups' patches are built once a worker."""
    return dict(loaded(process, float(temp), str((Path(build) / "tables").resolve().parent)))


@functools.lru_cache(maxsize=4)
def loaded(process, temp, build):
    return {device: tables.load(device, process, temp, build) for device in kit.DEVICES}
