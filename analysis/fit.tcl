#!/usr/bin/env tclsh
# fit.tcl -- square-law fits of the kits' long-channel devices, driven through ngspice.
#
#   tclsh analysis/fit.tcl ?-out RUNDIR? ?-tsv FILE?
#
# For each device of fit::devices (analysis/devices.tcl) at each of its corners and
# temperatures, ngspice sweeps the drain current of a diode-connected device (drain tied to
# gate: Vds = Vgs, always in saturation) and this file fits it to the paper's square law
#     Id = beta/2 (Vgs - Vth)^2                 (reference paper, eq. 1 and its Fig. 4 text)
# choosing the Vth and beta that give the widest current range in which the law holds to
# within 1 % (the paper's criterion: "accurate to within 1 % for drain currents ranging from
# 5.6 uA to more than 135 uA"). The same process also sweeps the body bias (Vsb = 0.25, 0.5,
# 1.0 V: threshold shift, body factor gamma) and the drain voltage at fixed gate voltage
# (channel-length modulation, lambda), which the design plan needs.
#
# One ngspice process a kit and corner (the model load is the cost: temperatures loop inside
# it), one thread each, spread over the cores. Output: the fit table FILE (default
# RUNDIR/fits.tsv) and the sweeps RUNDIR/<kit>/<corner>/*.txt, which the report plots.
#
# Sourced (not run), it only defines the fit:: procs (analysis/plan.tcl and the tests use them).

set _fitdir [file dirname [file normalize [info script]]]
source [file join $_fitdir .. flow common.tcl]
source [file join $_fitdir .. flow kit.tcl]
source [file join $_fitdir devices.tcl]

namespace eval fit {
    # the 1 % window of the paper
    variable tol 0.01
    # sweep step of Vgs, V (5 mV: the window's edges to ~1 % of their current)
    variable step 0.005
}

# fit::deck KIT CORNER DEVICES TEMPS -> the text of one ngspice deck (run in its own folder;
# data files are written there with relative lower-case names: ngspice lower-cases paths
# held in variables, ../shared/notes/sky130.md)
proc fit::deck {kitname corner devs temps} {
    variable step
    set lib [kit::path spicelib]
    set d "* square-law fit sweeps: $kitname $corner\n"
    switch -- $kitname {
        sky130A    { append d ".lib $lib $corner\n" }
        ihp-sg13g2 { append d ".lib cornerMOShv.lib $corner\n" }
        default    { error "fit::deck: no deck for kit '$kitname'" }
    }
    set ctl ".control\nset num_threads=1\n"
    foreach dev $devs {
        set n [dict get $dev name]
        set s [expr {[dict get $dev type] eq "n" ? 1 : -1}]
        set vmax [dict get $dev vmax]
        # diode-connected device: gate = drain; the source at 0, the bulk at -s*Vsb (Vb source)
        append d "Vg_$n g_$n 0 0\nVb_$n b_$n 0 0\n"
        append d "X_$n g_$n g_$n 0 b_$n [fit::instance $dev]\n"
        # lambda: gate at a fixed voltage, drain swept
        append d "Vgl_$n gl_$n 0 [expr {$s * [dict get $dev vgs_lambda]}]\nVdl_$n dl_$n 0 0\n"
        append d "Xl_$n dl_$n gl_$n 0 0 [fit::instance $dev]\n"
        foreach t $temps {
            set tt [string map {- m} $t]
            append ctl "option temp=$t\n"
            append ctl "alter Vb_$n dc = 0\n"
            append ctl "dc Vg_$n 0 [expr {$s * $vmax}] [expr {$s * $step}]\n"
            append ctl "wrdata ${n}_${tt}_id.txt i(Vg_$n)\n"
            foreach vsb {0.25 0.5 1.0} {
                append ctl "alter Vb_$n dc = [expr {-$s * $vsb}]\n"
                append ctl "dc Vg_$n 0 [expr {$s * $vmax}] [expr {$s * $step * 2}]\n"
                append ctl "wrdata ${n}_${tt}_vsb[string map {. p} $vsb].txt i(Vg_$n)\n"
            }
            append ctl "alter Vb_$n dc = 0\n"
            append ctl "dc Vdl_$n 0 [expr {$s * $vmax}] [expr {$s * 0.05}]\n"
            append ctl "wrdata ${n}_${tt}_lambda.txt i(Vdl_$n)\n"
        }
    }
    append ctl "quit\n.endc\n"
    append d $ctl ".end\n"
    return $d
}

# the instance text of a device (sizes in the kit's convention)
proc fit::instance {dev} {
    set w [dict get $dev w]; set l [dict get $dev l]
    switch -- [dict get $dev kit] {
        sky130A    { return "[dict get $dev model] W=$w L=$l" }
        ihp-sg13g2 {
            set ng [dict get $dev ng]
            return "[dict get $dev model] w=[expr {$w}]u l=[expr {$l}]u ng=$ng m=1"
        }
    }
}

# fit::read FILE -> {vgs id} lists, magnitudes (the pfet's sweep runs negative)
proc fit::read {file} {
    if {![file exists $file] || [file size $file] == 0} { error "fit::read: $file: no data (did ngspice run?)" }
    set vs {}; set is {}
    set f [open $file]
    while {[gets $f l] >= 0} {
        if {[llength $l] < 2} continue
        lassign $l v i
        if {![string is double -strict $v] || ![string is double -strict $i]} {
            close $f; error "fit::read: $file: unreadable line '$l'"
        }
        lappend vs [expr {abs($v)}]; lappend is [expr {abs($i)}]
    }
    close $f
    if {[llength $vs] < 10} { error "fit::read: $file: [llength $vs] points" }
    return [list $vs $is]
}

# fit::errors VS IS VTH BETA -> the fit's relative error at each point, Id_fit/Id - 1
proc fit::errors {vs is vth beta} {
    set out {}
    foreach v $vs i $is {
        set ov [expr {$v - $vth}]
        set f [expr {$ov > 0 ? 0.5 * $beta * $ov * $ov : 0.0}]
        lappend out [expr {$i > 0 ? $f / $i - 1.0 : 0.0}]
    }
    return $out
}

# fit::window ERRS A B -> {lo hi}: the widest contiguous index range containing A..B in
# which every |error| <= tol, or {} when a point between A and B is already out
proc fit::window {errs a b} {
    variable tol
    for {set k $a} {$k <= $b} {incr k} { if {abs([lindex $errs $k]) > $tol} { return {} } }
    set lo $a
    while {$lo > 0 && abs([lindex $errs [expr {$lo - 1}]]) <= $tol} { incr lo -1 }
    set hi $b
    set n [llength $errs]
    while {$hi < $n - 1 && abs([lindex $errs [expr {$hi + 1}]]) <= $tol} { incr hi }
    return [list $lo $hi]
}

# fit::square VS IS -> dict vth beta lo hi ilo ihi vlo vhi decades open
# The square law has two parameters; the best fit crosses the data at two points (its
# error changes sign there), so the search runs over pairs of anchor points a < b: the
# line through sqrt(Id) at a and b gives Vth and beta; the score is the decades of current
# of the contiguous 1 % window around them. Coarse pairs first (every 8th point), then the
# pairs around the best one point by point. 'open' = 1 when the window reaches the top of
# the sweep (the law holds further than was swept).
proc fit::square {vs is} {
    set n [llength $vs]
    # anchors only where the current is well above leakage
    set imax [lindex $is end]
    set cand {}
    for {set k 0} {$k < $n} {incr k} { if {[lindex $is $k] > 1e-4 * $imax} { lappend cand $k } }
    if {[llength $cand] < 20} { error "fit::square: too few points above leakage" }
    set sq [lmap i $is {expr {sqrt($i)}}]
    set best {}
    set coarse [lmap k $cand {expr {($k - [lindex $cand 0]) % 8 == 0 ? $k : [continue]}}]
    set best [fit::search $vs $is $sq $coarse $coarse $best]
    lassign [dict get $best ab] a0 b0
    set fa {}; set fb {}
    for {set k [expr {$a0 - 8}]} {$k <= $a0 + 8} {incr k} { if {$k in $cand} { lappend fa $k } }
    for {set k [expr {$b0 - 8}]} {$k <= $b0 + 8} {incr k} { if {$k in $cand} { lappend fb $k } }
    set best [fit::search $vs $is $sq $fa $fb $best]
    lassign [dict get $best win] lo hi
    dict set best lo $lo
    dict set best hi $hi
    dict set best ilo [lindex $is $lo]
    dict set best ihi [lindex $is $hi]
    dict set best vlo [lindex $vs $lo]
    dict set best vhi [lindex $vs $hi]
    dict set best open [expr {$hi == $n - 1}]
    return $best
}
proc fit::search {vs is sq as bs best} {
    foreach a $as {
        foreach b $bs {
            if {$b <= $a + 1} continue
            set k [expr {([lindex $sq $b] - [lindex $sq $a]) / ([lindex $vs $b] - [lindex $vs $a])}]
            if {$k <= 0} continue
            set vth [expr {[lindex $vs $a] - [lindex $sq $a] / $k}]
            set beta [expr {2.0 * $k * $k}]
            set w [fit::window [fit::errors $vs $is $vth $beta] $a $b]
            if {$w eq ""} continue
            lassign $w lo hi
            set dec [expr {log10([lindex $is $hi] / [lindex $is $lo])}]
            if {$best eq "" || $dec > [dict get $best decades]} {
                set best [dict create vth $vth beta $beta decades $dec ab [list $a $b] win $w]
            }
        }
    }
    if {$best eq ""} { error "fit::search: no pair of anchors gives a 1 % window" }
    return $best
}

# fit::vth_body VS IS BETA -> the threshold with the body biased, beta held at the Vsb = 0
# fit: the Vth that zeroes the mean error over the zero-bias window's current range
proc fit::vth_body {vs is beta ilo ihi} {
    set acc 0.0; set n 0
    foreach v $vs i $is {
        if {$i < $ilo || $i > $ihi} continue
        set acc [expr {$acc + $v - sqrt(2.0 * $i / $beta)}]
        incr n
    }
    if {!$n} { error "fit::vth_body: no point in the window" }
    return [expr {$acc / $n}]
}

# fit::dvth R VSB -> threshold shift at source-bulk voltage VSB from the fit's dvth columns:
# quadratic through (0, 0), (0.25, dvth025), (0.5, dvth05) up to 0.5 V, through the 0.25, 0.5
# and 1.0 V points above (the shift is concave in Vsb: a straight line between the points
# would be ~3 mV low in the middle of the first interval)
proc fit::dvth {r vsb} {
    set y1 [dict get $r dvth025]; set y2 [dict get $r dvth05]; set y3 [dict get $r dvth1]
    if {$vsb <= 0.5} {
        set xs {0.0 0.25 0.5}; set ys [list 0.0 $y1 $y2]
    } else {
        set xs {0.25 0.5 1.0}; set ys [list $y1 $y2 $y3]
    }
    set out 0.0
    for {set i 0} {$i < 3} {incr i} {
        set li 1.0
        for {set j 0} {$j < 3} {incr j} {
            if {$i == $j} continue
            set li [expr {$li * ($vsb - [lindex $xs $j]) / ([lindex $xs $i] - [lindex $xs $j])}]
        }
        set out [expr {$out + $li * [lindex $ys $i]}]
    }
    return $out
}

# fit::lambda FILE VGS -> the relative slope (1/Id) dId/dVds between Vds = 1.5 and 3.3 V
proc fit::lambda {file} {
    lassign [fit::read $file] vs is
    set i1 ""; set i2 ""
    foreach v $vs i $is {
        if {abs($v - 1.5) < 1e-6} { set i1 $i }
        if {abs($v - 3.3) < 1e-6} { set i2 $i }
    }
    if {$i1 eq "" || $i2 eq ""} { error "fit::lambda: $file: Vds 1.5 or 3.3 V not swept" }
    return [expr {($i2 - $i1) / $i1 / 1.8}]
}

# fit::run RUNDIR -> runs every kit/corner deck (in parallel) and returns the fit rows,
# each a dict: kit dev model type w l corner temp vth beta ilo ihi vlo vhi decades open
#   gamma dvth05 lambda
proc fit::run {rundir} {
    variable step
    set jobs {}
    foreach kitname [fit::kits] {
        kit::require $kitname
        foreach corner [fit::corners $kitname] {
            set dir [file join $rundir $kitname $corner]
            file delete -force $dir
            file mkdir $dir
            set devs [fit::devs $kitname $corner]
            mr::spit [file join $dir fit.sp] [fit::deck $kitname $corner $devs [fit::temps]]
            if {$kitname eq "ihp-sg13g2"} {
                # the kit's init file beside the deck (OSDI models, model search path)
                file copy -force [kit::path spiceinit] [file join $dir .spiceinit]
            }
            lappend jobs [list $kitname $corner $dir]
        }
    }
    # one process a kit and corner: ngspice, then this file's -post (the fits of that corner's
    # sweeps, ~1 s a device and temperature of Tcl) in the same process chain, spread over the
    # cores; the rows come back in DIR/rows.txt
    set cmds {}
    set me [file join $mr::root analysis fit.tcl]
    foreach j $jobs {
        lassign $j kitname corner dir
        file delete -force [file join $dir rows.txt]
        lappend cmds [list sh -c "cd '$dir' && PDK=$kitname ngspice -b fit.sp > fit.log 2>&1 && exec '[info nameofexecutable]' '$me' -post $kitname $corner '$dir' > post.log 2>&1"]
    }
    set rcs [mr::pool $cmds]
    set rows {}
    foreach j $jobs rc $rcs {
        lassign $j kitname corner dir
        if {$rc != 0} { error "fit::run: ngspice or the fits failed for $kitname $corner (exit $rc): see [file join $dir fit.log] and post.log" }
        if {[catch {mr::slurp [file join $dir rows.txt]} got] || ![llength $got]} {
            error "fit::run: no fits from $kitname $corner: see [file join $dir post.log]"
        }
        lappend rows {*}$got
    }
    return $rows
}

# fit::post KIT CORNER DIR -> the rows of one kit and corner from its sweeps in DIR
proc fit::post {kitname corner dir} {
    set rows {}
    foreach dev [fit::devs $kitname $corner] {
        set n [dict get $dev name]
        foreach t [fit::temps] {
            set tt [string map {- m} $t]
            lassign [fit::read [file join $dir ${n}_${tt}_id.txt]] vs is
            set r [fit::square $vs $is]
            set vth [dict get $r vth]; set beta [dict get $r beta]
            # body effect: Vth at Vsb = 0.25, 0.5, 1.0 V; gamma from the 0 and 1 V points
            # with 2 phi_F = 0.7 V: dVth = gamma (sqrt(2phiF + Vsb) - sqrt(2phiF))
            set dv {}
            foreach vsb {0.25 0.5 1.0} {
                lassign [fit::read [file join $dir ${n}_${tt}_vsb[string map {. p} $vsb].txt]] bv bi
                lappend dv [expr {[fit::vth_body $bv $bi $beta [dict get $r ilo] [dict get $r ihi]] - $vth}]
            }
            set gamma [expr {[lindex $dv 2] / (sqrt(1.7) - sqrt(0.7))}]
            set lam [fit::lambda [file join $dir ${n}_${tt}_lambda.txt]]
            lappend rows [dict create kit $kitname dev $n model [dict get $dev model] \
                type [dict get $dev type] w [dict get $dev w] l [dict get $dev l] \
                corner $corner temp $t vth $vth beta $beta \
                ilo [dict get $r ilo] ihi [dict get $r ihi] vlo [dict get $r vlo] \
                vhi [dict get $r vhi] decades [dict get $r decades] open [dict get $r open] \
                dvth025 [lindex $dv 0] dvth05 [lindex $dv 1] dvth1 [lindex $dv 2] \
                gamma $gamma lambda $lam]
        }
    }
    return $rows
}

# the fit table: one line a device, corner, temperature
variable fit::columns {kit dev model type w l corner temp vth beta ilo ihi vlo vhi decades open dvth025 dvth05 dvth1 gamma lambda}
proc fit::write_tsv {file rows} {
    set t "# square-law fits (analysis/fit.tcl): Id = beta/2 (Vgs - Vth)^2, diode-connected (Vds = Vgs)\n"
    append t "# beta in A/V^2 for the device's W/L; ilo..ihi: the contiguous 1 % window; open = window reaches the sweep top\n"
    append t "# dvth*: threshold shift at Vsb = 0.25/0.5/1.0 V; gamma (V^0.5) with 2phiF = 0.7 V; lambda: (1/Id) dId/dVds, 1/V\n"
    append t [join $fit::columns \t]\n
    foreach r $rows {
        set vals {}
        foreach c $fit::columns {
            set v [dict get $r $c]
            if {$c in {vth beta ilo ihi vlo vhi decades dvth025 dvth05 dvth1 gamma lambda}} { set v [format %.5g $v] }
            lappend vals $v
        }
        append t [join $vals \t]\n
    }
    mr::spit $file $t
}
# fit::read_tsv FILE -> list of row dicts (numbers as written)
proc fit::read_tsv {file} {
    if {![file readable $file]} { error "$file: cannot read the fit table (run analysis/fit.tcl)" }
    set rows {}
    set cols {}
    set n 0
    foreach l [split [mr::slurp $file] \n] {
        incr n
        if {$l eq "" || [string index $l 0] eq "#"} continue
        set f [split $l \t]
        if {![llength $cols]} { set cols $f; continue }
        if {[llength $f] != [llength $cols]} { error "$file:$n: [llength $f] fields, expected [llength $cols]" }
        set r [dict create]
        foreach c $cols v $f { dict set r $c $v }
        lappend rows $r
    }
    if {![llength $rows]} { error "$file: no fit row" }
    return $rows
}
# fit::get ROWS DEV CORNER TEMP -> the row (error if absent)
proc fit::get {rows dev corner temp} {
    foreach r $rows {
        if {[dict get $r dev] eq $dev && [dict get $r corner] eq $corner && [dict get $r temp] == $temp} { return $r }
    }
    error "fit::get: no fit of $dev at $corner $temp C"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]] && [lindex $argv 0] eq "-post"} {
    # the fits of one kit and corner (fit::run's worker): DIR/rows.txt
    lassign $argv - kitname corner dir
    if {[catch {fit::post $kitname $corner $dir} rows]} { puts stderr "error: $rows"; exit 4 }
    mr::spit [file join $dir rows.txt] $rows
    exit 0
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    array set opt [list -out [file join $mr::root build analysis] -tsv ""]
    foreach {k v} $argv {
        if {![info exists opt($k)] || $v eq ""} { mr::die 2 "usage: tclsh analysis/fit.tcl ?-out RUNDIR? ?-tsv FILE?" }
        set opt($k) $v
    }
    set rundir [file normalize $opt(-out)]
    mr::check_path $rundir "run folder"
    file mkdir $rundir
    if {$opt(-tsv) eq ""} { set opt(-tsv) [file join $rundir fits.tsv] }
    set t0 [clock milliseconds]
    if {[catch {fit::run $rundir} rows]} { puts stderr "error: $rows"; exit 4 }
    fit::write_tsv $opt(-tsv) $rows
    foreach r $rows {
        puts [format "%-10s %-5s %-7s %4s C  Vth %.3f V  beta %6.2f uA/V2  1%%: %7.3g .. %7.3g A  %.2f dec%s" \
            [dict get $r kit] [dict get $r dev] [dict get $r corner] [dict get $r temp] [dict get $r vth] \
            [expr {[dict get $r beta] * 1e6}] [dict get $r ilo] [dict get $r ihi] [dict get $r decades] \
            [expr {[dict get $r open] ? " (open top)" : ""}]]
    }
    puts "fits: [llength $rows] rows -> $opt(-tsv) ([expr {([clock milliseconds] - $t0) / 1000.0}] s)"
}
