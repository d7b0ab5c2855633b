#!/usr/bin/env python3
"""Mixed-mode figures of the four-port sparam bench, in both gain modes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lna_measure import post, sparam  # noqa: E402


def measure():
    network = sparam.read_sparam(post.run_file("sparam.txt"))
    dd = sparam.differential(network)
    cc = sparam.common(network)
    low = sparam.differential(sparam.read_sparam(post.run_file("sparam_low.txt")))
    s21 = sparam.s21_db(dd, 5.2e9)
    s21_low = sparam.s21_db(low, 5.2e9)
    return {
        "s21_db": s21,
        "s11_max_db": sparam.s11_max_db(dd, 5.0e9, 5.4e9),
        "k_min": sparam.k_min(dd, 0.1e9, 20e9),
        "delta_max": sparam.delta_max(dd, 0.1e9, 20e9),
        "s22_max_db": sparam.s22_max_db(dd, 5.0e9, 5.4e9),
        "k_cm_min": sparam.k_min(cc, 0.1e9, 20e9),
        "delta_cm_max": sparam.delta_max(cc, 0.1e9, 20e9),

        # gain_step high
        "s21_low_db": s21_low,
        "step_db": s21 - s21_low,
        "s11_low_max_db": sparam.s11_max_db(low, 5.0e9, 5.4e9),
        "k_low_min": sparam.k_min(low, 0.1e9, 20e9),
        "delta_low_max": sparam.delta_max(low, 0.1e9, 20e9),
    }


if __name__ == "__main__":
    sys.exit(post.main(measure))
