"""Figures of `signoff sim` runs, for the records that make targets write into doc/."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# "sparam tt low_gain=1.0: s21_db=17.25, s11_max_db=-15.3"
LINE = re.compile(r"^(\w+) (\w+)((?: \w+=[-\d.e+]+)*): (.*)$")


def simulate(config, benches, corners, out, *options):
    """{(bench, corner, ((param, value), ...)): {figure: value}} and the netlist line."""
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners),
               "--out", str(ROOT / "build" / "records" / out),
               "-j", os.environ.get("JOBS", "4"), *options]
    # a missed row makes the command exit 1, which a record only writes down;
    # a run that printed no figure is caught where its figure is asked for
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if "SIGNOFF ERROR" in result.stdout + result.stderr:
        sys.exit(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")

    figures = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in benches:
            continue
        point = tuple(sorted((name, float(value)) for name, value in
                             (item.split("=") for item in match.group(3).split())))
        items = [re.fullmatch(r"(\w+)=([-+\d.e]+)", item) for item in match.group(4).split(", ")]
        if all(items):
            figures[(match.group(1), match.group(2), point)] = {
                item.group(1): float(item.group(2)) for item in items}
    netlist = result.stdout.strip().splitlines()[-1] if result.stdout.strip() else ""
    return figures, netlist


def figure(figures, bench, corner, name, **point):
    key = (bench, corner, tuple(sorted((item, float(value)) for item, value in point.items())))
    if key not in figures or name not in figures[key]:
        sys.exit(f"no figure {name} of {bench} at {corner} {point} in the runs")
    return figures[key][name]


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip() or "unknown"
