# t_blocks.tcl -- per block: short-form sign-off (each step a test), planted faults.
# (The Monte Carlo tests are in t_mc.tcl.)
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
        # the datasheet is rewritten byte for byte the same from the same run
        set d2 [file join $bo datasheet.again.md]
        sh {} $tcl [file join $root flow datasheet.tcl] $b $bo $d2
        set same 0
        if {[file exists $d2] && [file exists [file join $bo datasheet.md]]} {
            set h [open $d2]; set x [read $h]; close $h
            set h [open [file join $bo datasheet.md]]; set y [read $h]; close $h
            set same [expr {$x eq $y && [string length $x] > 0}]
        }
        result signoff/$b/datasheet_reproducible $same
    }
    if {[selected faults]} {
        # every planted fault must be caught by the verdict of its named check, every null
        # fault must come back NOT CAUGHT; NOT JUDGED (a crash, no data) fails
        puts "== planted faults $b"
        set fl [dict get [mr::peek [file join $root blocks $b block.tcl]] faults]
        lassign [sh {} $tcl [file join $root flow faults.tcl] $b $bo] rc text
        puts $text
        foreach {fn F} [lsort -stride 2 $fl] {
            set null [expr {[dict exists $F null] && [dict get $F null]}]
            set l [lsearch -inline -regexp [split $text \n] "^fault $fn\\s"]
            if {$l eq ""} { result fault/$b/$fn 0 "no verdict line"; continue }
            if {$null} {
                result fault/$b/$fn [regexp {NOT CAUGHT, as a null fault must be} $l] $l
            } else {
                result fault/$b/$fn [regexp "^fault $fn\\s+caught by" $l] $l
            }
        }
        result fault/$b/exit [expr {$rc == 0}] "faults.tcl exit $rc"
        # a check that cannot run (here: no finished layout to plant into) is NOT JUDGED,
        # never a catch
        set nl [lsearch -inline -all -index 1 -regexp [lmap {fn F} $fl {list $fn [dict get $F kind]}] layout]
        if {[llength $nl]} {
            set fn [lindex $nl 0 0]
            set empty [file join $out NoLayout.$b]
            file delete -force $empty
            file mkdir $empty
            lassign [sh {} $tcl [file join $root flow faults.tcl] $b $empty $fn] rc text
            result fault/$b/not_judged [expr {$rc == 1 && [regexp "fault $fn\\s+NOT JUDGED" $text]}] "(exit $rc) $text"
        }
    }
}
