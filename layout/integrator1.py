import sys

from shared import (CMFB_SWITCHES, COLUMN, NTAP, PITCH, PTAP, SENSE, SENSE_LEGEND, SENSE_TRACKS, TGATE, array,
                    centroid_offset, cmfb_parts, device, fingers, fold_quad, hanging_rows, height, layout, main_array,
                    mirror, moments, ota_parts, place, rect, resistor_chain, switch_row, switch_rows, write)

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/integrator1.gds"

top = layout.create_cell("integrator1")

# differential pairs, exchanged in the mirrored half
PAIRS = [("sump", "sumn"), ("outp", "outn"), ("aogp", "aogn"), ("aocp", "aocn"), ("refgp", "refgn"), ("refcp", "refcn"),
         ("foldp", "foldn"), ("topp", "topn"), ("crgp", "crgn"), ("crcp", "crcn"), ("aop", "aon"), ("mp", "mn"), ("mp_b", "mn_b"),
         ("d1h", "d1l"), ("d1h_b", "d1l_b")]

# half widths of the zone about the axis where pairs cross in the channel, and of the middle column of the
# hanging rows, which holds the parts that stand on the axis
ZONE = 14.0
MIDDLE = 24.0

# amplifier and cmfb devices of the left half, and the hold's own; self-mapped devices are split into two
# mirrored halves, and only the ones that cannot be split stand on the axis
OTA = ota_parts()
CMFB = cmfb_parts(MIDDLE)
HALF_SHARED = {
    "hold_tail": device("hold_tail", [NTAP | {"w": 24}, fingers("p", 3, 24, ["vdda", "htail", "vdda"], "vbp"), NTAP | {"w": 24}]),
    "hold_mirror": device("hold_mirror", [PTAP | {"w": 8}, fingers("n", 2, 8, ["vss", "hmirror"], "hmirror", lvt=True), PTAP | {"w": 8},
                                          fingers("n", 2, 8, ["vss", "hfold", "vss"], "hmirror", lvt=True), PTAP | {"w": 8}]),
    "hold_source": device("hold_source", [NTAP | {"w": 20}, fingers("p", 6, 20, ["vdda", "drive", "vdda"], "zero", lvt=True), NTAP | {"w": 20}]),
}
# their straps span the middle column of the hanging rows, where their stubs find room on the grid
AXIS_PARTS = {
    "hold_cascode": device("hold_cascode", [PTAP | {"w": 10}, fingers("n", 1, 10, ["hfold", "drive"], "vbnc"), PTAP | {"w": 10}], least=2 * MIDDLE),
    "hold_store": device("hold_store", [PTAP | {"w": 10}, fingers("n", 10, 10, ["vss", "vss"], "zero", lvt=True), PTAP | {"w": 10}], least=2 * MIDDLE),
}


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

# switches of the left half, one of each mirrored pair, chosen so that each clock of a pair (mp and mn, d1h and
# d1l) serves one half only; integrator1's on vddd, the cmfb's on vdda
HALF_SWITCHES = [
    ("sump", "mass", "mp", "mp_b", "vddd"), ("sump", "refcp", "r1i", "r1i_b", "vddd"), ("vcmi", "refcp", "r1c", "r1c_b", "vddd"),
    ("vcmo", "refgp", "d1h", "d1h_b", "vddd"), ("vforce", "refgn", "d1h", "d1h_b", "vddd"),
    ("vcmi", "aocp", "aosc", "aosc_b", "vddd"), ("outn", "aogp", "aosg", "aosg_b", "vddd"), ("aop", "aocp", "aotc", "aotc_b", "vddd"),
    ("vcmo", "aogp", "aotg", "aotg_b", "vddd"), ("vcmo", "outp", "rst", "rst_b", "vddd"), ("vcmi", "sump", "rst", "rst_b", "vddd"),
] + CMFB_SWITCHES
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

for letter, moment in moments(MAIN, MIRROR_LETTER).items():
    if moment:
        raise SystemExit(f"the main array's {letter} units are off the common centroid by {moment} column units")


# floorplan: the bus channel runs along y = 0 to the lift; amplifier devices hang below it in rows, the arrays
# and the switches stand on it. The left half and the axis parts are drawn, the right half is the left half's
# mirror image

half = layout.create_cell("integrator1_half")
upper_half = layout.create_cell("integrator1_upper_half")
upper_axis = layout.create_cell("integrator1_upper_axis")
left_terminals, axis_terminals = [], []


# hanging rows: left parts from their inner edge outwards, axis parts centred on the axis; the fold sinks of
# rows 2 and 3 share one x, so that the four make a quad
rows = [
    ([(OTA["tail"], {}), (OTA["input_pair"], {}), (OTA["ncascode"], {"s": "foldp", "d": "outp", "g": "vbnc"}),
      (OTA["pcascode"], {"s": "topp", "d": "outp", "g": "vbpc"}), (OTA["cm_sink"], {})], CMFB["loads"]),
    ([(CMFB["tail"], {}), (CMFB["pair"], {}), (OTA["top_sources"], {})], AXIS_PARTS["hold_cascode"]),
    ([(HALF_SHARED[name], {}) for name in ("hold_tail", "hold_mirror", "hold_source")] + [(HALF_HOLD["reference"], {}), (HALF_HOLD["sense"], {})],
     AXIS_PARTS["hold_store"]),
    ([], REST),
]
edge, row_edges, inner = hanging_rows(top, half, rows, lambda axis: -max(ZONE + 0.7, axis["width"] / 2 + 3.0), left_terminals,
                                     axis_terminals)

# the switches whose nets map to themselves hang in a last row about the axis, where their stubs cross only the
# self-mapped parts above
switch_row(top, AXIS_SWITCHES, -(len(AXIS_SWITCHES) * (TGATE["width"] + 1.5) - 1.5) / 2, edge - TGATE["top"], True, axis_terminals)

fold_quad(half, OTA["fold_sink"], row_edges, inner, left_terminals)


# upper region of the left half: the main array against the axis, the sense array and the switches outside it

main_well = main_array(upper_half, upper_axis, 4.0, MAIN, MAIN_LEGEND, MAIN_TRACKS, left_terminals, axis_terminals)

sense_x = round((main_well[0] - 10.0 - len(SENSE[0]) * COLUMN - 1.9) / PITCH) * PITCH
ends, sense_well = array(upper_half, sense_x, 2 * height(TGATE) + 10.0, SENSE, SENSE_LEGEND, SENSE_TRACKS)
left_terminals.extend(one | {"upper": True} for one in ends)


# switches of one phase side by side, so that they share straps, in two rows that end 8 um from the sense array's
# deep n-well, which needs 4.5 um to their n-wells
switch_rows(upper_half, HALF_SWITCHES, sense_well[0] - 8.0, left_terminals)


# stubs, channel and ports. Clocks run in the lowest band; the summing nodes, the mass and the nodes that only a
# capacitor holds (the cmfb's sense node, the hold node and the hold's store) get quiet tracks, since a clock
# track beside the sense node moved the first integrator's output common mode by 0.1 V at each cmfb phase
CLOCKS = {name + suffix for name in ("mcm", "mp", "mn", "r1i", "r1c", "d1h", "d1l", "aosc", "aosg", "aotc", "aotg", "rst", "cm1", "cm2")
          for suffix in ("", "_b")}
QUIET = ["mass", "sump", "sumn", "sense", "hold", "zero"]
channel = mirror(top, half, upper_half, upper_axis, left_terminals, axis_terminals, PAIRS, CLOCKS, QUIET,
                 ["foldn", "sumn", "outn", "topn"], ZONE, MIDDLE)

offsets = [f"{part['cell'].name} {centroid_offset(part, 'sump', 'sumn'):.2f} um" for part in (OTA["input_pair"], HALF_HOLD["sense"])]
write(top, OUTPUT)
box = top.dbbox()
print(f"{OUTPUT}: {box.width():.1f} x {box.height():.1f} um, {channel['tracks']} channel tracks, {len(left_terminals)} stubs a half, "
      f"{len(axis_terminals)} on the axis, {channel['crossings']} crossings; centroid offsets: {', '.join(offsets)}")
