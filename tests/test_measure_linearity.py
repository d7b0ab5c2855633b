import math

import numpy as np
import pytest

from lna_measure import MeasureError
from lna_measure.linearity import (dbm, iip3_dbm, source_amplitude, tanh_gain, tanh_saturation,
                                   to_db, tone_amplitude)

LOW, HIGH = 5.15e9, 5.25e9
TIME = np.linspace(0, 20e-9, 20001)


def two_tones(low_amplitude, high_amplitude):
    return (low_amplitude * np.sin(2 * np.pi * LOW * TIME)
            + high_amplitude * np.cos(2 * np.pi * HIGH * TIME))


@pytest.mark.parametrize("low_amplitude, high_amplitude", [(0.3, 0.1), (0.1, 0.3)])
def test_tone_amplitude_parts_two_tones(low_amplitude, high_amplitude):
    wave = two_tones(low_amplitude, high_amplitude)
    assert tone_amplitude(TIME, wave, LOW, 0, 20e-9) == pytest.approx(low_amplitude, rel=1e-3)
    assert tone_amplitude(TIME, wave, HIGH, 0, 20e-9) == pytest.approx(high_amplitude, rel=1e-3)


def test_tone_amplitude_on_a_later_window():
    wave = 0.2 * np.sin(2 * np.pi * 5.2e9 * TIME + 1.0)
    assert tone_amplitude(TIME, wave, 5.2e9, 7e-9, 12e-9) == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(0, 19.9e-9), (-1e-9, 19e-9), (0, 21e-9), (5e-9, 5e-9)])
def test_tone_amplitude_refuses_a_bad_window(start, stop):
    with pytest.raises(MeasureError):
        tone_amplitude(TIME, two_tones(0.3, 0.1), LOW, start, stop)


def test_tone_amplitude_refuses_unequal_lists():
    with pytest.raises(MeasureError):
        tone_amplitude(TIME, two_tones(0.3, 0.1)[:-1], LOW, 0, 20e-9)


def test_power_of_one_volt_into_100_ohm():
    assert dbm(1.0) == pytest.approx(6.99, abs=0.01)
    assert dbm(2.0) - dbm(1.0) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("amplitude", [0.0, -1.0, float("nan")])
def test_power_refuses_a_bad_amplitude(amplitude):
    with pytest.raises(MeasureError):
        dbm(amplitude)


def test_matched_load_sees_the_available_power():
    for available in (-40.0, -20.0, 0.0):
        assert dbm(source_amplitude(available) / 2) == pytest.approx(available, abs=1e-9)


def test_intercept_from_one_level():
    assert iip3_dbm(-30.0, -10.0, -70.0) == pytest.approx(0.0)
    assert iip3_dbm(-40.0, -10.0, -70.0) == pytest.approx(-10.0)


def test_intercept_refuses_a_product_above_the_fundamental():
    with pytest.raises(MeasureError):
        iip3_dbm(-30.0, -70.0, -10.0)


def test_intercept_of_a_cubic():
    # y = x - x^3 / 3 has its input intercept at an amplitude of 2
    amplitude = 0.02
    wave = two_tones(amplitude, amplitude)
    output = wave - wave**3 / 3
    fundamental = dbm(tone_amplitude(TIME, output, LOW, 0, 20e-9))
    product = dbm(tone_amplitude(TIME, output, 2 * LOW - HIGH, 0, 20e-9))
    assert iip3_dbm(dbm(amplitude), fundamental, product) == pytest.approx(dbm(2.0), abs=0.05)


def test_tanh_gain_falls_as_a_cubic():
    assert tanh_gain(0.0) == 1.0
    assert tanh_gain(0.1) == pytest.approx(1 - 0.1**2 / 4, abs=1e-5)
    assert tanh_gain(10.0) == pytest.approx(4 / math.pi / 10, rel=0.02)


@pytest.mark.parametrize("amplitude, saturation", [(0.3, 0.2), (0.2, 0.3), (0.15, 0.2)])
def test_saturation_round_trip(amplitude, saturation):
    compression = tanh_gain(amplitude / saturation)
    assert tanh_saturation(amplitude, compression) == pytest.approx(saturation, rel=1e-6)


def test_stage_that_does_not_compress_is_linear():
    assert tanh_saturation(0.3, 1.0) == math.inf
    assert tanh_saturation(0.3, 1.02) == math.inf


@pytest.mark.parametrize("amplitude, compression", [(0.0, 0.9), (-0.3, 0.9), (float("nan"), 0.9),
                                                    (0.3, 0.0), (0.3, -0.5), (0.3, float("nan")),
                                                    (0.3, 1e-4)])
def test_saturation_refuses_bad_input(amplitude, compression):
    with pytest.raises(MeasureError):
        tanh_saturation(amplitude, compression)


def test_to_db():
    assert to_db(10.0) == pytest.approx(20.0)
    assert to_db(0.5) == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(MeasureError):
        to_db(0.0)
