import numpy as np

from cavmin import CavminError


def bilinear(index_1, index_2, values, x, y):
    """Liberty's table lookup: linear in each axis between neighbouring points, extrapolated past the ends."""
    index_1, index_2, values = np.asarray(index_1, float), np.asarray(index_2, float), np.asarray(values, float)
    if values.shape != (len(index_1), len(index_2)):
        raise CavminError(f"a table of {values.shape} does not fit indices of {len(index_1)} and {len(index_2)} points")
    if len(index_1) < 2 or len(index_2) < 2:
        raise CavminError("a table needs two points or more on each axis")
    if np.any(np.diff(index_1) <= 0) or np.any(np.diff(index_2) <= 0):
        raise CavminError("table indices must rise strictly")
    if not np.all(np.isfinite(values)):
        raise CavminError("a table holds a value that is not finite")
    i = int(np.clip(np.searchsorted(index_1, x) - 1, 0, len(index_1) - 2))
    j = int(np.clip(np.searchsorted(index_2, y) - 1, 0, len(index_2) - 2))
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def within(table, measured, percent, picoseconds):
    """Whether a table value lies within percent of the measured one, or within picoseconds where that is more."""
    return abs(table - measured) <= max(percent / 100 * abs(measured), picoseconds * 1e-12)


def error(table, measured):
    """(percent, picoseconds) by which a table value misses the measured one."""
    if measured == 0:
        raise CavminError("a measured time of zero cannot give a relative error")
    return 100 * (table - measured) / abs(measured), (table - measured) * 1e12
