#!/usr/bin/env tclsh
# spec_check.tcl -- hold measured figures against the project's one specification table.
#
#   tclsh flow/spec_check.tcl SPEC.tsv ?-block B? ?-rows ID,ID? ?MEAS ...?
#   tclsh flow/spec_check.tcl -table-only SPEC.tsv    the table alone: exit 0 when it is sound
#   tclsh flow/spec_check.tcl -fix SPEC.tsv           append the fingerprints of the binding rows
#                                                     not yet fixed to the table's '@fixed FILE'
#
# Prints one line per (row, stage): typical figure, worst figure and its corner, the
# limit, the margin and the verdict; then the unmet list (binding rows not met or not
# measured) and one verdict line. Exit codes:
#   0 pass      every binding row in scope is measured and met
#   1 miss      a measured binding row misses its limit (the gate's verdict)
#   2 bad input a malformed table or .meas file (the error names file and line): an unknown
#               block or figure, a typical condition that matches nothing, a NaN, a negative
#               Monte Carlo figure; a limit more than a factor of 2 from the brief's figure, a
#               revision without a reason, a row changed after the table was fixed
#   4 not judged nothing measured, or a binding row in scope is not measured
# Scope: with -rows, those rows (each must be measured at one stage at least); with -block,
# that block's binding rows; else the binding rows of every block that exists. A block
# exists when blocks/NAME/block.tcl does; rows of blocks declared '@planned' (not built yet)
# stand in the unmet list and are the only rows it may hold. typ and pvt rows of an
# existing block must be measured before and after extraction (stages pre, pex, rcx);
# mc rows ('mc>=N') pre-layout, from at least N distinct samples (figure FIG.n).
# From '@release 1' on, an unmet list that is not empty is a miss as well.
# The brief's figures and the fixed mark (spec/spec.tsv's header says the rules): a row's
# 'brief' field is '-' or 'BMIN BMAX'; a limit differs from the brief's only as 'revised:
# REASON', by a factor of 2 at most; '@fixed FILE' holds the sha256 of every binding row at
# the mark, and a fixed row that changes or goes is refused.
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

# spec::parse FILE ?MODE? -> dict: release N planned {names} rows {id {field value ...} ...}
#   order {ids} exist {blocks} fixed {file F line N listed {id line ...} unfixed {ids}}
#   notes {lines for stdout}
# MODE check (default) refuses everything; fix (for -fix) lets the fingerprint file be
# missing and binding rows be unlisted, since -fix is about to write them.
proc spec::parse {file {mode check}} {
    if {![file readable $file]} { puts stderr "error: $file: cannot read the spec table"; exit 2 }
    set fields {id block class figure where min max unit brief note}
    set exist [spec::blocks]
    set f [open $file]
    # the fingerprints hash the row's bytes: read them the same on every machine
    fconfigure $f -encoding utf-8
    set n 0
    set release ""
    set relline 1
    set fixed ""
    set fixline 0
    set planned {}
    set rows [dict create]
    set order {}
    while {[gets $f l] >= 0} {
        incr n
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        if {[string index $t 0] eq "@"} {
            if {[regexp {^@release\s+(\d+)$} $t -> release]} { set relline $n; continue }
            if {[regexp {^@planned\s+(\S.*)$} $t -> names]} {
                foreach b $names {
                    if {[dict exists $exist $b]} {
                        spec::bad $file $n "block '$b' is declared @planned but exists (blocks/$b): remove it from @planned"
                    }
                    lappend planned $b
                }
                continue
            }
            if {[regexp {^@fixed\s+(\S+)$} $t -> fx]} {
                if {$fixed ne ""} { spec::bad $file $n "a second '@fixed' line (the first at line $fixline)" }
                set fixed $fx
                set fixline $n
                continue
            }
            spec::bad $file $n "unknown directive '$t' (only '@release N', '@planned BLOCK ...' and '@fixed FILE')"
        }
        set parts [split $l |]
        if {[llength $parts] != 10} {
            spec::bad $file $n "[llength $parts] fields, expected 10 ([join $fields { | }])"
        }
        set r [dict create line $n]
        foreach k $fields p $parts { dict set r $k [string trim $p] }
        # the canonical row, the text a fingerprint hashes: the fields as written, trimmed
        dict set r canon "[join [lmap k $fields {dict get $r $k}] |]\n"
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
        set r [spec::check_brief $file $r]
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
    set spec [dict create release $release rows $rows order $order planned $planned \
        exist [dict keys $exist] notes {} fixed {}]
    if {$fixed eq ""} {
        # a release is judged against the table as it was fixed, never a table still moving
        if {$release >= 1} {
            spec::bad $file $relline "release $release: a release needs a fixed table (add '@fixed FILE' and write it with 'tclsh flow/spec_check.tcl -fix $file')"
        }
        if {$mode eq "fix"} { spec::bad $file 1 "no '@fixed FILE' line: -fix has nowhere to write the fingerprints" }
        return $spec
    }
    return [spec::check_fixed $file $spec [file join [file dirname $file] $fixed] $fixline $mode]
}

# spec::brief_of BRIEF -> {BMIN BMAX}, or {} for '-' (the row is not one of the brief's
# figures), or the error text
proc spec::brief_of {b} {
    set toks [regexp -all -inline {\S+} $b]
    if {$toks eq "-"} { return {} }
    if {[llength $toks] != 2 || ![spec::num [lindex $toks 0]] || ![spec::num [lindex $toks 1]]} {
        return -code error "brief '$b' must be '-' (the row is none of the brief's figures) or 'BMIN BMAX', the brief's own limits in the row's unit ('-' = none), e.g. '10 -' or '- -35'"
    }
    lassign $toks bl bh
    if {$bl eq "-" && $bh eq "-"} { return -code error "brief '$b' gives no figure (a lone '-' marks a row that is none of the brief's figures)" }
    if {$bl ne "-" && $bh ne "-" && $bl >= $bh} { return -code error "brief window '$b' is empty: BMIN must be below BMAX" }
    return $toks
}

# spec::same A B -- numerically equal, relative 1e-9 (the table writes 150e-6 or 0.00015)
proc spec::same {a b} { return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}] }

# spec::check_brief FILE ROW -> ROW with bmin bmax (brief's limits, '-' = none; both ""
# when the row is none of the brief's figures) and mark (confirmed, revised or "").
# The project's rule: "A limit changes once, for a written engineering reason, by a factor
# of 2 at most, with the brief's figure beside it." A factor of 2 of the LINEAR quantity.
proc spec::check_brief {file r} {
    set n [dict get $r line]
    set id [dict get $r id]
    if {[catch {spec::brief_of [dict get $r brief]} b]} { spec::bad $file $n "row '$id': $b" }
    set note [dict get $r note]
    # the marks: 'confirmed: REASON' or 'revised: REASON', REASON up to the next ';'
    set marks [regexp -all -nocase {\m(confirmed|revised)\s*:} $note]
    set mark ""; set reason ""
    if {$marks} {
        regexp -nocase {\m(confirmed|revised)\s*:([^;]*)} $note -> mark reason
        set mark [string tolower $mark]
        set reason [string trim $reason]
    }
    dict set r mark $mark
    dict set r bmin ""; dict set r bmax ""
    if {![llength $b]} {
        if {$note eq ""} {
            spec::bad $file $n "row '$id' is none of the brief's figures (brief '-'): its note must say where the limit comes from"
        }
        if {$mark eq "revised"} {
            spec::bad $file $n "row '$id' says 'revised:' but has no brief figure (brief '-'): nothing to revise against"
        }
        return $r
    }
    lassign $b bl bh
    dict set r bmin $bl; dict set r bmax $bh
    set lo [dict get $r min]; set hi [dict get $r max]
    set unit [dict get $r unit]
    set lim [spec::span $lo $hi $unit]
    set brf [spec::span $bl $bh $unit]
    # the same sides: a revision moves a limit, it does not drop one or invent one
    if {($lo eq "-") != ($bl eq "-") || ($hi eq "-") != ($bh eq "-")} {
        spec::bad $file $n "row '$id': the limit $lim has not the sides of the brief's $brf (min given iff the brief has one, max iff the brief has one)"
    }
    if {$marks != 1} {
        spec::bad $file $n "row '$id' has a brief figure ($brf): its note must hold exactly one 'confirmed: REASON' or 'revised: REASON' ($marks found)"
    }
    if {[string length $reason] < 15} {
        spec::bad $file $n "row '$id': '$mark:' needs a written reason of 15 characters at least, up to the next ';' (got '$reason')"
    }
    # the factor of 2, side by side
    set f2db [expr {20.0 * log10(2.0)}]
    if {$unit eq "dB"} {
        # a dB figure is the log of an amplitude ratio: a factor of 2 is 6.0206 dB either way
        foreach side {min max} l [list $lo $hi] bv [list $bl $bh] {
            if {$l eq "-"} continue
            set d [expr {abs($l - $bv)}]
            if {$d > $f2db + 1e-9} {
                spec::bad $file $n "row '$id': $side $l dB is [format %.4g $d] dB from the brief's $brf, a factor of [format %.6g [expr {10 ** ($d / 20.0)}]] in amplitude (a limit moves by a factor of 2 at most, [format %.4f $f2db] dB)"
            }
        }
    } elseif {$bl ne "-" && $bh ne "-"} {
        # a window keeps its centre; its half-width moves by a factor of 2 at most
        set bc [expr {($bl + $bh) / 2.0}]; set bw [expr {($bh - $bl) / 2.0}]
        set c [expr {($lo + $hi) / 2.0}]; set w [expr {($hi - $lo) / 2.0}]
        # relative to the window's size too: a window about 0 has a centre of 0
        if {abs($c - $bc) > 1e-9 * max(abs($bc), $bw)} {
            spec::bad $file $n "row '$id': the window $lim is centred on [format %.6g $c], the brief's $brf on [format %.6g $bc]: a revised window keeps the brief's centre (its half-width moves by a factor of 2 at most)"
        }
        set q [expr {$w / $bw}]
        if {$q < 0.5 - 1e-9 || $q > 2.0 + 1e-9} {
            spec::bad $file $n "row '$id': the window $lim has a half-width of [format %.6g $w], the brief's $brf [format %.6g $bw]: a factor of [format %.6g [expr {$q >= 1 ? $q : ($q > 0 ? 1.0 / $q : Inf)}]] (a limit moves by a factor of 2 at most)"
        }
    } else {
        # (picked with if, not expr: the message quotes the figures as the table writes them)
        if {$lo ne "-"} { lassign [list min $lo $bl] side l bv } else { lassign [list max $hi $bh] side l bv }
        if {$bv == 0} {
            spec::bad $file $n "row '$id': the brief's $brf is 0, which no factor can move: give the brief's figure as a window or in another unit"
        }
        # the ratio of the limit to the brief's figure; negative: the limit changed its sign
        set q [expr {double($l) / $bv}]
        if {$q < 0.5 - 1e-9 || $q > 2.0 + 1e-9} {
            if {$q > 0} {
                set fac [format %.6g [expr {$q >= 1 ? $q : 1.0 / $q}]]
            } else {
                set fac "[format %.6g $q], the sign changed"
            }
            spec::bad $file $n "row '$id': $side $l $unit against the brief's $brf: a factor of $fac (a limit moves by a factor of 2 at most)"
        }
    }
    # confirmed: the brief's own limits; revised: other limits
    set same 1
    foreach l [list $lo $hi] bv [list $bl $bh] {
        if {$l ne "-" && ![spec::same $l $bv]} { set same 0 }
    }
    if {$same && $mark eq "revised"} {
        spec::bad $file $n "row '$id' says 'revised:' but its limit $lim is the brief's own ($brf): a limit kept as the brief gave it says 'confirmed: REASON'"
    }
    if {!$same && $mark eq "confirmed"} {
        spec::bad $file $n "row '$id' says 'confirmed:' but its limit $lim differs from the brief's $brf: a changed limit says 'revised: REASON'"
    }
    return $r
}

# spec::sha256 TEXTS -> the sha256 (hex) of each text, in order. One sha256sum for them all
# (the checker runs many times in the tests: a process a row would be most of its time);
# each text goes through a file, written as UTF-8 bytes, so any character goes.
proc spec::sha256 {texts} {
    if {![llength $texts]} { return {} }
    set names {}
    set err [catch {
        foreach t $texts {
            set h [file tempfile name]
            lappend names $name
            fconfigure $h -translation binary
            puts -nonewline $h [encoding convertto utf-8 $t]
            close $h
        }
        exec sha256sum -- {*}$names
    } out]
    foreach name $names { file delete -- $name }
    if {$err} { puts stderr "error: cannot fingerprint the rows (sha256sum): $out"; exit 2 }
    set out [split [string trim $out] \n]
    return [lmap t $texts line $out {
        # sha256sum marks a file name it had to escape with a leading '\'
        if {![regexp {^\\?([0-9a-f]{64})\s} $line -> d]} {
            puts stderr "error: sha256sum said '$line', not a digest"; exit 2
        }
        set d
    }]
}

# spec::read_fixed FFILE -> dict id {sha S line N} (comments '#' and blank lines skipped)
proc spec::read_fixed {ffile} {
    set f [open $ffile]
    fconfigure $f -encoding utf-8
    set n 0
    set out [dict create]
    while {[gets $f l] >= 0} {
        incr n
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        set toks [regexp -all -inline {\S+} $t]
        if {[llength $toks] != 2} { close $f; spec::bad $ffile $n "[llength $toks] fields, expected 'ID SHA256'" }
        lassign $toks id d
        if {![regexp {^[A-Za-z][\w.]*$} $id]} { close $f; spec::bad $ffile $n "bad row id '$id'" }
        if {![regexp {^[0-9a-fA-F]{64}$} $d]} { close $f; spec::bad $ffile $n "fingerprint of '$id' is not a sha256 (64 hex digits): '$d'" }
        if {[dict exists $out $id]} {
            close $f; spec::bad $ffile $n "row '$id' fixed twice (first at line [dict get $out $id line])"
        }
        dict set out $id [dict create sha [string tolower $d] line $n]
    }
    close $f
    return $out
}

# spec::check_fixed FILE SPEC FFILE FIXLINE MODE -> SPEC with 'fixed' and 'notes' set, and
# every row's fingerprint (sha). The mark: "the checker refuses any change to a binding row
# after the mark". A fixed row must be there unchanged; every binding row with a brief figure
# must be fixed; a binding row without one (a cell's rows, added later) is only noted.
proc spec::check_fixed {file spec ffile fixline mode} {
    set rows [dict get $spec rows]
    set order [dict get $spec order]
    if {[file exists $ffile]} {
        if {![file readable $ffile] || [file isdirectory $ffile]} {
            spec::bad $file $fixline "the fixed rows' file $ffile cannot be read"
        }
        set listed [spec::read_fixed $ffile]
    } elseif {$mode eq "fix"} {
        set listed [dict create]
    } else {
        spec::bad $file $fixline "the fixed rows' file $ffile does not exist (write it with 'tclsh flow/spec_check.tcl -fix $file')"
    }
    set shas [spec::sha256 [lmap id $order {dict get $rows $id canon}]]
    foreach id $order sha $shas { dict set rows $id sha $sha }
    dict for {id fx} $listed {
        set fl [dict get $fx line]
        if {![dict exists $rows $id]} {
            spec::bad $file $fixline "row '$id' was fixed ($ffile:$fl) and is gone"
        }
        if {[dict get $rows $id sha] ne [dict get $fx sha]} {
            spec::bad $file [dict get $rows $id line] "row '$id' changed after the table was fixed ($ffile:$fl)"
        }
    }
    set unfixed {}
    set notes {}
    foreach id $order {
        set r [dict get $rows $id]
        if {[dict get $r class] ne "binding" || [dict exists $listed $id]} continue
        lappend unfixed $id
        if {$mode eq "fix"} continue
        if {[dict get $r bmin] ne "" || [dict get $r bmax] ne ""} {
            spec::bad $file [dict get $r line] "row '$id' holds a brief figure and is not fixed (no fingerprint in $ffile): every brief row is fixed at the mark"
        }
        lappend notes "note: row $id: not fixed yet (no fingerprint in $ffile)"
    }
    dict set spec rows $rows
    dict set spec notes $notes
    dict set spec fixed [dict create file $ffile line $fixline listed $listed unfixed $unfixed]
    return $spec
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
            kit { dict set m kit [lindex $l 1] }
            netlist { dict set m netlist [lrange $l 1 end] }
            engine {
                if {[lindex $l 1] ni {fallback cace}} { spec::bad $file $n "engine must be fallback or cace (with its version)" }
                dict set m engine [lrange $l 1 end]
            }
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

# spec::span LO HI UNIT -- a limit as printed: "59.5..80.5 %", ">= 10 ratio", "<= -35 dB"
proc spec::span {lo hi unit} {
    set s [expr {$lo ne "-" && $hi ne "-" ? "$lo..$hi" : ($lo ne "-" ? ">= $lo" : "<= $hi")}]
    return "$s $unit"
}
proc spec::limit {r} {
    set s [spec::span [dict get $r min] [dict get $r max] [dict get $r unit]]
    if {[dict exists $r nmin]} { append s " (n >= [dict get $r nmin])" }
    return $s
}
# spec::brief R -- the brief's figure as printed beside the limit: "brief >= 10 ratio",
# "brief <= -35 dB (revised)", or "-" for a row that is none of the brief's figures
proc spec::brief {r} {
    if {![dict exists $r bmin] || ([dict get $r bmin] eq "" && [dict get $r bmax] eq "")} { return "-" }
    set s "brief [spec::span [dict get $r bmin] [dict get $r bmax] [dict get $r unit]]"
    if {[dict get $r mark] eq "revised"} { append s " (revised)" }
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
                "[spec::limit $r]" $margin $ok [spec::brief $r]]
        }
        if {![llength $got]} {
            lappend lines [format $fmt $id - [dict get $r class] - - - "[spec::limit $r]" - "n/m" [spec::brief $r]]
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
    set usage "usage: tclsh flow/spec_check.tcl SPEC.tsv ?-block BLOCK? ?-rows ID,ID? ?MEAS ...?\n\
       tclsh flow/spec_check.tcl -table-only SPEC.tsv\n       tclsh flow/spec_check.tcl -fix SPEC.tsv"
    if {[llength $argv] < 1} { puts stderr $usage; exit 2 }
    if {[lindex $argv 0] eq "-table-only"} {
        # the table alone, measured nothing: 0 when every check of the table holds
        if {[llength $argv] != 2} { puts stderr $usage; exit 2 }
        set spec [spec::parse [lindex $argv 1]]
        foreach l [dict get $spec notes] { puts $l }
        set rows [dict get $spec rows]
        set nb [llength [lmap id [dict get $spec order] {expr {[dict get $rows $id class] eq "binding" ? $id : [continue]}}]]
        set nbrief [llength [lmap id [dict get $spec order] {expr {[spec::brief [dict get $rows $id]] ne "-" ? $id : [continue]}}]]
        set fx [dict get $spec fixed]
        set fixed [expr {[dict size $fx] ? "[dict size [dict get $fx listed]] rows fixed in [dict get $fx file]" : "not fixed"}]
        puts "spec table: ok ([llength [dict get $spec order]] rows, $nb binding, $nbrief with a brief figure; $fixed)"
        exit 0
    }
    if {[lindex $argv 0] eq "-fix"} {
        # the fixed mark: append the fingerprint of every binding row not yet listed; an
        # existing line is never rewritten (a fixed row that changed is refused by parse)
        if {[llength $argv] != 2} { puts stderr $usage; exit 2 }
        set table [lindex $argv 1]
        set spec [spec::parse $table fix]
        set fx [dict get $spec fixed]
        set ffile [dict get $fx file]
        set add [dict get $fx unfixed]
        if {![llength $add]} {
            puts "spec -fix: nothing to add, every binding row is fixed in $ffile"
            exit 0
        }
        set text ""
        if {![file exists $ffile]} {
            append text "# fingerprints of the rows of [file tail $table] fixed at the mark: ID SHA256, the sha256 of the\n"
            append text "# row's 10 fields trimmed and joined by '|' with a final newline. Written by\n"
            append text "# 'tclsh flow/spec_check.tcl -fix [file tail $table]', appended to, never rewritten.\n"
        } elseif {[file size $ffile] > 0} {
            # an existing last line without its newline gets one, so the new line stands apart
            set h [open $ffile rb]; seek $h -1 end; set last [read $h 1]; close $h
            if {$last ne "\n"} { append text "\n" }
        }
        foreach id $add { append text "$id [dict get $spec rows $id sha]\n" }
        set h [open $ffile a]
        fconfigure $h -translation lf -encoding utf-8
        puts -nonewline $h $text
        close $h
        puts "spec -fix: added [llength $add] fingerprints to $ffile:"
        foreach id $add { puts "  $id [dict get $spec rows $id sha]" }
        exit 0
    }
    set spec [spec::parse [lindex $argv 0]]
    foreach l [dict get $spec notes] { puts $l }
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
