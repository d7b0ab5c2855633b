#!/usr/bin/env python3
"""Tabulate the resistance of the RF paths, the p and n capacitance of the RF nets, and what the
resistances cost. With --check, only hold every p and n pair within 10%."""

import sys

from merge_fingers import NetlistError, extracted_net, number, read_paths
from records import ROOT, commit, figure, provenance, simulate, write_page

LISTING = ROOT / "build" / "layout" / "lna_core_resistance.txt"
COMPARISON = ROOT / "build" / "layout" / "lna_core_magic.txt"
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


def read_comparison(lines):
    """{path: (listing, Magic or None, used, budget)} from the comparison with Magic's extraction."""
    rows = {}
    for line_number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 7:
            raise NetlistError(f"comparison line {line_number}: expected 7 columns: '{line}'")
        rows[fields[0]] = (number(fields[3]), None if fields[4] == "-" else number(fields[4]),
                           number(fields[5]), number(fields[6]))
    return rows


def main():
    try:
        paths, _ = read_paths(LISTING.read_text().splitlines())
        compared = read_comparison(COMPARISON.read_text().splitlines())
        pairs = symmetry(EXTRACTED.read_text().splitlines())
    except (OSError, NetlistError) as error:
        sys.exit(f"resistance.py: {error}")
    if set(compared) != {path["name"] for path in paths}:
        sys.exit(f"resistance.py: {COMPARISON} and {LISTING} name different paths")

    with_r, netlist = simulate("signoff/bogfern_lna.toml", ["sparam", "noise"], CORNERS, "resistance/with")
    bare, bare_netlist = simulate("records/bare.toml", ["sparam", "noise"], CORNERS, "resistance/bare")

    path_rows = []
    over = []
    for path in paths:
        listing, magic, used, budget = compared[path["name"]]
        if magic is None:
            source, held = "channel poly", listing
        else:
            source, held = "listing" if listing >= magic else "Magic", used
        status = "within" if held <= budget + 1e-9 else "over"
        if status == "over":
            over.append(f"{path['name']} ({held:.2f} against {budget:.2f} ohm)")
        magic_text = "-" if magic is None else f"{magic:.2f}"
        path_rows.append(f"| {path['name']} | {path['from']} | {path['device']} {path['terminal']} | "
                         f"{path['length']} | {path['width']} | {path['cuts']} | {listing:.2f} | {magic_text} | "
                         f"{used:.2f} | {source} | {budget:.2f} | {status} |")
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
        "20 ohm a cut, TopVia1 4 ohm a cut). Each path runs from where its RF current comes from "
        "(a port, the plate of the next capacitor, the Rs heads or the neighbouring device) to the "
        "device terminal. Length and width are those of the main wire, and cuts the fewest cuts of "
        "any via level on the path.",
        "Magic's own resistance extraction of the same GDS in the kit's high-end style "
        "(`extract style ngspice(hrhc)`) checks the listing. Its resistors above 10 kohm are dropped, "
        "because they join pieces of a net through the substrate model, and each path is reduced by "
        "one linear solve with the current shared equally among the fingers or heads at either end. "
        "The rppd model holds the contacts of its heads in its end resistance, so a path to the Rs "
        "heads ends on their metal. `make extracted` puts the larger of the two figures in series at "
        "each device terminal of the merged extraction, which every row of the models configuration "
        "simulates.",
        "Magic's gate paths hold the poly contacts but no channel poly. On a gate terminal the "
        "wiring row therefore carries that gate's contacts in its listing, Magic and budget figures, "
        "and the gate row adds only the channel poly, 7 W / (12 L nf) for a gate contacted at both "
        "ends. A gate row is held to its budget at its listing figure, contacts and channel poly.",
        ["| Path | From | Device, terminal | Length (um) | Width (um) | Cuts a level | Listing (ohm) | "
         "Magic (ohm) | Used (ohm) | Used from | Budget (ohm) | |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|", *path_rows],
        f"{verdict} Both figures are from the extracted layout of commit {commit()} "
        "(`make extracted`, which writes build/layout/lna_core_magic.txt).",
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
