# gds_top.py -- what a GDS holds for one top cell (KLayout batch), for the fail-closed gates.
#
#   klayout -b -r flow/gds_top.py -rd gds=ABS.gds -rd top=CELL -rd out=ABS.txt
#
# Writes a Tcl dict: found 0|1 shapes N (all layers, hierarchy included) bbox {x1 y1 x2 y2} (um).
import pya

ly = pya.Layout()
ly.read(gds)  # noqa: F821  (set by -rd)
cell = ly.cell(top)  # noqa: F821
n = 0
bb = "{}"
if cell is not None:
    for li in ly.layer_indexes():
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            n += 1
            it.next()
    b = cell.dbbox()
    if not b.empty():
        bb = "{%.3f %.3f %.3f %.3f}" % (b.left, b.bottom, b.right, b.top)
with open(out, "w") as f:  # noqa: F821
    f.write("found %d shapes %d bbox %s\n" % (0 if cell is None else 1, n, bb))
