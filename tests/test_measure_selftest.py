from pathlib import Path

import numpy as np
import pytest

from lna_measure import MeasureError
from lna_measure import selftest

CASE = Path(__file__).parent / "cases" / "measure" / "selftest_step" / "selftest.txt"
VDD = 1.2


def step_run(low, high, done_at=800e-9, stop=1000e-9, points=2001):
    """det settles to `low` before the level edge at 400 ns and to `high` before done.

    det moves 10 ns after each edge. It falls to zero after done, so a high
    window running past done would read low.
    """
    time = np.linspace(0, stop, points)
    level = np.where(time >= 400e-9, VDD, 0.0)
    done = np.where(time >= done_at, VDD, 0.0)
    det = np.full_like(time, low)
    det[time < 100e-9] = 0.0
    det[(time >= 410e-9) & (time < 600e-9)] = 0.5 * (low + high)
    det[time >= 600e-9] = high
    det[time >= done_at + 10e-9] = 0.0
    return time, det, level, done


def test_ngspice_case():
    time, det, level, done = selftest.read_selftest(CASE)
    rise = selftest.detector_rise_mv(time, det, level, done, VDD)
    assert rise == pytest.approx(45.0, abs=1e-6)
    assert selftest.detector_slope_mv_per_db(rise) == pytest.approx(4.5, abs=1e-7)


def test_rise_and_slope():
    rise = selftest.detector_rise_mv(*step_run(0.300, 0.345), VDD)
    assert rise == pytest.approx(45.0)
    assert selftest.detector_slope_mv_per_db(rise) == pytest.approx(4.5)


def test_falling_detector_is_negative():
    assert selftest.detector_rise_mv(*step_run(0.345, 0.300), VDD) == pytest.approx(-45.0)


def test_windows_are_not_swapped():
    low, high = selftest.detector_levels(*step_run(0.2, 0.5), VDD)
    assert (low, high) == (pytest.approx(0.2), pytest.approx(0.5))


def test_done_edge_ends_high_window():
    assert selftest.detector_rise_mv(*step_run(0.3, 0.4, done_at=700e-9), VDD) == pytest.approx(100)


def test_end_of_run_when_done_never_rises():
    time, det, level, done = step_run(0.3, 0.4, done_at=2e-6)
    det[time >= 950e-9] = 0.8
    # last quarter of 400 to 1000 ns is 850 to 1000 ns, a third of it at 0.8 V,
    # give or take the half-sample edges
    expected = 1000 * ((2 * 0.4 + 0.8) / 3 - 0.3)
    assert selftest.detector_rise_mv(time, det, level, done, VDD) == pytest.approx(expected, abs=1.0)


def test_only_last_quarter_counts():
    time, det, level, done = step_run(0.3, 0.4)
    det[time < 299e-9] = 5.0
    det[(time >= 410e-9) & (time < 699e-9)] = -5.0
    assert selftest.detector_rise_mv(time, det, level, done, VDD) == pytest.approx(100)


def test_mean_is_time_weighted():
    # a ramp over the last quarter of the low window, sampled densely near its top
    fine = np.linspace(399e-9, 400e-9, 1000, endpoint=False)
    time = np.unique(np.concatenate((np.linspace(0, 800e-9, 81), fine)))
    level = np.where(time >= 400e-9, VDD, 0.0)
    done = np.zeros_like(time)
    det = np.where(time >= 400e-9, 0.4, np.clip((time - 300e-9) / 100e-9, 0, 1) * 0.1 + 0.2)
    low, _ = selftest.detector_levels(time, det, level, done, VDD)
    assert low == pytest.approx(0.25, abs=1e-4)


def test_level_threshold_is_half_supply():
    time = np.linspace(0, 10e-9, 101)
    ramp = np.clip(time / 10e-9, 0, 1) * 1.2
    assert selftest.rising_edge(time, ramp, 0.6) == pytest.approx(5e-9)
    assert selftest.rising_edge(time, ramp, 0.3) == pytest.approx(2.5e-9)


def test_level_edge_follows_supply():
    # level reaches only 0.8 V: an edge at 1.2 V supply, none at 1.8 V
    time, det, level, done = step_run(0.3, 0.4)
    level = level / VDD * 0.8
    assert selftest.detector_rise_mv(time, det, level, done, 1.2) == pytest.approx(100)
    with pytest.raises(MeasureError, match="level never rises"):
        selftest.detector_rise_mv(time, det, level, done, 1.8)


def test_level_falling_fails():
    time, det, level, done = step_run(0.3, 0.4)
    with pytest.raises(MeasureError, match="level never rises"):
        selftest.detector_rise_mv(time, det, VDD - level, done, VDD)


def test_level_never_moving_fails():
    time, det, level, done = step_run(0.3, 0.4)
    with pytest.raises(MeasureError, match="level never rises"):
        selftest.detector_rise_mv(time, det, np.zeros_like(level), done, VDD)


def test_done_high_at_level_edge_fails():
    time, det, level, done = step_run(0.3, 0.4)
    with pytest.raises(MeasureError, match="done is already high"):
        selftest.detector_rise_mv(time, det, level, np.full_like(done, VDD), VDD)


def test_level_edge_at_end_of_run_fails():
    time, det, level, done = step_run(0.3, 0.4, done_at=2e-6)
    level = np.where(time >= time[-1], VDD / 2, 0.0)
    with pytest.raises(MeasureError, match="no high window"):
        selftest.detector_rise_mv(time, det, level, done, VDD)


@pytest.mark.parametrize("environment, message", [
    ({}, "not set"), ({"SIGNOFF_VDD": ""}, "not a number"), ({"SIGNOFF_VDD": "1.2V"}, "not a number"),
    ({"SIGNOFF_VDD": "nan"}, "not a positive"), ({"SIGNOFF_VDD": "-1.2"}, "not a positive"),
    ({"SIGNOFF_VDD": "0"}, "not a positive")])
def test_bad_supply(environment, message):
    with pytest.raises(MeasureError, match=message):
        selftest.supply_from_environment(environment)


def test_supply_read():
    assert selftest.supply_from_environment({"SIGNOFF_VDD": "1.08"}) == 1.08


def test_detector_column_named_det(tmp_path):
    # a deck that writes a `let det = v(xdut.xtop.det)` vector gets this header
    lines = CASE.read_text().splitlines()
    lines[0] = lines[0].replace("v(det)", "det   ")
    path = tmp_path / "selftest.txt"
    path.write_text("\n".join(lines) + "\n")
    rise = selftest.detector_rise_mv(*selftest.read_selftest(path), VDD)
    assert rise == pytest.approx(45.0, abs=1e-6)


@pytest.mark.parametrize("name", ["v(cmp)", "level"])
def test_other_detector_names_fail(name, tmp_path):
    lines = CASE.read_text().splitlines()
    lines[0] = lines[0].replace("v(det)", name)
    path = tmp_path / "selftest.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="header"):
        selftest.read_selftest(path)
