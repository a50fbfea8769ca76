# ==============================================================================
# lastemp_core.py : layout of the PTAT core from kit PCells
# ==============================================================================

import argparse
import hashlib
import os
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Bodies are vss for nmos and vdd for pmos. Rows "mirror" and "cascode" draw
# a pmos as rotated units of their unit width, interdigitated with the other
# devices of the row. "bias_n" and "bias_p" draw a device as it is listed,
# its fingers strapped. A cmim lists its top plate as drain and its bottom
# plate as gate.

UNIT_WIDTH = {"mirror": 2.0, "cascode": 7.0}
HOT_UNITS, COLD_UNITS = 117, 150
HOT_TOP, COLD_TOP = f"h{HOT_UNITS:03d}", f"c{COLD_UNITS:03d}"

BIAS = [
    # name    type    w      l     ng  drain    gate     source  row
    ("xm3",   "pmos", 14.0,  8.0,  2,  "d3",    "pg",    "vdd",  "mirror"),
    ("xm4",   "pmos", 14.0,  8.0,  2,  "d4",    "pg",    "vdd",  "mirror"),
    ("xm5h",  "pmos", 28.0,  8.0,  4,  "dh",    "pg",    "vdd",  "mirror"),
    ("xm5c",  "pmos", 28.0,  8.0,  4,  "dc",    "pg",    "vdd",  "mirror"),
    ("xm6",   "pmos", 4.0,   8.0,  1,  "vcas",  "pg",    "vdd",  "mirror"),
    ("xm7",   "pmos", 4.0,   8.0,  1,  "nbias", "pg",    "vdd",  "mirror"),
    ("xm8",   "pmos", 1.0,   8.0,  1,  "d8",    "pg",    "vdd",  "mirror"),
    ("xm9",   "pmos", 1.0,   8.0,  1,  "pdbias", "pg",   "vdd",  "mirror"),
    ("xp3",   "pmos", 28.0,  4.0,  4,  "pg",    "pcas",  "d3",   "cascode"),
    ("xp4",   "pmos", 28.0,  4.0,  4,  "dr1",   "pcas",  "d4",   "cascode"),
    ("xp5h",  "pmos", 56.0,  4.0,  8,  HOT_TOP, "pcas",  "dh",   "cascode"),
    ("xp5c",  "pmos", 56.0,  4.0,  8,  COLD_TOP, "pcas", "dc",   "cascode"),
    ("xp8",   "pmos", 2.0,   4.0,  1,  "vcas1", "pcas",  "d8",   "cascode"),
    ("xpb",   "pmos", 1.7,   12.0, 1,  "pcas",  "pcas",  "vdd",  "bias_p"),
    ("xpu",   "pmos", 0.15,  40.0, 1,  "sense", "vss",   "vdd",  "bias_p"),
    ("xc1",   "nmos", 20.0,  2.0,  2,  "dr1",   "vcas1", "c1",   "bias_n"),
    ("xc2",   "nmos", 20.0,  2.0,  2,  "pg",    "vcas",  "c2",   "bias_n"),
    ("xsf",   "nmos", 2.0,   0.13, 1,  "vdd",   "dr1",   "ng",   "bias_n"),
    ("xsk",   "nmos", 36.0,  6.0,  6,  "ng",    "nbias", "vss",  "bias_n"),
    ("xcb",   "nmos", 0.75,  20.0, 1,  "vcas",  "vcas",  "src",  "bias_n"),
    ("xcb1",  "nmos", 16.0,  2.0,  2,  "vcas1", "vcas1", "c2",   "bias_n"),
    ("xsb",   "nmos", 6.0,   6.0,  1,  "pcas",  "nbias", "vss",  "bias_n"),
    ("xnb",   "nmos", 6.0,   6.0,  1,  "nbias", "nbias", "vss",  "bias_n"),
    ("xnpd",  "nmos", 1.5,   6.0,  1,  "pdbias", "pdbias", "vss", "bias_n"),
    ("xsn",   "nmos", 12.0,  6.0,  2,  "sense", "nbias", "vss",  "bias_n"),
    ("xinj",  "nmos", 0.15,  20.0, 1,  "pg",    "sense", "dr1",  "bias_n"),
    ("xpcs",  "nmos", 0.15,  10.0, 1,  "pcas",  "sense", "vss",  "bias_n"),
    ("xcd1",  "cmim", 27.0,  27.0, 1,  "dr1",   "vss",   None,   "bias_n"),
    ("xcd2",  "cmim", 27.0,  27.0, 1,  "dr1",   "vss",   None,   "bias_n"),
    ("xcpc",  "cmim", 22.0,  22.0, 1,  "pcas",  "vss",   None,   "bias_n"),
    ("xcpg",  "cmim", 13.0,  13.0, 1,  "pg",    "vdd",   None,   "bias_n"),
] + [
    (f"xpd_{pin}", "nmos", 1.0, 12.0, 1, pin, "pdbias", "vss", "bias_n")
    for pin in ("tc0", "tc1", "tc2", "tc3", "th0", "th1", "th2", "th3")
]

# ------------------------------------------------------------------------------
# Fixed structure
# ------------------------------------------------------------------------------

PORTS = ["vdd", "vss", "tc0", "tc1", "tc2", "tc3", "th0", "th1", "th2", "th3",
         "tap_cold", "tap_hot", "nbias"]

PAIR_W, PAIR_L, PAIR_FINGERS = 64.0, 4.0, 8
SWITCH_W, SWITCH_L           = 0.3, 0.13
HOLD_W, HOLD_L               = 0.6, 0.13
BUFFER_WN, BUFFER_WP         = 0.3, 0.6
RES_W, RES_L                 = 2.0, 11.0
STRINGS                      = [("h", HOT_UNITS), ("c", COLD_UNITS)]
R1_UNITS, RS_UNITS           = 13, 6
RES_ROWS, RES_DUMMIES        = 6, 2
STRING_PARALLEL              = 2

HOT_TAPS  = [f"h{HOT_UNITS - k:03d}" for k in range(16)]
COLD_TAPS = [f"c{COLD_UNITS - 15 + k:03d}" for k in range(16)]

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, NWELL, METAL5, TOPMETAL1 = 1, 5, 6, 8, 19, 10, 31, 67, 126
PIN, TEXT = 2, 25

VIA            = 0.19
PAD            = 0.31     # Metal1 under a via or contact, above the 0.09 um2 minimum
STUB_W         = 0.20
TRACK_W        = 0.21
TRACK_PITCH    = 0.46
STUB_GAP       = 0.50
TRACK_GAP      = 0.70
CHANNEL_MARGIN = 0.60
SPINE_PITCH    = 0.60
RES_PITCH      = 2.36     # pSD and nSD of neighbouring rhigh units abut
GRID           = 0.005

ROOT = Path(__file__).resolve().parent.parent


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1, datatype=0):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer, datatype=datatype))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ------------------------------------------------------------------------------
# Kit PCells
# ------------------------------------------------------------------------------

class Kit:
    """PCells of SG13_dev, made one at a time in KLayout and read into gdstk."""

    def __init__(self, library, folder):
        self.library, self.folder, self.cells = library, folder, {}
        folder.mkdir(parents=True, exist_ok=True)
        python = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
        sys.path[:0] = [str(python), str(python / "pycell4klayout-api/source/python")]
        import klayout.db
        sys.modules["pya"] = klayout.db
        import sg13g2_pycell_lib  # noqa: F401
        self.db = klayout.db
        self.source = klayout.db.Library.library_by_name("SG13_dev")

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key in self.cells:
            return self.cells[key]
        tag = f"{name}_{hashlib.sha1(repr(key).encode()).hexdigest()[:8]}"
        layout = self.db.Layout()
        layout.dbu = 0.001
        declaration = self.source.layout().pcell_declaration(name)
        values = {p.name: p.default for p in declaration.get_parameters()}
        values.update(params)
        variant = layout.add_pcell_variant(self.source, declaration.id(), values)
        top = layout.create_cell(tag)
        top.insert(self.db.CellInstArray(variant, self.db.Trans()))
        top.flatten(True)
        path = self.folder / f"{tag}.gds"
        top.write(str(path))
        read = gdstk.read_gds(str(path)).top_level()[0]
        read.name = tag
        self.library.add(read)
        self.cells[key] = read
        return read


def extents(cell, layer):
    boxes = []
    for polygon in cell.get_polygons(layer=layer, datatype=0):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append((x0, y0, x1, y1))
    return boxes


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------
# A part is one device or tap in its own cell, with pins at the points where
# a via and a Metal2 stub start.

class Pin:
    def __init__(self, net, x, y, metal=1):
        self.net, self.x, self.y, self.metal = net, x, y, metal


class Part:
    def __init__(self, name, cell, pins):
        self.name, self.cell, self.pins = name, cell, pins
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.bounds = [x0, y0, x1, y1]
        self.origin = 0.0

    @property
    def width(self):
        return self.bounds[2] - self.bounds[0]


def contact_pad(cell, x, y):
    square(cell, GATPOLY, x, y, 0.30)
    square(cell, CONT, x, y, 0.16)
    square(cell, METAL1, x, y, PAD)


def mos(kit, name, kind, w, l, drain, gate, source):
    """One finger with every pin above the source and drain strips. A gate
    too short for its own stub is jogged past the drain."""
    device = kit.cell(kind, w=f"{w}u", l=f"{l}u", ng="1")
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device))
    strips = sorted(extents(device, METAL1))
    xs = (strips[0][0] + strips[0][2]) / 2
    xd = (strips[-1][0] + strips[-1][2]) / 2
    pin_y = (strips[0][1] + strips[0][3]) / 2
    gx0, _, gx1, gy1 = extents(device, GATPOLY)[0]
    top = max(max(b[3] for b in extents(device, ACTIV)), max(b[3] for b in strips)) + 0.34
    for x in (xs, xd):
        square(cell, METAL1, x, pin_y, PAD)
    if gx1 - gx0 >= 0.62:
        xg = (gx0 + gx1) / 2
        box(cell, GATPOLY, gx0, gy1 - 0.05, gx1, top + 0.15)
    else:
        xg = xd + 0.55
        box(cell, GATPOLY, gx0, gy1 - 0.05, gx1, top + 0.065)
        box(cell, GATPOLY, gx0, top - 0.065, xg, top + 0.065)
    contact_pad(cell, xg, top)
    return Part(name, cell, [Pin(source, xs, pin_y), Pin(drain, xd, pin_y), Pin(gate, xg, top)])


def fingered(kit, name, kind, w, l, fingers, drain, gate, source):
    """A device in several fingers. Sources strap below, drains above, and
    the gates join in a poly strap under the source strap."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(kit.cell(kind, w=f"{w}u", l=f"{l}u", ng=str(fingers))))
    finger, pitch = w / fingers, l + 0.38
    strips = [k * pitch + 0.15 for k in range(fingers + 1)]
    sources, drains = strips[0::2], strips[1::2]

    # source and drain straps
    for x in sources:
        box(cell, METAL1, x - 0.08, -0.95, x + 0.08, 0)
    for x in drains:
        box(cell, METAL1, x - 0.08, finger, x + 0.08, finger + 0.95)
    box(cell, METAL1, sources[0] - 0.08, -0.95, sources[-1] + 0.08, -0.65)
    box(cell, METAL1, drains[0] - 0.08, finger + 0.65, drains[-1] + 0.08, finger + 0.95)
    xs, xd = sources[len(sources) // 2], drains[len(drains) // 2]
    square(cell, METAL1, xd, finger + 0.80, PAD)
    square(cell, METAL1, xs, -0.80, PAD)

    # gate strap
    for k in range(fingers):
        x0 = 0.34 + k * pitch
        box(cell, GATPOLY, x0, -1.85, x0 + l, -0.18)
    box(cell, GATPOLY, 0.34, -1.85, 0.34 + (fingers - 1) * pitch + l, -1.55)
    xg = 0.34 + l / 2
    square(cell, CONT, xg, -1.70, 0.16)
    square(cell, METAL1, xg, -1.70, PAD)

    return Part(name, cell, [Pin(gate, xg, -1.70), Pin(source, xs, -0.80), Pin(drain, xd, finger + 0.80)])


def pair_unit(kit, name, drain, gate, source):
    return fingered(kit, name, "nmos", PAIR_W, PAIR_L, PAIR_FINGERS, drain, gate, source)


def mirror_unit(kit, name, drain, gate, source, w, l):
    """A pmos turned by 90 degrees, so that its length runs up the row:
    source strip at the bottom, drain at the top, gate tab on the right."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(kit.cell("pmos", w=f"{w}u", l=f"{l}u", ng="1"),
                             origin=(w, 0), rotation=1.5707963267948966))
    y_mid = 0.34 + l / 2
    box(cell, GATPOLY, w, y_mid - 0.22, w + 0.44, y_mid + 0.22)
    square(cell, CONT, w + 0.28, y_mid, 0.16)
    square(cell, METAL1, w + 0.28, y_mid, PAD)
    xs, xd = 0.2, w - 0.25
    square(cell, METAL1, xs, 0.15, PAD)
    square(cell, METAL1, xd, l + 0.53, PAD)
    return Part(name, cell, [Pin(source, xs, 0.15), Pin(drain, xd, l + 0.53), Pin(gate, w + 0.28, y_mid)])


def tap(kit, name, kind, net, dy=0.0):
    # ntap1 is drawn 1 um wide, because its nBuLay is narrower than NBL.a
    # at the default size.
    cell = gdstk.Cell(name)
    if kind == "ntap1":
        cell.add(gdstk.Reference(kit.cell("ntap1", w="1u", l="1u"), origin=(0, dy)))
        centre = 0.5
    else:
        cell.add(gdstk.Reference(kit.cell("ptap1", w="0.78u", l="0.78u"), origin=(0, dy)))
        centre = 0.39
    return Part(name, cell, [Pin(net, centre, centre + dy)])


def resistor(kit, name, upper, lower, w=RES_W, l=RES_L):
    """One rhigh unit. The lower end's stub climbs over the body, to the
    right of the upper end's."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(kit.cell("rhigh", w=f"{w}u", l=f"{l}u")))
    square(cell, METAL1, w / 4, l + 0.28, PAD)
    square(cell, METAL1, 3 * w / 4, -0.28, PAD)
    part = Part(name, cell, [Pin(upper, w / 4, l + 0.28), Pin(lower, 3 * w / 4, -0.28)])
    part.ends = {"top": upper, "bottom": lower}
    return part


def capacitor(kit, name, top_plate, bottom_plate, w, l):
    """cmim with a Metal2-to-Metal5 stack below it and a Metal2-to-TopMetal1
    stack above it."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(kit.cell("cmim", w=f"{w}u", l=f"{l}u")))
    stack_bottom = kit.cell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
    stack_top = kit.cell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                         vt1_columns=1, vt1_rows=1)
    xb, yb = w * 0.25, -1.2
    xt, yt = w * 0.75, l + 2.4
    cell.add(gdstk.Reference(stack_bottom, origin=(xb, yb)))
    cell.add(gdstk.Reference(stack_top, origin=(xt, yt)))
    box(cell, METAL5, xb - 0.35, yb, xb + 0.35, -0.3)
    box(cell, TOPMETAL1, xt - 0.82, l - 1.0, xt + 0.82, yt)
    return Part(name, cell, [Pin(bottom_plate, xb, yb, metal=2), Pin(top_plate, xt, yt, metal=2)])


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

class Row:
    """Parts left to right. A row with facing -1 is mirrored, so that its
    pins drop to the channel below it."""

    def __init__(self, name, facing=1, gap=0.6, well=False):
        self.name, self.facing, self.gap, self.well = name, facing, gap, well
        self.parts, self.x, self.y = [], 0.0, None
        self.extra = []

    def add(self, part, x=None):
        if x is None:
            x = self.x + (self.gap if self.parts else 0.0) - part.bounds[0]
        part.origin = x
        self.parts.append(part)
        self.x = max(self.x, part.origin + part.bounds[2])
        return part

    def low(self):
        return min(p.bounds[1] for p in self.parts)

    def high(self):
        return max(p.bounds[3] for p in self.parts)

    def left(self):
        return min(p.origin + p.bounds[0] for p in self.parts)

    def right(self):
        return max(p.origin + p.bounds[2] for p in self.parts)

    def local(self, y0, y1):
        return (y0, y1) if self.facing > 0 else (-y1, -y0)

    def pin_at(self, part, pin):
        return part.origin + pin.x, self.y + pin.y * self.facing


def resistor_rows(kit):
    """Both strings, R1 and the source resistor in rows of rhigh units. A
    string step is STRING_PARALLEL units side by side. The 19 units of R1
    and the source resistor are spread evenly between the string steps, and
    each row has two dummies at each end."""
    string_total = sum(units for _, units in STRINGS)
    chain = R1_UNITS + RS_UNITS
    total = string_total + chain
    chain_slots = {round((j + 0.5) * total / chain) for j in range(chain)}
    assert len(chain_slots) == chain

    string_steps = iter([(prefix, k) for prefix, units in STRINGS for k in range(1, units + 1)])
    order, chain_index = [], 0
    for slot in range(total):
        if slot in chain_slots:
            chain_index += 1
            order.append(("chain", chain_index))
        else:
            order += [next(string_steps)] * STRING_PARALLEL

    chain_nodes = (["r1top"] + [f"r1_{k:02d}" for k in range(1, R1_UNITS)] + ["src"]
                   + [f"rs_{k}" for k in range(1, RS_UNITS)] + ["vss"])

    def ends(kind, index):
        if kind == "chain":
            return chain_nodes[index - 1], chain_nodes[index]
        return f"{kind}{index:03d}", ("vss" if index == 1 else f"{kind}{index - 1:03d}")

    per_row = -(-len(order) // RES_ROWS)
    rows = []
    for number in range(RES_ROWS):
        units = order[number * per_row:(number + 1) * per_row]
        row = Row(f"resistors{number}")
        entries = [("dummy", 0)] * RES_DUMMIES + units + [("dummy", 0)] * RES_DUMMIES
        previous = None
        for position, (kind, index) in enumerate(entries):
            if kind == "dummy":
                upper, lower = "vss", "vss"
            else:
                a, b = ends(kind, index)
                # A node shared with the left neighbour goes on the same edge,
                # where a short bridge joins the two.
                if previous and b in previous.ends.values():
                    upper, lower = (b, a) if previous.ends["top"] == b else (a, b)
                elif previous and a in previous.ends.values():
                    upper, lower = (a, b) if previous.ends["top"] == a else (b, a)
                else:
                    upper, lower = (a, b) if position % 2 == 0 else (b, a)
            previous = row.add(resistor(kit, f"r{number}_{position:03d}", upper, lower), x=position * RES_PITCH)
        rows.append(row)
    return rows


def pair_rows(kit):
    """M1 in the centre of a 3 x 3 common-centroid array with the eight M2
    units, inside a ring of dummies. ptaps sit between the units."""
    plan = ["DDDDD", "D222D", "D212D", "D222D", "DDDDD"]
    rows, count = [], defaultdict(int)
    middle = PAIR_W / PAIR_FINGERS / 2 - 0.39
    for number, line in enumerate(plan):
        row = Row(f"pair{number}", gap=0.9)
        for position, code in enumerate(line):
            row.add(tap(kit, f"pair_ptap{number}_{position}", "ptap1", "vss", dy=middle))
            if code == "1":
                part = pair_unit(kit, "xm1", "c1", "ng", "src")
            elif code == "2":
                count["m2"] += 1
                part = pair_unit(kit, f"xm2_{count['m2']}", "c2", "ng", "r1top")
            else:
                count["dummy"] += 1
                part = pair_unit(kit, f"pair_dummy{count['dummy']}", "vss", "vss", "vss")
            row.add(part)
        row.add(tap(kit, f"pair_ptap{number}_end", "ptap1", "vss", dy=middle))
        rows.append(row)
    return rows


def interdigitate(units):
    """Symmetric unit order: each device's units split evenly between the
    two halves, and odd units in the middle."""
    half, middle = [], []
    pending = dict(units)
    while any(count >= 2 for count in pending.values()):
        for name, _ in units:
            if pending[name] >= 2:
                half.append(name)
                pending[name] -= 2
    for name, _ in units:
        middle += [name] * pending[name]
    return half + middle + half[::-1]


def mirror_row(kit, group, with_bias=False):
    row = Row(group, gap=1.2, well=True)
    devices = [entry for entry in BIAS if entry[8] == group]
    lengths = {entry[3] for entry in devices}
    assert len(lengths) == 1, f"{group} units must share one length"
    length, unit = lengths.pop(), UNIT_WIDTH[group]
    # A device narrower than the unit is one unit of its own width.
    units, width = [], {}
    for name, _, w, *_ in devices:
        width[name] = min(w, unit)
        count = w / width[name]
        assert abs(count - round(count)) < 1e-6, f"{name}: {w}u is no multiple of the {group} unit"
        units.append((name, round(count)))
    nets = {entry[0]: entry[5:8] for entry in devices}

    # units, ntaps at mid-height every four units
    serial = defaultdict(int)
    order = ["dummy"] + interdigitate(units) + ["dummy"]
    for position, name in enumerate(order):
        if position % 4 == 0:
            row.add(tap(kit, f"{group}_ntap{position}", "ntap1", "vdd", dy=length / 2))
        serial[name] += 1
        drain, gate, source = nets.get(name, ("vdd", "vdd", "vdd"))
        label = f"{group}_dummy{serial[name]}" if name == "dummy" else f"{name}_u{serial[name]}"
        row.add(mirror_unit(kit, label, drain, gate, source, width.get(name, unit), length))
    row.add(tap(kit, f"{group}_ntap_end", "ntap1", "vdd", dy=length / 2))
    if not with_bias:
        return row

    # single-finger pmos
    # A long device gets ntaps above it every 16 um to hold the 20 um
    # latch-up distance (LU.a) along its whole length.
    for name, kind, w, l, fingers, drain, gate, source, where in BIAS:
        if where != "bias_p":
            continue
        part = row.add(mos(kit, name, kind, w, l, drain, gate, source))
        gate_x = part.origin + part.pins[2].x
        for k in range(int(part.width // 16) + 1):
            x = part.origin + 4.0 + 16.0 * k
            if abs(x + 0.5 - gate_x) < 1.5:
                x += 3.0
            row.add(tap(kit, f"{name}_ntap{k}", "ntap1", "vdd", dy=2.5), x=x)
        row.add(tap(kit, f"{name}_ntap_end", "ntap1", "vdd"))
    return row


def bias_rows(kit, width):
    """Single-finger nmos, capacitors and resistors of the bias table, in as
    many rows of at most width as they need."""
    rows = [Row("bias0", gap=1.0)]
    rows[0].add(tap(kit, "bias_ptap", "ptap1", "vss"))
    for name, kind, w, l, fingers, drain, gate, source, where in BIAS:
        if where != "bias_n":
            continue
        if kind == "cmim":
            part = capacitor(kit, name, drain, gate, w, l)
        elif fingers > 1:
            part = fingered(kit, name, kind, w, l, fingers, drain, gate, source)
        else:
            part = mos(kit, name, kind, w, l, drain, gate, source)
        if rows[-1].x + part.width + 3.0 > width:
            rows.append(Row(f"bias{len(rows)}", gap=1.0))
            rows[-1].add(tap(kit, f"{name}_ptap_left", "ptap1", "vss"))
        rows[-1].add(part)
        rows[-1].add(tap(kit, f"{name}_ptap", "ptap1", "vss"))
    return rows


def decoder(prefix, pins, taps, output):
    """Slots of (nmos, pmos) for four bit buffers and a sixteen-way tree of
    transmission gates, bit 0 at the leaves."""
    slots = []
    for bit, pin in enumerate(pins):
        b, bn = f"{prefix}b{bit}", f"{prefix}b{bit}n"
        slots.append((("nmos", f"{prefix}buf{bit}_n1", BUFFER_WN, SWITCH_L, bn, pin, "vss"),
                      ("pmos", f"{prefix}buf{bit}_p1", BUFFER_WP, SWITCH_L, bn, pin, "vdd")))
        slots.append((("nmos", f"{prefix}buf{bit}_n2", BUFFER_WN, SWITCH_L, b, bn, "vss"),
                      ("pmos", f"{prefix}buf{bit}_p2", BUFFER_WP, SWITCH_L, b, bn, "vdd")))

    level_nets = list(taps)
    inner = []
    for level in range(4):
        sel, seln = f"{prefix}b{level}", f"{prefix}b{level}n"
        merged = []
        for k in range(0, len(level_nets), 2):
            name = f"{prefix}mux{level}_{k // 2}"
            in0, in1 = level_nets[k], level_nets[k + 1]
            out = output if level == 3 else f"{prefix}m{level}_{k // 2}"
            slots.append((("nmos", f"{name}_n0", SWITCH_W, SWITCH_L, in0, seln, out),
                          ("pmos", f"{name}_p0", SWITCH_W, SWITCH_L, in0, sel, out)))
            slots.append((("nmos", f"{name}_n1", SWITCH_W, SWITCH_L, in1, sel, out),
                          ("pmos", f"{name}_p1", SWITCH_W, SWITCH_L, in1, seln, out)))
            merged.append(out)
        level_nets = merged
        if level < 3:
            inner += merged

    # gate holds on the inner nodes, an nmos and a pmos a slot
    for k in range(0, len(inner), 2):
        slots.append((("nmos", f"{prefix}hold{k}", HOLD_W, HOLD_L, "vss", inner[k], "vss"),
                      ("pmos", f"{prefix}hold{k + 1}", HOLD_W, HOLD_L, "vdd", inner[k + 1], "vdd")))
    return slots


def decoder_rows(kit, prefix, pins, taps, output, nmos_below, ntaps=True):
    """An nmos row and a pmos row around one shared channel. Each pmos sits
    1.72 um right of its nmos, so that no two stubs meet."""
    nrow = Row(f"{prefix}n", facing=1 if nmos_below else -1)
    prow = Row(f"{prefix}p", facing=-1 if nmos_below else 1, well=True)
    slot_pitch, p_shift, tap_pitch = 3.5, 1.72, 2.4
    x = 0.0
    for index, slot in enumerate(decoder(prefix, pins, taps, output)):
        if index % 6 == 0:
            nrow.add(tap(kit, f"{prefix}ptap{index}", "ptap1", "vss"), x=x)
            if ntaps:
                prow.add(tap(kit, f"{prefix}ntap{index}", "ntap1", "vdd"), x=x + 0.9)
            x += tap_pitch
        for row, shift, (kind, name, w, l, drain, gate, source) in zip((nrow, prow), (0.0, p_shift), slot):
            row.add(mos(kit, name, kind, w, l, drain, gate, source), x=x + shift)
        x += slot_pitch
    nrow.add(tap(kit, f"{prefix}ptap_end", "ptap1", "vss"), x=x)
    if ntaps:
        prow.add(tap(kit, f"{prefix}ntap_end", "ntap1", "vdd"), x=x + 0.9)
    return (nrow, prow) if nmos_below else (prow, nrow)


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
# Every row faces one channel. A pin rises or drops to its channel on a
# vertical Metal2 stub, the channel holds horizontal Metal1 tracks, and a net
# that reaches more than one channel, or is a port, runs on a vertical Metal2
# spine right of the rows. No two stubs of a channel share an x, so stubs
# from both sides never meet.

def bridges(row):
    """Neighbouring resistor ends on one net are joined by a Metal1 bridge.
    Returns the groups of joined pins, each needing one stub at most."""
    groups, open_groups, previous = [], {}, None
    for part in row.parts:
        for edge, pin in zip(("top", "bottom"), part.pins):
            current = open_groups.get(edge)
            if previous is not None and current is not None and current[0] == pin.net:
                current[1].append((part, pin))
                y = RES_L + 0.28 if edge == "top" else -0.28
                row.extra.append((METAL1, previous.origin + RES_W - 0.02, y - 0.13, part.origin + 0.02, y + 0.13))
            else:
                members = [(part, pin)]
                groups.append(members)
                open_groups[edge] = (pin.net, members)
        previous = part
    return groups


class Channel:
    def __init__(self, name):
        self.name, self.stubs, self.tracks = name, [], {}
        self.y0, self.count = None, 0

    def assign(self, spines):
        """Left-edge assignment of one Metal1 segment for each net."""
        xs = defaultdict(list)
        for net, x in self.stubs:
            xs[net].append(x)
        for net in xs:
            if net in spines:
                xs[net].append(spines[net])
        ends = []
        for start, end, net in sorted((min(v), max(v), net) for net, v in xs.items()):
            for track, last in enumerate(ends):
                if last + TRACK_GAP <= start:
                    ends[track] = end
                    break
            else:
                track = len(ends)
                ends.append(end)
            self.tracks[net] = (track, start, end)
        self.count = len(ends)

        ordered = sorted(self.stubs, key=lambda stub: stub[1])
        for (net_a, xa), (net_b, xb) in zip(ordered, ordered[1:]):
            if xb - xa < STUB_GAP:
                raise SystemExit(f"channel {self.name}: stubs of {net_a} and {net_b} "
                                 f"at {xa:.3f} and {xb:.3f} um are too close")

    def height(self):
        return 2 * CHANNEL_MARGIN + max(self.count - 1, 0) * TRACK_PITCH

    def track_y(self, net):
        return self.y0 + CHANNEL_MARGIN + self.tracks[net][0] * TRACK_PITCH


def build(kit, top):
    cold_n, cold_p = decoder_rows(kit, "c", ["tc0", "tc1", "tc2", "tc3"], COLD_TAPS, "tap_cold", True)
    # The hot pmos row shares the cold pmos row's well and ntaps, because the
    # nBuLay of two facing ntaps would sit closer than NBL.b allows.
    hot_p, hot_n = decoder_rows(kit, "h", ["th0", "th1", "th2", "th3"], HOT_TAPS, "tap_hot", False, ntaps=False)

    # stack, bottom up
    resistors = resistor_rows(kit)
    width = max(row.right() for row in resistors)
    rows = (resistors + pair_rows(kit) + bias_rows(kit, width)
            + [mirror_row(kit, "cascode"), mirror_row(kit, "mirror", with_bias=True)])
    stack = [(row, Channel(row.name)) for row in rows]
    cold, hot = Channel("cold"), Channel("hot")
    stack += [(cold_n, cold), (cold_p, None), (hot_p, hot), (hot_n, None)]
    channel_of = {}
    for index, (row, channel) in enumerate(stack):
        channel_of[row.name] = channel if row.facing > 0 else stack[index - 1][1]

    # pin groups
    groups = defaultdict(list)
    for row, _ in stack:
        if row.name.startswith("resistors"):
            for members in bridges(row):
                groups[members[0][1].net].append((row, members[0]))
        else:
            for part in row.parts:
                for pin in part.pins:
                    groups[pin.net].append((row, (part, pin)))

    # stubs and spines
    stubs, reach = [], defaultdict(set)
    for net, entries in groups.items():
        if len(entries) < 2 and net not in PORTS:
            continue
        for row, (part, pin) in entries:
            channel = channel_of[row.name]
            stubs.append((row, part, pin, channel))
            channel.stubs.append((net, part.origin + pin.x))
            reach[net].add(channel.name)
    x_right = max(row.right() for row, _ in stack) + 2.0
    spine_nets = sorted((net for net in reach if len(reach[net]) > 1 or net in PORTS),
                        key=lambda net: (net not in PORTS, net))
    spines = {net: x_right + k * SPINE_PITCH for k, net in enumerate(spine_nets)}
    channels = [channel for _, channel in stack if channel is not None]
    for channel in channels:
        channel.assign(spines)

    # heights
    y = 0.0
    for row, channel in stack:
        if row.facing > 0:
            row.y = y - row.low()
            y = row.y + row.high()
            if channel is not None:
                channel.y0 = y
                y += channel.height()
        else:
            row.y = y + row.high()
            y = row.y - row.low()
        y += CHANNEL_MARGIN
    height = y

    # devices and wells
    for row, _ in stack:
        for part in row.parts:
            top.add(gdstk.Reference(part.cell, origin=(part.origin, row.y), x_reflection=row.facing < 0))
        for layer, x0, y0, x1, y1 in row.extra:
            a, b = row.local(y0, y1)
            box(top, layer, x0, row.y + a, x1, row.y + b)
        if row.well:
            a, b = row.local(row.low(), row.high())
            box(top, NWELL, row.left() - 0.4, row.y + a - 0.35, row.right() + 0.4, row.y + b + 0.35)

    # stubs
    for row, part, pin, channel in stubs:
        x, y = row.pin_at(part, pin)
        yt = channel.track_y(pin.net)
        if pin.metal == 1:
            square(top, VIA1, x, y, VIA)
        square(top, VIA1, x, yt, VIA)
        lo, hi = min(y, yt) - 0.15, max(y, yt) + 0.15
        box(top, METAL2, x - STUB_W / 2, lo, x + STUB_W / 2, max(hi, lo + 0.8))

    # tracks
    spans = defaultdict(list)
    for channel in channels:
        for net, (_, start, end) in channel.tracks.items():
            yt = channel.track_y(net)
            box(top, METAL1, start - 0.2, yt - TRACK_W / 2, end + 0.2, yt + TRACK_W / 2)
            if net in spines:
                square(top, VIA1, spines[net], yt, VIA)
                spans[net].append(yt)

    # spines, ports labelled at the top edge
    for net, x in spines.items():
        lo, hi = min(spans[net]), max(spans[net])
        if net in PORTS:
            hi = height + 1.0
            box(top, METAL2, x - STUB_W / 2, hi - 1.0, x + STUB_W / 2, hi, datatype=PIN)
            top.add(gdstk.Label(net, (x, hi - 0.5), layer=METAL2, texttype=PIN))
            top.add(gdstk.Label(net, (x, hi - 0.5), layer=METAL2, texttype=TEXT))
        box(top, METAL2, x - STUB_W / 2, lo - 0.15, x + STUB_W / 2, hi + 0.15)

    return [row for row, _ in stack], channels, spines


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Writes the layout of lastemp_core.")
    parser.add_argument("--out", default=str(ROOT / "build/gds/lastemp_core.gds"))
    args = parser.parse_args()

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("lastemp", unit=1e-6, precision=1e-9)
    kit = Kit(library, out.parent / "pcells")
    top = gdstk.Cell("lastemp_core")
    rows, channels, spines = build(kit, top)
    for row in rows:
        for part in row.parts:
            library.add(part.cell)
    library.add(top)
    library.write_gds(str(out))

    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"lastemp_core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2, "
          f"{sum(c.count for c in channels)} tracks, {len(spines)} spines -> {out}")


if __name__ == "__main__":
    main()
