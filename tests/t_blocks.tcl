# t_blocks.tcl -- per block: short-form sign-off (each step a test), planted faults, MC.
# Sourced by tests/run.tcl.
foreach b $blocks {
    set bo [file join $out $b]
    if {[selected signoff]} {
        puts "== sign-off $b (short form)"
        lassign [sh {} $tcl [file join $root flow signoff.tcl] $b -form short -out $bo \
            -datasheet [file join $bo datasheet.md]] rc text
        puts $text
        set f [file join $bo signoff.result]
        if {![file exists $f]} { result signoff/$b 0 "no signoff.result" } else {
            set h [open $f]
            foreach l [split [read $h] \n] {
                if {[lindex $l 0] eq "step"} {
                    set s [lindex $l 1]
                    result signoff/$b/[dict get $s step] [expr {[dict get $s status] eq "pass"}] [dict get $s last]
                }
            }
            close $h
        }
        result signoff/$b/datasheet [file exists [file join $bo datasheet.md]]
        if {[file exists [file join $bo spec.txt]]} {
            set h [open [file join $bo spec.txt]]; puts "== spec check ($b)\n[read $h]"; close $h
        }
    }
    if {[selected faults]} {
        puts "== planted faults $b"
        lassign [sh {} $tcl [file join $root flow faults.tcl] $b $bo] rc text
        puts $text
        foreach l [split $text \n] {
            if {[regexp {^fault (\S+)\s+caught by (\S+)} $l -> fn chk]} { result fault/$b/$fn 1 }
            if {[regexp {^fault (\S+)\s+NOT CAUGHT} $l -> fn]} { result fault/$b/$fn 0 $l }
        }
        if {$rc != 0 && ![regexp {NOT CAUGHT} $text]} { result fault/$b 0 "faults.tcl exit $rc" }
    }
    if {[selected mc]} {
        # the same seeds twice must give the same figures
        puts "== Monte Carlo repeatability $b"
        set m1 [file join $bo mcrep1]; set m2 [file join $bo mcrep2]
        sh {} $tcl [file join $root flow bench.tcl] $b mc $m1
        sh {} $tcl [file join $root flow bench.tcl] $b mc $m2
        set same 0
        if {[file exists $m1/mc-pre.meas] && [file exists $m2/mc-pre.meas]} {
            set a [exec grep ^fig $m1/mc-pre.meas]; set c [exec grep ^fig $m2/mc-pre.meas]
            set same [expr {$a eq $c}]
        }
        result mc/$b/repeatable $same
    }
}

