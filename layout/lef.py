"""LEF abstract of a drawn leaf: its size, each port's pin shapes on their metal, and the rest of
its metal as obstructions. Run as klayout -zz -r layout/lef.py -rd gds=IN.gds -rd out=OUT.lef."""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import LAYERS, METAL_NUMBER  # noqa: E402

# ports that supply the cell, for the pin's USE
SUPPLIES = {"vdda": "POWER", "vddd": "POWER", "vss": "GROUND"}


def rectangles(region):
    """Rectangles in um covering a region."""
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise ValueError("a shape at %s is not rectangular after decomposition" % box)
        boxes.append(box)
    return boxes


def abstract(gds):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    dbu = layout.dbu
    origin = top.bbox()
    shift = db.Trans()
    pins, obstructions = {}, {}
    for metal, number in METAL_NUMBER.items():
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[metal]))).transformed(shift)
        # pins are the top cell's own; the kit PCells carry pin shapes of their own
        shapes = db.Region(top.shapes(layout.layer(number, 2))).transformed(shift)
        labels = db.Texts(top.shapes(layout.layer(number, 25))).transformed(shift)
        for polygon in shapes.each():
            names = {t.string for t in labels.each() if polygon.inside(t.position())}
            if len(names) != 1:
                raise ValueError("%s pin at %s has %d labels" % (metal, polygon.bbox(), len(names)))
            pins.setdefault(names.pop(), []).append((metal, polygon))
        rest = drawn - shapes
        if not rest.is_empty():
            obstructions[metal] = rectangles(rest)
    if not pins:
        raise ValueError("%s has no labelled pin shape" % gds)
    return top.name, (-origin.left * dbu, -origin.bottom * dbu), origin.width() * dbu, origin.height() * dbu, pins, obstructions, dbu


def write(name, foreign, width, height, pins, obstructions, dbu):
    def rect(box):
        return "RECT %.3f %.3f %.3f %.3f ;" % (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO %s" % name, "  CLASS BLOCK ;", "  ORIGIN %.3f %.3f ;" % foreign, "  FOREIGN %s 0 0 ;" % name,
             "  SIZE %.3f BY %.3f ;" % (width, height), "  SYMMETRY X Y ;"]
    for net in sorted(pins):
        lines += ["  PIN %s" % net, "    DIRECTION INOUT ;", "    USE %s ;" % SUPPLIES.get(net, "SIGNAL"),
                  "    PORT"]
        for metal, polygon in pins[net]:
            for box in rectangles(db.Region(polygon)):
                lines += ["      LAYER %s ;" % metal, "        " + rect(box)]
        lines += ["    END", "  END %s" % net]
    lines.append("  OBS")
    for metal, boxes in obstructions.items():
        lines.append("    LAYER %s ;" % metal)
        lines += ["      " + rect(box) for box in boxes]
    lines += ["  END", "END %s" % name, "", "END LIBRARY", ""]
    return "\n".join(lines)


gds, out = globals().get("gds"), globals().get("out")
if not gds or not out:
    sys.exit("lef.py: give -rd gds=IN.gds -rd out=OUT.lef")
text = write(*abstract(gds))
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
with open(out, "w") as f:
    f.write(text)
print("%s: %s" % (out, next(line.strip() for line in text.splitlines() if "SIZE" in line)))
