import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import resistance  # noqa: E402
from merge_fingers import NetlistError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "resistance" / "pairs.spice"


def lines():
    return CASE.read_text().splitlines()


def test_equal_pairs():
    rows = resistance.symmetry(lines())
    assert [row[0] for row in rows] == resistance.PAIRS
    assert all(row[1:] == pytest.approx((10.0, 10.0, 0.0)) for row in rows)


def test_coupling_counts_on_both_nets():
    totals = resistance.net_capacitance(lines() + ["Cw20 xinput_d1_p o1_p 2f"])
    assert totals["xinput_d1_p"] == pytest.approx(12.0)
    assert totals["o1_p"] == pytest.approx(12.0)
    assert totals["vss"] == pytest.approx(200.0)


@pytest.mark.parametrize("net, side", [("xinput_d1_p", 1), ("xinput_d1_n", 2)])
def test_difference_in_both_orders(net, side):
    rows = resistance.symmetry(lines() + [f"Cw20 {net} vss 2.5f"])
    stem, plus, minus, difference = rows[resistance.PAIRS.index("d1")]
    assert (plus, minus)[side - 1] == pytest.approx(12.5)
    assert difference == pytest.approx(2.5 / 11.25)
    assert difference > resistance.LIMIT


def test_missing_net():
    with pytest.raises(NetlistError, match="g3_n is not in the netlist"):
        resistance.symmetry([line for line in lines() if "xgain_g3_n" not in line])


@pytest.mark.parametrize("line, message", [
    ("Cw20 xinput_d1_p vss", "cannot read capacitor"),
    ("Cw20 xinput_d1_p vss 2x", "not a number"),
])
def test_garbled_capacitor(line, message):
    with pytest.raises(NetlistError, match=message):
        resistance.net_capacitance(lines() + [line])
