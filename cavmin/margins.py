import math
import numbers
from dataclasses import dataclass

import numpy as np

from cavmin import CavminError

DEAD_BAND = 1e-6
ROOT2 = math.sqrt(2.0)


@dataclass(frozen=True, eq=False)
class Butterfly:
    """A loop of two instances in the rotated plane and its signed margin.

    u and z are the samples of Z on the common u range. u_m is the chosen rise, or None when the loop has no
    rise (lost bistability). crossings holds (u, "rise" or "fall") for every crossing outside the dead band.
    """

    snm: float
    s1: float
    s2: float
    u_m: float | None
    crossings: tuple
    u: np.ndarray
    z: np.ndarray


def samples(x, y, name):
    """Float arrays of one sampled curve; raises on garbled input."""
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise CavminError(f"{name}: the samples are not numbers") from None
    if x.ndim != 1 or y.ndim != 1:
        raise CavminError(f"{name}: the samples must be flat arrays")
    if len(x) != len(y):
        raise CavminError(f"{name}: {len(x)} inputs against {len(y)} outputs")
    if len(x) < 2:
        raise CavminError(f"{name}: {len(x)} points, at least 2 are needed")
    if not (np.isfinite(x).all() and np.isfinite(y).all()):
        raise CavminError(f"{name}: the samples hold NaN or infinity")
    if not (x[1:] > x[:-1]).all():
        raise CavminError(f"{name}: the input does not rise strictly")
    return x, y


def zeros(t, d):
    """(t, rising) at every sign change of d, with exact zeros between opposite signs taken as one crossing."""
    signs = np.sign(d)
    signed = np.flatnonzero(signs)
    found = []
    for k in np.flatnonzero(signs[signed[1:]] != signs[signed[:-1]]):
        a, b = signed[k], signed[k + 1]
        if b == a + 1:
            at = t[a] + (t[b] - t[a]) * d[a] / (d[a] - d[b])
        else:
            at = np.mean(t[a + 1:b])
        found.append((float(at), bool(d[b] > 0)))
    return found


# switching point

def switching_point(x, y):
    """VM, the crossing of y = f(x) with y = x; of several crossings, the one where f is steeper than 1."""
    x, y = samples(x, y, "transfer curve")
    found = zeros(x, y - x)
    if not found:
        raise CavminError("the transfer curve does not cross y = x")
    if len(found) == 1:
        return found[0][0]
    steep = [at for at, rising in found if rising]
    if len(steep) != 1:
        places = ", ".join(f"{at:.6g}" for at, _ in found)
        raise CavminError(f"the transfer curve crosses y = x at {places}, with {len(steep)} crossings steeper than 1")
    return steep[0]


# static noise margin

def rotated(x1, y1, x2, y2, inverting):
    """(u1, v1, u2, v2) of both curves of the loop in the order of their inputs; where a curve folds, u runs back."""
    x1, y1 = samples(x1, y1, "curve 1")
    x2, y2 = samples(x2, y2, "curve 2")

    # curve 2 lies in the plane as (x = out2, y = in2)
    if inverting:
        u1, v1 = (x1 - y1) / ROOT2, (x1 + y1) / ROOT2
        u2, v2 = (y2 - x2)[::-1] / ROOT2, (y2 + x2)[::-1] / ROOT2
    else:
        u1, v1 = (x1 + y1) / ROOT2, (y1 - x1) / ROOT2
        u2, v2 = (y2 + x2) / ROOT2, (x2 - y2) / ROOT2
    return u1, v1, u2, v2


def branches(u, v, grid):
    """(least, greatest) v of a curve at each grid u over every segment that spans it; where u rises they are equal."""
    if np.all(np.diff(u) > 0):
        value = np.interp(grid, u, v)
        return value, value
    start, end = u[:-1], u[1:]
    spans = (grid[:, None] >= np.minimum(start, end)) & (grid[:, None] <= np.maximum(start, end))
    with np.errstate(divide="ignore", invalid="ignore"):
        share = np.where(end != start, (grid[:, None] - start) / (end - start), 0.0)
    values = v[:-1] + np.clip(share, 0.0, 1.0) * np.diff(v)
    return np.where(spans, values, np.inf).min(axis=1), np.where(spans, values, -np.inf).max(axis=1)


def difference(x1, y1, x2, y2, inverting):
    """(u, Z) on the common u range, at the breakpoints of both curves and the ends of the range.

    Where a curve folds back, several of its branches span one u, and Z there is the value nearest zero that its
    branches give (zero where they give both signs): the branch nearest the other curve bounds either lobe."""
    u1, v1, u2, v2 = rotated(x1, y1, x2, y2, inverting)
    low, high = max(u1.min(), u2.min()), min(u1.max(), u2.max())
    if not low < high:
        raise CavminError(f"the two curves share no u range ({u1.min():.6g} to {u1.max():.6g} against {u2.min():.6g} to "
                          f"{u2.max():.6g})")
    inside = [u1[(u1 > low) & (u1 < high)], u2[(u2 > low) & (u2 < high)], [low, high]]
    u = np.unique(np.concatenate(inside))
    (least1, greatest1), (least2, greatest2) = branches(u1, v1, u), branches(u2, v2, u)
    # Z = v2 - v1 when inverting and v1 - v2 when not
    if inverting:
        lowest, highest = least2 - greatest1, greatest2 - least1
    else:
        lowest, highest = least1 - greatest2, greatest1 - least2
    return u, np.where(highest < 0, highest, np.where(lowest > 0, lowest, 0.0))


def crossing_place(u, z, a, b):
    """u of the raw zero of z between the signed samples a and b."""
    side = np.sign(z[a])
    j = a + 1 + int(np.argmax(z[a + 1:b + 1] * side <= 0))
    return float(u[j - 1] + (u[j] - u[j - 1]) * z[j - 1] / (z[j - 1] - z[j]))


def best_valley(part):
    """(S1, S2) of the best lost left lobe in a part of Z left of the fall, or None."""
    if len(part) < 2:
        return None
    left = np.maximum.accumulate(part)
    right = np.maximum.accumulate(part[::-1])[::-1]
    inner = np.arange(1, len(part) - 1)
    found = inner[(left[inner - 1] > part[inner] + DEAD_BAND) & (right[inner + 1] > part[inner] + DEAD_BAND)]
    # a valley whose bottom lies beyond the start of the common range ends at the range's first sample
    if right[1] > part[0] + DEAD_BAND:
        found = np.concatenate([[0], found])
    if not len(found):
        return None
    s1, s2 = -part[found], right[found]
    k = int(np.argmax(np.minimum(s1, s2)))
    return float(s1[k]), float(s2[k])


def best_peak(part):
    """(S1, S2) of the best lost right lobe in a part of Z right of the fall, or None: a valley of the mirrored part."""
    found = best_valley(-part[::-1])
    return found and (found[1], found[0])


def lost(z, falls):
    """(S1, S2) of a loop without a rise, at most one fall given as its signed samples (a, b)."""
    signed = z[np.abs(z) > DEAD_BAND]
    if falls:
        a, b = falls[0]
        left, right = z[:a + 1], z[b:]
    elif not len(signed):
        return 0.0, 0.0
    elif signed[0] > 0:
        left, right = z, z[:0]
    else:
        left, right = z[:0], z

    found = [pair for pair in (best_valley(left), best_peak(right)) if pair]
    if found:
        return max(found, key=min)

    # no valley and no peak: each side takes its wrong-sign excursion
    s1 = -float(left.max()) if len(left) else 0.0
    s2 = float(right.min()) if len(right) else 0.0
    return s1, s2


def butterfly(x1, y1, x2, y2, inverting):
    """The loop of a driving curve y1 = f1(x1) and a receiving curve y2 = f2(x2) of one arc state."""
    u, z = difference(x1, y1, x2, y2, inverting)

    # signed samples and the crossings between them
    signs = np.where(z > DEAD_BAND, 1, np.where(z < -DEAD_BAND, -1, 0))
    signed = np.flatnonzero(signs)
    changes = np.flatnonzero(signs[signed[1:]] != signs[signed[:-1]])
    pairs = [(int(signed[k]), int(signed[k + 1])) for k in changes]
    kinds = ["rise" if signs[b] > 0 else "fall" for _, b in pairs]
    crossings = tuple((crossing_place(u, z, a, b), kind) for (a, b), kind in zip(pairs, kinds))

    # lobes either side of every rise
    best = None
    for k, kind in enumerate(kinds):
        if kind != "rise":
            continue
        start = pairs[k - 1][1] if k else 0
        end = pairs[k + 1][0] if k + 1 < len(pairs) else len(z) - 1
        a, b = pairs[k]
        s1, s2 = float(-z[start:a + 1].min()), float(z[b:end + 1].max())
        if best is None or min(s1, s2) > min(best[0], best[1]):
            best = (s1, s2, crossings[k][0])

    if best is not None:
        s1, s2, u_m = best
        margin = min(s1, s2) / ROOT2
    else:
        s1, s2 = lost(z, pairs)
        u_m = None
        margin = min(s1, s2, 0.0) / ROOT2
    return Butterfly(margin, s1, s2, u_m, crossings, u, z)


def snm(x1, y1, x2, y2, inverting):
    """Signed static noise margin of the loop in volts; zero or below is a failure."""
    return butterfly(x1, y1, x2, y2, inverting).snm


def least(values):
    """(key, SNM) of the least margin over the arc states of a cell."""
    if not values:
        raise CavminError("no margins to compare")
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise CavminError(f"the margin of {key} is {value!r}, not a finite number")
    key = min(values, key=values.get)
    return key, float(values[key])
