# ==============================================================================
# lastemp_core.py : drawn PTAT core of lastemp-guard
# ==============================================================================
"""Places the kit's PCells for lastemp_core in rows and wires them.

Every row faces one routing channel. Pins rise or drop to the channel on
vertical Metal2 stubs, channels carry horizontal Metal1 tracks, and nets that
reach more than one channel, or are ports, run on vertical Metal2 spines to
the right of the rows.
"""

import argparse
import hashlib
import os
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Bias devices
# ------------------------------------------------------------------------------
# name, type, w (um), l (um), drain, gate, source, row. The bodies are vss for
# nmos and vdd for pmos. Row "mirror" draws the device as rotated units of
# MIRROR_UNIT width, interdigitated; "bias_n" and "bias_p" draw one finger.
# Capacitors are name, "cmim", w, l, top plate, bottom plate.

MIRROR_UNIT = 1.25

BIAS = [
    ("xm3",  "pmos", 5.0,  20.0, "pg",    "pg",    "vdd",  "mirror"),
    ("xm4",  "pmos", 5.0,  20.0, "dr1",   "pg",    "vdd",  "mirror"),
    ("xm5",  "pmos", 5.0,  20.0, "s132",  "pg",    "vdd",  "mirror"),
    ("xm6",  "pmos", 5.0,  20.0, "vcas",  "pg",    "vdd",  "mirror"),
    ("xm7",  "pmos", 1.25, 20.0, "nbias", "pg",    "vdd",  "mirror"),
    ("xpu",  "pmos", 0.15, 40.0, "sense", "vss",   "vdd",  "bias_p"),
    ("xc1",  "nmos", 5.0,  10.0, "dr1",   "vcas",  "c1",   "bias_n"),
    ("xc2",  "nmos", 10.0, 10.0, "pg",    "vcas",  "c2",   "bias_n"),
    ("xsf",  "nmos", 0.15, 4.0,  "vdd",   "dr1",   "ng",   "bias_n"),
    ("xsk",  "nmos", 0.5,  20.0, "ng",    "vcas",  "vss",  "bias_n"),
    ("xcb",  "nmos", 0.5,  10.0, "vcas",  "vcas",  "src",  "bias_n"),
    ("xnb",  "nmos", 6.0,  6.0,  "nbias", "nbias", "vss",  "bias_n"),
    ("xsn",  "nmos", 1.0,  1.0,  "sense", "vcas",  "vss",  "bias_n"),
    ("xinj", "nmos", 1.0,  0.13, "pg",    "sense", "ng",   "bias_n"),
    ("xcf",  "cmim", 14.0, 14.0, "dr1",   "ng",    None,   "bias_n"),
]

# ------------------------------------------------------------------------------
# Fixed structure
# ------------------------------------------------------------------------------

PORTS = ["vdd", "vss", "tc0", "tc1", "tc2", "tc3", "th0", "th1", "th2", "th3",
         "tap_cold", "tap_hot", "nbias"]

PAIR_W, PAIR_L, PAIR_FINGERS = 48.0, 6.0, 4
SWITCH_W, SWITCH_L = 0.3, 0.13
BUFFER_WN, BUFFER_WP, BUFFER_L = 0.3, 0.6, 0.13
RES_W, RES_L = 2.0, 11.0
STRING_UNITS = 132
R1_UNITS, RS_UNITS = 13, 6
RES_DUMMIES = 2                      # at each end of each resistor row

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

ACTIV, GATPOLY, CONT, NSD, METAL1, PSD, VIA1, METAL2, NWELL = 1, 5, 6, 7, 8, 14, 19, 10, 31
PIN, TEXT = 2, 25

VIA = 0.19
PAD = 0.31              # Metal1 landing of a via or a contact, square
STUB_W = 0.20           # Metal2 stubs and spines
TRACK_W = 0.21          # Metal1 tracks
TRACK_PITCH = 0.46
STUB_GAP = 0.50         # least distance of two stubs in one channel
TRACK_GAP = 0.70        # least distance of two segments on one track
CHANNEL_MARGIN = 0.60
SPINE_PITCH = 0.60
RES_PITCH = 2.36        # pSD and nSD of neighbouring rhigh units abut
GRID = 0.005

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
    """Creates PCells one at a time in KLayout and reads each into gdstk."""

    def __init__(self, library, folder):
        self.library, self.folder, self.cells = library, folder, {}
        folder.mkdir(parents=True, exist_ok=True)
        python = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
        sys.path[:0] = [str(python), str(python / "pycell4klayout-api/source/python")]
        import klayout.db
        sys.modules["pya"] = klayout.db
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.db = klayout.db
        self.source = klayout.db.Library.library_by_name("SG13_dev")

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key in self.cells:
            return self.cells[key]
        tag = hashlib.sha1(repr(key).encode()).hexdigest()[:8]
        path = self.folder / f"{name}_{tag}.gds"
        layout = self.db.Layout()
        layout.dbu = 0.001
        declaration = self.source.layout().pcell_declaration(name)
        values = {p.name: p.default for p in declaration.get_parameters()}
        values.update(params)
        variant = layout.add_pcell_variant(self.source, declaration.id(), values)
        top = layout.create_cell(f"{name}_{tag}")
        top.insert(self.db.CellInstArray(variant, self.db.Trans()))
        top.flatten(True)
        top.write(str(path))
        read = gdstk.read_gds(str(path)).top_level()[0]
        read.name = f"{name}_{tag}"
        self.library.add(read)
        self.cells[key] = read
        return read


# ------------------------------------------------------------------------------
# Placed parts
# ------------------------------------------------------------------------------

class Pin:
    def __init__(self, net, x, y, metal=1):
        self.net, self.x, self.y, self.metal = net, x, y, metal


class Part:
    """One device or tap: its own cell, its pins and its extent, all local."""

    def __init__(self, name, cell, pins, bounds):
        self.name, self.cell, self.pins, self.bounds = name, cell, pins, bounds
        self.bridges = []

    @property
    def width(self):
        return self.bounds[2] - self.bounds[0]


def cell_bounds(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return [x0, y0, x1, y1]


def extents(cell, layer):
    """Bounding boxes of one drawing layer of a PCell."""
    found = []
    for polygon in cell.get_polygons(layer=layer, datatype=0):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((x0, y0, x1, y1))
    return found


def contact_pad(cell, x, y):
    """Poly contact with its Metal1 landing."""
    square(cell, GATPOLY, x, y, 0.30)
    square(cell, CONT, x, y, 0.16)
    square(cell, METAL1, x, y, PAD)


def mos(kit, name, kind, w, l, drain, gate, source):
    """One finger, pins above: source left, drain right, gate over the channel
    or, for a short gate, jogged to the right of the drain."""
    device = kit.cell(kind, w=f"{w}u", l=f"{l}u", ng="1")
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device))
    strips = sorted(extents(device, METAL1))
    xs = (strips[0][0] + strips[0][2]) / 2
    xd = (strips[-1][0] + strips[-1][2]) / 2
    gx0, _, gx1, gy1 = extents(device, GATPOLY)[0]
    active_top = max(b[3] for b in extents(device, ACTIV))
    strip_top = max(b[3] for b in strips)
    pin_y = (strips[0][1] + strips[0][3]) / 2
    top = max(active_top, strip_top) + 0.34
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
    pins = [Pin(source, xs, pin_y), Pin(drain, xd, pin_y), Pin(gate, xg, top)]
    return Part(name, cell, pins, cell_bounds(cell))


def pair_unit(kit, name, drain, gate, source):
    """A 48u x 6u pair device in four fingers: sources strapped below, drains
    above, gates through a poly strap under the source strap."""
    cell = gdstk.Cell(name)
    finger = PAIR_W / PAIR_FINGERS
    cell.add(gdstk.Reference(kit.cell("nmos", w=f"{PAIR_W}u", l=f"{PAIR_L}u", ng=str(PAIR_FINGERS))))
    pitch = PAIR_L + 0.38
    strips = [k * pitch + 0.15 for k in range(PAIR_FINGERS + 1)]
    for k, x in enumerate(strips):
        if k % 2 == 0:
            box(cell, METAL1, x - 0.08, -0.95, x + 0.08, 0)
        else:
            box(cell, METAL1, x - 0.08, finger, x + 0.08, finger + 0.95)
    box(cell, METAL1, strips[0] - 0.08, -0.95, strips[-1] + 0.08, -0.65)
    box(cell, METAL1, strips[1] - 0.08, finger + 0.65, strips[-2] + 0.08, finger + 0.95)
    square(cell, METAL1, strips[3], finger + 0.80, PAD)
    square(cell, METAL1, strips[2], -0.80, PAD)
    for k in range(PAIR_FINGERS):
        x0 = 0.34 + k * pitch
        box(cell, GATPOLY, x0, -1.85, x0 + PAIR_L, -0.18)
    box(cell, GATPOLY, 0.34, -1.85, 0.34 + (PAIR_FINGERS - 1) * pitch + PAIR_L, -1.55)
    xg = 0.34 + PAIR_L / 2
    square(cell, CONT, xg, -1.70, 0.16)
    square(cell, METAL1, xg, -1.70, PAD)
    pins = [Pin(gate, xg, -1.70), Pin(source, strips[2], -0.80), Pin(drain, strips[3], finger + 0.80)]
    return Part(name, cell, pins, cell_bounds(cell))


def mirror_unit(kit, name, drain, gate, source):
    """A PMOS unit turned by 90 degrees so that its length runs up the row:
    source strip at the bottom, drain at the top, gate tab on the right."""
    w, l = MIRROR_UNIT, BIAS_L_MIRROR
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(kit.cell("pmos", w=f"{w}u", l=f"{l}u", ng="1"), origin=(w, 0), rotation=1.5707963267948966))
    y_mid = 0.34 + l / 2
    box(cell, GATPOLY, w, y_mid - 0.22, w + 0.44, y_mid + 0.22)
    square(cell, CONT, w + 0.28, y_mid, 0.16)
    square(cell, METAL1, w + 0.28, y_mid, PAD)
    xs, xd = 0.2, w - 0.3
    square(cell, METAL1, xs, 0.15, PAD)
    square(cell, METAL1, xd, l + 0.53, PAD)
    pins = [Pin(source, xs, 0.15), Pin(drain, xd, l + 0.53), Pin(gate, w + 0.28, y_mid)]
    return Part(name, cell, pins, cell_bounds(cell))


def tap(kit, name, kind, net, dy=0.0):
    cell = gdstk.Cell(name)
    if kind == "ntap1":
        cell.add(gdstk.Reference(kit.cell("ntap1", w="1u", l="1u"), origin=(0, dy)))
        centre = 0.5
    else:
        cell.add(gdstk.Reference(kit.cell("ptap1", w="0.78u", l="0.78u"), origin=(0, dy)))
        centre = 0.39
    return Part(name, cell, [Pin(net, centre, centre + dy)], cell_bounds(cell))


def resistor(kit, name, upper, lower):
    """One rhigh unit. The lower terminal's stub climbs over the body, to the
    right of the upper terminal's."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(kit.cell("rhigh", w=f"{RES_W}u", l=f"{RES_L}u")))
    ytop, ybot = RES_L + 0.28, -0.28
    square(cell, METAL1, 0.5, ytop, PAD)
    square(cell, METAL1, 1.5, ybot, PAD)
    pins = [Pin(upper, 0.5, ytop), Pin(lower, 1.5, ybot)]
    part = Part(name, cell, pins, cell_bounds(cell))
    part.ends = {"top": upper, "bottom": lower}
    return part


def capacitor(kit, name, top_plate, bottom_plate, w, l):
    """cmim with Metal2-to-Metal5 and Metal2-to-TopMetal1 stacks beside it."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(kit.cell("cmim", w=f"{w}u", l=f"{l}u")))
    stack_bottom = kit.cell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
    stack_top = kit.cell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                         vt1_columns=1, vt1_rows=1)
    xb, yb = w * 0.25, -1.2
    xt, yt = w * 0.75, l + 2.4
    cell.add(gdstk.Reference(stack_bottom, origin=(xb, yb)))
    cell.add(gdstk.Reference(stack_top, origin=(xt, yt)))
    box(cell, 67, xb - 0.35, yb, xb + 0.35, -0.3)          # Metal5 to the bottom plate
    box(cell, 126, xt - 0.82, l - 1.0, xt + 0.82, yt)      # TopMetal1 to the top plate
    pins = [Pin(bottom_plate, xb, yb, metal=2), Pin(top_plate, xt, yt, metal=2)]
    return Part(name, cell, pins, cell_bounds(cell))


BIAS_L_MIRROR = next(entry[3] for entry in BIAS if entry[7] == "mirror")

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------


class Row:
    """Parts placed left to right. facing is +1 when the pins go up to the
    channel above, -1 when the row is mirrored and its pins drop."""

    def __init__(self, name, facing=1, gap=0.6):
        self.name, self.facing, self.gap = name, facing, gap
        self.parts, self.x, self.y = [], 0.0, None
        self.extra = []          # (layer, x0, y0, x1, y1) in row coordinates
        self.well = False

    def add(self, part, x=None):
        """Append after the last part, or put the part's origin at x."""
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

    def local(self, y0, y1):
        if self.facing > 0:
            return y0, y1
        return -y1, -y0

    def pin_at(self, part, pin):
        return part.origin + pin.x, self.y + pin.y * self.facing

    def right(self):
        return max(p.origin + p.bounds[2] for p in self.parts)

    def left(self):
        return min(p.origin + p.bounds[0] for p in self.parts)


# ------------------------------------------------------------------------------
# Builders of the fixed structure
# ------------------------------------------------------------------------------


def resistor_rows(kit):
    """Two rows of rhigh units. R1 and the source resistor are spread evenly
    through the string, with two dummies at each end of each row."""
    total = STRING_UNITS + R1_UNITS + RS_UNITS
    chain = R1_UNITS + RS_UNITS
    chain_slots = {round((j + 0.5) * total / chain) for j in range(chain)}
    assert len(chain_slots) == chain
    order, string_index, chain_index = [], 0, 0
    for slot in range(total):
        if slot in chain_slots:
            chain_index += 1
            order.append(("chain", chain_index))
        else:
            string_index += 1
            order.append(("string", string_index))

    chain_nodes = ["r1top"] + [f"r1_{k:02d}" for k in range(1, R1_UNITS)] + ["src"] \
        + [f"rs_{k}" for k in range(1, RS_UNITS)] + ["vss"]

    def nets(kind, index):
        if kind == "string":
            low = "vss" if index == 1 else f"s{index - 1:03d}"
            return f"s{index:03d}", low
        return chain_nodes[index - 1], chain_nodes[index]

    half = (total + 1) // 2
    rows = []
    for number, units in enumerate((order[:half], order[half:])):
        row = Row(f"resistors{number}", gap=RES_PITCH - (RES_W + 0.4))
        entries = [("dummy", 0)] * RES_DUMMIES + units + [("dummy", 0)] * RES_DUMMIES
        previous = None
        for position, (kind, index) in enumerate(entries):
            if kind == "dummy":
                upper, lower = "vss", "vss"
            else:
                a, b = nets(kind, index)
                # Alternate the ends so that a node shared with the left
                # neighbour lands on the same edge and takes a short bridge.
                if previous and b in previous.ends.values():
                    upper, lower = (b, a) if previous.ends["top"] == b else (a, b)
                elif previous and a in previous.ends.values():
                    upper, lower = (a, b) if previous.ends["top"] == a else (b, a)
                else:
                    upper, lower = (a, b) if position % 2 == 0 else (b, a)
            part = resistor(kit, f"r{number}_{position:03d}", upper, lower)
            part.kind = kind
            row.add(part, x=position * RES_PITCH)
            previous = part
        rows.append(row)
    return rows


def pair_rows(kit):
    """Common-centroid array of M1 and the eight M2 units, M1 in the centre,
    with a ring of dummies."""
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
    """A symmetric order of unit names: each device's units split evenly
    between the two halves, largest first, odd units in the middle."""
    half, middle = [], []
    pending = {name: count for name, count in units}
    while any(count >= 2 for count in pending.values()):
        for name, _ in units:
            if pending[name] >= 2:
                half.append(name)
                pending[name] -= 2
    for name, _ in units:
        middle += [name] * pending[name]
    return half + middle + half[::-1]


def mirror_row(kit):
    """Interdigitated mirror units with a dummy at each end, an ntap between
    every four units at mid-height, then the other pmos devices."""
    row = Row("mirror", gap=1.2)
    devices = [entry for entry in BIAS if entry[7] == "mirror"]
    units = []
    for name, _, w, _, *_ in devices:
        count = w / MIRROR_UNIT
        assert abs(count - round(count)) < 1e-6, f"{name}: {w}u is no multiple of the unit"
        units.append((name, round(count)))
    order = ["dummy"] + interdigitate(units) + ["dummy"]
    nets = {entry[0]: entry[4:7] for entry in devices}
    serial = defaultdict(int)
    middle = BIAS_L_MIRROR / 2
    for position, name in enumerate(order):
        if position % 4 == 0:
            row.add(tap(kit, f"mirror_ntap{position}", "ntap1", "vdd", dy=middle))
        serial[name] += 1
        drain, gate, source = nets.get(name, ("vdd", "vdd", "vdd"))
        row.add(mirror_unit(kit, f"{name}_u{serial[name]}" if name != "dummy" else f"mirror_dummy{serial[name]}",
                            drain, gate, source))
    row.add(tap(kit, "mirror_ntap_end", "ntap1", "vdd", dy=middle))

    # Long pmos devices get ntaps above them every 16 um, to hold the
    # latch-up distance along their whole length.
    for name, kind, w, l, drain, gate, source, where in BIAS:
        if where == "bias_p":
            part = row.add(mos(kit, name, kind, w, l, drain, gate, source))
            gate_x = part.pins[2].x
            for k in range(int(part.width // 16) + 1):
                x = part.origin + 4.0 + 16.0 * k
                if abs(x + 0.5 - (part.origin + gate_x)) < 1.5:
                    x += 3.0
                row.add(tap(kit, f"{name}_ntap{k}", "ntap1", "vdd", dy=2.5), x=x)
            row.add(tap(kit, f"{name}_ntap_end", "ntap1", "vdd"))
    row.well = True
    return row


def bias_row(kit):
    row = Row("bias", gap=1.0)
    row.add(tap(kit, "bias_ptap0", "ptap1", "vss"))
    for name, kind, w, l, drain, gate, source, where in BIAS:
        if where != "bias_n":
            continue
        if kind == "cmim":
            row.add(capacitor(kit, name, drain, gate, w, l))
        else:
            row.add(mos(kit, name, kind, w, l, drain, gate, source))
        row.add(tap(kit, f"{name}_ptap", "ptap1", "vss"))
    return row


def mux_devices(prefix, pins, taps, output):
    """Transistors of one trim decoder: four bit buffers and a sixteen-way tree,
    in pairs of (nmos, pmos) slots."""
    slots = []
    for bit, pin in enumerate(pins):
        b, bn = f"{prefix}b{bit}", f"{prefix}b{bit}n"
        slots.append((("n", f"{prefix}buf{bit}_n1", BUFFER_WN, bn, pin, "vss"),
                      ("p", f"{prefix}buf{bit}_p1", BUFFER_WP, bn, pin, "vdd")))
        slots.append((("n", f"{prefix}buf{bit}_n2", BUFFER_WN, b, bn, "vss"),
                      ("p", f"{prefix}buf{bit}_p2", BUFFER_WP, b, bn, "vdd")))

    def mux2(name, level, in0, in1, out):
        sel, seln = f"{prefix}b{level}", f"{prefix}b{level}n"
        slots.append((("n", f"{name}_n0", SWITCH_W, in0, seln, out),
                      ("p", f"{name}_p0", SWITCH_W, in0, sel, out)))
        slots.append((("n", f"{name}_n1", SWITCH_W, in1, sel, out),
                      ("p", f"{name}_p1", SWITCH_W, in1, seln, out)))

    level_nets = list(taps)
    for level in range(4):
        nxt = []
        for k in range(0, len(level_nets), 2):
            out = output if level == 3 else f"{prefix}m{level}_{k // 2}"
            mux2(f"{prefix}mux{level}_{k // 2}", level, level_nets[k], level_nets[k + 1], out)
            nxt.append(out)
        level_nets = nxt
    return slots


def mux_block(kit, prefix, pins, taps, output, nmos_below, ntaps=True):
    """An nmos row and a pmos row around one shared channel. The pmos devices
    sit half a slot to the right so that no two stubs meet."""
    slots = mux_devices(prefix, pins, taps, output)
    nrow = Row(f"{prefix}n", facing=1 if nmos_below else -1)
    prow = Row(f"{prefix}p", facing=-1 if nmos_below else 1)
    slot_pitch, p_shift, tap_pitch = 3.5, 1.72, 2.4
    x = 0.0
    for index, (ndev, pdev) in enumerate(slots):
        if index % 6 == 0:
            nrow.add(tap(kit, f"{prefix}ptap{index}", "ptap1", "vss"), x=x)
            if ntaps:
                prow.add(tap(kit, f"{prefix}ntap{index}", "ntap1", "vdd"), x=x + 0.9)
            x += tap_pitch
        _, name, w, d, g, s = ndev
        nrow.add(mos(kit, name, "nmos", w, SWITCH_L, d, g, s), x=x)
        _, name, w, d, g, s = pdev
        prow.add(mos(kit, name, "pmos", w, SWITCH_L, d, g, s), x=x + p_shift)
        x += slot_pitch
    nrow.add(tap(kit, f"{prefix}ptap_end", "ptap1", "vss"), x=x)
    if ntaps:
        prow.add(tap(kit, f"{prefix}ntap_end", "ntap1", "vdd"), x=x + 0.9)
    prow.well = True
    return (nrow, prow) if nmos_below else (prow, nrow)


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------


def bridges(row):
    """Neighbouring resistor ends on one net join with a short Metal1 bridge.
    Returns the groups of joined pins; each group needs one stub at most."""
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
        self.name, self.stubs, self.tracks, self.y0 = name, [], {}, None

    def assign(self, spines):
        """Left-edge assignment of one Metal1 segment per net."""
        spans = defaultdict(list)
        for net, x, *_ in self.stubs:
            spans[net].append(x)
        for net in spans:
            if net in spines:
                spans[net].append(spines[net])
        intervals = sorted((min(xs), max(xs), net) for net, xs in spans.items())
        ends = []
        for start, end, net in intervals:
            for track, last in enumerate(ends):
                if last + TRACK_GAP <= start:
                    ends[track] = end
                    break
            else:
                track = len(ends)
                ends.append(end)
            self.tracks[net] = (track, start, end)
        self.count = len(ends)
        xs = sorted(self.stubs, key=lambda stub: stub[1])
        for a, b in zip(xs, xs[1:]):
            if b[1] - a[1] < STUB_GAP and not (a[0] == b[0] and a[1] == b[1]):
                raise SystemExit(f"channel {self.name}: stubs of {a[0]} and {b[0]} at "
                                 f"{a[1]:.3f} and {b[1]:.3f} are too close")

    def height(self):
        return 2 * CHANNEL_MARGIN + max(self.count - 1, 0) * TRACK_PITCH

    def track_y(self, net):
        return self.y0 + CHANNEL_MARGIN + self.tracks[net][0] * TRACK_PITCH


def build(kit, top):
    resistors = resistor_rows(kit)
    pairs = pair_rows(kit)
    mirror = mirror_row(kit)
    bias = bias_row(kit)
    hot_taps = [f"s{102 - k:03d}" for k in range(16)]
    cold_taps = [f"s{117 + k:03d}" for k in range(16)]
    cold_n, cold_p = mux_block(kit, "c", ["tc0", "tc1", "tc2", "tc3"], cold_taps, "tap_cold", True)
    # The hot pmos row shares the cold row's well and its ntaps, because
    # nBuLay of two facing ntaps would sit closer than its spacing.
    hot_p, hot_n = mux_block(kit, "h", ["th0", "th1", "th2", "th3"], hot_taps, "tap_hot", False, ntaps=False)

    # stack: (row, channel above it or None); a row with facing -1 uses the
    # channel below it
    stack = []
    for row in resistors + pairs + [bias, mirror]:
        stack.append((row, Channel(row.name)))
    cold_channel, hot_channel = Channel("cold"), Channel("hot")
    stack += [(cold_n, cold_channel), (cold_p, None), (hot_p, hot_channel), (hot_n, None)]

    # pin groups
    groups = defaultdict(list)     # net -> [(row, [(part, pin), ...])]
    for row, _ in stack:
        if row.name.startswith("resistors"):
            for members in bridges(row):
                groups[members[0][1].net].append((row, members))
        else:
            for part in row.parts:
                for pin in part.pins:
                    groups[pin.net].append((row, [(part, pin)]))

    channel_of = {}
    for index, (row, channel) in enumerate(stack):
        if row.facing > 0:
            channel_of[row.name] = channel
        else:
            channel_of[row.name] = stack[index - 1][1]

    stubs = []                      # (row, part, pin, channel)
    nets_in = defaultdict(set)
    for net, entries in groups.items():
        if len(entries) < 2 and net not in PORTS:
            continue
        for row, members in entries:
            part, pin = members[0]
            channel = channel_of[row.name]
            stubs.append((row, part, pin, channel))
            nets_in[net].add(channel.name)

    # spines
    x_right = max(row.right() for row, _ in stack) + 2.0
    spine_nets = sorted((net for net in nets_in if len(nets_in[net]) > 1 or net in PORTS),
                        key=lambda net: (net not in PORTS, net))
    spines = {net: x_right + k * SPINE_PITCH for k, net in enumerate(spine_nets)}

    for row, part, pin, channel in stubs:
        channel.stubs.append((pin.net, part.origin + pin.x, row, part, pin))
    channels = [channel for _, channel in stack if channel is not None]
    for channel in channels:
        channel.assign(spines)

    # vertical placement
    y = 0.0
    for row, channel in stack:
        low, high = row.low(), row.high()
        if row.facing > 0:
            row.y = y - low
            y = row.y + high
            if channel is not None:
                channel.y0 = y
                y += channel.height()
        else:
            row.y = y + high
            y = row.y - low
        y += CHANNEL_MARGIN
    height = y

    # geometry
    for row, _ in stack:
        for part in row.parts:
            x_reflection = row.facing < 0
            top.add(gdstk.Reference(part.cell, origin=(part.origin, row.y), x_reflection=x_reflection))
        for layer, x0, y0, x1, y1 in row.extra:
            a, b = row.local(y0, y1)
            box(top, layer, x0, row.y + a, x1, row.y + b)
        if getattr(row, "well", False):
            a, b = row.local(row.low(), row.high())
            box(top, NWELL, row.left() - 0.4, row.y + a - 0.35, row.right() + 0.4, row.y + b + 0.35)

    for row, part, pin, channel in stubs:
        x, y = row.pin_at(part, pin)
        yt = channel.track_y(pin.net)
        if pin.metal == 1:
            square(top, VIA1, x, y, VIA)
        square(top, VIA1, x, yt, VIA)
        lo, hi = min(y, yt) - 0.15, max(y, yt) + 0.15
        if hi - lo < 0.8:
            hi = lo + 0.8
        box(top, METAL2, x - STUB_W / 2, lo, x + STUB_W / 2, hi)

    spans = defaultdict(lambda: [math_inf(), -math_inf()])
    for channel in channels:
        for net, (track, start, end) in channel.tracks.items():
            yt = channel.track_y(net)
            box(top, METAL1, start - 0.2, yt - TRACK_W / 2, end + 0.2, yt + TRACK_W / 2)
            if net in spines:
                square(top, VIA1, spines[net], yt, VIA)
                span = spans[net]
                span[0], span[1] = min(span[0], yt), max(span[1], yt)

    for net, x in spines.items():
        lo, hi = spans[net]
        if net in PORTS:
            hi = height + 1.0
            box(top, METAL2, x - STUB_W / 2, hi - 1.0, x + STUB_W / 2, hi, datatype=PIN)
            top.add(gdstk.Label(net, (x, hi - 0.5), layer=METAL2, texttype=PIN))
            top.add(gdstk.Label(net, (x, hi - 0.5), layer=METAL2, texttype=TEXT))
        box(top, METAL2, x - STUB_W / 2, lo - 0.15, x + STUB_W / 2, hi + 0.15)

    return stack, channels, spines


def math_inf():
    return float("inf")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build/gds/lastemp_core.gds"))
    args = parser.parse_args()

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("lastemp", unit=1e-6, precision=1e-9)
    kit = Kit(library, out.parent / "pcells")
    top = gdstk.Cell("lastemp_core")
    stack, channels, spines = build(kit, top)
    for row, _ in stack:
        for part in row.parts:
            if part.cell not in library.cells:
                library.add(part.cell)
    library.add(top)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"lastemp_core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2, "
          f"{len(spines)} spines, {sum(c.count for c in channels)} tracks -> {out}")


if __name__ == "__main__":
    main()
