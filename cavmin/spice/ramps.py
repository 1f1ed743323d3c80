import math
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from cavmin import CavminError, kit
from cavmin.liberty.characterise import EDGES, RAMP_STEPS
from cavmin.spice import runner, transfer

# the input must start and end within this share of vdd of its rails
RAIL = 1e-6


@dataclass(frozen=True)
class Ramp:
    """One transient of the flat netlist, the input ramping straight from one rail to the other."""

    vdd: float
    shifts: tuple
    load: float
    edge: str
    start: float
    end: float
    stop: float
    step: float


def formatted(value):
    return repr(float(value))


def checked_ramps(subcircuit, ramps):
    """The ramps with plain float fields; a bad field raises naming the ramp."""
    ramps = list(ramps)
    if not ramps:
        raise CavminError("no ramp to run")
    count = len(subcircuit.devices)
    checked = []
    for at, ramp in enumerate(ramps):
        if not isinstance(ramp, Ramp):
            raise CavminError(f"ramp {at} is not a Ramp")
        if ramp.edge not in EDGES:
            raise CavminError(f"ramp {at}: edge {ramp.edge!r} is neither rise nor fall")
        try:
            values = {field.name: float(getattr(ramp, field.name)) for field in fields(Ramp)
                      if field.name not in ("shifts", "edge")}
            shifts = tuple(float(shift) for shift in ramp.shifts)
        except (TypeError, ValueError):
            raise CavminError(f"ramp {at}: a field that is not a number") from None
        if bad := [name for name, value in values.items() if not math.isfinite(value)]:
            raise CavminError(f"ramp {at}: {bad[0]} is not finite")
        if not all(math.isfinite(shift) for shift in shifts):
            raise CavminError(f"ramp {at}: a shift that is not finite")
        if len(shifts) != count:
            raise CavminError(f"ramp {at}: {len(shifts)} shifts for the {count} devices of {kit.short_name(subcircuit.name)}")
        for name in ("vdd", "load", "step"):
            if values[name] <= 0:
                raise CavminError(f"ramp {at}: {name} {values[name]!r} must be positive")
        if not 0 <= values["start"] < values["end"] < values["stop"]:
            raise CavminError(f"ramp {at}: start {values['start']!r}, end {values['end']!r} and stop {values['stop']!r} "
                              f"must rise in that order from 0")
        checked.append(replace(ramp, shifts=shifts, **values))
    return checked


def rails(ramp):
    return (0.0, ramp.vdd) if ramp.edge == "rise" else (ramp.vdd, 0.0)


def corners(ramp):
    """(time, volts) of the input, cut into equal pieces so that each corner forces a time point."""
    first, last = rails(ramp)
    # pwl times must increase, so a ramp that starts at 0 has no separate corner there
    points = [(0.0, first)] if ramp.start > 0 else []
    times, volts = np.linspace(ramp.start, ramp.end, RAMP_STEPS + 1), np.linspace(first, last, RAMP_STEPS + 1)
    return points + [(float(time), float(volt)) for time, volt in zip(times, volts)]


def deck(subcircuit, state, ramps, models, temp=25.0, gmin=kit.GMIN, nets=()):
    """One ngspice load running a transient for each ramp, each from its own operating point, writing case<N>.txt with
    the input, the output and the cell nets named in nets."""
    sides = [(pin, f"vside_{pin.lower()}", level) for pin, level in state.side]
    input_node, output_node = transfer.node(state.pin), transfer.node(state.output)
    written = [transfer.node(net) for net in nets]
    lines = []
    for at, ramp in enumerate(ramps):
        lines.append(f"alter vsupply dc={formatted(ramp.vdd)}")
        lines += [f"alter {source} dc={formatted(ramp.vdd * level)}" for _, source, level in sides]
        lines += [f"alter vshift_{device.name.lower()} dc={formatted(shift)}"
                  for device, shift in zip(subcircuit.devices, ramp.shifts)]
        lines.append(f"alter cload = {formatted(ramp.load)}")
        pwl = " ".join(f"{formatted(time)} {formatted(volt)}" for time, volt in corners(ramp))
        lines += [f"alter @vin[pwl] = [ {pwl} ]",
                  f"tran {formatted(ramp.step)} {formatted(ramp.stop)} 0 {formatted(ramp.step)}",
                  f"wrdata case{at}.txt " + " ".join(f"v({name})" for name in [input_node, output_node] + written),
                  "destroy all"]
    return runner.fill(runner.template("ramps.sp"), cell=subcircuit.name, pin=state.pin, output=state.output,
                       side=state.side_text, count=len(ramps), models=f'.include "{Path(models).resolve()}"',
                       gmin=formatted(gmin), temp=formatted(temp), netlist=transfer.netlist(subcircuit),
                       input_node=input_node, output_node=output_node, ramps="\n".join(lines),
                       sides="\n".join(f"{source} {transfer.node(side)} 0 0" for side, source, _ in sides))


def read(path, ramp, nets=0):
    """(time, input, output) of one ramp's wrdata file, and with nets the voltages of that many further nets, shape
    (nets, points), as a fourth item; a missing, garbled or short file raises."""
    time, volts_in, volts_out, *others = runner.waveform(path, 2 + nets)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts_in)) and np.all(np.isfinite(volts_out))
            and all(np.all(np.isfinite(values)) for values in others)):
        raise runner.RunFailed(f"{path}: a value that is not finite")
    # wrdata prints nine digits, so two close time points can print alike
    if time[0] != 0 or np.any(np.diff(time) < 0):
        raise runner.RunFailed(f"{path}: time does not run forward from 0")
    if abs(time[-1] - ramp.stop) > 1e-6 * ramp.stop:
        raise runner.RunFailed(f"{path}: the run ends at {time[-1]:.6g} s, not {ramp.stop:.6g} s")
    first, last = rails(ramp)
    if abs(volts_in[0] - first) > RAIL * ramp.vdd or abs(volts_in[-1] - last) > RAIL * ramp.vdd:
        raise runner.RunFailed(f"{path}: the input runs from {volts_in[0]:.6g} V to {volts_in[-1]:.6g} V, "
                               f"not {first:g} V to {last:g} V")
    return (time, volts_in, volts_out, np.array(others)) if nets else (time, volts_in, volts_out)


def run(cell, state, ramps, folder, process="tt", temp=25.0, gmin=kit.GMIN, nets=()):
    """(time, input, output) of every ramp on the flat netlist of cell, in the order given, and with nets the voltages
    of those cell nets as a fourth item.

    The ramps are cut into one part per worker, each a single ngspice load."""
    subcircuit = kit.read_cell(cell)
    state = transfer.checked_state(subcircuit, state)
    ramps = checked_ramps(subcircuit, ramps)
    folder = Path(folder)
    models, _ = kit.model_deck(process, folder / "models")

    # ngspice's HSPICE compatibility gave the same waveforms to nine digits over the 128 ramps of inv_2's benchmark in
    # a sixth more CPU time, so the ramps run without it, as the transfer curves do
    files = runner.run_in_parts(len(ramps), folder,
                                lambda part: deck(subcircuit, state, [ramps[at] for at in part], models, temp, gmin, nets),
                                lambda at: f"case{at}.txt", compatible=False)
    return [read(path, ramp, len(nets)) for path, ramp in zip(files, ramps)]
