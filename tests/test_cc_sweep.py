import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import cc_sweep  # noqa: E402


def test_gain_equation_in_both_orders():
    assert cc_sweep.gain_equation(300e-15, 100e-15) == pytest.approx(0.75)
    assert cc_sweep.gain_equation(100e-15, 300e-15) == pytest.approx(0.25)


def test_gm_eff_equation_in_both_orders():
    assert cc_sweep.gm_eff_equation(300e-15, 100e-15, 10e-3) == pytest.approx(17.5e-3)
    assert cc_sweep.gm_eff_equation(100e-15, 300e-15, 10e-3) == pytest.approx(12.5e-3)


def test_gate_divider():
    # Cc 400, Cgs 60, Cgd 40, Cgg 100 fF, drain swinging 1.5 times the source
    assert cc_sweep.gate_divider(400e-15, 60e-15, 100e-15) == pytest.approx(0.68)
    assert cc_sweep.gate_divider(400e-15, 60e-15, 100e-15, 40e-15, 1.5) == pytest.approx(0.56)
    assert cc_sweep.gate_divider(40e-15, 60e-15, 100e-15) == pytest.approx(-1 / 7)


def test_cmim_side_gives_the_kit_capacitance():
    side = cc_sweep.cmim_side(386.56e-15)
    assert side == pytest.approx(16.0)
    assert cc_sweep.cmim_side(1.5e-15 * 8 ** 2 + 40e-18 * 32) == pytest.approx(8.0)


def test_zero_crossing():
    assert cc_sweep.zero_crossing([1, 4], [-0.1, 0.1]) == pytest.approx(2.0)


@pytest.mark.parametrize("arguments", [
    ("300f", 100e-15), (300e-15, float("nan")), (-300e-15, 100e-15), (300e-15, 0.0),
    (True, 100e-15), (None, 100e-15)])
def test_garbled_input_fails(arguments):
    with pytest.raises(ValueError):
        cc_sweep.gain_equation(*arguments)
    with pytest.raises(ValueError):
        cc_sweep.gm_eff_equation(*arguments, 10e-3)


def test_divider_needs_room_for_cgs_and_cgd():
    with pytest.raises(ValueError):
        cc_sweep.gate_divider(400e-15, 60e-15, 80e-15, 40e-15, 1.5)
    with pytest.raises(ValueError):
        cc_sweep.gate_divider(400e-15, 60e-15, 100e-15, 40e-15, float("inf"))
