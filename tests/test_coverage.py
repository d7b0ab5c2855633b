import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import coverage  # noqa: E402

CASES = ROOT / "tests" / "cases" / "coverage"


def lines():
    return (CASES / "extracted.spice").read_text().splitlines()


def fields(text, name):
    return next(line.split() for line in text if line.split()[:1] == [name])


def test_drain_open_on_a_device_drawn_either_way():
    forward = coverage.edit_extracted(lines(), "net", ("sg13_lv_nmos", ("xinput_d1_p", "xinput_g1_p", "rfin_p")), 0, "open")
    assert fields(forward, "X1")[1:4] == ["open", "xinput_g1_p", "rfin_p"]
    # X2 is written source first: its drain is the third net
    reverse = coverage.edit_extracted(lines(), "net", ("sg13_lv_nmos", ("xinput_d1_n", "xinput_g1_n", "rfin_n")), 0, "open")
    assert fields(reverse, "X2")[1:4] == ["rfin_n__s", "xinput_g1_n", "open"]


def test_source_open_drops_its_series_resistor():
    edited = coverage.edit_extracted(lines(), "net", ("sg13_lv_nmos", ("xinput_d1_n", "xinput_g1_n", "rfin_n")), 2, "open")
    assert fields(edited, "X2")[1] == "open"
    assert not any(line.startswith("Rser_1") for line in edited)


def test_gate_onto_source_takes_the_source_net():
    edited = coverage.edit_extracted(lines(), "net", ("sg13_lv_nmos", ("xinput_d1_p", "xinput_g1_p", "rfin_p")), 1, "=2")
    assert fields(edited, "X1")[1:4] == ["xinput_d1_p", "rfin_p", "rfin_p"]


def test_capacitor_found_by_its_plates_in_order():
    edited = coverage.edit_extracted(lines(), "drop", ("cap_cmim", ("xinput_g1_p", "rfin_n")))
    assert not any(line.startswith("X3 ") for line in edited)
    assert any(line.startswith("X4 ") for line in edited)
    with pytest.raises(coverage.DefectError, match="matches 0 devices"):
        coverage.edit_extracted(lines(), "drop", ("cap_cmim", ("rfin_n", "xinput_g1_p")))


def test_two_matches_are_refused():
    with pytest.raises(coverage.DefectError, match="matches 2 devices"):
        coverage.edit_extracted(lines(), "drop", ("cap_cmim", ("xinput_g1_n", "vss")))


def test_rename_of_a_missing_node_is_refused():
    with pytest.raises(coverage.DefectError, match="no node"):
        coverage.edit_extracted(lines(), "rename", "xgain_s3_p", "vss")


def test_pass_and_fail_read_at_their_own_corners(tmp_path, monkeypatch):
    monkeypatch.setattr(coverage, "ROOT", tmp_path)
    folder = tmp_path / "build" / "coverage" / "case"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "sim_pass.log", folder / "sim.log")
    figures, netlist = coverage.read("case")
    assert figures["tt"]["pass"] == 1 and figures["ss_hot"]["pass"] == 0
    assert figures["ss_hot"]["high_margin_mv"] == -0.013
    assert netlist.startswith("Not a sign-off")
    assert coverage.verdict(figures["tt"]).startswith("**escapes**")
    assert coverage.verdict(figures["ss_hot"]).startswith("caught")


@pytest.mark.parametrize("log", ["sim_garbled.log", None])
def test_garbled_or_missing_run_gives_no_result(tmp_path, monkeypatch, log):
    monkeypatch.setattr(coverage, "ROOT", tmp_path)
    folder = tmp_path / "build" / "coverage" / "case"
    folder.mkdir(parents=True)
    if log:
        shutil.copy(CASES / log, folder / "sim.log")
    figures, netlist = coverage.read("case")
    assert all(coverage.verdict(figures[corner]) == "no result" for corner in coverage.CORNERS)
    assert netlist == ""
