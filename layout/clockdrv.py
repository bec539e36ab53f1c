import os
import sys

import klayout.db as db

from shared import PITCH, TRACK, device, layer, layout, rect, strip, write

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/clockdrv.gds"

# channel length of the delay cell's two stages, as in cells/clockdrv.spice
DELAY_LENGTH = 2.0

top = layout.create_cell("clockdrv")


# leaf cells, one strip of an nmos and a pmos between a body tap at either end. Every leaf has a p-tap 1 um tall
# and its supply straps first, so that vss and vdd lie at one height in every leaf and run through a row as rails;
# the n-tap is as tall as the pmos, since a taller one would stand out of the n-well as a strip under 0.84 um wide

ORDER = ["vss", "vdd", "y", "n1", "mid", "b", "a"]
PTAP = {"kind": "ptap", "net": "vss"}
NTAP = {"kind": "ntap", "net": "vdd"}


def leaf(name, nmos, pmos):
    return device(name, [PTAP, nmos, pmos, NTAP | {"w": pmos["w"]}], ORDER)


def inverter(name, wn, wp):
    return leaf(name, strip("n", 0.15, wn, ["vss", "y"], ["a"]), strip("p", 0.15, wp, ["y", "vdd"], ["a"]))


INV = inverter("clockdrv_inv", 0.5, 1.0)
INVMID = inverter("clockdrv_invmid", 0.5, 1.0)
INVOUT = inverter("clockdrv_invout", 0.42, 0.84)
# series stack y-mid-vss, pull-ups on a shared source
NAND = leaf("clockdrv_nand", strip("n", 0.15, 1.0, ["y", "mid", "vss"], ["a", "b"]), strip("p", 0.15, 1.0, ["y", "vdd", "y"], ["a", "b"]))
# two stages on a shared source, a to n1 and n1 to y
DELAY = leaf("clockdrv_delay", strip("n", DELAY_LENGTH, 0.42, ["n1", "vss", "y"], ["a", "n1"]),
             strip("p", DELAY_LENGTH, 0.84, ["n1", "vdd", "y"], ["a", "n1"]))

LEAVES = [INV, INVMID, INVOUT, NAND, DELAY]
RAILS = {net: level for net, level in INV["straps"] if net in ("vss", "vdd")}
for one in LEAVES:
    if any(level != RAILS[net] for net, level in one["straps"] if net in RAILS):
        raise SystemExit(f"{one['cell'].name} has its supply straps at other heights")

# parts stand GAP apart on one baseline; the channel's first track lies below the lowest gate strap of any leaf
GAP = 1.5
CHANNEL = min(one["bottom"] for one in LEAVES) - 0.6


def track_y(level):
    return CHANNEL - 0.2 - level * TRACK


def row(x0, parts, left=(), right=(), equal=(), left_x=None):
    """parts side by side from x0 on one baseline, each a leaf ("leaf", cell, nets) or a row cell ("cell", block,
    nets), a row cell last. Every net of a leaf that nets names gets one met2 stub from its strap down to its met3
    track in the channel below, inputs at the leaf's left and outputs at its right; a row cell's ports meet the
    tracks of the same level at its edges. The nets in left reach left_x (default x0), those in right the row's
    right end, and those of equal get tracks of one length. Returns the block: what it draws with its baseline at
    y = 0, its ports with their levels and sides, and its extent"""
    x, spans, pinned, passed, stubs, spots = x0, {}, {}, {}, [], []
    shapes, instances = [], []
    for index, (kind, part, nets) in enumerate(parts):
        instances.append((part["cell"], x))
        if kind == "cell":
            if index != len(parts) - 1:
                raise SystemExit("a row cell stands last in its row")
            for port, (level, side) in part["ports"].items():
                pinned[nets[port]] = level
                if side == "left":
                    spans.setdefault(nets[port], []).append(x + 0.4)
                else:
                    passed[nets[port]] = level
        else:
            places = [x + 0.35 + i * PITCH for i in range(int((part["width"] - 0.65) / PITCH) + 1)]
            inputs = [net for net, level in part["straps"] if level < 0 and net in nets]
            outputs = [net for net, level in part["straps"] if level > 0 and net in nets and net not in RAILS]
            chosen = dict(zip(inputs, places)) | dict(zip(reversed(outputs), reversed(places)))
            # a net inside the leaf with a strap above and one below (the delay cell's n1) is joined by a met2
            # jumper in the middle of the leaf
            inner = [net for net, _ in part["straps"] if net not in nets and net not in RAILS]
            for net in {net for net in inner if inner.count(net) > 1}:
                jumper_x = places[len(places) // 2]
                levels = [level for other, level in part["straps"] if other == net]
                shapes.append(("met2", jumper_x - 0.16, min(levels) - 0.16, jumper_x + 0.16, max(levels) + 0.16))
                for level in levels:
                    shapes.append(("via", jumper_x - 0.075, level - 0.075, jumper_x + 0.075, level + 0.075))
                chosen[net + " jumper"] = jumper_x
            if len(set(chosen.values())) != len(chosen):
                raise SystemExit(f"too few stub places in {part['cell'].name}")
            for net, level in part["straps"]:
                if net in chosen:
                    spans.setdefault(nets[net], []).append(chosen[net])
                    stubs.append((nets[net], chosen[net], level))
        spots.append((x, x + part["width"]))
        x += part["width"] + GAP

    # supply rails through the row
    for (_, first_end), (second_start, _) in zip(spots, spots[1:]):
        for level in RAILS.values():
            shapes.append(("met1", first_end - 0.1, level - 0.15, second_start + 0.1, level + 0.15))

    # tracks: the row cell's ports on their levels first, then left-edge packing with 0.6 um between ends
    extent = {}
    for net, xs in spans.items():
        extent[net] = [(x0 if left_x is None else left_x) if net in left else min(xs) - 0.4, x - GAP if net in right else max(xs) + 0.4]
    for net in equal:
        extent[net][0] = min(extent[other][0] for other in equal)
    used, level_of = {}, {}

    def fits(level, low, high):
        return all(high + 0.6 < other_low or low - 0.6 > other_high for other_low, other_high in used.get(level, []))

    for net in sorted(extent, key=lambda net: (net not in pinned, extent[net][0])):
        low, high = extent[net]
        level = pinned[net] if net in pinned else next(level for level in range(100) if fits(level, low, high))
        if not fits(level, low, high):
            raise SystemExit(f"the track of {net} meets another on level {level}")
        used.setdefault(level, []).append((low, high))
        level_of[net] = level
        shapes.append(("met3", low, track_y(level) - 0.2, high, track_y(level) + 0.2))

    for net, stub_x, strap_y in stubs:
        y = track_y(level_of[net])
        shapes.append(("met2", stub_x - 0.16, y - 0.2, stub_x + 0.16, strap_y + 0.16))
        shapes.append(("via", stub_x - 0.075, strap_y - 0.075, stub_x + 0.075, strap_y + 0.075))
        shapes.append(("via2", stub_x - 0.1, y - 0.1, stub_x + 0.1, y + 0.1))

    ports = ({net: (level_of[net], "left") for net in left} | {net: (level_of[net], "right") for net in right}
             | {net: (level, "right") for net, level in passed.items()})
    levels = max(list(level_of.values()) + list(passed.values()))
    for kind, part, _ in parts:
        if kind == "cell":
            levels = max([levels] + [level for level, _ in part["ports"].values()] + [part["levels"] - 1])
    return {"shapes": shapes, "instances": instances, "ports": ports, "width": x - GAP - x0, "levels": levels + 1,
            "top": max(part["top"] for _, part, _ in parts), "bottom": track_y(levels) - 0.2}


def draw(target, block, y0):
    for part, x in block["instances"]:
        target.insert(db.DCellInstArray(part.cell_index(), db.DTrans(x, y0)))
    for name, x1, y1, x2, y2 in block["shapes"]:
        rect(target, name, x1, y0 + y1, x2, y0 + y2)


def cell(name, parts, left, right=(), equal=()):
    """a row cell of its own, drawn once and placed wherever its row comes"""
    block = row(0.0, parts, left, right, equal)
    block["cell"] = layout.create_cell(name)
    draw(block["cell"], block, 0.0)
    return block


# en from one stage and en_b from two; both drivers are one cell, and both tracks run from the en driver's stub
# to the cell's right edge, so that the two edges of a pair see the same drivers and the same wire
PAIR = cell("clockdrv_pair", [("leaf", INVOUT, {"a": "enl", "y": "en"}), ("leaf", INVMID, {"a": "enl", "y": "mid"}),
                              ("leaf", INVOUT, {"a": "mid", "y": "enb"})], ["enl"], ["en", "enb"], ("en", "enb"))
PAIR_PORTS = {"enl": "enl", "en": "en", "enb": "enb"}

FRONT = [("leaf", INV, {"a": "in", "y": "inb"}), ("leaf", INV, {"a": "inb", "y": "a"})]
CLK_EARLY = cell("clk_early", FRONT + [("leaf", DELAY, {"a": "a", "y": "ad"}), ("leaf", NAND, {"a": "a", "b": "ad", "y": "enl"}),
                                       ("cell", PAIR, PAIR_PORTS)], ["in"])
CLK_LATE = cell("clk_late", FRONT + [("leaf", DELAY, {"a": "a", "y": "a1"}), ("leaf", DELAY, {"a": "a1", "y": "a2"}),
                                     ("leaf", NAND, {"a": "a1", "b": "a2", "y": "enl"}), ("cell", PAIR, PAIR_PORTS)], ["in"])


# the block: one row a driver, stacked upwards. Rows that share an input stand next to each other, and a met2
# jog at the left joins their input tracks. The loose inverters of the schematic stand at the left of the chain
# that they feed; the electrode phases are a pair cell behind their input inverter, the same devices as xs1,
# xs1mid and xs1b

def chain(kind, phase, en, enb):
    return [("cell", kind, {"in": phase, "en": en, "enb": enb})]


def inverted(kind, phase, inner, en, enb):
    return [("leaf", INV, {"a": phase, "y": inner}), ("cell", kind, {"in": inner, "en": en, "enb": enb})]


ROWS = [
    (chain(CLK_EARLY, "mass_cm", "mcm", "mcm_b"), "mass_cm"),
    (chain(CLK_EARLY, "mass_p", "mp", "mp_b"), "mass_p"),
    (chain(CLK_EARLY, "mass_n", "mn", "mn_b"), "mass_n"),
    (chain(CLK_EARLY, "ref1_int", "r1i", "r1i_b"), "ref1_int"),
    (chain(CLK_EARLY, "ref1_cm", "r1c", "r1c_b"), "ref1_cm"),
    (chain(CLK_EARLY, "ref2_int", "r2i", "r2i_b"), "ref2_int"),
    (chain(CLK_EARLY, "ref2_cm", "r2c", "r2c_b"), "ref2_cm"),
    (chain(CLK_EARLY, "int_rst", "rst", "rst_b"), "int_rst"),
    (chain(CLK_EARLY, "ao_s", "aosc", "aosc_b"), "ao_s"),
    (chain(CLK_LATE, "ao_s", "aosg", "aosg_b"), "ao_s"),
    (chain(CLK_EARLY, "ao_t", "aotc", "aotc_b"), "ao_t"),
    (chain(CLK_LATE, "ao_t", "aotg", "aotg_b"), "ao_t"),
    (chain(CLK_EARLY, "cm_ph", "cm1", "cm1_b"), "cm_ph"),
    (inverted(CLK_EARLY, "cm_ph", "cm_ph_b", "cm2", "cm2_b"), "cm_ph"),
    (chain(CLK_LATE, "dac1", "d1h", "d1h_b"), "dac1"),
    (inverted(CLK_LATE, "dac1", "dac1_b", "d1l", "d1l_b"), "dac1"),
    (chain(CLK_LATE, "dac2", "d2h", "d2h_b"), "dac2"),
    (inverted(CLK_LATE, "dac2", "dac2_b", "d2l", "d2l_b"), "dac2"),
    ([("leaf", INV, {"a": "comp_clk", "y": "cclk_b"}), ("leaf", INVOUT, {"a": "cclk_b", "y": "cclk"})], "comp_clk"),
    ([("leaf", INV, {"a": "elec", "y": "elec_b"}), ("cell", PAIR, {"enl": "elec_b", "en": "s1", "enb": "s1b"})], "elec"),
]

# the input jogs stand at BUS, left of every row; rows follow each other upwards, each one's channel above the
# last one's straps
BUS = -1.0
with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "clockdrv.spice")) as schematic:
    PORTS = next(line for line in schematic.read().replace("\n+", " ").split("\n") if line.startswith(".subckt clockdrv ")).split()[2:]
labels, jogs, rails = {}, {}, []
y = 0.0
for parts, phase in ROWS:
    shared = sum(phase == other for _, other in ROWS) > 1
    outputs = [net for kind, _, nets in parts if kind == "leaf" for net in nets.values() if net in PORTS and net != phase]
    block = row(0.0, parts, [phase], outputs, left_x=BUS - 0.4 if shared else None)
    y0 = y - block["bottom"]
    draw(top, block, y0)
    for net, (level, side) in block["ports"].items():
        if side == "left":
            labels[net] = ((BUS if shared else 0.2), y0 + track_y(level))
            if shared:
                jogs.setdefault(net, []).append(y0 + track_y(level))
        else:
            labels[net] = (block["width"] - 0.2, y0 + track_y(level))
    rails.append(y0)
    y = y0 + block["top"] + 0.6

# input jogs
for net, ys in jogs.items():
    rect(top, "met2", BUS - 0.16, min(ys) - 0.2, BUS + 0.16, max(ys) + 0.2)
    for one in ys:
        rect(top, "via2", BUS - 0.1, one - 0.1, BUS + 0.1, one + 0.1)

# supply spines at the left, where every row starts, left of the input jogs; each rail reaches its own spine on
# met1, and a met3 pad at the top of each spine carries its label
SPINES = {"vdd": BUS - 2.0, "vss": BUS - 3.8}
NAMES = {"vdd": "vddd", "vss": "vss"}
for net, spine in SPINES.items():
    rect(top, "met2", spine, 0.0, spine + 1.2, y)
    for y0 in rails:
        level = y0 + RAILS[net]
        rect(top, "met1", spine, level - 0.15, 0.1, level + 0.15)
        for i in range(3):
            rect(top, "via", spine + 0.15 + i * 0.35, level - 0.075, spine + 0.3 + i * 0.35, level + 0.075)
    rect(top, "met3", spine, y - 1.2, spine + 1.2, y)
    for i in range(2):
        for j in range(2):
            rect(top, "via2", spine + 0.2 + i * 0.6, y - 1.0 + j * 0.6, spine + 0.4 + i * 0.6, y - 0.8 + j * 0.6)
    labels[NAMES[net]] = (spine + 0.6, y - 0.6)

for port in PORTS:
    if port not in labels:
        raise SystemExit(f"port {port} has no track")
    x, y = labels[port]
    top.shapes(layer["met3.label"]).insert(db.DText(port, db.DTrans(x, y)))

write(top, OUTPUT)
box = top.dbbox()
print(f"{OUTPUT}: {box.width():.2f} x {box.height():.2f} um, {len(ROWS)} rows, "
      f"clk_early {CLK_EARLY['width']:.1f} um and clk_late {CLK_LATE['width']:.1f} um long")
