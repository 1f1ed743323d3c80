import contextlib
import math
import numbers
import os
import shutil
import time
from pathlib import Path

import numpy as np
import pandas as pd

from cavmin import CavminError, kit, margins, measure, mismatch, vmin
from cavmin.arcs import cell_states
from cavmin.checks import solver as solver_check
from cavmin.checks import transient as transient_check
from cavmin.checks import vmin as vmin_check
from cavmin.failure import SOLVER_POINTS, NgspiceTest, SolverTest
from cavmin.solver import dc, transient
from cavmin.spice import transfer

CELLS = kit.STUDY_CELLS
# near each cell's Vmin at 25 C and 3 sigma, where the failure test spends its time
DC_SUPPLIES = {"inv_2": 0.20, "nor3_1": 0.27, "a2bb2oi_1": 0.25, "mux2i_1": 0.26, "xnor2_1": 0.25, "buf_8": 0.17}
PAIRS = 256
LEVEL = 3.0
SAMPLES = (1, 128)
TARGETS = {"dc": 10.0, "transient": 3.0}
TARGET_SAMPLES = 128
# ngspice's own run length and output step in the transient benchmark, shares of the solver's settling time: the
# comparison stage runs to 1.5 in steps of 1/400, and of 1/50 of the solver's output slew, to leave no doubt, while 1.05
# and 1/200 alone moved delay and slew by at most 0.02 % and 0.12 % against the first two (inv_2 and nor3_1, 128
# samples, a probe of the design review of this work)
BEST_STOP = 1.05
BEST_STEP = 1 / 200
# ngspice evaluations a sample of the per-sample search from the solver's confirmed bracket: 140 over the 64 reference
# samples of inv_2 and 130 over those of nor3_1 in the Vmin stage at 8b6691b, against 12 a sample of the whole bisection
BRACKETED = 2.2
NGSPICE_SAMPLES = 16
SPEED_COLUMNS = ["cell", "kind", "vdd_v", "arc_states", "cases", "points", "unit", "solver_us", "ngspice_us", "ngspice_over_solver",
                 "target", "status", "solver_warmup_s", "worst_vm_mv", "worst_snm_mv", "worst_delay_pct", "worst_slew_pct", "agrees"]

# the study
TEMPERATURES = (15.0, 25.0, 50.0, 100.0)
LEVELS = (3.0, 4.0, 5.0)
COUNT = 4096
PREFIX = 1024
TRAINING = 64
SCHEME_SAMPLES = 256
CORES = 8
LIMIT_HOURS = 4.0
# halvings of a set bisection that pass, on average over the settings; with the test at the top of the range a
# set bisection then takes about 8.5 N evaluations
PASSING = 7.5
ITEMS = ("unscreened set bisection", "screened set bisection", "screen training", "per-sample prefix", "final lo and hi",
         "worst sample bisection", "ngspice reference", "ngspice reference guide", "sampling schemes")
PROJECTION_COLUMNS = ["item", "cell", "engine", "evaluations", "loads", "ms_per_evaluation", "cost", "cpu_hours", "wall_hours",
                      "limit_hours", "status"]


@contextlib.contextmanager
def one_worker():
    saved = os.environ.get("CAVMIN_JOBS")
    os.environ["CAVMIN_JOBS"] = "1"
    try:
        yield
    finally:
        if saved is None:
            del os.environ["CAVMIN_JOBS"]
        else:
            os.environ["CAVMIN_JOBS"] = saved


def in_one_load(run, folder):
    """run()'s result and the CPU seconds of its ngspice runs, which must have been a single load under each arc
    state's folder whatever CAVMIN_JOBS says."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    before = vmin_check.children()
    with one_worker():
        found = run()
    spent = vmin_check.children() - before
    loads = [path for path in folder.rglob("part*") if path.is_dir()]
    if not loads or any(path.name != "part0" for path in loads):
        raise CavminError(f"{folder}: the ngspice batch ran in {len(loads)} loads, not one a state")
    return found, spent


def verdict(ratio, target):
    """met where ngspice's CPU is at least target times the solver's, missed below; no target gives 'no target'."""
    if target is None:
        return "no target"
    if not math.isfinite(ratio) or not math.isfinite(target) or target <= 0:
        raise CavminError(f"a ratio of {ratio!r} against a target of {target!r} is no figure")
    return "met" if ratio >= target else "missed"


def speed(units, solver_seconds, spice_seconds, target):
    """CPU microseconds of each engine per unit, their ratio and the verdict against target."""
    if isinstance(units, bool) or not isinstance(units, numbers.Integral) or units < 1:
        raise CavminError(f"{units!r} solved units; a benchmark needs at least one")
    for name, seconds in (("solver", solver_seconds), ("ngspice", spice_seconds)):
        if not isinstance(seconds, numbers.Real) or not math.isfinite(seconds) or seconds <= 0:
            raise CavminError(f"{name} CPU of {seconds!r} s is no measurement")
    ratio = spice_seconds / solver_seconds
    return {"solver_us": solver_seconds / units * 1e6, "ngspice_us": spice_seconds / units * 1e6, "ngspice_over_solver": ratio,
            "target": math.nan if target is None else target, "status": verdict(ratio, target)}


def largest(values):
    """The value of largest size, sign kept."""
    values = np.asarray(values, float)
    if values.ndim != 1 or not len(values) or not np.all(np.isfinite(values)):
        raise CavminError("no finite differences between the engines to pick the largest from")
    return float(values[int(np.argmax(np.abs(values)))])


def agrees(row):
    """Whether the engines agree on a benchmark row within the bounds of the agreement stages."""
    if row["kind"] == "dc":
        figures, bound = [row["worst_vm_mv"], row["worst_snm_mv"]], solver_check.BOUND * 1e3
    elif row["kind"] == "transient":
        figures, bound = [row["worst_delay_pct"], row["worst_slew_pct"]], transient_check.BOUND
    else:
        raise CavminError(f"a benchmark row of kind {row['kind']!r}")
    if not all(isinstance(value, numbers.Real) and math.isfinite(value) for value in figures):
        raise CavminError(f"{row['cell']} {row['kind']}: the engines' differences {figures} are not all numbers")
    return all(abs(value) <= bound for value in figures)


def speed_table(rows):
    """The benchmark's rows as a frame of SPEED_COLUMNS, each with its agreement."""
    frame = pd.DataFrame(rows)
    if frame.empty:
        raise CavminError("no benchmark rows")
    if missing := [column for column in SPEED_COLUMNS if column not in frame and column != "agrees"]:
        raise CavminError(f"benchmark rows without {', '.join(missing)}")
    frame["agrees"] = [agrees(row) for _, row in frame.iterrows()]
    return frame[SPEED_COLUMNS]


def dc_differences(state, mine, theirs):
    """Largest VM difference over the curves and SNM difference over the loops, solver less ngspice, in volts."""
    inverting = state.inverting
    (x1, y1), (x2, y2) = mine, theirs
    vm = [margins.switching_point(x1[at], y1[at]) - margins.switching_point(x2[at], y2[at]) for at in range(len(x1))]
    snm = [margins.snm(x1[at], y1[at], x1[at + 1], y1[at + 1], inverting) - margins.snm(x2[at], y2[at], x2[at + 1], y2[at + 1], inverting)
           for at in range(0, len(x1), 2)]
    return largest(vm), largest(snm)


def dc_speed(cell, vdd, pairs, device_tables, folder, process, temp):
    """Solver and ngspice CPU per solved point on both instances of every pair, every arc state, SOLVER_POINTS a curve."""
    states = solver_check.states(cell)
    shifts = pairs.reshape(-1, pairs.shape[2])
    supplies = np.full(len(shifts), vdd)

    # building the cell's lookups and compiling the kernel on its first call are timed on their own
    began = time.process_time()
    model = dc.Cell(cell, device_tables)
    for state in states:
        model.transfer(state, supplies[:2], shifts[:2], SOLVER_POINTS)
    warmup = time.process_time() - began

    began = time.process_time()
    mine = {state: model.transfer(state, supplies, shifts, SOLVER_POINTS) for state in states}
    solver_seconds = time.process_time() - began

    spice_seconds, vm, snm = 0.0, [], []
    cases = [(vdd, dict(zip(model.names, values))) for values in shifts]
    for number, state in enumerate(states):
        theirs, spent = in_one_load(lambda: transfer.curves(cell, state, cases, Path(folder) / f"{number}_{state.pin}", process, temp,
                                                            SOLVER_POINTS), Path(folder) / f"{number}_{state.pin}")
        spice_seconds += spent
        differences = dc_differences(state, mine[state], theirs)
        vm.append(differences[0])
        snm.append(differences[1])

    units = len(states) * len(shifts) * SOLVER_POINTS
    return {"cell": cell, "kind": "dc", "vdd_v": vdd, "arc_states": len(states), "cases": len(states) * len(shifts),
            "points": SOLVER_POINTS, "unit": "point", **speed(units, solver_seconds, spice_seconds, TARGETS["dc"]),
            "solver_warmup_s": warmup, "worst_vm_mv": largest(vm) * 1e3, "worst_snm_mv": largest(snm) * 1e3,
            "worst_delay_pct": math.nan, "worst_slew_pct": math.nan}


def transient_speed(cell, instances, device_tables, build, folder, process, temp, counts=SAMPLES):
    """Solver and ngspice CPU per transient sample at the middle slew and load of the ntv index, first arc state,
    rising input, for batches of each count taken from the start of instances."""
    if not counts or min(counts) < 1 or max(counts) > len(instances):
        raise CavminError(f"sample counts {counts} must each lie between 1 and {len(instances)}")
    thresholds = measure.Thresholds.from_header(kit.read_header())
    slews, loads = transient_check.index(cell, build)
    slew, load = transient_check.picked(slews)[1], transient_check.picked(loads)[1]
    state = solver_check.states(cell)[0]
    vdd = transient_check.GRID_SUPPLY

    began = time.process_time()
    model = transient.Cell(cell, device_tables)
    transient_check.solve_batch(model, vdd, slew, [(state, "rise", load, 0)], instances, thresholds, " warm-up")
    warmup = time.process_time() - began

    rows = []
    for count in counts:
        cases = [(state, "rise", load, at) for at in range(count)]
        corners, solved, solver_seconds, _ = transient_check.solve_batch(model, vdd, slew, cases, instances, thresholds,
                                                                         f" benchmark of {count}")
        where = Path(folder) / str(count)
        (measured, _), spice_seconds = in_one_load(
            lambda: transient_check.spice_batch(cell, model, vdd, corners, cases, instances, solved, where, process, temp, thresholds,
                                                BEST_STOP, BEST_STEP, None), where)
        delay = [transient_check.error(mine[0], theirs[0]) for mine, theirs in zip(solved, measured)]
        slew_out = [transient_check.error(mine[1], theirs[1]) for mine, theirs in zip(solved, measured)]
        rows.append({"cell": cell, "kind": "transient", "vdd_v": vdd, "arc_states": 1, "cases": count, "points": math.nan,
                     "unit": "sample", **speed(count, solver_seconds, spice_seconds,
                                               TARGETS["transient"] if count == TARGET_SAMPLES else None),
                     "solver_warmup_s": warmup, "worst_vm_mv": math.nan, "worst_snm_mv": math.nan,
                     "worst_delay_pct": largest(delay), "worst_slew_pct": largest(slew_out)})
    return rows


def solver_evaluation(cell, vdd, pairs, device_tables):
    """CPU seconds of one solver evaluation, SolverTest.margins over every pair at vdd divided by the pairs."""
    test = SolverTest(cell, device_tables, pairs)
    test.margins(np.full(2, vdd), np.arange(2))
    began = time.process_time()
    test.margins(np.full(len(pairs), vdd), np.arange(len(pairs)))
    return (time.process_time() - began) / len(pairs)


def process_seconds(pid):
    """CPU seconds that a running process has used so far, from /proc."""
    path = Path(f"/proc/{pid}/stat")
    try:
        fields = path.read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError):
        raise CavminError(f"no CPU time of process {pid} in {path}") from None


def ngspice_evaluation(cell, vdd, pairs, device_tables, folder, process, temp):
    """(CPU seconds of one ngspice evaluation, CPU seconds of the load of a search) over the given pairs.

    An evaluation counts the session's ngspice CPU and this process's margin code and file reading, not the guide's
    curves, which are solved before the timing."""
    guide = SolverTest(cell, device_tables, pairs)
    with NgspiceTest(cell, guide, folder, process, temp) as test:
        # the session stays open, so its CPU is read from /proc rather than from the rusage of finished children
        pid = test.session.process.pid
        load = process_seconds(pid)
        test.ranked(vdd)
        began = time.process_time()
        test.margins(np.full(len(pairs), vdd), np.arange(len(pairs)))
        own = time.process_time() - began
        spent = process_seconds(pid) - load
    if not spent > 0 or not load > 0:
        raise CavminError(f"{cell}: ngspice CPU of {spent!r} s for the evaluations and {load!r} s for the load are no measurement")
    return (spent + own) / len(pairs), load


# counting the study

def halvings(low=vmin.LOW, high=vmin.HIGH, tolerance=vmin.TOLERANCE):
    """Halvings of a search from low to high down to tolerance, as vmin.bisect and vmin.per_sample make them."""
    vmin.checked_range(low, high, tolerance)
    count = 0
    while high - low > tolerance:
        high = (low + high) / 2
        count += 1
    return count


def searched():
    """Evaluations of one sample's own bisection: the test at the top of the range and one at each halving."""
    return halvings() + 1


def set_evaluations(count, passing=PASSING, chunk=vmin_check.CHUNK, steps=None):
    """Evaluations of a set bisection over count samples: all of them at the top and at each passing halving, one
    chunk at each failing one."""
    steps = halvings() if steps is None else steps
    if count < 1 or chunk < 1:
        raise CavminError(f"a set of {count!r} samples in chunks of {chunk!r} is no set bisection")
    if not 0 <= passing <= steps:
        raise CavminError(f"{passing!r} passing halvings of {steps}")
    return count * (1 + passing) + min(chunk, count) * (steps - passing)


def checked_evaluations(count):
    """ngspice evaluations a sample of the reference's per-sample search, BRACKETED without a count."""
    if count is None:
        return BRACKETED
    if isinstance(count, bool) or not isinstance(count, numbers.Real) or not math.isfinite(count) or count <= 0:
        raise CavminError(f"{count!r} ngspice evaluations a sample")
    return float(count)


def study_items(states, count=COUNT, settings=len(TEMPERATURES) * len(LEVELS), temperatures=len(TEMPERATURES),
                passing=PASSING, ngspice_per_sample=None, screened_share=1.0, cores=CORES):
    """[(item, engine, evaluations, ngspice loads)] of one cell of the study.

    Screen training takes TRAINING one-state evaluations for each arc state and temperature, which cost one
    evaluation over every arc state each. screened_share is the share of an unscreened set bisection that a screened
    one evaluates, 1 until the screen exists."""
    if isinstance(states, bool) or not isinstance(states, numbers.Integral) or states < 1:
        raise CavminError(f"{states!r} arc states; a cell needs at least one")
    if not 0 < screened_share <= 1:
        raise CavminError(f"a screened share of {screened_share!r}")
    each = searched()
    reference = vmin.REFERENCE
    spice_each = checked_evaluations(ngspice_per_sample)
    unscreened = set_evaluations(count, passing)
    return [
        ("unscreened set bisection", "solver", settings * unscreened, 0),
        ("screened set bisection", "solver", settings * unscreened * screened_share, 0),
        ("screen training", "solver", temperatures * TRAINING, 0),
        ("per-sample prefix", "solver", settings * each * min(PREFIX, count), 0),
        ("final lo and hi", "solver", settings * 2 * count, 0),
        ("worst sample bisection", "solver", settings * each, 0),
        ("ngspice reference", "ngspice", settings * (set_evaluations(reference, passing, chunk=1) + reference * spice_each),
         settings * (1 + cores)),
        ("ngspice reference guide", "solver", settings * 2 * each * reference, 0),
        ("sampling schemes", "solver", 2 * SCHEME_SAMPLES * each, 0),
    ]


def checked_cost(cell, value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise CavminError(f"{cell}: {what} of {value!r} s is no measured cost")
    return float(value)


def scaled_costs(measured, shapes):
    """{cell: (seconds, source)} for every cell of shapes, {cell: (transistors, arc states)}.

    A measured cell keeps its own cost. Any other is given the largest measured cost per transistor and arc state
    times its own transistors and arc states."""
    if not measured:
        raise CavminError("no measured evaluation cost to scale from")
    for cell, (devices, states) in shapes.items():
        if devices < 1 or states < 1:
            raise CavminError(f"{cell}: {devices} transistors and {states} arc states")
    if missing := [cell for cell in measured if cell not in shapes]:
        raise CavminError(f"no transistors and arc states for {', '.join(missing)}")
    unit = max(checked_cost(cell, seconds, "an evaluation") / (shapes[cell][0] * shapes[cell][1]) for cell, seconds in measured.items())
    found = {}
    for cell, (devices, states) in shapes.items():
        if cell in measured:
            found[cell] = (float(measured[cell]), "measured")
        else:
            found[cell] = (unit * devices * states, f"scaled: {devices} transistors x {states} arc states")
    return found


def projection(solver_costs, spice_costs, load_costs, shapes, cores=CORES, limit=LIMIT_HOURS, **counting):
    """Rows of PROJECTION_COLUMNS: each item and cell, each item over all cells, and the total against the limit."""
    solver = scaled_costs(solver_costs, shapes)
    spice = scaled_costs(spice_costs, shapes)
    if not load_costs:
        raise CavminError("no measured ngspice load")
    load = max(checked_cost(cell, seconds, "a load") for cell, seconds in load_costs.items())
    rows = []
    for cell, (_, states) in shapes.items():
        for item, engine, evaluations, loads in study_items(states, cores=cores, **counting):
            seconds, source = (solver if engine == "solver" else spice)[cell]
            spent = evaluations * seconds + loads * (load_costs.get(cell, load) if loads else 0.0)
            rows.append({"item": item, "cell": cell, "engine": engine, "evaluations": evaluations, "loads": loads,
                         "ms_per_evaluation": seconds * 1e3, "cost": source, "cpu_hours": spent / 3600})
    frame = pd.DataFrame(rows)
    # agg takes engine as its own keyword, so the columns are named in a mapping
    sums = frame.groupby("item", sort=False).agg({"engine": "first", "evaluations": "sum", "loads": "sum",
                                                  "cpu_hours": "sum"}).reset_index()
    sums["cell"] = "all"
    total = frame["cpu_hours"].sum()
    wall = total / cores
    closing = pd.DataFrame([{"item": "total", "cell": "all", "cpu_hours": total, "wall_hours": wall, "limit_hours": limit,
                             "status": "met" if wall <= limit else "missed"}])
    found = pd.concat([frame, sums, closing], ignore_index=True).reindex(columns=PROJECTION_COLUMNS)
    # a set bisection's count is an average, so the counts are shown to the nearest evaluation
    found["evaluations"] = found["evaluations"].round().astype("Int64")
    found["loads"] = found["loads"].astype("Int64")
    return found


def shapes_of(cells=kit.STUDY_CELLS):
    """{cell: (transistors, arc states)} from the kit netlist and the cell's function."""
    found = {}
    for cell in cells:
        subcircuit = kit.read_cell(cell)
        found[kit.short_name(cell)] = (len(subcircuit.devices), len(cell_states(kit.FUNCTIONS[kit.short_name(cell)], subcircuit.inputs)))
    return found


# the stage

def notes(costs, loads, ngspice_per_sample):
    spice_each = checked_evaluations(ngspice_per_sample)
    lines = [f"evaluations: one sample at one supply over every arc state; N = {COUNT}, {len(TEMPERATURES) * len(LEVELS)} settings "
             f"({', '.join(f'{value:g}' for value in TEMPERATURES)} C x {', '.join(f'{value:g}' for value in LEVELS)} sigma)",
             f"set bisection: N at the top and at each passing halving, {vmin_check.CHUNK} at each failing one, {PASSING:g} of "
             f"{halvings()} halvings passing",
             "screened set bisection: counted as unscreened, an upper bound, as the screen is not built",
             f"screen training: {TRAINING} one-state evaluations for each arc state and temperature",
             f"ngspice reference: set bisection and per-sample search of {vmin.REFERENCE} samples, {spice_each} ngspice evaluations "
             f"a sample, one load for the set and one for each of {CORES} parts; its guide curves are solver evaluations",
             f"wall time: CPU over {CORES} cores, against {LIMIT_HOURS:g} hours"]
    lines += [f"{cell}: solver {solver * 1e3:.4g} ms, ngspice {spice * 1e3:.4g} ms an evaluation ({source})"
              for cell, ((solver, source), (spice, _)) in costs.items()]
    lines.append("ngspice load of a search: " + ", ".join(f"{cell} {seconds:.3g} s" for cell, seconds in loads.items())
                 + "; a cell not measured takes the largest")
    return lines


def stage(build, out, stamp, process="tt", temp=25.0, ngspice_per_sample=None, cells=CELLS, pair_count=PAIRS,
          sample_counts=SAMPLES, ngspice_samples=NGSPICE_SAMPLES):
    """Both benchmarks and the study's projection in one run; writes benchmark.csv and study_projection.csv under out,
    each after the stamp line of the run.

    cells, pair_count, sample_counts and ngspice_samples can be cut down for a short run. The projection still covers
    every study cell, scaling the cost of those not measured."""
    checked_evaluations(ngspice_per_sample)
    if stray := [cell for cell in cells if kit.short_name(cell) not in kit.STUDY_CELLS]:
        raise CavminError(f"{', '.join(stray)} is no study cell; the benchmark takes {', '.join(kit.STUDY_CELLS)}")
    build = Path(build)
    folder = build / "runs" / "benchmark"
    device_tables = dc.load_tables(process, temp, build)
    avts = mismatch.avt(build)
    rows, solver_costs, spice_costs, load_costs = [], {}, {}, {}
    for cell in cells:
        devices = kit.read_cell(cell).devices
        pairs = mismatch.sobol(devices, avts, pair_count, LEVEL)
        vdd = DC_SUPPLIES[cell]
        rows.append(dc_speed(cell, vdd, pairs, device_tables, folder / cell / "dc", process, temp))
        rows += transient_speed(cell, pairs.reshape(-1, len(devices)), device_tables, build, folder / cell / "transient", process, temp,
                                sample_counts)
        solver_costs[cell] = solver_evaluation(cell, vdd, pairs, device_tables)
        spice_costs[cell], load_costs[cell] = ngspice_evaluation(cell, vdd, pairs[:ngspice_samples], device_tables,
                                                                 folder / cell / "failure", process, temp)
    table = speed_table(rows)

    shapes = shapes_of()
    projected = projection(solver_costs, spice_costs, load_costs, shapes, ngspice_per_sample=ngspice_per_sample)
    solver_scaled, spice_scaled = scaled_costs(solver_costs, shapes), scaled_costs(spice_costs, shapes)
    costs = {cell: (solver_scaled[cell], spice_scaled[cell]) for cell in shapes}

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    first = out / "benchmark.csv"
    first.write_text(stamp + "# CPU of this process for the solver after a warm-up, and of the ngspice runs, each "
                     "on one thread and one load a state; solver_us and ngspice_us per unit\n"
                     + table.to_csv(index=False, float_format="%.4g"))
    second = out / "study_projection.csv"
    second.write_text(stamp + "".join(f"# {line}\n" for line in notes(costs, load_costs, ngspice_per_sample))
                      + projected.to_csv(index=False, float_format="%.4g"))

    print(table.to_string(index=False, float_format=lambda value: f"{value:.4g}"))
    print()
    print("\n".join(notes(costs, load_costs, ngspice_per_sample)))
    hours = projected[projected["cell"] != "all"].pivot(index="item", columns="cell", values="cpu_hours").reindex(
        index=list(ITEMS), columns=list(shapes))
    hours["all"] = hours.sum(axis=1)
    print(hours.to_string(float_format=lambda value: f"{value:.3g}"))
    closing = projected.iloc[-1]
    print(f"total {closing['cpu_hours']:.3g} CPU hours, {closing['wall_hours']:.3g} hours on {CORES} cores against "
          f"{LIMIT_HOURS:g}: {closing['status']}")

    if not table["agrees"].all():
        apart = table[~table["agrees"]]
        raise CavminError("the engines disagree on the benchmark's cases: " + "; ".join(
            f"{row['cell']} {row['kind']} {row['cases']}" for _, row in apart.iterrows()) + f" (written to {first})")
    return first, second

