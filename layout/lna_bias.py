import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import pya  # noqa: E402
from kit import DBU, Drawing  # noqa: E402

# PITCHES AND SIZES
WIRE = 0.26           # Metal1 stubs, Metal2 tracks, Metal3 trunks, Metal4 routes
HALF = WIRE / 2
PITCH = 0.6           # tracks and trunks
VIA = 0.19
VIA_END = 0.145       # wire end beyond a via centre
GAP = 0.6             # active to active inside a row
WELL_GAP = 0.7        # the same between PMOS, for pSD.b
TAP_GAP = 1.0         # active of a tie to its neighbours
SD_CLEAR = 0.7        # nearest source/drain track below the actives
GATE_CLEAR = 1.05     # nearest gate track above the tallest active
ROW_SPACE = 1.6
WELL = 0.31
CUT, CUT_SPACE, CUT_INSET = 0.19, 0.29, 0.06   # via arrays
CORE_PITCH = 1.6      # two-finger instance pitch of lna_core
NBULAY = (32, 0)      # not in the shared layer table


# DEVICES
def nmos(w, l, ng=1):
    return ("nmos", {"w": w, "l": l, "ng": str(ng)})


def pmos(w, l, ng=1):
    return ("pmos", {"w": w, "l": l, "ng": str(ng)})


def dummy(device, rail):
    return (device, rail, rail, rail)


N_UNIT = nmos("2u", "1u")          # 10 uA mirror unit
M2_UNIT = nmos("4u", "0.13u", 2)   # two-finger instances of lna_core
M1_UNIT = nmos("8u", "0.13u", 2)
OTA_INPUT = nmos("2u", "0.5u")     # half of each input device
START_N = nmos("1u", "0.5u")
P_COPY = pmos("32u", "1u", 4)      # half of a 50 uA copy
P_DUMMY = pmos("8u", "1u")         # one finger of the copy
P_CASCODE = pmos("12.8u", "1u", 2)
P_PULLUP = pmos("0.5u", "10u")
OTA_LOAD = pmos("2u", "0.5u")

PTAP = ("ptap1", "vss")
NTAP = ("ntap1", "vdd")
N_DUMMY = dummy(N_UNIT, "vss")

# Wide lines for the supplies and the replica current, the rest at WIRE
WIDTH = {"vss": 1.5, "vdd": 2.0, "rd": 1.0}

# Trunk order between the rows and the passives
NETS = ["vss", "vdd", "iref", "n1d", "pd", "vcas", "ncas", "startup", "ts", "pa", "pb", "px", "tap",
        "rd_sense", "rd", "vg2", "vg1o", "vg1"]


def shapes(drawing, cell, layer):
    found = set()
    for shape in cell.shapes(drawing.layer(layer)).each():
        b = shape.bbox()
        found.add((b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU))
    return sorted(found)


def via(drawing, layer, x, y):
    drawing.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def cuts(drawing, layer, x1, y1, x2, y2, inset=CUT_INSET):
    """As many cuts as fit in a box, centred; the box's metals are drawn by the caller."""
    rows = []
    for low, high in ((x1, x2), (y1, y2)):
        room = high - low - 2 * inset
        count = int((room + CUT_SPACE) / (CUT + CUT_SPACE) + 1e-6)
        if count < 1:
            raise ValueError(f"{layer} does not fit in {x1}, {y1}, {x2}, {y2}")
        first = low + inset + (room - count * CUT - (count - 1) * CUT_SPACE) / 2
        rows.append([round((first + i * (CUT + CUT_SPACE)) * 200) / 200 for i in range(count)])
    for x in rows[0]:
        for y in rows[1]:
            drawing.box(layer, x, y, x + CUT, y + CUT)


def stack(drawing, bottom, top, x1, y1, x2, y2):
    """Metals from bottom to top over one box, with via arrays between them."""
    metals = ["Metal1", "Metal2", "Metal3", "Metal4"]
    layers = metals[metals.index(bottom):metals.index(top) + 1]
    for layer in layers:
        drawing.box(layer, x1, y1, x2, y2)
    for layer in layers[:-1]:
        cuts(drawing, f"Via{metals.index(layer) + 1}", x1, y1, x2, y2)


# ARRAY ROW
# An element is a tie (pcell, net) or a device (pcell, gate, even strips, odd strips). A device
# mirrored about its neighbour gets its strips swapped. Strips drop on Metal1 to their net's Metal2
# track below the row, and gate heads rise to their track above it.
def row(drawing, elements, y0, well=False):
    sd_nets, gate_nets = [], []
    for element in elements:
        for net in element[1:] if len(element) == 2 else element[2:]:
            if net not in sd_nets:
                sd_nets.append(net)
        if len(element) == 4 and element[1] not in gate_nets:
            gate_nets.append(element[1])
    sd_track, yt = {}, y0
    for i, net in enumerate(sd_nets):
        if i:
            yt += PITCH + (WIDTH.get(sd_nets[i - 1], WIRE) + WIDTH.get(net, WIRE)) / 2 - WIRE
        sd_track[net] = yt
    y = yt + SD_CLEAR + (WIDTH.get(sd_nets[-1], WIRE) - WIRE) / 2

    x, last, top = 0.0, None, 1.0
    strips, heads = [], []
    for element in elements:
        tie = len(element) == 2
        if last is not None:
            x += TAP_GAP if tie or last else WELL_GAP if well else GAP
        if tie:
            drawing.place(element[0], {"w": "1u", "l": "1u"}, x, y)
            strips.append((x + 0.5, y + 0.5, element[1]))
            x, last = x + 1.0, True
            continue
        pcell, params = element[0]
        cell = drawing.place(pcell, params, x, y)
        active = max(shapes(drawing, cell, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        for i, (left, _, right, _) in enumerate(shapes(drawing, cell, "Metal1")):
            strips.append((x + (left + right) / 2, y + 0.1, element[2 + i % 2]))
        gates = [(x + g[0], x + g[2]) for g in shapes(drawing, cell, "GatPoly")]
        heads.append((gates, y + active[3], element[1]))
        top = max(top, active[3])
        x, last = x + active[2], False
    gate_track = {net: y + top + GATE_CLEAR + i * PITCH for i, net in enumerate(gate_nets)}

    # gate heads: poly on the end caps, one contact a finger
    gate_stubs = []
    for gates, ytop, net in heads:
        centres = [(g1 + g2) / 2 for g1, g2 in gates]
        x1, x2 = min(gates[0][0], centres[0] - 0.15), max(gates[-1][1], centres[-1] + 0.15)
        drawing.box("GatPoly", x1, ytop + 0.18, x2, ytop + 0.6)
        for c in centres:
            drawing.box("Cont", c - 0.08, ytop + 0.3, c + 0.08, ytop + 0.46)
        drawing.box("Metal1", x1, ytop + 0.25, x2, ytop + 0.51)
        xc = (x1 + x2) / 2
        drawing.box("Metal1", xc - HALF, ytop + 0.25, xc + HALF, gate_track[net] + VIA_END)
        via(drawing, "Via1", xc, gate_track[net])
        gate_stubs.append((xc, net))

    for xs, ytop, net in strips:
        drawing.box("Metal1", xs - HALF, sd_track[net] - VIA_END, xs + HALF, ytop)
        via(drawing, "Via1", xs, sd_track[net])

    # One buried layer under the whole well, so that the kit's own one and those of the ties
    # merge without the narrow steps that NBL.a flags.
    if well:
        drawing.box("NWell", -WELL, y - WELL, x + WELL, y + top + WELL)
        buried = drawing.layout.layer(*NBULAY)
        drawing.top.shapes(buried).insert(pya.DBox(-0.24, y - 0.24, x + 0.24, y + top + 0.24))
    tracks = [(net, yt, min(s[0] for s in strips if s[2] == net), WIDTH.get(net, WIRE))
              for net, yt in sd_track.items()]
    tracks += [(net, yt, min(s[0] for s in gate_stubs if s[1] == net), WIRE) for net, yt in gate_track.items()]
    return tracks, x, max(gate_track.values(), default=y + top) + ROW_SPACE


# PASSIVES
def resistor(drawing, params, x, y, low, high, terminals):
    """A straight rppd along y; its two Metal1 ends are handed on as (net, x, y) via points."""
    length = float(params["l"].rstrip("u"))
    drawing.place("rppd", dict(params, b="0"), x, y)
    width = float(params["w"].rstrip("u"))
    terminals.append((low, x + width / 2, y - 0.28))
    terminals.append((high, x + width / 2, y + length + 0.28))


# REPLICA HALF-STACK
# Three two-finger units of each core device at the core's pitch, between dummies, each stage on
# the far head of its own resistor. The resistors are those of lna_core's Ls and L1 at 58/6 times
# their DC resistance, so any ohm of wiring in the source path reads as 0.1 ohm in the core's Ls.
RESISTOR_WIDTH = 20.0
UNIT_X = [(RESISTOR_WIDTH - 4 * CORE_PITCH - 1.32) / 2 + k * CORE_PITCH for k in range(5)]
ACTIVE = UNIT_X[1:4]
HEAD = (0.13, 0.43)   # rppd contact bar beyond each end of the body
HEAD_CUT = 0.055      # the bar is 0.3 um high


def head(drawing, y1, y2, metals):
    """Strap an rppd contact bar over its whole width."""
    for layer in metals:
        drawing.box(layer, 0.02, y1 - 0.05, RESISTOR_WIDTH - 0.02, y2 + 0.05)
    cuts(drawing, "Via1", 0.02, y1, RESISTOR_WIDTH - 0.02, y2, HEAD_CUT)
    if "Metal3" in metals:
        cuts(drawing, "Via2", 0.02, y1 - 0.05, RESISTOR_WIDTH - 0.02, y2 + 0.05)


def replica_stage(drawing, y, length, unit, height, gate, tracks):
    """Resistor body from y, units on its far head; returns the drain via spots and the stage's top."""
    drawing.place("rppd", {"w": f"{RESISTOR_WIDTH}u", "l": f"{length}u", "b": "0"}, 0.0, y)
    bar = (y + length + HEAD[0], y + length + HEAD[1])
    base = y + length + 1.51

    # source bus: the far head, widened up to the fingers
    head(drawing, *bar, ["Metal2", "Metal3"])
    drawing.box("Metal1", ACTIVE[0] + 0.07, bar[0], ACTIVE[-1] + 1.25, base - 0.3)
    for layer in ("Metal2", "Metal3"):
        drawing.box(layer, ACTIVE[0] + 0.07, bar[0] - 0.05, ACTIVE[-1] + 1.25, base - 0.25)
    for layer in ("Via1", "Via2"):
        cuts(drawing, layer, ACTIVE[0] + 0.07, bar[1] + 0.2, ACTIVE[-1] + 1.25, base - 0.3)
    for x in ACTIVE:
        for strip in (0.07, 1.09):
            drawing.box("Metal1", x + strip, base - 0.3, x + strip + 0.16, base)

    # units and gate heads
    count = int((height - 0.3) / 0.48)
    first = base + (height - count * 0.48 + 0.29) / 2
    spots = []
    for x in UNIT_X:
        drawing.place("nmos", unit[1], x, base)
        drawing.box("GatPoly", x + 0.34, base + height + 0.18, x + 0.98, base + height + 0.6)
        drawing.box("Cont", x + 0.58, base + height + 0.3, x + 0.74, base + height + 0.46)
        if x in ACTIVE:
            drawing.box("Metal1", x + 0.535, first - 0.05, x + 0.785, first + count * 0.48 - 0.24)
            drawing.box("Metal2", x + 0.535, first - 0.05, x + 0.785, first + count * 0.48 - 0.24)
            for i in range(count):
                drawing.box("Via1", x + 0.565, first + i * 0.48, x + 0.755, first + i * 0.48 + CUT)
                spots.append((x + 0.565, first + i * 0.48))
        else:
            drawing.box("Metal1", x + 0.07, base + height + 0.25, x + 1.25, base + height + 0.51)
            for strip in (0.07, 0.58, 1.09):
                drawing.box("Metal1", x + strip, base + height, x + strip + 0.16, base + height + 0.25)
    drawing.box("Metal1", ACTIVE[0] + 0.34, base + height + 0.25, ACTIVE[-1] + 0.98, base + height + 0.51)

    # gate and dummy tracks above, ties at both ends
    gate_y = base + height + 1.3
    vss_y = gate_y + PITCH
    centre = ACTIVE[1] + 0.66
    drawing.box("Metal1", centre - HALF, base + height + 0.25, centre + HALF, gate_y + VIA_END)
    via(drawing, "Via1", centre, gate_y)
    tracks.append((gate, gate_y, centre, WIRE))
    ties = [UNIT_X[0] - TAP_GAP - 1.0, UNIT_X[-1] + 1.32 + TAP_GAP]
    for x in ties:
        drawing.place("ptap1", {"w": "1u", "l": "1u"}, x, base + height / 2 - 0.5)
    for x, bottom in [(x + 0.5, base + height / 2) for x in ties] + [(x + 0.66, base + height + 0.25)
                                                                       for x in (UNIT_X[0], UNIT_X[-1])]:
        drawing.box("Metal1", x - HALF, bottom, x + HALF, vss_y + VIA_END)
        via(drawing, "Via1", x, vss_y)
    tracks.append(("vss", vss_y, ties[0] + 0.5, WIRE))
    return spots, vss_y + 1.2


def replica(drawing, tracks):
    """rls on the Kelvin strap, the M1 units, rl1 and the M2 units, up from y = 0."""
    # rls: its vss head is the Kelvin strap, which runs on to the vss pin alone
    # Wiring by hand at 0.11 ohm/sq (Metal1), 0.088 (Metal2, Metal3) and 9 ohm a via: vss pin to
    # rls 0.33 ohm (41 head vias 0.22, strap 3.35 um high 0.11), rls to the M1 sources 0.15 ohm
    # (head on three metals fed along its 20 um 0.11, strip ends 0.04). Magic's extraction reads
    # 1.0 and 0.7 ohm, because it ties each rppd end to one point of its head.
    head(drawing, -HEAD[1], -HEAD[0], ["Metal2", "Metal3"])
    m1_spots, y = replica_stage(drawing, 0.0, 0.69, M1_UNIT, 4.0, "vg1o", tracks)

    # rl1: its d1r head takes the M1 drains on Metal3
    # By hand, M1 drains to rl1 1.4 ohm (21 + 21 drain vias 0.86, 82 head vias 0.44, plate 0.1),
    # rl1 to the M2 sources 0.15 ohm as for rls.
    head(drawing, y - HEAD[1], y - HEAD[0], ["Metal2", "Metal3"])
    for x, yv in m1_spots:
        drawing.box("Via2", x, yv, x + CUT, yv + CUT)
    low = min(yv for _, yv in m1_spots) - 0.05
    drawing.box("Metal3", ACTIVE[0] + 0.535, low, ACTIVE[-1] + 0.785, y - HEAD[0] + 0.05)
    m2_spots, top = replica_stage(drawing, y, 0.75, M2_UNIT, 2.0, "vg2", tracks)

    # rd: the M2 drains' own Metal2 strap runs out to the trunk
    low = min(yv for _, yv in m2_spots) - 0.05
    high = max(yv for _, yv in m2_spots) + CUT + 0.05
    tracks.append(("rd", (low + high) / 2, ACTIVE[0] + 0.535 + VIA_END, high - low))
    return top


def main(path):
    drawing = Drawing("lna_bias")
    tracks = []
    y0 = replica(drawing, tracks) + ROW_SPACE
    right = RESISTOR_WIDTH

    # ROWS, BOTTOM TO TOP
    copy = (P_COPY, "pd", "vdd", "rd")
    diode = (P_COPY, "pd", "vdd", "pd")
    iref = (N_UNIT, "iref", "vss", "iref")
    n1d = (N_UNIT, "iref", "vss", "n1d")
    rows = [
        # iref diode and 50 uA copy, both centred on the middle dummy
        ([PTAP, N_DUMMY, iref, n1d, n1d, iref, n1d, N_DUMMY, iref, iref, n1d, iref, n1d, N_DUMMY, PTAP], False),
        # cascode of the copy and its bias stack
        ([PTAP, N_DUMMY, (N_UNIT, "ncas", "vss", "ncas")] + [(N_UNIT, "vcas", "n1d", "pd")] * 5
         + [(N_UNIT, "vcas", "ncas", "vcas"), N_DUMMY, PTAP], False),
        # OTA tail and tap units, OTA mirror, start-up
        ([PTAP, N_DUMMY, (N_UNIT, "iref", "vss", "ts"), (N_UNIT, "iref", "vss", "tap"),
          (N_UNIT, "iref", "vss", "ts"), N_DUMMY, PTAP, N_DUMMY, (N_UNIT, "px", "vss", "px"),
          (N_UNIT, "px", "vg1o", "vss"), N_DUMMY, PTAP, (START_N, "vcas", "vss", "startup"),
          (START_N, "startup", "vss", "pd"), PTAP], False),
        # OTA input pair in halves, ABBA
        ([PTAP, dummy(OTA_INPUT, "vss"), (OTA_INPUT, "rd_sense", "pa", "ts"), (OTA_INPUT, "tap", "ts", "pb"),
          (OTA_INPUT, "tap", "pb", "ts"), (OTA_INPUT, "rd_sense", "ts", "pa"), dummy(OTA_INPUT, "vss"), PTAP],
         False),
        # OTA loads mirrored about their middle, PMOS cascode bias, start-up pull-up
        ([NTAP, dummy(OTA_LOAD, "vdd"), (OTA_LOAD, "pa", "vdd", "vg1o"), (OTA_LOAD, "pa", "vdd", "pa"),
          (OTA_LOAD, "pb", "pb", "vdd"), (OTA_LOAD, "pb", "px", "vdd"), dummy(OTA_LOAD, "vdd"), NTAP,
          (P_CASCODE, "pd", "vdd", "vcas"), NTAP, (P_PULLUP, "vss", "vdd", "startup"), NTAP], True),
        # PMOS diode and its seven copies in halves, the diode's two halves crossed about the centre
        ([NTAP, dummy(P_DUMMY, "vdd"), copy, copy, copy, diode, NTAP, copy, copy, copy, copy,
          dummy(P_DUMMY, "vdd"), NTAP], True),
        ([NTAP, dummy(P_DUMMY, "vdd"), copy, copy, copy, copy, NTAP, diode, copy, copy, copy,
          dummy(P_DUMMY, "vdd"), NTAP], True),
    ]
    for elements, well in rows:
        found, width, y0 = row(drawing, elements, y0, well)
        tracks += found
        right = max(right, width)

    # TRUNKS
    trunk, x = {}, right + 1.5
    for i, net in enumerate(NETS):
        if i:
            x += PITCH + (WIDTH.get(NETS[i - 1], WIRE) + WIDTH.get(net, WIRE)) / 2 - WIRE
        trunk[net] = x
    points = {net: [] for net in NETS}

    def junction(layer, net, y, width):
        half_trunk = WIDTH.get(net, WIRE) / 2
        if width > WIRE and half_trunk > HALF:
            cuts(drawing, layer, trunk[net] - half_trunk, y - width / 2, trunk[net] + half_trunk, y + width / 2)
        else:
            via(drawing, layer, trunk[net], y)
        points[net] += [y - width / 2 + VIA_END, y + width / 2 - VIA_END]

    for net, yt, xl, width in tracks:
        drawing.box("Metal2", xl - VIA_END, yt - width / 2, trunk[net] + max(VIA_END, WIDTH.get(net, WIRE) / 2),
                    yt + width / 2)
        junction("Via2", net, yt, width)

    # FILTER AND TAP RESISTORS
    column = x + WIDTH.get(NETS[-1], WIRE) / 2 + 2.0
    ends, routes = [], []
    resistor(drawing, {"w": "0.5u", "l": "80u"}, column, 2.0, "vg1o", "vg1", ends)       # 42 kohm
    resistor(drawing, {"w": "0.5u", "l": "43u"}, column + 2.5, 4.0, "vdd", "tap", ends)  # 22 kohm
    resistor(drawing, {"w": "0.5u", "l": "40u"}, column + 2.5, 50.0, "vdd", "vg2", ends)
    for net, x, y in ends:
        drawing.place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal4", "vn_columns": 1, "vn_rows": 1}, x, y)
        for layer in ("Metal2", "Metal3"):
            drawing.box(layer, x - VIA_END, y - 0.3, x + VIA_END, y + 0.3)   # minimum area
        routes.append((net, y, x))

    # CAPACITORS
    # Bottom plate (Metal5) and top plate (TopMetal1) each leave by a tab on the west side. Every
    # passive reaches its trunk on Metal4, clear of the row tracks that end in the bank on Metal2.
    caps_x = column + 8.0
    east = caps_x + 36.6
    for size, y, top_net, bottom_net in ((26, 2.0, "vg1o", "rd"), (36, 31.0, "vg2", "vss"),
                                         (36, 70.0, "vg1", "vss")):
        drawing.place("cmim", {"w": f"{size}u", "l": f"{size}u"}, caps_x, y)
        yb, yt = y + 3.0, y + size - 3.0
        drawing.box("Metal5", caps_x - 3.2, yb - 0.6, caps_x - 0.6, yb + 0.6)
        drawing.place("via_stack", {"b_layer": "Metal4", "t_layer": "Metal5", "vn_columns": 1, "vn_rows": 1},
                      caps_x - 2.2, yb)
        routes.append((bottom_net, yb, caps_x - 2.2))
        drawing.box("TopMetal1", caps_x - 5.0, yt - 1.0, caps_x + 1.0, yt + 1.0)
        drawing.place("via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1},
                      caps_x - 4.0, yt)
        routes.append((top_net, yt, caps_x - 4.0))
        if top_net in ("vg1", "vg2"):
            drawing.box("Metal4", caps_x - 4.0, yt - HALF, east - 1.0, yt + HALF)
            drawing.port("Metal4", top_net, east - 1.0, yt - HALF, east, yt + HALF)
    for net, y, x in routes:
        drawing.box("Metal4", trunk[net] - VIA_END, y - HALF, x + VIA_END, y + HALF)
        junction("Via3", net, y, WIRE)

    # PORTS
    # The vss pin is the west end of the Kelvin strap under rls, where the rest of the bias's vss
    # joins it on Metal4, so that no other current flows in the replica's ground return.
    west = -1.5
    kelvin = (-HEAD[1] - 3.0, -HEAD[1] + 0.05)
    stack(drawing, "Metal2", "Metal3", west, kelvin[0], RESISTOR_WIDTH - 0.02, kelvin[1])
    drawing.port("Metal2", "vss", west, kelvin[0], west + 1.0, kelvin[1])
    stack(drawing, "Metal3", "Metal4", west, kelvin[0], west + 1.6, kelvin[1])
    port_lines = [("vss", sum(kelvin) / 2), ("vdd", 20.0), ("iref", 44.0), ("rd", 52.0), ("rd_sense", 58.0)]
    for net, y in port_lines:
        width = WIDTH.get(net, WIRE)
        drawing.box("Metal4", west + 1.0, y - width / 2, trunk[net] + max(VIA_END, WIDTH.get(net, WIRE) / 2),
                    y + width / 2)
        if net != "vss":
            drawing.port("Metal4", net, west, y - width / 2, west + 1.0, y + width / 2)
        junction("Via3", net, y, width)

    for net, ys in points.items():
        half = max(HALF, WIDTH.get(net, WIRE) / 2)
        drawing.box("Metal3", trunk[net] - half, min(ys) - VIA_END, trunk[net] + half, max(ys) + VIA_END)

    drawing.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
