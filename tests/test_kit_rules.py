import importlib.util
import json
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "kit_rules.py"
CASES = sorted((ROOT / "tests" / "cases" / "kit_rules").glob("*.json"))

_spec = importlib.util.spec_from_file_location("kit_rules", SCRIPT)
kit_rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(kit_rules)


def um(value):
    return round(value * 1000)


def write_gds(path, shapes, cell_name="case"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for name, x1, y1, x2, y2 in shapes:
        index = layout.layer(*kit_rules.LAYERS[name])
        cell.shapes(index).insert(kdb.Box(um(x1), um(y1), um(x2), um(y2)))
    layout.write(str(path))
    return path


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, timeout=300)
    return result


def rules_of(stdout):
    lines = stdout.strip().splitlines()
    assert lines, "no output"
    assert re.fullmatch(r"kit_rules: \d+ violations? in \S+", lines[-1]), lines[-1]
    count = int(lines[-1].split()[1])
    assert count == len(lines) - 1
    return [line.split()[0] for line in lines[:-1]]


def test_cases_exist():
    assert len(CASES) >= 30


@pytest.mark.parametrize("case", CASES, ids=lambda p: p.stem)
def test_case(case, tmp_path):
    data = json.loads(case.read_text())
    gds = write_gds(tmp_path / "case.gds", data["shapes"])
    result = run(gds)
    found = rules_of(result.stdout)
    assert sorted(found) == sorted(data["breaks"]), result.stdout
    assert result.returncode == (1 if data["breaks"] else 0), result.stdout + result.stderr
    assert not re.search(r"\d+ passed, \d+ failed", result.stdout)


def test_violation_line_names_layer_place_and_figure(tmp_path):
    data = json.loads((ROOT / "tests/cases/kit_rules/m1e_021_run12.json").read_text())
    result = run(write_gds(tmp_path / "case.gds", data["shapes"]), "case")
    line = result.stdout.splitlines()[0]
    assert line.startswith("M1.e Metal1 at (0.605, 0.600) um:"), line
    assert "space 0.210 um over a run of 1.200 um" in line


def test_lu_b_figure(tmp_path):
    data = json.loads((ROOT / "tests/cases/kit_rules/lub_tie_21um.json").read_text())
    result = run(write_gds(tmp_path / "case.gds", data["shapes"]))
    assert "21.000 to 21.300 um from the nearest substrate tie" in result.stdout, result.stdout
    # only the far 11 um of a 30 um strip lie beyond the reach of its tie
    data = json.loads((ROOT / "tests/cases/kit_rules/lub_strip_30um.json").read_text())
    result = run(write_gds(tmp_path / "strip.gds", data["shapes"]))
    assert "20.000 to 31.000 um from the nearest substrate tie, 11.000 um2" in result.stdout, \
        result.stdout


def test_hierarchy_is_flattened(tmp_path):
    # N+ Activ in a child cell placed 21 um from the top cell's tie
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    child.shapes(layout.layer(1, 0)).insert(kdb.Box(0, 0, um(2), um(2)))
    top.shapes(layout.layer(1, 0)).insert(kdb.Box(um(23), 0, um(25), um(2)))
    top.shapes(layout.layer(14, 0)).insert(kdb.Box(um(22.5), um(-0.5), um(25.5), um(2.5)))
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(0, 0)))
    path = tmp_path / "hier.gds"
    layout.write(str(path))
    result = run(path, "top")
    assert result.returncode == 1
    assert rules_of(result.stdout) == ["LU.b"]
    # the child alone has no tie either
    result = run(path, "child")
    assert result.returncode == 1
    assert rules_of(result.stdout) == ["LU.b"]


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff\x13garbage" * 50)
    result = run(path)
    assert result.returncode == 2, result.stdout
    assert "violation" not in result.stdout


def test_text_file_is_no_layout(tmp_path):
    path = tmp_path / "notes.gds"
    path.write_text("not a layout\n")
    assert run(path).returncode == 2


def test_missing_cell(tmp_path):
    data = json.loads((ROOT / "tests/cases/kit_rules/lub_tie_19um.json").read_text())
    gds = write_gds(tmp_path / "case.gds", data["shapes"])
    result = run(gds, "nocell")
    assert result.returncode == 2
    assert "no cell nocell" in result.stderr


def test_empty_layout(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("case")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    result = run(path)
    assert result.returncode == 2
    assert "empty" in result.stderr


def test_several_top_cells_need_a_name(tmp_path):
    layout = kdb.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert run(path).returncode == 2
    assert run(path, "one").returncode == 0


def test_usage():
    assert run().returncode == 2
