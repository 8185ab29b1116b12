import pya

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)

# WIRING RULES USED HERE
TRACK = 0.3            # Metal2 track and Metal3 spine width, under the wide-line limit of 0.39
PITCH = 0.6
VIA = 0.19
PAD = 0.29             # 0.05 of metal round a via
STUB = 0.2
BAR_TOP = 0.20         # gate bar Metal1 from 0.20 to 0.46 under the active; 0.2 clear of the strips
BAR_BOTTOM = 0.46
GAP = 0.45             # first track centre from the active or from the gate bar


def snap(value):
    return round(value / 0.005) * 0.005


class Block:

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.tracks = []
        self.spines = []

    def layer(self, spec):
        return self.layout.layer(spec[0], spec[1])

    def box(self, spec, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer(spec)).insert(box)

    def square(self, spec, x, y, size):
        self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square(METAL1, x, y, PAD)
        self.square(VIA1, x, y, VIA)
        self.square(METAL2, x, y, PAD)

    def via2(self, x, y):
        self.square(METAL2, x, y, PAD)
        self.square(VIA2, x, y, VIA)
        self.square(METAL3, x, y, PAD)

    def label(self, metal, net, x, y):
        number = metal[0]
        self.square((number, 2), x, y, PAD)
        self.top.shapes(self.layer((number, 25))).insert(pya.DText(net, snap(x), snap(y)))

    def pcell(self, name, params, x, y, mirror=False, edge=False):
        """Places the PCell with its origin (or, with edge, its left edge) at x; mirror turns it
        about the vertical axis through the middle of its box."""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError("PCell %s not found: set KLAYOUT_PATH to the kit's klayout folder" % name)
        box = cell.dbbox()
        origin = x - box.left if edge else x
        if mirror:
            trans = pya.DTrans(pya.DTrans.M90, pya.DVector(snap(origin + box.left + box.right), snap(y)))
        else:
            trans = pya.DTrans(pya.DVector(snap(origin), snap(y)))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell

    def shapes_of(self, cell, spec):
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(spec[0], spec[1])))
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()]

    def track(self, net, y, x1, x2):
        self.tracks.append([net, snap(y), min(x1, x2), max(x1, x2)])

    def spine(self, net, x, y1=None, y2=None):
        self.spines.append([net, snap(x), y1, y2])

    def finish(self):
        # Spines: each reaches the nearest track of its net at every height (or in its given span),
        # which stretches to it
        drawn = []
        for net, x, y1, y2 in self.spines:
            nearest = {}
            for track in self.tracks:
                if track[0] != net:
                    continue
                if y1 is not None and not (y1 - 1e-6 <= track[1] <= y2 + 1e-6):
                    continue
                distance = max(track[2] - x, x - track[3], 0.0)
                if track[1] not in nearest or distance < nearest[track[1]][0]:
                    nearest[track[1]] = (distance, track)
            ys = []
            for distance, track in nearest.values():
                track[2] = min(track[2], x - TRACK / 2)
                track[3] = max(track[3], x + TRACK / 2)
                ys.append(track[1])
            if not ys:
                raise RuntimeError("spine %s at %.3f meets no track" % (net, x))
            for other, xo, low, high in drawn:
                if other != net and abs(x - xo) < PITCH - 1e-6 and min(ys) < high + PITCH - 1e-6 and low < max(ys) + PITCH - 1e-6:
                    raise RuntimeError("spines %s and %s collide at x %.3f" % (net, other, x))
            drawn.append((net, x, min(ys), max(ys)))
            self.box(METAL3, x - TRACK / 2, min(ys) - TRACK / 2, x + TRACK / 2, max(ys) + TRACK / 2)
            for y in ys:
                self.square(VIA2, x, y, VIA)

        # Tracks of one height must keep apart, or two nets would short
        merged = []
        for net, y, x1, x2 in sorted(self.tracks, key=lambda t: (t[0], t[1], t[2])):
            last = merged[-1] if merged else None
            if last and last[0] == net and last[1] == y and x1 <= last[3] + 0.3:
                last[3] = max(last[3], x2)
            else:
                merged.append([net, y, x1, x2])
        for segment in merged:
            if segment[3] - segment[2] < 0.6:
                middle = (segment[2] + segment[3]) / 2
                segment[2], segment[3] = middle - 0.3, middle + 0.3
        for net, y, x1, x2 in merged:
            for other, y_other, o1, o2 in merged:
                if other != net and abs(y - y_other) < PITCH - 1e-6 and x1 < o2 + 0.3 and o1 < x2 + 0.3:
                    raise RuntimeError("tracks %s and %s collide at y %.3f" % (net, other, y))
            self.box(METAL2, x1, y - TRACK / 2, x2, y + TRACK / 2)

    def write(self, path):
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(path, options)


class Row:
    """Transistors side by side with their active bottoms at y. Source and drain strips rise to
    the Metal2 tracks above (top, a list of lists of nets) and gates fall to those below."""

    def __init__(self, block, y, top, bottom, even_stubs=False):
        self.block = block
        self.y = y
        self.top = top
        self.bottom = bottom
        self.even_stubs = even_stubs
        self.height = 0.0
        self.items = []

    def top_y(self, net):
        for k, nets in enumerate(self.top):
            if net in nets:
                return self.y + self.height + GAP + k * PITCH
        raise RuntimeError("net %s has no track above the row at %.2f" % (net, self.y))

    def bottom_y(self, net):
        for k, nets in enumerate(self.bottom):
            if net in nets:
                return self.y - BAR_BOTTOM - GAP - k * PITCH
        raise RuntimeError("net %s has no track below the row at %.2f" % (net, self.y))

    def upper(self):
        return self.y + self.height + GAP + (len(self.top) - 1) * PITCH + TRACK / 2

    def mos(self, kind, w, l, ng, x, s, d, g, flip=False, mirror=False):
        """A device with its left edge at x. Strips alternate s, d, s... (d, s... if flip)."""
        cell = self.block.pcell(kind, {"w": w, "l": l, "ng": str(ng)}, x, self.y, mirror, edge=True)
        box = cell.dbbox()
        if mirror:
            place = lambda u: box.right - u
        else:
            place = lambda u: u - box.left
        strips = sorted(place(b.center().x) for b in self.block.shapes_of(cell, METAL1) if b.height() > 0.1)
        fingers = sorted(place(b.center().x) for b in self.block.shapes_of(cell, GATPOLY))
        height = max(b.top for b in self.block.shapes_of(cell, ACTIV))
        nets = [s, d] if not flip else [d, s]
        self.items.append((x, strips, fingers, height, [nets[k % 2] for k in range(len(strips))], g, l, mirror))
        self.height = max(self.height, height)

    def draw(self):
        block = self.block
        reach = {}

        # with even_stubs every gate stub runs down to the lowest gate track of the row, so that
        # the stubs of a cross-coupled pair cross the same wires whichever track they end on
        gates = [self.bottom_y(item[5]) for item in self.items if item[5] != item[4][-1 if item[7] else 0]]
        deepest = min(gates) if gates and self.even_stubs else None
        for x, strips, fingers, height, nets, gate, l, mirror in self.items:
            y = self.y

            # gate bar: poly strap under the active, one contact a finger, Metal1 over it
            half = max(float(l.rstrip("u")) / 2, 0.15)
            xs = [x + f for f in fingers]
            block.box(GATPOLY, xs[0] - half, y - 0.50, xs[-1] + half, y - 0.15)
            for xf in xs:
                block.square(CONT, xf, y - 0.33, 0.16)
            outer = -1 if mirror else 0
            tied = gate == nets[outer]
            left = x + strips[0] - 0.08 if tied and not mirror else xs[0] - 0.13
            right = x + strips[-1] + 0.08 if tied and mirror else xs[-1] + 0.13
            block.box(METAL1, left, y - BAR_BOTTOM, right, y - BAR_TOP)

            # strips to their tracks
            for xs_strip, net in zip(strips, nets):
                xc = x + xs_strip
                yt = self.top_y(net)
                block.box(METAL1, xc - 0.08, y + height - 0.1, xc + 0.08, yt)
                block.via1(xc, yt)
                reach.setdefault((net, yt), []).append(xc)

            # gate: to the outer strip where it shares its net (dummies), else down to its track
            if tied:
                xc = x + strips[outer]
                block.box(METAL1, xc - 0.08, y - BAR_BOTTOM, xc + 0.08, y + 0.05)
            else:
                xc = (xs[0] + xs[-1]) / 2
                yb = self.bottom_y(gate)
                block.box(METAL1, xc - STUB / 2, (deepest or yb) - PAD / 2, xc + STUB / 2, y - BAR_TOP)
                block.via1(xc, yb)
                reach.setdefault((gate, yb), []).append(xc)

        # one track a net and height, across every terminal on it
        for (net, y), xs in reach.items():
            block.track(net, y, min(xs) - PAD / 2, max(xs) + PAD / 2)


def lift(level, bottom_tracks):
    """Active bottom of a row whose lowest gate track clears level by a Metal2 space."""
    return snap(level + 0.3 + BAR_BOTTOM + GAP + (bottom_tracks - 1) * PITCH + TRACK / 2)


def tap(block, kind, net, x1, x2, y):
    """A substrate (ptap1) or well (ntap1) tie from x1 to x2, its Metal2 rail over it on net."""
    height = "0.78u" if kind == "ptap1" else "1u"
    width = snap(x2 - x1)
    block.pcell(kind, {"w": "%gu" % width, "l": height}, x1, y)
    yc = y + float(height.rstrip("u")) / 2
    step = 1.0
    count = int((width - 1.0) / step) + 1
    start = x1 + (width - (count - 1) * step) / 2
    for k in range(count):
        block.square(VIA1, start + k * step, yc, VIA)
    block.track(net, yc, x1 + 0.2, x2 - 0.2)
