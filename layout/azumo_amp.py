#!/usr/bin/env python3
# Layout of azumo_amp and its stages (gdstk, with the kit's PCells from KLayout's Python).
import math
import os
import sys

import gdstk

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
sys.path.insert(0, PDK + "/python")
sys.path.insert(0, PDK + "/python/pycell4klayout-api/source/python")
os.environ.setdefault("KLAYOUT_PATH", PDK)
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# GDS layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
METALS = [M1, M2, M3, M4, M5]
VIAS = [VIA1, VIA2, VIA3, VIA4]

# routing pitches
TRACK = 0.5      # signal track width on M4
POWER = 1.2      # vdd and vss track width
STUB = 0.38      # M3 stub width, also the via pads of M2 to M5
PITCH = 1.3      # track pitch in the channel


def snap(v):
    return round(v / 0.005) * 0.005


# ---- kit PCells, made one at a time ----

_pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key in _pcells:
        return _pcells[key]
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell("top")
    device = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    cell = gdstk.Cell(f"{name}_{len(_pcells)}")
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text() or not (shape.is_box() or shape.is_polygon() or shape.is_path()):
                continue
            points = [(p.x * layout.dbu, p.y * layout.dbu) for p in shape.polygon.each_point_hull()]
            cell.add(gdstk.Polygon(points, info.layer, info.datatype))
    _pcells[key] = cell
    return cell


def shapes_on(cell, layer):
    # The PCells draw some shapes twice.
    boxes = {tuple(map(tuple, p.bounding_box())) for p in cell.polygons
             if (p.layer, p.datatype) == layer}
    return sorted(boxes)


# ---- a block under construction: shapes, nets on the channel, sanity checks ----

class Block:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = {}     # net -> (y, width)
        self.taps = {}       # net -> x of every stub on its track
        self.metal = {}      # layer -> [(net, box)] for the short check
        self.width = 0.0

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, y0, x1, y1 = snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        if net and layer in (M3, M4, M5):
            self.metal.setdefault(layer, []).append((net, (x0, y0, x1, y1)))

    def place(self, cell, x, y, rotation=0):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation))

    def via(self, x, y, lower, upper, net=None):
        # Stack of vias from metal index lower to upper (0 = M1) centred on (x, y).
        for level in range(lower, upper):
            half = 0.095
            self.rect(VIAS[level], x - half, y - half, x + half, y + half)
            pad = 0.145 if level == 0 else STUB / 2
            self.rect(METALS[level], x - pad, y - pad, x + pad, y + pad)
            self.rect(METALS[level + 1], x - STUB / 2, y - STUB / 2, x + STUB / 2, y + STUB / 2, net)

    def stub(self, net, x, y, layer_index, upper=M3):
        # Terminal at (x, y) on metal layer_index, taken on M3 (or M5) to its net's track.
        track_y, _ = self.tracks[net]
        top = METALS.index(upper)
        if layer_index < top:
            self.via(x, y, layer_index, top)
        self.rect(upper, x - STUB / 2, min(y, track_y) - STUB / 2, x + STUB / 2,
                  max(y, track_y) + STUB / 2, net)
        self.via(x, track_y, 3, 4, net) if upper == M5 else self.via(x, track_y, 2, 3, net)
        self.taps.setdefault(net, []).append(x)

    def channel(self, y0, nets):
        # Horizontal M4 tracks, bottom up. A slot holds a net, None, or a tuple of nets whose
        # tracks are short and lie end to end; power tracks are wider.
        y = y0
        for slot in nets:
            width = POWER if slot in ("vdd", "vss") else TRACK
            y += width / 2
            for net in (slot if isinstance(slot, tuple) else (slot,)):
                if net:
                    self.tracks[net] = (snap(y), width)
            y += width / 2 + PITCH - TRACK
        return y

    def draw_tracks(self, width, through=(), left=(), right=()):
        # Tracks in through run edge to edge; those in left or right run from their stubs to
        # that edge, to meet the next block's; the others span their stubs.
        self.width = snap(width)
        for net, (y, track) in self.tracks.items():
            x0 = max(min(self.taps[net]) - 0.6, 0.2) if net in self.taps else 0
            x1 = min(max(self.taps[net]) + 0.6, self.width - 0.2) if net in self.taps else 0
            if net in through or net in left:
                x0 = 0
            if net in through or net in right:
                x1 = self.width
            self.rect(M4, x0, y - track / 2, x1, y + track / 2, net)

    def check_shorts(self):
        for layer, items in self.metal.items():
            for i, (net_a, a) in enumerate(items):
                for net_b, b in items[i + 1:]:
                    # closer than the 0.21 um spacing counts as touching
                    gap = 0.21
                    if net_a != net_b and a[0] < b[2] + gap and b[0] < a[2] + gap \
                            and a[1] < b[3] + gap and b[1] < a[3] + gap:
                        raise SystemExit(f"{self.cell.name}: {net_a} and {net_b} touch on {layer} at {a} {b}")


# ---- devices with their own terminals ----

def mos(block, kind, x, y, w, l, ng, gate, drain, source, tap=False, tie=False):
    """A kit nmos or pmos with a contacted poly bar over it, a source bar under it (on a
    substrate or well tie when tap is set) and a drain bar on M2. Each terminal goes on M3
    to its track. tie adds a substrate tie to vss under an nmos whose source is not vss.
    Returns the x extent."""
    cell = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    block.place(cell, x, y)
    strips = shapes_on(cell, M1)
    polys = shapes_on(cell, GATPOLY)
    height = max(b[1][1] for b in shapes_on(cell, ACTIV))
    right = max(b[1][0] for b in shapes_on(cell, ACTIV))

    # gate bar
    gx0, gx1 = polys[0][0][0], polys[-1][1][0]
    if gx1 - gx0 < 0.3:
        centre = (gx0 + gx1) / 2
        gx0, gx1 = centre - 0.15, centre + 0.15
    block.rect(GATPOLY, x + gx0, y + height + 0.18, x + gx1, y + height + 0.52)
    count = max(1, int((gx1 - gx0 - 0.14 + 0.22) / 0.38))
    first = (gx0 + gx1) / 2 - (count - 1) * 0.19
    for k in range(count):
        cx = first + 0.38 * k
        block.rect(CONT, x + cx - 0.08, y + height + 0.29, x + cx + 0.08, y + height + 0.45)
    block.rect(M1, x - 0.9, y + height + 0.29, x + first + 0.38 * (count - 1) + 0.13,
               y + height + 0.45)
    block.stub(gate, x - 0.6, y + height + 0.37, 0)

    # source bar, under the source strips
    sources = strips[0::2]
    for s in sources:
        block.rect(M1, x + s[0][0], y - 0.7, x + s[1][0], y)
    sx1 = sources[-1][1][0]
    block.rect(M1, x - 1.8, y - 1.0, x + sx1, y - 0.7)
    if tap:
        diffusion_tie(block, kind, x - 1.2, x + sx1, y - 0.85)
    block.stub(source, x - 1.5, y - 0.85, 0)
    if tie:
        diffusion_tie(block, kind, x - 1.9, x + right + 1.45, y - 1.75)
        block.rect(M1, x - 1.9, y - 1.9, x + right + 1.45, y - 1.6)
        block.stub("vss", x + right + 1.3, y - 1.75, 0)

    # drain bar on M2
    drains = strips[1::2]
    yc = y + height / 2
    for d in drains:
        dx = x + (d[0][0] + d[1][0]) / 2
        block.via(dx, yc, 0, 1)
    dx0 = x + (drains[0][0][0] + drains[0][1][0]) / 2 - 0.19
    block.rect(M2, dx0, yc - 0.19, x + right + 0.8, yc + 0.19)
    block.stub(drain, x + right + 0.6, yc, 1)

    if kind == "pmos":
        well = shapes_on(cell, NWELL)[0]
        block.rect(NWELL, x + min(well[0][0], -1.5), y - 1.3, x + max(well[1][0], sx1 + 0.3),
                   y + height + 0.9)
    return x - 1.9, x + right + 1.0


def diffusion_tie(block, kind, x0, x1, yc):
    # Row of contacts on a 0.3 um strip of diffusion: a substrate tie (nmos) or a well tie (pmos).
    block.rect(ACTIV, x0, yc - 0.15, x1, yc + 0.15)
    n = int((x1 - x0 - 0.14 + 0.22) / 0.38)
    start = (x0 + x1) / 2 - (n - 1) * 0.19
    for k in range(n):
        cx = start + 0.38 * k
        block.rect(CONT, cx - 0.08, yc - 0.08, cx + 0.08, yc + 0.08)
    if kind == "nmos":
        block.rect(PSD, x0 - 0.03, yc - 0.18, x1 + 0.03, yc + 0.18)


def rppd_chains(block, x, y, w, length, chains, dummy="vss"):
    """Equal rppd segments of width w side by side. Each chain is a list of nets, one more
    than its segments; its segments are joined by M1 at alternate ends, and each named net
    goes on M5 to its track below. A dummy segment on each side has both ends on net dummy.
    Returns the x extent."""
    pitch = w + 1.2
    segment = pcell("rppd", w=f"{w}u", l=f"{length}u")
    top = y + length
    count = sum(len(chain) - 1 for chain in chains)
    xs = [x + pitch * (k + 1) for k in range(count)]

    # dummies
    for dx in (x, x + pitch * (count + 1)):
        block.place(segment, dx, y)
        block.via(dx + w / 2, top + 0.28, 0, 4)
        block.stub(dummy, dx + w / 2, y - 0.28, 0, M5)
        block.rect(M5, dx + w / 2 - STUB / 2, y - 0.28, dx + w / 2 + STUB / 2,
                   top + 0.28 + STUB / 2, dummy)

    # chains, joined top and bottom in turn
    k = 0
    for chain in chains:
        first = xs[k]
        for j, net in enumerate(chain[1:]):
            sx = xs[k + j]
            block.place(segment, sx, y)
            at_top = j % 2 == 0
            pad_y = top + 0.28 if at_top else y - 0.28
            if j + 2 < len(chain):
                nx = xs[k + j + 1]
                block.rect(M1, sx + 0.02, pad_y - 0.15, nx + w - 0.02, pad_y + 0.15)
                if net:
                    block.stub(net, sx + w + 0.6, pad_y, 0, M5)
            elif at_top:
                # the far end is at the top: M1 over to the side, then M5 down
                block.rect(M1, sx + 0.02, pad_y - 0.15, sx + w + 0.75, pad_y + 0.15)
                block.stub(net, sx + w + 0.6, pad_y, 0, M5)
            else:
                block.stub(net, sx + w / 2, pad_y, 0, M5)
        block.stub(chain[0], first + w / 2, y - 0.28, 0, M5)
        k += len(chain) - 1
    return x, x + pitch * (count + 1) + w + 0.8


def rppd_array(block, x, y, w, length, count, a, b, dummy="vss"):
    return rppd_chains(block, x, y, w, length, [[a] + [None] * (count - 1) + [b]], dummy)


def cmim(block, x, y, size, top_net, bottom_net, top_left=False):
    """Square kit cmim with its lower left MIM corner at (x, y). The bottom plate (M5) and the
    top plate (TopMetal1, through TopVia1 to an M5 island) are strapped to their tracks,
    down or up as they lie; the top plate's strap is on the right unless top_left is set."""
    cap = pcell("cmim", w=f"{size}u", l=f"{size}u")
    block.place(cap, x, y)
    plate = shapes_on(cap, TM1)[0]
    bottom_y, _ = block.tracks[bottom_net]
    top_y, _ = block.tracks[top_net]
    below = bottom_y < y
    edge = y if below else y + size
    bx = x + size + 0.1 if top_left else x - 0.1
    block.rect(M5, bx - 0.5, bottom_y + (-1 if below else 1) * STUB / 2, bx + 0.5, edge, bottom_net)
    block.via(bx, bottom_y, 3, 4, bottom_net)
    tx = x + plate[0][0] + 0.82 if top_left else x + plate[1][0] - 0.82
    plate_edge = y + plate[0][1] + 1.0 if below else y + plate[1][1] - 1.0
    block.rect(TM1, tx - 0.82, top_y + (-0.82 if below else 0.82), tx + 0.82, plate_edge)
    block.rect(TV1, tx - 0.21, top_y - 0.21, tx + 0.21, top_y + 0.21)
    block.rect(M5, tx - 0.31, top_y - 0.31, tx + 0.31, top_y + 0.31, top_net)
    block.via(tx, top_y, 3, 4, top_net)
    block.taps.setdefault(bottom_net, []).append(bx)
    block.taps.setdefault(top_net, []).append(tx)
    return x - 0.6, x + size + 0.6


def write(cell, path):
    library = gdstk.Library("azumo", unit=1e-6, precision=5e-9)
    library.add(cell, *cell.dependencies(True))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library.write_gds(path)


def label(cell, block, net, name=None, dx=0.0):
    # Port label on the block's M4 track, in the cell that holds the block at dx.
    y, width = block.tracks[net]
    x = dx + (min(block.taps[net]) if net in block.taps else 0.6)
    cell.add(gdstk.rectangle((snap(x - 0.3), y - width / 2), (snap(x + 0.3), y + width / 2),
                             layer=M4[0], datatype=2))
    cell.add(gdstk.Label(name or net, (snap(x), y), layer=M4[0], texttype=25))


def standalone(block, name, ports):
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(block.cell))
    for net in ports:
        label(cell, block, net)
    return cell


def row_of_mos(block, x, row):
    for kind, w, l, ng, gate, drain, source, tap in row:
        left, right = mos(block, kind, x, 0, w, l, ng, gate, drain, source, tap)
        x = right + 0.6 + (x - left)
    return x


# Channel slots shared by the stages, so that the tracks meet where the blocks abut:
# vss, vdd, vbp, the TIA's output (mid's input), the mid's output (output stage's input).
CHANNEL_Y = 13.0


# ---- azumo_tia ----

def tia():
    block = Block("azumo_tia_core")
    # devices: (kind, w, l, ng, gate, drain, source, tap)
    cascode = ("nmos", 72, 0.3, 8, "vc", "out", "x", False)
    bias_diode = ("nmos", 20, 1, 2, "m", "m", "vss", True)
    bias_top = ("nmos", 2, 0.3, 1, "vc", "vc", "m", False)
    bias_source = ("pmos", 4, 1, 1, "pg", "vc", "vdd", True)
    load_half = ("pmos", 70, 1, 14, "pg", "out", "vdd", True)
    input_half = ("nmos", 30, 0.13, 3, "in", "x", "vss", True)
    # Each segment adds two contact heads (35 ohm each at w=1u) that the schematic's single
    # resistor doesn't have, so the strings are cut into as few segments as the row allows.
    rf_length, rf_count = 38.375, 4        # 153.5 squares at w=1u
    rb_length, rb_count = 16, 6            # 192 squares at w=0.5u
    cf_size, cb_size = 4.0, 52

    top = block.channel(CHANNEL_Y, ["vss", "vdd", "vbp", "out", None, "x", "m", "vc", "pg", "in"])

    # the input device and its load in common centroid: load, input, input, load
    width = row_of_mos(block, 2.0, [cascode, bias_diode, bias_top, bias_source,
                                    load_half, input_half, input_half, load_half])

    y = top + 3.0
    x = rppd_array(block, 2.0, y, 1, rf_length, rf_count, "in", "out")[1] + 1.0
    x = cmim(block, x + 0.6, y, cf_size, "in", "out")[1] + 2.0
    x = rppd_array(block, x, y, 0.5, rb_length, rb_count, "vbp", "pg")[1] + 1.0
    x = cmim(block, x + 0.6, y, cb_size, "pg", "vdd")[1] + 1.0

    block.draw_tracks(max(x, width), through=("vss", "vdd", "vbp"), right=("out",))
    block.check_shorts()
    return block


# ---- azumo_mid ----

def mid():
    block = Block("azumo_mid_core")
    cascode = ("nmos", 52, 0.3, 4, "vc", "out", "x", False)
    bias_diode = ("nmos", 20, 1, 2, "m", "m", "vss", True)
    bias_top = ("nmos", 2, 0.3, 1, "vc", "vc", "m", False)
    bias_source = ("pmos", 4, 1, 1, "pg", "vc", "vdd", True)
    load = ("pmos", 100, 1, 25, "pg", "out", "vdd", True)
    input_device = ("nmos", 33, 0.13, 3, "g", "x", "vss", True)
    rin_length, rin_count = 30, 2          # 60 squares at w=1u
    rt_length, rt_count = 33.125, 4        # R1 and R2, 132.5 squares each at w=1u
    r3_length = 15                         # 15 squares at w=1u
    rb_length, rb_count = 16, 6            # 192 squares at w=0.5u
    cc_size, c1_size, cb_size = 42, 21, 52

    top = block.channel(CHANNEL_Y, ["vss", "vdd", "vbp", "in", "out", "x", "m", "vc", "pg",
                                    "g", "ci", "t", "t3"])
    width = row_of_mos(block, 2.0, [input_device, cascode, bias_diode, bias_top, bias_source,
                                    load])

    y = top + 3.0
    x = cmim(block, 2.6, y, cc_size, "in", "ci")[1] + 2.0
    x = rppd_array(block, x, y, 1, rin_length, rin_count, "ci", "g")[1] + 1.0
    x = rppd_array(block, x, y, 1, rt_length, rt_count, "out", "t")[1] + 1.0
    x = rppd_array(block, x, y, 1, rt_length, rt_count, "t", "g")[1] + 1.0
    x = cmim(block, x + 0.6, y, c1_size, "t", "t3")[1] + 2.0
    x = rppd_array(block, x, y, 1, r3_length, 1, "t3", "vss")[1] + 1.0
    x = rppd_array(block, x, y, 0.5, rb_length, rb_count, "vbp", "pg")[1] + 1.0
    x = cmim(block, x + 0.6, y, cb_size, "pg", "vdd")[1] + 1.0

    block.draw_tracks(max(x, width), through=("vss", "vdd", "vbp"), left=("in",),
                      right=("out",))
    block.check_shorts()
    return block


# ---- azumo_out ----

STDCELLS = os.environ.get("PDK_ROOT", "/opt/pdk") + \
    "/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def inverter(block, x, y, a, z):
    """The kit's sg13g2_inv_1 at (x, y), its rails carried out sideways on M1 to their stubs."""
    cell = [c for c in gdstk.read_gds(STDCELLS).cells if c.name == "sg13g2_inv_1"][0]
    block.place(cell, x, y)
    block.rect(M1, x - 2.2, y - 0.22, x, y + 0.22)
    block.stub("vss", x - 1.7, y, 0)
    block.rect(M1, x + 1.44, y + 3.56, x + 3.64, y + 4.0)
    block.stub("vdd", x + 3.2, y + 3.78, 0)
    # the pins are narrow: bare vias, no M1 pads
    block.rect(VIA1, x + 0.3725, y + 1.59, x + 0.5625, y + 1.78)
    block.rect(M2, x + 0.2775, y + 1.495, x + 0.6575, y + 1.875)
    block.stub(a, x + 0.4675, y + 1.685, 1)
    block.rect(VIA1, x + 0.875, y + 2.605, x + 1.065, y + 2.795)
    block.rect(M2, x + 0.78, y + 2.51, x + 2.39, y + 2.89)
    block.stub(z, x + 2.2, y + 2.7, 1)
    return x - 2.4, x + 3.9


def resistor_across(block, x, y, w, length, left, right):
    """One rppd turned to run along x from its left head at x, w tall from y; each end goes on
    M5 down from near the bottom of its contact. Returns the x after it and a 1 um gap."""
    origin = x + length + 0.61
    block.place(pcell("rppd", w=f"{w}u", l=f"{length}u"), origin, y, rotation=math.pi / 2)
    block.stub(left, origin - length - 0.28, y + 0.3, 0, M5)
    block.stub(right, origin + 0.28, y + 0.3, 0, M5)
    return origin + 0.61 + 1.0


def well_tie(block, x, right):
    """A well tie to vdd under a pmos placed at x whose source is not vdd, drawn as mos() draws
    an nmos's substrate tie, in an n-well of its own that joins the device's."""
    block.rect(NWELL, x - 2.2, -2.2, x + right + 1.75, -1.0)
    diffusion_tie(block, "pmos", x - 1.9, x + right + 1.45, -1.75)
    block.rect(M1, x - 1.9, -1.9, x + right + 1.45, -1.6)
    block.stub("vdd", x + right + 1.3, -1.75, 0)


def code15_path(block, x_input, input_device, x_switch, switch):
    """Metal2 strap under the row from the input device's source bar to the code-15 switch's
    drain, a via on every source strip, via columns up every drain strip of the switch, and
    the switch's source taken to vss on a column at every source strip."""
    strap_y0, strap_y1 = -4.4, -2.4
    cell = pcell("nmos", w=f"{input_device[0]}u", l=f"{input_device[1]}u", ng=input_device[2])
    for s in shapes_on(cell, M1)[0::2]:
        cx = x_input + (s[0][0] + s[1][0]) / 2
        block.via(cx, -0.85, 0, 1)
        block.rect(M2, cx - 0.19, strap_y0, cx + 0.19, -0.66)

    cell = pcell("nmos", w=f"{switch[0]}u", l=f"{switch[1]}u", ng=switch[2])
    strips = shapes_on(cell, M1)
    height = max(b[1][1] for b in shapes_on(cell, ACTIV))
    right = max(b[1][0] for b in shapes_on(cell, ACTIV))
    for d in strips[1::2]:
        cx = x_switch + (d[0][0] + d[1][0]) / 2
        # the bar's own via sits at mid-height
        steps = int((height / 2 - 0.4) / 0.6)
        for k in list(range(-steps, 0)) + list(range(1, steps + 1)):
            block.via(cx, height / 2 + 0.6 * k, 0, 1)
        block.rect(M2, cx - 0.19, 0.21, cx + 0.19, height - 0.21)
    for s in strips[0::2]:
        block.stub("vss", x_switch + (s[0][0] + s[1][0]) / 2, -0.85, 0)
    drain_x = x_switch + right + 0.6
    block.rect(M2, drain_x - 0.19, strap_y0, drain_x + 0.19, height / 2)
    block.rect(M2, x_input - 1.0, strap_y0, drain_x + 0.19, strap_y1)


def out_stage():
    block = Block("azumo_out_core")
    # main and replica degeneration: (main length, replica length), 14 taps from code 15 down
    # and the end segment; main w=20u, replica w=2.5u at 8x the resistance
    segments = [(0.872, 0.874), (0.984, 0.987), (1.106, 1.109), (1.239, 1.241),
                (1.385, 1.387), (1.543, 1.547), (1.716, 1.719), (1.906, 1.909),
                (2.111, 2.116), (2.337, 2.341), (2.582, 2.587), (2.847, 2.853),
                (3.139, 3.146), (3.451, 3.459), (4.765, 4.775)]
    main_w, replica_w = 20, 2.5
    pair_pitch = 13.3
    switch_main = (40, 0.13, 8)
    switch_replica = (5, 0.13, 1)
    rl_length = 11.5                        # RL, and the replica's and the vref string's units
    rkb_length, rkb_count = 16, 12          # RKB, RUB, RLP and RPQ: 192 squares at w=0.5u
    rk2_length, rk2_count = 34.5, 4         # RK2: 138 squares at w=1u
    ru2_length, ru2_count = 40.25, 4        # RU2: 161 squares at w=1u
    rq_length, rq_count = 30, 16            # RQ: 480 squares at w=0.5u
    rvg_length, rvg_count = 40.375, 8       # RVG: 323 squares at w=1u
    rya_length, rya_count = 27.25, 8        # RYA: 218 squares at w=1u
    # (size, top plate, bottom plate, top strap on the left): the couplers' bottom plates on the
    # side that drives them, the filters' on the rail
    caps = [(73, "gm", "in"), (12.9, "q", "gm"), (12.9, "q", "g"), (36.5, "g", "vss"),
            (48, "cg", "out"), (48, "cu", "out"), (25.8, "olp", "vss"), (52, "pq", "vdd"),
            (26, "vref", "vss"), (26, "vcg", "vss"), (26, "vcp", "vdd")]
    # (kind, w, l, ng, gate, drain, source, tap, tie); tie is a substrate tie under an nmos
    # and a well tie under a pmos whose source is not on the rail
    devices = [
        # main leg; the input device comes first, beside the intermediate stage and the
        # coupling capacitor, and the gain switches are drawn right after it
        ("nmos", 144, 0.5, 16, "gm", "x", "s", False, True),
        ("nmos", 60, 0.13, 20, "vcg", "y", "x", False, True),
        ("pmos", 88, 1, 22, "pq", "x", "vdd", True, False),
        ("pmos", 360, 1, 72, "pf", "y", "vdd", True, False),
        ("pmos", 160, 0.3, 20, "vcp", "out", "y", False, True),
        ("pmos", 200, 0.13, 20, "cg", "x", "vdd", True, False),
        ("nmos", 60, 0.13, 10, "cu", "x", "vss", True, False),
        # gate path: precharge switch and pseudo-resistor (its own well on g)
        ("nmos", 1, 0.13, 1, "enb", "gm", "g", False, True),
        ("pmos", 4, 1, 1, "q", "gm", "g", True, False),
        "inverter",
        # mean servo
        ("nmos", 0.5, 10, 1, "vbn", "sva", "vss", True, False),
        ("pmos", 2, 4, 1, "sva", "sva", "vdd", True, False),
        ("pmos", 2, 4, 1, "sva", "svt", "vdd", True, False),
        ("pmos", 4, 1, 1, "olp", "sv1", "svt", False, True),
        ("pmos", 4, 1, 1, "vref", "gm", "svt", False, True),
        ("nmos", 2, 4, 1, "sv1", "sv1", "vss", True, False),
        ("nmos", 2, 4, 1, "sv1", "gm", "vss", True, False),
        # replica leg
        ("pmos", 11, 1, 3, "pq", "xr", "vdd", True, False),
        ("pmos", 45, 1, 9, "pf", "yr", "vdd", True, False),
        ("pmos", 20, 0.3, 2, "vcp", "f", "yr", False, True),
        ("nmos", 7.5, 0.13, 2, "vcg", "yr", "xr", False, True),
        ("nmos", 18, 0.5, 2, "g", "xr", "sr", False, True),
        # the catches' replicas
        ("pmos", 20, 0.13, 2, "kg", "h", "vdd", True, False),
        ("nmos", 1, 1, 1, "vbn", "kg", "vss", True, False),
        ("pmos", 4.35, 0.5, 1, "pp", "kn", "vdd", True, False),
        ("nmos", 6, 0.13, 1, "kn", "hn", "vss", True, False),
        # replica loop amplifier
        ("pmos", 10, 1, 2, "pf", "tail", "vdd", True, False),
        ("pmos", 10, 1, 2, "f", "d1", "tail", False, True),
        ("pmos", 10, 1, 2, "vref", "g", "tail", False, True),
        ("nmos", 10, 2, 2, "d1", "d1", "vss", True, False),
        ("nmos", 10, 2, 2, "d1", "g", "vss", True, False),
        # the source's gate: PTAT less flat
        ("pmos", 4.4, 1, 1, "vbp", "npt", "vdd", True, False),
        ("nmos", 4, 2, 1, "npt", "npt", "vss", True, False),
        ("nmos", 4, 2, 1, "npt", "pqd", "vss", True, False),
        ("pmos", 8, 1, 1, "pf", "pqd", "vdd", True, False),
        ("pmos", 2, 1, 1, "pqd", "pqd", "vdd", True, False),
        # flat-current mirrors and the fold unit
        ("nmos", 2.3, 1, 1, "vbn", "nf", "vss", True, False),
        ("nmos", 2.3, 1, 1, "vbc", "pp", "nf", False, True),
        ("pmos", 10, 0.5, 1, "pp", "vbc", "vdd", True, False),
        ("nmos", 2.3, 1, 1, "vbc", "vbc", "vb0", False, True),
        ("nmos", 2.3, 1, 1, "vb0", "vb0", "vss", True, False),
        ("pmos", 10, 0.5, 1, "pp", "pp", "vdd", True, False),
        ("nmos", 6, 1, 3, "vbn", "nfn", "vss", True, False),
        ("nmos", 6, 1, 3, "vbc", "pf", "nfn", False, True),
        ("pmos", 35, 1, 7, "pf", "pf", "vdd", True, False),
        # vref, and the two cascode gates
        ("pmos", 10, 1, 2, "pf", "vra", "vdd", True, False),
        ("pmos", 6, 0.3, 1, "vcp", "vref", "vra", False, True),
        ("pmos", 5, 0.5, 1, "pp", "vcg", "vdd", True, False),
        ("nmos", 2, 0.13, 1, "vcg", "vcg", "cgr", False, True),
        ("pmos", 3, 0.3, 1, "vcp", "vcp", "ya", False, True),
        ("nmos", 2, 2, 1, "vbn", "vcp", "vss", True, False),
    ]

    odd = lambda prefix: tuple(f"{prefix}{k}" for k in range(13, -1, -2))    # noqa: E731
    even = lambda prefix: tuple(f"{prefix}{k}" for k in range(12, -1, -2))   # noqa: E731
    top = block.channel(CHANNEL_Y, [
        "vss", "vdd", "vbp", None, "in", "gm", "x", "y", "s", "sr", "out", "vcg", "vcp", "pf",
        "pq", "pp", "xr", "yr", "g", "f", "nf", "vbc", "vb0", "nfn", "vbn", "vref", "vra", "cgr",
        "ya", "npt", "pqd", "tail", "d1", "h", "cg", "kg", "enb", "en", "q", "olp", "sva", "svt",
        "sv1", "cu", "hn", "kn",
        odd("a"), even("a"), odd("b"), even("b"),
        tuple(f"th{k}" for k in range(14, -1, -2)), tuple(f"th{k}" for k in range(13, -1, -2))])

    # row A: the input device, then the gain switches under the arrays, then the other devices
    kind, w, l, ng, gate, drain, source, tap, tie = devices[0]
    left, right = mos(block, kind, 2.0, 0, w, l, ng, gate, drain, source, tap, tie)
    array_x = right + 0.6 + 1.9 + 0.7 + 12.5 + 2.0

    # row B: the degeneration arrays interleaved with dummies over the switches
    y = top + 3.0
    # one cell of pair_pitch for each tap: main segment, replica segment, and under them
    # the pair of switches of the tap that joins them to the next pair
    x = resistor_across(block, array_x, y, replica_w, 2, "vss", "vss")
    pairs = []
    for k, (main_length, replica_length) in enumerate(segments):
        tap = 13 - k
        pairs.append(x)
        main_nets = ("s" if tap == 13 else f"a{tap + 1}", f"a{tap}" if tap >= 0 else "vss")
        replica_nets = ("sr" if tap == 13 else f"b{tap + 1}", f"b{tap}" if tap >= 0 else "vss")
        after = resistor_across(block, x, y, main_w, main_length, *main_nets)
        resistor_across(block, after, y, replica_w, replica_length, *replica_nets)
        x += pair_pitch
    x = resistor_across(block, x, y, main_w, 2, "vss", "vss") + 2.0
    strings_x = x

    # A single via is 9 ohm in the kit's extraction; through the channel alone, the code-15
    # path lost 3.7 dB of tz_full with wiring resistance (bench amp, tt).
    code15_path(block, 2.0, devices[0][1:4], array_x - pair_pitch + 2.0, switch_main)

    for k in range(15):
        tap = 14 - k
        sx = array_x - pair_pitch + 2.0 if tap == 14 else pairs[k - 1] + 2.0
        main_drain = "s" if tap == 14 else f"a{tap}"
        replica_drain = "sr" if tap == 14 else f"b{tap}"
        left, right = mos(block, "nmos", sx, 0, *switch_main, f"th{tap}", main_drain, "vss", True)
        mos(block, "nmos", right + 2.5, 0, *switch_replica, f"th{tap}", replica_drain, "vss", True)

    for device in devices[1:]:
        if device == "inverter":
            left, right = inverter(block, x + 2.4, 0, "en", "enb")
            x = right + 0.6 + 2.4
            continue
        kind, w, l, ng, gate, drain, source, tap, tie = device
        if kind == "pmos" and tie:
            x += 1.0
            left, right = mos(block, kind, x, 0, w, l, ng, gate, drain, source, tap)
            well_tie(block, x, right - 1.0 - x)
            x = right + 0.6 + (x - left) + 1.7
            continue
        left, right = mos(block, kind, x, 0, w, l, ng, gate, drain, source, tap, tie)
        x = right + 0.6 + (x - left) + (0.7 if tie else 0)
    row_a = x

    # row C: capacitors under the devices, strapped up
    x = 2.6
    for size, top_net, bottom_net, *flip in caps:
        x = cmim(block, x, -5.0 - size, size, top_net, bottom_net, *flip)[1] + 3.0
    row_c = x

    width = max(row_a, row_c)

    # The resistor strings lie over the devices beyond the capacitor row, since their rail stubs
    # run down across the whole channel and would meet the capacitors' straps.
    x = rppd_chains(block, max(strings_x, row_c), y, 2, rl_length, [
        ["out", "vss"],
        ["f"] + [None] * 7 + ["vss"],
        ["vref"] + [None] * 17 + ["vss"]])[1] + 1.0
    x = rppd_array(block, x, y, 0.5, rkb_length, rkb_count, "h", "cg")[1] + 1.0
    x = rppd_array(block, x, y, 1, rk2_length, rk2_count, "h", "kg")[1] + 1.0
    x = rppd_array(block, x, y, 0.5, rkb_length, rkb_count, "hn", "cu")[1] + 1.0
    x = rppd_array(block, x, y, 1, ru2_length, ru2_count, "kn", "hn")[1] + 1.0
    x = rppd_array(block, x, y, 0.5, rkb_length, rkb_count, "out", "olp")[1] + 1.0
    x = rppd_array(block, x, y, 0.5, rq_length, rq_count, "sr", "q")[1] + 1.0
    x = rppd_array(block, x, y, 0.5, rkb_length, rkb_count, "pqd", "pq")[1] + 1.0
    x = rppd_array(block, x, y, 1, rvg_length, rvg_count, "cgr", "vss")[1] + 1.0
    x = rppd_array(block, x, y, 1, rya_length, rya_count, "vdd", "ya")[1] + 1.0
    assert x < width, "the resistor strings run past the stage"

    block.draw_tracks(width, through=("vss", "vdd"), left=("in", "vbp"))
    block.check_shorts()
    return block


# ---- azumo_amp: the stages side by side, their shared tracks meeting at the joins ----

def amp(stages):
    cell = gdstk.Cell("azumo_amp")
    x = 0.0
    offsets = []
    for stage in stages:
        cell.add(gdstk.Reference(stage.cell, (x, 0)))
        offsets.append(x)
        x += stage.width
    first, _, last = stages
    for net in ("vdd", "vss", "in", "vbp"):
        label(cell, first, net)
    for net in ["out", "vbn", "en"] + [f"th{k}" for k in range(15)]:
        label(cell, last, net, dx=offsets[2])
    return cell


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    stage_tia = tia()
    write(standalone(stage_tia, "azumo_tia", ["vdd", "vss", "in", "out", "vbp"]),
          f"{out}/azumo_tia.gds")
    stage_mid = mid()
    write(standalone(stage_mid, "azumo_mid", ["vdd", "vss", "in", "out", "vbp"]),
          f"{out}/azumo_mid.gds")
    stage_out = out_stage()
    write(standalone(stage_out, "azumo_out", ["vdd", "vss", "in", "out", "vbn", "vbp", "en"] +
                     [f"th{k}" for k in range(15)]), f"{out}/azumo_out.gds")
    write(amp([stage_tia, stage_mid, stage_out]), f"{out}/azumo_amp.gds")
