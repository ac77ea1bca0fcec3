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
NBULAY = (32, 0)      # not in the shared layer table


# DEVICES
def nmos(w, l, ng=1):
    return ("nmos", {"w": w, "l": l, "ng": str(ng)})


def pmos(w, l, ng=1):
    return ("pmos", {"w": w, "l": l, "ng": str(ng)})


def dummy(device, rail):
    return (device, rail, rail, rail)


N_UNIT = nmos("2u", "1u")          # 10 uA mirror unit
M2_FINGER = nmos("2u", "0.13u")
M1_FINGER = nmos("4u", "0.13u")
OTA_INPUT = nmos("4u", "0.5u")
START_N = nmos("1u", "0.5u")
P_COPY = pmos("64u", "1u", 8)
P_DUMMY = pmos("8u", "1u")         # one finger of the copy
P_CASCODE = pmos("12.8u", "1u", 2)
P_PULLUP = pmos("0.5u", "10u")
OTA_LOAD = pmos("2u", "0.5u")

PTAP = ("ptap1", "vss")
NTAP = ("ntap1", "vdd")
N_DUMMY = dummy(N_UNIT, "vss")

# Trunk order between the rows and the passives
NETS = ["vss", "vdd", "iref", "n1d", "pd", "vcas", "ncas", "startup", "ts", "pa", "pb", "px", "tap",
        "rd_sense", "rd", "vg2", "src2r", "d1r", "s1r", "vg1o", "vg1"]


def shapes(drawing, cell, layer):
    found = set()
    for shape in cell.shapes(drawing.layer(layer)).each():
        b = shape.bbox()
        found.add((b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU))
    return sorted(found)


def via(drawing, layer, x, y):
    drawing.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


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
    sd_track = {net: y0 + i * PITCH for i, net in enumerate(sd_nets)}
    y = y0 + (len(sd_nets) - 1) * PITCH + SD_CLEAR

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
    tracks = [(net, yt, min(s[0] for s in strips if s[2] == net)) for net, yt in sd_track.items()]
    tracks += [(net, yt, min(s[0] for s in gate_stubs if s[1] == net)) for net, yt in gate_track.items()]
    return tracks, x, max(gate_track.values(), default=y + top) + ROW_SPACE


# PASSIVES
def resistor(drawing, params, x, y, low, high, terminals):
    """A straight rppd along y; its two Metal1 ends are handed on as (net, x, y) via points."""
    length = float(params["l"].rstrip("u"))
    drawing.place("rppd", dict(params, b="0"), x, y)
    width = float(params["w"].rstrip("u"))
    terminals.append((low, x + width / 2, y - 0.28))
    terminals.append((high, x + width / 2, y + length + 0.28))


def main(path):
    drawing = Drawing("lna_bias")
    tracks = []

    # REPLICA RESISTORS
    # Copies of Ls and L1 at 58/6 times their DC resistance. Both end bars carry the replica's
    # 350 uA, so each is strapped on Metal2 through five vias.
    for length, y, low, high in ((0.69, 1.0, "vss", "s1r"), (0.75, 4.0, "d1r", "src2r")):
        drawing.place("rppd", {"w": "20u", "l": f"{length}u", "b": "0"}, 0.0, y)
        for net, yb in ((low, y - 0.28), (high, y + length + 0.28)):
            for xv in (1.0, 5.0, 10.0, 15.0, 19.0):
                via(drawing, "Via1", xv, yb)
            tracks.append((net, yb, 1.0))
    right, y0 = 20.0, 8.0

    # ROWS, BOTTOM TO TOP
    copy = (P_COPY, "pd", "vdd", "rd")
    rows = [
        # replica M1 and M2 fingers
        ([PTAP, dummy(M1_FINGER, "vss")] + [(M1_FINGER, "vg1o", "s1r", "d1r")] * 6
         + [dummy(M1_FINGER, "vss"), PTAP], False),
        ([PTAP, dummy(M2_FINGER, "vss")] + [(M2_FINGER, "vg2", "src2r", "rd")] * 6
         + [dummy(M2_FINGER, "vss"), PTAP], False),
        # iref diode and 50 uA copy, interleaved
        ([PTAP, N_DUMMY] + [(N_UNIT, "iref", "vss", d) for _ in range(5) for d in ("iref", "n1d")]
         + [N_DUMMY, PTAP], False),
        # cascode of the copy and its bias stack
        ([PTAP, N_DUMMY, (N_UNIT, "ncas", "vss", "ncas")] + [(N_UNIT, "vcas", "n1d", "pd")] * 5
         + [(N_UNIT, "vcas", "ncas", "vcas"), N_DUMMY, PTAP], False),
        # OTA tail and tap units, OTA mirror, start-up
        ([PTAP, N_DUMMY, (N_UNIT, "iref", "vss", "ts"), (N_UNIT, "iref", "vss", "tap"),
          (N_UNIT, "iref", "vss", "ts"), N_DUMMY, PTAP, N_DUMMY, (N_UNIT, "px", "vss", "px"),
          (N_UNIT, "px", "vg1o", "vss"), N_DUMMY, PTAP, (START_N, "vcas", "vss", "startup"),
          (START_N, "startup", "vss", "pd"), PTAP], False),
        # OTA input pair, mirrored about its middle
        ([PTAP, dummy(OTA_INPUT, "vss"), (OTA_INPUT, "rd_sense", "pa", "ts"), (OTA_INPUT, "tap", "ts", "pb"),
          dummy(OTA_INPUT, "vss"), PTAP], False),
        # OTA loads mirrored the same way, PMOS cascode bias, start-up pull-up
        ([NTAP, dummy(OTA_LOAD, "vdd"), (OTA_LOAD, "pa", "vdd", "vg1o"), (OTA_LOAD, "pa", "vdd", "pa"),
          (OTA_LOAD, "pb", "pb", "vdd"), (OTA_LOAD, "pb", "px", "vdd"), dummy(OTA_LOAD, "vdd"), NTAP,
          (P_CASCODE, "pd", "vdd", "vcas"), NTAP, (P_PULLUP, "vss", "vdd", "startup"), NTAP], True),
        # PMOS diode and seven copies into the replica
        ([NTAP, dummy(P_DUMMY, "vdd"), copy, copy, NTAP, (P_COPY, "pd", "vdd", "pd"), copy,
          dummy(P_DUMMY, "vdd"), NTAP], True),
        ([NTAP, dummy(P_DUMMY, "vdd"), copy, copy, NTAP, copy, copy, dummy(P_DUMMY, "vdd"), NTAP], True),
    ]
    for elements, well in rows:
        found, width, y0 = row(drawing, elements, y0, well)
        tracks += found
        right = max(right, width)

    # TRUNKS
    bank = right + 1.5
    trunk = {net: bank + i * PITCH for i, net in enumerate(NETS)}
    points = {net: [] for net in NETS}
    for net, yt, xl in tracks:
        drawing.box("Metal2", xl - VIA_END, yt - HALF, trunk[net] + VIA_END, yt + HALF)
        via(drawing, "Via2", trunk[net], yt)
        points[net].append(yt)

    # FILTER AND TAP RESISTORS
    column = bank + len(NETS) * PITCH + 2.0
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
        via(drawing, "Via3", trunk[net], y)
        points[net].append(y)

    # PORTS
    # Supplies, reference and replica drain on the west edge, on Metal4 over the rows. Their
    # heights keep clear of the passive routes, which share Metal4 in the bank.
    west = -1.5
    for net, y in (("vss", 10.0), ("vdd", 20.0), ("iref", 44.0), ("rd", 52.0), ("rd_sense", 58.0)):
        drawing.box("Metal4", west + 1.0, y - HALF, trunk[net] + VIA_END, y + HALF)
        drawing.port("Metal4", net, west, y - HALF, west + 1.0, y + HALF)
        via(drawing, "Via3", trunk[net], y)
        points[net].append(y)

    for net, ys in points.items():
        drawing.box("Metal3", trunk[net] - HALF, min(ys) - VIA_END, trunk[net] + HALF, max(ys) + VIA_END)

    drawing.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
