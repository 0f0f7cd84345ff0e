# minima.tcl -- regenerate minima.meas (or edges.meas) from the rows files of the same main run
# as the fixture:
#   tclsh tests/cases/xcheck/minima.tcl ?-edge? RUNDIR/pvt-pre.rows RUNDIR/cmp-pre.rows RUNDIR/mc-pre.rows
# (flow/bench.tcl writes RUN-pre.rows: a 'columns condition ...' line, then one row a point).
# Prints, for each rows file, a line 'file RUN-pre.meas' and then the planted figures of that
# .meas, 'fig FIGURE CONDITION VALUE'. A grid point is the pair (Ix1, Ix2).
#   default: the OTHER EXTREME over the main's grid, what a figure would be had the extreme been
#     taken the wrong way round: sqrt.err / sqrt.err_cmp the error of smallest |value| (sign
#     kept; at sqrt.err_cmp the larger |error| of the two compliance ends stands for a point);
#     sqrt.idd, sqrt.vix1_hi, sqrt.vix2_hi (maxima) the minimum over the grid (every V(iz) of
#     the file); sqrt.vix1_lo, sqrt.vix2_lo (minima) the maximum; Monte Carlo: the point of
#     smallest |mean| + 3 sigma, with the mean, sigma and Ix1/Ix2 there
#   -edge: the value at the OTHER END of the Ix1 range than the figure's point, at the same Ix2
#     (and V(iz)): the wrong edge of the range
set edge 0
if {[lindex $argv 0] eq "-edge"} { set edge 1; set argv [lrange $argv 1 end] }
set out {}
# the other end of the Ix1 grid
proc other {x ends} { if {$x == [lindex $ends 0]} { return [lindex $ends 1] }; return [lindex $ends 0] }
foreach f $argv {
    set fh [open $f]; set cols {}
    array unset E; array unset Q; array unset M
    set ix1s {}
    while {[gets $fh l] >= 0} {
        if {[string index $l 0] eq "#"} continue
        if {[lindex $l 0] eq "columns"} { set cols [lrange $l 1 end]; continue }
        set r [dict create]; foreach k $cols v $l { dict set r $k $v }
        set e [expr {100.0 * (([dict get $r iz] + [dict get $r iz_lo]) / [dict get $r iz_ideal] - 1)}]
        set c [dict get $r condition]
        set ix1 [dict get $r ix1]; set ix2 [dict get $r ix2]; set vz [dict get $r vz]
        if {$ix1 ni $ix1s} { lappend ix1s $ix1 }
        if {[string match *_mm* $c]} {
            lappend M($c,$ix1,$ix2) $e
            set RAT($ix1,$ix2) [dict get $r ratio]
            continue
        }
        set fig [expr {$vz == 1.5 ? "sqrt.err" : "sqrt.err_cmp"}]
        if {![info exists E($c,$fig,$ix1,$ix2)] || abs($e) > abs($E($c,$fig,$ix1,$ix2))} { set E($c,$fig,$ix1,$ix2) $e }
        foreach q {idd vix1 vix2} { set Q($c,$q,$ix1,$ix2,$vz) [dict get $r $q] }
    }
    close $fh
    set ix1s [lsort -real $ix1s]
    set ends [list [lindex $ix1s 0] [lindex $ix1s end]]
    lappend out "file [string map {.rows .meas} [file tail $f]]"
    set conds [lsort -unique [lmap k [concat [array names E] [array names M]] {lindex [split $k ,] 0}]]
    foreach c $conds {
        if {[string match *_mm* $c]} {
            set best {}; set worst {}
            foreach k [array names M $c,*] {
                lassign [split $k ,] - ix1 ix2
                set xs $M($k); set n [llength $xs]
                set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]; set v 0.0
                foreach x $xs { set v [expr {$v + ($x - $m) ** 2}] }
                set s [expr {sqrt($v / ($n - 1))}]; set w [expr {abs($m) + 3 * $s}]
                set at($ix1,$ix2) [list $w $m $s $RAT($ix1,$ix2)]
                if {$best eq "" || $w < [lindex $best 0]} { set best $at($ix1,$ix2) }
                if {$worst eq "" || $w > [lindex $worst 0]} { set worst $at($ix1,$ix2); set wk [list $ix1 $ix2] }
            }
            if {$edge} { set best $at([other [lindex $wk 0] $ends],[lindex $wk 1]) }
            lassign $best w m s r
            lappend out "fig sqrt.err_mc3s $c $w" "fig sqrt.mc_mean $c $m" "fig sqrt.mc_sigma $c $s" "fig sqrt.mc_ratio $c $r"
            continue
        }
        foreach fig {sqrt.err sqrt.err_cmp} {
            set ks [array names E $c,$fig,*]
            if {![llength $ks]} continue
            set best ""; set worst ""
            foreach k $ks {
                set e $E($k)
                if {$best eq "" || abs($e) < abs($best)} { set best $e }
                if {$worst eq "" || abs($e) > abs($worst)} { set worst $e; set wk [lrange [split $k ,] 2 3] }
            }
            if {$edge} { set best $E($c,$fig,[other [lindex $wk 0] $ends],[lindex $wk 1]) }
            lappend out "fig $fig $c $best"
        }
        foreach {q fig mm} {idd sqrt.idd max vix1 sqrt.vix1_lo min vix1 sqrt.vix1_hi max vix2 sqrt.vix2_lo min vix2 sqrt.vix2_hi max} {
            set lo ""; set hi ""
            foreach k [array names Q $c,$q,*] {
                set x $Q($k)
                if {$lo eq "" || $x < $lo} { set lo $x; set lok [lrange [split $k ,] 2 4] }
                if {$hi eq "" || $x > $hi} { set hi $x; set hik [lrange [split $k ,] 2 4] }
            }
            # the figure's point, and the value planted: the other extreme, or the other edge
            if {$mm eq "max"} { set pk $hik; set opp $lo } else { set pk $lok; set opp $hi }
            if {$edge} {
                lassign $pk ix1 ix2 vz
                set opp $Q($c,$q,[other $ix1 $ends],$ix2,$vz)
            }
            lappend out "fig $fig $c $opp"
        }
    }
}
puts [join $out \n]
