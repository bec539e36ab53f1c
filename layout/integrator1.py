import os
import sys

import klayout.db as db

from shared import (AXIS_ISLAND, AXIS_UNIT, CHANNEL_Y, COLUMN, GATE_Y, ISLAND, PITCH, ROW, TGATE, TRACK, NTAP, PTAP, array,
                    device, fingers, interdigitated, layer, layout, rect, write)

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/integrator1.gds"

top = layout.create_cell("integrator1")

# mirror image: the right half is the left half reflected about x = 0, with every net of a differential pair
# exchanged for its partner; nets that are not listed map to themselves

PAIRS = [("sump", "sumn"), ("outp", "outn"), ("aogp", "aogn"), ("aocp", "aocn"), ("refgp", "refgn"), ("refcp", "refcn"),
         ("foldp", "foldn"), ("topp", "topn"), ("crgp", "crgn"), ("crcp", "crcn"), ("aop", "aon"), ("mp", "mn"), ("mp_b", "mn_b"),
         ("d1h", "d1l"), ("d1h_b", "d1l_b")]
PARTNER = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}


def partner(net):
    return PARTNER.get(net, net)


# amplifier devices of the left half; fingers as wide as the schematic's, since the models are binned by width.
# Body taps between strips keep every diffusion within the 15 um latch-up distance. The centroids of the two
# devices of each split gate pair are printed at the end
HALF_OTA = {
    "input_pair": device("ota_input_pair", interdigitated("p", 1.5, 20, "tail", ("foldn", "foldp"), ("sump", "sumn"), "AABB AABB AABB ABB", "tail"),
                         ["vdda", "foldn", "tail", "foldp", "sump", "tail", "sumn"]),
    "top_sources": device("ota_top_sources", interdigitated("p", 6, 26, "vdda", ("topp", "topn"), ("vbp", "vbp"), "AB BA", "vdda"),
                          ["topp", "vdda", "topn"]),
    "pcascode": device("ota_pcascode", [NTAP | {"w": 10}, fingers("p", 1, 10, ["s", "d", "s"], "g", lvt=True)]),
    "ncascode": device("ota_ncascode", [PTAP | {"w": 10}, fingers("n", 1, 10, ["s", "d", "s"], "g")]),
    # one sink of each side a half, one above the other, so that the four make a cross-coupled quad; no dummy
    # fingers, which would put the drain beyond the latch-up distance from the taps
    "fold_sink": device("ota_fold_sink", [PTAP | {"w": 18}, fingers("n", 12, 18, ["vss", "fold", "vss"], "vbn"), PTAP | {"w": 18}],
                        ["fold", "vss"]),
    "cm_sink": device("ota_cm_sink", [PTAP | {"w": 28}, fingers("n", 3.5, 28, ["foldp", "vss"], "cmctl", lvt=True), PTAP | {"w": 28}]),
}

# half widths of the zone about the axis where pairs cross in the channel, and of the middle column of the
# hanging rows, which holds the parts that stand on the axis
ZONE = 14.0
MIDDLE = 24.0

# self-mapped devices split into two mirrored halves; only the ones that cannot be split stand on the axis
HALF_SHARED = {
    "ota_tail": device("ota_tail", [NTAP | {"w": 24}, fingers("p", 3, 24, ["vdda", "tail"] * 2 + ["vdda"], "vbp"), NTAP | {"w": 24}]),
    "cmfb_tail": device("cmfb_tail", [NTAP | {"w": 24}, fingers("p", 3, 24, ["vdda", "cmt"], "vbp"), NTAP | {"w": 24}]),
    # one finger of each device a half, on a shared source
    "cmfb_pair": device("cmfb_pair", [NTAP | {"w": 10}, {"kind": "p", "l": 1, "w": 10, "regions": ["dsense", "cmt", "cmctl"],
                                                          "gates": ["sense", "vcmi"], "lvt": True}, NTAP | {"w": 10}], least=16.0),
    "hold_tail": device("hold_tail", [NTAP | {"w": 24}, fingers("p", 3, 24, ["vdda", "htail", "vdda"], "vbp"), NTAP | {"w": 24}]),
    "hold_mirror": device("hold_mirror", [PTAP | {"w": 8}, fingers("n", 2, 8, ["vss", "hmirror"], "hmirror", lvt=True), PTAP | {"w": 8},
                                          fingers("n", 2, 8, ["vss", "hfold", "vss"], "hmirror", lvt=True), PTAP | {"w": 8}]),
    "hold_source": device("hold_source", [NTAP | {"w": 20}, fingers("p", 6, 20, ["vdda", "drive", "vdda"], "zero", lvt=True), NTAP | {"w": 20}]),
}
# their straps span the middle column of the hanging rows, where their stubs find room on the grid
AXIS_PARTS = {
    "cmfb_loads": device("cmfb_loads", [PTAP | {"w": 14}, {"kind": "n", "l": 3.5, "w": 14, "regions": ["dsense", "vss", "cmctl"],
                                                           "gates": ["dsense", "cmctl"], "lvt": True}, PTAP | {"w": 14}], least=2 * MIDDLE),
    "hold_cascode": device("hold_cascode", [PTAP | {"w": 10}, fingers("n", 1, 10, ["hfold", "drive"], "vbnc"), PTAP | {"w": 10}], least=2 * MIDDLE),
    "hold_store": device("hold_store", [PTAP | {"w": 10}, fingers("n", 10, 10, ["vss", "vss"], "zero", lvt=True), PTAP | {"w": 10}], least=2 * MIDDLE),
}


def resistor_chain(name, length, nets):
    """res_high_po, w = 0.35, in a serpentine of horizontal segments; the marker (66/13) is as long as the schematic's l,
    since Magic reports the body between the terminals plus their 0.08 um reach into it"""
    cell = layout.create_cell(name)
    head, end = 2.3, 0.3
    first, rest, mid, last = nets
    rows = [(2.0, end), (1.0, end), (0.0, end + 4.0)]
    terminals = []
    for y, x in rows:
        rect(cell, "poly", x, y - 0.175, x + 2 * head + length, y + 0.175)
        rect(cell, "polyres", x + head, y - 0.175, x + head + length, y + 0.175)
        for left in (x, x + head + length):
            rect(cell, "licon", left + 0.2, y - 0.095, left + 2.2, y + 0.095)
            rect(cell, "li", left, y - 0.175, left + head, y + 0.175)
            terminals.append((left, y))
    right = rows[2][1] + 2 * head + length
    box = (-0.05, -0.375, right + 0.35, 2.375)
    for implant in ("rpm", "psdm"):
        rect(cell, implant, *box)
    rect(cell, "npc", 0.15, -0.275, right + 0.15, 2.275)

    # joins: segments 1 and 2 at the right, 2 and 3 at the left
    width = right + 0.3
    straps = [(first, 3.0), (rest, 3.7), (last, 4.4)]
    for net, y in straps:
        rect(cell, "met1", 0, y - 0.15, width, y + 0.15)
    stems = [(terminals[0][0] + 1.0, 2.0, 3.0), (terminals[1][0] + 1.2, 1.0, 3.7), (terminals[5][0] + 1.2, 0.0, 4.4)]
    for x, low, high in stems:
        rect(cell, "li", x - 0.175, low - 0.175, x + 0.175, high + 0.15)
        rect(cell, "mcon", x - 0.085, high - 0.085, x + 0.085, high + 0.085)
    x = terminals[2][0] + 0.45
    rect(cell, "li", x - 0.175, -0.175, x + 0.175, 1.175)
    rect(cell, "li", x - 0.175, -0.175, terminals[4][0] + head, 0.175)
    return {"cell": cell, "straps": straps, "width": width, "bottom": -0.5, "top": 4.8}


# input common-mode hold; the sense and reference pairs in strips of eight fingers, so every diffusion is near a tap

def pair_strips(gates, drain, strips):
    parts = [NTAP | {"w": 10}]
    for strip in strips:
        regions = ["htail"] + [drain, "htail"] * (len(strip) // 2)
        parts += [{"kind": "p", "l": 0.5, "w": 10, "regions": regions, "gates": [gates[letter] for letter in strip]}, NTAP | {"w": 10}]
    return parts


HALF_HOLD = {
    "sense": device("hold_sense", pair_strips({"A": "sump", "B": "sumn"}, "hfold", ["AABBBBAA", "BBAAAABB"]), ["vdda", "hfold", "htail", "sump", "sumn"]),
    "reference": device("hold_reference", pair_strips({"A": "vcmi", "B": "vcmi"}, "hmirror", ["AABBBBAA", "BBAAAABB"]), ["vdda", "hmirror", "htail"]),
}
REST = resistor_chain("hold_rest", 100, ("vcmo", "rest", "mid", "vforce"))
PARTS_BY_NAME = {part["cell"].name: part for part in [*HALF_OTA.values(), *HALF_HOLD.values()]}

# switches of the left half, one of each mirrored pair, chosen so that each clock of a pair (mp and mn, d1h and
# d1l) serves one half only; integrator1's on vddd, the cmfb's on vdda
HALF_SWITCHES = [
    ("sump", "mass", "mp", "mp_b", "vddd"), ("sump", "refcp", "r1i", "r1i_b", "vddd"), ("vcmi", "refcp", "r1c", "r1c_b", "vddd"),
    ("vcmo", "refgp", "d1h", "d1h_b", "vddd"), ("vforce", "refgn", "d1h", "d1h_b", "vddd"),
    ("vcmi", "aocp", "aosc", "aosc_b", "vddd"), ("outn", "aogp", "aosg", "aosg_b", "vddd"), ("aop", "aocp", "aotc", "aotc_b", "vddd"),
    ("vcmo", "aogp", "aotg", "aotg_b", "vddd"), ("vcmo", "outp", "rst", "rst_b", "vddd"), ("vcmi", "sump", "rst", "rst_b", "vddd"),
    ("vcmo", "crgp", "cm1", "cm1_b", "vdda"), ("vcmi", "crcp", "cm1", "cm1_b", "vdda"), ("outp", "crgp", "cm2", "cm2_b", "vdda"),
    ("sense", "crcp", "cm2", "cm2_b", "vdda"),
]
# switches whose nets all map to themselves stand on the axis
AXIS_SWITCHES = [("vcmi", "mass", "mcm", "mcm_b", "vddd"), ("drive", "zero", "mcm", "mcm_b", "vddd"), ("rest", "hold", "mcm", "mcm_b", "vddd"),
                 ("drive", "hold", "r1i", "r1i_b", "vddd")]


# left half of the main array: am1 (A, B), ao (O, Q), cref1 (R, S), hold pair (H, K), dummies (D), in columns 8 to
# 2 from the axis between a ring column and a dummy column; the axis column holds dummies only. Columns 4 to 2
# hold am1 alone, which leaves room on the stub grid for the devices that hang below them. The right half
# is the mirror image with each letter exchanged for its partner. Every pair has equal moments about the axis
# (checked below), so each pair of halves shares a centroid in both directions
MAIN = """
DDDDDDDDD
DKBKBABAD
DBQBOBABD
DABAAABAD
DRSOHAABD
DABABABAD
DDQDOBABD
DABABABAD
DHSRDBABD
DABABABAD
DAQBOBABD
DDHKBABAD
DDDDDDDDD
""".split()
MAIN_LEGEND = {"A": ("outn", "sump"), "B": ("outp", "sumn"), "O": ("aogp", "aocp"), "Q": ("aogn", "aocn"),
               "R": ("refgp", "refcp"), "S": ("refgn", "refcn"), "H": ("hold", "sump"), "K": ("hold", "sumn"), "D": ("vss", "vss")}
MIRROR_LETTER = {"A": "B", "B": "A", "O": "Q", "Q": "O", "R": "S", "S": "R", "H": "K", "K": "H", "D": "D"}
# mirrored about vss, so that both halves of a column see the same neighbours; no capacitor has its two plates on
# neighbouring tracks, and the summing nodes lie between vss and the cref1 channel, which sits on them or on vcmi.
# The hold gate takes the last place, between the ao gates of two columns
MAIN_TRACKS = ["aogp", "outn", "refgp", "aocp", "refcp", "sump", "vss", "sumn", "refcn", "aocn", "refgn", "outp", "aogn", "hold"]

# the cmfb's sense array, split in two: the left half holds its outp and crgp units, the right half their partners
SENSE = ["DRPD"]
SENSE_LEGEND = {"P": ("outp", "sense"), "R": ("crgp", "crcp"), "D": ("vss", "vss")}
SENSE_TRACKS = ["crgp", "outp", "crcp", "sense", "vss"]


def moments(rows):
    """first moment of each letter about the axis, in columns, counting the whole mirrored array"""
    total = {}
    for line in rows:
        for c, letter in enumerate(line):
            distance = len(line) - c
            total[letter] = total.get(letter, 0) + distance
            total[MIRROR_LETTER[letter]] = total.get(MIRROR_LETTER[letter], 0) - distance
    return total


for letter, moment in moments(MAIN).items():
    if moment:
        raise SystemExit(f"the main array's {letter} units are off the common centroid by {moment} column units")


# floorplan: the bus channel runs along y = 0 to the lift; amplifier devices hang below it in rows, the arrays
# and the switches stand on it. The left half and the axis parts are drawn, the right half is the left half's
# mirror image

half = layout.create_cell("integrator1_half")
upper_half = layout.create_cell("integrator1_upper_half")
upper_axis = layout.create_cell("integrator1_upper_axis")
left_terminals, axis_terminals = [], []


origins = {}


def place(target, part, x, y, nets, up, terminals):
    target.insert(db.DCellInstArray(part["cell"].cell_index(), db.DTrans(x, y)))
    origins[part["cell"].name] = x
    terminals.extend({"net": nets.get(net, net), "x": (x + 0.3, x + part["width"] - 0.3), "y": y + level, "up": up, "upper": not up}
                     for net, level in part["straps"])


def height(part):
    return part["top"] - part["bottom"]


def switch_row(target, switches, x, y, up, terminals):
    """tgates side by side from x, their origin at y; a strap on the same net as in the cell before is joined to it
    and gets no stub"""
    before = None
    for a, b, en, enb, supply in switches:
        nets = {"a": a, "b": b, "en": en, "enb": enb, "vdd": supply, "vss": "vss"}
        for role, level in TGATE["straps"]:
            if before and before[1][role] == nets[role]:
                rect(target, "met1", before[0] + TGATE["width"], y + level - 0.15, x, y + level + 0.15)
            else:
                terminals.append({"net": nets[role], "x": (x + 0.3, x + TGATE["width"] - 0.3), "y": y + level, "up": up, "upper": not up})
        target.insert(db.DCellInstArray(TGATE["cell"].cell_index(), db.DTrans(x, y)))
        before = (x, nets)
        x += TGATE["width"] + 1.5


# hanging rows: left parts from their inner edge outwards, axis parts centred on the axis; the fold sinks of
# rows 2 and 3 share one x, so that the four make a quad
rows = [
    ([(HALF_SHARED["ota_tail"], {}), (HALF_OTA["input_pair"], {}), (HALF_OTA["ncascode"], {"s": "foldp", "d": "outp", "g": "vbnc"}),
      (HALF_OTA["pcascode"], {"s": "topp", "d": "outp", "g": "vbpc"}), (HALF_OTA["cm_sink"], {})], AXIS_PARTS["cmfb_loads"]),
    ([(HALF_SHARED["cmfb_tail"], {}), (HALF_SHARED["cmfb_pair"], {}), (HALF_OTA["top_sources"], {})], AXIS_PARTS["hold_cascode"]),
    ([(HALF_SHARED[name], {}) for name in ("hold_tail", "hold_mirror", "hold_source")] + [(HALF_HOLD["reference"], {}), (HALF_HOLD["sense"], {})],
     AXIS_PARTS["hold_store"]),
    ([], REST),
]
edge, row_edges, inner = 0.0, [], []
for left_parts, axis_part in rows:
    place(top, axis_part, -axis_part["width"] / 2, edge - axis_part["top"], {}, True, axis_terminals)
    x = -max(ZONE + 0.7, axis_part["width"] / 2 + 3.0)
    for part, nets in left_parts:
        x -= part["width"]
        place(half, part, x, edge - part["top"], nets, True, left_terminals)
        x -= 1.5
    row_edges.append(edge)
    inner.append(x)
    edge -= max([height(part) for part, _ in left_parts] + [height(axis_part)]) + 2.0

# the switches whose nets map to themselves hang in a last row about the axis, where their stubs cross only the
# self-mapped parts above
switch_row(top, AXIS_SWITCHES, -(len(AXIS_SWITCHES) * (TGATE["width"] + 1.5) - 1.5) / 2, edge - TGATE["top"], True, axis_terminals)

sink = HALF_OTA["fold_sink"]
fold_x = min(inner[1], inner[2]) - sink["width"]
for index, net in ((1, "foldp"), (2, "foldn")):
    place(half, sink, fold_x, row_edges[index] - sink["top"], {"fold": net}, True, left_terminals)


# upper region of the left half: the main array against the axis, the sense array and the switches outside it

ARRAY_Y = 4.0
main_x0 = -COLUMN / 2 - len(MAIN[0]) * COLUMN
axis_holes = [(-COLUMN / 2 + AXIS_ISLAND[0], ARRAY_Y + r * ROW + AXIS_ISLAND[1], -COLUMN / 2 + AXIS_ISLAND[2], ARRAY_Y + r * ROW + AXIS_ISLAND[3])
              for r in range(len(MAIN))]
ends, main_well = array(upper_half, main_x0, ARRAY_Y, MAIN, MAIN_LEGEND, MAIN_TRACKS, axis_holes)
left_terminals.extend(one | {"upper": True} for one in ends)

# the axis column: dummies tied to vss through a track on either side of the axis
for r in range(len(MAIN)):
    y = ARRAY_Y + r * ROW
    upper_axis.insert(db.DCellInstArray(AXIS_UNIT.cell_index(), db.DTrans(-COLUMN / 2, y)))
    for middle in (-PITCH / 2, PITCH / 2):
        for level in (GATE_Y, CHANNEL_Y):
            rect(upper_axis, "via", middle - 0.075, y + level - 0.075, middle + 0.075, y + level + 0.075)
for middle in (-PITCH / 2, PITCH / 2):
    axis_terminals.append({"net": "vss", "x": middle, "y": ARRAY_Y + (len(MAIN) - 1) * ROW + GATE_Y + 0.16, "up": False, "upper": True})

sense_x = round((main_well[0] - 10.0 - len(SENSE[0]) * COLUMN - 1.9) / PITCH) * PITCH
ends, sense_well = array(upper_half, sense_x, 2 * height(TGATE) + 10.0, SENSE, SENSE_LEGEND, SENSE_TRACKS)
left_terminals.extend(one | {"upper": True} for one in ends)


# switches of one phase side by side, so that they share straps, in two rows that end 8 um from the sense array's
# deep n-well, which needs 4.5 um to their n-wells
switches = sorted(HALF_SWITCHES, key=lambda one: (one[4], one[2], one[0]))
middle = (len(switches) + 1) // 2
pitch = TGATE["width"] + 1.5
for group, right, y in ((switches[:middle], sense_well[0] - 8.0, 1.0), (switches[middle:], sense_well[0] - 8.0 - pitch / 2, 3.0 + height(TGATE))):
    switch_row(upper_half, group, right - len(group) * pitch + 1.5, y - TGATE["bottom"], False, left_terminals)


# stubs on the shared grid: array tracks first, then narrow cells, which have the fewest places; every stub of
# the left half takes its mirror image's place too

taken = set()


def mirror_slot(k):
    return -k - 1


# one met2 slot a crossing, 2.8 um apart on alternate sides of the axis; a pair's halves differ only between its
# crossing and the axis, so the pairs of the OTA core cross nearest to it
nets = {terminal["net"] for terminal in left_terminals} | {terminal["net"] for terminal in axis_terminals}
crossing = sorted({net for net in nets if partner(net) != net and partner(net) in nets and net < partner(net)})
fixed = set()
for terminal in left_terminals + axis_terminals:
    if isinstance(terminal["x"], float):
        k = round((terminal["x"] - PITCH / 2) / PITCH)
        fixed |= {k, mirror_slot(k)} if any(terminal is one for one in left_terminals) else {k}
crossings = {}
FIRST_CROSSINGS = ["foldn", "sumn", "outn", "topn"]
order = sorted(crossing, key=lambda net: FIRST_CROSSINGS.index(net) if net in FIRST_CROSSINGS else len(FIRST_CROSSINGS))
for index, net in enumerate(order):
    x = (index + 1) // 2 * 2.8 * (1 if index % 2 else -1) - 0.4
    k = round((x - PITCH / 2) / PITCH)
    while k in fixed:
        k += 1
    crossings[net] = k * PITCH + PITCH / 2
    taken.add(k)
if crossings and max(abs(x) for x in crossings.values()) + 1.2 > ZONE:
    raise SystemExit(f"{len(crossings)} crossings do not fit the zone of {2 * ZONE:.1f} um")


def slot(terminal, parity, mirrored):
    if isinstance(terminal["x"], float):
        return round((terminal["x"] - PITCH / 2) / PITCH)
    first, last = (round((edge - PITCH / 2) / PITCH) for edge in terminal["x"])
    for k in sorted(range(first, last + 1), key=lambda k: (k % 2 != parity, -abs(k))):
        free = k not in taken and not (mirrored and mirror_slot(k) in taken)
        if free and terminal["x"][0] <= k * PITCH + PITCH / 2 <= terminal["x"][1]:
            return k
    raise SystemExit(f"no free stub position for {terminal['net']} in {terminal['x']}")


def width_of(terminal):
    return 0 if isinstance(terminal["x"], float) else terminal["x"][1] - terminal["x"][0]


# the axis parts keep their stubs within the middle column of the hanging rows, which holds nothing else, so
# that those stubs cross no device of either half
for terminal in axis_terminals:
    if not isinstance(terminal["x"], float):
        terminal["x"] = (max(terminal["x"][0], -MIDDLE), min(terminal["x"][1], MIDDLE))

for terminal in sorted(left_terminals + axis_terminals, key=width_of):
    mirrored = any(terminal is one for one in left_terminals)
    k = slot(terminal, terminal["up"], mirrored)
    if k in taken or (mirrored and mirror_slot(k) in taken):
        raise SystemExit(f"two stubs at x = {k * PITCH + PITCH / 2:.2f}")
    taken.add(k)
    if mirrored:
        taken.add(mirror_slot(k))
    terminal["column"] = k * PITCH + PITCH / 2

for terminal in left_terminals:
    if terminal["column"] > 0:
        raise SystemExit(f"a stub of the left half, {terminal['net']}, lies right of the axis")
    if partner(terminal["net"]) != terminal["net"] and terminal["column"] > -ZONE:
        raise SystemExit(f"{terminal['net']} has a stub inside the crossing zone")
for terminal in axis_terminals:
    if partner(terminal["net"]) != terminal["net"]:
        raise SystemExit(f"{terminal['net']} of an axis part is one of a pair")


# bus channel of the left half: left-edge packing, one met3 track per net span. Nets that meet their mirror
# image run to the axis: those that map to themselves join it there, and each pair whose two nets both lie on
# the left half crosses over inside the zone about the axis. The summing nodes, the mass and the nodes that
# only a capacitor holds (the cmfb's sense node, the hold node and the hold's store) get tracks of their own
# with an empty one on either side, to keep switched nets off them: a clock track beside the sense node moved
# the first integrator's output common mode by 0.1 V at each cmfb phase

QUIET = ["mass", "sump", "sumn", "sense", "hold", "zero"]

spans = {}
for terminal in left_terminals + axis_terminals:
    low, high = spans.get(terminal["net"], (1e9, -1e9))
    column = -abs(terminal["column"])
    spans[terminal["net"]] = (min(low, column - 0.4), max(high, column + 0.4))
for net, (low, high) in spans.items():
    if partner(net) == net or partner(net) in nets:
        spans[net] = (low, 0.0)

CLOCKS = {name + suffix for name in ("mcm", "mp", "mn", "r1i", "r1c", "d1h", "d1l", "aosc", "aosg", "aotc", "aotg", "rst", "cm1", "cm2")
          for suffix in ("", "_b")}


def pack(names, tracks):
    """left-edge packing of the nets' spans onto tracks above those already taken"""
    first = len(tracks)
    for net, (low, high) in sorted(((net, spans[net]) for net in names), key=lambda item: item[1]):
        for index in range(first, len(tracks)):
            if tracks[index] + 0.6 < low:
                tracks[index] = high
                level[net] = index
                break
        else:
            tracks.append(high)
            level[net] = len(tracks) - 1


# clocks in the lowest band, the other nets above an empty track, the quiet nets on top
tracks, level = [], {}
pack([net for net in spans if net in CLOCKS], tracks)
tracks.append(None)
pack([net for net in spans if net not in CLOCKS and net not in QUIET], tracks)
for net in QUIET:
    level[net] = len(tracks) + 1
    tracks += [None, spans[net][1]]
base = 1.2
lift = base + (len(tracks) + 1) * TRACK + 1.0
half.insert(db.DCellInstArray(upper_half.cell_index(), db.DTrans(0, lift)))
top.insert(db.DCellInstArray(upper_axis.cell_index(), db.DTrans(0, lift)))


def track_y(net):
    return base + level[net] * TRACK


# tracks of the left half, those of the crossing pairs up to the zone
for net, (low, high) in spans.items():
    y = track_y(net)
    end = -ZONE if net in crossing or partner(net) in crossing else high
    rect(half, "met3", low, y - 0.2, end, y + 0.2)

# crossings: one net leaves its track for its partner's on met2, and the partner passes over it on met4
for net, x in crossings.items():
    other = partner(net)
    mine, theirs = track_y(net), track_y(other)
    rect(top, "met3", -ZONE, mine - 0.2, x + 0.2, mine + 0.2)
    rect(top, "met3", x - 0.2, theirs - 0.2, ZONE, theirs + 0.2)
    rect(top, "met2", x - 0.16, min(mine, theirs) - 0.2, x + 0.16, max(mine, theirs) + 0.2)
    for y in (mine, theirs):
        rect(top, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(top, "met3", -ZONE, theirs - 0.2, x - 0.6, theirs + 0.2)
    rect(top, "met3", x + 0.6, mine - 0.2, ZONE, mine + 0.2)
    rect(top, "met4", x - 1.0, theirs - 0.2, x + 0.6, theirs + 0.2)
    rect(top, "met4", x + 0.6, min(mine, theirs) - 0.2, x + 1.0, max(mine, theirs) + 0.2)
    for x3, y3 in ((x - 0.8, theirs), (x + 0.8, mine)):
        rect(top, "via3", x3 - 0.1, y3 - 0.1, x3 + 0.1, y3 + 0.1)


def stub(target, terminal, shift):
    x, y = terminal["column"], track_y(terminal["net"])
    start = terminal["y"] + shift
    rect(target, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    if terminal["up"]:
        rect(target, "met2", x - 0.16, start - 0.16, x + 0.16, y + 0.2)
    else:
        rect(target, "met2", x - 0.16, y - 0.2, x + 0.16, start + 0.16)
    if not isinstance(terminal["x"], float):
        rect(target, "via", x - 0.075, start - 0.075, x + 0.075, start + 0.075)


for terminal in left_terminals:
    stub(half, terminal, lift if terminal["upper"] else 0)
for terminal in axis_terminals:
    stub(top, terminal, lift if terminal["upper"] else 0)

top.insert(db.DCellInstArray(half.cell_index(), db.DTrans()))
top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90)))

# ports, labelled on their tracks; a net of the right half alone on its partner's mirrored track
with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "integrator1.spice")) as schematic:
    PORTS = schematic.read().replace("\n+", " ").split("\n")[0].split()[2:]
for port in PORTS:
    if port in spans:
        x, y = spans[port][0] + 0.2, track_y(port)
    else:
        x, y = -spans[partner(port)][0] - 0.2, track_y(partner(port))
    top.shapes(layer["met3.label"]).insert(db.DText(port, db.DTrans(x, y)))


# centroid of each device of a gate pair over both halves: a finger of the left half at x has its mirror image,
# on the partner's gate, at -x
offsets = []
for name, net in (("ota_input_pair", "sump"), ("hold_sense", "sump")):
    left = {gate: [origins[name] + middle for other, middle in PARTS_BY_NAME[name]["fingers"] if other == gate] for gate in (net, partner(net))}
    mine = left[net] + [-x for x in left[partner(net)]]
    theirs = left[partner(net)] + [-x for x in left[net]]
    offsets.append(f"{name} {abs(sum(mine) / len(mine) - sum(theirs) / len(theirs)):.2f} um")

write(top, OUTPUT)
box = top.dbbox()
print(f"{OUTPUT}: {box.width():.1f} x {box.height():.1f} um, {len(tracks)} channel tracks, {len(left_terminals)} stubs a half, "
      f"{len(axis_terminals)} on the axis, {len(crossings)} crossings; centroid offsets: {', '.join(offsets)}")
