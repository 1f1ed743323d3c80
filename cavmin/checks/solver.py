import time
from pathlib import Path

import numpy as np
import pandas as pd

from cavmin import CavminError, kit, margins, mismatch
from cavmin.arcs import cell_states
from cavmin.solver import dc
from cavmin.spice import runner, transfer

SUPPLIES = (0.10, 0.15, 0.20, 0.30, 0.50, 0.70, 1.80)
SAMPLES = 8
# the reduced sample of CI for the cells built after inv_2 and nor3_1: three supplies and the first two fixed pairs
REDUCED_SUPPLIES = (0.20, 0.40, 0.70)
REDUCED_SAMPLES = 2
# the sample of the study's other temperatures: three supplies and every fixed pair; 0.15 V lies near the 3 sigma Vmin of
# inv_2 at 100 C (138 mV)
TEMPERATURE_SUPPLIES = (0.15, 0.20, 0.70)
# supplies and fixed pairs of each sample set
SAMPLE_SETS = {"full": (SUPPLIES, SAMPLES), "reduced": (REDUCED_SUPPLIES, REDUCED_SAMPLES),
               "temperature": (TEMPERATURE_SUPPLIES, SAMPLES)}
LEVEL = 2.0
SIGNS_SEED = 3
POINTS = 401
# bound against ngspice on VM and SNM, and the tighter bound on SNM below a supply of 0.5 V
BOUND = 0.010
TARGET = 0.005
TARGET_BELOW = 0.5


def states(cell):
    return cell_states(kit.FUNCTIONS[kit.short_name(cell)], kit.read_cell(cell).inputs)


def arc_name(state):
    return f"{state.pin}->{state.output} {state.side_text}"


def fixed_samples(cell, avts, count=SAMPLES, level=LEVEL, seed=SIGNS_SEED):
    """Shifts of the loop pair at ±level sigma, shape (count, 2, transistors), with signs drawn once from a fixed seed."""
    devices = kit.read_cell(cell).devices
    if missing := sorted({device.model for device in devices} - set(avts)):
        raise CavminError(f"{kit.short_name(cell)}: no A_VT for {', '.join(missing)}")
    sigma = np.array([mismatch.sigma(device.model, device.width, device.length, avts[device.model]) for device in devices])
    signs = np.random.default_rng(seed).choice((-1.0, 1.0), size=(count, 2, len(devices)))
    return level * signs * sigma[None, None, :]


def cases(cell, avts, sample_set="full"):
    """(VDD, sample, instance, shifts) of every curve of a sample set: at each of its supplies the nominal curve once,
    then both instances of each of its fixed pairs."""
    if sample_set not in SAMPLE_SETS:
        raise CavminError(f"no sample set {sample_set!r}; the sets are {', '.join(SAMPLE_SETS)}")
    supplies, count = SAMPLE_SETS[sample_set]
    pairs = fixed_samples(cell, avts)[:count]
    found = []
    for vdd in supplies:
        found.append((vdd, 0, 1, np.zeros(pairs.shape[2])))
        for sample, pair in enumerate(pairs, start=1):
            found += [(vdd, sample, instance + 1, pair[instance]) for instance in range(2)]
    return found


def figures(state, keys, inputs, outputs):
    """VM of every curve and SNM of every loop, from one engine's curves named by (VDD, sample, instance)."""
    inverting = state.inverting
    index = {key: at for at, key in enumerate(keys)}
    rows = []
    for (vdd, sample, instance), at in index.items():
        rows.append(("vm", vdd, sample, instance, margins.switching_point(inputs[at], outputs[at])))
        if instance == 1:
            if sample and (vdd, sample, 2) not in index:
                raise CavminError(f"sample {sample} at {vdd:g} V has no second instance to close its loop")
            other = index[(vdd, sample, 2)] if sample else at
            rows.append(("snm", vdd, sample, 0, margins.snm(inputs[at], outputs[at], inputs[other], outputs[other], inverting)))
    return pd.DataFrame(rows, columns=["figure", "vdd", "sample", "instance", "value"])


def compare(solver, ngspice):
    """One row a figure with both engines' values and the error of the solver against ngspice."""
    keys = ["figure", "vdd", "sample", "instance"]
    if len(solver) != len(ngspice) or solver[keys].duplicated().any() or ngspice[keys].duplicated().any():
        raise CavminError("the two engines did not give the same figures")
    frame = solver.merge(ngspice, on=keys, suffixes=("_solver", "_ngspice"), how="outer", validate="one_to_one")
    if frame[["value_solver", "value_ngspice"]].isna().any().any():
        raise CavminError("a figure of one engine has no counterpart in the other")
    frame["error"] = frame["value_solver"] - frame["value_ngspice"]
    low = (frame["figure"] == "snm") & (frame["vdd"] < TARGET_BELOW)
    frame["pass"] = frame["error"].abs() <= BOUND
    frame.loc[low, "pass"] = frame.loc[low, "error"].abs() <= TARGET
    return frame


def worst(frame, figure, below=None):
    """The row of the largest error of one figure, optionally only at supplies below a level."""
    rows = frame[frame["figure"] == figure]
    if below is not None:
        rows = rows[rows["vdd"] < below]
    if rows.empty:
        raise CavminError(f"no {figure} figures to pick the worst from")
    return rows.loc[rows["error"].abs().idxmax()]


def agreement(cell, process, temp, build, avts, device_tables, sample_set="full"):
    """Solver against ngspice over every arc state and the supplies and fixed samples of a sample set of one cell;
    returns (frame, seconds).

    The ngspice loads of every arc state share one pool, so that no worker waits for the slowest load of a state."""
    cell = kit.short_name(cell)
    model = dc.Cell(cell, device_tables)
    curves = cases(cell, avts, sample_set)
    supplies = np.array([vdd for vdd, *_ in curves])
    shifts = np.array([values for *_, values in curves])
    keys = [(vdd, sample, instance) for vdd, sample, instance, _ in curves]
    seconds = {"solver": 0.0, "ngspice": 0.0}
    mine, runs, readers = {}, [], {}
    for number, state in enumerate(states(cell)):
        start = time.perf_counter()
        mine[state] = figures(state, keys, *model.transfer(state, supplies, shifts, POINTS))
        seconds["solver"] += time.perf_counter() - start
        # a pin can have several arc states, so each state runs in a folder of its own, and each temperature too
        folder = Path(build) / "runs" / "agreement" / f"{process}_{temp:g}" / f"{cell}_{number}_{state.pin}"
        planned, readers[state] = transfer.planned(cell, state, [(vdd, dict(zip(model.names, values))) for vdd, values in
                                                                 zip(supplies, shifts)], folder, process, temp, POINTS)
        runs += planned
    start = time.perf_counter()
    runner.run_all(runs)
    seconds["ngspice"] += time.perf_counter() - start
    frames = []
    for state in states(cell):
        frame = compare(mine[state], figures(state, keys, *readers[state]()))
        frame.insert(0, "arc", arc_name(state))
        frame.insert(0, "cell", cell)
        frame["sample_set"] = sample_set
        frames.append(frame)
    return pd.concat(frames, ignore_index=True), seconds


def summary(frame):
    """Lines of worst figures and the misses, if any."""
    lines, misses = [], []
    for cell, rows in frame.groupby("cell", sort=False):
        vm, snm = worst(rows, "vm"), worst(rows, "snm")
        low = rows[(rows["figure"] == "snm") & (rows["vdd"] < TARGET_BELOW)]
        target = worst(rows, "snm", TARGET_BELOW) if not low.empty else None
        lines.append(f"{cell}: {len(rows[rows['figure'] == 'vm'])} VM and {len(rows[rows['figure'] == 'snm'])} SNM figures; "
                     f"worst VM error {vm['error'] * 1e3:+.3f} mV ({vm['arc']}, {vm['vdd']:g} V, sample {vm['sample']}), "
                     f"worst SNM error {snm['error'] * 1e3:+.3f} mV ({snm['arc']}, {snm['vdd']:g} V, sample {snm['sample']})"
                     + (f", worst SNM error below {TARGET_BELOW:g} V {target['error'] * 1e3:+.3f} mV against its {TARGET * 1e3:g} mV bound"
                        if target is not None else ""))
        for _, row in rows[~rows["pass"]].iterrows():
            misses.append(f"{cell} {row['arc']} {row['figure'].upper()} at {row['vdd']:g} V sample {row['sample']} "
                          f"instance {row['instance']}: solver {row['value_solver'] * 1e3:.3f} mV, ngspice "
                          f"{row['value_ngspice'] * 1e3:.3f} mV, error {row['error'] * 1e3:+.3f} mV")
    return lines, misses
