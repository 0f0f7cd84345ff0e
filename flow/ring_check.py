# ring_check.py -- guard-ring check (KLayout batch, sky130 GDS layers).
#
#   klayout -b -r flow/ring_check.py -rd gds=ABS.gds -rd top=CELL -rd out=ABS.txt
#
# Every NMOS gate (poly over diffusion, outside nwell) must lie inside a hole of a merged
# p-tap polygon (tap with the p+ implant psdm, outside nwell), every PMOS gate (inside nwell)
# inside a hole of a merged n-tap polygon (tap with the n+ implant nsdm, inside nwell).
# A hole = the area enclosed by the polygon's hull minus the polygon itself, so an open ring
# (no hole) guards nothing; a ring of the other implant (an n-tap ring outside the well, a
# p-tap ring in the well) guards nothing either.
# Each guarding ring (one of the right type with a gate inside) is measured: its contacts
# (licon on the ring) and the pin labels on its net. The net: a flat connectivity extraction
# (pya.LayoutToNetlist) through ring - licon - li1 - mcon - met1 - via - met2 - via2 - met3
# - via3 - met4 - via4 - met5; labels (texts on li1 and metal, label, pin or drawing purpose)
# name the conductor under them. Which pin a ring must be tied to is judged by the caller
# (flow/layout_flow.tcl ring, from block(pins)).
# Layers (sky130A libs.tech/klayout/tech/sky130A.lyp): nwell 64/20, diff 65/20, tap 65/44,
# poly 66/20, licon1 66/44, li1 67/20, mcon 67/44, met1 68/20, via 68/44, met2 69/20,
# via2 69/44, met3 70/20, via3 70/44, met4 71/20, via4 71/44, met5 72/20, nsdm 93/44,
# psdm 94/20; labels N/5 (label), N/16 (pin) or N/20 on li1 and met1..met5.
# Writes a Tcl dict to `out`:
#   unguarded N   gates not inside a closed ring of the right type
#   nmos N pmos N gates
#   wrong_type N  of the unguarded, gates inside a closed tap ring of the other type
#   ptap_rings N ntap_rings N   closed rings of the right type
#   shapes N      (all layers, hierarchy included: 0 = an empty cell)
#   bad {{type x y why} ...}   why: none (no closed ring) | wrong_type
#   rings {{type ptap|ntap guards nmos|pmos gates N contacts N labels {NAME ...} x X y Y} ...}
#                 every guarding ring; labels: the label texts on its net ({} = floating)
#   labels {NAME ...}  every label text of the cell (on li1 or metal)
# A missing top cell writes nothing and says "ring_check: no cell".
import re

import pya

L_DIFF, L_TAP, L_POLY, L_NWELL = (65, 20), (65, 44), (66, 20), (64, 20)
L_NSDM, L_PSDM = (93, 44), (94, 20)
# the conducting chain from the tap up: (name, layer), each via between two metals
CHAIN = [("licon", (66, 44)), ("li1", (67, 20)), ("mcon", (67, 44)), ("met1", (68, 20)),
         ("via", (68, 44)), ("met2", (69, 20)), ("via2", (69, 44)), ("met3", (70, 20)),
         ("via3", (70, 44)), ("met4", (71, 20)), ("via4", (71, 44)), ("met5", (72, 20))]
LABELS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}

ly = pya.Layout()
ly.read(gds)  # noqa: F821  (set by -rd)
cell = ly.cell(top)  # noqa: F821
if cell is None:
    raise SystemExit("ring_check: no cell %s in %s" % (top, gds))  # noqa: F821

shapes = 0
for li in ly.layer_indexes():
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        shapes += 1
        it.next()

# the cell is small: judged flat (a copy in memory; the GDS is not written back)
cell.flatten(True)


def tcl_word(s):
    """a label text as one plain Tcl word (anything else shown as '?')"""
    return re.sub(r"[^A-Za-z0-9_.:<>#@!+-]", "?", s) or "?"


def layer(ld):
    li = ly.find_layer(ld[0], ld[1])
    return ly.layer(ld[0], ld[1]) if li is None else li


def region(ld):
    return pya.Region(cell.begin_shapes_rec(layer(ld))).merged()


diff, tap, poly, nwell = region(L_DIFF), region(L_TAP), region(L_POLY), region(L_NWELL)
nsdm, psdm = region(L_NSDM), region(L_PSDM)
gates = (poly & diff)
ngates = gates - nwell
pgates = gates & nwell
ptap = ((tap & psdm) - nwell).merged()
ntap = ((tap & nsdm) & nwell).merged()
alltap = tap.merged()


def rings_of(taps):
    """[(polygon, holes region)] of the merged tap polygons with a hole."""
    out = []
    for p in taps.each():
        if p.holes() == 0:
            continue
        h = pya.Region()
        for i in range(p.holes()):
            h.insert(pya.Polygon(list(p.each_point_hole(i))))
        out.append((p, h.merged()))
    return out


def inside(g, rings):
    """the rings whose holes hold gate polygon g whole"""
    r = pya.Region(g)
    return [k for k, (p, h) in enumerate(rings) if (r - h).is_empty()]


# ---- connectivity: one flat extraction, the right-type tap regions at its bottom
l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(ly, cell, []))
cond = {}
for name, ld in CHAIN:
    cond[name] = l2n.make_layer(layer(ld), name)
l_tap = l2n.make_layer(layer(L_TAP), "tap")
l_nw = l2n.make_layer(layer(L_NWELL), "nwell")
l_ns = l2n.make_layer(layer(L_NSDM), "nsdm")
l_ps = l2n.make_layer(layer(L_PSDM), "psdm")
l_ptap = (l_tap & l_ps) - l_nw
l_ntap = (l_tap & l_ns) & l_nw
l2n.register(l_ptap, "ptap")
l2n.register(l_ntap, "ntap")
for r in [l_ptap, l_ntap] + list(cond.values()):
    l2n.connect(r)
for t in (l_ptap, l_ntap):
    l2n.connect(t, cond["licon"])
for (a, _), (b, _) in zip(CHAIN, CHAIN[1:]):
    l2n.connect(cond[a], cond[b])
texts = []  # (string, conductor name, text layer)
for name, num in LABELS.items():
    for dt in (5, 16, 20):
        if ly.find_layer(num, dt) is None:
            continue
        tl = l2n.make_text_layer(layer((num, dt)), "%s_t%d" % (name, dt))
        l2n.connect(cond[name], tl)
        for t in tl.each():
            texts.append((tcl_word(t.string), name, t))
l2n.extract_netlist()


def net_at(reg, poly_):
    """the net of conductor region reg under a point strictly inside polygon poly_"""
    inner = pya.Region(poly_).sized(-1)
    for q in inner.each():
        pt = q.point_hull(0)
        return l2n.probe_net(reg, pya.DPoint(pt.x * ly.dbu, pt.y * ly.dbu))
    return None


# the net of every label (None: the label lies on no conductor)
label_nets = []
for s, name, t in texts:
    n = l2n.probe_net(cond[name], t.position().to_dtype(ly.dbu))
    label_nets.append((s, None if n is None else n.cluster_id))

licon = region(CHAIN[0][1])
bad = []
rings_out = []
nrings = {}
for kind, tname, g, right, l_right in (("nmos", "ptap", ngates, ptap, l_ptap),
                                       ("pmos", "ntap", pgates, ntap, l_ntap)):
    rr = rings_of(right)
    anyr = rings_of(alltap)
    nrings[tname] = len(rr)
    held = {}
    for p in g.each():
        ks = inside(p, rr)
        if ks:
            for k in ks:
                held[k] = held.get(k, 0) + 1
            continue
        c = p.bbox().center()
        why = "wrong_type" if inside(p, anyr) else "none"
        bad.append("{%s %.3f %.3f %s}" % (kind, c.x * ly.dbu, c.y * ly.dbu, why))
    for k in sorted(held):
        p, h = rr[k]
        ncont = licon.interacting(pya.Region(p)).count()
        n = net_at(l_right, p)
        on = sorted(set(s for s, cid in label_nets
                        if n is not None and cid is not None and cid == n.cluster_id))
        b = p.bbox()
        rings_out.append("{type %s guards %s gates %d contacts %d labels {%s} x %.3f y %.3f}"
                         % (tname, kind, held[k], ncont, " ".join(on), b.left * ly.dbu, b.bottom * ly.dbu))

nwrong = sum(1 for x in bad if x.endswith("wrong_type}"))
with open(out, "w") as f:  # noqa: F821
    f.write("unguarded %d nmos %d pmos %d wrong_type %d ptap_rings %d ntap_rings %d shapes %d bad {%s} "
            "rings {%s} labels {%s}\n"
            % (len(bad), ngates.count(), pgates.count(), nwrong, nrings["ptap"], nrings["ntap"], shapes,
               " ".join(bad), " ".join(rings_out), " ".join(sorted(set(s for s, _, _ in texts)))))
