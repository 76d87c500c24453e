import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Drawing, um  # noqa: E402

# the p half is drawn left of x = 0 and the n half is its mirror image; half nets:
# vin, vout, xs (summing node), bsa, bsb, bf (bottom plates), g1, gb (boosted gates), rph_a .. rnh_b
HALVES = {
    "p": {"vin": "vinp", "vout": "voutp", "xs": "xp", "rph_a": "rph_ap", "rph_b": "rph_bp",
          "rnh_a": "rnh_ap", "rnh_b": "rnh_bp"},
    "n": {"vin": "vinn", "vout": "voutn", "xs": "xn", "rph_a": "rph_an", "rph_b": "rph_bn",
          "rnh_a": "rnh_an", "rnh_b": "rnh_bn"},
}

# device sizes, as in cells/switches.spice
# name: (type, w um, l um, ng, drain, gate, source, body)
DEVICES = {
    "Mz": ("n", 10, 0.3, 2, "vout", "p1", "vcm", "vss"),
    "Ms": ("n", 10, 0.13, 2, "bf", "gb", "vout", "vss"),
    "Ma": ("n", 8, 0.13, 2, "vin", "g1", "bsa", "vss"),
    "Mb": ("n", 8, 0.13, 2, "vin", "g1", "bsb", "vss"),
    "Mf": ("n", 16, 0.13, 4, "vin", "g1", "bf", "vss"),
    "Mrn_a": ("n", 14, 0.13, 4, "bsa", "rnh_a", "vrefn", "vss"),
    "Mrn_b": ("n", 14, 0.13, 4, "bsb", "rnh_b", "vrefn", "vss"),
    "Mrp_a": ("p", 36, 0.13, 9, "bsa", "rph_a", "vrefp", "vdda"),
    "Mrp_b": ("p", 36, 0.13, 9, "bsb", "rph_b", "vrefp", "vdda"),
    "Mt": ("n", 8, 0.13, 2, "xs", "p1e", "vcmi", "vss"),
}
# boot_gate, its nets s, g, ck, ckb given by the instance; bt, bb, n3, gc its own
BOOT = {
    "M1": ("p", 2, 0.13, 1, "vddd", "g", "bt", "bt"),
    "M2": ("n", 4, 0.13, 2, "bb", "ckb", "vss", "vss"),
    "M3": ("p", 6, 0.13, 2, "g", "n3", "bt", "bt"),
    "M4": ("n", 6, 0.13, 2, "bb", "g", "s", "vss"),
    "M4b": ("n", 1, 0.13, 1, "s", "ck", "bb", "vss"),
    "M5": ("p", 1, 0.13, 1, "n3", "ck", "vddd", "vddd"),
    "M6": ("n", 2, 0.13, 1, "n3", "ck", "bb", "vss"),
    "M7": ("n", 1, 0.13, 1, "n3", "g", "bb", "vss"),
    "M9": ("n", 3, 0.13, 1, "gc", "ckb", "vss", "vss"),
}
BOOTS = {"a": {"s": "vin", "g": "g1", "ck": "p1", "ckb": "p1b"},
         "b": {"s": "vout", "g": "gb", "ck": "p2", "ckb": "p2b"}}
for prefix, given in BOOTS.items():
    for name, (kind, w, l, ng, *nets) in BOOT.items():
        nets = [given.get(n, n if n in ("vddd", "vss") else f"{prefix}.{n}") for n in nets]
        DEVICES[f"{prefix}.{name}"] = (kind, w, l, ng, *nets)

# switch rows from the bottom up, one PCell a token; a change of body starts a new well
# row 0 source and drain tracks from the bottom up: Cf's plate beside the output it joins in p2, and
# the input on top, next to its devices, above a grounded track
ROW0_TRACKS = "bf vout vcm bsa bsb vss vin".split()
ROWS = [
    ("n", "Mz Ms Mf Ma Mb".split()),
    ("n", "a.M2 a.M4 a.M4b a.M6 a.M7 a.M9 b.M9 b.M7 b.M6 b.M4b b.M4 b.M2".split()),
    ("p", "a.M1 a.M3 a.M5 b.M5 b.M3 b.M1".split()),
]
# DAC switches on top, next to the drivers above the leaf, to keep their gate lines short
DAC_ROWS = [
    ("n", "Mrn_a Mrn_b".split()),
    ("p", "Mrp_a Mrp_b".split()),
]

# Metal3 trunks, from the array outwards; the nets of the p1e switch below the array come first and
# spare columns keep their tracks clear of the rows' tracks at the same heights and Cf's plate apart.
# The input runs outermost, next to its devices, with the grounded trunk between it and the rest.
TRUNKS = ("vcmi p1e - - bf - bsa bsb vrefn vrefp vdda vcm p1 p1b p2 p2b g1 gb rnh_a rnh_b rph_a rph_b "
          "vddd a.n3 a.gc b.n3 b.gc a.bb b.bb a.bt b.bt vout vss vin").split()
SHARED = "vss vddd vdda vrefp vrefn vcm p1e p1 p1b p2 p2b".split()
# Each input couples about 2 fF to its own Cf plate through the Metal1 strips of the Cf sampling
# switch and 0.8 fF to the output switch's boot-gate nets, all on the output in p2. The other
# input runs beside the plate's trunk, in the spare column next to it, for a length that matches
# them, so a moving differential input puts no charge on either output. The two lines cross the leaf above the array at heights that give both inputs
# the same load, and each leaves its own trunk at the upper height, clear of the boost cap's
# bottom-plate track below, which follows the output in p2.
CROSS_COLUMN = 3
CROSS_BOTTOM = -3.6         # lower end beside the bf trunk, set from the extraction
CROSS_Y = {"p": 79.2, "n": 79.8}
CROSS_JOG = 5.5             # from the own trunk, past that track's end
TOP_PORTS = SHARED + "vin rnh_a rnh_b rph_a rph_b".split()
BOTTOM_PORTS = ["vout", "vcmi"]

PITCH = 0.6        # track pitch
COLUMN = 0.8       # trunk pitch
TRACK = 0.2        # track and trunk width
GAP = 0.4          # between units
BF_GAP = 1.0
WELL_GAP = 3.8     # between wells on different nets (NBL.c with the taps' nBuLay)

# capacitor array: 6 x 4 units, the active 2 x 2 of each half in the middle rows
UNIT = 15.22
PLATE = UNIT + 1.2          # Metal5 bottom plate of the PCell
SPACE = 3.7                 # between plates: room for the summing-node trunk and its TopMetal1 spacing
PERIOD = PLATE + SPACE
MOAT = 0.6                  # active plate to the grounded Metal5 around it
EDGE = 2.5                  # grounded Metal5 beyond the outer dummies
LEFT = -3 * PERIOD + SPACE / 2
# (column, row) of each active unit and its bottom plate; Cs halves on one diagonal, Cf on the other
ACTIVE = {(1, 2): "bsa", (2, 1): "bsb", (1, 1): "bf", (2, 2): "bf"}
# each bottom plate leaves through the gap beside it (+1 above, -1 below), bsb and bsa through the
# outer gaps and both Cf units through the middle one, on narrow Metal4 under the grounded Metal5;
# x of its drop into the gap from the plate's left edge, clear of the top-plate square at the centre
PLATE_EXIT = {(1, 2): (1, 1.5), (2, 1): (-1, 5.5), (1, 1): (1, 1.5), (2, 2): (-1, 5.5)}
PLATE_LINE = 0.4
# Cs units: a Metal4 finger of this length under the moat beside the summing-node trunk, which
# matches the Cf side's wiring to the summing node (Cs/Cf parasitic ratio)
TRIM = 3.1
TRUNK_WIDTH = 1.7           # summing-node TopMetal1
XS = LEFT + 2 * PERIOD - SPACE / 2
ARRAY_TOP = 3 * PERIOD + PLATE

drawing = Drawing("mdac")
box, via, pcell, place, shapes_of = drawing.box, drawing.via, drawing.pcell, drawing.place, drawing.shapes_of
top = drawing.top
half = drawing.layout.create_cell("mdac_half")
drawing.top = half

tracks = {}   # (band, net) -> [y, x1, x2, metal, width]


def link(band, net, y, x, metal="Metal2", width=TRACK):
    t = tracks.setdefault((band, net), [y, x, x, metal, width])
    t[1], t[2] = min(t[1], x), max(t[2], x)


def unique(nets):
    return list(dict.fromkeys(nets))


def facing(a, b):
    """Nets of the outer strips that face each other across the gap between units a and b."""
    return {a[6] if a[3] % 2 == 0 else a[4], b[6]}


def row(band, kind, tokens, right, base, order=None):
    """A row of PCells ending at x = right; source and drain tracks below, gate tracks above."""
    units = [DEVICES[t] for t in tokens]
    cells = [pcell("nmos" if k == "n" else "pmos", w=um(w), l=um(l), ng=ng) for k, w, l, ng, *_ in units]
    sizes = [max(b.right for b in shapes_of(c, "Activ")) for c in cells]
    # Cf's plate keeps a wider gap to every strip but the output's
    gaps = [WELL_GAP if kind == "p" and a[7] != b[7] else
            BF_GAP if "bf" in facing(a, b) and not facing(a, b) <= {"bf", "vout"} else GAP
            for a, b in zip(units, units[1:])]
    x = right - sum(sizes) - sum(gaps)
    lefts = []
    for size, gap in zip(sizes, gaps + [0]):
        lefts.append(x)
        x += size + gap
    sd_nets = order or unique([n for u in units for n in (u[6], u[4])])
    gate_nets = unique([u[5] for u in units])
    sd_y = [base + 1.45 + i * PITCH for i in range(len(sd_nets))]
    dev_y = sd_y[-1] + 0.75
    wmax = max(u[1] / u[3] for u in units)
    gate_y = [dev_y + wmax + 1.1 + i * PITCH for i in range(len(gate_nets))]

    def track(net, gate):
        return gate_y[gate_nets.index(net)] if gate else sd_y[sd_nets.index(net)]

    for (_, w, _, ng, d, g, s, _), c, x in zip(units, cells, lefts):
        fw = w / ng
        *strips, gate = drawing.mos(c, x, dev_y, fw, (d, g, s), track)
        for net, cx, ty in strips:
            link(band, net, ty, cx)
        link(band + ".gate", gate[0], gate[2], gate[1])
    # a grounded track of its own between the input and the rest
    for net in set(sd_nets) - {n for u in units for n in (u[6], u[4])}:
        for x in (lefts[0], lefts[-1] + sizes[-1]):
            link(band, net, sd_y[sd_nets.index(net)], x)

    # body ties: a substrate tap along an n row, one n-well and tap a body net in a p row
    if kind == "n":
        x1, x2 = lefts[0] - 1, lefts[-1] + sizes[-1] + 1
        place(pcell("ptap1", w=um(x2 - x1), l="1u"), x1, base)
        for i in range(int(x2 - x1) // 2):
            via("Via1", x1 + 1 + 2 * i, base + 0.5)
            link(band + ".tap", "vss", base + 0.5, x1 + 1 + 2 * i)
        return gate_y[-1] + 1.2
    groups = []
    for u, x, size in zip(units, lefts, sizes):
        if groups and groups[-1][0] == u[7]:
            groups[-1][2] = x + size
        else:
            groups.append([u[7], x, x + size])
    for body, x1, x2 in groups:
        tap = x1 - 0.9
        place(pcell("ntap1", w=um(x2 - tap), l="1u"), tap, base)
        box("NWell", tap - 0.5, base - 0.5, x2 + 0.5, dev_y + wmax + 0.5)
        box("pSD", x1 - 0.2, dev_y - 0.3, x2 + 0.2, dev_y + wmax + 0.3)
        if body not in sd_nets:
            assert len(groups) == 1, f"{band}: {body} has no track of its own"
            for i in range(int(x2 - tap) // 2):
                via("Via1", tap + 1 + 2 * i, base + 0.5)
                link(band + ".tap", body, base + 0.5, tap + 1 + 2 * i)
            continue
        # the tap rises on Metal1 to the body's own source track, left of the first unit
        ty = sd_y[sd_nets.index(body)]
        rx = x1 - 0.35
        box("Metal1", rx - 0.13, base + 0.5, rx + 0.13, ty + 0.145)
        via("Via1", rx, ty)
        link(band, body, ty, rx)
    return gate_y[-1] + 1.2


# the array
def column_x(c):
    return LEFT + c * PERIOD


for c in range(3):
    for r in range(4):
        x, y = column_x(c), r * PERIOD
        place(pcell("cmim", w=um(UNIT), l=um(UNIT)), x + 0.6, y + 0.6)
        if (c, r) in ACTIVE:
            continue
        # dummy: top plate to the grounded Metal5 outside the array
        cx, cy = x + PLATE / 2, y + PLATE / 2
        if r in (0, 3):
            sign = -1 if r == 0 else 1
            end = -EDGE + 0.8 if r == 0 else ARRAY_TOP + EDGE - 0.8
            box("TopMetal1", cx - 1, cy + sign * (PLATE / 2 - 1.0), cx + 1, end)
            via("TopVia1", cx, end - sign * 0.63, 0.42)
        else:
            box("TopMetal1", x + 1.0, cy - 1, LEFT - EDGE + 0.8, cy + 1)
            via("TopVia1", LEFT - EDGE + 0.8 + 0.63, cy, 0.42)

grid = db.Region(db.DBox(LEFT - EDGE, -EDGE, 0, ARRAY_TOP + EDGE).to_itype(0.001))
for (c, r) in ACTIVE:
    x, y = column_x(c), r * PERIOD
    grid -= db.Region(db.DBox(x - MOAT, y - MOAT, x + PLATE + MOAT, y + PLATE + MOAT).to_itype(0.001))
half.shapes(drawing.layer["Metal5"]).insert(grid)

# bottom plates: a row of vias along the plate's edge, a drop across the moat, a line in the gap
for (c, r), net in ACTIVE.items():
    x, y = column_x(c), r * PERIOD
    side, drop = PLATE_EXIT[(c, r)]
    edge = y + PLATE if side > 0 else y
    vy = edge - side * 0.7
    gy = edge + side * SPACE / 2
    box("Metal4", x + drop - 0.25, vy - 0.25, x + drop + 6.65, vy + 0.25)
    for i in range(8):
        via("Via4", x + drop + i * 0.8, vy)
    box("Metal4", x + drop - PLATE_LINE / 2, vy, x + drop + PLATE_LINE / 2, gy)
    link(f"gap{gy:.0f}", net, gy, x + drop, "Metal4", PLATE_LINE)
    if net != "bf":
        fx = x + PLATE + 0.3 if c == 1 else x - 0.3
        box("Metal4", min(fx, x + drop), vy - 0.25, max(fx, x + drop), vy + 0.25)
        box("Metal4", fx - 0.2, vy, fx + 0.2, vy - side * TRIM)
for i, y in enumerate((PERIOD / 2, 3 * PERIOD + PLATE / 2)):
    for j in range(3):
        via("Via4", LEFT - EDGE + 0.5 + j * 0.6, y)
    link(f"grid{i}", "vss", y, LEFT - EDGE + 1.7, "Metal4", 0.4)

# summing node: a TopMetal1 square on the four inner corners, and a trunk straight down
centre_y = 2 * PERIOD - SPACE / 2
reach = SPACE / 2 + 0.65 + 2.0     # 2 um on each plate keeps the necks at the corners wide (TM1.a)
box("TopMetal1", XS - reach, centre_y - reach, XS + reach, centre_y + reach)
BOTTOM = -14.5
box("TopMetal1", XS - TRUNK_WIDTH / 2, BOTTOM, XS + TRUNK_WIDTH / 2, centre_y)
# a stub up between the upper units, so that they see the trunk as the lower ones do
box("TopMetal1", XS - TRUNK_WIDTH / 2, centre_y, XS + TRUNK_WIDTH / 2, 3 * PERIOD + 2.0)
# grounded TopMetal1 beside it below the array, on grounded Metal5
side = TRUNK_WIDTH + 1.7
for dx in (-side, side):
    box("TopMetal1", XS + dx - TRUNK_WIDTH / 2, BOTTOM, XS + dx + TRUNK_WIDTH / 2, 1.0)
    for i in range(6):
        via("TopVia1", XS + dx, -1.5 - i * 2.0, 0.42)

# p1e top-plate switch below the array, left of the trunk
base = -12.6
mt_right = XS - side - TRUNK_WIDTH / 2 - 2.5
row("mt", "n", ["Mt"], mt_right, base)
xs_y, xs_track = tracks[("mt", "xs")][0], tracks[("mt", "xs")]
xs_track[2] = XS
drawing.stack("Metal2", "TopMetal1", XS, xs_y)
# the stack's own Metal3 and Metal4 pads are under the minimum area
for metal in ("Metal3", "Metal4"):
    box(metal, XS - 0.2, xs_y - 0.2, XS + 0.2, xs_y + 0.2)
shield_x1, shield_x2 = XS - side - TRUNK_WIDTH / 2 - 0.3, XS + side + TRUNK_WIDTH / 2 + 0.3
box("Metal5", shield_x1, xs_y + 1.0, shield_x2, -EDGE + 0.01)
box("Metal5", shield_x1, BOTTOM, shield_x2, xs_y - 1.0)
box("Metal5", shield_x1, xs_y - 1.0, XS - 0.9, xs_y + 1.0)
box("Metal5", XS + 0.9, xs_y - 1.0, shield_x2, xs_y + 1.0)
link("bottom", "vcmi", BOTTOM + 1.0, 0.0, "Metal4")

# switch rows and the boot_gate extras, left of the trunks
TRUNK_X = {net: LEFT - EDGE - 1.5 - i * COLUMN for i, net in enumerate(TRUNKS) if net != "-"}
ROWS_RIGHT = min(TRUNK_X.values()) - 1.5
y = base
for index, (kind, tokens) in enumerate(ROWS):
    y = row(f"row{index}", kind, tokens, ROWS_RIGHT, y, ROW0_TRACKS if index == 0 else None)


# M8 in its isolated p-well: isolbox ring on vddd, the well tied to gc, drain g up, gc down
ISO_W, ISO_L = 7.6, 4.8
M8_Y = 1.45        # the tap's pSD stays 0.3 from the gate (pSD.j)


def isolated(prefix, x, y, g_y, vddd_y, gc_y):
    ox, oy = x + 1.05, y + 1.05
    place(pcell("isolbox", w=um(ISO_W), l=um(ISO_L), cont_ring="O"), ox, oy)
    place(pcell("ptap1", w="1.32u", l="0.5u"), ox + 0.69, oy + 0.59)
    place(pcell("nmos", w="6u", l="0.13u", ng=2), ox + 0.69, oy + M8_Y)
    for sx in (0.76, 1.78):
        box("Metal1", ox + sx, oy + 0.9, ox + sx + 0.16, oy + M8_Y)
    gate = oy + M8_Y + 3.0 + 0.18
    box("GatPoly", ox + 0.945, gate, ox + 1.755, gate + 0.44)
    for cx in (1.095, 1.605):
        via("Cont", ox + cx, gate + 0.22, 0.16)
    box("Metal1", ox + 0.965, gate + 0.09, ox + 1.735, gate + 0.35)
    box("Metal1", ox + 1.22, gate + 0.09, ox + 1.48, oy + 5.95)
    box("Metal1", ox + 1.35 - 0.13, oy + 2.9 - 0.145, ox + 1.35 + 0.13, oy + 2.9 + 0.145)
    via("Via1", ox + 1.35, oy + 2.9)
    box("Metal2", ox + 1.25, oy + 2.755, ox + 1.45, g_y)
    link(f"iso.{prefix}.g", BOOTS[prefix]["g"], g_y, ox + 1.35)
    via("Via1", ox + 1.35, oy + 0.84)
    box("Metal2", ox + 1.25, oy + 0.985, ox + 1.45, gc_y)
    link(f"iso.{prefix}.gc", f"{prefix}.gc", gc_y, ox + 1.35)
    via("Via1", ox + 0.3, oy + ISO_W - 2.1 + 0.54)
    box("Metal2", ox + 0.2, oy + ISO_W - 2.1 + 0.395, ox + 0.4, vddd_y)
    link(f"iso.{prefix}.vddd", "vddd", vddd_y, ox + 0.3)


iso_y = y + 3.5 + 2 * PITCH
above = iso_y + ISO_W + 1.0
box_b = ROWS_RIGHT - ISO_L
box_a = box_b - ISO_L - 3.0
isolated("b", box_b, iso_y, above, above + PITCH, iso_y - 1.0)
isolated("a", box_a, iso_y, above + 2 * PITCH, above + 3 * PITCH, iso_y - 1.0 - PITCH)
y = above + 3 * PITCH + 1.5

# boost capacitors above, plates brought to Metal4 tracks on their right
CB = 20.0
for prefix in ("a", "b"):
    x = ROWS_RIGHT - 2.5 - CB - 0.6
    place(pcell("cmim", w=um(CB), l=um(CB)), x + 0.6, y + 0.6)
    sx = x + CB + 1.2 + 1.5
    sy = y + CB / 2 + 3.0
    drawing.stack("Metal4", "TopMetal1", sx, sy)
    box("TopMetal1", x + CB - 2.0, sy - 1.0, sx + 0.82, sy + 1.0)
    link(f"cap.{prefix}.bt", f"{prefix}.bt", sy, sx, "Metal4")
    by = y + CB / 2 - 3.0
    for i in range(6):
        via("Via4", x + CB - 6.0 + i * 0.8, by)
    link(f"cap.{prefix}.bb", f"{prefix}.bb", by, x + CB - 6.0, "Metal4")
    y += CB + 1.2 + 2.5
for index, (kind, tokens) in enumerate(DAC_ROWS):
    y = row(f"dac{index}", kind, tokens, ROWS_RIGHT, y)

# shared nets on Metal4 lines above the array, each half drawing its side up to the axis
bus_y = ARRAY_TOP + EDGE + 1.5
for i, net in enumerate(SHARED):
    link("bus", net, bus_y + i * COLUMN, 0.0, "Metal4")
TOP = max(y, bus_y + len(SHARED) * COLUMN + 1.0)

# trunks
for net, tx in TRUNK_X.items():
    ys = [t[0] for (band, n), t in tracks.items() if n == net]
    assert ys, f"{net}: no track"
    y1, y2 = min(ys) - 0.3, max(ys) + 0.3
    if net in TOP_PORTS:
        y2 = TOP
    if net in BOTTOM_PORTS:
        y1 = BOTTOM
    box("Metal3", tx - TRACK / 2, y1, tx + TRACK / 2, y2)
    for (band, n), t in tracks.items():
        if n == net:
            t[1], t[2] = min(t[1], tx), max(t[2], tx)
            via("Via2" if t[3] == "Metal2" else "Via3", tx, t[0])
loose = {n for (band, n) in tracks if n not in TRUNK_X and sum(n == m for _, m in tracks) > 1}
assert not loose, f"nets without a trunk: {loose}"

drawn = {}
for (band, net), (ty, x1, x2, metal, width) in tracks.items():
    shape = db.DBox(x1 - 0.3, ty - width / 2, max(x2, x1 + 0.2) + 0.3, ty + width / 2)
    for other, (onet, oshape) in drawn.items():
        if other[0] == metal and onet != net and shape.enlarged(0.21, 0.21).overlaps(oshape):
            raise AssertionError(f"{net} and {onet} tracks touch on {metal} at y {ty:.2f}")
    drawn[(metal, band, net)] = (net, shape)
    box(metal, shape.left, shape.bottom, shape.right, shape.top)

# both halves into the top cell, flat, then ports
drawing.top = top
for mirror in (False, True):
    trans = db.ICplxTrans(db.Trans(db.Trans.M90)) if mirror else db.ICplxTrans()
    for layer in drawing.layout.layer_indexes():
        for shape in half.shapes(layer).each():
            top.shapes(layer).insert(shape, trans)
    for inst in half.each_inst():
        top.insert(inst.cell_inst.transformed(trans))
drawing.layout.delete_cell(half.cell_index())


# cross-coupled input lines, drawn after the mirror since they differ by side
cross_x = LEFT - EDGE - 1.5 - CROSS_COLUMN * COLUMN
for side, sign in (("p", -1), ("n", 1)):
    own_x = sign * -TRUNK_X["vin"]
    drop_x = sign * cross_x
    line_y, start_y = CROSS_Y[side], max(CROSS_Y.values())
    jog_x = own_x - sign * CROSS_JOG
    box("Metal4", own_x + sign * 0.3, start_y - TRACK / 2, jog_x - sign * TRACK / 2, start_y + TRACK / 2)
    box("Metal4", jog_x - TRACK / 2, line_y - TRACK / 2, jog_x + TRACK / 2, start_y + TRACK / 2)
    box("Metal4", jog_x + sign * TRACK / 2, line_y - TRACK / 2, drop_x - sign * 0.3, line_y + TRACK / 2)
    box("Metal3", drop_x - TRACK / 2, CROSS_BOTTOM, drop_x + TRACK / 2, line_y + 0.3)
    via("Via3", own_x, start_y)
    via("Via3", drop_x, line_y)


def port(name, metal, x1, y1, x2, y2):
    drawing.pin(name, metal, db.DBox(x1, y1, x2, y2))


for side, sign in (("p", -1), ("n", 1)):
    names = HALVES[side]
    for net in TOP_PORTS:
        if net in SHARED and side == "n":
            continue
        tx = sign * -TRUNK_X[net]
        port(names.get(net, net), "Metal3", tx - TRACK / 2, TOP - 1.0, tx + TRACK / 2, TOP)
    tx = sign * -TRUNK_X["vout"]
    port(names["vout"], "Metal3", tx - TRACK / 2, BOTTOM, tx + TRACK / 2, BOTTOM + 1.0)
    port(names["xs"], "TopMetal1", sign * -XS - TRUNK_WIDTH / 2, BOTTOM, sign * -XS + TRUNK_WIDTH / 2, BOTTOM + 2.0)
tx = TRUNK_X["vcmi"]
port("vcmi", "Metal3", tx - TRACK / 2, BOTTOM, tx + TRACK / 2, BOTTOM + 1.0)

drawing.write(globals().get("out", "build/layout/mdac.gds"))
