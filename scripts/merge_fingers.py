#!/usr/bin/env python3
"""Merge the parallel MOS fingers of an extracted netlist into one device each.

Magic writes every finger of a multi-finger transistor as its own device,
which almost triples the device count of lna_core and the time of every
transient. Fingers with the same model, length, gate, bulk and pair of
source and drain nets become one device with their widths, junction areas
and perimeters summed and ng set to their count. A dummy with all four
terminals on one net carries no current and no charge, so it is left out,
and the header says how many were. Every other line is kept.

The extraction holds capacitance only, so a resistance listing from the
layout (path, net, device, terminal, ..., ohm) can be given as well: the
paths that name one device terminal are summed into one resistor, put in
series at that terminal of the merged device. With the comparison of that
listing against Magic's own resistance extraction, each path is taken at
the figure the comparison uses.
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnum]?)", text, re.IGNORECASE)
    if not match:
        raise NetlistError(f"not a number: '{text}'")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(text, line_number):
    values = {}
    for item in text.split():
        if "=" not in item:
            raise NetlistError(f"line {line_number}: parameter without a value: '{item}'")
        name, value = item.split("=", 1)
        values[name.lower()] = value
    for name in ("w", "l", "ad", "as", "pd", "ps"):
        if name not in values:
            raise NetlistError(f"line {line_number}: transistor without {name}")
    return values


def merge(lines):
    groups = {}
    order = []
    kept = []
    dropped = 0
    for line_number, line in enumerate(lines, 1):
        match = MOS.match(line)
        if not match:
            if re.match(r"^X\S+.*sg13_lv_", line, re.IGNORECASE):
                raise NetlistError(f"line {line_number}: cannot read transistor '{line}'")
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest, line_number)
        if drain == gate == source == bulk:
            dropped += 1
            continue
        if number(values.get("ng", "1")) != 1:
            raise NetlistError(f"line {line_number}: {name} already has several fingers")
        key = (model.lower(), values["l"], gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "width": 0.0,
                           "count": 0, "area": {drain: 0.0, source: 0.0},
                           "perimeter": {drain: 0.0, source: 0.0}}
            order.append((len(kept), key))
            kept.append(None)
        group = groups[key]
        group["width"] += number(values["w"])
        group["count"] += 1
        # a finger drawn the other way round brings its drain area to our source
        group["area"][drain] += number(values["ad"]) / (2 if drain == source else 1)
        group["area"][source] += number(values["as"]) / (2 if drain == source else 1)
        group["perimeter"][drain] += number(values["pd"]) / (2 if drain == source else 1)
        group["perimeter"][source] += number(values["ps"]) / (2 if drain == source else 1)

    for index, key in order:
        group = groups[key]
        model, length, gate, bulk, _ = key
        drain, source = group["drain"], group["source"]
        kept[index] = (f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                       f"w={group['width'] * 1e6:.6g}u l={length} ng={group['count']} "
                       f"ad={group['area'][drain] * 1e12:.6g}p as={group['area'][source] * 1e12:.6g}p "
                       f"pd={group['perimeter'][drain] * 1e6:.6g}u ps={group['perimeter'][source] * 1e6:.6g}u "
                       f"pre_layout=0")
    return kept, dropped


def read_paths(lines):
    """The paths ({name, net, device, terminal, from, length, width, cuts, ohm, budget}) and
    {device: [nets]} of a resistance listing."""
    paths = []
    devices = {}
    for line_number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "device":
            if len(fields) not in (4, 5):
                raise NetlistError(f"listing line {line_number}: a device has two or three nets: '{line}'")
            devices[fields[1]] = fields[2:]
            continue
        if len(fields) != 10:
            raise NetlistError(f"listing line {line_number}: expected 10 columns: '{line}'")
        name, net, device, terminal, start, length, width, cuts, ohm, budget = fields
        if terminal not in ("d", "g", "s", "t", "b"):
            raise NetlistError(f"listing line {line_number}: no terminal '{terminal}'")
        path = {"name": name, "net": net, "device": device, "terminal": terminal, "from": start,
                "length": length, "width": width, "cuts": cuts,
                "ohm": number(ohm), "budget": number(budget)}
        if path["ohm"] < 0:
            raise NetlistError(f"listing line {line_number}: negative resistance")
        paths.append(path)
    for path in paths:
        device, terminal = path["device"], path["terminal"]
        if device not in devices:
            raise NetlistError(f"listing: {device} has paths but no device line")
        if (terminal in "dgs") != (len(devices[device]) == 3):
            raise NetlistError(f"listing: {device} has no terminal {terminal}")
    return paths, devices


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


def read_listing(lines, used=None):
    """{(device, terminal): ohm} and {device: [nets]} from a resistance listing, each path taken at
    its figure in used ({path: ohm}) when that is given."""
    paths, devices = read_paths(lines)
    if used is not None and set(used) != {path["name"] for path in paths}:
        raise NetlistError("the comparison and the listing name different paths")
    totals = {}
    for path in paths:
        key = (path["device"], path["terminal"])
        totals[key] = totals.get(key, 0.0) + (path["ohm"] if used is None else used[path["name"]])
    return totals, devices


def extracted_net(name, nets):
    """The extraction keeps port names and prefixes the others with their instance (xinput_d1_p)."""
    if name in nets:
        return name
    found = [net for net in nets if net.startswith("x") and net.endswith("_" + name)]
    if len(found) != 1:
        raise NetlistError(f"listing net {name} is {'ambiguous' if found else 'not in the netlist'}")
    return found[0]


def insert_resistance(lines, listing, used=None):
    """Put each device terminal's summed path resistance in series at that terminal."""
    totals, devices = read_listing(listing, used)
    parsed = [line.split() for line in lines]
    nets = {node for fields in parsed if fields and fields[0][0] in "XxCc"
            for node in fields[1:5] if "=" not in node}
    result = list(lines)
    series = []
    for device, terminals in sorted(devices.items()):
        wanted = [extracted_net(net, nets) for net in terminals]
        if len(wanted) == 3:
            drain, gate, source = wanted
            match = [index for index, fields in enumerate(parsed) if MOS.match(lines[index])
                     and fields[2] == gate and {fields[1], fields[3]} == {drain, source}]
        else:
            match = [index for index, fields in enumerate(parsed) if len(fields) > 3
                     and fields[3].lower() == "cap_cmim" and fields[1:3] == wanted]
        if len(match) != 1:
            raise NetlistError(f"listing device {device} matches {len(match)} devices of the netlist")
        fields = parsed[match[0]]
        # a transistor may be extracted with drain and source the other way round
        if len(wanted) == 3:
            drain_at = 1 if fields[1] == drain else 3
            places = {"d": drain_at, "g": 2, "s": 4 - drain_at}
        else:
            places = {"t": 1, "b": 2}
        for terminal in "dgstb":
            if (device, terminal) not in totals:
                continue
            position = places[terminal]
            inner = f"{fields[position]}__{device}_{terminal}"
            series.append(f"Rser_{device}_{terminal} {fields[position]} {inner} "
                          f"{totals[(device, terminal)]:.4g}")
            fields[position] = inner
        result[match[0]] = " ".join(fields)

    ends = [index for index, line in enumerate(result) if line.lower().startswith(".ends")]
    if not ends:
        raise NetlistError("no .ends to put the series resistors before")
    return result[:ends[-1]] + series + result[ends[-1]:]


def main():
    if len(sys.argv) not in (3, 4, 5):
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED [RESISTANCE_LISTING [MAGIC_COMPARISON]]")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    listing = Path(sys.argv[3]) if len(sys.argv) >= 4 else None
    comparison = Path(sys.argv[4]) if len(sys.argv) == 5 else None
    try:
        lines = source.read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{source} holds no subcircuit")
        merged, dropped = merge(lines)
        if listing is not None:
            used = None
            if comparison is not None:
                compared = read_comparison(comparison.read_text().splitlines())
                used = {name: row[2] for name, row in compared.items()}
            merged = insert_resistance(merged, listing.read_text().splitlines(), used)
    except (OSError, UnicodeDecodeError) as error:
        sys.exit(f"merge_fingers.py: cannot read {error.filename or source}: {error}")
    except NetlistError as error:
        sys.exit(f"merge_fingers.py: {source}: {error}")
    header = "* generated by scripts/merge_fingers.py from " + source.name
    if listing is not None:
        header += f", with the series resistances of {listing.name}"
    if comparison is not None:
        header += f", each path at the larger of its figure there and in {comparison.name}"
    header += f"; {dropped} dummy fingers with every terminal on one net left out"
    target.write_text("\n".join([header] + merged) + "\n")


if __name__ == "__main__":
    main()
