# Layout-gate edge cases

`edgecell/` is a test block laid out like a real one (block.tcl, xschem/edgecell.sch,
layout/edgecell.tcl): an NMOS mirror M1 (diode) -> M2 with a diode-connected PMOS load M3, all
`*_g5v0d10v5` W=5 L=2 um; pins in, out, vdd, vss. M1 and M2 sit in a closed p-tap ring, M3 in a
closed n-tap ring inside an nwell. Its layout script builds the variant named by `MR_CASE`
(default `ok`); `tests/t_edge_layout.tcl` builds each variant through `flow/layout_flow.tcl`
and checks the gate under test (`chain.tcl` runs one variant's steps in order; the test runs
the variants side by side).

## Counts measured directly (magic 8.3.629, netgen 1.5.321, KLayout 0.30.8, sky130A)

Magic: `drc style drc(full)`, `drc list count total` (and `drc listall why`), in its own
session; extraction (`extract all; ext2spice lvs`) in another. KLayout: `sky130A_mr.drc` with
feol=1 beol=1 offgrid=1, `<item>`s in the report. netgen: `-batch lvs` with the kit setup.
Ring: `flow/ring_check.py` (through `flow/layout_flow.tcl ring`: the right tap type around each
gate, each guarding ring contacted and tied to the pin `block(pins)` names: edgecell's p-tap
ring to vss, its n-tap ring to vdd). Devices: X lines in the extracted top `.subckt`.

| variant | layout | Magic DRC | KLayout DRC | netgen | ring unguarded | devices |
|---|---|---|---|---|---|---|
| ok | clean | 0 | 0 | Circuits match uniquely | 0 (2 nmos, 1 pmos) | 3 |
| drc_edge | + met2 squares 0.140 apart, met2 strip 0.140 x 1.0 | 0 | 0 | match | 0 | 3 |
| drc_one | strip 0.135 wide | 1 (met2.1, one box) | 1 (m2.1) | match | 0 | 3 |
| drc_space | squares 0.135 apart | 2 (met2.2, one box on each facing edge) | 1 (m2.2) | match | 0 | 3 |
| lvs_prop | M2 W=5.5 | 0 | 0 | match + "Property errors were found" (w 5.5 vs 5, 9.52 %) | 0 | 3 |
| lvs_w_in | M2 W=5.05 | 0 | 0 | match, no property error (0.995 %, cutoff 1 %) | 0 | 3 |
| lvs_w_out | M2 W=5.06 | 0 | 0 | match + property errors (1.19 %) | 0 | 3 |
| lvs_pin | labels in/out swapped | 0 | 0 | "Netlists match uniquely." then "Final result: Top level cell failed pin matching." (in/out **Mismatch**) | 0 | 3 |
| ring_one | p-tap ring around M1 only, M2 0.71 um outside | 0 | 0 | match | 1 (nmos at 5.000 -0.155) | 3 |
| ring_type | the ring around M1, M2 drawn in n-tap (nsdm) outside the well | 21 areas (count total 12): LU.2 4, diff/tap.19 17 | 0 | "Netlists do not match." | 2 (both nmos in a ring of the wrong tap type; 0 ptap rings) | 3 |
| ring_ptype | the ring around M3 drawn in p-tap (psdm) in the well | 23 areas (count total 1): diff/tap.11 10+10, nwell.4 1, LU.3 2 | 0 | "Netlists do not match." | 1 (pmos in a ring of the wrong tap type; 0 ntap rings) | 3 |
| ring_nocont | the p-tap ring without its contact line (tap and li only) | 4 (LU.2) | 0 | "Netlists do not match." | 0 unguarded; ring contacts 0: not contacted | 3 |
| ring_float | the p-tap ring contacted, its li joined to no metal (the viali on the vss rail left out) | 0 | 0 | "Netlists do not match." | 0 unguarded; no pin label on the ring's net: not tied to vss | 3 |
| ring_signal | as ring_float, the ring's li joined to the out track (viali, metal1, via1 on its right side) | 0 | 0 | "Netlists do not match." then "Final result: Top level cell failed pin matching." (vss/out **Mismatch**) | 0 unguarded; the ring's net carries out: not tied to vss | 3 |
| dev_missing | M2 not placed | 0 | 0 | "Netlists do not match." then "Final result: Top level cell failed pin matching." | 0 (1 nmos) | 2 |
| empty | no shapes | 0 | 0 | - (no netlist) | 0 (0 nmos, 0 pmos) | 0 |

Facts worth knowing:

- One met2 spacing violation is two error areas in Magic (a band inside each of the two facing
  edges), one item in KLayout. A width violation is one area in Magic, provided no other metal2
  shares the strip's rows: otherwise `drc listall why` returns the same error cut into pieces
  (`drc list count total` still 1). So drc_one uses a lone strip.
- netgen's W tolerance is 1 % of the mean of the two values: 5.05 vs 5 passes, 5.06 fails. The
  flow's `build` compares W exactly, so lvs_w_in misses at `build` but passes `lvs`.
- netgen ends with "Final result: Top level cell failed pin matching." both for a pure pin
  mismatch (lvs_pin: the netlists match) and for a missing device (dev_missing: they do not).
- The ring variants: KLayout's sky130A_mr.drc passes all five (it has no latch-up rules); Magic
  DRC flags the wrong tap types and the ring without contacts (LU.2/LU.3, diff/tap, nwell.4)
  but passes a ring that is contacted and left floating or tied to a signal; netgen fails all
  five (the body terminals lose vss), without saying why. Only the ring check names the fault
  ("wrong tap type", "not contacted", "not tied to vss").
- Every raw tool passes an empty cell (Magic DRC 0, KLayout 0 items, ring 0 unguarded); Magic
  gives an empty cell the bounding box 0 0 1 1 (internal units), not a zero-size one.
