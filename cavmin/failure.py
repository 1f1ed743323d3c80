import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cavmin import CavminError, kit, margins
from cavmin.arcs import cell_states
from cavmin.solver import dc
from cavmin.spice import runner, transfer

# input points of a solver curve, equal steps from 0 to VDD
SOLVER_POINTS = 101
# intervals of an ngspice curve below, across and above the transition window
SEGMENTS = (8, 23, 8)
# the window spans the input range over which the solver's output moves from 5 % to 95 % of its own swing
SWING = 0.05
# the window keeps this share of VDD from either rail, so that every segment holds rising points
RAIL = 0.01
# a curve whose guide runs back against its swing by more than BUMP is swept at FINE times the points, because a bump
# of a few mV falls between the points of the plain sweep and its loop reads several mV too large
BUMP = 1e-4
FINE = 4


@dataclass(frozen=True)
class Outcome:
    """What a failure test found at one supply: the endpoint of the search that moves, and the sample that failed."""

    moves: str
    sample: int | None
    margin: float
    evaluated: int


def checked_pairs(cell, pairs):
    devices = kit.read_cell(cell).devices
    pairs = np.asarray(pairs, float)
    if pairs.ndim != 3 or pairs.shape[1:] != (2, len(devices)) or not len(pairs):
        raise CavminError(f"{kit.short_name(cell)}: shifts need shape (samples, 2, {len(devices)}), not {pairs.shape}")
    if not np.all(np.isfinite(pairs)):
        raise CavminError(f"{kit.short_name(cell)}: a shift that is not finite")
    return pairs


class FailureTest:
    """Signed SNM of every sample at a supply, the least over the cell's arc states; SNM ≤ 0 fails.

    run() takes the samples in the order of ranked() in chunks of `chunk` and stops at the first chunk with a failure."""

    chunk = None

    def __init__(self, cell, pairs):
        self.cell = kit.short_name(cell)
        self.pairs = checked_pairs(cell, pairs)
        self.count = len(self.pairs)
        self.subcircuit = kit.read_cell(cell)
        self.states = cell_states(kit.FUNCTIONS[self.cell], self.subcircuit.inputs)

    def ranked(self, vdd):
        return np.arange(self.count)

    def margins(self, supplies, samples):
        raise NotImplementedError

    def checked(self, supplies, samples):
        supplies, samples = np.asarray(supplies, float), np.asarray(samples, int)
        if supplies.shape != samples.shape or supplies.ndim != 1 or not len(samples):
            raise CavminError(f"{self.cell}: one supply for each sample, not {supplies.shape} for {samples.shape}")
        if np.any(~np.isfinite(supplies)) or np.any(supplies <= 0):
            raise CavminError(f"{self.cell}: supplies must be positive")
        if np.any(samples < 0) or np.any(samples >= self.count):
            raise CavminError(f"{self.cell}: samples run from 0 to {self.count - 1}")
        return supplies, samples

    def run(self, vdd):
        order = np.asarray(self.ranked(vdd), int)
        if sorted(order.tolist()) != list(range(self.count)):
            raise CavminError(f"{self.cell}: the order of samples must hold each of the {self.count} samples once")
        size = self.chunk or self.count
        least, evaluated = math.inf, 0
        for start in range(0, self.count, size):
            part = order[start:start + size]
            found = np.asarray(self.margins(np.full(len(part), vdd), part), float)
            if found.shape != part.shape or not np.all(np.isfinite(found)):
                raise CavminError(f"{self.cell}: the failure test gave no finite margin for every sample at {vdd:.6g} V")
            evaluated += len(part)
            if np.any(found <= 0):
                at = int(np.argmin(found))
                return Outcome("lo", int(part[at]), float(found[at]), evaluated)
            least = min(least, float(found.min()))
        return Outcome("hi", None, least, evaluated)


class SolverTest(FailureTest):
    """The failure test on the solver's transfer curves, SOLVER_POINTS a curve.

    priority, when given, ranks the samples worst first by a figure that grows as a sample gets worse, such as an
    earlier per-sample Vmin, so that a failing supply is usually found in the first chunk."""

    def __init__(self, cell, device_tables, pairs, points=SOLVER_POINTS, priority=None, chunk=None):
        super().__init__(cell, pairs)
        self.model = dc.Cell(self.cell, device_tables)
        self.points = transfer.checked_points(points)
        if priority is not None:
            priority = np.asarray(priority, float)
            if priority.shape != (self.count,) or not np.all(np.isfinite(priority)):
                raise CavminError(f"{self.cell}: a priority needs one finite value for each of {self.count} samples")
        self.priority = priority
        self.chunk = chunk

    def ranked(self, vdd):
        if self.priority is None:
            return np.arange(self.count)
        return np.argsort(-self.priority, kind="stable")

    def curves(self, supplies, samples):
        """{state: (x, y)} with rows 2k and 2k + 1 the driving and receiving instance of the k-th sample."""
        supplies, samples = self.checked(supplies, samples)
        shifts = self.pairs[samples].reshape(2 * len(samples), -1)
        vdd = np.repeat(supplies, 2)
        return {state: self.model.transfer(state, vdd, shifts, self.points) for state in self.states}

    def margins(self, supplies, samples):
        return least_margins(self.states, self.curves(supplies, samples), len(np.atleast_1d(samples)))

    def sides(self, supplies, samples):
        """+1 where the left lobe (S1) of the limiting arc state is the smaller, −1 where the right one (S2) is."""
        curves = self.curves(supplies, samples)
        found = []
        for at in range(len(np.atleast_1d(samples))):
            loops = {state: margins.butterfly(*pick((x[2 * at:2 * at + 2], y[2 * at:2 * at + 2])), state.inverting)
                     for state, (x, y) in curves.items()}
            limiting = loops[margins.least({state: loop.snm for state, loop in loops.items()})[0]]
            found.append(1 if limiting.s1 <= limiting.s2 else -1)
        return np.array(found)


def least_margins(states, curves, count):
    """The least SNM over the arc states of each of count loops, from {state: (x, y)} holding both instances of each."""
    least = np.empty(count)
    for at in range(count):
        loops = {state: margins.snm(*pick((curves[state][0][2 * at:2 * at + 2], curves[state][1][2 * at:2 * at + 2])),
                                    state.inverting) for state in states}
        least[at] = margins.least(loops)[1]
    return least



def bumped(y):
    """True where a curve runs back against its swing, from either end to the other, by more than BUMP."""
    y = np.asarray(y, float)
    toward = (y - y[0]) * np.sign(y[-1] - y[0])
    return bool(np.max(np.maximum.accumulate(toward) - toward) > BUMP)


def window(x, y, vdd):
    """(low, high) input ends of the transition: the outermost inputs at which y has moved more than SWING of its swing
    from either end, or the ends of its largest step where no sample lies between, widened over any fold (a stretch
    where y runs back against its swing faster than the input), taken one solver step further out and kept RAIL·VDD
    from both rails."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    swing = y[-1] - y[0]
    if swing == 0:
        return RAIL * vdd, (1 - RAIL) * vdd
    progress = (y - y[0]) / swing
    moving = np.flatnonzero((progress > SWING) & (progress < 1 - SWING))
    if len(moving):
        first, last = moving[0], moving[-1]
    else:
        first = int(np.argmax(np.abs(np.diff(progress))))
        last = first + 1
    # a fold left outside the dense points would be skipped and read as a larger lobe
    folds = np.flatnonzero(np.diff(y) * np.sign(swing) < -np.diff(x))
    if len(folds):
        first, last = min(first, folds[0]), max(last, folds[-1] + 1)
    step = vdd / (len(x) - 1)
    low = min(max(x[first] - step, RAIL * vdd), (1 - 3 * RAIL) * vdd)
    high = max(min(x[last] + step, (1 - RAIL) * vdd), low + 2 * RAIL * vdd)
    return float(low), float(high)


def deck(subcircuit, models, process, temp, gmin=kit.GMIN):
    first, middle, _ = SEGMENTS
    total = sum(SEGMENTS)
    inputs = []
    for pin in subcircuit.inputs:
        name = pin.lower()
        inputs += [f"vsel_{name} sel_{name} 0 0", f"vhold_{name} hold_{name} 0 0",
                   f"bin_{name} {transfer.node(pin)} 0 v = v(sel_{name})*v(place) + v(hold_{name})"]
    return runner.fill(runner.template("failure.sp"), cell=subcircuit.name, process=process,
                       models=f'.include "{Path(models).resolve()}"', gmin=f"{gmin:g}", reltol=f"{transfer.RELTOL:g}",
                       temp=repr(float(temp)),
                       netlist=transfer.netlist(subcircuit), first=repr(first / total), second=repr((first + middle) / total),
                       inputs="\n".join(inputs))


class NgspiceTest(FailureTest):
    """The failure test on ngspice transfer curves of the kit netlist, in loads kept open for the whole search.

    Samples are taken one at a time, worst first by the guide's SNM at the supply, so that a failing supply usually
    stops at its first sample. With more than one load, run() evaluates as many samples at once as there are loads and
    still names the first failing sample in that order. Each curve has sum(SEGMENTS) + 1 points, FINE times as many
    where the guide's curve of the same instance has a bump, densest across the window that the guide's curve gives."""

    chunk = 1

    def __init__(self, cell, guide, folder, process="tt", temp=25.0, gmin=kit.GMIN, loads=1):
        if guide.cell != kit.short_name(cell):
            raise CavminError(f"the guide is a solver test of {guide.cell}, not of {kit.short_name(cell)}")
        if isinstance(loads, bool) or not isinstance(loads, int) or loads < 1:
            raise CavminError(f"{loads!r} ngspice loads; a search needs at least one")
        super().__init__(cell, guide.pairs)
        self.guide = guide
        self.folder = Path(folder)
        models, _ = kit.model_deck(process, self.folder / "models")
        text = deck(self.subcircuit, models, process, temp, gmin)
        self.sessions = []
        try:
            for number in range(loads):
                self.sessions.append(runner.Session(self.folder / ("session" if number == 0 else f"session{number}"), text,
                                                    compatible=False))
        except Exception:
            self.close()
            raise
        self.session = self.sessions[0]
        self.names = [device.name.lower() for device in self.subcircuit.devices]
        self.found = {}

    def close(self):
        for session in self.sessions:
            session.close()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()

    def run(self, vdd):
        if len(self.sessions) == 1:
            return super().run(vdd)
        order = np.asarray(self.ranked(vdd), int)
        if sorted(order.tolist()) != list(range(self.count)):
            raise CavminError(f"{self.cell}: the order of samples must hold each of the {self.count} samples once")
        least = math.inf
        for start in range(0, self.count, len(self.sessions)):
            part = order[start:start + len(self.sessions)]
            found = np.asarray(self.margins(np.full(len(part), vdd), part), float)
            if found.shape != part.shape or not np.all(np.isfinite(found)):
                raise CavminError(f"{self.cell}: the failure test gave no finite margin for every sample at {vdd:.6g} V")
            failing = np.flatnonzero(found <= 0)
            if len(failing):
                at = int(failing[0])
                # every load evaluated a sample, the failing one first in the order or not
                return Outcome("lo", int(part[at]), float(found[at]), start + len(part))
            least = min(least, float(found.min()))
        return Outcome("hi", None, least, self.count)

    def guided(self, supplies, samples):
        """Guide curves of each (supply, sample), solved together for those not yet at hand."""
        keys = list(zip(supplies.tolist(), samples.tolist()))
        missing = [key for key in dict.fromkeys(keys) if key not in self.found]
        if missing:
            curves = self.guide.curves(np.array([vdd for vdd, _ in missing]), np.array([sample for _, sample in missing]))
            for at, key in enumerate(missing):
                self.found[key] = {state: (x[2 * at:2 * at + 2], y[2 * at:2 * at + 2]) for state, (x, y) in curves.items()}
        return [self.found[key] for key in keys]

    def ranked(self, vdd):
        self.found = {}
        samples = np.arange(self.count)
        guides = self.guided(np.full(self.count, float(vdd)), samples)
        least = [margins.least({state: margins.snm(*pick(found[state]), state.inverting) for state in self.states})[1]
                 for found in guides]
        return np.argsort(least, kind="stable")

    def sweep(self, state, vdd, shifts, ends, name, fine=1):
        """Commands of one curve of state at vdd in fine·sum(SEGMENTS) + 1 points, written to name.raw."""
        levels = dict(state.side)
        lines = [f"alter vsupply dc={vdd!r}", f"alter vlow dc={ends[0]!r}", f"alter vhigh dc={ends[1]!r}"]
        for pin in self.subcircuit.inputs:
            swept = pin == state.pin
            lines += [f"alter vsel_{pin.lower()} dc={1.0 if swept else 0.0!r}",
                      f"alter vhold_{pin.lower()} dc={0.0 if swept else float(vdd * levels[pin])!r}"]
        lines += [f"alter vshift_{device} dc={float(shift)!r}" for device, shift in zip(self.names, shifts)]
        step = 1 / (fine * sum(SEGMENTS))
        lines += [f"dc vs 0 {1 + step / 2!r} {step!r}",
                  f"write {name}.raw v({transfer.node(state.pin)}) v({transfer.node(state.output)})", "destroy all"]
        return lines

    def margins(self, supplies, samples):
        supplies, samples = self.checked(supplies, samples)
        jobs = list(zip(supplies.tolist(), samples.tolist(), self.guided(supplies, samples)))
        if len(self.sessions) == 1 or len(jobs) == 1:
            return np.array([self.measured(self.session, *job) for job in jobs])

        # each load takes every n-th sample in a thread of its own, and its ngspice runs while the thread waits on the
        # pipe, so the loads run at once
        loads = self.sessions[:len(jobs)]

        def share(number):
            return [self.measured(loads[number], *job) for job in jobs[number::len(loads)]]

        least = np.empty(len(jobs))
        with ThreadPoolExecutor(len(loads)) as threads:
            for number, values in enumerate(list(threads.map(share, range(len(loads))))):
                least[number::len(loads)] = values
        return least

    def measured(self, session, vdd, sample, guides):
        """The least SNM over the arc states of one sample at vdd, from one batch of sweeps in session."""
        return margins.least(self.state_margins(session, vdd, sample, guides))[1]

    def state_margins(self, session, vdd, sample, guides):
        """{state: SNM} of one sample at vdd, from one batch of sweeps in session."""
        commands, names = [], []
        for number, state in enumerate(self.states):
            x, y = guides[state]
            for instance in range(2):
                name = f"curve{number}_{instance}"
                fine = FINE if bumped(y[instance]) else 1
                commands += self.sweep(state, vdd, self.pairs[sample, instance], window(x[instance], y[instance], vdd), name, fine)
                names.append((state, name, fine))
        session.send(commands)
        found = {}
        for state, name, fine in names:
            path = session.folder / f"{name}.raw"
            values = transfer.read_raw(path, ("v(v-sweep)", f"v({transfer.node(state.pin)})", f"v({transfer.node(state.output)})"),
                                       fine * sum(SEGMENTS) + 1)
            path.unlink()
            found.setdefault(state, []).append(values[1:])
        return {state: margins.snm(*found[state][0], *found[state][1], state.inverting) for state in self.states}


def pick(pair):
    """(x1, y1, x2, y2) of a loop from its two curves."""
    x, y = pair
    return x[0], y[0], x[1], y[1]
