"""Leaf cells of the reflective core, drawn with the kit's PCells and written to build/gds/CELL.gds."""

import math
import os
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

OUT = Path(__file__).resolve().parent.parent / "build" / "gds"
GRID = 0.005

# layers
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "via1": (19, 0), "m2": (10, 0),
          "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "tgo": (44, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
          "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
# cut above each metal: layer, size, space, enclosure
CUTS = {"m1": ("via1", 0.19, 0.29, 0.06), "m2": ("via2", 0.19, 0.29, 0.06), "m3": ("via3", 0.19, 0.29, 0.06),
        "m4": ("via4", 0.19, 0.29, 0.06), "m5": ("topvia1", 0.42, 0.42, 0.42)}
LABEL = 25


def snap(value):
    return round(value / GRID) * GRID


class Block:
    """One leaf cell: shapes in um, PCells placed one at a time, labels on metal."""

    def __init__(self, layout, name):
        self.layout, self.cell, self.name = layout, layout.create_cell(name), name

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def cuts(self, layer, area, size, space):
        x0, y0, x1, y1 = area
        nx, ny = (max(1, int((span - size) / (size + space) + 1e-6) + 1) for span in (x1 - x0, y1 - y0))
        if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
            raise ValueError(f"{self.name}: no room for {layer} in {area}")
        pitch = size + space
        left = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)

    def via(self, lower, upper, x0, y0, x1, y1):
        """Metal on every level from lower to upper over the area, with cut arrays between."""
        levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
        for metal in levels:
            self.box(metal, x0, y0, x1, y1)
        for metal in levels[:-1]:
            layer, size, space, margin = CUTS[metal]
            self.cuts(layer, (x0 + margin, y0 + margin, x1 - margin, y1 - margin), size, space)
        return (snap(x0), snap(y0), snap(x1), snap(y1))

    def label(self, metal, text, x, y):
        layer = LAYERS[metal][0]
        self.cell.shapes(self.layout.layer(layer, LABEL)).insert(db.DText(text, snap(x), snap(y)))

    def pcell(self, name, x, y, **parameters):
        variant = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
        turn = db.DTrans(db.DVector(snap(x), snap(y)))
        self.cell.insert(db.DCellInstArray(variant.cell_index(), turn))
        return variant, turn

    def shapes_of(self, variant, turn, layer):
        region = db.Region(variant.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        return sorted((turn * box.to_dtype(self.layout.dbu) for box in (poly.bbox() for poly in region.each_merged())),
                      key=lambda box: (box.left, box.bottom))

    def tap(self, kind, x0, y0, x1, y1):
        """A substrate (ptap1) or well (ntap1) tie over the box; its Metal1 is returned."""
        variant, turn = self.pcell(kind, x0, y0, w=f"{snap(x1 - x0):.3f}u", l=f"{snap(y1 - y0):.3f}u")
        metal = self.shapes_of(variant, turn, "m1")[0]
        return (metal.left, metal.bottom, metal.right, metal.top)

    def ring(self, kind, x0, y0, x1, y1, width):
        """Ties all round the box x0..x1, y0..y1, width wide, outside it: [bottom, top, left, right] Metal1."""
        sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
                 (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
        for side in sides:
            self.tap(kind, *side)
        # The PCells inset their Metal1, which leaves notches at the corners unless it is drawn over.
        return [self.box("m1", *side) for side in sides]

    def write(self):
        OUT.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format, options.write_context_info = "GDS2", False
        self.cell.write(str(OUT / f"{self.name}.gds"), options)


class Mos:
    """A multi-finger MOS PCell. Strips alternate source (even) and drain (odd) from the left."""

    def __init__(self, block, kind, finger, length, fingers, x, y, wide=True):
        self.block, self.kind, self.finger, self.length, self.wide = block, kind, finger, length, wide
        variant, turn = block.pcell(kind, x, y, w=f"{finger * fingers:.3f}u", l=f"{length:.3f}u", ng=fingers)
        self.y0, self.y1 = snap(y), snap(y + finger)
        self.strips = sorted({snap(box.center().x) for box in block.shapes_of(variant, turn, "m1")
                              if box.height() > finger - 0.01})
        self.gates = sorted({(snap(box.left), snap(box.right)) for box in block.shapes_of(variant, turn, "poly")})
        self.left, self.right = self.strips[0] - 0.15, self.strips[-1] + 0.15
        # On sensitive nodes the strips are widened only under their vias, to keep side coupling low.
        for centre in self.strips if wide else []:
            block.box("m1", centre - 0.13, self.y0, centre + 0.13, self.y1)

    def gate(self, side="top"):
        """Poly bar across the fingers beyond their end caps, contacted to a Metal1 bar, which is returned."""
        out = 1 if side == "top" else -1
        edge = self.y1 if side == "top" else self.y0
        x0, x1 = self.gates[0][0], self.gates[-1][1]
        if x1 - x0 < 0.4:
            x0, x1 = (x0 + x1) / 2 - 0.2, (x0 + x1) / 2 + 0.2
        self.block.box("poly", x0, edge + out * 0.1, x1, edge + out * 0.54)
        centre = edge + out * 0.32
        self.block.cuts("cont", (x0 + 0.07, centre - 0.08, x1 - 0.07, centre + 0.08), 0.16, 0.2)
        return self.block.box("m1", x0, edge + out * 0.19, x1, edge + out * 0.45)

    def drop(self, parity, y0, y1):
        """Via1 columns from the even (source) or odd (drain) strips into Metal2 over the band y0..y1."""
        chosen = self.strips[parity::2]
        for centre in chosen:
            if not self.wide:
                self.block.box("m1", centre - 0.13, y0, centre + 0.13, y1)
            self.block.cuts("via1", (centre - 0.1, y0 + 0.06, centre + 0.1, y1 - 0.06), 0.19, 0.29)
        return self.block.box("m2", chosen[0] - 0.2, y0, chosen[-1] + 0.2, y1)

    def tie(self, bar):
        """Join every strip to the gate's Metal1 bar: a dummy whose terminals all sit on one net."""
        for centre in self.strips:
            self.block.box("m1", centre - 0.13, min(self.y0, bar[1]), centre + 0.13, max(self.y1, bar[3]))
        self.block.box("m1", self.strips[0] - 0.13, bar[1], self.strips[-1] + 0.13, bar[3])


def onto_bar(block, x0, x1, bar):
    """One row of Via1 from a Metal1 gate bar into a Metal2 rail that crosses it, over x0..x1."""
    middle = (bar[1] + bar[3]) / 2
    block.cuts("via1", (x0 + 0.06, middle - 0.095, x1 - 0.06, middle + 0.095), 0.19, 0.29)


def span(fingers, length):
    """Width of a MOS PCell of so many fingers, first strip to last."""
    return fingers * (length + 0.38) + 0.3


class Resistor:
    """A straight rppd or rhigh PCell along y from (x, y), its end pads on Metal1 lengthened outwards."""

    def __init__(self, block, kind, width, length, x, y):
        variant, turn = block.pcell(kind, x, y, w=f"{width:.3f}u", l=f"{length:.3f}u", b=0)
        low, high = (box for box in block.shapes_of(variant, turn, "m1"))
        self.low = block.box("m1", low.left, low.top - 0.8, low.right, low.top)
        self.high = block.box("m1", high.left, high.bottom, high.right, high.bottom + 0.8)
        self.x0, self.x1 = snap(x), snap(x + width)


class Capacitor:
    """A cap_cmim PCell with its lower left MIM corner at (x, y): top plate on TopMetal1, bottom on Metal5."""

    def __init__(self, block, width, length, x, y):
        block.pcell("cmim", x, y, w=f"{width:.3f}u", l=f"{length:.3f}u")
        self.top = (snap(x + 0.19), snap(y + 0.19), snap(x + width - 0.19), snap(y + length - 0.19))
        self.bottom = (snap(x - 0.6), snap(y - 0.6), snap(x + width + 0.6), snap(y + length + 0.6))


def column(block, x0, x1, boxes, lower="m2", upper="m3"):
    """A vertical wire on the upper metal over all the boxes, with cuts where it crosses each."""
    y0, y1 = min(box[1] for box in boxes), max(box[3] for box in boxes)
    block.box(upper, x0, y0, x1, y1)
    for box in boxes:
        block.via(lower, upper, max(x0, box[0]), box[1], min(x1, box[2]), box[3])
    return (x0, y0, x1, y1)


# negative_conductance

def negative_conductance(layout):
    # sizes follow the schematic: finger width, length, fingers
    diode = (5.0, 0.5, 6)
    pair = (4.0, 0.13, 4)
    tail = (5.0, 0.5, 3)
    upper = (0.5, 13.5)
    lower = (0.5, 20.3)
    coupling = (10.0, 10.0)
    padding = (5.0, 5.0)
    cascode_cap = (15.0, 15.0)
    gap = 2.0

    block = Block(layout, "negative_conductance")

    # gain reference and the two tails
    reference = Mos(block, "nmos", *diode, 0, 0)
    tails = [Mos(block, "nmos", *tail, reference.right + gap, 0)]
    tails.append(Mos(block, "nmos", *tail, tails[0].right + gap, 0))
    bars = [device.gate("top") for device in [reference] + tails]
    for centre in reference.strips[1::2]:
        block.box("m1", centre - 0.13, reference.y1, centre + 0.13, bars[0][3])
    igain = block.box("m1", bars[0][0], bars[0][1], bars[-1][2], bars[-1][3])
    ground = block.box("m2", reference.left, 0.2, tails[-1].right, 2.2)
    for device in [reference] + tails:
        device.drop(0, 0.2, 2.2)
    sunk = [device.drop(1, 2.6, 4.8) for device in tails]

    # half pair, each device over its own tail
    # The two halves are translated copies, so follow and neg see the same wiring.
    high = 7.2
    halves = [Mos(block, "nmos", *pair, device.left, high, wide=False) for device in tails]
    sources = [device.drop(0, high + 0.2, high + 1.0) for device in halves]
    supply = halves[0].drop(1, high + 2.6, high + 3.8)
    output = halves[1].drop(1, high + 2.6, high + 3.0)
    driven, cascode = (device.gate("top") for device in halves)
    middles = [(device.left + device.right) / 2 for device in tails]

    # follow and neg, down to the coupling cap below the tails
    landing = (-2.6, -0.8)
    for middle, low, high_band in zip(middles, sunk, sources):
        column(block, middle - 0.25, middle + 0.25, [low, high_band])
        block.box("m3", middle - 0.25, landing[0], middle + 0.25, low[3])
    follow = block.via("m3", "tm1", middles[0] - 0.9, landing[0], middles[0] + 0.9, landing[1])
    neg = block.via("m3", "m5", middles[1] - 0.9, landing[0], middles[1] + 0.9, landing[1])
    centre = (middles[0] + middles[1]) / 2
    couple = Capacitor(block, *coupling, centre - coupling[0] / 2, landing[0] - 1.6 - coupling[1])
    block.box("tm1", follow[0], couple.top[3] - 1.0, follow[2], follow[3])
    block.box("m5", neg[0], couple.bottom[3] - 1.0, neg[2], neg[3])

    # y, in the gap between the halves, up to its padding cap
    x0, x1 = halves[0].right + 0.7, halves[0].right + 1.15
    block.box("m1", driven[0], driven[1], x1, driven[3])
    pad = block.via("m1", "m3", x0, driven[1], x1, driven[1] + 0.7)
    stub = block.box("m2", x0, output[1], output[2], output[3])
    rise = block.via("m3", "tm1", x0 - 0.9, 14.0, x0 + 0.9, 15.8)
    y_wire = column(block, x0, x1, [stub, pad])
    block.box("m3", x0, y_wire[1], x1, rise[3])
    cy = Capacitor(block, *padding, rise[2] + 1.2, rise[1])
    block.box("tm1", rise[0], rise[1], cy.top[0] + 3.0, rise[3])

    # cascode divider, its junction at the bottom
    # The top of RTOP sets the height of the vdd rail, which has to clear the y pad below it.
    x = tails[1].right + 2.0
    top_resistor = Resistor(block, "rhigh", *upper, x, -0.9)
    bottom_resistor = Resistor(block, "rhigh", *lower, x + 2.0, -0.9)
    junction = block.box("m1", top_resistor.low[0], top_resistor.low[1], bottom_resistor.low[2], top_resistor.low[3])
    block.via("m1", "m2", *top_resistor.low)
    drop = (tails[1].right + 0.45, tails[1].right + 0.95)
    block.box("m1", cascode[0], cascode[1], drop[1], cascode[3])
    block.box("m1", drop[0], cascode[1] - 0.6, drop[1], cascode[3])
    block.via("m1", "m2", drop[0], cascode[1] - 0.6, drop[1], cascode[3])
    block.box("m2", drop[0], junction[1], drop[1], cascode[3])

    # vdd rail above the gates
    rail = (top_resistor.high[1], top_resistor.high[3])
    side = (halves[0].left - 1.0, halves[0].left - 0.4)
    block.box("m2", side[0], supply[1], supply[2], supply[3])
    block.box("m2", side[0], supply[1], side[1], rail[1])
    vdd = block.box("m2", side[0], rail[0], top_resistor.high[2], rail[1])
    block.via("m1", "m2", *top_resistor.high)

    # vss ring
    right = bottom_resistor.x1 + 1.5
    ring = block.ring("ptap1", -1.5, couple.bottom[1] - 1.5, right, cy.bottom[3] + 1.5, 0.78)
    block.box("m1", bottom_resistor.high[0], bottom_resistor.high[1], bottom_resistor.high[2], ring[1][3])
    block.box("m2", ring[2][0], ground[1], ground[2], ground[3])
    block.via("m1", "m2", ring[2][0], ground[1], ring[2][2], ground[3])
    block.via("m1", "m5", cy.bottom[0], ring[1][1], cy.bottom[2], ring[1][3])
    block.box("m5", cy.bottom[0], cy.bottom[3] - 1.0, cy.bottom[2], ring[1][3])

    # cascode decoupling, outside the ring
    outside = ring[3][2]
    hold = Capacitor(block, *cascode_cap, outside + 3.5, junction[1])
    lift = block.via("m2", "tm1", outside + 0.6, junction[1], outside + 2.4, junction[1] + 1.8)
    block.box("m2", drop[0], junction[1], lift[2], junction[3])
    block.box("tm1", lift[0], lift[1], hold.top[0] + 3.0, lift[3])
    ground = block.via("m1", "m5", ring[3][0], junction[1] + 6.0, ring[3][2], junction[1] + 9.0)
    block.box("m5", ground[0], ground[1], hold.bottom[0] + 1.0, ground[3])

    block.label("m1", "vss", (ring[0][0] + ring[0][2]) / 2, (ring[0][1] + ring[0][3]) / 2)
    block.label("m2", "vdd", (vdd[0] + vdd[2]) / 2, (vdd[1] + vdd[3]) / 2)
    block.label("m3", "y", (y_wire[0] + y_wire[2]) / 2, (y_wire[1] + y_wire[3]) / 2)
    block.label("m1", "igain", (igain[0] + igain[2]) / 2, (igain[1] + igain[3]) / 2)

    # The schematic keeps vcm as a port with nothing on it, so the layout gives it a bare pad.
    common = block.box("m2", 0.0, cy.bottom[3] - 1.0, 1.0, cy.bottom[3])
    block.label("m2", "vcm", (common[0] + common[2]) / 2, (common[1] + common[3]) / 2)
    return block


# ota

def abba_row(block, kind, finger, length, fingers, dummy_fingers, y, width, space):
    """Dummy, A, B, B, A, dummy in one row, centred in the cell."""
    widths = [span(fingers, length)] * 4 + [span(dummy_fingers, length)] * 2
    x = (width - sum(widths) - 5 * space) / 2
    row = []
    for name in ["dummy", "a", "b", "b", "a", "dummy"]:
        device = Mos(block, kind, finger, length, dummy_fingers if name == "dummy" else fingers, x, y, wide=False)
        device.name = name
        row.append(device)
        x = device.right + space
    return row


def ota(layout):
    # sizes follow the schematic: finger width, length, fingers in each half or instance
    pair = (5.0, 0.13, 4)
    mirror = (3.75, 0.13, 4)
    tail = (5.0, 0.5, 15)
    space = 0.8

    block = Block(layout, "ota")

    # tail in two rows, gates facing each other on one vbn bar
    upper = 6.3
    sinks = [Mos(block, "nmos", *tail, 0, 0)]
    sinks.append(Mos(block, "nmos", *tail, sinks[0].right + space, 0))
    sinks += [Mos(block, "nmos", *tail, device.left, upper) for device in sinks]
    width = sinks[1].right
    bias = [device.gate("top") for device in sinks[:2]] + [device.gate("bottom") for device in sinks[2:]]
    vbn = block.box("m1", bias[0][0], bias[0][1], bias[1][2], bias[2][3])
    grounds = [block.box("m2", 0, base + 0.2, width, base + 2.3) for base in (0, upper)]
    tail_low = [block.box("m2", 0, base + 2.7, width, base + 4.8) for base in (0, upper)]
    for device in sinks:
        device.drop(0, device.y0 + 0.2, device.y0 + 2.3)
        device.drop(1, device.y0 + 2.7, device.y0 + 4.8)

    # input pair, ABBA between dummies
    # d1 and out load the gyrator, so their rails are narrow and kept apart from the others.
    y = upper + tail[0] + 2.0
    finger = pair[0]
    row = abba_row(block, "nmos", finger, pair[1], pair[2], 2, y, width, space)
    a, b, dummies = [d for d in row if d.name == "a"], [d for d in row if d.name == "b"], [row[0], row[-1]]
    bands = [(y + 0.1, y + 0.9), (y + 2.0, y + 2.4), (y + 3.75, y + 4.15)]
    tail_high = block.box("m2", a[0].left, *bands[0][:1], a[1].right, bands[0][1])
    d1_low = block.box("m2", a[0].left, bands[1][0], a[1].right, bands[1][1])
    out_low = block.box("m2", b[0].left, bands[2][0], b[1].right, bands[2][1])
    for device in a + b:
        device.drop(0, *bands[0])
    for device in a:
        device.drop(1, *bands[1])
    for device in b:
        device.drop(1, *bands[2])

    # gates, inp below inn
    gates = {id(device): device.gate("top") for device in row}
    top = y + finger
    inp = block.box("m2", a[0].left, top + 0.16, a[1].right, top + 0.48)
    inn = block.box("m2", b[0].left, top + 0.9, b[1].right, top + 1.22)
    for device in a:
        bar = gates[id(device)]
        onto_bar(block, bar[0], bar[2], bar)
    for device in b:
        bar = gates[id(device)]
        middle = (bar[0] + bar[2]) / 2
        block.box("m1", middle - 0.2, bar[1], middle + 0.2, inn[3])
        block.cuts("via1", (middle - 0.1, inn[1] + 0.06, middle + 0.1, inn[3] - 0.06), 0.19, 0.29)
    for device in dummies:
        device.tie(gates[id(device)])

    # mirror, ABBA between dummies
    y = top + 3.2
    finger = mirror[0]
    loads = abba_row(block, "pmos", finger, mirror[1], mirror[2], 1, y, width, space)
    la, lb = [d for d in loads if d.name == "a"], [d for d in loads if d.name == "b"]
    bands = [(y + 0.3, y + 0.7), (y + 1.6, y + 2.0), (y + 2.9, y + finger - 0.1)]
    out_high = block.box("m2", lb[0].left, bands[0][0], lb[1].right, bands[0][1])
    d1_high = block.box("m2", la[0].left, bands[1][0], la[1].right, bands[1][1])
    supply = block.box("m2", loads[0].left, bands[2][0], loads[-1].right, bands[2][1])
    for device in loads:
        device.drop(0, *bands[2])
    for device in lb:
        device.drop(1, *bands[0])
    for device in la:
        device.drop(1, *bands[1])
    for device in [loads[0], loads[-1]]:
        device.drop(1, *bands[2])
    mirror_gates = [device.gate("bottom") for device in loads]
    block.box("m1", mirror_gates[1][0], mirror_gates[1][1], mirror_gates[-2][2], mirror_gates[-2][3])
    d1_gate = block.box("m2", mirror_gates[1][0], y - 0.48, mirror_gates[-2][2], y - 0.16)
    for bar in mirror_gates[1:-1]:
        onto_bar(block, bar[0], bar[2], bar)
    for device, bar in zip([loads[0], loads[-1]], [mirror_gates[0], mirror_gates[-1]]):
        device.tie(bar)

    # well and its tie
    well_top = y + finger + 2.0
    tie = block.tap("ntap1", loads[0].left - 0.5, well_top - 1.2, loads[-1].right + 0.5, well_top - 0.2)
    block.box("nwell", loads[0].left - 1.0, y - 1.0, loads[-1].right + 1.0, well_top + 0.3)
    block.via("m1", "m2", supply[0], tie[1], supply[2], tie[3])
    block.box("m2", supply[0], supply[1], supply[2], tie[3])

    # tail, d1 and out on Metal3
    centre = width / 2
    for device in a:
        middle = (device.left + device.right) / 2
        column(block, middle - 0.6, middle + 0.6, tail_low + [tail_high])
    d1_wire = column(block, centre - 1.4, centre - 1.0, [d1_low, d1_gate, d1_high])
    out_wire = column(block, centre + 1.0, centre + 1.4, [out_low, out_high])

    # vss ring and dummies
    ring = block.ring("ptap1", -1.5, -1.5, width + 1.5, well_top + 1.0, 0.78)
    for ground in grounds:
        block.box("m2", ring[2][0], ground[1], ring[3][2], ground[3])
        for side in ring[2:]:
            block.via("m1", "m2", side[0], ground[1], side[2], ground[3])
    for device, side in zip(dummies, ring[2:]):
        bar = gates[id(device)]
        block.box("m1", min(bar[0], side[0]), bar[1], max(bar[2], side[2]), bar[3])

    block.label("m1", "vss", (ring[0][0] + ring[0][2]) / 2, (ring[0][1] + ring[0][3]) / 2)
    block.label("m2", "vdd", (supply[0] + supply[2]) / 2, (supply[1] + supply[3]) / 2)
    block.label("m2", "inp", (inp[0] + inp[2]) / 2, (inp[1] + inp[3]) / 2)
    block.label("m2", "inn", (inn[0] + inn[2]) / 2, (inn[1] + inn[3]) / 2)
    block.label("m3", "out", (out_wire[0] + out_wire[2]) / 2, (out_wire[1] + out_wire[3]) / 2)
    block.label("m1", "vbn", (vbn[0] + vbn[2]) / 2, (vbn[1] + vbn[3]) / 2)
    return block


# varactor

def varactor(layout):
    # sizes follow the schematic: fingers in each device of a pair and its centre, rows from the bottom
    finger, length = 5.0, 0.5
    rows = [(20, "centre3"), (10, "centre1"), (5, "centre2")]
    coupling = (44.7, 44.7)
    fixed = (13.6, 13.6)
    outer = (0.5, 8.5)
    feed = (0.5, 10.0)
    upper = (0.5, 15.0)
    middle = (0.5, 10.0)
    lower = (0.5, 18.0)
    gap = 4.0
    # The wells are on different centre nets, so they need 1.8 um of PWell between them (NW.b1).
    pitch = finger + 2.6

    block = Block(layout, "varactor")

    # pairs, each mirrored about x = 0 in its own well, tied at the centre
    pairs, bars, outa_gates, outb_gates = [], {}, [], []
    for k, (fingers, centre) in enumerate(rows):
        y = k * pitch
        width = span(fingers, length)
        left = Mos(block, "pmos", finger, length, fingers, -gap / 2 - width, y)
        right = Mos(block, "pmos", finger, length, fingers, gap / 2, y)
        outa_gates.append(left.gate("bottom"))
        outb_gates.append(right.gate("bottom"))
        # The tie stops 1 um short of the fingers' ends, because ntap1 draws nBuLay round itself, and
        # that has to keep 3.2 um from the next pair's (NBL.c) and 2.2 um from its well (NBL.d).
        tie = block.tap("ntap1", -0.5, y + 1.0, 0.5, y + finger - 1.0)
        bar = block.box("m1", left.strips[0] - 0.13, y + finger + 0.25, right.strips[-1] + 0.13, y + finger + 0.65)
        for centre_x in left.strips + right.strips:
            block.box("m1", centre_x - 0.13, y + finger, centre_x + 0.13, bar[3])
        block.box("m1", tie[0], tie[3], tie[2], bar[3])
        block.box("nwell", left.left - 0.31, y - 0.31, right.right + 0.31, y + finger + 0.31)
        bars[centre] = bar
        pairs.append((left, right))
    left, right = pairs[0]

    # bias resistors, tops aligned
    # The ends that join sit side by side: vvar above RC1 and RTOP, centre2 below RTOP and RMID,
    # centre3 above RMID and RBOTTOM. Only centre1 leaves from a lower pad on its own.
    top = -4.0
    ra = Resistor(block, "rhigh", *outer, -gap / 2 - 3.25, top - outer[1])
    rb = Resistor(block, "rhigh", *outer, gap / 2 + 2.75, top - outer[1])
    rc1, rtop, rmid, rbottom = (Resistor(block, "rhigh", *size, x, top - size[1])
                                for size, x in ((feed, -3.25), (upper, -1.25), (middle, 0.75), (lower, 2.75)))
    vvar = block.box("m1", rc1.high[0], rc1.high[1], rtop.high[2], rc1.high[3])
    block.box("m1", rmid.high[0], rmid.high[1], rbottom.high[2], rmid.high[3])
    block.box("m1", rtop.low[0], rtop.low[1], rmid.low[2], rtop.low[3])
    block.box("m1", rmid.low[0], rtop.low[1], rmid.low[2], rmid.low[3])

    # centre wires down the middle, each onto its own bar
    # centre1 steps left below the pairs to pass between RC1 and RTOP.
    jog = (-1.6, -1.2)
    wires = {"centre1": -1.0, "centre2": 0.0, "centre3": 1.0}
    for centre, x in wires.items():
        bar = bars[centre]
        bottom = {"centre1": jog[0], "centre2": rtop.low[1], "centre3": rmid.high[1]}[centre]
        block.box("m2", x - 0.2, bottom, x + 0.2, bar[3])
        onto_bar(block, x - 0.2, x + 0.2, bar)
        block.label("m2", centre, x, bar[1])
    block.box("m2", -2.2, jog[0], -0.8, jog[1])
    block.box("m2", -2.2, rc1.low[1], -1.8, jog[1])
    block.box("m2", rc1.low[0], rc1.low[1], -1.8, rc1.low[3])
    block.via("m1", "m2", *rc1.low)
    block.via("m1", "m2", -0.2, rtop.low[1], 0.2, rtop.low[3])
    block.via("m1", "m2", 0.8, rmid.high[1], 1.2, rmid.high[3])

    # vss ring
    bottom = min(resistor.low[1] for resistor in (ra, rb, rbottom)) - 1.6
    ring = block.ring("ptap1", left.left - 1.5, bottom, right.right + 1.5, (len(rows) - 1) * pitch + finger + 1.5, 0.78)
    for resistor in (ra, rb, rbottom):
        block.box("m1", resistor.low[0], ring[0][1], resistor.low[2], resistor.low[3])

    # caps: the DC blocks either side of the ring, Cfix above it
    floor = ring[0][1] + 0.6
    cc1 = Capacitor(block, *coupling, ring[2][0] - 3.6 - coupling[0], floor)
    cc2 = Capacitor(block, *coupling, ring[3][2] + 3.6, floor)
    cfix = Capacitor(block, *fixed, -fixed[0] / 2, ring[1][3] + 3.0)

    # outa and outb columns over the inner fingers, one via onto each gate bar
    # Keep them narrow and off the centre wires, since every femtofarad on outb loads x through Cc2.
    low = (top + 1.25, top + 2.95)
    high = (ring[1][3] + 0.3, cfix.bottom[1] - 0.3)
    columns = {"outa": (-gap / 2 - 0.99, -gap / 2 - 0.65), "outb": (gap / 2 + 0.65, gap / 2 + 0.99)}
    for name, gate_bars in (("outa", outa_gates), ("outb", outb_gates)):
        x0, x1 = columns[name]
        block.box("m2", x0, low[0], x1, high[1])
        for bar in gate_bars:
            onto_bar(block, x0, x1, bar)

    # outa, out to Cc1 on Metal5 at the bottom and up to Cfix on TopMetal1
    x1 = columns["outa"][1]
    block.via("m2", "m5", ra.x0, low[0], x1, low[1])
    block.box("m5", cc1.bottom[2] - 1.0, low[0], x1, low[0] + 0.8)
    block.via("m2", "tm1", x1 - 1.95, high[0], x1, high[1])
    block.box("tm1", x1 - 1.95, high[0], x1, cfix.top[1] + 2.0)

    # outb, out to Cc2 on TopMetal1 at the bottom and up to Cfix on Metal5
    x0 = columns["outb"][0]
    block.via("m2", "tm1", x0, low[0], rb.x1, low[1])
    block.box("tm1", x0, low[0], cc2.top[0] + 3.0, low[1])
    block.via("m2", "m5", x0, high[0], x0 + 1.95, high[1])
    block.box("m5", x0, high[0], x0 + 1.95, cfix.bottom[1] + 1.0)

    # RA and RB up into the stacks
    for resistor in (ra, rb):
        block.via("m1", "m2", *resistor.high)
        block.box("m2", resistor.high[0], resistor.high[1], resistor.high[2], low[0] + 0.5)

    block.label("m1", "vss", (ring[0][0] + ring[0][2]) / 2, (ring[0][1] + ring[0][3]) / 2)
    block.label("m1", "vvar", (vvar[0] + vvar[2]) / 2, (vvar[1] + vvar[3]) / 2)
    block.label("tm1", "p2", (cc1.top[0] + cc1.top[2]) / 2, (cc1.top[1] + cc1.top[3]) / 2)
    block.label("m5", "x", cc2.bottom[2] - 0.3, (cc2.bottom[1] + cc2.bottom[3]) / 2)
    return block


# circulator

def branch(block, x, cells, loads, feedback, ring, load, filter_resistor, filter_cap, row_gap=1.0, load_gap=0.8):
    """One ring transistor with its feedback resistor, loads and load-gate filter; y = 0 is the ring cells' bottom."""
    finger, length, fingers = ring
    pitch = span(fingers, length) + row_gap
    found = {}

    # ring cells, one instance each
    ring_cells = [Mos(block, "nmosHV", finger, length, fingers, x + i * pitch, 0) for i in range(cells)]
    right = ring_cells[-1].right
    block.box("tgo", x - 0.8, -0.8, right + 0.8, finger + 0.8)
    block.box("m2", x, 0.2, right, 2.3)
    found["drain"] = block.box("m2", x, 2.7, right, 4.8)
    found["gate"] = block.box("m2", x, finger + 0.19, right, finger + 0.69)
    for device in ring_cells:
        device.drop(0, 0.2, 2.3)
        device.drop(1, 2.7, 4.8)
        bar = device.gate("top")
        block.via("m1", "m2", bar[0], bar[1], bar[2], finger + 0.69)
    found["stacks"] = [ring_cells[i].right + row_gap / 2 for i in range(cells - 1)]

    # feedback resistor
    width, size = feedback
    resistor_x = right + 2.0
    resistor = Resistor(block, "rppd", width, size, resistor_x, finger + 0.1 - size)
    block.via("m1", "m2", *resistor.high)
    block.box("m2", x, found["gate"][1], resistor.high[2], found["gate"][3])
    block.via("m1", "m2", *resistor.low)
    block.box("m2", right, 2.7, resistor.low[2], 4.8)
    block.box("m2", resistor.low[0], resistor.low[1], resistor.low[2], 4.8)
    found["right"] = resistor.high[2]

    # loads in two rows
    load_finger, load_length, load_fingers = load
    load_pitch = span(load_fingers, load_length) + load_gap
    first = -(-loads // 2)
    counts = [first, loads - first]
    load_x = x + (right - x - (first * load_pitch - load_gap)) / 2
    rows = []
    for count, top in zip(counts, (-4.5, -11.5)):
        devices = [Mos(block, "pmosHV", load_finger, load_length, load_fingers, load_x + j * load_pitch, top - load_finger) for j in range(count)]
        y0 = top - load_finger
        end = load_x + first * load_pitch - load_gap
        rail = block.box("m2", load_x, top + 0.19, end + 2.0, top + 0.69)
        drain = block.box("m2", load_x, y0 + 2.7, devices[-1].right, y0 + 4.8)
        supply = block.box("m2", load_x - 2.5, y0 + 0.2, devices[-1].right, y0 + 2.3)
        for device in devices:
            device.drop(0, y0 + 0.2, y0 + 2.3)
            device.drop(1, y0 + 2.7, y0 + 4.8)
            bar = device.gate("top")
            block.via("m1", "m2", bar[0], bar[1], bar[2], top + 0.69)
        rows.append((devices, rail, drain, supply))
    end = load_x + first * load_pitch - load_gap
    block.tap("ntap1", load_x - 2.5, -19.0, end + 0.5, -18.0)
    block.box("nwell", load_x - 3.5, -19.8, end + 3.0, -3.3)
    block.box("tgo", load_x - 3.5, -19.8, end + 3.0, -3.3)

    # drain columns, with the source stacks kept clear of them
    found["columns"] = []
    for j in (1, counts[1] - 2):
        middle = load_x + j * load_pitch + (load_pitch - load_gap) / 2
        found["columns"].append(column(block, middle - 1.0, middle + 1.0, [found["drain"], rows[0][2], rows[1][2]]))
    found["stacks"] = [middle for middle in found["stacks"]
                       if all(middle + 0.75 < wire[0] or middle - 0.75 > wire[2] for wire in found["columns"])]

    # load supply
    supply_x = load_x - 2.3
    tie = block.via("m1", "m2", supply_x, -19.0, supply_x + 1.6, -18.0)
    found["supply"] = column(block, supply_x, supply_x + 1.6, [rows[0][3], rows[1][3], tie])

    # load-gate filter
    gate_x = end + 1.0
    rg_width, rg_length = filter_resistor
    rg = Resistor(block, "rppd", rg_width, rg_length, gate_x - rg_width / 2, -24.0 - rg_length)
    cap = Capacitor(block, *filter_cap, gate_x - rg_width / 2 - 3.0 - filter_cap[0], -24.2 - filter_cap[1])
    block.via("m1", "m2", *rg.high)
    column(block, gate_x - 0.3, gate_x + 0.3, [rows[0][1], rows[1][1], rg.high])
    pad = block.via("m3", "tm1", gate_x - 2.2, -22.6, gate_x + 0.3, -20.2)
    block.box("tm1", cap.top[2] - 3.0, pad[1], pad[2], pad[3])
    block.box("tm1", cap.top[2] - 3.0, cap.top[3] - 1.0, cap.top[2], pad[3])
    found["ild"] = rg.low
    found["cg"] = cap
    found["ring_right"] = right
    return found


def circulator(layout):
    # sizes follow the schematic
    ring = (5.0, 0.45, 8)
    load = (5.0, 0.45, 4)
    cells = {1: 7, 2: 5, 3: 6}
    loads = {1: 24, 2: 11, 3: 15}
    feedback = {1: (4.0, 4.07), 2: (10.0, 2.37), 3: (10.0, 1.70)}
    source_resistor = (20.0, 5.55)
    coupling = {1: (21.8, 21.8), 2: (81.6, 81.6), 3: (81.6, 81.6)}
    blocking = (81.6, 81.6)
    diode = (5.0, 0.45, 2)
    filter_resistor = (1.0, 19.1)
    filter_cap = (25.8, 25.8)

    block = Block(layout, "circulator")

    # branches on one source bus
    # RS is drawn as two halves in parallel, one at each end of the bus, so that no branch sees more
    # bus resistance in its source than another.
    halves = [Resistor(block, "rppd", source_resistor[0] / 2, source_resistor[1], 10.0, -1.0)]
    x = halves[0].x1 + 4.0
    branches = {}
    for k in (1, 2, 3):
        branches[k] = branch(block, x, cells[k], loads[k], feedback[k], ring, load, filter_resistor, filter_cap)
        x = branches[k]["right"] + 4.0
    halves.append(Resistor(block, "rppd", source_resistor[0] / 2, source_resistor[1], x, -1.0))
    width = halves[1].x1

    # source bus
    bus = block.box("m4", halves[0].x0, 0.2, width, 6.3)
    block.box("m5", halves[0].x0, 0.2, width, 6.3)
    for left in range(int(halves[0].x0), int(width) - 4, 12):
        block.via("m4", "m5", left, 0.2, left + 4.0, 6.3)
    for half in halves:
        block.via("m1", "m4", *half.high)
    for k in (1, 2, 3):
        for middle in branches[k]["stacks"]:
            block.via("m2", "m4", middle - 0.45, 0.2, middle + 0.45, 2.3)

    # substrate ties
    ground = block.tap("ptap1", halves[0].x1 + 1.0, -2.3, halves[1].x0 - 1.0, -1.5)
    block.box("m1", halves[0].low[0], halves[0].low[1], ground[0] + 1.0, ground[3])
    block.box("m1", ground[2] - 1.0, halves[1].low[1], halves[1].low[2], ground[3])

    # ring and DC-block caps
    # Each is split into two square halves in parallel, because 81.6 um square is over the largest
    # MIM that the rules allow (MIM.g, 5625 um2).
    gap, base = 3.0, 19.0
    x0 = left = -20.0
    columns = {}
    for name, size in (("cb1", blocking), ("cf2", coupling[2]), ("cf3", coupling[3]), ("cb3", blocking)):
        half = snap(math.sqrt(size[0] * size[1] / 2))
        pair = [Capacitor(block, half, half, left, base + m * (half + gap)) for m in (0, 1)]
        block.box("tm1", left + 5.0, pair[0].top[3] - 1.0, left + half - 5.0, pair[1].top[1] + 1.0)
        block.box("m5", pair[0].bottom[0], pair[0].bottom[3] - 1.0, pair[0].bottom[2], pair[1].bottom[1] + 1.0)
        columns[name] = pair
        left += half + gap
    block.box("m5", columns["cb1"][0].bottom[2] - 1.0, columns["cb1"][0].bottom[1], columns["cf2"][0].bottom[0] + 1.0,
              min(columns["cb1"][1].bottom[3], columns["cf2"][1].bottom[3]))
    cf1 = Capacitor(block, *coupling[1], x0 - 6.0 - coupling[1][0], base)

    # channel: stacks at y 7 to 10, port3 bus above
    def drain_stack(k, x):
        column(block, x, x + 3.0, [branches[k]["drain"], (x, 7.0, x + 3.0, 10.0)])
        return block.via("m3", "tm1", x, 7.0, x + 3.0, 10.0)

    def gate_stack(k, x, top="m5", high=10.0):
        block.box("m2", x, branches[k]["gate"][1], x + 3.0, high)
        return block.via("m2", top, x, 7.0, x + 3.0, high)

    # port1
    stack = gate_stack(1, 40.0)
    block.box("m5", stack[0], stack[1], stack[2], base)

    # drain1
    stack = drain_stack(1, 27.0)
    block.box("tm1", stack[0], stack[1], stack[2], 16.0)
    block.box("tm1", cf1.top[0] + 4.0, 14.0, stack[2], 16.0)
    block.box("tm1", cf1.top[0] + 4.0, 14.0, cf1.top[0] + 8.0, cf1.top[1] + 2.0)

    # drain2 and p2
    stack = drain_stack(2, 91.0)
    block.box("tm1", stack[0], stack[1], stack[2], columns["cf2"][0].top[1] + 2.0)
    stack = gate_stack(2, 110.0)
    block.box("m5", stack[0], stack[1], stack[2], base)

    # drain3 and port3
    stack = drain_stack(3, 147.0)
    block.box("tm1", stack[0], stack[1], stack[2], columns["cf3"][0].top[1] + 2.0)
    stack = gate_stack(3, 172.0, "tm1", 13.0)
    block.box("tm1", stack[0], stack[1], stack[2], columns["cb3"][0].top[1] + 2.0)
    port3 = block.box("m4", cf1.bottom[0] + 4.0, 11.0, stack[2], 13.0)
    block.via("m4", "m5", cf1.bottom[0] + 4.0, 11.0, cf1.bottom[0] + 8.0, 13.0)
    block.box("m5", cf1.bottom[0] + 4.0, 11.0, cf1.bottom[0] + 8.0, base)

    # load bias diode, ild and vddhv
    well = Mos(block, "pmosHV", *diode, 6.0, -40.0)
    bar = well.gate("top")
    for centre in well.strips[1::2]:
        block.box("m1", centre - 0.13, well.y1, centre + 0.13, bar[3])
    supply = well.drop(0, -39.8, -37.7)
    reference = well.drop(1, -37.3, -35.2)
    tie = block.tap("ntap1", 2.0, -40.0, 3.0, -35.0)
    block.box("nwell", 0.5, -41.5, well.right + 1.5, -33.5)
    block.box("tgo", 0.5, -41.5, well.right + 1.5, -33.5)
    block.via("m1", "m2", tie[0], -39.8, tie[2], -37.7)
    block.box("m2", tie[0], -39.8, supply[2], -37.7)
    rail_low, rail_high = -55.0, -50.6
    block.box("m2", tie[0], rail_low, tie[2] + 1.0, -37.7)
    block.via("m2", "m5", tie[0], rail_low, tie[2] + 1.0, rail_low + 3.0)
    ild = block.box("m2", reference[0], -44.03, branches[3]["ild"][2], -43.23)
    block.box("m2", reference[0], reference[1], supply[2] + 1.4, reference[3])
    block.box("m2", supply[2] + 0.4, -44.03, supply[2] + 1.4, reference[3])
    vddhv = block.box("m5", tie[0], rail_low, branches[3]["cg"].bottom[2], rail_high)
    for k in (1, 2, 3):
        block.via("m1", "m2", *branches[k]["ild"])
        wire = branches[k]["supply"]
        block.box("m3", wire[0], rail_low, wire[2], wire[3])
        block.via("m3", "m5", wire[0], rail_low, wire[2], rail_low + 3.0)

    # ports and probed nets
    def middle(box):
        return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2

    block.label("tm1", "rfin", *middle(columns["cb1"][0].top))
    block.label("m5", "rfout", columns["cb3"][0].bottom[2] - 0.3, middle(columns["cb3"][0].bottom)[1])
    block.label("m5", "p2", columns["cf3"][0].bottom[2] - 0.3, middle(columns["cf3"][0].bottom)[1])
    block.label("m2", "ild", *middle(ild))
    block.label("m5", "vddhv", *middle(vddhv))
    block.label("m1", "vss", *middle(ground))
    block.label("m4", "source", *middle(bus))
    block.label("m5", "port1", columns["cb1"][0].bottom[0] + 0.3, middle(columns["cb1"][0].bottom)[1])
    block.label("m4", "port3", *middle(port3))
    for k in (1, 2, 3):
        block.label("m2", f"drain{k}", *middle(branches[k]["drain"]))
    return block


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    names = sys.argv[1:] or ["negative_conductance", "ota", "varactor", "circulator"]
    for name in names:
        globals()[name](layout).write()


if __name__ == "__main__":
    main()
