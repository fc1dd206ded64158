import atexit
import os
import shutil
import sys
import tempfile

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(kit, "python"), os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]

# the pcell library writes preprocessed modules under fixed names in the temp folder
tempfile.tempdir = tempfile.mkdtemp(prefix="obl_pcell_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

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
        self.taps = []

    # shapes

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hwire(self, metal, x1, x2, y, width=0.4):
        self.box(METAL[metal], x1, y - width / 2, x2, y + width / 2)

    def vwire(self, metal, x, y1, y2, width=0.4):
        self.box(METAL[metal], x - width / 2, y1, x + width / 2, y2)

    def cuts(self, layer, x, y, cols, rows, size, pitch_x, pitch_y):
        """An array of square cuts centred on a point. Returns the array's half width and half height."""
        half_x, half_y = ((cols - 1) * pitch_x + size) / 2, ((rows - 1) * pitch_y + size) / 2
        for i in range(cols):
            for j in range(rows):
                cx, cy = x - half_x + i * pitch_x, y - half_y + j * pitch_y
                self.box(layer, cx, cy, cx + size, cy + size)
        return half_x, half_y

    def via(self, x, y, low, high, cols=1, rows=1):
        """Via stack from metal low up to metal high, each level an array of cols by rows cuts."""
        for metal in range(low, high):
            if metal == 5:
                half_x, half_y = self.cuts(CUT[5], x, y, (cols + 1) // 2, (rows + 1) // 2, 0.42, 0.84, 0.84)
                self.box(METAL[5], x - half_x - 0.15, y - half_y - 0.15, x + half_x + 0.15, y + half_y + 0.15)
                self.box(METAL[6], x - half_x - 0.69, y - half_y - 0.69, x + half_x + 0.69, y + half_y + 0.69)
                continue
            # arrays of more than three rows and columns need the wider space one way
            pitch_y = 0.48 if cols > 3 and rows > 3 else 0.41
            half_x, half_y = self.cuts(CUT[metal], x, y, cols, rows, 0.19, 0.41, pitch_y)
            for pad in (metal, metal + 1):
                self.box(METAL[pad], x - half_x - 0.105, y - half_y - 0.105, x + half_x + 0.105, y + half_y + 0.105)

    def vias_along(self, x1, x2, y, low, high, step, cols=1, rows=1):
        """Via stacks at a set step along a horizontal bar."""
        count = max(1, int((x2 - x1) / step) + 1)
        start = (x1 + x2 - (count - 1) * step) / 2
        for i in range(count):
            self.via(start + i * step, y, low, high, cols, rows)

    def label(self, net, metal, x, y):
        index = self.layout.layer(METAL[metal][0], TEXT)
        self.top.shapes(index).insert(db.DText(net, db.DTrans(x, y)))

    # devices

    def pcell(self, name, **values):
        key = (name, tuple(sorted(values.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", values)
        return self.variants[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def mos(self, kind, x, y, w, l, ng=1):
        cell = self.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        self.place(cell, x, y)
        return Mos(self, cell, x, y, w / ng, l, ng)

    def rppd(self, x, y, l, w=0.5):
        """Straight rppd, returning the centres of its two contact heads."""
        self.place(self.pcell("rppd", w=f"{w:g}u", l=f"{l:g}u", b="0"), x, y)
        return [db.DPoint(x + w / 2, y - 0.28), db.DPoint(x + w / 2, y + l + 0.28)]

    def cmim(self, x, y, side):
        self.place(self.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u"), x, y)

    def mim_top(self, x, y, side, at, down_to, left=False, cols=1, rows=1):
        """Top plate led out to one side at height at and down to metal down_to. Returns the via's place."""
        sign, edge = (-1, x) if left else (1, x + side)
        # the stub is as tall as the top via's pad, to leave no notch beside the plate
        half = max(1.0, ((rows + 1) // 2 - 1) * 0.42 + 0.9)
        reach = max(3.6, 2.7 + ((cols + 1) // 2 - 1) * 0.42 + 0.9)
        self.box(METAL[6], edge - sign, y + at - half, edge + sign * reach, y + at + half)
        self.box(METAL[5], edge + sign * 1.7, y + at - 0.8, edge + sign * 3.6, y + at + 0.8)
        point = db.DPoint(edge + sign * 2.7, y + at)
        self.via(point.x, point.y, down_to, 6, cols, rows)
        return point

    def mim_bottom(self, x, y, side, at, down_to, left=True, cols=1, rows=1):
        """Bottom plate led out to one side at height at and down to metal down_to. Returns the via's place."""
        sign, edge = (-1, x) if left else (1, x + side)
        self.box(METAL[5], edge, y + at - 0.5, edge + sign * 2.6, y + at + 0.5)
        point = db.DPoint(edge + sign * 2.0, y + at)
        self.via(point.x, point.y, down_to, 5, cols, rows)
        return point

    def link(self, x, y, trunk, low=2, cols=1, rows=1):
        """Metal-2 stub from a point on metal low to the metal-3 trunk at x = trunk."""
        if low < 2:
            self.via(x, y, low, 2, cols, rows)
        self.hwire(2, min(x, trunk) - 0.2, max(x, trunk) + 0.2, y, 0.4 if rows == 1 else 0.81)
        self.via(trunk, y, 2, 3, 2 if rows > 1 else 1, rows)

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
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(os.path.join(OUT, f"{self.name}.gds"), options)


class Mos:
    """A placed transistor with its strip and gate positions."""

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

    def strap(self, strips, height, x1=None, x2=None, trunk=None, rows=1, width=0.4):
        """Via1 on each strip at height (above the active's bottom), joined by a metal-2 bar, out to a metal-3 trunk."""
        if trunk is not None:
            x2 = trunk + 0.2
            self.block.via(trunk, self.y + height, 2, 3)
        y = self.y + height
        for x in strips:
            self.block.via(x, y, 1, 2, rows=rows)
        left = min(strips) - 0.2 if x1 is None else x1
        right = max(strips) + 0.2 if x2 is None else x2
        self.block.hwire(2, left, right, y, width)
        return y

    def gate(self, x1=None, x2=None):
        """Poly bar over the fingers with contacts and a metal-1 bar. Returns its centre height."""
        b = self.block
        bar = self.top + 0.5, self.top + 0.86
        for x in self.gates:
            b.box(POLY, x, self.top + 0.18, x + self.l, bar[0])
        left, right = self.gates[0], self.gates[-1] + self.l
        b.box(POLY, left, bar[0], right, bar[1])
        b.contacts(left + 0.07, bar[0] + 0.03, right - 0.07, bar[1] - 0.03)
        b.box(METAL[1], left if x1 is None else x1, bar[0], right if x2 is None else x2, bar[1])
        return (bar[0] + bar[1]) / 2


def rcg():
    b = Block("obl_rcg")
    width, height = 118.0, 64.0
    b.ring(0, 0, width, height)

    # common-gate device over the input sink
    sink = b.mos("nmos", 4, 5, 50, 1, 25)
    cg = b.mos("nmos", 4, 12, 260, 0.25, 26)
    ysv = sink.strap(sink.sources(), 0.45, x1=0.3, width=0.7)
    ysi = sink.strap(sink.drains(), 1.55, width=0.7)
    yci = cg.strap(cg.sources(), 1, rows=2, width=0.81)
    ycd = cg.strap(cg.drains(), 9, x2=43, rows=2, width=0.81)
    ycg = cg.gate()
    ysg = sink.gate(x2=48.6)
    # substrate tie above the common gate, out of the left ring, so that no part of its
    # N+ active lies more than 20 um from a tie (LU.b); the ring lies 20.7 um from its top right corner
    b.tap(0.6, cg.top + 1.5, cg.right + 0.3, cg.top + 2.1, False)

    # input plate over both bars, pin at its left end
    b.box(METAL[3], 1.5, ysi - 0.35, sink.right, yci + 0.4)
    b.vias_along(sink.strips[0], sink.strips[-1], ysi, 2, 3, 1.0)
    b.vias_along(cg.strips[0], cg.strips[-1], yci, 2, 3, 1.0, rows=2)
    b.label("in", 3, 2.2, (ysi + yci) / 2)

    # sink's return on a metal-3 strap over its source bar, pin at its left end
    b.box(METAL[3], 0.1, ysv - 0.65, sink.right, ysv + 0.35)
    b.vias_along(sink.strips[0], sink.strips[-1], ysv, 2, 3, 1.0)
    b.via(0.3, ysv, 1, 3, rows=2)
    b.label("vss", 3, 1.0, ysv - 0.15)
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

    # filter capacitor, an nmos on vss beside the resistors, gate joined to the sink's
    cap = b.mos("nmos", 52, 7, 72, 10, 6)
    yc = cap.strap(cap.strips, 0.5, x1=49.9)
    b.via(50.45, yc, 2, 3, cols=2)
    b.box(METAL[3], sink.right - 0.5, ysv - 0.65, 51.0, ysv + 0.35)
    b.box(METAL[3], 49.9, ysv - 0.65, 51.0, yc + 0.3)
    ycg_cap = cap.gate(x1=second[0].x - 0.2)
    b.via(second[0].x, ycg_cap, 1, 2)
    b.vwire(2, second[0].x, second[0].y, ycg_cap)
    b.write()


def capacitor_rows(b, kind, x, y, rows, w, l, ng, pitch, tap, gate_x):
    """Rows of one MOS capacitor, each over its own tap strip, with the channel strips tied down to
    the strip and the gate bar doubled on metal 2 out to x = gate_x. Returns the gate bars' heights."""
    bars = []
    for index in range(rows):
        row_y = y + index * pitch
        cap = b.mos(kind, x, row_y, w, l, ng)
        b.tap(tap[0], row_y - 1.2, tap[1], row_y - 0.6, kind == "pmos")
        for strip in cap.strips:
            b.box(METAL[1], strip - 0.08, row_y - 0.7, strip + 0.08, row_y)
        bar = cap.gate()
        b.vias_along(cap.gates[0] + 1.0, cap.gates[-1] + l - 1.0, bar, 1, 2, 5.0)
        b.hwire(2, cap.gates[0], gate_x + 0.2, bar)
        bars.append(bar)
    return bars


def regamp():
    b = Block("obl_regamp")
    width, height = 212.0, 176.0
    b.ring(0, 0, width, height)
    trunk_pb, trunk_vs = 132.5, 135.0
    trunk_out, trunk_in, trunk_pgate = 172.0, 174.0, 176.0

    # source capacitor xcvs, ten rows of 12 fingers on vss taps joined to the ring
    pitch = 12.8
    bars = capacitor_rows(b, "nmos", 4, 4, 10, 120, 10, 12, pitch, (0.6, 130.5), trunk_vs)
    for bar in bars:
        b.via(trunk_vs, bar, 2, 4, rows=2)

    # compensation capacitor xcc beside it, on the tap of the seventh row
    cc = b.mos("nmos", 140, 4 + 6 * pitch, 32, 10, 4)
    b.tap(131.3, cc.y - 1.2, cc.right + 0.3, cc.y - 0.6, False)
    b.box(METAL[1], 130.0, cc.y - 1.2, 131.8, cc.y - 0.6)
    for strip in cc.strips:
        b.box(METAL[1], strip - 0.08, cc.y - 0.7, strip + 0.08, cc.y)
    ycc = cc.gate()

    # input device, its source bar on the tap of the eighth row
    amp = b.mos("nmos", 140, 4 + 7 * pitch - 1.5, 162, 0.5, 12)
    yv = amp.strap(amp.sources(), 0.6, x1=128.5, rows=2, width=0.81)
    yd = amp.strap(amp.drains(), 7, x2=trunk_out + 0.2, rows=2, width=0.81)
    b.via(trunk_out, yd, 2, 3, cols=2, rows=2)
    yamp = amp.gate(x2=amp.right + 1.4)
    # substrate tie under it, its source strips dropped onto the tie, so that no part of its
    # 13.5 um fingers lies more than 20 um from a tie (LU.b); the nearest other ties lie 20.2 to 22.7 um from its top
    b.tap(amp.x - 0.3, amp.y - 1.2, amp.right + 0.3, amp.y - 0.6, False)
    for strip in amp.sources():
        b.box(METAL[1], strip - 0.08, amp.y - 0.7, strip + 0.08, amp.y)
    b.link(amp.right + 0.8, yamp, trunk_in, low=1, cols=3, rows=2)

    # amplifier's return on a metal-3 strap over its source bar, tied to the ring through the row tap
    b.box(METAL[3], 128.5, yv - 0.5, amp.right, yv + 0.5)
    b.vias_along(amp.strips[0], amp.strips[-1], yv, 2, 3, 1.0, rows=2)
    b.via(129.6, yv, 1, 3, cols=2)
    b.label("vss", 3, 129.0, yv)

    # load in a well of its own on vs
    b.box(NWELL, 137.5, 110, 170, 128)
    b.ring(138, 110.5, 169.5, 127.5, well=True)
    load = b.mos("pmos", 140, 113, 396, 0.35, 33)
    ys = load.strap(load.sources(), 1, x1=trunk_vs - 0.4, rows=2, width=0.81)
    b.via(138.3, ys, 1, 2)
    b.via(trunk_vs, ys, 2, 4, cols=2, rows=2)
    yl = load.strap(load.drains(), 3, x2=trunk_out + 0.2, rows=2, width=0.81)
    b.via(trunk_out, yl, 2, 3, cols=2, rows=2)
    yg = load.gate(x2=load.right + 1.4)
    b.link(load.right + 0.8, yg, trunk_pgate, low=1, cols=3, rows=2)

    # vdd well: current source xtop and the pb_amp capacitor xcpb
    b.box(NWELL, 1.5, 131.5, width - 1.5, 174.1)
    b.ring(2, 132, width - 2, 173.6, well=True)
    bars_pb = capacitor_rows(b, "pmos", 4, 135.5, 3, 120, 10, 12, pitch, (2.6, 130.5), trunk_pb)
    for bar in bars_pb:
        b.via(trunk_pb, bar, 2, 3)
    # xtop in two halves of 22 fingers with well ties beside and between them, so that
    # no part of its 36 um fingers is more than 20 um from a tie
    top = b.mos("pmos", 140, 135.5, 792, 1, 22)
    half = b.mos("pmos", 172.6, 135.5, 792, 1, 22)
    ytv = top.strap(top.sources() + half.sources(), 1, x2=width - 2.1, rows=2, width=0.81)
    for tie in (138.8, 171.3):
        b.tap(tie, 133.2, tie + 0.6, top.top, True)
        b.via(tie + 0.3, ytv, 1, 2, rows=2)
    b.via(width - 2.3, ytv, 1, 2, rows=2)
    ytd = top.strap(top.drains() + half.drains(), 3, x1=trunk_vs - 0.4, rows=2, width=0.81)
    b.via(trunk_vs, ytd, 2, 4, cols=2, rows=2)
    ytg = top.gate(x1=trunk_pb - 0.5, x2=half.gates[0] + 1.0)
    half.gate()
    b.via(trunk_pb + 0.2, ytg, 1, 2, cols=2)
    b.box(METAL[2], trunk_pb - 0.3, bars_pb[-1] - 0.2, trunk_pb + 0.8, ytg + 0.2)

    # supply plate over the current source, wider than it is long, pin at its right end
    b.box(METAL[3], top.strips[0] - 0.2, ytv - 0.5, width - 2.0, ytv + 20.0)
    b.vias_along(top.strips[0], half.strips[-1], ytv, 2, 3, 1.0, rows=2)
    b.label("vdd", 3, width - 3.0, ytv)

    # bias resistors, five 49 um segments each: in, pgate at the middle join, nb_amp
    segments = [b.rppd(184 + 2 * i, 76, 49) for i in range(10)]
    for index, (one, other) in enumerate(zip(segments, segments[1:])):
        a, c = (one[1], other[1]) if index % 2 == 0 else (one[0], other[0])
        b.hwire(1, a.x - 0.2, c.x + 0.2, a.y, 0.3)
    b.link(segments[0][0].x, segments[0][0].y, trunk_in, low=1)
    middle = (segments[4][1].x + segments[5][1].x) / 2
    b.via(middle, segments[4][1].y, 1, 2)
    b.hwire(2, trunk_pgate - 0.2, middle + 0.2, segments[4][1].y)
    end = segments[9][0]
    b.via(end.x, end.y, 1, 2)
    b.hwire(2, end.x - 0.2, end.x + 4.0, end.y)
    b.label("nb_amp", 2, end.x + 3.0, end.y)

    # compensation resistor from out to the capacitor's gate
    zero = b.rppd(178.75, 93, 8, w=1)
    b.link(zero[1].x, zero[1].y, trunk_out, low=1)
    b.via(zero[0].x, zero[0].y, 1, 2)
    b.via(zero[0].x, ycc, 1, 2)
    b.vwire(2, zero[0].x, ycc, zero[0].y)

    # coupling capacitor, top plate on in, bottom plate on pgate, leads out to the right
    b.cmim(138, 4, 67)
    upper = b.mim_top(138, 4, 67, 40, 2, cols=4, rows=3)
    b.link(upper.x, upper.y, trunk_in, rows=2)
    lower = b.mim_bottom(138, 4, 67, 20, 2, left=False, cols=3, rows=2)
    b.link(lower.x, lower.y, trunk_pgate, rows=2)

    # trunks
    b.vwire(4, trunk_vs, bars[0] - 0.5, ytd + 0.6, 2.0)
    b.vwire(3, trunk_pb, bars_pb[0] - 0.3, bars_pb[-1] + 0.3, 0.6)
    b.vwire(3, trunk_out, yd - 0.5, yl + 0.5, 1.0)
    b.vwire(3, trunk_in, upper.y - 0.6, yamp + 0.6, 1.2)
    b.vwire(3, trunk_pgate, lower.y - 0.5, yg + 0.5, 0.81)
    b.label("out", 3, trunk_out, (yd + yl) / 2)
    b.label("in", 3, trunk_in, yamp)
    b.label("pb_amp", 3, trunk_pb, (bars_pb[0] + bars_pb[1]) / 2)
    b.write()


class Trunks:
    """Vertical metal-3 lines, one a net, drawn last over the span of their taps."""

    def __init__(self, block, nets, x, pitch=0.8):
        self.block, self.x, self.points = block, {net: x + i * pitch for i, net in enumerate(nets)}, {}

    def tap(self, net, y, metal, rows=1):
        """Via from metal 2 or 4 onto the trunk."""
        x = self.x[net]
        self.block.via(x, y, min(metal, 3), max(metal, 3), rows=rows)
        self.points.setdefault(net, []).append(y)

    def near(self, net, x, y, low=2, rows=1):
        """Metal-2 stub from a point on metal low to the trunk."""
        if low < 2:
            self.block.via(x, y, low, 2)
        self.block.hwire(2, min(x, self.x[net]) - 0.2, max(x, self.x[net]) + 0.2, y)
        self.tap(net, y, 2, rows)

    def far(self, net, x, y, low, rise=None):
        """Metal-4 stub from a point on metal low (optionally up a metal-3 riser first) to the trunk."""
        if rise is not None:
            self.block.via(x, y, low, 3)
            self.block.vwire(3, x, min(y, rise), max(y, rise))
            y, low = rise, 3
        if low < 4:
            self.block.via(x, y, low, 4)
        self.block.hwire(4, min(x, self.x[net]) - 0.2, max(x, self.x[net]) + 0.2, y)
        self.tap(net, y, 4)

    def up(self, net, y):
        """Via stack from the trunk up to a top-metal plate."""
        self.block.via(self.x[net], y, 3, 6)
        self.points.setdefault(net, []).append(y)

    def draw(self):
        for net, ys in self.points.items():
            self.block.vwire(3, self.x[net], min(ys) - 0.2, max(ys) + 0.2)


def row(b, trunks, x, y, tap, parts, heights, buses, gap=0.8, cuts=1):
    """Transistors side by side over one tap strip, with source and drain nets on metal-2 bars
    at the given heights and gate nets on metal-2 buses above. A part whose three nets are
    the tap's is a dummy. Returns the height of the row's top."""
    placed = []
    for kind, w, l, ng, drain, gate, source in parts:
        mos = b.mos(kind, x, y, w, l, ng)
        placed.append((mos, drain, gate, source))
        x = mos.right + gap
    first, last = placed[0][0].x, placed[-1][0].right
    b.tap(first - 0.3, y - 1.2, last + 0.3, y - 0.6, tap == "vdd")
    b.taps.append((first - 0.3, last + 0.3, y - 0.9))
    trunks.near(tap, first - 0.1, y - 0.9, low=1)
    top = max(mos.top for mos, *_ in placed)
    reach = {}
    for mos, drain, gate, source in placed:
        for index, strip in enumerate(mos.strips):
            net = source if index % 2 == 0 else drain
            if net == tap:
                b.box(METAL[1], strip - 0.08, y - 0.7, strip + 0.08, y)
            else:
                b.box(METAL[1], strip - 0.2, y + heights[net] - 0.2, strip + 0.2, y + heights[net] + 0.2)
                b.via(strip, y + heights[net], 1, 2)
                reach[net] = max(reach.get(net, strip), strip)
        middle = (mos.gates[0] + mos.gates[-1] + mos.l) / 2
        if drain == gate == source == tap:
            bar = mos.gate(x1=mos.strips[0] - 0.08)
            b.box(METAL[1], mos.strips[0] - 0.08, mos.top, mos.strips[0] + 0.08, bar)
            continue
        bar = mos.gate()
        bus = top + 0.68 + 0.8 * buses.index(gate)
        if abs(bar - bus) > 0.01:
            b.box(METAL[1], middle - 0.2, bar, middle + 0.2, bus + 0.2)
        b.via(middle, bus, 1, 2)
        reach[gate, "gate"] = max(reach.get((gate, "gate"), middle), middle)
    for net, height in heights.items():
        trunks.near(net, reach[net], y + height, rows=cuts)
    for index, gate in enumerate(buses):
        trunks.near(gate, reach[gate, "gate"], top + 0.68 + 0.8 * index)
    return top + 0.68 + 0.8 * len(buses)


def halves(kind, w, l, ng, nets, order):
    """Devices split into halves of equal fingers, placed by letter in order between two dummies."""
    parts = [(kind, 2 * w / ng, l, 2) + (("vss",) * 3 if kind == "nmos" else ("vdd",) * 3)]
    for letter in order:
        parts.append((kind, w / 2, l, ng // 2) + nets[letter])
    return parts + parts[:1]


def mirror():
    b = Block("obl_mirror")
    nets = ["vss", "vdd", "gm", "drain", "sense", "xn", "fx", "yn", "fy", "fxs", "fxo", "fys", "fyo", "xp", "yp",
            "cxn", "cyn", "vcn", "vcs", "vcnd", "nbf", "pcf", "pcd", "pbf", "nb_in", "pb_mir", "t"]
    trunks = Trunks(b, nets, 3.0)
    left = 27.0

    # long filter and bias resistors, vertical segments
    ends = {}
    chains = [("nb_in", "nbf", [48] * 4), ("pb_mir", "pbf", [48] * 4), ("pcd", "pcf", [48] * 4), ("vcs", "vcn", [13.5, 13.5])]
    x = left
    for start, finish, lengths in chains:
        segments = []
        for length in lengths:
            segments.append(b.rppd(x, 4, length))
            x += 1.6
        for index, (one, other) in enumerate(zip(segments, segments[1:])):
            a, c = (one[1], other[1]) if index % 2 == 0 else (one[0], other[0])
            b.hwire(1, a.x - 0.2, c.x + 0.2, a.y, 0.3)
        ends[start], ends[finish] = segments[0][0], segments[-1][0]
    vcn = b.rppd(x, 4, 22.5)
    b.hwire(1, ends["vcn"].x - 0.2, vcn[0].x + 0.2, vcn[0].y, 0.3)
    ends["vcnd"] = vcn[1]
    for index, net in enumerate(["nb_in", "nbf", "pb_mir", "pbf", "pcd", "pcf", "vcs", "vcn", "vcnd"]):
        trunks.far(net, ends[net].x, ends[net].y, 1, rise=30 + 1.5 * index)

    # capacitors, plates out to the left
    caps = [(60, 4, 40, "vss", "nbf", 2), (106, 4, 40, "pbf", "vdd", 10), (152, 4, 40, "pcf", "vdd", 18),
            (118, 58, 27, "gm", "sense", 2), (151, 58, 20, "vss", "vcn", 10), (177, 58, 20, "vss", "vcs", 4)]
    for cx, cy, side, bottom, top, at in caps:
        b.cmim(cx, cy, side)
        point = b.mim_bottom(cx, cy, side, at, 4)
        trunks.far(bottom, point.x, point.y, 4)
        point = b.mim_top(cx, cy, side, at + 4, 4, left=True)
        trunks.far(top, point.x, point.y, 4)

    # level shift and bias devices
    y = 57.0
    y = row(b, trunks, left, y, "vss", [("nmos", 6, 1, 3, "gm", "nbf", "vss"), ("nmos", 8, 1, 4, "pcd", "nbf", "vss")],
            {"gm": 0.6, "pcd": 1.4}, ["nbf"]) + 2.5
    y = row(b, trunks, left, y, "vss", [("nmos", 40, 2, 4, "vdd", "sense", "gm"), ("nmos", 2, 1, 1, "vcnd", "vcnd", "vss")],
            {"vcnd": 0.6, "gm": 1.4, "vdd": 2.2}, ["sense", "vcnd"]) + 2.5

    # cancellation sinks, interdigitated
    sinks = [("nmos", 4, 1, 2, "vss", "vss", "vss")]
    for letter, fingers in zip("xyxyyxyx", (4, 5, 4, 4, 4, 4, 5, 4)):
        sinks.append(("nmos", 2 * fingers, 1, fingers, "c" + letter + "n", "nbf", "vss"))
    sinks.append(sinks[0])
    y = row(b, trunks, left, y, "vss", sinks, {"cxn": 0.6, "cyn": 1.6}, ["nbf"], cuts=2) + 2.5
    cascodes = [("nmos", 10, 1, 2, "vss", "vss", "vss")]
    for letter in "xyyx":
        cascodes.append(("nmos", 15, 0.5, 3, "xn", "vcs", "cxn") if letter == "x" else ("nmos", 16, 1, 4, "yn", "vcs", "cyn"))
    cascodes.append(cascodes[0])
    y = row(b, trunks, left, y, "vss", cascodes, {"xn": 0.6, "cxn": 1.6, "yn": 2.6, "cyn": 3.6}, ["vcs"], cuts=2) + 2.5

    # fold and its cascodes, each pair common-centroid
    fold = {"a": ("fxs", "fx", "vss"), "b": ("fxo", "fx", "vss"), "c": ("fys", "fy", "vss"), "d": ("fyo", "fy", "vss")}
    y = row(b, trunks, left, y, "vss", halves("nmos", 96, 1, 12, fold, "acbddbca"),
            {"fxs": 0.6, "fxo": 1.6, "fys": 2.6, "fyo": 3.6}, ["fx", "fy"], cuts=2) + 2.5
    cascode = {"a": ("fx", "vcn", "fxs"), "b": ("xp", "vcn", "fxo"), "c": ("fy", "vcn", "fys"), "d": ("yp", "vcn", "fyo")}
    y = row(b, trunks, left, y, "vss", halves("nmos", 96, 0.5, 12, cascode, "acbddbca"),
            {"fx": 0.6, "xp": 1.6, "fy": 2.6, "yp": 3.6, "fxs": 4.6, "fxo": 5.6, "fys": 6.6, "fyo": 7.6}, ["vcn"], cuts=2) + 3.0

    # unit array, common-centroid: input units i, copies a to d, the timing copy t in the middle, dummies x at both ends
    order = "x i a c d b b i d t c i a a c d b i x"
    drains = {"i": "drain", "a": "xn", "b": "fx", "c": "yn", "d": "fy", "t": "t"}
    pitch = 6.6
    resistor_y = y + 2.3
    unit_y = resistor_y + 7.2
    b.box(NWELL, left - 1.5, unit_y - 3.0, left + 19 * pitch + 1.0, unit_y + 28.0)
    b.ring(left - 1.0, unit_y - 2.5, left + 19 * pitch + 0.5, unit_y + 27.5, well=True)
    trunks.near("vdd", left - 0.7, unit_y - 2.2, low=1)
    reach = {}
    for slot, letter in enumerate(order.split()):
        x = left + slot * pitch
        unit = b.mos("pmos", x, unit_y, 20, 1, 4)
        head = b.rppd(x + 1.91, resistor_y, 2, w=2)
        b.box(METAL[1], unit.strips[0] - 0.08, unit_y - 1.3, unit.strips[-1] + 0.08, unit_y - 0.9)
        for index, strip in enumerate(unit.strips):
            if index % 2 == 0 or letter == "x":
                b.box(METAL[1], strip - 0.08, unit_y - 1.0, strip + 0.08, unit_y)
            else:
                height = unit_y + 0.55 + 0.85 * "iabcdt".index(letter)
                b.box(METAL[1], strip - 0.2, height - 0.2, strip + 0.2, height + 0.2)
                b.via(strip, height, 1, 2)
                reach[drains[letter]] = strip
        b.via(unit.strips[2], unit_y - 1.1, 1, 2, cols=2)
        b.vwire(2, unit.strips[2], head[1].y, unit_y - 1.1, 0.81)
        b.via(unit.strips[2], head[1].y, 1, 2, cols=2)

        # supply end of the resistor straight up to the plate
        b.box(METAL[1], head[0].x - 1.0, head[0].y - 1.05, head[0].x + 1.0, head[0].y + 0.15)
        b.via(head[0].x, head[0].y - 0.6, 1, 6, cols=4, rows=2)
        if letter == "x":
            bar = unit.gate(x1=unit.strips[0] - 0.08)
            b.box(METAL[1], unit.strips[0] - 0.08, unit.top, unit.strips[0] + 0.08, bar)
            b.box(METAL[1], head[0].x - 1.3, head[0].y - 0.15, head[0].x - 0.9, head[1].y + 0.15)
            b.hwire(1, head[0].x - 1.3, head[0].x, head[1].y, 0.3)
        else:
            bar = unit.gate()
            middle = (unit.gates[0] + unit.gates[-1] + 1) / 2
            b.via(middle, bar, 1, 2)
            reach["gm"] = middle
    for index, letter in enumerate("iabcdt"):
        trunks.near(drains[letter], reach[drains[letter]], unit_y + 0.55 + 0.85 * index, rows=2)
    trunks.near("gm", reach["gm"], unit_y + 5.68)

    # cancellation sources and their reference, in the same well
    y = unit_y + 9.0
    sources = [("pmos", 8, 2, 2, "vdd", "vdd", "vdd"), ("pmos", 4, 2, 1, "xp", "pcf", "vdd"), ("pmos", 4, 2, 1, "yp", "pcf", "vdd")]
    for letter in "xy":
        sources.append(("pmos", 56, 2, 7, letter + "p", "pcf", "vdd"))
    sources.append(("pmos", 32, 2, 4, "pcd", "pcd", "vdd"))
    for letter in "yx":
        sources.append(("pmos", 56, 2, 7, letter + "p", "pcf", "vdd"))
    sources += [("pmos", 4, 2, 1, "yp", "pcf", "vdd"), ("pmos", 4, 2, 1, "yp", "pcf", "vdd"), ("pmos", 4, 1, 1, "vcs", "pbf", "vdd"),
                ("pmos", 10, 2, 2, "vdd", "pbf", "vdd"), sources[0]]
    row(b, trunks, left + 1.5, y, "vdd", sources, {"xp": 0.6, "yp": 1.4, "pcd": 2.2, "vcs": 3.0}, ["pcf", "pcd", "pbf"])

    # supply plates on top metal 1: vdd over the well, vss over the fold and the sinks
    x1, x2, y = b.taps[-1]
    b.vias_along(x1 + 1.0, x2 - 1.0, y, 1, 6, 5.0, cols=3)
    trunks.up("vdd", unit_y + 12.0)
    plate_right = left + 19 * pitch + 5.0
    b.box(METAL[6], trunks.x["vdd"] - 0.9, unit_y + 11.1, left, unit_y + 12.9)
    # two straps, one over the resistors and one over the sources' taps, joined at both ends
    # (top metal 1 wider than 30 um would need slits)
    b.box(METAL[6], left - 1.5, resistor_y - 2.2, plate_right, resistor_y + 0.5)
    b.box(METAL[6], left - 1.5, unit_y + 6.5, plate_right, unit_y + 14.0)
    b.box(METAL[6], left - 1.5, resistor_y - 2.2, left + 3.0, unit_y + 14.0)
    b.box(METAL[6], plate_right - 6.0, resistor_y - 2.2, plate_right, unit_y + 14.0)
    b.label("vdd", 6, plate_right - 3.0, unit_y + 3.0)
    for x1, x2, y in b.taps[2:6]:
        b.vias_along(x1 + 1.0, x2 - 1.0, y, 1, 6, 5.0, cols=3)
    low, high = b.taps[2][2] - 1.0, b.taps[5][2] + 1.0
    right = max(x2 for x1, x2, y in b.taps[2:6]) + 3.0
    trunks.up("vss", (low + high) / 2)
    b.box(METAL[6], trunks.x["vss"] - 0.9, (low + high) / 2 - 0.9, left, (low + high) / 2 + 0.9)
    b.box(METAL[6], left - 1.5, low, right, high)
    b.label("vss", 6, right - 1.5, (low + high) / 2)

    top = unit_y + 29.0
    width = 200.0
    b.ring(0, 0, width, top + 1.0)
    trunks.tap("vss", 0.3, 1)
    trunks.draw()
    for net in ("drain", "sense", "xp", "xn", "yp", "yn", "t", "nb_in", "pb_mir"):
        b.label(net, 3, trunks.x[net], sum(trunks.points[net]) / len(trunks.points[net]))
    b.write()


if __name__ == "__main__":
    os.chdir(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
    cells = sys.argv[1:] or ["obl_rcg", "obl_regamp", "obl_mirror"]
    for cell in cells:
        globals()[cell.removeprefix("obl_")]()
