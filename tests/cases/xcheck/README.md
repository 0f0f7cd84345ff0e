# Fixtures of tests/t_xcheck.tcl (flow/crosscheck.tcl)

| file | what |
|---|---|
| `pvt-pre.meas`, `cmp-pre.meas`, `mc-pre.meas` | a real short-form main run of sqrt_cell (`flow/bench.tcl sqrt_cell pvt|mc DIR -form short`, engine fallback, seeds 1 2 x 15): the base of every planted error |
| `minima.meas` | the MINIMUM over the main's grid of each figure of that same run (`minima.tcl` on its `.rows` files): planted as "a minimum reported as the maximum" |
| `edges.meas` | the value at the OTHER END of the Ix1/Ix2 range than the worst point, same run (`minima.tcl -edge`): planted as "a swapped edge" |
| `pvt-pre.nospinit.meas` | a real faulty main run: flow/bench.tcl before it copied the kit's `spinit` (no `ngbehavior=hsa`); sqrt.err off by +0.0128 % at ff/125/3.6 (tolerance 0.0096 %): must be caught |

The paired check reuses the main's seeds: `mc-pre.meas` must come from the same seeds and sample
count as `runs(mc)` short in `blocks/sqrt_cell/block.tcl` (else exit 4).

When the cell (or anything that moves its figures) changes, `xcheck_fixture` fails: make the
fixtures again from a fresh run

    tclsh flow/bench.tcl sqrt_cell pvt DIR -form short
    tclsh flow/bench.tcl sqrt_cell cmp DIR -form short
    tclsh flow/bench.tcl sqrt_cell mc DIR -form short
    cp DIR/pvt-pre.meas DIR/cmp-pre.meas DIR/mc-pre.meas tests/cases/xcheck/
    tclsh tests/cases/xcheck/minima.tcl DIR/pvt-pre.rows DIR/cmp-pre.rows DIR/mc-pre.rows         # the fig lines of minima.meas
    tclsh tests/cases/xcheck/minima.tcl -edge DIR/pvt-pre.rows DIR/cmp-pre.rows DIR/mc-pre.rows   # those of edges.meas
