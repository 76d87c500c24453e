import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Drawing, um  # noqa: E402

# latch devices, as in cells/comparators.spice (cmp_sa, cmp_inv), in the latch's own net names.
# Input quad and tail, in rows: name: (type, w um, l um, fingers, drain, gate, source); the fingers
# are shared equally among the device's units, bodies go to vdda (p) and vss (n)
DEVICES = {
    "M1": ("n", 6, 0.35, 2, "p", "ip", "s"),
    "M2": ("n", 6, 0.35, 2, "q", "in", "s"),
    "M3": ("n", 6, 0.35, 2, "p", "rp", "s"),
    "M4": ("n", 6, 0.35, 2, "q", "rn", "s"),
    "Mt": ("n", 10, 0.13, 4, "s", "clk", "vss"),
}
# Cross-coupled pairs, resets and inverter chains, in columns of an nmos under a pmos with one gate
# between them, left half of a latch from its outer edge inwards: name: (nmos w, l or None, pmos
# w, l, gate, drain, nmos source, side of the drain strip). The right half mirrors it.
CORE = [
    ("I3", (0.3, 0.13), (1.5, 0.13), "o2", "out", "vss", "left"),
    ("I2", (1, 0.13), (0.3, 0.13), "o1", "o2", "vss", "left"),
    ("I1", (0.5, 0.13), (2, 0.13), "x", "o1", "vss", "left"),
    ("R1", None, (1, 0.13), "clk", "x", None, "right"),
    ("R3", None, (1, 0.13), "clk", "p", None, "right"),
    ("M5", (2, 0.2), (2, 0.2), "y", "x", "p", "right"),
    ("M6", (2, 0.2), (2, 0.2), "x", "y", "q", "right"),
]
# each latch is mirrored about its own centre with its x and y sides exchanged
SWAP = {"M1": "M2", "M3": "M4"}
SWAP.update({b: a for a, b in SWAP.items()})
MIRROR = {"x": "y", "p": "q", "ip": "in", "rp": "rn", "o1": "d1", "o2": "d2", "out": "dmy"}
MIRROR.update({b: a for a, b in MIRROR.items()})

# one latch from the bottom up, x side on the left ("-" a dummy): taps, track bands, rows of the
# quad (each with the side of its drain band) and the core columns. The input quad is a common
# centroid over two rows whose drain bands meet.
FLOOR = [
    ("tap", "n"),
    ("band", "gate_a"),
    ("row", "n", "- M1+M3 Mt M4+M2 -", "above"),
    ("band", "drain_a"),
    ("band", "drain_b"),
    ("row", "n", "- M2+M4 Mt M3+M1 -", "below"),
    ("band", "gate_b"),
    ("tap", "n"),
    ("band", "sources"),
    ("core",),
    ("tap", "p"),
]
# core tracks between the nmos and the pmos, from the nmos up; the resets take the strobe above
# the pmos, away from x and y
GAP_TRACKS = ["x", "y"]
CONTACT = 0.45     # gate contacts above the nmos
FIRST = 0.95       # first core track above the nmos
GAP_PMOS = 0.7     # last core track to the pmos

# nets of each latch as placed in comparators; side -1 is the left latch
LATCHES = {
    "h": ({"ip": "inp", "in": "inn", "rp": "tap_lo", "rn": "tap_hi", "out": "outh"}, -1),
    "l": ({"ip": "inp", "in": "inn", "rp": "tap_hi", "rn": "tap_lo", "out": "outl"}, 1),
}
# nets whose tracks run across both latches; the strobe has one trunk on the axis, the supplies
# theirs at the outer edges
JOINED = ["clk", "inp", "inn", "vss", "vdda"]
# tracks nearest the devices first; the second row of the quad takes the p and q sides in the other
# order, so that p and q see the same strip lengths in all
PRIORITY = ["supply", "s", "p", "q", "ip", "in", "rp", "rn"]
TURNED = {"gate_b", "drain_b"}
ORDER = {"sources": ["p", "q"]}
PORTS = "inp inn clk outh outl vdda vss".split()

PITCH = 0.6        # track pitch
COLUMN = 0.8       # trunk pitch
TRACK = 0.2        # track and trunk width
GAP = 0.4          # between units
SPACE = 0.5        # between two tracks at one height
SUPPLY = {"n": "vss", "p": "vdda"}
# from a tap, a device's edge or a band to the nearest track
CLEAR = {"tap": 0.45, "drain": 0.75, "gate": 1.1, "band": 0.3, "core": 0.75}

# reference ladder: units left to right (dummies at the ends), their nets at the bottom and top
LADDER = [("vss", "vss"), ("vrefp", "r1"), ("r2", "r1"), ("r2", "tap_hi"), ("r4", "tap_hi"),
          ("r4", "tap_lo"), ("r6", "tap_lo"), ("r6", "r7"), ("r8", "r7"), ("vss", "vss")]
LADDER_PITCH = 2.0
CAP = 26.0         # side of each tap capacitor
CAP_GAP = 2.0      # between the bottom plates
# power-down, right of the ladder's vrefn end: the ladder switch and the inverter making its gate,
# as in cells/comparators.spice: name: (type, w um, l um, fingers, drain, gate, source)
POWER_DOWN = {
    "Ms": ("n", 40, 0.13, 8, "r8", "pdb", "vrefn"),
    "Mni": ("n", 0.5, 0.13, 1, "pdb", "pd", "vss"),
    "Mpi": ("p", 1, 0.13, 1, "pdb", "pd", "vdda"),
}
PD_X = 12.6        # left edge of the switch, clear of the ladder's dummy strap
# pd's trunk, beside the strobe's: four columns away, as one column put 1.4 fF on the strobe and
# took 3.4 ps from the select's break-before-make margin at slow_cold
PD_TRUNK = 4 * COLUMN

drawing = Drawing("comparators")
box, via, pcell, place, shapes_of = drawing.box, drawing.via, drawing.pcell, drawing.place, drawing.shapes_of


def mirrored(token):
    return "+".join(SWAP.get(t, t) for t in reversed(token.split("+")))


count = {}
for item in FLOOR:
    if item[0] == "row":
        tokens = item[2].split()
        assert [mirrored(t) for t in reversed(tokens)] == tokens, f"row not symmetric: {tokens}"
        for t in tokens:
            for name in t.split("+"):
                count[name] = count.get(name, 0) + 1
for name, (kind, w, l, fingers, *_) in DEVICES.items():
    assert name in count and fingers % count[name] == 0, f"{name}: its fingers do not share out over its units"


def net_of(latch, local):
    ports, _ = LATCHES[latch]
    if local in ("clk", "vss", "vdda"):
        return local
    return ports.get(local, f"{latch}.{local}")


def joined(local):
    return net_of("h", local) in JOINED


# quad rows in the left latch's frame
bands = [item[1] for item in FLOOR if item[0] == "band"]
rows = []
links = []   # (band, local net, x)
for index, item in enumerate(FLOOR):
    if item[0] != "row":
        continue
    _, kind, tokens, drain_side = item
    tokens = tokens.split()
    below, above = FLOOR[index - 1][1], FLOOR[index + 1][1]
    drain_band, gate_band = (above, below) if drain_side == "above" else (below, above)
    units = []
    for i, t in enumerate(tokens):
        if "+" in t:
            # two devices on one diffusion, their drains outside and the shared source between
            (k, w, l, n, d, g, s), (_, _, _, _, d2, g2, s2) = [DEVICES[name] for name in t.split("+")]
            assert s == s2
            cell = pcell("nmos" if k == "n" else "pmos", w=um(2 * w / n), l=um(l), ng=2)
            units.append([cell, w / n, [d, s, d2], [g, g2]])
            continue
        if t != "-":
            k, w, l, n, d, g, s = DEVICES[t]
            fingers = n // count[t]
        else:
            neighbour = next((u for u in tokens[i:] if u != "-"), None) or tokens[i - 1]
            k, w, l, n, *_ = DEVICES[neighbour.split("+")[0]]
            fingers, d, g, s = 1, SUPPLY[k], SUPPLY[k], SUPPLY[k]
        cell = pcell("nmos" if k == "n" else "pmos", w=um(w / n * fingers), l=um(l), ng=fingers)
        units.append([cell, w / n, (d, s), [g]])
    span = sum(max(b.right for b in shapes_of(u[0], "Activ")) for u in units) + GAP * (len(units) - 1)
    x = -span / 2
    placed = []
    for cell, fw, nets, gates in units:
        size = max(b.right for b in shapes_of(cell, "Activ"))
        strips = drawing.strips(cell, "Metal1")
        polys = drawing.strips(cell, "GatPoly")
        if isinstance(nets, tuple):
            # the right half of the latch is drawn mirrored: drain strip first
            nets = nets if round(x + size / 2, 6) > 0 else nets[::-1]
            nets = [nets[i % 2] for i in range(len(strips))]
        strip_x = [(x + a, x + b, nets[i]) for i, (a, b) in enumerate(strips)]
        # one gate a group of fingers
        groups = [([(x + a, x + b) for a, b in polys], gates[0])] if len(gates) == 1 else \
            [([(x + a, x + b)], g) for (a, b), g in zip(polys, gates)]
        placed.append((cell, x, size, fw, strip_x, groups))
        links += [(drain_band, n, (a + b) / 2) for a, b, n in strip_x]
        links += [(gate_band, g, sum(a + b for a, b in poly) / 2 / len(poly)) for poly, g in groups]
        x += size + GAP
    rows.append((index, kind, drain_side, drain_band, gate_band, placed, span))

# core columns in the left latch's frame, the right half mirrored
core = []
for name, nmos, pmos, g, d, ns, side in CORE:
    cells = [pcell(kind, w=um(w), l=um(l), ng=1) if spec else None
             for kind, spec in (("nmos", nmos), ("pmos", pmos)) for w, l in [spec or (0, 0)]]
    core.append([name, cells, nmos, pmos, g, d, ns, side])
core += [[name + "'", cells, nmos, pmos, MIRROR.get(g, g), MIRROR.get(d, d), MIRROR.get(ns, ns),
          "right" if side == "left" else "left"] for name, cells, nmos, pmos, g, d, ns, side in reversed(core)]
sizes = [max(b.right for b in shapes_of(c[1][1], "Activ")) for c in core]
core_span = sum(sizes) + GAP * (len(sizes) - 1)
x = -core_span / 2
for column, size in zip(core, sizes):
    cell = column[1][1]
    strips = drawing.strips(cell, "Metal1")
    (pa, pb), = drawing.strips(cell, "GatPoly")
    source, drain = (strips[0], strips[1]) if column[7] == "right" else (strips[1], strips[0])
    column += [x, size, (x + source[0], x + source[1]), (x + drain[0], x + drain[1]), (x + pa, x + pb)]
    if column[6] in ("p", "q"):
        links.append(("sources", column[6], x + (source[0] + source[1]) / 2))
    if column[5] in ("p", "q"):
        links.append(("sources", column[5], x + (drain[0] + drain[1]) / 2))
    x += size + GAP

# trunk columns, each mirrored onto the y side
reach = {}
for band, net, x in links:
    if net in ("clk", "vss", "vdda"):
        continue
    reach.setdefault(net, {}).setdefault(band, []).append(x)
order = {b: i for i, b in enumerate(bands)}
tops = {"rp": len(bands) + 1, "rn": len(bands) + 1}   # the taps go on to the ladder and the caps
trunk_x = {}
taken = []   # (column, first band, last band)
for net in sorted(reach, key=lambda n: (PRIORITY + [n]).index(n)):
    if net in trunk_x or net == "clk" or len(reach[net]) < 2 and net not in tops:
        continue
    xs = sorted(x for b in reach[net] for x in reach[net][b])
    natural = xs[len(xs) // 2]
    mate = MIRROR.get(net, net)
    if natural > 0:
        net, mate, natural = mate, net, -natural
    span = (min(order[b] for b in reach[net]), max(tops.get(net, 0), max(order[b] for b in reach[net])))
    free = [k for k in range(40) if not any(k == c and not (span[1] < lo or hi < span[0]) for c, lo, hi in taken)]
    k = min(free, key=lambda k: abs(-(0.4 + COLUMN * k) - natural))
    taken.append((k, *span))
    # a net that is its own mirror image (s) gets a trunk on each side
    trunk_x.setdefault(net, []).append(-(0.4 + COLUMN * k))
    trunk_x.setdefault(mate, []).append(0.4 + COLUMN * k)

# track heights, packed per band
extent = {}
for band, net, x in links:
    key = (band, net)
    lo, hi = extent.get(key, (x, x))
    extent[key] = (min(lo, x), max(hi, x))
for (band, net), (lo, hi) in list(extent.items()):
    if net in trunk_x:
        extent[(band, net)] = (min(lo, *trunk_x[net]), max(hi, *trunk_x[net]))
reach_x = max(max(abs(lo), abs(hi)) for lo, hi in extent.values()) + 0.5
reach_x = max(reach_x, max([r[-1] for r in rows] + [core_span]) / 2,
              max(abs(x) for xs in trunk_x.values() for x in xs) + 0.3)
CENTRE = reach_x + 0.8      # of the right latch
WIDTH = CENTRE + reach_x    # half width of the latch field
slot = {}
height = {}
for band in bands:
    if band in ORDER:
        rank = ORDER[band]
    else:
        kind = next(FLOOR[i + d][1] for i, item in enumerate(FLOOR) if item[1:2] == (band,) for d in (-1, 1)
                    if FLOOR[i + d][0] == "row")
        supply = SUPPLY[kind]
        extent.setdefault((band, supply), (0.0, 0.0))
        rank = [supply if n == "supply" else n for n in PRIORITY] + JOINED
    turn = (lambda n: MIRROR.get(n, n)) if band in TURNED else (lambda n: n)
    nets = sorted({n for b, n in extent if b == band}, key=lambda n: (rank.index(turn(n)) if n in rank else 99, n))
    used = []    # per slot: list of (lo, hi); None for a whole row
    for net in nets:
        lo, hi = extent[(band, net)]
        lo, hi = lo - 0.45, hi + 0.45
        for i, spans in enumerate(used):
            if spans is not None and not joined(net) and all(hi + SPACE <= a or b + SPACE <= lo for a, b in spans):
                spans.append((lo, hi))
                slot[(band, net)] = i
                break
        else:
            slot[(band, net)] = len(used)
            used.append(None if joined(net) else [(lo, hi)])
    height[band] = len(used)

# heights from the bottom up
y = 0.0
band_y = {}
row_y = {}
taps = []
for index, item in enumerate(FLOOR):
    if item[0] == "tap":
        taps.append((item[1], y))
        y += 1.0
    elif item[0] == "row":
        row_y[index] = y
        y += max(u[3] for u in rows[[r[0] for r in rows].index(index)][5])
    elif item[0] == "core":
        n_top = y + max(c[2][0] for c in core if c[2])
        gap_y = {n: n_top + FIRST + i * PITCH for i, n in enumerate(GAP_TRACKS)}
        p_bottom = gap_y[GAP_TRACKS[-1]] + GAP_PMOS
        clk_y = p_bottom + max(c[3][0] for c in core) + CLEAR["gate"]
        y = clk_y + CLEAR["tap"]
    else:
        before = FLOOR[index - 1]
        after = FLOOR[index + 1]
        start = y + (CLEAR[before[0]] if before[0] != "row" else CLEAR["drain" if before[3] == "above" else "gate"])
        band_y[item[1]] = [start + i * PITCH for i in range(height[item[1]])]
        y = band_y[item[1]][-1] + (CLEAR[after[0]] if after[0] != "row" else
                                   CLEAR["drain" if after[3] == "below" else "gate"])
        if after[0] == "row" and (before[0] != "row"):
            band_y[item[1]].reverse()

tracks = {}   # (owner, band, net) -> [y, xmin, xmax, metal]; owner "" for tracks of both latches


def track(owner, band, net, ty, x, metal="Metal2"):
    t = tracks.setdefault((owner, band, net), [ty, x, x, metal])
    t[1], t[2] = min(t[1], x), max(t[2], x)


def to_global(latch, x):
    side = LATCHES[latch][1]
    return CENTRE * side + (x if side < 0 else -x)


for index, kind, drain_side, drain_band, gate_band, placed, span in rows:
    dev_y = row_y[index]
    wmax = max(p[3] for p in placed)
    for latch in LATCHES:
        for cell, x, size, fw, strip_x, groups in placed:
            gx0 = to_global(latch, x) if latch == "h" else to_global(latch, x + size)
            place(cell, gx0, dev_y)
            for a, b, local in strip_x:
                net = net_of(latch, local)
                ty = band_y[drain_band][slot[(drain_band, local)]]
                ga, gb = sorted((to_global(latch, a), to_global(latch, b)))
                cx = (ga + gb) / 2
                if drain_side == "above":
                    box("Metal1", ga, dev_y, gb, ty + 0.145)
                else:
                    box("Metal1", ga, ty - 0.145, gb, dev_y + fw)
                box("Metal1", cx - 0.125, ty - 0.145, cx + 0.125, ty + 0.145)
                via("Via1", cx, ty)
                track("" if joined(local) else latch, drain_band, net, ty, cx)
            # gate strap
            for poly_x, g in groups:
                centres = sorted(to_global(latch, (a + b) / 2) for a, b in poly_x)
                ends = sorted(to_global(latch, e) for a, b in poly_x for e in (a, b))
                gx = (centres[0] + centres[-1]) / 2
                sy = dev_y + fw + 0.18 if drain_side == "below" else dev_y - 0.62
                box("GatPoly", min(ends[0], centres[0] - 0.15), sy, max(ends[-1], centres[-1] + 0.15), sy + 0.44)
                for cx in centres:
                    via("Cont", cx, sy + 0.22, 0.16)
                ty = band_y[gate_band][slot[(gate_band, g)]]
                box("Metal1", centres[0] - 0.13, sy + 0.09, centres[-1] + 0.13, sy + 0.35)
                box("Metal1", gx - 0.13, min(sy + 0.09, ty - 0.145), gx + 0.13, max(sy + 0.35, ty + 0.145))
                via("Via1", gx, ty)
                track("" if joined(g) else latch, gate_band, net_of(latch, g), ty, gx)
        if kind == "p":
            box("pSD", CENTRE * LATCHES[latch][1] - span / 2 - 0.2, dev_y - 0.3,
                CENTRE * LATCHES[latch][1] + span / 2 + 0.2, dev_y + wmax + 0.3)

# core columns, nmos tops and pmos bottoms facing the gap
ptap_y, ntap_y = taps[1][1] + 0.5, taps[2][1] + 0.5
source_y = {n: band_y["sources"][slot[("sources", n)]] for n in ("p", "q")}
contact_y = n_top + CONTACT
for latch in LATCHES:
    centre = CENTRE * LATCHES[latch][1]
    drains = {column[5]: column for column in core}
    for name, cells, nmos, pmos, g, d, ns, side, x, size, source, drain, poly in core:
        gx0 = to_global(latch, x) if latch == "h" else to_global(latch, x + size)
        sl, sr = sorted(to_global(latch, e) for e in source)
        dl, dr = sorted(to_global(latch, e) for e in drain)
        pa, pb = sorted(to_global(latch, e) for e in poly)
        sc, dc = (sl + sr) / 2, (dl + dr) / 2
        if nmos:
            place(cells[0], gx0, n_top - nmos[0])
        place(cells[1], gx0, p_bottom)

        # drains joined across the gap
        if nmos:
            low = n_top - 0.1
        elif d in source_y:
            low = source_y[d] - 0.145
        else:
            low = gap_y[d] - 0.145
        box("Metal1", dl, low, dr, p_bottom + 0.1)
        spot = {"out": gap_y["x"]}.get(d, gap_y.get(d, source_y.get(d)))
        if spot is not None:
            box("Metal1", dc - 0.125, spot - 0.145, dc + 0.125, spot + 0.145)
            via("Via1", dc, spot)
            band = "sources" if d in source_y else "gap"
            track(latch, band + (" out" if d == "out" else ""), net_of(latch, d), spot, dc)

        # reset gate, up to the strobe
        if not nmos:
            sy = p_bottom + pmos[0] + 0.18
            box("GatPoly", min(pa, dc - 0.15), sy, max(pb, dc + 0.15), sy + 0.44)
            via("Cont", dc, sy + 0.22, 0.16)
            box("Metal1", dc - 0.13, sy + 0.09, dc + 0.13, clk_y + 0.145)
            via("Via1", dc, clk_y)
            track("", "strobe", net_of(latch, g), clk_y, dc)
            box("Metal1", sl, p_bottom + pmos[0] / 2, sr, ntap_y)
            continue

        # gate line and contact
        box("GatPoly", pa, n_top + 0.18, pb, p_bottom - 0.18)
        box("GatPoly", min(pa, sc - 0.15), contact_y - 0.15, max(pb, sc + 0.15), contact_y + 0.15)
        via("Cont", sc, contact_y, 0.16)
        box("Metal1", sc - 0.13, contact_y - 0.13, sc + 0.13, contact_y + 0.13)
        if g in gap_y:
            box("Metal1", sc - 0.13, contact_y - 0.13, sc + 0.13, gap_y[g] + 0.145)
            via("Via1", sc, gap_y[g])
            track("" if joined(g) else latch, "gap", net_of(latch, g), gap_y[g], sc)
        else:
            driver = sorted(to_global(latch, e) for e in drains[g][11])
            box("Metal1", min(sc - 0.13, driver[0]), contact_y - 0.13, max(sc + 0.13, driver[1]), contact_y + 0.13)

        # sources
        if nmos and ns == "vss":
            box("Metal1", sl, ptap_y, sr, n_top - nmos[0] / 2)
        elif nmos:
            box("Metal1", sl, source_y[ns] - 0.145, sr, n_top - nmos[0] / 2)
            box("Metal1", sc - 0.125, source_y[ns] - 0.145, sc + 0.125, source_y[ns] + 0.145)
            via("Via1", sc, source_y[ns])
            track(latch, "sources", net_of(latch, ns), source_y[ns], sc)
        box("Metal1", sl, p_bottom + pmos[0] / 2, sr, ntap_y)
    pmax = max(c[3][0] for c in core)
    box("pSD", centre - core_span / 2 - 0.2, p_bottom - 0.3, centre + core_span / 2 + 0.2, p_bottom + pmax + 0.3)

# taps and well
end = WIDTH + 2.5
for kind, base in taps:
    place(pcell("ptap1" if kind == "n" else "ntap1", w=um(2 * end), l="1u"), -end, base)
    tracks[("", ("tap", base), SUPPLY[kind])] = [base + 0.5, -end - 0.5, end + 0.5, "Metal2"]
    for i in range(int(end)):
        via("Via1", -end + 1 + 2 * i, base + 0.5)
well_top = taps[-1][1] + 1.3
box("NWell", -end - 0.5, p_bottom - 0.5, end + 0.5, well_top)
y = well_top + 1.0

# ladder
ladder_end = (len(LADDER) / 2 - 0.5) * LADDER_PITCH + 1.5
place(pcell("ptap1", w=um(2 * ladder_end), l="1u"), -ladder_end, y)
tracks[("", "ladder tap", "vss")] = [y + 0.5, -ladder_end - 0.5, ladder_end + 0.5, "Metal2"]
for i in range(int(ladder_end)):
    via("Via1", -ladder_end + 1 + 2 * i, y + 0.5)
ladder_y = y + 2.3
bottom_y, top_y = ladder_y - 0.28, ladder_y + 12.28
centres = [(i - (len(LADDER) - 1) / 2) * LADDER_PITCH for i in range(len(LADDER))]
for cx in centres:
    place(pcell("rppd", w="1u", l="12u"), cx - 0.5, ladder_y)
for end_index in (0, 1):
    for i in range(len(LADDER) - 1):
        if LADDER[i][end_index] == LADDER[i + 1][end_index] != "vss":
            sy = (bottom_y, top_y)[end_index]
            box("Metal1", centres[i] - 0.48, sy - 0.15, centres[i + 1] + 0.48, sy + 0.15)
# ladder dummies, both ends to vss
for i in (0, len(LADDER) - 1):
    cx = centres[i]
    outer = cx - 1.0 if cx < 0 else cx + 1.0
    box("Metal1", cx - 0.3, y + 0.5, cx + 0.3, bottom_y)
    box("Metal1", min(cx, outer) - 0.15, top_y - 0.15, max(cx, outer) + 0.15, top_y + 0.15)
    box("Metal1", outer - 0.15, y + 0.5, outer + 0.15, top_y + 0.15)
tap_y = {"tap_hi": top_y + 0.9, "tap_lo": top_y + 1.5}
for i in range(len(LADDER) - 1):
    net = LADDER[i][1]
    if net in tap_y and LADDER[i + 1][1] == net:
        cx = (centres[i] + centres[i + 1]) / 2
        box("Metal1", cx - 0.125, top_y, cx + 0.125, tap_y[net] + 0.145)
        via("Via1", cx, tap_y[net])
        track("", "ladder", net, tap_y[net], cx)

# tap capacitors, top plates brought down beside their taps
cap_nets = ["vss", "tap_hi", "tap_lo"]
cap_y = {n: top_y + 2.5 + i * PITCH for i, n in enumerate(cap_nets)}
plate_y = max(cap_y.values()) + 2.5
edge = CAP_GAP / 2 + 0.6 + CAP + 0.6
for net, side in (("tap_hi", -1), ("tap_lo", 1)):
    cap_x = -CAP_GAP / 2 - 0.6 - CAP if side < 0 else CAP_GAP / 2 + 0.6
    place(pcell("cmim", w=um(CAP), l=um(CAP)), cap_x, plate_y)
    inner = cap_x + CAP if side < 0 else cap_x
    tx = inner + 0.945 * side
    drawing.stack("Metal5", "TopMetal1", tx, plate_y - 1.25)
    box("TopMetal1", tx - 0.82, plate_y - 1.25, tx + 0.82, plate_y + 2.0)
    bx = cap_x + CAP / 2
    for plate, cx, y2 in ((net, tx, plate_y - 1.25), ("vss", bx, plate_y - 0.3)):
        ty = cap_y[plate]
        box("Metal5", cx - 0.35, ty - 0.3, cx + 0.35, y2)
        via("Via4", cx, ty)
        track("", "caps", plate, ty, cx, "Metal4")

# outputs to the side edges
for latch, (ports, side) in LATCHES.items():
    t = tracks[(latch, "gap out", ports["out"])]
    t[1], t[2] = min(t[1], side * edge + 0.3), max(t[2], side * edge - 0.3)

# Metal3 trunks
columns = [("", "clk", 0.0)]
for latch in LATCHES:
    columns += [(latch, net_of(latch, n), to_global(latch, x)) for n, xs in trunk_x.items() for x in xs]
for side in (-1, 1):
    columns += [("", "vss", side * (WIDTH + 0.4)), ("", "vdda", side * (WIDTH + 1.2))]
for owner, net, cx in columns:
    mine = [t for (o, b, n), t in tracks.items() if n == net and (o == owner or not o or not owner)]
    ys = [t[0] for t in mine]
    if net in SUPPLY.values() and not owner:
        # the edge supplies run from the bottom tap to the top one
        ys += [taps[0][1] + 0.5, taps[-1][1] + 0.5]
    box("Metal3", cx - TRACK / 2, min(ys) - 0.3, cx + TRACK / 2, max(ys) + 0.3)
    for t in mine:
        t[1], t[2] = min(t[1], cx), max(t[2], cx)
        via("Via2" if t[3] == "Metal2" else "Via3", cx, t[0])
    assert len(ys) > 1 or net in PORTS, f"{net}: a trunk to one track"
for (owner, band, net), (ty, x1, x2, metal) in tracks.items():
    box(metal, x1 - 0.3, ty - TRACK / 2, max(x2, x1 + 0.2) + 0.3, ty + TRACK / 2)

# reference inputs to the side edges
cx = centres[1]
via("Via1", cx, bottom_y)
box("Metal2", cx + 0.2, bottom_y - 0.15, -edge, bottom_y + 0.15)
drawing.pin("vrefp", "Metal2", db.DBox(-edge, bottom_y - 0.15, -edge + 1.0, bottom_y + 0.15))

# power-down: the switch on its own substrate tap, its drain track continuing the ladder's
# bottom end and its source track running on to the vrefn pin; the inverter above it, its pmos
# in a well with its own tap
pd_track = {}


def pd_row(names, x0, y0, sd_nets, gate_net):
    """Devices of one power-down row from x0, their source and drain tracks from y0 up."""
    for i, net in enumerate(sd_nets):
        pd_track[net] = y0 + i * PITCH
    dev_y = y0 + len(sd_nets) * PITCH + 0.15
    wmax = max(POWER_DOWN[n][1] / POWER_DOWN[n][3] for n in names)
    pd_track[gate_net] = dev_y + wmax + 1.1
    x, placed = x0, {}
    for name in names:
        kind, w, l, fingers, d, g, s = POWER_DOWN[name]
        cell = pcell("nmos" if kind == "n" else "pmos", w=um(w), l=um(l), ng=fingers)
        contacts = drawing.mos(cell, x, dev_y, w / fingers, (d, g, s), lambda net, gate: pd_track[net])
        placed[name] = (x, dev_y, max(b.right for b in shapes_of(cell, "Activ")), contacts)
        x += placed[name][2] + 1.2
    return placed


switch = pd_row(["Ms"], PD_X, bottom_y, ["r8", "vrefn"], "pdb")
switch_tap_y = ladder_y - 2.3
place(pcell("ptap1", w=um(switch["Ms"][2]), l="1u"), PD_X, switch_tap_y)
for i in range(int(switch["Ms"][2])):
    via("Via1", PD_X + 0.7 + i, switch_tap_y + 0.5)
inverter = pd_row(["Mni", "Mpi"], PD_X + 0.2, pd_track["pdb"] + PITCH, ["vss", "vdda"], "pd")
px, py, psize, _ = inverter["Mpi"]
tap_x = px + psize + 0.6
place(pcell("ntap1", w="1u", l="1u"), tap_x, py)
box("NWell", px - 0.4, py - 0.4, tap_x + 1.3, py + 1.4)
box("Metal1", tap_x + 0.3, pd_track["vdda"] - 0.145, tap_x + 0.7, py + 0.5)
via("Via1", tap_x + 0.5, pd_track["vdda"])
ends = {"r8": centres[len(LADDER) - 2], "vrefn": edge - 0.2, "vss": WIDTH + 0.4, "vdda": WIDTH + 1.2,
        "pd": PD_X - 0.1, "pdb": None}
for net, ty in pd_track.items():
    xs = [cx for row in (switch, inverter) for *_, contacts in row.values() for n, cx, _ in contacts if n == net]
    xs += [ends[net]] if ends[net] is not None else []
    xs += [tap_x + 0.5] if net == "vdda" else []
    half = 0.15 if net in ("r8", "vrefn") else TRACK / 2
    box("Metal2", min(xs) - 0.2, ty - half, max(xs) + 0.2, ty + half)
via("Via1", centres[len(LADDER) - 2], pd_track["r8"])
drawing.pin("vrefn", "Metal2", db.DBox(edge, pd_track["vrefn"] - 0.15, edge - 1.0, pd_track["vrefn"] + 0.15))
# supplies from the edge trunks, the vdda trunk carried up from the latches' well
via("Via2", WIDTH + 0.4, pd_track["vss"])
via("Via2", WIDTH + 1.2, pd_track["vdda"])
box("Metal3", WIDTH + 1.2 - TRACK / 2, taps[-1][1] + 0.2, WIDTH + 1.2 + TRACK / 2, pd_track["vdda"] + 0.3)
# pd enters beside the strobe, crosses under the ladder and rises beside the switch, so that no
# ladder unit has a wire over it
pd_bottom = min(t[0] for (o, b, n), t in tracks.items() if n == "clk") - 0.3
jog_x, jog_y = PD_X - 0.1, (taps[-1][1] + switch_tap_y) / 2 + 0.5
drawing.pin("pd", "Metal3", db.DBox(PD_TRUNK - TRACK / 2, pd_bottom, PD_TRUNK + TRACK / 2, jog_y + 0.3))
box("Metal3", PD_TRUNK - TRACK / 2, pd_bottom, PD_TRUNK + TRACK / 2, jog_y + 0.3)
box("Metal2", PD_TRUNK - 0.2, jog_y - TRACK / 2, jog_x + 0.2, jog_y + TRACK / 2)
box("Metal3", jog_x - TRACK / 2, jog_y - 0.3, jog_x + TRACK / 2, pd_track["pd"] + 0.3)
for x, ty in ((PD_TRUNK, jog_y), (jog_x, jog_y), (jog_x, pd_track["pd"])):
    via("Via2", x, ty)

# port pins
for net in PORTS:
    column = next(((o, x) for o, n, x in columns if n == net), None)
    if column:
        owner, cx = column
        ys = [t[0] for (o, b, n), t in tracks.items() if n == net and (o == owner or not o or not owner)]
        drawing.pin(net, "Metal3", db.DBox(cx - TRACK / 2, min(ys) - 0.3, cx + TRACK / 2, max(ys) + 0.3))
    else:
        (ty, x1, x2, metal), = [t for (o, b, n), t in tracks.items() if n == net]
        outer = x1 - 0.3 if x1 < 0 else x2 + 0.3
        drawing.pin(net, metal, db.DBox(outer, ty - TRACK / 2, outer + 1.0 if x1 < 0 else outer - 1.0, ty + TRACK / 2))

drawing.write(globals().get("out", "build/layout/comparators.gds"))
