import os

import klayout.db as db

LAYERS = {"dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44),
          "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "met3.label": (70, 5), "via3": (70, 44), "met4": (71, 20)}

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

def device(name, parts, order=(), least=0.0):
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
    width = max(x + 0.3, 2 * PITCH * (len(above) + len(below)) + 0.6, least)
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
    return {"cell": cell, "straps": straps, "width": width, "bottom": straps[-1][1] - 0.15, "top": height + 0.5 + len(above) * STRAP,
            "fingers": heads}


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


def strip(kind, length, width, regions, gates, lvt=False):
    return {"kind": kind, "l": length, "w": width, "regions": regions, "gates": gates, "lvt": lvt}


def fingers(kind, length, width, regions, gate, lvt=False):
    return {"kind": kind, "l": length, "w": width, "regions": regions, "gates": [gate] * (len(regions) - 1), "lvt": lvt}


# poly resistors: res_high_po, w = 0.35, in horizontal segments with a contact head at either end. The marker
# (66/13) is as long as the schematic's l, since Magic reports the body between the terminals plus their 0.08 um
# reach into it

HEAD = 2.3


def resistor_body(cell, length, rows):
    """segments at (y, x) and their implants; returns the left edge of each head, two a segment, and the right end"""
    terminals = []
    for y, x in rows:
        rect(cell, "poly", x, y - 0.175, x + 2 * HEAD + length, y + 0.175)
        rect(cell, "polyres", x + HEAD, y - 0.175, x + HEAD + length, y + 0.175)
        for left in (x, x + HEAD + length):
            rect(cell, "licon", left + 0.2, y - 0.095, left + 2.2, y + 0.095)
            rect(cell, "li", left, y - 0.175, left + HEAD, y + 0.175)
            terminals.append((left, y))
    right = max(x for _, x in rows) + 2 * HEAD + length
    top = max(y for y, _ in rows)
    # the implants are at least 1.27 um tall (rpm.1a), which a single segment needs
    margin = max(0.375, (1.27 - top) / 2)
    for implant in ("rpm", "psdm"):
        rect(cell, implant, -0.05, -margin, right + 0.35, top + margin)
    rect(cell, "npc", 0.15, -0.275, right + 0.15, top + 0.275)
    return terminals, right


def stem(cell, x, low, high):
    rect(cell, "li", x - 0.175, low - 0.175, x + 0.175, high + 0.15)
    rect(cell, "mcon", x - 0.085, high - 0.085, x + 0.085, high + 0.085)


def straps_across(cell, straps, width):
    for net, y in straps:
        rect(cell, "met1", 0, y - 0.15, width, y + 0.15)


def resistor(name, length, ends):
    """one segment between two nets, each on a strap across the cell"""
    cell = layout.create_cell(name)
    terminals, right = resistor_body(cell, length, [(0.0, 0.3)])
    width = right + 0.3
    straps = [(ends[0], 1.0), (ends[1], 1.7)]
    straps_across(cell, straps, width)
    stem(cell, terminals[0][0] + 1.0, 0.0, 1.0)
    stem(cell, terminals[1][0] + 1.2, 0.0, 1.7)
    return {"cell": cell, "straps": straps, "width": width, "bottom": -0.5, "top": 2.1}


def resistor_chain(name, length, nets):
    """three equal segments in a serpentine, joined at the right and then at the left; the last is set 4 um to the
    right, so that its stem passes the ends of the others"""
    cell = layout.create_cell(name)
    first, rest, _, last = nets
    terminals, right = resistor_body(cell, length, [(2.0, 0.3), (1.0, 0.3), (0.0, 4.3)])
    width = right + 0.3
    straps = [(first, 3.0), (rest, 3.7), (last, 4.4)]
    straps_across(cell, straps, width)
    stem(cell, terminals[0][0] + 1.0, 2.0, 3.0)
    stem(cell, terminals[1][0] + 1.2, 1.0, 3.7)
    stem(cell, terminals[5][0] + 1.2, 0.0, 4.4)
    x = terminals[2][0] + 0.45
    rect(cell, "li", x - 0.175, -0.175, x + 0.175, 1.175)
    rect(cell, "li", x - 0.175, -0.175, terminals[4][0] + HEAD, 0.175)
    return {"cell": cell, "straps": straps, "width": width, "bottom": -0.5, "top": 4.8}


TGATE = device("tgate", [
    {"kind": "ptap", "net": "vss", "w": 1.0},
    fingers("n", 0.15, 1.0, ["a", "b"], "en", lvt=True),
    fingers("n", 0.15, 0.5, ["b", "b"], "enb", lvt=True),
    fingers("p", 0.35, 4.0, ["b", "b"], "en", lvt=True),
    fingers("p", 0.35, 8.0, ["b", "a"], "enb", lvt=True),
    {"kind": "ntap", "net": "vdd", "w": 8.0}])

NTAP = {"kind": "ntap", "net": "vdda"}
PTAP = {"kind": "ptap", "net": "vss"}


# gate-capacitor unit in its own p-well island

COLUMN = 9.8
ROW = 8.8


def capacitor_unit(name, symmetric=False):
    """a unit with its tap at the left, or, for the dummies on the axis, one on each side"""
    cell = layout.create_cell(name)
    bottom, edge = 0.8, 0.8 + UNIT
    left = (COLUMN - 2 * 0.36 - UNIT) / 2 if symmetric else 1.41
    right = left + 2 * 0.36 + UNIT
    taps = [left - 0.4 - TAP, right + 0.4] if symmetric else [0.6]
    for x in taps:
        rect(cell, "tap", x, bottom, x + TAP, edge)
        rect(cell, "psdm", x - 0.125, bottom - 0.125, x + TAP + 0.125, edge + 0.125)
    rect(cell, "diff", left, bottom, right, edge)
    rect(cell, "nsdm", left - 0.125, bottom - 0.125, right + 0.125, edge + 0.125)
    rect(cell, "poly", left + 0.36, bottom - 0.15, right - 0.36, edge + 0.44)
    rect(cell, "lvtn", left - 0.18, bottom - 0.33, right + 0.18, edge + 0.62)
    for x in [tap + TAP / 2 for tap in taps] + [left + 0.18, right - 0.18]:
        contacts(cell, "licon", x - 0.085, bottom, x + 0.085, edge - 0.2, 0.17, 0.17, 0.12)
        rect(cell, "li", x - 0.165, bottom + 0.04, x + 0.165, edge - 0.2)
        rect(cell, "mcon", x - 0.085, 0.965, x + 0.085, 1.135)
    rect(cell, "met1", 0.1, 0.9, COLUMN - 0.1, 1.2)
    contacts(cell, "licon", left + 0.56, edge + 0.19, right - 0.56, edge + 0.36, 0.17, 0.17, 0.0)
    rect(cell, "npc", left + 0.46, edge + 0.09, right - 0.46, edge + 0.46)
    rect(cell, "li", left + 0.46, edge + 0.11, right - 0.46, edge + 0.44)
    contacts(cell, "mcon", left + 0.56, edge + 0.19, right - 0.56, edge + 0.36, 0.17, 0.6, 0.0)
    rect(cell, "met1", 0.1, edge + 0.125, COLUMN - 0.1, edge + 0.425)
    island = (taps[0] - 0.2, 0.4, taps[-1] + TAP + 0.2 if symmetric else right + 0.5, edge + 0.5)
    return cell, island, 1.05, edge + 0.275


# the heights of the channel and gate straps, where the column tracks take their vias
UNIT_CELL, ISLAND, CHANNEL_Y, GATE_Y = capacitor_unit("gatecap_unit")
AXIS_UNIT, AXIS_ISLAND, _, _ = capacitor_unit("gatecap_axis", symmetric=True)


def well_ties(target, well, axis):
    """n-well ties along the deep n-well's sides, since Magic looks for a tap near every part of the well; a
    half array has no tie on its axis side, where its bottom and top ties meet their mirror images"""
    left, bottom, right, upper_edge = well[0] + 0.8, well[1] + 0.8, well[2] - (0 if axis else 0.8), well[3] - 0.8
    rows = [(left, bottom, right, bottom + TAP), (left, upper_edge - TAP, right, upper_edge)]
    sides = [(left, bottom + TAP + 0.4, left + TAP, upper_edge - TAP - 0.4)]
    if not axis:
        sides.append((right - TAP, bottom + TAP + 0.4, right, upper_edge - TAP - 0.4))
    for x1, y1, x2, y2 in rows + sides:
        rect(target, "tap", x1, y1, x2, y2)
        inner = x2 - 0.2 if axis and x2 == right else x2
        contacts(target, "licon", x1, y1, inner, y2, 0.17, 0.17, 0.12)
        rect(target, "li", x1 + 0.04, y1 + 0.04, x2 - (0 if inner != x2 else 0.04), y2 - 0.04)
        contacts(target, "mcon", x1 + 0.04, y1 + 0.04, inner - 0.04, y2 - 0.04, 0.17, 0.6, 0.05)
    merged(target, "nsdm", [(x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125) for x1, y1, x2, y2 in rows + sides], 0.4)
    for x1, y1, x2, y2 in rows:
        rect(target, "met1", x1, y1, x2, y2)
    for x1, y1, x2, y2 in sides:
        rect(target, "met1", x1, y1 - 0.5, x2, y2 + 0.5)
    return rows[0]


def array(target, x0, y0, rows, legend, tracks, axis_holes=None):
    """rows of legend letters, each a unit whose (gate, channel) nets the legend gives; every column carries one
    met2 track per net it needs, in the order of tracks. With axis_holes the array is the left half of a mirrored
    one, whose last column meets the axis column at -COLUMN / 2. Returns the track ends at the array's foot"""
    count = len(rows)
    islands = list(axis_holes or [])
    for r, line in enumerate(rows):
        for c, letter in enumerate(line):
            x, y = x0 + c * COLUMN, y0 + (count - 1 - r) * ROW
            target.insert(db.DCellInstArray(UNIT_CELL.cell_index(), db.DTrans(x, y)))
            islands.append((x + ISLAND[0], y + ISLAND[1], x + ISLAND[2], y + ISLAND[3]))
            gate, channel = legend[letter]
            for net, level in ((gate, GATE_Y), (channel, CHANNEL_Y)):
                middle = x + 0.35 + tracks.index(net) * PITCH
                rect(target, "via", middle - 0.075, y + level - 0.075, middle + 0.075, y + level + 0.075)
    width, height = len(rows[0]) * COLUMN, count * ROW
    well = (x0 - 2.5, y0 - 2.5, 0.0 if axis_holes is not None else x0 + width + 1.9, y0 + height + 1.9)
    rect(target, "dnwell", *well)
    ring = db.Region(db.Box(db.DBox(well[0] - 0.4, well[1] - 0.4, well[2] + (0 if axis_holes is not None else 0.4),
                                    well[3] + 0.4).to_itype(layout.dbu)))
    holes = db.Region([db.Box(db.DBox(*one).to_itype(layout.dbu)) for one in islands])
    target.shapes(layer["nwell"]).insert((ring - holes).decompose_trapezoids_to_region())
    tie = well_ties(target, well, axis_holes is not None)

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



def write(top, path):
    """the top cell and what it places, without the shared cells that this block does not use"""
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(path, options)


# amplifier halves; fingers as wide as the schematic's, since the models are binned by width. Body taps between
# strips keep every diffusion within the 15 um latch-up distance

def ota_parts(pattern="AABB AABB AABB ABB"):
    """one half of each matched pair of ota_core, and its tail split in two mirrored halves. A half holds an odd
    number of input fingers of each device, so the centroids of the pair depend on where the half stands: each
    block picks the pattern that brings them together"""
    return {
        "input_pair": device("ota_input_pair", interdigitated("p", 1.5, 20, "tail", ("foldn", "foldp"), ("sump", "sumn"), pattern, "tail"),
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
        "tail": device("ota_tail", [NTAP | {"w": 24}, fingers("p", 3, 24, ["vdda", "tail"] * 2 + ["vdda"], "vbp"), NTAP | {"w": 24}]),
    }


def cmfb_parts(middle):
    """cmfb_core's tail and pair split in two mirrored halves; its loads stand on the axis, their straps across the
    middle column of the hanging rows, 2 middle wide"""
    return {
        "tail": device("cmfb_tail", [NTAP | {"w": 24}, fingers("p", 3, 24, ["vdda", "cmt"], "vbp"), NTAP | {"w": 24}]),
        # one finger of each device a half, on a shared source
        "pair": device("cmfb_pair", [NTAP | {"w": 10}, {"kind": "p", "l": 1, "w": 10, "regions": ["dsense", "cmt", "cmctl"],
                                                        "gates": ["sense", "vcmi"], "lvt": True}, NTAP | {"w": 10}], least=16.0),
        "loads": device("cmfb_loads", [PTAP | {"w": 14}, {"kind": "n", "l": 3.5, "w": 14, "regions": ["dsense", "vss", "cmctl"],
                                                         "gates": ["dsense", "cmctl"], "lvt": True}, PTAP | {"w": 14}], least=2 * middle),
    }


# the cmfb's sense array, split in two: the left half holds its outp and crgp units, the right half their partners
SENSE = ["DRPD"]
SENSE_LEGEND = {"P": ("outp", "sense"), "R": ("crgp", "crcp"), "D": ("vss", "vss")}
SENSE_TRACKS = ["crgp", "outp", "crcp", "sense", "vss"]

# cmfb switches of the left half, on vdda
CMFB_SWITCHES = [("vcmo", "crgp", "cm1", "cm1_b", "vdda"), ("vcmi", "crcp", "cm1", "cm1_b", "vdda"), ("outp", "crgp", "cm2", "cm2_b", "vdda"),
                 ("sense", "crcp", "cm2", "cm2_b", "vdda")]


def moments(rows, mirror_letter):
    """first moment of each letter about the axis, in columns, counting the whole mirrored array"""
    total = {}
    for line in rows:
        for c, letter in enumerate(line):
            distance = len(line) - c
            total[letter] = total.get(letter, 0) + distance
            total[mirror_letter[letter]] = total.get(mirror_letter[letter], 0) - distance
    return total


# placement of the left half and the axis parts; every strap becomes a terminal that wants a stub to the channel

ORIGINS = {}


def place(target, part, x, y, nets, up, terminals):
    target.insert(db.DCellInstArray(part["cell"].cell_index(), db.DTrans(x, y)))
    ORIGINS[part["cell"].name] = x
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


def hanging_rows(top, half, rows, start, left_terminals, axis_terminals):
    """rows below the channel: left parts from the inner edge that start(axis part) gives outwards, the axis part of
    each row centred on the axis; returns the top edge and the outer end of each row"""
    edge, row_edges, inner = 0.0, [], []
    for left_parts, axis_part in rows:
        x = start(axis_part)
        if axis_part:
            place(top, axis_part, -axis_part["width"] / 2, edge - axis_part["top"], {}, True, axis_terminals)
        for part, nets in left_parts:
            x -= part["width"]
            place(half, part, x, edge - part["top"], nets, True, left_terminals)
            x -= 1.5
        row_edges.append(edge)
        inner.append(x)
        edge -= max([height(part) for part, _ in left_parts] + ([height(axis_part)] if axis_part else [])) + 2.0
    return edge, row_edges, inner


def fold_quad(half, sink, row_edges, inner, terminals):
    """one fold sink of each side a half in rows 2 and 3 at one x, so that with the mirror image the four make a
    cross-coupled quad"""
    x = min(inner[1], inner[2]) - sink["width"]
    for index, net in ((1, "foldp"), (2, "foldn")):
        place(half, sink, x, row_edges[index] - sink["top"], {"fold": net}, True, terminals)


def switch_rows(target, switches, right, terminals):
    """the switches sorted by supply and phase, so that one phase's stand side by side and share straps, in two rows
    whose right ends stand at right"""
    switches = sorted(switches, key=lambda one: (one[4], one[2], one[0]))
    middle = (len(switches) + 1) // 2
    pitch = TGATE["width"] + 1.5
    for group, end, y in ((switches[:middle], right, 1.0), (switches[middle:], right - pitch / 2, 3.0 + height(TGATE))):
        switch_row(target, group, end - len(group) * pitch + 1.5, y - TGATE["bottom"], False, terminals)


def axis_column(target, y0, count, terminals):
    """dummies on the axis, tied to vss through a track on either side of it"""
    for r in range(count):
        y = y0 + r * ROW
        target.insert(db.DCellInstArray(AXIS_UNIT.cell_index(), db.DTrans(-COLUMN / 2, y)))
        for middle in (-PITCH / 2, PITCH / 2):
            for level in (GATE_Y, CHANNEL_Y):
                rect(target, "via", middle - 0.075, y + level - 0.075, middle + 0.075, y + level + 0.075)
    for middle in (-PITCH / 2, PITCH / 2):
        terminals.append({"net": "vss", "x": middle, "y": y0 + (count - 1) * ROW + GATE_Y + 0.16, "up": False, "upper": True})
    return [(-COLUMN / 2 + AXIS_ISLAND[0], y0 + r * ROW + AXIS_ISLAND[1], -COLUMN / 2 + AXIS_ISLAND[2], y0 + r * ROW + AXIS_ISLAND[3])
            for r in range(count)]


def main_array(upper_half, upper_axis, y0, rows, legend, tracks, left_terminals, axis_terminals):
    """the left half's main array against the axis, above the axis column of dummies; returns its deep n-well"""
    holes = axis_column(upper_axis, y0, len(rows), axis_terminals)
    ends, well = array(upper_half, -COLUMN / 2 - len(rows[0]) * COLUMN, y0, rows, legend, tracks, holes)
    left_terminals.extend(one | {"upper": True} for one in ends)
    return well


def schematic_ports(cell_name):
    with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", f"{cell_name}.spice")) as schematic:
        return schematic.read().replace("\n+", " ").split("\n")[0].split()[2:]


# mirror image: the right half is the left half reflected about x = 0, with every net of a differential pair
# exchanged for its partner; nets that are not listed map to themselves

def mirror(top, half, upper_half, upper_axis, left_terminals, axis_terminals, pairs, clocks, quiet, first_crossings, zone, middle):
    """stubs, channel, crossings and ports of a block whose left half and axis parts are placed; the half's upper
    region and the axis column are lifted above the channel. Returns the counts that the script prints"""
    partners = {a: b for a, b in pairs} | {b: a for a, b in pairs}

    def partner(net):
        return partners.get(net, net)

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
    order = sorted(crossing, key=lambda net: first_crossings.index(net) if net in first_crossings else len(first_crossings))
    for index, net in enumerate(order):
        x = (index + 1) // 2 * 2.8 * (1 if index % 2 else -1) - 0.4
        k = round((x - PITCH / 2) / PITCH)
        while k in fixed:
            k += 1
        crossings[net] = k * PITCH + PITCH / 2
        taken.add(k)
    if crossings and max(abs(x) for x in crossings.values()) + 1.2 > zone:
        raise SystemExit(f"{len(crossings)} crossings do not fit the zone of {2 * zone:.1f} um")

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
            terminal["x"] = (max(terminal["x"][0], -middle), min(terminal["x"][1], middle))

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
        if partner(terminal["net"]) != terminal["net"] and terminal["column"] > -zone:
            raise SystemExit(f"{terminal['net']} has a stub inside the crossing zone")
    for terminal in axis_terminals:
        if partner(terminal["net"]) != terminal["net"]:
            raise SystemExit(f"{terminal['net']} of an axis part is one of a pair")

    # bus channel of the left half: left-edge packing, one met3 track per net span. Nets that meet their mirror
    # image run to the axis: those that map to themselves join it there, and each pair whose two nets both lie on
    # the left half crosses over inside the zone about the axis. The quiet nets get tracks of their own with an
    # empty one on either side, to keep switched nets off them
    spans = {}
    for terminal in left_terminals + axis_terminals:
        low, high = spans.get(terminal["net"], (1e9, -1e9))
        column = -abs(terminal["column"])
        spans[terminal["net"]] = (min(low, column - 0.4), max(high, column + 0.4))
    for net, (low, high) in spans.items():
        if partner(net) == net or partner(net) in nets:
            spans[net] = (low, 0.0)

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
    pack([net for net in spans if net in clocks], tracks)
    tracks.append(None)
    pack([net for net in spans if net not in clocks and net not in quiet], tracks)
    for net in quiet:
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
        end = -zone if net in crossing or partner(net) in crossing else high
        rect(half, "met3", low, y - 0.2, end, y + 0.2)

    # crossings: one net leaves its track for its partner's on met2, and the partner passes over it on met4
    for net, x in crossings.items():
        other = partner(net)
        mine, theirs = track_y(net), track_y(other)
        rect(top, "met3", -zone, mine - 0.2, x + 0.2, mine + 0.2)
        rect(top, "met3", x - 0.2, theirs - 0.2, zone, theirs + 0.2)
        rect(top, "met2", x - 0.16, min(mine, theirs) - 0.2, x + 0.16, max(mine, theirs) + 0.2)
        for y in (mine, theirs):
            rect(top, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        rect(top, "met3", -zone, theirs - 0.2, x - 0.6, theirs + 0.2)
        rect(top, "met3", x + 0.6, mine - 0.2, zone, mine + 0.2)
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
    for port in schematic_ports(top.name):
        if port in spans:
            x, y = spans[port][0] + 0.2, track_y(port)
        else:
            x, y = -spans[partner(port)][0] - 0.2, track_y(partner(port))
        top.shapes(layer["met3.label"]).insert(db.DText(port, db.DTrans(x, y)))
    return {"tracks": len(tracks), "crossings": len(crossings), "lift": lift}


def centroid_offset(part, net, partner_net):
    """distance between the centroids of the two devices of a split gate pair over both halves: a finger of the
    left half at x has its mirror image, on the partner's gate, at -x"""
    origin = ORIGINS[part["cell"].name]
    left = {gate: [origin + middle for other, middle in part["fingers"] if other == gate] for gate in (net, partner_net)}
    mine = left[net] + [-x for x in left[partner_net]]
    theirs = left[partner_net] + [-x for x in left[net]]
    return abs(sum(mine) / len(mine) - sum(theirs) / len(theirs))


# stub places on the shared grid: place k stands at slot_x(k), and occupied maps a place to the spans of the stubs
# there, which keep 0.5 um apart

def slot_x(k):
    return k * PITCH + PITCH / 2


def slots(x1, x2):
    first, last = round((x1 + 0.3 - PITCH / 2) / PITCH), round((x2 - 0.3 - PITCH / 2) / PITCH)
    return [k for k in range(first, last + 1) if x1 + 0.3 <= slot_x(k) <= x2 - 0.3]


def free(occupied, k, low, high):
    return all(high + 0.5 < other_low or low - 0.5 > other_high for other_low, other_high in occupied.get(k, []))
