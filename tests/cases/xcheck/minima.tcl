# minima.tcl -- regenerate minima.meas (or edges.meas) from the rows files of the same main run
# as the fixture:
#   tclsh tests/cases/xcheck/minima.tcl ?-edge? RUNDIR/pvt-pre.rows RUNDIR/cmp-pre.rows RUNDIR/mc-pre.rows
# (flow/bench.tcl writes RUN-pre.rows: a 'columns condition ...' line, then one row a point).
# For each condition the figure's MINIMUM over the main's grid: sqrt.err the error of smallest
# |value| (sign kept); Monte Carlo: the smallest |mean| + 3 sigma over the grid, and the mean,
# sigma and Ix1/Ix2 at that point. -edge: instead the value at the OTHER END of the grid than
# the worst point (the wrong edge of the Ix1/Ix2 range).
set edge 0
if {[lindex $argv 0] eq "-edge"} { set edge 1; set argv [lrange $argv 1 end] }
set out {}
foreach f $argv {
    set fh [open $f]; set cols {}
    array unset by; array set by {}
    while {[gets $fh l] >= 0} {
        if {[string index $l 0] eq "#"} continue
        if {[lindex $l 0] eq "columns"} { set cols [lrange $l 1 end]; continue }
        set r [dict create]; foreach k $cols v $l { dict set r $k $v }
        set e [expr {100.0 * (([dict get $r iz] + [dict get $r iz_lo]) / [dict get $r iz_ideal] - 1)}]
        # sqrt.err at the nominal V(iz) 1.5 V, sqrt.err_cmp at the compliance ends (both ends
        # at one grid point: the one of larger |error| stands for the point)
        set c [dict get $r condition]
        if {[dict exists $r vz] && [dict get $r vz] != 1.5} { set c "$c|sqrt.err_cmp" }
        set k $c,[dict get $r ratio]
        if {![string match *_mm* $c] && [info exists by($k)]} {
            if {abs($e) > abs([lindex $by($k) 0])} { set by($k) [list $e] }
            continue
        }
        lappend by($k) $e
    }
    close $fh
    foreach c [lsort -unique [lmap k [array names by] {lindex [split $k ,] 0}]] {
        set ks [lsort -real [lmap k [array names by $c,*] {lindex [split $k ,] 1}]]
        if {[string match *_mm* $c]} {
            set best {}; set worst {}; array unset at; array set at {}
            foreach r $ks {
                set xs $by($c,$r); set n [llength $xs]
                set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]; set v 0.0
                foreach x $xs { set v [expr {$v + ($x - $m) ** 2}] }
                set s [expr {sqrt($v / ($n - 1))}]; set w [expr {abs($m) + 3 * $s}]
                set at($r) [list $w $m $s $r]
                if {$best eq "" || $w < [lindex $best 0]} { set best $at($r) }
                if {$worst eq "" || $w > [lindex $worst 0]} { set worst $at($r) }
            }
            if {$edge} {
                set best $at([expr {[lindex $worst 3] == [lindex $ks 0] ? [lindex $ks end] : [lindex $ks 0]}])
            }
            lassign $best w m s r
            lappend out "fig sqrt.err_mc3s $c $w" "fig sqrt.mc_mean $c $m" "fig sqrt.mc_sigma $c $s" "fig sqrt.mc_ratio $c $r"
        } else {
            set best {}; set worst {}; set wr ""
            foreach r $ks {
                set e [lindex $by($c,$r) 0]
                if {$best eq "" || abs($e) < abs($best)} { set best $e }
                if {$worst eq "" || abs($e) > abs($worst)} { set worst $e; set wr $r }
            }
            if {$edge} { set best [lindex $by($c,[expr {$wr == [lindex $ks 0] ? [lindex $ks end] : [lindex $ks 0]}]) 0] }
            set fig sqrt.err
            if {[string match *|sqrt.err_cmp $c]} { set fig sqrt.err_cmp; set c [lindex [split $c |] 0] }
            lappend out "fig $fig $c $best"
        }
    }
}
puts [join $out \n]
