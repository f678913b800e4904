#==============================================================================
# blechop_core.py   Chopped core layout, drawn with klayout.db
#==============================================================================

import os
import sys

import klayout.db as db

KIT = os.environ.get("KLAYOUT_PATH", os.path.join(os.environ.get("PDK_ROOT", ""),
                                                 "ihp-sg13g2/libs.tech/klayout"))
sys.path.insert(0, os.path.join(KIT, "python"))
sys.path.insert(0, os.path.join(KIT, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

#------------------------------------------------------------------------------
# Layers and rules
#------------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

PITCH_EXTRA = 0.38          # finger pitch is l plus this
CUT         = 0.19
COLUMN      = 1.2           # vertical pitch of one row's Metal3 columns
TRACK       = 0.8           # Metal4 channel pitch
STRAP       = 0.8           # Metal2 strap pitch beside a device

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("blechop_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def hwire(name, x0, x1, y, width):
    rect(name, x0, y - width / 2, x1, y + width / 2)


def vwire(name, x, y0, y1, width):
    rect(name, x - width / 2, y0, x + width / 2, y1)


def via(x, y, low, high):
    """Via stack from metal low to metal high, pads on the metals between."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last):
        cut = VIAS[level]
        if cut == "TopVia1":
            rect(cut, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            rect("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
            rect("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
            continue
        rect(cut, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    for level in range(first + 1, last):
        if METALS[level] != "TopMetal1":
            rect(METALS[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def pcell(name, x, y, rotation=0, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = db.DCplxTrans(1.0, rotation, False, x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell


def label(name, metal, x0, y0, x1, y1):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 2)).insert(db.DBox(x0, y0, x1, y1))
    top.shapes(layout.layer(number, 25)).insert(db.DText(name, db.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))


def snap(value, grid=0.005):
    return round(value / grid) * grid


#------------------------------------------------------------------------------
# Transistors
#------------------------------------------------------------------------------

pins = []                   # (net, x, y, row) where a Metal3 column starts


class Device:
    """A row of fingers: one PCell, its gate bars, straps and columns."""

    def __init__(self, kind, wf, l, strips, gates, gap=1.2):
        self.kind, self.wf, self.l = kind, wf, l
        self.strips, self.gates, self.gap = strips, gates, gap
        self.ng = len(gates)
        assert len(strips) == self.ng + 1
        self.pitch = l + PITCH_EXTRA
        self.active = self.ng * self.pitch + 0.3
        rail = "VDD" if kind == "p" else "VSS"
        self.rail = rail
        self.straps = [net for net in dict.fromkeys(strips) if net != rail]
        self.bars = []
        start = 0
        for index in range(1, self.ng + 1):
            if index == self.ng or gates[index] != gates[start]:
                self.bars.append((gates[start], start, index - 1))
                start = index
        self.columns = len(self.straps) + sum(1 for bar in self.bars if bar[0] != rail)
        self.width = max(self.active, self.columns * COLUMN + 1.2)

    def depth(self):
        """Extent beyond the active on the rail side."""
        return self.wf + 0.6 + len(self.straps) * STRAP

    def strip_x(self, index):
        return self.x + 0.15 + index * self.pitch

    def finger_x(self, index):
        return self.x + 0.34 + index * self.pitch

    def draw(self, x0, row):
        """Draw the device in the slot of the row that starts at x0."""
        self.x = x0 + (self.width - self.active) / 2
        up = row.sign                           # +1 rail above (PMOS), -1 rail below
        base = row.y if up > 0 else row.y - self.wf
        model = "pmosHV" if self.kind == "p" else "nmosHV"
        pcell(model, self.x, base, w="%gu" % (self.wf * self.ng), l="%gu" % self.l, ng=str(self.ng))
        edge_rail = base + self.wf if up > 0 else base      # active edge facing the rail
        edge_gate = base if up > 0 else base + self.wf      # active edge facing the channel

        # columns of this slot
        grid = [c for c in row.grid if x0 + 0.35 <= c <= x0 + self.width - 0.35]
        assert len(grid) >= self.columns, (self.strips, len(grid), self.columns)
        used = []

        def column(near):
            choice = min((c for c in grid if c not in used), key=lambda c: abs(c - near))
            used.append(choice)
            return choice

        # gate bars
        for net, first, last in self.bars:
            x0b, x1b = self.finger_x(first), self.finger_x(last) + self.l
            if net == self.rail:
                ybar = edge_rail + up * 0.4
            else:
                ybar = edge_gate - up * 0.4
            rect("GatPoly", x0b, ybar - 0.22, x1b, ybar + 0.22)
            for finger in range(first, last + 1):
                fx = self.finger_x(finger)
                rect("GatPoly", fx, ybar, fx + self.l, (edge_rail if net == self.rail else edge_gate))
            count = max(1, int((x1b - x0b - 0.14 + 0.18) / 0.34))
            span = count * 0.34 - 0.18
            cx = snap((x0b + x1b - span) / 2)
            for k in range(count):
                rect("Cont", cx + k * 0.34, ybar - 0.08, cx + k * 0.34 + 0.16, ybar + 0.08)
            if net == self.rail:
                rect("Metal1", self.strip_x(first) - 0.15, ybar - up * 0.15,
                     self.strip_x(last + 1) + 0.15, row.rail_edge)
                continue
            col = column((x0b + x1b) / 2)
            rect("Metal1", min(x0b, col - 0.2), ybar - 0.15, max(x1b, col + 0.2), ybar + 0.15)
            via(col, ybar, "Metal1", "Metal3")
            pins.append((net, col, ybar + up * 0.2, row))

        # source and drain straps
        for index, net in enumerate(self.strips):
            sx = self.strip_x(index)
            inner = edge_rail - up * 0.3
            if net == self.rail:
                rect("Metal1", sx - 0.15, inner, sx + 0.15, row.rail_edge)
                continue
            level = self.straps.index(net)
            ys = edge_rail + up * (0.6 + level * STRAP)
            rect("Metal1", sx - 0.15, inner, sx + 0.15, ys + up * 0.2)
            via(sx, ys, "Metal1", "Metal2")
        for level, net in enumerate(self.straps):
            ys = edge_rail + up * (0.6 + level * STRAP)
            xs = [self.strip_x(i) for i, n in enumerate(self.strips) if n == net]
            col = column(sum(xs) / len(xs))
            hwire("Metal2", min(xs + [col]) - 0.2, max(xs + [col]) + 0.2, ys, 0.4)
            via(col, ys, "Metal2", "Metal3")
            pins.append((net, col, ys + up * 0.2, row))


class Row:
    def __init__(self, sign, y, phase):
        self.sign, self.y, self.phase = sign, y, phase
        self.grid = []
        self.rail_edge = None


def dummy(kind, wf, l):
    rail = "VDD" if kind == "p" else "VSS"
    return Device(kind, wf, l, [rail, rail], [rail], gap=0.8)


def mos(kind, wf, l, ng, a, b):
    """ng fingers between nets a (outer strips) and b."""
    strips = [a if i % 2 == 0 else b for i in range(ng + 1)]
    return Device(kind, wf, l, strips, ["G"] * ng)


def gated(device, gate):
    device.gates = [gate] * device.ng
    device.bars = [(gate, 0, device.ng - 1)]
    return device


def mosfet(kind, d, g, s, w, l, ng=1):
    device = mos(kind, w / ng, l, ng, s, d)
    return gated(device, g)


#------------------------------------------------------------------------------
# Floorplan of the transistor rows
#------------------------------------------------------------------------------

def mirror_strips(device):
    return Device(device.kind, device.wf, device.l, device.strips[::-1], device.gates[::-1])


# PMOS row, centre outward
top_sources = Device("p", 12, 2,
                     ["VDD", "VDD", "FOLDA", "VDD", "FOLDB", "VDD", "FOLDB", "VDD", "FOLDA", "VDD", "VDD"],
                     ["VDD"] + ["VBPT"] * 8 + ["VDD"])
p_left = [
    mosfet("p", "GATEB", "PH2B", "INP", 12, 0.45, 2),      # XSI3P
    mosfet("p", "GATEA", "PH1B", "INP", 12, 0.45, 2),      # XSI1P
    mosfet("p", "CASP", "PH1", "FOLDB", 10, 0.45, 2),      # XSO4
    mosfet("p", "CASP", "PH2", "FOLDA", 10, 0.45, 2),      # XSO1
    mosfet("p", "GATEPP", "VBPC", "CASP", 48, 1, 4),       # XMCPP
    mosfet("p", "GATEPP", "VABP", "GATENP", 3, 1, 1),      # XMABPP
    mosfet("p", "OUTP", "GATEPP", "VDD", 14, 0.5, 2),      # XMOPP
    dummy("p", 7, 0.5),
]
p_right = [
    mosfet("p", "GATEA", "PH2B", "INN", 12, 0.45, 2),      # XSI4P
    mosfet("p", "GATEB", "PH1B", "INN", 12, 0.45, 2),      # XSI2P
    mosfet("p", "CASN", "PH1", "FOLDA", 10, 0.45, 2),      # XSO3
    mosfet("p", "CASN", "PH2", "FOLDB", 10, 0.45, 2),      # XSO2
    mosfet("p", "GATEPN", "VBPC", "CASN", 48, 1, 4),       # XMCPN
    mosfet("p", "GATEPN", "VABP", "GATENN", 3, 1, 1),      # XMABPN
    mosfet("p", "OUTN", "GATEPN", "VDD", 14, 0.5, 2),      # XMOPN
    dummy("p", 7, 0.5),
]
p_bias = [                                                  # placed left of the P half
    mosfet("p", "IB_CORE", "IB_CORE", "VDD", 3, 2),        # XMB0
    mosfet("p", "VBN", "IB_CORE", "VDD", 3, 2),            # XMB1
    mosfet("p", "VBNC", "IB_CORE", "VDD", 3, 2),           # XMB3
    mosfet("p", "VBS", "IB_CORE", "VDD", 3, 2),            # XMB9
    mosfet("p", "VABN", "IB_CORE", "VDD", 3, 2),           # XMB8
    mosfet("p", "VBPC", "VBPC", "VDD", 1, 1.1),            # XMB6
    mosfet("p", "VABP", "VABP", "ABPMID", 2, 1),           # XMD2
    mosfet("p", "ABPMID", "ABPMID", "VDD", 1.5, 0.5),      # XMD1
]
p_cmfb = [
    mosfet("p", "VBPT", "VBPT", "VDD", 6.9, 2),            # XMCD
]

# NMOS row, centre outward
pair = Device("n", 15, 1,
              ["TAIL", "FOLDA", "TAIL", "FOLDB", "TAIL", "FOLDB", "TAIL", "FOLDA", "TAIL"],
              ["GATEA", "GATEA", "GATEB", "GATEB", "GATEB", "GATEB", "GATEA", "GATEA"])
n_left = [
    dummy("n", 15, 1),
    mosfet("n", "TAIL", "VBN", "VSS", 32, 2, 4),           # XMT, first half
    mosfet("n", "GATEB", "PH2", "INP", 6, 0.45, 2),        # XSI3N
    mosfet("n", "GATEA", "PH1", "INP", 6, 0.45, 2),        # XSI1N
    dummy("n", 20, 8),
    gated(Device("n", 20, 8, ["SINKN", "VSS", "SINKP"], ["G", "G"]), "VBS"),   # XMSN, XMSP halves
    dummy("n", 20, 8),
    mosfet("n", "GATENP", "VBNC", "SINKP", 30, 1, 2),      # XMCNP
    mosfet("n", "GATEPP", "VABN", "GATENP", 1.5, 1),       # XMABNP
    mosfet("n", "OUTP", "GATENP", "VSS", 8, 0.5, 2),       # XMONP
    dummy("n", 4, 0.5),
]
n_right = [
    dummy("n", 15, 1),
    mosfet("n", "TAIL", "VBN", "VSS", 32, 2, 4),           # XMT, second half
    mosfet("n", "GATEA", "PH2", "INN", 6, 0.45, 2),        # XSI4N
    mosfet("n", "GATEB", "PH1", "INN", 6, 0.45, 2),        # XSI2N
    dummy("n", 20, 8),
    gated(Device("n", 20, 8, ["SINKN", "VSS", "SINKP"], ["G", "G"]), "VBS"),
    dummy("n", 20, 8),
    mosfet("n", "GATENN", "VBNC", "SINKN", 30, 1, 2),      # XMCNN
    mosfet("n", "GATEPN", "VABN", "GATENN", 1.5, 1),       # XMABNN
    mosfet("n", "OUTN", "GATENN", "VSS", 8, 0.5, 2),       # XMONN
    dummy("n", 4, 0.5),
]
n_bias = [
    mosfet("n", "VBN", "VBN", "VSS", 8, 2),                # XMB2
    mosfet("n", "VBNC", "VBNC", "VSS", 1, 2.1),            # XMB4
    mosfet("n", "VBS", "VBS", "VSS", 13.3, 8),             # XMB10
    mosfet("n", "VBPC", "VBN", "VSS", 8, 2),               # XMB5
    mosfet("n", "VABP", "VBN", "VSS", 8, 2),               # XMB7
    mosfet("n", "VABN", "VABN", "ABNMID", 1, 1),           # XMD4
    mosfet("n", "ABNMID", "ABNMID", "VSS", 0.84, 0.5),     # XMD3
]
n_cmfb = [
    mosfet("n", "CMTAIL", "VBN", "VSS", 16, 2, 2),         # XMCT
    mosfet("n", "VBPT", "CMSENSE", "CMTAIL", 4, 2),        # XMC1
    mosfet("n", "VDD", "VCM", "CMTAIL", 4, 2),             # XMC2
]

# right halves mirror the strip order of their left twins
p_right = [mirror_strips(d) if d.strips[0] != d.strips[-1] else d for d in p_right]
n_right = [mirror_strips(d) if d.strips[0] != d.strips[-1] else d for d in n_right]


def slots(centre, left, right, far_left, far_right):
    """Slot x of every device, the centre one on the axis and the halves mirrored."""
    placed = [(centre, -centre.width / 2)]
    edge = -centre.width / 2
    for device in left:
        edge -= device.gap + device.width
        placed.append((device, edge))
    left_end = edge
    edge = centre.width / 2
    for index, device in enumerate(right):
        twin = left[index]
        assert abs(twin.width - device.width) < 1e-6
        edge += device.gap
        placed.append((device, edge))
        edge += device.width
    right_end = edge
    edge = left_end
    for device in far_left:
        edge -= 2.0 + device.width
        placed.append((device, edge))
    edge = right_end + 2.0
    for device in far_right:
        placed.append((device, edge))
        edge += device.width + 2.0
    return placed


p_slots = slots(top_sources, p_left, p_right, p_bias, p_cmfb)
n_slots = slots(pair, n_left, n_right, n_bias, n_cmfb)

#------------------------------------------------------------------------------
# Channel tracks
#------------------------------------------------------------------------------

# Groups run top to bottom. Each differential group reads the same from both
# ends once P and N (or A and B) are swapped, and a VDD shield separates the
# groups, so that every coupling of one half has its twin in the other.
TRACK_GROUPS = [
    ["VDD", "IB_CORE", "VBPC", "VABP", "ABPMID", "VBPT"],
    ["PH1B", "PH2B", "PH1", "PH2"],
    ["CASP", "FOLDA", "FOLDB", "CASN"],
    ["GATEPP", "GATENP", "OUTP", "OUTN", "GATENN", "GATEPN"],
    ["SINKP", "TAIL", "SINKN"],
    ["GATEA", "INP", "INN", "GATEB"],
    ["VABN", "ABNMID", "VBN", "VBNC", "VBS", "CMSENSE", "CMTAIL", "VCM"],
]
TRACKS = []
for index, group in enumerate(TRACK_GROUPS):
    TRACKS += (["SHIELD%d" % index] if index else []) + group
SHIELDS = [net for net in TRACKS if net.startswith("SHIELD")]
PAIRS = [("INP", "INN"), ("GATEA", "GATEB"), ("FOLDA", "FOLDB"), ("CASP", "CASN"),
         ("GATEPP", "GATEPN"), ("GATENP", "GATENN"), ("OUTP", "OUTN"), ("SINKP", "SINKN")]
LEFT_PORTS = ["PH1", "PH1B", "PH2", "PH2B", "IB_CORE", "VCM"]

#------------------------------------------------------------------------------
# Vertical stack
#------------------------------------------------------------------------------

p_depth = max(device.depth() for device, _ in p_slots)
n_depth = max(device.depth() for device, _ in n_slots)

RAIL = 3.0
vss_rail = (0.0, RAIL)
n_row = Row(-1, RAIL + 0.6 + n_depth, 0.6)
channel_bottom = n_row.y + 3.0
track_y = {net: channel_bottom + (len(TRACKS) - 1 - i) * TRACK for i, net in enumerate(TRACKS)}
p_row = Row(+1, channel_bottom + (len(TRACKS) - 1) * TRACK + 1.6, 0.0)
vdd_rail = (p_row.y + p_depth + 0.6, p_row.y + p_depth + 0.6 + RAIL)
n_row.rail_edge = vss_rail[1] - 0.2
p_row.rail_edge = vdd_rail[0] + 0.2

x_min = min(x for _, x in p_slots + n_slots) - 3.0
x_max = max(x + d.width for d, x in p_slots + n_slots) + 3.0
for row in (p_row, n_row):
    first = int(x_min / COLUMN) - 2
    row.grid = [snap(first * COLUMN + k * COLUMN + row.phase)
                for k in range(int((x_max - x_min) / COLUMN) + 4)]

for device, x in p_slots:
    device.draw(x, p_row)
for device, x in n_slots:
    device.draw(x, n_row)

#------------------------------------------------------------------------------
# Wells, thick oxide and taps
#------------------------------------------------------------------------------

p_x0 = min(x for _, x in p_slots) - 1.0
p_x1 = max(x + d.width for d, x in p_slots) + 1.0
n_x0 = min(x for _, x in n_slots) - 1.0
n_x1 = max(x + d.width for d, x in n_slots) + 1.0

rect("ThickGateOx", p_x0, p_row.y - 1.1, p_x1, p_row.y + max(d.wf for d, _ in p_slots) + 1.1)
rect("ThickGateOx", n_x0 - 0.5, n_row.y + 2.4, n_x1 + 0.5, n_row.y - max(d.wf for d, _ in n_slots) - 1.1)
rect("NWell", p_x0 - 0.5, p_row.y - 1.2, p_x1 + 0.5, vdd_rail[1] + 0.4)

pcell("ntap1", p_x0, vdd_rail[0] + 1.0, w="%gu" % snap(p_x1 - p_x0, 0.01), l="1u")
pcell("ptap1", n_x0, vss_rail[0] + 1.0, w="%gu" % snap(n_x1 - n_x0, 0.01), l="1u")

# A second substrate tie above the NMOS gates keeps the short devices within
# the latch-up distance. Its ends run down to the VSS rail.
pcell("ptap1", n_x0, n_row.y + 1.0, w="%gu" % snap(n_x1 - n_x0, 0.01), l="1u")
for x in (n_x0 - 0.4, n_x1 + 0.4):
    vwire("Metal1", x, vss_rail[1] - 0.2, n_row.y + 1.97, 0.8)
    rect("Metal1", x - 0.4, n_row.y + 1.03, x + (1.4 if x < 0 else -1.4), n_row.y + 1.97)

#------------------------------------------------------------------------------
# Passives above the PMOS row
#------------------------------------------------------------------------------

drops = []                  # (net, x, y) where a Metal5 drop to the channel starts

RS_LENGTH  = 100.0
RS_PITCH   = 2.0
RS_INNER   = 23.5           # axis to the inner end of a sense resistor
CS_SIDE    = 18.0
CS_GAP     = 3.0
CC_SIDE    = 63.0
CC_INNER   = 6.0
CC_GAP     = 6.0
RZ_LENGTH  = 27.0

block = vdd_rail[1] + 3.0   # bottom of the sense resistors
rz_y  = block + 40.0
cc_y  = rz_y + 5.0
y_top = cc_y + CC_SIDE + 2.0


def resistor(x_left, y, length, width):
    """Straight rppd along x, returning the centres of its left and right heads."""
    pcell("rppd", x_left + length, y, rotation=90, w="%gu" % width, l="%gu" % length, b="0")
    return (x_left - 0.28, y + width / 2), (x_left + length + 0.28, y + width / 2)


for side in (-1, +1):
    sense = "SENSEP" if side < 0 else "SENSEN"

    # sense divider, 19 segments folded from the inner end outward
    heads = []
    for k in range(19):
        y = block + (18 - k) * RS_PITCH
        left, right = resistor(side * RS_INNER - (RS_LENGTH if side < 0 else 0), y, RS_LENGTH, 1.0)
        inner, outer = (right, left) if side < 0 else (left, right)
        heads.append((inner, outer))
    for k in range(18):
        end = 1 if k % 2 == 0 else 0
        (x, y0), (_, y1) = heads[k][end], heads[k + 1][end]
        rect("Metal1", x - 0.15, y1 - 0.48, x + 0.15, y0 + 0.48)
    first_inner = heads[0][0]
    last_outer = heads[18][1]
    via(*first_inner, "Metal1", "Metal5")
    via(*last_outer, "Metal1", "Metal5")
    drops.append(("CMSENSE", last_outer[0], last_outer[1]))

    # feed-forward capacitor, top plate to the sense port
    cs_x = side * CS_GAP / 2 - (CS_SIDE if side < 0 else 0)
    cs_y = block + 13.0
    pcell("cmim", cs_x, cs_y, w="%gu" % CS_SIDE, l="%gu" % CS_SIDE)
    port_x = side * 3.5
    hwire("Metal5", min(first_inner[0], port_x) - 0.5, max(first_inner[0], port_x) + 0.5, first_inner[1], 1.0)
    vwire("Metal5", port_x, first_inner[1] - 1.5, y_top, 1.0)
    rect("TopMetal1", port_x - 0.82, cs_y + CS_SIDE - 1.0, port_x + 0.82, first_inner[1] - 0.2)
    via(port_x, first_inner[1] - 1.0, "Metal5", "TopMetal1")
    label(sense, "Metal5", port_x - 0.5, y_top - 1.0, port_x + 0.5, y_top)

    # Miller capacitors and their nulling resistors, P or N half
    out = "OUTP" if side < 0 else "OUTN"
    half = "P" if side < 0 else "N"
    inner_x = side * CC_INNER - (CC_SIDE if side < 0 else 0)
    outer_x = side * (CC_INNER + CC_SIDE + CC_GAP) - (CC_SIDE if side < 0 else 0)
    for cap_x, gate in ((inner_x, "GATEN" + half), (outer_x, "GATEP" + half)):
        pcell("cmim", cap_x, cc_y, w="%gu" % CC_SIDE, l="%gu" % CC_SIDE)
        centre = cap_x + CC_SIDE / 2
        rz_left = centre - RZ_LENGTH / 2 + side * 10.0
        left, right = resistor(rz_left, rz_y, RZ_LENGTH, 2.0)
        mil, gate_head = (right, left) if side < 0 else (left, right)
        via(*mil, "Metal1", "Metal5")
        vwire("Metal5", mil[0], mil[1] - 0.5, cc_y + 1.0, 1.0)
        via(*gate_head, "Metal1", "Metal5")
        drops.append((gate, gate_head[0], gate_head[1]))

    # output node between the two Miller capacitors
    gap_x = side * (CC_INNER + CC_SIDE + CC_GAP / 2)
    rect("TopMetal1", gap_x - CC_GAP / 2 - 0.5, cc_y + 0.18, gap_x + CC_GAP / 2 + 0.5, y_top)
    via(gap_x, cc_y + 1.0, "Metal5", "TopMetal1")
    drops.append((out, gap_x, cc_y + 1.0))
    label(out, "TopMetal1", gap_x - 1.0, y_top - 2.0, gap_x + 1.0, y_top)

# both feed-forward bottom plates are the sense node
cs_y = block + 13.0
rect("Metal5", -CS_GAP / 2 - CS_SIDE - 0.6, cs_y - 0.6, CS_GAP / 2 + CS_SIDE + 0.6, cs_y + CS_SIDE + 0.6)
drops.append(("CMSENSE", 0.0, cs_y))

#------------------------------------------------------------------------------
# Rails, channel and verticals
#------------------------------------------------------------------------------

x_min = min(x_min, -CC_INNER - 2 * CC_SIDE - CC_GAP - 3.0, -RS_INNER - RS_LENGTH - 3.0)
x_max = max(x_max, CC_INNER + 2 * CC_SIDE + CC_GAP + 3.0, RS_INNER + RS_LENGTH + 3.0)
x_min, x_max = snap(x_min, 0.1), snap(x_max, 0.1)

for name, (y0, y1) in (("VSS", vss_rail), ("VDD", vdd_rail)):
    rect("Metal1", x_min, y0, x_max, y1)
    rect("Metal2", x_min, y0, x_max, y1)
    x = x_min + 1.0
    while x < x_max - 1.0:
        for y in (y0 + 0.5, y1 - 0.5):
            rect("Via1", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        x += 2.0
    label(name, "Metal2", x_min, y0, x_min + 2.0, y1)

# VDD track and shields reach the rail beyond the last PMOS slot
vdd_column = min(c for c in p_row.grid if c > p_x1 + 1.0)
for net in ["VDD"] + SHIELDS:
    pins.append((net, vdd_column, vdd_rail[0] + 0.7, p_row))
rect("Via2", vdd_column - CUT / 2, vdd_rail[0] + 0.5 - CUT / 2, vdd_column + CUT / 2, vdd_rail[0] + 0.5 + CUT / 2)

# inputs rise from the bottom edge
for net, x in (("INP", -6.0), ("INN", 6.0)):
    vwire("Metal5", x, 0.0, track_y[net] + 0.3, 1.0)
    drops.append((net, x, None))
    label(net, "Metal5", x - 0.5, 0.0, x + 0.5, 1.0)

span = {}
for net, x, _, _ in pins:
    span.setdefault(net, []).append(x)
for net, x, _ in drops:
    span.setdefault(net, []).append(x)
for net in LEFT_PORTS:
    span[net].append(x_min)
for net in SHIELDS:
    span[net].append(x_min + 1.0)
for a, b in PAIRS:
    both = span[a] + span[b]
    span[a] = span[b] = [min(both), max(both)]
assert set(span) == set(TRACKS), set(span) ^ set(TRACKS)

for net, xs in span.items():
    hwire("Metal4", max(x_min, min(xs) - 0.3), max(xs) + 0.3, track_y[net], 0.4)
for net in LEFT_PORTS:
    label(net, "Metal4", x_min, track_y[net] - 0.2, x_min + 1.0, track_y[net] + 0.2)

for net, x, y, row in pins:
    end = track_y[net] - row.sign * 0.2
    vwire("Metal3", x, y, end, 0.3)
    rect("Via3", x - CUT / 2, track_y[net] - CUT / 2, x + CUT / 2, track_y[net] + CUT / 2)

for net, x, y in drops:
    if y is not None:
        vwire("Metal5", x, y + 0.5, track_y[net] - 0.3, 1.0)
    rect("Via4", x - CUT / 2, track_y[net] - CUT / 2, x + CUT / 2, track_y[net] + CUT / 2)

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/blechop_core.gds"
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
layout.write(target)
box = top.dbbox()
print("blechop_core: %.1f x %.1f um" % (box.width(), box.height()))
