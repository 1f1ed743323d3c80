import math
from collections.abc import Mapping
from pathlib import Path

import numpy as np

from cavmin import CavminError, kit
from cavmin.spice import runner

PREFIX = "n_"
SWEEP = "v(v-sweep)"
# the input grid of a sweep may stray from k*vdd/(points - 1) by rounding only
GRID = 1e-9
# ngspice's HSPICE compatibility takes about 30 Newton iterations a point of a cell's dc sweep against about 4 without
# it, and at its default reltol it left a point of a2bb2oi_1 0.13 mV from the converged curve. The kit's tt models read
# the same without it, so transfer curves are swept without it at this reltol, which holds a node to about a ten
# thousandth of the supply. A reltol of 1e-5 or below drove points of xnor2_1 into ngspice's transient operating point.
RELTOL = 1e-4


def node(net):
    if net in kit.SUPPLIES:
        return "vdd" if kit.SUPPLIES[net] == "vdd" else "0"
    return PREFIX + net


def netlist(subcircuit):
    """The transistors of a cell at top level, each gate behind its own source vshift_<device>.

    Cell nets carry the prefix n_, VPWR and VPB share the node vdd, VGND and VNB are ground. The source of an NMOS
    points from the gate net to the gate, that of a PMOS the other way, so a positive value weakens either kind."""
    nets = {net for device in subcircuit.devices for net in (device.drain, device.gate, device.source, device.body)}
    if len({net.lower() for net in nets}) != len(nets):
        raise CavminError(f"{subcircuit.name}: net names that differ only in case")
    lines = []
    for device in subcircuit.devices:
        name = device.name.lower()
        gate = f"g_{name}"
        ends = (node(device.gate), gate) if kit.polarity(device.model) > 0 else (gate, node(device.gate))
        lines.append(f"vshift_{name} {ends[0]} {ends[1]} 0")
        lines.append(f"{name} {node(device.drain)} {gate} {node(device.source)} {node(device.body)} {device.model} "
                     f"w={device.width:.12g} l={device.length:.12g}")
    return "\n".join(lines)


def checked_state(subcircuit, state):
    short = kit.short_name(subcircuit.name)
    if state.output not in kit.FUNCTIONS[short]:
        raise CavminError(f"{short} has no output {state.output}")
    if state.pin not in subcircuit.inputs:
        raise CavminError(f"{short} has no input {state.pin}")
    others = [pin for pin in subcircuit.inputs if pin != state.pin]
    if sorted(pin for pin, _ in state.side) != sorted(others):
        raise CavminError(f"{short} {state.pin}: side inputs {state.side_text} are not {', '.join(others) or 'none'}")
    if bad := [pin for pin, level in state.side if level not in (0, 1)]:
        raise CavminError(f"{short} {state.pin}: side input {bad[0]} is held at neither 0 nor 1")
    return state


def checked_cases(subcircuit, cases):
    """(vdd, shift of every device in netlist order) for each case; an unknown device or a bad value raises."""
    names = [device.name for device in subcircuit.devices]
    checked = []
    for at, case in enumerate(cases):
        try:
            vdd, shifts = case
            vdd = float(vdd)
        except (TypeError, ValueError):
            raise CavminError(f"case {at} is not (vdd, shifts)") from None
        if not isinstance(shifts, Mapping):
            raise CavminError(f"case {at}: shifts must map device names to volts")
        if not math.isfinite(vdd) or vdd <= 0:
            raise CavminError(f"case {at}: vdd {vdd!r} must be positive and finite")
        if unknown := [name for name in shifts if name not in names]:
            raise CavminError(f"case {at}: {kit.short_name(subcircuit.name)} has no device {unknown[0]!r}; "
                              f"the devices are {', '.join(names)}")
        try:
            values = [float(shifts.get(name, 0.0)) for name in names]
        except (TypeError, ValueError):
            raise CavminError(f"case {at}: a shift that is not a number") from None
        if bad := [name for name, value in zip(names, values) if not math.isfinite(value)]:
            raise CavminError(f"case {at}: the shift of {bad[0]} is not finite")
        checked.append((vdd, values))
    if not checked:
        raise CavminError("no case to run")
    return checked


def checked_points(points):
    if isinstance(points, bool) or not isinstance(points, int) or points < 2:
        raise CavminError(f"points {points!r} must be a whole number of at least 2")
    return points


def check_sweep(sweep, vdd, points, where):
    """Raises unless the input steps from 0 to vdd in points - 1 equal steps."""
    if len(sweep) != points or np.abs(sweep - vdd * np.arange(points) / (points - 1)).max() > GRID:
        raise runner.RunFailed(f"{where}: the input does not step from 0 to {vdd:g} V in {points - 1} equal steps")


def deck(subcircuit, state, cases, models, process="tt", temp=25.0, points=401, gmin=kit.GMIN):
    """One ngspice load that sweeps the input of state from 0 to vdd for each checked case, writing case<N>.raw."""
    sides = [(pin, f"vside_{pin.lower()}", level) for pin, level in state.side]
    lines = []
    for at, (vdd, shifts) in enumerate(cases):
        lines.append(f"alter vsupply dc={vdd!r}")
        lines += [f"alter {source} dc={vdd * level!r}" for _, source, level in sides]
        lines += [f"alter vshift_{device.name.lower()} dc={shift!r}" for device, shift in zip(subcircuit.devices, shifts)]
        # a sweep to vdd can lose its last point to rounding, so it runs half a step past vdd and the count is checked
        step = vdd / (points - 1)
        lines.append(f"dc vin 0 {vdd + step / 2!r} {step!r}")
        # the plot is destroyed once written, so a sweep that fails leaves nothing for the next write to take
        lines += [f"write case{at}.raw v({node(state.output)})", "destroy all"]
    return runner.fill(runner.template("transfer.sp"), cell=subcircuit.name, pin=state.pin, output=state.output,
                       side=state.side_text, count=len(cases), process=process, models=f'.include "{Path(models).resolve()}"',
                       gmin=f"{gmin:g}", reltol=f"{RELTOL:g}", temp=repr(float(temp)), netlist=netlist(subcircuit), input=node(state.pin),
                       sides="\n".join(f"{source} {node(pin)} 0 0" for pin, source, _ in sides), cases="\n".join(lines))


def read_raw(path, vectors, points):
    """The named vectors of a binary raw file, shape (vectors, points); the file must list exactly these, in this order."""
    found = runner.raw(path)
    if list(found) != [name.lower() for name in vectors]:
        raise runner.RunFailed(f"{path}: vectors {list(found)}, not {list(vectors)}")
    values = np.array(list(found.values()))
    if values.shape[1] != points:
        raise runner.RunFailed(f"{path}: {values.shape[1]} points, not {points}")
    return values


def planned(cell, state, cases, folder, process="tt", temp=25.0, points=401, gmin=kit.GMIN):
    """The ngspice runs of curves() and the function that reads their curves once they have run."""
    points = checked_points(points)
    subcircuit = kit.read_cell(cell)
    state = checked_state(subcircuit, state)
    cases = checked_cases(subcircuit, cases)
    folder = Path(folder)
    models, _ = kit.model_deck(process, folder / "models")
    runs, files = runner.planned(len(cases), folder,
                                 lambda part: deck(subcircuit, state, [cases[at] for at in part], models, process, temp, points, gmin),
                                 lambda at: f"case{at}.raw", compatible=False)

    def read():
        inputs, outputs = np.empty((len(cases), points)), np.empty((len(cases), points))
        for index, path in enumerate(files):
            sweep, output = read_raw(path, (SWEEP, f"v({node(state.output)})"), points)
            check_sweep(sweep, cases[index][0], points, path)
            inputs[index], outputs[index] = sweep, output
        return inputs, outputs

    return runs, read


def curves(cell, state, cases, folder, process="tt", temp=25.0, points=401, gmin=kit.GMIN):
    """Input and output voltages, each of shape (cases, points), of dc sweeps of the input of state from 0 to vdd.

    cases holds (vdd, shifts), with shifts mapping a device of the kit netlist (X0) to its threshold shift in volts.
    The batch is dealt out to one run per worker, each a single ngspice load, and the case order is kept."""
    runs, read = planned(cell, state, cases, folder, process, temp, points, gmin)
    runner.run_all(runs)
    return read()
