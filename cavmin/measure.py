from dataclasses import dataclass

import numpy as np

from cavmin import CavminError


@dataclass(frozen=True)
class Thresholds:
    """Shares of the swing, from the library header."""

    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    lower_fall: float
    upper_rise: float
    upper_fall: float
    derate: float

    @classmethod
    def from_header(cls, header):
        share = {key: header[key] / 100 for key in header if "threshold_pct" in key}
        return cls(share["input_threshold_pct_rise"], share["input_threshold_pct_fall"],
                   share["output_threshold_pct_rise"], share["output_threshold_pct_fall"],
                   share["slew_lower_threshold_pct_rise"], share["slew_lower_threshold_pct_fall"],
                   share["slew_upper_threshold_pct_rise"], share["slew_upper_threshold_pct_fall"],
                   header["slew_derate_from_library"])


def crossing(time, volts, level, rising, after=0.0, before=np.inf):
    """The first time after `after` at which the waveform crosses level in the given direction."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.ndim != 1 or len(time) < 2:
        raise CavminError("a waveform needs matching time and voltage vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise CavminError("a waveform holds a value that is not finite")
    above = volts >= level
    segments = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising))
    for at in segments:
        t0, t1, v0, v1 = time[at], time[at + 1], volts[at], volts[at + 1]
        moment = float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
        if after <= moment <= before:
            return moment
    return None


def ramp_points(start, rising, slew, low, high, thresholds):
    """PWL corners of a straight input ramp whose lower to upper threshold time is slew times the derate."""
    lower, upper = (thresholds.lower_rise, thresholds.upper_rise) if rising else (thresholds.lower_fall, thresholds.upper_fall)
    full = slew * thresholds.derate / (upper - lower)
    first, last = (low, high) if rising else (high, low)
    return [(start, first), (start + full, last)]


def edge(time, volts_in, volts_out, rising_in, rising_out, low, high, thresholds, after=0.0, before=np.inf):
    """(delay, output slew) of one edge; raises when a crossing is missing."""
    swing = high - low
    level_in = low + swing * (thresholds.input_rise if rising_in else thresholds.input_fall)
    level_out = low + swing * (thresholds.output_rise if rising_out else thresholds.output_fall)
    lower = low + swing * (thresholds.lower_rise if rising_out else thresholds.lower_fall)
    upper = low + swing * (thresholds.upper_rise if rising_out else thresholds.upper_fall)
    start = crossing(time, volts_in, level_in, rising_in, after, before)
    if start is None:
        raise CavminError("the input never crosses its threshold")
    # the output may cross before the input does, which gives a negative delay
    middle = crossing(time, volts_out, level_out, rising_out, after, before)
    if rising_out:
        first, second = crossing(time, volts_out, lower, True, after, before), crossing(time, volts_out, upper, True, after, before)
    else:
        first, second = crossing(time, volts_out, upper, False, after, before), crossing(time, volts_out, lower, False, after, before)
    if middle is None or first is None or second is None:
        raise CavminError(f"the output never completes its {'rise' if rising_out else 'fall'}")
    return middle - start, (second - first) / thresholds.derate


def charge(time, current, after, before):
    """The charge that a source's current carries between two times, by the trapezoid rule."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    keep = (time >= after) & (time <= before)
    if keep.sum() < 2:
        raise CavminError("too few points to integrate a charge")
    return float(np.trapezoid(current[keep], time[keep]))
