import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import pya  # noqa: E402
from kit import DBU, Drawing, um  # noqa: E402

d = Drawing("lna_switch")

# GRID
PITCH = 0.51              # finger pitch of the kit's MOS PCells
BAR = (1.43, 1.73)        # gate poly bar beside a rotated PMOS, from its centre
GATE_Y = (-0.66, -0.36)   # gate line below row A, from YA
YA = 12.9                 # bottom of the shunt row
EDGE = 24.0               # cell edge, each side of the axis

SPINE_X = (1.95, 2.55)    # shunt node between the PMOS and its arm
ARM = (4.33, YA + 2.27)   # arm origin, rotated
D2_X = (4.46, 5.26)       # drain node spine
XR = 7.23                 # re-match PMOS centre
YC_X = (XR + 1.93, XR + 2.73)
VDD_X = 10.9              # vdd riser
RAIL_Y = (YA + 13.3, YA + 14.3)
RES_X = 22.5              # hold resistor
CAP = (1.1, YA + 15.5)    # MIM origin
DAMP = (15.0, YA + 4.0)   # output damping resistor origin
TAP_Y = CAP[1] + 17.0     # hold resistor top contact


def put(pcell, params, x, y, rotation=0, side=1):
    """Place a PCell, mirrored about the axis on the p side."""
    trans = pya.Trans(rotation, False, um(x), um(y))
    if side < 0:
        trans = pya.Trans(2, True, 0, 0) * trans
    return d.place(pcell, params, trans.disp.x * DBU, trans.disp.y * DBU, trans.angle, trans.is_mirror())


def via(number, x, y):
    d.box(f"Via{number}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(bottom, top, x, y, columns=2, rows=2, side=1):
    put("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}, x, y, 0, side)


def rotated_pmos(centre, fingers, side):
    """PMOS turned on its side with fingers along x, gate poly U below; returns strip y ranges."""
    box = lambda layer, x1, y1, x2, y2: d.box(layer, side * x1, y1, side * x2, y2)
    put("pmos", {"w": f"{2.5 * fingers}u", "l": "0.13u", "ng": str(fingers)}, centre + 1.25, YA, 1, side)
    top = YA + 0.47 + PITCH * (fingers - 1)
    for edge in (-1, 1):
        box("GatPoly", centre + edge * BAR[0], YA + GATE_Y[0], centre + edge * BAR[1], top)
    box("GatPoly", centre - BAR[1], YA + GATE_Y[0], centre + BAR[1], YA + GATE_Y[1])
    for i in range(4):
        for edge in (-1, 1):
            x = centre + edge * (0.18 + 0.36 * i)
            box("Cont", x - 0.08, YA - 0.59, x + 0.08, YA - 0.43)
    return [(YA + 0.07 + PITCH * k, YA + 0.23 + PITCH * k) for k in range(fingers + 1)]


# SHUNT PMOS
# One device across the axis: the left strips face d2p, the right ones d2n.
shunt_strips = rotated_pmos(0.0, 24, 1)
d.box("NWell", -1.56, YA - 0.31, 1.56, RAIL_Y[1] + 0.24)
put("ntap1", {"w": "1u", "l": "1u"}, -0.5, RAIL_Y[0])
stack("Metal1", "Metal2", 0.0, sum(RAIL_Y) / 2)


def half(side):
    box = lambda layer, x1, y1, x2, y2: d.box(layer, side * x1, y1, side * x2, y2)
    d2, out = ("d2n", "outn") if side > 0 else ("d2p", "outp")

    # SHUNT ARM
    for low, high in shunt_strips[(1 if side > 0 else 0)::2]:
        box("Metal1", 1.25, low, SPINE_X[0], high)
    box("Metal1", SPINE_X[0], YA + 0.07, SPINE_X[1], YA + 12.47)
    put("rppd", {"w": "8u", "l": "1.8u", "b": "0"}, ARM[0], ARM[1], 1, side)
    box("Metal1", D2_X[0], YA + 0.07, D2_X[1], ARM[1] + 7.98)

    # OUTPUT DAMPING
    # From the drain bar up to the vdd rail, which is carried over on Metal2.
    put("rppd", {"w": "1u", "l": "2.6u", "b": "0"}, DAMP[0], DAMP[1], 0, side)
    box("Metal1", DAMP[0] + 0.02, YA + 1.0, DAMP[0] + 0.98, DAMP[1] - 0.13)
    stack("Metal1", "Metal2", DAMP[0] + 0.5, YA + 1.3, 2, 2, side)
    box("Metal2", VDD_X, RAIL_Y[0], DAMP[0] + 1.0, RAIL_Y[1])
    box("Metal1", DAMP[0] + 0.02, DAMP[1] + 2.73, DAMP[0] + 0.98, RAIL_Y[1])
    stack("Metal1", "Metal2", DAMP[0] + 0.5, sum(RAIL_Y) / 2, 2, 2, side)

    # RE-MATCH PMOS
    strips = rotated_pmos(XR, 16, side)
    for k, (low, high) in enumerate(strips):
        if k % 2:
            box("Metal1", XR + 1.25, low, YC_X[0], high)
        else:
            box("Metal1", D2_X[1], low, XR - 1.25, high)
    box("Metal1", YC_X[0], YA + 0.07, YC_X[1], strips[-1][1])
    box("NWell", XR - 1.56, YA - 0.31, XR + 1.56, YA + 10.44)
    put("ntap1", {"w": "1u", "l": "1u"}, XR - 0.5, YA + 9.2, 0, side)
    box("Metal1", XR - 0.42, YA + 9.2, XR + 0.42, RAIL_Y[1])
    stack("Metal1", "Metal2", XR, sum(RAIL_Y) / 2, side=side)

    # GATE LINE
    box("Metal1", 0.0, YA + GATE_Y[0], XR + BAR[1], YA + GATE_Y[1])

    # DRAIN NODE TO THE PORT
    box("Metal2", D2_X[0], YA + 0.5, EDGE - 1.0, YA + 2.1)
    d.port("Metal2", d2, side * (EDGE - 1.0), YA + 0.5, side * EDGE, YA + 2.1)
    stack("Metal1", "Metal2", sum(D2_X) / 2, YA + 1.3, 2, 3, side)

    # RE-MATCH CAP
    # The top plate is the PMOS side, so the port sees the bottom plate on Metal5.
    put("cmim", {"w": "20u", "l": "20u"}, CAP[0], CAP[1], 0, side)
    centre = sum(YC_X) / 2
    stack("Metal1", "Metal5", centre, YA + 7.9, side=side)
    stack("Metal5", "TopMetal1", centre, YA + 7.9, 1, 1, side)
    box("TopMetal1", centre - 0.82, YA + 7.08, centre + 0.82, CAP[1] + 1.0)
    box("Metal5", CAP[0] + 20.0, CAP[1] + 4.0, EDGE - 1.0, CAP[1] + 8.0)
    d.port("Metal5", out, side * (EDGE - 1.0), CAP[1] + 4.0, side * EDGE, CAP[1] + 8.0)

    # HOLD RESISTOR
    # Laid straight beside the cap, so its drain end needs a short Metal2 drop to the port bar.
    put("rppd", {"w": "0.5u", "l": "40u", "b": "0"}, RES_X, TAP_Y - 40.28, 0, side)
    x = RES_X + 0.25
    box("Metal2", x - 0.15, TAP_Y - 40.56 - 0.24, x + 0.15, YA + 1.0)
    d.box("Via1", side * x - 0.095, TAP_Y - 40.56 - 0.095, side * x + 0.095, TAP_Y - 40.56 + 0.095)
    stack("Metal1", "Metal5", x, TAP_Y, 1, 1, side)
    for layer in ("Metal2", "Metal3", "Metal4"):
        box(layer, x - 0.2, TAP_Y - 0.2, x + 0.2, TAP_Y + 0.2)
    stack("Metal5", "TopMetal1", x, TAP_Y, 1, 1, side)
    box("TopMetal1", CAP[0] + 18.4, TAP_Y - 0.82, x + 0.82, TAP_Y + 0.82)

    # VDD
    box("Metal2", 0.0, RAIL_Y[0], VDD_X + 0.3, RAIL_Y[1])
    box("Metal3", VDD_X - 0.3, 0.0, VDD_X + 0.3, RAIL_Y[1])
    via(2, side * VDD_X, sum(RAIL_Y) / 2)


half(1)
half(-1)

# DRIVER
# NMOS row below, PMOS row above, Metal2 tracks between them.
NT = 3.4                  # NMOS active top
PB = 7.7                  # PMOS active bottom
TRACK = {"gain_hi": 4.35, "nb": 4.95, "shift": 5.55, "shift_b": 6.15, "gate": 6.75}
XA, XB, XC, XD = -4.5, -0.8, 1.2, 3.2


def nmos(x, w):
    d.place("nmos", {"w": f"{w}u", "l": "0.13u", "ng": "1"}, x, NT - w)
    d.box("GatPoly", x + 0.02, NT + 0.18, x + 0.47, NT + 0.5)
    d.box("Cont", x + 0.09, NT + 0.26, x + 0.25, NT + 0.42)
    d.box("Metal1", x + 0.07, 1.0, x + 0.23, NT - w + 0.2)


def pmos(x, w, length=0.13):
    d.place("pmos", {"w": f"{w}u", "l": f"{length}u", "ng": "1"}, x, PB)
    d.box("GatPoly", x + 0.02, PB - 0.5, x + 0.34 + length, PB - 0.18)
    d.box("Cont", x + 0.09, PB - 0.42, x + 0.25, PB - 0.26)
    d.box("Metal1", x + 0.07, PB + w - 0.2, x + 0.23, PB + 2.7)


def gate(x, y1, y2, net=None):
    d.box("Metal1", x + 0.04, y1, x + 0.30, y2)
    if net:
        via(1, x + 0.17, TRACK[net])


def drain(x, nets, wide=False):
    right = 0.895 if wide else 0.765
    d.box("Metal1", x + 0.555, NT - 0.3, x + right, PB + 0.3)
    for net in nets:
        via(1, x + (0.555 + right) / 2, TRACK[net])


def track(net, x1, x2):
    d.box("Metal2", x1, TRACK[net] - 0.15, x2, TRACK[net] + 0.15)


# input inverter on vddd
nmos(XA, 0.5)
pmos(XA, 1.0)
gate(XA, NT + 0.2, PB - 0.2, "gain_hi")
drain(XA, ["nb"])

# cross-coupled shifter on vdd
nmos(XB, 2.0)
pmos(XB, 0.5, 0.26)
gate(XB, NT + 0.2, TRACK["gain_hi"] + 0.15, "gain_hi")
gate(XB, TRACK["shift"] - 0.15, PB - 0.2, "shift")
drain(XB, ["shift_b"], True)
nmos(XC, 2.0)
pmos(XC, 0.5, 0.26)
gate(XC, NT + 0.2, TRACK["nb"] + 0.15, "nb")
gate(XC, TRACK["shift_b"] - 0.15, PB - 0.2, "shift_b")
drain(XC, ["shift"], True)

# output inverter on vdd
nmos(XD, 1.0)
pmos(XD, 2.0)
gate(XD, NT + 0.2, PB - 0.2, "shift_b")
drain(XD, ["gate"])

track("gain_hi", -5.9, XB + 0.30)
track("nb", XA + 0.555, XC + 0.30)
track("shift", XB + 0.04, XC + 0.895)
track("shift_b", XB + 0.555, XD + 0.30)
track("gate", -0.2, XD + 0.765)

# RAILS AND WELLS
d.box("Metal1", -7.4, 0.0, 5.0, 1.1)
for x in (-4.6, -0.9, 2.9):
    d.place("ptap1", {"w": "1u", "l": "1u"}, x, 0.05)
d.box("Metal1", -7.0, PB + 2.6, -3.3, PB + 3.6)
d.box("Metal1", -1.4, PB + 2.6, VDD_X + 0.3, PB + 3.6)
d.place("ntap1", {"w": "1u", "l": "1u"}, -6.0, PB + 2.6)
d.box("NWell", -6.3, PB - 0.31, XA + 1.12, PB + 3.84)
# The vdd well stays under 3 um tall: a taller one grows an nBuLay that notches the tap's own.
d.place("ntap1", {"w": "1u", "l": "1u"}, XD + 1.7, PB + 0.5)
d.box("Metal1", XD + 1.8, PB + 1.3, XD + 2.6, PB + 3.0)
d.box("NWell", XB - 0.31, PB - 0.31, XD + 2.94, PB + 2.31)

# RISERS AND PORTS
d.box("Metal3", -0.2, TRACK["gate"] - 0.15, 0.2, YA + GATE_Y[1] + 0.05)
via(2, 0.0, TRACK["gate"])
d.box("Metal2", -0.2, YA - 0.71, 0.2, YA - 0.31)
via(1, 0.0, YA - 0.51)
via(2, 0.0, YA - 0.51)

d.box("Metal3", -5.9, 0.0, -5.5, TRACK["gain_hi"] + 0.15)
via(2, -5.7, TRACK["gain_hi"])
d.box("Metal3", -6.7, 0.0, -6.3, PB + 3.4)
d.box("Metal2", -6.7, PB + 2.9, -6.3, PB + 3.3)
via(1, -6.5, PB + 3.1)
via(2, -6.5, PB + 3.1)
d.box("Metal2", VDD_X - 0.3, PB + 2.8, VDD_X + 0.3, PB + 3.4)
via(1, VDD_X, PB + 3.1)
via(2, VDD_X, PB + 3.1)

d.port("Metal3", "gain_hi", -5.9, 0.0, -5.5, 0.5)
d.port("Metal3", "vddd", -6.7, 0.0, -6.3, 0.5)
d.port("Metal3", "vdd", VDD_X - 0.3, 0.0, VDD_X + 0.3, 0.5)
d.port("Metal1", "vss", 4.0, 0.0, 5.0, 1.1)

d.write(sys.argv[1])
