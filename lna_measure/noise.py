"""Noise figure from an ngspice .noise run."""

import numpy as np

from lna_measure.table import MeasureError, covers, read_table

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 100.0


def read_noise(path):
    """Frequency, inoise and onoise from `wrdata noise.txt inoise_spectrum onoise_spectrum`."""
    frequency, inoise, onoise = read_table(
        path, ["frequency", "inoise_spectrum", "onoise_spectrum"])
    if np.any(inoise <= 0):
        raise MeasureError(f"{path}: inoise_spectrum is not positive everywhere")
    return frequency, inoise, onoise


def noise_factor(inoise):
    """Noise factor of input-referred noise (V/sqrt(Hz)) over a 100 ohm source at 290 K.

    The source resistors must be the only noise of the source and sit at 290 K.
    """
    return inoise**2 / (4 * BOLTZMANN * T0 * SOURCE_OHM)


def nf_db(frequency, inoise, at):
    if not covers(frequency, at, at):
        raise MeasureError(
            f"noise data from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
            f"do not cover {at:.4g} Hz")
    factor = np.interp(at, frequency, noise_factor(inoise))
    return float(10 * np.log10(factor))
