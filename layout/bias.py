import sys

import klayout.db as db

from shared import TRACK, device, free, layer, layout, rect, resistor, schematic_ports, slot_x, slots, strip, write

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias.gds"

top = layout.create_cell("bias")


# strips and taps

def ptap(width):
    return {"kind": "ptap", "net": "vss", "w": width}


def ntap(width):
    return {"kind": "ntap", "net": "vdda", "w": width}


# the two mirrors: single fingers in a symmetric row, each between body taps with its drain towards the middle, and
# the outer ones with a dummy at their outer end whose gate and sides are on the source net. The right half is the
# left half reflected and every strip is centred on the row's height, so each mirror's devices share one centroid.
# Each letter gives the device, its drain, l and w: xnp and xpdiode keep one finger of the schematic's width, since
# narrower fingers carry a few percent more or less current a micrometre and would move every amplifier's currents
VBN_MIRROR = {"A": ("xref", "ibias", 6, 6), "B": ("xnp", "vbp", 12, 12), "C": ("xnpc", "vbpc", 12, 3)}
VBP_MIRROR = {"A": ("xpdiode", "vbp", 3, 24), "B": ("xpnc", "vbnc", 3, 6)}


def mirror_row(kind, gate, letters, pattern):
    """the row's cells from the left, as (part, letter, flipped)"""
    source, tap = ("vss", ptap) if kind == "n" else ("vdda", ntap)
    if pattern != pattern[::-1]:
        raise SystemExit(f"{pattern} is not symmetric")
    cells, row = {}, []
    for index, letter in enumerate(pattern):
        side = min(index, len(pattern) - 1 - index)
        if side not in cells:
            name, drain, length, width = letters[letter]
            regions, gates = [source, drain], [gate]
            if side == 0:
                regions, gates = [source] + regions, [source] + gates
            cells[side] = device(f"bias_{name}" + ("_end" if side == 0 else ""),
                                 [tap(width), strip(kind, length, width, regions, gates), tap(width)])
        row.append((cells[side], letter, index > len(pattern) // 2))
    return row


VBN = mirror_row("n", "vbn", VBN_MIRROR, "ACBCA")
VBP = mirror_row("p", "vbp", VBP_MIRROR, "BAB")

# cascode diodes and the gate resistor
PCDIODE = device("bias_pcdiode", [ntap(1), strip("p", 3.2, 1, ["vdda", "vbpc"], ["vbpc"], lvt=True), ntap(1)])
NCDIODE = device("bias_ncdiode", [ptap(0.42), strip("n", 4, 0.42, ["vss", "vbnc"], ["vbnc"]), ptap(0.42)])
RGATE = resistor("bias_rgate", 20, ("ibias", "vbn"))


# channel tracks from the bottom up, vss nearest the nmos row and vdda nearest the pmos row
TRACKS = ["vss", "vbn", "ibias", "vbpc", "vbp", "vbnc", "vdda"]
BASE = 1.0
GAP = 1.5
CHANNEL_TOP = BASE + (len(TRACKS) - 1) * TRACK + 1.0


def track_y(net):
    return BASE + TRACKS.index(net) * TRACK


# floorplan: the vbn mirror hangs below the channel, and the pmos row, the resistor and the nmos cascode diode stand
# above it. Each entry of placed is (part, left edge, origin y, flipped, stubs go up)
placed = []


def place(part, x, y, up, flipped=False):
    if flipped:
        top.insert(db.DCellInstArray(part["cell"].cell_index(), db.DTrans(db.DVector(x + part["width"], y)) * db.DTrans(db.DTrans.M90)))
    else:
        top.insert(db.DCellInstArray(part["cell"].cell_index(), db.DTrans(x, y)))
    placed.append((part, x, y, flipped, up))


centres = {}


def place_row(row, letters, gate, edge, up):
    """the row from x = 0, with each strip centred on the widest; edge is the top of a row that hangs below the
    channel or the bottom of one that stands above it. Returns the row's right end"""
    tallest = max(letters[letter][3] for _, letter, _ in row)
    lifts = [(tallest - letters[letter][3]) / 2 for _, letter, _ in row]
    if up:
        base = edge - max(lift + part["top"] for (part, _, _), lift in zip(row, lifts))
    else:
        base = edge - min(lift + part["bottom"] for (part, _, _), lift in zip(row, lifts))
    x = 0.0
    for (part, letter, flipped), lift in zip(row, lifts):
        y = base + lift
        place(part, x, y, up, flipped)
        name, _, _, width = letters[letter]
        for net, middle in part["fingers"]:
            if net == gate:
                centres.setdefault(name, []).append((x + part["width"] - middle if flipped else x + middle, y + width / 2))
        x += part["width"] + GAP
    return x - GAP


place_row(VBN, VBN_MIRROR, "vbn", 0.0, True)
right = place_row(VBP, VBP_MIRROR, "vbp", CHANNEL_TOP + 1.0, False)
place(PCDIODE, right + GAP, CHANNEL_TOP + 1.0 - PCDIODE["bottom"], False)

# one n-well over the pmos row; the resistor and the nmos cascode diode 3 um beyond it on the substrate
wells = [part["cell"].dbbox_per_layer(layer["nwell"]).moved(x, y) for part, x, y, _, up in placed if not up]
well = (min(box.left for box in wells), min(box.bottom for box in wells), max(box.right for box in wells), max(box.top for box in wells))
rect(top, "nwell", *well)
place(RGATE, well[2] + 3.0, CHANNEL_TOP + 1.0 - RGATE["bottom"], False)
place(NCDIODE, well[2] + 3.0 + RGATE["width"] + GAP, CHANNEL_TOP + 1.0 - NCDIODE["bottom"], False)


# stubs: one a net and cell, from its farthest strap to its track with a via on each strap of the net. A place is
# shared only by stubs whose spans stay apart
occupied = {}


stubs = []
wanted = []
for part, x, y, _, up in placed:
    nets = {}
    for net, level in part["straps"]:
        nets.setdefault(net, []).append(y + level)
    wanted += [(part, x, net, levels, up) for net, levels in nets.items()]

# the longest stubs first, since they block the most places
wanted.sort(key=lambda one: -abs(track_y(one[2]) - (min(one[3]) if one[4] else max(one[3]))))
for part, x, net, levels, up in wanted:
    y = track_y(net)
    low, high = (min(levels) - 0.2, y + 0.2) if up else (y - 0.2, max(levels) + 0.2)
    k = next((k for k in slots(x, x + part["width"]) if free(occupied, k, low, high)), None)
    if k is None:
        raise SystemExit(f"no free stub place for {net} in {part['cell'].name}")
    occupied.setdefault(k, []).append((low, high))
    stubs.append((slot_x(k), net, levels, low, high))

for x, net, levels, low, high in stubs:
    rect(top, "met2", x - 0.16, low, x + 0.16, high)
    for level in levels:
        rect(top, "via", x - 0.075, level - 0.075, x + 0.075, level + 0.075)
    y = track_y(net)
    rect(top, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# met3 tracks between the outer stubs of their nets, each port labelled at its track's left end
ends = {}
for x, net, _, _, _ in stubs:
    left, right = ends.get(net, (x, x))
    ends[net] = (min(left, x), max(right, x))
for net, (left, right) in ends.items():
    y = track_y(net)
    rect(top, "met3", left - 0.4, y - 0.2, right + 0.4, y + 0.2)
for port in schematic_ports("bias"):
    top.shapes(layer["met3.label"]).insert(db.DText(port, db.DTrans(ends[port][0] - 0.2, track_y(port))))


# centroids of each mirror's devices from their fingers
def centroid(name):
    points = centres[name]
    return sum(px for px, _ in points) / len(points), sum(py for _, py in points) / len(points)


def distance(one, other):
    (x1, y1), (x2, y2) = centroid(one), centroid(other)
    return ((x1 - x2) ** 2 + (y1 - y2) ** 2) ** 0.5


offsets = [f"{one} to {other} {distance(one, other):.2f} um" for one, other in (("xnp", "xref"), ("xnpc", "xref"), ("xpnc", "xpdiode"))]
write(top, OUTPUT)
box = top.dbbox()
print(f"{OUTPUT}: {box.width():.2f} x {box.height():.2f} um, {len(stubs)} stubs, {len(TRACKS)} channel tracks; "
      f"centroid offsets: {', '.join(offsets)}")
