#!/usr/bin/env python3
"""Differential S21, S11, K and delta from the four-port sparam bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lna_measure import post, sparam  # noqa: E402


def measure():
    network = sparam.read_sparam(post.run_file("sparam.txt"))
    dd = sparam.differential(network)
    return {
        "s21_db": sparam.s21_db(dd, 5.2e9),
        "s11_max_db": sparam.s11_max_db(dd, 5.0e9, 5.4e9),
        "k_min": sparam.k_min(dd, 0.1e9, 20e9),
        "delta_max": sparam.delta_max(dd, 0.1e9, 20e9),
    }


if __name__ == "__main__":
    sys.exit(post.main(measure))
