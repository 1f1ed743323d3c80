import math
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline

from cavmin import CavminError

try:
    import numba
except ImportError as error:
    raise CavminError(f"the solver's compiled kernel needs numba ({error}); install requirements.txt") from None

FEMTOAMP = 1e-15
# the extrinsic charges past their axes, as DeviceTable._capacitor takes them
EXTRINSIC = (("overlap_v", "overlap_q"), ("junction_v", "junction_q"))

# reference counting is off, because counting the references of every array of the packed tables at each call cost
# more than the lookup itself; the kernels therefore take their work buffers from the caller
jit = numba.njit(cache=True, nogil=True, error_model="numpy", _nrt=False)
# the small helpers are inlined, because a call that passes the packed tables copies them, which still cost the DC
# kernel half as much again
inline = numba.njit(cache=True, nogil=True, error_model="numpy", inline="always", _nrt=False)
# the transient's larger helpers stay calls of their own, which halves the kernel's compile time at no cost in speed
called = numba.njit(cache=True, nogil=True, error_model="numpy", _nrt=False)


class Axis(NamedTuple):
    """A rising axis with a uniform index of its intervals, so that a lookup reads the hint and steps at most a
    point or two instead of searching."""

    points: np.ndarray
    start: float
    inverse: float
    hint: np.ndarray


def indexed(points):
    points = np.ascontiguousarray(points, float)
    step = float(np.diff(points).min())
    cells = int(np.ceil((points[-1] - points[0]) / step)) + 1
    starts = points[0] + step * np.arange(cells)
    hint = np.clip(np.searchsorted(points, starts, side="right") - 1, 0, len(points) - 2)
    return Axis(points, float(points[0]), 1.0 / step, hint)


class Packed(NamedTuple):
    """Every device kind of a cell on one grid, stacked along a first axis of kinds, as the kernels read them."""

    vgs: Axis
    vds: Axis
    vbs: Axis
    # bicubic corners (value, d/dV_GS, d/dV_DS, cross slope) of each plane: (kinds, planes, V_GS, V_DS, 4)
    current: np.ndarray
    # the planes of Qg, Qd and Qs one after another, Qb being minus their sum: (kinds, 3·planes, V_GS, V_DS, 4)
    charges: np.ndarray
    # spline breakpoints and coefficients (kinds, 4, intervals) of asinh(J/1 fA) against V_BD
    vj: Axis
    junction: np.ndarray
    # overlap charge against V_GD and junction charge against V_DB, with their values at 0 V
    overlap_v: Axis
    overlap: np.ndarray
    overlap_origin: np.ndarray
    junction_v: Axis
    junction_charge: np.ndarray
    junction_origin: np.ndarray
    thermal: np.ndarray


def shared(tables, axes):
    """The given axes of the tables, which every table must share."""
    found = []
    for name, axis in axes:
        first = axis(tables[0])
        if any(not np.array_equal(axis(table), first) for table in tables[1:]):
            raise CavminError(f"the device tables of one cell must share their {name} axis for the compiled kernel")
        found.append(np.ascontiguousarray(first))
    return found


def spline(axis, values):
    """Coefficients (4, intervals) of the cubic spline that scipy's CubicSpline puts through the values."""
    return np.ascontiguousarray(CubicSpline(axis, values).c)


def pack(tables, with_charges=False):
    """The tables of a cell's device kinds, in the order given, for the kernels. The charges, whose patches take
    seconds to build, are packed only when asked for, and then every table must hold its overlap and junction charges."""
    tables = list(tables)
    vgs, vds, vbs, vj = shared(tables, [(name, lambda table, name=name: getattr(table, name))
                                        for name in ("vgs", "vds", "vbs", "vj")])
    current = np.stack([table.patches("current").corners for table in tables])
    junction = np.stack([spline(table.vj, np.arcsinh(table.junction_table / FEMTOAMP)) for table in tables])
    kinds = len(tables)
    charges = np.zeros((kinds, 1, 2, 2, 4))
    extrinsic = [indexed([0.0, 1.0]), np.zeros((kinds, 4, 1)), np.zeros(kinds)] * 2
    if with_charges:
        if missing := [table.name for table in tables if not table.extrinsic]:
            raise CavminError(f"{missing[0]} table: no overlap and junction charges; run the tables stage again")
        charges = np.stack([table.patches("charges").corners for table in tables])
        extrinsic = []
        for axis_key, value_key in EXTRINSIC:
            (axis,) = shared(tables, [(axis_key, lambda table, key=axis_key: table.extrinsic[key])])
            values = [table.extrinsic[value_key] for table in tables]
            origins = [float(CubicSpline(axis, value)(0.0)) for value in values]
            extrinsic += [indexed(axis), np.stack([spline(axis, value) for value in values]), np.array(origins)]
    return Packed(indexed(vgs), indexed(vds), indexed(vbs), np.ascontiguousarray(current), np.ascontiguousarray(charges),
                  indexed(vj), junction, *extrinsic, np.array([table.thermal for table in tables]))


# lookups

@inline
def interval(axis, value):
    """The interval of an axis that holds value, as searchsorted(side="right") − 1 gives it, the end intervals taking
    whatever lies beyond them."""
    points = axis.points
    cell = min(max(int((value - axis.start) * axis.inverse), 0), len(axis.hint) - 1) if value == value else 0
    at = axis.hint[cell]
    while at < len(points) - 2 and points[at + 1] <= value:
        at += 1
    while at > 0 and points[at] > value:
        at -= 1
    return at


@inline
def basis(vgs_axis, vds_axis, vbs_axis, vgs, vds, vbs):
    """Where a bias falls on the grid: its V_GS and V_DS interval, the hermite basis of both ends in each axis with the
    slope terms scaled by the interval, its lower V_BS plane, its share of the way to the next and their distance."""
    column, row, below = interval(vgs_axis, vgs), interval(vds_axis, vds), interval(vbs_axis, vbs)
    gates, drains, bodies = vgs_axis.points, vds_axis.points, vbs_axis.points
    width, height = gates[column + 1] - gates[column], drains[row + 1] - drains[row]
    s, t = (vgs - gates[column]) / width, (vds - drains[row]) / height
    s2, t2 = s * s, t * t
    s3, t3 = s2 * s, t2 * t
    along_gate = (2 * s3 - 3 * s2 + 1, -2 * s3 + 3 * s2, width * (s3 - 2 * s2 + s), width * (s3 - s2),
                  (6 * s2 - 6 * s) / width, 3 * s2 - 4 * s + 1, 3 * s2 - 2 * s)
    along_drain = (2 * t3 - 3 * t2 + 1, -2 * t3 + 3 * t2, height * (t3 - 2 * t2 + t), height * (t3 - t2),
                   (6 * t2 - 6 * t) / height, 3 * t2 - 4 * t + 1, 3 * t2 - 2 * t)
    planes = bodies[below + 1] - bodies[below]
    return column, row, below, (vbs - bodies[below]) / planes, planes, along_gate, along_drain


@inline
def mixed(corners, kind, offset, where):
    """Value and slopes against V_GS, V_DS and V_BS of the planes from offset on at a bias placed by basis(), bicubic on
    the two V_BS planes around it and linear between them."""
    column, row, below, share, planes, along_gate, along_drain = where
    first = plane_at(corners, kind, offset + below, column, row, along_gate, along_drain)
    second = plane_at(corners, kind, offset + below + 1, column, row, along_gate, along_drain)
    return (first[0] + share * (second[0] - first[0]), first[1] + share * (second[1] - first[1]),
            first[2] + share * (second[2] - first[2]), (second[0] - first[0]) / planes)


@inline
def lagrange(points, first, value, at):
    """Weight of node first + at of the cubic through points[first:first + 4] at value, and its slope."""
    weight, slope = 1.0, 0.0
    node = points[first + at]
    for other in range(4):
        if other != at:
            scale = node - points[first + other]
            slope = slope * (value - points[first + other]) / scale + weight / scale
            weight = weight * (value - points[first + other]) / scale
    return weight, slope


@inline
def cubic_mixed(corners, kind, offset, where, vbs_axis, vbs):
    """As mixed, but cubic through the four V_BS planes nearest the bias, as DeviceTable._cubic takes them."""
    column, row, below, _, _, along_gate, along_drain = where
    first = min(max(below - 1, 0), len(vbs_axis.points) - 4)
    value, by_gate, by_drain, by_body = 0.0, 0.0, 0.0, 0.0
    for at in range(4):
        weight, slope = lagrange(vbs_axis.points, first, vbs, at)
        found = plane_at(corners, kind, offset + first + at, column, row, along_gate, along_drain)
        value += weight * found[0]
        by_gate += weight * found[1]
        by_drain += weight * found[2]
        by_body += slope * found[0]
    return value, by_gate, by_drain, by_body


@inline
def blended(corners, kind, offset, vgs_axis, vds_axis, vbs_axis, vgs, vds, vbs):
    return mixed(corners, kind, offset, basis(vgs_axis, vds_axis, vbs_axis, vgs, vds, vbs))


@inline
def corners_of(corners, kind, plane, column, row):
    return (corners[kind, plane, column, row, 0], corners[kind, plane, column, row, 1], corners[kind, plane, column, row, 2],
            corners[kind, plane, column, row, 3])


@inline
def plane_at(corners, kind, plane, column, row, along_gate, along_drain):
    """Value and slopes of one plane's patch from the hermite basis of both axes."""
    hx0, hx1, gx0, gx1, dhx0, dgx0, dgx1 = along_gate
    hy0, hy1, gy0, gy1, dhy0, dgy0, dgy1 = along_drain
    c00, c01 = corners_of(corners, kind, plane, column, row), corners_of(corners, kind, plane, column, row + 1)
    c10, c11 = corners_of(corners, kind, plane, column + 1, row), corners_of(corners, kind, plane, column + 1, row + 1)

    # along V_DS at both V_GS ends, the value and the V_GS slope, then across V_GS
    value0 = c00[0] * hy0 + c00[2] * gy0 + c01[0] * hy1 + c01[2] * gy1
    slope0 = c00[1] * hy0 + c00[3] * gy0 + c01[1] * hy1 + c01[3] * gy1
    value1 = c10[0] * hy0 + c10[2] * gy0 + c11[0] * hy1 + c11[2] * gy1
    slope1 = c10[1] * hy0 + c10[3] * gy0 + c11[1] * hy1 + c11[3] * gy1
    rise0 = (c00[0] - c01[0]) * dhy0 + c00[2] * dgy0 + c01[2] * dgy1
    lean0 = (c00[1] - c01[1]) * dhy0 + c00[3] * dgy0 + c01[3] * dgy1
    rise1 = (c10[0] - c11[0]) * dhy0 + c10[2] * dgy0 + c11[2] * dgy1
    lean1 = (c10[1] - c11[1]) * dhy0 + c10[3] * dgy0 + c11[3] * dgy1
    return (value0 * hx0 + slope0 * gx0 + value1 * hx1 + slope1 * gx1, (value0 - value1) * dhx0 + slope0 * dgx0 + slope1 * dgx1,
            rise0 * hx0 + lean0 * gx0 + rise1 * hx1 + lean1 * gx1)


@inline
def sinh_cosh(level):
    # one exponential serves both, except near zero, where the difference would cancel
    if abs(level) < 0.5:
        return math.sinh(level), math.cosh(level)
    grown = math.exp(level)
    shrunk = 1.0 / grown
    return 0.5 * (grown - shrunk), 0.5 * (grown + shrunk)


@inline
def clipped(value, axis):
    return min(max(value, axis.points[0]), axis.points[-1])


@inline
def current(packed, kind, vgs, vds, vbs):
    """Channel current for V_DS ≥ 0 and its slopes against V_GS, V_DS and V_BS, the biases taken onto the grid."""
    vgs, vds, vbs = clipped(vgs, packed.vgs), clipped(vds, packed.vds), clipped(vbs, packed.vbs)
    level, by_gate, by_drain, by_body = blended(packed.current, kind, 0, packed.vgs, packed.vds, packed.vbs, vgs, vds, vbs)
    thermal = packed.thermal[kind]
    sinh, cosh = sinh_cosh(level)
    conductance, scale = FEMTOAMP * sinh, FEMTOAMP * cosh
    spread = -math.expm1(-vds / thermal)
    return (conductance * spread, scale * by_gate * spread, scale * by_drain * spread + conductance * (1 - spread) / thermal,
            scale * by_body * spread)


@inline
def polynomial(axis, coefficients, kind, value):
    """Value and slope of a cubic spline in scipy's piecewise form at value."""
    at = interval(axis, value)
    step = value - axis.points[at]
    c0, c1, c2, c3 = (coefficients[kind, 0, at], coefficients[kind, 1, at], coefficients[kind, 2, at],
                      coefficients[kind, 3, at])
    return ((c0 * step + c1) * step + c2) * step + c3, (3 * c0 * step + 2 * c1) * step + c2


@inline
def junction(packed, kind, voltage):
    """Current from body into a terminal at body-to-terminal voltage, and its slope, the voltage taken onto the grid."""
    level, slope = polynomial(packed.vj, packed.junction, kind, clipped(voltage, packed.vj))
    sinh, cosh = sinh_cosh(level)
    return FEMTOAMP * sinh, FEMTOAMP * cosh * slope


@inline
def capacitor(axis, coefficients, origin, kind, voltage):
    """Charge from 0 V and capacitance of an extrinsic capacitor, going on along the end slope past its axis."""
    inside = clipped(voltage, axis)
    value, capacitance = polynomial(axis, coefficients, kind, inside)
    return value - origin[kind] + capacitance * (voltage - inside), capacitance


@inline
def channel_charges(packed, kind, vgs, vds, vbs, values, slopes):
    """Channel charges Qg, Qd, Qs, Qb of the table into values (4,) and their slopes against V_GS, V_DS, V_BS into
    slopes (4, 3), the biases taken onto the grid; NaN where the cell was packed without its charges."""
    planes = len(packed.vbs.points)
    if packed.charges.shape[1] != 3 * planes:
        values[:] = np.nan
        slopes[:, :] = np.nan
        return
    vgs, vds, vbs = clipped(vgs, packed.vgs), clipped(vds, packed.vds), clipped(vbs, packed.vbs)
    where = basis(packed.vgs, packed.vds, packed.vbs, vgs, vds, vbs)
    values[3] = 0.0
    slopes[3, :] = 0.0
    for quantity in range(3):
        value, by_gate, by_drain, by_body = cubic_mixed(packed.charges, kind, quantity * planes, where, packed.vbs, vbs)
        values[quantity] = value
        slopes[quantity, 0] = by_gate
        slopes[quantity, 1] = by_drain
        slopes[quantity, 2] = by_body
        values[3] -= value
        slopes[3, 0] -= by_gate
        slopes[3, 1] -= by_drain
        slopes[3, 2] -= by_body


@inline
def charges(packed, kind, vgs, vds, vbs, values, slopes):
    """The channel charges with the overlap and junction charges added, as DeviceTable.total_charges gives them."""
    channel_charges(packed, kind, vgs, vds, vbs, values, slopes)
    vgs, vds, vbs = clipped(vgs, packed.vgs), clipped(vds, packed.vds), clipped(vbs, packed.vbs)
    drain_side, drain_overlap = capacitor(packed.overlap_v, packed.overlap, packed.overlap_origin, kind, vgs - vds)
    source_side, source_overlap = capacitor(packed.overlap_v, packed.overlap, packed.overlap_origin, kind, vgs)
    drain_junction, drain_junction_c = capacitor(packed.junction_v, packed.junction_charge, packed.junction_origin, kind,
                                                 vds - vbs)
    source_junction, source_junction_c = capacitor(packed.junction_v, packed.junction_charge, packed.junction_origin, kind,
                                                   -vbs)
    values[0] += drain_side + source_side
    values[1] += drain_junction - drain_side
    values[2] += source_junction - source_side
    values[3] -= drain_junction + source_junction
    slopes[0, 0] += drain_overlap + source_overlap
    slopes[0, 1] -= drain_overlap
    slopes[1, 0] -= drain_overlap
    slopes[1, 1] += drain_overlap + drain_junction_c
    slopes[1, 2] -= drain_junction_c
    slopes[2, 0] -= source_overlap
    slopes[2, 2] -= source_junction_c
    slopes[3, 1] -= drain_junction_c
    slopes[3, 2] += drain_junction_c + source_junction_c


# nodal equations

class Netlist(NamedTuple):
    """Transistors as columns: table kind, polarity and node numbers of each terminal, with the unknown number of each
    node (−1 for the supplies and inputs)."""

    kind: np.ndarray
    polarity: np.ndarray
    drain: np.ndarray
    gate: np.ndarray
    source: np.ndarray
    body: np.ndarray
    unknown: np.ndarray
    known: int


@inline
def node_voltages(netlist, vdd, inputs, unknown, case, voltage):
    voltage[0] = vdd[case]
    voltage[1] = 0.0
    for at in range(inputs.shape[1]):
        voltage[2 + at] = inputs[case, at]
    for at in range(unknown.shape[1]):
        voltage[netlist.known + at] = unknown[case, at]


@inline
def add(residual, jacobian, netlist, row, value, column, slope):
    """Adds value to the residual of row's node and slope to its Jacobian entry against column's node, where known
    nodes have neither."""
    row = netlist.unknown[row]
    if row < 0:
        return
    residual[row] += value
    column = netlist.unknown[column]
    if column >= 0:
        jacobian[row, column] += slope


@inline
def stamp(residual, jacobian, netlist, node, slope_node, slope):
    row, column = netlist.unknown[node], netlist.unknown[slope_node]
    if row >= 0 and column >= 0:
        jacobian[row, column] += slope


@inline
def terminals(netlist, voltage, member):
    """Drain, gate, source and body voltages of a transistor with the signs of the NMOS, whether it conducts from its
    drain, and the higher and lower of its channel ends."""
    sign = netlist.polarity[member]
    drain, gate, source, body = (sign * voltage[netlist.drain[member]], sign * voltage[netlist.gate[member]],
                                 sign * voltage[netlist.source[member]], sign * voltage[netlist.body[member]])
    forward = drain >= source
    high, low = (drain, source) if forward else (source, drain)
    return drain, gate, source, body, forward, high, low


@inline
def equations(packed, netlist, voltage, shifts, case, conductance, residual, jacobian):
    """Currents into the devices at each unknown node and their Jacobian, as dc.Cell.equations forms them."""
    residual[:] = 0.0
    jacobian[:, :] = 0.0
    for member in range(len(netlist.kind)):
        kind, sign = netlist.kind[member], netlist.polarity[member]
        drain_node, gate_node, source_node, body_node = (netlist.drain[member], netlist.gate[member],
                                                         netlist.source[member], netlist.body[member])
        drain, gate, source, body, forward, high, low = terminals(netlist, voltage, member)
        flow, by_gate, by_drain, by_body = current(packed, kind, gate - low - shifts[case, member], high - low, body - low)
        by_source = -(by_gate + by_drain + by_body)
        direction = 1.0 if forward else -1.0
        into_drain = sign * direction * flow
        at_drain = by_drain if forward else by_source
        at_source = by_source if forward else by_drain

        # channel current and its slopes against the real node voltages
        for row, value, scale in ((drain_node, into_drain, direction), (source_node, -into_drain, -direction)):
            add(residual, jacobian, netlist, row, value, gate_node, scale * by_gate)
            stamp(residual, jacobian, netlist, row, body_node, scale * by_body)
            stamp(residual, jacobian, netlist, row, drain_node, scale * at_drain)
            stamp(residual, jacobian, netlist, row, source_node, scale * at_source)

        # drain and source junctions to the body
        leak_drain, slope_drain = junction(packed, kind, body - drain)
        leak_source, slope_source = junction(packed, kind, body - source)
        add(residual, jacobian, netlist, drain_node, -sign * leak_drain, drain_node, slope_drain)
        stamp(residual, jacobian, netlist, drain_node, body_node, -slope_drain)
        add(residual, jacobian, netlist, source_node, -sign * leak_source, source_node, slope_source)
        stamp(residual, jacobian, netlist, source_node, body_node, -slope_source)
        add(residual, jacobian, netlist, body_node, sign * (leak_drain + leak_source), body_node, slope_drain + slope_source)
        stamp(residual, jacobian, netlist, body_node, drain_node, -slope_drain)
        stamp(residual, jacobian, netlist, body_node, source_node, -slope_source)
    for at in range(len(residual)):
        residual[at] += conductance * voltage[netlist.known + at]
        jacobian[at, at] += conductance


@inline
def solved(matrix, vector, step):
    """step = matrix⁻¹·vector by elimination with partial pivoting, both inputs overwritten; False where singular."""
    size = len(vector)
    for column in range(size):
        pivot = column
        for row in range(column + 1, size):
            if abs(matrix[row, column]) > abs(matrix[pivot, column]):
                pivot = row
        if matrix[pivot, column] == 0.0:
            return False
        if pivot != column:
            for other in range(size):
                matrix[column, other], matrix[pivot, other] = matrix[pivot, other], matrix[column, other]
            vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(column + 1, size):
            factor = matrix[row, column] / matrix[column, column]
            for other in range(column, size):
                matrix[row, other] -= factor * matrix[column, other]
            vector[row] -= factor * vector[column]
    for row in range(size - 1, -1, -1):
        total = vector[row]
        for other in range(row + 1, size):
            total -= matrix[row, other] * step[other]
        step[row] = total / matrix[row, row]
    return True


@jit
def newton(packed, netlist, vdd, inputs, guess, shifts, conductance, iterations, limit, tolerance, curve, restart,
           unknown, converged, taken, voltage, residual, jacobian, step):
    """Operating points of independent cases, or of curves of `curve` points one after another, each point from the
    points before and every `restart`-th point from its guess. Fills unknown, converged and the iterations taken."""
    count = unknown.shape[1]
    for case in range(len(vdd)):
        point = case % curve if curve > 0 else 0
        warm = curve > 0 and point % restart != 0 and converged[case - 1]
        # two points solved in the same run of a curve give a straight-line start, one gives its own solution
        trend = warm and point % restart > 1 and converged[case - 2]
        for at in range(count):
            start = guess[case, at]
            if trend:
                start = 2.0 * unknown[case - 1, at] - unknown[case - 2, at]
            elif warm:
                start = unknown[case - 1, at]
            unknown[case, at] = min(max(start, 0.0), vdd[case])
        converged[case] = False
        taken[case] = 0
        for iteration in range(iterations):
            taken[case] = iteration + 1
            node_voltages(netlist, vdd, inputs, unknown, case, voltage)
            equations(packed, netlist, voltage, shifts, case, conductance, residual, jacobian)
            if not solved(jacobian, residual, step):
                break
            largest = 0.0
            for at in range(count):
                change = -step[at]
                # a step that is not a number never converges
                largest = max(largest, abs(change)) if change == change else np.inf
                moved = unknown[case, at] + min(max(change, -limit), limit)
                unknown[case, at] = min(max(moved, 0.0), vdd[case])
            if largest < tolerance:
                converged[case] = True
                break


# node charges and transient steps

@called
def node_charges(packed, netlist, voltage, shifts, case, load, values, slopes, charge, jacobian):
    """Charge at each unknown node and its Jacobian against the unknowns, as Cell.charges forms them."""
    charge[:] = 0.0
    jacobian[:, :] = 0.0
    for member in range(len(netlist.kind)):
        kind, sign = netlist.kind[member], netlist.polarity[member]
        drain_node, gate_node, source_node, body_node = (netlist.drain[member], netlist.gate[member],
                                                         netlist.source[member], netlist.body[member])
        drain, gate, source, body, forward, high, low = terminals(netlist, voltage, member)
        high_node, low_node = (drain_node, source_node) if forward else (source_node, drain_node)
        charges(packed, kind, gate - low - shifts[case, member], high - low, body - low, values, slopes)

        # the table's Qg, Q_high, Q_low and Qb, the low terminal taking the rest of each slope
        for quantity, node in ((0, gate_node), (1, high_node), (2, low_node), (3, body_node)):
            row = netlist.unknown[node]
            if row < 0:
                continue
            charge[row] += sign * values[quantity]
            by_gate, by_high, by_body = slopes[quantity, 0], slopes[quantity, 1], slopes[quantity, 2]
            by_low = -(by_gate + by_high + by_body)
            for other, slope in ((gate_node, by_gate), (high_node, by_high), (low_node, by_low), (body_node, by_body)):
                column = netlist.unknown[other]
                if column >= 0:
                    jacobian[row, column] += slope
    charge[0] += load * voltage[netlist.known]
    jacobian[0, 0] += load


@inline
def within(axis, value, edge):
    return axis.points[0] - edge <= value <= axis.points[-1] + edge


@called
def on_tables(packed, netlist, voltage, shifts, case, edge):
    """Whether every bias lies on the tables as the strict numpy lookups of charge and current take them."""
    for member in range(len(netlist.kind)):
        drain, gate, source, body, _, high, low = terminals(netlist, voltage, member)
        vgs, vds, vbs = gate - low - shifts[case, member], high - low, body - low
        if not (within(packed.vgs, vgs, edge) and within(packed.vds, vds, edge) and within(packed.vbs, vbs, edge)
                and within(packed.vj, body - drain, edge) and within(packed.vj, body - source, edge)):
            return False
        vds, vbs = clipped(vds, packed.vds), clipped(vbs, packed.vbs)
        if not (within(packed.junction_v, vds - vbs, edge) and within(packed.junction_v, -vbs, edge)):
            return False
    return True


@inline
def held(unknown, case, low, high, tolerance):
    for at in range(unknown.shape[1]):
        if unknown[case, at] <= low + tolerance or unknown[case, at] >= high - tolerance:
            return True
    return False


@jit
def step_of(packed, netlist, vdd, inputs, guess, shifts, loads, charge, current, step, theta, iterations, limit, tolerance,
            overshoot, edge, unknown, converged, pinned, taken, found, capacitance, flowing, outside, voltage, values, slopes,
            residual, jacobian, flow, conductance, change):
    """Newton iteration of one step of every case, and the state at each solution that converged off the clamp. With
    no iterations, the state at the guess as it stands."""
    count = unknown.shape[1]
    for case in range(len(vdd)):
        low, high = -overshoot, vdd[case] + overshoot
        for at in range(count):
            unknown[case, at] = guess[case, at] if iterations == 0 else min(max(guess[case, at], low), high)
        converged[case] = iterations == 0
        pinned[case] = False
        outside[case] = False
        taken[case] = iterations

        # the pass after convergence looks up the state at the solution, the same lookups as an iteration
        for iteration in range(iterations + 1):
            node_voltages(netlist, vdd, inputs, unknown, case, voltage)
            node_charges(packed, netlist, voltage, shifts, case, loads[case], values, slopes, residual, jacobian)
            equations(packed, netlist, voltage, shifts, case, 0.0, flow, conductance)
            if converged[case]:
                for row in range(count):
                    found[case, row] = residual[row]
                    flowing[case, row] = flow[row]
                    for column in range(count):
                        capacitance[case, row, column] = jacobian[row, column]
                outside[case] = not on_tables(packed, netlist, voltage, shifts, case, edge)
                break
            if iteration == iterations:
                break
            for row in range(count):
                residual[row] += step * (theta * flow[row] + (1 - theta) * current[case, row]) - charge[case, row]
                for column in range(count):
                    jacobian[row, column] += theta * step * conductance[row, column]

            # a singular Jacobian leaves the case unconverged, so that the step is cut
            if not solved(jacobian, residual, change):
                break
            largest = 0.0
            for at in range(count):
                move = -change[at]
                largest = max(largest, abs(move)) if move == move else np.inf
                unknown[case, at] = min(max(unknown[case, at] + min(max(move, -limit), limit), low), high)
            if largest < tolerance:
                converged[case] = True
                taken[case] = iteration + 1
                # a node held at the clamp has not found its solution, however small its last change
                pinned[case] = held(unknown, case, low, high, tolerance)
                if pinned[case]:
                    break
        if not converged[case]:
            pinned[case] = held(unknown, case, low, high, tolerance)
