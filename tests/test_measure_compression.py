import numpy as np
import pytest

from lna_measure import MeasureError
from lna_measure.compression import output_p1db_dbm

PIN = np.arange(-60.0, 0.5, 1.0)


def clipped(pin_dbm, gain_db, saturation_v):
    """Amplifier whose output amplitude is a tanh of its input, 100 ohm on both sides."""
    amplitude_in = np.sqrt(2 * 100 * 1e-3 * 10 ** (pin_dbm / 10))
    linear = amplitude_in * 10 ** (gain_db / 20)
    amplitude_out = saturation_v * np.tanh(linear / saturation_v)
    return 10 * np.log10(amplitude_out ** 2 / 2 / 100 / 1e-3)


def tanh_output_p1db(gain_db, saturation_v):
    # tanh(x)/x = 10^(-1/20) at x = 0.6122
    x = 0.61217
    amplitude_out = saturation_v * np.tanh(x)
    return 10 * np.log10(amplitude_out ** 2 / 2 / 100 / 1e-3)


@pytest.mark.parametrize("gain_db, saturation_v", [(17.0, 0.5), (7.0, 0.5), (17.0, 0.25)])
def test_tanh_amplifier(gain_db, saturation_v):
    pout = clipped(PIN, gain_db, saturation_v)
    expected = tanh_output_p1db(gain_db, saturation_v)
    assert output_p1db_dbm(PIN, pout) == pytest.approx(expected, abs=0.1)


def test_halved_saturation_is_6_db_lower():
    high = output_p1db_dbm(PIN, clipped(PIN, 17.0, 0.5))
    low = output_p1db_dbm(PIN, clipped(PIN, 17.0, 0.25))
    assert high - low == pytest.approx(6.02, abs=0.15)


def test_straight_line_interpolation():
    pin = [-30.0, -20.0, -10.0, 0.0]
    pout = [-10.0, 0.0, 9.5, 18.0]
    # gain 20, 20, 19.5, 18: 1 dB down a third of the way from -10 to 0 dBm
    assert output_p1db_dbm(pin, pout) == pytest.approx(-10.0 + 10.0 / 3 + 19.0)


def test_no_compression_in_sweep():
    with pytest.raises(MeasureError, match="fell only"):
        output_p1db_dbm(PIN, PIN + 17.0)


def test_sweep_starting_compressed():
    with pytest.raises(MeasureError, match="starts compressed"):
        output_p1db_dbm([-10.0, -8.0, -6.0], [5.0, 6.0, 6.5])


@pytest.mark.parametrize("pin", [[-30.0, -20.0, -25.0, 0.0], [-30.0, -30.0, -10.0, 0.0]])
def test_input_power_out_of_order(pin):
    with pytest.raises(MeasureError, match="rise strictly"):
        output_p1db_dbm(pin, [-10.0, 0.0, 9.0, 10.0])


@pytest.mark.parametrize("pout", [[-10.0, 0.0, float("nan"), 10.0], [-10.0, 0.0, 9.0]])
def test_garbled_sweep(pout):
    with pytest.raises(MeasureError):
        output_p1db_dbm([-30.0, -20.0, -10.0, 0.0], pout)


def test_too_short():
    with pytest.raises(MeasureError, match="at least 3"):
        output_p1db_dbm([-30.0, -20.0], [-10.0, -1.5])
