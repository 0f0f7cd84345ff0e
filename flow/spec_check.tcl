#!/usr/bin/env tclsh
# spec_check.tcl -- hold measured figures against the project's one specification table.
#
#   tclsh flow/spec_check.tcl SPEC.tsv ?-block B? ?-rows ID,ID? ?MEAS ...?
#
# Prints one line per (row, stage): typical figure, worst figure and its corner, the
# limit, the margin and the verdict; then the unmet list (binding rows not met or not
# measured) and one verdict line. Exit codes:
#   0 pass      every binding row in scope is measured and met
#   1 miss      a measured binding row misses its limit (the gate's verdict)
#   2 bad input a malformed table or .meas file (the error names file and line): an unknown
#               block or figure, a typical condition that matches nothing, a NaN, a negative
#               Monte Carlo figure
#   4 not judged nothing measured, or a binding row in scope is not measured
# Scope: with -rows, those rows (each must be measured at one stage at least); with -block,
# that block's binding rows; else the binding rows of every block that exists. A block
# exists when blocks/NAME/block.tcl does; rows of blocks declared '@planned' (not built yet)
# stand in the unmet list and are the only rows it may hold. typ and pvt rows of an
# existing block must be measured before and after extraction (stages pre, pex, rcx);
# mc rows ('mc>=N') pre-layout, from at least N distinct samples (figure FIG.n).
# From '@release 1' on, an unmet list that is not empty is a miss as well.
# Sourced (not run) it only defines the spec:: procs, for the datasheet writer.

source [file join [file dirname [info script]] common.tcl]
namespace eval spec {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable stages {pre pex rcx}
}

proc spec::bad {file line msg} {
    puts stderr "error: $file:$line: $msg"
    exit 2
}

proc spec::num {s} { return [expr {$s eq "-" || [spec::finite $s]}] }
# a finite decimal number (no NaN, no Inf, no hex)
proc spec::finite {s} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $s]
}

# spec::blocks -- the blocks that exist: name -> list of the figures block.tcl declares
# (block(figures)); read in a child interpreter, nothing of the block runs here
proc spec::blocks {} {
    variable root
    set out [dict create]
    foreach cfg [lsort [glob -nocomplain [file join $root blocks * block.tcl]]] {
        if {[catch {mr::peek $cfg} d]} { puts stderr "error: $cfg: $d"; exit 2 }
        set figs [expr {[dict exists $d block figures] ? [dict get $d block figures] : {}}]
        dict set out [file tail [file dirname $cfg]] $figs
    }
    return $out
}

# spec::parse FILE -> dict: release N planned {names} rows {id {field value ...} ...} order {ids}
proc spec::parse {file} {
    if {![file readable $file]} { puts stderr "error: $file: cannot read the spec table"; exit 2 }
    set fields {id block class figure where min max unit brief note}
    set exist [spec::blocks]
    set f [open $file]
    set n 0
    set release ""
    set planned {}
    set rows [dict create]
    set order {}
    while {[gets $f l] >= 0} {
        incr n
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        if {[string index $t 0] eq "@"} {
            if {[regexp {^@release\s+(\d+)$} $t -> release]} continue
            if {[regexp {^@planned\s+(\S.*)$} $t -> names]} {
                foreach b $names {
                    if {[dict exists $exist $b]} {
                        spec::bad $file $n "block '$b' is declared @planned but exists (blocks/$b): remove it from @planned"
                    }
                    lappend planned $b
                }
                continue
            }
            spec::bad $file $n "unknown directive '$t' (only '@release N' and '@planned BLOCK ...')"
        }
        set parts [split $l |]
        if {[llength $parts] != 10} {
            spec::bad $file $n "[llength $parts] fields, expected 10 ([join $fields { | }])"
        }
        set r [dict create line $n]
        foreach k $fields p $parts { dict set r $k [string trim $p] }
        set id [dict get $r id]
        if {![regexp {^[A-Za-z][\w.]*$} $id]} { spec::bad $file $n "bad row id '$id'" }
        if {[dict exists $rows $id]} {
            spec::bad $file $n "row '$id' defined twice (first at line [dict get $rows $id line])"
        }
        if {[dict get $r class] ni {binding stretch}} {
            spec::bad $file $n "class '[dict get $r class]' must be binding or stretch"
        }
        set where [dict get $r where]
        if {[regexp {^mc>=(\d+)$} $where -> nmin]} {
            if {$nmin < 2} { spec::bad $file $n "a Monte Carlo row needs 2 samples at least ('$where')" }
            dict set r where mc
            dict set r nmin $nmin
        } elseif {$where eq "mc"} {
            spec::bad $file $n "a Monte Carlo row must state its sample count: 'mc>=N', not 'mc'"
        } elseif {$where ni {typ pvt}} {
            spec::bad $file $n "where '$where' must be typ, pvt or mc>=N"
        }
        foreach k {block figure unit brief} {
            if {[dict get $r $k] eq ""} { spec::bad $file $n "empty field '$k'" }
        }
        set lo [dict get $r min]; set hi [dict get $r max]
        foreach k {min max} {
            if {![spec::num [dict get $r $k]]} {
                spec::bad $file $n "$k '[dict get $r $k]' is neither a number nor '-'"
            }
        }
        if {$lo eq "-" && $hi eq "-"} { spec::bad $file $n "row '$id' has no limit" }
        if {$lo ne "-" && $hi ne "-" && $lo > $hi} { spec::bad $file $n "min $lo is above max $hi" }
        if {[string match -nocase "*revised*" [dict get $r note]] && [dict get $r brief] eq ""} {
            spec::bad $file $n "a revised row must keep the brief's figure"
        }
        dict set rows $id $r
        lappend order $id
    }
    close $f
    if {$release eq ""} { spec::bad $file 1 "no '@release N' line" }
    # every row's block exists or is planned; an existing block declares its figures
    dict for {id r} $rows {
        set b [dict get $r block]
        set n [dict get $r line]
        if {[dict exists $exist $b]} {
            set figs [dict get $exist $b]
            if {![llength $figs]} { spec::bad $file $n "block '$b' declares no figures (set block(figures) in blocks/$b/block.tcl)" }
            if {[dict get $r figure] ni $figs} {
                spec::bad $file $n "unknown figure '[dict get $r figure]' of block '$b' (it measures: [join $figs {, }])"
            }
        } elseif {$b ni $planned} {
            spec::bad $file $n "unknown block '$b' (blocks: [join [dict keys $exist] {, }]; planned: [join $planned {, }])"
        }
    }
    return [dict create release $release rows $rows order $order planned $planned exist [dict keys $exist]]
}

# spec::read_meas FILE -> dict: block stage kind typical figs {{fig cond value line} ...}
proc spec::read_meas {file} {
    if {![file readable $file]} { puts stderr "error: $file: cannot read"; exit 2 }
    set m [dict create file $file figs {}]
    set f [open $file]
    set n 0
    while {[gets $f l] >= 0} {
        incr n
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        if {[catch {lindex $l 0} key]} { spec::bad $file $n "unreadable line" }
        switch -- $key {
            block - typical { dict set m $key [lindex $l 1] }
            kind {
                if {[lindex $l 1] ni {corners mc}} { spec::bad $file $n "kind must be corners or mc" }
                dict set m kind [lindex $l 1]
            }
            stage {
                if {[lindex $l 1] ni {pre pex rcx}} { spec::bad $file $n "stage must be pre, pex or rcx" }
                dict set m stage [lindex $l 1]
            }
            fig {
                if {[llength $l] != 4} { spec::bad $file $n "expected 'fig NAME CONDITION VALUE'" }
                set v [lindex $l 3]
                if {![spec::finite $v]} {
                    spec::bad $file $n "figure [lindex $l 1] at [lindex $l 2] is not a finite number: '$v'"
                }
                dict lappend m figs [list {*}[lrange $l 1 3] $n]
            }
            default { spec::bad $file $n "unknown line '$key'" }
        }
    }
    close $f
    foreach k {block stage kind typical} {
        if {![dict exists $m $k]} { spec::bad $file 1 "missing '$k' line" }
    }
    if {![llength [dict get $m figs]]} { spec::bad $file 1 "no figure" }
    # the typical condition must be one of the conditions measured (corner runs)
    if {[dict get $m kind] eq "corners"} {
        set conds [lsort -unique [lmap fc [dict get $m figs] {lindex $fc 1}]]
        if {[dict get $m typical] ni $conds} {
            spec::bad $file [spec::line_of $file typical*] "typical condition '[dict get $m typical]' matches none measured ([join $conds {, }])"
        }
    }
    return $m
}
proc spec::line_of {file pattern} {
    set n 0
    set f [open $file]
    while {[gets $f l] >= 0} { incr n; if {[string match $pattern $l]} { close $f; return $n } }
    close $f
    return 1
}

proc spec::margin {r v} {
    set lo [dict get $r min]; set hi [dict get $r max]
    set m Inf
    if {$hi ne "-"} { set m [expr {min($m, $hi - $v)}] }
    if {$lo ne "-"} { set m [expr {min($m, $v - $lo)}] }
    return $m
}

proc spec::limit {r} {
    set lo [dict get $r min]; set hi [dict get $r max]
    set s [expr {$lo ne "-" && $hi ne "-" ? "$lo..$hi" : ($lo ne "-" ? ">= $lo" : "<= $hi")}]
    append s " [dict get $r unit]"
    if {[dict exists $r nmin]} { append s " (n >= [dict get $r nmin])" }
    return $s
}

# spec::evaluate SPEC MEASLIST -> list of results, each a dict:
#   id stage typ worst corner margin pass n ?samples?
proc spec::evaluate {spec measlist} {
    set out {}
    # report stages in flow order: pre-layout, extracted C, extracted R+C
    set measlist [lsort -command {apply {{a b} {
        set r {pre 0 pex 1 rcx 2}
        expr {[dict get $r [dict get $a stage]] - [dict get $r [dict get $b stage]]}
    }}} $measlist]
    dict for {id r} [dict get $spec rows] {
        set where [dict get $r where]
        set kind [expr {$where eq "mc" ? "mc" : "corners"}]
        foreach m $measlist {
            if {[dict get $m block] ne [dict get $r block] || [dict get $m kind] ne $kind} continue
            set typ ""; set worst ""; set corner ""; set wm Inf; set n 0
            set fig [dict get $r figure]
            foreach fc [dict get $m figs] {
                lassign $fc f cond v line
                if {$f ne $fig} continue
                if {$cond eq [dict get $m typical]} { set typ $v }
                if {$where eq "typ" && $cond ne [dict get $m typical]} continue
                if {$where eq "mc" && $v < 0} {
                    spec::bad [dict get $m file] $line "Monte Carlo figure $f is negative ($v): abs(mean) + 3 sigma cannot be"
                }
                incr n
                set mg [spec::margin $r $v]
                if {$mg < $wm} { set wm $mg; set worst $v; set corner $cond }
            }
            if {$n == 0} continue
            set res [dict create id $id stage [dict get $m stage] typ $typ worst $worst \
                corner $corner margin $wm pass [expr {$wm >= 0}] n $n why ""]
            if {$where eq "mc"} {
                dict set res typ $worst
                # the sample count of the figure at its worst condition: FIG.n, distinct samples
                set ns ""
                foreach fc [dict get $m figs] {
                    if {[lindex $fc 0] eq "$fig.n" && [lindex $fc 1] eq $corner} { set ns [lindex $fc 2] }
                }
                if {$ns eq ""} {
                    # without its sample count the figure is not judged: treated as unmeasured
                    continue
                }
                dict set res samples $ns
                if {$ns < [dict get $r nmin]} {
                    dict set res pass 0
                    dict set res why "[format %g $ns] samples < [dict get $r nmin]"
                }
            }
            lappend out $res
        }
    }
    return $out
}

proc spec::fmt {v} {
    if {$v eq ""} { return "-" }
    if {[string is double -strict $v]} { return [format %.4g $v] }
    return $v
}

# spec::scope SPEC BLOCK ROWS MEASLIST -> the binding rows that must be measured, each
# {id stages}: -rows given: those rows, any one stage; else the binding rows of BLOCK (or of
# every existing block), at pre, pex and rcx (typ, pvt) or pre (mc)
proc spec::scope {spec blk rows} {
    set out {}
    if {[llength $rows]} {
        foreach id $rows { lappend out [list $id any] }
        return $out
    }
    foreach id [dict get $spec order] {
        set r [dict get $spec rows $id]
        if {[dict get $r class] ne "binding"} continue
        set b [dict get $r block]
        if {$b ni [dict get $spec exist]} continue
        if {$blk ne "" && $b ne $blk} continue
        lappend out [list $id [expr {[dict get $r where] eq "mc" ? "pre" : "pre pex rcx"}]]
    }
    return $out
}

# spec::report SPEC RESULTS SCOPE -> {text unmet failed unjudged}
#   unmet: binding rows not met or not measured; failed: measured binding rows that miss;
#   unjudged: rows in SCOPE not measured at a stage they must be
proc spec::report {spec results scope} {
    set fmt "%-13s %-5s %-7s %10s %10s %-16s %-20s %10s %-5s %s"
    set lines {}
    lappend lines [format $fmt row stage class typical worst "worst corner" limit margin ok "brief"]
    set failed {}
    set unmet {}
    set unjudged {}
    set scoped [lmap s $scope {lindex $s 0}]
    foreach id [dict get $spec order] {
        set r [dict get $spec rows $id]
        set got {}
        foreach res $results {
            if {[dict get $res id] ne $id} continue
            lappend got [dict get $res stage]
            set ok [expr {[dict get $res pass] ? "pass" : "FAIL"}]
            if {![dict get $res pass] && [dict get $r class] eq "binding"} { lappend failed $id }
            set margin [spec::fmt [dict get $res margin]]
            if {[dict get $res why] ne ""} { set margin [dict get $res why] }
            lappend lines [format $fmt $id [dict get $res stage] [dict get $r class] [spec::fmt [dict get $res typ]] \
                [spec::fmt [dict get $res worst]] [dict get $res corner] \
                "[spec::limit $r]" $margin $ok [dict get $r brief]]
        }
        if {![llength $got]} {
            lappend lines [format $fmt $id - [dict get $r class] - - - "[spec::limit $r]" - "n/m" [dict get $r brief]]
        }
        set k [lsearch -exact $scoped $id]
        if {$k >= 0} {
            set need [lindex $scope $k 1]
            if {$need eq "any"} {
                set missing [expr {[llength $got] ? {} : [list "any stage"]}]
            } else {
                set missing [lmap s $need {expr {$s in $got ? [continue] : $s}}]
            }
            if {[llength $missing]} { lappend unjudged "$id (not measured: [join $missing {, }])" }
        }
        if {[dict get $r class] ne "binding"} continue
        if {$id in $failed} { lappend unmet "$id: not met" } elseif {![llength $got]} {
            lappend unmet "$id: not measured yet ([dict get $r note])"
        }
    }
    return [list [join $lines \n] $unmet [lsort -unique $failed] $unjudged]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh flow/spec_check.tcl SPEC.tsv ?-block BLOCK? ?-rows ID,ID? ?MEAS ...?"
    if {[llength $argv] < 1} { puts stderr $usage; exit 2 }
    set spec [spec::parse [lindex $argv 0]]
    set blk ""; set rows {}; set files {}
    set args [lrange $argv 1 end]
    while {[llength $args]} {
        set a [lindex $args 0]
        switch -- $a {
            -block { set blk [lindex $args 1]; set args [lrange $args 2 end]
                     if {$blk ni [dict get $spec exist]} { puts stderr "error: -block '$blk': no such block"; exit 2 } }
            -rows  { set rows [split [lindex $args 1] ,]; set args [lrange $args 2 end]
                     foreach id $rows { if {![dict exists $spec rows $id]} { puts stderr "error: -rows: no row '$id' in [lindex $argv 0]"; exit 2 } } }
            default { lappend files $a; set args [lrange $args 1 end] }
        }
    }
    set ml {}
    foreach f $files {
        set m [spec::read_meas $f]
        if {[dict get $m block] ni [dict get $spec exist]} {
            spec::bad $f [spec::line_of $f block*] "unknown block '[dict get $m block]' (blocks: [join [dict get $spec exist] {, }])"
        }
        lappend ml $m
    }
    set scope [spec::scope $spec $blk $rows]
    lassign [spec::report $spec [spec::evaluate $spec $ml] $scope] text unmet failed unjudged
    if {[llength $rows]} { set failed [lmap id $failed {expr {$id in $rows ? $id : [continue]}}] }
    puts $text
    puts ""
    puts "unmet list ([llength $unmet] binding rows, release [dict get $spec release]):"
    foreach u $unmet { puts "  $u" }
    # the unmet list may hold only rows of blocks that do not exist yet
    set own {}
    foreach u $unmet {
        set id [lindex [split $u :] 0]
        if {[dict get $spec rows $id block] in [dict get $spec exist]} { lappend own $id }
    }
    if {[llength $failed]} {
        puts "spec check: FAIL (measured binding rows missed: [join $failed {, }])"
        exit 1
    }
    if {![llength $ml]} {
        puts "spec check: NOT JUDGED (nothing measured: no .meas file given)"
        exit 4
    }
    if {[llength $unjudged]} {
        puts "spec check: NOT JUDGED (binding rows not measured: [join $unjudged {; }])"
        exit 4
    }
    if {![llength $rows] && $blk eq "" && [llength $own]} {
        puts "spec check: NOT JUDGED (rows of existing blocks in the unmet list: [join $own {, }])"
        exit 4
    }
    if {![llength $rows] && [dict get $spec release] >= 1 && [llength $unmet]} {
        puts "spec check: FAIL (release [dict get $spec release] allows no unmet row)"
        exit 1
    }
    puts "spec check: pass ([expr {[llength $rows] ? "rows [join $rows {, }]" : ($blk ne "" ? "every binding row of $blk" : "every binding row of every block")}] measured and met)"
}
