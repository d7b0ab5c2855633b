# Resistance of the RF paths of lna_core, from the layout script's path records and the cuts in the GDS
import collections
import sys

import klayout.db as db

# run by KLayout with -rd gds=... records=... out=..., or by Python with the three as arguments
if "records" not in globals():
    gds, records, out = sys.argv[1:4]

SHEET = {"m1": 0.135, "m2": 0.103, "m3": 0.103, "m4": 0.103, "m5": 0.103, "m6": 0.021, "m7": 0.015}
CUT = {"via1": ((19, 0), 20.0), "via2": ((29, 0), 20.0), "via3": ((49, 0), 20.0), "via4": ((66, 0), 20.0),
       "via5": ((125, 0), 4.0), "via6": ((133, 0), 2.2)}
CONTACT = {"diff": 22.0, "poly": 20.0}
GATPOLY = 7.0

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
dbu = layout.dbu


def centres(layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [shape.bbox().center() for shape in db.Region(top.begin_shapes_rec(index)).each()]


points = {name: centres(layer) for name, (layer, _) in CUT.items()}
points["cont"] = centres((6, 0))

paths = {}
order = []
devices = []
cuts = collections.defaultdict(set)
contacts = collections.defaultdict(set)
wires = collections.defaultdict(float)
mains = {}
gates = collections.defaultdict(lambda: [0.0, 0.0, 0])

for line in open(records):
    fields = line.split()
    kind, name = fields[0], fields[1]
    if kind == "path":
        if len(fields) != 7:
            raise RuntimeError(f"{records}: a path line has net, device, terminal, budget and start: '{line.strip()}'")
        if name not in paths:
            order.append(name)
        paths[name] = fields[2:]
    elif kind in ("cut", "contact"):
        tag, what = fields[2], fields[3]
        x1, y1, x2, y2 = (float(v) / dbu for v in fields[4:8])
        found = points[what if kind == "cut" else "cont"]
        inside = {(p.x, p.y) for p in found if x1 <= p.x <= x2 and y1 <= p.y <= y2}
        target = cuts if kind == "cut" else contacts
        target[(name, tag, what)] |= inside
    elif kind == "wire":
        layer, length, width, count = fields[2], float(fields[3]), float(fields[4]), int(fields[5])
        wires[name] += SHEET[layer] * length / width / count
    elif kind == "main":
        mains[name] = (float(fields[2]), float(fields[3]))
    elif kind == "gate":
        width, length, fingers = float(fields[2]), float(fields[3]), int(fields[4])
        gates[name][0], gates[name][1] = width, length
        gates[name][2] += fingers
    elif kind == "device":
        devices.append(fields[1:])
    else:
        raise RuntimeError(f"{records}: unknown record '{line.strip()}'")

# a record of a path with no path line would drop out of the listing unseen
named = set(wires) | set(mains) | set(gates) | {key[0] for key in cuts} | {key[0] for key in contacts}
orphans = sorted(named - set(paths))
if orphans:
    raise RuntimeError(f"{records}: records of {', '.join(orphans)} but no path line")

rows = []
for name in order:
    net, device, terminal, budget, start = paths[name]
    ohm = wires[name]
    least = None
    for (path, tag, what), found in cuts.items():
        if path == name:
            if not found:
                raise RuntimeError(f"{name}: no {what} cut under tag {tag}")
            ohm += CUT[what][1] / len(found)
            least = len(found) if least is None else min(least, len(found))
    for (path, tag, what), found in contacts.items():
        if path == name:
            if not found:
                raise RuntimeError(f"{name}: no contact under tag {tag}")
            ohm += CONTACT[what] / len(found)
    if name in gates:
        width, length, fingers = gates[name]
        ohm += GATPOLY * width / (12 * length * fingers)
    length, width = mains.get(name, ("-", "-"))
    rows.append([name, net, device, terminal, start, length, width, "-" if least is None else least,
                 f"{ohm:.2f}", budget])

with open(out, "w") as listing:
    listing.write("# path net device terminal from length_um width_um cuts ohm budget_ohm\n")
    for row in rows:
        cells = [f"{v:.2f}" if isinstance(v, float) else str(v) for v in row]
        listing.write(" ".join(f"{c:<12}" for c in cells).rstrip() + "\n")
    for device in devices:
        listing.write("device " + " ".join(device) + "\n")
