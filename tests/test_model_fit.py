import importlib.util
import math
from pathlib import Path

import pytest

from lna_measure import MeasureError
from lna_measure.linearity import tanh_gain
from lna_measure.noise import BOLTZMANN, T0

SPEC = importlib.util.spec_from_file_location(
    "model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_bench)

# noise factor 2 over the 100 ohm source at 290 K
INOISE_F2 = math.sqrt(2 * 4 * BOLTZMANN * T0 * 100)


def small(a1=10.0, a2=3.0, zin=80.0, zout=100.0, inoise=INOISE_F2):
    return [zin, -5.0, zout, 12.0, a1, a2, 2 * a1 * a2 * 0.44, inoise]


def large(a1=10.0, a2=3.0, vin=0.1, vsat1=0.2, vsat2=2.0):
    vo1 = a1 * vin * tanh_gain(vin / vsat1)
    return [vin, vo1, a2 * vo1 * tanh_gain(vo1 / vsat2)]


def test_terminations_and_gain_stage():
    parameters, _ = model_bench.fit(small(), large())
    assert parameters["rin"] == 80.0
    assert parameters["rout"] == 100.0
    assert parameters["a1"] == 10.0
    # 3 into rout parallel with the 100 ohm load
    assert parameters["g2"] == pytest.approx(3.0 / 50.0)


def test_noise_voltage_of_a_3_db_noise_figure():
    parameters, _ = model_bench.fit(small(), large())
    assert parameters["vn"] == pytest.approx(math.sqrt(4 * BOLTZMANN * T0 * 100), rel=1e-9)


@pytest.mark.parametrize("a1, a2", [(10.0, 3.0), (3.0, 10.0)])
def test_stage_gains_in_both_orders(a1, a2):
    parameters, card = model_bench.fit(small(a1=a1, a2=a2), large(a1=a1, a2=a2))
    assert parameters["a1"] == a1
    assert parameters["g2"] == pytest.approx(a2 / 50.0)
    assert f"a1={a1:.6g}" in card


@pytest.mark.parametrize("vsat1, vsat2", [(0.2, 2.0), (2.0, 0.2)])
def test_each_stage_gets_its_own_saturation(vsat1, vsat2):
    parameters, _ = model_bench.fit(small(), large(vin=0.05, vsat1=vsat1, vsat2=vsat2))
    assert parameters["vsat1"] == pytest.approx(vsat1, rel=1e-4)
    assert parameters["vsat2"] == pytest.approx(vsat2, rel=1e-4)


def test_stage_that_does_not_compress_is_held_linear():
    measured = large()
    measured[1] = 10.0 * measured[0]
    measured[2] = 3.0 * measured[1] * 0.95
    parameters, _ = model_bench.fit(small(), measured)
    assert parameters["vsat1"] == model_bench.LINEAR_VSAT
    assert parameters["vsat2"] < model_bench.LINEAR_VSAT


def test_noise_below_the_source_fails():
    with pytest.raises(MeasureError):
        model_bench.fit(small(inoise=INOISE_F2 / 2), large())


def test_missing_or_garbled_figures_fail():
    with pytest.raises(MeasureError):
        model_bench.fit(small()[:-1], large())
    with pytest.raises(MeasureError):
        model_bench.fit(small(), [0.1, float("nan"), 0.3])
