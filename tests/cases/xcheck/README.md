# Fixtures of tests/t_xcheck.tcl (flow/crosscheck.tcl)

| file | what |
|---|---|
| `pvt-pre.meas`, `cmp-pre.meas`, `mc-pre.meas` | a real short-form main run of sqrt_cell (`flow/bench.tcl sqrt_cell pvt|cmp|mc DIR -form short`, engine fallback, Ix1 0.39 .. 3.61 uA (9 points) at Ix2 1.48, 2, 2.69 uA, seeds 1 2 x 15), their `netlist` line (a path of the run folder) left out: the base of every planted error |
| `minima.meas` | the OTHER EXTREME over the main's grid of each figure of that same run (`minima.tcl` on its `.rows` files): the smallest |error| for sqrt.err / sqrt.err_cmp, the minimum for a maximum (sqrt.idd, sqrt.vix*_hi), the maximum for a minimum (sqrt.vix*_lo), the Monte Carlo's point of smallest abs(mean) + 3 sigma; planted as "the extreme taken the wrong way round" |
| `edges.meas` | the value at the OTHER END of the Ix1 range (0.39 / 3.61 uA) than each figure's point, at the same Ix2 and V(iz), same run (`minima.tcl -edge`): planted as "a swapped edge" |
| `pvt-pre.nospinit.meas` | a real faulty main run: `flow/bench.tcl` without the kit's `spinit` copied into its run folders (no `ngbehavior=hsa`), otherwise the same tree and form; its pin voltages are off by 0.23-0.40 mV at ff/125/3.6 (tolerance 0.1 mV) and by < 0.05 mV elsewhere: must be caught there and only there |

`minima.meas` and `edges.meas` say with a line `file NAME` which `.meas` the following figures are
planted in: sqrt.idd and the pin voltages are in both the pvt file (V(iz) 1.5 V) and the cmp
file (V(iz) 1.4 and 2.4 V), each judged at its own run's V(iz) (conditions `COND@1.5` and
`COND@1.4,2.4` of the cross-check's table).

The paired check reuses the main's seeds: `mc-pre.meas` must come from the same seeds and sample
count as `runs(mc)` short in `blocks/sqrt_cell/block.tcl` (else exit 4). The cross-check reads
each `.meas`'s first line (`# block sqrt_cell run RUN stage ...`, as flow/bench.tcl writes it) for
the run and so the V(iz) of its sqrt.idd and pin voltages: keep it the first line.

When the cell (or anything that moves its figures) changes, `xcheck_fixture` fails: make the
fixtures again from a fresh run (DIR a run folder, e.g. /tmp/xc_fx)

    tclsh flow/bench.tcl sqrt_cell pvt DIR -form short
    tclsh flow/bench.tcl sqrt_cell cmp DIR -form short
    tclsh flow/bench.tcl sqrt_cell mc DIR -form short
    for f in pvt cmp mc; do grep -v '^netlist ' DIR/$f-pre.meas > tests/cases/xcheck/$f-pre.meas; done
    tclsh tests/cases/xcheck/minima.tcl DIR/pvt-pre.rows DIR/cmp-pre.rows DIR/mc-pre.rows         # minima.meas (below its comment)
    tclsh tests/cases/xcheck/minima.tcl -edge DIR/pvt-pre.rows DIR/cmp-pre.rows DIR/mc-pre.rows   # edges.meas (below its comment)

and the faulty run from a copy of the tree whose bench runner copies no spinit:

    mkdir -p C/blocks && cp -r flow C/ && cp -r blocks/sqrt_cell C/blocks/
    # in C/flow/bench.tcl delete the line 'file copy $spiceinit [file join $pdir .spiceinit]'
    tclsh C/flow/bench.tcl sqrt_cell pvt C/sim -form short
    # pvt-pre.nospinit.meas: C/sim/pvt-pre.meas's first line, the comment, then the rest without 'netlist'

The numbers quoted in the comments of `pvt-pre.nospinit.meas` and in `blocks/sqrt_cell/block.tcl`'s
tolerance reasons come from such a run; check them when the fixtures are made again.
