# =============================================================================
# integrator.py    Drawn integrator core, kit PCells and wires
# =============================================================================

import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))

import pya                      # noqa: E402
import sg13g2_pycell_lib        # noqa: E402,F401

# -----------------------------------------------------------------------------
# Device sizes
# -----------------------------------------------------------------------------

# name: (type, drain gate source bulk, W um, L um, fingers, units)
# A device of several units is drawn as that many PCells, each with W/units
# and fingers/units, so fingers must divide by units.
DEVICES = {
    # ota_int bias
    "XA2.XMPB":  ("p", "IB IB VDDA VDDA",        5.0,  1.0,  1, 1),
    "XA2.XMPN":  ("p", "vnr IB VDDA VDDA",       2.5,  1.0,  1, 1),
    "XA2.XMPK":  ("p", "vcn IB VDDA VDDA",       2.5,  1.0,  1, 1),
    "XA2.XMNR":  ("n", "vnr vnr VSS VSS",        5.0,  4.0,  1, 1),
    "XA2.XMNK":  ("n", "vcn vcn VSS VSS",        0.3,  2.0,  1, 1),
    "XA2.XMNP":  ("n", "vcp vnr VSS VSS",        5.0,  4.0,  1, 1),
    "XA2.XMPK2": ("p", "vcp vcp VDDA VDDA",      0.4,  1.0,  1, 1),
    # ota_int input pair and tail
    "XA2.XMT":   ("p", "tail IB VDDA VDDA",     85.0,  1.0,  5, 1),
    "XA2.XMI1":  ("p", "fl VREF tail tail",    480.0,  0.7, 32, 4),
    "XA2.XMI2":  ("p", "fr S tail tail",       480.0,  0.7, 32, 4),
    # ota_int folding sinks, cascodes and mirror
    "XA2.XMS1":  ("n", "fl vnr VSS VSS",       115.0,  4.0, 10, 1),
    "XA2.XMS2":  ("n", "fr vnr VSS VSS",       115.0,  4.0, 10, 1),
    "XA2.XMNC1": ("n", "x vcn fl VSS",          90.0,  1.0,  9, 1),
    "XA2.XMNC2": ("n", "OUT vcn fr VSS",        90.0,  1.0,  9, 1),
    "XA2.XMP1":  ("p", "y x VDDA VDDA",         20.0,  0.7,  4, 1),
    "XA2.XMP2":  ("p", "z x VDDA VDDA",         20.0,  0.7,  4, 1),
    "XA2.XMPC1": ("p", "x vcp y VDDA",          30.0,  1.0,  3, 1),
    "XA2.XMPC2": ("p", "OUT vcp z VDDA",        30.0,  1.0,  3, 1),
    # T switches, dummies and reset
    "XMTV":      ("n", "T GTV VREF VSS",        9.0,  0.45, 1, 1),
    "XMTVD":     ("n", "T GTVB T VSS",           4.5,  0.45, 1, 1),
    "XMTS":      ("n", "T GTS S VSS",           9.0,  0.45, 1, 1),
    "XMTSD":     ("n", "S GTSB S VSS",           4.5,  0.45, 1, 1),
    "XMBV":      ("n", "TB GBV VREF VSS",        4.0,  0.45, 1, 1),
    "XMBVD":     ("n", "TB GBVB TB VSS",         2.0,  0.45, 1, 1),
    "XMBS":      ("n", "TB GBS S VSS",           4.0,  0.45, 1, 1),
    "XMBSD":     ("n", "S GBSB S VSS",           2.0,  0.45, 1, 1),
    "XMRST":     ("n", "S RST CIO VSS",          2.0,  0.45, 1, 1),
    # bottom-plate switches
    "XMCR":      ("n", "CCB P1 VREF VSS",        4.0,  0.45, 1, 1),
    "XMCG":      ("n", "CCB P2 VSS VSS",         3.0,  0.45, 1, 1),
    "XMRR":      ("n", "CRB GRR VREF VSS",       4.0,  0.45, 1, 1),
    "XMRG":      ("n", "CRB GGR VSS VSS",        3.0,  0.45, 1, 1),
    "XMHR":      ("n", "CHB GRH VREF VSS",       2.0,  0.45, 1, 1),
    "XMHG":      ("n", "CHB GGH VSS VSS",        1.5,  0.45, 1, 1),
    "XMAR":      ("n", "CAB GAR VREF VSS",       2.0,  0.45, 1, 1),
    "XMAG":      ("n", "CAB GAG VSS VSS",        1.5,  0.45, 1, 1),
}

# trim switches of Cc and Calpha, bit: (W of the pass switch, W of the ground switch)
TRIM_SWITCHES = {0: (0.5, 0.5), 1: (0.5, 0.5), 2: (0.5, 0.5), 3: (0.5, 0.5), 4: (1.0, 0.5), 5: (1.0, 0.5)}
TRIM_L = 0.45

# gates: (NMOS W, PMOS W), NMOS L 0.45 um, PMOS L 0.4 um
INV = (0.5, 1.0)
NAND = (1.0, 1.0)
RAILINV = (0.5, 1.0)
GATE_LN, GATE_LP = 0.45, 0.4

# capacitors: side of the 400 fF unit, of the 10 fF trim unit and of the load
CAP_UNIT = 16.24
CAP_TRIM = 2.53
CAP_LOAD = 40.77


def inverter(name, a, y, supply, size=INV):
    bulk = supply
    DEVICES[name + ".XMN"] = ("n", f"{y} {a} VSS VSS", size[0], GATE_LN, 1, 1)
    DEVICES[name + ".XMP"] = ("p", f"{y} {a} {supply} {bulk}", size[1], GATE_LP, 1, 1)


def nand(name, a, b, y):
    mid = name + ".NM"
    DEVICES[name + ".XMNA"] = ("n", f"{y} {a} {mid} VSS", NAND[0], GATE_LN, 1, 1)
    DEVICES[name + ".XMNB"] = ("n", f"{mid} {b} VSS VSS", NAND[0], GATE_LN, 1, 1)
    DEVICES[name + ".XMPA"] = ("p", f"{y} {a} VDDA VDDA", NAND[1], GATE_LP, 1, 1)
    DEVICES[name + ".XMPB"] = ("p", f"{y} {b} VDDA VDDA", NAND[1], GATE_LP, 1, 1)


def select(name, sel, gref, gground, p1, p2b):
    nand(name + ".XNR", p1, sel, name + ".NR")
    inverter(name + ".XIR", name + ".NR", gref, "VDDA")
    nand(name + ".XNG", p2b, sel, gground)


# gate drivers, expanded as in integrator.sp
inverter("XDTV", "P2EB", "GTV", "RAIL", RAILINV)
inverter("XDTVD", "P2E", "GTVB", "RAIL", RAILINV)
inverter("XDTS", "P1EB", "GTS", "RAIL", RAILINV)
inverter("XDTSD", "P1E", "GTSB", "RAIL", RAILINV)
nand("XCRG.XN", "D", "CR_EN", "XCRG.NY")
inverter("XCRG.XI", "XCRG.NY", "CRSEL", "VDDA")
select("XCRS", "CRSEL", "GRR", "GGR", "P1", "P2B")
select("XCHS", "CH_EN", "GRH", "GGH", "P1", "P2B")
for bit in range(6):
    DEVICES[f"XMTP{bit}"] = ("n", f"TB{bit} TR{bit} CCB VSS", TRIM_SWITCHES[bit][0], TRIM_L, 1, 1)
    DEVICES[f"XMTG{bit}"] = ("n", f"TB{bit} TRN{bit} VSS VSS", TRIM_SWITCHES[bit][1], TRIM_L, 1, 1)

# LIN gating, TB drivers and the Calpha select
nand("XLG", "D", "LIN_EN", "DLB")
inverter("XLI", "DLB", "DL", "VDDA")
nand("XLS", "P1E", "DLB", "NBS")
inverter("XLSI", "NBS", "ABS", "VDDA")
nand("XLV", "P2EB", "DLB", "NBV")
inverter("XLVI", "NBV", "ABV", "VDDA")
inverter("XDBS", "NBS", "GBS", "RAIL", RAILINV)
inverter("XDBSD", "ABS", "GBSB", "RAIL", RAILINV)
inverter("XDBV", "ABV", "GBV", "RAIL", RAILINV)
inverter("XDBVD", "NBV", "GBVB", "RAIL", RAILINV)
select("XCAS", "DL", "GAG", "GAR", "P1", "P2B")
for bit in range(6):
    DEVICES[f"XMAP{bit}"] = ("n", f"AB{bit} TA{bit} CAB VSS", TRIM_SWITCHES[bit][0], TRIM_L, 1, 1)
    DEVICES[f"XMAN{bit}"] = ("n", f"AB{bit} TAN{bit} VSS VSS", TRIM_SWITCHES[bit][1], TRIM_L, 1, 1)

# Dummy ends of the input-pair row, two fingers each, every terminal on the
# tail so that LVS drops them as shorted devices
_, _, PAIR_W, PAIR_L, PAIR_NG, _ = DEVICES["XA2.XMI1"]
for side in ("L", "R"):
    DEVICES[f"XA2.DUMMY{side}"] = ("p", "tail tail tail tail", 2 * PAIR_W / PAIR_NG, PAIR_L, 2, 1)

PORTS = ("T TB OUT CIO VREF RAIL TR5 TR4 TR3 TR2 TR1 TR0 TRN5 TRN4 TRN3 TRN2 TRN1 TRN0 "
         "TA5 TA4 TA3 TA2 TA1 TA0 TAN5 TAN4 TAN3 TAN2 TAN1 TAN0 "
         "D CR_EN CH_EN LIN_EN RST P1 P1B P2 P2B P1E P1EB P2E P2EB IB VDDA VSS").split()

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

# Rows from the bottom up. An entry is a device or (device, unit); a device
# listed bare is drawn whole. The PMOS of a row are grouped by bulk net, each
# group in its own n-well.
PAIR = ["XA2.DUMMYL", ("XA2.XMI1", 0), ("XA2.XMI2", 0), ("XA2.XMI2", 1), ("XA2.XMI1", 1),
        ("XA2.XMI2", 2), ("XA2.XMI1", 2), ("XA2.XMI1", 3), ("XA2.XMI2", 3), "XA2.DUMMYR"]


def gate_devices(prefix, kind):
    return [name for name in DEVICES if name.startswith(prefix) and DEVICES[name][0] == kind and "XA2" not in name]


# The TB switches sit together left of the T switches, which keeps the TB
# tracks short.
SWITCH_ROW = (["XMRST", "XMBSD", "XMBS", "XMBVD", "XMBV", "XMTSD", "XMTS", "XMTV", "XMTVD",
               "XMCR", "XMCG", "XMRR", "XMRG", "XMHR", "XMHG", "XMAR", "XMAG"]
              + [f"XMT{kind}{bit}" for bit in range(6) for kind in "PG"]
              + [f"XMA{kind}{bit}" for bit in range(6) for kind in "PN"])
LOGIC_GROUPS = ("XD", "XL", "XCR", "XCH", "XCA")
LOGIC_N_ROW = [name for group in LOGIC_GROUPS for name in gate_devices(group, "n")]
LOGIC_P_ROW = [name for group in LOGIC_GROUPS[1:] + LOGIC_GROUPS[:1] for name in gate_devices(group, "p")]
OTA_N_ROW = ["XA2.XMNK", "XA2.XMNR", "XA2.XMNP", "XA2.XMNC1", "XA2.XMS1", "XA2.XMS2", "XA2.XMNC2"]
OTA_P_ROW = ["XA2.XMPK2", "XA2.XMPK", "XA2.XMPN", "XA2.XMPB", "XA2.XMT",
             "XA2.XMPC1", "XA2.XMP1", "XA2.XMP2", "XA2.XMPC2"]
# (entries, device placed under the middle of the unit array or None)
ROWS = [(OTA_P_ROW + LOGIC_P_ROW, None), (PAIR, None), (OTA_N_ROW + LOGIC_N_ROW, None), (SWITCH_ROW, "XMTV")]

# drawn with the source on the upper bar
FLIPPED = {"XA2.XMS1", "XA2.XMS2"}

# Unit capacitor array, top row first: I Ci, r Cr, c Cc, a Calpha, D ring
# dummy. Every plate of a dummy is on VSS. Cr, Cc and Calpha share the centre
# of the two middle columns, Calpha on one diagonal.
ARRAY = ["DDDDDDDD",
         "DIIarIID",
         "DIIrrIID",
         "DIIccIID",
         "DIIccIID",
         "DIIrrIID",
         "DIIraIID",
         "DDDDDDDD"]

# trim units, top row first, digit = bit, '.' = empty
TRIM = ["2222110.",
        "33333333",
        "44444444",
        "44444444",
        "55555555",
        "55555555",
        "55555555",
        "55555555"]

# -----------------------------------------------------------------------------
# Layers and rules (um)
# -----------------------------------------------------------------------------

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
          "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
          "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}
LABEL = {"Metal3": (30, 25)}

GRID = 0.005
FINGER_GAP = 2.0        # active to active between devices
BAR_REACH = 0.7         # bottom bar left and top bar right of their strips
WELL_GAP = 5.0          # active to active between n-wells of different nets
STUB_W, STUB_PITCH = 0.26, 0.62
TRACK_W, TRACK_PITCH = 0.3, 0.7
TRUNK_W, TRUNK_PITCH = 0.3, 0.8
CHANNEL_MARGIN = 1.0
CAP_GAP = 6.0           # MIM to MIM in the unit array
TRIM_PITCH = 4.6

# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("integrator")
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def dbu(value):
    return int(round(snap(value) * 1000))


def rect(layer, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    top.shapes(layer_index[layer]).insert(pya.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABEL[layer])).insert(pya.Text(text, dbu(x), dbu(y)))


def via_array(via, x1, y1, x2, y2, size, space, inset):
    """Vias of one size filling a box, each at least inset from its edge."""
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * inset + space) // pitch))
    ny = max(1, int((y2 - y1 - 2 * inset + space) // pitch))
    x0 = (x1 + x2) / 2 - (nx * pitch - space) / 2
    y0 = (y1 + y2) / 2 - (ny * pitch - space) / 2
    for i in range(nx):
        for j in range(ny):
            rect(via, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def cut(layer, x, y, size=0.19):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, low, high, size=1.6):
    """Via stack over a square, levels 1 (Metal1) to 6 (TopMetal1)."""
    names = METALS + ["TopMetal1"]
    half = size / 2
    for level in range(low, high + 1):
        grow = 0.5 if level == 6 else 0.0
        rect(names[level - 1], x - half - grow, y - half - grow, x + half + grow, y + half + grow)
    for level in range(low, high):
        if level <= 4:
            via_array(f"Via{level}", x - half, y - half, x + half, y + half, 0.19, 0.29, 0.06)
        else:
            via_array("TopVia1", x - half, y - half, x + half, y + half, 0.42, 0.42, 0.1)


# -----------------------------------------------------------------------------
# MOS units
# -----------------------------------------------------------------------------

assert pya.Library.library_by_name("SG13_dev"), "the kit's PCell library did not load"
pcell_cache = {}


def pcell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcell_cache:
        pcell_cache[key] = layout.create_cell(name, "SG13_dev", params)
    return pcell_cache[key]


def fmt(value):
    return f"{round(value, 4):g}u"


def shapes_of(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                  for box in (polygon.bbox() for polygon in region.each()))


class Unit:
    """One PCell of a device, with its bottom, top and gate bars."""

    def __init__(self, name, index):
        kind, nets, w, l, ng, units = DEVICES[name]
        drain, gate, source, bulk = nets.split()
        self.name, self.index, self.kind, self.bulk = name, index, kind, bulk
        self.fingers = ng // units
        assert self.fingers * units == ng, f"{name}: {ng} fingers do not divide into {units} units"
        self.width = w / units
        self.finger_w = snap(self.width / self.fingers)
        assert abs(self.finger_w * self.fingers - self.width) < 1e-6, f"{name}: finger off the 10 nm grid"
        self.cell = pcell("nmosHV" if kind == "n" else "pmosHV",
                          {"w": fmt(self.width), "l": fmt(l), "ng": str(self.fingers)})
        active = shapes_of(self.cell, "Activ")
        self.active = (min(b[0] for b in active), min(b[1] for b in active),
                       max(b[2] for b in active), max(b[3] for b in active))
        self.strips = shapes_of(self.cell, "Metal1")
        self.polys = shapes_of(self.cell, "GatPoly")
        self.nets = {"bottom": source, "top": drain, "gate": gate}
        if name in FLIPPED:
            self.nets.update(bottom=drain, top=source)
        self.size_x = self.active[2] - self.active[0]

    def draw(self, x, y_active):
        """Places the PCell with its active box at (x, y_active); returns pins."""
        dx, dy = x - self.active[0], y_active - self.active[1]
        top.insert(pya.CellInstArray(self.cell.cell_index(), pya.Trans(dbu(dx), dbu(dy))))
        wf = self.finger_w
        strips = [(a + dx, b + dy, c + dx, d + dy) for a, b, c, d in self.strips]
        polys = [(a + dx, b + dy, c + dx, d + dy) for a, b, c, d in self.polys]
        bottom, upper = strips[0::2], strips[1::2]
        y_bar_low = y_active - 0.8
        y_bar_high = y_active + wf + 0.35
        y_gate = y_active + wf + 0.95
        for strip in bottom:
            rect("Metal1", strip[0], y_bar_low, strip[2], y_active + 0.1)
        for strip in upper:
            rect("Metal1", strip[0], y_active + wf - 0.1, strip[2], y_bar_high + 0.3)
        low = (bottom[0][0] - BAR_REACH, y_bar_low, bottom[-1][2], y_bar_low + 0.3)
        high = (upper[0][0], y_bar_high, upper[-1][2] + BAR_REACH, y_bar_high + 0.3)
        rect("Metal1", *low)
        rect("Metal1", *high)
        for poly in polys:
            rect("GatPoly", poly[0], y_active + wf, poly[2], y_gate + 0.4)
        gate = (polys[0][0], y_gate, polys[-1][2], y_gate + 0.4)
        rect("GatPoly", *gate)
        rect("Metal1", *gate)
        via_array("Cont", gate[0], gate[1], gate[2], gate[3], 0.16, 0.2, 0.07)
        return [Pin(self.nets["bottom"], low, "down"), Pin(self.nets["top"], high, "up"),
                Pin(self.nets["gate"], gate, "up")]


class Pin:
    """A Metal1 bar that a Metal2 stub leaves, up or down, for a channel."""

    def __init__(self, net, box, direction):
        self.net, self.box, self.direction = net, box, direction


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

X0 = 0.0
ARRAY_X = X0 + CAP_LOAD + 10.0
TAP_H = 0.4
Y_ACTIVE = 1.55          # active bottom above the row's base
ROW_TOP = 0.95 + 0.4     # gate bar top above the active top


def row_start(units, anchor):
    """Row origin; an anchored row puts that device under the array's centre gap."""
    if anchor is None:
        return X0
    x, previous = 0.0, None
    for unit in units:
        if previous is not None and well_net(unit) != previous:
            x += WELL_GAP - FINGER_GAP
        if unit.name == anchor:
            break
        x += unit.size_x + FINGER_GAP
        previous = well_net(unit)
    centre = ARRAY_X + (len(ARRAY) // 2 - 1) * (CAP_UNIT + CAP_GAP) + CAP_UNIT + CAP_GAP / 2
    return max(X0, snap(centre - x))


def row_units(entries):
    units = []
    for entry in entries:
        if isinstance(entry, tuple):
            units.append(Unit(*entry))
        else:
            count = DEVICES[entry][5]
            units.extend(Unit(entry, index) for index in range(count))
    return units


def well_net(unit):
    return unit.bulk if unit.kind == "p" else "VSS"


def tap_strip(kind, x1, x2, y, net):
    """Substrate (ptap) or n-well (ntap) tie along a row."""
    rect("Activ", x1, y, x2, y + TAP_H)
    if kind == "n":
        rect("pSD", x1 - 0.03, y - 0.03, x2 + 0.03, y + TAP_H + 0.03)
    rect("Metal1", x1, y + 0.02, x2, y + TAP_H - 0.02)
    via_array("Cont", x1, y, x2, y + TAP_H, 0.16, 0.34, 0.1)
    return Pin(net, (x1, y + 0.02, x2, y + TAP_H - 0.02), "down")


def draw_row(units, y0, x_start):
    """Draws one row from its base; returns its pins and its top."""
    pins, x, groups = [], x_start, []
    y_active = y0 + Y_ACTIVE
    previous = None
    for unit in units:
        group = well_net(unit)
        if previous is not None and group != previous:
            x += WELL_GAP - FINGER_GAP
        if previous is None or group != previous:
            groups.append([group, x, x])
        pins += unit.draw(x, y_active)
        groups[-1][2] = x + unit.size_x
        x += unit.size_x + FINGER_GAP
        previous = group
    kind = units[0].kind
    assert all(unit.kind == kind for unit in units), "a row holds one kind of MOS"
    height = max(unit.finger_w for unit in units)
    for net, x1, x2 in groups:
        pins.append(tap_strip(kind, x1 - 0.6, x2 + 0.6, y0, net))
        if kind == "p":
            rect("NWell", x1 - 1.3, y0 - 0.7, x2 + 1.3, y_active + height + 0.7)
    rect("ThickGateOx", x_start - 1.5, y0 - 0.8, x + 0.5, y_active + height + ROW_TOP + 0.3)
    return pins, y_active + height + ROW_TOP, x


# -----------------------------------------------------------------------------
# Channels: one Metal3 track a net, Metal2 stubs, Metal4 trunks
# -----------------------------------------------------------------------------

class Channel:
    def __init__(self):
        self.pins = []      # bars of the rows below and above
        self.drops = []     # nets that come down from the capacitors
        self.nets = []

    def add(self, net):
        if net not in self.nets:
            self.nets.append(net)


m4_used = []            # (x, y1, y2, net) of every vertical Metal4 line

# A switching net beside S couples its edges into the charge on Ci, so S's
# Metal4 lines keep S_CLEAR from every line but those of static nets. TB
# carries charge that is integrated only in some cycles, so its lines keep
# the same clearance from S and T.
STATIC = {"S", "VREF", "VSS", "VDDA", "T", "CIO", "OUT", "IB"}
S_CLEAR = 6.0


def m4_free(x, y1, y2, net):
    def space(other):
        pair = {net, other}
        if "S" in pair and not pair <= STATIC or pair == {"TB", "T"}:
            return S_CLEAR
        return TRUNK_PITCH

    return all(abs(x - ux) >= space(unet) or y2 < uy1 - 0.6 or y1 > uy2 + 0.6 for ux, uy1, uy2, unet in m4_used)


def place_stubs(channel, bottom_y):
    """Picks each pin's stub x and draws the stubs. Nets reached mostly from
    below get the low tracks, so that stubs from the two sides seldom meet."""
    def side(net):
        above = sum(pin.net == net and pin.direction == "down" for pin in channel.pins) + channel.drops.count(net)
        below = sum(pin.net == net and pin.direction == "up" for pin in channel.pins)
        return above - below

    channel.nets.sort(key=side)
    # T keeps to the channel edge on its own side with VSS beside it, so that
    # it runs beside no bottom-plate net, which would add to Cr or Cc. TB
    # comes next, between VSS and a quiet net, so that it runs beside neither
    # S nor T.
    anchor = "T" if "T" in channel.nets else "TB" if "TB" in channel.nets else None
    if anchor:
        guard = None
        if "TB" in channel.nets:
            guard = next((net for net in ("VREF", "VDDA", "OUT", "CIO", "IB") if net in channel.nets), None)
        edge = [net for net in (guard, "TB", "VSS", "T") if net and net in channel.nets]
        rest = [net for net in channel.nets if net not in edge]
        channel.nets[:] = rest + edge if side(anchor) >= 0 else edge[::-1] + rest
    tracks = {net: bottom_y + CHANNEL_MARGIN + i * TRACK_PITCH for i, net in enumerate(channel.nets)}
    used, spans = [], {net: [] for net in channel.nets}
    # narrow bars choose first
    for pin in sorted(channel.pins, key=lambda pin: pin.box[2] - pin.box[0]):
        x1, y1, x2, y2 = pin.box
        y_pin = (y1 + y2) / 2
        y_track = tracks[pin.net]
        low, high = min(y_pin, y_track) - 0.5, max(y_pin, y_track) + 0.5
        lo, hi = x1 + STUB_W / 2 + 0.02, x2 - STUB_W / 2 - 0.02
        if hi < lo:
            lo = hi = (x1 + x2) / 2
        centre = snap((lo + hi) / 2)
        candidates = sorted({snap(lo + k * GRID * 4) for k in range(int((hi - lo) / (GRID * 4)) + 1)} | {centre},
                            key=lambda value: abs(value - centre))
        for x in candidates:
            if all(abs(x - ux) >= STUB_PITCH or high < uy1 or low > uy2 for ux, uy1, uy2 in used):
                break
        else:
            raise RuntimeError(f"no room for a stub of {pin.net} at {pin.box}")
        used.append((x, low, high))
        cut("Via1", x, y_pin)
        cut("Via2", x, y_track)
        rect("Metal2", x - STUB_W / 2, min(y_pin, y_track) - 0.155, x + STUB_W / 2, max(y_pin, y_track) + 0.155)
        spans[pin.net].append(x)
    return tracks, spans


# -----------------------------------------------------------------------------
# Capacitor arrays
# -----------------------------------------------------------------------------

def cmim(side, x, y):
    cell = pcell("cmim", {"w": fmt(side), "l": fmt(side)})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(dbu(x), dbu(y))))


def draw_unit_array(ax, ay):
    """The Cr, Cc, Ci array with its dummy ring; returns its exits (net, x, layer)."""
    pitch = CAP_UNIT + CAP_GAP
    s, half = CAP_UNIT, CAP_UNIT / 2
    rows = list(reversed(ARRAY))
    n = len(rows)

    def origin(r, c):
        return ax + c * pitch, ay + r * pitch

    for r in range(n):
        for c in range(n):
            cmim(s, *origin(r, c))

    def strap(layer, r1, c1, r2, c2, offset, width=3.0):
        """A strap between the plates of two neighbours, offset from the unit's centre."""
        x1, y1 = origin(r1, c1)
        x2, y2 = origin(r2, c2)
        if r1 == r2:
            y = y1 + half + offset
            rect(layer, min(x1, x2) + half, y - width / 2, max(x1, x2) + half, y + width / 2)
        else:
            x = x1 + half + offset
            rect(layer, x - width / 2, min(y1, y2) + half, x + width / 2, max(y1, y2) + half)

    kind = {(r, c): rows[r][c] for r in range(n) for c in range(n)}
    plate_nets = {"I": ("S", "CIO"), "r": ("T", "CRB"), "c": ("T", "CCB"), "a": ("T", "CAB"), "D": ("VSS", "VSS")}

    # plates of like neighbours joined, top plates left of centre, bottoms right
    for r in range(n):
        for c in range(n):
            for r2, c2 in ((r + 1, c), (r, c + 1)):
                if r2 >= n or c2 >= n:
                    continue
                pair = {kind[r, c], kind[r2, c2]}
                if pair == {"D"}:
                    strap("Metal5", r, c, r2, c2, 0.0)
                elif "D" not in pair:
                    here, there = plate_nets[kind[r, c]], plate_nets[kind[r2, c2]]
                    if here[0] == there[0]:
                        strap("TopMetal1", r, c, r2, c2, -3.0)
                    if here[1] == there[1]:
                        strap("Metal5", r, c, r2, c2, 3.0)

    # ring dummies: top plate tied to bottom plate on the outer side
    for r in range(n):
        for c in range(n):
            if kind[r, c] != "D":
                continue
            x, y = origin(r, c)
            if r == 0:
                px, py = x + half, y - 1.6
            elif r == n - 1:
                px, py = x + half, y + s + 1.6
            elif c == 0:
                px, py = x - 1.6, y + half
            else:
                px, py = x + s + 1.6, y + half
            rect("Metal5", min(px - 1.0, x + half - 1.0), min(py - 1.0, y + half - 1.0),
                 max(px + 1.0, x + half + 1.0), max(py + 1.0, y + half + 1.0))
            rect("TopMetal1", min(px - 1.0, x + half - 1.0), min(py - 1.0, y + half - 1.0),
                 max(px + 1.0, x + half + 1.0), max(py + 1.0, y + half + 1.0))
            via_array("TopVia1", px - 1.0, py - 1.0, px + 1.0, py + 1.0, 0.42, 0.42, 0.45)

    # exits below the ring, through the gaps between row-0 dummies; a bottom
    # net leaves on a Metal4 line under the gap, with a Via4 on each strap
    # that crosses the gap on that net
    exits = []
    y_exit = ay - 5.0
    for column, top_net, lines in ((1, "S", {"CIO": 1.6}), (3, "T", {"CRB": -1.6, "CCB": 1.6}),
                                   (5, "S", {"CIO": 1.6})):
        xg = ax + column * pitch + s + CAP_GAP / 2
        first = min(r for r in range(n) if plate_nets[kind[r, column]][0] == top_net == plate_nets[kind[r, column + 1]][0])
        y_strap = origin(first, column)[1] + half - 3.0
        rect("TopMetal1", xg - 1.0, y_exit, xg + 1.0, y_strap + 1.5)
        stack(xg, y_exit, 4, 6, 1.6)
        exits.append((top_net, xg, y_exit))
        for net, offset in lines.items():
            xb = xg + offset
            crossings = [origin(r, column)[1] + half + 3.0 for r in range(n)
                         if plate_nets[kind[r, column]][1] == net == plate_nets[kind[r, column + 1]][1]]
            for yv in crossings:
                via_array("Via4", xb - 0.35, yv - 1.3, xb + 0.35, yv + 1.3, 0.19, 0.22, 0.06)
            rect("Metal4", xb - 0.35, y_exit - 0.5, xb + 0.35, max(crossings) + 1.3)
            exits.append((net, xb, y_exit))

    # Calpha's two units have no neighbour of their own. Each gets a Metal5
    # tab into the centre gap and its own Metal4 line outside the CRB and CCB
    # lines, which keeps CAB no nearer to T than they are.
    xg = ax + 3 * pitch + s + CAP_GAP / 2
    for (r, c), unit in kind.items():
        if unit != "a":
            continue
        x, y = origin(r, c)
        side = -1 if c == 3 else 1
        xb = xg + side * 2.6
        yv = y + half + 3.0
        rect("Metal5", xg + 2.0 * side, yv - 1.5, x + s if side < 0 else x, yv + 1.5)
        via_array("Via4", xb - 0.35, yv - 1.3, xb + 0.35, yv + 1.3, 0.19, 0.22, 0.06)
        rect("Metal4", xb - 0.35, y_exit - 0.5, xb + 0.35, yv + 1.3)
        exits.append(("CAB", xb, y_exit))

    # ring to VSS
    x, y = origin(0, 0)
    stack(x + half, y - 1.6, 4, 5, 1.6)
    exits.append(("VSS", x + half, y - 1.6))
    return exits, ax + n * pitch, ay + n * pitch


def draw_half_step(x0, y0):
    """Ch, three units in a column, top plates on T."""
    pitch = CAP_UNIT + CAP_GAP
    half = CAP_UNIT / 2
    for r in range(3):
        cmim(CAP_UNIT, x0, y0 + r * pitch)
    rect("TopMetal1", x0 + half - 4.5, y0 + half, x0 + half - 1.5, y0 + 2 * pitch + half)
    rect("Metal5", x0 + half + 1.5, y0 + half, x0 + half + 4.5, y0 + 2 * pitch + half)
    y_exit = y0 - 5.0
    rect("TopMetal1", x0 + 2.0, y_exit, x0 + 4.0, y0 + 1.0)
    stack(x0 + 3.0, y_exit, 4, 6, 1.6)
    rect("Metal5", x0 + CAP_UNIT - 4.0, y_exit, x0 + CAP_UNIT - 2.0, y0 + 1.0)
    stack(x0 + CAP_UNIT - 3.0, y_exit, 4, 5, 1.6)
    return [("T", x0 + 3.0, y_exit), ("CHB", x0 + CAP_UNIT - 3.0, y_exit)], x0 + CAP_UNIT


def draw_trim(x0, y0, bottom):
    """63 trim units; bottom plates of a bit joined, every top plate on T."""
    rows = list(reversed(TRIM))
    s = CAP_TRIM
    places = {}
    for r, line in enumerate(rows):
        for c, digit in enumerate(line):
            if digit == ".":
                continue
            x, y = x0 + c * TRIM_PITCH, y0 + r * TRIM_PITCH
            cmim(s, x, y)
            places.setdefault(int(digit), []).append((r, c))
    n = len(rows[0])
    # top plates: a strap along each row and one up the last column
    column = n - 1
    for r in range(len(rows)):
        y = y0 + r * TRIM_PITCH + s / 2
        rect("TopMetal1", x0, y - 0.85, x0 + column * TRIM_PITCH + s, y + 0.85)
    xc = x0 + column * TRIM_PITCH + s / 2
    rect("TopMetal1", xc - 0.85, y0 - 5.0, xc + 0.85, y0 + (len(rows) - 1) * TRIM_PITCH + s / 2 + 0.85)
    exits = []
    y_exit = y0 - 5.0
    stack(xc, y_exit, 4, 6, 1.6)
    exits.append(("T", xc, y_exit))
    # bottom plates: one Metal5 sheet a bit, a Metal4 line down from it
    line_column = {5: 0, 2: 1, 3: 2, 4: 3, 1: 4, 0: 6}
    for bit, cells in places.items():
        rmin, rmax = min(r for r, _ in cells), max(r for r, _ in cells)
        cmin, cmax = min(c for _, c in cells), max(c for _, c in cells)
        rect("Metal5", x0 + cmin * TRIM_PITCH - 0.6, y0 + rmin * TRIM_PITCH - 0.6,
             x0 + cmax * TRIM_PITCH + s + 0.6, y0 + rmax * TRIM_PITCH + s + 0.6)
        xl = x0 + line_column[bit] * TRIM_PITCH + s / 2
        if bit == 1:
            xl = x0 + 4 * TRIM_PITCH + s + (TRIM_PITCH - s) / 2
        yv = y0 + rmin * TRIM_PITCH + s / 2
        via_array("Via4", xl - 0.35, yv - 0.6, xl + 0.35, yv + 0.6, 0.19, 0.22, 0.06)
        rect("Metal4", xl - 0.35, y_exit - 0.5, xl + 0.35, yv + 0.6)
        exits.append((f"{bottom}{bit}", xl, y_exit))
    assert column >= max(line_column.values()) + 1
    return exits, x0 + n * TRIM_PITCH


def draw_load(x0, y0):
    """XCL, top plate on OUT and bottom plate on VSS."""
    cmim(CAP_LOAD, x0, y0)
    y_exit = y0 - 5.0
    rect("TopMetal1", x0 + 2.0, y_exit, x0 + 4.0, y0 + 1.0)
    stack(x0 + 3.0, y_exit, 4, 6, 1.6)
    rect("Metal5", x0 + CAP_LOAD - 4.0, y_exit, x0 + CAP_LOAD - 2.0, y0 + 1.0)
    stack(x0 + CAP_LOAD - 3.0, y_exit, 4, 5, 1.6)
    return [("OUT", x0 + 3.0, y_exit), ("VSS", x0 + CAP_LOAD - 3.0, y_exit)], x0 + CAP_LOAD


# -----------------------------------------------------------------------------
# Assembly
# -----------------------------------------------------------------------------

def build():
    all_rows = [row_units(entries) for entries, _ in ROWS]
    for name in DEVICES:
        placed = {unit.index for units in all_rows for unit in units if unit.name == name}
        assert placed == set(range(DEVICES[name][5])), f"{name}: units {sorted(placed)} placed"

    # nets of each channel, known before any geometry
    channels = [Channel() for _ in range(len(all_rows) + 1)]
    for index, units in enumerate(all_rows):
        for unit in units:
            channels[index].add(unit.nets["bottom"])
            channels[index + 1].add(unit.nets["top"])
            channels[index + 1].add(unit.nets["gate"])
        for net in dict.fromkeys(well_net(unit) for unit in units):
            channels[index].add(net)
    array_nets = (["OUT", "VSS", "S", "CIO", "T", "CRB", "CCB", "CHB", "CAB"]
                  + [f"TB{bit}" for bit in range(6)] + [f"AB{bit}" for bit in range(6)])
    for net in array_nets:
        channels[-1].add(net)
        channels[-1].drops.append(net)
    for net in PORTS:
        if not any(net in channel.nets for channel in channels):
            channels[0].add(net)

    # rows and channels from the bottom up
    y = 0.0
    row_pins, tracks, spans, channel_y = [], [], [], []
    for index, channel in enumerate(channels):
        channel_y.append(y)
        y += 2 * CHANNEL_MARGIN + len(channel.nets) * TRACK_PITCH
        if index < len(all_rows):
            pins, y_top, _ = draw_row(all_rows[index], y, row_start(all_rows[index], ROWS[index][1]))
            row_pins.append(pins)
            y = y_top + 0.5
    y_top_channel = y

    for index, pins in enumerate(row_pins):
        for pin in pins:
            (channels[index] if pin.direction == "down" else channels[index + 1]).pins.append(pin)

    # capacitors above the last channel
    ay = y_top_channel + 9.0
    exits, x_end = draw_load(X0, ay)
    array_exits, x_end, _ = draw_unit_array(ARRAY_X, ay)
    exits += array_exits
    more, x_end = draw_half_step(x_end + 4.0, ay)
    exits += more
    more, x_end = draw_trim(x_end + 10.0, ay, "TB")
    exits += more
    more, x_end = draw_trim(x_end, ay, "AB")
    exits += more

    for index, channel in enumerate(channels):
        track, span = place_stubs(channel, channel_y[index])
        tracks.append(track)
        spans.append(span)

    # drops from the capacitors to the top channel
    for net, x, y_exit in exits:
        yt = tracks[-1][net]
        rect("Metal4", x - 0.2, yt - 0.2, x + 0.2, y_exit)
        via_array("Via3", x - 0.2, yt - 0.15, x + 0.2, yt + 0.15, 0.19, 0.22, 0.0)
        m4_used.append((x, yt, y_exit, net))
        spans[-1][net].append(x)

    # trunks for nets on several channels
    for net in dict.fromkeys(net for channel in channels for net in channel.nets):
        present = [i for i, channel in enumerate(channels) if net in channel.nets]
        if len(present) < 2:
            continue
        y1, y2 = tracks[present[0]][net], tracks[present[-1]][net]
        xs = [x for i in present for x in spans[i][net]]
        centre = snap(sum(xs) / len(xs))
        for step in range(2000):
            x = snap(centre + (step // 2 + 1) * TRUNK_PITCH * (1 if step % 2 else -1)) if step else centre
            if m4_free(x, y1, y2, net):
                break
        m4_used.append((x, y1, y2, net))
        rect("Metal4", x - TRUNK_W / 2, y1 - 0.2, x + TRUNK_W / 2, y2 + 0.2)
        for i in present:
            yt = tracks[i][net]
            via_array("Via3", x - 0.15, yt - 0.15, x + 0.15, yt + 0.15, 0.19, 0.22, 0.0)
            spans[i][net].append(x)

    # tracks, and a label on each port's first track
    labelled = set()
    for index, channel in enumerate(channels):
        for net in channel.nets:
            xs = spans[index][net] or [X0]
            yt = tracks[index][net]
            rect("Metal3", min(xs) - 0.4, yt - TRACK_W / 2, max(xs) + 0.4, yt + TRACK_W / 2)
            if net in PORTS and net not in labelled:
                label("Metal3", net, min(xs) - 0.2, yt)
                labelled.add(net)
    missing = set(PORTS) - labelled
    assert not missing, missing


if __name__ == "__main__":
    build()
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/integrator.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
