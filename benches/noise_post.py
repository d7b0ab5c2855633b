#!/usr/bin/env python3
"""Noise figure at 5.2 GHz from the noise bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lna_measure import noise, post  # noqa: E402


def measure():
    frequency, inoise, _ = noise.read_noise(post.run_file("noise.txt"))
    return {"nf_db": noise.nf_db(frequency, inoise, 5.2e9)}


if __name__ == "__main__":
    sys.exit(post.main(measure))
