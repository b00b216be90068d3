import os

import pya

GDS = os.environ.get("SI_MEMORY_GDS", "build/layout/si_memory.gds")
PNG = os.environ.get("SI_MEMORY_PNG", "doc/img/si_memory.png")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal2.pin": (10, 2),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


def um(value):
    return f"{value:g}u"


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(cell, pcell, x, y, transform=pya.DTrans.R0):
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(transform, pya.DVector(x, y))))


# cell row and routing channels
ROW = 9.0
BOTTOM = [7.8 - 0.5 * k for k in range(11)]
TOP = [16.3 + 0.5 * k for k in range(11)]
CAP = 24.6
RESISTOR = 2.0
FILTER = 190.0
AXIS = max(43.0, FILTER - 43.5)
SWITCH = 24.0


class Mos:
    """A kit MOS placed with its diffusion bottom on the row; strips and gates in cell um."""

    def __init__(self, cell, kind, w, l, ng, x, y=ROW):
        pcell = layout.create_cell(kind, "SG13_dev", {"w": um(w), "l": um(l), "ng": str(ng)})
        place(cell, pcell, x, y)
        self.cell = cell
        self.l = l
        self.bottom = y
        self.top = y + w / ng
        pitch = l + 0.38
        self.strips = [x + 0.15 + pitch * k for k in range(ng + 1)]
        self.gates = [x + 0.34 + l / 2 + pitch * k for k in range(ng)]
        self.left = x
        self.right = x + ng * pitch + 0.3


def gate_contact(mos):
    """Poly pad or bar over the gates, contacted on every finger; returns the metal top."""
    cell, half, xs = mos.cell, max(mos.l, 0.3) / 2, mos.gates
    y0 = mos.top + 0.18
    rect(cell, "GatPoly", xs[0] - half, y0, xs[-1] + half, y0 + 0.3)
    for x in xs:
        square(cell, "Cont", x, y0 + 0.15, 0.16)
    rect(cell, "Metal1", xs[0] - 0.08, y0 + 0.02, xs[-1] + 0.08, y0 + 0.28)
    return y0 + 0.28


def landing(cell, x, y):
    rect(cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    square(cell, "Via1", x, y, 0.19)


def down(cell, x, y_from, lane):
    """Metal1 from a strip down to a Metal2 lane."""
    rect(cell, "Metal1", x - 0.08, lane - 0.145, x + 0.08, y_from)
    landing(cell, x, lane)


def up(cell, x, y_from, lane):
    """Metal1 from a gate pad up to a Metal2 lane."""
    rect(cell, "Metal1", x - 0.08, y_from - 0.26, x + 0.08, lane + 0.145)
    landing(cell, x, lane)


def lane(cell, y, *xs):
    rect(cell, "Metal2", min(xs) - 0.2, y - 0.1, max(xs) + 0.2, y + 0.1)


def link(cell, x, y1, y2):
    """Metal3 between two Metal2 lanes."""
    rect(cell, "Metal3", x - 0.1, min(y1, y2) - 0.145, x + 0.1, max(y1, y2) + 0.145)
    square(cell, "Via2", x, y1, 0.19)
    square(cell, "Via2", x, y2, 0.19)


def stack(cell, x, y, low, high):
    """Via stack with landing pads between two metals given by number (1 to 5)."""
    for level in range(low, high):
        square(cell, f"Via{level}", x, y, 0.19)
        if level > low:
            square(cell, f"Metal{level}", x, y, 0.4)


def tap(cell, kind, x, y=ROW):
    pcell = layout.create_cell(kind, "SG13_dev", {"w": "1u", "l": "1u"})
    place(cell, pcell, x, y)
    return x + 0.5


class Cap:
    """A kit MIM capacitor; its plates are reached by tabs that end on Metal3 below it."""

    def __init__(self, cell, side, x, y=CAP):
        pcell = layout.create_cell("cmim", "SG13_dev", {"w": um(side), "l": um(side)})
        place(cell, pcell, x, y)
        self.cell, self.x, self.y, self.side = cell, x, y, side

    def bottom(self, x, lane):
        cell, y = self.cell, self.y
        rect(cell, "Metal5", x - 0.4, y - 2.3, x + 0.4, y - 0.6)
        stack(cell, x, y - 2.0, 3, 5)
        link_down(cell, x, y - 2.0, lane)

    def top(self, x, lane):
        cell, y = self.cell, self.y
        rect(cell, "TopMetal1", x - 0.82, y - 2.6, x + 0.82, y + self.side - 0.37)
        rect(cell, "Metal5", x - 0.5, y - 2.3, x + 0.5, y - 1.3)
        square(cell, "TopVia1", x, y - 1.8, 0.42)
        stack(cell, x, y - 1.8, 3, 5)
        link_down(cell, x, y - 1.8, lane)


def link_down(cell, x, y, lane):
    rect(cell, "Metal3", x - 0.1, lane - 0.145, x + 0.1, y + 0.2)
    square(cell, "Via2", x, lane, 0.19)


def label(cell, name, x, y):
    rect(cell, "Metal2.pin", x - 0.3, y - 0.1, x + 0.3, y + 0.1)
    cell.shapes(LAYER["Metal2.pin"]).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))


# The bootstrapped switch and its plate capacitor are drawn once, for s1 with the axis to the
# right. The reference switch s2 is the same cell mirrored about the axis, so both see the same wiring.
switch = layout.create_cell("si_memory_switch")
BA_LANE, D_LANE, GA_LANE, TA_LANE, PA_LANE, VDDA_LANE, VSS_LANE = BOTTOM[:7]
GA_TOP, PA_TOP, SMPB_TOP, SMP_TOP, VDDA_TOP = TOP[:5]
G_TOP = TOP[10]

# nmos chain GA | a7 | QA | a8 | VSS | a1 | BA | a3 | D | s1 | G
chain = [Mos(switch, "nmos", 0.3, 0.13, 1, -3.10 + 0.51 * k) for k in range(5)]
a7, a8, a1, a3, s1 = chain
strips = [device.strips[0] for device in chain] + [s1.strips[1]]
rect(switch, "Metal1", strips[1] - 0.08, ROW - 0.3, strips[1] + 0.08, ROW + 0.3)
pad = gate_contact(a7)
for device in (a8, a1, a3, s1):
    gate_contact(device)
rect(switch, "Metal1", a8.gates[0] - 0.08, pad - 0.26, a1.gates[0] + 0.08, pad)
rect(switch, "Metal1", a3.gates[0] - 0.08, pad - 0.26, s1.gates[0] + 0.08, pad)
a6 = Mos(switch, "nmos", 0.3, 0.13, 1, -4.51)
gate_contact(a6)
ptap = tap(switch, "ptap1", -5.8)

# pmos pair a2 a4 in the well of the plate TA, and a5 in a VDDA well
a2 = Mos(switch, "pmos", 0.5, 0.13, 1, -8.0)
a4 = Mos(switch, "pmos", 0.5, 0.13, 1, -7.49)
gate_contact(a2)
gate_contact(a4)
ntap_plate = tap(switch, "ntap1", -10.0)
rect(switch, "NWell", -10.9, ROW - 0.5, -6.3, ROW + 1.5)
a5 = Mos(switch, "pmos", 0.3, 0.13, 1, -14.0)
gate_contact(a5)
ntap_supply = tap(switch, "ntap1", -15.9)
rect(switch, "NWell", -16.4, ROW - 0.5, -12.75, ROW + 1.5)

# The plate capacitor sits at the outer end, so that its swinging plates stay away from
# the held gate, whose coupling to them would follow the input.
plate = Cap(switch, 8.0, -16.4)

# diffusion to the bottom lanes
down(switch, strips[0], ROW, GA_LANE)
down(switch, strips[2], ROW, VSS_LANE)
down(switch, strips[3], ROW, BA_LANE)
down(switch, strips[4], ROW, D_LANE)
down(switch, a6.strips[0], ROW, PA_LANE)
down(switch, a6.strips[1], ROW, BA_LANE)
down(switch, ptap, ROW + 0.1, VSS_LANE)
down(switch, a2.strips[0], ROW, VDDA_LANE)
down(switch, a2.strips[1], ROW, TA_LANE)
down(switch, a4.strips[1], ROW, GA_LANE)
down(switch, ntap_plate, ROW + 0.1, TA_LANE)
down(switch, a5.strips[0], ROW, PA_LANE)
down(switch, a5.strips[1], ROW, VDDA_LANE)
down(switch, ntap_supply, ROW + 0.1, VDDA_LANE)
lane(switch, BA_LANE, -15.6, strips[3])
lane(switch, GA_LANE, a4.strips[1], strips[0])
lane(switch, TA_LANE, -10.6, a2.strips[1])
lane(switch, PA_LANE, a5.strips[0], a6.strips[0])

# gates to the top lanes
up(switch, (a3.gates[0] + s1.gates[0]) / 2, pad, GA_TOP)
up(switch, (a8.gates[0] + a1.gates[0]) / 2, pad, SMPB_TOP)
up(switch, a7.gates[0], pad, VDDA_TOP)
up(switch, a6.gates[0], pad, SMP_TOP)
up(switch, a5.gates[0], pad, SMP_TOP)
pmos_pad = a2.top + 0.46
up(switch, a2.gates[0], pmos_pad, GA_TOP)
up(switch, a4.gates[0], pmos_pad, PA_TOP)
lane(switch, GA_TOP, a2.gates[0], (a3.gates[0] + s1.gates[0]) / 2)
lane(switch, PA_TOP, a4.gates[0], -6.0)

# links between the channels and to the plate capacitor
link(switch, -5.2, GA_LANE, GA_TOP)
link(switch, -6.0, PA_LANE, PA_TOP)
plate.top(-10.6, TA_LANE)
plate.bottom(-15.6, BA_LANE)

# The held gate leaves the drain of s1 on Metal1, away from D, and rises beside the chain,
# since every bit of its coupling to D moves the held current with the input.
G_EXIT = 0.6
rect(switch, "Metal1", strips[5] - 0.08, ROW, G_EXIT + 0.2, ROW + 0.3)
stack(switch, G_EXIT, ROW + 0.15, 1, 3)
link(switch, G_EXIT, ROW + 0.15, G_TOP)


# top cell
top = layout.create_cell("si_memory")
A = AXIS
place(top, switch, A - SWITCH, 0.0)
place(top, switch, A + SWITCH, 0.0, pya.DTrans.M90)
VCP_TOP = TOP[0]
HLD_TOP = VFB_TOP = TOP[5]
HLDB_TOP = VFBC_TOP = TOP[6]
JN_TOP = Y_TOP = TOP[7]
JNB_TOP = TOP[8]
VSS_TOP = TOP[9]
X_LANE = Y3_LANE = BOTTOM[0]
Y_LANE = VR_LANE = BOTTOM[1]
VS_LANE = BOTTOM[2]
HIN_LANE, RES_LANE = BOTTOM[3], BOTTOM[4]

# Wires to the follower's capacitors and the reference filter run under the rails, so that
# they pass s2 shielded and leave s1 and s2 the same surroundings. A VSS lane keeps VR off Y.
VS_UNDER, Y_UNDER, SHIELD, VR_UNDER = BOTTOM[7:11]

# memory Mm and follower M3 between dummies, cascodes outside, one well on VS
dummy_left = Mos(top, "pmos", 3.0, 0.3, 1, A - 2.86)
mm = Mos(top, "pmos", 3.0, 0.3, 1, A - 1.28)
m3 = Mos(top, "pmos", 3.0, 0.3, 1, A + 0.30)
dummy_right = Mos(top, "pmos", 3.0, 0.3, 1, A + 1.88)
mc = Mos(top, "pmos", 24.0, 0.6, 4, A - 8.08)
m3c = Mos(top, "pmos", 24.0, 0.6, 4, A + 3.86)
rect(top, "NWell", A - 8.6, ROW - 0.5, A + 8.6, ROW + 6.5)
rect(top, "pSD", dummy_left.left - 0.18, ROW - 0.3, dummy_right.right + 0.18, dummy_left.top + 0.3)
for dummy in (dummy_left, dummy_right):
    pad = gate_contact(dummy)
    x = tap(top, "ntap1", dummy.gates[0] - 0.5, ROW + 4.0)
    rect(top, "Metal1", x - 0.08, pad - 0.26, x + 0.08, ROW + 4.1)
    for strip in dummy.strips:
        down(top, strip, ROW, VS_LANE)
    stack(top, x, ROW + 4.5, 1, 3)
    link_down(top, x, ROW + 4.5, VS_LANE)
mm_pad = gate_contact(mm)
m3_pad = gate_contact(m3)
up(top, mm.gates[0], mm_pad, G_TOP)
up(top, m3.gates[0], m3_pad, G_TOP)
down(top, mm.strips[0], ROW, X_LANE)
down(top, mm.strips[1], ROW, VS_LANE)
down(top, m3.strips[0], ROW, VS_LANE)
down(top, m3.strips[1], ROW, Y3_LANE)
for cascode, lane_inner in ((mc, D_LANE), (m3c, Y_LANE)):
    pad = gate_contact(cascode)
    up(top, cascode.strips[2], pad, VCP_TOP)
    for k, strip in enumerate(cascode.strips):
        down(top, strip, ROW, X_LANE if k % 2 == 0 else lane_inner)
lane(top, X_LANE, mc.strips[0], mm.strips[0])
lane(top, Y3_LANE, m3.strips[1], m3c.strips[4])
lane(top, VCP_TOP, mc.strips[2], m3c.strips[2])

# routing gates of the held node D to HIN and RES
h1 = Mos(top, "nmos", 2.0, 0.13, 1, A - 19.6)
j1 = Mos(top, "nmos", 2.0, 0.13, 1, A - 19.09)
h2 = Mos(top, "pmos", 6.0, 0.13, 2, A - 13.8)
j2 = Mos(top, "pmos", 2.0, 0.13, 1, A - 11.59)
ntap_route = tap(top, "ntap1", A - 16.2, ROW + 0.9)
rect(top, "NWell", A - 17.6, ROW - 0.5, A - 10.45, ROW + 3.5)
down(top, ntap_route, ROW + 1.0, VDDA_LANE)
gate_x = {}
for name, device, gate_lane in (("HLD", h1, HLD_TOP), ("JN", j1, JN_TOP), ("HLDB", h2, HLDB_TOP), ("JNB", j2, JNB_TOP)):
    pad = gate_contact(device)
    x = gate_x[name] = device.strips[1] if len(device.gates) > 1 else device.gates[0]
    up(top, x, pad, gate_lane)
    lane(top, gate_lane, x - 0.8, x)
for strip in [h1.strips[0]] + h2.strips[1::2]:
    down(top, strip, ROW, HIN_LANE)
for strip in [h1.strips[1], j2.strips[0]] + h2.strips[0::2]:
    down(top, strip, ROW, D_LANE)
for strip in (j1.strips[1], j2.strips[1]):
    down(top, strip, ROW, RES_LANE)
lane(top, HIN_LANE, h1.strips[0], h2.strips[1])
lane(top, RES_LANE, j1.strips[1], j2.strips[1])
lane(top, D_LANE, A - SWITCH - 0.91, mc.strips[3])

# The held gates run on the highest lane, so that no gate line of the routing gates or the
# follower crosses one of them and not the other.
lane(top, G_TOP, A - SWITCH + G_EXIT, mm.gates[0])
lane(top, G_TOP, A + SWITCH - G_EXIT, m3.gates[0])

# follower feedback M4 and the cascoded sink
# The tap sits well inside the well, because the deck grows a buried layer under wide wells.
m4 = Mos(top, "pmos", 8.0, 0.4, 2, A + 10.8)
ntap_follower = tap(top, "ntap1", A + 13.6, ROW + 1.3)
rect(top, "NWell", A + 10.45, ROW - 0.5, A + 15.9, ROW + 4.5)
mi = Mos(top, "nmos", 2.0, 2.0, 1, A + 16.4)
mic = Mos(top, "nmos", 2.0, 0.5, 1, A + 18.78)
pad = gate_contact(m4)
up(top, m4.strips[1], pad, Y_TOP)
down(top, m4.strips[0], ROW, VS_LANE)
down(top, m4.strips[1], ROW, VDDA_LANE)
down(top, m4.strips[2], ROW, VS_LANE)
down(top, ntap_follower, ROW + 1.4, VDDA_LANE)
pad = gate_contact(mi)
gate_contact(mic)
up(top, mi.gates[0], pad, VFB_TOP)
up(top, mic.gates[0], pad, VFBC_TOP)
lane(top, VFB_TOP, mi.gates[0], mi.gates[0] + 0.8)
lane(top, VFBC_TOP, mic.gates[0], mic.gates[0] + 0.8)
down(top, mi.strips[0], ROW, VSS_LANE)
down(top, mic.strips[1], ROW, Y_LANE)
lane(top, Y_LANE, m3c.strips[1], mic.strips[1])
lane(top, VS_LANE, dummy_left.strips[0], A + 13.0)
lane(top, Y_TOP, m4.strips[1], A + 14.0)
link(top, A + 13.0, VS_LANE, VS_UNDER)
link(top, A + 14.0, Y_UNDER, Y_TOP)
square(top, "Via2", A + 14.0, Y_LANE, 0.19)

# reference sampled by s2 through the filter resistor along the bottom edge
VR_LINK = A + 22.0
lane(top, VR_LANE, VR_LINK, A + SWITCH + 0.91)
link(top, VR_LINK, VR_LANE, VR_UNDER)
resistor = layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": um(FILTER), "b": "0"})
VR_X = A + 45.4
place(top, resistor, VR_X - 0.28, RESISTOR, pya.DTrans.R90)
VREF_X = VR_X - 0.56 - FILTER
landing(top, VR_X, RESISTOR + 0.25)
stack(top, VR_X, RESISTOR + 0.25, 1, 3)
landing(top, VREF_X, RESISTOR + 0.25)
rect(top, "Metal2", VREF_X - 0.3, RESISTOR - 0.05, VREF_X + 0.3, RESISTOR + 0.55)

# capacitors: the gate pair about the axis, then the reference and the follower beyond s2
cg = Cap(top, 14.0, A - 15.2)
cr = Cap(top, 14.0, A + 1.2)
cv = Cap(top, 3.4, A + 42.6)
cc = Cap(top, 6.0, A + 53.4)
cy = Cap(top, 8.0, A + 61.8)
cs = Cap(top, 8.0, A + 72.2)
cg.top(A - 8.2, G_TOP)
cg.bottom(A - 12.0, VDDA_TOP)
cr.top(A + 8.2, G_TOP)
cr.bottom(A + 12.0, VDDA_TOP)
cv.top(VR_X, RESISTOR + 0.25)
square(top, "Via2", VR_X, VR_UNDER, 0.19)
cv.bottom(A + 43.2, VDDA_TOP)
cc.bottom(A + 54.0, VS_UNDER)
cc.top(A + 57.4, Y_UNDER)
cy.bottom(A + 62.4, VDDA_TOP)
cy.top(A + 66.4, Y_UNDER)
cs.bottom(A + 72.8, VDDA_TOP)
cs.top(A + 76.8, VS_UNDER)
lane(top, VS_UNDER, A + 13.0, A + 76.8)
lane(top, Y_UNDER, A + 14.0, A + 66.4)
lane(top, VR_UNDER, VR_LINK, VR_X)
lane(top, SHIELD, VR_LINK - 0.6, VR_X + 1.1)
for x in (VR_LINK - 0.6, A + 40.6):
    link(top, x, VSS_LANE, SHIELD)

# global lanes and rails
lane(top, SMPB_TOP, A - SWITCH - 1.93, A + SWITCH + 1.93)
lane(top, SMP_TOP, A - SWITCH - 13.6, A + SWITCH + 13.6)
lane(top, VDDA_TOP, A - 41.2, A + 72.8)
lane(top, VSS_TOP, A - 41.7, A + 43.2)
lane(top, VDDA_LANE, A - 41.2, A + 41.2)
lane(top, VSS_LANE, A - 41.7, A + 41.7)
for x in (A - 41.2, A + 41.2):
    link(top, x, VDDA_LANE, VDDA_TOP)
for x in (A - 41.7, A + 41.7):
    link(top, x, VSS_LANE, VSS_TOP)

# ports
for name, x, y in (
    ("VDDA", A - 30.0, VDDA_LANE), ("VSS", A - 30.0, VSS_LANE), ("D", A - 12.0, D_LANE),
    ("HIN", A - 14.0, HIN_LANE), ("RES", A - 13.0, RES_LANE), ("VREF", VREF_X, RESISTOR + 0.25),
    ("VCP", A, VCP_TOP), ("VFB", mi.gates[0] + 0.4, VFB_TOP), ("VFBC", mic.gates[0] + 0.4, VFBC_TOP),
    ("SMP", A, SMP_TOP), ("SMPB", A, SMPB_TOP), ("HLD", gate_x["HLD"] - 0.4, HLD_TOP),
    ("HLDB", gate_x["HLDB"] - 0.4, HLDB_TOP), ("JN", gate_x["JN"] - 0.4, JN_TOP),
    ("JNB", gate_x["JNB"] - 0.4, JNB_TOP),
):
    label(top, name, x, y)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(GDS, options)

# picture for the documentation
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
box = top.dbbox()
view.save_image(PNG, 2400, int(2400 * box.height() / box.width()) + 60)
