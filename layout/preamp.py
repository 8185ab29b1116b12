import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block, Row, lift, tap, snap, NWELL, VIA1, VIA

# SIZES (cells/preamp.spice)
PAIR = {"w": "14u", "l": "0.13u", "ng": 7}      # XM1A XM1B (gp) and XM2A XM2B (gn)
CASCODE = {"w": "14u", "l": "0.13u", "ng": 7}   # XMCP XMCN
LOAD = {"w": "2u", "l": "9.7u"}                 # XRLP XRLN
SOURCE = {"w": "9.6u", "l": "0.16u", "ng": 4}   # XMSP XMSN
TAIL = {"w": "224u", "l": "0.5u", "ng": 56}     # XMT
TAIL_ROWS = 2                                   # the tail in equal parallel parts, one a row

# PLACEMENT
DEVICE_GAP = 0.8
SOURCE_GAP = 1.0
LOAD_GAP = 1.0
EDGE = 1.2

block = Block("preamp")


def row_width(width, count, gap):
    return count * width + (count - 1) * gap


# DEVICE WIDTHS
if TAIL["ng"] % TAIL_ROWS:
    raise RuntimeError("the tail's %d fingers don't split into %d rows" % (TAIL["ng"], TAIL_ROWS))
tail_part = {"w": "%gu" % (float(TAIL["w"].rstrip("u")) / TAIL_ROWS), "l": TAIL["l"],
             "ng": str(TAIL["ng"] // TAIL_ROWS)}
tail_width = block.layout.create_cell("nmos", "SG13_dev", tail_part).dbbox().width()
pair_width = block.layout.create_cell("nmos", "SG13_dev", {k: str(v) for k, v in PAIR.items()}).dbbox().width()
source_width = block.layout.create_cell("pmos", "SG13_dev", {k: str(v) for k, v in SOURCE.items()}).dbbox().width()
cascode_width = block.layout.create_cell("nmos", "SG13_dev", {k: str(v) for k, v in CASCODE.items()}).dbbox().width()
load_w = float(LOAD["w"].rstrip("u"))
load_l = float(LOAD["l"].rstrip("u"))
half = max(tail_width, row_width(pair_width, 6, DEVICE_GAP), row_width(load_w + 0.4, 4, LOAD_GAP),
           2 * max(source_width, cascode_width) + SOURCE_GAP + 2.0) / 2 + EDGE

# SUBSTRATE TIE UNDER THE TAIL
tap(block, "ptap1", "vss", -half, half, 0.0)
level = 0.78

# TAIL
tails = []
for k in range(TAIL_ROWS):
    row = Row(block, lift(level, 1), top=[["vss"], ["tail"]], bottom=[["vbn"]])
    row.mos("nmos", tail_part["w"], TAIL["l"], tail_part["ng"], -tail_width / 2, s="vss", d="tail", g="vbn")
    tails.append(row)
    level = row.upper()

# SUBSTRATE TIE BETWEEN TAIL AND PAIR
tap_y = snap(level + 0.5)
tap(block, "ptap1", "vss", -half, half, tap_y)
level = tap_y + 0.78 + 0.1

# INPUT PAIR: dummy, A, B, B, A, dummy; a free track between signal wires keeps their coupling low.
# The right half is the left's mirror image, which flips the strips of an odd finger count.
pair = Row(block, lift(level, 3), top=[["tail"], [], ["dn"], [], ["dp"], [], ["vss"]], bottom=[["gp"], [], ["gn"]],
           even_stubs=True)
x = -row_width(pair_width, 6, DEVICE_GAP) / 2
for k, role in enumerate(["dummy", "A", "B", "B", "A", "dummy"]):
    flip = k >= 3 and PAIR["ng"] % 2 == 1
    if role == "dummy":
        pair.mos("nmos", PAIR["w"], PAIR["l"], PAIR["ng"], x, s="vss", d="vss", g="vss", mirror=k >= 3)
    elif role == "A":
        pair.mos("nmos", PAIR["w"], PAIR["l"], PAIR["ng"], x, s="tail", d="dn", g="gp", flip=flip, mirror=k >= 3)
    else:
        pair.mos("nmos", PAIR["w"], PAIR["l"], PAIR["ng"], x, s="tail", d="dp", g="gn", flip=flip, mirror=k >= 3)
    x += pair_width + DEVICE_GAP
level = pair.upper()

# CASCODES: XMCN and XMCP either side of the axis, gates on vdd
cascodes = Row(block, lift(level, 1), top=[["dn", "dp"], [], ["on", "op"]], bottom=[["vdd"]])
cascodes.mos("nmos", CASCODE["w"], CASCODE["l"], CASCODE["ng"], -cascode_width - SOURCE_GAP / 2,
             s="dn", d="on", g="vdd")
cascodes.mos("nmos", CASCODE["w"], CASCODE["l"], CASCODE["ng"], SOURCE_GAP / 2, s="dp", d="op", g="vdd",
             flip=CASCODE["ng"] % 2 == 1, mirror=True)
level = cascodes.upper()

# SOURCES: XMSN and XMSP either side of the axis in their own well, its tie under them
source_half = source_width + SOURCE_GAP / 2
ntap_y = snap(level + 2.0)
tap(block, "ntap1", "vdd", -source_half, source_half, ntap_y)
sources = Row(block, lift(ntap_y + 1.0, 1), top=[["vdd"], ["on", "op"]], bottom=[["vbp"]])
sources.mos("pmos", SOURCE["w"], SOURCE["l"], SOURCE["ng"], -source_half, s="vdd", d="on", g="vbp")
sources.mos("pmos", SOURCE["w"], SOURCE["l"], SOURCE["ng"], SOURCE_GAP / 2, s="vdd", d="op", g="vbp",
            flip=SOURCE["ng"] % 2 == 1, mirror=True)
block.box(NWELL, -source_half - 1.0, ntap_y - 0.5, source_half + 1.0, sources.upper() + 0.3)
level = sources.upper() + 0.3

# LOADS: dummy, RLN, RLP, dummy, side by side; heads joined to Metal2 by a via a micron
y_load = snap(level + 1.5)
bottom_head = y_load - 0.28
top_head = y_load + load_l + 0.28
x = -row_width(load_w, 4, LOAD_GAP) / 2
centres = {}
for role in ["dummy", "on", "op", "dummy"]:
    block.pcell("rppd", {"w": LOAD["w"], "l": LOAD["l"]}, x, y_load)
    net = "vdd" if role == "dummy" else role
    count = max(1, int((load_w - 0.5) / 1.0) + 1)
    for k in range(count):
        xv = x + load_w / 2 + (k - (count - 1) / 2) * 1.0
        block.square(VIA1, xv, bottom_head, VIA)
        block.square(VIA1, xv, top_head, VIA)
    block.track(net, bottom_head, x + 0.2, x + load_w - 0.2)
    centres[role] = x + load_w / 2
    x += load_w + LOAD_GAP

block.track("vdd", top_head, -row_width(load_w, 4, LOAD_GAP) / 2 + 0.2, row_width(load_w, 4, LOAD_GAP) / 2 - 0.2)

# SPINES
block.spine("vss", -half + 0.3)
block.spine("vss", half - 0.3)
block.spine("vdd", -half + 0.9)
block.spine("vdd", half - 0.9)
block.spine("op", centres["op"])
block.spine("on", centres["on"])
block.spine("dn", -SOURCE_GAP / 2 - cascode_width / 2)
block.spine("dp", SOURCE_GAP / 2 + cascode_width / 2)
block.spine("vbn", 0.0)
# tail wires beside the pair (between each A and its dummy, and over the dummy), clear of op and on
gap_centre = row_width(pair_width, 4, DEVICE_GAP) / 2 + DEVICE_GAP / 2
for x in (gap_centre, gap_centre + pair_width / 2 + DEVICE_GAP / 2):
    block.spine("tail", -x)
    block.spine("tail", x)

for row in tails + [pair, cascodes, sources]:
    row.draw()
# dp's track as long as dn's, so the two see the same wires
for net, y, x1, x2 in list(block.tracks):
    if net == "dn" and abs(y - pair.top_y("dn")) < 1e-6:
        block.track("dp", pair.top_y("dp"), x1, x2)
block.finish()

# PORTS
block.label((10, 0), "gp", 0.0, pair.bottom_y("gp"))
block.label((10, 0), "gn", 0.0, pair.bottom_y("gn"))
block.label((30, 0), "op", centres["op"], bottom_head)
block.label((30, 0), "on", centres["on"], bottom_head)
block.label((30, 0), "vbn", 0.0, tails[0].bottom_y("vbn"))
block.label((10, 0), "vbp", 0.0, sources.bottom_y("vbp"))
block.label((10, 0), "vdd", 0.0, top_head)
block.label((10, 0), "vss", 0.0, 0.39)

# INNER NETS: labelled so that benches can probe them in any extraction
for net in ("tail", "dn", "dp"):
    block.label((10, 0), net, -gap_centre + DEVICE_GAP / 2 + 1.0, pair.top_y(net))

block.write(output if "output" in globals() else "preamp.gds")
