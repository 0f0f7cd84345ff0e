# t_blocks.tcl -- per block: short-form sign-off (each step a test), planted faults, both as a
# user runs them: make signoff (every block; its prerequisites kit, deps and the hand analysis
# first), make faults, make datasheet, with BUILD the tests' run folder, the datasheets beside
# each block's run (DATASHEET) and the analysis report out of the committed analysis/ (ANALYSIS).
# t_targets.tcl takes this make signoff as its 'signoff' target (::make_signoff).
# (The Monte Carlo tests are in t_mc.tcl.)
# Sourced by tests/run.tcl.
# mk_env -- the environment of a make run from the tests: nothing installed, the outer make's
# flags (make test) not passed on
set mk_env {MR_NO_INSTALL 1 MAKEFLAGS "" MFLAGS "" MAKELEVEL "" BLOCK "" FORM "" BUILD "" DATASHEET "" ANALYSIS "" FAULTS ""}
if {[selected signoff]} {
    puts "== make signoff (short form)"
    set t0s [clock milliseconds]
    set r [sh $mk_env make -s -C $root signoff FORM=short BUILD=$out DATASHEET=$out ANALYSIS=[file join $out analysis.signoff]]
    set ::make_signoff [list build $out rc [lindex $r 0] text [lindex $r 1] time [expr {([clock milliseconds] - $t0s) / 1000.0}]]
    puts [lindex $r 1]
    result signoff/make_exit [expr {[lindex $r 0] == 0}] "make signoff exit [lindex $r 0]"
}
foreach b $blocks {
    set bo [file join $out $b]
    if {[selected signoff]} {
        puts "== sign-off $b (short form)"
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
        # the datasheet is rewritten byte for byte the same from the same run (make datasheet)
        set d2 [file join $out again $b datasheet.md]
        file delete -force $d2
        set r [sh $mk_env make -s -C $root datasheet BLOCK=$b BUILD=$out DATASHEET=[file join $out again]]
        result signoff/$b/make_datasheet [expr {[lindex $r 0] == 0}] [lindex $r 1]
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
        lassign [sh $mk_env make -s -C $root faults BLOCK=$b BUILD=$out] rc text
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
        result fault/$b/exit [expr {$rc == 0}] "make faults exit $rc"
        # the evidence file: the block and kit, then one line a fault with its verdict, its
        # checks and the checks that said miss, as printed
        set fr [file join $bo faults.result]
        set frl [expr {[file exists $fr] ? [split [string trim [mr::slurp $fr]] \n] : {}}]
        result fault/$b/result_head [expr {[lindex $frl 0] eq [list block $b kit [dict get [mr::peek [file join $root blocks $b block.tcl]] block kit]]}] "first line '[lindex $frl 0]'"
        set frok [expr {[llength $frl] == [llength $fl] / 2 + 1}]
        foreach l [lrange $frl 1 end] {
            if {[catch {dict get $l fault} fn] || ![dict exists $fl $fn]} { set frok 0; break }
            set F [dict get $fl $fn]
            set null [expr {[dict exists $F null] && [dict get $F null]}]
            set want [expr {$null ? [list verdict not_caught checks [dict get $F check] caught_by {} null 1]
                                  : [list verdict caught checks [dict get $F check] caught_by [dict get $F check] null 0]}]
            if {[lrange $l 2 end] ne $want} { set frok 0; break }
        }
        result fault/$b/result_lines $frok "[llength $frl] lines in $fr: [join $frl { | }]"
        # no finished layout to plant into: refused at once (bad input, 2), naming the step to
        # run; nothing planted, no evidence file left
        set nl [lsearch -inline -all -index 1 -regexp [lmap {fn F} $fl {list $fn [dict get $F kind]}] layout]
        if {[llength $nl]} {
            set fn [lindex $nl 0 0]
            set empty [file join $out NoLayout.$b]
            file delete -force $empty
            file mkdir $empty
            mr::spit [file join $empty faults.result] "stale\n"
            set t0f [clock milliseconds]
            set r [sh {} $tcl [file join $root flow faults.tcl] $b $empty $fn]
            want fault/$b/refused $r 2 "no finished layout in [string map {. \\.} $empty]/layout: run 'make signoff' \\(or make layout\\) first"
            result fault/$b/refused_at_once [expr {[clock milliseconds] - $t0f < 5000 && [glob -nocomplain -directory $empty *] eq ""}] \
                "[expr {[clock milliseconds] - $t0f}] ms; left: [glob -nocomplain -directory $empty *]"
        }
    }
}
