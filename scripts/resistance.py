#!/usr/bin/env python3
"""Tabulate the resistance of the RF paths, the p and n capacitance of the RF nets, and what the
resistances cost. With --check, only hold every p and n pair within 10%."""

import sys

from merge_fingers import NetlistError, extracted_net, number, read_paths
from records import ROOT, figure, provenance, simulate, write_page

LISTING = ROOT / "build" / "layout" / "lna_core_resistance.txt"
EXTRACTED = ROOT / "build" / "extracted" / "lna_core.spice"
PAIRS = ["rfin", "g1", "d1", "o1", "st", "g3", "s3", "d3", "o2", "rfout"]
LIMIT = 0.10
CORNERS = ["tt", "ss_hot"]


def net_capacitance(lines):
    """{net: fF}, every capacitor of the extraction counted on both its nets."""
    totals = {}
    for line_number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise NetlistError(f"line {line_number}: cannot read capacitor '{line}'")
        value = number(fields[3]) * 1e15
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def symmetry(lines):
    """[(stem, p fF, n fF, difference)] with the difference taken over the mean of the two."""
    totals = net_capacitance(lines)
    rows = []
    for stem in PAIRS:
        plus = totals[extracted_net(f"{stem}_p", totals)]
        minus = totals[extracted_net(f"{stem}_n", totals)]
        rows.append((stem, plus, minus, abs(plus - minus) / ((plus + minus) / 2)))
    return rows


def check():
    try:
        rows = symmetry(EXTRACTED.read_text().splitlines())
    except (OSError, NetlistError) as error:
        sys.exit(f"resistance.py: {EXTRACTED}: {error}")
    for stem, plus, minus, difference in rows:
        print(f"{stem}: p {plus:.1f} fF, n {minus:.1f} fF, {100 * difference:.1f}%")
    wide = [row[0] for row in rows if row[3] > LIMIT]
    if wide:
        sys.exit(f"p and n capacitance more than {100 * LIMIT:.0f}% apart on {', '.join(wide)}")
    print(f"every pair within {100 * LIMIT:.0f}%")


def main():
    try:
        paths, _ = read_paths(LISTING.read_text().splitlines())
        pairs = symmetry(EXTRACTED.read_text().splitlines())
    except (OSError, NetlistError) as error:
        sys.exit(f"resistance.py: {error}")

    with_r, netlist = simulate("signoff/bogfern_lna.toml", ["sparam", "noise"], CORNERS, "resistance/with")
    bare, bare_netlist = simulate("records/bare.toml", ["sparam", "noise"], CORNERS, "resistance/bare")

    path_rows = []
    over = []
    for path in paths:
        status = "within" if path["ohm"] <= path["budget"] else "over"
        if status == "over":
            over.append(f"{path['name']} ({path['ohm']:.2f} against {path['budget']:g} ohm)")
        path_rows.append(f"| {path['name']} | {path['device']} {path['terminal']} | {path['length']} | "
                         f"{path['width']} | {path['cuts']} | {path['ohm']:.2f} | {path['budget']:g} | {status} |")
    verdict = ("Every path is within its budget." if not over else
               "Over budget: " + ", ".join(over) + ".")

    cost_rows = []
    for corner in CORNERS:
        values = [figure(run, bench, corner, name) for run, bench, name in (
            (bare, "noise", "nf_db"), (with_r, "noise", "nf_db"),
            (bare, "sparam", "s21_db"), (with_r, "sparam", "s21_db"))]
        cost_rows.append(f"| {corner} | {values[0]:.2f} | {values[1]:.2f} | {values[1] - values[0]:+.2f} | "
                         f"{values[2]:.2f} | {values[3]:.2f} | {values[3] - values[2]:+.2f} |")

    write_page("resistance", "Resistance of the RF paths", "resistance", [
        "The sign-off extracts capacitance only, so layout/lna_core.tcl also lists the series "
        "resistance of every RF path it draws and the gate resistance of every RF transistor, priced "
        "at the kit's high-end values (GatPoly 7 ohm/sq, poly contact 20 ohm, diffusion contact 22 ohm, "
        "Metal1 0.135 ohm/sq, Metal2 to Metal5 0.103 ohm/sq, TopMetal1 0.021 ohm/sq, Via1 to Via4 "
        "20 ohm a cut, TopVia1 4 ohm a cut). `make extracted` sums the paths of each device terminal "
        "and puts that resistor in series at the terminal of the merged extraction, which every row "
        "of the models configuration simulates. Length and width are those of the main wire, and cuts "
        "the fewest cuts of any via level on the path.",
        ["| Path | Device, terminal | Length (um) | Width (um) | Cuts a level | R (ohm) | Budget (ohm) | |",
         "|---|---|---|---|---|---|---|---|", *path_rows],
        verdict,
        "## Symmetry",
        f"Total capacitance of each RF net in the sign-off's extraction of lna_core "
        f"(build/extracted/lna_core.spice, every capacitor counted on both its nets). `make symmetry`, "
        f"which CI runs, holds every pair within {100 * LIMIT:.0f}% of their mean.",
        ["| Net | p (fF) | n (fF) | Difference |", "|---|---|---|---|",
         *[f"| {stem} | {plus:.1f} | {minus:.1f} | {100 * difference:.1f}% |"
           for stem, plus, minus, difference in pairs]],
        "## Cost",
        "NF and S21 at 5.2 GHz on the merged extraction without the resistances (records/bare.toml) "
        "and with them (the models configuration), from one `make resistance`. "
        + provenance(f'"{netlist}" and "{bare_netlist}"'),
        ["| Corner | NF without (dB) | NF with (dB) | Cost (dB) | S21 without (dB) | S21 with (dB) | Change (dB) |",
         "|---|---|---|---|---|---|---|", *cost_rows],
    ])


if __name__ == "__main__":
    check() if sys.argv[1:] == ["--check"] else main()
