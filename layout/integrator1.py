import os
import sys

import klayout.db as db

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/integrator1.gds"

LAYERS = {"dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44),
          "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "met3.label": (70, 5)}

# gate-capacitor unit, w = l
UNIT = 6.5

# stubs and array tracks sit on one grid, so no two vertical wires meet
PITCH = 0.7
SD = 0.48
TAP = 0.41
STRAP = 0.7
TRACK = 0.8

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
top = layout.create_cell("integrator1")


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(x1, y1, x2, y2))


def contacts(cell, name, x1, y1, x2, y2, size, space, margin):
    """a row or column of square cuts inside the box, margin from its edges"""
    step = size + space
    nx = max(1, int((x2 - x1 - 2 * margin + space) / step + 1e-6))
    ny = max(1, int((y2 - y1 - 2 * margin + space) / step + 1e-6))
    ox = (x1 + x2 - nx * step + space) / 2
    oy = (y1 + y2 - ny * step + space) / 2
    for i in range(nx):
        for j in range(ny):
            rect(cell, name, ox + i * step, oy + j * step, ox + i * step + size, oy + j * step + size)


def merged(cell, name, boxes, close):
    region = db.Region([db.Box(db.DBox(*one).to_itype(layout.dbu)) for one in boxes])
    grow = int(close / layout.dbu)
    cell.shapes(layer[name]).insert(region.sized(grow).sized(-grow).merged())


# transistor strips

WELL = {"n": "p", "ptap": "p", "p": "n", "ntap": "n"}

def device(name, parts, order=()):
    """parts are taps and multi-finger strips on one baseline; every net gets a met1 strap across the cell,
    source and drain nets above the diffusion, gate nets below, nearest first in the given order"""
    cell = layout.create_cell(name)
    implants = {"nsdm": [], "psdm": [], "lvtn": [], "nwell": []}
    above, below, stems, heads = [], [], [], []
    x, height, previous = 0.3, 0.0, None
    for part in parts:
        kind = part["kind"]
        if previous:
            x += 0.4 if WELL[previous] == WELL[kind] else 0.8
        if kind in ("ptap", "ntap"):
            tall = part.get("w", 1.0)
            rect(cell, "tap", x, 0, x + TAP, tall)
            contacts(cell, "licon", x, 0, x + TAP, tall, 0.17, 0.17, 0.12)
            implants["psdm" if kind == "ptap" else "nsdm"].append((x - 0.125, -0.125, x + TAP + 0.125, tall + 0.125))
            if kind == "ntap":
                implants["nwell"].append((x - 0.2, -0.2, x + TAP + 0.2, tall + 0.2))
            stems.append((part["net"], x + TAP / 2, 0.12))
            above.append(part["net"])
            x += TAP
            height = max(height, tall)
            previous = kind
            continue
        length, width, regions, gates = part["l"], part["w"], part["regions"], part["gates"]
        span = len(gates) * length + len(regions) * SD
        rect(cell, "diff", x, 0, x + span, width)
        implants["nsdm" if kind == "n" else "psdm"].append((x - 0.125, -0.125, x + span + 0.125, width + 0.125))
        if kind == "p":
            implants["nwell"].append((x - 0.2, -0.2, x + span + 0.2, width + 0.2))
        if part.get("lvt"):
            implants["lvtn"].append((x - 0.18, -0.33, x + span + 0.18, width + 0.33))
        for index, net in enumerate(regions):
            left = x + index * (SD + length)
            contacts(cell, "licon", left, 0, left + SD, width, 0.17, 0.17, 0.1)
            stems.append((net, left + SD / 2, 0.1))
            above.append(net)
        for index, net in enumerate(gates):
            left = x + SD + index * (SD + length)
            middle = left + length / 2
            head = max(length, 0.33)
            rect(cell, "poly", left, -0.2, left + length, width + 0.15)
            rect(cell, "poly", middle - head / 2, -0.53, middle + head / 2, -0.2)
            rect(cell, "licon", middle - 0.085, -0.45, middle + 0.085, -0.28)
            heads.append((net, middle))
            below.append(net)
        height = max(height, width)
        x += span
        previous = kind
    # straps, with room for twice as many stubs as nets, since a row above may take every other place
    rank = {net: index for index, net in enumerate(order)}
    above = sorted(dict.fromkeys(above), key=lambda net: rank.get(net, -1))
    below = sorted(dict.fromkeys(below), key=lambda net: rank.get(net, -1))
    width = max(x + 0.3, 2 * PITCH * (len(above) + len(below)) + 0.6)
    straps = []
    for index, net in enumerate(above):
        bottom = height + 0.5 + index * STRAP
        rect(cell, "met1", 0, bottom, width, bottom + 0.3)
        straps.append((net, bottom + 0.15))
    for index, net in enumerate(below):
        top_edge = -0.9 - index * STRAP
        rect(cell, "met1", 0, top_edge - 0.3, width, top_edge)
        straps.append((net, top_edge - 0.15))
    level = dict((net, y) for net, y in straps[:len(above)])
    for net, middle, first in stems:
        y = level[net]
        rect(cell, "li", middle - 0.165, first - 0.08, middle + 0.165, y + 0.15)
        rect(cell, "mcon", middle - 0.085, y - 0.085, middle + 0.085, y + 0.085)
    low = dict((net, y) for net, y in straps[len(above):])
    for net, middle in heads:
        y = low[net]
        rect(cell, "li", middle - 0.165, y - 0.15, middle + 0.165, -0.2)
        rect(cell, "mcon", middle - 0.085, y - 0.085, middle + 0.085, y + 0.085)
    merged(cell, "npc", [(middle - 0.185, -0.55, middle + 0.185, -0.18) for _, middle in heads], 0.3)
    for implant, boxes in implants.items():
        if boxes:
            merged(cell, implant, boxes, 1.4 if implant == "nwell" else 0.4)
    return {"cell": cell, "straps": straps, "width": width, "bottom": straps[-1][1] - 0.15, "top": height + 0.5 + len(above) * STRAP}


def interdigitated(kind, length, width, source, drains, gates, pattern, dummy, lvt=False):
    """two devices with a shared source, drains in the order of pattern, one dummy finger at each end;
    a space in pattern starts a new strip after a body tap"""
    tap = {"kind": "ntap" if kind == "p" else "ptap", "net": "vdda" if kind == "p" else "vss", "w": width}
    parts = [tap]
    for index, group in enumerate(pattern.split()):
        regions = [dummy, source] if index == 0 else [source]
        fingers = [dummy] if index == 0 else []
        for letter in group:
            owner = "AB".index(letter)
            regions += [drains[owner], source]
            fingers += [gates[owner], gates[owner]]
        parts += [{"kind": kind, "l": length, "w": width, "regions": regions, "gates": fingers, "lvt": lvt}, tap]
    parts[-2]["regions"].append(dummy)
    parts[-2]["gates"].append(dummy)
    return parts


def fingers(kind, length, width, regions, gate, lvt=False):
    return {"kind": kind, "l": length, "w": width, "regions": regions, "gates": [gate] * (len(regions) - 1), "lvt": lvt}


TGATE = device("tgate", [
    {"kind": "ptap", "net": "vss", "w": 1.0},
    fingers("n", 0.15, 1.0, ["a", "b"], "en", lvt=True),
    fingers("n", 0.15, 0.5, ["b", "b"], "enb", lvt=True),
    fingers("p", 0.35, 4.0, ["b", "b"], "en", lvt=True),
    fingers("p", 0.35, 8.0, ["b", "a"], "enb", lvt=True),
    {"kind": "ntap", "net": "vdd", "w": 8.0}])

NTAP = {"kind": "ntap", "net": "vdda"}
PTAP = {"kind": "ptap", "net": "vss"}

# fingers as wide as the schematic's, since the models are binned by width; the body taps between strips keep
# every diffusion within the 15 um latch-up distance, and the straps of a matched pair lie on either side of a
# common one, so that both halves see the same neighbours
OTA = [
    device("ota_input_pair", interdigitated("p", 1.5, 20, "tail", ("foldn", "foldp"), ("sump", "sumn"), " ".join(["ABBA"] * 7 + ["AB"]), "tail"),
           ["vdda", "foldn", "tail", "foldp", "sump", "tail", "sumn"]),
    device("ota_tail", [NTAP | {"w": 24}, fingers("p", 3, 24, ["vdda", "tail"] * 2 + ["vdda"], "vbp"), NTAP | {"w": 24},
                        fingers("p", 3, 24, ["vdda", "tail"] * 2 + ["vdda"], "vbp"), NTAP | {"w": 24}]),
    device("ota_top_sources", interdigitated("p", 6, 26, "vdda", ("topp", "topn"), ("vbp", "vbp"), "AB BA AB BA", "vdda"), ["topp", "vdda", "topn"]),
    device("ota_pcascode", [NTAP | {"w": 10}, fingers("p", 1, 10, ["s", "d", "s"], "g", lvt=True)]),
    device("ota_ncascode", [PTAP | {"w": 10}, fingers("n", 1, 10, ["s", "d", "s"], "g")]),
    device("ota_fold_sinks", interdigitated("n", 12, 18, "vss", ("foldp", "foldn"), ("vbn", "vbn"), "A B B A", "vss"), ["foldp", "vss", "foldn"]),
    device("ota_cm_sinks", [PTAP | {"w": 28}, {"kind": "n", "l": 3.5, "w": 28, "regions": ["foldp", "vss", "foldn"], "gates": ["cmctl"] * 2,
                                                "lvt": True}, PTAP | {"w": 28}], ["foldp", "vss", "foldn"]),
    device("cmfb_tail", [NTAP | {"w": 24}, fingers("p", 3, 24, ["vdda", "cmt", "vdda"], "vbp"), NTAP | {"w": 24}]),
    device("cmfb_pair", interdigitated("p", 1, 10, "cmt", ("dsense", "cmctl"), ("sense", "vcmi"), "AB", "cmt", lvt=True)),
    device("cmfb_loads", [PTAP | {"w": 14}, {"kind": "n", "l": 3.5, "w": 14, "regions": ["dsense", "vss", "cmctl"], "gates": ["dsense", "cmctl"],
                                             "lvt": True}, PTAP | {"w": 14}]),
]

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
SENSE_STRIPS = ["AABBBBAA", "BBAAAABB", "BBAAAABB", "AABBBBAA"]


def pair_strips(gates, drain, strips):
    parts = [NTAP | {"w": 10}]
    for strip in strips:
        regions = ["htail"] + [drain, "htail"] * (len(strip) // 2)
        parts += [{"kind": "p", "l": 0.5, "w": 10, "regions": regions, "gates": [gates[letter] for letter in strip]}, NTAP | {"w": 10}]
    return parts


HOLD = [
    resistor_chain("hold_rest", 100, ("vcmo", "rest", "mid", "vforce")),
    device("hold_tail", [NTAP | {"w": 24}, fingers("p", 3, 24, ["vdda", "htail"] * 2 + ["vdda"], "vbp"), NTAP | {"w": 24}]),
    device("hold_sense", pair_strips({"A": "sump", "B": "sumn"}, "hfold", SENSE_STRIPS), ["vdda", "hfold", "htail", "sump", "sumn"]),
    device("hold_reference", pair_strips({"A": "vcmi", "B": "vcmi"}, "hmirror", SENSE_STRIPS), ["vdda", "hmirror", "htail"]),
    device("hold_mirror", [PTAP | {"w": 8}, fingers("n", 2, 8, ["vss", "hmirror", "vss"], "hmirror", lvt=True), PTAP | {"w": 8},
                           fingers("n", 2, 8, ["vss", "hfold"] * 2 + ["vss"], "hmirror", lvt=True), PTAP | {"w": 8}]),
    device("hold_cascode", [PTAP | {"w": 10}, fingers("n", 1, 10, ["hfold", "drive"], "vbnc"), PTAP | {"w": 10}]),
    device("hold_source", [NTAP | {"w": 20}, fingers("p", 6, 20, ["vdda", "drive", "vdda"], "zero", lvt=True), NTAP | {"w": 20},
                           fingers("p", 6, 20, ["vdda", "drive", "vdda"], "zero", lvt=True), NTAP | {"w": 20}]),
    device("hold_store", [PTAP | {"w": 10}, fingers("n", 10, 10, ["vss", "vss"], "zero", lvt=True), PTAP | {"w": 10}]),
]

CASCODES = {"ota_pcascode": [{"s": "topp", "d": "outp", "g": "vbpc"}, {"s": "topn", "d": "outn", "g": "vbpc"}],
            "ota_ncascode": [{"s": "foldp", "d": "outp", "g": "vbnc"}, {"s": "foldn", "d": "outn", "g": "vbnc"}]}

# switches of integrator1 on vddd, then those of the cmfb on vdda
SWITCHES = [
    ("vcmi", "mass", "mcm", "mcm_b"), ("sump", "mass", "mp", "mp_b"), ("sumn", "mass", "mn", "mn_b"),
    ("sump", "refcp", "r1i", "r1i_b"), ("sumn", "refcn", "r1i", "r1i_b"), ("vcmi", "refcp", "r1c", "r1c_b"), ("vcmi", "refcn", "r1c", "r1c_b"),
    ("vcmo", "refgp", "d1h", "d1h_b"), ("vforce", "refgp", "d1l", "d1l_b"), ("vforce", "refgn", "d1h", "d1h_b"), ("vcmo", "refgn", "d1l", "d1l_b"),
    ("vcmi", "aocp", "aosc", "aosc_b"), ("vcmi", "aocn", "aosc", "aosc_b"), ("outn", "aogp", "aosg", "aosg_b"), ("outp", "aogn", "aosg", "aosg_b"),
    ("aop", "aocp", "aotc", "aotc_b"), ("aon", "aocn", "aotc", "aotc_b"), ("vcmo", "aogp", "aotg", "aotg_b"), ("vcmo", "aogn", "aotg", "aotg_b"),
    ("drive", "zero", "mcm", "mcm_b"), ("rest", "hold", "mcm", "mcm_b"), ("drive", "hold", "r1i", "r1i_b"),
    ("vcmo", "outp", "rst", "rst_b"), ("vcmo", "outn", "rst", "rst_b"), ("vcmi", "sump", "rst", "rst_b"), ("vcmi", "sumn", "rst", "rst_b"),
]
CMFB_SWITCHES = [
    ("vcmo", "crgp", "cm1", "cm1_b"), ("vcmo", "crgn", "cm1", "cm1_b"), ("vcmi", "crcp", "cm1", "cm1_b"), ("vcmi", "crcn", "cm1", "cm1_b"),
    ("outp", "crgp", "cm2", "cm2_b"), ("outn", "crgn", "cm2", "cm2_b"), ("sense", "crcp", "cm2", "cm2_b"), ("sense", "crcn", "cm2", "cm2_b"),
]


# gate-capacitor unit in its own p-well island

COLUMN = 9.8
ROW = 8.8


def capacitor_unit():
    cell = layout.create_cell("gatecap_unit")
    bottom, edge = 0.8, 0.8 + UNIT
    left = 1.41
    right = left + 2 * 0.36 + UNIT
    rect(cell, "tap", 0.6, bottom, 0.6 + TAP, edge)
    rect(cell, "psdm", 0.475, bottom - 0.125, 0.6 + TAP + 0.125, edge + 0.125)
    rect(cell, "diff", left, bottom, right, edge)
    rect(cell, "nsdm", left - 0.125, bottom - 0.125, right + 0.125, edge + 0.125)
    rect(cell, "poly", left + 0.36, bottom - 0.15, right - 0.36, edge + 0.44)
    rect(cell, "lvtn", left - 0.18, bottom - 0.33, right + 0.18, edge + 0.62)
    for x in (0.6 + TAP / 2, left + 0.18, right - 0.18):
        contacts(cell, "licon", x - 0.085, bottom, x + 0.085, edge - 0.2, 0.17, 0.17, 0.12)
        rect(cell, "li", x - 0.165, bottom + 0.04, x + 0.165, edge - 0.2)
        rect(cell, "mcon", x - 0.085, 0.965, x + 0.085, 1.135)
    rect(cell, "met1", 0.1, 0.9, COLUMN - 0.1, 1.2)
    contacts(cell, "licon", left + 0.56, edge + 0.19, right - 0.56, edge + 0.36, 0.17, 0.17, 0.0)
    rect(cell, "npc", left + 0.46, edge + 0.09, right - 0.46, edge + 0.46)
    rect(cell, "li", left + 0.46, edge + 0.11, right - 0.46, edge + 0.44)
    contacts(cell, "mcon", left + 0.56, edge + 0.19, right - 0.56, edge + 0.36, 0.17, 0.6, 0.0)
    rect(cell, "met1", 0.1, edge + 0.125, COLUMN - 0.1, edge + 0.425)
    return cell, 1.05, edge + 0.275


UNIT_CELL, CHANNEL_Y, GATE_Y = capacitor_unit()


def array(target, x0, y0, rows, legend, tracks):
    """rows of legend letters, each a unit whose (gate, channel) nets the legend gives; every column carries one
    met2 track per net it needs, in the order of tracks. Returns the track ends at the array's foot."""
    count = len(rows)
    islands = []
    for r, line in enumerate(rows):
        for c, letter in enumerate(line):
            x, y = x0 + c * COLUMN, y0 + (count - 1 - r) * ROW
            target.insert(db.DCellInstArray(UNIT_CELL.cell_index(), db.DTrans(x, y)))
            islands.append((x + 0.4, y + 0.4, x + 9.13, y + 0.8 + UNIT + 0.5))
            gate, channel = legend[letter]
            for net, level in ((gate, GATE_Y), (channel, CHANNEL_Y)):
                middle = x + 0.35 + tracks.index(net) * PITCH
                rect(target, "via", middle - 0.075, y + level - 0.075, middle + 0.075, y + level + 0.075)
    width, height = len(rows[0]) * COLUMN, count * ROW
    well = (x0 - 2.5, y0 - 2.5, x0 + width + 1.9, y0 + height + 1.9)
    rect(target, "dnwell", *well)
    ring = db.Region(db.Box(db.DBox(well[0] - 0.4, well[1] - 0.4, well[2] + 0.4, well[3] + 0.4).to_itype(layout.dbu)))
    holes = db.Region([db.Box(db.DBox(*one).to_itype(layout.dbu)) for one in islands])
    target.shapes(layer["nwell"]).insert((ring - holes).decompose_trapezoids_to_region())

    # n-well ties on all four sides, since Magic looks for a tap near every part of the well
    left, bottom, right, upper_edge = well[0] + 0.8, well[1] + 0.8, well[2] - 0.8, well[3] - 0.8
    ties = [(left, bottom, right, bottom + TAP), (left, upper_edge - TAP, right, upper_edge),
            (left, bottom + TAP + 0.4, left + TAP, upper_edge - TAP - 0.4), (right - TAP, bottom + TAP + 0.4, right, upper_edge - TAP - 0.4)]
    for x1, y1, x2, y2 in ties:
        rect(target, "tap", x1, y1, x2, y2)
        contacts(target, "licon", x1, y1, x2, y2, 0.17, 0.17, 0.12)
        rect(target, "li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
        contacts(target, "mcon", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04, 0.17, 0.6, 0.05)
    merged(target, "nsdm", [(x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125) for x1, y1, x2, y2 in ties], 0.4)
    for x1, y1, x2, y2 in ties[:2]:
        rect(target, "met1", x1, y1, x2, y2)
    for x1, y1, x2, y2 in ties[2:]:
        rect(target, "met1", x1, y1 - 0.5, x2, y2 + 0.5)
    tie = ties[0]

    ends = []
    for c in range(len(rows[0])):
        for index, net in enumerate(tracks):
            used = [r for r, line in enumerate(rows) if net in legend[line[c]]]
            if not used:
                continue
            level = max((GATE_Y if legend[rows[r][c]][0] == net else CHANNEL_Y) + y0 + (count - 1 - r) * ROW for r in used)
            middle = x0 + c * COLUMN + 0.35 + index * PITCH
            ends.append({"net": net, "x": middle, "y": level + 0.16, "up": False})
    ends.append({"net": "vdda", "x": (tie[0] + 0.5, x0 - 0.3), "y": (tie[1] + tie[3]) / 2, "up": False})
    return ends, well


# am1 (A, B), ao (O, Q), cref1 (R, S), hold pair (H, K), dummies (D); every group is point-symmetric about the
# middle unit but ao, whose two halves each add a triangle of three units around it, so every centroid is exact
MAIN = """
DDDDDDDDDDDDDDDDD
DDBAOBBKAABABSAQD
DHABDQKDABBSAADBD
DDDABBABBARAAHBDD
DBARBKDBBHAABOADD
DABBABBAOQAAABABD
DABBABAQDOABABBAD
DBABAAAOQABBABBAD
DDAOBAAHBBDKBRABD
DDBHAARABBABBADDD
DBDAASBBADKQDBAHD
DQASBABAAKBBOABDD
DDDDDDDDDDDDDDDDD
""".split()
MAIN_LEGEND = {"A": ("outn", "sump"), "B": ("outp", "sumn"), "O": ("aogp", "aocp"), "Q": ("aogn", "aocn"),
               "R": ("refgp", "refcp"), "S": ("refgn", "refcn"), "H": ("hold", "sump"), "K": ("hold", "sumn"), "D": ("vss", "vss")}
# mirrored about vss, so that both halves see the same neighbours; no capacitor has its two plates on
# neighbouring tracks, and the summing nodes lie between vss and the cref1 channel, which sits on them or on vcmi.
# The hold gate takes the last place, between the ao gates of two columns
MAIN_TRACKS = ["aogp", "outn", "refgp", "aocp", "refcp", "sump", "vss", "sumn", "refcn", "aocn", "refgn", "outp", "aogn", "hold"]

SENSE = ["DPQRSD"]
SENSE_LEGEND = {"P": ("outp", "sense"), "Q": ("outn", "sense"), "R": ("crgp", "crcp"), "S": ("crgn", "crcn"), "D": ("vss", "vss")}
SENSE_TRACKS = ["crgp", "outp", "crcp", "sense", "vss", "crcn", "outn", "crgn"]


# floorplan: two rows of amplifier devices hang below the bus channel; the arrays, the switches and the cmfb stand on it

upper = layout.create_cell("integrator1_upper")
terminals = []


def place(target, part, x, y, nets, up):
    target.insert(db.DCellInstArray(part["cell"].cell_index(), db.DTrans(x, y)))
    return [{"net": nets.get(net, net), "x": (x + 0.3, x + part["width"] - 0.3), "y": y + level, "up": up}
            for net, level in part["straps"]]


def row(target, parts, x, edge, up):
    """parts side by side from x, hanging from edge (up) or standing on it"""
    for part, nets in parts:
        terminals.extend(place(target, part, x, edge - part["top"] if up else edge - part["bottom"], nets, up))
        x += part["width"] + 1.5


def switch_row(target, switches, x, edge):
    """tgates side by side; a strap on the same net as in the cell before is joined to it and gets no stub"""
    before = None
    for a, b, en, enb, supply in switches:
        nets = {"a": a, "b": b, "en": en, "enb": enb, "vdd": supply, "vss": "vss"}
        y = edge - TGATE["bottom"]
        for role, level in TGATE["straps"]:
            if before and before[1][role] == nets[role]:
                rect(target, "met1", before[0] + TGATE["width"], y + level - 0.15, x, y + level + 0.15)
            else:
                terminals.append({"net": nets[role], "x": (x + 0.3, x + TGATE["width"] - 0.3), "y": y + level, "up": False})
        target.insert(db.DCellInstArray(TGATE["cell"].cell_index(), db.DTrans(x, y)))
        before = (x, nets)
        x += TGATE["width"] + 1.5


PARTS = {part["cell"].name: part for part in OTA}
first = [(PARTS["ota_input_pair"], {}), (PARTS["ota_tail"], {})] + [(PARTS[name], nets) for name, group in CASCODES.items() for nets in group] \
    + [(PARTS["ota_cm_sinks"], {})]
second = [(PARTS["ota_top_sources"], {}), (PARTS["ota_fold_sinks"], {})]
row(top, first, 0.0, 0.0, True)
second_edge = -max(part["top"] - part["bottom"] for part, _ in first) - 2.0
row(top, second, 0.0, second_edge, True)
row(top, [(part, {}) for part in HOLD], 0.0, second_edge - max(part["top"] - part["bottom"] for part, _ in second) - 2.0, True)

ARRAY_X = 2.8
ARRAY_Y = 4.0
ends, well = array(upper, ARRAY_X, ARRAY_Y, MAIN, MAIN_LEGEND, MAIN_TRACKS)
terminals.extend(ends)

# switches of one phase side by side, so that they share straps
switches = sorted([one + ("vddd",) for one in SWITCHES] + [one + ("vdda",) for one in CMFB_SWITCHES], key=lambda one: (one[4], one[2], one[0]))
half = (len(switches) + 1) // 2
# the switches start past the ota cascodes and the cmfb sinks, whose narrow cells take most stub places there
start = well[2] + 33.6
height = TGATE["top"] - TGATE["bottom"]
switch_row(upper, switches[:half], start, 1.0)
switch_row(upper, switches[half:], start + (TGATE["width"] + 1.5) / 2, 1.0 + height + 2.0)

# the sense array keeps 4.5 um between its deep n-well and the switches' n-wells
sense_x = round((start + 2.6) / PITCH) * PITCH
sense_y = 1.0 + 2 * height + 2.0 + 8.0
ends, sense_well = array(upper, sense_x, sense_y, SENSE, SENSE_LEGEND, SENSE_TRACKS)
terminals.extend(ends)
row(upper, [(PARTS[name], {}) for name in ("cmfb_tail", "cmfb_pair", "cmfb_loads")], sense_well[2] + 7.0, sense_well[1], False)


# stubs on the shared grid: array tracks first, then narrow cells, which have the fewest places

taken = set()


def slot(terminal, parity):
    if isinstance(terminal["x"], float):
        return round((terminal["x"] - PITCH / 2) / PITCH)
    first, last = (round((edge - PITCH / 2) / PITCH) for edge in terminal["x"])
    for k in sorted(range(first, last + 1), key=lambda k: (k % 2 != parity, k)):
        if k not in taken and terminal["x"][0] <= k * PITCH + PITCH / 2 <= terminal["x"][1]:
            return k
    raise SystemExit(f"no free stub position for {terminal['net']} in {terminal['x']}")


for terminal in sorted(terminals, key=lambda one: 0 if isinstance(one["x"], float) else one["x"][1] - one["x"][0]):
    k = slot(terminal, terminal["up"])
    if k in taken:
        raise SystemExit(f"two stubs at x = {k * PITCH + PITCH / 2:.2f}")
    taken.add(k)
    terminal["column"] = k * PITCH + PITCH / 2


# bus channel: left-edge packing, one met3 track per net span; the summing nodes and the mass get tracks of
# their own with an empty one on either side, to keep switched nets off them

QUIET = ["mass", "sump", "sumn"]

spans = {}
for terminal in terminals:
    low, high = spans.get(terminal["net"], (1e9, -1e9))
    spans[terminal["net"]] = (min(low, terminal["column"] - 0.4), max(high, terminal["column"] + 0.4))
tracks, level = [], {}
for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
    if net in QUIET:
        continue
    for index, end in enumerate(tracks):
        if end + 0.6 < low:
            tracks[index] = high
            level[net] = index
            break
    else:
        tracks.append(high)
        level[net] = len(tracks) - 1
for net in QUIET:
    level[net] = len(tracks) + 1
    tracks += [None, spans[net][1]]
base = 1.2
lift = base + (len(tracks) + 1) * TRACK + 1.0
top.insert(db.DCellInstArray(upper.cell_index(), db.DTrans(0, lift)))

for net, (low, high) in spans.items():
    y = base + level[net] * TRACK
    rect(top, "met3", low, y - 0.2, high, y + 0.2)

for terminal in terminals:
    x, y = terminal["column"], base + level[terminal["net"]] * TRACK
    start = terminal["y"] + (0 if terminal["up"] else lift)
    rect(top, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    if terminal["up"]:
        rect(top, "met2", x - 0.16, start - 0.16, x + 0.16, y + 0.2)
    else:
        rect(top, "met2", x - 0.16, y - 0.2, x + 0.16, start + 0.16)
    if not isinstance(terminal["x"], float):
        rect(top, "via", x - 0.075, start - 0.075, x + 0.075, start + 0.075)

with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "integrator1.spice")) as schematic:
    PORTS = schematic.read().replace("\n+", " ").split("\n")[0].split()[2:]
for port in PORTS:
    low, _ = spans[port]
    top.shapes(layer["met3.label"]).insert(db.DText(port, db.DTrans(low + 0.2, base + level[port] * TRACK)))

layout.write(OUTPUT)
box = top.dbbox()
print(f"{OUTPUT}: {box.width():.1f} x {box.height():.1f} um, {len(tracks)} channel tracks, {len(terminals)} stubs")
