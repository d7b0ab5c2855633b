"""Detector rise of the loopback self-test."""

import math
import os

import numpy as np

from lna_measure.table import MeasureError, read_table

TONE_STEP_DB = 10.0


def read_selftest(path):
    """Time, det, level and done from `wrdata selftest.txt v(det) v(level) v(done)`.

    The detector column may also be named det, as a `let det = ...` vector is.
    """
    return read_table(path, ["time", ("v(det)", "det"), "v(level)", "v(done)"])


def supply_from_environment(environment=None):
    environment = os.environ if environment is None else environment
    text = environment.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: '{text}'") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"SIGNOFF_VDD is not a positive supply: '{text}'")
    return vdd


def rising_edge(time, signal, threshold, after=None):
    """Time where signal first crosses threshold upward (after `after`), or None."""
    below = signal < threshold
    crossing = np.flatnonzero(below[:-1] & ~below[1:]) + 1
    if after is not None:
        crossing = crossing[time[crossing] > after]
    if len(crossing) == 0:
        return None
    index = crossing[0]
    return float(np.interp(threshold, signal[index - 1:index + 1], time[index - 1:index + 1]))


def window_mean(time, values, start, stop):
    """Time-weighted mean over [start, stop], since ngspice steps are uneven."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, values), points) / (stop - start))


def detector_levels(time, det, level, done, vdd):
    """Mean det over the last quarter of the low and of the high window."""
    half = vdd / 2

    level_edge = rising_edge(time, level, half)
    if level_edge is None:
        raise MeasureError(f"level never rises through {half:.3g} V")
    if np.interp(level_edge, time, done) >= half:
        raise MeasureError("done is already high at the level edge")
    done_edge = rising_edge(time, done, half, after=level_edge)
    end = time[-1] if done_edge is None else done_edge
    if end <= level_edge:
        raise MeasureError("the run ends at the level edge, so there is no high window")

    low_start = level_edge - (level_edge - time[0]) / 4
    high_start = end - (end - level_edge) / 4
    low = window_mean(time, det, low_start, level_edge)
    high = window_mean(time, det, high_start, end)
    return low, high


def detector_rise_mv(time, det, level, done, vdd):
    low, high = detector_levels(time, det, level, done, vdd)
    return 1000 * (high - low)


def detector_slope_mv_per_db(rise_mv):
    return rise_mv / TONE_STEP_DB
