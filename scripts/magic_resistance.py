#!/usr/bin/env python3
"""Reduce Magic's resistance extraction of lna_core to the paths of the layout's resistance listing."""

import re
import sys
from pathlib import Path

import numpy

from merge_fingers import NetlistError, number, read_paths

# resistors above this join pieces of a net through the substrate model, not through wiring
HIGHEST = 10e3
GATPOLY = 7.0
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
NODE = re.compile(r"^(.+?)(\.[tn]\d+)?$")


def net_of(node):
    return NODE.match(node).group(1)


def read_netlist(lines):
    """[(node, node, ohm)] and [{model, nodes, params}] of a flat Magic netlist."""
    joined = []
    for line in lines:
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation before any line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    resistors, devices = [], []
    started = ended = False
    for line_number, line in enumerate(joined, 1):
        # Magic ends some capacitor lines with a "$ **FLOATING" comment
        fields = line.split(" $")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            started = True
        elif head == ".ends":
            ended = True
        elif head.startswith("r"):
            if len(fields) != 4:
                raise NetlistError(f"line {line_number}: cannot read resistor '{line}'")
            ohm = number(fields[3])
            if ohm <= 0:
                raise NetlistError(f"line {line_number}: resistor of {fields[3]} ohm")
            resistors.append((fields[1], fields[2], ohm))
        elif head.startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            params = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
            model = nodes.pop().lower() if nodes else ""
            wanted = {"cap_cmim": 2, "rppd": 3}.get(model, 4 if model in MOS else None)
            if wanted is None or len(nodes) != wanted:
                raise NetlistError(f"line {line_number}: cannot read device '{line}'")
            devices.append({"model": model, "nodes": nodes, "params": params})
        elif head.startswith("c"):
            if len(fields) != 4:
                raise NetlistError(f"line {line_number}: cannot read capacitor '{line}'")
        else:
            raise NetlistError(f"line {line_number}: unexpected line '{line}'")
    if not (started and ended):
        raise NetlistError("no complete subcircuit")
    if not resistors:
        raise NetlistError("no resistors, so no resistance extraction")
    return resistors, devices


def short(resistors, nodes):
    """The resistors with those touching the given nodes taken out and their far ends joined to them."""
    joined = {}
    for a, b, _ in resistors:
        if a in nodes and b not in nodes:
            joined[b] = joined.get(b, a)
        elif b in nodes and a not in nodes:
            joined[a] = joined.get(a, b)
    moved = [(joined.get(a, a), joined.get(b, b), ohm) for a, b, ohm in resistors]
    return [(a, b, ohm) for a, b, ohm in moved if a != b]


def effective(resistors, sources, sinks):
    """Resistance between two groups of nodes, with the current shared equally among the nodes of
    each group: the mean voltage of the sources less that of the sinks for 1 A in all."""
    if not sources or not sinks:
        raise NetlistError("a path end has no terminal")
    if set(sources) & set(sinks):
        raise NetlistError(f"both ends hold {sorted(set(sources) & set(sinks))[0]}")
    kept = [(a, b, ohm) for a, b, ohm in resistors if ohm <= HIGHEST and a != b]
    neighbours = {}
    for a, b, _ in kept:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    if sources[0] not in neighbours:
        raise NetlistError(f"{sources[0]} has no resistor")
    reached, frontier = {sources[0]}, [sources[0]]
    while frontier:
        node = frontier.pop()
        for other in neighbours[node] - reached:
            reached.add(other)
            frontier.append(other)
    apart = [node for node in sources + sinks if node not in reached]
    if apart:
        raise NetlistError(f"{apart[0]} is not joined to {sources[0]} below {HIGHEST:g} ohm")

    index = {node: k for k, node in enumerate(sorted(reached))}
    matrix = numpy.zeros((len(index), len(index)))
    for a, b, ohm in kept:
        if a in index:
            i, j = index[a], index[b]
            matrix[i, i] += 1 / ohm
            matrix[j, j] += 1 / ohm
            matrix[i, j] -= 1 / ohm
            matrix[j, i] -= 1 / ohm
    current = numpy.zeros(len(index))
    for node in sources:
        current[index[node]] += 1 / len(sources)
    for node in sinks:
        current[index[node]] -= 1 / len(sinks)

    # the first sink is the reference
    keep = [k for k in range(len(index)) if k != index[sinks[0]]]
    voltage = numpy.zeros(len(index))
    voltage[keep] = numpy.linalg.solve(matrix[numpy.ix_(keep, keep)], current[keep])
    return (numpy.mean([voltage[index[node]] for node in sources])
            - numpy.mean([voltage[index[node]] for node in sinks]))


def candidates(devices, nets, bound):
    """Extracted devices that fit a listing device's nets under the names bound so far."""
    taken = set(bound.values())
    found = []
    for device in devices:
        if len(nets) == 2:
            if device["model"] != "cap_cmim":
                continue
            pairs = [list(zip(nets, device["nodes"]))]
        else:
            if device["model"] not in MOS:
                continue
            drain, gate, source, _ = device["nodes"]
            pairs = [list(zip(nets, (drain, gate, source))), list(zip(nets, (source, gate, drain)))]
        for pairing in pairs:
            if all(bound[name] == net_of(node) if name in bound else net_of(node) not in taken
                   for name, node in pairing):
                found.append(dict(pairing))
                break
    return found


def bind(devices, listing_devices, ports):
    """{listing net: extracted net} and {listing device: [{listing net: node}]}, found from the
    ports inwards: a device is taken once every extracted device that fits it agrees."""
    bound = {port: port for port in ports}
    placed = {}
    while len(placed) < len(listing_devices):
        progress = False
        for name, nets in listing_devices.items():
            if name in placed or not any(net in bound for net in nets):
                continue
            found = candidates(devices, nets, bound)
            if not found:
                raise NetlistError(f"no extracted device fits {name} ({' '.join(nets)})")
            names = {tuple(sorted((net, net_of(node)) for net, node in pairing.items())) for pairing in found}
            if len(names) > 1:
                continue
            for net, node in found[0].items():
                bound[net] = net_of(node)
            placed[name] = found
            progress = True
        if not progress:
            left = sorted(set(listing_devices) - set(placed))
            raise NetlistError(f"cannot place {', '.join(left)} in the extraction")
    return bound, placed


def terminal_nodes(placed, listing_devices, device, terminal):
    nets = listing_devices[device]
    net = nets[{"d": 0, "g": 1, "s": 2}[terminal] if len(nets) == 3 else {"t": 0, "b": 1}[terminal]]
    return [pairing[net] for pairing in placed[device]]


def ends(path, resistors, devices, bound, placed, listing_devices):
    """The source and sink nodes of a listing path."""
    net = bound.get(path["net"])
    if net is None:
        raise NetlistError(f"{path['name']}: net {path['net']} not found in the extraction")
    sinks = terminal_nodes(placed, listing_devices, path["device"], path["terminal"])
    start = path["from"]
    if start == "port":
        if not any(net in (a, b) for a, b, _ in resistors):
            raise NetlistError(f"{path['name']}: no port node {net}")
        sources = [net]
    elif start in ("cap", "rppd"):
        model = "cap_cmim" if start == "cap" else "rppd"
        sources = [node for device in devices if device["model"] == model
                   for node in device["nodes"][:2] if net_of(node) == net and node not in sinks]
    elif "." in start:
        device, terminal = start.split(".", 1)
        if device not in listing_devices:
            raise NetlistError(f"{path['name']}: no device {device} in the listing")
        sources = terminal_nodes(placed, listing_devices, device, terminal)
    else:
        raise NetlistError(f"{path['name']}: cannot read the start '{start}'")
    if not sources:
        raise NetlistError(f"{path['name']}: no {start} on {path['net']}")
    if any(net_of(node) != net for node in sources + sinks):
        raise NetlistError(f"{path['name']}: an end is off net {path['net']}")
    return sources, sinks


def compare(netlist_lines, listing_lines):
    """Rows of (path, device, terminal, listing, magic or None, used, budget) for every listing path."""
    resistors, devices = read_netlist(netlist_lines)
    paths, listing_devices = read_paths(listing_lines)
    ports = {a for a, b, _ in resistors if NODE.match(a).group(2) is None} | \
            {b for a, b, _ in resistors if NODE.match(b).group(2) is None}
    bound, placed = bind(devices, listing_devices, ports)

    sizes = {}
    for name, found in placed.items():
        if len(listing_devices[name]) != 3:
            continue
        gate = bound[listing_devices[name][1]]
        fingers = [device for device in devices if device["model"] in MOS and net_of(device["nodes"][1]) == gate
                   and {net_of(device["nodes"][0]), net_of(device["nodes"][2])}
                   == {bound[listing_devices[name][0]], bound[listing_devices[name][2]]}]
        widths = {number(device["params"]["w"]) for device in fingers}
        lengths = {number(device["params"]["l"]) for device in fingers}
        if len(widths) != 1 or len(lengths) != 1:
            raise NetlistError(f"{name}: fingers of unequal size")
        sizes[name] = (widths.pop(), lengths.pop(), len(fingers))

    poly = {}
    for path in paths:
        if path["from"] == "poly":
            width, length, fingers = sizes[path["device"]]
            poly[(path["device"], path["terminal"])] = (path["ohm"], GATPOLY * width / (12 * length * fingers))

    rows = []
    for path in paths:
        key = (path["device"], path["terminal"])
        if path["from"] == "poly":
            rows.append((path["name"], *key, path["ohm"], None, poly[key][1], path["budget"]))
            continue
        contacts = poly[key][0] - poly[key][1] if key in poly else 0.0
        sources, sinks = ends(path, resistors, devices, bound, placed, listing_devices)
        # the rppd model holds its head contacts in its end resistance, so a path ends on the head metal
        wiring = short(resistors, set(sources)) if path["from"] == "rppd" else resistors
        magic = effective(wiring, sources, sinks)
        listing = path["ohm"] + contacts
        rows.append((path["name"], *key, listing, magic, max(listing, magic), path["budget"] + contacts))
    return rows


def write(rows, target):
    with open(target, "w") as out:
        out.write("# path device terminal listing_ohm magic_ohm used_ohm budget_ohm\n")
        for name, device, terminal, listing, magic, used, budget in rows:
            cells = [name, device, terminal, f"{listing:.3f}", "-" if magic is None else f"{magic:.3f}",
                     f"{used:.3f}", f"{budget:.3f}"]
            out.write(" ".join(f"{cell:<12}" for cell in cells).rstrip() + "\n")


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: magic_resistance.py MAGIC_NETLIST LISTING OUT")
    netlist, listing, target = map(Path, sys.argv[1:])
    try:
        rows = compare(netlist.read_text().splitlines(), listing.read_text().splitlines())
    except (OSError, UnicodeDecodeError) as error:
        sys.exit(f"magic_resistance.py: cannot read {error.filename}: {error}")
    except (NetlistError, numpy.linalg.LinAlgError) as error:
        sys.exit(f"magic_resistance.py: {netlist}: {error}")
    write(rows, target)
    for name, device, terminal, listing_ohm, magic, used, budget in rows:
        magic_text = "-" if magic is None else f"{magic:.2f}"
        print(f"{name}: listing {listing_ohm:.2f}, Magic {magic_text}, used {used:.2f}, budget {budget:.2f}")


if __name__ == "__main__":
    main()
