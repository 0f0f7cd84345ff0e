#!/usr/bin/env tclsh
# datasheet.tcl -- write blocks/BLOCK/datasheet.md from a sign-off run folder.
#
#   tclsh flow/datasheet.tcl BLOCK RUNDIR ?OUT.md?
#
# Every figure comes from the run: the .meas and .rows files of the benches (RUNDIR/sim), the
# layout steps' .result files and layout.meas, signoff.result, agree.txt (CACE and the fallback
# side by side) and xcheck*.txt (the independent cross-check). From block.tcl: the title, the
# pins (block(pins)), the bias (block(bias)) and what an error of it does (block(bias_error)),
# the runs and the Monte Carlo seeds; the symbol's pin order from xschem/CELL.sym; the
# schematic's view xschem/CELL.svg (exported by xschem), linked. Nothing is typed in.
#
# The first screen is what a designer needs: the function, the symbol's pin order, a pin table
# (direction, current, voltage: an input pin's voltage measured over every pre-layout condition,
# the supply pin's current measured), the signed range against the design plan's
# (analysis/plan.tsv; a warning when the plan goes beyond it), the bias and its error, the
# supply current over the conditions with its worst, the area, the sign-off's verdict, the
# specification rows (limit, pre-layout and post-layout worst with its condition, margin) and
# what produced the figures (netlist by hash, engine, conditions, seeds). Then the schematic
# and the plots, then "Verification detail": engines, provenance, per-condition tables,
# Monte Carlo, CACE against the fallback, the cross-check, layout and steps.
#
# Figures found by name in block(figures) (block.tcl names them; the writer types none of the
# new ones in): the supply current block(idd) when set, else the one figure '*.idd'; an input
# pin P's voltage '*.vP_lo' and '*.vP_hi' (lowest and highest at each condition); the area
# block(area). The plan's range of input pin P: the keys of block(plan) (P {LOKEY HIKEY}) when
# set, else PREFIX_P_lo and PREFIX_P_hi, PREFIX the figures' (sqrt for sqrt.err).
#
# The plots (PNG, flow/plot.tcl) go to a folder plots/ beside OUT.md, named by the markdown
# with a relative path: transfer.png (Iz against Ix1 at each Ix2), error_grid.png (the error
# over the signed grid: typical, the worst condition before and after extraction),
# error_compliance.png and error_compliance_rcx.png (at the worst condition of the compliance
# row, each V(iz)). Other PNG files in that folder are removed (they are no plot of this one).
#
# Fail closed: an input the datasheet needs that is missing, unreadable or malformed (a .meas
# file of a run of block.tcl, a .meas without the netlist it simulated, a .rows file a plot
# needs, rows that do not give the .meas figures, agree.txt with the CACE engine, xcheck.txt,
# the pins, the bias error, the symbol or its pins not block(pins), the schematic's view
# missing, not an SVG, drawn without the kit's symbols or without a device of the schematic,
# Monte Carlo samples that are not the seeds' count) stops it with exit 2, naming the file (and
# the line), and nothing is written: the datasheet and plots already there stay as they were.
# The output holds no date and no time: the same run folder gives the same bytes (the PNGs too).

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] spec_check.tcl]
source [file join [file dirname [info script]] plot.tcl]

if {[llength $argv] < 2 || [llength $argv] > 3} { mr::die 2 "usage: tclsh flow/datasheet.tcl BLOCK RUNDIR ?OUT.md?" }
lassign $argv blk run outmd
set config [mr::load_block $blk]
set bname $block(name)
if {$outmd eq ""} { set outmd [file join $block(dir) datasheet.md] }
set outmd [file normalize $outmd]
set run [file normalize $run]
set sres [file join $run signoff.result]
if {![file exists $sres]} { mr::die 2 "error: $sres not found: run 'make signoff' (flow/signoff.tcl) first" }

# ---- what this writes: nothing is touched until every input has been read and checked (bad
# input destroys nothing: the datasheet and plots already there stay as they were)
set pdir [file join [file dirname $outmd] plots]
set plotnames {transfer.png error_grid.png error_compliance.png error_compliance_rcx.png}

interp alias {} slurp {} mr::slurp
proc f2 {v {fmt %.2f}} { if {$v eq "" || ![string is double -strict $v]} { return "-" }; return [format $fmt $v] }

# the sign-off's steps that did not pass: named beside a missing input (the likely reason)
set failed_steps {}
proc why_missing {} {
    global failed_steps
    if {![llength $failed_steps]} { return "" }
    return " (sign-off steps that did not pass: [join $failed_steps {, }])"
}
# bad FILE LINE MSG -- an input the datasheet needs is malformed: exit 2 naming file and line
proc bad {file line msg} { mr::die 2 "error: $file:$line: $msg" }
# need FILE WHAT -- FILE must exist and be readable (WHAT: what needs it); its text
proc need {file what} {
    if {![file exists $file]} { mr::die 2 "error: $file: missing, needed by the datasheet ($what)[why_missing]" }
    if {[catch {slurp $file} text]} { mr::die 2 "error: $file: unreadable ($text), needed by the datasheet ($what)" }
    return $text
}

# ---- signoff.result ------------------------------------------------------------------
set steps {}
set form ""
set total ""
set engine ""
set ln 0
foreach l [split [need $sres "the sign-off's steps"] \n] {
    incr ln
    if {[string index $l 0] eq "#" || [string trim $l] eq ""} continue
    if {[catch {lindex $l 0} key]} { bad $sres $ln "unreadable line" }
    switch -- $key {
        form {
            if {[catch {dict get $l form} form] || [catch {dict get $l total} total]} { bad $sres $ln "expected 'form F total T engine E'" }
            if {![dict exists $l engine] || [dict get $l engine] ni {cace fallback}} {
                bad $sres $ln "no 'engine cace' or 'engine fallback' (a sign-off older than the CACE flow?)"
            }
            set engine [dict get $l engine]
            if {$form ni {short long}} { bad $sres $ln "form must be short or long, not '$form'" }
        }
        step {
            set s [lindex $l 1]
            if {[catch {dict get $s step}] || [catch {dict get $s status}]} { bad $sres $ln "a step without its name and status" }
            if {[dict get $s step] eq "datasheet"} continue
            lappend steps $s
            if {[dict get $s status] ne "pass"} { lappend failed_steps [dict get $s step] }
        }
        default { bad $sres $ln "unknown line '$key'" }
    }
}
if {$engine eq ""} { bad $sres 1 "no 'form ... engine ...' line" }
proc step_of {name} {
    global steps
    foreach s $steps { if {[dict get $s step] eq $name} { return $s } }
    return {}
}
# layres NAME -- the layout step's result file (a dict), {} when the step did not run; a step
# signoff.result records as passed must have left its file (else exit 2)
proc layres {name} {
    global run
    set f [file join $run layout $name.result]
    set s [step_of [expr {$name eq "build" ? "layout" : $name}]]
    if {![file exists $f]} {
        if {[dict size $s] && [dict get $s status] eq "pass"} { mr::die 2 "error: $f: missing, yet step [dict get $s step] passed (needed by the datasheet's layout table)" }
        return {}
    }
    set r [string trim [need $f "the layout table"]]
    if {[catch {dict size $r}] || ![dict exists $r status] || ![dict exists $r errors]} { bad $f 1 "not a result dict with status and errors" }
    return $r
}
# scrub TEXT -- a tool's report as the datasheet shows it: paths inside the run folder
# relative to it, no wall times or job counts (the datasheet holds no time)
proc scrub {text} {
    global run
    set text [string map [list $run/ "" $run "the run folder"] $text]
    regsub -all {, \d+ at a time, [0-9.]+ s\M} $text "" text
    return $text
}

# ---- the block's conditions, bias -----------------------------------------------------------
foreach k {typical extremes pins bias bias_error} {
    if {![info exists block($k)]} { bad $config [mr::line_of $config "*block(*"] "block($k) is not set (the datasheet needs it)" }
}
foreach k {bias bias_error} {
    if {[string trim $block($k)] eq ""} { bad $config [mr::line_of $config "*block($k)*"] "block($k) is empty" }
}
proc condname {c} { return "[dict get $c corner]/[dict get $c temperature]/[dict get $c vdd]" }
set tcond [condname $block(typical)]
set xconds [lmap e $block(extremes) {condname $e}]
set showconds [list $tcond {*}$xconds]

# ---- the .meas files: every run of block.tcl --------------------------------------------
set spec [spec::parse [file join $mr::root spec spec.tsv]]
set needmeas {}
foreach r [lsort [array names runs]] {
    if {[dict exists $runs($r) sweep]} { lappend needmeas $r-pre.meas } else { lappend needmeas $r-pex.meas $r-rcx.meas }
}
set ml {}
foreach n $needmeas { need [file join $run sim $n] "the figures of run [lindex [split $n -] 0]" }
# (and the layout's area, layout/layout.meas, where the build wrote it)
foreach f [list {*}[lsort [glob -nocomplain [file join $run sim *.meas]]] {*}[glob -nocomplain [file join $run layout layout.meas]]] {
    set m [spec::read_meas $f]
    if {![dict exists $m engine]} { bad $f 1 "no 'engine ...' line: which engine measured these figures is unknown" }
    # a bench's figures name the netlist they were simulated on (by its sha256)
    if {[dict get $m kind] ne "layout" && ![dict exists $m netlist]} {
        bad $f 1 "no 'netlist PATH SHA256' line: which netlist gave these figures is unknown (a bench older than the netlist record?)"
    }
    lappend ml $m
}
set results [spec::evaluate $spec $ml]

# ---- engine -----------------------------------------------------------------------------
proc engine_text {e} {
    global block form
    if {[lindex $e 0] eq "fallback"} { return "the fallback runner `flow/bench.tcl`" }
    if {[lindex $e 0] eq "magic"} { return "Magic (the layout's cell box)" }
    set v [lindex $e 1]
    set pinned ""
    if {![catch {mr::cace_version} p] && $p ne $v} { set pinned " (the pinned version is $p)" }
    set sheet "blocks/$block(name)/cace/$block(kit).yaml"
    if {$form eq "short"} {
        return "CACE $v$pinned (short form: the CI datasheet `flow/cace_sheet.tcl` writes; long form: $sheet)"
    }
    return "CACE $v$pinned ($sheet)"
}
# engine_short E -- "CACE 2.13.0", "the fallback runner", "Magic"
proc engine_short {e} {
    switch -- [lindex $e 0] { fallback { return "the fallback runner" } magic { return "Magic" } default { return "CACE [lindex $e 1]" } }
}
proc engines_of {stages} {
    global ml bname
    set by {}
    foreach m $ml {
        if {[dict get $m block] ne $bname || [dict get $m stage] ni $stages} continue
        dict lappend by [dict get $m engine] [file tail [dict get $m file]]
    }
    return $by
}
proc engine_line {stages label} {
    set by [engines_of $stages]
    if {[dict size $by] == 0} { return "$label: none measured." }
    if {[dict size $by] == 1} {
        return "$label ([join [lindex [dict values $by] 0] {, }]): [engine_text [lindex [dict keys $by] 0]]."
    }
    set parts {}
    dict for {e files} $by { lappend parts "[join $files {, }] from [engine_text $e]" }
    return "$label: **the files disagree on the engine**: [join $parts {; }]."
}

# ---- figures by name and condition ----------------------------------------------------------
# figs_of STAGE KIND FIG -> a flat list COND VALUE ... of FIG in the .meas files of STAGE and
# KIND (a condition measured by two runs, e.g. pvt and cmp: both values, in file order)
proc figs_of {stage kind fig} {
    global ml bname
    set out {}
    foreach m $ml {
        if {[dict get $m block] ne $bname || [dict get $m stage] ne $stage || [dict get $m kind] ne $kind} continue
        foreach fc [dict get $m figs] { if {[lindex $fc 0] eq $fig} { lappend out [lindex $fc 1] [lindex $fc 2] } }
    }
    return $out
}
# fig_span STAGE FIG HOW -> dict cond -> value: FIG at each condition of STAGE (corners),
# the runs combined by HOW (max or min: e.g. the largest supply current over every V(iz))
proc fig_span {stage fig how} {
    set d {}
    foreach {c v} [figs_of $stage corners $fig] {
        if {![dict exists $d $c]} { dict set d $c $v; continue }
        dict set d $c [expr {$how eq "max" ? max([dict get $d $c], $v) : min([dict get $d $c], $v)}]
    }
    return $d
}
# extreme D HOW -> {cond value}: the condition of D with the largest (max) or smallest value
proc extreme {d how} {
    set bc ""; set bv ""
    dict for {c v} $d {
        if {$bv eq "" || ($how eq "max" ? $v > $bv : $v < $bv)} { set bc $c; set bv $v }
    }
    return [list $bc $bv]
}
# conds_text CONDS -- a list of conditions as a reader takes it: "tt, ss, ff x -40, 27 C x
# 2.7, 3.3 V (12 conditions)" when they fill the product, else the list
proc uniq {l} { set o {}; foreach x $l { if {$x ni $o} { lappend o $x } }; return $o }
proc conds_text {conds} {
    set conds [uniq $conds]
    foreach c $conds { if {[llength [split $c /]] != 3} { return [join $conds {, }] } }
    set ks [uniq [lmap c $conds {lindex [split $c /] 0}]]
    set ts [lsort -real [uniq [lmap c $conds {lindex [split $c /] 1}]]]
    set vs [lsort -real [uniq [lmap c $conds {lindex [split $c /] 2}]]]
    if {[llength $conds] > 3 && [llength $ks] * [llength $ts] * [llength $vs] == [llength $conds]} {
        return "[join $ks {, }] x [join $ts {, }] C x [join $vs {, }] V ([llength $conds] conditions)"
    }
    return [join $conds {, }]
}

# the figures block.tcl names: the supply current, the input pins' voltages
proc fig_prefix {} {
    global block
    foreach f [concat [expr {[info exists block(area)] ? $block(area) : {}}] $block(figures)] {
        if {[string first . $f] > 0} { return [lindex [split $f .] 0] }
    }
    return ""
}
if {![info exists block(figures)]} { bad $config [mr::line_of $config "*block(*"] "block(figures) is not set (the datasheet needs it)" }
if {[info exists block(idd)]} {
    if {$block(idd) ni $block(figures)} { bad $config [mr::line_of $config "*block(idd)*"] "block(idd) '$block(idd)' is not among block(figures)" }
    set iddfig $block(idd)
} else {
    set l [lsearch -all -inline -glob $block(figures) *.idd]
    if {[llength $l] > 1} { bad $config [mr::line_of $config "*block(figures)*"] "block(figures) holds [llength $l] supply-current figures ([join $l {, }]): name the one in block(idd)" }
    set iddfig [lindex $l 0]
}
# vfigs PIN -> {LOFIG HIFIG} of block(figures), or {} when the block measures no voltage there
proc vfigs {pin} {
    global block
    set lo [lsearch -inline -glob $block(figures) "*.v${pin}_lo"]
    set hi [lsearch -inline -glob $block(figures) "*.v${pin}_hi"]
    if {$lo eq "" || $hi eq ""} { return {} }
    return [list $lo $hi]
}

# ---- the .rows files (every point of a run) ---------------------------------------------
# read_rows FILE COLS WHAT -> list of {condition rowdict line}; every data line must hold the
# condition and the columns of line 2, each a number; COLS must be among them
proc read_rows {file cols what} {
    set text [need $file $what]
    set lines [split $text \n]
    if {[string index [lindex $lines 0] 0] ne "#"} { bad $file 1 "expected a '# ...' comment line" }
    set hdr [lindex $lines 1]
    if {[catch {lindex $hdr 0} k] || $k ne "columns" || [lindex $hdr 1] ne "condition"} {
        bad $file 2 "expected 'columns condition NAME ...'"
    }
    set names [lrange $hdr 2 end]
    foreach c $cols { if {$c ni $names} { bad $file 2 "no column '$c' (the datasheet's plots need it)" } }
    set out {}
    set n 2
    foreach l [lrange $lines 2 end] {
        incr n
        if {[string trim $l] eq ""} continue
        if {[catch {llength $l} nt] || $nt != [llength $names] + 1} {
            bad $file $n "[expr {[string is integer $nt] ? $nt : {unreadable}}] fields, expected [expr {[llength $names] + 1}] (condition $names)"
        }
        set r {}
        foreach k $names x [lrange $l 1 end] {
            if {[plot::Num $x] eq ""} { bad $file $n "column $k is '$x', not a finite number" }
            dict set r $k $x
        }
        lappend out [list [lindex $l 0] $r $n]
    }
    if {![llength $out]} { bad $file 3 "no data row" }
    return $out
}
# check_rows FILE ROWS MEAS -- the figures the block's measure proc computes from ROWS must be
# those of MEAS (the plots show the data the tables come from; a stale or mixed run is refused)
proc check_rows {file rows runname meas} {
    global ml
    set m {}
    foreach x $ml { if {[file tail [dict get $x file]] eq $meas} { set m $x } }
    if {$m eq ""} { mr::die 2 "error: [file join [file dirname [file dirname $file]] sim $meas]: missing (the figures of $file)" }
    set bycond {}
    set got {}
    foreach r $rows { dict lappend bycond [lindex $r 0] [lindex $r 1] }
    if {[catch {measure $runname $bycond} figs]} { bad $file 3 "the block's measure proc refuses these rows: $figs" }
    foreach fc $figs {
        lassign $fc fig cond v
        set want ""
        foreach g [dict get $m figs] { if {[lindex $g 0] eq $fig && [lindex $g 1] eq $cond} { set want [lindex $g 2]; set wl [lindex $g 3] } }
        if {$want eq ""} { bad [dict get $m file] 1 "no figure $fig at $cond, which $file gives ([format %.6g $v]): files of different runs?" }
        if {abs($v - $want) > 1e-9 * max(1.0, abs($want))} {
            bad [dict get $m file] $wl "$fig at $cond is $want, but $file gives [format %.10g $v]: files of different runs?"
        }
        dict set got $fig,$cond 1
    }
    foreach g [dict get $m figs] {
        if {![dict exists $got [lindex $g 0],[lindex $g 1]]} {
            bad [dict get $m file] [lindex $g 3] "figure [lindex $g 0] at [lindex $g 1]: $file holds no point it could come from: files of different runs?"
        }
    }
}
# err_pct ROW -- the Iz error of a point, %: what the block's measure proc computes (Iz = iz +
# iz_lo, against iz_ideal)
proc err_pct {r} { return [expr {100.0 * (([dict get $r iz] + [dict get $r iz_lo]) / [dict get $r iz_ideal] - 1.0)}] }
# pick ROWS FILE COND VZ IX2 -> that condition's points at V(iz) = VZ and Ix2 = IX2, sorted by
# Ix1; fewer than 2: exit 2
proc pick {rows file cond vz ix2} {
    set out {}
    set seen {}
    foreach r $rows {
        lassign $r c d n
        if {$c ne $cond || abs([dict get $d vz] - $vz) > 1e-9 || abs([dict get $d ix2] - $ix2) > 1e-6 * abs($ix2)} continue
        set key [expr {double([dict get $d ix1])}]
        if {[dict exists $seen $key]} { bad $file $n "a second point at $cond, V(iz) = $vz, Ix1 = [dict get $d ix1], Ix2 = [dict get $d ix2] (first at line [dict get $seen $key])" }
        dict set seen $key $n
        lappend out [list $key $d]
    }
    if {[llength $out] < 2} { bad $file 3 "[llength $out] points at $cond, V(iz) = $vz V, Ix2 = $ix2 A: the plots need the curve" }
    return [lmap p [lsort -real -index 0 $out] {lindex $p 1}]
}
proc limits_of {fig where} {
    global spec bname
    dict for {id r} [dict get $spec rows] {
        if {[dict get $r block] eq $bname && [dict get $r figure] eq $fig && [dict get $r where] eq $where} {
            return [list $id [lmap k {min max} {expr {[dict get $r $k] eq "-" ? [continue] : [dict get $r $k]}}]]
        }
    }
    mr::die 2 "error: [file join $mr::root spec spec.tsv]: no '$where' row of figure $fig for block $bname (the plots draw its limits)"
}

# ---- numbers as text ---------------------------------------------------------------------
# si_exp REF -- the power of 1000 that suits REF; si_num V E -- V in units of 10^E, 4 digits;
# range_text {MIN MAX UNIT} -- "1.25 .. 20 uA", "5 uA (a point)"
proc si_exp {ref} {
    set a [expr {abs($ref)}]
    if {$a == 0} { return 0 }
    set e [expr {int(floor(log10($a) / 3.0)) * 3}]
    return [expr {max(-15, min(12, $e))}]
}
proc si_num {v e} {
    set s [format %.4g [expr {$v / pow(10, $e)}]]
    if {[string match *e* $s]} { set s [format %g [expr {$v / pow(10, $e)}]] }
    return $s
}
proc si_prefix {e} { return [dict get {-15 f -12 p -9 n -6 u -3 m 0 "" 3 k 6 M 9 G 12 T} $e] }
# si V UNIT -- "12.34 uA"
proc si {v unit} { set e [si_exp $v]; return "[si_num $v $e] [si_prefix $e]$unit" }
proc range_text {rg file line what} {
    if {[catch {llength $rg} n] || $n != 3} { bad $file $line "$what: expected {min max unit}, not '$rg'" }
    lassign $rg lo hi unit
    foreach x [list $lo $hi] { if {[plot::Num $x] eq ""} { bad $file $line "$what: '$x' is not a number" } }
    if {$lo > $hi} { bad $file $line "$what: min $lo is above max $hi" }
    set e [si_exp [expr {max(abs($lo), abs($hi))}]]
    set u [si_prefix $e]$unit
    if {$lo == $hi} { return "[si_num $lo $e] $u (a point)" }
    return "[si_num $lo $e] .. [si_num $hi $e] $u"
}
# values_text VALUES UNIT -- distinct values: "1.48, 2, 2.69 uA" (up to 4), else "0.39 .. 3.61
# uA (9 points)"
proc values_text {vals unit} {
    set vals [lsort -real -unique $vals]
    set e [si_exp [expr {max(abs([lindex $vals 0]), abs([lindex $vals end]))}]]
    if {[llength $vals] <= 4} { return "[join [lmap v $vals {si_num $v $e}] {, }] [si_prefix $e]$unit" }
    return "[si_num [lindex $vals 0] $e] .. [si_num [lindex $vals end] $e] [si_prefix $e]$unit ([llength $vals] points)"
}

# ---- pins --------------------------------------------------------------------------------
proc pin_line {config pin} {
    set n 0
    foreach l [split [slurp $config] \n] {
        incr n
        if {[regexp "^\\s*[regsub -all {\W} $pin {\\&}]\\s+\\\{" $l]} { return $n }
    }
    return [mr::line_of $config "*block(pins)*"]
}
# check_pins -- block(pins) well formed (exit 2 naming block.tcl and the line)
proc check_pins {} {
    global block config
    set pl [mr::line_of $config "*block(pins)*"]
    if {[catch {dict size $block(pins)} np] || $np == 0} { bad $config $pl "block(pins) is not a dict of pin -> {dir .. type .. what ..}" }
    dict for {pin p} $block(pins) {
        set ln [pin_line $config $pin]
        if {[catch {dict size $p}]} { bad $config $ln "pin $pin: not a dict" }
        dict for {k v} $p { if {$k ni {dir type what current compliance}} { bad $config $ln "pin $pin: unknown key '$k' (dir type what current compliance)" } }
        foreach k {dir type what} { if {![dict exists $p $k] || [dict get $p $k] eq ""} { bad $config $ln "pin $pin: no '$k'" } }
        if {[dict get $p dir] ni {input output inout}} { bad $config $ln "pin $pin: dir must be input, output or inout, not '[dict get $p dir]'" }
        if {[dict exists $p current]} {
            if {[lindex [dict get $p current] 2] ne "A"} { bad $config $ln "pin $pin: a current's unit is A, not '[lindex [dict get $p current] 2]'" }
            range_text [dict get $p current] $config $ln "pin $pin current"
        }
        if {[dict exists $p compliance]} {
            if {[lindex [dict get $p compliance] 2] ne "V"} { bad $config $ln "pin $pin: a compliance's unit is V, not '[lindex [dict get $p compliance] 2]'" }
            range_text [dict get $p compliance] $config $ln "pin $pin compliance"
        }
    }
}
check_pins

# the symbol's pins in order (the B boxes of xschem/CELL.sym: the instance's pin order); they
# must be the pins block(pins) describes
set symf [file join $block(dir) xschem $block(cell).sym]
set symorder {}
set ln 0
foreach l [split [need $symf "the symbol's pin order"] \n] {
    incr ln
    if {[string range $l 0 1] ne "B "} continue
    if {![regexp {\{(.*)\}\s*$} $l -> attrs] || ![regexp {(?:^|\s)name=(\S+)} $attrs -> pn]} { bad $symf $ln "a pin box without name=" }
    lappend symorder $pn
}
if {![llength $symorder]} { bad $symf 1 "no pin (B line with name=): the symbol's pin order is unknown" }
if {[lsort $symorder] ne [lsort [dict keys $block(pins)]]} {
    bad $symf 1 "the symbol's pins ([join $symorder { }]) are not those of block(pins) in $config ([join [dict keys $block(pins)] { }])"
}

# the schematic's view (xschem exports it: xschem/CELL.svg beside the schematic): an SVG, drawn
# with the kit's symbols, showing every device of the schematic (a view of an older schematic
# lacks one)
set svgrel xschem/$block(cell).svg
set svgf [file join $block(dir) $svgrel]
set schf [file join $block(dir) xschem $block(cell).sch]
set svg [need $svgf "the schematic's view; export it with xschem (--svg --plotfile) from [file tail $schf]"]
if {![regexp {^\s*(<\?xml[^>]*>\s*)?(<!--.*?-->\s*)*(<!DOCTYPE[^>]*>\s*)?<svg[\s>]} $svg]} { bad $svgf 1 "not an SVG file (no <svg> element first)" }
if {[string first "MISSING SYMBOL" $svg] >= 0} { bad $svgf [mr::line_of $svgf "*MISSING SYMBOL*"] "drawn without the kit's symbols (---MISSING SYMBOL---): export it with the kit's xschemrc" }
set svgtexts {}
foreach {- t} [regexp -all -inline {>([^<>]*)</text>} $svg] { dict set svgtexts [string trim $t] 1 }
set ln 0
set devs {}
foreach l [split [need $schf "the devices its view must show"] \n] {
    incr ln
    if {![regexp {^C \{([^\}]*)\}.*\{(?:.*\s)?name=(\S+)} $l -> sym inst]} continue
    if {[file tail $sym] in {ipin.sym opin.sym iopin.sym lab_pin.sym lab_wire.sym noconn.sym title.sym}} continue
    lappend devs $inst
    if {![dict exists $svgtexts $inst]} {
        bad $svgf 1 "shows no device $inst of [file tail $schf] (line $ln): a view of another schematic? export it again"
    }
}

# ---- plots and the rows they come from ------------------------------------------------------
# each condition a colour family; its shades (dark, mid, light) the Ix2 values or V(iz)
set shades {{#0b2e8a #1f4fd0 #7f9ff0} {#8a0f0f #d62020 #f08a8a} {#0d500d #1a8a1a #78c878}
            {#6a3a00 #e07800 #f0b870} {#4a1070 #8030b0 #c090e0}}
proc cond_label {c {mark 1}} {
    global tcond
    lassign [split $c /] k t v
    return "$k $t C $v V[expr {$mark && $c eq $tcond ? { (typ)} : {}}]"
}
# result_of ID STAGE -- the spec result of row ID at STAGE ({} when not measured)
proc result_of {id stage} {
    global results
    foreach r $results { if {[dict get $r id] eq $id && [dict get $r stage] eq $stage} { return $r } }
    return {}
}
set plots {}
# the plots to draw, {FILE OPTIONS SERIES} each: drawn at the end, once every input is read
set pngs {}
set pinchecked {}
set signed {}
set plotcols {ratio ix1 ix2 iz iz_lo iz_ideal vz}
set canplot [expr {[info exists runs(pvt)] && [info exists runs(cmp)] && [info exists runs(post)]}]
if {$canplot} {
    set bn [dict get $runs(pvt) bench]
    foreach c $plotcols { if {$c ni $bench($bn,columns)} { set canplot 0 } }
}
# a limit matters on a plot when the data come within their own span of it (else the axis
# would be mostly empty: the caption gives the limit and the margin instead)
proc limits_near {lims lo hi} {
    set span [expr {max($hi - $lo, 0.2 * max(abs($lo), abs($hi)), 1e-9)}]
    return [lmap l $lims {expr {$l >= $lo - $span && $l <= $hi + $span ? $l : [continue]}}]
}
proc ydata {ser} {
    set ys {}
    foreach s $ser { lappend ys {*}[dict get $s y] }
    set ys [lsort -real $ys]
    return [list [lindex $ys 0] [lindex $ys end]]
}
# yroom LO HI NEAR -- {ymin ymax}: the data and the limits drawn, with room above for the legend
proc yroom {lo hi near} {
    foreach l $near { set lo [expr {min($lo, $l)}]; set hi [expr {max($hi, $l)}] }
    set sp [expr {max($hi - $lo, 1e-9)}]
    return [list ymin [expr {$lo - 0.05 * $sp}] ymax [expr {$hi + 0.22 * $sp}]]
}
proc lim_note {lims near} {
    set off [lmap l $lims {expr {$l in $near ? [continue] : $l}}]
    if {![llength $off]} { return "" }
    return "limit [join $off { and }] % off the axis"
}
if {$canplot} {
    set fpvt [file join $run sim pvt-pre.rows]
    set fcmp [file join $run sim cmp-pre.rows]
    set frcx [file join $run sim post-rcx.rows]
    set rpvt [read_rows $fpvt $plotcols "the transfer and error plots"]
    set rcmp [read_rows $fcmp $plotcols "the error plot over the output compliance"]
    set rrcx [read_rows $frcx $plotcols "the post-layout error plots"]
    check_rows $fpvt $rpvt pvt pvt-pre.meas
    check_rows $fcmp $rcmp cmp cmp-pre.meas
    check_rows $frcx $rrcx post post-rcx.meas
    set rowengine {}
    foreach f [list $fpvt $fcmp $frcx] {
        set h [lindex [split [slurp $f] \n] 0]
        if {![regexp {engine (cace \S+|fallback)} $h -> e]} { bad $f 1 "no 'engine cace VERSION' or 'engine fallback' in the comment line" }
        dict set rowengine [file tail $f] [expr {$e eq "fallback" ? "fallback runner" : "CACE [lindex $e 1]"}]
    }
    # an input pin named like a column of the rows (ix1, ix2: the current the bench feeds it):
    # its declared current range must be the span of that column over the pre-layout points
    # (the ranges are those the benches cover). An output's column is no pin current (iz is Iz,
    # the pin also sinks the bias): not checked.
    dict for {pin p} $block(pins) {
        if {$pin ni $plotcols || ![dict exists $p current] || [dict get $p dir] ne "input"} continue
        lappend pinchecked $pin
        set xs [lsort -real [lmap r [concat $rpvt $rcmp] {dict get [lindex $r 1] $pin}]]
        lassign [dict get $p current] lo hi
        if {abs([lindex $xs 0] - $lo) > 1e-3 * abs($lo) || abs([lindex $xs end] - $hi) > 1e-3 * abs($hi)} {
            bad $config [pin_line $config $pin] "pin $pin: current [range_text [dict get $p current] $config 0 $pin], but the benches' points span\
[range_text [list [lindex $xs 0] [lindex $xs end] A] $config 0 $pin] (pvt-pre.rows, cmp-pre.rows)"
        }
        dict set signed $pin [lsort -real -unique $xs]
    }
    set vnom [dict get $bench($bn,fixed) viz]
    set vends [dict get $runs(cmp) values viz]
    set vall [lsort -real -unique [lmap r [concat $rpvt $rcmp] {dict get [lindex $r 1] vz}]]
    set ix2s [lsort -real -unique [lmap r $rpvt {dict get [lindex $r 1] ix2}]]
    set ix2txt "Ix2 = [values_text $ix2s A]"
    set ix1s [lsort -real -unique [lmap r $rpvt {dict get [lindex $r 1] ix1}]]
    # the axes on the data: Ix1 over its signed range, a marker's width beyond each end (log:
    # a factor 1.04; linear: 3 % of the span)
    set x0 [expr {[lindex $ix1s 0] * 1e6}]; set x1 [expr {[lindex $ix1s end] * 1e6}]
    set xlim [list [expr {$x0 / 1.04}] [expr {$x1 * 1.04}]]
    set xlinlim [list [expr {$x0 - 0.03 * ($x1 - $x0)}] [expr {$x1 + 0.03 * ($x1 - $x0)}]]
    proc ix2lab {v} { return "Ix2 = [si_num $v -6] uA" }
    set shadetxt "dark to light: $ix2txt"

    # (a) transfer at V(iz) nominal, typical condition: Iz against Ix1 at each Ix2, the ideal
    # as a thin black line
    set ser {}
    set ideal {}
    set j 0
    foreach x2 $ix2s {
        set pts [pick $rpvt $fpvt $tcond $vnom $x2]
        lappend ser [dict create name [ix2lab $x2] x [lmap d $pts {expr {[dict get $d ix1] * 1e6}}] \
            y [lmap d $pts {expr {([dict get $d iz] + [dict get $d iz_lo]) * 1e6}}] style points marker square \
            color [lindex $shades 0 [expr {min($j, 2)}]]]
        lappend ideal [dict create name [expr {$j == 0 ? "ideal 1/2 sqrt(Ix1 Ix2)" : ""}] x [lmap d $pts {expr {[dict get $d ix1] * 1e6}}] \
            y [lmap d $pts {expr {[dict get $d iz_ideal] * 1e6}}] style line lw 1 color black]
        incr j
    }
    lappend pngs [file join $pdir transfer.png] [dict create title "$block(cell): Iz against Ix1, [cond_label $tcond 0], V(iz) = $vnom V" \
        xlabel "Ix1 (uA)" ylabel "Iz (uA)" legend tl xmin [lindex $xlinlim 0] xmax [lindex $xlinlim 1]] [concat $ser $ideal]

    # (b) the error over the signed grid at V(iz) nominal: typical, the worst condition of the
    # pvt row before layout and after extraction (R+C), one curve an Ix2
    lassign [limits_of sqrt.err pvt] pvtid pvtlim
    set wpre [result_of $pvtid pre]
    set wrcx [result_of $pvtid rcx]
    if {![dict size $wpre]} { mr::die 2 "error: [file join $run sim pvt-pre.meas]: row $pvtid not measured before layout (the error plot draws its worst condition)" }
    set gconds [list [list $tcond pre $rpvt $fpvt "typ" 0 0]]
    if {[dict get $wpre corner] ne $tcond} { lappend gconds [list [dict get $wpre corner] pre $rpvt $fpvt "worst" 1 0] }
    if {[dict size $wrcx]} { lappend gconds [list [dict get $wrcx corner] rcx $rrcx $frcx "worst rcx" 2 1] }
    set ser {}
    foreach gc $gconds {
        lassign $gc c st rows file tag fam dash
        set j 0
        foreach x2 $ix2s {
            set pts [pick $rows $file $c $vnom $x2]
            set lab [expr {$tag eq "typ" ? "typ [cond_label $c 0]" : "$tag [cond_label $c 0]"}]
            lappend ser [dict create name [expr {$j == 0 ? $lab : ""}] x [lmap d $pts {expr {[dict get $d ix1] * 1e6}}] \
                y [lmap d $pts {err_pct $d}] style both lw [expr {$st eq "pre" ? 2 : 1}] dash $dash \
                marker [expr {$st eq "pre" ? "square" : "cross"}] color [lindex $shades $fam [expr {min($j, 2)}]]]
            incr j
        }
    }
    lassign [ydata $ser] ylo yhi
    set near [limits_near $pvtlim $ylo $yhi]
    # the worst point of the pre-layout pvt row, called out
    set wv [dict get $wpre worst]
    set marks {}
    foreach d [concat {*}[lmap x2 $ix2s {pick $rpvt $fpvt [dict get $wpre corner] $vnom $x2}]] {
        if {abs([err_pct $d] - $wv) < 1e-6} { lappend marks [list [expr {[dict get $d ix1] * 1e6}] [err_pct $d] "worst [format %.2f $wv] %"] ; break }
    }
    set ln [lim_note $pvtlim $near]
    lappend pngs [file join $pdir error_grid.png] [dict create title "Iz error over the grid, V(iz) = $vnom V[expr {$ln ne {} ? "; $ln" : {}}]" \
        xlabel "Ix1 (uA); $shadetxt" ylabel "error Iz / (1/2 sqrt(Ix1 Ix2)) - 1 (%)" xlog 1 xmin [lindex $xlim 0] xmax [lindex $xlim 1] \
        hlines $near marks $marks legend auto {*}[yroom $ylo $yhi $near]] $ser
    set gridnote [list $gconds $pvtid $pvtlim $near]

    # (c) and (d) the error over the output compliance at the worst condition of the compliance
    # row (pre-layout; extracted R+C): each V(iz) a colour, each Ix2 a shade
    lassign [limits_of sqrt.err_cmp pvt] cmpid cmplim
    set cmpnote {}
    foreach {png stage} {error_compliance.png pre error_compliance_rcx.png rcx} {
        set w [result_of $cmpid $stage]
        if {![dict size $w]} { mr::die 2 "error: [file join $run sim [expr {$stage eq {pre} ? {cmp-pre.meas} : {post-rcx.meas}}]]: row $cmpid not measured at stage $stage (the compliance plot draws its worst condition)" }
        set c [dict get $w corner]
        set ser {}
        set i 0
        set marks {}
        foreach vz $vall {
            set j 0
            foreach x2 $ix2s {
                if {$stage eq "pre"} {
                    set pts [expr {$vz == $vnom ? [pick $rpvt $fpvt $c $vz $x2] : [pick $rcmp $fcmp $c $vz $x2]}]
                } else {
                    set pts [pick $rrcx $frcx $c $vz $x2]
                }
                lappend ser [dict create name [expr {$j == 0 ? "V(iz) = $vz V" : ""}] x [lmap d $pts {expr {[dict get $d ix1] * 1e6}}] \
                    y [lmap d $pts {err_pct $d}] style both lw [expr {$vz == $vnom ? 2 : 1}] dash [expr {$vz == $vnom}] \
                    marker [expr {$j == 1 ? "cross" : "square"}] color [lindex $shades [expr {[lsearch -exact -real $vall $vz] % 5}] [expr {min($j, 2)}]]]
                if {![llength $marks] && $vz != $vnom} {
                    foreach d $pts { if {abs([err_pct $d] - [dict get $w worst]) < 1e-6} { set marks [list [list [expr {[dict get $d ix1] * 1e6}] [err_pct $d] "worst [format %.2f [dict get $w worst]] %"]] } }
                }
                incr j
            }
            incr i
        }
        lassign [ydata $ser] ylo yhi
        set near [limits_near $cmplim $ylo $yhi]
        set ln [lim_note $cmplim $near]
        set what [expr {$stage eq "pre" ? "pre-layout" : "extracted R+C"}]
        lappend pngs [file join $pdir $png] [dict create title "Iz error over V(iz), $what, [cond_label $c 0][expr {$ln ne {} ? "; $ln" : {}}]" \
            xlabel "Ix1 (uA); $shadetxt" ylabel "error Iz / (1/2 sqrt(Ix1 Ix2)) - 1 (%)" xlog 1 xmin [lindex $xlim 0] xmax [lindex $xlim 1] hlines $near marks $marks legend auto {*}[yroom $ylo $yhi $near]] $ser
        dict set cmpnote $stage [list $c [dict get $w worst] $near]
    }
    set plots [list $ix2txt $vnom $vends $vall $pvtid $pvtlim $cmpid $cmplim $rowengine]
}

# ---- pin voltages, supply current, the plan's ranges -----------------------------------------
# an input pin's voltage: its lowest and highest figure over every pre-layout condition
set pinv {}
dict for {pin p} $block(pins) {
    set vf [vfigs $pin]
    if {![llength $vf]} continue
    lassign $vf flo fhi
    set dlo [fig_span pre $flo min]
    set dhi [fig_span pre $fhi max]
    if {![dict size $dlo] || ![dict size $dhi]} {
        mr::die 2 "error: [file join $run sim]: no pre-layout figure $flo / $fhi (block(figures) names them: pin $pin's voltage)[why_missing]"
    }
    dict set pinv $pin [list [extreme $dlo min] [extreme $dhi max] $dlo $dhi $flo $fhi]
}
# the supply current: the largest at each condition (every run at that condition, every V(iz))
set idd {}
if {$iddfig ne ""} {
    foreach st {pre pex rcx} { dict set idd $st [fig_span $st $iddfig max] }
    if {![dict size [dict get $idd pre]]} { mr::die 2 "error: [file join $run sim]: no pre-layout figure $iddfig (block(figures) names it: the supply current)[why_missing]" }
}
# the design plan's range of each input pin (analysis/plan.tsv), against the signed range
set planf [file join $mr::root analysis plan.tsv]
set plan {}
if {[file exists $planf]} {
    foreach l [split [slurp $planf] \n] {
        if {[string index $l 0] eq "#" || [llength [split $l \t]] < 2} continue
        dict set plan [lindex [split $l \t] 0] [lindex [split $l \t] 1]
    }
}
set plancmp {}
dict for {pin p} $block(pins) {
    if {[dict get $p dir] ne "input" || ![dict exists $p current]} continue
    if {[info exists block(plan)] && [dict exists $block(plan) $pin]} {
        set keys [dict get $block(plan) $pin]
    } else {
        set keys [list [fig_prefix]_${pin}_lo [fig_prefix]_${pin}_hi]
    }
    if {![dict exists $plan [lindex $keys 0]] || ![dict exists $plan [lindex $keys 1]]} { dict set plancmp $pin [list none $keys]; continue }
    set plo [dict get $plan [lindex $keys 0]]
    set phi [dict get $plan [lindex $keys 1]]
    set sg [expr {[dict exists $signed $pin] ? [list [lindex [dict get $signed $pin] 0] [lindex [dict get $signed $pin] end]] : [lrange [dict get $p current] 0 1]}]
    lassign $sg slo shi
    set inside [expr {$plo >= $slo * (1 - 1e-3) && $phi <= $shi * (1 + 1e-3)}]
    dict set plancmp $pin [list [expr {$inside ? "inside" : "beyond"}] $keys $plo $phi $slo $shi]
}

# ---- the pin table ------------------------------------------------------------------------
proc pins_table {} {
    global block pinv idd iddfig pinchecked signed vall
    set t [list "| pin | direction | what | current | voltage |" "|---|---|---|---|---|"]
    dict for {pin p} $block(pins) {
        set dir [dict get $p dir]
        if {[dict get $p type] ne "signal"} { append dir " ([dict get $p type])" }
        set cur "-"; set vol "-"
        if {[dict exists $p current]} {
            set cur [range_text [dict get $p current] {} 0 $pin]
            if {$pin in $pinchecked} {
                set n [llength [dict get $signed $pin]]
                append cur [expr {$n <= 4 ? " (signed at [values_text [dict get $signed $pin] A])" : " (signed, $n points)"}]
            } elseif {[dict get $p dir] eq "output"} {
                append cur " (bias + Iz)"
            }
        } elseif {[dict get $p type] eq "power" && [dict size $idd]} {
            lassign [extreme [dict get $idd pre] min] - lo
            lassign [extreme [dict get $idd pre] max] - hi
            set cur "[range_text [list $lo $hi A] {} 0 $pin] (measured over corners)"
        }
        if {[dict exists $pinv $pin]} {
            lassign [dict get $pinv $pin] lo hi
            set vol "[range_text [list [lindex $lo 1] [lindex $hi 1] V] {} 0 $pin] (measured over corners)"
        } elseif {[dict exists $p compliance]} {
            set vol [range_text [dict get $p compliance] {} 0 $pin]
            if {[dict get $p dir] eq "output"} {
                append vol " (signed compliance[expr {[info exists vall] ? "; benches at [join $vall {, }] V" : ""}])"
            } elseif {[dict get $p type] eq "power"} {
                append vol " (signed)"
            }
        } elseif {[dict get $p type] eq "ground"} {
            set vol "0 V (reference)"
        } elseif {[dict get $p dir] eq "input"} {
            set vol "not measured"
        }
        set what [string map {| \\|} [dict get $p what]]
        lappend t "| $pin | $dir | $what | $cur | $vol |"
    }
    return $t
}
set pintab [pins_table]

# ---- the Monte Carlo run: its seeds (block.tcl) against the samples the figures rest on -------
set mc {}
foreach m $ml {
    if {[dict get $m block] eq $bname && [dict get $m kind] eq "mc"} {
        foreach fc [dict get $m figs] { dict set mc [lindex $fc 0] [lindex $fc 2]; dict set mc cond [lindex $fc 1] }
        dict set mc file [dict get $m file]
    }
}
set mcseeds {}
if {[dict size $mc]} {
    foreach k {sqrt.mc_samples sqrt.err_mc3s.n sqrt.mc_ratio sqrt.mc_mean sqrt.mc_sigma sqrt.err_mc3s} {
        if {![dict exists $mc $k]} { mr::die 2 "error: [dict get $mc file]: no figure $k (the Monte Carlo row needs it)" }
    }
    set mcrun ""
    foreach r [lsort [array names runs]] { if {[dict get $runs($r) kind] eq "mc"} { set mcrun $r } }
    if {$mcrun eq "" || ![dict exists $runs($mcrun) $form chunks]} {
        bad $config [mr::line_of $config "*runs(*"] "no Monte Carlo run with '$form {chunks ...}' (the seeds of the figures in [file tail [dict get $mc file]])"
    }
    set chunks [dict get $runs($mcrun) $form chunks]
    set per [expr {[dict exists $runs($mcrun) $form mc_runs] ? [dict get $runs($mcrun) $form mc_runs] : [dict get $bench([dict get $runs($mcrun) bench],fixed) mc_runs]}]
    set want [expr {[llength $chunks] * $per}]
    if {[dict get $mc sqrt.mc_samples] != $want} {
        bad [dict get $mc file] [mr::line_of [dict get $mc file] "*sqrt.mc_samples*"] "[f2 [dict get $mc sqrt.mc_samples] %.0f] samples, but block.tcl's runs($mcrun) ($form form) draws [llength $chunks] seeds x $per = $want: figures of another block.tcl?"
    }
    set mcseeds [list $chunks $per $mcrun]
}
proc seeds_text {} {
    global mcseeds
    lassign $mcseeds chunks per
    set s [expr {[llength $chunks] > 2 && [lindex $chunks end] - [lindex $chunks 0] == [llength $chunks] - 1 ? "[lindex $chunks 0] .. [lindex $chunks end]" : [join $chunks { and }]}]
    return "seed[expr {[llength $chunks] > 1 ? {s} : {}}] $s, $per samples each"
}

# ---- provenance: each .meas file's netlist, engine, conditions ---------------------------------
proc netlist_kind {m} {
    switch -- [dict get $m stage] { pre { return "the schematic's netlist" } pex { return "the extracted C netlist" } rcx { return "the extracted R+C netlist" } default { return "" } }
}
proc sha_short {m} { return [string range [lindex [dict get $m netlist] 1] 0 11] }
proc meas_conds {m} { return [uniq [lmap fc [dict get $m figs] {lindex $fc 1}]] }
# produced STAGES -> one sentence: netlist (by hash), engine, conditions of those stages' files
proc produced {stages} {
    global ml bname mcseeds
    set byhash {}
    set engines {}
    set conds {}
    set mcconds {}
    foreach m $ml {
        if {[dict get $m block] ne $bname || [dict get $m stage] ni $stages || [dict get $m kind] eq "layout"} continue
        dict set byhash "[netlist_kind $m] (sha256 `[sha_short $m]`)" 1
        dict set engines [engine_short [dict get $m engine]] 1
        if {[dict get $m kind] eq "mc"} { lappend mcconds {*}[meas_conds $m] } else { lappend conds {*}[meas_conds $m] }
    }
    if {![dict size $byhash]} { return "" }
    set s "[join [dict keys $byhash] {, }], [join [dict keys $engines] { and }], [conds_text $conds]"
    if {[llength $mcconds]} { append s "; Monte Carlo at [join [uniq $mcconds] {, }], [seeds_text]" }
    return $s
}

# ---- the datasheet ------------------------------------------------------------------------
set md {}
lappend md "# $block(cell) datasheet" ""
set func [expr {[info exists block(function)] ? $block(function) : ""}]
if {$func eq ""} {
    # (block.tcl has no block(function)): the output pins as block(pins) describes them
    set outs {}
    dict for {pin p} $block(pins) { if {[dict get $p dir] eq "output"} { lappend outs "$pin [regsub {^output:\s*} [dict get $p what] {}]" } }
    set func "The output [join $outs {; }]."
}
lappend md "**$block(title)**, kit $block(kit). $func"
lappend md ""
lappend md "Symbol `$block(cell)` (xschem/$block(cell).sym), pins in order: **[join $symorder { }]** (a SPICE call: `X1 [join $symorder { }] $block(cell)`)."
lappend md ""
lappend md {*}$pintab ""

# the signed range: the benches' grid, and the design plan's range against it
set sr {}
dict for {pin vals} $signed { lappend sr "[string totitle $pin] [values_text $vals A]" }
set srtext [join $sr " at "]
if {[info exists vall]} { append srtext "; V(iz) = [join $vall {, }] V" }
set pre_conds [uniq [concat {*}[lmap m $ml {expr {[dict get $m stage] eq "pre" && [dict get $m kind] eq "corners" ? [meas_conds $m] : [continue]}}]]]
set warn {}
set inside {}
set noplan {}
dict for {pin pc} $plancmp {
    lassign $pc verdict keys plo phi slo shi
    if {$verdict eq "none"} { lappend noplan "$pin ([join $keys {, }])"; continue }
    set t "[string totitle $pin] [range_text [list $plo $phi A] {} 0 $pin] ([join $keys {, }])"
    if {$verdict eq "inside"} { lappend inside $t } else { lappend warn "$t, beyond the signed [range_text [list $slo $shi A] {} 0 $pin]" }
}
set post_conds [uniq [concat {*}[lmap m $ml {expr {[dict get $m stage] in {pex rcx} && [dict get $m kind] eq "corners" ? [meas_conds $m] : [continue]}}]]]
set planline "**Signed range.** [expr {$srtext ne {} ? "$srtext, " : {}}]at [conds_text $pre_conds] before layout[expr {[llength $post_conds] ? ", at [conds_text $post_conds] after extraction" : {}}]."
if {[llength $inside]} { append planline " The design plan's (analysis/plan.tsv): [join $inside {; }]: within it." }
if {[llength $noplan]} { append planline " No plan range for [join $noplan {, }] in analysis/plan.tsv." }
lappend md $planline
if {[llength $warn]} {
    lappend md "" "**Warning: the design plan uses more than the cell is signed for**: [join $warn {; }]. The rows below do not cover it."
}
lappend md ""
lappend md "**Bias to feed.** $block(bias)" ""
lappend md "**A bias error.** $block(bias_error)" ""

# supply current
if {[dict size $idd]} {
    set d [dict get $idd pre]
    lassign [extreme $d min] cl vl
    lassign [extreme $d max] ch vh
    set s "**Supply current** (into vdd; $iddfig, the largest over the input grid[expr {[info exists vall] ? " and V(iz)" : ""}] at each condition):"
    if {[dict exists $d $tcond]} { append s " [si [dict get $d $tcond] A] at typical ($tcond);" }
    append s " [range_text [list $vl $vh A] {} 0 idd] over the [dict size $d] pre-layout conditions, the most at **$ch**"
    set post {}
    set pconds {}
    foreach st {pex rcx} {
        set dp [dict get $idd $st]
        if {![dict size $dp]} continue
        lassign [extreme $dp max] c v
        lappend post "$st [si $v A] at $c"
        lappend pconds {*}[dict keys $dp]
    }
    if {[llength $post]} { append s "; after extraction (at [join [uniq $pconds] {, }]) the most: [join $post {, }]" }
    lappend md "$s." ""
} else {
    lappend md "**Supply current**: not measured (block(figures) names no supply-current figure)." ""
}
# area
set arow {}
if {[info exists block(area)]} {
    foreach r $results {
        if {[dict get $r stage] ne "layout"} continue
        if {[dict get [dict get $spec rows [dict get $r id]] figure] eq $block(area)} { set arow $r }
    }
}
if {[dict size $arow]} {
    lappend md "**Area.** [f2 [dict get $arow worst] %.0f] um^2 ([f2 [expr {[dict get $arow worst] / 1e6}] %.4f] mm^2, Magic's cell box of the layout; row [dict get $arow id], limit [spec::limit [dict get $spec rows [dict get $arow id]]])." ""
} else {
    lappend md "**Area.** not measured: the layout was not built in this sign-off[why_missing]." ""
}
# the sign-off's verdict
if {![llength $failed_steps]} {
    lappend md "**Sign-off** ($form form): every step passed ([llength $steps] steps, listed under Verification detail)." ""
} else {
    lappend md "**Sign-off** ($form form): **not passed**: [join [lmap s $steps {expr {[dict get $s status] ne {pass} ? "[dict get $s step] (exit [expr {[dict exists $s code] ? [dict get $s code] : {?}}])" : [continue]}}] {, }]; see the steps under Verification detail." ""
}

# --- the specification rows: limit, worst before and after layout with its condition, margin
lappend md "### Specification rows" ""
lappend md "| row | figure | limit | pre-layout: worst (condition) | extracted C (pex) | extracted R+C (rcx) | least margin | verdict |"
lappend md "|---|---|---|---|---|---|---|---|"
set need_stages {typ {pre pex rcx} pvt {pre pex rcx} mc pre layout layout}
set mcrow ""
foreach id [dict get $spec order] {
    set r [dict get $spec rows $id]
    if {[dict get $r block] ne $bname} continue
    set where [dict get $r where]
    set wk [expr {[string match mc* $where] ? "mc" : $where}]
    if {$wk eq "mc"} { set mcrow $id }
    set cells {}
    set least ""; set lstage ""
    set fails {}
    set missing {}
    foreach st {pre pex rcx} {
        set res [result_of $id [expr {$wk eq "layout" && $st eq "pre" ? "layout" : $st}]]
        if {![dict size $res]} {
            set stn [expr {$wk eq "layout" && $st eq "pre" ? "layout" : $st}]
            if {$stn in [dict get $need_stages $wk] && [dict get $r class] eq "binding"} { lappend missing $stn }
            lappend cells "-"
            continue
        }
        set c [dict get $res corner]
        if {$wk eq "mc"} { append c ", n [f2 [dict get $res samples] %.0f]" }
        lappend cells "[f2 [dict get $res worst]] ($c)"
        if {$least eq "" || [dict get $res margin] < $least} { set least [dict get $res margin]; set lstage [dict get $res stage] }
        if {![dict get $res pass]} { lappend fails "[dict get $res stage][expr {[dict get $res why] ne {} ? ": [dict get $res why]" : {}}]" }
    }
    set verdict [expr {[llength $fails] ? "**FAIL** ([join $fails {, }])" : ($least eq "" ? "not measured" : "pass")}]
    if {[llength $missing] && $least ne ""} { append verdict "; **not measured** at [join $missing {, }]" }
    set mg [expr {$least eq "" ? "-" : "[f2 $least] ([expr {$lstage eq {layout} ? {layout} : $lstage}])"}]
    lappend md "| $id | [dict get $r figure] | [spec::limit $r] | [join $cells { | }] | $mg | $verdict |"
}
lappend md ""
if {$mcrow ne "" && [dict size $mc]} {
    lappend md "Monte Carlo ($mcrow, [dict get $mc cond]): at the worst grid point Ix1/Ix2 = [dict get $mc sqrt.mc_ratio], mean [f2 [dict get $mc sqrt.mc_mean]] %, sigma [f2 [dict get $mc sqrt.mc_sigma]] %, |mean| + 3 sigma [f2 [dict get $mc sqrt.err_mc3s]] %;\
[f2 [dict get $mc sqrt.mc_samples] %.0f] samples ([f2 [dict get $mc sqrt.err_mc3s.n] %.0f] distinct), [seeds_text] (block.tcl runs([lindex $mcseeds 2]), $form form)." ""
}
set prod {}
foreach {stages label} {{pre} "Before layout" {pex rcx} "After extraction"} {
    set p [produced $stages]
    if {$p ne ""} { lappend prod "$label: $p." }
}
if {[dict size $arow]} { lappend prod "Area: [engine_short [lindex [lmap m $ml {expr {[dict get $m kind] eq {layout} ? [dict get $m engine] : [continue]}}] 0]], the cell box of the layout built." }
lappend md "**What produced the figures.** [join $prod { }] Each file with its whole hash: Provenance, below." ""

# --- the schematic --------------------------------------------------------------------------
lappend md "## Schematic" ""
lappend md "!\[$block(cell) schematic ([file tail $schf], xschem)\]($svgrel)" ""
if {[file exists [file join $block(dir) NOTES.md]]} {
    lappend md {Design notes and hand analysis: [NOTES.md](NOTES.md).} ""
}

# --- plots ------------------------------------------------------------------------------------
if {[llength $plots]} {
    lassign $plots ix2txt vnom vends vall pvtid pvtlim cmpid cmplim rowengine
    lassign $gridnote gconds - - gnear
    set rel [file tail $pdir]
    lappend md "## Transfer and error over the signed range" ""
    lappend md "Error = Iz / (1/2 sqrt(Ix1 Ix2)) - 1, Iz the current the cell sinks beyond the bias; Ix1 over its signed range, $ix2txt.\
Points: pvt-pre.rows ([dict get $rowengine pvt-pre.rows]), cmp-pre.rows ([dict get $rowengine cmp-pre.rows]),\
post-rcx.rows ([dict get $rowengine post-rcx.rows]); the worst point called out is the figure of the rows table."
    lappend md ""
    lappend md "!\[Iz against Ix1 at each Ix2\]($rel/transfer.png) !\[the error over the signed grid\]($rel/error_grid.png)"
    lappend md ""
    set gl {}
    foreach gc $gconds {
        lassign $gc c st - - tag
        lappend gl "[expr {$tag eq {typ} ? {typical} : ($st eq {pre} ? "the worst condition of $pvtid before layout" : "its worst after extraction (R+C, thin, dashed)")}] [cond_label $c 0]"
    }
    lappend md "Left: the transfer at [cond_label $tcond 0], V(iz) = $vnom V, with the ideal 1/2 sqrt(Ix1 Ix2) (thin). Right: the error at V(iz) = $vnom V,\
[join $gl {; }]; one shade an Ix2.[expr {[llength $gnear] ? " Dashed: the limits of $pvtid ([join $gnear { , }] %)." : " The limits of $pvtid ([join $pvtlim { .. }] %) lie off the axis: the data come no nearer to them than their own spread."}]"
    lappend md ""
    lappend md "!\[error over the output compliance, pre-layout\]($rel/error_compliance.png) !\[error over the output compliance, extracted R+C\]($rel/error_compliance_rcx.png)"
    lappend md ""
    set cl {}
    foreach st {pre rcx} {
        lassign [dict get $cmpnote $st] c w near
        lappend cl "[expr {$st eq {pre} ? {pre-layout (left)} : {extracted R+C (right)}}] at [cond_label $c 0], the worst condition of $cmpid there ([format %.2f $w] %)"
    }
    set anynear [expr {[llength [lindex [dict get $cmpnote pre] 2]] || [llength [lindex [dict get $cmpnote rcx] 2]]}]
    lappend md "The error over the output compliance, V(iz) = [join $vall {, }] V (one colour a V(iz), dashed the nominal $vnom V; one shade an Ix2):\
[join $cl {; }].[expr {$anynear ? " Dashed grey: the limits of $cmpid ([join $cmplim { .. }] %)." : " The limits of $cmpid ([join $cmplim { .. }] %) lie off the axis."}]"
    lappend md ""
} else {
    lappend md "## Transfer and error over the signed range" ""
    lappend md "No plots: block.tcl has no runs pvt, cmp and post over a bench with the columns [join $plotcols {, }]." ""
}

# ===== verification detail ==============================================================
lappend md "## Verification detail" ""
lappend md "Generated by `flow/signoff.tcl` (form $form) from one sign-off run; every figure above and below is measured by that run.\
The file is rewritten byte for byte the same when no figure changed (no dates or step times here: those stay in the run folder)." ""
lappend md "### Engines" ""
lappend md "[engine_line pre {Pre-layout figures}] [engine_line {pex rcx} {Post-layout figures}]"
if {$engine eq "cace"} {
    lappend md "The sign-off's engine was CACE: every pre-layout figure was also measured by the fallback runner and the two set side by side (below)."
} else {
    lappend md "The sign-off's engine was the fallback runner: CACE was not run."
}
set pre_by [engines_of pre]
if {[dict size $pre_by] == 1 && [lindex [dict keys $pre_by] 0 0] ne $engine} {
    if {$form eq "short" && $engine eq "cace"} {
        lappend md "**Note:** the short form's CACE set covers typical and the extremes only, short of the table's conditions: the pre-layout figures judged come from [engine_text [lindex [dict keys $pre_by] 0]] over the full sweep, CACE's held to them by step agree[why_missing]."
    } else {
        lappend md "**Note:** the sign-off ran with engine $engine, but the pre-layout figures come from [engine_text [lindex [dict keys $pre_by] 0]][why_missing]."
    }
}
lappend md ""

# --- provenance -------------------------------------------------------------------------------
lappend md "### Provenance" ""
lappend md "| file | stage | engine | netlist simulated (sha256) | conditions |" "|---|---|---|---|---|"
foreach m $ml {
    if {[dict get $m block] ne $bname} continue
    set net [expr {[dict exists $m netlist] ? "[netlist_kind $m] `[file tail [lindex [dict get $m netlist] 0]]` `[lindex [dict get $m netlist] 1]`" : "- (the layout)"}]
    set cs [meas_conds $m]
    if {[dict get $m kind] eq "mc" && [llength $mcseeds]} { set cs "[join $cs {, }], [seeds_text]" } else { set cs [conds_text $cs] }
    lappend md "| [file tail [dict get $m file]] | [dict get $m stage] | [engine_short [dict get $m engine]] | $net | $cs |"
}
lappend md ""
# the bench schematics (their views where xschem exported one, else the schematic itself)
set bl {}
set seen {}
foreach r [lsort [array names runs]] {
    set bn [dict get $runs($r) bench]
    if {[dict exists $seen $bn] || ![info exists bench($bn,template)]} continue
    dict set seen $bn 1
    lappend bl [list "bench $bn (runs [join [lmap x [lsort [array names runs]] {expr {[dict get $runs($x) bench] eq $bn ? $x : [continue]}}] {, }])" $bench($bn,template)]
}
if {[info exists xcheck(template)]} { lappend bl [list "the cross-check's bench" $xcheck(template)] }
set bt {}
foreach b $bl {
    lassign $b what sch
    set v [file rootname $sch].svg
    set link [expr {[file exists [file join $block(dir) $v]] ? $v : $sch}]
    lappend bt "$what: \[$sch\]($link)"
}
if {[llength $bt]} { lappend md "Bench schematics: [join $bt {; }]." "" }

# --- per-condition tables ---------------------------------------------------------------------
# cond_matrix TITLE NOTE CELLS -- CELLS a dict condition -> text, as a matrix corner x
# (temperature, supply) when the conditions fill it, else a list
proc cond_matrix {title note cells} {
    global md
    if {![dict size $cells]} return
    set conds [dict keys $cells]
    lappend md "#### $title" ""
    if {$note ne ""} { lappend md $note "" }
    set temps {}; set vdds {}; set corners {}
    foreach c $conds {
        lassign [split $c /] k t s
        if {$k ni $corners} { lappend corners $k }
        if {$t ni $temps} { lappend temps $t }
        if {$s ni $vdds} { lappend vdds $s }
    }
    set temps [lsort -real $temps]; set vdds [lsort -real $vdds]
    if {[llength $corners] * [llength $temps] * [llength $vdds] != [llength $conds]} {
        lappend md "| condition | value |" "|---|---|"
        foreach c $conds { lappend md "| $c | [dict get $cells $c] |" }
        lappend md ""
        return
    }
    set hdr "| corner |"; set sep "|---|"
    foreach t $temps { foreach s $vdds { append hdr " $t C $s V |"; append sep "---|" } }
    lappend md $hdr $sep
    foreach k $corners {
        set row "| $k |"
        foreach t $temps { foreach s $vdds { append row " [expr {[dict exists $cells $k/$t/$s] ? [dict get $cells $k/$t/$s] : {-}}] |" } }
        lappend md $row
    }
    lappend md ""
}
lappend md "### Every pre-layout condition" ""
# the error figures of the table's corner rows, in the table's order
set efigs {}
foreach id [dict get $spec order] {
    set r [dict get $spec rows $id]
    if {[dict get $r block] eq $bname && [dict get $r where] in {typ pvt} && [dict get $r figure] ni $efigs} { lappend efigs [dict get $r figure] }
}
set cells {}
set val {}
foreach fig $efigs {
    foreach {c v} [figs_of pre corners $fig] { dict set val $c,$fig $v; dict set cells $c 1 }
}
dict for {c -} $cells { dict set cells $c [join [lmap fig $efigs {f2 [expr {[dict exists $val $c,$fig] ? [dict get $val $c,$fig] : {}}]}] { / }] }
cond_matrix "Worst Iz error over the grid, % ([join $efigs { / }])" \
    [expr {[info exists vnom] ? "The worst signed error over every Ix1 at every Ix2; sqrt.err at V(iz) = $vnom V, sqrt.err_cmp at the ends of the output compliance, V(iz) = [join $vends { and }] V." : ""}] $cells
if {[dict size $idd]} {
    set d [dict get $idd pre]
    set e [si_exp [lindex [extreme $d max] 1]]
    set cells {}
    dict for {c v} $d { dict set cells $c [si_num $v $e] }
    cond_matrix "Supply current, [si_prefix $e]A ($iddfig)" "The largest over the input grid[expr {[info exists vall] ? " and V(iz) = [join $vall {, }] V" : ""}] at each condition; the most at [lindex [extreme $d max] 0], the least at [lindex [extreme $d min] 0]." $cells
}
if {[dict size $pinv]} {
    set cells {}
    set pins [dict keys $pinv]
    foreach pin $pins {
        lassign [dict get $pinv $pin] - - dlo dhi
        dict for {c v} $dlo { dict lappend cells $c "[format %.3f $v] .. [format %.3f [dict get $dhi $c]]" }
    }
    dict for {c v} $cells { dict set cells $c [join $v { / }] }
    set ext {}
    foreach pin $pins {
        lassign [dict get $pinv $pin] lo hi - - flo fhi
        lappend ext "$pin lowest [format %.3f [lindex $lo 1]] V at [lindex $lo 0], highest [format %.3f [lindex $hi 1]] V at [lindex $hi 0] ($flo, $fhi)"
    }
    cond_matrix "Input pin voltages, V ([join $pins { / }], lowest .. highest)" "Over the input grid[expr {[info exists vall] ? " and V(iz)" : ""}] at each condition: [join $ext {; }]." $cells
}

# --- typical and extremes before and after layout ----------------------------------------
set pfigs $efigs
if {$iddfig ne ""} { lappend pfigs $iddfig }
set post {}
foreach st {pre pex rcx} {
    foreach fig $pfigs {
        if {$fig eq $iddfig} {
            set d [fig_span $st $fig max]
        } else {
            # an error figure: the signed worst as measured (one run a condition)
            set d {}
            foreach {c v} [figs_of $st corners $fig] { dict set d $c $v }
        }
        dict for {c v} $d {
            if {$st eq "pre" && $c ni $showconds} continue
            set pv($c,$st,$fig) $v
            lappend post $c
        }
    }
}
if {[llength $post]} {
    lappend md "### Pre- and post-layout at the typical and extreme corners" ""
    set hdr "| condition |"; set sep "|---|"
    foreach fig $pfigs {
        set u [expr {$fig eq $iddfig ? "uA" : "%"}]
        append hdr " $fig pre-layout ($u) | pex | rcx |"; append sep "---|---|---|"
    }
    lappend md $hdr $sep
    foreach c [lsort -unique $post] {
        set row "| $c |"
        foreach fig $pfigs {
            foreach st {pre pex rcx} {
                set v [expr {[info exists pv($c,$st,$fig)] ? $pv($c,$st,$fig) : {}}]
                if {$fig eq $iddfig && $v ne ""} { set v [expr {$v * 1e6}] }
                append row " [f2 $v [expr {$fig eq $iddfig ? {%.3f} : {%.2f}}]] |"
            }
        }
        lappend md $row
    }
    lappend md ""
}
if {[dict size $mc]} {
    lappend md "### Mismatch Monte Carlo ([dict get $mc cond]; [seeds_text])" ""
    lappend md "| samples | distinct samples | worst grid point Ix1/Ix2 | mean (%) | sigma (%) | abs(mean) + 3 sigma (%) |" "|---|---|---|---|---|---|"
    lappend md "| [f2 [dict get $mc sqrt.mc_samples] %.0f] | [f2 [dict get $mc sqrt.err_mc3s.n] %.0f] | [dict get $mc sqrt.mc_ratio] | [f2 [dict get $mc sqrt.mc_mean]] |\
[f2 [dict get $mc sqrt.mc_sigma]] | [f2 [dict get $mc sqrt.err_mc3s]] |" ""
}

# --- CACE and the fallback ------------------------------------------------------------------
proc step_verdict {name} {
    set s [step_of $name]
    if {![dict size $s]} { return "not recorded in signoff.result" }
    if {[dict get $s status] eq "pass"} { return "pass" }
    set c [expr {[dict exists $s code] ? " (exit [dict get $s code])" : ""}]
    return "**FAIL**$c"
}
lappend md "### CACE and the fallback" ""
if {$engine eq "cace"} {
    set af [file join $run agree.txt]
    set at [string trim [need $af "CACE and the fallback side by side"]]
    set al [split $at \n]
    set summary [string trim [lindex $al end]]
    set tab [lsearch -all -inline -glob $al |*]
    if {![llength $tab] || ![regexp {figures side by side} $summary]} {
        bad $af [llength $al] "expected the table and a last line 'N figures side by side; ...'"
    }
    lappend md "Every pre-layout figure measured by CACE and by the fallback runner `flow/bench.tcl` at the same\
condition (`flow/cace_compare.tcl`; step agree: [step_verdict agree]): [scrub $summary]."
    lappend md "" "<details><summary>the [expr {[llength $tab] - 2}] figures side by side</summary>" "" {*}[lmap l $tab {scrub $l}] "" "</details>" ""
} else {
    lappend md "CACE was not run: the sign-off's engine was the fallback runner `flow/bench.tcl` (CACE not installed,\
or MR_ENGINE=fallback), so there is nothing to set side by side." ""
}

# --- cross-check -----------------------------------------------------------------------------
# xsection FILE STEP WHAT -- the report of one cross-check step (flow/crosscheck.tcl)
proc xsection {xf step what} {
    global md sres
    set xt [string trimright [scrub [need $xf "the independent cross-check ($what)"]]]
    if {[string trim $xt] eq ""} { bad $xf 1 "empty" }
    set xs [step_of $step]
    if {![dict size $xs]} { bad $sres 1 "no $step step (the cross-check, $what)" }
    lappend md "#### $what" ""
    lappend md "Step $step: [step_verdict $step]."
    if {[dict get $xs status] ne "pass"} {
        lappend md "**The cross-check did not pass**: its figures are not confirmed by the independent bench. What it said:"
    }
    lappend md ""
    set xl [split $xt \n]
    set hi [lsearch -regexp $xl {^\s*figure\s+condition}]
    if {$hi < 0} {
        # no table (e.g. NOT JUDGED): the file as it is
        lappend md "```" {*}$xl "```" ""
        return
    }
    set vl [lsearch -inline -regexp $xl {^verdict:}]
    if {$vl ne ""} { lappend md "Verdict: [string trim [string range $vl 8 end]]." "" }
    set end [lsearch -start $hi -exact $xl ""]
    if {$end < 0} { set end [llength $xl] }
    lappend md "```" {*}[lrange $xl $hi [expr {$end - 1}]] "```" ""
    set rest [lrange $xl $end end]
    while {[llength $rest] && [string trim [lindex $rest 0]] eq ""} { set rest [lrange $rest 1 end] }
    if {[llength $rest]} {
        lappend md "<details><summary>tolerances and their reasons</summary>" "" "```" {*}$rest "```" "" "</details>" ""
    }
}
lappend md "### Cross-check" ""
lappend md "Every figure recomputed by a bench of another construction (`flow/crosscheck.tcl`): the\
pre-layout figures, and the post-layout ones on the same extracted netlists." ""
xsection [file join $run xcheck.txt] xcheck "pre-layout"
foreach st {pex rcx} {
    set what "after extraction, [expr {$st eq "pex" ? "C" : "R+C"}] ($st)"
    # a sign-off that ran the step must have its report; one that did not run it says so
    if {[dict size [step_of xcheck_$st]] || [file exists [file join $run xcheck-$st.txt]]} {
        xsection [file join $run xcheck-$st.txt] xcheck_$st $what
    } else {
        lappend md "#### $what" "" "Not run in this sign-off (no step xcheck_$st)." ""
    }
}

# --- layout -----------------------------------------------------------------
lappend md "### Layout and sign-off" ""
set b [layres build]
set area ""
if {[dict exists $b detail area_um2]} { set area [dict get $b detail area_um2] }
lappend md "| item | result |" "|---|---|"
set karea ""
if {[dict exists $b detail area_klayout_um2]} { set karea [dict get $b detail area_klayout_um2] }
lappend md "| cell area | [f2 $area %.0f] um^2 ([f2 [expr {$area eq {} ? {} : $area / 1e6}] %.4f] mm^2)[expr {$karea eq {} ? {} : "; again from the GDS (KLayout's bounding box): [f2 $karea %.0f] um^2, [f2 [expr {100.0 * ($karea - $area) / $area}] %+.2f] % (the build step stops beyond 2 %)"}] |"
foreach {name label} {drc "Magic DRC, drc(full)" kdrc "KLayout sky130A_mr.drc (feol, beol, offgrid)" \
                      lvs "LVS, netgen with sky130A_setup.tcl" ring "guard-ring check (every NMOS gate inside a closed p-tap ring, every PMOS gate inside a closed n-tap ring, each ring contacted and tied to its supply pin)" \
                      match "matching check (common centroid, unit counts, orientation, end dummies)"} {
    set r [layres $name]
    if {![dict size $r]} {
        set s [step_of $name]
        lappend md "| $label | [expr {[dict size $s] ? "**[dict get $s status]**, no result file" : "not run"}] |"
        continue
    }
    set extra ""
    if {$name eq "lvs" && [dict exists $r detail verdict]} { set extra " ([dict get $r detail verdict])" }
    lappend md "| $label | [dict get $r status], [dict get $r errors] errors$extra |"
}
lappend md ""
lappend md "### Sign-off steps" ""
lappend md "| step | verdict |" "|---|---|"
foreach s $steps { lappend md "| [dict get $s step] | [expr {[dict get $s status] eq {pass} ? {pass} : {**FAIL**}}] |" }
lappend md ""

# ---- write: the plots and the markdown into new files, then each renamed into place (an error
# leaves the files already there as they were)
if {[llength $pngs]} { file mkdir $pdir }
set fresh {}
foreach {png o ser} $pngs {
    if {[catch {plot::png $png.new $o $ser} err]} {
        file delete -force {*}[lmap x $fresh {string cat $x .new}] $png.new
        mr::die 2 "error: $png: $err"
    }
    lappend fresh $png
}
if {[catch {
    set f [open $outmd.new w]
    puts $f [join [lrange $md 0 end-1] \n]
    close $f
} err]} {
    file delete -force {*}[lmap x $fresh {string cat $x .new}] $outmd.new
    mr::die 2 "error: $outmd: cannot write: $err"
}
foreach x [list {*}$fresh $outmd] { file rename -force $x.new $x }
# the plots of an older writer (another name) are no plot of this datasheet
foreach x [glob -nocomplain -directory $pdir *.png] {
    if {[file tail $x] ni $plotnames} { file delete $x }
}
puts "wrote $outmd[expr {[llength $plots] ? " and [llength $plotnames] plots in $pdir" : ""}]"
