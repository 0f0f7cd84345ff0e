# t_study.tcl -- the square-root cell's sizing trade-off (blocks/sqrt_cell/study/tradeoff.tcl),
# whose figures the table's sqrt.err_mc revision and NOTES.md quote: re-run, it must give the
# committed tradeoff.txt byte for byte (fixed seeds, distinct samples counted); a copy with one
# figure moved must be told apart (exit 1), a missing reference is bad input (2), before anything runs.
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
    want study/tradeoff_noref [sh {} $tcl [file join $st tradeoff.tcl] -out [file join $d run3] -check [file join $d none.txt]] 2 {no such file}
}
