#!/usr/bin/env tclsh
# bench.tcl -- run one of a block's bench runs (CACE-style templates filled by us).
#
#   tclsh flow/bench.tcl BLOCK RUN RUNDIR ?-form short|long? ?-stage pre|pex|rcx?
#                        ?-dut NETLIST? ?-xschem DIR? ?-config FILE?
#
# RUN is a key of runs() in blocks/BLOCK/block.tcl. The bench schematic is netlisted
# by xschem, every CACE{name} is filled from the block's values and the condition,
# one ngspice process runs per condition (one thread each, $MR_JOBS at a time), and
# the block's measure proc turns the data files into figures: RUNDIR/RUN-STAGE.meas.
# -dut replaces the schematic subckt of the cell by an extracted netlist (post-layout);
# -xschem takes the schematics from another folder (planted faults work on copies).

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] kit.tcl]

proc usage {} {
    mr::die 2 "usage: tclsh flow/bench.tcl BLOCK RUN RUNDIR ?-form short|long? ?-stage pre|pex|rcx? ?-dut NETLIST? ?-xschem DIR? ?-config FILE?"
}
if {[llength $argv] < 3} usage
lassign $argv blk run rundir
array set opt {-form short -stage pre -dut "" -xschem "" -config ""}
foreach {k v} [lrange $argv 3 end] {
    if {![info exists opt($k)] || $v eq ""} usage
    set opt($k) $v
}
if {$opt(-form) ni {short long}} { mr::die 2 "error: -form must be short or long, not '$opt(-form)'" }
if {$opt(-stage) ni {pre pex rcx}} { mr::die 2 "error: -stage must be pre, pex or rcx, not '$opt(-stage)'" }
if {$opt(-dut) ne "" && ![file exists $opt(-dut)]} { mr::die 2 "error: $opt(-dut): extracted netlist not found" }

# every path a tool is handed must be one it can take (capitals and dots are fine)
set rundir [file normalize $rundir]
mr::check_path $rundir "run folder"
if {$opt(-dut) ne ""} { mr::check_path [file normalize $opt(-dut)] "-dut netlist" }

set config [mr::load_block $blk $opt(-config)]
set kitname [kit::select $block(kit)]
kit::require $kitname
if {![info exists runs($run)]} {
    mr::die 2 "error: $config: no run '$run' (runs: [join [lsort [array names runs]] {, }])"
}
set R $runs($run)
set bname [dict get $R bench]
set xdir [expr {$opt(-xschem) ne "" ? [file normalize $opt(-xschem)] : [file join $block(dir) xschem]}]
set template [file join $xdir [file tail $bench($bname,template)]]
if {![file exists $template]} { mr::die 2 "error: $config: bench template $template not found" }

# ---- conditions ------------------------------------------------------------
proc cartesian {sweep} {
    set out [list {}]
    foreach {k vals} $sweep {
        set next {}
        foreach c $out { foreach v $vals { lappend next [dict merge $c [dict create $k $v]] } }
        set out $next
    }
    return $out
}
set conds {}
if {[dict exists $R sweep]} {
    set conds [cartesian [dict get $R sweep]]
} elseif {[dict exists $R conditions]} {
    foreach which [dict get $R conditions] {
        switch -- $which {
            typical  { lappend conds $block(typical) }
            extremes { foreach c $block(extremes) { lappend conds $c } }
            default  { mr::die 2 "error: $config:[mr::line_of $config *$which*]: unknown condition set '$which'" }
        }
    }
} else {
    mr::die 2 "error: $config:[mr::line_of $config "*runs($run)*"]: run '$run' has neither sweep nor conditions"
}

# every corner must be a section of the kit's model library
set libfile [kit::path spicelib]
set sections {}
set f [open $libfile]
while {[gets $f l] >= 0} { if {[regexp {^\.lib\s+(\S+)\s*$} $l -> s]} { lappend sections $s } }
close $f
foreach c $conds {
    set corner [dict get $c corner]
    if {$corner ni $sections} {
        mr::die 2 "error: $config:[mr::line_of $config "*$corner*"]: unknown corner '$corner' (kit $kitname has: [join $sections { }])"
    }
    foreach k {temperature vdd} {
        if {![string is double -strict [dict get $c $k]]} {
            mr::die 2 "error: $config:[mr::line_of $config "*[dict get $c $k]*"]: $k '[dict get $c $k]' is not a number"
        }
    }
}

# values: fixed, then the form's grid, then the run's form-specific values
set values [dict merge $bench($bname,fixed) $bench($bname,$opt(-form))]
if {[dict exists $R $opt(-form)]} { set values [dict merge $values [dict get $R $opt(-form)]] }
set chunks {0}
if {[dict exists $values chunks]} { set chunks [dict get $values chunks] }

# the data files carry no header (CACE reads every token as a number): the block names the columns
if {![info exists bench($bname,columns)] || [llength $bench($bname,columns)] == 0} {
    mr::die 2 "error: $config:[mr::line_of $config "*bench($bname,*"]: bench($bname,columns) is not set (the names of the data file's columns)"
}
set columns $bench($bname,columns)

# ---- netlist the bench ------------------------------------------------------
set simdir [file join $rundir $run-$opt(-stage)]
file delete -force $simdir
file mkdir $simdir
set net [mr::xschem_netlist $template [file join $simdir netlist] sim]
set f [open $net]; set deck [read $f]; close $f
if {$opt(-dut) ne ""} {
    set cell $block(cell)
    set re "\n\\.subckt $cell .*?\n\\.ends\[^\n\]*\n"
    if {![regsub $re $deck "\n.include [file normalize $opt(-dut)]\n" deck]} {
        mr::die 1 "error: $net: no .subckt $cell to replace by $opt(-dut)"
    }
}

# ---- one deck per condition (x chunk) ----------------------------------------
proc condname {c} { return "[dict get $c corner]/[dict get $c temperature]/[dict get $c vdd]" }
set cmds {}
set jobs {}
set n 0
foreach c $conds {
    foreach seed $chunks {
        incr n
        set v [dict merge $values $c]
        if {$seed != 0} { dict set v seed $seed }
        dict set v PDK_ROOT $env(PDK_ROOT)
        dict set v PDK $kitname
        dict set v simpath $simdir
        dict set v filename $bname
        dict set v N $n
        set d $deck
        dict for {k val} $v { set d [string map [list "CACE\{$k\}" $val] $d] }
        if {[regexp {CACE\{([^\}]*)\}} $d -> missing]} {
            mr::die 2 "error: $template: placeholder CACE{$missing} has no value in $config"
        }
        set file [file join $simdir ${bname}_$n.spice]
        set fo [open $file w]; puts -nonewline $fo $d; close $fo
        set expect [expr {[dict get $v mc_runs] * [llength [dict get $v ratios]]}]
        lappend jobs [list $n [condname $c] [file join $simdir ${bname}_$n.data] $expect]
        lappend cmds [list ngspice -b -o [file join $simdir ${bname}_$n.log] $file]
    }
}
set t0 [clock milliseconds]
set rcs [mr::pool $cmds]
set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
puts "bench $blk/$run ($opt(-stage), $opt(-form)): [llength $cmds] ngspice processes, [mr::jobs] at a time, ${dt} s"

# ---- read data, measure -----------------------------------------------------
# Fail closed: every line of a data file must hold exactly the block's columns, each a
# finite number, and a file must hold exactly the expected number of rows.
set numre {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
set results {}
array set byc {}
set order {}
foreach j $jobs rc $rcs {
    lassign $j n cname data expect
    set log [file rootname $data].log
    if {![file exists $data]} { mr::die 1 "error: run $n ($cname) wrote no data (exit $rc); see $log" }
    set f [open $data]; set rows {}; set ln 0
    while {[gets $f l] >= 0} {
        incr ln
        if {[catch {llength $l} nt] || $nt != [llength $columns]} {
            close $f
            mr::die 1 "error: $data:$ln: [expr {[string is integer $nt] ? $nt : "unreadable"}] fields, expected [llength $columns] ($columns): '$l'"
        }
        set r {}
        foreach k $columns x $l {
            if {![regexp $numre $x]} {
                close $f
                mr::die 1 "error: $data:$ln: column $k is '$x', not a number"
            }
            dict set r $k $x
        }
        lappend rows $r
    }
    close $f
    if {[llength $rows] != $expect} {
        mr::die 1 "error: $data: [llength $rows] rows, expected $expect (run $n, $cname); see $log"
    }
    if {![info exists byc($cname)]} { lappend order $cname; set byc($cname) {} }
    lappend byc($cname) {*}$rows
}
foreach c $order { lappend results $c $byc($c) }
set figs [measure $run $results]

set kind [dict get $R kind]
set meas [file join $rundir $run-$opt(-stage).meas]
set fo [open $meas w]
puts $fo "# block $block(name) run $run stage $opt(-stage) form $opt(-form) processes [llength $cmds]"
puts $fo "block $block(name)"
puts $fo "stage $opt(-stage)"
puts $fo "kind $kind"
puts $fo "typical [condname $block(typical)]"
foreach fig $figs { puts $fo "fig $fig" }
close $fo
puts "wrote $meas"
