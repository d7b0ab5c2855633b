"""Shared frame of the bench post scripts."""

import math
import os
import sys
from pathlib import Path

from lna_measure.table import MeasureError


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder) / name


def main(measure):
    """Print the figures of `measure()` as `name = number`, or fail with exit 1."""
    script = Path(sys.argv[0]).name
    try:
        figures = measure()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is {value}")
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
