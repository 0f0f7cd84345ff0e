# t_mc.tcl -- per block with a run 'mc': the mismatch Monte Carlo (short form) really samples.
# Sourced by tests/run.tcl. Run folders hold capitals and a dot (ngspice lower-cases the value
# of 'set'; the bench must write its data by the literal path).
#   mc/B/run1, run2     flow/bench.tcl B mc DIR twice with the same (fixed) seeds
#   mc/B/distinct       N samples give N distinct values at every grid point (a sample is one
#                       (data file, run) pair; a grid point the k-th row of a sample; a value the
#                       printed row without its run column). Pools every chunk, so two chunks
#                       that repeat each other's samples fail here
#   mc/B/chunks_disjoint  no whole sample of one chunk (process) appears in another
#   mc/B/repeatable     the same seeds give byte-identical data files and the same figures
#   mc/B/count          every figure NAME.n of the .meas (the distinct samples a Monte Carlo
#                       figure rests on) equals N
#   mc/B/data_*         the bench fails closed on a bad data file (a copy of the bench with
#                       its echo line altered): an extra column, a non-number, extra rows:
#                       not judged (4), never a miss

# mc_config FILE -- what the tests need from a block file, read in a child interpreter
proc mc_config {file} {
    if {[catch {mr::peek $file} d] || ![dict exists $d runs mc]} { return {} }
    set R [dict get $d runs mc]
    set bn [dict get $R bench]
    set B [dict get $d bench]
    set v [dict get $B $bn,fixed]
    if {[dict exists $B $bn,short]} { set v [dict merge $v [dict get $B $bn,short]] }
    if {[dict exists $R short]} { set v [dict merge $v [dict get $R short]] }
    set cols [expr {[dict exists $B $bn,columns] ? [dict get $B $bn,columns] : {}}]
    return [dict create bench $bn template [dict get $B $bn,template] \
        chunks [expr {[dict exists $v chunks] ? [dict get $v chunks] : {0}}] \
        mc_runs [dict get $v mc_runs] columns $cols]
}

# mc_samples SIMDIR COLUMNS -- dict {file run} -> list of printed rows without the run column
proc mc_samples {simdir cols} {
    set ri [lsearch -exact $cols run]
    set out [dict create]
    # (each process writes into its own folder SIMDIR/pN)
    foreach d [lsort -dictionary [glob -nocomplain -directory $simdir *.data */*.data]] {
        set f [open $d]
        foreach l [split [string trim [read $f]] \n] {
            if {[llength $l] != [llength $cols]} continue
            dict lappend out [list [file tail $d] [lindex $l $ri]] [lreplace $l $ri $ri]
        }
        close $f
    }
    return $out
}

if {[selected mc]} {
    foreach b $blocks {
        set cfg [mc_config [file join $root blocks $b block.tcl]]
        if {$cfg eq ""} continue
        puts "== Monte Carlo $b (short form)"
        set bo [file join $out $b]
        set cols [dict get $cfg columns]
        set nexp [expr {[llength [dict get $cfg chunks]] * [dict get $cfg mc_runs]}]
        set dirs [list [file join $bo MC.Rep1] [file join $bo MC.Rep2]]
        set ok 1
        foreach d $dirs k {1 2} {
            file delete -force $d
            set mct0 [clock milliseconds]
            lassign [sh {} $tcl [file join $root flow bench.tcl] $b mc $d] rc text
            set good [expr {$rc == 0 && [file exists $d/mc-pre.meas]}]
            result mc/$b/run$k $good "(exit $rc) [string range [string trim $text] 0 300]"
            puts "   run $k: [expr {([clock milliseconds] - $mct0) / 1000.0}] s"
            if {!$good} { set ok 0 }
        }
        if {!$ok} continue
        # distinct samples at every grid point, all chunks pooled
        set S [mc_samples [file join [lindex $dirs 0] mc-pre] $cols]
        set ns [dict size $S]
        set npts [llength [lindex [dict values $S] 0]]
        set worst $ns; set wk -1; set shape 1
        dict for {k rows} $S { if {[llength $rows] != $npts} { set shape 0 } }
        for {set p 0} {$p < $npts} {incr p} {
            set vals {}
            dict for {k rows} $S { lappend vals [lindex $rows $p] }
            set nd [llength [lsort -unique $vals]]
            if {$nd < $worst} { set worst $nd; set wk $p }
        }
        result mc/$b/distinct [expr {$shape && $ns == $nexp && $npts > 0 && $worst == $nexp}] \
            "$ns samples (expected $nexp), $npts grid points, fewest distinct $worst (grid point $wk)"
        puts "   $ns samples x $npts grid points; fewest distinct values at a grid point: $worst"
        # no whole sample shared between chunks (data files)
        set seen [dict create]; set shared 0
        dict for {k rows} $S {
            if {[dict exists $seen $rows] && [lindex [dict get $seen $rows] 0] ne [lindex $k 0]} { incr shared }
            dict set seen $rows $k
        }
        result mc/$b/chunks_disjoint [expr {$shared == 0 && [dict size $seen] == $ns}] \
            "$shared samples repeated across chunks, [expr {$ns - [dict size $seen]}] repeated in all"
        # the same seeds: byte-identical data, the same figures
        set same 1; set why ""
        set f1 [lsort [glob -nocomplain -tails -directory [lindex $dirs 0]/mc-pre *.data */*.data]]
        set f2 [lsort [glob -nocomplain -tails -directory [lindex $dirs 1]/mc-pre *.data */*.data]]
        if {$f1 ne $f2 || ![llength $f1]} { set same 0; set why "data files differ: {$f1} vs {$f2}" }
        foreach f $f1 {
            if {!$same} break
            set h [open [lindex $dirs 0]/mc-pre/$f]; fconfigure $h -translation binary; set a [read $h]; close $h
            set h [open [lindex $dirs 1]/mc-pre/$f]; fconfigure $h -translation binary; set c [read $h]; close $h
            if {$a ne $c} { set same 0; set why "$f differs" }
        }
        set figs {}
        foreach d $dirs {
            set h [open $d/mc-pre.meas]; set t {}
            foreach l [split [read $h] \n] { if {[lindex $l 0] eq "fig"} { lappend t $l } }
            close $h
            lappend figs $t
        }
        if {$same && [lindex $figs 0] ne [lindex $figs 1]} { set same 0; set why "figures differ" }
        result mc/$b/repeatable $same $why
        # NAME.n figures: the distinct samples equal the sample count
        set nfig 0; set bad {}
        foreach l [lindex $figs 0] {
            lassign [lrange $l 1 3] fig cond v
            if {[string match *.n $fig]} {
                incr nfig
                if {$v != $nexp} { lappend bad "$fig=$v" }
            }
        }
        result mc/$b/count [expr {$nfig > 0 && ![llength $bad]}] \
            "[expr {$nfig ? "[join $bad {, }] (expected $nexp)" : "no NAME.n figure in mc-pre.meas"}]"
        foreach l [lindex $figs 0] { puts "   [lrange $l 1 end]" }

        # fail closed on a bad data file: a copy of the bench with its echo line altered
        set tpl [file tail [dict get $cfg template]]
        set h [open [file join $root blocks $b xschem $tpl]]; set sch [read $h]; close $h
        if {![regexp {\n([ \t]*echo \\\\"[^\n]*\\\\" >> CACE\\\{simpath\\\}[^\n]*)} $sch -> eline]} {
            result mc/$b/data_echo 0 "no 'echo \\\"...\\\" >> CACE\\{simpath\\}...' line in $tpl"
            continue
        }
        set q {\\"}
        set qi [string first $q $eline]
        set qj [string last $q $eline]
        foreach {case bad pat} [list \
            columns  [string replace $eline $qj $qj+2 " 7$q"]    {fields, expected} \
            number   [string replace $eline $qi $qi+2 "${q}x"]   {not a number} \
            rows     "$eline\n$eline"                            {rows, expected}] {
            set d [file join $bo MC.Bad_[string totitle $case]]
            file delete -force $d
            file mkdir $d/xschem
            foreach f [glob -directory [file join $root blocks $b xschem] *] { file copy $f $d/xschem }
            set h [open $d/xschem/$tpl w]; puts -nonewline $h [string map [list $eline $bad] $sch]; close $h
            want mc/$b/data_$case [sh {} $tcl [file join $root flow bench.tcl] $b mc $d/Run -xschem $d/xschem] 4 \
                "error: \[^\n\]*\\.data\[^\n\]*$pat"
        }
        # the old fault: '.option seed' re-seeds at every reset, each process repeats one sample;
        # the NAME.n figures must show it (1 distinct sample a chunk: fewer than N)
        set d [file join $bo MC.Bad_Reseed]
        file delete -force $d
        file mkdir $d/xschem
        foreach f [glob -directory [file join $root blocks $b xschem] *] { file copy $f $d/xschem }
        set planted [regsub {\n\.control\n} $sch "\n.option seed=CACE\\{seed\\}\n.control\n" bad]
        set h [open $d/xschem/$tpl w]; puts -nonewline $h $bad; close $h
        lassign [sh {} $tcl [file join $root flow bench.tcl] $b mc $d/Run -xschem $d/xschem] rc text
        set ns {}
        if {$rc == 0 && [file exists $d/Run/mc-pre.meas]} {
            set h [open $d/Run/mc-pre.meas]
            foreach l [split [read $h] \n] {
                if {[lindex $l 0] eq "fig" && [string match *.n [lindex $l 1]]} { lappend ns [lindex $l 3] }
            }
            close $h
        }
        result mc/$b/catches_reseed [expr {$planted && [llength $ns] && [tcl::mathfunc::max {*}$ns] < $nexp}] \
            "(planted $planted, exit $rc) NAME.n figures with '.option seed': {$ns}, N = $nexp"
        puts "   with '.option seed' planted: NAME.n = {$ns} of $nexp"
    }
}
