# ---------------------------------------------------------------------------
# opamp_core.py    layout of the opamp core with its common-mode loops
# ---------------------------------------------------------------------------
import os
import sys
from dataclasses import dataclass, field

import gdstk

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path.append(KLAYOUT + "/python")
sys.path.append(KLAYOUT + "/python/pycell4klayout-api/source/python")

# ---------------------------------------------------------------------------
# Device table (schematic cells/opamp_core.spice)
# ---------------------------------------------------------------------------
# name        type  drain   gate    source  bulk        w       l     ng
DEVICES = {
    "opamp_inv": [
        ("xmp",   "p", "y       a       vdd     vdd",   1.0,   0.13,  1),
        ("xmn",   "n", "y       a       vss     vss",   0.5,   0.13,  1),
    ],
    "opamp_nand": [
        ("xmpa",  "p", "y       a       vdd     vdd",   1.0,   0.13,  1),
        ("xmpb",  "p", "y       b       vdd     vdd",   1.0,   0.13,  1),
        ("xmna",  "n", "y       a       x       vss",   1.0,   0.13,  1),
        ("xmnb",  "n", "x       b       vss     vss",   1.0,   0.13,  1),
    ],
    "opamp_nor": [
        ("xmpa",  "p", "x       a       vdd     vdd",   2.0,   0.13,  1),
        ("xmpb",  "p", "y       b       x       vdd",   2.0,   0.13,  1),
        ("xmna",  "n", "y       a       vss     vss",   0.5,   0.13,  1),
        ("xmnb",  "n", "y       b       vss     vss",   0.5,   0.13,  1),
    ],
    "opamp_tail_switch": [
        ("xmpass","n", "gate    ctl     pbias   vss",   1.0,   1.0,   1),
        ("xmpull","p", "gate    ctl     vdd     vdd",   0.5,   0.13,  1),
    ],
    "opamp_load_switch": [
        ("xmpass","n", "gate    ctl     cmfb    vss",   5.6,   1.0,   1),
        ("xmpull","n", "gate    ctlb    vss     vss",   0.5,   0.13,  1),
    ],
    "opamp_gm1": [
        ("xmat",  "p", "tail    on      vdd     vdd",   28.0,  0.5,   4),
        ("xmap",  "p", "o1n     inp     tail    tail",  36.4,  0.4,   2),
        ("xman",  "p", "o1p     inn     tail    tail",  36.4,  0.4,   2),
        ("xmdt",  "p", "taild   off     vdd     vdd",   28.0,  0.5,   4),
        ("xmdp",  "p", "vss     inp     taild   taild", 36.4,  0.4,   2),
        ("xmdn",  "p", "vss     inn     taild   taild", 36.4,  0.4,   2),
        ("xmlp",  "n", "np      lg      vss     vss",   11.2,  1.0,   4),
        ("xmln",  "n", "nn      lg      vss     vss",   11.2,  1.0,   4),
        ("xmcp",  "n", "o1p     vcn     np      vss",   28.0,  0.2,   4),
        ("xmcn",  "n", "o1n     vcn     nn      vss",   28.0,  0.2,   4),
    ],
    "opamp_gm2": [
        ("xmat",  "p", "tail    on      vdd     vdd",   70.0,  0.5,   10),
        ("xmap",  "p", "outp    o1n     tail    tail",  37.8,  0.2,   3),
        ("xman",  "p", "outn    o1p     tail    tail",  37.8,  0.2,   3),
        ("xmft",  "p", "tailf   on      vdd     vdd",   91.0,  0.5,   13),
        ("xmfp",  "p", "outp    inn     tailf   tailf", 72.8,  0.2,   8),
        ("xmfn",  "p", "outn    inp     tailf   tailf", 72.8,  0.2,   8),
        ("xmdt",  "p", "taild   off     vdd     vdd",   70.0,  0.5,   10),
        ("xmdp",  "p", "vss     o1n     taild   taild", 37.8,  0.2,   3),
        ("xmdn",  "p", "vss     o1p     taild   taild", 37.8,  0.2,   3),
        ("xmet",  "p", "taile   off     vdd     vdd",   91.0,  0.5,   13),
        ("xmep",  "p", "vss     inn     taile   taile", 72.8,  0.2,   8),
        ("xmen",  "p", "vss     inp     taile   taile", 72.8,  0.2,   8),
        ("xmlp",  "n", "outp    lg      vss     vss",   32.2,  1.0,   23),
        ("xmln",  "n", "outn    lg      vss     vss",   32.2,  1.0,   23),
    ],
    "opamp_gmx": [
        ("xmat",  "p", "tail    on      vdd     vdd",   25.0,  0.5,   5),
        ("xmap",  "p", "outp    o1n     tail    tail",  14.0,  0.2,   2),
        ("xman",  "p", "outn    o1p     tail    tail",  14.0,  0.2,   2),
        ("xmft",  "p", "tailf   on      vdd     vdd",   25.0,  0.5,   5),
        ("xmfp",  "p", "outp    inn     tailf   tailf", 20.0,  0.2,   2),
        ("xmfn",  "p", "outn    inp     tailf   tailf", 20.0,  0.2,   2),
        ("xmlp",  "n", "outp    lg      vss     vss",   2.0,   1.0,   2),
        ("xmln",  "n", "outn    lg      vss     vss",   2.0,   1.0,   2),
    ],
    "opamp_core": [
        ("xmbias","p", "ibias   ibias   vdd     vdd",   14.0,  0.5,   2),
        ("xmvt",  "p", "vcn     on0     vdd     vdd",   14.0,  0.5,   2),
        ("xmvc",  "n", "vcn     vcn     vx      vss",   1.4,   0.2,   1),
        ("xmvl",  "n", "vx      vcn     vss     vss",   8.4,   1.0,   3),
        ("xmct1", "p", "ct1     on0     vdd     vdd",   16.8,  0.5,   4),
        ("xmcs1a","p", "cs1     o1p     ct1     ct1",   8.4,   0.3,   2),
        ("xmcs1b","p", "cs1     o1n     ct1     ct1",   8.4,   0.3,   2),
        ("xmcr1a","p", "cm1     vocm    ct1     ct1",   8.4,   0.3,   2),
        ("xmcr1b","p", "cm1     vocm    ct1     ct1",   8.4,   0.3,   2),
        ("xmcd1a","n", "cs1     cs1     vss     vss",   5.6,   1.0,   2),
        ("xmck1b","n", "cm1     vcn     nr1     vss",   126.0, 0.2,   18),
        ("xmcd1b","n", "nr1     cm1     vss     vss",   25.2,  1.0,   9),
        ("xmcx1", "p", "cx1     on0     vdd     vdd",   23.1,  0.5,   3),
        ("xmcy1", "p", "cm1     vocm    cx1     cx1",   56.0,  0.4,   4),
        ("xmct2", "p", "ct2     on0     vdd     vdd",   14.0,  0.5,   2),
        ("xmcs2", "p", "cs2     cms     ct2     ct2",   14.0,  0.3,   1),
        ("xmcr2", "p", "cm2     vocm    ct2     ct2",   14.0,  0.3,   1),
        ("xmcd2a","n", "cs2     cs2     vss     vss",   2.8,   1.0,   2),
        ("xmcd2b","n", "cm2     cm2     vss     vss",   2.8,   1.0,   2),
    ],
}

# name    plus     minus   w      l
RESISTORS = [
    ("xrs1", "outp", "cms",  0.5,   143.0),
    ("xrs2", "outn", "cms",  0.5,   143.0),
]

# name    top      bottom  w      l
CAPACITORS = [
    ("xcs1", "outp", "cms",  6.86,  6.86),
    ("xcs2", "outn", "cms",  6.86,  6.86),
]

PORTS = "inp inn outp outn vocm ibias en u1 u2 fix vdd vss cm1 cm1g cm2 cm2g".split()

SUBCIRCUITS = {
    "opamp_inv":         "a y vdd vss",
    "opamp_nand":        "a b y vdd vss",
    "opamp_nor":         "a b y vdd vss",
    "opamp_tail_switch": "ctl pbias gate vdd vss",
    "opamp_load_switch": "ctl ctlb cmfb gate vss",
    "opamp_gm1":         "inp inn o1p o1n on off lg vcn vdd vss",
    "opamp_gm2":         "inp inn o1p o1n outp outn on off lg vdd vss",
    "opamp_gmx":         "inp inn o1p o1n outp outn on lg vdd vss",
}

# instance  subcircuit            nets
INSTANCES = [
    ("xinv0",  "opamp_inv",         "en enb vdd vss"),
    ("xnand1", "opamp_nand",        "u1 en s1b vdd vss"),
    ("xinv1",  "opamp_inv",         "s1b s1 vdd vss"),
    ("xnor1",  "opamp_nor",         "u1 enb d1 vdd vss"),
    ("xnand2", "opamp_nand",        "u2 en s2b vdd vss"),
    ("xinv2",  "opamp_inv",         "s2b s2 vdd vss"),
    ("xnor2",  "opamp_nor",         "u2 enb d2 vdd vss"),
    ("xnandx", "opamp_nand",        "fix en sxb vdd vss"),
    ("xinvx",  "opamp_inv",         "sxb sx vdd vss"),
    ("xton0",  "opamp_tail_switch", "en ibias on0 vdd vss"),
    ("xton1",  "opamp_tail_switch", "s1 ibias on1 vdd vss"),
    ("xtoff1", "opamp_tail_switch", "d1 ibias off1 vdd vss"),
    ("xlg11",  "opamp_load_switch", "s1 s1b cm1g lg11 vss"),
    ("xlg21",  "opamp_load_switch", "s1 s1b cm2g lg21 vss"),
    ("xton2",  "opamp_tail_switch", "s2 ibias on2 vdd vss"),
    ("xtoff2", "opamp_tail_switch", "d2 ibias off2 vdd vss"),
    ("xlg12",  "opamp_load_switch", "s2 s2b cm1g lg12 vss"),
    ("xlg22",  "opamp_load_switch", "s2 s2b cm2g lg22 vss"),
    ("xtonx",  "opamp_tail_switch", "sx ibias onx vdd vss"),
    ("xlg2x",  "opamp_load_switch", "sx sxb cm2g lg2x vss"),
    ("xa0",    "opamp_gm1",         "inp inn o1p o1n on0 vdd cm1g vcn vdd vss"),
    ("xa1",    "opamp_gm1",         "inp inn o1p o1n on1 off1 lg11 vcn vdd vss"),
    ("xa2",    "opamp_gm1",         "inp inn o1p o1n on2 off2 lg12 vcn vdd vss"),
    ("xa3",    "opamp_gm1",         "inp inn o1p o1n on2 off2 lg12 vcn vdd vss"),
    ("xb0",    "opamp_gm2",         "inp inn o1p o1n outp outn on0 vdd cm2g vdd vss"),
    ("xb1",    "opamp_gm2",         "inp inn o1p o1n outp outn on1 off1 lg21 vdd vss"),
    ("xb2",    "opamp_gm2",         "inp inn o1p o1n outp outn on2 off2 lg22 vdd vss"),
    ("xb3",    "opamp_gm2",         "inp inn o1p o1n outp outn on2 off2 lg22 vdd vss"),
    ("xbx",    "opamp_gmx",         "inp inn o1p o1n outp outn onx lg2x vdd vss"),
]

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# Each group is one well (or the substrate for None) inside its own guard
# ring. "pair:A:B" interdigitates two devices finger by finger between dummies.
# NEWLINE starts a line below, with tracks of its own for the unit's ports.
NEWLINE = ("newline", [])
UNIT_GROUPS = {
    "opamp_gm1": [
        ("tail",  ["pair:xmap:xman"]),
        ("taild", ["pair:xmdp:xmdn"]),
        (None,    ["xmcp", "xmlp", "xmln", "xmcn"]),
        ("vdd",   ["xmat", "xmdt"]),
    ],
    "opamp_gm2": [
        ("tail",  ["pair:xmap:xman"]),
        ("taild", ["pair:xmdp:xmdn"]),
        ("vdd",   ["xmat", "xmdt"]),
        (None,    ["xmlp", "xmln"]),
        NEWLINE,
        ("tailf", ["pair:xmfp:xmfn"]),
        ("taile", ["pair:xmep:xmen"]),
        ("vdd",   ["xmft", "xmet"]),
    ],
}
UNIT_GROUPS["opamp_gmx"] = [
    ("tail",  ["pair:xmap:xman"]),
    ("vdd",   ["xmat"]),
    (None,    ["xmlp", "xmln"]),
    NEWLINE,
    ("tailf", ["pair:xmfp:xmfn"]),
    ("vdd",   ["xmft"]),
]

GATES = ["xinv0", "xnand1", "xinv1", "xnor1", "xnand2", "xinv2", "xnor2", "xnandx", "xinvx"]
TAILS = ["xton0", "xton1", "xtoff1", "xton2", "xtoff2", "xtonx"]
LOADS = ["xlg11", "xlg21", "xlg12", "xlg22", "xlg2x"]

# rows of the core's own devices and of the small gates, drawn flat
FLAT_ROWS = {
    "row_gates": [
        ("vdd",  [f"{i}.*p" for i in GATES]),
        (None,   [f"{i}.*n" for i in GATES]),
    ],
    "row_tails": [
        ("vdd",  [f"{i}.*p" for i in TAILS] + ["xmbias", "xmvt"]),
        (None,   [f"{i}.*n" for i in TAILS] + ["xmvc", "xmvl"]),
    ],
    "row_loads": [
        (None,   [f"{i}.*n" for i in LOADS]),
    ],
    "row_cmfb": [
        ("vdd",  ["xmct1", "xmcx1", "xmct2"]),
        ("ct1",  ["xmcs1a", "xmcs1b", "xmcr1a", "xmcr1b"]),
        ("cx1",  ["xmcy1"]),
        ("ct2",  ["xmcs2", "xmcr2"]),
        (None,   ["xmck1b", "xmcd1a", "xmcd1b", "xmcd2a", "xmcd2b"]),
    ],
}
# bands from the bottom up; a row right of a unit runs its tracks above the unit's
# own, because they pass over the unit to reach the trunks
BANDS = [
    ["xa0", "row_gates"],
    ["xa1", "row_tails"],
    ["xa2", "row_loads"],
    ["xa3", "row_cmfb"],
    ["xb0"],
    ["xb1"],
    ["xb2"],
    ["xb3"],
    ["xbx"],
    ["row_passives"],
]
ROWS = [name for band in BANDS for name in band]

# ---------------------------------------------------------------------------
# Layers and rules (um)
# ---------------------------------------------------------------------------
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
PIN5 = (67, 2)

GRID = 0.005
VIA_SIZE = 0.19
PIN_PITCH = 0.5          # risers on Metal3
TRACK_PITCH = 0.5        # tracks on Metal4
TRUNK_PITCH = 0.7        # trunks on Metal5
SUPPLY_TRACK = 0.6
SUPPLY_TRUNK = 2.0
SLOT_GAP = 0.6
RING_INSET = 0.5         # slot edge to inner ring edge
RING_WIDTH = 0.3
GROUP_GAP = 2.4          # ring to ring; 1.8 um of substrate between wells
ROW_GAP = 2.4
SUPPLIES = ("vdd", "vss")
SIGNALS = ("inp", "inn", "o1p", "o1n", "outp", "outn", "np", "nn")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ---------------------------------------------------------------------------
# Kit PCells through KLayout
# ---------------------------------------------------------------------------
class Kit:
    def __init__(self):
        import pya
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.pya = pya
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.cells = {}

    def make(self, name, pcell, **params):
        if name not in self.cells:
            variant = self.layout.create_cell(pcell, "SG13_dev", params)
            flat = self.layout.create_cell(name)
            flat.copy_tree(variant)
            self.cells[name] = flat
        return name

    def shapes(self, name, layer):
        cell = self.cells[name]
        index = self.layout.find_layer(layer[0], layer[1])
        if index is None:
            return []
        found = set()
        for shape in cell.each_shape(index):
            if shape.is_box() or shape.is_polygon():
                b = shape.bbox()
                found.add((b.left * 1e-3, b.bottom * 1e-3, b.right * 1e-3, b.top * 1e-3))
        return sorted(found)

    def write(self, path):
        options = self.pya.SaveLayoutOptions()
        options.clear_cells()
        for cell in self.cells.values():
            options.add_cell(cell.cell_index())
        self.layout.write(path, options)


# ---------------------------------------------------------------------------
# Transistor with gate bar, source bar and drain strap
# ---------------------------------------------------------------------------
@dataclass
class Mos:
    cell: gdstk.Cell
    width: float                   # slot width
    top: float                     # top of the active area
    pins: dict = field(default_factory=dict)   # terminal -> (x, y, layer)


MOS_CACHE = {}


def mos_cell(kit, library, kind, w, l, ng):
    key = (kind, round(w, 4), l, ng)
    if key in MOS_CACHE:
        return MOS_CACHE[key]
    finger = round(w / ng, 2)
    name = f"{kind}mos_w{finger:g}x{ng}_l{l:g}".replace(".", "p")
    kit.make(name, "pmos" if kind == "p" else "nmos",
             w=f"{finger * ng:.3f}u", l=f"{l:g}u", ng=str(ng))
    strips = sorted({(round((s[0] + s[2]) / 2, 3), s[1], s[3]) for s in kit.shapes(name, METAL[1])})
    gates = sorted(kit.shapes(name, GATPOLY))
    active = kit.shapes(name, ACTIV)
    act_right = max(a[2] for a in active)
    top = max(a[3] for a in active)

    cell = gdstk.Cell(name + "_s")
    cell.add(gdstk.Reference(name))
    width = max(act_right, 3 * PIN_PITCH - 0.05)

    # gate bar
    y_bar = top + 0.25
    for g in gates:
        box(cell, GATPOLY, g[0], g[3] - 0.01, g[2], y_bar + 0.01)
    box(cell, GATPOLY, 0, y_bar, width, y_bar + 0.30)
    x = 0.15
    while x + 0.16 <= width - 0.15:
        box(cell, CONT, x, y_bar + 0.07, x + 0.16, y_bar + 0.23)
        x += 0.5
    box(cell, METAL[1], 0, y_bar + 0.02, width, y_bar + 0.28)

    # source bar below, drain strap on Metal2
    y_source = -0.43
    box(cell, METAL[1], 0, y_source - 0.13, width, y_source + 0.13)
    drains = []
    for i, (xs, y0, y1) in enumerate(strips):
        if i % 2 == 0:
            box(cell, METAL[1], xs - 0.08, y_source, xs + 0.08, y0 + 0.01)
        else:
            drains.append((xs, y0, y1))
    y_drain = round((drains[0][1] + drains[0][2]) / 2, 3)
    for xs, y0, y1 in drains:
        box(cell, METAL[1], xs - 0.105, y_drain - 0.225, xs + 0.105, y_drain + 0.225)
        square(cell, VIA[1], xs, y_drain, VIA_SIZE)
    box(cell, METAL[2], 0, y_drain - 0.145, width, y_drain + 0.145)

    mos = Mos(cell, width, top)
    mos.pins = {"g": (0.25, y_bar + 0.15, 1), "s": (0.75, y_source, 1), "d": (1.25, y_drain, 2)}
    library.add(cell)
    MOS_CACHE[key] = mos
    return mos


# ---------------------------------------------------------------------------
# Wiring primitives
# ---------------------------------------------------------------------------
def pin_pad(cell, x, y, layer, up):
    """Bring a device pin from Metal1 or Metal2 to Metal3."""
    if layer == 1:
        square(cell, VIA[1], x, y, VIA_SIZE)
        if up:
            box(cell, METAL[2], x - 0.1, y - 0.145, x + 0.1, y + 0.575)
        else:
            box(cell, METAL[2], x - 0.1, y + 0.145, x + 0.1, y - 0.575)
    square(cell, VIA[2], x, y, VIA_SIZE)


# ---------------------------------------------------------------------------
# A row: device groups in guard rings, risers on Metal3, tracks on Metal4
# ---------------------------------------------------------------------------
@dataclass
class Row:
    cell: gdstk.Cell
    tracks: list                   # (net, y, width)
    bottom: float
    top: float
    right: float


def expand(entry, table):
    """Slots of one group entry: (device, kind, nets, w, l, ng)."""
    if entry.startswith("pair:"):
        _, first, second = entry.split(":")
        a, b = table[first], table[second]
        ng = a[5]
        finger = round(a[3] / ng, 2)
        dummy_net = a[2].split()[2]
        dummy = ("dummy", a[1], f"{dummy_net} {dummy_net} {dummy_net} {dummy_net}", finger, a[4], 1)
        order = [a if i % 4 in (0, 3) else b for i in range(2 * ng)]
        return [dummy] + [(d[0], d[1], d[2], finger, d[4], 1) for d in order] + [dummy]
    return [table[entry]]


def draw_row(kit, library, name, groups, table, leaving, floor=None, left_edge=0.0):
    """Lines of groups, each with its own tracks, stacked downwards."""
    lines = [[]]
    for group in groups:
        if group == NEWLINE:
            lines.append([])
        else:
            lines[-1].append(group)
    if len(lines) == 1:
        return draw_line(kit, library, name, lines[0], table, leaving, floor, left_edge)

    cell = gdstk.Cell(name)
    tracks, bottom, top, right = [], 0.0, 0.0, 0.0
    seen = {}
    for i, groups_of_line in enumerate(lines):
        line = draw_line(kit, library, f"{name}_{i}", groups_of_line, table, leaving, floor, left_edge)
        offset = 0.0 if i == 0 else snap(bottom - ROW_GAP - line.top)
        cell.add(gdstk.Reference(line.cell, (0, offset)))
        for net, y, w in line.tracks:
            if net in seen and seen[net] != i and net not in leaving:
                raise ValueError(f"{name}: inner net {net} in two lines")
            seen[net] = i
            tracks.append((net, offset + y, w))
        top = max(top, offset + line.top)
        bottom = offset + line.bottom
        right = max(right, line.right)
    library.add(cell)
    return Row(cell, tracks, bottom, top, right)


def draw_line(kit, library, name, groups, table, leaving, floor, left_edge):
    cell = gdstk.Cell(name)
    pins = []                      # (x, y, net, layer, up)
    x = 2.0
    bottom, top = 0.0, 0.0
    for bulk, entries in groups:
        slots = [s for entry in entries for s in expand(entry, table)]
        ring_x0 = x
        x += RING_WIDTH + RING_INSET
        group_top = 0.0
        for device, kind, nets, w, l, ng in slots:
            drain, gate, source, _ = nets.split()
            mos = mos_cell(kit, library, kind, w, l, ng)
            cell.add(gdstk.Reference(mos.cell, (snap(x), 0)))
            for terminal, net in (("g", gate), ("s", source), ("d", drain)):
                px, py, layer = mos.pins[terminal]
                pins.append((x + px, py, net, layer, terminal == "g"))
            group_top = max(group_top, mos.top)
            x = snap(x + mos.width + SLOT_GAP)
        x += RING_INSET - SLOT_GAP
        if bulk is not None:
            # one implant over the whole group: 0.31 um between device implants
            box(cell, PSD, ring_x0 + RING_WIDTH + RING_INSET - 0.18, -0.3,
                x - RING_INSET + 0.18, group_top + 0.3)
        inner = (ring_x0 + RING_WIDTH, -1.0 - RING_INSET, x, group_top + 1.0 + RING_INSET)
        ring_pin = guard_ring(cell, inner, bulk)
        pins.append((ring_pin[0], ring_pin[1], bulk or "vss", 1, True))
        x += RING_WIDTH
        outer_well = 0.24 if bulk else 0.1
        bottom = min(bottom, inner[1] - RING_WIDTH - outer_well)
        top = max(top, inner[3] + RING_WIDTH + outer_well)
        x += GROUP_GAP
    right = x - GROUP_GAP
    tracks = draw_tracks(cell, pins, leaving, bottom, top,
                         None if floor is None else bottom + floor, left_edge)
    top = max(top, max(y + w / 2 for y, w in tracks.values()) + 0.3)
    library.add(cell)
    return Row(cell, [(net, y, w) for net, (y, w) in tracks.items()], bottom, top, right)


def guard_ring(cell, inner, bulk):
    x0, y0, x1, y1 = inner
    r = RING_WIDTH
    sides = [(x0 - r, y0 - r, x1 + r, y0), (x0 - r, y1, x1 + r, y1 + r),
             (x0 - r, y0, x0, y1), (x1, y0, x1 + r, y1)]
    for s in sides:
        box(cell, ACTIV, *s)
        box(cell, METAL[1], *s)
        if bulk is None:
            box(cell, PSD, s[0] - 0.1, s[1] - 0.1, s[2] + 0.1, s[3] + 0.1)
    # contacts along each side
    for sx0, sy0, sx1, sy1 in sides:
        horizontal = (sx1 - sx0) > (sy1 - sy0)
        length = (sx1 - sx0) if horizontal else (sy1 - sy0)
        count = int((length - 0.5) / 0.5)
        for i in range(count + 1):
            t = 0.25 + i * 0.5 + 0.08
            if horizontal:
                cx, cy = sx0 + t, (sy0 + sy1) / 2
            else:
                cx, cy = (sx0 + sx1) / 2, sy0 + t
            if not horizontal and (cy < y0 + 0.25 or cy > y1 - 0.25):
                continue
            square(cell, CONT, cx, cy, 0.16)
    if bulk is not None:
        box(cell, NWELL, x0 - r - 0.24, y0 - r - 0.24, x1 + r + 0.24, y1 + r + 0.24)
    return (x0 - r / 2, (y0 + y1) / 2)


def interleave(nets):
    """Signal nets apart, each between two quiet ones, to keep p and n from coupling."""
    signals = [n for n in SIGNALS if n in nets]
    quiet = sorted((n for n in nets if n not in SIGNALS), key=lambda n: (n not in SUPPLIES, n))
    order = []
    for i, net in enumerate(signals):
        if i < len(quiet):
            order.append(quiet[i])
        order.append(net)
    return order + quiet[len(signals):]


def near_pins(pins):
    """Nets from the bottom up, each near the middle of its pins, no two signals adjacent."""
    heights = {}
    for p in pins:
        heights.setdefault(p[2], []).append(p[1])
    order = sorted(heights, key=lambda n: (sorted(heights[n])[len(heights[n]) // 2], n))
    for _ in range(len(order) ** 2):
        clash = [i for i in range(len(order) - 1) if order[i] in SIGNALS and order[i + 1] in SIGNALS]
        if not clash:
            break
        i = clash[0]
        quiet = [j for j in range(len(order)) if order[j] not in SIGNALS and j not in (i, i + 1)
                 and not (0 < j < len(order) - 1 and order[j - 1] in SIGNALS and order[j + 1] in SIGNALS)]
        if not quiet:
            break
        j = min(quiet, key=lambda j: abs(j - i - 0.5))
        net = order.pop(j)
        order.insert(i + 1 if j > i else i, net)
    return order


def draw_tracks(cell, pins, leaving, bottom, top, floor, left_edge):
    nets = near_pins(pins)
    widths = [SUPPLY_TRACK if net in SUPPLIES else 0.2 for net in nets]
    # spread the tracks over the row where it is tall enough
    gap = TRACK_PITCH - 0.2
    if floor is not None and any(n in SIGNALS for n in nets):
        gap = 2 * TRACK_PITCH - 0.2
    if floor is None and len(nets) > 1:
        gap = max(gap, (top - bottom - 0.8 - sum(widths)) / (len(nets) - 1))
    tracks = {}
    y = bottom + 0.4 if floor is None else floor
    for net, w in zip(nets, widths):
        y += w / 2
        tracks[net] = (snap(y), w)
        y += w / 2 + gap
    for net, (ty, w) in tracks.items():
        xs = [p[0] for p in pins if p[2] == net]
        x0 = left_edge if net in leaving else min(xs) - 0.3
        box(cell, METAL[4], x0, ty - w / 2, max(xs) + 0.3, ty + w / 2)
    for px, py, net, layer, up in pins:
        pin_pad(cell, px, py, layer, up)
        ty = tracks[net][0]
        y0, y1 = min(py, ty) - 0.15, max(py, ty) + 0.15
        if y1 - y0 < 0.8:
            y0, y1 = (y0 + y1) / 2 - 0.4, (y0 + y1) / 2 + 0.4
        box(cell, METAL[3], px - 0.1, y0, px + 0.1, y1)
        square(cell, VIA[3], px, ty, VIA_SIZE)
    return tracks


# ---------------------------------------------------------------------------
# Sense resistors and lead capacitors
# ---------------------------------------------------------------------------
def draw_passives(kit, library):
    cell = gdstk.Cell("row_passives")
    pins = []
    # Each resistor is folded once, with both pads at one end. The kit's rppd
    # model counts a bend as 2 weff / 1.85 + ps of body, so the legs are
    # shortened by that much to keep the schematic's length.
    for i, (name, plus, minus, w, l) in enumerate(RESISTORS):
        bend = 2 * (w + 0.006) / 1.85 + 0.18
        leg = snap((l - bend) / 2)
        pcell = kit.make(f"rppd_w{w:g}_l{leg:g}_b1".replace(".", "p"), "rppd",
                         w=f"{w:g}u", l=f"{leg:g}u", b="1")
        x, y = 3.0 + 2.0 * i, -2.5 * i
        # turned so that the legs run along x
        cell.add(gdstk.Reference(pcell, (snap(x), snap(y)), rotation=-1.5707963267948966))
        pads = sorted(kit.shapes(pcell, METAL[1]))
        for pad, net, reach in zip(pads, (plus, minus), (0.0, 0.82)):
            px = x + (pad[1] + pad[3]) / 2
            py = y - (pad[0] + pad[2]) / 2
            if reach:
                box(cell, METAL[1], px - reach - 0.2, py - 0.15, px, py + 0.15)
            pins.append((snap(px - reach), snap(py), net, 1, True))
    x_cap = 3.0 + RESISTORS[0][4] / 2 + 6.0
    for i, (name, top_net, bottom_net, w, l) in enumerate(CAPACITORS):
        pcell = kit.make(f"cmim_w{w:g}_l{l:g}".replace(".", "p"), "cmim", w=f"{w:g}u", l=f"{l:g}u")
        cx = x_cap + i * (l + 5.0)
        cy = 2.0
        cell.add(gdstk.Reference(pcell, (snap(cx), snap(cy))))
        # bottom plate tab on Metal5 down to the tracks
        box(cell, METAL[5], cx, cy - 0.6, cx + 1.0, -4.0)
        pins.append((snap(cx + 0.5), -4.0 + 0.4, bottom_net, 5, True))
        # top plate tab on TopMetal1 to a Metal5 island
        tx = cx + 3.0
        box(cell, TOPMETAL1, tx, cy + 1.0, tx + 1.64, -3.0)
        square(cell, TOPVIA1, tx + 0.82, -2.2, 0.42)
        box(cell, METAL[5], tx + 0.32, -1.6, tx + 1.32, -4.0)
        pins.append((snap(tx + 0.82), -4.0 + 0.4, top_net, 5, True))
    library.add(cell)
    return cell, pins


# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------
def flat_table():
    """Devices of the core and of the small gates, under top-level net names."""
    table = {}
    for device, kind, nets, w, l, ng in DEVICES["opamp_core"]:
        table[device] = (device, kind, nets, w, l, ng)
    for instance, subckt, nets in INSTANCES:
        if subckt not in DEVICES or subckt in UNIT_GROUPS:
            continue
        mapping = dict(zip(SUBCIRCUITS[subckt].split(), nets.split()))
        for device, kind, local, w, l, ng in DEVICES[subckt]:
            renamed = " ".join(mapping.get(n, f"{instance}_{n}") for n in local.split())
            table[f"{instance}.{device}"] = (f"{instance}.{device}", kind, renamed, w, l, ng)
    return table


def resolve(groups, table):
    resolved = []
    for bulk, entries in groups:
        names = []
        for entry in entries:
            if entry.endswith(".*p") or entry.endswith(".*n"):
                instance, kind = entry[:-3], entry[-1]
                names += [k for k, v in table.items() if k.startswith(instance + ".") and v[1] == kind]
            else:
                names.append(entry)
        resolved.append((bulk, names))
    return resolved


def build(path):
    kit = Kit()
    library = gdstk.Library("opamp_core", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("opamp_core")

    # units, drawn once
    units = {}
    for subckt, groups in UNIT_GROUPS.items():
        table = {d[0]: d for d in DEVICES[subckt]}
        ports = set(SUBCIRCUITS[subckt].split())
        shared = any(band[0] in instances and len(band) > 1 for band in BANDS
                     for instances in [[i for i, c, _ in INSTANCES if c == subckt]])
        units[subckt] = draw_row(kit, library, subckt, groups, table, ports,
                                 floor=0.4 if shared else None)

    # flat rows
    table = flat_table()
    instance_nets = {}
    for instance, subckt, nets in INSTANCES:
        instance_nets[instance] = (subckt, dict(zip(SUBCIRCUITS[subckt].split(), nets.split())))
    rows = {}
    row_nets = {}
    for name, groups in FLAT_ROWS.items():
        rows[name] = resolve(groups, table)

    # which nets leave each row
    usage = {}
    for name in ROWS:
        if name in FLAT_ROWS:
            nets = {n for _, entries in rows[name] for e in entries for n in table[e][2].split()}
            nets |= {b or "vss" for b, _ in rows[name]}
        elif name == "row_passives":
            nets = {n for r in RESISTORS for n in r[1:3]} | {n for c in CAPACITORS for n in c[1:3]}
        else:
            nets = set(instance_nets[name][1].values())
        row_nets[name] = nets
        for n in nets:
            usage.setdefault(n, set()).add(name)
    trunk_nets = interleave({n for n, used in usage.items() if len(used) > 1 or n in PORTS})

    drawn = {}

    # passives row: wires drawn like a row of its own
    passives, passive_pins = draw_passives(kit, library)
    tracks = {}
    y = -4.0 - 1.5
    for net in ("outp", "cms", "outn"):
        y -= 2 * TRACK_PITCH
        tracks[net] = (y, 0.2)
    for net, (ty, w) in tracks.items():
        xs = [p[0] for p in passive_pins if p[2] == net]
        box(passives, METAL[4], 0.0, ty - 0.1, max(xs) + 0.3, ty + 0.1)
    for px, py, net, layer, up in passive_pins:
        ty = tracks[net][0]
        if layer == 1:
            pin_pad(passives, px, py, 1, False)
            box(passives, METAL[3], px - 0.1, ty - 0.15, px + 0.1, py + 0.15)
            square(passives, VIA[3], px, ty, VIA_SIZE)
        else:
            box(passives, METAL[5], px - 0.5, ty - 0.15, px + 0.5, py)
            square(passives, VIA[4], px, ty, VIA_SIZE)
    passive_bbox = passives.bounding_box()
    drawn["row_passives"] = Row(passives, [(net, y, w) for net, (y, w) in tracks.items()],
                                passive_bbox[0][1], passive_bbox[1][1], passive_bbox[1][0])

    # stack the bands
    y = 0.0
    placed = []                    # (row, y offset, net map)
    for band in BANDS:
        x = 0.0
        band_top = y
        track_top = 0.0            # above the band's bottom
        for name in band:
            mapping = None
            if name in drawn:
                row = drawn[name]
            elif name in FLAT_ROWS:
                leaving = {n for n in row_nets[name] if n in trunk_nets}
                row = draw_row(kit, library, name, rows[name], table, leaving,
                               floor=track_top + 0.4 if x else None, left_edge=-x)
            else:
                subckt, mapping = instance_nets[name]
                row = units[subckt]
            offset = snap(y - row.bottom)
            top.add(gdstk.Reference(row.cell, (snap(x), offset)))
            placed.append((row, offset, mapping))
            track_top = max(track_top, max(ty + w / 2 for _, ty, w in row.tracks) - row.bottom)
            band_top = max(band_top, offset + row.top)
            x = snap(x + row.right + 3.0)
        y = band_top + ROW_GAP

    # trunks on Metal5 over the left end of the rows, with more room beside the
    # signals; every leaving track starts at x = 0 and is drawn on to its trunk
    x = 1.0
    trunk_x = {}
    for net in trunk_nets:
        w = SUPPLY_TRUNK if net in SUPPLIES else 0.2
        room = 2 * TRUNK_PITCH if net in SIGNALS else TRUNK_PITCH
        x += w / 2 + (room - TRUNK_PITCH)
        trunk_x[net] = (snap(x), w)
        x += w / 2 + room - 0.2
    for net, (tx, w) in trunk_x.items():
        ys = []
        for row, offset, mapping in placed:
            for local, ty, tw in row.tracks:
                if (mapping.get(local) if mapping else local) != net:
                    continue
                gy = offset + ty
                ys.append(gy)
                box(top, METAL[4], 0.0, gy - tw / 2, tx + w / 2 + 0.15, gy + tw / 2)
                for vx in ([tx] if w < 1 else [tx - 0.6, tx, tx + 0.6]):
                    square(top, VIA[4], vx, gy, VIA_SIZE)
        y_end = max(ys) + 1.2 if net in PORTS else max(ys) + 0.3
        box(top, METAL[5], tx - w / 2, min(ys) - 0.3, tx + w / 2, y_end)
        if net in PORTS:
            box(top, PIN5, tx - w / 2, y_end - 1.0, tx + w / 2, y_end)
            top.add(gdstk.Label(net, (snap(tx), snap(y_end - 0.5)), layer=PIN5[0], texttype=PIN5[1]))

    library.add(top)
    devices = path.replace(".gds", "_devices.gds")
    kit.write(devices)
    for cell in gdstk.read_gds(devices).cells:
        library.add(cell)
    library.write_gds(path)
    return library


# ---------------------------------------------------------------------------
# Picture
# ---------------------------------------------------------------------------
PICTURE = [                        # layer, colour, alpha
    (NWELL,     "#d9c27a", 0.35),
    (ACTIV,     "#3f9f3f", 0.8),
    (GATPOLY,   "#c83232", 0.8),
    (METAL[1],  "#3264c8", 0.35),
    (METAL[2],  "#9650c8", 0.35),
    (METAL[3],  "#32a0a0", 0.3),
    (METAL[4],  "#c87832", 0.3),
    (METAL[5],  "#646464", 0.4),
    (TOPMETAL1, "#e0b000", 0.4),
]


def render(gds, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    cell = next(c for c in gdstk.read_gds(gds).cells if c.name == "opamp_core")
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure = plt.figure(figsize=(7, 7 * (y1 - y0) / (x1 - x0)), dpi=130)
    axes = figure.add_axes([0, 0, 1, 1])
    for (layer, datatype), colour, alpha in PICTURE:
        polygons = cell.get_polygons(layer=layer, datatype=datatype)
        axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour,
                                           edgecolors="none", alpha=alpha))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.axis("off")
    figure.savefig(png, metadata={"Description": "opamp_core layout, drawn by layout/opamp_core.py --png"})


if __name__ == "__main__":
    if sys.argv[1:2] == ["--png"]:
        render(sys.argv[2], sys.argv[3])
    else:
        out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/opamp_core.gds"
        os.makedirs(os.path.dirname(out), exist_ok=True)
        build(out)
