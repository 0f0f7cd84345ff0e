# t_spec.tcl -- the spec gate held at its limits with synthetic figures. Sourced by tests/run.tcl.
#
# For every binding row of every existing block in spec/spec.tsv: a set of .meas files in
# which every row of the block is met (pre, pex, rcx; Monte Carlo), then the row under test
# moved just past its limit (must fail, exit 1) and just inside (must pass, exit 0), on the
# min side and the max side, at each stage; a typ row at the typical condition, a pvt row at
# a non-typical corner (and a typ row is not judged by a non-typical corner); an mc row by its
# figure and by its sample count. Then what the gate must refuse or not judge: nothing
# measured, an unmeasured row, a negative Monte Carlo figure, a NaN, a typical condition that
# matches nothing, a .meas of an unknown block.
if {[selected spec]} {
    puts "== spec gate at its limits"
    source [file join $root flow spec_check.tcl]
    set table [file join $root spec spec.tsv]
    set spec [spec::parse $table]
    set sdir [file join $out spec.Edge]
    file delete -force $sdir
    file mkdir $sdir
    set typc tt/27/3.3
    set altc ss/-40/2.7
    set mcc tt_mm/27/3.3

    # a value of FIG that meets every row of BLOCK naming it (the middle of the tightest window)
    proc safe_value {spec blk fig} {
        set lo -Inf; set hi Inf
        dict for {id r} [dict get $spec rows] {
            if {[dict get $r block] ne $blk || [dict get $r figure] ne $fig} continue
            if {[dict get $r min] ne "-"} { set lo [expr {max($lo, [dict get $r min])}] }
            if {[dict get $r max] ne "-"} { set hi [expr {min($hi, [dict get $r max])}] }
        }
        if {$lo == -Inf && $hi == Inf} { return 0.0 }
        if {$lo == -Inf} { return [expr {$hi >= 0 ? $hi / 2.0 : $hi * 2.0}] }
        if {$hi == Inf} { return [expr {$lo >= 0 ? $lo * 2.0 + 1 : $lo / 2.0}] }
        return [expr {($lo + $hi) / 2.0}]
    }
    # write_set DIR BLOCK OVERRIDES -- one .meas a stage (corners) and one Monte Carlo .meas;
    # OVERRIDES: a list of {stage kind fig cond value}, replacing or adding lines
    proc write_set {dir blk overrides {typical tt/27/3.3}} {
        global spec typc altc mcc
        file delete -force $dir
        file mkdir $dir
        set figs {}; set mcfigs {}
        dict for {id r} [dict get $spec rows] {
            if {[dict get $r block] ne $blk} continue
            if {[dict get $r where] eq "mc"} {
                dict set mcfigs [dict get $r figure] [safe_value $spec $blk [dict get $r figure]]
                dict set mcfigs [dict get $r figure].n [dict get $r nmin]
            } else {
                dict set figs [dict get $r figure] [safe_value $spec $blk [dict get $r figure]]
            }
        }
        set files {}
        foreach st {pre pex rcx} {
            set lines [list "block $blk" "stage $st" "kind corners" "typical $typical"]
            set vals [dict create]
            dict for {f v} $figs { dict set vals [list $f $typc] $v; dict set vals [list $f $altc] $v }
            foreach o $overrides { lassign $o ost okind of oc ov; if {$ost eq $st && $okind eq "corners"} { dict set vals [list $of $oc] $ov } }
            dict for {k v} $vals { lappend lines "fig [lindex $k 0] [lindex $k 1] $v" }
            set fn [file join $dir corners-$st.meas]
            set h [open $fn w]; puts $h [join $lines \n]; close $h
            lappend files $fn
        }
        if {[dict size $mcfigs]} {
            set lines [list "block $blk" "stage pre" "kind mc" "typical $typc"]
            set vals [dict create]
            dict for {f v} $mcfigs { dict set vals [list $f $mcc] $v }
            foreach o $overrides { lassign $o ost okind of oc ov; if {$okind eq "mc"} { dict set vals [list $of $oc] $ov } }
            dict for {k v} $vals { lappend lines "fig [lindex $k 0] [lindex $k 1] $v" }
            set fn [file join $dir mc-pre.meas]
            set h [open $fn w]; puts $h [join $lines \n]; close $h
            lappend files $fn
        }
        return $files
    }
    proc check {files args} {
        global tcl root table
        return [sh {} $tcl [file join $root flow spec_check.tcl] $table {*}$args {*}$files]
    }

    set k 0
    foreach id [dict get $spec order] {
        set r [dict get $spec rows $id]
        set blk [dict get $r block]
        if {[dict get $r class] ne "binding" || $blk ni [dict get $spec exist]} continue
        set fig [dict get $r figure]
        set where [dict get $r where]
        # the set with everything met passes
        set base [write_set [file join $sdir [incr k]] $blk {}]
        want spec/$id/all_met [check $base -block $blk] 0 {spec check: pass}
        foreach side {min max} {
            set lim [dict get $r $side]
            if {$lim eq "-"} continue
            set eps [expr {max(abs($lim), 1.0) * 1e-4}]
            set past [expr {$side eq "max" ? $lim + $eps : $lim - $eps}]
            set in   [expr {$side eq "max" ? $lim - $eps : $lim + $eps}]
            if {$where eq "mc"} {
                foreach {tag v code pat} [list past $past 1 "FAIL \\(measured binding rows missed: .*$id" \
                                               inside $in 0 {spec check: pass} at_limit $lim 0 {spec check: pass}] {
                    set f [write_set [file join $sdir [incr k]] $blk [list [list pre mc $fig $mcc $v]]]
                    want spec/$id/$side/$tag [check $f -block $blk] $code $pat
                }
                continue
            }
            set cond [expr {$where eq "typ" ? $typc : $altc}]
            foreach st {pre pex rcx} {
                foreach {tag v code pat} [list past $past 1 "FAIL \\(measured binding rows missed: .*$id" \
                                               inside $in 0 {spec check: pass}] {
                    set f [write_set [file join $sdir [incr k]] $blk [list [list $st corners $fig $cond $v]]]
                    want spec/$id/$side/$st/$tag [check $f -block $blk] $code $pat
                }
            }
            if {$where eq "typ"} {
                # just past the typ limit at a corner that is not the typical one: not this
                # row's business (a pvt row of the same figure may still judge it)
                set f [write_set [file join $sdir [incr k]] $blk [list [list pre corners $fig $altc $past]]]
                lassign [check $f -block $blk -rows $id] rc text
                result spec/$id/$side/not_at_typical [expr {$rc == 0}] "(exit $rc) [lindex [split [string trim $text] \n] end]"
            }
        }
        if {$where eq "mc"} {
            set nmin [dict get $r nmin]
            set f [write_set [file join $sdir [incr k]] $blk [list [list pre mc $fig.n $mcc [expr {$nmin - 1}]]]]
            want spec/$id/samples_past [check $f -block $blk] 1 "samples < $nmin.*\n.*FAIL"
            set f [write_set [file join $sdir [incr k]] $blk [list [list pre mc $fig.n $mcc $nmin]]]
            want spec/$id/samples_at_limit [check $f -block $blk] 0 {spec check: pass}
            set f [write_set [file join $sdir [incr k]] $blk [list [list pre mc $fig $mcc -0.001]]]
            want spec/$id/negative [check $f -block $blk] 2 "error: .*mc-pre.meas:\\d+: Monte Carlo figure .* is negative"
            # without its sample count the figure is not judged
            set f [write_set [file join $sdir [incr k]] $blk {}]
            set mf [lindex $f end]
            set h [open $mf]; set t [read $h]; close $h
            set h [open $mf w]; puts -nonewline $h [regsub -all -line "^fig [string map {. \\.} $fig]\\.n .*\n" $t ""]; close $h
            want spec/$id/no_sample_count [check $f -block $blk] 4 "NOT JUDGED.*$id"
        }
        # the row not measured after extraction (rcx missing) or not at all: not judged
        if {$where ne "mc"} {
            set f [write_set [file join $sdir [incr k]] $blk {}]
            want spec/$id/unmeasured_rcx [check [lsearch -all -inline -not $f *rcx*] -block $blk] 4 "NOT JUDGED.*$id \\(not measured: rcx\\)"
        }
    }
    # what the gate refuses or cannot judge
    want spec/nothing_measured [check {}] 4 {NOT JUDGED \(nothing measured}
    set f [write_set [file join $sdir [incr k]] sqrt_cell [list [list pre corners sqrt.err $altc NaN]]]
    want spec/nan [check $f -block sqrt_cell] 2 {error: .*corners-pre.meas:\d+: figure sqrt.err at ss/-40/2.7 is not a finite number: 'NaN'}
    set f [write_set [file join $sdir [incr k]] sqrt_cell {} tt/27/3.30]
    want spec/typical_matches_nothing [check $f -block sqrt_cell] 2 {error: .*corners-pre.meas:4: typical condition 'tt/27/3.30' matches none measured}
    set f [write_set [file join $sdir [incr k]] sqrt_cell {}]
    set h [open [lindex $f 0]]; set t [read $h]; close $h
    set h [open [lindex $f 0] w]; puts -nonewline $h [string map {"block sqrt_cell" "block sqrt_cel"} $t]; close $h
    want spec/meas_unknown_block [check $f] 2 {error: .*corners-pre.meas:1: unknown block 'sqrt_cel'}
    # make check on a tree with nothing measured fails, it does not pass
    set empty [file join $sdir Empty.Build]
    file mkdir $empty
    want spec/make_check_empty [sh {} make -s -C $root check BUILD=$empty] 2 {nothing measured}
}
