#!/usr/bin/env python3
"""Routed flow of lna_sequencer on ihp-sg13g2, through detailed routing."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "lna_sequencer"
INPUTS = ["clk", "rst_n", "test_en", "cmp"]


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env, cwd):
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT,
                                    env=env, cwd=cwd)
        except OSError as error:
            fail(f"{command[0]} could not start: {error}")
    if result.returncode != 0:
        lines = Path(log).read_text(errors="replace").splitlines()
        print("\n".join(lines[-30:]), file=sys.stderr)
        fail(f"{command[0]} failed with exit code {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def route_violations(logs, reports):
    metrics = logs / "5_2_route.json"
    if not metrics.exists():
        fail(f"{metrics} is missing")
    count = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(count, int):
        fail(f"no DRC count in {metrics}")
    report = reports / "5_route_drc.rpt"
    if not report.exists():
        fail(f"{report} is missing")
    listed = report.read_text().count("violation type:")
    if listed != count:
        fail(f"{metrics} counts {count} violations but {report} lists {listed}")
    return count


def liberty_capacitances(liberty):
    """Input pin capacitance in fF, keyed by (cell, pin)."""
    text = liberty.read_text()
    unit = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*(\w+)\s*\)", text)
    if not unit or unit.group(1).lower() not in ("pf", "ff"):
        fail(f"no capacitive_load_unit in {liberty}")
    scale = 1000.0 if unit.group(1).lower() == "pf" else 1.0
    capacitances = {}
    cell = pin = None
    for line in text.splitlines():
        found = re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line)
        if found:
            cell, pin = found.group(1), None
            continue
        found = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)
        if found:
            pin = found.group(1)
            continue
        found = re.match(r"\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;", line)
        if found and cell and pin and (cell, pin) not in capacitances:
            capacitances[(cell, pin)] = float(found.group(1)) * scale
    return capacitances


def pin_loads(netlist, liberty):
    """Sum of the Liberty capacitances of the cell pins on each input net."""
    capacitances = liberty_capacitances(liberty)
    text = re.sub(r"//.*", "", netlist.read_text())
    loads = {name: [] for name in INPUTS}
    for cell, body in re.findall(r"^\s*(\w+)\s+\\?\S+\s*\((.*?)\);", text, re.M | re.S):
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([\w\\\[\]$.]+)\s*\)", body):
            if net in loads:
                key = (cell, pin)
                if key not in capacitances:
                    fail(f"no capacitance for {cell}/{pin} in {liberty}")
                loads[net].append((cell, pin, capacitances[key]))
    for name, pins in loads.items():
        if not pins:
            fail(f"input {name} drives no cell in {netlist}")
    return loads


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    subdir = Path(PLATFORM) / DESIGN / "base"
    results, logs, reports = (work / kind / subdir for kind in ("results", "logs", "reports"))

    # Yosys's abc hangs where TMPDIR is long and TERM is unset.
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(flow_home),
               WORK_HOME=str(work), DESIGN_CONFIG=str(FLOW_DIR / "config.mk"),
               NUM_CORES=os.environ.get("NUM_CORES", "2"))

    # Make would keep the results of an earlier run with other settings.
    for kind in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / kind / subdir, ignore_errors=True)

    # synthesis to detailed routing
    run(["make", "-f", str(flow_home / "Makefile"), "route"], work / "flow.log", env, work)

    # routed timing at both corners
    platform_dir = flow_home / "platforms" / PLATFORM
    env.update(RESULTS_DIR=str(results), REPORTS_DIR=str(reports),
               PLATFORM_DIR=str(platform_dir), SCRIPTS_DIR=str(flow_home / "scripts"),
               SLOW_LIB=str(platform_dir / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"),
               FAST_LIB=str(platform_dir / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"),
               FLOW_SDC=str(FLOW_DIR / "constraint.sdc"))
    openroad = flow_home.parent / "tools" / "install" / "OpenROAD" / "bin" / "openroad"
    if not os.access(openroad, os.X_OK):
        openroad = "openroad"
    output = run([str(openroad), "-no_init", "-exit", str(FLOW_DIR / "timing.tcl")],
                 work / "timing.log", env, work)
    slacks = {}
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            found = re.search(rf"^{check}_slack_{corner} = (\S+)$", output, re.M)
            if not found:
                fail(f"no {check} slack at the {corner} corner in {work / 'timing.log'}")
            slacks[check, corner] = float(found.group(1))
            if not math.isfinite(slacks[check, corner]):
                fail(f"{check} slack at the {corner} corner is {found.group(1)}")

    violations = route_violations(logs, reports)

    # input pin loads for the co-simulation bridges
    liberty = pdk_root / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    loads = pin_loads(results / "5_route.v", liberty)
    lines = [f"# input pin loads of the routed netlist, from {liberty.name}"]
    for name, pins in loads.items():
        cells = ", ".join(f"{cell}/{pin} {value:.3f}" for cell, pin, value in pins)
        lines.append(f"{name} {sum(value for _, _, value in pins):.2f} fF ({cells})")
    (reports / "pin_loads.txt").write_text("\n".join(lines) + "\n")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(slacks['setup', corner] for corner in ('slow', 'fast')):.4f}")
    print(f"hold_slack_ns = {min(slacks['hold', corner] for corner in ('slow', 'fast')):.4f}")


if __name__ == "__main__":
    main()
