# sqrt_cell -- block configuration, read by flow/bench.tcl, flow/datasheet.tcl and the tests.
# The block's spec rows are the rows of spec/spec.tsv whose block field is sqrt_cell.

set block(kit)   sky130A
set block(cell)  sqrt_cell
set block(title) "Up-down voltage-translinear square-root cell"
# the figures its benches write (flow/spec_check.tcl refuses a table row naming another)
set block(figures) {sqrt.err sqrt.err_mc3s sqrt.err_mc3s.n sqrt.mc_mean sqrt.mc_sigma sqrt.mc_ratio sqrt.mc_samples}
# extracted-netlist smoke test (flow/layout_flow.tcl extract pex|rcx): deck body, printed value
set block(smoke) {{X1 ix1 ix2 iz vdd 0 @B
V1 vdd 0 3.3
I1 0 ix1 10u
I2 0 ix2 10u
Vz iz 0 1.65} i(Vz)}
# typical condition and the two extreme corners (post-layout runs use these three)
set block(typical)  {corner tt temperature 27 vdd 3.3}
set block(extremes) {{corner ss temperature -40 vdd 2.7} {corner ff temperature 125 vdd 3.6}}

# Bench dc: the xschem template and the values of its CACE{...} placeholders.
set bench(dc,template) xschem/tb_dc.sch
set bench(dc,fixed)    {ix2 5e-6 viz 1.5 seed 1 mc_runs 1}
# the columns of its data file, one row a point (the file has no header: CACE reads numbers only);
# Iz = iz + iz_lo (echo prints 6 digits: iz is Iz rounded to 6, iz_lo the rest)
set bench(dc,columns)  {run ratio ix1 ix2 iz iz_ideal iz_lo}
# Ix1/Ix2 grid, 0.25 .. 4: 9 points (short form, CI) or 17 points (long form)
set bench(dc,short)    {ratios {0.25 0.3536 0.5 0.7071 1 1.414 2 2.828 4}}
set bench(dc,long)     {ratios {0.25 0.2973 0.3536 0.4204 0.5 0.5946 0.7071 0.8409 1 1.189 1.414 1.682 2 2.378 2.828 3.364 4}}

# Runs: each is a bench over a set of conditions.
#   sweep: the cartesian product of the listed values (CACE's 'enumerate')
#   chunks: the same condition split over several processes, each with its own fixed seed
#           (the chunk's number is its seed: setseed once, each reset a new mismatch sample)
set runs(pvt) {
    bench dc kind corners
    sweep {corner {tt ss ff sf fs} temperature {-40 27 125} vdd {2.7 3.3 3.6}}
}
set runs(mc) {
    bench dc kind mc
    sweep {corner tt_mm temperature 27 vdd 3.3}
    short {chunks {1 2} mc_runs 15}
    long  {chunks {1 2 3 4 5 6 7 8} mc_runs 25}
}
# post-layout: the same bench on the extracted netlist, typical and extreme corners
set runs(post) {
    bench dc kind corners
    conditions {typical extremes}
}

# measure RUN RESULTS -- RESULTS is a list of {condition rows}; rows are dicts with the
# columns of the bench's data file. Returns a list of {figure condition value}.
#   sqrt.err      worst signed error of Iz against 1/2 sqrt(Ix1*Ix2) over the grid, %
#   sqrt.err_mc3s worst |mean| + 3 sigma of that error over the grid (Monte Carlo), %
#   sqrt.err_mc3s.n  the number of DISTINCT samples that figure rests on: the smallest number
#                 of distinct error values (distinct printed iz, iz_lo) over the grid points; a Monte
#                 Carlo that repeats one sample gives 1, whatever the number of runs
#   sqrt.mc_sigma, sqrt.mc_mean  sigma and mean at that grid point, %
#   sqrt.mc_ratio, sqrt.mc_samples  that grid point (Ix1/Ix2) and the samples there
proc measure {run results} {
    set out {}
    if {$run ne "mc"} {
        foreach {cond rows} $results {
            set worst 0.0
            foreach r $rows {
                set e [expr {100.0 * (([dict get $r iz] + [dict get $r iz_lo]) / [dict get $r iz_ideal] - 1.0)}]
                if {abs($e) > abs($worst)} { set worst $e }
            }
            lappend out [list sqrt.err $cond $worst]
        }
        return $out
    }
    array set acc {}
    array set keys {}
    foreach {cond rows} $results {
        foreach r $rows {
            set ratio [dict get $r ratio]
            set e [expr {100.0 * (([dict get $r iz] + [dict get $r iz_lo]) / [dict get $r iz_ideal] - 1.0)}]
            lappend acc($ratio) $e
            # distinct samples: by the printed values the error is computed from
            lappend keys($ratio) [list [dict get $r iz] [dict get $r iz_lo] [dict get $r iz_ideal]]
        }
    }
    if {[array size acc] == 0} { error "measure mc: no samples" }
    set best {}
    set ndist ""
    foreach ratio [lsort -real [array names acc]] {
        set xs $acc($ratio)
        set n [llength $xs]
        set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
        set v 0.0
        foreach x $xs { set v [expr {$v + ($x - $m) ** 2}] }
        set s [expr {$n > 1 ? sqrt($v / ($n - 1)) : 0.0}]
        set w [expr {abs($m) + 3.0 * $s}]
        if {!($w >= 0.0)} { error "measure mc: |mean| + 3 sigma is '$w' at ratio $ratio" }
        if {$best eq "" || $w > [lindex $best 0]} { set best [list $w $m $s $ratio $n] }
        set d [llength [lsort -unique $keys($ratio)]]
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
set faults(core_width)   {kind schematic instance MA param W scale 2 run post check spec rows {sqrt.err_typ sqrt.err_pvt}}
set faults(null_sch)     {kind schematic instance MA param W scale 1 run post check spec rows {sqrt.err_typ sqrt.err_pvt} null 1}
set faults(metal_space)  {kind layout anchor space check {drc kdrc}}
set faults(net_open)     {kind layout anchor open check lvs}
set faults(net_short)    {kind layout anchor short check lvs}
set faults(via_missing)  {kind layout anchor via check lvs}
set faults(pin_wrong)    {kind layout anchor label check lvs}
set faults(layout_width) {kind layout anchor devw check {lvs post} rows {sqrt.err_typ sqrt.err_pvt}}
set faults(pmos_width)   {kind layout anchor pmosw check lvs}
set faults(no_ring)      {kind layout anchor ring check ring}
set faults(ring_gap)     {kind layout anchor gap check ring}
set faults(null_layout)  {kind layout anchor null check {drc kdrc lvs ring match} null 1}
# two core devices' source nets swapped in the layout: MA's source on q, MX's on p
set faults(src_swap)     {kind edit edits {layout/sqrt_cell.tcl {{A  {ix1 ix1 p}   X  {dx ix1 q}} {A  {ix1 ix1 q}   X  {dx ix1 p}}}} check lvs}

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
