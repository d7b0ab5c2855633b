#!/usr/bin/env python3
"""Tabulate the noise factor by device group at tt and ss_hot, schematic and extracted."""

import math
import re
import sys

from records import ROOT, provenance, simulate, write_page

CONFIG = "signoff/bogfern_lna.toml"
CORNERS = ["tt", "ss_hot"]
CORE_LEVELS = {"xcore": "lna_core", "xinput": "lna_input", "xgain": "lna_gain", "xbias": "lna_bias"}
GROUPS = [
    "Input pair M1, M2",
    "Input cascodes M1c, M2c",
    "Gate feeds Rb1, Rb2",
    "Source inductors Ls",
    "First tanks Ld and Rp",
    "Gain-step leg Rst, Mst (off)",
    "Gain pair M3, M4",
    "Degeneration Rs",
    "Gain cascodes M5, M6",
    "Gate feeds Rb3, Rb4",
    "Output inductors Lo",
    "Series resistance of the RF paths",
    "Bias",
    "Loopback switches and injector",
    "Detector, comparator and buffers",
    "Other",
]
OFF_CORE = {
    "xls1": "Source inductors Ls", "xls2": "Source inductors Ls",
    "xld1": "First tanks Ld and Rp", "xld2": "First tanks Ld and Rp",
    "xlo1": "Output inductors Lo", "xlo2": "Output inductors Lo",
    "xloop": "Loopback switches and injector",
    "xdet": "Detector, comparator and buffers", "xcmp": "Detector, comparator and buffers",
    "xctrl": "Detector, comparator and buffers",
}
SUFFIX = re.compile(r"\.(n?sg13_lv_[np]mos|nr1|r1|rrppd|n\w+)$")


def read_values(path):
    values = {}
    for line in path.read_text().splitlines():
        if " = " not in line:
            continue
        name, value = line.rsplit(" = ", 1)
        values[name.strip()] = float(value)
    return values


def device_totals(values):
    """The vectors that are a device's whole output noise, not one of its parts."""
    names = set(values)
    totals = {}
    for name in names:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        is_part = any(name[:index] in names for index, letter in enumerate(name) if letter == "_"
                      and index > len("onoise_"))
        if not is_part:
            totals[name] = values[name]
    return totals


def instances(cells):
    """{subcircuit: {instance: (nets, model)}} of the netlists that a run simulated."""
    table, current = {}, None
    for line in cells.read_text().lower().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            current = table.setdefault(fields[1], {})
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0].startswith("x"):
            plain = [field for field in fields[1:] if "=" not in field]
            current[fields[0]] = (plain[:-1], plain[-1])
    return table


def local(net):
    """The schematic's net, without the instance prefix of the extraction or the inner node of a
    series resistor (xinput_g1_p__m1_g is g1_p)."""
    return re.sub(r"__\w+$", "", re.sub(r"^(xinput|xgain|xbias)_", "", net))


def core_group(nets, model):
    nets = [local(net) for net in nets]
    if "mos" in model:
        drain, gate, source = nets[:3]
        if gate.startswith("g1_"):
            return "Input pair M1, M2"
        if gate == "vb_c1" and {drain[:3], source[:3]} & {"d1_"}:
            return "Input cascodes M1c, M2c"
        if gate.startswith("g3_"):
            return "Gain pair M3, M4"
        if gate == "vdd" and {drain[:3], source[:3]} & {"d3_"}:
            return "Gain cascodes M5, M6"
        if gate == "step_b":
            return "Gain-step leg Rst, Mst (off)"
        return "Bias"
    ends = {net.rstrip("pn").rstrip("_") if net.endswith(("_p", "_n")) else net for net in nets[:2]}
    for pair, group in (({"vb_cg", "g1"}, "Gate feeds Rb1, Rb2"), ({"vdd", "o1"}, "First tanks Ld and Rp"),
                        ({"o1", "st"}, "Gain-step leg Rst, Mst (off)"),
                        ({"vb_cs", "g3"}, "Gate feeds Rb3, Rb4"), ({"s3", "vss"}, "Degeneration Rs")):
        if ends == pair:
            return group
    return "Bias"


def group_of(name, table):
    path = SUFFIX.sub("", name[len("onoise_"):])
    path = re.sub(r"^[nr]\.", "", path)
    parts = path.split(".")
    if parts[0] != "xdut":
        return None
    if len(parts) >= 2 and parts[1] in OFF_CORE:
        return OFF_CORE[parts[1]]
    if len(parts) >= 3 and parts[1] == "xcore" and parts[-1].startswith("rser_"):
        return "Series resistance of the RF paths"
    if len(parts) >= 3 and parts[1] == "xcore":
        level = CORE_LEVELS.get(parts[-2])
        device = table.get(level, {}).get(parts[-1]) if level else None
        if device:
            return core_group(*device)
    return "Other"


def shares(folder):
    values = read_values(folder / "noise_parts.txt")
    table = instances(folder / "cells.spice")
    source = values["onoise_rsrc_p"] ** 2 + values["onoise_rsrc_n"] ** 2
    result = {group: 0.0 for group in GROUPS}
    for name, value in device_totals(values).items():
        group = group_of(name, table)
        if group is not None:
            result[group] += value ** 2 / source
    factor = values["onoise_spectrum"] ** 2 / source
    accounted = 1 + sum(result.values())
    if abs(accounted - factor) > 0.02 * factor:
        sys.exit(f"{folder}: the groups add up to F = {accounted:.3f}, the run says {factor:.3f}")
    return result, factor


def main():
    columns = []
    netlists = []
    for label, options in (("schematic", ["--schematic"]), ("extracted", [])):
        out = f"noise_parts/{label}"
        _, netlist = simulate(CONFIG, ["noise_parts"], CORNERS, out, *options)
        netlists.append(f"{label}: \"{netlist}\"")
        for corner in CORNERS:
            folder = ROOT / "build" / "records" / out / "spec" / "noise_parts" / corner
            columns.append((f"{corner}, {label}", *shares(folder)))

    header = "| Group | " + " | ".join(label for label, _, _ in columns) + " |"
    rows = [header, "|---" * (len(columns) + 1) + "|"]
    for group in GROUPS:
        rows.append(f"| {group} | " + " | ".join(f"{parts[group]:.3f}" for _, parts, _ in columns) + " |")
    rows.append("| Noise factor F | " + " | ".join(f"{factor:.3f}" for _, _, factor in columns) + " |")
    rows.append("| NF (dB) | " + " | ".join(f"{10 * math.log10(factor):.2f}" for _, _, factor in columns) + " |")

    write_page("noise_parts", "Noise contributors", "noise-parts", [
        "Each figure is a group's share of the noise factor at 5.2 GHz, its output noise power over "
        "that of the 100 ohm source at 290 K, so the shares and 1 add up to F. The noise_parts bench "
        "is the noise bench with ngspice's noise summary of every device.",
        provenance("; ".join(netlists)),
        rows,
    ])


if __name__ == "__main__":
    main()
