#!/usr/bin/env python3
"""Input intercept of the two-tone bench from its lower and upper third-order products."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lna_measure import linearity, post  # noqa: E402
from lna_measure.table import MeasureError, read_table  # noqa: E402

LOW, HIGH = 5.15e9, 5.25e9
WINDOW = (5e-9, 25e-9)


def measure():
    level = os.environ.get("SIGNOFF_TONE_DBM")
    if level is None:
        raise MeasureError("SIGNOFF_TONE_DBM is not set")
    time, vout = read_table(post.run_file("two_tone.txt"), ["time", "vout"])

    def power(frequency):
        return linearity.dbm(linearity.tone_amplitude(time, vout, frequency, *WINDOW))

    lower = linearity.iip3_dbm(float(level), power(LOW), power(2 * LOW - HIGH))
    upper = linearity.iip3_dbm(float(level), power(HIGH), power(2 * HIGH - LOW))
    return {"fundamental_dbm": power(LOW), "iip3_lower_dbm": lower, "iip3_upper_dbm": upper,
            "iip3_dbm": min(lower, upper)}


if __name__ == "__main__":
    sys.exit(post.main(measure))
