# sqrt_cell -- block configuration, read by flow/bench.tcl, flow/datasheet.tcl and the tests.
# The block's spec rows are the rows of spec/spec.tsv whose block field is sqrt_cell.

set block(kit)   sky130A
set block(cell)  sqrt_cell
set block(title) "Up-down voltage-translinear square-root cell"
# what the cell does, for the datasheet's first screen
set block(function) "The square root of a product of two currents: fed Ix1 into ix1 and Ix2 into ix2, and the bias (Ix1 + Ix2)/4 into iz, the cell sinks Iz = 1/2 sqrt(Ix1 Ix2) more at iz. Four NMOS in an up-down voltage-translinear loop (the reference paper's Fig. 7) with a PMOS mirror; in the integrator it makes Ix3 = 1/2 sqrt(Io1 Iout), the divider input of the multiplier. From ix1 to iz its small-signal bandwidth is 2.7 MHz at Ix1 = 0.39 uA, 4.0 MHz at 2 uA (-8 and -5 deg at 200 kHz, tt 27 C; study/tradeoff.txt)."
# the figures its benches write (flow/spec_check.tcl refuses a table row naming another)
set block(figures) {sqrt.err sqrt.err_cmp sqrt.err_mc3s sqrt.err_mc3s.n sqrt.mc_mean sqrt.mc_sigma sqrt.mc_ratio sqrt.mc_samples sqrt.area
                     sqrt.idd sqrt.vix1_lo sqrt.vix1_hi sqrt.vix2_lo sqrt.vix2_hi}
# the layout's area figure (um^2, Magic's cell box): flow/layout_flow.tcl build writes it to
# RUN/layout.meas (stage layout), the spec step holds it against the table
set block(area) sqrt.area
# extracted-netlist smoke test (flow/layout_flow.tcl extract pex|rcx): deck body, printed value
set block(smoke) {{X1 ix1 ix2 iz vdd 0 @B
V1 vdd 0 3.3
I1 0 ix1 2u
I2 0 ix2 2u
Vz iz 0 1.65} i(Vz)}
# typical condition and the two extreme corners (post-layout runs use these three)
set block(typical)  {corner tt temperature 27 vdd 3.3}
set block(extremes) {{corner ss temperature -40 vdd 2.7} {corner ff temperature 125 vdd 3.6}}

# Pins, as the datasheets (ours and CACE's) state them: direction, what it is, and the range the
# benches cover (each a list {min max unit}; a range of one point is a point, said so).
#   current: the current the user feeds or takes; compliance: the pin's voltage range
# The ranges are the integrator's (analysis/plan.tsv, revised plan of issue 15): Ix1 = Iout, the
# output device's own drain current at 80.5 % swing (sqrt_ix1_lo .. sqrt_ix1_hi), Ix2 = Io1 from
# the replica over every corner and -40 .. 125 C (sqrt_ix2_lo .. hi, rounded outward); iz feeds
# the multiplier's Ix3 diode, which holds it at 1.46 .. 2.05 V (analysis/report.md, pin voltages):
# the signed compliance 1.4 .. 2.4 V covers it.
set block(pins) {
    ix1 {dir input  type signal what "input current Ix1 (the integrator's Iout), sourced into the pin (diode-connected NMOS MA)" current {0.39e-6 3.61e-6 A}}
    ix2 {dir input  type signal what "input current Ix2, the scale (the integrator's Io1), sourced into the pin (diode-connected NMOS MY)" current {1.48e-6 2.69e-6 A}}
    iz  {dir output type signal what "output: sinks the bias (Ix1+Ix2)/4 fed by the user plus Iz = 1/2 sqrt(Ix1 Ix2) (Iz 0.38 .. 1.56 uA)" current {0.847e-6 3.13e-6 A} compliance {1.4 2.4 V}}
    vdd {dir inout  type power  what "supply" compliance {2.7 3.6 V}}
    vss {dir inout  type ground what "ground, substrate"}
}
# the bias the user must feed (the datasheet's words), and the figures' independent checks
set block(bias) "Ix2 = 1.48 .. 2.69 uA into ix2 (in the integrator: Io1 from the replica); Ix1 = 0.39 .. 3.61 uA into ix1 (Ix1/Ix2 = 0.145 .. 2.44; in the integrator: the output device's drain current); (Ix1 + Ix2)/4 into iz from a source that lets V(iz) stay within 1.4 .. 2.4 V (and at least 0.3 V below vdd); the cell then sinks Iz more. No other bias: the cell has no internal reference."
# what an error of that bias does: the pin sinks (Ix1+Ix2)/4 + Iz, so a bias fed (1 + d) times
# too large leaves Iz short by d (Ix1+Ix2)/4, i.e. d (1 + r)/(2 sqrt r) of Iz (r = Ix1/Ix2):
# 1.50 d at r = 0.145, 1.0 d at r = 1, 1.10 d at r = 2.44
set block(bias_error) "A bias fed (1 + d) times (Ix1 + Ix2)/4 shifts Iz by -d (Ix1 + Ix2)/4, i.e. by -d (1 + r)/(2 sqrt r) of Iz with r = Ix1/Ix2: 1.50 d at r = 0.145, 1.00 d at r = 1, 1.10 d at r = 2.44 (1 % of bias error is 1.0 .. 1.5 % of Iz). An error of Ix1 or Ix2 itself moves Iz by half of it (Iz ~ sqrt(Ix1 Ix2)), and the bias fed with it must follow."

# Bench dc: the xschem template and the values of its CACE{...} placeholders.
#   viz: the voltage V(iz) is held at (the compliance loop: a list steps it); 1.5 V nominal
#   ix2: the Ix2 values (the range of Io1 and its middle), looped inside each process
set bench(dc,template) xschem/tb_dc.sch
set bench(dc,fixed)    {ix2 {1.48e-6 2e-6 2.69e-6} viz 1.5 seed 1 mc_runs 1}
# the columns of its data file, one row a point (the file has no header: CACE reads numbers only);
# tc, vd: the row's temperature and supply (the fallback loops them inside one process);
# ratio = Ix1/Ix2; Iz = iz + iz_lo (echo prints 6 digits: iz is Iz rounded to 6, iz_lo the
# rest); err: the error as a fraction, 6 digits (what CACE holds against the table's limits: its
# unit '%' scales a limit by 1/100); idd: the cell's own supply current (A); vix1, vix2: the
# input pins' voltages (V)
set bench(dc,columns)  {run tc vd vz ratio ix1 ix2 iz iz_ideal iz_lo err idd vix1 vix2}
# the values looped inside each ngspice process (lists): a condition gets mc_runs x their
# lengths rows from each process
set bench(dc,inner)    {viz ix2 ix1}
# Ix1 grid, 0.39 .. 3.61 uA geometric: 9 points (short form, CI) or 17 points (long form), at
# each of the three Ix2: Ix1/Ix2 = 0.145 .. 2.44
set bench(dc,short)    {ix1 {0.39e-6 0.5151e-6 0.6803e-6 0.8984e-6 1.187e-6 1.567e-6 2.07e-6 2.733e-6 3.61e-6}}
set bench(dc,long)     {ix1 {0.39e-6 0.4482e-6 0.5151e-6 0.5919e-6 0.6803e-6 0.7818e-6 0.8984e-6 1.032e-6 1.187e-6 1.364e-6 1.567e-6 1.801e-6 2.07e-6 2.378e-6 2.733e-6 3.141e-6 3.61e-6}}

# Runs: each is a bench over a set of conditions.
#   sweep: the cartesian product of the listed values (CACE's 'enumerate')
#   chunks: the same condition split over several processes, each with its own fixed seed
#           (the chunk's number is its seed: setseed once, each reset a new mismatch sample)
set runs(pvt) {
    bench dc kind corners
    sweep {corner {tt ss ff sf fs} temperature {-40 27 125} vdd {2.7 3.3 3.6}}
}
# the output compliance: V(iz) at both ends of its range (1.5 V is the pvt run's), over the same
# conditions
set runs(cmp) {
    bench dc kind corners
    sweep {corner {tt ss ff sf fs} temperature {-40 27 125} vdd {2.7 3.3 3.6}}
    values {viz {1.4 2.4}}
}
set runs(mc) {
    bench dc kind mc
    sweep {corner tt_mm temperature 27 vdd 3.3}
    short {chunks {1 2} mc_runs 15}
    long  {chunks {1 2 3 4 5 6 7 8} mc_runs 25}
}
# post-layout: the same bench on the extracted netlist, typical and extreme corners, over the
# compliance range (sqrt.err from the nominal 1.5 V, sqrt.err_cmp from the ends)
set runs(post) {
    bench dc kind corners
    conditions {typical extremes}
    values {viz {1.4 1.5 2.4}}
}

# CACE (blocks/sqrt_cell/cace/sky130A.yaml, written by flow/cace_sheet.tcl from the table and
# this file): how each figure of the table is measured. run: the run whose bench and conditions
# a parameter takes (a 'typ' row takes block(typical) of it); result: the data column CACE holds
# against the row's limits, in the row's unit (CACE scales a '%' limit by 1/100: err is a
# fraction); a Monte Carlo figure: CACE collates the seeds and its script (flow/cace/NAME)
# computes result and count (the distinct samples, held against the row's mc>=N).
#   short: the CACE set CI runs (a few conditions a block): a 'pvt' row at typical + extremes
set cace(sqrt.err)      {run pvt result err}
set cace(sqrt.err_cmp)  {run cmp result err}
set cace(sqrt.err_mc3s) {run mc result err_mc3s count err_mc3s_n script mc3s.py}

# cace_value RESULT ROW -- a data column CACE holds against the limits, recomputed from the
# row's other columns (flow/cace.tcl compares CACE's own minimum and maximum with these):
# err, the error in % (CACE prints it scaled by its unit '%'), from Iz = iz + iz_lo
proc cace_value {result row} {
    switch -- $result {
        err { return [expr {100.0 * (([dict get $row iz] + [dict get $row iz_lo]) / [dict get $row iz_ideal] - 1.0)}] }
        default { error "cace_value: no recomputation of '$result'" }
    }
}

# measure RUN RESULTS -- RESULTS is a list of {condition rows}; rows are dicts with the
# columns of the bench's data file. Returns a list of {figure condition value}.
#   sqrt.err      worst signed error of Iz against 1/2 sqrt(Ix1*Ix2) over the grid (every Ix1
#                 at every Ix2), %, at the nominal V(iz) = 1.5 V
#   sqrt.err_cmp  the same over the grid at the ends of the compliance range (V(iz) 1.4, 2.4 V)
#   sqrt.idd      the cell's largest supply current over the grid (and every V(iz)), A
#   sqrt.vix1_lo, sqrt.vix1_hi, sqrt.vix2_lo, sqrt.vix2_hi  the input pins' lowest and highest
#                 voltage over the grid (and every V(iz)), V
#   sqrt.err_mc3s worst |mean| + 3 sigma of that error over the grid points (Monte Carlo), %
#   sqrt.err_mc3s.n  the number of DISTINCT samples that figure rests on: the smallest number
#                 of distinct error values (distinct printed iz, iz_lo) over the grid points; a Monte
#                 Carlo that repeats one sample gives 1, whatever the number of runs
#   sqrt.mc_sigma, sqrt.mc_mean  sigma and mean at that grid point, %
#   sqrt.mc_ratio, sqrt.mc_samples  that grid point's Ix1/Ix2 and the samples there
# A grid point is the pair (Ix1, Ix2) as the bench printed them.
proc measure {run results} {
    set out {}
    if {$run ne "mc"} {
        foreach {cond rows} $results {
            array unset worst
            array unset lo
            array unset hi
            foreach r $rows {
                set e [expr {100.0 * (([dict get $r iz] + [dict get $r iz_lo]) / [dict get $r iz_ideal] - 1.0)}]
                set fig [expr {[dict get $r vz] == 1.5 ? "sqrt.err" : "sqrt.err_cmp"}]
                if {![info exists worst($fig)] || abs($e) > abs($worst($fig))} { set worst($fig) $e }
                foreach {col f} {idd sqrt.idd vix1 sqrt.vix1 vix2 sqrt.vix2} {
                    set x [dict get $r $col]
                    if {![info exists lo($f)] || $x < $lo($f)} { set lo($f) $x }
                    if {![info exists hi($f)] || $x > $hi($f)} { set hi($f) $x }
                }
            }
            foreach fig {sqrt.err sqrt.err_cmp} {
                if {[info exists worst($fig)]} { lappend out [list $fig $cond $worst($fig)] }
            }
            lappend out [list sqrt.idd $cond $hi(sqrt.idd)] \
                [list sqrt.vix1_lo $cond $lo(sqrt.vix1)] [list sqrt.vix1_hi $cond $hi(sqrt.vix1)] \
                [list sqrt.vix2_lo $cond $lo(sqrt.vix2)] [list sqrt.vix2_hi $cond $hi(sqrt.vix2)]
        }
        return $out
    }
    array set acc {}
    array set keys {}
    array set rat {}
    foreach {cond rows} $results {
        foreach r $rows {
            set pt [list [dict get $r ix1] [dict get $r ix2]]
            set rat($pt) [dict get $r ratio]
            set e [expr {100.0 * (([dict get $r iz] + [dict get $r iz_lo]) / [dict get $r iz_ideal] - 1.0)}]
            lappend acc($pt) $e
            # distinct samples: by the printed values the error is computed from
            lappend keys($pt) [list [dict get $r iz] [dict get $r iz_lo] [dict get $r iz_ideal]]
        }
    }
    if {[array size acc] == 0} { error "measure mc: no samples" }
    set best {}
    set ndist ""
    foreach pt [lsort [array names acc]] {
        set xs $acc($pt)
        set n [llength $xs]
        set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
        set v 0.0
        foreach x $xs { set v [expr {$v + ($x - $m) ** 2}] }
        set s [expr {$n > 1 ? sqrt($v / ($n - 1)) : 0.0}]
        set w [expr {abs($m) + 3.0 * $s}]
        if {!($w >= 0.0)} { error "measure mc: |mean| + 3 sigma is '$w' at Ix1, Ix2 = $pt" }
        if {$best eq "" || $w > [lindex $best 0]} { set best [list $w $m $s $rat($pt) $n] }
        set d [llength [lsort -unique $keys($pt)]]
        if {$ndist eq "" || $d < $ndist} { set ndist $d }
    }
    lassign $best w m s ratio n
    set cond "[lindex $results 0]"
    lappend out [list sqrt.err_mc3s $cond $w] [list sqrt.err_mc3s.n $cond $ndist] \
        [list sqrt.mc_mean $cond $m] [list sqrt.mc_sigma $cond $s] \
        [list sqrt.mc_ratio $cond $ratio] [list sqrt.mc_samples $cond $n]
    return $out
}

# Planted faults (flow/faults.tcl), each on a copy in a run folder. A fault counts as caught
# only when every check named for it says miss; a null fault (null 1) must NOT be caught.
#   schematic: scale one instance parameter of the cell schematic (copy), re-run the bench
#   layout:    an anchor of the layout script (anchors: blocks/sqrt_cell/layout/sqrt_cell.tcl)
#   edit:      literal OLD -> NEW edits in a copy of the block folder, laid out anew
#   check post: extract the faulty layout, re-run the post-layout bench: a spec miss after extraction
# (the schematic faults run the bench at typical and the extremes: the typ row is judged there;
# the pvt row needs the table's whole sweep)
set faults(core_width)   {kind schematic instance MA param W scale 2 run post check spec rows {sqrt.err_typ}}
set faults(null_sch)     {kind schematic instance MA param W scale 1 run post check spec rows {sqrt.err_typ} null 1}
set faults(metal_space)  {kind layout anchor space check {drc kdrc}}
set faults(net_open)     {kind layout anchor open check lvs}
set faults(net_short)    {kind layout anchor short check lvs}
set faults(via_missing)  {kind layout anchor via check lvs}
set faults(pin_wrong)    {kind layout anchor label check lvs}
set faults(layout_width) {kind layout anchor devw check {lvs post} rows {sqrt.err_typ sqrt.err_pvt}}
set faults(pmos_width)   {kind layout anchor pmosw check lvs}
set faults(no_ring)      {kind layout anchor ring check ring}
set faults(ring_gap)     {kind layout anchor gap check ring}
# guard rings of the wrong tap type (an n-tap ring around the NMOS outside the well, a p-tap ring
# in the well around the PMOS) and rings without contacts (floating): only the ring check judges
# tap type and contacts
set faults(nring_type)   {kind layout anchor nring_type check ring}
set faults(pring_type)   {kind layout anchor pring_type check ring}
set faults(nring_nocont) {kind layout anchor nring_nocont check ring}
set faults(pring_nocont) {kind layout anchor pring_nocont check ring}
set faults(null_layout)  {kind layout anchor null check {drc kdrc lvs ring match} null 1}
# two core devices' source nets swapped in the layout: MA's source on q, MX's on p
set faults(src_swap)     {kind edit edits {layout/sqrt_cell.tcl {{A  {ix1 ix1 p}   X  {dx ix1 q}} {A  {ix1 ix1 q}   X  {dx ix1 p}}}} check lvs}

# the area binding: MT_0 moved 61 um to the right (XT + 12200 internal units) with the p-tap ring
# stretched around it (right side 10455 -> 22655): the metal2 tracks follow it; DRC (Magic and
# KLayout), LVS, ring and matching checks stay clean (checked), the cell grows from 4633 to
# 9227 um^2 (x1.99, past the row's 7321) and only the area row sqrt.area (check area: the copy
# laid out, its layout.meas against the table) catches it; area_null: the same edit moving it
# by 0 (the same cell, 4633 um^2): must pass
set faults(area_x2)   {kind edit edits {layout/sqrt_cell.tcl {{set XT [expr {6*$P + 2650}]} {set XT [expr {6*$P + 2650 + 12200}]} {set ringN [list -1750 -7956 10455 3252]} {set ringN [list -1750 -7956 22655 3252]}}} check area rows sqrt.area}
set faults(area_null) {kind edit edits {layout/sqrt_cell.tcl {{set XT [expr {6*$P + 2650}]} {set XT [expr {6*$P + 2650 + 0}]}}} check area rows sqrt.area null 1}

# matched groups (flow/match_check.tcl): units are layout instances <device>_<k>
#   devices: the matched devices; dummy: the end-of-row dummies' name; tol_um: how far each
#   device's centroid may lie from the group's common centroid (x and y)
set match(core) {devices {MA MX MY MZ} dummy MD tol_um 0.5}
# planted layout-matching faults: 'edit' = literal, exactly-once OLD -> NEW replacements in a copy
# of the block folder (FILE {OLD NEW ...} ..., paths relative to the block folder); each keeps
# LVS clean (checked: netgen "Circuits match uniquely", no property errors) and only
# flow/match_check.tcl catches it.
#   centroid:   both MA units in row 1, both MZ units in row 2 (MA/MZ centroids 11.76 um off in y)
#   dummy_gone: the right dummy of row 1 removed (the row loop runs over the list length) and the
#               schematic dummy MDN mult 4 -> 3; the nearest cell right of row 1 is then MT_0
set faults(centroid)   {kind edit edits {layout/sqrt_cell.tcl {{set row1 {D A X Z2 Y Z D}} {set row1 {D A X Z2 Y A D}} {set row2 {D Z Y X2 X A D}} {set row2 {D Z Y X2 X Z D}}}} check match}
set faults(dummy_gone) {kind edit edits {layout/sqrt_cell.tcl {{set row1 {D A X Z2 Y Z D}} {set row1 {D A X Z2 Y Z}} {for {set c 0} {$c < 7} {incr c}} {for {set c 0} {$c < [llength $names]} {incr c}}} xschem/sqrt_cell.sch {mult=4 mult=3}} check match}

# ---- independent cross-check (flow/crosscheck.tcl)
# Each figure recomputed by a bench of another construction (xschem/tb_xcheck.sch): per Ix2 of
# the outer list one .dc sweep of Ix1 over a dense linear grid (both ends on it), no bias source
# (VIZ takes the whole pin current (Ix1+Ix2)/4 + Iz, the bias is subtracted in Tcl), wrdata
# (Ix1, Iout, Ix2, i(VDD), v(ix1), v(ix2) a row), the error and the supply current in Tcl.
set xcheck(template) xschem/tb_xcheck.sch
# viz: V(iz) of the Monte Carlo (the main mc run's, bench(dc,fixed))
set xcheck(fixed)    {viz 1.5}
# Ix2 looped inside each run (the main bench's three, bench(dc,fixed)): one sweep an Ix2
set xcheck(outer)    {ix2 {1.48e-6 2e-6 2.69e-6}}
# the grids below are in uA (the swept Ix1 / 1e-6)
set xcheck(scale)    1e-6
# the columns after Ix1 Iout Ix2: i(VDD) (A, negative: it sources), v(ix1), v(ix2) (V)
set xcheck(columns)  {ivdd vix1 vix2}
# the error of one point, %: Ix1 swept at Ix2, Iout = -i(VIZ) = (Ix1+Ix2)/4 + Iz measured
proc xcheck_error {ix1 iout ix2} {
    return [expr {100.0 * (($iout - ($ix1 + $ix2) / 4.0) / (0.5 * sqrt($ix1 * $ix2)) - 1.0)}]
}
# the quantities of one point that are no column: idd, the cell's own supply current (A): what
# VDD gives less the two input sources hanging from vdd (there is no bias source here)
proc xcheck_quantity {name ix1 ix2 cols} {
    switch -- $name {
        idd { return [expr {-[dict get $cols ivdd] - $ix1 - $ix2}] }
        default { error "xcheck_quantity: no quantity '$name'" }
    }
}
# which figure each recomputed quantity is: the worst signed error over the grid (every Ix1 at
# every Ix2, per condition); the largest supply current, the lowest and highest input-pin
# voltages over the grid; Monte Carlo: at the (Ix1, Ix2) point of the largest |mean| + 3 sigma,
# that value, mean, sigma, Ix1/Ix2 there, the samples and the distinct samples there
set xcheck(figures) {worst sqrt.err worst_cmp sqrt.err_cmp
                     max:idd sqrt.idd min:vix1 sqrt.vix1_lo max:vix1 sqrt.vix1_hi min:vix2 sqrt.vix2_lo max:vix2 sqrt.vix2_hi
                     mc3s sqrt.err_mc3s mean sqrt.mc_mean sigma sqrt.mc_sigma
                     ratio sqrt.mc_ratio samples sqrt.mc_samples distinct sqrt.err_mc3s.n}
# V(iz): one sweep a voltage; sqrt.err at the nominal 1.5 V, sqrt.err_cmp the worst of the
# compliance ends (the measure proc splits them so); sqrt.idd and the pin voltages at the
# voltages of the main run that reported them (pvt 1.5 V, cmp 1.4 and 2.4 V, post all three)
set xcheck(sweepvar) {viz {1.4 1.5 2.4}}
set xcheck(sweepat)  {worst {1.5} worst_cmp {1.4 2.4}}
# Ix1 grid of the sweep {start stop step}, uA: 81 points, 0.39 and 3.61 on the grid
set xcheck(grid)     {0.39 3.61 0.04025}
# stat Monte Carlo grid: the two ends and the middle, at each Ix2 (cheap; the worst point is an end)
set xcheck(mcgrid)   {0.39 3.61 1.61}
# conditions {corner temperature vdd}: typical and the two extreme corners; the long form also
# where each figure is worst in the long-form main run (Dec 2026): sqrt.err ff/27/2.7,
# sqrt.err_cmp and sqrt.vix1_lo sf/125/3.6, sqrt.idd fs/-40/3.6, sqrt.vix1_hi and sqrt.vix2_hi
# fs/125/2.7, sqrt.vix2_lo sf/-40/3.6 (and sf/125/2.7, ff/-40/2.7 as before)
set xcheck(conditions,short) {{tt 27 3.3} {ss -40 2.7} {ff 125 3.6}}
set xcheck(conditions,long)  {{tt 27 3.3} {ss -40 2.7} {ff 125 3.6} {sf 125 2.7} {fs 125 2.7} {ff -40 2.7}
                              {ff 27 2.7} {sf 125 3.6} {fs -40 3.6} {sf -40 3.6}}
# Monte Carlo condition; paired: the main run whose seeds and sample count are reused (the same
# mismatch draws through the other bench); stat: seeds of its own (not 1..8) and samples a seed
set xcheck(mc)         {corner tt_mm temperature 27 vdd 3.3}
set xcheck(paired)     mc
set xcheck(stat,short) {seeds {101 102} samples 100}
set xcheck(stat,long)  {seeds {101 102 103 104} samples 200}
# {FIGURE PATH PARAMS REASON}; sweep/paired: |main - check| <= abs + rel*|check|; stat: k
# standard errors of the difference of two independent estimates. Measured (Dec 2026) at all 45
# pvt conditions and every V(iz), short and long form (a copy of this section with every
# condition), and after extraction (pex, rcx; typical and extremes): the sweeps agree to the
# main's printed digits (sqrt.err <= 1.04e-4 %, sqrt.idd <= 5e-12 A = 8.1e-7 of it, the pin
# voltages <= 5e-6 V); the extremes of sqrt.idd and the pin voltages, the worst sqrt.err and the
# Monte Carlo's worst point sit at an end of the Ix1 range (0.39 or 3.61 uA) at an Ix2 of the
# list, points of both grids (the quantities rise with Ix1 at every Ix2); only sqrt.err_cmp
# peaks inside the range. "Caught by N": the planted error's distance in tolerances, least over
# the short form's three conditions (tests/t_xcheck.tcl, its fixture).
set xcheck(tol) {
    {sqrt.err      sweep  {abs 0.002 rel 0} "numerics agree to 1.04e-4 % (20x inside); the worst point is a grid end on both grids everywhere (Ix1 = 0.39 uA): no grid allowance; errors of the other sign reach at most 0.66 of the worst magnitude; caught: x2 by 358 tolerances, x0.5 by 179, a swapped sign by 716, the grid's smallest |error| (<= 0.034 %) by 341, the other end of the Ix1 range by 363"}
    {sqrt.err_cmp  sweep  {abs 0.002 rel 0.03} "numerics agree to 1e-4 % (abs); its worst at V(iz) = 2.4 V is a peak inside the range (Ix1 ~ 0.75 uA at Ix2 = 2.69 uA) that the dense grid finds up to 1.48 % (relative, short form, sf/27/2.7) above the main's 9 points, 0.50 % above the long form's 17: rel 3 % = 2x that; errors of both signs come near the worst magnitude (-0.967 % at 1.4 V, +0.968 % at 2.4 V, tt/27/3.3): where the other sign is within the tolerance of the worst either sign is a worst point and the main's is compared with the check's extreme of its own sign (a swapped sign there is no error), elsewhere (ff/125/3.6, the other sign 0.67 of it) a swapped sign is caught by 63 tolerances; caught: x2 by 30, x0.5 by 16, the grid's smallest |error| by 12, the other end of the Ix1 range by 3.7"}
    {sqrt.idd      sweep  {abs 0 rel 2e-5} "numerics agree to 8.1e-7 of it (the 6 digits the main prints): rel 2e-5 = 25x; the maximum is Ix1 = 3.61, Ix2 = 2.69 uA everywhere, a corner of both grids: no grid allowance; caught: x2, x0.5, a sign by >= 2.5e4 tolerances, the grid's minimum (1.68 against 6.2 uA) by 3.6e4, the other end of the Ix1 range by 3.0e4; the main run without the kit's spinit (-1.5e-10 A at ff/125/3.6) by 1.2"}
    {sqrt.vix1_lo  sweep  {abs 1e-4 rel 0} "numerics agree to 5e-6 V (the main's 6 digits): 0.1 mV = 20x; the minimum is Ix1 = 0.39, Ix2 = 1.48 uA everywhere, a corner of both grids: no grid allowance; caught: the grid's maximum (sqrt.vix1_hi, >= 0.37 V above) by 3730 tolerances, the other end of the Ix1 range by 2810, x0.5 by 6340, x2 by 1.27e4, a sign by 2.5e4; the main run without the spinit (0.24 mV, ff/125/3.6) by 2.4"}
    {sqrt.vix1_hi  sweep  {abs 1e-4 rel 0} "numerics agree to 5e-6 V: 0.1 mV = 20x; the maximum is Ix1 = 3.61, Ix2 = 2.69 uA everywhere, a corner of both grids: no grid allowance; caught: the grid's minimum (sqrt.vix1_lo) by 3730 tolerances, the other end of the Ix1 range by 2700, x0.5 by 8480, x2 by 1.7e4, a sign by 3.4e4; the other run's V(iz) (the pvt run's 1.5 V in the cmp file, 0.21-0.44 mV) by 2.1; the main run without the spinit (0.39 mV) by 3.9"}
    {sqrt.vix2_lo  sweep  {abs 1e-4 rel 0} "numerics agree to 5e-6 V: 0.1 mV = 20x; the minimum is Ix1 = 0.39, Ix2 = 1.48 uA everywhere, a corner of both grids: no grid allowance; caught: the grid's maximum (sqrt.vix2_hi, >= 0.26 V above at every condition) by 2650 tolerances, the other end of the Ix1 range by 1190, x0.5 by 6950, x2 by 1.4e4, a sign by 2.8e4; the main run without the spinit (0.23 mV) by 2.3"}
    {sqrt.vix2_hi  sweep  {abs 1e-4 rel 0} "numerics agree to 5e-6 V: 0.1 mV = 20x; the maximum is Ix1 = 3.61, Ix2 = 2.69 uA everywhere, a corner of both grids: no grid allowance; caught: the grid's minimum (sqrt.vix2_lo) by 2650 tolerances, the other end of the Ix1 range by 1090, x0.5 by 8320, x2 by 1.7e4, a sign by 3.3e4; the other run's V(iz) by 2.1; the main run without the spinit (0.40 mV) by 4.0"}
    {sqrt.err_mc3s paired {abs 0.002 rel 0} "the same draws through the other bench agree to 1.0e-4 % (short and long form, 20x inside); the worst point is Ix1 = 0.39, Ix2 = 1.48 uA (the smallest Iz), a corner of both grids: no grid allowance; caught: x2 by 2570 tolerances, x0.5 by 1290, a sign by 5140, the grid's smallest (2.3 against 5.1 %) by 1420, the other end of the Ix1 range by 1320"}
    {sqrt.mc_mean  paired {abs 0.002 rel 0} "the same draws agree to 1.0e-4 %; at the worst point, a grid corner; caught: x2 by 456 tolerances, x0.5 by 228, a sign by 912, the mean at the grid's smallest point by 404, at the other end of the Ix1 range by 511"}
    {sqrt.mc_sigma paired {abs 0.002 rel 0} "the same draws agree to 1.6e-6 %; at the worst point, a grid corner; caught: x2 by 705 tolerances, x0.5 by 352, a sign by 1410, the sigma at the grid's smallest point by 338, at the other end of the Ix1 range by 305"}
    {sqrt.mc_ratio paired {abs 0 rel 0.001} "Ix1/Ix2 of the worst point: the main's 0.263514 (6 digits) against 0.39/1.48, 1.9e-6 apart: rel 1e-3 = 500x; the point is a corner of both grids (no allowance), any other point of either grid is >= 10 % away (the dense grid's next Ix1; the next Ix2 35 %); caught: x0.5 by 500 tolerances, x2 by 1000, a sign by 2000, the grid's smallest point by 5850, the other end of the Ix1 range by 8260"}
    {sqrt.err_mc3s.n paired {abs 0 rel 0} "distinct samples: the same draws give the same count, exactly (sqrt.mc_samples must equal the draws' count before anything is judged: exit 4)"}
    {sqrt.err_mc3s stat   {k 3} "own seeds, independent samples: SE^2 = s^2 (1/N + 9/(2(N-1))) for each estimate, s the check's sigma; 3 SE of the difference (2.2 % short: the main's 30 against 200; 0.89 % long: 200 against 800; measured 0.35 / 0.18 % apart): a correct main fails 0.3 % of seed choices; a factor 2 is caught by 2.1 of it, 0.5 by 1.3"}
    {sqrt.mc_mean  stat   {k 3} "own seeds: SE^2 = s^2/N each; 3 SE = 0.94 % short, 0.38 % long (measured 0.21 / 0.10 % apart); with the main's 30 samples (short) a factor 0.5 on a mean of -0.91 % is inside 3 SE: the paired row catches it; a factor 2 is 1.2 of it past"}
    {sqrt.mc_sigma stat   {k 3} "own seeds: SE^2 = s^2/(2(N-1)) each; 3 SE = 0.67 % short, 0.27 % long (measured 0.19 / 0.02 % apart); a factor 2 (1.8 of it) and 0.5 (1.3) of sigma caught at N = 30 against 200"}
}
