# sqrt_cell -- block configuration, read by flow/bench.tcl, flow/datasheet.tcl and the tests.
# The block's spec rows are the rows of spec/spec.tsv whose block field is sqrt_cell.

set block(kit)   sky130A
set block(cell)  sqrt_cell
set block(title) "Up-down voltage-translinear square-root cell"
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

# the area binding: MT_0 moved 77 um to the right (XT + 15400 internal units) with the p-tap ring
# stretched around it (right side 13705 -> 29105): the metal2 tracks follow it; DRC (Magic and
# KLayout), LVS, ring and matching checks stay clean (checked), the cell grows from 5857 to
# 11656 um^2 (x1.99) and only the area row sqrt.area (check area: the copy laid out, its
# layout.meas against the table) catches it; area_null: the same edit moving it by 0 (the same
# cell, 5857 um^2): must pass
set faults(area_x2)   {kind edit edits {layout/sqrt_cell.tcl {{set XT [expr {6*$P + 2900}]} {set XT [expr {6*$P + 2900 + 15400}]} {set ringN [list -1750 -7956 13705 3252]} {set ringN [list -1750 -7956 29105 3252]}}} check area rows sqrt.area}
set faults(area_null) {kind edit edits {layout/sqrt_cell.tcl {{set XT [expr {6*$P + 2900}]} {set XT [expr {6*$P + 2900 + 0}]}}} check area rows sqrt.area null 1}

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
# Each figure recomputed by a bench of another construction (xschem/tb_xcheck.sch): one .dc
# sweep of Ix1 over a dense linear grid (both ends on it), no bias source (VIZ takes the whole
# pin current (Ix1+Ix2)/4 + Iz, the bias is subtracted in Tcl), wrdata, the error in Tcl.
set xcheck(template) xschem/tb_xcheck.sch
set xcheck(fixed)    {ix2 5e-6 viz 1.5}
# the grids below are in units of Ix2 (the reported grid point is Ix1/Ix2)
set xcheck(scale)    [dict get $xcheck(fixed) ix2]
# the error of one point, %: Ix1 swept, Iout = -i(VIZ) = (Ix1+Ix2)/4 + Iz measured
proc xcheck_error {ix1 iout} {
    set ix2 [dict get $::xcheck(fixed) ix2]
    return [expr {100.0 * (($iout - ($ix1 + $ix2) / 4.0) / (0.5 * sqrt($ix1 * $ix2)) - 1.0)}]
}
# which figure each recomputed quantity is: the worst signed error over the grid (per condition);
# Monte Carlo: at the grid point of the largest |mean| + 3 sigma, that value, mean, sigma, the
# point, the samples and the distinct samples there
set xcheck(figures) {worst sqrt.err worst_cmp sqrt.err_cmp mc3s sqrt.err_mc3s mean sqrt.mc_mean sigma sqrt.mc_sigma
                     ratio sqrt.mc_ratio samples sqrt.mc_samples distinct sqrt.err_mc3s.n}
# the iz voltage of each sweep role: sqrt.err at the nominal 1.5 V, sqrt.err_cmp the worst of
# the compliance ends (one sweep a voltage)
set xcheck(sweepviz) {worst {1.5} worst_cmp {1.4 2.4}}
# Ix1/Ix2 grid of the sweep {start stop step}: 76 points, 0.25 and 4 on the grid
set xcheck(grid)     {0.25 4 0.05}
# stat Monte Carlo grid: the two ends and the middle (cheap; the worst point is an end)
set xcheck(mcgrid)   {0.25 4 1.875}
# conditions {corner temperature vdd}: typical and the two extreme corners (+ more, long form)
set xcheck(conditions,short) {{tt 27 3.3} {ss -40 2.7} {ff 125 3.6}}
set xcheck(conditions,long)  {{tt 27 3.3} {ss -40 2.7} {ff 125 3.6} {sf 125 2.7} {fs 125 2.7} {ff -40 2.7}}
# Monte Carlo condition; paired: the main run whose seeds and sample count are reused (the same
# mismatch draws through the other bench); stat: seeds of its own (not 1..8) and samples a seed
set xcheck(mc)         {corner tt_mm temperature 27 vdd 3.3}
set xcheck(paired)     mc
set xcheck(stat,short) {seeds {101 102} samples 100}
set xcheck(stat,long)  {seeds {101 102 103 104} samples 200}
# {FIGURE PATH PARAMS REASON}; sweep/paired: |main - check| <= abs + rel*|check| (in %);
# stat: k standard errors of the difference of two independent estimates. Measured (Dec 2026):
# main and check agree to <= 1e-6 % where the worst point is on both grids; the 76-point grid finds
# up to 0.58 % (relative) more than the main's 17-point grid where the peak falls between its points
# (fs/125/2.7: peak at Ix1/Ix2 = 3.9). A factor 2 moves a figure by 50-100 %, a swapped sign by 200 %.
set xcheck(tol) {
    {sqrt.err      sweep  {abs 0.002 rel 0.015} "numerics agree to 1e-6 %; rel 1.5 % = 2.6x the 0.58 % a peak between the main's grid points costs, abs for a figure near 0; a factor 2, a sign, the grid minimum (<= 0.07 % vs >= 0.36 %) are 20x past it"}
    {sqrt.err_cmp  sweep  {abs 0.002 rel 0.015} "the same bench at V(iz) = 1.4 and 2.4 V: the same numerics and grid allowance as sqrt.err (its worst point, Ix1/Ix2 = 4, is on both grids); a factor 2, a sign, the other end of the range are far past it"}
    {sqrt.err_mc3s paired {abs 0.002 rel 0.015} "the same draws through the other bench agree to 1e-7 %; the same grid allowance as sqrt.err (the worst point could fall between the main's points); the grid minimum (1.75 vs 2.98 %) is 30x past it"}
    {sqrt.mc_mean  paired {abs 0.002 rel 0.015} "the same draws agree to 1e-7 %; abs 0.002 % keeps a factor 2 caught down to a mean of 0.004 % (0.22 % short, 0.064 % long)"}
    {sqrt.mc_sigma paired {abs 0.002 rel 0.015} "the same draws agree to 1e-7 %; sigma at the grid minimum (0.53 vs 0.92 %) and a factor 2 are 25x past it"}
    {sqrt.mc_ratio paired {abs 0 rel 0.2} "the worst grid point (Ix1/Ix2): the dense grid's worst lies within half a main grid step (factor 1.19, short form) of the main's; a factor 2, a sign, the minimum's point (2 vs 0.25) are far past it"}
    {sqrt.err_mc3s.n paired {abs 0 rel 0} "distinct samples: the same draws give the same count, exactly (sqrt.mc_samples must equal the draws' count before anything is judged: exit 4)"}
    {sqrt.err_mc3s stat   {k 3} "own seeds, independent samples: SE^2 = s^2 (1/N + 9/(2(N-1))) for each estimate, s the check's sigma; 3 SE of the difference: a correct main fails 0.3 % of seed choices"}
    {sqrt.mc_mean  stat   {k 3} "own seeds: SE^2 = s^2/N each; with the main's 30 samples (short) a factor 2 on a mean of 0.2 % is inside 3 SE: the paired row catches it"}
    {sqrt.mc_sigma stat   {k 3} "own seeds: SE^2 = s^2/(2(N-1)) each; 3 SE of the difference catches a factor 2 and 0.5 at N = 30 against 200"}
}
