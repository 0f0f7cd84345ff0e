# meridian-root

Analog blocks on open PDKs, signed off as a circuit designer signs them off: the written
specification over corners and mismatch, clean DRC and LVS, and the specification again after
parasitic extraction. The product is a current-controlled quadrature oscillator built from two
square-root-domain (dynamic voltage-translinear) integrators, on SKY130 and later SG13G2.

## Set-up on a fresh machine

The kits come from `$PDK_ROOT` (default `/opt/pdk`; nothing of a kit is copied here). Both
commands check the tools first and install from Debian's packages, package by package, what is
missing (`flow/install-deps.sh`; `--check` only reports). Magic has no Debian package and
Debian's xschem is older than the schematics' file format: the script names what is still
missing and where it comes from.

    make signoff     # the main job: long-form sign-off of every block, rewrites blocks/*/datasheet.md
    make test        # the tests (what .ci/run calls): short-form sign-off, planted faults, bad input

`make help` lists the per-step targets (sim, mc, layout, drc, lvs, pex, ring, match, check, faults,
datasheet). Everything generated goes to `build/` (git-ignored: GDS, waveforms, extraction, logs).

## Blocks

| block | what | status |
|---|---|---|
| [sqrt_cell](blocks/sqrt_cell) | up-down voltage-translinear square-root cell, Iz = 1/2 sqrt(Ix1 Ix2), SKY130 | signed off: [datasheet](blocks/sqrt_cell/datasheet.md), [notes](blocks/sqrt_cell/NOTES.md) |

A block folder holds its xschem schematic and symbol, its bench schematics (`xschem/tb_*.sch`),
its Magic layout script (`layout/`), `block.tcl` (kit, bench conditions, how figures are
measured, the faults CI plants) and its datasheet.

## The flow

Every gate fails closed. Each step first deletes what it writes and what it reads back
(reports, `.ext` files, netlists), parses its tool's verdict (never trusting an exit code) and
exits **0** pass, **1** miss (the gate's verdict), **2** bad input, **3** nokit, **4 not judged**
(a tool crashed, a report is missing or unreadable, a cell is empty, a row is unmeasured). A
sign-off fails on anything but 0. A path the tools cannot take (a blank, quotes, `$`, braces)
stops every step before any run; capitals and dots are fine (CI runs in `build/Tests.CI`).

| step | tool | gate |
|---|---|---|
| netlists | xschem, headless | a netlist that fails to write stops the step |
| benches | `flow/bench.tcl`: the bench schematic is netlisted, its `CACE{...}` placeholders are filled per condition (the same templates a CACE datasheet can use), one single-threaded ngspice a condition, spread over the cores; data files are written by their literal path, no header, the columns named in `block.tcl` | every row of every data file there, each token a number |
| Monte Carlo | the same bench on the kit's `*_mm` corner: `setseed` once a process (a fixed seed a chunk), every `reset` a new mismatch draw | the mc row gates the number of distinct samples (`mc>=N`, figure `FIG.n`) |
| spec | `flow/spec_check.tcl` against `spec/spec.tsv`, the one table | a binding row of the block missed (1) or not measured before and after extraction (4); an unknown block or figure, a NaN, a negative mc figure, a typical condition that matches nothing (2) |
| layout | Magic Tcl (`blocks/*/layout/*.tcl`) through `flow/layout_flow.tcl` | an empty layout; devices (model, W, L, count) not the schematic's |
| DRC | Magic `drc(full)` and KLayout `sky130A_mr.drc` (feol, beol, offgrid) | any error; an empty or missing top cell |
| LVS | netgen with the kit's setup on a fresh extraction; the report is parsed | anything but a unique match without property or pin errors |
| guard rings | `flow/ring_check.py` (KLayout): every gate inside a closed tap ring | any unguarded gate; gate counts not the schematic's |
| matching | `flow/match_check.tcl` (Magic dump, judged in Tcl) on the groups `block.tcl` declares (`match()`) | unequal unit counts, a centroid off the common one by more than `tol_um`, mixed orientations in a row or per device, a row end without a dummy |
| extraction | Magic: C (`pex`) and flattened R+C (`rcx`); the benches re-run on them at typical and both extreme corners, same spec rows | devices not the schematic's; no parasitics; a row missed |
| faults | `flow/faults.tcl` plants each block's faults in copies (schematic edits, layout anchors, layout-script edits) | a fault counts as caught only by its named check's "miss"; a null fault must come back NOT CAUGHT; anything else is NOT JUDGED and fails |

The spec checker prints the table (typical, worst, worst corner, limit, margin) and then the
**unmet list**: every binding row not met or not measured yet. It may hold only rows of blocks
declared `@planned` in the table (not built yet); every binding row of a block that exists must be
measured. Before release 1 (`@release 0` in the table) unmet rows of planned blocks are listed;
from release 1 on any unmet row fails. `make check` on a tree with nothing measured fails
("nothing measured").

The tests (`tests/run.tcl`, one file a group `tests/t_*.tcl`) hold every gate at its limit:
`t_spec.tcl` moves each binding row just past and just inside its limit on each side, at each
stage, from synthetic figures; `t_edge_layout.tcl` lays out a small test block
(`tests/cases/edge/edgecell`) with exactly one DRC violation per deck, the spacing exactly at
the rule, one LVS property error, one pin error, one unguarded device, one missing device and
an empty cell; `t_match.tcl` feeds the matching check dumps with a unit moved just past and just inside the centroid tolerance, a unit or dummy missing, a unit flipped; `t_mc.tcl` counts distinct Monte Carlo samples; `t_install.tcl` hides tools
from `flow/install-deps.sh --check`; `t_blocks.tcl` signs off each block and plants its faults.

Bad input stops a step with a clear message and destroys nothing: a missing kit or an unknown kit
name is a `nokit` error (exit 3); a malformed spec table or block file names the file and line
(exit 2). The committed datasheet holds no date and no step time: the same figures give the same
file, byte for byte (the times stay in the run folder's `signoff.result`).

## Notes on tools

- CACE is not used yet: the benches are CACE templates run by our own Tcl runner
  (`flow/bench.tcl`), which fills the same placeholders (`CACE{corner}`, `CACE{simpath}`, ...).
- Measured tool and kit facts the flow relies on are in `../shared/notes/`.
- Magic 8.3.629: `load` followed by `writeall force` rounds generated device subcells to the
  coarse grid unless they were read first; `flow/layout_flow.tcl` runs `expand` right after
  every `load`. DRC and extraction run in separate Magic sessions (see the shared notes).
