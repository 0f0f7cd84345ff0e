#!/usr/bin/env tclsh
# cace.tcl -- run a block's CACE datasheet with the pinned CACE, read CACE's verdict from its
# own result files, and turn CACE's data files into the flow's figures (.meas, .rows).
#
#   tclsh flow/cace.tcl BLOCK ?-form long|short? ?-out DIR? ?-params NAMES?
#
# -params: only these parameters of the datasheet (CACE's -p), e.g. for the race of
# flow/cace_compare.tcl. -sheet FILE: run that datasheet as it is (the tests' planted ones;
# its figures are no sign-off).
#
# -form long: the committed datasheet blocks/BLOCK/cace/KIT.yaml, which must be the one
# flow/cace_sheet.tcl writes from today's table and block.tcl (a stale one is refused);
# -form short: the CI set, written by flow/cace_sheet.tcl into the run folder.
# CACE writes beside its datasheet (netlist/, runs/): it runs on a copy in DIR that mirrors the
# checkout (DIR/work/blocks/BLOCK/{xschem,cace}, DIR/work/flow/cace), with HOME, the
# matplotlib and cache folders in DIR (an empty or unset HOME is fine).
#
# The verdict is CACE's own: DIR/runs/RUN_*/summary.md, one line a parameter result, read
# for every parameter of the datasheet; CACE's exit code is not trusted (it exits 0 on an
# invalid datasheet). The figures: each parameter's run folders (conditions.yaml, the data
# file) go through the block's measure proc into DIR/RUN-pre.meas and DIR/RUN-pre.rows, the
# files flow/bench.tcl writes, with 'engine cace VERSION', 'kit KIT' and 'netlist PATH SHA256':
# the DUT netlist CACE simulated, as its run folders say (CACE{DUT_path} in conditions.yaml:
# CACE's own netlist of the schematic, in the copy DIR/work), and its sha256.
# Exit: 0 every parameter Pass; 1 a parameter Fail; 2 bad input; 3 nokit; 4 not judged (CACE
# missing, no or unreadable summary, a parameter absent or Error/Unknown/Skip, a data file
# missing or malformed).

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] kit.tcl]
source [file join [file dirname [info script]] cace_sheet.tcl]

proc usage {} { mr::die 2 "usage: tclsh flow/cace.tcl BLOCK ?-form long|short? ?-out DIR? ?-params NAMES? ?-sheet FILE?" }
if {[llength $argv] < 1} usage
set blk [lindex $argv 0]
array set opt [list -form long -out "" -params "" -sheet ""]
foreach {k v} [lrange $argv 1 end] {
    if {![info exists opt($k)] || $v eq ""} usage
    set opt($k) $v
}
if {$opt(-form) ni {long short}} { mr::die 2 "error: -form must be long or short, not '$opt(-form)'" }
set config [mr::load_block $blk]
set kitname [kit::select $block(kit)]
kit::require $kitname
if {$opt(-out) eq ""} { set opt(-out) [file join $mr::root build $block(name) cace] }
set out [mr::check_path [file normalize $opt(-out)] "the run folder"]
set cace_bin [mr::cace_bin cace]
set version [mr::cace_version]

# ---- the datasheet and the copy CACE runs on -----------------------------------------
set sheet [file join $block(dir) cace $kitname.yaml]
if {$opt(-sheet) ne ""} {
    set f [file normalize $opt(-sheet)]
    if {![file readable $f]} { mr::die 2 "error: $f: no such datasheet" }
    set text [mr::slurp $f]
} elseif {$opt(-form) eq "long"} {
    if {![file exists $sheet]} { mr::die 2 "error: $sheet: no CACE datasheet (make cace-sheet writes it)" }
    if {[mr::slurp $sheet] ne [sheet::write long $kitname]} {
        mr::die 2 "error: $sheet: stale: it is not what flow/cace_sheet.tcl writes from spec/spec.tsv and $config (make cace-sheet)"
    }
    set text [mr::slurp $sheet]
} else {
    set text [sheet::write short $kitname]
}
# what this step writes, deleted first (and nothing else of the folder)
file mkdir $out
file delete -force [file join $out work] [file join $out home] [file join $out runs] [file join $out cace.log] \
    [file join $out cace-values.txt] {*}[glob -nocomplain -directory $out *-pre.meas *-pre.rows]
set work [file join $out work]
set bwork [file join $work blocks $block(name)]
file mkdir [file join $bwork cace] [file join $work flow] [file join $out home] [file join $out runs]
file copy [file join $block(dir) xschem] [file join $bwork xschem]
file copy [file join $mr::root flow cace] [file join $work flow cace]
set ds [file join $bwork cace $kitname.yaml]
mr::spit $ds $text

# ---- run CACE ------------------------------------------------------------------------
set home [file join $out home]
set log [file join $out cace.log]
set cmd [list env -C [file join $bwork cace] HOME=$home MPLCONFIGDIR=[file join $home mpl] \
    XDG_CACHE_HOME=[file join $home cache] XDG_CONFIG_HOME=[file join $home config] \
    PYTHONDONTWRITEBYTECODE=1 PDK_ROOT=$env(PDK_ROOT) PDK=$kitname \
    $cace_bin [file tail $ds] --no-progress-bar --no-plot -s schematic -j [mr::jobs] \
    --run-path [file join $out runs]]
if {$opt(-params) ne ""} { lappend cmd -p {*}$opt(-params) }
set t0 [clock milliseconds]
set rc [mr::run $log {*}$cmd]
set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
puts "cace $blk ($opt(-form)): CACE $version, [mr::jobs] jobs, ${dt} s (exit $rc, not trusted: the verdict is read from summary.md)"

# ---- CACE's verdict ----------------------------------------------------------------------
proc judge_fail {msg} {
    global log
    puts stderr "cace: NOT JUDGED: $msg (CACE's log: $log)"
    exit 4
}
set rdirs [glob -nocomplain -type d [file join $out runs RUN_*]]
if {[llength $rdirs] != 1} { judge_fail "expected one CACE run folder in $out/runs, found [llength $rdirs]" }
set rdir [lindex $rdirs 0]
set summary [file join $rdir summary.md]
if {![file exists $summary] || [file size $summary] == 0} { judge_fail "$summary: missing or empty" }
# the datasheet's parameters, as CACE's reader sees them: name -> display
set params {}
foreach r [sheet::read $ds] {
    if {[lindex $r 0] eq "param"} { dict set params [lindex $r 1] [lindex $r 2] }
}
if {![dict size $params]} { judge_fail "$ds: CACE's reader finds no parameter" }
set allparams $params
if {$opt(-params) ne ""} {
    foreach p $opt(-params) { if {![dict exists $params $p]} { mr::die 2 "error: $ds: no parameter '$p'" } }
    set params [dict filter $params script {k v} {expr {$k in $opt(-params)}}]
}
# summary lines: | display | tool | result | minlim | min | typ target | typ | maxlim | max | status |
set status {}
set cvals {}
set ln 0
foreach l [split [mr::slurp $summary] \n] {
    incr ln
    if {![string match "|*|" [string trim $l]]} continue
    set cells [lmap c [lrange [split [string trim $l] |] 1 end-1] {string trim $c}]
    if {[llength $cells] != 10} continue
    lassign $cells disp tool res
    set st [lindex $cells 9]
    if {$disp in {Parameter} || [string match :-* $disp]} continue
    if {$disp eq "" && [info exists lastdisp]} { set disp $lastdisp }
    set lastdisp $disp
    dict lappend status $disp [list $res [lindex [split $st] 0] $ln]
    # CACE's own minimum and maximum of the result (values as '0.816 %', '30.000 samples')
    dict set cvals $disp $res [list [lindex [lindex $cells 4] 0] [lindex [lindex $cells 8] 0] $ln]
}
set verdict pass
set lines {}
dict for {name disp} $params {
    if {![dict exists $status $disp]} { judge_fail "$summary: parameter $name ($disp) has no line" }
    foreach s [dict get $status $disp] {
        lassign $s res st ln
        switch -- $st {
            Pass { }
            Fail { set verdict fail }
            default { judge_fail "$summary:$ln: parameter $name ($disp) result $res: '$st', not Pass or Fail" }
        }
        lappend lines [format "  %-22s %-12s %s" $disp $res $st]
    }
}
foreach disp [dict keys $status] {
    if {$disp ni [dict values $allparams]} { judge_fail "$summary: a line for '$disp', which is no parameter of $ds" }
    if {$disp ni [dict values $params]} {
        foreach s [dict get $status $disp] {
            if {[lindex $s 1] ne "Skip"} { judge_fail "$summary:[lindex $s 2]: '$disp' was not asked for, yet it is '[lindex $s 1]', not Skip" }
        }
    }
}

# ---- CACE's data -> the flow's figures ---------------------------------------------------
# each parameter's folder: run_K/conditions.yaml and run_K/TEMPLATE_K.data (a collated Monte
# Carlo: run_K/run_J/..., one a seed)
proc yaml_scalars {file} {
    set d {}
    foreach l [split [mr::slurp $file] \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*):\s*(.*)$} $l -> k v]} {
            set v [string trim $v]
            if {[regexp {^'(.*)'$} $v -> x]} { set v [string map {'' '} $x] }
            dict set d $k $v
        }
    }
    return $d
}
set numre {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
array set byrun {}
set spec [spec::parse [file join $mr::root spec spec.tsv]]
set pnames [dict keys $params]
foreach name $pnames {
    set disp [dict get $params $name]
    set id [lindex $disp 0]
    # the parameter's display is its row's id (then, in the short form, the condition); the
    # row's figure -> its run
    if {![dict exists [dict get $spec rows] $id]} { judge_fail "$ds: parameter $name shows '$id', no row of spec/spec.tsv" }
    set fig [dict get [dict get $spec rows] $id figure]
    set run [dict get $cace($fig) run]
    set bname [dict get $runs($run) bench]
    set columns $bench($bname,columns)
    set pdir [file join $rdir parameters $name]
    set cfiles [lsort [glob -nocomplain [file join $pdir run_* conditions.yaml] [file join $pdir run_* run_* conditions.yaml]]]
    if {![llength $cfiles]} { judge_fail "$pdir: no run folders" }
    foreach cf $cfiles {
        set d [file dirname $cf]
        set c [yaml_scalars $cf]
        foreach k {corner temperature vdd N filename DUT_path} {
            if {![dict exists $c $k]} { judge_fail "$cf: no '$k'" }
        }
        # the DUT netlist this run simulated (CACE{DUT_path}, CACE's netlist of the schematic in
        # its copy: work/blocks/BLOCK/netlist/schematic/CELL.spice), recorded in the .meas
        dict set dutpaths($run) [dict get $c DUT_path] $cf
        set cname [dict get $c corner]/[dict get $c temperature]/[dict get $c vdd]
        set data [file join $d [dict get $c filename]_[dict get $c N].data]
        if {![file exists $data] || [file size $data] == 0} { judge_fail "$data: missing or empty" }
        set rows {}
        set n 0
        foreach l [split [string trimright [mr::slurp $data] \n] \n] {
            incr n
            if {[catch {llength $l} nf] || $nf != [llength $columns]} { judge_fail "$data:$n: [expr {[string is integer $nf] ? $nf : "unreadable"}] fields, expected [llength $columns]" }
            set r {}
            foreach k $columns x $l {
                if {![regexp $numre $x]} { judge_fail "$data:$n: column $k is '$x', not a number" }
                dict set r $k $x
            }
            lappend rows $r
        }
        lappend prows($name) $cname $rows
        # a condition measured by two parameters (typ and pvt) is taken once
        if {![info exists byrun($run,$cname)] || [info exists fromparam($run,$cname)] && $fromparam($run,$cname) eq $name} {
            lappend byrun($run,$cname) {*}$rows
            set fromparam($run,$cname) $name
        }
        dict set order($run) $cname 1
    }
}
foreach run [lsort [array names order]] {
    set results {}
    foreach cname [dict keys $order($run)] { lappend results $cname $byrun($run,$cname) }
    set figs [measure $run $results]
    set bname [dict get $runs($run) bench]
    set kind [dict get $runs($run) kind]
    set tc [dict get $block(typical) corner]/[dict get $block(typical) temperature]/[dict get $block(typical) vdd]
    # one DUT netlist for all of a run's figures, there now, and its bytes
    if {[dict size $dutpaths($run)] != 1} { judge_fail "the runs of '$run' simulated [dict size $dutpaths($run)] DUT netlists: [join [dict keys $dutpaths($run)] {, }]" }
    set dut [lindex [dict keys $dutpaths($run)] 0]
    if {[catch {mr::sha256_file $dut} dutsha]} { judge_fail "the DUT netlist CACE simulated ([dict get $dutpaths($run) $dut]): $dutsha" }
    set fo [open [file join $out $run-pre.meas] w]
    puts $fo "# block $block(name) run $run stage pre form $opt(-form), from CACE's data files ($rdir)"
    puts $fo "engine cace $version"
    puts $fo "kit $kitname"
    puts $fo "netlist $dut $dutsha"
    puts $fo "block $block(name)"
    puts $fo "stage pre"
    puts $fo "kind $kind"
    puts $fo "typical $tc"
    foreach fig $figs { puts $fo "fig $fig" }
    close $fo
    set fo [open [file join $out $run-pre.rows] w]
    puts $fo "# engine cace $version block $block(name) run $run stage pre form $opt(-form)"
    puts $fo "columns condition $bench($bname,columns)"
    foreach {cname rows} $results { foreach r $rows { puts $fo "$cname [dict values $r]" } }
    close $fo
    puts "wrote [file join $out $run-pre.meas]"
}
# ---- CACE's own numbers against ours -----------------------------------------------------
# Each parameter's minimum and maximum as CACE's summary prints them (3 decimals) must be ours:
# a data column (err) recomputed from the other columns by the block's cace_value proc, a
# script's result (the Monte Carlo, computed by flow/cace/mc3s.py) the figure the block's measure
# proc gives (Tcl). A difference means one of the two reads CACE's data wrongly: not judged.
set clines {}
dict for {name disp} $params {
    set fig [dict get [dict get $spec rows] [lindex $disp 0] figure]
    set m $cace($fig)
    set run [dict get $m run]
    set pairs [list [dict get $m result] $fig]
    if {[dict exists $m count]} { lappend pairs [dict get $m count] $fig.n }
    foreach {res f} $pairs {
        if {![dict exists $cvals $disp $res]} { judge_fail "$summary: no line for $disp result $res" }
        lassign [dict get $cvals $disp $res] cmin cmax ln
        if {[dict exists $m script]} {
            set ours [lmap x [measure $run $prows($name)] {expr {[lindex $x 0] eq $f ? [lindex $x 2] : [continue]}}]
            if {[llength $ours] != 1} { judge_fail "measure gives [llength $ours] values of $f for $name" }
            set omin [set omax [lindex $ours 0]]
        } else {
            set vals {}
            foreach {c rows} $prows($name) { foreach r $rows { lappend vals [cace_value $res $r] } }
            set omin [tcl::mathfunc::min {*}$vals]
            set omax [tcl::mathfunc::max {*}$vals]
        }
        foreach which {min max} {
            set cv [set c$which]
            set ov [set o$which]
            if {![string is double -strict $cv]} {
                # CACE prints a value only for a side with a limit
                continue
            }
            set ok [expr {abs($cv - $ov) <= 0.0006 + 1e-3 * abs($ov)}]
            lappend clines [format "  %-26s %-11s %s CACE %s ours %.4f %s" $disp $res $which $cv $ov [expr {$ok ? "same" : "DIFFERENT"}]]
            if {!$ok} { judge_fail "$summary:$ln: $disp $res: CACE's $which is $cv, ours (from its data files) [format %.4f $ov]" }
        }
    }
}
puts "CACE's own minimum/maximum against ours (recomputed from its data files):"
puts [join $clines \n]
mr::spit [file join $out cace-values.txt] "[join $clines \n]\n"
puts "CACE $version verdict ([file tail $rdir]/summary.md):"
puts [join $lines \n]
puts "cace $blk: [expr {$verdict eq "pass" ? "pass" : "FAIL"}]"
exit [expr {$verdict eq "pass" ? 0 : 1}]
