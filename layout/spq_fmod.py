# ==============================================================================
# spq_fmod.py  Drawing of the filter-modulator core
# ==============================================================================
import math
import os

import pya

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# One row per schematic device or group, sizes in um. A MOS row gives the whole
# width; count is the m of the schematic (MIM units, mirror fingers).
DEVICES = {
    # role    pcell      w       l      ng   count    schematic
    "ri":   ("rppd",    2.0,    0.5,    1,   1),    # XRIIP XRIIN XRIQP XRIQN
    "ci":   ("pmos",    400.0,  10.0,   20,  1),    # XCIIP XCIIN XCIQP XCIQN
    "sb":   ("nmos",    20.0,   0.13,   4,   1),    # XSBP* XSBN*
    "cb":   ("cmim",    35.5,   35.5,   1,   1),    # XCBP* XCBN*
    "s1":   ("nmos",    20.0,   0.13,   4,   1),    # XS1P* XS1N*
    "slb":  ("nmos",    60.0,   0.13,   12,  1),    # XSLP* XSLN*
    "cf":   ("cmim",    67.0,   67.0,   1,   1),    # XCFP* XCFN*
    "sz":   ("nmos",    10.0,   0.13,   2,   1),    # XSZP* XSZN*
    "cr":   ("cmim",    20.2,   20.2,   1,   1),    # XCRP* XCRN*
    "sr":   ("nmos",    10.0,   0.13,   2,   1),    # XSRP* XSRN*
    "cz":   ("cmim",    73.0,   73.0,   1,   2),    # XCZP* XCZN*
    "cd1":  ("cmim",    15.6,   15.6,   1,   28),   # XCDP1 XCDN1
    "ct0":  ("cmim",    12.9,   12.9,   1,   1),    # XCTP0 XCTN0
    "ct1":  ("cmim",    22.4,   22.4,   1,   1),    # XCTP1 XCTN1
    "st0":  ("nmos",    18.0,   0.13,   3,   1),    # XSTP0 XSTN0
    "st1":  ("nmos",    54.0,   0.13,   9,   1),    # XSTP1 XSTN1
    "rt":   ("rppd",    0.5,    20.0,   1,   1),    # XRTP XRTN
    "c1":   ("cmim",    15.6,   15.6,   1,   4),    # XC1P XC1N
    "c1t":  ("cmim",    11.03,  11.03,  1,   1),    # XC1TP XC1TN
    "s1t":  ("nmos",    10.0,   0.13,   2,   1),    # XS1TP XS1TN
    "cc":   ("cmim",    63.6,   63.6,   1,   1),    # XCCP XCCN
    "rg":   ("rppd",    0.5,    20.0,   1,   1),    # XRGP XRGN
    "m1":   ("nmos",    400.0,  0.13,   40,  1),    # XM1P XM1N
    "mr1":  ("nmos",    10.0,   0.13,   1,   1),    # XMR1
    "mr3":  ("nmosHV",  6.0,    0.45,   1,   1),    # XMR3
    "msf":  ("nmos",    10.0,   0.13,   2,   1),    # XMSF
    "mss":  ("nmos",    4.0,    1.0,    1,   2),    # XMSS
    "mbn":  ("nmos",    4.0,    1.0,    1,   12),   # XMBN
    "mbt":  ("nmos",    4.0,    1.0,    1,   3),    # XMBT
    "sbt":  ("nmos",    4.0,    0.13,   1,   1),    # XSBT
    "mpa":  ("pmosHV",  40.0,   0.45,   4,   1),    # XMPA
    "mpb":  ("pmosHV",  40.0,   0.45,   4,   1),    # XMPB
    "cnx":  ("cmim",    26.0,   26.0,   1,   1),    # XCNX
}

GDS = "build/gds/spq_fmod.gds"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50,
    "Metal5": 67, "TopMetal1": 126, "NWell": 31,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("spq_fmod")
kit = pya.Library.library_by_name("SG13_dev").layout()
pcells = {}


def pcell(name, **values):
    key = (name, tuple(sorted(values.items())))
    if key not in pcells:
        params = {p.name: p.default for p in kit.pcell_declaration(name).get_parameters()}
        params.update(values)
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def um(value):
    return f"{value:.4g}u"


def extent(cell, layer):
    return pya.Region(cell.begin_shapes_rec(layout.layer(LAYERS[layer], 0))).bbox().to_dtype(layout.dbu)


# ------------------------------------------------------------------------------
# Drawing in a placed frame
# ------------------------------------------------------------------------------
class Frame:
    def __init__(self, cell, trans=pya.DCplxTrans()):
        self.cell, self.trans = cell, trans

    def at(self, x, y):
        return Frame(self.cell, self.trans * pya.DCplxTrans(x, y))

    def box(self, layer, x1, y1, x2, y2):
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(layout.layer(LAYERS[layer], 0)).insert(self.trans * shape)

    def wire(self, layer, x1, y1, x2, y2, width):
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def place(self, cell, x, y, rotation=0):
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), self.trans * pya.DCplxTrans(1, rotation, False, x, y)))

    def via(self, x, y, bottom, top_layer, columns=1, rows=1):
        self.place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows,
                         vt1_columns=1, vt1_rows=1), x, y)
        # The stack's inner pads up to Metal4 are under the minimum metal area.
        if bottom in METALS:
            for layer in METALS[METALS.index(bottom) + 1:METALS.index(top_layer)]:
                if layer != "Metal5":
                    self.box(layer, x - 0.21, y - 0.21, x + 0.21, y + 0.21)

    def label(self, layer, text, x, y):
        point = self.trans * pya.DPoint(x, y)
        self.cell.shapes(layout.layer(LAYERS[layer], 25)).insert(pya.DText(text, point.x, point.y))


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
class Mos:
    """A MOS PCell placed with its active area's lower left corner at (x, y)."""

    def __init__(self, frame, role, x, y, width=None, fingers=None):
        kind, total, self.l, ng, count = DEVICES[role]
        self.ng = fingers or ng * count
        self.wf = (width or total * count) / self.ng
        self.cell = pcell(kind, w=um(self.wf * self.ng), l=um(self.l), ng=str(self.ng))
        self.frame, self.x, self.y = frame, x, y
        self.pitch = self.l + 0.38
        self.width = 0.68 + self.l + (self.ng - 1) * self.pitch
        frame.place(self.cell, x, y)

    def strip(self, index):
        return self.x + 0.15 + index * self.pitch

    def gate_x(self, finger=None):
        if finger is None:
            return self.x + 0.34 + ((self.ng - 1) * self.pitch + self.l) / 2
        return self.x + 0.34 + finger * self.pitch + self.l / 2

    def gate(self, side=1):
        """Poly strap and contacts over every finger; returns the contact row's centre."""
        x1, x2 = self.x + 0.34, self.x + 0.34 + (self.ng - 1) * self.pitch + self.l
        y = self.y + self.wf + 0.30 if side > 0 else self.y - 0.30
        self.frame.box("GatPoly", x1, y - 0.15, x2, y + 0.15)
        columns = max(1, int((x2 - x1 - 0.14 + 0.18) / 0.34))
        centre = (x1 + x2) / 2
        self.frame.via(centre, y, "GatPoly", "Metal1", columns=columns)
        half = max(0.3, (x2 - x1) / 2)
        self.frame.box("Metal1", centre - half, y - 0.08, centre + half, y + 0.08)
        return centre, y

    def strap(self, strips, y, width=0.5):
        """Via1 on the given source/drain strips and a Metal2 bar across them."""
        xs = [self.strip(i) for i in strips]
        for x in xs:
            self.frame.via(x, y, "Metal1", "Metal2")
        self.frame.box("Metal2", min(xs) - 0.145, y - width / 2, max(xs) + 0.145, y + width / 2)


def mim(frame, role, x, y):
    """A MIM cap with its MIM corner at (x, y); returns its layer extents."""
    _, w, l, _, _ = DEVICES[role]
    cell = pcell("cmim", w=um(w), l=um(l))
    frame.place(cell, x, y)
    m5, tm1 = extent(cell, "Metal5"), extent(cell, "TopMetal1")
    return dict(x=x, y=y, m5=m5.moved(x, y), tm1=tm1.moved(x, y))


def join(frame, a, b):
    """Both plates of two neighbouring MIM units, side by side or stacked."""
    for key, layer, inset in (("m5", "Metal5", 0.6), ("tm1", "TopMetal1", 0.0)):
        p, q = a[key], b[key]
        if abs(a["y"] - b["y"]) < 0.01:
            frame.box(layer, min(p.right, q.right) - 0.1, p.bottom + inset, max(p.left, q.left) + 0.1, p.top - inset)
        else:
            frame.box(layer, p.left + inset, min(p.top, q.top) - 0.1, p.right - inset, max(p.bottom, q.bottom) + 0.1)


def resistor(frame, role, x, y, horizontal=False):
    """An rppd with its body from (x, y); returns both contact ends."""
    _, w, l, _, _ = DEVICES[role]
    cell = pcell("rppd", w=um(w), l=um(l))
    if horizontal:
        frame.place(cell, x, y + w, rotation=270)
        return (x - 0.28, y + w / 2), (x + l + 0.28, y + w / 2)
    frame.place(cell, x, y)
    return (x + w / 2, y - 0.28), (x + w / 2, y + l + 0.28)


def tap(frame, kind, x, y, width, height=1.0):
    cell = pcell(kind, w=um(width), l=um(height))
    frame.place(cell, x, y)
    return extent(cell, "Metal1").moved(x, y)


# ------------------------------------------------------------------------------
# Path cell
# ------------------------------------------------------------------------------
# One path of a side: switches at the bottom, C_F, C_R and C_B above the LO
# and baseband tracks, the A_Z divider left free for the row, and C_Z on top.
S_F, S_B, S_R, S_Z, S_D = (DEVICES[role][1] for role in ("cf", "cb", "cr", "cz", "cd1"))
EDGE, GAP, UNIT_GAP = 1.8, 3.2, 2.5
RIGHT = max(S_B, S_R + 4.4)
PITCH = math.ceil(max(2 * EDGE + S_F + GAP + RIGHT, 2 * EDGE + S_Z + 4.0))
DROP = [-2.25, -0.75, 0.75, 2.25]

path = layout.create_cell("fmod_path")
cell = Frame(path)

# switch strip
widths = {role: 0.68 + DEVICES[role][2] + (DEVICES[role][3] - 1) * (DEVICES[role][2] + 0.38)
          for role in ("slb", "s1", "sb", "sz", "sr", "st0", "st1")}
DROP_X = 3.0 + widths["slb"] + widths["s1"] + widths["sb"] + 2 * 1.2 + 3.3
sw_b = Mos(cell, "sb", DROP_X - 3.3 - widths["sb"], 0)
sw_1 = Mos(cell, "s1", sw_b.x - 1.2 - widths["s1"], 0)
sw_lb = Mos(cell, "slb", sw_1.x - 1.2 - widths["slb"], 0)
sw_z = Mos(cell, "sz", DROP_X + 3.3, 0)
sw_r = Mos(cell, "sr", sw_z.x + widths["sz"] + 1.2, 0)
switches = [sw_lb, sw_1, sw_b, sw_z, sw_r]
WF = min(s.wf for s in switches)
T0, T1, T2 = 0.15 * WF, 0.5 * WF, 0.85 * WF


def even(mos):
    return range(0, mos.ng + 1, 2)


def odd(mos):
    return range(1, mos.ng + 1, 2)


# source and drain bars
vip_strips = ((sw_lb, odd(sw_lb)), (sw_1, odd(sw_1)), (sw_z, even(sw_z)))
vip_bar = [mos.strip(i) for mos, strips in vip_strips for i in strips]
for x in vip_bar:
    cell.via(x, T0, "Metal1", "Metal2")
cell.box("Metal2", min(vip_bar) - 0.145, T0 - 0.25, max(vip_bar) + 0.145, T0 + 0.25)
VIP_X = (sw_lb.x + widths["slb"] + 0.3, DROP_X + 0.3)
for x in (VIP_X[0] + 0.3, DROP_X):
    cell.box("Metal2", x - 0.25, -3.5, x + 0.25, T0)
for mos, strips in ((sw_1, even(sw_1)), (sw_b, even(sw_b))):
    for i in strips:
        cell.via(mos.strip(i), T1, "Metal1", "Metal2")
cell.box("Metal2", sw_1.strip(0) - 0.145, T1 - 0.25, sw_b.strip(sw_b.ng) + 0.145, T1 + 0.25)
sw_z.strap(odd(sw_z), T1)
sw_r.strap(even(sw_r), T1)
cell.box("Metal2", sw_z.strip(1), T1 - 0.25, sw_r.strip(0), T1 + 0.25)
sw_lb.strap(even(sw_lb), T2)
sw_b.strap(odd(sw_b), T2)
sw_r.strap(odd(sw_r), T2)

# ptap row under the switches
tap_box = tap(cell, "ptap1", 0.6, -2.2, PITCH - 1.2, 0.6)

# gates and their LO slots
Y_GATE = max(s.wf for s in switches) + 0.30
Y_SLOT = {"main": Y_GATE + 1.35, "b": Y_GATE + 2.15, "r": Y_GATE + 2.95}
slot_of = {sw_lb: "main", sw_1: "main", sw_z: "main", sw_b: "b", sw_r: "r"}
reach = {name: [DROP_X + DROP[0], DROP_X + DROP[-1]] for name in Y_SLOT}
for mos, slot in slot_of.items():
    x, y = mos.gate()
    cell.box("Metal1", x - 0.13, y, x + 0.13, Y_SLOT[slot])
    cell.via(x, Y_SLOT[slot], "Metal1", "Metal2")
    reach[slot].append(x)
for slot, xs in reach.items():
    cell.box("Metal2", min(xs) - 0.3, Y_SLOT[slot] - 0.2, max(xs) + 0.3, Y_SLOT[slot] + 0.2)

# row tracks (drawn by the row): LO trunks, LO branches, baseband inputs
LO_PITCH = 1.5
Y_TRUNK = [Y_SLOT["r"] + 1.2 + LO_PITCH * i for i in range(4)]
Y_BRANCH = [Y_TRUNK[-1] + LO_PITCH * (i + 1) for i in range(4)]
Y_BB = [Y_BRANCH[-1] + 2.0 + i for i in range(4)]
Y_JOG = [Y_BB[-1] + 1.4 + 1.0 * i for i in range(3)]
Y_STACK = Y_JOG[-1] + 2.5
Y_T1 = Y_STACK + 3.0

# tier 1: C_F, with C_R under C_B beside it
X_F = EDGE
X_RC = EDGE + S_F + GAP
X_GAP = EDGE + S_F + GAP / 2
c_f = mim(cell, "cf", X_F, Y_T1)
c_r = mim(cell, "cr", X_RC, Y_T1)
c_b = mim(cell, "cb", X_RC, Y_T1 + S_R + 2.4)
T1_TOP = Y_T1 + max(S_F + 1.4, S_R + 2.4 + S_B)
X_CB = X_RC + S_R + 3.0
X_CR = X_RC + S_R / 2


def link(x1, y1, x2, y_jog, y2):
    """Metal3 up from (x1, y1), a Metal4 jog at y_jog, and Metal3 up to (x2, y2)."""
    cell.via(x1, y1, "Metal2", "Metal3")
    cell.wire("Metal3", x1, y1, x1, y_jog, 0.4)
    cell.via(x1, y_jog, "Metal3", "Metal4")
    cell.wire("Metal4", x1, y_jog, x2, y_jog, 0.6)
    cell.via(x2, y_jog, "Metal3", "Metal4")
    cell.wire("Metal3", x2, y_jog, x2, y2, 0.4)


# cfp straight up to the C_F bottom plate
x = sw_lb.strip(2 * (sw_lb.ng // 4))
cell.via(x, T2, "Metal2", "Metal3")
cell.wire("Metal3", x, T2, x, Y_STACK, 0.4)
cell.via(x, Y_STACK, "Metal3", "Metal5")
cell.box("Metal5", x - 0.6, Y_STACK - 0.5, x + 0.6, Y_T1)

# cbp and crp to the top plates of C_B and C_R
x = sw_1.strip(2 * (sw_1.ng // 4))
link(x, T1, X_CB, Y_JOG[0], Y_STACK)
link((sw_z.strip(1) + sw_r.strip(0)) / 2, T1, X_CR, Y_JOG[1], Y_STACK)
for x, plate in ((X_CB, c_b), (X_CR, c_r)):
    cell.via(x, Y_STACK, "Metal3", "TopMetal1")
    cell.box("TopMetal1", x - 0.82, Y_STACK, x + 0.82, plate["tm1"].bottom + 1.64)
    cell.box("TopMetal1", min(x - 0.82, plate["tm1"].right - 1.64), plate["tm1"].bottom, x + 0.82, plate["tm1"].bottom + 1.64)

# C_R and C_B bottoms join the vss line over tier 1
cell.box("Metal5", X_RC - 0.6, c_r["m5"].top - 0.1, X_RC + min(S_R, S_B) + 0.6, c_b["m5"].bottom + 0.1)
Y_VSS = T1_TOP + 0.6
cell.box("Metal5", 0, Y_VSS, PITCH, Y_VSS + 2.0)
cell.box("Metal5", X_RC - 0.6, c_b["m5"].top - 0.1, X_RC + S_B + 0.6, Y_VSS + 0.1)

# tier 2 holds the row's A_Z divider, a trim unit beside each end
Y_T2 = T1_TOP + 4.0
# trim bit b is unit ct<b> beside the divider's left (b = 0) or right end
S_TRIM = [DEVICES["ct0"][1], DEVICES["ct1"][1]]
units = DEVICES["cd1"][4]
ROWS = math.ceil(units / int((4 * PITCH - 4.0 - sum(S_TRIM) - UNIT_GAP) / (S_D + UNIT_GAP)))
COLUMNS = math.ceil(units / ROWS)
Y_CD_TOP = Y_T2 + ROWS * S_D + (ROWS - 1) * UNIT_GAP

# The C_F bridges run under the trim units, so these sit one TopMetal1
# space above the bridges' top edge.
inset = {role: extent(pcell("cmim", w=um(DEVICES[role][1]), l=um(DEVICES[role][2])), "TopMetal1").bottom
         for role in ("cd1", "ct0", "ct1")}
Y_T2_TOP = max([Y_CD_TOP] + [Y_T2 + inset["cd1"] + 0.5 + 1.74 - inset[f"ct{bit}"] + S_TRIM[bit]
                             for bit in range(2)])

# tier 3: C_Z, bottom plate down to SW_R on a Metal3 line in the C_F gap
Y_T3 = Y_T2_TOP + 9.0
c_zs = [mim(cell, "cz", (PITCH - S_Z) / 2, Y_T3 + i * (S_Z + UNIT_GAP)) for i in range(DEVICES["cz"][4])]
for a, b in zip(c_zs, c_zs[1:]):
    join(cell, a, b)
c_z = c_zs[0]
link(sw_r.strip(1), T2, X_GAP, Y_JOG[2], Y_T3 - 2.0)
cell.via(X_GAP, Y_T3 - 2.0, "Metal3", "Metal5")
cell.box("Metal5", X_GAP - 0.6, Y_T3 - 2.5, X_GAP + 0.6, Y_T3)
PATH_TOP = c_zs[-1]["m5"].top

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
ROW_W = 4 * PITCH
FEED = DROP_X + 1.5 * PITCH
_, S_CC, _, _, _ = DEVICES["cc"]
_, S_C1, _, _, N_C1 = DEVICES["c1"]
C1_ROWS = math.ceil(N_C1 / int((FEED - 10.0 + UNIT_GAP) / (S_C1 + UNIT_GAP)))
C1_COLUMNS = math.ceil(N_C1 / C1_ROWS)
X_C1 = FEED - 6.0 - C1_COLUMNS * S_C1 - (C1_COLUMNS - 1) * UNIT_GAP
BAND = max(S_CC / 2, 3.0 + C1_ROWS * S_C1 + (C1_ROWS - 1) * UNIT_GAP) + 4.6
Y_ROW = BAND + 4.5
# LO phase of each slot in path k (1..4): SW_1, SW_LB, SW_Z on l(k), SW_B on
# l(k-1), SW_R on l(k+2)
SLOT_SHIFT = {"main": 0, "b": -1, "r": 2}
INPUTS = {"p": ["fip", "fqn", "fin", "fqp"], "n": ["fin", "fqp", "fip", "fqn"]}
BB = ["fip", "fqn", "fin", "fqp"]


def row(side):
    frame = Frame(top, pya.DCplxTrans(1, 0, side == "n", 0, 0))
    r = frame.at(0, Y_ROW)

    for k in range(4):
        r.place(path, k * PITCH, 0)
    r.box("Metal1", tap_box.left, tap_box.bottom, ROW_W - tap_box.left, tap_box.top)
    r.box("Metal2", VIP_X[0], -3.8, 3 * PITCH + VIP_X[1], -3.2)

    # LO tree: trunk at the feed, branches to path pairs, drops to slots
    for j, dx in enumerate(DROP):
        x0 = FEED + dx
        r.wire("Metal2", x0 - PITCH, Y_TRUNK[j], x0 + PITCH, Y_TRUNK[j], 0.5)
        for centre in (x0 - PITCH, x0 + PITCH):
            r.via(centre, Y_TRUNK[j], "Metal2", "Metal3")
            r.wire("Metal3", centre, Y_TRUNK[j], centre, Y_BRANCH[j], 0.5)
            r.via(centre, Y_BRANCH[j], "Metal2", "Metal3")
            r.wire("Metal2", centre - PITCH / 2, Y_BRANCH[j], centre + PITCH / 2, Y_BRANCH[j], 0.5)
        for k in range(4):
            slot = next((s for s, shift in SLOT_SHIFT.items() if (k + shift) % 4 == j), None)
            if slot is None:
                continue
            x = k * PITCH + DROP_X + dx
            r.via(x, Y_BRANCH[j], "Metal2", "Metal3")
            r.wire("Metal3", x, Y_BRANCH[j], x, Y_SLOT[slot], 0.5)
            r.via(x, Y_SLOT[slot], "Metal2", "Metal3")
        r.via(FEED + dx, Y_TRUNK[j], "Metal2", "Metal3")

    # baseband inputs: one track each, tapped by SW_B of its path
    for i in range(len(BB)):
        r.wire("Metal2", -8.0 + i, Y_BB[i], ROW_W - 1.0, Y_BB[i], 0.5)
    for k, net in enumerate(INPUTS[side]):
        x = k * PITCH + sw_b.strip(1)
        y = Y_BB[BB.index(net)]
        r.via(x, T2, "Metal2", "Metal3")
        r.wire("Metal3", x, T2, x, y, 0.4)
        r.via(x, y, "Metal2", "Metal3")

    # A_Z divider units over tier 2
    x_array = (ROW_W - COLUMNS * S_D - (COLUMNS - 1) * UNIT_GAP) / 2
    positions = [divmod(index, COLUMNS) for index in range(units)]
    plates = {(rw, col): mim(r, "cd1", x_array + col * (S_D + UNIT_GAP), Y_T2 + rw * (S_D + UNIT_GAP))
              for rw, col in positions}

    # each C_F top plate bridges up into the plane; a bridge ends on whole
    # units, since a sliver of overlap would be narrower than TopMetal1 allows
    bottom = [plates[(0, c)]["tm1"] for c in range(COLUMNS) if (0, c) in plates]
    y_band, y_top = T1_TOP + 1.9, bottom[0].bottom + 0.5
    reach = UNIT_GAP + 1.7
    for k in range(4):
        middle = k * PITCH + (c_f["tm1"].left + c_f["tm1"].right) / 2
        nearest = min(bottom, key=lambda u: abs(u.center().x - middle))
        x1, x2 = min(middle - 5.0, nearest.left), max(middle + 5.0, nearest.right)
        x2 = next((u.right for u in bottom if u.left - reach <= x2 <= u.right), x2)
        x1 = next((u.left for u in bottom if u.left <= x1 <= u.right + reach), x1)
        r.box("TopMetal1", middle - 5.0, c_f["tm1"].top - 0.1, middle + 5.0, y_band + 2.0)
        r.box("TopMetal1", x1, y_band, x2, y_top)

    # bottom and top plates of XCDP1 merge into one plane each
    for (rw, col), a in plates.items():
        for near in ((rw, col + 1), (rw + 1, col)):
            if near in plates:
                join(r, a, plates[near])

    # tap: Metal5 strip over the divider's bottom plates, TopMetal1 to C_Z
    top_units = [a for (rw, col), a in plates.items() if rw == ROWS - 1]
    r.box("Metal5", min(u["x"] for u in top_units), Y_CD_TOP, max(u["x"] for u in top_units) + S_D, Y_T2_TOP + 4.6)
    r.box("TopMetal1", c_z["x"], Y_T2_TOP + 1.9, 3 * PITCH + c_z["x"] + S_Z, c_z["tm1"].bottom + 0.5)
    for unit in top_units:
        r.via(unit["x"] + S_D / 2, Y_T2_TOP + 3.0, "Metal5", "TopMetal1")

    # trim units beside the divider, each switched to vss beyond its row end
    gates = []
    for bit, (edge, outward) in enumerate(((-3.0, -1), (ROW_W + 3.0, 1))):
        S_T, st = S_TRIM[bit], f"st{bit}"
        x = x_array - UNIT_GAP - S_T if outward < 0 else x_array + COLUMNS * (S_D + UNIT_GAP)
        unit = mim(r, f"ct{bit}", x, Y_T2_TOP - S_T)
        r.box("TopMetal1", unit["tm1"].left + 0.5, unit["tm1"].top - 0.5, unit["tm1"].right - 0.5, Y_T2_TOP + 2.0)

        # switch, drains at the unit's mid-height, sources on the spine
        y = Y_T2_TOP - S_T / 2
        wf = DEVICES[st][1] / DEVICES[st][3]
        x_switch = edge + outward * 2.1 - (widths[st] if outward < 0 else 0.0)
        switch = Mos(r, st, x_switch, y - 0.85 * wf)
        switch.strap(odd(switch), y)
        switch.strap(even(switch), y - 0.7 * wf)
        x_tap = x_switch - 1.1 if outward < 0 else x_switch + widths[st] + 0.5
        tap(r, "ptap1", x_tap, switch.y, 0.6, wf)
        r.via(x_tap + 0.3, y - 0.7 * wf, "Metal1", "Metal2")
        r.wire("Metal2", x_tap + 0.3, y - 0.7 * wf, edge, y - 0.7 * wf, 0.5)
        r.via(edge, y - 0.7 * wf, "Metal2", "Metal4", 2, 2)
        x_drain = edge + outward * 1.5
        r.wire("Metal2", x_drain, y, x_switch + widths[st] / 2, y, 0.5)
        r.via(x_drain, y, "Metal2", "Metal5")
        plate = unit["m5"].left + 0.5 if outward < 0 else unit["m5"].right - 0.5
        r.box("Metal5", x_drain + outward * 1.0, y - 1.0, plate, y + 1.0)

        # gate out to the bit's Metal3 line
        gx, gy = switch.gate(1)
        x_line = x_tap + 0.3 + outward * 2.2
        r.via(gx, gy, "Metal1", "Metal3")
        r.wire("Metal3", gx, gy, x_line, gy, 0.4)
        gates.append((x_line, gy))

    # DC return of the tap
    near, far = resistor(r, "rt", 2.0, Y_T2_TOP + 5.2, horizontal=True)
    r.via(far[0], far[1], "Metal1", "TopMetal1")
    tap(r, "ptap1", near[0] - 2.2, near[1] - 0.5, 1.0, 1.0)
    r.box("Metal1", -3.5, near[1] - 0.15, near[0] + 0.1, near[1] + 0.15)
    r.via(-3.0, near[1], "Metal1", "Metal4", 2, 1)

    # vss: the row's ptap rail and the Metal5 line over tier 1 reach the spines
    for edge in (-3.0, ROW_W + 3.0):
        r.box("Metal5", min(edge, 0) - 1.0, Y_VSS, max(edge, ROW_W) + 1.0, Y_VSS + 2.0)
        r.via(edge, Y_VSS + 1.0, "Metal4", "Metal5", 2, 2)
        r.box("Metal1", min(edge, 0), tap_box.bottom, max(edge, ROW_W), tap_box.top)
        r.via(edge, (tap_box.bottom + tap_box.top) / 2, "Metal1", "Metal4", 2, 1)
    return gates


for side in ("p", "n"):
    TRIM_GATES = row(side)
TOP_Y = Y_ROW + PATH_TOP
band = Frame(top)
Y_BUS = Y_ROW - 3.5

# vss spines at both row ends, joined along both band edges
for edge in (-3.0, ROW_W + 3.0):
    band.box("Metal4", edge - 0.8, -TOP_Y, edge + 0.8, TOP_Y)
for sign in (1, -1):
    band.wire("Metal4", -3.0, sign * (BAND - 3.0), ROW_W + 3.0, sign * (BAND - 3.0), 1.0)

# trim bits: one Metal3 line per bit from the P row's switch to the N row's
for bit, (x, y) in enumerate(TRIM_GATES):
    band.wire("Metal3", x, -Y_ROW - y, x, Y_ROW + y, 0.4)
    band.label("Metal3", f"trim{bit}", x, 0)

# LO feeds: one Metal3 line per phase from the P trunk to the N trunk
for j, dx in enumerate(DROP):
    band.wire("Metal3", FEED + dx, -Y_ROW - Y_TRUNK[j], FEED + dx, Y_ROW + Y_TRUNK[j], 0.5)
    band.label("Metal3", f"l{j + 1}", FEED + dx, 0)

# ------------------------------------------------------------------------------
# -Gm1 pair
# ------------------------------------------------------------------------------
# Two-finger units of XM1P and XM1N share their sources in one diffusion per
# half. The replica finger sits alone in the middle; slot s of the right half
# holds XM1P where slot -s of the left half holds XM1N, with both centroids on
# the replica. Ties on both sides of the replica keep the inner fingers within
# the 20 um of LU.b.
_, W_M1, _, NG_M1, _ = DEVICES["m1"]
HALF = NG_M1 // 2


def centroid_order(units):
    first = [slot % 2 == 1 for slot in range(1, units + 1)]
    excess = sum(slot for slot, a in zip(range(1, units + 1), first) if a) - units * (units + 1) // 4
    step = -1 if excess > 0 else 1

    # shift XM1P units by one slot, from the far end, until the sums agree
    for index in range(units - 1, -1, -1):
        other = index + step
        if excess and 0 <= other < units and first[index] and not first[other]:
            first[index], first[other] = False, True
            excess += step
    return first


XG = FEED + 10.0 + S_CC
finger = W_M1 / NG_M1
unit_pitch = 2 * (DEVICES["m1"][2] + 0.38)
right_p = centroid_order(HALF)
left_p = [not is_p for is_p in right_p[::-1]]
dummy_left = Mos(band, "m1", XG, -finger / 2, width=finger, fingers=1)
x = XG + unit_pitch / 2
placed = []
for is_p in left_p:
    placed.append((Mos(band, "m1", x, -finger / 2, width=2 * finger, fingers=2), is_p))
    x += unit_pitch
last = placed[-1][0]
replica = Mos(band, "mr1", last.x + last.width + 1.6, -DEVICES["mr1"][1] / 2)
x = replica.x + replica.width + 1.6
for is_p in right_p:
    placed.append((Mos(band, "m1", x, -finger / 2, width=2 * finger, fingers=2), is_p))
    x += unit_pitch
dummy_right = Mos(band, "m1", x, -finger / 2, width=finger, fingers=1)
XG_END = dummy_right.x + dummy_right.width

Y_DRAIN, Y_NR, Y_NG, Y_GBUS = 0.27 * finger, 0.135 * finger, finger / 2 + 0.3, finger / 2 + 1.5
for unit, is_p in placed:
    for i in (0, 2):
        band.via(unit.strip(i), 0, "Metal1", "Metal2")
    band.via(unit.strip(1), Y_DRAIN if is_p else -Y_DRAIN, "Metal1", "Metal2")
    gx, gy = unit.gate(1 if is_p else -1)
    ybus = Y_GBUS if is_p else -Y_GBUS
    band.box("Metal1", gx - 0.13, min(gy, ybus), gx + 0.13, max(gy, ybus))
    band.via(gx, ybus, "Metal1", "Metal2")
for dummy, neighbour in ((dummy_left, placed[0][1]), (dummy_right, placed[-1][1])):
    for i in (0, 1):
        band.via(dummy.strip(i), 0, "Metal1", "Metal2")
    side = -1 if neighbour else 1
    gx, gy = dummy.gate(side)
    y1, y2 = (finger / 2 - 0.1, gy + 0.08) if side > 0 else (gy - 0.08, -finger / 2 + 0.1)
    band.box("Metal1", dummy.x + 0.07, y1, dummy.x + 0.74, y2)
band.via(replica.strip(0), 0, "Metal1", "Metal2")
band.via(replica.strip(1), Y_NR, "Metal1", "Metal2")
gx, gy = replica.gate(1)
band.via(gx, gy, "Metal1", "Metal2")

# source, drain and gate bars
band.wire("Metal2", XG - 1.5, Y_DRAIN, XG_END, Y_DRAIN, 1.0)
band.wire("Metal2", XG - 1.5, -Y_DRAIN, XG_END, -Y_DRAIN, 1.0)
band.wire("Metal2", XG - 1.2, 0, XG_END + 2.0, 0, 1.0)
band.wire("Metal2", XG - 4.5, Y_GBUS, XG_END, Y_GBUS, 0.5)
band.wire("Metal2", XG - 4.5, -Y_GBUS, XG_END + 4.5, -Y_GBUS, 0.5)

# substrate ties at both ends and beside the replica
for x in (XG - 1.1, replica.x - 1.1, replica.x + replica.width + 0.5, XG_END + 0.5):
    box = tap(band, "ptap1", x, -1.5, 0.6, 3.0)
    band.via((box.left + box.right) / 2, 0, "Metal1", "Metal2")

# drains up and down to the TopMetal1 straps
band.via(XG - 1.5, Y_DRAIN, "Metal2", "TopMetal1")
band.via(XG - 1.5, -Y_DRAIN, "Metal2", "TopMetal1")
band.via(XG_END + 2.0, 0, "Metal2", "Metal4", 2, 2)
band.wire("Metal4", XG_END + 2.0, 0, XG_END + 2.0, BAND - 3.0, 1.0)

# coupling caps and gate resistors
c_cp = mim(band, "cc", XG - 6.0 - S_CC, -S_CC / 2)
c_cn = mim(band, "cc", XG_END + 6.0, -S_CC / 2)
band.via(XG - 4.5, Y_GBUS, "Metal2", "Metal5")
band.box("Metal5", c_cp["m5"].right - 0.2, Y_GBUS - 0.5, XG - 4.0, Y_GBUS + 0.5)
band.via(XG_END + 4.5, -Y_GBUS, "Metal2", "Metal5")
band.box("Metal5", XG_END + 4.0, -Y_GBUS - 0.5, c_cn["m5"].left + 0.2, -Y_GBUS + 0.5)
for plate, sign in ((c_cp, 1), (c_cn, -1)):
    x = plate["tm1"].left + 3.0
    band.via(x, sign * Y_BUS, "Metal2", "TopMetal1")
    edge = plate["tm1"].top - 0.5 if sign > 0 else plate["tm1"].bottom + 0.5
    band.box("TopMetal1", x - 2.0, edge, x + 2.0, sign * (Y_BUS + 0.8))
for sign in (1, -1):
    near, far = resistor(band, "rg", XG - 2.0, sign * (Y_GBUS + 4.0) - DEVICES["rg"][1] / 2, horizontal=True)
    band.box("Metal1", near[0] - 0.13, min(near[1], sign * Y_GBUS), near[0] + 0.13, max(near[1], sign * Y_GBUS))
    band.via(near[0], sign * Y_GBUS, "Metal1", "Metal2")
    band.via(far[0], far[1], "Metal1", "Metal3")
    band.wire("Metal3", far[0], far[1], far[0], Y_NG, 0.4)
band.via(far[0], Y_NG, "Metal2", "Metal3")

# bias nets out to the left column
X_BIAS = -21.0
band.wire("Metal2", X_BIAS, Y_NG, max(far[0], replica.gate_x()), Y_NG, 0.5)
band.wire("Metal2", X_BIAS + 2.0, Y_NR, replica.strip(1), Y_NR, 0.5)

# ------------------------------------------------------------------------------
# Neutralisation caps
# ------------------------------------------------------------------------------
# XC1N sits in the upper half under the vop strap, XC1P mirrored below; each
# bottom plate runs on Metal3 to the opposite side's bus.
c1 = {}
for sign, name in ((1, "n"), (-1, "p")):
    plates = {}
    for index in range(N_C1):
        rw, col = divmod(index, C1_COLUMNS)
        y = 3.0 + rw * (S_C1 + UNIT_GAP)
        plates[(rw, col)] = mim(band, "c1", X_C1 + col * (S_C1 + UNIT_GAP), y if sign > 0 else -y - S_C1)
    for (rw, col), a in plates.items():
        for near in ((rw, col + 1), (rw + 1, col)):
            if near in plates:
                join(band, a, plates[near])
    c1[name] = plates
x_left, x_right = X_C1 - 2.0, X_C1 + C1_COLUMNS * S_C1 + (C1_COLUMNS - 1) * UNIT_GAP + 2.0
for x, plates, sign in ((x_left, c1["n"], -1), (x_right, c1["p"], 1)):
    end = plates[(0, 0)] if x < X_C1 else plates[(0, max(col for rw, col in plates if rw == 0))]
    y = (end["m5"].top + end["m5"].bottom) / 2
    edge = end["m5"].left if x < X_C1 else end["m5"].right
    band.box("Metal5", min(x, edge) - 0.5, y - 0.6, max(x, edge) + 0.5, y + 0.6)
    band.via(x, y, "Metal3", "Metal5")
    band.wire("Metal3", x, y, x, sign * Y_BUS, 0.4)
    band.via(x, sign * Y_BUS, "Metal2", "Metal3")

# C_1 trim, one switched unit left of each array
# The top plate bridges to the array's along the unit's outer edge, which
# keeps the drain's TopMetal1 off the RF node's Metal5 tab.
_, S_C1T, _, _, _ = DEVICES["c1t"]
_, W_S1T, L_S1T, NG_S1T, _ = DEVICES["s1t"]
WF_S1T = W_S1T / NG_S1T
Y_C1 = 3.0 + S_C1 / 2
X_RF = x_left - 1.4
X_S1T = X_RF - 1.2 - (0.68 + L_S1T + (NG_S1T - 1) * (L_S1T + 0.38))
X_S1T_TAP = X_S1T - 1.1
X_C1T = X_S1T_TAP - 1.0
margin = extent(pcell("cmim", w=um(S_C1T), l=um(S_C1T)), "Metal5").right
c1t_gates = []
for sign, name in ((1, "n"), (-1, "p")):
    array = c1[name][(0, 0)]
    unit = mim(band, "c1t", X_C1T - 1.0 - margin, sign * Y_C1 - S_C1T / 2)
    edge = unit["tm1"].top if sign > 0 else unit["tm1"].bottom
    band.box("TopMetal1", unit["tm1"].right - 0.5, edge, array["tm1"].left + 0.5, edge - sign * 2.0)

    # switch: RF node on the inner strips, the unit on the outer ones
    y_rf, y_unit, y_tap = (sign * (Y_C1 + f * WF_S1T) for f in (0.0, 0.35, -0.3))
    switch = Mos(band, "s1t", X_S1T, sign * Y_C1 - WF_S1T / 2)
    switch.strap(odd(switch), y_rf)
    switch.strap(even(switch), y_unit)
    band.wire("Metal2", switch.strip(1), y_rf, X_RF, y_rf, 0.5)
    band.via(X_RF, y_rf, "Metal2", "Metal5")
    band.box("Metal5", X_RF - 0.5, y_rf - 0.6, array["m5"].left + 0.5, y_rf + 0.6)
    band.wire("Metal2", X_C1T, y_unit, switch.strip(0), y_unit, 0.5)
    band.via(X_C1T, y_unit, "Metal2", "Metal5")
    band.box("Metal5", unit["m5"].right - 0.5, y_unit - 0.6, X_C1T + 0.5, y_unit + 0.6)

    # tie beside the switch, on Metal4 out to the band's vss line
    tap(band, "ptap1", X_S1T_TAP, switch.y, 0.6, WF_S1T)
    band.via(X_S1T_TAP + 0.3, y_tap, "Metal1", "Metal4")
    band.wire("Metal4", X_S1T_TAP + 0.3, y_tap, X_S1T_TAP + 0.3, sign * (BAND - 3.0), 0.6)

    # gate towards the middle, where both switches share one trim2 line
    gx, gy = switch.gate(-sign)
    band.via(gx, gy, "Metal1", "Metal3")
    c1t_gates.append((gx, gy))
(gx, gy_n), (_, gy_p) = c1t_gates
band.wire("Metal3", gx, gy_p, gx, gy_n, 0.4)

# drain straps


def drain_strap(x, y, sign):
    """TopMetal1 from (x, y) up to the nearest C_F of that side, with a jog under tier 1 if needed."""
    spans = [(k * PITCH + c_f["tm1"].left + 2.0, k * PITCH + c_f["tm1"].right - 2.0) for k in range(4)]
    target = min((min(max(x, low), high) for low, high in spans), key=lambda t: abs(t - x))
    jog = Y_ROW + Y_JOG[0]
    band.box("TopMetal1", x - 1.0, sign * y, x + 1.0, sign * (jog + 1.0))
    band.box("TopMetal1", min(x, target) - 1.0, sign * (jog - 1.0), max(x, target) + 1.0, sign * (jog + 1.0))
    band.box("TopMetal1", target - 1.0, sign * (jog - 1.0), target + 1.0, sign * (Y_ROW + c_f["tm1"].bottom + 0.5))


strap_unit = c1["n"][(0, (C1_COLUMNS - 1) // 2)]
for sign, net in ((1, "vop"), (-1, "von")):
    drain_strap(XG - 1.5, Y_DRAIN - 0.8, sign)
    drain_strap((strap_unit["tm1"].left + strap_unit["tm1"].right) / 2, 3.0 + S_C1 / 2, sign)
    band.label("TopMetal1", net, XG - 1.5, sign * (Y_ROW - 10.0))

# ------------------------------------------------------------------------------
# Input pole
# ------------------------------------------------------------------------------
# Each pin's capacitor is an lv PMOS in inversion, gate on the input node and
# source, drain and well on vdd, in a well of its own left of the rows.
PORTS = {"fip": "bbip", "fqn": "bbqn", "fin": "bbin", "fqp": "bbqp"}
W_CI = 0.68 + DEVICES["ci"][2] + (DEVICES["ci"][3] - 1) * (DEVICES["ci"][2] + 0.38)
H_CI = DEVICES["ci"][1] / DEVICES["ci"][3]
X_CI = -13.0 - W_CI
X_VDD = X_CI - 6.0
Y_CI = {"fqn": Y_ROW + 36.0, "fip": Y_ROW + 52.0 + H_CI, "fqp": -Y_ROW - 36.0 - H_CI,
        "fin": -Y_ROW - 52.0 - 2 * H_CI}
for i, net in enumerate(BB):
    y0 = Y_CI[net]
    cap = Mos(band, "ci", X_CI, y0)
    well = tap(band, "ntap1", X_CI, y0 - 3.0, W_CI, 0.6)
    band.box("NWell", X_CI - 0.62, well.bottom - 0.62, X_CI + W_CI + 0.62, y0 + H_CI + 2.2)

    # A second tie row over the gate row keeps the far end of each finger
    # within the 20 um of LU.a; it is split where the gate leaves.
    y_top = y0 + H_CI + 1.2
    for x1, x2 in ((X_CI, cap.gate_x() - 1.5), (cap.gate_x() + 1.5, X_CI + W_CI)):
        tap(band, "ntap1", x1, y_top - 0.3, x2 - x1, 0.6)

    # source, drain and well tie to the vdd spine on Metal4
    y_sd = y0 + H_CI / 2
    cap.strap(range(cap.ng + 1), y_sd)
    band.wire("Metal2", X_VDD, y_sd, X_CI, y_sd, 0.5)
    y_well = (well.bottom + well.top) / 2
    for x in (X_CI + 2.0, X_CI + W_CI / 2, X_CI + W_CI - 2.0):
        band.via(x, y_well, "Metal1", "Metal3")
        band.wire("Metal3", x, y_well, x, y_sd, 0.4)
        band.via(x, y_sd, "Metal2", "Metal3")
    for x in (X_CI + 2.0, X_CI + W_CI - 2.0):
        band.via(x, y_top, "Metal1", "Metal3")
        band.wire("Metal3", x, y_sd, x, y_top, 0.4)
    band.via(X_VDD, y_sd, "Metal2", "Metal4", 2, 2)

    # gate row up to the input node on TopMetal1
    gx, gy = cap.gate(1)
    yc = gy + 2.5
    band.box("Metal1", gx - 0.5, gy, gx + 0.5, yc)
    band.via(gx, yc, "Metal1", "TopMetal1")
    xf = -8.0 + i
    band.via(xf, yc, "Metal3", "TopMetal1")
    band.box("TopMetal1", gx - 0.82, yc - 0.82, xf + 0.82, yc + 0.82)
    y_bb = Y_ROW + Y_BB[i]
    band.wire("Metal3", xf, min(-y_bb, yc), xf, max(y_bb, yc), 0.4)
    for sign in (1, -1):
        band.via(xf, sign * y_bb, "Metal2", "Metal3")

    # series resistor from the pin, above the capacitor's gate row
    near, far = resistor(band, "ri", X_CI - 2.0, yc + 3.0, horizontal=True)
    band.via(far[0], far[1], "Metal1", "TopMetal1")
    band.box("TopMetal1", far[0] - 0.82, yc - 0.82, gx, far[1] + 0.82)
    band.label("Metal1", PORTS[net], near[0], near[1])

# vdd spine of the input capacitors, down to the bias block's vdd column
band.wire("Metal4", X_VDD, min(Y_CI.values()), X_VDD, max(Y_CI.values()) + H_CI, 1.0)

# ------------------------------------------------------------------------------
# Replica bias
# ------------------------------------------------------------------------------
# Devices in one row over a ptap strip, the HV PMOS mirror in an NWell above;
# every net runs on its own Metal3 column at the right.
COLUMN = {net: X_BIAS + i for i, net in enumerate(["ng", "pb", "nr", "vdd", "nx", "vbn", "vdd18"])}
Y_N = -12.0
x = -84.0
m_bn = Mos(band, "mbn", x, Y_N)
m_ss = Mos(band, "mss", m_bn.x + m_bn.width + 2.0, Y_N)
m_sf = Mos(band, "msf", m_ss.x + m_ss.width + 2.0, Y_N)
m_r3 = Mos(band, "mr3", m_sf.x + m_sf.width + 3.0, Y_N)

# bias trim: three more mirror units, switched in at ss by trim2
m_bt = Mos(band, "mbt", x - 2.0 - (0.68 + 1.0 + 2 * 1.38), Y_N)
s_bt = Mos(band, "sbt", m_bt.x - 3.0 - (0.68 + 0.13), Y_N)
strip_box = tap(band, "ptap1", s_bt.x - 2.0, Y_N - 2.0, -3.0 - s_bt.x + 2.0, 0.6)


def to_column(net, x1, y):
    band.wire("Metal2", x1, y, COLUMN[net], y, 0.5)
    band.via(COLUMN[net], y, "Metal2", "Metal3")


# vss sources down to the strip
m_bn.strap(even(m_bn), Y_N + 0.6)
m_ss.strap(even(m_ss), Y_N + 0.6)
band.wire("Metal2", m_bn.strip(0), Y_N + 0.6, m_ss.strip(m_ss.ng), Y_N + 0.6, 0.5)
x = m_bn.x + m_bn.width + 1.0
band.wire("Metal2", x, Y_N + 0.6, x, (strip_box.bottom + strip_box.top) / 2, 0.5)
band.via(x, (strip_box.bottom + strip_box.top) / 2, "Metal1", "Metal2")
band.via(-3.0, (strip_box.bottom + strip_box.top) / 2, "Metal1", "Metal4", 2, 1)

# drains and sources across to their columns
m_bn.strap(odd(m_bn), Y_N + 3.4)
to_column("pb", m_bn.strip(1), Y_N + 3.4)
m_bt.strap(odd(m_bt), Y_N + 3.4)
band.wire("Metal2", m_bt.strip(1), Y_N + 3.4, m_bn.strip(1), Y_N + 3.4, 0.5)

# trim sources to the switch, switch source down to the strip
m_bt.strap(even(m_bt), Y_N + 1.6)
s_bt.strap([1], Y_N + 1.6)
band.wire("Metal2", s_bt.strip(1), Y_N + 1.6, m_bt.strip(0), Y_N + 1.6, 0.5)
s_bt.strap([0], Y_N + 0.6)
x = s_bt.x - 1.0
band.wire("Metal2", x, Y_N + 0.6, s_bt.strip(0), Y_N + 0.6, 0.5)
band.wire("Metal2", x, Y_N + 0.6, x, (strip_box.bottom + strip_box.top) / 2, 0.5)
band.via(x, (strip_box.bottom + strip_box.top) / 2, "Metal1", "Metal2")
m_ss.strap(odd(m_ss), Y_N + 2.6)
to_column("ng", m_ss.strip(1), Y_N + 2.6)
m_sf.strap(even(m_sf), Y_N + 0.6)
band.wire("Metal2", m_sf.strip(m_sf.ng) + 0.3, Y_N + 0.6, m_sf.strip(m_sf.ng) + 0.3, Y_N + 2.6, 0.5)
band.wire("Metal2", m_sf.strip(0), Y_N + 0.6, m_sf.strip(m_sf.ng) + 0.3, Y_N + 0.6, 0.5)
m_sf.strap(odd(m_sf), Y_N + 4.4)
to_column("vdd", m_sf.strip(1), Y_N + 4.4)
m_r3.strap([0], Y_N + 0.6)
to_column("nr", m_r3.strip(0), Y_N + 0.6)
m_r3.strap([1], Y_N + m_r3.wf - 0.6)
to_column("nx", m_sf.gate_x(), Y_N + m_r3.wf - 0.6)

# gates
for mos in (m_bt, m_bn, m_ss):
    gx, gy = mos.gate(1)
band.box("Metal1", m_bt.gate_x(0), gy - 0.08, m_ss.gate_x(m_ss.ng - 1), gy + 0.08)

# trim2 gate up to its pin on Metal3
gx, gy = s_bt.gate(1)
band.via(gx, gy, "Metal1", "Metal3")
band.wire("Metal3", gx, gy, gx, gy + 6.0, 0.4)
band.label("Metal3", "trim2", gx, gy + 5.0)

# trim2 on to the C_1 trim switches
Y_TRIM2 = gy + 5.7
band.via(gx, Y_TRIM2, "Metal2", "Metal3")
band.wire("Metal2", gx, Y_TRIM2, c1t_gates[0][0], Y_TRIM2, 0.4)
band.via(c1t_gates[0][0], Y_TRIM2, "Metal2", "Metal3")

gx, gy = m_ss.gate_x(), Y_N + m_ss.wf + 0.30
band.via(m_ss.gate_x(), gy, "Metal1", "Metal2")
Y_VBN = Y_N + m_r3.wf + 1.3
band.wire("Metal2", m_ss.gate_x(), gy, m_ss.gate_x(), Y_VBN, 0.3)
to_column("vbn", m_ss.gate_x(), Y_VBN)
gx, gy = m_sf.gate(1)
band.box("Metal1", gx - 0.13, gy, gx + 0.13, Y_N + m_r3.wf - 0.6)
band.via(gx, Y_N + m_r3.wf - 0.6, "Metal1", "Metal2")
gx, gy = m_r3.gate(1)
band.via(gx, gy, "Metal1", "Metal2")
to_column("vdd18", gx, gy)

# HV PMOS mirror and its well tie
Y_P = 10.0
m_pa = Mos(band, "mpa", -60.0, Y_P)
m_pb = Mos(band, "mpb", m_pa.x + m_pa.width + 2.5, Y_P)
well = tap(band, "ntap1", m_pa.x, Y_P + m_pa.wf + 1.5, m_pb.x + m_pb.width - m_pa.x, 1.0)
band.box("NWell", m_pa.x - 0.62, Y_P - 0.62, m_pb.x + m_pb.width + 0.62, well.top + 0.5)
for mos in (m_pa, m_pb):
    mos.strap(even(mos), Y_P + 0.6)
band.wire("Metal2", m_pa.strip(0), Y_P + 0.6, m_pb.strip(m_pb.ng), Y_P + 0.6, 0.5)
to_column("vdd18", m_pb.strip(m_pb.ng), Y_P + 0.6)
band.via((well.left + well.right) / 2, (well.bottom + well.top) / 2, "Metal1", "Metal2")
to_column("vdd18", (well.left + well.right) / 2, (well.bottom + well.top) / 2)
m_pa.strap(odd(m_pa), Y_P + m_pa.wf - 1.6)
to_column("pb", m_pa.strip(1), Y_P + m_pa.wf - 1.6)
m_pb.strap(odd(m_pb), Y_P + m_pb.wf - 0.6)
to_column("nx", m_pb.strip(1), Y_P + m_pb.wf - 0.6)
for mos in (m_pa, m_pb):
    gx, gy = mos.gate(-1)
band.box("Metal1", m_pa.gate_x(0), gy - 0.08, m_pb.gate_x(m_pb.ng - 1), gy + 0.08)
band.via(m_pb.gate_x(m_pb.ng - 1), gy, "Metal1", "Metal2")
to_column("pb", m_pb.gate_x(m_pb.ng - 1), gy)

# dominant pole cap
_, S_NX, _, _, _ = DEVICES["cnx"]
c_nx = mim(band, "cnx", -86.0, Y_N - 6.0 - S_NX)
Y_NX = Y_N - 6.0 - S_NX / 2
band.via(COLUMN["nx"], Y_NX, "Metal3", "TopMetal1")
band.box("TopMetal1", c_nx["tm1"].right - 0.5, Y_NX - 0.82, COLUMN["nx"] + 0.82, Y_NX + 0.82)
band.box("Metal5", c_nx["m5"].right - 0.5, Y_NX - 10.0, -2.0, Y_NX - 8.0)
band.via(-3.0, Y_NX - 9.0, "Metal4", "Metal5", 2, 2)

# columns and pins
for net, x in COLUMN.items():
    ys = {"ng": (Y_N + 2.6, Y_NG), "nr": (Y_N + 0.6, Y_NR), "nx": (Y_NX, Y_P + 10.0)}.get(net, (Y_N, Y_P + 12.5))
    band.wire("Metal3", x, ys[0], x, ys[1], 0.4)
for net in ("vdd", "vdd18", "vbn"):
    band.label("Metal3", net, COLUMN[net], Y_N + 1.0)
band.label("Metal4", "vss", -3.0, 0)
band.via(COLUMN["ng"], Y_NG, "Metal2", "Metal3")
band.via(COLUMN["nr"], Y_NR, "Metal2", "Metal3")
band.wire("Metal4", X_VDD, Y_N + 1.0, COLUMN["vdd"], Y_N + 1.0, 1.0)
band.via(COLUMN["vdd"], Y_N + 1.0, "Metal3", "Metal4")


# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
