import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_committed_schematics_match_their_table(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "cells/typeout/self_test_cells.py"), str(tmp_path)], check=True)
    for name in ("lna_detector.sch", "lna_comparator.sch"):
        assert (tmp_path / name).read_text() == (ROOT / "cells" / name).read_text(), name
