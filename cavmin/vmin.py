import math
from dataclasses import dataclass, field

import numpy as np

from cavmin import CavminError, mismatch

LOW = 0.0
HIGH = 1.80
TOLERANCE = 0.001
# spare on either side of the guess's last interval when a per-sample search starts from a bracket. None is kept,
# because the solver's per-sample Vmin has matched ngspice's on 120 of 128 reference samples and missed the others by
# one step, and a miss costs a widening of one or two tests where one step to spare costs about three more tests a sample.
SPREAD = 0.0
# the reference set: the solver's worst samples by per-sample Vmin, then the lowest-numbered others
WORST = 16
REFERENCE = 64


@dataclass
class Search:
    """A finished bisection: Vmin (the final hi), the sample that failed at the last failing midpoint, and each step
    as (midpoint, endpoint moved, failing sample, its margin or the least margin, samples evaluated)."""

    vmin: float
    worst: int | None
    steps: list = field(default_factory=list)


def moved(low, high, middle, fails):
    """The new (lo, hi): a failing midpoint moves lo, a passing one moves hi; works on numbers and on arrays alike."""
    return np.where(fails, middle, low), np.where(fails, high, middle)


def checked_range(low, high, tolerance):
    if not (math.isfinite(low) and math.isfinite(high) and math.isfinite(tolerance)):
        raise CavminError("the search range and tolerance must be finite")
    if not 0 <= low < high:
        raise CavminError(f"the search range {low:g} to {high:g} V must rise from 0 or above")
    if not tolerance > 0:
        raise CavminError(f"tolerance {tolerance!r} must be positive")


def bisect(test, low=LOW, high=HIGH, tolerance=TOLERANCE):
    """Vmin of a sample set: hi is tested first and must pass, then the failure test at each midpoint names the endpoint
    that moves until hi − lo ≤ tolerance."""
    checked_range(low, high, tolerance)
    top = test.run(high)
    if top.moves != "hi":
        raise CavminError(f"{test.cell}: sample {top.sample} fails at the top of the range, {high:g} V "
                          f"(SNM {top.margin * 1e3:.3f} mV), so the search has no passing end")
    search = Search(high, None)
    while high - low > tolerance:
        middle = (low + high) / 2
        outcome = test.run(middle)
        if outcome.moves not in ("lo", "hi"):
            raise CavminError(f"{test.cell}: the failure test at {middle:.6g} V named {outcome.moves!r}, neither lo nor hi")
        fails = outcome.moves == "lo"
        low, high = (float(value) for value in moved(low, high, middle, fails))
        if fails:
            search.worst = outcome.sample
        search.steps.append((middle, outcome.moves, outcome.sample, outcome.margin, outcome.evaluated))
    search.vmin = high
    return search


def per_sample(test, low=LOW, high=HIGH, tolerance=TOLERANCE):
    """Vmin of every sample on its own, all samples halved together; the top of the range must pass for each."""
    checked_range(low, high, tolerance)
    samples = np.arange(test.count)
    top = np.asarray(test.margins(np.full(test.count, high), samples), float)
    if top.shape != (test.count,) or not np.all(np.isfinite(top)):
        raise CavminError(f"{test.cell}: the failure test gave no finite margin for every sample at {high:g} V")
    if np.any(top <= 0):
        at = int(np.argmin(top))
        raise CavminError(f"{test.cell}: sample {at} fails at the top of the range, {high:g} V (SNM {top[at] * 1e3:.3f} mV)")
    lows, highs = np.full(test.count, float(low)), np.full(test.count, float(high))
    while np.max(highs - lows) > tolerance:
        middle = (lows + highs) / 2
        found = np.asarray(test.margins(middle, samples), float)
        if found.shape != (test.count,) or not np.all(np.isfinite(found)):
            raise CavminError(f"{test.cell}: the failure test gave no finite margin for every sample")
        lows, highs = moved(lows, highs, middle, found <= 0)
    return highs


def tree(centres, low, high, tolerance):
    """(lows, highs) of shape (levels, samples): the intervals of the full search from [low, high] down to its last
    halving that hold each centre."""
    lows, highs = [np.full(len(centres), float(low))], [np.full(len(centres), float(high))]
    while np.max(highs[-1] - lows[-1]) > tolerance:
        middle = (lows[-1] + highs[-1]) / 2
        low_end, high_end = moved(lows[-1], highs[-1], middle, middle < centres)
        lows.append(low_end)
        highs.append(high_end)
    return np.array(lows), np.array(highs)


def bracketed(test, guesses, spread=SPREAD, low=LOW, high=HIGH, tolerance=TOLERANCE):
    """Per-sample Vmin from a bracket around each guess, equal to per_sample wherever margins are monotone in supply.

    The bracket is the deepest interval of the full search's tree that holds the last interval below the guess with
    spread to spare on either side. Its lo must fail and its hi pass, or it is widened to its parent, up to the whole
    range, whose low is never tested, as in the full search. The confirmed bracket is then halved."""
    checked_range(low, high, tolerance)
    guesses = np.asarray(guesses, float)
    if guesses.shape != (test.count,) or not np.all(np.isfinite(guesses)) or np.any((guesses < low) | (guesses > high)):
        raise CavminError(f"{test.cell}: a guess of Vmin from {low:g} to {high:g} V for each of {test.count} samples, "
                          f"not {guesses!r}")
    if not (math.isfinite(spread) and spread >= 0):
        raise CavminError(f"spread {spread!r} must be zero or positive")
    # a guess such as the solver's own per-sample Vmin is the hi of its last interval, so the tree is followed down
    # through the middle of that interval
    last = high - low
    while last > tolerance:
        last /= 2
    centres = guesses - last / 2
    lows, highs = tree(centres, low, high, tolerance)

    # a quarter of the last interval absorbs rounding where the band ends on a point of the tree
    bottom = np.maximum(centres - last / 2 - spread, low) + last / 4
    top = np.minimum(centres + last / 2 + spread, high) - last / 4
    depths = np.sum((lows <= bottom) & (highs >= top), axis=0) - 1

    found = {}

    def fails(supplies, asked):
        keys = list(zip(supplies.tolist(), asked.tolist()))
        new = [key for key in dict.fromkeys(keys) if key not in found]
        if new:
            margins = np.asarray(test.margins(np.array([key[0] for key in new]), np.array([key[1] for key in new])), float)
            if margins.shape != (len(new),) or not np.all(np.isfinite(margins)):
                raise CavminError(f"{test.cell}: the failure test gave no finite margin for every sample")
            found.update(zip(new, margins.tolist()))
        return np.array([found[key] <= 0 for key in keys], bool)

    # confirm each bracket, hi first so that a failing hi spares the test of lo, and widen those that fail to
    pending = np.arange(test.count)
    while len(pending):
        bottoms, tops = lows[depths[pending], pending], highs[depths[pending], pending]
        confirmed = ~fails(tops, pending)
        failing = pending[~confirmed & (depths[pending] == 0)]
        if len(failing):
            at = int(failing[0])
            raise CavminError(f"{test.cell}: sample {at} fails at the top of the range, {high:g} V "
                              f"(SNM {found[(float(high), at)] * 1e3:.3f} mV)")
        tested = confirmed & (bottoms > low)
        confirmed[tested] = fails(bottoms[tested], pending[tested])
        pending = pending[~confirmed]
        depths[pending] -= 1

    # halve
    samples, deepest = np.arange(test.count), len(lows) - 1
    lows, highs = lows[depths, samples], highs[depths, samples]
    while np.any(depths < deepest):
        pick = np.flatnonzero(depths < deepest)
        middle = (lows[pick] + highs[pick]) / 2
        lows[pick], highs[pick] = moved(lows[pick], highs[pick], middle, fails(middle, pick))
        depths[pick] += 1
    return highs


def consistent(search, vmins, name):
    """Raises unless a set's Vmin equals the largest per-sample Vmin, as it must where SNM changes sign once."""
    largest = float(np.max(vmins))
    if abs(search.vmin - largest) > 1e-9:
        raise CavminError(f"{name}: the set's Vmin {search.vmin * 1e3:.3f} mV differs from the largest per-sample Vmin "
                          f"{largest * 1e3:.3f} mV, so the margin of some sample is not monotone in supply")


def folded(normals, sides):
    """Normal coordinates with the two instances of each pair exchanged where side is −1, so that the same lobe limits
    every sample; a loop's Vmin does not change when its instances are exchanged."""
    normals, sides = np.asarray(normals, float), np.asarray(sides)
    if normals.ndim != 2 or normals.shape[1] % 2 or sides.shape != (len(normals),) or not np.all(np.isin(sides, (-1, 1))):
        raise CavminError(f"sides of ±1 for each of {len(normals)} pairs of instances, not {sides!r}")
    half = normals.shape[1] // 2
    exchanged = np.concatenate([normals[:, half:], normals[:, :half]], axis=1)
    return np.where(sides[:, None] > 0, normals, exchanged)


def reference_set(vmins, worst=WORST, size=REFERENCE):
    """Sample numbers of the reference set: the worst by per-sample Vmin, highest first (ties to the lower number),
    then the lowest-numbered samples not among them."""
    vmins = np.asarray(vmins, float)
    if vmins.ndim != 1 or not np.all(np.isfinite(vmins)):
        raise CavminError("per-sample Vmin must be a flat list of finite values")
    if not 0 <= worst <= size <= len(vmins):
        raise CavminError(f"a reference set of {size} with {worst} worst needs at least {size} samples, not {len(vmins)}")
    chosen = [int(at) for at in np.argsort(-vmins, kind="stable")[:worst]]
    rest = [at for at in range(len(vmins)) if at not in set(chosen)]
    return np.array(chosen + rest[:size - worst], int)


@dataclass(frozen=True)
class Reach:
    """Reach in sigma of the sample of highest Vmin and of the farthest sample along the direction in which Vmin grows
    fastest, that unit direction, and the share of the Vmin variance that the plane explains (R squared)."""

    worst: float
    farthest: float
    direction: np.ndarray
    explained: float


def reach(normals, vmins, level, count):
    """Reach of a scaled Sobol set along the gradient of a least-squares plane of per-sample Vmin over the normal
    coordinates z; a coordinate z lies z·level/q_N sigma out."""
    normals, vmins = np.asarray(normals, float), np.asarray(vmins, float)
    if normals.ndim != 2 or vmins.shape != (len(normals),) or not len(vmins):
        raise CavminError(f"{len(vmins)} Vmin values for {len(normals)} samples")
    if not (np.all(np.isfinite(normals)) and np.all(np.isfinite(vmins))):
        raise CavminError("a normal coordinate or Vmin that is not finite")
    if len(vmins) <= normals.shape[1] + 1:
        raise CavminError(f"a plane over {normals.shape[1]} coordinates needs more than {normals.shape[1] + 1} samples")
    design = np.column_stack([np.ones(len(vmins)), normals])
    coefficients = np.linalg.lstsq(design, vmins, rcond=None)[0]
    gradient = coefficients[1:]
    length = np.linalg.norm(gradient)
    spread = np.sum((vmins - vmins.mean()) ** 2)
    if not length > 0 or not spread > 0:
        raise CavminError("Vmin does not vary with the shifts, so it has no direction of fastest growth")
    direction = gradient / length
    along = normals @ direction * mismatch.level_scale(level, count)
    explained = 1 - float(np.sum((vmins - design @ coefficients) ** 2) / spread)
    return Reach(float(along[int(np.argmax(vmins))]), float(along.max()), direction, explained)
