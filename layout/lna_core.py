import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from kit import Drawing  # noqa: E402

import pya  # noqa: E402

# Coordinates of one half run outward from the symmetry axis (u) and up (y), in um.

# DEVICE ROWS
INSTANCES = 29
PITCH = 1.6            # instance pitch along a row
ROW_START = 23.6       # first instance, clear of the src2 bypass
ROW_END = ROW_START + (INSTANCES - 1) * PITCH + 1.32
M1_BASE = 33.0         # bottom of the M1 fingers, gate heads below
M2_BASE = M1_BASE + 10.8

# EDGE COLUMN
RISER = (ROW_END + 0.7, ROW_END + 6.7)   # via stacks of the current-carrying nets
GATE_RISER = (ROW_END - 3.0, ROW_END - 1.0)
EDGE = ROW_END + 10.7
PAD = 2.0
BOTTOM = 0.0
TOP = M1_BASE + 51.0

# SUBSTRATE TIES
# A ring around both rows of each half and a bar between them, all ptap1 with a Metal1 strap.
TIE_INNER = (20.6, 21.6)
TIE_OUTER = (RISER[1] + 0.6, RISER[1] + 1.6)
TIE_BOTTOM = (M1_BASE - 3.0, M1_BASE - 2.0)
TIE_BAR = (M1_BASE + 6.9, M1_BASE + 7.9)
TIE_TOP = (M2_BASE + 4.0, M2_BASE + 5.0)

# CAPACITORS
BYPASS = 42.0
NEUTRAL_1 = 6.4
NEUTRAL_2 = 5.6
C_IN = 20.0
C_2 = 18.0
C_OUT = 17.0
BYPASS_Y = M1_BASE + 9.5 - BYPASS / 2
CN1_Y = (M1_BASE - 19.5, M1_BASE - 27.7)   # cn1p above cn1n, below the bypass
CN2_Y = (M1_BASE + 32.3, M1_BASE + 39.7)   # cn2p below cn2n, above the bypass

# BIAS RESISTORS
RB1_Y = M1_BASE - 31.5
RB2_Y = M1_BASE + 48.5
RB_OUTER = 67.0

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {  # size, space, metal enclosure
    "Via1": (0.19, 0.29, 0.06), "Via2": (0.19, 0.29, 0.06), "Via3": (0.19, 0.29, 0.06),
    "Via4": (0.19, 0.29, 0.06), "TopVia1": (0.42, 0.42, 0.42), "TopVia2": (0.9, 1.06, 0.5),
}
CUT_OF = dict(zip(METALS, CUTS))


def snap(value):
    return round(value / 0.005) * 0.005


class Side:
    """One half of the core: u runs away from the axis, sign -1 draws the left (p) half."""

    def __init__(self, drawing, sign, half):
        self.drawing = drawing
        self.sign = sign
        self.half = half
        self.mirror = pya.Trans.M90 if sign < 0 else pya.Trans.R0

    def box(self, layer, u1, y1, u2, y2):
        self.drawing.box(layer, self.sign * u1, y1, self.sign * u2, y2)

    def port(self, layer, name, u1, y1, u2, y2):
        self.drawing.port(layer, name + self.half, self.sign * u1, y1, self.sign * u2, y2)

    def place(self, pcell, params, u, y, rotation=0, mirror=False):
        local = pya.DTrans(rotation, mirror, pya.DVector(u, y))
        trans = pya.DTrans(self.mirror) * local
        return self.drawing.place(pcell, params, trans.disp.x, trans.disp.y, trans.angle, trans.is_mirror())

    def cuts(self, cut, u1, y1, u2, y2):
        size, space, inset = CUTS[cut]
        columns = []
        for low, high in ((u1, u2), (y1, y2)):
            room = high - low - 2 * inset
            count = math.floor((room + space) / (size + space) + 1e-6)
            if count < 1:
                raise ValueError(f"{cut} does not fit in {u1}, {y1}, {u2}, {y2}")
            start = snap(low + inset + (room - count * size - (count - 1) * space) / 2)
            columns.append([start + index * (size + space) for index in range(count)])
        for u in columns[0]:
            for y in columns[1]:
                self.box(cut, u, y, u + size, y + size)

    def stack(self, bottom, top, u1, y1, u2, y2):
        layers = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for layer in layers:
            self.box(layer, u1, y1, u2, y2)
        for layer in layers[:-1]:
            self.cuts(CUT_OF[layer], u1, y1, u2, y2)


def drain(side, u, bottom, vias):
    """Via column on the drain strip, widened only where the vias land, up to a Metal2 strip of its own."""
    top = bottom + vias * 0.48 + 0.01
    side.box("Metal1", u + 0.535, bottom, u + 0.785, top)
    side.box("Metal2", u + 0.535, bottom, u + 0.785, top)
    for row in range(vias):
        y = bottom + 0.05 + row * 0.48
        side.box("Via1", u + 0.565, y, u + 0.755, y + 0.19)
        side.box("Via2", u + 0.565, y, u + 0.755, y + 0.19)


def m1_row(side):
    """M1 fingers with gate heads below, drain strap over the fingers, source bus above."""
    base = M1_BASE
    for index in range(INSTANCES):
        u = ROW_START + index * PITCH
        side.place("nmos", {"w": "8u", "l": "0.13u", "ng": "2"}, u, base + 4.0, 0, True)
        side.box("GatPoly", u + 0.34, base - 0.6, u + 0.98, base - 0.18)
        side.box("Cont", u + 0.58, base - 0.46, u + 0.74, base - 0.3)
        side.box("Via1", u + 0.565, base - 0.475, u + 0.755, base - 0.285)
        drain(side, u, base + 1.25, 3)
        for strip in (0.07, 1.09):
            side.box("Metal1", u + strip, base + 4.0, u + strip + 0.16, base + 4.3)

    # GATE BUS
    side.box("Metal1", ROW_START + 0.34, base - 0.51, ROW_END - 0.34, base - 0.25)
    side.box("Metal2", 21.7, base - 1.2, ROW_END - 0.34, base - 0.235)

    # DRAIN AND SOURCE STRAPS
    # The drain strap covers only the middle of the fingers, because its coupling to the source
    # strips below feeds d1 back into s1 and cost stability near 16 GHz. At 3.5 mA (ff_cold) its
    # Metal3 to Metal5 carry 10 mA and the source bus 10 mA.
    side.stack("Metal3", "Metal5", 22.9, base + 1.15, RISER[1], base + 2.85)
    side.stack("Metal1", "Metal3", ROW_START, base + 4.3, RISER[1], base + 6.3)


def m2_row(side):
    """M2 fingers with the src2 bus below, gate heads above."""
    base = M2_BASE
    for index in range(INSTANCES):
        u = ROW_START + index * PITCH
        side.place("nmos", {"w": "4u", "l": "0.13u", "ng": "2"}, u, base)
        side.box("GatPoly", u + 0.34, base + 2.18, u + 0.98, base + 2.6)
        side.box("Cont", u + 0.58, base + 2.3, u + 0.74, base + 2.46)
        side.box("Via1", u + 0.565, base + 2.285, u + 0.755, base + 2.475)
        drain(side, u, base + 0.2, 3)
        for strip in (0.07, 1.09):
            side.box("Metal1", u + strip, base - 0.3, u + strip + 0.16, base)

    # GATE BUS
    side.box("Metal1", ROW_START + 0.34, base + 2.25, ROW_END - 0.34, base + 2.51)
    side.box("Metal2", 21.7, base + 2.235, ROW_END - 0.34, base + 3.2)

    # DRAIN STRAP AND SRC2 BUS
    # The drain strap stays over the fingers, so that d2 sees no overlap with the src2 bus. Its
    # Metal3 to Metal5 carry 8.6 mA.
    side.stack("Metal3", "Metal5", 22.9, base + 0.2, RISER[1], base + 1.64)
    side.stack("Metal1", "Metal3", 22.4, base - 2.3, RISER[1], base - 0.3)
    side.stack("Metal3", "Metal5", 22.4, base - 2.3, 25.0, base - 0.3)


def edge_port(side, name, bottom, y, u1=RISER[0], width=6.0):
    """Via stack from a strap up to TopMetal2 and its lead out to the pad at the cell's edge."""
    side.stack(bottom, "TopMetal2", u1, y, u1 + width, y + 2.0)
    side.box("TopMetal2", u1, y, EDGE, y + 2.0)
    side.port("TopMetal2", name, EDGE - PAD, y, EDGE, y + 2.0)


def neutralisation_stub(side, gate_y, drain_y, gate_from, drain_from, upward):
    """Gate on Metal5 to one cap's bottom plate, drain on TopMetal1 to the other cap's top plate."""
    step = 1.0 if upward else -1.0
    side.box("Metal2", 21.7, gate_from, 22.4, gate_y + step)
    side.box("Metal2", 2.0, gate_y - 1.0, 22.4, gate_y + 1.0)
    side.stack("Metal2", "Metal5", 2.0, gate_y - 1.0, 4.0, gate_y + 1.0)
    side.box("Metal3", 22.9, drain_from, 23.6, drain_y + step)
    side.stack("Metal3", "TopMetal1", 22.9, drain_y - 1.0, 24.9, drain_y + 1.0)
    side.box("TopMetal1", 2.5, drain_y - 1.0, 24.9, drain_y + 1.0)


def bias_resistor(side, y, gate_end_y):
    """rppd along the row: the inner end feeds from the shared bias line, the outer end the gate riser."""
    side.place("rppd", {"w": "0.5u", "l": "40u", "b": "0"}, RB_OUTER, y, 1)
    for pad in (RB_OUTER + 0.13, RB_OUTER - 40.43):
        side.box("Via1", pad + 0.055, y + 0.155, pad + 0.245, y + 0.345)
    side.box("Metal2", 0.0, y, RB_OUTER - 40.13, y + 0.5)
    side.box("Metal2", RB_OUTER, min(y, gate_end_y), RB_OUTER + 0.5, max(y + 0.5, gate_end_y))


def tie(side, u1, y1, u2, y2, gap_u=0.0, gap_y=0.0):
    """ptap1 inset by the gaps at its ends, bare diffusion in the gaps, and a Metal1 strap over the whole."""
    width, length = snap(u2 - u1 - 2 * gap_u), snap(y2 - y1 - 2 * gap_y)
    side.place("ptap1", {"w": f"{width:g}u", "l": f"{length:g}u"}, u1 + gap_u, y1 + gap_y)
    side.box("Activ", u1, y1, u2, y2)
    side.box("pSD", u1 - 0.03, y1 - 0.03, u2 + 0.03, y2 + 0.03)
    side.box("Metal1", u1, y1, u2, y2)


def substrate_ties(side):
    """Ring and bar of ptap1 around the rows, strapped on Metal1 and stacked up to Metal5 at the edge."""
    # The sides and the bar stop 0.1 um short of the ties they meet, because their end contacts
    # would sit 0.16 um from the other tie's contacts (Cnt.b asks 0.18).
    inner, outer = TIE_INNER, TIE_OUTER
    for bottom, top in (TIE_BOTTOM, TIE_TOP):
        tie(side, inner[0], bottom, outer[1], top)
    for u1, u2 in (inner, outer):
        tie(side, u1, TIE_BOTTOM[1], u2, TIE_TOP[0], gap_y=0.1)
    tie(side, inner[1], TIE_BAR[0], outer[0], TIE_BAR[1], gap_u=0.1)

    # VSS TO THE EDGE
    # Ls returns to vss just outside this edge, beside the s1 pin, so the ring is brought out there
    # on every metal up to Metal5 rather than only through the Metal1 strap to the axis.
    side.stack("Metal1", "Metal5", outer[0], TIE_BOTTOM[0], EDGE, TIE_TOP[1])
    side.drawing.port("Metal5", "vss", side.sign * (EDGE - PAD), TIE_BOTTOM[0], side.sign * EDGE, TIE_TOP[1])

    # LINK TO THE AXIS
    side.box("Metal1", 0.0, TIE_BAR[0] + 0.08, inner[1], TIE_BAR[1] - 0.08)


def half(side, cn1_gate, cn1_drain, cn2_gate, cn2_drain):
    m1_row(side)
    m2_row(side)

    substrate_ties(side)

    # EDGE PORTS
    edge_port(side, "d1", "Metal5", M1_BASE + 0.5)
    edge_port(side, "s1", "Metal3", M1_BASE + 4.5)
    edge_port(side, "src2", "Metal3", M1_BASE + 8.5)
    for layer in ("Metal3", "Metal4", "Metal5"):
        side.box(layer, RISER[0] - 0.2, M2_BASE + 0.2, RISER[1], M1_BASE + 14.5)
    edge_port(side, "d2", "Metal5", M1_BASE + 12.5)
    side.box("Metal2", GATE_RISER[0], M1_BASE - 4.0, GATE_RISER[1], M1_BASE - 1.0)
    edge_port(side, "g1", "Metal2", M1_BASE - 4.0, GATE_RISER[0], 2.0)
    side.box("Metal2", GATE_RISER[0], M2_BASE + 3.0, GATE_RISER[1], M1_BASE + 18.5)
    edge_port(side, "g2", "Metal2", M1_BASE + 16.5, GATE_RISER[0], 2.0)

    # INPUT DC BLOCK
    # cinp leaves from the bottom plate to the edge, inp from the top plate to the bottom edge.
    c_in = (ROW_END - C_IN, M1_BASE - 5.2 - C_IN)
    side.place("cmim", {"w": f"{C_IN}u", "l": f"{C_IN}u"}, *c_in)
    side.box("Metal5", ROW_END, M1_BASE - 11.0, RISER[1], M1_BASE - 9.0)
    edge_port(side, "cin", "Metal5", M1_BASE - 11.0, ROW_END + 1.7, 2.0)
    side.box("TopMetal1", ROW_END - 12.0, BOTTOM, ROW_END - 8.0, c_in[1] + 1.0)
    side.stack("TopMetal1", "TopMetal2", ROW_END - 12.0, BOTTOM, ROW_END - 8.0, BOTTOM + PAD)
    side.port("TopMetal2", "in", ROW_END - 12.0, BOTTOM, ROW_END - 8.0, BOTTOM + PAD)

    # INTERSTAGE CAPACITOR
    # Top plate straight up to the d1 strap, bottom plate down to the c2 pad.
    c_2 = (28.6, M1_BASE - 6.2 - C_2)
    side.place("cmim", {"w": f"{C_2}u", "l": f"{C_2}u"}, *c_2)
    side.box("TopMetal1", 35.0, c_2[1] + C_2 - 1.0, 39.0, M1_BASE + 2.85)
    side.stack("Metal5", "TopMetal1", 35.0, M1_BASE + 1.15, 39.0, M1_BASE + 2.85)
    side.box("Metal5", 35.0, M1_BASE - 29.5, 39.0, c_2[1])
    side.stack("Metal5", "TopMetal2", 35.0, M1_BASE - 29.5, 39.0, M1_BASE - 27.5)
    side.box("TopMetal2", 35.0, BOTTOM, 39.0, M1_BASE - 27.5)
    side.port("TopMetal2", "c2", 35.0, BOTTOM, 39.0, BOTTOM + PAD)

    # OUTPUT CAPACITOR
    c_out = (ROW_END - C_OUT, M1_BASE + 20.2)
    side.place("cmim", {"w": f"{C_OUT}u", "l": f"{C_OUT}u"}, *c_out)
    side.box("TopMetal1", RISER[0], M1_BASE + 12.5, RISER[0] + 2.0, M1_BASE + 24.0)
    side.box("TopMetal1", ROW_END - 3.0, c_out[1] + 0.05, RISER[0] + 2.0, M1_BASE + 24.0)
    side.box("Metal5", 58.0, c_out[1] + C_OUT, 62.0, M1_BASE + 41.0)
    side.stack("Metal5", "TopMetal2", 58.0, M1_BASE + 39.0, 62.0, M1_BASE + 41.0)
    side.box("TopMetal2", 58.0, M1_BASE + 39.0, 62.0, TOP)
    side.port("TopMetal2", "out", 58.0, TOP - PAD, 62.0, TOP)

    # BIAS FEEDS
    bias_resistor(side, RB1_Y, M1_BASE - 2.0)
    bias_resistor(side, RB2_Y, M1_BASE + 16.5)

    # NEUTRALISATION STUBS
    neutralisation_stub(side, cn1_gate, cn1_drain, M1_BASE - 0.235, M1_BASE + 2.0, False)
    neutralisation_stub(side, cn2_gate, cn2_drain, M2_BASE + 2.235, M2_BASE + 0.2, True)


def centre(drawing, left, right):
    # SRC2 BYPASS
    # src2p lands on the top plate from the left, src2n on the bottom plate from the right.
    drawing.place("cmim", {"w": f"{BYPASS}u", "l": f"{BYPASS}u"}, -BYPASS / 2, BYPASS_Y)
    left.box("TopMetal1", BYPASS / 2 - 0.5, M2_BASE - 2.3, 25.0, M2_BASE - 0.3)
    left.cuts("TopVia1", 22.4, M2_BASE - 2.3, 25.0, M2_BASE - 0.3)
    right.box("Metal5", BYPASS / 2, M2_BASE - 2.3, 22.4, M2_BASE - 0.3)

    # CROSS-COUPLED NEUTRALISATION
    # Each cap straddles the axis: its bottom plate takes the gate of one half, its top plate the
    # drain of the other, so both crossings are the same stack of layers.
    for size, y in zip((NEUTRAL_1, NEUTRAL_1, NEUTRAL_2, NEUTRAL_2), CN1_Y + CN2_Y):
        drawing.place("cmim", {"w": f"{size}u", "l": f"{size}u"}, -size / 2, y)

    # SHARED BIAS AND GROUND
    drawing.box("Metal1", -0.5, BOTTOM, 0.5, M1_BASE + 7.82)
    drawing.port("Metal1", "vss", -0.5, BOTTOM, 0.5, BOTTOM + 1.0)
    drawing.port("Metal2", "vg1", -1.0, BOTTOM, 1.0, RB1_Y + 0.5)
    drawing.port("Metal2", "vg2", -1.0, RB2_Y, 1.0, TOP)


def level(y, size):
    return y + size / 2


def main():
    drawing = Drawing("lna_core")
    left = Side(drawing, -1, "p")
    right = Side(drawing, 1, "n")
    cn1p, cn1n = (level(y, NEUTRAL_1) for y in CN1_Y)
    cn2p, cn2n = (level(y, NEUTRAL_2) for y in CN2_Y)

    # HALVES
    # Mirror images except for the level of each neutralisation stub: a half's gate meets its own
    # cap and its drain the other half's cap.
    half(left, cn1p, cn1n, cn2p, cn2n)
    half(right, cn1n, cn1p, cn2n, cn2p)
    centre(drawing, left, right)
    drawing.write(sys.argv[1])


if __name__ == "__main__":
    main()
