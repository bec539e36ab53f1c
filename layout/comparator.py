import os
import sys

import klayout.db as db

from shared import TRACK, device, free, layer, layout, rect, slot_x, slots, strip, write

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds"

top = layout.create_cell("comparator")

# the right half is the left half reflected about x = 0, with every net of a pair exchanged for its partner
PAIRS = [("op", "on"), ("dp", "dn"), ("inp", "inn"), ("setp", "setn"), ("outp", "outn"), ("midp", "midn")]
PARTNER = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}


def partner(net):
    return PARTNER.get(net, net)


# strips and taps

def ptap(width):
    return {"kind": "ptap", "net": "vss", "w": width}


def ntap(width):
    return {"kind": "ntap", "net": "vdd", "w": width}


# input pair as a cross-coupled quad: one finger of each device a half, xin1 above xin2 on the left and
# below it on the right. Each finger has a dummy at either end whose gate and sides share one net, so LVS
# drops it. Every strip has a body tap at either end
def input_finger(drain, gate):
    return strip("n", 0.3, 1.0, [drain, drain, "tail", "tail"], [drain, gate, "tail"], lvt=True)


UPPER = device("comparator_upper", [ptap(1.0), strip("n", 0.15, 1.0, ["dp", "op"], ["on"]), ptap(1.0), input_finger("dp", "inp"), ptap(1.0)])
LOWER = device("comparator_lower", [ptap(1.0), input_finger("dn", "inn"), ptap(1.0)])
BUFFER_N = device("comparator_buffer_n", [ptap(0.42), strip("n", 0.15, 0.42, ["vss", "setp"], ["op"]), ptap(0.42)])
NOR_N = device("comparator_nor_n", [ptap(0.42), strip("n", 0.15, 0.42, ["vss", "outn", "vss"], ["setp", "outp"]), ptap(0.42)])
LATCH_P = device("comparator_latch_p", [ntap(1.0), strip("p", 0.15, 1.0, ["vdd", "op"], ["on"]),
                                        strip("p", 0.15, 0.6, ["op", "vdd", "dp"], ["clk", "clk"]), ntap(1.0)])
BUFFER_P = device("comparator_buffer_p", [ntap(0.84), strip("p", 0.15, 0.84, ["vdd", "setp"], ["op"]), ntap(0.84)])
NOR_P = device("comparator_nor_p", [ntap(1.68), strip("p", 0.15, 1.68, ["vdd", "midn", "outn"], ["setp", "outp"]), ntap(1.68)])
TAIL = device("comparator_tail", [ptap(2.0), strip("n", 0.15, 2.0, ["vss", "tail"], ["clk"]), ptap(2.0)])

# nets inside one cell get no stub
LOCAL = {"midp", "midn"}

# channel tracks of the left half from the bottom up; the right half has each pair's nets exchanged. The two
# nets of a pair that both serve each half lie on neighbouring tracks and change places at the axis, three
# empty tracks (None) from the next crossing, since a crossing is the one place where the halves differ
TRACKS = ["clk", "tail", "vss", None, None, None, "inp", "inn", None, None, None, "dp", "dn", None, None, None, "op", "on", None, None, None,
          "setp", "outp", "outn", None, None, None, "vdd"]
BASE = 1.0
GAP = 1.5
# the tail's stubs pass between the two upper cells in mirrored pairs; every other stub stays 1.5 um clear of
# the crossings, whose jogs lie on one side of the axis
AXIS_GAP = 5.6
ZONE = 1.6


def track_y(net):
    return BASE + TRACKS.index(net) * TRACK


CROSSING = [index for index, net in enumerate(TRACKS) if net and partner(net) != net and TRACKS[index - 1] == partner(net)]
CHANNEL_TOP = BASE + (len(TRACKS) - 1) * TRACK + 1.0


# floorplan: two nmos rows below the channel and one pmos row above it, each from the axis outwards; the
# tail alone stands on the axis

placed = []


def place(part, x, y, up):
    top.insert(db.DCellInstArray(part["cell"].cell_index(), db.DTrans(x, y)))
    top.insert(db.DCellInstArray(part["cell"].cell_index(), db.DTrans(db.DVector(-x, y)) * db.DTrans(db.DTrans.M90)))
    placed.append((part, x, y, up))


def row(parts, y, start, up):
    x = start
    for part in parts:
        x -= part["width"]
        place(part, x, y, up)
        x -= GAP


def gate_x(part, net):
    return next(middle for name, middle in part["fingers"] if name == net)


# the lower input cell sits under the upper one's finger, the tail between the two lower cells
upper_row, p_row = [UPPER, BUFFER_N, NOR_N], [LATCH_P, BUFFER_P, NOR_P]
upper_y = -max(part["top"] for part in upper_row)
lower_y = upper_y + min(part["bottom"] for part in upper_row) - 1.0 - LOWER["top"]
lower_x = -AXIS_GAP / 2 - UPPER["width"] + gate_x(UPPER, "inp") - gate_x(LOWER, "inn")
shift = max(0.0, lower_x + LOWER["width"] + GAP + TAIL["width"] / 2)
row(upper_row, upper_y, -AXIS_GAP / 2 - shift, True)
place(LOWER, lower_x - shift, lower_y, True)
tail_x, tail_y = -TAIL["width"] / 2, lower_y + LOWER["top"] - TAIL["top"]
top.insert(db.DCellInstArray(TAIL["cell"].cell_index(), db.DTrans(tail_x, tail_y)))
p_y = CHANNEL_TOP + 1.0 - min(part["bottom"] for part in p_row)
row(p_row, p_y, -AXIS_GAP / 2, False)

# one n-well over the whole pmos row
wells = [part["cell"].dbbox_per_layer(layer["nwell"]).moved(x, y) for part, x, y, _ in placed if part in p_row]
rect(top, "nwell", min(box.left for box in wells), min(box.bottom for box in wells), -min(box.left for box in wells),
     max(box.top for box in wells))


# stubs: one a net and cell, from its farthest strap to its track with a via on each strap of the net, and
# its mirror image on the partner net. A place is shared only by stubs whose spans stay apart

occupied = {}


def stub_span(levels, y, up):
    return (min(levels) - 0.2, y + 0.2) if up else (y - 0.2, max(levels) + 0.2)


def straps_by_net(part, y):
    nets = {}
    for net, level in part["straps"]:
        if net not in LOCAL:
            nets.setdefault(net, []).append(y + level)
    return nets


stubs = []
for net, levels in straps_by_net(TAIL, tail_y).items():
    low, high = stub_span(levels, track_y(net), True)
    k = next(k for k in slots(tail_x, 0) if free(occupied, k, low, high))
    for place_k in (k, -k - 1):
        occupied.setdefault(place_k, []).append((low, high))
        stubs.append((slot_x(place_k), track_y(net), levels, True))

# the longest stubs first, since they block the most places
wanted = [(part, x, net, levels, up) for part, x, y, up in placed for net, levels in straps_by_net(part, y).items()]
wanted.sort(key=lambda one: -abs(track_y(one[2]) - (min(one[3]) if one[4] else max(one[3]))))
for part, x, net, levels, up in wanted:
    low, high = stub_span(levels, track_y(net), up)
    # clock stubs take the place farthest from the axis: at the nearest one, the clock coupled 0.05 fF more
    # into the net on the lower track of each crossing than into its partner, an offset of about 1.5 mV
    order = slots(x, x + part["width"]) if net == "clk" else list(reversed(slots(x, x + part["width"])))
    k = next((k for k in order if free(occupied, k, low, high) and free(occupied, -k - 1, low, high)), None)
    if k is None:
        raise SystemExit(f"no free stub place for {net} in {part['cell'].name}")
    for place_k in (k, -k - 1):
        occupied.setdefault(place_k, []).append((low, high))
        stubs.append((slot_x(place_k), track_y(net), levels, up))

for x, y, levels, up in stubs:
    low, high = stub_span(levels, y, up)
    rect(top, "met2", x - 0.16, low, x + 0.16, high)
    for level in levels:
        rect(top, "via", x - 0.075, level - 0.075, x + 0.075, level + 0.075)
    rect(top, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# met3 tracks: rails straight through, a pair's nets up to their crossing, and a net that serves one half
# alone between its stubs
reach = {}
for x, y, _, _ in stubs:
    reach[y] = max(reach.get(y, 0.0), abs(x) + 0.4)
for index, net in enumerate(TRACKS):
    y = BASE + index * TRACK
    if net is None:
        continue
    if index in CROSSING or index + 1 in CROSSING:
        low, high = -reach[y], -ZONE
    elif partner(net) == net:
        low, high = -reach[y], reach[y]
    else:
        xs = [x for x, one, _, _ in stubs if one == y and x < 0]
        low, high = min(xs) - 0.4, max(xs) + 0.4
    rect(top, "met3", low, y - 0.2, high, y + 0.2)
    if high < 0:
        rect(top, "met3", -high, y - 0.2, -low, y + 0.2)


def cross(lower, upper):
    """the lower track's net rises to the upper track on a met2 jog left of the axis; the upper track's net
    passes over it on met4 and comes down to the lower track right of the axis"""
    rect(top, "met3", -ZONE, lower - 0.2, -0.3, lower + 0.2)
    rect(top, "met2", -0.66, lower - 0.2, -0.34, upper + 0.2)
    rect(top, "met3", -0.7, upper - 0.2, ZONE, upper + 0.2)
    for y in (lower, upper):
        rect(top, "via2", -0.6, y - 0.1, -0.4, y + 0.1)
    rect(top, "met3", -ZONE, upper - 0.2, -1.11, upper + 0.2)
    rect(top, "met4", -1.5, upper - 0.2, 1.5, upper + 0.2)
    rect(top, "met4", 1.1, lower - 0.2, 1.5, upper + 0.2)
    rect(top, "met3", 1.11, lower - 0.2, ZONE, lower + 0.2)
    for x, y in ((-1.3, upper), (1.3, lower)):
        rect(top, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# crossings at the axis
for index in CROSSING:
    cross(BASE + (index - 1) * TRACK, BASE + index * TRACK)

# ports on their tracks
with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "comparator.spice")) as schematic:
    PORTS = next(line for line in schematic if line.startswith(".subckt comparator ")).split()[2:]
for port in PORTS:
    y = track_y(port)
    top.shapes(layer["met3.label"]).insert(db.DText(port, db.DTrans(-reach[y] + 0.2, y)))

write(top, OUTPUT)
box = top.dbbox()
print(f"{OUTPUT}: {box.width():.2f} x {box.height():.2f} um, {len(stubs)} stubs, {len(TRACKS)} channel tracks")
