"""Kit PCell calls, shapes, via stacks and pin labels shared by the drawn leaves."""
import os

import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "NWell": (31, 0), "pSD": (14, 0), "nSD": (7, 0)}
# pin shapes are datatype 2 of a metal, its labels datatype 25
METAL_NUMBER = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
# via between a metal and the one above
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def um(value):
    return f"{round(value, 4)}u"


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {k: self.layout.layer(*v) for k, v in LAYERS.items()}
        self.pcells = {}

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer[name]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, name, x, y, size=0.19):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            # the via stack takes its counts as integers, every other PCell strings
            values = {k: v if name == "via_stack" else str(v) for k, v in params.items()}
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", values)
        return self.pcells[key]

    def place(self, cell, x, y, mirror=False):
        trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def shapes_of(self, cell, name):
        return sorted((s.dbox for s in cell.shapes(self.layer[name]).each()), key=lambda b: b.left)

    def strips(self, cell, name):
        """(left, right) of a PCell's shapes on a layer, in order: its fingers' strips or gates."""
        return sorted({(round(b.left, 3), round(b.right, 3)) for b in self.shapes_of(cell, name)})

    def mos(self, cell, x, y, finger_width, nets, track):
        """A kit MOS PCell placed at (x, y), each source and drain strip taken down to its net's
        track, the gates strapped by poly above the fingers and taken up to the gate's track.
        nets: (drain, gate, source); track(net, gate) gives the track's y. Returns the contacts
        [(net, x, y)] on Metal1, the gate's last."""
        drain, gate, source = nets
        self.place(cell, x, y)
        contacts = []
        for i, (a, b) in enumerate(self.strips(cell, "Metal1")):
            net = source if i % 2 == 0 else drain
            ty = track(net, False)
            cx = x + (a + b) / 2
            self.box("Metal1", x + a, ty - 0.145, x + b, y)
            self.box("Metal1", cx - 0.125, ty - 0.145, cx + 0.125, ty + 0.145)
            self.via("Via1", cx, ty)
            contacts.append((net, cx, ty))
        # gate strap: poly across the fingers, one contact a finger, Metal1 up to the gate track
        polys = self.strips(cell, "GatPoly")
        centres = [x + (a + b) / 2 for a, b in polys]
        sy = y + finger_width + 0.18
        self.box("GatPoly", min(x + polys[0][0], centres[0] - 0.15), sy,
                 max(x + polys[-1][1], centres[-1] + 0.15), sy + 0.44)
        for cx in centres:
            self.via("Cont", cx, sy + 0.22, 0.16)
        self.box("Metal1", centres[0] - 0.13, sy + 0.09, centres[-1] + 0.13, sy + 0.35)
        gx = (centres[0] + centres[-1]) / 2
        ty = track(gate, True)
        self.box("Metal1", gx - 0.13, sy + 0.09, gx + 0.13, ty + 0.145)
        self.via("Via1", gx, ty)
        contacts.append((gate, gx, ty))
        return contacts

    def stack(self, bottom, top, x, y, columns=1, rows=1):
        """A kit via stack from metal bottom to metal top, centred on (x, y)."""
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                          vt1_columns=columns, vt1_rows=rows)
        self.place(cell, x, y)
        return cell

    def pin(self, net, metal, shape):
        """Pin shape and label of a port on its metal."""
        number = METAL_NUMBER[metal]
        self.top.shapes(self.layout.layer(number, 2)).insert(shape)
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(net, shape.center().x, shape.center().y))

    def write(self, out):
        os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
        self.layout.write(out)
        box = self.top.dbbox()
        print(f"{self.top.name}: {box.width():.1f} x {box.height():.1f} um")
