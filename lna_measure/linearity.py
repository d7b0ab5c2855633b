"""Tone amplitudes, two-tone IIP3 and the tanh fit of the behavioural model."""

import math

import numpy as np

from lna_measure.table import MeasureError

LOAD_OHM = 100.0
SOURCE_OHM = 100.0

# tanh(x cos theta) over one period, for its describing function
ANGLE = np.linspace(0.0, 2 * np.pi, 512, endpoint=False)


def tone_amplitude(time, value, frequency, start, stop):
    """Peak amplitude of the component at `frequency` between start and stop.

    The window must hold a whole number of periods of every tone that matters,
    so that the others fall on zeros of the projection. The samples are first
    put on a uniform grid.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value must be equal-length lists")
    slack = 1e-9 * (stop - start)
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the run, "
                           f"{time[0]:.4g} to {time[-1]:.4g} s")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"window holds {periods:.6g} periods of {frequency:.6g} Hz, "
                           "not a whole number")

    steps = max(64, int(round(32 * (stop - start) * frequency)))
    grid = start + (stop - start) * np.arange(steps) / steps
    sampled = np.interp(grid, time, value)
    return float(2 * abs(np.mean(sampled * np.exp(-2j * np.pi * frequency * grid))))


def dbm(amplitude, ohm=LOAD_OHM):
    """Power of a sine of this peak amplitude across `ohm`, in dBm."""
    if not amplitude > 0:
        raise MeasureError(f"amplitude {amplitude} is not positive")
    return 10 * math.log10(amplitude**2 / 2 / ohm / 1e-3)


def source_amplitude(available_dbm, ohm=SOURCE_OHM):
    """Peak EMF of a source of this impedance with this available power."""
    return 2 * math.sqrt(2 * ohm * 1e-3 * 10**(available_dbm / 10))


def iip3_dbm(input_dbm, fundamental_dbm, product_dbm):
    """Input intercept from one level, with the product falling 3 dB a dB."""
    if not product_dbm < fundamental_dbm:
        raise MeasureError(f"third-order product ({product_dbm:.4g} dBm) is not below "
                           f"the fundamental ({fundamental_dbm:.4g} dBm)")
    return input_dbm + (fundamental_dbm - product_dbm) / 2


def tanh_gain(drive):
    """Describing function of tanh: fundamental of tanh(x cos theta) over x."""
    if drive == 0:
        return 1.0
    return float(2 * np.mean(np.tanh(drive * np.cos(ANGLE)) * np.cos(ANGLE)) / drive)


def tanh_saturation(amplitude, compression):
    """vsat for which vsat tanh(v / vsat) has gain `compression` at this amplitude.

    compression is the large-signal gain over the small-signal gain. A stage
    that does not compress (1 or above) gets an infinite vsat.
    """
    if not (amplitude > 0 and math.isfinite(amplitude)):
        raise MeasureError(f"amplitude {amplitude} is not a positive number")
    if not (compression > 0 and math.isfinite(compression)):
        raise MeasureError(f"compression {compression} is not a positive number")
    if compression >= 1:
        return math.inf
    if compression <= tanh_gain(1e3):
        raise MeasureError(f"compression {compression:.4g} is beyond a tanh")

    # tanh_gain falls monotonically with drive
    low, high = 0.0, 1e3
    for _ in range(100):
        middle = (low + high) / 2
        if tanh_gain(middle) > compression:
            low = middle
        else:
            high = middle
    return amplitude / ((low + high) / 2)


def to_db(magnitude):
    if not (magnitude > 0 and math.isfinite(magnitude)):
        raise MeasureError(f"magnitude {magnitude} is not a positive number")
    return 20 * math.log10(magnitude)
