# DDCC layout

import pya

# Device units from circuits/ddcc.sp: kind, width and length of one unit in um,
# number of units, then drain, gate and source. Every finger or m copy is one
# unit, so a resize is a change of this table and of the rows that hold it. A
# resistor lies on its side and takes its two ends in place of drain and gate.
HALF = {
    # input pair, 10 um fingers
    "m1": ("pmos", 10, 10, 8, "n1 gatea vsrc"),
    "m2": ("pmos", 10, 10, 8, "gatea gatea vsrc"),
    "m3": ("pmos", 10, 10, 8, "n2 gateb vsrc"),
    "m4": ("pmos", 10, 10, 8, "gateb gateb vsrc"),

    # bulk resistors, y1 and vcm scaled by the weight 0.97
    "rl1": ("pmos", 0.485, 30, 1, "y1 rlg bulka"),
    "rd1": ("pmos", 0.775, 30, 1, "y1 y1 bulka"),  # 0.776 in the schematic, on the 5 nm grid
    "rl3": ("pmos", 0.515, 30, 1, "vcm rlg bulka"),
    "rd3": ("pmos", 0.825, 30, 1, "vcm vcm bulka"),  # 0.824 in the schematic
    "rl2": ("pmos", 0.5, 30, 1, "y2 rlg bulkb"),
    "rd2": ("pmos", 0.8, 30, 1, "y2 y2 bulkb"),
    "rlf": ("pmos", 0.5, 30, 1, "fb rlg bulkb"),
    "rdf": ("pmos", 0.8, 30, 1, "fb fb bulkb"),

    # bulk preset switches
    "sw1": ("nmos", 1, 0.5, 1, "y1 preset bulka"),
    "sw3": ("nmos", 1, 0.5, 1, "vcm preset bulka"),
    "sw2": ("nmos", 1, 0.5, 1, "y2 preset bulkb"),
    "swf": ("nmos", 1, 0.5, 1, "fb preset bulkb"),

    # integrator reset
    "zru": ("rhigh", 0.5, 150, 1, "zup vdd"),
    "zun": ("nmos", 5, 0.5, 1, "zup preset z"),
    "zdp": ("pmos", 10, 0.5, 8, "zdn preset_n z"),
    "zrd": ("rhigh", 0.5, 150, 1, "zdn vss"),

    # Miller nulling resistor
    "rz": ("rhigh", 0.5, 150, 1, "gain miller"),

    # input sinks, stacks of two
    "m5": ("nmos", 1.2, 80, 9, "gatea nb sinka"),
    "m5s": ("nmos", 1.2, 80, 9, "sinka nb vss"),
    "m6": ("nmos", 1.2, 80, 9, "gateb nb sinkb"),
    "m6s": ("nmos", 1.2, 80, 9, "sinkb nb vss"),

    # loads and mirrors
    "m9": ("nmos", 2, 32, 4, "n1 n1 vss"),
    "m10": ("nmos", 2, 32, 4, "n2 n2 vss"),
    "m7": ("nmos", 2, 32, 2, "n1 n2 vss"),
    "m8": ("nmos", 2, 32, 2, "n2 n1 vss"),
    "m12": ("nmos", 2, 32, 2, "m12d n1 vss"),
    "m14": ("nmos", 2, 32, 2, "m14d n2 vss"),
    "m12c": ("nmos", 8, 1, 1, "mirror vbnc m12d"),
    "m14c": ("nmos", 8, 1, 1, "gain vbnc m14d"),
    "m11": ("pmos", 4, 16, 2, "m11d mirror vdd"),
    "m11c": ("pmos", 4, 1, 1, "mirror vbpc m11d"),
    "m13": ("pmos", 4, 16, 2, "m13d mirror vdd"),
    "m13c": ("pmos", 4, 1, 1, "gain vbpc m13d"),

    # class-AB coupling
    "mq": ("nmos", 1, 2, 1, "quasi nb nb"),
    "mqs": ("nmos", 0.3, 2, 1, "quasi preset nb"),

    # x stage and its z copy
    "mp": ("pmos", 4, 16, 6, "xsp gain vddx"),
    "mpc": ("pmos", 8, 4, 2, "x vbpc xsp"),
    "mnc": ("nmos", 16, 2, 1, "x vbnc xsn"),
    "mn": ("nmos", 1.2, 80, 7, "xsn quasi vss"),
    "mpz": ("pmos", 4, 16, 6, "zsp gain vddx"),
    "mpzc": ("pmos", 8, 4, 2, "z vbpc zsp"),
    "mnzc": ("nmos", 16, 2, 1, "z vbnc zsn"),
    "mnz": ("nmos", 1.2, 80, 7, "zsn quasi vss"),

    # common-mode correction into z
    "mcp": ("pmos", 4, 64, 1, "czp vbcp vdd"),
    "mcpc": ("pmos", 4, 1, 1, "z vbpc czp"),
    "mcz": ("nmos", 1.2, 80, 1, "czn vcmfb vss"),
    "mczc": ("nmos", 8, 1, 1, "z vbnc czn"),

    # zero cancel, driven from the other half's x (xo)
    "kb": ("nmosHV", 0.3, 1, 1, "kgate preset vss"),
    "kd": ("pmos", 0.3, 40, 1, "vss vss kgate"),
    "kf": ("pmos", 1, 1, 1, "vss kgate kfollow"),
    "ks": ("pmos", 1, 16, 3, "kfollow vbcp vdd"),
}

# Capacitors of a half: width and length in um, top plate, bottom plate
HALF_CAPS = {
    "cb1": (73.5, 71.295, "y1", "bulka"),
    "cb3": (73.5, 75.705, "vcm", "bulka"),
    "cb2": (73.5, 73.5, "y2", "bulkb"),
    "cbf": (73.5, 73.5, "fb", "bulkb"),
    "cc": (56, 56, "miller", "x"),
    "cq": (26, 26, "gain", "quasi"),
    "kc": (73.5, 53.655, "z", "kfollow"),
    "ky": (73.5, 32.71, "kfollow", "y2"),
    "kg": (52, 26, "xo", "kgate"),
}

# Bias, bulk resistor gate, preset inverter and CMFB amplifier, shared by the halves
SHARED = {
    "mb": ("nmos", 1.2, 80, 4, "ibias ibias vss"),
    "mbp": ("nmos", 1.2, 80, 1, "vbcp ibias vss"),
    "mbpd": ("pmos", 4, 64, 1, "vbcp vbcp vdd"),
    "mbn": ("pmos", 4, 64, 1, "vbnc vbcp vdd"),
    "mbnd": ("nmos", 0.3, 30, 1, "vbnc vbnc vss"),
    "mbc": ("nmos", 1.2, 80, 1, "vbpc ibias vss"),
    "mbcd": ("pmos", 0.3, 30, 1, "vbpc vbpc vdd"),
    "presetp": ("pmos", 0.3, 0.13, 1, "preset_n preset vdd"),
    "presetn": ("nmos", 0.3, 0.13, 1, "preset_n preset vss"),
    "mip": ("pmos", 0.5, 2, 1, "rlg preset vcm"),
    "min": ("nmos", 0.3, 20, 1, "rlg preset stack"),
    "min2": ("nmos", 0.3, 20, 1, "stack preset vss"),
    "mca": ("nmos", 8, 16, 1, "cmfba cms tail"),
    "mcb": ("nmos", 8, 16, 1, "cmfbb vcm tail"),
    "mct": ("nmos", 1.2, 80, 2, "tail ibias vss"),
    "mpa": ("pmos", 4, 16, 1, "cmfba cmfba vdd"),
    "mpb": ("pmos", 4, 16, 1, "cmfbb cmfbb vdd"),
    "mpm": ("pmos", 4, 16, 1, "vcmfb cmfba vdd"),
    "mnd": ("nmos", 1.2, 80, 1, "vcmfb vcmfb vss"),
}

# Rows of a half from the bottom up, items from the axis outwards. A row holds
# segments of one well net each (None for the substrate), and rows in one band
# start their segments at the same x. T is a tap, d.NAME a dummy gate shaped like NAME's.
HALF_ROWS = [
    # x and z sinks
    [("outputs1", [(None, "T mn T mnz T mn T")])],
    [("outputs2", [(None, "T mnz T mn T mnz T")])],
    [("outputs3", [(None, "T mn T mnz T mn T")])],
    [("outputs4", [(None, "T mnz T mn T mnz T")])],
    [("outputs5", [(None, "T mn T mnz T mcz T")])],

    # input sinks
    [("sinks1", [(None, "T m5 T m6 T m5 T")])],
    [("sinks2", [(None, "T m6 T m5 T m6 T")])],
    [("sinks3", [(None, "T m5 T m6 T m5 T")])],
    [("sinks4", [(None, "T m6 T m5 T m6 T")])],
    [("sinks5", [(None, "T m5 T m6 T m5 T")])],
    [("sinks6", [(None, "T m6 T m5 T m6 T")])],
    [("sinks7", [(None, "T m5s T m6s T m5s T")])],
    [("sinks8", [(None, "T m6s T m5s T m6s T")])],
    [("sinks9", [(None, "T m5s T m6s T m5s T")])],
    [("sinks10", [(None, "T m6s T m5s T m6s T")])],
    [("sinks11", [(None, "T m5s T m6s T m5s T")])],
    [("sinks12", [(None, "T m6s T m5s T m6s T")])],

    # integrator reset and bulk preset
    [("reset_up", [(None, "T zru T zun T sw1 T sw3 T sw2 T swf T")])],
    [("reset_down", [(None, "T zrd T"), ("z", "T zdp zdp T zdp zdp T zdp zdp T zdp zdp T")])],

    # Miller nulling resistor
    [("miller", [(None, "T rz T")])],

    # cascodes, mirrors and the output PMOS
    [("cascodes", [(None, "T m12c T m14c T mnc T mnzc T mczc T mq T mqs T")])],
    [("mirrors", [("vdd", "T m11 m13 T m13 m11 T m11c m13c T mcpc mcp T ks ks T ks T")])],
    [("outputs6", [("vddx", "T mp mpz T mpz mp T mp mpz T mpc mpzc T")]),
     ("outputs7", [("vddx", "T mpz mp T mp mpz T mpz mp T mpzc mpc T")])],

    # loads, under the input wells
    [("loads1", [(None, "T m12 T m9 T m10 T m7 T m8 T m10 T m9 T m14 T")])],
    [("loads2", [(None, "T m14 T m9 T m10 T m8 T m7 T m10 T m9 T m12 T")])],

    # input wells
    [("resistors_a", [("bulka", "T rl1 T rd1 T rd3 T rl3 T")]),
     ("inputs_a", [("bulka", "T d.m1 m1 T m4 m4 T m1 m1 T m4 m4 T m1 m1 T m4 m4 T m1 m1 T m4 m4 T m1 d.m1 T")])],
    [("resistors_b", [("bulkb", "T rl2 T rd2 T rdf T rlf T")]),
     ("inputs_b", [("bulkb", "T d.m3 m3 T m2 m2 T m3 m3 T m2 m2 T m3 m3 T m2 m2 T m3 m3 T m2 m2 T m3 d.m3 T")])],

    # zero cancel follower
    [("cancel", [(None, "T kb T"), ("kgate", "T kd T"), ("kfollow", "T kf T")])],
]

# Capacitor rows of a half from the bottom up; a group between bars shares its bottom plate
HALF_CAP_ROWS = ["cb1 cb3 | cc", "cb2 cbf | cq", "kc kc | ky | kg"]

SHARED_ROWS = [
    [("bias1", [(None, "T mb T mb T mbp T mbc T")])],
    [("bias2", [(None, "T mb T mb T mct T mct T mnd T")])],
    [("cmfb", [(None, "T min T min2 T mca T mcb T mbnd T presetn T")])],
    [("references", [("vdd", "T mbpd T mbn T mbcd T mip T mpa T mpm T mpb T presetp T")])],
]

# Vertical wires of a half on Metal3, from the axis outwards. A net that reaches
# more than one channel needs a lane here, and quiet nets separate the high-impedance ones.
HALF_LANES = """vss n1 vdd n2 vsrc gatea vcm gateb ibias sinka vbnc sinkb vbpc mirror
    vbcp gain vddx miller quasi rlg x preset z vcmfb m12d m14d m11d m13d xsp zsp xsn czp czn
    y1 bulka zsn y2 bulkb fb preset_n kfollow xo kgate"""
SHARED_LANES = "cmfba cmfbb tail stack cms"

# Supplies and bias lines, which separate the high-impedance tracks of a channel
QUIET_NETS = {"vss", "vdd", "vddx", "vsrc", "vcm", "nb", "ibias", "vbnc", "vbpc", "vbcp", "rlg", "preset",
              "preset_n", "vcmfb"}

# Nets that the halves share; every other net of a half takes its suffix, and xo the other half's
SHARED_NETS = {"vss", "vdd", "vsrc", "vcm", "ibias", "rlg", "preset", "preset_n", "vbnc", "vbpc", "vbcp",
               "vcmfb", "cms"}
HALF_NET_NAMES = {"nb": "ibias"}
OTHER_HALF_NETS = {"xo": "x"}
OTHER_SUFFIX = {"p": "n", "n": "p"}
PORTS = "vdd vsrc vss ibias vcm cms preset y1p y1n y2p y2n fbp fbn xp xn zp zn vddxp vddxn".split()

# Layers from the kit's layer table
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal3.text": (30, 25),
}

# Wires, in um
WIRE = 0.3
VIA = 0.19
TOP_VIA = 0.42
TRACK_PITCH = 1.0
LANE_PITCH = 1.2
ITEM_GAP = 0.45
WELL_GAP = 5.0
WELL_MARGIN = 1.0
SPINE_START = 3.0
CLEARANCE = 1.0
ROW_GAP = 2.0
CAP_GAP = 2.0
STRIP = 2.0
STRIP_GAP = 0.45
STRIP_LENGTH = 40
RESISTOR_BENDS = 9

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ddcc")


def rect(name, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(name, y, x0, x1):
    rect(name, min(x0, x1) - WIRE / 2, y - WIRE / 2, max(x0, x1) + WIRE / 2, y + WIRE / 2)


def vwire(name, x, y0, y1):
    rect(name, x - WIRE / 2, min(y0, y1) - WIRE / 2, x + WIRE / 2, max(y0, y1) + WIRE / 2)


# Draw a via with pads on the metals below and above
def via(lower, cut, upper, x, y):
    square(lower, x, y, WIRE)
    square(cut, x, y, VIA)
    square(upper, x, y, WIRE)


# Place the kit's PCells one variant at a time
variants = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        cell = layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            raise RuntimeError("SG13_dev has no PCell " + kind)
        variants[key] = cell
    return variants[key]


def shapes(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]


class Side:
    """A half (sign 1 on the right, -1 mirrored on the left) or the shared block."""

    def __init__(self, sign, suffix, lanes):
        self.sign, self.suffix, self.lanes = sign, suffix, lanes

    def x(self, value):
        return self.sign * value

    def net(self, name):
        name = HALF_NET_NAMES.get(name, name)
        if name in OTHER_HALF_NETS:
            return OTHER_HALF_NETS[name] + OTHER_SUFFIX[self.suffix]
        return name if self.suffix is None or name in SHARED_NETS else name + self.suffix

    def place(self, cell, x, y):
        mirror = pya.DTrans.M90 if self.sign < 0 else pya.DTrans.R0
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(mirror, self.x(x), y)))


class Pin:
    """A terminal to wire: net, x along the row, and the y where its stub starts."""

    def __init__(self, net, x, y, up=False):
        self.net, self.x, self.y, self.up = net, x, y, up


# Lay a bent resistor on its side with both ends towards the axis, the lower
# end at its bottom left and the upper one at its top left
def lying_resistor(w, l):
    key = ("lying", w, l)
    if key not in variants:
        body = pcell("rhigh", w="%gu" % w, l="%gu" % l, b=str(RESISTOR_BENDS))
        box = body.dbbox()
        cell = layout.create_cell("rhigh_lying")
        cell.insert(pya.DCellInstArray(body.cell_index(), pya.DTrans(pya.DTrans.R270, pya.DVector(-box.bottom, box.right))))
        variants[key] = cell
    return variants[key]


def unit_cell(devices, token, well):
    """The PCell variant of a token, its height and its nets (drain, gate, source)."""
    name = token[2:] if token.startswith("d.") else token
    kind, w, l, count, nets = devices[name]
    if kind == "rhigh":
        cell = lying_resistor(w, l)
        lower, upper = nets.split()
        return cell, cell.dbbox().height(), [lower, upper, lower]
    cell = pcell(kind, w="%gu" % w, l="%gu" % l, ng="1")
    if token.startswith("d."):
        return cell, w, [None, well, None]
    return cell, w, nets.split()


def has_strip(devices, token):
    name = token[2:] if token.startswith("d.") else token
    return name in devices and devices[name][0] != "rhigh" and devices[name][2] >= STRIP_LENGTH


def draw_resistor(side, cell, nets, x, y):
    dx = x - cell.dbbox().left
    side.place(cell, dx, y)
    ends = sorted(shapes(cell, "Metal1"), key=lambda box: box.bottom)
    lower, upper = ends[0].center(), ends[-1].center()
    return [Pin(nets[0], dx + lower.x, y + lower.y), Pin(nets[1], dx + upper.x, y + upper.y, up=True)]


def draw_mos(side, cell, w, nets, x, y, well, strip):
    """Place one unit, source towards the axis, and draw its gate contact. Returns its pins."""
    drain, gate, source = nets
    dx = x - cell.dbbox().left
    side.place(cell, dx, y)
    strips = sorted(shapes(cell, "Metal1"), key=lambda box: box.left)

    # Tie a long unit along its whole length from below, because taps at its
    # ends leave its middle beyond the 20 um reach of LU.a and LU.b
    if strip:
        left, right = dx + strips[0].right + STRIP_GAP, dx + strips[-1].left - STRIP_GAP
        if well:
            tap = pcell("ntap1", w="%gu" % snap(right - left), l="1u")
            side.place(tap, left, y - 1.6)
        else:
            tap = pcell("ptap1", w="%gu" % snap(right - left), l="0.36u")
            side.place(tap, left, y - 0.74)
    poly = shapes(cell, "GatPoly")[0]
    source_x, drain_x = dx + strips[0].center().x, dx + strips[-1].center().x
    gate_x, high = dx + poly.center().x, y + w

    # Contact the gate above the channel. Start the pad of a gate shorter than
    # the pad clear of the active, because over it the pad widens the gate.
    if poly.width() < 0.3:
        contact = high + 0.35
        rect("GatPoly", side.x(gate_x - 0.15), high + 0.1, side.x(gate_x + 0.15), contact + 0.15)
    else:
        contact = high + 0.22
        rect("GatPoly", side.x(gate_x - 0.15), high - 0.01, side.x(gate_x + 0.15), contact + 0.15)
    square("Cont", side.x(gate_x), contact, 0.16)
    rect("Metal1", side.x(gate_x - 0.15), contact - 0.13, side.x(gate_x + 0.15), contact + 0.13)
    pins = [Pin(source, source_x, y), Pin(drain, drain_x, y)]

    # join a diode's gate to its drain, else take it up to the gate channel
    if gate == drain:
        rect("Metal1", side.x(min(gate_x, drain_x) - 0.08), contact - 0.13, side.x(max(gate_x, drain_x) + 0.08), contact + 0.13)
        rect("Metal1", side.x(drain_x - 0.08), high - 0.01, side.x(drain_x + 0.08), contact)
    else:
        pins.append(Pin(gate, gate_x, contact, up=True))
    return pins


# A dummy is the gate alone, over field oxide and tied to its own well. A dummy
# transistor with its terminals shorted, the only kind that LVS drops, stops
# ngspice's operating point of the extracted DDCC at the slow corner.
def draw_dummy(side, cell, w, well, x, y):
    dx = x - cell.dbbox().left
    poly = shapes(cell, "GatPoly")[0]
    gate_x, high = dx + poly.center().x, y + w
    rect("GatPoly", side.x(dx + poly.left), y + poly.bottom, side.x(dx + poly.right), y + poly.top)
    contact = high + 0.22
    rect("GatPoly", side.x(gate_x - 0.15), high - 0.01, side.x(gate_x + 0.15), contact + 0.15)
    square("Cont", side.x(gate_x), contact, 0.16)
    rect("Metal1", side.x(gate_x - 0.15), contact - 0.13, side.x(gate_x + 0.15), contact + 0.13)
    return [Pin(well, gate_x, contact, up=True)]


def draw_tap(side, well, x, y):
    cell = pcell("ntap1" if well else "ptap1", w="1u", l="1u")
    dx = x - cell.dbbox().left
    side.place(cell, dx, y)
    return [Pin(well or "vss", dx + 0.5, y)]


def snap(value):
    return round(value / 0.005) * 0.005


def item_cell(devices, token, well):
    if token == "T":
        return pcell("ntap1" if well else "ptap1", w="1u", l="1u"), 1.0, [well or "vss"] * 3
    return unit_cell(devices, token, well)


def row_strip(devices, segments):
    """Room below a row for the tap strips of its long units."""
    long_units = any(has_strip(devices, token) for well, items in segments for token in items.split())
    return STRIP if long_units else 0.0


def segment_extent(devices, well, items):
    """Width and height of a segment, and its source-drain and gate nets."""
    width, height, nets, gates = -ITEM_GAP, 0.0, [], []
    for token in items.split():
        cell, w, found = item_cell(devices, token, well)
        width += cell.dbbox().width() + ITEM_GAP
        height = max(height, w)
        nets += [net for net in (found[2], found[0]) if net and net not in nets]
        if token != "T" and found[1] not in (found[0], found[2]) + tuple(gates):
            gates.append(found[1])
    return width, height, nets, gates


def band_starts(devices, band):
    """Start of each segment from the row's start, the same in every row of a band."""
    widths = {}
    for name, segments in band:
        for index, (well, items) in enumerate(segments):
            widths[index] = max(widths.get(index, 0.0), segment_extent(devices, well, items)[0])
    starts, x = [], 0.0
    for index in sorted(widths):
        starts.append(x)
        x += widths[index] + WELL_GAP
    return starts, x - WELL_GAP


def draw_row(side, devices, segments, starts, y, used):
    """Place a row; return its pins and the boxes of its wells."""
    pins, wells = [], []
    for (well, items), x in zip(segments, starts):
        first = x
        for token in items.split():
            cell, w, nets = item_cell(devices, token, well)
            if token == "T":
                pins += draw_tap(side, well, x, y)
            elif token.startswith("d."):
                pins += draw_dummy(side, cell, w, well, x, y)
            elif devices[token][0] == "rhigh":
                used[token] = used.get(token, 0) + 1
                pins += draw_resistor(side, cell, nets, x, y)
            else:
                used[token] = used.get(token, 0) + 1
                pins += draw_mos(side, cell, w, nets, x, y, well, has_strip(devices, token))
            x += cell.dbbox().width() + ITEM_GAP
        if well:
            wells.append((well, first, x - ITEM_GAP))
    return pins, wells


# Lane crossings, (net, lane x) -> track ys, and the tracks drawn, net -> (layer, x, y)
lane_points = {}
track_points = {}


def track_order(nets):
    """Order a channel's tracks, quiet and high-impedance ones alternating, and give each
    its offset from the channel's edge."""
    quiet = [net for net in nets if net in QUIET_NETS]
    other = [net for net in nets if net not in QUIET_NETS]
    order = []
    while quiet or other:
        order += other[:1] + quiet[:1]
        other, quiet = other[1:], quiet[1:]

    # leave an empty track between two high-impedance ones
    offsets, offset = [], CLEARANCE
    for index, net in enumerate(order):
        if index:
            both = net not in QUIET_NETS and order[index - 1] not in QUIET_NETS
            offset += 2 * TRACK_PITCH if both else TRACK_PITCH
        offsets.append((net, offset))
    return offsets


def draw_channel(side, pins, base, direction, stub="Metal1", stub_cut="Via1", track="Metal2", lane_cut="Via2"):
    """Run one horizontal track per net beside a row, with a stub from every pin and a via
    to the net's lanes. Returns the y of the far edge."""
    nets = []
    for pin in pins:
        if pin.net not in nets:
            nets.append(pin.net)
    far = base
    for net, offset in track_order(nets):
        y = base + direction * offset
        far = y + direction * WIRE / 2
        name = side.net(net)
        ends = [side.x(pin.x) for pin in pins if pin.net == net]
        for lane in side.lanes(name):
            ends.append(lane)
            lower, upper = ("Metal2", "Metal3") if track == "Metal2" else ("Metal3", "Metal4")
            via(lower, lane_cut, upper, lane, y)
            lane_points.setdefault((name, lane), []).append(y)
        hwire(track, y, min(ends), max(ends))
        track_points.setdefault(name, []).append((track, min(ends), y))
        for pin in pins:
            if pin.net == net:
                vwire(stub, side.x(pin.x), pin.y, y)
                square(stub_cut, side.x(pin.x), y, VIA)
    return far


well_boxes = {}


def draw_rows(side, devices, bands, start_of, y):
    """Stack bands of rows with their channels from y upwards and return the top."""
    used = {}
    for band in bands:
        starts, width = band_starts(devices, band)
        for name, segments in band:
            extents = [segment_extent(devices, well, items) for well, items in segments]
            height = max(extent[1] for extent in extents)
            nets, gates = [], []
            for extent in extents:
                nets += [net for net in extent[2] if net not in nets]
                gates += [net for net in extent[3] if net not in gates]
            strip = row_strip(devices, segments)
            y = snap(y + 0.4 + strip + track_order(nets)[-1][1] + WIRE / 2)
            x0 = start_of(width)
            pins, boxes = draw_row(side, devices, segments, [x0 + start for start in starts], y, used)
            draw_channel(side, [pin for pin in pins if not pin.up], y - 0.4 - strip, -1)
            for well, left, right in boxes:
                well_boxes.setdefault((side.sign, side.suffix, well), []).append(
                    pya.DBox(side.x(left), y - 0.31 - strip, side.x(right), y + height + 0.31))
            if gates:
                y = draw_channel(side, [pin for pin in pins if pin.up], snap(y + height + 0.4), 1)
            else:
                y += height + 0.6
            y = snap(y + ROW_GAP)
    for name, (kind, w, l, count, nets) in devices.items():
        if used.get(name, 0) != count:
            raise ValueError("%s has %d units, the rows place %d" % (name, count, used.get(name, 0)))
    return y


# Widen every well by a micrometre, so that the kit's generated buried layer
# covers the well taps' own nBuLay and leaves no narrow notch (NBL.a)
def draw_wells():
    for (sign, suffix, well), boxes in well_boxes.items():
        bound = pya.DBox()
        for box in boxes:
            bound += box
        bound = bound.enlarged(WELL_MARGIN, WELL_MARGIN)
        rect("NWell", bound.left, bound.bottom, bound.right, bound.top)


def draw_caps(side, row, y):
    """Place a capacitor row of a half with its channel of Metal4 tracks below it,
    and return the top."""
    groups = [group.split() for group in row.split("|")]
    nets = []
    for name in row.replace("|", " ").split():
        nets += [net for net in HALF_CAPS[name][3:1:-1] if net not in nets]
    base = snap(y + track_order(nets)[-1][1] + WIRE / 2 + 2.6)
    x = device_start
    pins, height = [], 0.0
    for group in groups:
        first = x
        for name in group:
            w, l, top_net, bottom_net = HALF_CAPS[name]
            cell = pcell("cmim", w="%gu" % w, l="%gu" % l)
            dx = x - cell.dbbox().left
            side.place(cell, dx, base)

            # bottom plate stub near the axis side, top plate tab at the middle
            pins.append(Pin(bottom_net, dx + 2.0, base - 0.6))
            middle = dx + w / 2
            rect("TopMetal1", side.x(middle - 0.82), base + 1.0, side.x(middle + 0.82), base - 2.7)
            square("TopVia1", side.x(middle), base - 2.0, TOP_VIA)
            square("Metal5", side.x(middle), base - 2.0, TOP_VIA + 0.3)
            pins.append(Pin(top_net, middle, base - 2.0))
            x = dx + cell.dbbox().right + CAP_GAP
            height = max(height, l)

        # join the bottom plates of a group
        rect("Metal5", side.x(first), base - 0.6, side.x(x - CAP_GAP), base + 1.0)
        x += CAP_GAP
    draw_channel(side, pins, base - 2.6, -1, "Metal5", "Via4", "Metal4", "Via3")
    return base + height + 0.6


def draw_labels():
    for port in PORTS:
        points = sorted((x, min(ys)) for (net, x), ys in lane_points.items() if net == port)
        if not points:
            raise ValueError("port %s has no lane to label" % port)
        x, y = points[0]
        top.shapes(layout.layer(*LAYERS["Metal3.text"])).insert(pya.DText(port, x, y))


def draw_lanes():
    for (net, x), ys in lane_points.items():
        vwire("Metal3", x, min(ys) - 0.2, max(ys) + 0.2)


# lanes: half lanes from the axis out, shared-only lanes about the axis
half_lanes = HALF_LANES.split()
shared_lanes = SHARED_LANES.split()
lane_x = {net: SPINE_START + index * LANE_PITCH for index, net in enumerate(half_lanes)}
device_start = SPINE_START + len(half_lanes) * LANE_PITCH + 2.0
shared_x = {net: (index - (len(shared_lanes) - 1) / 2) * LANE_PITCH for index, net in enumerate(shared_lanes)}


def half_lanes_of(sign, suffix):
    def lanes(net):
        for local, x in lane_x.items():
            if Side(sign, suffix, None).net(local) == net:
                return [sign * x]
        return []
    return lanes


def shared_lanes_of(net):
    if net in shared_x:
        return [shared_x[net]]
    return [sign * lane_x[net] for sign in (-1, 1) if net in lane_x]


shared = Side(1, None, shared_lanes_of)
left = Side(-1, "p", half_lanes_of(-1, "p"))
right = Side(1, "n", half_lanes_of(1, "n"))

# shared block at the bottom, centred on the axis
print("ddcc: placing the shared block")
y = draw_rows(shared, SHARED, SHARED_ROWS, lambda width: -width / 2, 0.0)

# Bridge the two lanes of a shared net that no shared row reaches, and the
# lanes of each x that the other half's zero cancel takes
bridges = [(net, shared_lanes_of(net)) for net in sorted(SHARED_NETS) if net in lane_x and net not in track_points]
for net in sorted(set(OTHER_HALF_NETS.values())):
    bridges += [(net + suffix, left.lanes(net + suffix) + right.lanes(net + suffix)) for suffix in "pn"]
for index, (net, lanes) in enumerate(bridges):
    bridge = y + CLEARANCE + index * TRACK_PITCH
    for lane in lanes:
        via("Metal2", "Via2", "Metal3", lane, bridge)
        lane_points.setdefault((net, lane), []).append(bridge)
    hwire("Metal2", bridge, min(lanes), max(lanes))
y = snap(y + CLEARANCE + len(bridges) * TRACK_PITCH)

# halves above it, mirrored about the axis
for side in (left, right):
    print("ddcc: placing half " + side.suffix)
    top_y = draw_rows(side, HALF, HALF_ROWS, lambda width: device_start, y)
    for row in HALF_CAP_ROWS:
        top_y = draw_caps(side, row, top_y + ROW_GAP)

# Every net that runs in more than one channel must reach a lane
for net, tracks in sorted(track_points.items()):
    if len(tracks) > 1 and not any(name == net for name, x in lane_points):
        raise ValueError("%s runs in %d channels and has no lane" % (net, len(tracks)))

print("ddcc: drawing wells, lanes and labels")
draw_wells()
draw_lanes()
draw_labels()

layout.write(output)
print("wrote %s, %.1f x %.1f um" % (output, top.dbbox().width(), top.dbbox().height()))
