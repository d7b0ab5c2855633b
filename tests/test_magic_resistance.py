import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "magic"
sys.path.insert(0, str(ROOT / "scripts"))

import magic_resistance  # noqa: E402
from merge_fingers import NetlistError  # noqa: E402


def resistors(name, reverse=False):
    lines = (CASES / name).read_text().splitlines()
    body = [line for line in lines if line.startswith("R")]
    if reverse:
        body.reverse()
    rest = [line for line in lines if not line.startswith("R")]
    return magic_resistance.read_netlist(rest[:-1] + body + rest[-1:])[0]


@pytest.mark.parametrize("reverse", [False, True])
def test_series_chain(reverse):
    # the 20 kohm join across the chain is not wiring
    assert magic_resistance.effective(resistors("chain.spice", reverse), ["a"], ["b"]) == pytest.approx(6.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_two_branches(reverse):
    assert magic_resistance.effective(resistors("branches.spice", reverse), ["a"], ["b"]) == pytest.approx(1.5)


@pytest.mark.parametrize("order", [["g.t1", "g.t2"], ["g.t2", "g.t1"]])
def test_group_fed_in_equal_shares(order):
    wiring = resistors("group.spice")
    # 2 + (1 + 3) / 4, where shorting the group would read 2.75
    assert magic_resistance.effective(wiring, order, ["b"]) == pytest.approx(3.0)
    assert magic_resistance.effective(wiring, ["b"], order) == pytest.approx(3.0)


def test_unequal_branches_of_a_group_in_both_orders():
    wiring = [("g.t1", "m", 1.0), ("g.t2", "m", 5.0), ("m", "b", 2.0)]
    swapped = [("g.t1", "m", 5.0), ("g.t2", "m", 1.0), ("m", "b", 2.0)]
    for each in (wiring, swapped):
        assert magic_resistance.effective(each, ["g.t1", "g.t2"], ["b"]) == pytest.approx(3.5)
    assert magic_resistance.effective(wiring, ["g.t1"], ["b"]) == pytest.approx(3.0)
    assert magic_resistance.effective(swapped, ["g.t1"], ["b"]) == pytest.approx(7.0)


def test_end_joined_only_through_the_substrate():
    wiring = [("a", "a.n0", 1.0), ("a.n0", "b", 20e3)]
    with pytest.raises(NetlistError, match="not joined"):
        magic_resistance.effective(wiring, ["a"], ["b"])


def test_overlapping_ends():
    with pytest.raises(NetlistError, match="both ends"):
        magic_resistance.effective(resistors("chain.spice"), ["a", "b"], ["b"])


def compare():
    return {row[0]: row[1:] for row in magic_resistance.compare(
        (CASES / "core.spice").read_text().splitlines(),
        (CASES / "core_listing.txt").read_text().splitlines())}


def test_paths_of_a_small_core():
    rows = compare()
    # channel poly 7 * 2.4 / (12 * 0.7 * 2) = 1 ohm, so the gate's contacts are 0.5 ohm
    assert rows["gate_MA"] == ("MA", "g", 1.5, None, pytest.approx(1.0), 2.0)
    assert rows["feed_MA"] == ("MA", "g", 0.75, pytest.approx(1.5), pytest.approx(1.5), 2.5)
    # the second finger is extracted the other way round
    assert rows["drain_MA"][3:5] == (pytest.approx(0.7), 1.0)
    # the head's own 20 ohm contact belongs to the rppd model
    assert rows["head_MA"][3:5] == (pytest.approx(0.9), pytest.approx(0.9))


@pytest.mark.parametrize("line, message", [
    ("R9 a a.n0", "cannot read resistor"),
    ("R9 a a.n0 1x", "not a number"),
    ("R9 a a.n0 -1", "resistor of -1"),
    ("X9 a b c foo", "cannot read device"),
    ("X9 a b sg13_lv_nmos w=1u l=1u", "cannot read device"),
    ("Q9 a b c npn", "unexpected line"),
    ("C9 a b", "cannot read capacitor"),
])
def test_garbled_netlist(line, message):
    lines = (CASES / "chain.spice").read_text().splitlines()
    with pytest.raises(NetlistError, match=message):
        magic_resistance.read_netlist(lines[:-1] + [line] + lines[-1:])


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no complete subcircuit"),
    (".subckt x a\nR0 a b 1\n", "no complete subcircuit"),
    (".subckt x a\n.ends\n", "no resistors"),
])
def test_incomplete_netlist(text, message):
    with pytest.raises(NetlistError, match=message):
        magic_resistance.read_netlist(text.splitlines())


def test_device_that_fits_nothing():
    lines = (CASES / "core.spice").read_text().splitlines()
    with pytest.raises(NetlistError, match="no extracted device fits CA"):
        magic_resistance.compare([line for line in lines if not line.startswith("X2")],
                                 (CASES / "core_listing.txt").read_text().splitlines())


def test_missing_netlist(tmp_path):
    result = subprocess.run([sys.executable, "scripts/magic_resistance.py", str(tmp_path / "none.spice"),
                             str(CASES / "core_listing.txt"), str(tmp_path / "out.txt")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "cannot read" in result.stderr
    assert not (tmp_path / "out.txt").exists()


def test_written_comparison(tmp_path):
    target = tmp_path / "out.txt"
    result = subprocess.run([sys.executable, "scripts/magic_resistance.py", str(CASES / "core.spice"),
                             str(CASES / "core_listing.txt"), str(target)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in target.read_text().splitlines() if not line.startswith("#")]
    assert [row[0] for row in rows] == ["gate_MA", "feed_MA", "drain_MA", "head_MA"]
    assert rows[0][4] == "-" and float(rows[1][5]) == pytest.approx(1.5)
