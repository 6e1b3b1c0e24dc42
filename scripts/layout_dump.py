# Writes the flattened, merged shapes of some GDS layers as a plain rectangle file for
# scripts/layout_rules.tcl, which makes every decision. Run as
#   klayout -b -r scripts/layout_dump.py -rd gds=IN.gds -rd out=OUT.txt -rd cell=NAME \
#       -rd layers=Activ:1/0,Metal1:8/0,...
# The cell named is measured, or else the only top cell.

import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db


def fail(message):
    sys.stderr.write("layout_dump: %s\n" % message)
    sys.exit(1)


def um(value):
    return ("%.4f" % value).rstrip("0").rstrip(".")


def manhattan(polygon):
    return all(edge.dx() == 0 or edge.dy() == 0 for edge in polygon.each_edge())


def main(gds, out, cell_name, layer_spec):
    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as error:
        fail("cannot read %s: %s" % (gds, error))
    dbu = layout.dbu

    if cell_name and layout.has_cell(cell_name):
        cell = layout.cell(cell_name)
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            fail("%s has %d top cells and none named %s" % (gds, len(tops), cell_name))
        cell = tops[0]

    lines = ["cell %s" % cell.name]
    count = 0
    for item in layer_spec.split(","):
        name, number = item.split(":")
        layer, datatype = (int(part) for part in number.split("/"))
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        region.merge()

        # horizontal trapezoids of a Manhattan polygon are rectangles
        for polygon in region.each():
            if manhattan(polygon):
                for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                    box = part.bbox()
                    if part.area() != box.area():
                        fail("%s: trapezoid %s is not a box" % (name, part))
                    lines.append("rect %s %s %s %s %s" % (name, um(box.left * dbu), um(box.bottom * dbu),
                                                          um(box.right * dbu), um(box.top * dbu)))
                    count += 1
            else:
                points = " ".join("%s %s" % (um(point.x * dbu), um(point.y * dbu))
                                  for point in polygon.each_point_hull())
                lines.append("polygon %s %s" % (name, points))
                count += 1

    lines.append("end %d" % count)
    with open(out, "w") as file:
        file.write("\n".join(lines) + "\n")


for key in ("gds", "out", "layers"):
    if key not in globals():
        fail("missing -rd %s=..." % key)
main(gds, out, globals().get("cell", ""), layers)
