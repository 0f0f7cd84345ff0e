# edgecell -- a test block, not a product block: an NMOS mirror with a diode-connected PMOS
# load whose layout script (layout/edgecell.tcl) builds variants that sit just inside and just
# past the limit of each layout gate (DRC, KLayout DRC, LVS, guard rings, device inventory).
# Used by tests/t_edge_layout.tcl; the variant is chosen with the environment variable MR_CASE.
# No benches, spec rows or faults: only the layout steps run on it (its area figure is in no
# table).

set block(kit)   sky130A
set block(cell)  edgecell
set block(title) "Layout-gate edge cases (test block): NMOS mirror, diode PMOS load"
# its one figure: the layout's area, which a passing build writes to RUN/layout.meas
set block(figures) {edge.area}
set block(area)    edge.area
# pins (the ring check ties the p-tap ring to the ground pin, the n-tap ring to the power pin)
set block(pins) {
    in  {dir input  type signal what "mirror input (M1 diode)"}
    out {dir output type signal what "mirror output, PMOS diode load"}
    vdd {dir inout  type power  what "supply"}
    vss {dir inout  type ground what "ground"}
}
