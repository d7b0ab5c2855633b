#!/usr/bin/env python3
"""Detector rise and slope of the self-test transient."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lna_measure import post, selftest  # noqa: E402


def measure():
    vdd = selftest.supply_from_environment()
    time, det, level, done = selftest.read_selftest(post.run_file("selftest.txt"))
    rise = selftest.detector_rise_mv(time, det, level, done, vdd)
    return {
        "det_rise_mv": rise,
        "det_slope_mv_per_db": selftest.detector_slope_mv_per_db(rise),
    }


if __name__ == "__main__":
    sys.exit(post.main(measure))
