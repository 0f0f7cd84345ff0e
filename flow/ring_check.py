# ring_check.py -- guard-ring check (KLayout batch, sky130 GDS layers).
#
#   klayout -b -r flow/ring_check.py -rd gds=ABS.gds -rd top=CELL -rd out=ABS.txt
#
# Every NMOS gate (poly over diffusion, outside nwell) must lie inside a hole of a merged
# p-tap polygon (tap outside nwell), every PMOS gate (inside nwell) inside a hole of a
# merged n-tap polygon (tap inside nwell).  A hole = the area enclosed by the polygon's
# hull minus the polygon itself, so an open ring (no hole) guards nothing.
# Writes a Tcl dict to `out`: unguarded N nmos N pmos N ptap_rings N ntap_rings N
# shapes N (all layers, hierarchy included: 0 = an empty cell) bad {{type x y} ...}.
# A missing top cell writes nothing and says "ring_check: no cell".
import pya

L_DIFF, L_TAP, L_POLY, L_NWELL = (65, 20), (65, 44), (66, 20), (64, 20)

ly = pya.Layout()
ly.read(gds)  # noqa: F821  (set by -rd)
cell = ly.cell(top)  # noqa: F821
if cell is None:
    raise SystemExit("ring_check: no cell %s in %s" % (top, gds))  # noqa: F821


def region(ld):
    li = ly.find_layer(ld[0], ld[1])
    if li is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(li)).merged()


diff, tap, poly, nwell = region(L_DIFF), region(L_TAP), region(L_POLY), region(L_NWELL)
gates = (poly & diff)
ngates = gates - nwell
pgates = gates & nwell
ptap = (tap - nwell).merged()
ntap = (tap & nwell).merged()


def holes(taps):
    """Region of all holes of the merged tap polygons, and the number of rings."""
    h = pya.Region()
    rings = 0
    for p in taps.each():
        if p.holes() > 0:
            rings += 1
        for i in range(p.holes()):
            h.insert(pya.Polygon(list(p.each_point_hole(i))))
    return h.merged(), rings


shapes = 0
for li in ly.layer_indexes():
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        shapes += 1
        it.next()

ph, nrp = holes(ptap)
nh, nrn = holes(ntap)
bad = []
for kind, g, hole in (("nmos", ngates, ph), ("pmos", pgates, nh)):
    for p in g.each():
        r = pya.Region(p)
        if not (r - hole).is_empty():
            c = p.bbox().center()
            bad.append("{%s %.3f %.3f}" % (kind, c.x * ly.dbu, c.y * ly.dbu))

with open(out, "w") as f:  # noqa: F821
    f.write("unguarded %d nmos %d pmos %d ptap_rings %d ntap_rings %d shapes %d bad {%s}\n"
            % (len(bad), ngates.count(), pgates.count(), nrp, nrn, shapes, " ".join(bad)))
