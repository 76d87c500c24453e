import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Drawing, um  # noqa: E402

# device sizes, as in cells/ota_core.spice, ota_main.spice, boost_n.spice, boost_p.spice and cmfb.spice
# name: (type, w um, l um, ng, drain, gate, source); bodies go to vdda (p) and vss (n)
DEVICES = {
    "Mt": ("p", 320, 0.5, 32, "tail", "vbp", "vdda"),
    "M1": ("p", 120, 0.2, 12, "fnn", "inp", "tail"),
    "M2": ("p", 120, 0.2, 12, "fnp", "inn", "tail"),
    "Mspf": ("n", 192, 1, 32, "fnp", "vbn", "vss"),
    "Mspc": ("n", 96, 1, 16, "fnp", "cmi", "vss"),
    "Msnf": ("n", 192, 1, 32, "fnn", "vbn", "vss"),
    "Msnc": ("n", 96, 1, 16, "fnn", "cmi", "vss"),
    "Mcnp": ("n", 60, 0.5, 10, "outp", "cgn_p", "fnp"),
    "Mcnn": ("n", 60, 0.5, 10, "outn", "cgn_n", "fnn"),
    "Mcpp": ("p", 100, 0.25, 10, "outp", "cgp_p", "fpp"),
    "Mcpn": ("p", 100, 0.25, 10, "outn", "cgp_n", "fpn"),
    "Mpp": ("p", 160, 0.5, 16, "fpp", "vbp", "vdda"),
    "Mpn": ("p", 160, 0.5, 16, "fpn", "vbp", "vdda"),
    "MN0": ("n", 12, 6, 1, "ibias", "ibias", "n0s"),  # one finger: the mirror was trimmed with its Vth
    "MN1": ("n", 8.1, 6, 1, "vbp", "ibias", "vss"),
    "MP1": ("p", 10, 0.5, 1, "vfpref", "vbp", "vdda"),
    "MP1c": ("p", 6.25, 0.25, 1, "vbp", "vbcp", "vfpref"),
    "MN2": ("n", 6, 6, 1, "vbcp", "ibias", "vss"),
    "MPb": ("p", 2.2, 2, 1, "vbcp", "vbcp", "vdda"),
    "MP3": ("p", 10, 0.5, 1, "p3", "vbp", "vdda"),
    "MP3c": ("p", 6.25, 0.25, 1, "vbn", "vbcp", "p3"),
    "MP3t": ("p", 10, 0.5, 1, "t3", "vbp", "vdda"),
    "MP3i": ("p", 7.5, 0.2, 1, "vfnref", "vcmi", "t3"),
    "MNrc": ("n", 3.75, 0.5, 1, "vbn", "vbcn", "vfnref"),
    "MNr": ("n", 18, 1, 3, "vfnref", "vbn", "vss"),
    "MP4": ("p", 5, 0.5, 1, "vbcn", "vbp", "vdda"),
    "MNb": ("n", 0.75, 4, 1, "vbcn", "vbcn", "vss"),
    "MP5": ("p", 5, 0.5, 1, "vcmi", "vbp", "vdda"),
    "MNc": ("n", 16, 2, 4, "vcmi", "vcmi", "vss"),
    "bn.MT": ("p", 36, 0.5, 4, "bn.bt", "vbp", "vdda"),
    "bn.M1": ("p", 8, 0.5, 2, "bn.bfn", "fnp", "bn.bt"),
    "bn.M2": ("p", 8, 0.5, 2, "bn.bfp", "fnn", "bn.bt"),
    "bn.MR": ("p", 9, 0.5, 2, "vss", "vfnref", "bn.bt"),
    "bn.MS1": ("n", 18, 1, 3, "bn.bfn", "vbn", "vss"),
    "bn.MS2": ("n", 18, 1, 3, "bn.bfp", "vbn", "vss"),
    "bn.MC1": ("n", 2.4, 0.3, 1, "bno_p", "vbcn", "bn.bfn"),
    "bn.MC2": ("n", 2.4, 0.3, 1, "bno_n", "vbcn", "bn.bfp"),
    "bn.MD1": ("p", 5, 0.25, 1, "bno_p", "vbcp", "bn.bpp"),
    "bn.MD2": ("p", 5, 0.25, 1, "bno_n", "vbcp", "bn.bpn"),
    "bn.MP1": ("p", 8, 0.5, 1, "bn.bpp", "vbp", "vdda"),
    "bn.MP2": ("p", 8, 0.5, 1, "bn.bpn", "vbp", "vdda"),
    "bp.MT": ("n", 30, 1, 5, "bp.bt", "vbn", "vss"),
    "bp.M1": ("n", 8, 0.3, 2, "bp.bfn", "fpp", "bp.bt"),
    "bp.M2": ("n", 8, 0.3, 2, "bp.bfp", "fpn", "bp.bt"),
    "bp.MR": ("n", 8, 0.3, 2, "vdda", "vfpref", "bp.bt"),
    "bp.MP1": ("p", 18.67, 0.5, 2, "bp.bfn", "vbp", "vdda"),
    "bp.MP2": ("p", 18.67, 0.5, 2, "bp.bfp", "vbp", "vdda"),
    "bp.MD1": ("p", 5, 0.25, 1, "bpo_p", "vbcp", "bp.bfn"),
    "bp.MD2": ("p", 5, 0.25, 1, "bpo_n", "vbcp", "bp.bfp"),
    "bp.MC1": ("n", 2.4, 0.3, 1, "bpo_p", "vbcn", "bp.bnp"),
    "bp.MC2": ("n", 2.4, 0.3, 1, "bpo_n", "vbcn", "bp.bnn"),
    "bp.MS1": ("n", 6, 1, 1, "bp.bnp", "vbn", "vss"),
    "bp.MS2": ("n", 6, 1, 1, "bp.bnn", "vbn", "vss"),
    "cm.Mr": ("n", 3, 0.13, 1, "cmo", "p1", "vbn"),
    "cm.Md": ("n", 1.6, 0.13, 1, "cmo", "p1b", "cmo"),
    "cm.Mip": ("p", 1, 0.13, 1, "p1b", "p1", "vdda"),
    "cm.Min": ("n", 0.5, 0.13, 1, "p1b", "p1", "vss"),
    "Mpi": ("p", 1, 0.13, 1, "pdb", "pd", "vdda"),
    "Mni": ("n", 0.5, 0.13, 1, "pdb", "pd", "vss"),
    "Mci": ("n", 1, 0.13, 1, "ibias", "pd", "vss"),
    "Mcp": ("p", 0.5, 0.13, 1, "vbp", "pdb", "vdda"),
    "Mcn": ("n", 0.5, 0.13, 1, "vbn", "pd", "vss"),
}

# rppd: (w um, l um, far end, near end); drawn upright, the near end at the bottom
RESISTORS = {
    "Rn0": (2, 4.4, "vss", "n0s"),
}

# cap_cmim: (side um, top plate, bottom plate)
CAPACITORS = {
    "Ccmi": (14.09, "vcmi", "vss"),
    "bn.CC1": (4.03, "bno_p", "vss"),
    "bn.CC2": (4.03, "bno_n", "vss"),
    "bp.CC1": (5.72, "bpo_p", "vss"),
    "bp.CC2": (5.72, "bpo_n", "vss"),
    "cm.Ccp": (9.95, "cmo", "outp"),
    "cm.Ccn": (9.95, "cmo", "outn"),
}


def mirrored(left):
    # the right half is the left half mirrored, with the p and n sides exchanged
    swap = {"Mspf": "Msnf", "Msnf": "Mspf", "Mspc": "Msnc", "Msnc": "Mspc", "Mpp": "Mpn", "Mpn": "Mpp"}
    return left + [swap.get(t, t) for t in reversed(left)]


def swapped(row):
    swap = {"Mspf": "Msnf", "Msnf": "Mspf", "Mspc": "Msnc", "Msnc": "Mspc", "M1": "M2", "M2": "M1"}
    return [swap.get(t, t) for t in row]


# rows from the bottom up; each token is one unit of a device ("-" a dummy), and a device's
# fingers are shared equally among its tokens
sinks = ["-"] + mirrored("Mspf Msnf Mspc Msnf Mspf Msnc Mspf Msnf Mspc Msnf Mspf Msnc".split()) + ["-"]
quad = "- M1 M1 M1 M2 M2 M2 -".split()
sources = ["-"] + mirrored(("Mt Mpp Mt Mpn " * 4).split()) + ["-"]
ROWS = [
    ("n", "- MN1 MN0 MN2 - MNb - MNc MNc MNc MNc - MNrc cm.Md cm.Mr cm.Min - MNr MNr MNr -".split()),
    ("n", sinks),
    ("n", swapped(sinks)),
    ("n", "- bn.MC1 bn.MS1 bn.MS2 bn.MS1 -".split() + "Mcnp Mcnn Mcnn Mcnp".split() * 5
     + "- bn.MS2 bn.MS1 bn.MS2 bn.MC2 -".split()),
    ("p", "- MP3i - bn.MR bn.M1 bn.M2".split() + quad + "bn.M2 bn.M1 bn.MR - MPb -".split()),
    ("p", "- bn.MD1 MP4 MP1 MP3 bn.MP1 bp.MP1 bn.MT bn.MT".split() + swapped(quad)
     + "bn.MT bn.MT bp.MP2 bn.MP2 MP3t MP5 cm.Mip bn.MD2 -".split()),
    ("p", sources),
    ("p", "- bp.MD1 MP1c -".split() + "Mcpp Mcpn Mcpn Mcpp".split() * 5 + "- MP3c bp.MD2 -".split()),
    ("n", ("- bp.MC1 bp.MS1 bp.MT bp.MT - bp.MR bp.M1 bp.M2 bp.M2 bp.M1 bp.MR - "
           "bp.MT bp.MT bp.MT bp.MS2 bp.MC2 -").split()),
]
# power-down devices at the ends of two bias rows (left, right), outside their centring and
# dummies: the ibias clamp near the ibias trunk, the others near the pd trunks. The mirror's
# degeneration resistor came later and is placed the same way, its net on an outermost track.
EXTRAS = {0: (["Rn0", "Mci"], ["Mcn", "Mni"]), 4: ([], ["Mcp", "Mpi"])}
OUTER = {"n0s"}
# rows whose tracks put the n side's nets nearest the devices
FLIPPED = {2, 4, 7}
# capacitors left of the bar have their top-plate contact on the left, the others on the right
CAP_ROW = "Ccmi bn.CC1 bp.CC1 cm.Ccp | cm.Ccn bp.CC2 bn.CC2".split()

# vertical trunks on Metal3, pairs placed mirrored about the axis of symmetry (left, right);
# supply pairs between the signal pairs shield them from each other
TRUNKS = [
    ("vdda", "vss"), ("inp", "inn"), ("vss", "vdda"), ("fnp", "fnn"), ("vdda", "vss"), ("outp", "outn"),
    ("vss", "vdda"), ("fpp", "fpn"), ("vdda", "vss"), ("cgn_p", "cgn_n"), ("vss", "vdda"),
    ("cgp_p", "cgp_n"), ("vdda", "vss"), ("bno_p", "bno_n"), ("vss", "vdda"), ("bpo_p", "bpo_n"),
    ("vdda", "vss"), ("vbp", "vbn"), ("vbcn", "vbcp"), ("vfnref", "vfpref"), ("tail", "vcmi"),
    ("ibias", "vss"), ("bn.bfn", "bn.bfp"), ("cmo", "cmi"), ("bp.bfn", "bp.bfp"), ("bn.bt", "bp.bt"),
    ("bp.bnp", "bp.bnn"), ("t3", "p3"), ("bn.bpp", "bn.bpn"),
    # The refresh clocks stand at the edge beside the CMFB devices: run along cmo or vcmi, their
    # edges moved the output CM by 15 mV.
    ("vss", "vdda"), ("vdda", "p1"), ("vss", "p1b"),
    # pd and its inverse, on the right only
    (None, "pd"), (None, "pdb"),
]
PORTS = ("inp inn outp outn ibias p1 pd vcmi cmo cmi bno_p bno_n cgn_p cgn_n bpo_p bpo_n "
         "cgp_p cgp_n vdda vss").split()

PITCH = 0.6        # track pitch
COLUMN = 0.8       # trunk pitch
TRACK = 0.2        # track and trunk width
GAP = 0.4          # between units
SUPPLY = {"n": "vss", "p": "vdda"}

drawing = Drawing("ota_core")
box, via, pcell, place, shapes_of = drawing.box, drawing.via, drawing.pcell, drawing.place, drawing.shapes_of


def ordered(nets, middle, flip=False):
    # the two halves' nets mirrored about the middle net, so that each pair sees the same
    # neighbours; flipped rows even out the lengths of the strips down to the tracks
    nets = list(dict.fromkeys(nets))[:: -1 if flip else 1]
    pairs = [(a, b) for a, b in TRUNKS if a in nets and b in nets and not {a, b} & set(SUPPLY.values())]
    paired = {n for pair in pairs for n in pair}
    single = [n for n in nets if n not in paired and n != middle]
    centre = single[: len(single) // 2] + [middle] * (middle in nets) + single[len(single) // 2:]
    order = [a for a, b in pairs] + centre + [b for a, b in reversed(pairs)]
    return order[::-1] if flip else order


# units of each device
count = {}
for index, (_, tokens) in enumerate(ROWS):
    for t in tokens + sum(EXTRAS.get(index, ([], [])), []):
        count[t] = count.get(t, 0) + 1
for name, (kind, w, l, ng, *_) in DEVICES.items():
    assert name in count and ng % count[name] == 0, f"{name}: its fingers do not share out over its units"
assert all(count.get(name) == 1 for name in RESISTORS)
assert set(CAP_ROW) - {"|"} == set(CAPACITORS)


def unit(token, neighbour):
    if token in RESISTORS:
        w, l, far, near = RESISTORS[token]
        return "r", w, l, 1, far, None, near
    if token != "-":
        kind, w, l, ng, d, g, s = DEVICES[token]
        fingers = ng // count[token]
        return kind, w / ng, l, fingers, d, g, s
    kind, w, l, ng, *_ = DEVICES[neighbour]
    return kind, w / ng, l, 1, SUPPLY[kind], SUPPLY[kind], SUPPLY[kind]


# room left of an upright rppd for the Metal1 from its far end
RESISTOR_EDGE = 0.8


def resistor(cell, x, y, w, l, nets, track):
    """An upright rppd with its body from y to y + l, each end taken down to its net's track.
    nets: (far end, near end). Returns the contacts [(net, x, y)] on Metal1."""
    far, near = nets
    rx = x + RESISTOR_EDGE
    place(cell, rx, y)
    contacts = []
    # near end: the kit's contact strip below the body, straight down
    cx, ty = rx + w / 2, track(near, False)
    box("Metal1", cx - 0.15, ty - 0.145, cx + 0.15, y - 0.13)
    via("Via1", cx, ty)
    contacts.append((near, cx, ty))
    # far end: along its contact strip to the left and down beside the body
    top = y + l + 0.28
    cx, ty = x + 0.15, track(far, False)
    box("Metal1", x, top - 0.15, rx + 1.0, top + 0.15)
    box("Metal1", x, ty - 0.145, x + 0.3, top + 0.15)
    via("Via1", cx, ty)
    contacts.append((far, cx, ty))
    return contacts


tracks = {}   # (band, net) -> [y, xmin, xmax, layer]
rows_y = []
y = 0.0
for index, (kind, tokens) in enumerate(ROWS):
    real = [t for t in tokens if t != "-"]
    units = []
    for i, t in enumerate(tokens):
        neighbour = t if t != "-" else next((u for u in tokens[i:] if u != "-"), real[-1])
        units.append(unit(t, neighbour))
    ends = [[unit(t, t) for t in side] for side in EXTRAS.get(index, ([], []))]
    extra = ends[0] + ends[1]
    units = ends[0] + units + ends[1]
    cells = [pcell("rppd", w=um(fw), l=um(l)) if k == "r" else
             pcell("nmos" if k == "n" else "pmos", w=um(fw * nf), l=um(l), ng=nf) for k, fw, l, nf, *_ in units]
    sizes = [RESISTOR_EDGE + u[1] + 0.4 if u[0] == "r" else max(b.right for b in shapes_of(c, "Activ"))
             for u, c in zip(units, cells)]
    first, last = len(ends[0]), len(units) - len(ends[1])
    span = sum(sizes[first:last]) + GAP * (last - first - 1)
    left = -span / 2 - sum(size + GAP for size in sizes[:first])
    right = span / 2 + sum(size + GAP for size in sizes[last:])
    sd_nets = ordered([n for u in units[first:last] for n in (u[6], u[4]) if n not in OUTER],
                      SUPPLY[kind], index in FLIPPED)
    gate_nets = ordered([u[5] for u in units[first:last]], SUPPLY[kind], index in FLIPPED)
    # the power-down devices' own nets take the outermost tracks, so the others keep their places
    sd_nets = list(dict.fromkeys(n for u in extra for n in (u[6], u[4]) if n not in sd_nets)) + sd_nets
    gate_nets += list(dict.fromkeys(u[5] for u in extra if u[5] and u[5] not in gate_nets))
    if rows_y and rows_y[-1][0] == "p" and kind == "n":
        well_top = y
        y += 2.5
    base = y
    sd_y = [base + 1.45 + i * PITCH for i in range(len(sd_nets))]
    dev_y = sd_y[-1] + 0.75
    wmax = max(u[2] + 1.2 if u[0] == "r" else u[1] for u in units)
    gate_y = [dev_y + wmax + 1.1 + i * PITCH for i in range(len(gate_nets))]
    rows_y.append((kind, base, gate_y[-1] + 0.55))
    row = len(rows_y) * 3
    x = left

    def track(net, gate):
        return gate_y[gate_nets.index(net)] if gate else sd_y[sd_nets.index(net)]

    for (k, fw, l, nf, d, g, s), c, size in zip(units, cells, sizes):
        if k == "r":
            contacts = [(row + 1, end) for end in resistor(c, x, dev_y, fw, l, (d, s), track)]
        else:
            *strips, gate = drawing.mos(c, x, dev_y, fw, (d, g, s), track)
            contacts = [(row + 1, strip) for strip in strips] + [(row + 2, gate)]
        for band, (net, cx, ty) in contacts:
            t = tracks.setdefault((band, net), [ty, cx, cx, "Metal2"])
            t[1], t[2] = min(t[1], cx), max(t[2], cx)
        x += size + GAP
    if kind == "p":
        box("pSD", left - 0.2, dev_y - 0.3, right + 0.2, dev_y + wmax + 0.3)
    # body tie along the row, doubling as a supply track
    tracks[(("tap", base), SUPPLY[kind])] = [base + 0.5, left - 0.5, right + 0.5, "Metal2"]
    rows_y[-1] += (span, left, right)
    y = gate_y[-1] + 1.2

# capacitors above the rows, their plates brought down on Metal5 to Metal4 tracks
cap_nets = ordered([n for c in CAP_ROW if c != "|" for n in CAPACITORS[c][1:]], "vss")
cap_y = [y + 0.5 + i * PITCH for i in range(len(cap_nets))]
plate_y = cap_y[-1] + 1.5
x = -(sum(CAPACITORS[c][0] + 4.2 for c in CAP_ROW if c != "|") + 2.0) / 2
left = True
for name in CAP_ROW:
    if name == "|":
        left, x = False, x + 2.0
        continue
    side, top_net, bottom_net = CAPACITORS[name]
    cap_x = x + 4.2 if left else x
    place(pcell("cmim", w=um(side), l=um(side)), cap_x, plate_y)
    sx = cap_x - 1.25 if left else cap_x + side + 1.25
    drawing.stack("Metal5", "TopMetal1", sx, plate_y + 0.945)
    box("TopMetal1", sx, plate_y + 0.125, cap_x + 2.0 if left else cap_x + side - 2.0, plate_y + 1.765)
    bx = cap_x + side - 0.5 if left else cap_x + 0.5
    for net, cx, y2 in ((top_net, sx, plate_y + 0.945), (bottom_net, bx, plate_y - 0.3)):
        ty = cap_y[cap_nets.index(net)]
        box("Metal5", cx - 0.35, ty - 0.3, cx + 0.35, y2)
        via("Via4", cx, ty)
        t = tracks.setdefault((0, net), [ty, cx, cx, "Metal4"])
        t[1], t[2] = min(t[1], cx), max(t[2], cx)
    x += side + 4.2

# tap stripes, one well over every pmos row, and a last tap above the top row
wells = [r for r in rows_y if r[0] == "p"]
well_end = max(r[3] for r in wells) / 2 + 1
well_top = well_top if ROWS[-1][0] == "n" else wells[-1][2] + 0.2
assert max(max(-r[4], r[5]) for r in wells) <= well_end - 1, "a row's power-down devices stand out of the well"
wells.append(("p", well_top, well_top + 1, 2 * well_end - 2, 1 - well_end, well_end - 1))
box("NWell", -well_end - 0.5, wells[0][1] - 0.5, well_end + 0.5, wells[-1][2] + 0.3)
for kind, base, top_y, span, left, right in rows_y + wells[-1:]:
    start, end = (left - 1, right + 1) if kind == "n" else (-well_end, well_end)
    place(pcell("ptap1" if kind == "n" else "ntap1", w=um(end - start), l="1u"), start, base)
    if kind == "p":
        tracks[(("tap", base), "vdda")] = [base + 0.5, start - 0.5, end + 0.5, "Metal2"]
    for i in range(int((end - start) / 2)):
        via("Via1", start + 1 + 2 * i, base + 0.5)

# Metal3 trunks
columns = {}
for i, (left, right) in enumerate(TRUNKS):
    if left:
        columns.setdefault(left, []).append(-(0.6 + i * COLUMN))
    columns.setdefault(right, []).append(0.6 + i * COLUMN)
for net, xs in columns.items():
    ys = [t[0] for (b, n), t in tracks.items() if n == net]
    bands = {b for (b, n) in tracks if n == net}
    if len(bands) < 2 and net not in PORTS:
        continue
    for cx in xs:
        box("Metal3", cx - TRACK / 2, min(ys) - 0.3, cx + TRACK / 2, max(max(ys), min(ys) + 0.6) + 0.3)
        for (b, n), t in tracks.items():
            if n == net:
                t[1], t[2] = min(t[1], cx), max(t[2], cx)
                via("Via2" if t[3] == "Metal2" else "Via3", cx, t[0])
missing = {n for (b, n) in tracks if len({b2 for (b2, n2) in tracks if n2 == n}) > 1} - set(columns)
assert not missing, f"nets without a trunk: {missing}"

for (_, net), (ty, x1, x2, metal) in tracks.items():
    box(metal, x1 - 0.3, ty - TRACK / 2, max(x2, x1 + 0.2) + 0.3, ty + TRACK / 2)

# port pins and labels on their first trunks
assert set(PORTS) <= set(columns)
for net in PORTS:
    cx = columns[net][0]
    ys = [t[0] for (b, n), t in tracks.items() if n == net]
    drawing.pin(net, "Metal3", db.DBox(cx - TRACK / 2, min(ys) - 0.3, cx + TRACK / 2, max(max(ys), min(ys) + 0.6) + 0.3))

drawing.write(globals().get("out", "build/layout/ota_core.gds"))
