#!/usr/bin/env python3
"""Runs the sequencer testbenches in Icarus and prints their failed checks and unknown outputs."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "lna_sequencer.sv"

# testbench, the figures it must print, the one passed on to signoff
BENCHES = [
    ("sequencer_tb", ("failures", "checks"), "failures"),
    ("sequencer_reset_tb", ("unknown_outputs", "samples"), "unknown_outputs"),
]


class BenchError(Exception):
    pass


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        return Path(folder)
    base = ROOT / "build" / "work"
    base.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="sequencer_", dir=base))


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]}: {error}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def figures(text, names, log):
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(values) != 1 or not values[0].isdigit():
            raise BenchError(f"no single whole number for {name} in {log}")
        found[name] = int(values[0])
    return found


def measure(folder):
    results = {}
    for top, names, figure in BENCHES:
        image = folder / f"{top}.vvp"
        bench = ROOT / "benches" / f"{top}.sv"
        run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(RTL), str(bench)],
            folder / f"{top}_compile.log")
        log = folder / f"{top}.log"
        found = figures(run(["vvp", "-n", str(image)], log), names, log)

        # A testbench that counted nothing has not run its checks
        if found[names[1]] == 0:
            raise BenchError(f"{top} made no {names[1]}, see {log}")
        results[figure] = found[figure]
    return results


def main():
    try:
        results = measure(work_folder())
    except BenchError as error:
        print(f"sequencer.py: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
