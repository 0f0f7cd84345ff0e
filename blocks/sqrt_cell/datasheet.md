# sqrt_cell datasheet

**Up-down voltage-translinear square-root cell**, kit sky130A. The square root of a product of two currents: fed Ix1 into ix1 and Ix2 into ix2, and the bias (Ix1 + Ix2)/4 into iz, the cell sinks Iz = 1/2 sqrt(Ix1 Ix2) more at iz. Four NMOS in an up-down voltage-translinear loop (the reference paper's Fig. 7) with a PMOS mirror; in the integrator it makes Ix3 = 1/2 sqrt(Io1 Iout), the divider input of the multiplier. From ix1 to iz its small-signal bandwidth is 2.7 MHz at Ix1 = 0.39 uA, 4.0 MHz at 2 uA (-8 and -5 deg at 200 kHz, tt 27 C; study/tradeoff.txt).

Symbol `sqrt_cell` (xschem/sqrt_cell.sym), pins in order: **ix1 ix2 iz vdd vss** (a SPICE call: `X1 ix1 ix2 iz vdd vss sqrt_cell`).

| pin | direction | what | current | voltage |
|---|---|---|---|---|
| ix1 | input | input current Ix1 (the integrator's Iout), sourced into the pin (diode-connected NMOS MA) | 0.39 .. 3.61 uA (signed, 17 points) | 1.247 .. 1.937 V (measured over corners) |
| ix2 | input | input current Ix2, the scale (the integrator's Io1), sourced into the pin (diode-connected NMOS MY) | 1.48 .. 2.69 uA (signed at 1.48, 2, 2.69 uA) | 1.326 .. 1.889 V (measured over corners) |
| iz | output | output: sinks the bias (Ix1+Ix2)/4 fed by the user plus Iz = 1/2 sqrt(Ix1 Ix2) (Iz 0.38 .. 1.56 uA) | 0.847 .. 3.13 uA (bias + Iz) | 1.4 .. 2.4 V (signed compliance; benches at 1.4, 1.5, 2.4 V) |
| vdd | inout (power) | supply | 6.175 .. 6.263 uA (measured over corners) | 2.7 .. 3.6 V (signed) |
| vss | inout (ground) | ground, substrate | - | 0 V (reference) |

**Signed range.** Ix1 0.39 .. 3.61 uA (17 points) at Ix2 1.48, 2, 2.69 uA; V(iz) = 1.4, 1.5, 2.4 V, at tt, ss, ff, sf, fs x -40, 27, 125 C x 2.7, 3.3, 3.6 V (45 conditions) before layout, at tt/27/3.3, ss/-40/2.7, ff/125/3.6 after extraction. The design plan's (analysis/plan.tsv): Ix1 0.39 .. 3.61 uA (sqrt_ix1_lo, sqrt_ix1_hi); Ix2 1.483 .. 2.682 uA (sqrt_ix2_lo, sqrt_ix2_hi): within it.

**Bias to feed.** Ix2 = 1.48 .. 2.69 uA into ix2 (in the integrator: Io1 from the replica); Ix1 = 0.39 .. 3.61 uA into ix1 (Ix1/Ix2 = 0.145 .. 2.44; in the integrator: the output device's drain current); (Ix1 + Ix2)/4 into iz from a source that lets V(iz) stay within 1.4 .. 2.4 V (and at least 0.3 V below vdd); the cell then sinks Iz more. No other bias: the cell has no internal reference.

**A bias error.** A bias fed (1 + d) times (Ix1 + Ix2)/4 shifts Iz by -d (Ix1 + Ix2)/4, i.e. by -d (1 + r)/(2 sqrt r) of Iz with r = Ix1/Ix2: 1.50 d at r = 0.145, 1.00 d at r = 1, 1.10 d at r = 2.44 (1 % of bias error is 1.0 .. 1.5 % of Iz). An error of Ix1 or Ix2 itself moves Iz by half of it (Iz ~ sqrt(Ix1 Ix2)), and the bias fed with it must follow.

**Supply current** (into vdd; sqrt.idd, the largest over the input grid and V(iz) at each condition): 6.251 uA at typical (tt/27/3.3); 6.175 .. 6.263 uA over the 45 pre-layout conditions, the most at **fs/-40/3.6**; after extraction (at tt/27/3.3, ss/-40/2.7, ff/125/3.6) the most: pex 6.251 uA at tt/27/3.3, rcx 6.251 uA at tt/27/3.3.

**Area.** 4633 um^2 (0.0046 mm^2, Magic's cell box of the layout; row sqrt.area, limit <= 7321 um2).

**Sign-off** (long form): every step passed (20 steps, listed under Verification detail).

### Specification rows

| row | figure | limit | pre-layout: worst (condition) | extracted C (pex) | extracted R+C (rcx) | least margin | verdict |
|---|---|---|---|---|---|---|---|
| sqrt.err_typ | sqrt.err | -2..2 % | -0.83 (tt/27/3.3) | -0.83 (tt/27/3.3) | -0.82 (tt/27/3.3) | 1.17 (pex) | pass |
| sqrt.err_pvt | sqrt.err | -5..5 % | -0.89 (ff/27/2.7) | -0.83 (tt/27/3.3) | -0.82 (tt/27/3.3) | 4.11 (pre) | pass |
| sqrt.err_mc | sqrt.err_mc3s | <= 7 % (n >= 30) | 5.70 (tt_mm/27/3.3, n 200) | - | - | 1.30 (pre) | pass |
| sqrt.err_cmp | sqrt.err_cmp | -5..5 % | 1.34 (sf/125/3.6) | 1.27 (ff/125/3.6) | 1.28 (ff/125/3.6) | 3.66 (pre) | pass |
| sqrt.area | sqrt.area | <= 7321 um2 | 4633.40 (layout) | - | - | 2687.60 (layout) | pass |

Monte Carlo (sqrt.err_mc, tt_mm/27/3.3): at the worst grid point Ix1/Ix2 = 0.263514, mean -0.82 %, sigma 1.63 %, |mean| + 3 sigma 5.70 %; 200 samples (200 distinct), seeds 1 .. 8, 25 samples each (block.tcl runs(mc), long form).

**What produced the figures.** Before layout: the schematic's netlist (sha256 `800f7ea691a9`), CACE 2.13.0, tt, ss, ff, sf, fs x -40, 27, 125 C x 2.7, 3.3, 3.6 V (45 conditions); Monte Carlo at tt_mm/27/3.3, seeds 1 .. 8, 25 samples each. After extraction: the extracted C netlist (sha256 `f2175680d2b2`), the extracted R+C netlist (sha256 `1cec9828decd`), the fallback runner, tt/27/3.3, ss/-40/2.7, ff/125/3.6. Area: Magic, the cell box of the layout built. Each file with its whole hash: Provenance, below.

## Schematic

![sqrt_cell schematic (sqrt_cell.sch, xschem)](xschem/sqrt_cell.svg)

Design notes and hand analysis: [NOTES.md](NOTES.md).

## Transfer and error over the signed range

Error = Iz / (1/2 sqrt(Ix1 Ix2)) - 1, Iz the current the cell sinks beyond the bias; Ix1 over its signed range, Ix2 = 1.48, 2, 2.69 uA. Points: pvt-pre.rows (CACE 2.13.0), cmp-pre.rows (CACE 2.13.0), post-rcx.rows (fallback runner); the worst point called out is the figure of the rows table.

![Iz against Ix1 at each Ix2](plots/transfer.png) ![the error over the signed grid](plots/error_grid.png)

Left: the transfer at tt 27 C 3.3 V, V(iz) = 1.5 V, with the ideal 1/2 sqrt(Ix1 Ix2) (thin). Right: the error at V(iz) = 1.5 V, typical tt 27 C 3.3 V; the worst condition of sqrt.err_pvt before layout ff 27 C 2.7 V; its worst after extraction (R+C, thin, dashed) tt 27 C 3.3 V; one shade an Ix2. The limits of sqrt.err_pvt (-5 .. 5 %) lie off the axis: the data come no nearer to them than their own spread.

![error over the output compliance, pre-layout](plots/error_compliance.png) ![error over the output compliance, extracted R+C](plots/error_compliance_rcx.png)

The error over the output compliance, V(iz) = 1.4, 1.5, 2.4 V (one colour a V(iz), dashed the nominal 1.5 V; one shade an Ix2): pre-layout (left) at sf 125 C 3.6 V, the worst condition of sqrt.err_cmp there (1.34 %); extracted R+C (right) at ff 125 C 3.6 V, the worst condition of sqrt.err_cmp there (1.28 %). The limits of sqrt.err_cmp (-5 .. 5 %) lie off the axis.

## Verification detail

Generated by `flow/signoff.tcl` (form long) from one sign-off run; every figure above and below is measured by that run. The file is rewritten byte for byte the same when no figure changed (no dates or step times here: those stay in the run folder).

### Engines

Pre-layout figures (cmp-pre.meas, mc-pre.meas, pvt-pre.meas): CACE 2.13.0 (blocks/sqrt_cell/cace/sky130A.yaml). Post-layout figures (post-pex.meas, post-rcx.meas): the fallback runner `flow/bench.tcl`.
The sign-off's engine was CACE: every pre-layout figure was also measured by the fallback runner and the two set side by side (below).

### Provenance

| file | stage | engine | netlist simulated (sha256) | conditions |
|---|---|---|---|---|
| cmp-pre.meas | pre | CACE 2.13.0 | the schematic's netlist `sqrt_cell.spice` `800f7ea691a9c4189fed5c4e0faea18f9a716f6767bfdc280d50373e81786793` | tt, ss, ff, sf, fs x -40, 27, 125 C x 2.7, 3.3, 3.6 V (45 conditions) |
| mc-pre.meas | pre | CACE 2.13.0 | the schematic's netlist `sqrt_cell.spice` `800f7ea691a9c4189fed5c4e0faea18f9a716f6767bfdc280d50373e81786793` | tt_mm/27/3.3, seeds 1 .. 8, 25 samples each |
| post-pex.meas | pex | the fallback runner | the extracted C netlist `sqrt_cell.pex.spice` `f2175680d2b23bd6e6e7ba0b064d7a6905e24af885b97689f0b04546c24f137f` | tt/27/3.3, ss/-40/2.7, ff/125/3.6 |
| post-rcx.meas | rcx | the fallback runner | the extracted R+C netlist `sqrt_cell.rcx.spice` `1cec9828decd045e10c9fa2c482256e612a223f9c3669e273e2b4973bcadc3fd` | tt/27/3.3, ss/-40/2.7, ff/125/3.6 |
| pvt-pre.meas | pre | CACE 2.13.0 | the schematic's netlist `sqrt_cell.spice` `800f7ea691a9c4189fed5c4e0faea18f9a716f6767bfdc280d50373e81786793` | tt, ss, ff, sf, fs x -40, 27, 125 C x 2.7, 3.3, 3.6 V (45 conditions) |
| layout.meas | layout | Magic | - (the layout) | layout |

Bench schematics: bench dc (runs cmp, mc, post, pvt): [xschem/tb_dc.sch](xschem/tb_dc.svg); the cross-check's bench: [xschem/tb_xcheck.sch](xschem/tb_xcheck.svg).

### Every pre-layout condition

#### Worst Iz error over the grid, % (sqrt.err / sqrt.err_cmp)

The worst signed error over every Ix1 at every Ix2; sqrt.err at V(iz) = 1.5 V, sqrt.err_cmp at the ends of the output compliance, V(iz) = 1.4 and 2.4 V.

| corner | -40 C 2.7 V | -40 C 3.3 V | -40 C 3.6 V | 27 C 2.7 V | 27 C 3.3 V | 27 C 3.6 V | 125 C 2.7 V | 125 C 3.3 V | 125 C 3.6 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.79 / -0.93 | -0.77 / 0.94 | -0.76 / 0.94 | -0.85 / -0.99 | -0.83 / 0.97 | -0.81 / 0.98 | -0.73 / 1.22 | -0.71 / 1.24 | -0.70 / 1.26 |
| ss | -0.76 / 0.91 | -0.74 / 0.92 | -0.72 / 0.93 | -0.80 / -0.95 | -0.79 / 0.96 | -0.77 / 0.97 | -0.71 / 1.21 | -0.69 / 1.23 | -0.67 / 1.24 |
| ff | -0.83 / -0.96 | -0.80 / 0.95 | -0.79 / 0.96 | -0.89 / -1.03 | -0.87 / -1.01 | -0.85 / -0.99 | -0.76 / 1.23 | -0.73 / 1.26 | -0.72 / 1.27 |
| sf | -0.75 / 0.96 | -0.73 / 0.97 | -0.72 / 0.98 | -0.81 / 1.00 | -0.79 / 1.01 | -0.78 / 1.02 | -0.67 / 1.30 | -0.65 / 1.33 | -0.63 / 1.34 |
| fs | -0.83 / -0.96 | -0.80 / -0.94 | -0.79 / -0.92 | -0.88 / -1.02 | -0.86 / -1.00 | -0.85 / -0.99 | -0.79 / 1.16 | -0.76 / 1.18 | -0.75 / 1.19 |

#### Supply current, uA (sqrt.idd)

The largest over the input grid and V(iz) = 1.4, 1.5, 2.4 V at each condition; the most at fs/-40/3.6, the least at sf/125/2.7.

| corner | -40 C 2.7 V | -40 C 3.3 V | -40 C 3.6 V | 27 C 2.7 V | 27 C 3.3 V | 27 C 3.6 V | 125 C 2.7 V | 125 C 3.3 V | 125 C 3.6 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6.248 | 6.258 | 6.262 | 6.24 | 6.251 | 6.254 | 6.195 | 6.208 | 6.212 |
| ss | 6.246 | 6.258 | 6.261 | 6.238 | 6.25 | 6.254 | 6.197 | 6.211 | 6.215 |
| ff | 6.249 | 6.259 | 6.262 | 6.241 | 6.251 | 6.254 | 6.194 | 6.206 | 6.209 |
| sf | 6.245 | 6.257 | 6.261 | 6.235 | 6.248 | 6.251 | 6.175 | 6.19 | 6.194 |
| fs | 6.25 | 6.26 | 6.263 | 6.243 | 6.253 | 6.256 | 6.21 | 6.221 | 6.225 |

#### Input pin voltages, V (ix1 / ix2, lowest .. highest)

Over the input grid and V(iz) at each condition: ix1 lowest 1.247 V at sf/125/3.6, highest 1.937 V at fs/125/2.7 (sqrt.vix1_lo, sqrt.vix1_hi); ix2 lowest 1.326 V at sf/-40/3.6, highest 1.889 V at fs/125/2.7 (sqrt.vix2_lo, sqrt.vix2_hi).

| corner | -40 C 2.7 V | -40 C 3.3 V | -40 C 3.6 V | 27 C 2.7 V | 27 C 3.3 V | 27 C 3.6 V | 125 C 2.7 V | 125 C 3.3 V | 125 C 3.6 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.297 .. 1.667 / 1.373 .. 1.635 | 1.295 .. 1.664 / 1.372 .. 1.635 | 1.294 .. 1.663 / 1.372 .. 1.634 | 1.300 .. 1.757 / 1.394 .. 1.719 | 1.298 .. 1.754 / 1.393 .. 1.718 | 1.296 .. 1.753 / 1.393 .. 1.717 | 1.300 .. 1.885 / 1.420 .. 1.839 | 1.297 .. 1.882 / 1.420 .. 1.838 | 1.296 .. 1.881 / 1.419 .. 1.837 |
| ss | 1.322 .. 1.695 / 1.398 .. 1.663 | 1.320 .. 1.693 / 1.398 .. 1.662 | 1.319 .. 1.691 / 1.397 .. 1.662 | 1.326 .. 1.788 / 1.420 .. 1.749 | 1.323 .. 1.785 / 1.420 .. 1.748 | 1.322 .. 1.784 / 1.419 .. 1.747 | 1.328 .. 1.920 / 1.449 .. 1.872 | 1.325 .. 1.917 / 1.449 .. 1.871 | 1.324 .. 1.915 / 1.448 .. 1.871 |
| ff | 1.273 .. 1.639 / 1.348 .. 1.608 | 1.271 .. 1.636 / 1.347 .. 1.607 | 1.270 .. 1.635 / 1.347 .. 1.606 | 1.274 .. 1.727 / 1.367 .. 1.689 | 1.272 .. 1.724 / 1.366 .. 1.688 | 1.271 .. 1.723 / 1.366 .. 1.687 | 1.272 .. 1.851 / 1.391 .. 1.805 | 1.269 .. 1.848 / 1.391 .. 1.804 | 1.268 .. 1.846 / 1.390 .. 1.804 |
| sf | 1.251 .. 1.620 / 1.327 .. 1.589 | 1.249 .. 1.618 / 1.326 .. 1.588 | 1.248 .. 1.616 / 1.326 .. 1.587 | 1.253 .. 1.709 / 1.347 .. 1.671 | 1.251 .. 1.706 / 1.346 .. 1.670 | 1.250 .. 1.705 / 1.345 .. 1.669 | 1.251 .. 1.833 / 1.371 .. 1.788 | 1.249 .. 1.830 / 1.371 .. 1.787 | 1.247 .. 1.829 / 1.370 .. 1.786 |
| fs | 1.343 .. 1.714 / 1.420 .. 1.682 | 1.341 .. 1.711 / 1.419 .. 1.682 | 1.340 .. 1.710 / 1.419 .. 1.681 | 1.347 .. 1.805 / 1.441 .. 1.767 | 1.344 .. 1.803 / 1.440 .. 1.766 | 1.343 .. 1.801 / 1.440 .. 1.765 | 1.348 .. 1.937 / 1.469 .. 1.889 | 1.346 .. 1.934 / 1.468 .. 1.888 | 1.345 .. 1.932 / 1.468 .. 1.888 |

### Pre- and post-layout at the typical and extreme corners

| condition | sqrt.err pre-layout (%) | pex | rcx | sqrt.err_cmp pre-layout (%) | pex | rcx | sqrt.idd pre-layout (uA) | pex | rcx |
|---|---|---|---|---|---|---|---|---|---|
| ff/125/3.6 | -0.72 | -0.72 | -0.71 | 1.27 | 1.27 | 1.28 | 6.209 | 6.209 | 6.208 |
| ss/-40/2.7 | -0.76 | -0.76 | -0.74 | 0.91 | 0.91 | 0.92 | 6.246 | 6.246 | 6.246 |
| tt/27/3.3 | -0.83 | -0.83 | -0.82 | 0.97 | -0.97 | 0.98 | 6.251 | 6.251 | 6.251 |

### Mismatch Monte Carlo (tt_mm/27/3.3; seeds 1 .. 8, 25 samples each)

| samples | distinct samples | worst grid point Ix1/Ix2 | mean (%) | sigma (%) | abs(mean) + 3 sigma (%) |
|---|---|---|---|---|---|
| 200 | 200 | 0.263514 | -0.82 | 1.63 | 5.70 |

### CACE and the fallback

Every pre-layout figure measured by CACE and by the fallback runner `flow/bench.tcl` at the same condition (`flow/cace_compare.tcl`; step agree: pass): 321 figures side by side; largest difference 0 (sqrt.vix2_lo tt/27/3.6); all agree.

<details><summary>the 321 figures side by side</summary>

| figure | condition | CACE | fallback | difference | tolerance | verdict |
|---|---|---|---|---|---|---|
| sqrt.err | ff/-40/2.7 | -0.826919 | -0.826919 | 0 | 0.001 | agree |
| sqrt.err | ff/-40/3.3 | -0.804218 | -0.804218 | 0 | 0.001 | agree |
| sqrt.err | ff/-40/3.6 | -0.787867 | -0.787867 | 0 | 0.001 | agree |
| sqrt.err | ff/125/2.7 | -0.757194 | -0.757194 | 0 | 0.001 | agree |
| sqrt.err | ff/125/3.3 | -0.731310 | -0.731310 | 0 | 0.001 | agree |
| sqrt.err | ff/125/3.6 | -0.715706 | -0.715706 | 0 | 0.001 | agree |
| sqrt.err | ff/27/2.7 | -0.888347 | -0.888347 | 0 | 0.001 | agree |
| sqrt.err | ff/27/3.3 | -0.866800 | -0.866800 | 0 | 0.001 | agree |
| sqrt.err | ff/27/3.6 | -0.852482 | -0.852482 | 0 | 0.001 | agree |
| sqrt.err | fs/-40/2.7 | -0.826058 | -0.826058 | 0 | 0.001 | agree |
| sqrt.err | fs/-40/3.3 | -0.804149 | -0.804149 | 0 | 0.001 | agree |
| sqrt.err | fs/-40/3.6 | -0.788172 | -0.788172 | 0 | 0.001 | agree |
| sqrt.err | fs/125/2.7 | -0.788042 | -0.788042 | 0 | 0.001 | agree |
| sqrt.err | fs/125/3.3 | -0.764318 | -0.764318 | 0 | 0.001 | agree |
| sqrt.err | fs/125/3.6 | -0.749735 | -0.749735 | 0 | 0.001 | agree |
| sqrt.err | fs/27/2.7 | -0.880846 | -0.880846 | 0 | 0.001 | agree |
| sqrt.err | fs/27/3.3 | -0.860267 | -0.860267 | 0 | 0.001 | agree |
| sqrt.err | fs/27/3.6 | -0.846397 | -0.846397 | 0 | 0.001 | agree |
| sqrt.err | sf/-40/2.7 | -0.753445 | -0.753445 | 0 | 0.001 | agree |
| sqrt.err | sf/-40/3.3 | -0.733464 | -0.733464 | 0 | 0.001 | agree |
| sqrt.err | sf/-40/3.6 | -0.718603 | -0.718603 | 0 | 0.001 | agree |
| sqrt.err | sf/125/2.7 | -0.674489 | -0.674489 | 0 | 0.001 | agree |
| sqrt.err | sf/125/3.3 | -0.649094 | -0.649094 | 0 | 0.001 | agree |
| sqrt.err | sf/125/3.6 | -0.633873 | -0.633873 | 0 | 0.001 | agree |
| sqrt.err | sf/27/2.7 | -0.808294 | -0.808294 | 0 | 0.001 | agree |
| sqrt.err | sf/27/3.3 | -0.788541 | -0.788541 | 0 | 0.001 | agree |
| sqrt.err | sf/27/3.6 | -0.775219 | -0.775219 | 0 | 0.001 | agree |
| sqrt.err | ss/-40/2.7 | -0.755989 | -0.755989 | 0 | 0.001 | agree |
| sqrt.err | ss/-40/3.3 | -0.736859 | -0.736859 | 0 | 0.001 | agree |
| sqrt.err | ss/-40/3.6 | -0.722386 | -0.722386 | 0 | 0.001 | agree |
| sqrt.err | ss/125/2.7 | -0.711507 | -0.711507 | 0 | 0.001 | agree |
| sqrt.err | ss/125/3.3 | -0.688815 | -0.688815 | 0 | 0.001 | agree |
| sqrt.err | ss/125/3.6 | -0.674863 | -0.674863 | 0 | 0.001 | agree |
| sqrt.err | ss/27/2.7 | -0.804738 | -0.804738 | 0 | 0.001 | agree |
| sqrt.err | ss/27/3.3 | -0.786074 | -0.786074 | 0 | 0.001 | agree |
| sqrt.err | ss/27/3.6 | -0.773255 | -0.773255 | 0 | 0.001 | agree |
| sqrt.err | tt/-40/2.7 | -0.791832 | -0.791832 | 0 | 0.001 | agree |
| sqrt.err | tt/-40/3.3 | -0.770934 | -0.770934 | 0 | 0.001 | agree |
| sqrt.err | tt/-40/3.6 | -0.755542 | -0.755542 | 0 | 0.001 | agree |
| sqrt.err | tt/125/2.7 | -0.734902 | -0.734902 | 0 | 0.001 | agree |
| sqrt.err | tt/125/3.3 | -0.710667 | -0.710667 | 0 | 0.001 | agree |
| sqrt.err | tt/125/3.6 | -0.695918 | -0.695918 | 0 | 0.001 | agree |
| sqrt.err | tt/27/2.7 | -0.846819 | -0.846819 | 0 | 0.001 | agree |
| sqrt.err | tt/27/3.3 | -0.826738 | -0.826738 | 0 | 0.001 | agree |
| sqrt.err | tt/27/3.6 | -0.813184 | -0.813184 | 0 | 0.001 | agree |
| sqrt.err_cmp | ff/-40/2.7 | -0.962938 | -0.962938 | 0 | 0.001 | agree |
| sqrt.err_cmp | ff/-40/3.3 | 0.947226 | 0.947226 | 0 | 0.001 | agree |
| sqrt.err_cmp | ff/-40/3.6 | 0.957695 | 0.957695 | 0 | 0.001 | agree |
| sqrt.err_cmp | ff/125/2.7 | 1.233196 | 1.233196 | 0 | 0.001 | agree |
| sqrt.err_cmp | ff/125/3.3 | 1.258021 | 1.258021 | 0 | 0.001 | agree |
| sqrt.err_cmp | ff/125/3.6 | 1.271684 | 1.271684 | 0 | 0.001 | agree |
| sqrt.err_cmp | ff/27/2.7 | -1.028031 | -1.028031 | 0 | 0.001 | agree |
| sqrt.err_cmp | ff/27/3.3 | -1.006390 | -1.006390 | 0 | 0.001 | agree |
| sqrt.err_cmp | ff/27/3.6 | -0.992026 | -0.992026 | 0 | 0.001 | agree |
| sqrt.err_cmp | fs/-40/2.7 | -0.962194 | -0.962194 | 0 | 0.001 | agree |
| sqrt.err_cmp | fs/-40/3.3 | -0.940206 | -0.940206 | 0 | 0.001 | agree |
| sqrt.err_cmp | fs/-40/3.6 | -0.924193 | -0.924193 | 0 | 0.001 | agree |
| sqrt.err_cmp | fs/125/2.7 | 1.156148 | 1.156148 | 0 | 0.001 | agree |
| sqrt.err_cmp | fs/125/3.3 | 1.176176 | 1.176176 | 0 | 0.001 | agree |
| sqrt.err_cmp | fs/125/3.6 | 1.187622 | 1.187622 | 0 | 0.001 | agree |
| sqrt.err_cmp | fs/27/2.7 | -1.021056 | -1.021056 | 0 | 0.001 | agree |
| sqrt.err_cmp | fs/27/3.3 | -1.000379 | -1.000379 | 0 | 0.001 | agree |
| sqrt.err_cmp | fs/27/3.6 | -0.986461 | -0.986461 | 0 | 0.001 | agree |
| sqrt.err_cmp | sf/-40/2.7 | 0.960957 | 0.960957 | 0 | 0.001 | agree |
| sqrt.err_cmp | sf/-40/3.3 | 0.973685 | 0.973685 | 0 | 0.001 | agree |
| sqrt.err_cmp | sf/-40/3.6 | 0.983237 | 0.983237 | 0 | 0.001 | agree |
| sqrt.err_cmp | sf/125/2.7 | 1.299926 | 1.299926 | 0 | 0.001 | agree |
| sqrt.err_cmp | sf/125/3.3 | 1.327629 | 1.327629 | 0 | 0.001 | agree |
| sqrt.err_cmp | sf/125/3.6 | 1.342420 | 1.342420 | 0 | 0.001 | agree |
| sqrt.err_cmp | sf/27/2.7 | 0.997467 | 0.997467 | 0 | 0.001 | agree |
| sqrt.err_cmp | sf/27/3.3 | 1.010916 | 1.010916 | 0 | 0.001 | agree |
| sqrt.err_cmp | sf/27/3.6 | 1.019851 | 1.019851 | 0 | 0.001 | agree |
| sqrt.err_cmp | ss/-40/2.7 | 0.911668 | 0.911668 | 0 | 0.001 | agree |
| sqrt.err_cmp | ss/-40/3.3 | 0.923728 | 0.923728 | 0 | 0.001 | agree |
| sqrt.err_cmp | ss/-40/3.6 | 0.932977 | 0.932977 | 0 | 0.001 | agree |
| sqrt.err_cmp | ss/125/2.7 | 1.209379 | 1.209379 | 0 | 0.001 | agree |
| sqrt.err_cmp | ss/125/3.3 | 1.230644 | 1.230644 | 0 | 0.001 | agree |
| sqrt.err_cmp | ss/125/3.6 | 1.242839 | 1.242839 | 0 | 0.001 | agree |
| sqrt.err_cmp | ss/27/2.7 | -0.945325 | -0.945325 | 0 | 0.001 | agree |
| sqrt.err_cmp | ss/27/3.3 | 0.956622 | 0.956622 | 0 | 0.001 | agree |
| sqrt.err_cmp | ss/27/3.6 | 0.965097 | 0.965097 | 0 | 0.001 | agree |
| sqrt.err_cmp | tt/-40/2.7 | -0.927940 | -0.927940 | 0 | 0.001 | agree |
| sqrt.err_cmp | tt/-40/3.3 | 0.935134 | 0.935134 | 0 | 0.001 | agree |
| sqrt.err_cmp | tt/-40/3.6 | 0.944983 | 0.944983 | 0 | 0.001 | agree |
| sqrt.err_cmp | tt/125/2.7 | 1.220373 | 1.220373 | 0 | 0.001 | agree |
| sqrt.err_cmp | tt/125/3.3 | 1.243336 | 1.243336 | 0 | 0.001 | agree |
| sqrt.err_cmp | tt/125/3.6 | 1.256064 | 1.256064 | 0 | 0.001 | agree |
| sqrt.err_cmp | tt/27/2.7 | -0.986942 | -0.986942 | 0 | 0.001 | agree |
| sqrt.err_cmp | tt/27/3.3 | 0.967147 | 0.967147 | 0 | 0.001 | agree |
| sqrt.err_cmp | tt/27/3.6 | 0.976119 | 0.976119 | 0 | 0.001 | agree |
| sqrt.err_mc3s | tt_mm/27/3.3 | 5.697009 | 5.697009 | 0 | 0.001 | agree |
| sqrt.err_mc3s.n | tt_mm/27/3.3 | 200.000000 | 200.000000 | 0 | 0.0 | agree |
| sqrt.idd | ff/-40/2.7 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | ff/-40/3.3 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | ff/-40/3.6 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | ff/125/2.7 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | ff/125/3.3 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | ff/125/3.6 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | ff/27/2.7 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | ff/27/3.3 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | ff/27/3.6 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | fs/-40/2.7 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | fs/-40/3.3 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | fs/-40/3.6 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | fs/125/2.7 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | fs/125/3.3 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | fs/125/3.6 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | fs/27/2.7 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | fs/27/3.3 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | fs/27/3.6 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | sf/-40/2.7 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | sf/-40/3.3 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | sf/-40/3.6 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | sf/125/2.7 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | sf/125/3.3 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | sf/125/3.6 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | sf/27/2.7 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | sf/27/3.3 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | sf/27/3.6 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | ss/-40/2.7 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | ss/-40/3.3 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | ss/-40/3.6 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | ss/125/2.7 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | ss/125/3.3 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | ss/125/3.6 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | ss/27/2.7 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | ss/27/3.3 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | ss/27/3.6 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | tt/-40/2.7 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | tt/-40/3.3 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | tt/-40/3.6 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | tt/125/2.7 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | tt/125/3.3 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | tt/125/3.6 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | tt/27/2.7 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | tt/27/3.3 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.idd | tt/27/3.6 | 0.000006 | 0.000006 | 0 | 0.001 | agree |
| sqrt.mc_mean | tt_mm/27/3.3 | -0.818582 | -0.818582 | 0 | 0.001 | agree |
| sqrt.mc_ratio | tt_mm/27/3.3 | 0.263514 | 0.263514 | 0 | 0.001 | agree |
| sqrt.mc_samples | tt_mm/27/3.3 | 200.000000 | 200.000000 | 0 | 0.0 | agree |
| sqrt.mc_sigma | tt_mm/27/3.3 | 1.626142 | 1.626142 | 0 | 0.001 | agree |
| sqrt.vix1_hi | ff/-40/2.7 | 1.638640 | 1.638640 | 0 | 0.001 | agree |
| sqrt.vix1_hi | ff/-40/3.3 | 1.636050 | 1.636050 | 0 | 0.001 | agree |
| sqrt.vix1_hi | ff/-40/3.6 | 1.634810 | 1.634810 | 0 | 0.001 | agree |
| sqrt.vix1_hi | ff/125/2.7 | 1.850510 | 1.850510 | 0 | 0.001 | agree |
| sqrt.vix1_hi | ff/125/3.3 | 1.847460 | 1.847460 | 0 | 0.001 | agree |
| sqrt.vix1_hi | ff/125/3.6 | 1.846050 | 1.846050 | 0 | 0.001 | agree |
| sqrt.vix1_hi | ff/27/2.7 | 1.726470 | 1.726470 | 0 | 0.001 | agree |
| sqrt.vix1_hi | ff/27/3.3 | 1.723690 | 1.723690 | 0 | 0.001 | agree |
| sqrt.vix1_hi | ff/27/3.6 | 1.722380 | 1.722380 | 0 | 0.001 | agree |
| sqrt.vix1_hi | fs/-40/2.7 | 1.713780 | 1.713780 | 0 | 0.001 | agree |
| sqrt.vix1_hi | fs/-40/3.3 | 1.711160 | 1.711160 | 0 | 0.001 | agree |
| sqrt.vix1_hi | fs/-40/3.6 | 1.709900 | 1.709900 | 0 | 0.001 | agree |
| sqrt.vix1_hi | fs/125/2.7 | 1.936230 | 1.936230 | 0 | 0.001 | agree |
| sqrt.vix1_hi | fs/125/3.3 | 1.933120 | 1.933120 | 0 | 0.001 | agree |
| sqrt.vix1_hi | fs/125/3.6 | 1.931670 | 1.931670 | 0 | 0.001 | agree |
| sqrt.vix1_hi | fs/27/2.7 | 1.805170 | 1.805170 | 0 | 0.001 | agree |
| sqrt.vix1_hi | fs/27/3.3 | 1.802360 | 1.802360 | 0 | 0.001 | agree |
| sqrt.vix1_hi | fs/27/3.6 | 1.801020 | 1.801020 | 0 | 0.001 | agree |
| sqrt.vix1_hi | sf/-40/2.7 | 1.619920 | 1.619920 | 0 | 0.001 | agree |
| sqrt.vix1_hi | sf/-40/3.3 | 1.617300 | 1.617300 | 0 | 0.001 | agree |
| sqrt.vix1_hi | sf/-40/3.6 | 1.616070 | 1.616070 | 0 | 0.001 | agree |
| sqrt.vix1_hi | sf/125/2.7 | 1.832980 | 1.832980 | 0 | 0.001 | agree |
| sqrt.vix1_hi | sf/125/3.3 | 1.829840 | 1.829840 | 0 | 0.001 | agree |
| sqrt.vix1_hi | sf/125/3.6 | 1.828430 | 1.828430 | 0 | 0.001 | agree |
| sqrt.vix1_hi | sf/27/2.7 | 1.708710 | 1.708710 | 0 | 0.001 | agree |
| sqrt.vix1_hi | sf/27/3.3 | 1.705890 | 1.705890 | 0 | 0.001 | agree |
| sqrt.vix1_hi | sf/27/3.6 | 1.704570 | 1.704570 | 0 | 0.001 | agree |
| sqrt.vix1_hi | ss/-40/2.7 | 1.695140 | 1.695140 | 0 | 0.001 | agree |
| sqrt.vix1_hi | ss/-40/3.3 | 1.692500 | 1.692500 | 0 | 0.001 | agree |
| sqrt.vix1_hi | ss/-40/3.6 | 1.691250 | 1.691250 | 0 | 0.001 | agree |
| sqrt.vix1_hi | ss/125/2.7 | 1.919480 | 1.919480 | 0 | 0.001 | agree |
| sqrt.vix1_hi | ss/125/3.3 | 1.916280 | 1.916280 | 0 | 0.001 | agree |
| sqrt.vix1_hi | ss/125/3.6 | 1.914840 | 1.914840 | 0 | 0.001 | agree |
| sqrt.vix1_hi | ss/27/2.7 | 1.787610 | 1.787610 | 0 | 0.001 | agree |
| sqrt.vix1_hi | ss/27/3.3 | 1.784750 | 1.784750 | 0 | 0.001 | agree |
| sqrt.vix1_hi | ss/27/3.6 | 1.783420 | 1.783420 | 0 | 0.001 | agree |
| sqrt.vix1_hi | tt/-40/2.7 | 1.666780 | 1.666780 | 0 | 0.001 | agree |
| sqrt.vix1_hi | tt/-40/3.3 | 1.664170 | 1.664170 | 0 | 0.001 | agree |
| sqrt.vix1_hi | tt/-40/3.6 | 1.662920 | 1.662920 | 0 | 0.001 | agree |
| sqrt.vix1_hi | tt/125/2.7 | 1.884850 | 1.884850 | 0 | 0.001 | agree |
| sqrt.vix1_hi | tt/125/3.3 | 1.881730 | 1.881730 | 0 | 0.001 | agree |
| sqrt.vix1_hi | tt/125/3.6 | 1.880300 | 1.880300 | 0 | 0.001 | agree |
| sqrt.vix1_hi | tt/27/2.7 | 1.756910 | 1.756910 | 0 | 0.001 | agree |
| sqrt.vix1_hi | tt/27/3.3 | 1.754090 | 1.754090 | 0 | 0.001 | agree |
| sqrt.vix1_hi | tt/27/3.6 | 1.752770 | 1.752770 | 0 | 0.001 | agree |
| sqrt.vix1_lo | ff/-40/2.7 | 1.272640 | 1.272640 | 0 | 0.001 | agree |
| sqrt.vix1_lo | ff/-40/3.3 | 1.270540 | 1.270540 | 0 | 0.001 | agree |
| sqrt.vix1_lo | ff/-40/3.6 | 1.269510 | 1.269510 | 0 | 0.001 | agree |
| sqrt.vix1_lo | ff/125/2.7 | 1.271760 | 1.271760 | 0 | 0.001 | agree |
| sqrt.vix1_lo | ff/125/3.3 | 1.269440 | 1.269440 | 0 | 0.001 | agree |
| sqrt.vix1_lo | ff/125/3.6 | 1.268290 | 1.268290 | 0 | 0.001 | agree |
| sqrt.vix1_lo | ff/27/2.7 | 1.273950 | 1.273950 | 0 | 0.001 | agree |
| sqrt.vix1_lo | ff/27/3.3 | 1.271750 | 1.271750 | 0 | 0.001 | agree |
| sqrt.vix1_lo | ff/27/3.6 | 1.270680 | 1.270680 | 0 | 0.001 | agree |
| sqrt.vix1_lo | fs/-40/2.7 | 1.343500 | 1.343500 | 0 | 0.001 | agree |
| sqrt.vix1_lo | fs/-40/3.3 | 1.341370 | 1.341370 | 0 | 0.001 | agree |
| sqrt.vix1_lo | fs/-40/3.6 | 1.340320 | 1.340320 | 0 | 0.001 | agree |
| sqrt.vix1_lo | fs/125/2.7 | 1.348200 | 1.348200 | 0 | 0.001 | agree |
| sqrt.vix1_lo | fs/125/3.3 | 1.345830 | 1.345830 | 0 | 0.001 | agree |
| sqrt.vix1_lo | fs/125/3.6 | 1.344660 | 1.344660 | 0 | 0.001 | agree |
| sqrt.vix1_lo | fs/27/2.7 | 1.346740 | 1.346740 | 0 | 0.001 | agree |
| sqrt.vix1_lo | fs/27/3.3 | 1.344500 | 1.344500 | 0 | 0.001 | agree |
| sqrt.vix1_lo | fs/27/3.6 | 1.343410 | 1.343410 | 0 | 0.001 | agree |
| sqrt.vix1_lo | sf/-40/2.7 | 1.250990 | 1.250990 | 0 | 0.001 | agree |
| sqrt.vix1_lo | sf/-40/3.3 | 1.248900 | 1.248900 | 0 | 0.001 | agree |
| sqrt.vix1_lo | sf/-40/3.6 | 1.247870 | 1.247870 | 0 | 0.001 | agree |
| sqrt.vix1_lo | sf/125/2.7 | 1.250930 | 1.250930 | 0 | 0.001 | agree |
| sqrt.vix1_lo | sf/125/3.3 | 1.248610 | 1.248610 | 0 | 0.001 | agree |
| sqrt.vix1_lo | sf/125/3.6 | 1.247480 | 1.247480 | 0 | 0.001 | agree |
| sqrt.vix1_lo | sf/27/2.7 | 1.252830 | 1.252830 | 0 | 0.001 | agree |
| sqrt.vix1_lo | sf/27/3.3 | 1.250630 | 1.250630 | 0 | 0.001 | agree |
| sqrt.vix1_lo | sf/27/3.6 | 1.249560 | 1.249560 | 0 | 0.001 | agree |
| sqrt.vix1_lo | ss/-40/2.7 | 1.321890 | 1.321890 | 0 | 0.001 | agree |
| sqrt.vix1_lo | ss/-40/3.3 | 1.319770 | 1.319770 | 0 | 0.001 | agree |
| sqrt.vix1_lo | ss/-40/3.6 | 1.318730 | 1.318730 | 0 | 0.001 | agree |
| sqrt.vix1_lo | ss/125/2.7 | 1.327680 | 1.327680 | 0 | 0.001 | agree |
| sqrt.vix1_lo | ss/125/3.3 | 1.325320 | 1.325320 | 0 | 0.001 | agree |
| sqrt.vix1_lo | ss/125/3.6 | 1.324160 | 1.324160 | 0 | 0.001 | agree |
| sqrt.vix1_lo | ss/27/2.7 | 1.325700 | 1.325700 | 0 | 0.001 | agree |
| sqrt.vix1_lo | ss/27/3.3 | 1.323480 | 1.323480 | 0 | 0.001 | agree |
| sqrt.vix1_lo | ss/27/3.6 | 1.322390 | 1.322390 | 0 | 0.001 | agree |
| sqrt.vix1_lo | tt/-40/2.7 | 1.297210 | 1.297210 | 0 | 0.001 | agree |
| sqrt.vix1_lo | tt/-40/3.3 | 1.295100 | 1.295100 | 0 | 0.001 | agree |
| sqrt.vix1_lo | tt/-40/3.6 | 1.294060 | 1.294060 | 0 | 0.001 | agree |
| sqrt.vix1_lo | tt/125/2.7 | 1.299650 | 1.299650 | 0 | 0.001 | agree |
| sqrt.vix1_lo | tt/125/3.3 | 1.297300 | 1.297300 | 0 | 0.001 | agree |
| sqrt.vix1_lo | tt/125/3.6 | 1.296150 | 1.296150 | 0 | 0.001 | agree |
| sqrt.vix1_lo | tt/27/2.7 | 1.299760 | 1.299760 | 0 | 0.001 | agree |
| sqrt.vix1_lo | tt/27/3.3 | 1.297550 | 1.297550 | 0 | 0.001 | agree |
| sqrt.vix1_lo | tt/27/3.6 | 1.296470 | 1.296470 | 0 | 0.001 | agree |
| sqrt.vix2_hi | ff/-40/2.7 | 1.607610 | 1.607610 | 0 | 0.001 | agree |
| sqrt.vix2_hi | ff/-40/3.3 | 1.606690 | 1.606690 | 0 | 0.001 | agree |
| sqrt.vix2_hi | ff/-40/3.6 | 1.606210 | 1.606210 | 0 | 0.001 | agree |
| sqrt.vix2_hi | ff/125/2.7 | 1.804830 | 1.804830 | 0 | 0.001 | agree |
| sqrt.vix2_hi | ff/125/3.3 | 1.803860 | 1.803860 | 0 | 0.001 | agree |
| sqrt.vix2_hi | ff/125/3.6 | 1.803340 | 1.803340 | 0 | 0.001 | agree |
| sqrt.vix2_hi | ff/27/2.7 | 1.688650 | 1.688650 | 0 | 0.001 | agree |
| sqrt.vix2_hi | ff/27/3.3 | 1.687700 | 1.687700 | 0 | 0.001 | agree |
| sqrt.vix2_hi | ff/27/3.6 | 1.687200 | 1.687200 | 0 | 0.001 | agree |
| sqrt.vix2_hi | fs/-40/2.7 | 1.682280 | 1.682280 | 0 | 0.001 | agree |
| sqrt.vix2_hi | fs/-40/3.3 | 1.681340 | 1.681340 | 0 | 0.001 | agree |
| sqrt.vix2_hi | fs/-40/3.6 | 1.680850 | 1.680850 | 0 | 0.001 | agree |
| sqrt.vix2_hi | fs/125/2.7 | 1.888880 | 1.888880 | 0 | 0.001 | agree |
| sqrt.vix2_hi | fs/125/3.3 | 1.887870 | 1.887870 | 0 | 0.001 | agree |
| sqrt.vix2_hi | fs/125/3.6 | 1.887340 | 1.887340 | 0 | 0.001 | agree |
| sqrt.vix2_hi | fs/27/2.7 | 1.766680 | 1.766680 | 0 | 0.001 | agree |
| sqrt.vix2_hi | fs/27/3.3 | 1.765690 | 1.765690 | 0 | 0.001 | agree |
| sqrt.vix2_hi | fs/27/3.6 | 1.765190 | 1.765190 | 0 | 0.001 | agree |
| sqrt.vix2_hi | sf/-40/2.7 | 1.588300 | 1.588300 | 0 | 0.001 | agree |
| sqrt.vix2_hi | sf/-40/3.3 | 1.587400 | 1.587400 | 0 | 0.001 | agree |
| sqrt.vix2_hi | sf/-40/3.6 | 1.586940 | 1.586940 | 0 | 0.001 | agree |
| sqrt.vix2_hi | sf/125/2.7 | 1.787180 | 1.787180 | 0 | 0.001 | agree |
| sqrt.vix2_hi | sf/125/3.3 | 1.786270 | 1.786270 | 0 | 0.001 | agree |
| sqrt.vix2_hi | sf/125/3.6 | 1.785780 | 1.785780 | 0 | 0.001 | agree |
| sqrt.vix2_hi | sf/27/2.7 | 1.670260 | 1.670260 | 0 | 0.001 | agree |
| sqrt.vix2_hi | sf/27/3.3 | 1.669340 | 1.669340 | 0 | 0.001 | agree |
| sqrt.vix2_hi | sf/27/3.6 | 1.668860 | 1.668860 | 0 | 0.001 | agree |
| sqrt.vix2_hi | ss/-40/2.7 | 1.663040 | 1.663040 | 0 | 0.001 | agree |
| sqrt.vix2_hi | ss/-40/3.3 | 1.662120 | 1.662120 | 0 | 0.001 | agree |
| sqrt.vix2_hi | ss/-40/3.6 | 1.661650 | 1.661650 | 0 | 0.001 | agree |
| sqrt.vix2_hi | ss/125/2.7 | 1.871720 | 1.871720 | 0 | 0.001 | agree |
| sqrt.vix2_hi | ss/125/3.3 | 1.870770 | 1.870770 | 0 | 0.001 | agree |
| sqrt.vix2_hi | ss/125/3.6 | 1.870260 | 1.870260 | 0 | 0.001 | agree |
| sqrt.vix2_hi | ss/27/2.7 | 1.748450 | 1.748450 | 0 | 0.001 | agree |
| sqrt.vix2_hi | ss/27/3.3 | 1.747500 | 1.747500 | 0 | 0.001 | agree |
| sqrt.vix2_hi | ss/27/3.6 | 1.747010 | 1.747010 | 0 | 0.001 | agree |
| sqrt.vix2_hi | tt/-40/2.7 | 1.635230 | 1.635230 | 0 | 0.001 | agree |
| sqrt.vix2_hi | tt/-40/3.3 | 1.634300 | 1.634300 | 0 | 0.001 | agree |
| sqrt.vix2_hi | tt/-40/3.6 | 1.633830 | 1.633830 | 0 | 0.001 | agree |
| sqrt.vix2_hi | tt/125/2.7 | 1.838130 | 1.838130 | 0 | 0.001 | agree |
| sqrt.vix2_hi | tt/125/3.3 | 1.837170 | 1.837170 | 0 | 0.001 | agree |
| sqrt.vix2_hi | tt/125/3.6 | 1.836660 | 1.836660 | 0 | 0.001 | agree |
| sqrt.vix2_hi | tt/27/2.7 | 1.718430 | 1.718430 | 0 | 0.001 | agree |
| sqrt.vix2_hi | tt/27/3.3 | 1.717480 | 1.717480 | 0 | 0.001 | agree |
| sqrt.vix2_hi | tt/27/3.6 | 1.716980 | 1.716980 | 0 | 0.001 | agree |
| sqrt.vix2_lo | ff/-40/2.7 | 1.348020 | 1.348020 | 0 | 0.001 | agree |
| sqrt.vix2_lo | ff/-40/3.3 | 1.347310 | 1.347310 | 0 | 0.001 | agree |
| sqrt.vix2_lo | ff/-40/3.6 | 1.346950 | 1.346950 | 0 | 0.001 | agree |
| sqrt.vix2_lo | ff/125/2.7 | 1.391490 | 1.391490 | 0 | 0.001 | agree |
| sqrt.vix2_lo | ff/125/3.3 | 1.390710 | 1.390710 | 0 | 0.001 | agree |
| sqrt.vix2_lo | ff/125/3.6 | 1.390320 | 1.390320 | 0 | 0.001 | agree |
| sqrt.vix2_lo | ff/27/2.7 | 1.367200 | 1.367200 | 0 | 0.001 | agree |
| sqrt.vix2_lo | ff/27/3.3 | 1.366450 | 1.366450 | 0 | 0.001 | agree |
| sqrt.vix2_lo | ff/27/3.6 | 1.366080 | 1.366080 | 0 | 0.001 | agree |
| sqrt.vix2_lo | fs/-40/2.7 | 1.419600 | 1.419600 | 0 | 0.001 | agree |
| sqrt.vix2_lo | fs/-40/3.3 | 1.418880 | 1.418880 | 0 | 0.001 | agree |
| sqrt.vix2_lo | fs/-40/3.6 | 1.418510 | 1.418510 | 0 | 0.001 | agree |
| sqrt.vix2_lo | fs/125/2.7 | 1.469130 | 1.469130 | 0 | 0.001 | agree |
| sqrt.vix2_lo | fs/125/3.3 | 1.468330 | 1.468330 | 0 | 0.001 | agree |
| sqrt.vix2_lo | fs/125/3.6 | 1.467930 | 1.467930 | 0 | 0.001 | agree |
| sqrt.vix2_lo | fs/27/2.7 | 1.440970 | 1.440970 | 0 | 0.001 | agree |
| sqrt.vix2_lo | fs/27/3.3 | 1.440210 | 1.440210 | 0 | 0.001 | agree |
| sqrt.vix2_lo | fs/27/3.6 | 1.439840 | 1.439840 | 0 | 0.001 | agree |
| sqrt.vix2_lo | sf/-40/2.7 | 1.326800 | 1.326800 | 0 | 0.001 | agree |
| sqrt.vix2_lo | sf/-40/3.3 | 1.326100 | 1.326100 | 0 | 0.001 | agree |
| sqrt.vix2_lo | sf/-40/3.6 | 1.325740 | 1.325740 | 0 | 0.001 | agree |
| sqrt.vix2_lo | sf/125/2.7 | 1.371470 | 1.371470 | 0 | 0.001 | agree |
| sqrt.vix2_lo | sf/125/3.3 | 1.370700 | 1.370700 | 0 | 0.001 | agree |
| sqrt.vix2_lo | sf/125/3.6 | 1.370320 | 1.370320 | 0 | 0.001 | agree |
| sqrt.vix2_lo | sf/27/2.7 | 1.346590 | 1.346590 | 0 | 0.001 | agree |
| sqrt.vix2_lo | sf/27/3.3 | 1.345850 | 1.345850 | 0 | 0.001 | agree |
| sqrt.vix2_lo | sf/27/3.6 | 1.345490 | 1.345490 | 0 | 0.001 | agree |
| sqrt.vix2_lo | ss/-40/2.7 | 1.398430 | 1.398430 | 0 | 0.001 | agree |
| sqrt.vix2_lo | ss/-40/3.3 | 1.397710 | 1.397710 | 0 | 0.001 | agree |
| sqrt.vix2_lo | ss/-40/3.6 | 1.397360 | 1.397360 | 0 | 0.001 | agree |
| sqrt.vix2_lo | ss/125/2.7 | 1.449350 | 1.449350 | 0 | 0.001 | agree |
| sqrt.vix2_lo | ss/125/3.3 | 1.448560 | 1.448560 | 0 | 0.001 | agree |
| sqrt.vix2_lo | ss/125/3.6 | 1.448170 | 1.448170 | 0 | 0.001 | agree |
| sqrt.vix2_lo | ss/27/2.7 | 1.420460 | 1.420460 | 0 | 0.001 | agree |
| sqrt.vix2_lo | ss/27/3.3 | 1.419710 | 1.419710 | 0 | 0.001 | agree |
| sqrt.vix2_lo | ss/27/3.6 | 1.419340 | 1.419340 | 0 | 0.001 | agree |
| sqrt.vix2_lo | tt/-40/2.7 | 1.373160 | 1.373160 | 0 | 0.001 | agree |
| sqrt.vix2_lo | tt/-40/3.3 | 1.372440 | 1.372440 | 0 | 0.001 | agree |
| sqrt.vix2_lo | tt/-40/3.6 | 1.372090 | 1.372090 | 0 | 0.001 | agree |
| sqrt.vix2_lo | tt/125/2.7 | 1.420330 | 1.420330 | 0 | 0.001 | agree |
| sqrt.vix2_lo | tt/125/3.3 | 1.419540 | 1.419540 | 0 | 0.001 | agree |
| sqrt.vix2_lo | tt/125/3.6 | 1.419150 | 1.419150 | 0 | 0.001 | agree |
| sqrt.vix2_lo | tt/27/2.7 | 1.393750 | 1.393750 | 0 | 0.001 | agree |
| sqrt.vix2_lo | tt/27/3.3 | 1.393000 | 1.393000 | 0 | 0.001 | agree |
| sqrt.vix2_lo | tt/27/3.6 | 1.392630 | 1.392630 | 0 | 0.001 | agree |

</details>

### Cross-check

Every figure recomputed by a bench of another construction (`flow/crosscheck.tcl`): the pre-layout figures, and the post-layout ones on the same extracted netlists.

#### pre-layout

Step xcheck: pass.

Verdict: all 128 agree.

```
figure           condition              path             main          check   difference  tolerance  verdict
sqrt.err         tt/27/3.3              sweep       -0.826738      -0.826749     1.08e-05      0.002  agree
sqrt.err         ss/-40/2.7             sweep       -0.755989      -0.755997     8.66e-06      0.002  agree
sqrt.err         ff/125/3.6             sweep       -0.715706       -0.71581     0.000104      0.002  agree
sqrt.err         sf/125/2.7             sweep       -0.674489      -0.674593     0.000104      0.002  agree
sqrt.err         fs/125/2.7             sweep       -0.788042      -0.788146     0.000104      0.002  agree
sqrt.err         ff/-40/2.7             sweep       -0.826919       -0.82693     1.04e-05      0.002  agree
sqrt.err         ff/27/2.7              sweep       -0.888347      -0.888356     9.14e-06      0.002  agree
sqrt.err         sf/125/3.6             sweep       -0.633873      -0.633977     0.000104      0.002  agree
sqrt.err         fs/-40/3.6             sweep       -0.788172      -0.788181     8.77e-06      0.002  agree
sqrt.err         sf/-40/3.6             sweep       -0.718603      -0.718612      8.9e-06      0.002  agree
sqrt.err_cmp     tt/27/3.3              sweep        0.967147       0.967605    -0.000459      0.031  agree
sqrt.err_cmp     ss/-40/2.7             sweep        0.911668       0.911412     0.000256     0.0293  agree
sqrt.err_cmp     ff/125/3.6             sweep         1.27168        1.27211    -0.000422     0.0402  agree
sqrt.err_cmp     sf/125/2.7             sweep         1.29993        1.30104     -0.00112      0.041  agree
sqrt.err_cmp     fs/125/2.7             sweep         1.15615        1.15722     -0.00107     0.0367  agree
sqrt.err_cmp     ff/-40/2.7             sweep       -0.962938      -0.962948      9.6e-06     0.0309  agree
sqrt.err_cmp     ff/27/2.7              sweep        -1.02803       -1.02804     9.56e-06     0.0328  agree
sqrt.err_cmp     sf/125/3.6             sweep         1.34242        1.34475     -0.00233     0.0423  agree
sqrt.err_cmp     fs/-40/3.6             sweep       -0.924193      -0.924204     1.06e-05     0.0297  agree
sqrt.err_cmp     sf/-40/3.6             sweep        0.983237       0.983436    -0.000199     0.0315  agree
sqrt.idd         tt/27/3.3@1.4,2.4      sweep     6.25073e-06    6.25073e-06        1e-13   1.25e-10  agree
sqrt.idd         tt/27/3.3@1.5          sweep     6.25073e-06    6.25073e-06      2.7e-12   1.25e-10  agree
sqrt.idd         ss/-40/2.7@1.4,2.4     sweep     6.24621e-06    6.24621e-06     -4.6e-12   1.25e-10  agree
sqrt.idd         ss/-40/2.7@1.5         sweep     6.24621e-06    6.24621e-06     -2.9e-12   1.25e-10  agree
sqrt.idd         ff/125/3.6@1.4,2.4     sweep     6.20917e-06    6.20917e-06      4.9e-12   1.24e-10  agree
sqrt.idd         ff/125/3.6@1.5         sweep     6.20914e-06    6.20914e-06     -2.1e-12   1.24e-10  agree
sqrt.idd         sf/125/2.7@1.4,2.4     sweep     6.17499e-06    6.17499e-06     -3.6e-12   1.23e-10  agree
sqrt.idd         sf/125/2.7@1.5         sweep     6.17496e-06    6.17496e-06        3e-13   1.23e-10  agree
sqrt.idd         fs/125/2.7@1.4,2.4     sweep     6.20995e-06    6.20995e-06      2.7e-12   1.24e-10  agree
sqrt.idd         fs/125/2.7@1.5         sweep     6.20993e-06    6.20993e-06      2.3e-12   1.24e-10  agree
sqrt.idd         ff/-40/2.7@1.4,2.4     sweep     6.24893e-06    6.24893e-06     -4.4e-12   1.25e-10  agree
sqrt.idd         ff/-40/2.7@1.5         sweep     6.24893e-06    6.24893e-06     -2.8e-12   1.25e-10  agree
sqrt.idd         ff/27/2.7@1.4,2.4      sweep     6.24071e-06    6.24071e-06        1e-12   1.25e-10  agree
sqrt.idd         ff/27/2.7@1.5          sweep     6.24071e-06    6.24071e-06      4.3e-12   1.25e-10  agree
sqrt.idd         sf/125/3.6@1.4,2.4     sweep      6.1945e-06     6.1945e-06       -9e-13   1.24e-10  agree
sqrt.idd         sf/125/3.6@1.5         sweep     6.19447e-06    6.19447e-06       -1e-12   1.24e-10  agree
sqrt.idd         fs/-40/3.6@1.4,2.4     sweep     6.26287e-06    6.26287e-06      2.8e-12   1.25e-10  agree
sqrt.idd         fs/-40/3.6@1.5         sweep     6.26287e-06    6.26287e-06      3.8e-12   1.25e-10  agree
sqrt.idd         sf/-40/3.6@1.4,2.4     sweep      6.2606e-06     6.2606e-06     -3.1e-12   1.25e-10  agree
sqrt.idd         sf/-40/3.6@1.5         sweep      6.2606e-06     6.2606e-06     -1.7e-12   1.25e-10  agree
sqrt.vix1_lo     tt/27/3.3@1.4,2.4      sweep         1.29753        1.29753    -3.45e-06     0.0001  agree
sqrt.vix1_lo     tt/27/3.3@1.5          sweep         1.29755        1.29755      6.3e-07     0.0001  agree
sqrt.vix1_lo     ss/-40/2.7@1.4,2.4     sweep         1.32188        1.32188     3.71e-06     0.0001  agree
sqrt.vix1_lo     ss/-40/2.7@1.5         sweep         1.32189        1.32189      3.8e-07     0.0001  agree
sqrt.vix1_lo     ff/125/3.6@1.4,2.4     sweep         1.26827        1.26827    -3.03e-06     0.0001  agree
sqrt.vix1_lo     ff/125/3.6@1.5         sweep         1.26829        1.26829    -3.89e-06     0.0001  agree
sqrt.vix1_lo     sf/125/2.7@1.4,2.4     sweep          1.2509         1.2509    -3.91e-06     0.0001  agree
sqrt.vix1_lo     sf/125/2.7@1.5         sweep         1.25093        1.25093     4.23e-06     0.0001  agree
sqrt.vix1_lo     fs/125/2.7@1.4,2.4     sweep         1.34818        1.34818     1.78e-06     0.0001  agree
sqrt.vix1_lo     fs/125/2.7@1.5         sweep          1.3482         1.3482     -2.5e-07     0.0001  agree
sqrt.vix1_lo     ff/-40/2.7@1.4,2.4     sweep         1.27262        1.27262    -4.12e-06     0.0001  agree
sqrt.vix1_lo     ff/-40/2.7@1.5         sweep         1.27264        1.27264     2.79e-06     0.0001  agree
sqrt.vix1_lo     ff/27/2.7@1.4,2.4      sweep         1.27394        1.27394     4.91e-06     0.0001  agree
sqrt.vix1_lo     ff/27/2.7@1.5          sweep         1.27395        1.27395     -9.9e-07     0.0001  agree
sqrt.vix1_lo     sf/125/3.6@1.4,2.4     sweep         1.24746        1.24746     4.54e-06     0.0001  agree
sqrt.vix1_lo     sf/125/3.6@1.5         sweep         1.24748        1.24748     2.97e-06     0.0001  agree
sqrt.vix1_lo     fs/-40/3.6@1.4,2.4     sweep         1.34031        1.34031     -4.1e-07     0.0001  agree
sqrt.vix1_lo     fs/-40/3.6@1.5         sweep         1.34032        1.34032    -3.46e-06     0.0001  agree
sqrt.vix1_lo     sf/-40/3.6@1.4,2.4     sweep         1.24786        1.24786     -7.9e-07     0.0001  agree
sqrt.vix1_lo     sf/-40/3.6@1.5         sweep         1.24787        1.24787    -3.78e-06     0.0001  agree
sqrt.vix1_hi     tt/27/3.3@1.4,2.4      sweep         1.75437        1.75437       -1e-08     0.0001  agree
sqrt.vix1_hi     tt/27/3.3@1.5          sweep         1.75409        1.75409    -4.22e-06     0.0001  agree
sqrt.vix1_hi     ss/-40/2.7@1.4,2.4     sweep         1.69535        1.69535    -4.65e-06     0.0001  agree
sqrt.vix1_hi     ss/-40/2.7@1.5         sweep         1.69514        1.69514    -4.22e-06     0.0001  agree
sqrt.vix1_hi     ff/125/3.6@1.4,2.4     sweep         1.84649        1.84649     4.57e-06     0.0001  agree
sqrt.vix1_hi     ff/125/3.6@1.5         sweep         1.84605        1.84605     2.86e-06     0.0001  agree
sqrt.vix1_hi     sf/125/2.7@1.4,2.4     sweep         1.83343        1.83343     2.86e-06     0.0001  agree
sqrt.vix1_hi     sf/125/2.7@1.5         sweep         1.83298        1.83298     1.04e-06     0.0001  agree
sqrt.vix1_hi     fs/125/2.7@1.4,2.4     sweep         1.93669        1.93669    -3.23e-06     0.0001  agree
sqrt.vix1_hi     fs/125/2.7@1.5         sweep         1.93623        1.93623      3.5e-07     0.0001  agree
sqrt.vix1_hi     ff/-40/2.7@1.4,2.4     sweep         1.63884        1.63884     -2.4e-06     0.0001  agree
sqrt.vix1_hi     ff/-40/2.7@1.5         sweep         1.63864        1.63864     2.86e-06     0.0001  agree
sqrt.vix1_hi     ff/27/2.7@1.4,2.4      sweep         1.72674        1.72674       -2e-07     0.0001  agree
sqrt.vix1_hi     ff/27/2.7@1.5          sweep         1.72647        1.72647     3.21e-06     0.0001  agree
sqrt.vix1_hi     sf/125/3.6@1.4,2.4     sweep         1.82888        1.82888     2.92e-06     0.0001  agree
sqrt.vix1_hi     sf/125/3.6@1.5         sweep         1.82843        1.82843    -4.92e-06     0.0001  agree
sqrt.vix1_hi     fs/-40/3.6@1.4,2.4     sweep         1.71011        1.71011        2e-06     0.0001  agree
sqrt.vix1_hi     fs/-40/3.6@1.5         sweep          1.7099         1.7099     -1.7e-06     0.0001  agree
sqrt.vix1_hi     sf/-40/3.6@1.4,2.4     sweep         1.61627        1.61627    -3.95e-06     0.0001  agree
sqrt.vix1_hi     sf/-40/3.6@1.5         sweep         1.61607        1.61607      9.8e-07     0.0001  agree
sqrt.vix2_lo     tt/27/3.3@1.4,2.4      sweep         1.39299        1.39299     3.01e-06     0.0001  agree
sqrt.vix2_lo     tt/27/3.3@1.5          sweep           1.393          1.393     -2.8e-06     0.0001  agree
sqrt.vix2_lo     ss/-40/2.7@1.4,2.4     sweep         1.39842        1.39842     1.51e-06     0.0001  agree
sqrt.vix2_lo     ss/-40/2.7@1.5         sweep         1.39843        1.39843    -1.73e-06     0.0001  agree
sqrt.vix2_lo     ff/125/3.6@1.4,2.4     sweep          1.3903         1.3903     -2.6e-07     0.0001  agree
sqrt.vix2_lo     ff/125/3.6@1.5         sweep         1.39032        1.39032    -1.25e-06     0.0001  agree
sqrt.vix2_lo     sf/125/2.7@1.4,2.4     sweep         1.37145        1.37145     -7.1e-07     0.0001  agree
sqrt.vix2_lo     sf/125/2.7@1.5         sweep         1.37147        1.37147    -2.38e-06     0.0001  agree
sqrt.vix2_lo     fs/125/2.7@1.4,2.4     sweep         1.46911        1.46911     4.33e-06     0.0001  agree
sqrt.vix2_lo     fs/125/2.7@1.5         sweep         1.46913        1.46913     2.42e-06     0.0001  agree
sqrt.vix2_lo     ff/-40/2.7@1.4,2.4     sweep         1.34801        1.34801     2.57e-06     0.0001  agree
sqrt.vix2_lo     ff/-40/2.7@1.5         sweep         1.34802        1.34802     -4.3e-07     0.0001  agree
sqrt.vix2_lo     ff/27/2.7@1.4,2.4      sweep         1.36718        1.36718     -1.1e-06     0.0001  agree
sqrt.vix2_lo     ff/27/2.7@1.5          sweep          1.3672         1.3672     3.12e-06     0.0001  agree
sqrt.vix2_lo     sf/125/3.6@1.4,2.4     sweep          1.3703         1.3703      2.2e-06     0.0001  agree
sqrt.vix2_lo     sf/125/3.6@1.5         sweep         1.37032        1.37032      8.2e-07     0.0001  agree
sqrt.vix2_lo     fs/-40/3.6@1.4,2.4     sweep          1.4185         1.4185    -1.43e-06     0.0001  agree
sqrt.vix2_lo     fs/-40/3.6@1.5         sweep         1.41851        1.41851    -4.38e-06     0.0001  agree
sqrt.vix2_lo     sf/-40/3.6@1.4,2.4     sweep         1.32573        1.32573    -1.89e-06     0.0001  agree
sqrt.vix2_lo     sf/-40/3.6@1.5         sweep         1.32574        1.32574    -4.79e-06     0.0001  agree
sqrt.vix2_hi     tt/27/3.3@1.4,2.4      sweep         1.71775        1.71775    -2.86e-06     0.0001  agree
sqrt.vix2_hi     tt/27/3.3@1.5          sweep         1.71748        1.71748     3.39e-06     0.0001  agree
sqrt.vix2_hi     ss/-40/2.7@1.4,2.4     sweep         1.66325        1.66325    -2.58e-06     0.0001  agree
sqrt.vix2_hi     ss/-40/2.7@1.5         sweep         1.66304        1.66304    -2.01e-06     0.0001  agree
sqrt.vix2_hi     ff/125/3.6@1.4,2.4     sweep         1.80379        1.80379     4.21e-06     0.0001  agree
sqrt.vix2_hi     ff/125/3.6@1.5         sweep         1.80334        1.80334    -3.41e-06     0.0001  agree
sqrt.vix2_hi     sf/125/2.7@1.4,2.4     sweep         1.78763        1.78763      4.9e-07     0.0001  agree
sqrt.vix2_hi     sf/125/2.7@1.5         sweep         1.78718        1.78718     3.85e-06     0.0001  agree
sqrt.vix2_hi     fs/125/2.7@1.4,2.4     sweep         1.88935        1.88935     3.99e-06     0.0001  agree
sqrt.vix2_hi     fs/125/2.7@1.5         sweep         1.88888        1.88888      3.6e-07     0.0001  agree
sqrt.vix2_hi     ff/-40/2.7@1.4,2.4     sweep         1.60782        1.60782     1.65e-06     0.0001  agree
sqrt.vix2_hi     ff/-40/2.7@1.5         sweep         1.60761        1.60761    -2.93e-06     0.0001  agree
sqrt.vix2_hi     ff/27/2.7@1.4,2.4      sweep         1.68893        1.68893     3.15e-06     0.0001  agree
sqrt.vix2_hi     ff/27/2.7@1.5          sweep         1.68865        1.68865    -3.08e-06     0.0001  agree
sqrt.vix2_hi     sf/125/3.6@1.4,2.4     sweep         1.78622        1.78622    -3.39e-06     0.0001  agree
sqrt.vix2_hi     sf/125/3.6@1.5         sweep         1.78578        1.78578     4.34e-06     0.0001  agree
sqrt.vix2_hi     fs/-40/3.6@1.4,2.4     sweep         1.68106        1.68106     -6.8e-07     0.0001  agree
sqrt.vix2_hi     fs/-40/3.6@1.5         sweep         1.68085        1.68085    -4.18e-06     0.0001  agree
sqrt.vix2_hi     sf/-40/3.6@1.4,2.4     sweep         1.58714        1.58714     -4.5e-07     0.0001  agree
sqrt.vix2_hi     sf/-40/3.6@1.5         sweep         1.58694        1.58694     4.72e-06     0.0001  agree
sqrt.err_mc3s    tt_mm/27/3.3           paired        5.69701        5.69711    -0.000103      0.002  agree
sqrt.mc_mean     tt_mm/27/3.3           paired      -0.818582      -0.818684     0.000103      0.002  agree
sqrt.mc_sigma    tt_mm/27/3.3           paired        1.62614        1.62614    -1.09e-07      0.002  agree
sqrt.mc_ratio    tt_mm/27/3.3           paired       0.263514       0.263514     4.86e-07   0.000264  agree
sqrt.err_mc3s.n  tt_mm/27/3.3           paired            200            200            0          0  agree
sqrt.err_mc3s    tt_mm/27/3.3           stat          5.69701        5.52007        0.177      0.892  agree
sqrt.mc_mean     tt_mm/27/3.3           stat        -0.818582      -0.714884       -0.104       0.38  agree
sqrt.mc_sigma    tt_mm/27/3.3           stat          1.62614        1.60173       0.0244      0.269  agree
```

<details><summary>tolerances and their reasons</summary>

```
tolerances (sweep, paired: |main - check| <= abs + rel * |check|; stat: k standard errors of the two estimates):
  sqrt.err sweep abs 0.002 rel 0: numerics agree to 1.04e-4 % (20x inside); the worst point is a grid end on both grids everywhere (Ix1 = 0.39 uA): no grid allowance; errors of the other sign reach at most 0.66 of the worst magnitude; caught: x2 by 358 tolerances, x0.5 by 179, a swapped sign by 716, the grid's smallest |error| (<= 0.034 %) by 341, the other end of the Ix1 range by 363
  sqrt.err_cmp sweep abs 0.002 rel 0.03: numerics agree to 1e-4 % (abs); its worst at V(iz) = 2.4 V is a peak inside the range (Ix1 ~ 0.75 uA at Ix2 = 2.69 uA) that the dense grid finds up to 1.48 % (relative, short form, sf/27/2.7) above the main's 9 points, 0.50 % above the long form's 17: rel 3 % = 2x that; errors of both signs come near the worst magnitude (-0.967 % at 1.4 V, +0.968 % at 2.4 V, tt/27/3.3): where the other sign is within the tolerance of the worst either sign is a worst point and the main's is compared with the check's extreme of its own sign (a swapped sign there is no error), elsewhere (ff/125/3.6, the other sign 0.67 of it) a swapped sign is caught by 63 tolerances; caught: x2 by 30, x0.5 by 16, the grid's smallest |error| by 12, the other end of the Ix1 range by 3.7
  sqrt.idd sweep abs 0 rel 2e-5: numerics agree to 8.1e-7 of it (the 6 digits the main prints): rel 2e-5 = 25x; the maximum is Ix1 = 3.61, Ix2 = 2.69 uA everywhere, a corner of both grids: no grid allowance; caught: x2, x0.5, a sign by >= 2.5e4 tolerances, the grid's minimum (1.68 against 6.2 uA) by 3.6e4, the other end of the Ix1 range by 3.0e4; the main run without the kit's spinit (-1.5e-10 A at ff/125/3.6) by 1.2
  sqrt.vix1_lo sweep abs 1e-4 rel 0: numerics agree to 5e-6 V (the main's 6 digits): 0.1 mV = 20x; the minimum is Ix1 = 0.39, Ix2 = 1.48 uA everywhere, a corner of both grids: no grid allowance; caught: the grid's maximum (sqrt.vix1_hi, >= 0.37 V above) by 3730 tolerances, the other end of the Ix1 range by 2810, x0.5 by 6340, x2 by 1.27e4, a sign by 2.5e4; the main run without the spinit (0.24 mV, ff/125/3.6) by 2.4
  sqrt.vix1_hi sweep abs 1e-4 rel 0: numerics agree to 5e-6 V: 0.1 mV = 20x; the maximum is Ix1 = 3.61, Ix2 = 2.69 uA everywhere, a corner of both grids: no grid allowance; caught: the grid's minimum (sqrt.vix1_lo) by 3730 tolerances, the other end of the Ix1 range by 2700, x0.5 by 8480, x2 by 1.7e4, a sign by 3.4e4; the other run's V(iz) (the pvt run's 1.5 V in the cmp file, 0.21-0.44 mV) by 2.1; the main run without the spinit (0.39 mV) by 3.9
  sqrt.vix2_lo sweep abs 1e-4 rel 0: numerics agree to 5e-6 V: 0.1 mV = 20x; the minimum is Ix1 = 0.39, Ix2 = 1.48 uA everywhere, a corner of both grids: no grid allowance; caught: the grid's maximum (sqrt.vix2_hi, >= 0.26 V above at every condition) by 2650 tolerances, the other end of the Ix1 range by 1190, x0.5 by 6950, x2 by 1.4e4, a sign by 2.8e4; the main run without the spinit (0.23 mV) by 2.3
  sqrt.vix2_hi sweep abs 1e-4 rel 0: numerics agree to 5e-6 V: 0.1 mV = 20x; the maximum is Ix1 = 3.61, Ix2 = 2.69 uA everywhere, a corner of both grids: no grid allowance; caught: the grid's minimum (sqrt.vix2_lo) by 2650 tolerances, the other end of the Ix1 range by 1090, x0.5 by 8320, x2 by 1.7e4, a sign by 3.3e4; the other run's V(iz) by 2.1; the main run without the spinit (0.40 mV) by 4.0
  sqrt.err_mc3s paired abs 0.002 rel 0: the same draws through the other bench agree to 1.0e-4 % (short and long form, 20x inside); the worst point is Ix1 = 0.39, Ix2 = 1.48 uA (the smallest Iz), a corner of both grids: no grid allowance; caught: x2 by 2570 tolerances, x0.5 by 1290, a sign by 5140, the grid's smallest (2.3 against 5.1 %) by 1420, the other end of the Ix1 range by 1320
  sqrt.mc_mean paired abs 0.002 rel 0: the same draws agree to 1.0e-4 %; at the worst point, a grid corner; caught: x2 by 456 tolerances, x0.5 by 228, a sign by 912, the mean at the grid's smallest point by 404, at the other end of the Ix1 range by 511
  sqrt.mc_sigma paired abs 0.002 rel 0: the same draws agree to 1.6e-6 %; at the worst point, a grid corner; caught: x2 by 705 tolerances, x0.5 by 352, a sign by 1410, the sigma at the grid's smallest point by 338, at the other end of the Ix1 range by 305
  sqrt.mc_ratio paired abs 0 rel 0.001: Ix1/Ix2 of the worst point: the main's 0.263514 (6 digits) against 0.39/1.48, 1.9e-6 apart: rel 1e-3 = 500x; the point is a corner of both grids (no allowance), any other point of either grid is >= 10 % away (the dense grid's next Ix1; the next Ix2 35 %); caught: x0.5 by 500 tolerances, x2 by 1000, a sign by 2000, the grid's smallest point by 5850, the other end of the Ix1 range by 8260
  sqrt.err_mc3s.n paired abs 0 rel 0: distinct samples: the same draws give the same count, exactly (sqrt.mc_samples must equal the draws' count before anything is judged: exit 4)
  sqrt.err_mc3s stat k 3: own seeds, independent samples: SE^2 = s^2 (1/N + 9/(2(N-1))) for each estimate, s the check's sigma; 3 SE of the difference (2.2 % short: the main's 30 against 200; 0.89 % long: 200 against 800; measured 0.35 / 0.18 % apart): a correct main fails 0.3 % of seed choices; a factor 2 is caught by 2.1 of it, 0.5 by 1.3
  sqrt.mc_mean stat k 3: own seeds: SE^2 = s^2/N each; 3 SE = 0.94 % short, 0.38 % long (measured 0.21 / 0.10 % apart); with the main's 30 samples (short) a factor 0.5 on a mean of -0.91 % is inside 3 SE: the paired row catches it; a factor 2 is 1.2 of it past
  sqrt.mc_sigma stat k 3: own seeds: SE^2 = s^2/(2(N-1)) each; 3 SE = 0.67 % short, 0.27 % long (measured 0.19 / 0.02 % apart); a factor 2 (1.8 of it) and 0.5 (1.3) of sigma caught at N = 30 against 200
  sweep grid: 0.39 3.61 0.04025 x 1e-6 at each ix2 of {1.48e-6 2e-6 2.69e-6}, 81 points x 3; one sweep a viz of {1.4 1.5 2.4}; sqrt.err at viz {1.5}; sqrt.err_cmp at viz {1.4 2.4}; sqrt.idd, sqrt.vix1_lo, sqrt.vix1_hi, sqrt.vix2_lo, sqrt.vix2_hi at the viz values of the main run that reported them (condition COND@VALUES)
  paired seeds: 1 2 3 4 5 6 7 8 x 25 (run 'mc', form long), on the sweep grid
  stat seeds: 101 102 103 104 x 200, grid 0.39 3.61 1.61 x 1e-6 at each ix2
```

</details>

#### after extraction, C (pex)

Step xcheck_pex: pass.

Verdict: all 21 agree.

```
figure           condition              path             main          check   difference  tolerance  verdict
sqrt.err         tt/27/3.3              sweep       -0.831238      -0.831248     1.08e-05      0.002  agree
sqrt.err         ss/-40/2.7             sweep       -0.761524      -0.761534     1.03e-05      0.002  agree
sqrt.err         ff/125/3.6             sweep       -0.719413      -0.719517     0.000104      0.002  agree
sqrt.err_cmp     tt/27/3.3              sweep        -0.97125      -0.971259     9.09e-06     0.0311  agree
sqrt.err_cmp     ss/-40/2.7             sweep        0.908135        0.90771     0.000425     0.0292  agree
sqrt.err_cmp     ff/125/3.6             sweep          1.2679        1.26828    -0.000378       0.04  agree
sqrt.idd         tt/27/3.3@1.4,1.5,2.4  sweep     6.25075e-06    6.25075e-06        6e-13   1.25e-10  agree
sqrt.idd         ss/-40/2.7@1.4,1.5,2.4 sweep     6.24623e-06    6.24623e-06      4.6e-12   1.25e-10  agree
sqrt.idd         ff/125/3.6@1.4,1.5,2.4 sweep     6.20928e-06    6.20928e-06      3.3e-12   1.24e-10  agree
sqrt.vix1_lo     tt/27/3.3@1.4,1.5,2.4  sweep         1.29738        1.29738    -1.59e-06     0.0001  agree
sqrt.vix1_lo     ss/-40/2.7@1.4,1.5,2.4 sweep         1.32172        1.32172    -4.67e-06     0.0001  agree
sqrt.vix1_lo     ff/125/3.6@1.4,1.5,2.4 sweep         1.26811        1.26811    -2.03e-06     0.0001  agree
sqrt.vix1_hi     tt/27/3.3@1.4,1.5,2.4  sweep         1.75397        1.75397        6e-07     0.0001  agree
sqrt.vix1_hi     ss/-40/2.7@1.4,1.5,2.4 sweep         1.69495        1.69495    -3.65e-06     0.0001  agree
sqrt.vix1_hi     ff/125/3.6@1.4,1.5,2.4 sweep         1.84609        1.84609     1.62e-06     0.0001  agree
sqrt.vix2_lo     tt/27/3.3@1.4,1.5,2.4  sweep         1.39283        1.39283     4.78e-06     0.0001  agree
sqrt.vix2_lo     ss/-40/2.7@1.4,1.5,2.4 sweep         1.39826        1.39826     3.08e-06     0.0001  agree
sqrt.vix2_lo     ff/125/3.6@1.4,1.5,2.4 sweep         1.39013        1.39013     2.15e-06     0.0001  agree
sqrt.vix2_hi     tt/27/3.3@1.4,1.5,2.4  sweep         1.71736        1.71736        4e-08     0.0001  agree
sqrt.vix2_hi     ss/-40/2.7@1.4,1.5,2.4 sweep         1.66286        1.66286        7e-08     0.0001  agree
sqrt.vix2_hi     ff/125/3.6@1.4,1.5,2.4 sweep         1.80339        1.80339      6.3e-07     0.0001  agree
```

<details><summary>tolerances and their reasons</summary>

```
tolerances (sweep, paired: |main - check| <= abs + rel * |check|; stat: k standard errors of the two estimates):
  sqrt.err sweep abs 0.002 rel 0: numerics agree to 1.04e-4 % (20x inside); the worst point is a grid end on both grids everywhere (Ix1 = 0.39 uA): no grid allowance; errors of the other sign reach at most 0.66 of the worst magnitude; caught: x2 by 358 tolerances, x0.5 by 179, a swapped sign by 716, the grid's smallest |error| (<= 0.034 %) by 341, the other end of the Ix1 range by 363
  sqrt.err_cmp sweep abs 0.002 rel 0.03: numerics agree to 1e-4 % (abs); its worst at V(iz) = 2.4 V is a peak inside the range (Ix1 ~ 0.75 uA at Ix2 = 2.69 uA) that the dense grid finds up to 1.48 % (relative, short form, sf/27/2.7) above the main's 9 points, 0.50 % above the long form's 17: rel 3 % = 2x that; errors of both signs come near the worst magnitude (-0.967 % at 1.4 V, +0.968 % at 2.4 V, tt/27/3.3): where the other sign is within the tolerance of the worst either sign is a worst point and the main's is compared with the check's extreme of its own sign (a swapped sign there is no error), elsewhere (ff/125/3.6, the other sign 0.67 of it) a swapped sign is caught by 63 tolerances; caught: x2 by 30, x0.5 by 16, the grid's smallest |error| by 12, the other end of the Ix1 range by 3.7
  sqrt.idd sweep abs 0 rel 2e-5: numerics agree to 8.1e-7 of it (the 6 digits the main prints): rel 2e-5 = 25x; the maximum is Ix1 = 3.61, Ix2 = 2.69 uA everywhere, a corner of both grids: no grid allowance; caught: x2, x0.5, a sign by >= 2.5e4 tolerances, the grid's minimum (1.68 against 6.2 uA) by 3.6e4, the other end of the Ix1 range by 3.0e4; the main run without the kit's spinit (-1.5e-10 A at ff/125/3.6) by 1.2
  sqrt.vix1_lo sweep abs 1e-4 rel 0: numerics agree to 5e-6 V (the main's 6 digits): 0.1 mV = 20x; the minimum is Ix1 = 0.39, Ix2 = 1.48 uA everywhere, a corner of both grids: no grid allowance; caught: the grid's maximum (sqrt.vix1_hi, >= 0.37 V above) by 3730 tolerances, the other end of the Ix1 range by 2810, x0.5 by 6340, x2 by 1.27e4, a sign by 2.5e4; the main run without the spinit (0.24 mV, ff/125/3.6) by 2.4
  sqrt.vix1_hi sweep abs 1e-4 rel 0: numerics agree to 5e-6 V: 0.1 mV = 20x; the maximum is Ix1 = 3.61, Ix2 = 2.69 uA everywhere, a corner of both grids: no grid allowance; caught: the grid's minimum (sqrt.vix1_lo) by 3730 tolerances, the other end of the Ix1 range by 2700, x0.5 by 8480, x2 by 1.7e4, a sign by 3.4e4; the other run's V(iz) (the pvt run's 1.5 V in the cmp file, 0.21-0.44 mV) by 2.1; the main run without the spinit (0.39 mV) by 3.9
  sqrt.vix2_lo sweep abs 1e-4 rel 0: numerics agree to 5e-6 V: 0.1 mV = 20x; the minimum is Ix1 = 0.39, Ix2 = 1.48 uA everywhere, a corner of both grids: no grid allowance; caught: the grid's maximum (sqrt.vix2_hi, >= 0.26 V above at every condition) by 2650 tolerances, the other end of the Ix1 range by 1190, x0.5 by 6950, x2 by 1.4e4, a sign by 2.8e4; the main run without the spinit (0.23 mV) by 2.3
  sqrt.vix2_hi sweep abs 1e-4 rel 0: numerics agree to 5e-6 V: 0.1 mV = 20x; the maximum is Ix1 = 3.61, Ix2 = 2.69 uA everywhere, a corner of both grids: no grid allowance; caught: the grid's minimum (sqrt.vix2_lo) by 2650 tolerances, the other end of the Ix1 range by 1090, x0.5 by 8320, x2 by 1.7e4, a sign by 3.3e4; the other run's V(iz) by 2.1; the main run without the spinit (0.40 mV) by 4.0
  sweep grid: 0.39 3.61 0.04025 x 1e-6 at each ix2 of {1.48e-6 2e-6 2.69e-6}, 81 points x 3; one sweep a viz of {1.4 1.5 2.4}; sqrt.err at viz {1.5}; sqrt.err_cmp at viz {1.4 2.4}; sqrt.idd, sqrt.vix1_lo, sqrt.vix1_hi, sqrt.vix2_lo, sqrt.vix2_hi at the viz values of the main run that reported them (condition COND@VALUES)
```

</details>

#### after extraction, R+C (rcx)

Step xcheck_rcx: pass.

Verdict: all 21 agree.

```
figure           condition              path             main          check   difference  tolerance  verdict
sqrt.err         tt/27/3.3              sweep       -0.816204      -0.816214     1.01e-05      0.002  agree
sqrt.err         ss/-40/2.7             sweep       -0.742819      -0.742829     1.02e-05      0.002  agree
sqrt.err         ff/125/3.6             sweep       -0.709704      -0.709809     0.000104      0.002  agree
sqrt.err_cmp     tt/27/3.3              sweep        0.977249       0.977938    -0.000689     0.0313  agree
sqrt.err_cmp     ss/-40/2.7             sweep        0.924231        0.92425    -1.86e-05     0.0297  agree
sqrt.err_cmp     ff/125/3.6             sweep         1.28086        1.28137    -0.000509     0.0404  agree
sqrt.idd         tt/27/3.3@1.4,1.5,2.4  sweep     6.25056e-06    6.25056e-06      1.8e-12   1.25e-10  agree
sqrt.idd         ss/-40/2.7@1.4,1.5,2.4 sweep     6.24609e-06    6.24609e-06      2.1e-12   1.25e-10  agree
sqrt.idd         ff/125/3.6@1.4,1.5,2.4 sweep     6.20828e-06    6.20828e-06       -8e-13   1.24e-10  agree
sqrt.vix1_lo     tt/27/3.3@1.4,1.5,2.4  sweep         1.29834        1.29834     4.82e-06     0.0001  agree
sqrt.vix1_lo     ss/-40/2.7@1.4,1.5,2.4 sweep         1.32268        1.32268    -1.18e-06     0.0001  agree
sqrt.vix1_lo     ff/125/3.6@1.4,1.5,2.4 sweep         1.26907        1.26907     3.16e-06     0.0001  agree
sqrt.vix1_hi     tt/27/3.3@1.4,1.5,2.4  sweep         1.75654        1.75654     4.25e-06     0.0001  agree
sqrt.vix1_hi     ss/-40/2.7@1.4,1.5,2.4 sweep         1.69753        1.69753     -1.1e-06     0.0001  agree
sqrt.vix1_hi     ff/125/3.6@1.4,1.5,2.4 sweep         1.84858        1.84858     2.72e-06     0.0001  agree
sqrt.vix2_lo     tt/27/3.3@1.4,1.5,2.4  sweep         1.39379        1.39379    -3.06e-06     0.0001  agree
sqrt.vix2_lo     ss/-40/2.7@1.4,1.5,2.4 sweep         1.39923        1.39923     2.31e-06     0.0001  agree
sqrt.vix2_lo     ff/125/3.6@1.4,1.5,2.4 sweep          1.3911         1.3911    -3.33e-06     0.0001  agree
sqrt.vix2_hi     tt/27/3.3@1.4,1.5,2.4  sweep          1.7199         1.7199    -1.96e-06     0.0001  agree
sqrt.vix2_hi     ss/-40/2.7@1.4,1.5,2.4 sweep         1.66541        1.66541      7.1e-07     0.0001  agree
sqrt.vix2_hi     ff/125/3.6@1.4,1.5,2.4 sweep          1.8059         1.8059       -2e-07     0.0001  agree
```

<details><summary>tolerances and their reasons</summary>

```
tolerances (sweep, paired: |main - check| <= abs + rel * |check|; stat: k standard errors of the two estimates):
  sqrt.err sweep abs 0.002 rel 0: numerics agree to 1.04e-4 % (20x inside); the worst point is a grid end on both grids everywhere (Ix1 = 0.39 uA): no grid allowance; errors of the other sign reach at most 0.66 of the worst magnitude; caught: x2 by 358 tolerances, x0.5 by 179, a swapped sign by 716, the grid's smallest |error| (<= 0.034 %) by 341, the other end of the Ix1 range by 363
  sqrt.err_cmp sweep abs 0.002 rel 0.03: numerics agree to 1e-4 % (abs); its worst at V(iz) = 2.4 V is a peak inside the range (Ix1 ~ 0.75 uA at Ix2 = 2.69 uA) that the dense grid finds up to 1.48 % (relative, short form, sf/27/2.7) above the main's 9 points, 0.50 % above the long form's 17: rel 3 % = 2x that; errors of both signs come near the worst magnitude (-0.967 % at 1.4 V, +0.968 % at 2.4 V, tt/27/3.3): where the other sign is within the tolerance of the worst either sign is a worst point and the main's is compared with the check's extreme of its own sign (a swapped sign there is no error), elsewhere (ff/125/3.6, the other sign 0.67 of it) a swapped sign is caught by 63 tolerances; caught: x2 by 30, x0.5 by 16, the grid's smallest |error| by 12, the other end of the Ix1 range by 3.7
  sqrt.idd sweep abs 0 rel 2e-5: numerics agree to 8.1e-7 of it (the 6 digits the main prints): rel 2e-5 = 25x; the maximum is Ix1 = 3.61, Ix2 = 2.69 uA everywhere, a corner of both grids: no grid allowance; caught: x2, x0.5, a sign by >= 2.5e4 tolerances, the grid's minimum (1.68 against 6.2 uA) by 3.6e4, the other end of the Ix1 range by 3.0e4; the main run without the kit's spinit (-1.5e-10 A at ff/125/3.6) by 1.2
  sqrt.vix1_lo sweep abs 1e-4 rel 0: numerics agree to 5e-6 V (the main's 6 digits): 0.1 mV = 20x; the minimum is Ix1 = 0.39, Ix2 = 1.48 uA everywhere, a corner of both grids: no grid allowance; caught: the grid's maximum (sqrt.vix1_hi, >= 0.37 V above) by 3730 tolerances, the other end of the Ix1 range by 2810, x0.5 by 6340, x2 by 1.27e4, a sign by 2.5e4; the main run without the spinit (0.24 mV, ff/125/3.6) by 2.4
  sqrt.vix1_hi sweep abs 1e-4 rel 0: numerics agree to 5e-6 V: 0.1 mV = 20x; the maximum is Ix1 = 3.61, Ix2 = 2.69 uA everywhere, a corner of both grids: no grid allowance; caught: the grid's minimum (sqrt.vix1_lo) by 3730 tolerances, the other end of the Ix1 range by 2700, x0.5 by 8480, x2 by 1.7e4, a sign by 3.4e4; the other run's V(iz) (the pvt run's 1.5 V in the cmp file, 0.21-0.44 mV) by 2.1; the main run without the spinit (0.39 mV) by 3.9
  sqrt.vix2_lo sweep abs 1e-4 rel 0: numerics agree to 5e-6 V: 0.1 mV = 20x; the minimum is Ix1 = 0.39, Ix2 = 1.48 uA everywhere, a corner of both grids: no grid allowance; caught: the grid's maximum (sqrt.vix2_hi, >= 0.26 V above at every condition) by 2650 tolerances, the other end of the Ix1 range by 1190, x0.5 by 6950, x2 by 1.4e4, a sign by 2.8e4; the main run without the spinit (0.23 mV) by 2.3
  sqrt.vix2_hi sweep abs 1e-4 rel 0: numerics agree to 5e-6 V: 0.1 mV = 20x; the maximum is Ix1 = 3.61, Ix2 = 2.69 uA everywhere, a corner of both grids: no grid allowance; caught: the grid's minimum (sqrt.vix2_lo) by 2650 tolerances, the other end of the Ix1 range by 1090, x0.5 by 8320, x2 by 1.7e4, a sign by 3.3e4; the other run's V(iz) by 2.1; the main run without the spinit (0.40 mV) by 4.0
  sweep grid: 0.39 3.61 0.04025 x 1e-6 at each ix2 of {1.48e-6 2e-6 2.69e-6}, 81 points x 3; one sweep a viz of {1.4 1.5 2.4}; sqrt.err at viz {1.5}; sqrt.err_cmp at viz {1.4 2.4}; sqrt.idd, sqrt.vix1_lo, sqrt.vix1_hi, sqrt.vix2_lo, sqrt.vix2_hi at the viz values of the main run that reported them (condition COND@VALUES)
```

</details>

### Layout and sign-off

| item | result |
|---|---|
| cell area | 4633 um^2 (0.0046 mm^2); again from the GDS (KLayout's bounding box): 4659 um^2, +0.55 % (the build step stops beyond 2 %) |
| Magic DRC, drc(full) | pass, 0 errors |
| KLayout sky130A_mr.drc (feol, beol, offgrid) | pass, 0 errors |
| LVS, netgen with sky130A_setup.tcl | pass, 0 errors (Final result: Circuits match uniquely.) |
| guard-ring check (every NMOS gate inside a closed p-tap ring, every PMOS gate inside a closed n-tap ring, each ring contacted and tied to its supply pin) | pass, 0 errors |
| matching check (common centroid, unit counts, orientation, end dummies) | pass, 0 errors |

### Sign-off steps

| step | verdict |
|---|---|
| views | pass |
| cace | pass |
| fb_cmp | pass |
| fb_mc | pass |
| fb_pvt | pass |
| agree | pass |
| xcheck | pass |
| layout | pass |
| drc | pass |
| kdrc | pass |
| lvs | pass |
| ring | pass |
| match | pass |
| pex | pass |
| rcx | pass |
| post_pex | pass |
| post_rcx | pass |
| xcheck_pex | pass |
| xcheck_rcx | pass |
| spec | pass |
