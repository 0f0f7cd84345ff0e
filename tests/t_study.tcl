# t_study.tcl -- the square-root cell's sizing trade-off (blocks/sqrt_cell/study/tradeoff.tcl),
# whose figures the table's sqrt.err_mc revision and NOTES.md quote: re-run, it must give the
# committed tradeoff.txt byte for byte (fixed seeds, distinct samples counted); a copy with one
# figure moved must be told apart (exit 1), a missing reference is bad input (2), before anything runs.
# The study's own gate, the transient check of the .ac bandwidth figures (phase at 200 kHz within
# 0.5 deg, the gain ratio at f3dB within 0.01 of 0.7071), planted just past and just inside on
# each side on the same simulations (-reuse 1): past fails (1, DISAGREE), inside agrees (0);
# -reuse on a folder without the simulations is not judged (4).
if {[selected study/tradeoff]} {
    set st [file join $root blocks sqrt_cell study]
    set d [fresh [file join $out Study.Tradeoff]]
    set r [sh {} $tcl [file join $st tradeoff.tcl] -out [file join $d run] -check [file join $st tradeoff.txt]]
    want study/tradeoff $r 0 {tradeoff: agrees with}
    # the run's own table against a copy with the drawn cell's mc3s moved by 0.01
    set t [mr::slurp [file join $d run tradeoff.txt]]
    if {[regexp {\ndrawn +(\S+)} $t -> w]} {
        mr::spit [file join $d moved.txt] [regsub "\ndrawn +$w" $t "\ndrawn [format %10.2f [expr {$w + 0.01}]]"]
        want study/tradeoff_moved [sh {} $tcl [file join $st tradeoff.tcl] -from [file join $d moved.txt] -check [file join $st tradeoff.txt]] 1 {differs from}
        want study/tradeoff_same [sh {} $tcl [file join $st tradeoff.tcl] -from [file join $d run tradeoff.txt] -check [file join $st tradeoff.txt]] 0 {agrees with}
    } else { result study/tradeoff_moved 0 "no 'drawn' row in [file join $d run tradeoff.txt]" }
    # (measured: the phases agree to 0.01 deg, the gain ratios lie 0.0000 .. +0.0010 from 0.7071)
    foreach {case plant code pat} {
        phase_past_hi  0.6,0       1 {DISAGREES}  phase_in_hi  0.4,0      0 {\magree\M}
        phase_past_lo  -0.6,0      1 {DISAGREES}  phase_in_lo  -0.4,0     0 {\magree\M}
        ratio_past_hi  0,0.0095    1 {DISAGREES}  ratio_in_hi  0,0.008    0 {\magree\M}
        ratio_past_lo  0,-0.0105   1 {DISAGREES}  ratio_in_lo  0,-0.0085  0 {\magree\M}
    } {
        set r [sh {} $tcl [file join $st tradeoff.tcl] -out [file join $d run] -reuse 1 -plant $plant]
        if {$code == 0} {
            result study/tran_$case [expr {[lindex $r 0] == 0 && ![regexp {DISAGREE} [lindex $r 1]]}] "(exit [lindex $r 0]) [string range [lindex $r 1] end-600 end]"
        } else {
            want study/tran_$case $r $code $pat
        }
    }
    want study/tran_reuse_nothing [sh {} $tcl [file join $st tradeoff.tcl] -out [file join $d empty] -reuse 1] 4 {not judged}
    want study/tradeoff_noref [sh {} $tcl [file join $st tradeoff.tcl] -out [file join $d run3] -check [file join $d none.txt]] 2 {no such file}
}
