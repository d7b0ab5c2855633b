"""Mixed-mode S-parameters of the four-port bench."""

import numpy as np
import skrf

from lna_measure.table import MeasureError, covers, read_table

PORTS = 4
PORT_OHM = 50.0


def column_names():
    names = ["frequency"]
    for row in range(1, PORTS + 1):
        for column in range(1, PORTS + 1):
            names += [f"S_{row}_{column}"] * 2
    return names


def read_sparam(path):
    """Four-port network from `wrdata sparam.txt S_1_1 S_1_2 ... S_4_4`.

    Ports are 1 rfin_p, 2 rfin_n, 3 rfout_p, 4 rfout_n, each 50 ohm.
    """
    columns = read_table(path, column_names())
    frequency = columns[0]
    values = columns[1::2] + 1j * columns[2::2]
    s = values.T.reshape(len(frequency), PORTS, PORTS)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=PORT_OHM)


def differential(network):
    """Differential-mode two-port (100 ohm) of pairs (1, 2) in and (3, 4) out."""
    return mixed_mode(network).subnetwork([0, 1])


def common(network):
    """Common-mode two-port (25 ohm) of the same pairs."""
    return mixed_mode(network).subnetwork([2, 3])


def mixed_mode(network):
    if network.nports != PORTS:
        raise MeasureError(f"expected a four-port, got {network.nports} ports")

    # scikit-rf pairs adjacent ports (0, 1) and (2, 3) and orders the
    # result d0, d1, c0, c1, which matches our bench port order as it is.
    mixed = network.copy()
    mixed.se2gmm(p=2)
    return mixed


def rollett(two_port):
    s = two_port.s
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    return two_port.stability, delta


def require_cover(two_port, low, high):
    frequency = two_port.f
    if not covers(frequency, low, high):
        raise MeasureError(
            f"data from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
            f"do not cover {low:.4g} to {high:.4g} Hz")


def in_band(two_port, low, high):
    require_cover(two_port, low, high)
    tolerance = 1e-7 * high
    inside = (two_port.f >= low - tolerance) & (two_port.f <= high + tolerance)
    if not np.any(inside):
        raise MeasureError(f"no frequency point from {low:.4g} to {high:.4g} Hz")
    return inside


def k_min(two_port, low, high):
    k, _ = rollett(two_port)
    return float(np.min(k[in_band(two_port, low, high)]))


def delta_max(two_port, low, high):
    _, delta = rollett(two_port)
    return float(np.max(delta[in_band(two_port, low, high)]))


def to_db(magnitude):
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(magnitude))


def s21_db(two_port, frequency):
    """S21 in dB with |S21| interpolated linearly between frequency points."""
    require_cover(two_port, frequency, frequency)
    return to_db(np.interp(frequency, two_port.f, np.abs(two_port.s[:, 1, 0])))


def s11_max_db(two_port, low, high):
    """Largest S11 in dB over the band, |S11| at the band edges interpolated."""
    return reflection_max_db(two_port, 0, low, high)


def s22_max_db(two_port, low, high):
    """Largest S22 in dB over the band, as s11_max_db."""
    return reflection_max_db(two_port, 1, low, high)


def reflection_max_db(two_port, port, low, high):
    inside = in_band(two_port, low, high)
    reflection = np.abs(two_port.s[:, port, port])
    edges = np.interp([low, high], two_port.f, reflection)
    return to_db(max(np.max(reflection[inside]), np.max(edges)))
