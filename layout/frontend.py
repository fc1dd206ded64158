import os
import sys
import tempfile

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(kit, "python"), os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]

# the pcell library writes preprocessed modules under fixed names in the temp folder
tempfile.tempdir = tempfile.mkdtemp(prefix="obl_pcell_")

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUT = "build/gds"

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = 25


class Block:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.name = name
        self.variants = {}

    # shapes

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hwire(self, metal, x1, x2, y, width=0.4):
        self.box(METAL[metal], x1, y - width / 2, x2, y + width / 2)

    def vwire(self, metal, x, y1, y2, width=0.4):
        self.box(METAL[metal], x - width / 2, y1, x + width / 2, y2)

    def via(self, x, y, low, high):
        for metal in range(low, high):
            if metal == 5:
                self.box(CUT[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
                self.box(METAL[5], x - 0.36, y - 0.36, x + 0.36, y + 0.36)
                self.box(METAL[6], x - 0.9, y - 0.9, x + 0.9, y + 0.9)
                continue
            self.box(CUT[metal], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            for pad in (metal, metal + 1):
                self.box(METAL[pad], x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def label(self, net, metal, x, y):
        index = self.layout.layer(METAL[metal][0], TEXT)
        self.top.shapes(index).insert(db.DText(net, db.DTrans(x, y)))

    # devices

    def pcell(self, name, **values):
        key = (name, tuple(sorted(values.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", values)
        return self.variants[key]

    def place(self, cell, x, y, rotation=0):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, x, y)))

    def mos(self, kind, x, y, w, l, ng=1):
        cell = self.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        self.place(cell, x, y)
        return Mos(self, cell, x, y, w / ng, l, ng)

    def rppd(self, x, y, l, w=0.5, rotation=0):
        """Straight rppd; returns the centres of its two contact heads."""
        cell = self.pcell("rppd", w=f"{w:g}u", l=f"{l:g}u", b="0")
        self.place(cell, x, y, rotation)
        ends = [db.DPoint(w / 2, -0.28), db.DPoint(w / 2, l + 0.28)]
        turn = db.DTrans(rotation, False, x, y)
        return [turn * point for point in ends]

    def cmim(self, x, y, side):
        self.place(self.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u"), x, y)

    def mim_top(self, x, y, side, at, down_to, left=False):
        """Top plate out to one side at height at, down to metal down_to beside the plate; returns the via's place."""
        sign, edge = (-1, x) if left else (1, x + side)
        self.box(METAL[6], edge - sign, y + at - 1, edge + sign * 3.6, y + at + 1)
        self.box(METAL[5], edge + sign * 1.7, y + at - 0.8, edge + sign * 3.6, y + at + 0.8)
        point = db.DPoint(edge + sign * 2.7, y + at)
        self.via(point.x, point.y, down_to, 6)
        return point

    def mim_bottom(self, x, y, side, at, down_to, left=True):
        """Bottom plate out to one side at height at, down to metal down_to; returns the via's place."""
        sign, edge = (-1, x) if left else (1, x + side)
        self.box(METAL[5], edge, y + at - 0.5, edge + sign * 2.6, y + at + 0.5)
        point = db.DPoint(edge + sign * 2.0, y + at)
        self.via(point.x, point.y, down_to, 5)
        return point

    def link(self, x, y, trunk, low=2):
        """Metal-2 stub from a point on metal low to the metal-3 trunk at x = trunk."""
        if low < 2:
            self.via(x, y, low, 2)
        self.hwire(2, min(x, trunk) - 0.2, max(x, trunk) + 0.2, y)
        self.via(trunk, y, 2, 3)

    # taps

    def contacts(self, x1, y1, x2, y2):
        """A grid of contacts inside a box."""
        nx, ny = max(1, int((x2 - x1 - 0.16) / 0.36) + 1), max(1, int((y2 - y1 - 0.16) / 0.36) + 1)
        sx, sy = x1 + (x2 - x1 - (nx - 1) * 0.36 - 0.16) / 2, y1 + (y2 - y1 - (ny - 1) * 0.36 - 0.16) / 2
        for i in range(nx):
            for j in range(ny):
                self.box(CONT, sx + i * 0.36, sy + j * 0.36, sx + i * 0.36 + 0.16, sy + j * 0.36 + 0.16)

    def tap(self, x1, y1, x2, y2, well):
        self.box(ACTIV, x1, y1, x2, y2)
        if well:
            self.box(NWELL, x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)
        else:
            self.box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        self.contacts(x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
        self.box(METAL[1], x1, y1, x2, y2)

    def ring(self, x1, y1, x2, y2, well=False, width=0.6):
        self.tap(x1, y1, x2, y1 + width, well)
        self.tap(x1, y2 - width, x2, y2, well)
        self.tap(x1, y1 + width, x1 + width, y2 - width, well)
        self.tap(x2 - width, y1 + width, x2, y2 - width, well)

    def write(self):
        os.makedirs(OUT, exist_ok=True)
        self.layout.write(os.path.join(OUT, f"{self.name}.gds"))


class Mos:
    """A placed transistor: strip centres, active box, and helpers to join its terminals."""

    def __init__(self, block, cell, x, y, width, length, fingers):
        self.block, self.x, self.y, self.wf, self.l, self.ng = block, x, y, width, length, fingers
        self.strips = [x + 0.15 + i * (length + 0.38) for i in range(fingers + 1)]
        self.gates = [x + 0.34 + i * (length + 0.38) for i in range(fingers)]
        self.right = self.strips[-1] + 0.15
        self.top = y + width

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]

    def strap(self, strips, height, x1=None, x2=None, metal=2, trunk=None):
        """Via1 on each strip at height (above the active's bottom), joined by a metal-2 bar, out to a metal-3 trunk."""
        if trunk is not None:
            x2 = trunk + 0.2
            self.block.via(trunk, self.y + height, 2, 3)
        y = self.y + height
        for x in strips:
            self.block.box(METAL[1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            self.block.via(x, y, 1, metal)
        left = min(strips) - 0.2 if x1 is None else x1
        right = max(strips) + 0.2 if x2 is None else x2
        self.block.hwire(metal, left, right, y)
        return y

    def gate(self, side="top", x1=None, x2=None):
        """Poly bar joining the fingers with contacts and a metal-1 bar; returns its centre height."""
        b = self.block
        if side == "top":
            y1, y2 = self.top + 0.18, self.top + 0.5
            bar = self.top + 0.5, self.top + 0.86
        else:
            y1, y2 = self.y - 0.5, self.y - 0.18
            bar = self.y - 0.86, self.y - 0.5
        for x in self.gates:
            b.box(POLY, x, y1, x + self.l, y2)
        left, right = self.gates[0], self.gates[-1] + self.l
        b.box(POLY, left, bar[0], right, bar[1])
        b.contacts(left + 0.07, bar[0] + 0.03, right - 0.07, bar[1] - 0.03)
        b.box(METAL[1], left if x1 is None else x1, bar[0], right if x2 is None else x2, bar[1])
        return (bar[0] + bar[1]) / 2


def rcg():
    b = Block("obl_rcg")
    width, height = 131.0, 84.0
    b.ring(0, 0, width, height)

    # common-gate device over the input sink
    sink = b.mos("nmos", 4, 5, 50, 1, 25)
    cg = b.mos("nmos", 4, 12, 260, 0.25, 26)
    ysv = sink.strap(sink.sources(), 0.5, x1=0.3)
    b.via(0.3, ysv, 1, 2)
    ysi = sink.strap(sink.drains(), 1.5, x2=41)
    yci = cg.strap(cg.sources(), 1, x2=41)
    ycd = cg.strap(cg.drains(), 9, x2=43)
    ycg = cg.gate()
    ysg = sink.gate(x2=48.6)

    # input trunk
    b.via(41, ysi, 2, 3)
    b.via(41, yci, 2, 3)
    b.vwire(3, 41, ysi, yci)
    b.label("in", 3, 41, (ysi + yci) / 2)
    b.label("drain", 2, 42.5, ycd)
    b.label("gate", 1, cg.gates[0] + 1, ycg)

    # gate filter, two 48 um segments in series
    first = b.rppd(45, 12, 48)
    second = b.rppd(48, 12, 48)
    b.hwire(1, first[1].x - 0.2, second[1].x + 0.2, first[1].y, 0.3)
    b.via(first[0].x, first[0].y, 1, 2)
    b.label("nb_in", 2, first[0].x, first[0].y)
    b.via(second[0].x, second[0].y, 1, 2)
    b.via(second[0].x, ysg, 1, 2)
    b.vwire(2, second[0].x, ysg, second[0].y)

    # filter capacitor, top plate on nbf, bottom plate to the ring
    b.cmim(52, 6, 73)
    b.mim_bottom(52, 6, 73, 70, 1)
    b.vwire(1, 50, 76, height - 0.3)
    b.label("vss", 1, 0.3, height / 2)
    b.mim_top(52, 6, 73, 4, 2)
    b.hwire(2, second[0].x - 0.2, 52 + 73 + 2.7, 6 + 4)
    b.write()


def regamp():
    b = Block("obl_regamp")
    width, height = 195.0, 80.0
    b.ring(0, 0, width, height)
    trunk_out, trunk_in, trunk_pgate = 39.5, 41.0, 42.5

    # input device
    amp = b.mos("nmos", 4, 4, 162, 0.5, 12)
    yv = amp.strap(amp.sources(), 0.5, x1=0.3)
    b.via(0.3, yv, 1, 2)
    amp.strap(amp.drains(), 7, trunk=trunk_out)
    yamp = amp.gate(x2=amp.right + 0.4)
    b.link(amp.right + 0.2, yamp, trunk_in, low=1)

    # load, two rows of 22 fingers in a well tied around
    b.box(NWELL, 1.5, 20, 37.5, 38)
    b.ring(2, 20.5, 37, 37.5, well=True)
    b.label("vdd", 1, 2.3, 29)
    b.label("vss", 1, 0.3, 40)
    for y in (22.5, 30):
        load = b.mos("pmos", 4, y, 88, 1, 22)
        ys = load.strap(load.sources(), 1, x1=2.3)
        b.via(2.3, ys, 1, 2)
        load.strap(load.drains(), 3, trunk=trunk_out)
        yg = load.gate(x2=load.right + 0.4)
        b.link(load.right + 0.2, yg, trunk_pgate, low=1)

    # bias resistor, four 49 um segments in series from pb_amp to pgate
    segments = [b.rppd(45 + 2 * i, 6, 49) for i in range(4)]
    for (low, high), (next_low, next_high), top in zip(segments, segments[1:], (True, False, True)):
        a, c = (high, next_high) if top else (low, next_low)
        b.hwire(1, a.x - 0.2, c.x + 0.2, a.y, 0.3)
    b.label("pb_amp", 1, segments[0][0].x, segments[0][0].y)
    b.link(segments[3][0].x, segments[3][0].y, trunk_pgate, low=1)

    # compensation resistor
    zero = b.rppd(54, 20, 5.43, w=1)
    b.link(zero[0].x, zero[0].y, trunk_out, low=1)

    # coupling capacitor, top plate on in, bottom plate on pgate
    b.cmim(60, 5, 67)
    bottom = b.mim_bottom(60, 5, 67, 10, 2)
    b.link(bottom.x, bottom.y, trunk_pgate)
    top = b.mim_top(60, 5, 67, 60, 2, left=True)
    b.link(top.x, top.y, trunk_in)

    # compensation capacitor, top plate on comp, bottom plate to the ring
    b.cmim(136, 5, 51)
    top = b.mim_top(136, 5, 51, 30, 2, left=True)
    b.hwire(2, zero[1].x - 0.2, top.x, top.y)
    b.via(zero[1].x, zero[1].y, 1, 3)
    b.via(zero[1].x, top.y, 2, 3)
    b.vwire(3, zero[1].x, zero[1].y, top.y)
    bottom = b.mim_bottom(136, 5, 51, 10, 1, left=False)
    b.hwire(1, bottom.x - 0.2, width - 0.3, bottom.y)

    # trunks
    b.vwire(3, trunk_out, 4 + 7, 33, 0.4)
    b.vwire(3, trunk_in, yamp, 65, 0.4)
    b.vwire(3, trunk_pgate, segments[3][0].y, 34.7, 0.4)
    b.label("out", 3, trunk_out, 20)
    b.label("in", 3, trunk_in, 40)

    # nb_amp reaches no device of this block
    b.hwire(3, 6, 9, 2)
    b.label("nb_amp", 3, 7.5, 2)
    b.write()


if __name__ == "__main__":
    os.chdir(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
    cells = sys.argv[1:] or ["obl_rcg", "obl_regamp"]
    for cell in cells:
        globals()[cell.removeprefix("obl_")]()
