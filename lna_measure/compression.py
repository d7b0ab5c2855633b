"""1 dB compression point from a sweep of input power."""

import numpy as np

from lna_measure.table import MeasureError

# the first two points must agree this closely to count as small-signal
LINEAR_DB = 0.1


def output_p1db_dbm(pin_dbm, pout_dbm):
    """Output power where the gain has fallen 1 dB below its small-signal value.

    The sweep must rise strictly in input power and start small-signal. The
    crossing is interpolated linearly in gain against input power.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.shape != pout.shape or pin.ndim != 1:
        raise MeasureError("input and output power must be equal-length lists")
    if len(pin) < 3:
        raise MeasureError(f"a compression sweep needs at least 3 points, got {len(pin)}")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise MeasureError("the sweep holds a value that is not finite")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("input power must rise strictly through the sweep")

    gain = pout - pin
    if abs(gain[1] - gain[0]) > LINEAR_DB:
        raise MeasureError(f"the sweep starts compressed: gain moves {gain[1] - gain[0]:.3g} dB "
                           "over its first step")

    target = gain[0] - 1.0
    below = np.flatnonzero(gain <= target)
    if len(below) == 0:
        raise MeasureError(f"gain fell only {gain[0] - gain.min():.3g} dB by {pin[-1]:g} dBm")
    index = below[0]
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    pin_1db = pin[index - 1] + fraction * (pin[index] - pin[index - 1])
    return float(pin_1db + target)
