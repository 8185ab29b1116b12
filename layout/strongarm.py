import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block, Row, lift, tap, snap, NWELL

# SIZES (cells/strongarm.spice): w, l, ng
SIZES = {
    "XMin": ("6u", "0.13u", 2),
    "XMip": ("4u", "0.13u", 2),
    "XMd1n": ("3u", "0.13u", 2),
    "XMd1p": ("0.4u", "0.13u", 1),
    "XMd2n": ("0.5u", "0.13u", 1),
    "XMd2p": ("4u", "0.13u", 2),
    "XMgp1": ("10u", "0.13u", 4),
    "XMgp2": ("1u", "0.13u", 1),
    "XMgn1": ("4u", "0.13u", 4),
    "XMgn2": ("4u", "0.13u", 4),
    "XMt": ("10u", "0.13u", 4),
    "XM1": ("4.5u", "0.13u", 2),
    "XM2": ("4.5u", "0.13u", 2),
    "XM3": ("2u", "0.2u", 2),
    "XM4": ("2u", "0.2u", 2),
    "XM5": ("0.8u", "0.13u", 2),
    "XM6": ("0.8u", "0.13u", 2),
    "XM7": ("2u", "0.13u", 1),
    "XM8": ("2u", "0.13u", 1),
    "XM9": ("0.3u", "0.13u", 1),
    "XM10": ("0.3u", "0.13u", 1),
}

# PLACEMENT: the clock stage on the axis x = 0 under the latch, its delay chain next to the well
# edge so that c1 stays short; the latch's devices and wires in mirrored pairs, the cross-coupled
# ones next to the axis so that lp and ln stay short
DEVICE_GAP = 1.0
CENTRE_GAP = 0.6
CROSS_GAP = 0.5        # from the axis to each cross-coupled device
PRECHARGE_GAP = 1.6    # from the cross-coupled PMOS to the output precharge, room for ln and lp
EDGE = 1.2
# The clock stage's spines stand 1.5 um apart: at 0.9 um their coupling lengthened the stretch
# and cut the precharge at ss_hot.
SPINE = {"ck": 0.0, "c1": -1.5, "xd": 1.5, "x": -3.0, "clk": 3.0}
PMOS = ("XMip", "XMd1p", "XMd2p", "XMgp1", "XMgp2", "XM5", "XM6", "XM7", "XM8", "XM9", "XM10")

block = Block("strongarm")


def size(name, half=False):
    w, l, ng = SIZES[name]
    if half:
        if ng % 2:
            raise RuntimeError("%s has %d fingers: it can't be split in halves" % (name, ng))
        w, ng = "%gu" % (float(w.rstrip("u")) / 2), ng // 2
    return w, l, ng


def width(name, half=False):
    w, l, ng = size(name, half)
    kind = "pmos" if name in PMOS else "nmos"
    return block.layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": str(ng)}).dbbox().width()


def place(row, name, x, s, d, g, flip=False, half=False, mirror=False):
    w, l, ng = size(name, half)
    row.mos("pmos" if name in PMOS else "nmos", w, l, ng, x, s=s, d=d, g=g, flip=flip, mirror=mirror)


def pair(row, left, right, x_inner, nets_left, nets_right):
    # left device ends at -x_inner, its twin starts at +x_inner; an odd finger count flips the
    # twin's strips so that drains face the same way on both sides
    place(row, left, -x_inner - width(left), *nets_left)
    place(row, right, x_inner, *nets_right, flip=SIZES[right][2] % 2 == 1, mirror=True)


def halves(row, name, x_inner, nets):
    # one device in halves either side of the axis
    odd = size(name, True)[2] % 2 == 1
    place(row, name, -x_inner - width(name, True), *nets, half=True)
    place(row, name, x_inner, *nets, half=True, flip=odd, mirror=True)
    return x_inner + width(name, True)


x_m1 = width("XMt") / 2 + DEVICE_GAP
x_m7 = CROSS_GAP + width("XM5") + PRECHARGE_GAP
x_m9 = x_m7 + width("XM7") + DEVICE_GAP
half = max(x_m9 + width("XM9"), x_m1 + width("XM1"),
           CENTRE_GAP + width("XMgn1", True) + width("XMgn2", True), 3.2) + EDGE

# CLOCK STAGE, PMOS, in its own well: input inverter, stretch gate, delay chain
tap(block, "ntap1", "vdd", -half, half, 0.0)
b1 = Row(block, lift(1.0, 1), top=[["vdd"], ["x"]], bottom=[["clk"]])
halves(b1, "XMip", CENTRE_GAP / 2, ("vdd", "x", "clk"))
b2 = Row(block, lift(b1.upper(), 2), top=[["vdd"], ["ck"]], bottom=[["xd"], ["x"]])
place(b2, "XMgp2", -width("XMgp2") / 2, "vdd", "ck", "xd")
halves(b2, "XMgp1", width("XMgp2") / 2 + CENTRE_GAP, ("vdd", "ck", "x"))
b3 = Row(block, lift(b2.upper(), 2), top=[["vdd"], ["c1"], ["xd"]], bottom=[["x"], ["c1"]])
place(b3, "XMd1p", -CENTRE_GAP / 2 - width("XMd1p"), "vdd", "c1", "x")
place(b3, "XMd2p", CENTRE_GAP / 2, "vdd", "xd", "c1", flip=True, mirror=True)
well_top = b3.upper() + 0.3
block.box(NWELL, -half - 0.3, -0.3, half + 0.3, well_top)

# CLOCK STAGE, NMOS: delay chain, stretch gate's stack, input inverter
b4 = Row(block, lift(well_top + 1.2, 2), top=[["vss"], ["c1"], ["xd"]], bottom=[["x"], ["c1"]])
place(b4, "XMd1n", -CENTRE_GAP / 2 - width("XMd1n"), "vss", "c1", "x")
place(b4, "XMd2n", CENTRE_GAP / 2, "vss", "xd", "c1", flip=True, mirror=True)
b5 = Row(block, lift(b4.upper(), 2), top=[["vss"], ["ckm"], ["ck"]], bottom=[["xd"], ["x"]])
x_gn2 = halves(b5, "XMgn1", CENTRE_GAP / 2, ("ckm", "ck", "xd")) + CENTRE_GAP
halves(b5, "XMgn2", x_gn2, ("vss", "ckm", "x"))
b6 = Row(block, lift(b5.upper(), 1), top=[["vss"], ["x"]], bottom=[["clk"]])
halves(b6, "XMin", CENTRE_GAP / 2, ("vss", "x", "clk"))

# SUBSTRATE TIE
tap_y = snap(b6.upper() + 0.5)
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
r5 = Row(block, lift(r4.upper() + 1.5, 3), top=[["vdd"], ["ln", "lp"], ["dn", "dp"]],
         bottom=[["lp"], ["ck"], ["ln"]], even_stubs=True)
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

for row in (b1, b2, b3, b4, b5, b6, r3, r4, r5):
    row.draw()
block.finish()

# PORTS
block.label((10, 0), "op", -x_m1 - width("XM1") / 2, r3.bottom_y("op"))
block.label((10, 0), "on", x_m1 + width("XM2") / 2, r3.bottom_y("on"))
block.label((30, 0), "clk", SPINE["clk"], b6.bottom_y("clk"))
block.label((30, 0), "lp", x_ln, r4.top_y("lp"))
block.label((30, 0), "ln", -x_ln, r4.top_y("ln"))
block.label((10, 0), "vdd", 0.0, ntap_y + 0.5)
block.label((10, 0), "vss", 0.0, tap_y + 0.39)

# INNER NET: labelled so that benches can probe it in any extraction
block.label((30, 0), "ck", SPINE["ck"], r3.bottom_y("ck"))

block.write(output if "output" in globals() else "strongarm.gds")
