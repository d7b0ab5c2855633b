import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"


def run(tmp_path, records):
    layout = db.Layout()
    layout.create_cell("top")
    gds = tmp_path / "empty.gds"
    layout.write(str(gds))
    out = tmp_path / "listing.txt"
    result = subprocess.run([sys.executable, "layout/rf_resistance.py", str(gds), str(records), str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result, out


def test_listing_row(tmp_path):
    result, out = run(tmp_path, CASES / "records.txt")
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in out.read_text().splitlines() if not line.startswith("#")]
    # 0.103 * 10 / 1 + 0.103 * 10 / 4
    assert rows[0][:5] == ["feed", "net", "M1", "s", "port"]
    assert float(rows[0][8]) == pytest.approx(1.29, abs=0.005)
    assert rows[1] == ["device", "M1", "d", "g", "net"]


def test_record_without_path_line_fails(tmp_path):
    result, out = run(tmp_path, CASES / "orphan_records.txt")
    assert result.returncode != 0
    assert "records of feed_Ck but no path line" in result.stderr
    assert not out.exists()


def test_path_line_without_start_fails(tmp_path):
    records = tmp_path / "records.txt"
    records.write_text((CASES / "records.txt").read_text().replace(" 1 port", " 1"))
    result, _ = run(tmp_path, records)
    assert result.returncode != 0 and "a path line has" in result.stderr
