import os
import subprocess
import sys
from pathlib import Path

import pytest

from lna_measure import post

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "measure"


def run_post(name, folder=None, vdd=None):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, f"benches/{name}_post.py"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def test_sparam_post():
    result = run_post("sparam", CASES / "sparam_pad")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["s21_db", "s11_max_db", "k_min", "delta_max", "s22_max_db",
                             "k_cm_min", "delta_cm_max", "s21_low_db", "step_db",
                             "s11_low_max_db", "k_low_min", "delta_low_max"]
    assert printed["s21_db"] == pytest.approx(-6.1350, abs=1e-3)
    assert printed["s11_max_db"] == pytest.approx(-15.532, abs=1e-3)
    assert printed["k_min"] == pytest.approx(2.125, abs=1e-3)
    assert printed["delta_max"] == pytest.approx(0.25, abs=1e-3)
    assert printed["k_cm_min"] == pytest.approx(1.0, abs=1e-3)
    assert printed["delta_cm_max"] == pytest.approx(0.4545, abs=1e-3)

    # low-gain table: the 12.04 dB pad, so the step is near 6 dB and positive
    assert printed["s21_low_db"] == pytest.approx(printed["s21_db"] - printed["step_db"], abs=1e-4)
    assert 5.5 < printed["step_db"] < 6.5


def test_sparam_post_without_low_gain_table(tmp_path):
    (tmp_path / "sparam.txt").write_text((CASES / "sparam_pad" / "sparam.txt").read_text())
    result = run_post("sparam", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sparam_low.txt: file not found" in result.stderr


@pytest.mark.parametrize("case, expected", [("noise_match", 0.0), ("noise_pad", 6.0206)])
def test_noise_post(case, expected):
    result = run_post("noise", CASES / case)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"nf_db": pytest.approx(expected, abs=1e-3)}


def test_selftest_post():
    result = run_post("selftest", CASES / "selftest_step", vdd="1.2")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"det_rise_mv": pytest.approx(45.0, abs=1e-3),
                                      "det_slope_mv_per_db": pytest.approx(4.5, abs=1e-4)}


@pytest.mark.parametrize("name", ["sparam", "noise", "selftest"])
def test_missing_run_file(name, tmp_path):
    result = run_post(name, tmp_path, vdd="1.2")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not found" in result.stderr


@pytest.mark.parametrize("name", ["sparam", "noise", "selftest"])
def test_run_folder_not_set(name):
    result = run_post(name, vdd="1.2")
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_selftest_post_without_supply():
    result = run_post("selftest", CASES / "selftest_step")
    assert result.returncode != 0
    assert "SIGNOFF_VDD is not set" in result.stderr


def test_garbled_run_file(tmp_path):
    lines = (CASES / "noise_pad" / "noise.txt").read_text().splitlines()
    (tmp_path / "noise.txt").write_text("\n".join(lines[:3] + ["5.3e9 garbled"] + lines[4:]))
    result = run_post("noise", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "line 4 has 2 columns" in result.stderr


@pytest.mark.parametrize("value", [float("inf"), float("nan")])
def test_non_finite_figure_fails(value, capsys):
    assert post.main(lambda: {"k_min": value}) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "k_min is" in captured.err
