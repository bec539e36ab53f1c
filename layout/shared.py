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
