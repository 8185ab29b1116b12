import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block, Row, lift, tap, snap, NWELL

# SIZES (cells/strongarm.spice): w, l, ng
SIZES = {
    "XMin": ("9u", "0.13u", 4),
    "XMip": ("6u", "0.13u", 2),
    "XMd1n": ("3u", "0.13u", 2),
    "XMd1p": ("0.4u", "0.13u", 1),
    "XMd2n": ("0.5u", "0.13u", 1),
    "XMd2p": ("4u", "0.13u", 2),
    "XMgp1": ("15u", "0.13u", 4),
    "XMgp2": ("1u", "0.13u", 1),
    "XMgn1": ("4u", "0.13u", 4),
    "XMgn2": ("4u", "0.13u", 4),
    "XMt": ("12u", "0.13u", 4),
    "XM1": ("5.2u", "0.13u", 2),
    "XM2": ("5.2u", "0.13u", 2),
    "XM3": ("2u", "0.2u", 2),
    "XM4": ("2u", "0.2u", 2),
    "XM5": ("0.8u", "0.13u", 2),
    "XM6": ("0.8u", "0.13u", 2),
    "XM7": ("2u", "0.13u", 1),
    "XM8": ("2u", "0.13u", 1),
    "XM9": ("1u", "0.13u", 1),
    "XM10": ("1u", "0.13u", 1),
}

# PLACEMENT: the clock stage in two rows under the tail, a column for each gate in the order first
# delay inverter, input inverter, stretch gate (on the axis), second delay inverter, so that x and
# xd reach only their neighbours; ck rises on the axis past the tail to the precharges. The latch's
# devices and wires in mirrored pairs, the cross-coupled ones next to the axis so that lp and ln
# stay short. x, ck, lp and ln take the first track over their drains, so that their strips stay
# short, and keep a free track from their neighbours, since two tracks at the 0.6 um pitch couple
# about 0.15 fF/um.
DEVICE_GAP = 1.0
CENTRE_GAP = 0.6
CLOCK_GAP = 0.6        # between the clock stage's columns
CROSS_GAP = 0.5        # from the axis to each cross-coupled device
PRECHARGE_GAP = 1.6    # from the cross-coupled PMOS to the output precharge, room for ln and lp
EDGE = 1.2
PMOS = ("XMip", "XMd1p", "XMd2p", "XMgp1", "XMgp2", "XM5", "XM6", "XM7", "XM8", "XM9", "XM10")

block = Block("strongarm")


def width(name):
    w, l, ng = SIZES[name]
    kind = "pmos" if name in PMOS else "nmos"
    return block.layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": str(ng)}).dbbox().width()


def place(row, name, x, s, d, g, flip=False, mirror=False):
    w, l, ng = SIZES[name]
    row.mos("pmos" if name in PMOS else "nmos", w, l, ng, x, s=s, d=d, g=g, flip=flip, mirror=mirror)


def pair(row, left, right, x_inner, nets_left, nets_right):
    # left device ends at -x_inner, its twin starts at +x_inner; an odd finger count flips the
    # twin's strips so that drains face the same way on both sides
    place(row, left, -x_inner - width(left), *nets_left)
    place(row, right, x_inner, *nets_right, flip=SIZES[right][2] % 2 == 1, mirror=True)


x_m1 = width("XMt") / 2 + DEVICE_GAP
x_m7 = CROSS_GAP + width("XM5") + PRECHARGE_GAP
x_m9 = x_m7 + width("XM7") + DEVICE_GAP
half = max(x_m9 + width("XM9"), x_m1 + width("XM1")) + EDGE

# CLOCK STAGE, PMOS, in its own well
x_gp1 = -CENTRE_GAP / 2 - width("XMgp1")
x_ip = x_gp1 - CLOCK_GAP - width("XMip")
x_d2p = CENTRE_GAP / 2 + width("XMgp2") + CLOCK_GAP
SPINE = {"ck": 0.0, "x": x_ip + width("XMip") / 2, "clk": x_ip - 0.9, "xd": 1.5,
         "c1": x_d2p + width("XMd2p") / 2}
tap(block, "ntap1", "vdd", -half, half, 0.0)
b1 = Row(block, lift(1.0, 3), top=[["ck", "x"], [], ["vdd"], ["xd"], ["c1"]],
         bottom=[["x", "xd"], [], ["clk", "c1"]])
place(b1, "XMd1p", x_ip - CLOCK_GAP - width("XMd1p"), "vdd", "c1", "x")
place(b1, "XMip", x_ip, "vdd", "x", "clk")
place(b1, "XMgp1", x_gp1, "vdd", "ck", "x")
place(b1, "XMgp2", CENTRE_GAP / 2, "vdd", "ck", "xd", flip=True)
place(b1, "XMd2p", x_d2p, "vdd", "xd", "c1")
well_top = b1.upper() + 0.3
block.box(NWELL, -half - 0.3, -0.3, half + 0.3, well_top)

# CLOCK STAGE, NMOS: the stretch gate's stack either side of the axis
x_gn2 = -CENTRE_GAP / 2 - width("XMgn2")
x_in = x_gn2 - CLOCK_GAP - width("XMin")
b2 = Row(block, lift(well_top + 1.2, 3), top=[["ck", "x"], [], ["ckm"], ["vss"], ["xd"], ["c1"]],
         bottom=[["x", "xd"], [], ["clk", "c1"]])
place(b2, "XMd1n", x_in - CLOCK_GAP - width("XMd1n"), "vss", "c1", "x")
place(b2, "XMin", x_in, "vss", "x", "clk")
place(b2, "XMgn2", x_gn2, "vss", "ckm", "x")
place(b2, "XMgn1", CENTRE_GAP / 2, "ck", "ckm", "xd", flip=True)
place(b2, "XMd2n", CENTRE_GAP / 2 + width("XMgn1") + CLOCK_GAP, "vss", "xd", "c1")

# SUBSTRATE TIE
tap_y = snap(b2.upper() + 0.5)
tap(block, "ptap1", "vss", -half, half, tap_y)

# INPUT PAIR AND TAIL
r3 = Row(block, lift(tap_y + 0.88, 2), top=[["tail"], ["vss"], ["dn", "dp"]], bottom=[["op", "on"], ["ck"]])
place(r3, "XMt", -width("XMt") / 2, "vss", "tail", "ck")
pair(r3, "XM1", "XM2", x_m1, ("tail", "dn", "op"), ("tail", "dp", "on"))

# CROSS-COUPLED NMOS
r4 = Row(block, lift(r3.upper(), 4), top=[["dn", "dp"], ["ln", "lp"]], bottom=[["lp"], [], ["ln"], []],
         even_stubs=True)
pair(r4, "XM3", "XM4", CROSS_GAP, ("dn", "ln", "lp"), ("dp", "lp", "ln"))

# PMOS: cross-coupled pair and precharges
r5 = Row(block, lift(r4.upper() + 1.5, 3), top=[["ln", "lp"], [], ["vdd"], ["dn", "dp"]],
         bottom=[["lp"], [], ["ck"], [], ["ln"]], even_stubs=True)
pair(r5, "XM5", "XM6", CROSS_GAP, ("vdd", "ln", "lp"), ("vdd", "lp", "ln"))
pair(r5, "XM7", "XM8", x_m7, ("vdd", "ln", "ck"), ("vdd", "lp", "ck"))
pair(r5, "XM9", "XM10", x_m9, ("vdd", "dn", "ck"), ("vdd", "dp", "ck"))

# WELL TIE AND NWELL
ntap_y = snap(r5.upper() + 0.6)
tap(block, "ntap1", "vdd", -half, half, ntap_y)
block.box(NWELL, -half - 0.3, r5.y - 1.0, half + 0.3, ntap_y + 1.3)

# SPINES: supplies at the edges; one a net in the clock stage, ck on the axis from the stretch
# gate up to the precharges; the latch's in mirrored pairs
x_ln = CROSS_GAP + width("XM5") + PRECHARGE_GAP / 2
x_dn = x_ln + 1.4
block.spine("vss", -half + 0.3)
block.spine("vss", half - 0.3)
block.spine("vdd", -half + 0.9)
block.spine("vdd", half - 0.9)
for net, x in SPINE.items():
    block.spine(net, x)
block.spine("dn", -x_dn)
block.spine("dp", x_dn)
block.spine("ln", -x_ln)
block.spine("lp", x_ln)

for row in (b1, b2, r3, r4, r5):
    row.draw()
block.finish()

# PORTS
block.label((10, 0), "op", -x_m1 - width("XM1") / 2, r3.bottom_y("op"))
block.label((10, 0), "on", x_m1 + width("XM2") / 2, r3.bottom_y("on"))
block.label((30, 0), "clk", SPINE["clk"], b2.bottom_y("clk"))
block.label((30, 0), "lp", x_ln, r4.top_y("lp"))
block.label((30, 0), "ln", -x_ln, r4.top_y("ln"))
block.label((10, 0), "vdd", 0.0, ntap_y + 0.5)
block.label((10, 0), "vss", 0.0, tap_y + 0.39)

# INNER NET: labelled so that benches can probe it in any extraction
block.label((30, 0), "ck", SPINE["ck"], r3.bottom_y("ck"))

block.write(output if "output" in globals() else "strongarm.gds")
