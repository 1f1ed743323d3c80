import resource
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pandas as pd

from cavmin import CavminError, kit, mismatch, tables, vmin
from cavmin.failure import NgspiceTest, SolverTest
from cavmin.solver import dc
from cavmin.spice import runner

LEVEL = 3.0
COUNT = 256
# the reduced sample of CI: 64 pairs and a reference set of the 2 worst and 6 fixed samples
REDUCED_COUNT = 64
REDUCED_WORST = 2
REDUCED_REFERENCE = 8
# bound of the solver's Vmin against the ngspice bisection on the same samples
BOUND = 0.010
# solver samples a failure test takes at once when a priority ranks them
CHUNK = 16
SUMMARY_COLUMNS = ("cell", "process", "temp", "level", "samples", "solver_vmin_all_v", "solver_worst_all", "reference_samples",
                   "solver_vmin_v", "solver_worst", "ngspice_vmin_v", "ngspice_worst", "error_mv", "pass",
                   "largest_sample_error_mv", "largest_sample_error_at", "samples_pass", "reach_worst_sigma",
                   "reach_farthest_sigma", "reach_r_squared", "nfet_residual_pct", "pfet_residual_pct", "solver_seconds", "ngspice_seconds")


def normals(cell, pairs, avts, level, count):
    """The normal coordinates z of each sample, shape (samples, 2·transistors), undoing sigma and the level scale."""
    devices = kit.read_cell(cell).devices
    sigmas = np.array([mismatch.sigma(device.model, device.width, device.length, avts[device.model]) for device in devices])
    return (pairs / (sigmas * mismatch.level_scale(level, count))).reshape(len(pairs), -1)


class Remembered(SolverTest):
    """The solver test that keeps each curve it solves and each margin it finds by supply and by the sample's number in
    the whole set, and starts from margins found by another search of the same set."""

    def __init__(self, cell, device_tables, pairs, numbers, found=None, priority=None, chunk=None):
        super().__init__(cell, device_tables, pairs, priority=priority, chunk=chunk)
        numbers = np.asarray(numbers)
        if numbers.shape != (self.count,) or numbers.dtype.kind not in "iu" or len(set(numbers.tolist())) != self.count:
            raise CavminError(f"{self.cell}: a distinct sample number for each of {self.count} samples, not {numbers!r}")
        self.numbers = numbers
        self.found = dict(found or {})
        self.kept = {}

    def keys(self, supplies, samples):
        return list(zip(supplies.tolist(), self.numbers[samples].tolist()))

    @staticmethod
    def missing(keys, samples, store):
        """{key: sample} of the keys that the store does not hold yet, each once."""
        return {key: sample for key, sample in zip(keys, samples.tolist()) if key not in store}

    def curves(self, supplies, samples):
        supplies, samples = self.checked(supplies, samples)
        keys = self.keys(supplies, samples)
        missing = self.missing(keys, samples, self.kept)
        if missing:
            solved = super().curves(np.array([vdd for vdd, _ in missing]), np.array(list(missing.values())))
            for row, key in enumerate(missing):
                self.kept[key] = {state: (x[2 * row:2 * row + 2], y[2 * row:2 * row + 2]) for state, (x, y) in solved.items()}
        return {state: tuple(np.concatenate([self.kept[key][state][end] for key in keys]) for end in range(2))
                for state in self.states}

    def margins(self, supplies, samples):
        supplies, samples = self.checked(supplies, samples)
        keys = self.keys(supplies, samples)
        missing = self.missing(keys, samples, self.found)
        if missing:
            least = super().margins(np.array([vdd for vdd, _ in missing]), np.array(list(missing.values())))
            self.found.update(zip(missing, least.tolist()))
        return np.array([self.found[key] for key in keys])


def solver_samples(cell, process, temp, build, pairs):
    """Per-sample Vmin of the solver for a part of the samples, in a worker of its own."""
    started = time.process_time()
    test = SolverTest(cell, dc.load_tables(process, temp, build), pairs)
    return vmin.per_sample(test), time.process_time() - started


def solver_per_sample(cell, process, temp, build, pairs, pool, workers):
    """Per-sample Vmin of the solver, the samples split among workers; returns (Vmin of each sample, CPU seconds)."""
    parts = np.array_split(np.arange(len(pairs)), min(workers, len(pairs)))
    found = list(pool.map(solver_samples, *zip(*[(cell, process, temp, build, pairs[part]) for part in parts])))
    return np.concatenate([values for values, _ in found]), sum(seconds for _, seconds in found)


def solver_part(cell, process, temp, build, pairs, numbers):
    """Per-sample Vmin of the solver for the samples of the given numbers, the side of each at its own Vmin, and the
    margins found on the way; returns them with the CPU seconds of this worker."""
    started = time.process_time()
    test = Remembered(cell, dc.load_tables(process, temp, build), pairs[numbers], numbers)
    vmins = vmin.per_sample(test)
    sides = test.sides(vmins, np.arange(len(numbers)))
    return vmins, sides, test.found, time.process_time() - started


def solver_set(cell, process, temp, build, pairs, priority, found):
    started = time.process_time()
    test = Remembered(cell, dc.load_tables(process, temp, build), pairs, np.arange(len(pairs)), found, priority, CHUNK)
    return vmin.bisect(test), time.process_time() - started


def children():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def ngspice_samples(cell, process, temp, build, pairs, guesses, folder):
    """Per-sample Vmin of ngspice from a bracket around each guess, guided by the solver, in one load.

    Returns Vmin of each sample, the CPU seconds of this worker and those of its ngspice."""
    started, before = time.process_time(), children()
    guide = SolverTest(cell, dc.load_tables(process, temp, build), pairs)
    with NgspiceTest(cell, guide, folder, process, temp) as test:
        found = vmin.bracketed(test, guesses)
    return found, time.process_time() - started, children() - before


def reference_sets(cell, process, temp, build, pairs, chosen, priority, found, folder, loads):
    """The solver's bisection of the reference set, then the ngspice bisection of the same set in the given number of
    loads, guided by the curves that the first has solved.

    Returns both searches, the CPU seconds of this worker and those of its ngspice."""
    started, before = time.process_time(), children()
    test = Remembered(cell, dc.load_tables(process, temp, build), pairs[chosen], chosen, found, priority, CHUNK)
    mine = vmin.bisect(test)
    with NgspiceTest(cell, test, folder, process, temp, loads=loads) as ngspice:
        theirs = vmin.bisect(ngspice)
    return mine, theirs, time.process_time() - started, children() - before


def residuals(build):
    """Residual in percent of the Pelgrom fit at each device's cell size, from build/pelgrom/fit.csv."""
    path = Path(build) / "pelgrom" / "fit.csv"
    if not path.is_file():
        raise CavminError(f"no {path}; run the Pelgrom fit first")
    fit = pd.read_csv(path)
    found = {}
    for device in kit.DEVICES:
        width, length = tables.size(device)
        row = fit[(fit["device"] == device) & np.isclose(fit["w_um"], width) & np.isclose(fit["l_um"], length)]
        if len(row) != 1:
            raise CavminError(f"{path}: {len(row)} rows of {device} at {width:g}/{length:g}, not one")
        found[device] = float(row["residual_pct"].iloc[0])
    return found


def within(error_mv):
    """True where the solver's Vmin lies within BOUND of ngspice's."""
    if not np.isfinite(error_mv):
        raise CavminError(f"a Vmin error of {error_mv!r} mV is no number")
    return bool(abs(error_mv) <= BOUND * 1e3)


def largest(errors):
    """(sample, error) of the largest per-sample error in size, from a Series indexed by sample."""
    errors = pd.Series(errors, dtype=float)
    if errors.empty or errors.isna().any():
        raise CavminError("per-sample Vmin errors are missing for some reference samples")
    at = errors.abs().idxmax()
    return int(at), float(errors[at])


def agreement(cell, process, temp, build, level=LEVEL, count=COUNT, worst=vmin.WORST, reference=vmin.REFERENCE):
    """Solver Vmin over the whole Sobol set and over the reference set, against the ngspice bisection on the latter.

    Returns (per-sample frame, summary row)."""
    cell = kit.short_name(cell)
    avts = mismatch.avt(build)
    fit = residuals(build)
    pairs = mismatch.sobol(kit.read_cell(cell).devices, avts, count, level)
    workers = max(1, min(runner.workers(), count))
    folder = Path(build) / "runs" / "vmin" / f"{cell}_{process}_{temp:g}"

    with ProcessPoolExecutor(max_workers=workers) as pool:
        shares = np.array_split(np.arange(count), min(workers, count))
        found = list(pool.map(solver_part, *zip(*[(cell, process, temp, build, pairs, share) for share in shares])))
        vmins, sides = (np.concatenate([values[at] for values in found]) for at in range(2))
        margins = {key: value for *_, share, _ in found for key, value in share.items()}
        solver_seconds = sum(seconds for *_, seconds in found)

        # the two longest jobs go first. The ngspice bisection of the reference set, the longest of all with the
        # compiled solver, runs in a load for each worker, and the per-sample ngspice search is split among the
        # workers, each part in a load of its own, so that the workers finish together
        chosen = vmin.reference_set(vmins, worst, reference)
        searched = pool.submit(reference_sets, cell, process, temp, build, pairs, chosen, vmins[chosen], margins, folder / "set",
                               workers)
        whole = pool.submit(solver_set, cell, process, temp, build, pairs, vmins, margins)
        parts = np.array_split(np.arange(len(chosen)), min(workers, len(chosen)))
        samples = [pool.submit(ngspice_samples, cell, process, temp, build, pairs[chosen[part]], vmins[chosen[part]],
                               folder / f"samples{number}") for number, part in enumerate(parts)]
        mine, theirs, first, ngspice_seconds = searched.result()
        whole, second = whole.result()
        samples = [job.result() for job in samples]
    each = np.concatenate([values for values, *_ in samples])
    # the ngspice workers' own time is the guide's solver and the margin code
    solver_seconds += first + second + sum(seconds for _, seconds, _ in samples)
    ngspice_seconds += sum(seconds for *_, seconds in samples)

    per_sample = pd.DataFrame({"sample": np.arange(count), "solver_vmin_v": vmins})
    per_sample["reference"] = np.isin(per_sample["sample"], chosen)
    per_sample["ngspice_vmin_v"] = np.nan
    per_sample.loc[chosen, "ngspice_vmin_v"] = each
    per_sample["error_mv"] = (per_sample["solver_vmin_v"] - per_sample["ngspice_vmin_v"]) * 1e3
    per_sample.insert(0, "cell", cell)

    vmin.consistent(whole, vmins, f"{cell} solver over all {count}")
    vmin.consistent(mine, vmins[chosen], f"{cell} solver over the reference set")
    vmin.consistent(theirs, each, f"{cell} ngspice over the reference set")
    largest_at, largest_error = largest(per_sample.loc[chosen, "error_mv"])
    reach = vmin.reach(vmin.folded(normals(cell, pairs, avts, level, count), sides), vmins, level, count)
    error = (mine.vmin - theirs.vmin) * 1e3
    row = dict(zip(SUMMARY_COLUMNS, (
        cell, process, temp, level, count, whole.vmin, whole.worst, len(chosen), mine.vmin,
        None if mine.worst is None else int(chosen[mine.worst]), theirs.vmin,
        None if theirs.worst is None else int(chosen[theirs.worst]), error, within(error), largest_error, largest_at, within(largest_error),
        reach.worst, reach.farthest, reach.explained, fit[kit.DEVICES[0]], fit[kit.DEVICES[1]], solver_seconds, ngspice_seconds)))
    return per_sample, row


def summary(rows):
    """Lines of each cell's figures and the misses of the bound, if any."""
    lines, misses = [], []
    for row in rows:
        lines.append(f"{row['cell']} at {row['temp']:g} C, {row['level']:g} sigma, {row['samples']} samples: solver Vmin "
                     f"{row['solver_vmin_all_v'] * 1e3:.1f} mV over all (worst sample {row['solver_worst_all']}); on the "
                     f"{row['reference_samples']}-sample reference set solver {row['solver_vmin_v'] * 1e3:.1f} mV, ngspice "
                     f"{row['ngspice_vmin_v'] * 1e3:.1f} mV, error {row['error_mv']:+.1f} mV; largest per-sample error "
                     f"{row['largest_sample_error_mv']:+.1f} mV (sample {row['largest_sample_error_at']}); reach of the worst "
                     f"sample {row['reach_worst_sigma']:.2f} sigma and of the farthest {row['reach_farthest_sigma']:.2f} sigma "
                     f"along the gradient of a plane over the folded pairs that explains {row['reach_r_squared']:.2f} of the variance")
        if not row["pass"]:
            misses.append(f"{row['cell']}: solver Vmin {row['solver_vmin_v'] * 1e3:.1f} mV against ngspice "
                          f"{row['ngspice_vmin_v'] * 1e3:.1f} mV, {row['error_mv']:+.1f} mV")
        if not row["samples_pass"]:
            misses.append(f"{row['cell']}: per-sample Vmin of sample {row['largest_sample_error_at']} off by "
                          f"{row['largest_sample_error_mv']:+.1f} mV")
    return lines, misses
