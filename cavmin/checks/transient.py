import json
import multiprocessing
import resource
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pandas as pd

from cavmin import CavminError, kit, measure, tables
from cavmin.arcs import timing_groups
from cavmin.checks import solver as solver_check
from cavmin.liberty.characterise import EDGES
from cavmin.solver import dc, transient
from cavmin.spice import ramps, runner

# the index of the written ntv library is taken at its first, middle and last slew and load at 0.70 V, and at its
# middle slew and load at the other supplies
GRID_SUPPLY = 0.70
SUPPLIES = (0.70, 0.40, 1.10, 1.80)
GRID_SUPPLIES = (GRID_SUPPLY,)
CORNER = "ntv"
# the reduced sample of CI: one arc state of each pin and sense, the middle point at 0.70 V, the nominal cell and two
# instances
REDUCED_SAMPLES = 2
BOUND = 5.0
# the input holds its first rail for this share of the ramp before it moves
QUIET = 0.5
# ngspice runs to this many times the solver's settling time after the ramp starts, in steps of this share of it
STOP = 1.5
STEP_SHARE = 1 / 400
# the step is also held to this share of the solver's output slew, because a fast output edge under a slow input
# otherwise falls between a few time points: a2bb2oi_1 from A1_N at 1.80 V with a 40 ns input gave ngspice a slew of
# 0.386 ns in steps of a 400th of the run against 0.367 ns in steps ten times finer, where the solver has 0.366 ns
SLEW_SHARE = 1 / 50
COLUMNS = ["cell", "arc", "edge", "output_edge", "vdd", "slew", "load", "sample", "delay_solver", "delay_ngspice",
           "slew_solver", "slew_ngspice", "delay_error_pct", "slew_error_pct", "pass", "left_out"]
ENGINES = ("solver", "ngspice")
# each case's extreme bias of each kind over the cell's transistors, with the transistor, on both engines
REACH_COLUMNS = [f"{engine}_{quantity}{suffix}" for engine in ENGINES for quantity in dc.REACH for suffix in ("", "_device")]
# the edge of the tables that each extreme approaches
REACH_EDGES = {"least_vgs": tables.VGS[0], "greatest_vgs": tables.VGS[-1], "greatest_vds": tables.VDS[-1],
               "least_vbs": tables.VBS[0], "greatest_vbs": tables.VBS[-1], "greatest_vdb": tables.RAMPS["drain"]}
# a supply of a cell whose transient leaves the device tables is left out and must stand in signoff/pending under
# this key, followed by the cell and the supply in volts
LEFT_OUT_KEY = "plan:transient"


def picked(values):
    return [values[0], values[len(values) // 2], values[-1]]


def index(cell, build, corner=CORNER):
    """Slews and loads in seconds and farads of a cell's index at the corner: that of its characterisation, or that of
    the characterisation's first pass (the index stage) for a cell that the library does not hold yet."""
    short = kit.short_name(cell)
    paths = [Path(build) / "char" / corner / f"{short}.json", Path(build) / "index" / corner / f"{short}.json"]
    path = next((path for path in paths if path.is_file()), None)
    if path is None:
        raise CavminError(f"no {paths[0]} and no {paths[1]}; run the char or the index stage of {corner} first")
    try:
        found = json.loads(path.read_text())
        slews, loads = [float(value) for value in found["index_1"]], [float(value) for value in found["index_2"]]
    except (json.JSONDecodeError, KeyError, TypeError, ValueError):
        raise CavminError(f"{path}: no index_1 and index_2 of numbers") from None
    if len(slews) < 3 or len(loads) < 3 or min(slews + loads) <= 0:
        raise CavminError(f"{path}: an index needs three positive values or more")
    return slews, loads


def points(slews, loads, reduced=False, supplies=SUPPLIES, grid_supplies=GRID_SUPPLIES):
    """(vdd, slew, load) of every comparison point: nine at each of grid_supplies, one at each other supply."""
    if reduced:
        return [(GRID_SUPPLY, picked(slews)[1], picked(loads)[1])]
    found = []
    for vdd in supplies:
        if vdd in grid_supplies:
            found += [(vdd, slew, load) for slew in picked(slews) for load in picked(loads)]
        else:
            found.append((vdd, picked(slews)[1], picked(loads)[1]))
    return found


def reduced_states(states):
    """The first arc state of each pin and sense."""
    return [group[0] for group in timing_groups(states).values()]


def samples(cell, avts, count=solver_check.SAMPLES):
    """Shifts of the nominal cell and of the first count distinct instances of the fixed ±2σ pairs, taken in order."""
    pairs = solver_check.fixed_samples(cell, avts)
    found = []
    # the signs are drawn for pairs, so two instances can repeat each other
    for shifts in pairs.reshape(-1, pairs.shape[2]):
        if not any(np.array_equal(shifts, other) for other in found):
            found.append(shifts)
    if len(found) < count:
        raise CavminError(f"{kit.short_name(cell)}: only {len(found)} distinct instances among the fixed pairs, not {count}")
    return np.concatenate([np.zeros((1, pairs.shape[2])), found[:count]])


def error(solver, ngspice):
    """Error of the solver in percent of ngspice's value."""
    return 100.0 * (solver - ngspice) / abs(ngspice)


def output_rises(state, edge):
    return (edge == "rise") == (state.sense == "positive_unate")


def batches(states, points_found, shifts):
    """Cases grouped by supply and slew, each group on one time grid: [(vdd, slew, [(state, edge, load, sample)])]."""
    found = {}
    for vdd, slew, load in points_found:
        found.setdefault((vdd, slew), []).extend((state, edge, load, sample) for state in states for edge in EDGES
                                                  for sample in range(len(shifts)))
    return [(vdd, slew, cases) for (vdd, slew), cases in found.items()]


def solve_batch(model, vdd, slew, cases, shifts, thresholds, name):
    """Solver delay, slew, settling time, settled output and reach of the transistors' biases (dc.Cell.reach) of every
    case of one batch, and its CPU seconds."""
    count = len(cases)
    start = QUIET * measure.ramp_points(0, True, slew, 0, 1, thresholds)[1][0]
    corners, levels = None, np.empty((count, len(model.inputs), 2))
    for at, (state, edge, _, _) in enumerate(cases):
        mine, levels[at] = transient.ramp(state, model.inputs, edge, slew, [vdd], start, thresholds)
        if corners is None:
            corners = mine
        elif not np.allclose(mine, corners, rtol=0, atol=1e-18):
            raise CavminError(f"{model.short}: rising and falling ramps of slew {slew:.4g} s differ in length")
    supplies = np.full(count, vdd)
    offsets = np.array([shifts[sample] for *_, sample in cases])
    loads = np.array([load for _, _, load, _ in cases])
    began = time.process_time()
    final = model.solve(supplies, levels[:, :, -1], np.full((count, len(model.unknown)), vdd / 2), offsets)[:, 0]
    waves = model.run(supplies, offsets, loads, corners, levels, final=final, name=name)
    seconds = time.process_time() - began
    settled = waves.settled(final, supplies)
    found = []
    for at, (state, edge, load, sample) in enumerate(cases):
        pin = model.inputs.index(state.pin)
        delay, slew_out = measure.edge(waves.time, waves.inputs[at, pin], waves.nodes[at, 0], edge == "rise",
                                       output_rises(state, edge), 0.0, vdd, thresholds)
        found.append((delay, slew_out, settled[at], final[at], model.reach(vdd, waves.inputs[at].T, waves.nodes[at].T, offsets[at])))
    return corners, found, seconds, waves


def reach_row(model, found):
    """The extreme of each kind of bias over a case's transistors, each followed by the transistor's name."""
    row = []
    for column, quantity in enumerate(dc.REACH):
        values = found[:, column]
        at = int(np.argmin(values) if quantity.startswith("least") else np.argmax(values))
        row += [float(values[at]), model.names[at]]
    return row


def off_table_reason(error, cases):
    """The solver's off-table error with the arc state, input edge, load and sample of its case put first."""
    if error.case is None or not 0 <= error.case < len(cases):
        return str(error)
    state, edge, load, sample = cases[error.case]
    return f"{solver_check.arc_name(state)}, input {edge}, load {load:.4g} F, sample {sample}: {error}"


def solved_batch(model, batch, shifts, thresholds):
    """(corners, found, CPU seconds) of one batch, or (None, the reason, CPU seconds) where its solution leaves the
    device tables."""
    vdd, slew, cases = batch
    began = time.process_time()
    try:
        return solve_batch(model, vdd, slew, cases, shifts, thresholds, f" at {vdd:g} V, slew {slew:.4g} s")[:3]
    except tables.OffTable as error:
        return None, off_table_reason(error, cases), time.process_time() - began


# what the forked workers inherit: the cell with its packed tables, and the batches to solve
shared = {}


def solved_in_worker(number):
    return solved_batch(shared["model"], shared["batches"][number], shared["shifts"], shared["thresholds"])


def solve_batches(model, batches_found, shifts, thresholds):
    """(corners, found, CPU seconds) of every batch in order, the batches spread over the workers, largest first."""
    count = min(runner.workers(), len(batches_found))
    if count <= 1:
        return [solved_batch(model, batch, shifts, thresholds) for batch in batches_found]

    # the kernel is compiled here before the workers are forked, so that each inherits it with the packed tables
    # instead of compiling or loading it again
    model.compiled_charges([1.0], np.zeros((1, len(model.inputs))), np.full((1, len(model.unknown)), 0.5),
                           np.zeros((1, len(model.names))), [0.0])
    shared.update(model=model, batches=batches_found, shifts=shifts, thresholds=thresholds)
    order = sorted(range(len(batches_found)), key=lambda number: -len(batches_found[number][2]))
    try:
        with ProcessPoolExecutor(count, mp_context=multiprocessing.get_context("fork")) as pool:
            futures = {number: pool.submit(solved_in_worker, number) for number in order}
            return [futures[number].result() for number in range(len(batches_found))]
    finally:
        shared.clear()


def spice_batch(cell, model, vdd, corners, cases, shifts, solved, folder, process, temp, thresholds, stop=STOP,
                step_share=STEP_SHARE, slew_share=SLEW_SHARE, reach=False):
    """ngspice delay and slew of every case of one batch, one load for each arc state, and its CPU seconds; each case
    runs to stop times the solver's settling time from the ramp start, in steps of step_share of it and, unless
    slew_share is None, of no more than slew_share of the solver's output slew. With reach, ngspice also writes every
    net of the cell, and each case's reach of the transistors' biases follows its delay and slew."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = [None] * len(cases)
    for number, state in enumerate(dict.fromkeys(case[0] for case in cases)):
        mine = [at for at, case in enumerate(cases) if case[0] == state]
        runs = []
        for at in mine:
            _, edge, load, sample = cases[at]
            settled = solved[at][2]
            if not np.isfinite(settled):
                raise CavminError(f"{model.short} {solver_check.arc_name(state)}: case {at} never settles in the solver")
            if not solved[at][1] > 0:
                raise CavminError(f"{model.short} {solver_check.arc_name(state)}: case {at} has no output slew in the solver")
            window = max(settled, corners[1]) - corners[0]
            step = window * step_share if slew_share is None else min(window * step_share, solved[at][1] * slew_share)
            runs.append(ramps.Ramp(vdd, tuple(float(value) for value in shifts[sample]), load, edge, float(corners[0]),
                                   float(corners[1]), float(corners[0] + stop * window), float(step)))
        nets = model.unknown if reach else ()
        waves = ramps.run(cell, state, runs, Path(folder) / f"{number}_{state.pin}", process, temp, nets=nets)
        for at, ramp, (stamp, volts_in, volts_out, *others) in zip(mine, runs, waves):
            final = solved[at][3]
            if abs(volts_out[-1] - final) > transient.SETTLED * vdd:
                raise CavminError(f"{model.short} {solver_check.arc_name(state)} {ramp.edge} at {vdd:g} V, load {ramp.load:.4g} F: "
                                  f"ngspice ends at {volts_out[-1]:.4g} V, not within {transient.SETTLED:g} of VDD of "
                                  f"{final:.4g} V")
            found[at] = measure.edge(stamp, volts_in, volts_out, ramp.edge == "rise", output_rises(state, ramp.edge), 0.0, vdd,
                                     thresholds)
            if reach:
                levels = dict(state.side)
                inputs = np.array([volts_in if pin == state.pin else np.full(len(stamp), vdd * levels[pin]) for pin in model.inputs])
                found[at] = (*found[at], model.reach(vdd, inputs.T, others[0].T, ramp.shifts))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return found, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def agreement(cell, process, temp, build, avts, device_tables, sample_set="full", supplies=SUPPLIES, grid_supplies=GRID_SUPPLIES):
    """Solver against ngspice delay and slew of one cell, over every point ("full") or over the reduced sample
    ("reduced"), with each case's reach of the transistors' biases on both engines; returns (frame, seconds of each
    engine)."""
    if sample_set not in ("full", "reduced"):
        raise CavminError(f"the transient agreement has a full and a reduced sample, not {sample_set!r}")
    reduced = sample_set == "reduced"
    cell = kit.short_name(cell)
    model = transient.Cell(cell, device_tables)
    thresholds = measure.Thresholds.from_header(kit.read_header())
    states = solver_check.states(cell)
    shifts = samples(cell, avts, REDUCED_SAMPLES if reduced else solver_check.SAMPLES)
    if reduced:
        states = reduced_states(states)
    rows, seconds = [], {"solver": 0.0, "ngspice": 0.0}
    grouped = batches(states, points(*index(cell, build), reduced, supplies, grid_supplies), shifts)
    for (vdd, slew, cases), (corners, solved, spent) in zip(grouped, solve_batches(model, grouped, shifts, thresholds)):
        seconds["solver"] += spent
        if corners is None:
            rows += [[cell, solver_check.arc_name(state), edge, "rise" if output_rises(state, edge) else "fall", vdd, slew, load,
                      sample] + [np.nan] * 6 + [False, solved] + [np.nan, ""] * (len(REACH_COLUMNS) // 2)
                     for state, edge, load, sample in cases]
            continue
        folder = Path(build) / "runs" / "transient" / cell / f"{vdd:g}_{slew:.4g}"
        measured, spent = spice_batch(cell, model, vdd, corners, cases, shifts, solved, folder, process, temp, thresholds,
                                      reach=True)
        seconds["ngspice"] += spent
        for (state, edge, load, sample), mine, theirs in zip(cases, solved, measured):
            delay_error, slew_error = error(mine[0], theirs[0]), error(mine[1], theirs[1])
            rows.append([cell, solver_check.arc_name(state), edge, "rise" if output_rises(state, edge) else "fall", vdd, slew,
                         load, sample, mine[0], theirs[0], mine[1], theirs[1], delay_error, slew_error,
                         abs(delay_error) <= BOUND and abs(slew_error) <= BOUND, ""]
                        + reach_row(model, mine[4]) + reach_row(model, theirs[2]))
    frame = pd.DataFrame(rows, columns=COLUMNS + REACH_COLUMNS)
    frame["sample_set"] = sample_set
    return frame, seconds


def worst(frame, kind):
    """The row of the largest error of delay or slew."""
    column = f"{kind}_error_pct"
    if frame.empty or frame[column].isna().any():
        raise CavminError(f"no {kind} errors to pick the worst from")
    return frame.loc[frame[column].abs().idxmax()]


def left_out_keys(pending):
    """{(cell, supply)} of the rows of a pending file under LEFT_OUT_KEY; a garbled row raises."""
    path = Path(pending)
    if not path.is_file():
        raise CavminError(f"no {path}")
    found = set()
    for line in path.read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() and not line.startswith("#") else ""
        if not key.startswith(LEFT_OUT_KEY + ":"):
            continue
        parts = key.split(":")
        try:
            found.add((parts[2], float(parts[3])))
        except (IndexError, ValueError):
            raise CavminError(f"{path}: {key} names no cell and supply") from None
        if len(parts) != 4:
            raise CavminError(f"{path}: {key} names no cell and supply")
    return found


def left_out(frame):
    return frame["left_out"].astype(object).fillna("").astype(str) != ""


def reach(frame):
    """The extreme of each kind of bias of each cell over the cases that ran, on each engine, with its transistor, case
    and the room left to the tables' edge (negative past it); one row a cell, engine and kind."""
    missing = [column for column in REACH_COLUMNS if column not in frame]
    if missing:
        raise CavminError(f"no {missing[0]} column to read the reach from")
    rows = []
    for cell, group in frame[~left_out(frame)].groupby("cell", sort=False):
        for engine in ENGINES:
            for quantity in dc.REACH:
                column = f"{engine}_{quantity}"
                values = pd.to_numeric(group[column], errors="coerce")
                if values.isna().any():
                    raise CavminError(f"{cell}: {column} is missing or not a number in a case that ran")
                least = quantity.startswith("least")
                row = group.loc[values.idxmin() if least else values.idxmax()]
                value, edge = float(row[column]), float(REACH_EDGES[quantity])
                rows.append([cell, engine, quantity, value, row[f"{column}_device"], row["vdd"], row["arc"], row["edge"], row["slew"],
                             row["load"], row["sample"], edge, value - edge if least else edge - value])
    return pd.DataFrame(rows, columns=["cell", "engine", "bias", "value_v", "transistor", "vdd_v", "arc", "input_edge", "slew_s",
                                       "load_f", "sample", "table_edge_v", "room_v"])


def summary(frame, pending=None):
    """Lines of the worst errors of each cell and supply, one line a supply left out, and one line a point that misses.

    A supply left out because its transient leaves the device tables misses unless pending names it; a supply that
    pending names but that ran in full and passed misses too, so that its row is removed."""
    lines, misses = [], []
    listed = left_out_keys(pending) if pending is not None else set()
    left = left_out(frame)
    for (cell, vdd), rows in frame[left].groupby(["cell", "vdd"], sort=False):
        reasons = sorted(set(rows["left_out"]))
        lines.append(f"{cell} at {vdd:g} V: {len(rows)} edges left out, as the solver leaves its tables ({reasons[0]})")
        if (cell, float(vdd)) not in listed:
            misses.append(f"{cell} at {vdd:g} V is left out ({reasons[0]}) but signoff/pending has no {LEFT_OUT_KEY}:{cell}:{vdd:g}")
    for (cell, vdd), rows in frame[~left].groupby(["cell", "vdd"], sort=False):
        if (cell, float(vdd)) in listed and rows["pass"].all():
            misses.append(f"{cell} at {vdd:g} V ran and passed, so its row {LEFT_OUT_KEY}:{cell}:{vdd:g} must leave signoff/pending")
    frame = frame[~left]
    for (cell, vdd), rows in frame.groupby(["cell", "vdd"], sort=False):
        delay, slew = worst(rows, "delay"), worst(rows, "slew")
        lines.append(f"{cell} at {vdd:g} V: {len(rows)} edges, worst delay error {delay['delay_error_pct']:+.2f} % "
                     f"({delay['arc']} {delay['edge']}, slew {delay['slew']:.4g} s, load {delay['load']:.4g} F, sample "
                     f"{delay['sample']}), worst slew error {slew['slew_error_pct']:+.2f} % ({slew['arc']} {slew['edge']}, "
                     f"slew {slew['slew']:.4g} s, load {slew['load']:.4g} F, sample {slew['sample']})")
    reached = reach(frame)
    for (cell, engine), rows in reached.groupby(["cell", "engine"], sort=False):
        tightest = rows.loc[rows["room_v"].idxmin()]
        lines.append(f"{cell} on {engine}: " + ", ".join(f"{row['bias']} {row['value_v']:+.4f} V ({row['transistor']} at "
                                                         f"{row['vdd_v']:g} V)" for _, row in rows.iterrows())
                     + f"; least room to the tables' edges {tightest['room_v'] * 1e3:.0f} mV ({tightest['bias']})")
    for _, row in reached[reached["room_v"] < -tables.EDGE].iterrows():
        misses.append(f"{row['cell']} on {row['engine']}: {row['transistor']} reaches {row['bias']} {row['value_v']:+.4f} V past "
                      f"the tables' edge of {row['table_edge_v']:+.2f} V ({row['arc']} input {row['input_edge']} at "
                      f"{row['vdd_v']:g} V, sample {row['sample']})")
    for _, row in frame[~frame["pass"]].iterrows():
        misses.append(f"{row['cell']} {row['arc']} input {row['edge']} at {row['vdd']:g} V, slew {row['slew']:.4g} s, load "
                      f"{row['load']:.4g} F, sample {row['sample']}: delay {row['delay_error_pct']:+.2f} %, slew "
                      f"{row['slew_error_pct']:+.2f} %")
    return lines, misses
