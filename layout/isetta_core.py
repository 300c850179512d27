#!/usr/bin/env python3
import argparse
import os
import struct
import zlib
from pathlib import Path

import klayout.db as db

# DEVICE SIZES
PMOS_W, PMOS_L = 3.0, 0.35      # stage pull-up, pfet_01v8_lvt
NMOS_W, NMOS_L = 2.0, 0.5       # stage switch, nfet_01v8_lvt
LOAD_W, LOAD_L = 13.0, 1.0      # node load, nfet_01v8 gate, total width
LOAD_FINGERS = 4
KICK_W, KICK_L = 4.0, 0.15
ISO_W, ISO_L = 20.0, 0.5
ISO_FINGERS = 4
RES_W, RES_L = 1.0, 60.4        # res_high_po unit, body marker length

STAGES = 7
UNITS = 8                       # R_i and seven R_s in every leg
DUMMIES = 2                     # resistor strips at each end of the array
ORDER = [1, 7, 2, 6, 3, 5, 4]   # stage in each column, so that no ring wire spans more than two

# LAYERS
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# RULES
SD = 0.29               # contacted source or drain beside a gate
SD_INNER = 0.28         # shared between two fingers
LICON, LICON_PITCH = 0.17, 0.34
MCON, MCON_PITCH = 0.17, 0.36
VIA1, VIA2, VIA3 = 0.15, 0.2, 0.2
TAP = 0.41              # contacted tap strip

# ARRAY
PITCH = 1.4             # resistor strip pitch
HEAD = 2.08             # poly beyond the body marker at each end
SLOT = 0.19, 2.0        # head contact
X_STRIP = 11.0          # first strip
STRIPS = STAGES * 2 * UNITS + 2 * DUMMIES

# CHANNEL, from the body's end outward
OTHER_STRAP = 0.78, 1.17
OWN_STRAP = 2.5, 2.9
GUARD = 3.3
RET_BUS = 4.2, 5.0
VIN_BUS = 5.4, 6.2
JOG = 6.3, 6.6
RING = 7.2              # deep n-well edge


def grid(value):
    return int(round(value / 0.005)) * 5


def snap(value):
    """Nearest grid point in um, so that a centred cut keeps its size after rounding."""
    return grid(value) / 1000


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("isetta_core")
        self.regions = {name: db.Region() for name in LAYERS}
        self.texts = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.regions[layer].insert(db.Box(grid(x0), grid(y0), grid(x1), grid(y1)))

    def label(self, layer, text, x, y):
        self.texts.append((layer, text, x, y))

    def write(self, path):
        for name, region in self.regions.items():
            index = self.layout.layer(*LAYERS[name])
            self.top.shapes(index).insert(region.merged())
        for layer, text, x, y in self.texts:
            index = self.layout.layer(*TEXT[layer])
            self.top.shapes(index).insert(db.Text(text, db.Trans(grid(x), grid(y))))
        self.layout.write(str(path))


class Half:
    """One side of the array: ring A above it, ring B below as its mirror image."""

    def __init__(self, drawing, top):
        self.drawing = drawing
        self.top = top
        self.ring = "a" if top else "b"
        self.other = "b" if top else "a"

    def y(self, value):
        return RES_L + value if self.top else -value

    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(layer, x0, self.y(y0), x1, self.y(y1))

    def label(self, layer, text, x, y):
        self.drawing.label(layer, text, x, self.y(y))

    def region(self, layer, region):
        if self.top:
            moved = region.transformed(db.Trans(0, grid(RES_L)))
        else:
            moved = region.transformed(db.Trans(db.Trans.M0))
        self.drawing.regions[layer].insert(moved)

    # CUTS AND STACKS

    def cuts(self, layer, size, pitch, x0, y0, x1, y1):
        """Square cuts filling a box, centred in it."""
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
        left = snap((x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2)
        bottom = snap((y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def via1(self, x, y):
        x, y = snap(x), snap(y)
        self.box("via", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
        self.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        x, y = snap(x), snap(y)
        self.box("via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)
        self.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        x, y = snap(x), snap(y)
        self.box("via3", x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def li_strip(self, x, y0, y1):
        """Contacts up a source or drain, and their local interconnect."""
        count = int((y1 - y0 - 0.12 - LICON) / LICON_PITCH + 1e-9) + 1
        first = snap((y0 + y1) / 2 - ((count - 1) * LICON_PITCH + LICON) / 2)
        x = snap(x)
        for row in range(count):
            self.box("licon", x - LICON / 2, first + row * LICON_PITCH,
                     x + LICON / 2, first + row * LICON_PITCH + LICON)
        top = first + (count - 1) * LICON_PITCH + LICON
        self.box("li", x - 0.085, first - 0.08, x + 0.085, top + 0.08)
        return first - 0.08, top + 0.08

    def m1_strip(self, x, y0, y1):
        """Metal 1 over a local interconnect strip, with its contacts."""
        self.cuts("mcon", MCON, MCON_PITCH, x - 0.085, y0, x + 0.085, y1)
        self.box("met1", x - 0.145, y0 - 0.03, x + 0.145, y1 + 0.03)

    def poly_contact(self, x, y, wide=0.35):
        """Gate contact centred at (x, y) with its pad, up to metal 1."""
        x, y = snap(x), snap(y)
        self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("poly", x - wide / 2, y - 0.165, x + wide / 2, y + 0.165)
        self.box("npc", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    # DEVICES

    def mos(self, x0, y0, width, length, fingers=1, channel="n"):
        """Transistor with vertical fingers from x0, diffusion from y0 up by its width.

        Returns the centres of its source and drain strips and its gates, left to right, and
        the right edge of its diffusion.
        """
        strips = [x0 + SD / 2]
        x = x0 + SD
        gates = []
        for finger in range(fingers):
            gates.append((x, x + length))
            x += length
            strip = SD if finger == fingers - 1 else SD_INNER
            strips.append(x + strip / 2)
            x += strip
        self.box("diff", x0, y0, x, y0 + width)
        for left, right in gates:
            self.box("poly", left, y0 - 0.13, right, y0 + width + 0.13)
        for centre in strips:
            self.li_strip(centre, y0, y0 + width)
        self.box("nsdm" if channel == "n" else "psdm", x0 - 0.125, y0 - 0.125,
                 x + 0.125, y0 + width + 0.125)
        return strips, gates, x

    def tap(self, kind, x0, y0, x1, y1, metal=True):
        """Contacted tap; the strip runs along its longer side."""
        self.box("tap", x0, y0, x1, y1)
        self.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if x1 - x0 >= y1 - y0:
            self.cuts("licon", LICON, LICON_PITCH, x0 + 0.08, y0 + 0.12, x1 - 0.08, y1 - 0.12)
            self.box("li", x0, y0 + 0.12, x1, y1 - 0.12)
        else:
            self.cuts("licon", LICON, LICON_PITCH, x0 + 0.12, y0 + 0.08, x1 - 0.12, y1 - 0.08)
            self.box("li", x0 + 0.12, y0, x1 - 0.12, y1)
        if metal:
            self.cuts("mcon", MCON, MCON_PITCH, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
            self.box("met1", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)


class Flat(Half):
    def __init__(self, drawing):
        super().__init__(drawing, True)

    def y(self, value):
        return value


# ARRAY

def strip_x(index):
    return X_STRIP + index * PITCH


def leg_strips(column):
    """Strip indices of the A and B legs under a column, unit by unit.

    Each leg is contiguous and the two legs of a column face each other at their return ends,
    whose nodes move least. Interleaving unit by unit coupled the rings through the body to body
    capacitance of neighbouring strips and pulled them together near zero input. Columns
    alternate A|B and B|A, so that the other boundaries join legs of the same network.
    """
    first = DUMMIES + 2 * UNITS * column
    near = [first + unit for unit in range(UNITS)]
    far = [first + 2 * UNITS - 1 - unit for unit in range(UNITS)]
    return {"a": near, "b": far} if column % 2 == 0 else {"a": far, "b": near}


def column_x(column):
    return strip_x(DUMMIES + 2 * UNITS * column) + (2 * UNITS - 1) * PITCH / 2


def draw_array(drawing):
    half_w = RES_W / 2
    for index in range(STRIPS):
        x = strip_x(index)
        drawing.box("poly", x - half_w, -HEAD, x + half_w, RES_L + HEAD)
        drawing.box("polyres", x - half_w, 0, x + half_w, RES_L)

    left, right = strip_x(0) - half_w, strip_x(STRIPS - 1) + half_w
    drawing.box("rpm", left - 0.2, -HEAD - 0.2, right + 0.2, RES_L + HEAD + 0.2)
    drawing.box("psdm", left - 0.11, -HEAD - 0.11, right + 0.11, RES_L + HEAD + 0.11)
    drawing.box("npc", left - 0.095, -HEAD - 0.095, right + 0.095, RES_L + HEAD + 0.095)


def draw_heads(half):
    """Head contacts at this end of every strip, up to a metal 1 pad."""
    for index in range(STRIPS):
        x = strip_x(index)
        for side in (-1, 1):
            inner, outer = sorted((x + side * 0.14, x + side * (0.14 + SLOT[0])))
            half.box("licon", inner, 0, outer, SLOT[1])
        half.box("li", x - RES_W / 2, -0.08, x + RES_W / 2, HEAD)
        half.cuts("mcon", MCON, MCON_PITCH, x - 0.3, 0.1, x + 0.3, 1.9)
        half.box("met1", x - 0.35, 0.0, x + 0.35, HEAD)


def draw_legs(half):
    """Straps of both networks at this end, the pins' and returns' risers and the buses."""
    own, other = half.ring, half.other
    risers = {}
    for column in range(STAGES):
        strips = leg_strips(column)
        # own network: source node between R_i and R_s1, then R_s pairs
        for unit in range(0, UNITS, 2):
            x0, x1 = strip_x(strips[own][unit]), strip_x(strips[own][unit + 1])
            half.box("met1", x0 - 0.35, HEAD - 0.1, x0 + 0.35, OWN_STRAP[1])
            half.box("met1", x1 - 0.35, HEAD - 0.1, x1 + 0.35, OWN_STRAP[1])
            half.box("met1", x0 - 0.35, OWN_STRAP[0], x1 + 0.35, OWN_STRAP[1])
        # other network: R_s pairs, and the pin and return ends
        for unit in range(1, UNITS - 1, 2):
            x0, x1 = strip_x(strips[other][unit]), strip_x(strips[other][unit + 1])
            half.via1(x0, sum(OTHER_STRAP) / 2)
            half.via1(x1, sum(OTHER_STRAP) / 2)
            half.box("met2", x0 - 0.16, OTHER_STRAP[0], x1 + 0.16, OTHER_STRAP[1])
        pin_x = strip_x(strips[other][0])
        return_x = strip_x(strips[other][UNITS - 1])
        for x, bus in ((pin_x, VIN_BUS), (return_x, RET_BUS)):
            half.via1(x, sum(OTHER_STRAP) / 2)
            half.box("met2", x - 0.2, OTHER_STRAP[0], x + 0.2, bus[1])
            half.via2(x, sum(bus) / 2)
        half.via3(pin_x, sum(VIN_BUS) / 2)
        half.box("met3", pin_x - 0.2, VIN_BUS[0] + 0.05, pin_x + 0.2, VIN_BUS[1] - 0.05)
        risers[column] = strip_x(strips[own][0])

    # buses of the other network
    # The pin bus is on metal 4, because on metal 3 the source risers of this ring, which cross
    # under it, coupled 3.4 fF into the other ring's pin and pulled the rings together near zero.
    left, right = strip_x(0), strip_x(STRIPS - 1)
    half.box("met4", left, VIN_BUS[0], right, VIN_BUS[1])
    half.box("met3", ISO_X - 0.2, RET_BUS[0], right, RET_BUS[1])
    half.label("met4", "inn" if other == "a" else "inp", left + 0.5, sum(VIN_BUS) / 2)
    return risers


def draw_guard(drawing):
    """p-tap ring around the array on vss, with the dummy strips tied to it."""
    x0, x1 = strip_x(0) - 2.0, strip_x(STRIPS - 1) + 2.0 - TAP
    for half in (Half(drawing, True), Half(drawing, False)):
        half.tap("p", x0 + TAP, GUARD, x1, GUARD + TAP, metal=False)
        for x in (x0 + 0.12, x1 - 0.2):
            half.box("li", x, GUARD + 0.12, x + 0.49, GUARD + TAP - 0.12)
        for strip in (0, STRIPS - DUMMIES):
            for index in range(strip, strip + DUMMIES):
                half.box("met1", strip_x(index) - 0.35, HEAD - 0.1, strip_x(index) + 0.35,
                         OWN_STRAP[1])
        half.box("met1", x0 + 0.06, OWN_STRAP[0], strip_x(DUMMIES - 1) + 0.35, OWN_STRAP[1])
        half.box("met1", strip_x(STRIPS - DUMMIES) - 0.35, OWN_STRAP[0], x1 + TAP - 0.06,
                 OWN_STRAP[1])
    flat = Flat(drawing)
    for x in (x0, x1):
        flat.tap("p", x, -GUARD - TAP, x + TAP, RES_L + GUARD + TAP)
    return x0, x1


# RINGS

ISO_X = 5.0             # first finger of the isolation gate
TRUNK_ISO = 0.8
TRUNK_KICK = 2.1
TRUNK_VDD = X_STRIP + (STRIPS - 1) * PITCH + 3.4
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.32


def ring_rows():
    rows = {}
    rows["pocket"] = 1.03
    rows["nmos"] = rows["pocket"] + 0.34
    rows["pocket_top"] = rows["nmos"] + NMOS_W + 0.34
    rows["pmos"] = rows["pocket_top"] + 0.25
    rows["gate"] = rows["pmos"] + PMOS_W + 0.385
    rows["tracks"] = rows["pmos"] + PMOS_W + 1.0
    rows["vdd"] = rows["tracks"] + STAGES * TRACK_PITCH + 0.2
    rows["dnw_top"] = rows["vdd"] + 0.8 + 1.2
    rows["kick_gate"] = rows["dnw_top"] + 0.9
    rows["load_gate"] = rows["dnw_top"] + 1.585
    rows["load"] = rows["dnw_top"] + 2.05
    rows["ptap"] = rows["load"] + max(LOAD_W / LOAD_FINGERS, KICK_W) + 0.35
    rows["top"] = rows["ptap"] + TAP + 0.6
    return {name: RING + value for name, value in rows.items()}


def track_y(rows, stage):
    bottom = rows["tracks"] + (stage - 1) * TRACK_PITCH
    return bottom, bottom + TRACK_WIDTH


def draw_stage(half, rows, xn):
    """One inverter stage and its load, gate centred at xn. Returns its connection points."""
    # pocket with the switch and its body tap
    nmos_half = NMOS_L / 2 + SD
    tap_x1 = xn - nmos_half - 0.27
    tap_x0 = tap_x1 - TAP
    pocket = (tap_x0 - 0.15, xn + nmos_half + 0.35)
    strips, _, _ = half.mos(xn - nmos_half, rows["nmos"], NMOS_W, NMOS_L)
    half.tap("p", tap_x0, rows["nmos"], tap_x1, rows["nmos"] + NMOS_W, metal=False)
    # The tap's implant is carried up to the pull-up's, since the gap between them would be
    # under the implant spacing.
    half.box("psdm", tap_x0 - 0.125, rows["nmos"] + NMOS_W + 0.125, xn + PMOS_L / 2 + SD + 0.125,
             rows["pmos"])
    source_li = (tap_x0 + 0.12, strips[0] + 0.085)
    half.box("li", source_li[0], rows["nmos"] + 0.1, source_li[1], rows["nmos"] + NMOS_W - 0.1)
    riser_x = sum(source_li) / 2
    half.cuts("mcon", MCON, MCON_PITCH, riser_x - 0.085, rows["nmos"] + 0.2, riser_x + 0.085,
              rows["nmos"] + NMOS_W - 0.2)
    half.box("met1", riser_x - 0.2, JOG[0], riser_x + 0.2, rows["nmos"] + NMOS_W - 0.15)

    # pull-up, sharing the gate
    pmos_half = PMOS_L / 2 + SD
    pstrips, _, _ = half.mos(xn - pmos_half, rows["pmos"], PMOS_W, PMOS_L, channel="p")
    half.box("lvtn", xn - NMOS_L / 2 - 0.18, rows["nmos"] - 0.18, xn + NMOS_L / 2 + 0.18,
             rows["pmos"] + PMOS_W + 0.18)
    half.box("poly", xn - NMOS_L / 2, rows["nmos"] + NMOS_W, xn + NMOS_L / 2,
             rows["pocket_top"] - 0.05)
    half.box("poly", xn - PMOS_L / 2, rows["pocket_top"] - 0.05, xn + PMOS_L / 2, rows["pmos"])
    half.box("poly", xn - PMOS_L / 2, rows["pmos"] + PMOS_W, xn + PMOS_L / 2, rows["gate"])
    half.poly_contact(xn, rows["gate"])

    # drain: switch to pull-up in local interconnect, then a tab out to the riser
    top_li = rows["pmos"] + PMOS_W + 0.085
    half.box("li", pstrips[1] - 0.085, rows["nmos"] + NMOS_W - 0.3, strips[1] + 0.085,
             rows["pmos"] + 0.3)
    drain_x = xn + pmos_half + 0.31
    half.box("li", pstrips[1] - 0.085, top_li - 0.45, drain_x + 0.15, top_li)
    half.cuts("mcon", MCON, MCON_PITCH, drain_x - 0.085, top_li - 0.4, drain_x + 0.085,
              top_li - 0.05)
    half.box("met1", drain_x - 0.15, top_li - 0.45, drain_x + 0.15, rows["load_gate"] + 0.145)

    # pull-up source to the rail
    half.m1_strip(pstrips[0], rows["pmos"] + 0.25, rows["pmos"] + PMOS_W - 0.25)
    rail_y = rows["pmos"] + PMOS_W / 2
    half.via1(pstrips[0], rail_y)

    # load, its fingers joined by a contacted poly bar under the diffusion
    load_x0 = xn - 1.0
    finger = LOAD_W / LOAD_FINGERS
    lstrips, lgates, _ = half.mos(load_x0, rows["load"], finger, LOAD_L, fingers=LOAD_FINGERS)
    bar = lgates[0][0], lgates[-1][1]
    gate_y = rows["load_gate"]
    half.box("poly", bar[0], gate_y - 0.165, bar[1], rows["load"] - 0.13)
    half.cuts("licon", LICON, LICON_PITCH, bar[0] + 0.1, gate_y - 0.085, bar[1] - 0.1,
              gate_y + 0.085)
    half.box("npc", bar[0], gate_y - 0.19, bar[1], gate_y + 0.19)
    half.box("li", bar[0] + 0.05, gate_y - 0.165, bar[1] - 0.05, gate_y + 0.165)
    half.cuts("mcon", MCON, MCON_PITCH, bar[0] + 0.15, gate_y - 0.085, bar[1] - 0.15,
              gate_y + 0.085)
    half.box("met1", bar[0] + 0.1, gate_y - 0.145, bar[1] - 0.1, gate_y + 0.145)
    for strip in lstrips:
        half.box("li", strip - 0.085, rows["load"] + 1.0, strip + 0.085, rows["ptap"] + 0.2)

    return {"gate": xn, "drain": drain_x, "pin": xn + 1.9, "riser": riser_x, "pocket": pocket}


def draw_kick(half, rows, xn, drain_x):
    """Kick switch left of the first stage's load, drain on p1."""
    x1 = xn - 1.9
    x0 = x1 - 2 * SD - KICK_L
    strips, gates, _ = half.mos(x0, rows["load"], KICK_W, KICK_L)
    gate_x = sum(gates[0]) / 2
    half.box("poly", gates[0][0], rows["kick_gate"], gates[0][1], rows["load"])
    half.poly_contact(gate_x, rows["kick_gate"], wide=0.27)
    half.via1(gate_x, rows["kick_gate"])
    half.box("met2", TRUNK_KICK, rows["kick_gate"] - 0.16, gate_x, rows["kick_gate"] + 0.16)
    half.via2(TRUNK_KICK, rows["kick_gate"])
    # drain up to metal 1, across to the ring node
    half.m1_strip(strips[1], rows["load"] + 0.25, rows["load"] + KICK_W - 0.25)
    half.box("met1", strips[1] - 0.145, rows["load_gate"] - 0.145, strips[1] + 0.145,
             rows["load"] + 0.5)
    half.box("met1", strips[1] - 0.145, rows["load_gate"] - 0.145, drain_x,
             rows["load_gate"] + 0.145)
    # source to the tap row
    half.box("li", strips[0] - 0.085, rows["load"] + 1.0, strips[0] + 0.085, rows["ptap"] + 0.2)


def draw_iso(half, rows):
    """Isolation gate of the other network, left of the ring, return bus on its drains."""
    y0 = RING + 0.8
    width = ISO_W / ISO_FINGERS
    strips, gates, _ = half.mos(ISO_X, y0, width, ISO_L, fingers=ISO_FINGERS)
    # gates joined under the diffusion
    half.box("poly", gates[0][0], y0 - 0.7, gates[-1][1], y0 - 0.13)
    for left, right in gates:
        half.poly_contact((left + right) / 2, y0 - 0.45, wide=ISO_L)
    half.box("met1", TRUNK_ISO - 0.16, y0 - 0.595, gates[-1][1] - 0.1, y0 - 0.305)
    half.via1(TRUNK_ISO + 0.3, y0 - 0.45)
    half.box("met2", TRUNK_ISO - 0.185, y0 - 0.61, TRUNK_ISO + 0.46, y0 - 0.29)
    half.via2(TRUNK_ISO, y0 - 0.45)
    # drains to the return bus
    bus_y = y0 + 0.4
    for strip in strips[1::2]:
        half.m1_strip(strip, y0 + 0.25, y0 + width - 0.6)
        half.via1(strip, bus_y)
        half.via2(strip, bus_y + 0.45)
        half.box("met2", strip - 0.185, bus_y - 0.16, strip + 0.185, bus_y + 0.635)
    half.box("met3", ISO_X - 0.2, bus_y + 0.25, strips[3] + 0.2, bus_y + 0.65)
    half.box("met3", ISO_X - 0.2, RET_BUS[0], ISO_X + 0.6, bus_y + 0.65)
    # sources to a tap column and up to the ring's tap row
    tap_x1 = ISO_X - 0.27
    half.tap("p", tap_x1 - TAP, y0, tap_x1, y0 + width)
    for strip in strips[0::2]:
        half.m1_strip(strip, y0 + 0.25, y0 + width - 0.25)
    half.box("met1", tap_x1 - TAP + 0.06, y0 + width - 0.4, strips[-1] + 0.145, y0 + width + 0.1)
    half.box("met1", tap_x1 - TAP + 0.06, y0, tap_x1 - 0.06, rows["ptap"] + TAP)


def draw_ring(half, guard):
    rows = ring_rows()
    ring = half.ring
    xs = [column_x(column) for column in range(STAGES)]
    dnw = (xs[0] - 10.0, xs[-1] + 5.0)

    # wells
    half.box("dnwell", dnw[0], RING, dnw[1], rows["dnw_top"])
    nwell = db.Region(db.Box(grid(dnw[0] - 0.4), grid(RING - 0.4), grid(dnw[1] + 0.4),
                             grid(rows["dnw_top"] + 0.4)))

    stages = {}
    for column, xn in enumerate(xs):
        stage = ORDER[column]
        stages[stage] = draw_stage(half, rows, xn)
        left, right = stages[stage]["pocket"]
        nwell -= db.Region(db.Box(grid(left), grid(rows["pocket"]), grid(right),
                                  grid(rows["pocket_top"])))
    half.region("nwell", nwell)

    # ring wires: each node from its drain to the next stage's gate
    for stage in range(1, STAGES + 1):
        here, after = stages[stage], stages[stage % STAGES + 1]
        y0, y1 = track_y(rows, stage)
        middle = (y0 + y1) / 2
        xs_used = [here["drain"], here["pin"], after["gate"]]
        half.box("met2", min(xs_used) - 0.2, y0, max(xs_used) + 0.2, y1)
        half.via1(here["drain"], middle)
        half.via1(after["gate"], middle)
        half.box("met1", after["gate"] - 0.145, rows["gate"], after["gate"] + 0.145, middle)
        half.via2(here["pin"], middle)
        half.box("met3", here["pin"] - 0.2, middle - 0.2, here["pin"] + 0.2, rows["top"])
        half.label("met3", f"p{ring}{stage}", here["pin"], rows["top"] - 0.3)

    # supply rails
    rail_y = rows["pmos"] + PMOS_W / 2
    half.box("met2", dnw[0], rail_y - 0.4, dnw[1], rail_y + 0.4)
    half.label("met2", f"vddr_{ring}", dnw[0] + 0.5, rail_y)
    vdd_rail = rows["vdd"], rows["vdd"] + 0.8
    half.box("met2", dnw[0], vdd_rail[0], TRUNK_VDD + 0.2, vdd_rail[1])
    half.via2(TRUNK_VDD, sum(vdd_rail) / 2)
    for xn in xs:
        x0, x1 = xn - 9.0, xn - 1.6
        y = sum(vdd_rail) / 2
        half.tap("n", x0, y - TAP / 2, x1, y + TAP / 2)
        for x in (x0 + 1.0, (x0 + x1) / 2, x1 - 1.0):
            half.via1(x, y)
    # kick on the first stage's node
    draw_kick(half, rows, stages[1]["gate"], stages[1]["drain"])

    # tap row on vss over the loads, tied to the array's guard ring
    half.tap("p", ISO_X - 0.27 - TAP, rows["ptap"], guard[1] + TAP, rows["ptap"] + TAP)
    for x in guard:
        half.box("met1", x + 0.06, GUARD, x + TAP - 0.06, rows["ptap"] + TAP)
    return stages, rows


def draw_sources(half, stages, risers):
    for column in range(STAGES):
        stage = ORDER[column]
        x0, x1 = risers[column], stages[stage]["riser"]
        half.box("met1", x0 - 0.2, OWN_STRAP[0], x0 + 0.2, JOG[1])
        half.box("met1", min(x0, x1) - 0.2, JOG[0], max(x0, x1) + 0.2, JOG[1])
        half.label("met1", f"s{half.ring}{stage}", x0, (GUARD + RET_BUS[0]) / 2)


def build():
    drawing = Drawing()
    draw_array(drawing)
    guard = draw_guard(drawing)
    halves = [Half(drawing, True), Half(drawing, False)]
    for half in halves:
        draw_heads(half)
        risers = draw_legs(half)
        stages, rows = draw_ring(half, guard)
        draw_sources(half, stages, risers)
        draw_iso(half, rows)

    # trunks joining the two halves
    rows = ring_rows()
    top, bottom = halves[0].y(rows["kick_gate"]), halves[1].y(rows["kick_gate"])
    drawing.box("met3", TRUNK_KICK - 0.4, bottom - 0.2, TRUNK_KICK + 0.4, top + 0.2)
    drawing.label("met3", "kick", TRUNK_KICK, RES_L / 2)
    iso_y = RING + 0.8 - 0.45
    top, bottom = halves[0].y(iso_y), halves[1].y(iso_y)
    drawing.box("met3", TRUNK_ISO - 0.4, bottom - 0.2, TRUNK_ISO + 0.4, top + 0.2)
    drawing.label("met3", "iso", TRUNK_ISO, RES_L / 2)
    vdd_y = rows["vdd"] + 0.4
    top, bottom = halves[0].y(vdd_y), halves[1].y(vdd_y)
    drawing.box("met3", TRUNK_VDD - 0.4, bottom - 0.4, TRUNK_VDD + 0.4, top + 0.4)
    drawing.label("met3", "vdd", TRUNK_VDD, RES_L / 2)
    drawing.label("met1", "vss", guard[0] + TAP / 2, RES_L / 2)
    return drawing


# PICTURE

CAPTION = "isetta_core, generated by layout/isetta_core.py"
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def picture(gds, png, pdk_root):
    """Render the GDS with the kit's layer colours, captioned and tagged as generated."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox()
    caption = layout.layer(*TEXT["met3"])
    top.shapes(caption).insert(db.DText(CAPTION, box.left, box.bottom - 3.0))
    view.load_layer_props(str(Path(pdk_root) / LAYER_PROPERTIES))
    view.set_config("default-text-size", "2.5")
    view.max_hier()
    view.zoom_box(box.enlarged(2.0, 4.0))
    view.save_image(str(png), 960, 680)

    # a text chunk ahead of the image data says where the file comes from
    data = png.read_bytes()
    body = b"Comment\0" + CAPTION.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    png.write_bytes(data[:33] + chunk + data[33:])


def main():
    parser = argparse.ArgumentParser(description="Draw the isetta core.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--png", type=Path, help="also render the layout to this picture")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args()
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    build().write(args.gds)
    if args.png:
        picture(args.gds, args.png, args.pdk_root)


if __name__ == "__main__":
    main()
