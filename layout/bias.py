import sys

import klayout.db as db

from shared import PITCH, TRACK, device, layer, layout, rect, resistor, schematic_ports, write

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias.gds"

top = layout.create_cell("bias")


# strips and taps

def ptap(width):
    return {"kind": "ptap", "net": "vss", "w": width}


def ntap(width):
    return {"kind": "ntap", "net": "vdda", "w": width}


def strip(kind, length, width, regions, gates, lvt=False):
    return {"kind": kind, "l": length, "w": width, "regions": regions, "gates": gates, "lvt": lvt}


# vbn mirror: xref (A), xnp (B) and xnpc (C) as single fingers of w=6 in the order ABCBA, each in its own strip
# between body taps with its drain towards the middle, and a dummy at either end whose gate and sides are on vss.
# The row is symmetric, so the three devices share one centroid
N_FINGERS = {"A": ("xref", "ibias", 6), "B": ("xnp", "vbp", 12), "C": ("xnpc", "vbpc", 12)}
N_PATTERN = "ABCBA"
N_WIDTH = 6


def vbn_row():
    parts = [ptap(N_WIDTH)]
    middle = len(N_PATTERN) // 2
    for index, letter in enumerate(N_PATTERN):
        _, drain, length = N_FINGERS[letter]
        regions, gates = (["vss", drain] if index <= middle else [drain, "vss"]), ["vbn"]
        if index == 0:
            regions, gates = ["vss"] + regions, ["vss"] + gates
        if index == len(N_PATTERN) - 1:
            regions, gates = regions + ["vss"], gates + ["vss"]
        parts += [strip("n", length, N_WIDTH, regions, gates), ptap(N_WIDTH)]
    return device("bias_vbn_mirror", parts, ["vss", "ibias", "vbp", "vbpc", "vbn"])


VBN = vbn_row()

# vbp mirror: xpdiode as one finger of w=24, as wide as a tail finger, between the two fingers of xpnc (w=6), each
# of which has a dummy at its outer end. The narrow strips are centred on the wide one's height
P_WIDE, P_NARROW = 24, 6
PNC = device("bias_pnc", [ntap(P_NARROW), strip("p", 3, P_NARROW, ["vdda", "vdda", "vbnc"], ["vdda", "vbp"]), ntap(P_NARROW)])
PDIODE = device("bias_pdiode", [ntap(P_WIDE), strip("p", 3, P_WIDE, ["vdda", "vbp"], ["vbp"]), ntap(P_WIDE)])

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


place(VBN, 0.0, -VBN["top"], True)

# pmos row: the xpnc fingers mirrored about the xpdiode finger
lift = (P_WIDE - P_NARROW) / 2
upper_y = CHANNEL_TOP + 1.0 - min(PDIODE["bottom"], PNC["bottom"] + lift)
diode_x = PNC["width"] + GAP
place(PNC, 0.0, upper_y + lift, False)
place(PDIODE, diode_x, upper_y, False)
axis = diode_x + PDIODE["fingers"][0][1]
place(PNC, 2 * axis - PNC["width"], upper_y + lift, False, flipped=True)
pcdiode_x = 2 * axis + GAP
place(PCDIODE, pcdiode_x, upper_y, False)

# one n-well over the pmos row; the resistor and the nmos cascode diode 3 um beyond it on the substrate
wells = [part["cell"].dbbox_per_layer(layer["nwell"]).moved(x, y) for part, x, y, _, _ in placed if part in (PNC, PDIODE, PCDIODE)]
well = (min(box.left for box in wells), min(box.bottom for box in wells), max(box.right for box in wells), max(box.top for box in wells))
rect(top, "nwell", *well)
place(RGATE, well[2] + 3.0, CHANNEL_TOP + 1.0 - RGATE["bottom"], False)
place(NCDIODE, well[2] + 3.0 + RGATE["width"] + GAP, CHANNEL_TOP + 1.0 - NCDIODE["bottom"], False)


# stubs: one a net and cell, from its farthest strap to its track with a via on each strap of the net. A place is
# shared only by stubs whose spans stay apart
occupied = {}


def free(k, low, high):
    return all(high + 0.5 < other_low or low - 0.5 > other_high for other_low, other_high in occupied.get(k, []))


def slot_x(k):
    return k * PITCH + PITCH / 2


def slots(x1, x2):
    first, last = round((x1 + 0.3 - PITCH / 2) / PITCH), round((x2 - 0.3 - PITCH / 2) / PITCH)
    return [k for k in range(first, last + 1) if x1 + 0.3 <= slot_x(k) <= x2 - 0.3]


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
    k = next((k for k in slots(x, x + part["width"]) if free(k, low, high)), None)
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


# centroids of each mirror's devices from their gate fingers, each at half its strip's width
def fingers_of(part, width, x, y, flipped):
    for gate, middle in part["fingers"]:
        yield gate, (x + part["width"] - middle if flipped else x + middle, y + width / 2)


centres = {}
vbn_fingers = [point for gate, point in fingers_of(VBN, N_WIDTH, *placed[0][1:4]) if gate == "vbn"]
for letter, point in zip(N_PATTERN, vbn_fingers):
    centres.setdefault(N_FINGERS[letter][0], []).append(point)
for part, x, y, flipped, _ in placed:
    if part in (PNC, PDIODE):
        name, width = ("xpdiode", P_WIDE) if part is PDIODE else ("xpnc", P_NARROW)
        centres.setdefault(name, []).extend(point for gate, point in fingers_of(part, width, x, y, flipped) if gate == "vbp")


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
