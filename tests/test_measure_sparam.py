from pathlib import Path

import numpy as np
import pytest
import skrf

from lna_measure import MeasureError
from lna_measure import sparam

CASE = Path(__file__).parent / "cases" / "measure" / "sparam_pad" / "sparam.txt"


def network(frequency, s):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)


def two_port(frequency, s11, s12, s21, s22):
    frequency = np.asarray(frequency, dtype=float)
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return network(frequency, s)


# balanced four-port from chosen mixed-mode blocks, ports p1 n1 p2 n2
MIXED = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)
SDD = np.array([[0.1 + 0.02j, 0.05j], [3.0 - 1.0j, -0.2]])
SCC = np.array([[0.3, 0.01], [0.7, 0.4j]])


def balanced(sdd, scc):
    mixed = np.zeros((4, 4), dtype=complex)
    mixed[:2, :2], mixed[2:, 2:] = sdd, scc
    single = np.linalg.inv(MIXED) @ mixed @ MIXED
    return network([1e9, 2e9], np.array([single, single]))


def swap_ports(four_port, first, second):
    order = list(range(4))
    order[first], order[second] = order[second], order[first]
    swapped = four_port.copy()
    swapped.s = four_port.s[:, order][:, :, order]
    return swapped


# mixed-mode conversion

def test_differential_of_balanced_network():
    dd = sparam.differential(balanced(SDD, SCC))
    assert dd.nports == 2
    np.testing.assert_allclose(dd.z0, 100)
    np.testing.assert_allclose(dd.s[0], SDD, atol=1e-12)
    np.testing.assert_allclose(dd.s[1], SDD, atol=1e-12)


def test_output_polarity_swap_flips_transfer_only():
    dd = sparam.differential(swap_ports(balanced(SDD, SCC), 2, 3))
    expected = SDD * np.array([[1, -1], [-1, 1]])
    np.testing.assert_allclose(dd.s[0], expected, atol=1e-12)


def test_input_polarity_swap_flips_transfer_only():
    dd = sparam.differential(swap_ports(balanced(SDD, SCC), 0, 1))
    np.testing.assert_allclose(dd.s[0, 1, 0], -SDD[1, 0], atol=1e-12)
    np.testing.assert_allclose(dd.s[0, 0, 0], SDD[0, 0], atol=1e-12)


def test_wrong_pairing_is_not_accepted_silently():
    dd = sparam.differential(swap_ports(balanced(SDD, SCC), 1, 2))
    assert abs(dd.s[0, 1, 0] - SDD[1, 0]) > 0.5


def test_common_mode_is_not_returned():
    dd = sparam.differential(balanced(SDD, SCC))
    assert not np.allclose(dd.s[0], SCC)


def test_common_of_balanced_network():
    cc = sparam.common(balanced(SDD, SCC))
    assert cc.nports == 2
    np.testing.assert_allclose(cc.z0, 25)
    np.testing.assert_allclose(cc.s[0], SCC, atol=1e-12)


def test_common_needs_four_ports():
    with pytest.raises(MeasureError, match="four-port"):
        sparam.common(two_port([1e9], 0, 0.5, 0.5, 0))


def test_differential_needs_four_ports():
    with pytest.raises(MeasureError, match="four-port"):
        sparam.differential(two_port([1e9], 0, 0.5, 0.5, 0))


# Rollett K and delta

def test_matched_6db_pad():
    pad = two_port([1e9], 0, 0.5, 0.5, 0)
    k, delta = sparam.rollett(pad)
    assert k[0] == pytest.approx(2.125, abs=1e-12)
    assert delta[0] == pytest.approx(0.25, abs=1e-12)
    assert sparam.s21_db(pad, 1e9) == pytest.approx(-6.0206, abs=1e-4)


def test_potentially_unstable():
    amplifier = two_port([1e9], 0.5, 0.5, 2.0, 0.5)
    k, delta = sparam.rollett(amplifier)
    assert k[0] == pytest.approx(0.53125, abs=1e-12)
    assert delta[0] == pytest.approx(0.75, abs=1e-12)


def test_s21_is_not_s12():
    amplifier = two_port([5e9, 5.4e9], 0, 0.01, 4.0, 0)
    assert sparam.s21_db(amplifier, 5.2e9) == pytest.approx(12.0412, abs=1e-4)


# worst over the band, both orders

# first and last points lie outside 0.1 to 20 GHz and are worse still
BAND = [0.05e9, 0.1e9, 5e9, 10e9, 20e9, 25e9]


@pytest.mark.parametrize("worst_index", [1, 4])
def test_k_min_at_either_band_end(worst_index):
    s21 = np.full(len(BAND), 0.5)
    s21[worst_index] = 2.0
    s21[[0, 5]] = 1.5
    network_ = two_port(BAND, 0.5, 0.5, s21, 0.5)
    assert sparam.rollett(network_)[0][0] == pytest.approx(0.5)
    assert sparam.k_min(network_, 0.1e9, 20e9) == pytest.approx(0.53125)


@pytest.mark.parametrize("worst_index", [1, 4])
def test_delta_max_at_either_band_end(worst_index):
    s21 = np.full(len(BAND), 0.5)
    s21[worst_index] = 2.0
    s21[[0, 5]] = 4.0
    network_ = two_port(BAND, 0.5, 0.5, s21, 0.5)
    assert sparam.rollett(network_)[1][0] == pytest.approx(1.75)
    assert sparam.delta_max(network_, 0.1e9, 20e9) == pytest.approx(0.75)


S11_BAND = [4.9e9, 5.0e9, 5.2e9, 5.4e9, 5.5e9]


@pytest.mark.parametrize("worst_index", [1, 3])
def test_s11_max_at_either_band_end(worst_index):
    s11 = np.array([0.9, 0.1, 0.1, 0.1, 0.9])
    s11[worst_index] = 0.5
    network_ = two_port(S11_BAND, s11, 0.1, 4.0, 0.95)
    assert sparam.s11_max_db(network_, 5.0e9, 5.4e9) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("s11, expected", [([0.5, 0.1, 0.1], 0.3), ([0.1, 0.1, 0.7], 0.4)])
def test_s11_band_edges_are_interpolated(s11, expected):
    # no sample at either band edge, the worse neighbour lies outside the band
    network_ = two_port([4.8e9, 5.2e9, 5.6e9], s11, 0.1, 4.0, 0.1)
    assert sparam.s11_max_db(network_, 5.0e9, 5.4e9) == pytest.approx(20 * np.log10(expected))


@pytest.mark.parametrize("worst_index", [1, 3])
def test_s22_max_at_either_band_end(worst_index):
    s22 = np.array([0.9, 0.1, 0.1, 0.1, 0.9])
    s22[worst_index] = 0.5
    network_ = two_port(S11_BAND, 0.95, 0.1, 4.0, s22)
    assert sparam.s22_max_db(network_, 5.0e9, 5.4e9) == pytest.approx(-6.0206, abs=1e-4)
    assert sparam.s11_max_db(network_, 5.0e9, 5.4e9) == pytest.approx(20 * np.log10(0.95))


def test_s21_interpolated_between_points():
    network_ = two_port([5.1e9, 5.3e9], 0, 0.1, [3.0, 5.0], 0)
    assert sparam.s21_db(network_, 5.2e9) == pytest.approx(20 * np.log10(4.0))


@pytest.mark.parametrize("frequency", [[0.1e9, 10e9], [0.2e9, 20e9]])
def test_stability_band_not_covered(frequency):
    network_ = two_port(frequency, 0.5, 0.5, 2.0, 0.5)
    with pytest.raises(MeasureError, match="do not cover"):
        sparam.k_min(network_, 0.1e9, 20e9)
    with pytest.raises(MeasureError, match="do not cover"):
        sparam.delta_max(network_, 0.1e9, 20e9)


def test_s21_frequency_not_covered():
    with pytest.raises(MeasureError, match="do not cover"):
        sparam.s21_db(two_port([1e9, 5.1e9], 0, 0.1, 4.0, 0), 5.2e9)


def test_s11_band_not_covered():
    with pytest.raises(MeasureError, match="do not cover"):
        sparam.s11_max_db(two_port([4e9, 5.3e9], 0.1, 0.1, 4.0, 0.1), 5.0e9, 5.4e9)


# ngspice table

def pad_with_input_capacitor(frequency, shunt=300, series_ohm=75):
    """Differential ABCD cascade of the sparam_pad deck, 100 ohm reference."""
    abcd = []
    for omega in 2 * np.pi * frequency:
        shunt_c = np.array([[1, 0], [1j * omega * 0.1e-12, 1]])
        shunt_r = np.array([[1, 0], [1 / shunt, 1]])
        series = np.array([[1, series_ohm], [0, 1]])
        abcd.append(shunt_c @ shunt_r @ series @ shunt_r)
    a, b, c, d = np.array(abcd).reshape(-1, 4).T
    z0 = 100
    denominator = a + b / z0 + c * z0 + d
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = (a + b / z0 - c * z0 - d) / denominator
    s[:, 0, 1] = 2 * (a * d - b * c) / denominator
    s[:, 1, 0] = 2 / denominator
    s[:, 1, 1] = (-a + b / z0 - c * z0 + d) / denominator
    return s


def test_read_ngspice_table():
    four_port = sparam.read_sparam(CASE)
    assert four_port.nports == 4
    assert len(four_port.f) == 200
    assert four_port.f[0] == 0.1e9 and four_port.f[-1] == 20e9
    np.testing.assert_allclose(four_port.z0, 50)
    np.testing.assert_allclose(four_port.s, four_port.s.transpose(0, 2, 1), atol=1e-7)


def test_reader_maps_names_to_ports(tmp_path):
    # every entry distinct, so a transposed or shifted matrix shows
    header = " frequency " + " ".join(f"S_{i}_{j} S_{i}_{j}" for i in range(1, 5) for j in range(1, 5))
    rows = []
    for frequency in (1e9, 2e9):
        values = [f"{10 * i + j:.8e} {-(i + j / 10):.8e}" for i in range(1, 5) for j in range(1, 5)]
        rows.append(f" {frequency:.8e} " + " ".join(values))
    path = tmp_path / "sparam.txt"
    path.write_text("\n".join([header] + rows) + "\n")

    four_port = sparam.read_sparam(path)
    for i in range(1, 5):
        for j in range(1, 5):
            np.testing.assert_allclose(four_port.s[:, i - 1, j - 1], 10 * i + j - 1j * (i + j / 10))


def test_ngspice_pad_matches_analytic():
    dd = sparam.differential(sparam.read_sparam(CASE))
    expected = pad_with_input_capacitor(dd.f)
    np.testing.assert_allclose(dd.s, expected, atol=1e-6)


def test_ngspice_pad_figures():
    dd = sparam.differential(sparam.read_sparam(CASE))
    s = pad_with_input_capacitor(np.array([5.2e9, 5.4e9]))
    assert sparam.s21_db(dd, 5.2e9) == pytest.approx(20 * np.log10(abs(s[0, 1, 0])), abs=1e-4)
    assert sparam.s11_max_db(dd, 5.0e9, 5.4e9) == pytest.approx(
        20 * np.log10(abs(s[1, 0, 0])), abs=1e-4)

    analytic = network(dd.f, pad_with_input_capacitor(dd.f))
    k, delta = sparam.rollett(analytic)
    assert sparam.k_min(dd, 0.1e9, 20e9) == pytest.approx(np.min(k), rel=1e-5)
    assert sparam.delta_max(dd, 0.1e9, 20e9) == pytest.approx(np.max(delta), rel=1e-5)


def test_ngspice_pad_output_match():
    dd = sparam.differential(sparam.read_sparam(CASE))
    band = np.linspace(5.0e9, 5.4e9, 41)
    s22 = np.abs(pad_with_input_capacitor(band)[:, 1, 1])
    assert sparam.s22_max_db(dd, 5.0e9, 5.4e9) == pytest.approx(20 * np.log10(s22.max()), abs=1e-3)
    assert sparam.s22_max_db(dd, 5.0e9, 5.4e9) != pytest.approx(
        sparam.s11_max_db(dd, 5.0e9, 5.4e9), abs=0.1)


def test_ngspice_low_pad_matches_analytic():
    # the deck's second table is a 12.04 dB pad: 166.7 ohm shunts, 187.5 ohm series
    dd = sparam.differential(sparam.read_sparam(CASE.with_name("sparam_low.txt")))
    expected = pad_with_input_capacitor(dd.f, shunt=166.6667, series_ohm=187.5)
    np.testing.assert_allclose(dd.s, expected, atol=1e-5)


def test_common_mode_of_ngspice_pad():
    # series 18.75 ohm between 25 ohm ports: S21 = 50/68.75, K = 1 exactly
    cc = sparam.common(sparam.read_sparam(CASE))
    assert abs(cc.s[0, 1, 0]) == pytest.approx(50 / 68.75, abs=1e-6)
    assert sparam.k_min(cc, 0.1e9, 20e9) == pytest.approx(1.0, abs=1e-6)
    assert sparam.delta_max(cc, 0.1e9, 20e9) == pytest.approx(0.454545, abs=1e-5)


def test_common_mode_of_ngspice_pad_differs():
    # common mode sees only the two 37.5 ohm legs in parallel between 25 ohm ports
    mixed = sparam.read_sparam(CASE)
    mixed.se2gmm(p=2)
    assert mixed.s[0, 3, 2].real == pytest.approx(50 / (50 + 18.75), abs=1e-6)
    dd = sparam.differential(sparam.read_sparam(CASE))
    assert abs(dd.s[0, 1, 0]) == pytest.approx(0.5, abs=1e-4)
