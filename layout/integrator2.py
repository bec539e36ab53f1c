import sys

from shared import (CMFB_SWITCHES, COLUMN, array, centroid_offset, cmfb_parts, fold_quad, hanging_rows, height, layout,
                    main_array, mirror, moments, ota_parts, place, switch_rows, write)

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/integrator2.gds"

top = layout.create_cell("integrator2")

# differential pairs, exchanged in the mirrored half
PAIRS = [("sump", "sumn"), ("outp", "outn"), ("refgp", "refgn"), ("refcp", "refcn"), ("foldp", "foldn"), ("topp", "topn"),
         ("crgp", "crgn"), ("crcp", "crcn"), ("d2h", "d2l"), ("d2h_b", "d2l_b")]

# half widths of the crossing zone, which holds the five crossings, and of the middle column, which holds the
# cmfb loads alone. The hanging rows start 12.2 um from the axis, since the tracks of the main array's first
# column take most places on the stub grid nearer to it, and this start brings the input pair's centroids together
ZONE = 7.5
MIDDLE = 6.0
INNER = 12.2

OTA = ota_parts("ABBA AABB AABB ABB")
CMFB = cmfb_parts(MIDDLE)

# switches of the left half, one of each mirrored pair, chosen so that each clock of a pair (d2h and d2l) serves
# one half only; integrator2's on vddd, the cmfb's on vdda
HALF_SWITCHES = [
    ("sump", "refcp", "r2i", "r2i_b", "vddd"), ("vcmi", "refcp", "r2c", "r2c_b", "vddd"),
    ("vcmo", "refgp", "d2h", "d2h_b", "vddd"), ("vforce", "refgn", "d2h", "d2h_b", "vddd"),
    ("vcmo", "outp", "rst", "rst_b", "vddd"), ("vcmi", "sump", "rst", "rst_b", "vddd"),
] + CMFB_SWITCHES


# left half of the main array: am2 (A, B), cref2 (R), the cmfb's sense unit on outp (P), its refresh unit (G) and
# the sense node's load on vcmo (L) in columns 3 to 1 from the axis inside a ring of dummies (D), with dummies
# filling the load's row; the axis column holds dummies only, and the right
# half is the mirror image with each letter exchanged for its partner. The am2 units have equal moments about
# the axis, so the two halves of am2 share a centroid. Cref2 and the cmfb units have one unit a side, which the
# mirror image puts at the same distance on the other side: the two units of each share a row, and their
# centroids lie an even number of columns apart
MAIN = """
DDDD
DABA
DBAB
DPGR
DLDD
DABA
DBAB
DDDD
""".split()
MAIN_LEGEND = {"A": ("outn", "sump"), "B": ("outp", "sumn"), "R": ("refgp", "refcp"), "P": ("outp", "sense"), "G": ("crgp", "crcp"),
               "L": ("vcmo", "sense"), "D": ("vss", "vss")}
MIRROR_LETTER = {"A": "B", "B": "A", "R": "S", "S": "R", "P": "N", "N": "P", "G": "H", "H": "G", "L": "L", "D": "D"}
SINGLE = {"R": "cref2", "P": "cmfb_sense", "G": "cmfb_refresh"}
# no capacitor has its two plates on neighbouring tracks, the summing nodes lie between vss and the cref2
# channel, and the cmfb's sense node takes the first place, where the previous column's tracks are far
MAIN_TRACKS = ["sense", "crcp", "refgp", "outn", "refcp", "sump", "vss", "sumn", "refcn", "outp", "refgn", "crgp", "vcmo"]

moment = moments(MAIN, MIRROR_LETTER)
for letter, value in moment.items():
    if value and letter not in SINGLE and MIRROR_LETTER[letter] not in SINGLE:
        raise SystemExit(f"the main array's {letter} units are off the common centroid by {value} column units")
single_offsets = {name: 2 * abs(moment[letter]) * COLUMN for letter, name in SINGLE.items()}


# floorplan as in integrator1: the bus channel runs along y = 0 to the lift, the amplifier hangs below it in
# rows, the array and the switches stand on it

half = layout.create_cell("integrator2_half")
upper_half = layout.create_cell("integrator2_upper_half")
upper_axis = layout.create_cell("integrator2_upper_axis")
left_terminals, axis_terminals = [], []

# hanging rows: left parts from their inner edge outwards, the cmfb loads centred on the axis; the fold sinks of
# rows 2 and 3 share one x, so that the four make a quad
rows = [
    ([(OTA["tail"], {}), (OTA["input_pair"], {})], CMFB["loads"]),
    ([(OTA["top_sources"], {})], None),
    ([(CMFB["tail"], {}), (CMFB["pair"], {}), (OTA["ncascode"], {"s": "foldp", "d": "outp", "g": "vbnc"}),
      (OTA["pcascode"], {"s": "topp", "d": "outp", "g": "vbpc"}), (OTA["cm_sink"], {})], None),
]
edge, row_edges, inner = hanging_rows(top, half, rows, lambda axis: -INNER, left_terminals, axis_terminals)

fold_quad(half, OTA["fold_sink"], row_edges, inner, left_terminals)


# upper region of the left half: the main array against the axis, the switches outside it

main_well = main_array(upper_half, upper_axis, 4.0, MAIN, MAIN_LEGEND, MAIN_TRACKS, left_terminals, axis_terminals)

# switches of one phase side by side, in two rows that end 8 um from the array's deep n-well
switch_rows(upper_half, HALF_SWITCHES, main_well[0] - 8.0, left_terminals)


# stubs, channel and ports; clocks in the lowest band, quiet tracks for the summing nodes and the cmfb's sense node
CLOCKS = {name + suffix for name in ("r2i", "r2c", "d2h", "d2l", "rst", "cm1", "cm2") for suffix in ("", "_b")}
QUIET = ["sump", "sumn", "sense"]
channel = mirror(top, half, upper_half, upper_axis, left_terminals, axis_terminals, PAIRS, CLOCKS, QUIET,
                 ["foldn", "sumn", "outn", "topn"], ZONE, MIDDLE)

write(top, OUTPUT)
box = top.dbbox()
print(f"{OUTPUT}: {box.width():.1f} x {box.height():.1f} um, {channel['tracks']} channel tracks, {len(left_terminals)} stubs a half, "
      f"{len(axis_terminals)} on the axis, {channel['crossings']} crossings; centroid offsets: "
      f"ota_input_pair {centroid_offset(OTA['input_pair'], 'sump', 'sumn'):.2f} um, "
      + ", ".join(f"{name} {offset:.1f} um" for name, offset in single_offsets.items()))
