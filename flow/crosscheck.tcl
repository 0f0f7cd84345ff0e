#!/usr/bin/env tclsh
# crosscheck.tcl -- recompute a block's reported figures with an independent bench of a
# different construction and compare them with the main bench's .meas files.
#
#   tclsh flow/crosscheck.tcl BLOCK -out DIR ?-form short|long? ?-reuse DIR2? ?-stage pre|pex|rcx -dut NETLIST? MEAS...
#
# -stage pex|rcx with -dut NETLIST: the post-layout figures (the .meas of that stage), the bench
# on the extracted netlist (its .subckt in place of the schematic's), the sweep path alone at
# the typical condition and the extreme corners (the post-layout benches run there; there is no
# post-layout Monte Carlo); written to DIR/xcheck-STAGE.txt and .meas, which record the netlist
# and its sha256. NETLIST must be what that extraction wrote (mr::extracted_check), and each
# .meas must say it holds the figures of these bytes ('netlist PATH SHA256'): else bad input.
#
# The block's section "independent cross-check" of blocks/BLOCK/block.tcl (array xcheck, proc
# xcheck_error, optionally proc xcheck_quantity) names:
#   xcheck(template)  the bench, an xschem schematic netlisted as a top-level bench, the cell as
#                     its xschem subckt; its CACE{...} placeholders: corner temperature vdd seed
#                     samples sweep_start sweep_stop sweep_step datafile PDK_ROOT PDK, those of
#                     xcheck(fixed), the outer list's and the sweep variable's
#   xcheck(fixed)     {NAME VALUE ...}: placeholders of fixed value
#   xcheck(outer)     {NAME {V1 V2 ...}} (optional): a list the bench loops INSIDE each run
#                     (placeholder NAME filled with the list): per outer value one .dc sweep,
#                     every row carrying the outer value as its third column
#   xcheck(scale), xcheck(grid), xcheck(mcgrid)  the swept grids {START STOP STEP} in units of
#                     the scale (both ends on the grid)
#   xcheck(columns)   the names of the data columns the bench writes after SWEPT MEASURED
#                     (OUTER): each row is 'SWEPT MEASURED ?OUTER? COLUMN...'
#   xcheck(sweepvar)  {NAME {V1 V2 ...}} (optional): one sweep a condition and a value of the
#                     placeholder NAME (the value of xcheck(fixed) elsewhere)
#   xcheck(sweepat)   {ROLE {V...}}: sweep roles pinned to some of those values (the figure the
#                     main's measure proc takes at those values); any other sweep role takes the
#                     values the main's run that reported the figure simulated (runs() and
#                     bench() of block.tcl, read for the run named by the .meas's first line
#                     '# block B run RUN stage S form F'): its condition then reads
#                     COND@V1,V2 (e.g. tt/27/3.3@1.4,2.4)
#   xcheck(conditions,FORM), xcheck(mc), xcheck(paired), xcheck(stat,FORM)  where it runs
#   xcheck(figures)   ROLE FIGURE: which figure each recomputed quantity is. Roles:
#     worst, worst_cmp  the largest |error| over the grid (every swept point at every outer
#                     value), sign kept, at the role's sweep values
#     max:Q, min:Q    the largest / smallest of quantity Q over the grid (every swept point at
#                     every outer value); Q a column of xcheck(columns), or what
#                     'xcheck_quantity Q SWEPT OUTER COLS' returns (COLS a dict column -> value)
#     mc3s mean sigma ratio samples distinct  the Monte Carlo at its worst (swept, outer) point:
#                     |mean| + 3 sigma, mean, sigma, SWEPT/OUTER there (SWEPT/scale without an
#                     outer list), the samples and the distinct samples there
#   xcheck(tol)       for each figure the comparison path and its tolerance with the reason
# xcheck_error SWEPT MEASURED ?OUTER? gives the error of one point (OUTER with an outer list).
# The bench writes, with wrdata, SAMPLES x (outer values) sweeps of rows. Three paths:
#   sweep   one .dc sweep over a dense linear grid per condition, sweep value and outer value;
#           the roles worst, worst_cmp, max:Q, min:Q at the same corner/temperature/supply
#   paired  the Monte Carlo with the SAME seeds and sample count as the main bench's run
#           xcheck(paired) (the same mismatch draws), through the .dc bench: per (swept, outer)
#           point mean, sigma and |mean| + 3 sigma, the worst point's (roles mc3s mean sigma
#           ratio samples distinct) must agree to a numerical tolerance
#   stat    the Monte Carlo with seeds of its own (xcheck(stat,FORM)): the figures must agree
#           within k standard errors of the two estimates (main's N, the check's N, the
#           check's sigma)
# Tolerance of sweep/paired rows: |main - check| <= abs + rel * |check|.
#
# Reading fails closed: every row of every data file has the expected number of tokens, each a
# number, its swept value the grid point and its outer value the one expected at that row
# (samples x outer values x grid points rows, in that order); anything else is not judged.
#
# Writes DIR/xcheck.txt (the table: figure, condition, path, main, check, difference,
# tolerance, verdict; then each tolerance's reason) and DIR/xcheck.meas (machine-readable:
# 'check PATH FIG COND VALUE' for every recomputed figure (a run-bound sweep role: one line a
# sweep value, COND@V), 'at PATH FIG COND SWEPT OUTER' where the check found it, 'cmp FIG COND
# PATH MAIN CHECK DIFF TOL VERDICT' for every comparison, 'result pass|miss|notjudged').
# -reuse DIR2 takes the recomputed figures from DIR2/xcheck.meas (same block, kit, form and
# setup) instead of running the bench: the comparison alone (the tests' planted errors).
#
# Exit: 0 every figure agrees; 1 one disagrees; 2 bad input (usage, block file, a malformed
# .meas line: file and line named); 3 nokit; 4 not judged (a .meas missing, unreadable or
# empty, a figure it must check absent at its condition, a run-bound figure of a .meas that
# names no run or a run whose values are not swept, a bench run that failed or wrote
# incomplete data, a -reuse file that does not hold what is needed).

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] kit.tcl]

proc usage {} {
    mr::die 2 "usage: tclsh flow/crosscheck.tcl BLOCK -out DIR ?-form short|long? ?-reuse DIR? ?-stage pre|pex|rcx -dut NETLIST? MEAS..."
}

# ---- arguments ----------------------------------------------------------------
if {[llength $argv] < 1} usage
set blk [lindex $argv 0]
array set opt {-out "" -form short -reuse "" -stage pre -dut ""}
set measfiles {}
for {set i 1} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[info exists opt($a)]} {
        incr i
        if {$i >= [llength $argv] || [lindex $argv $i] eq ""} usage
        set opt($a) [lindex $argv $i]
    } elseif {[string index $a 0] eq "-"} {
        usage
    } else {
        lappend measfiles $a
    }
}
if {$opt(-out) eq ""} usage
if {$opt(-form) ni {short long}} { mr::die 2 "error: -form must be short or long, not '$opt(-form)'" }
if {[llength $measfiles] == 0} { mr::die 2 "error: no .meas file given (the main bench's figures to check)" }
set outdir [file normalize $opt(-out)]
mr::check_path $outdir "output folder"
set form $opt(-form)
set stage $opt(-stage)
if {$stage ni {pre pex rcx}} { mr::die 2 "error: -stage must be pre, pex or rcx, not '$stage'" }
if {($stage eq "pre") != ($opt(-dut) eq "")} { mr::die 2 "error: -dut NETLIST goes with -stage pex or rcx (and only there)" }
set dut ""
set dutsha ""
if {$opt(-dut) ne ""} {
    set dut [file normalize $opt(-dut)]
    mr::check_path $dut "-dut netlist"
    # only the netlist the extraction of this stage wrote, as it wrote it; else nothing runs
    set why [mr::extracted_check $stage $dut]
    if {$why ne ""} { mr::die 2 "error: -dut $opt(-dut) refused for -stage $stage: $why; nothing was run" }
    set dutsha [mr::sha256_file $dut]
}
# the files of a stage: xcheck.* pre-layout, xcheck-STAGE.* after
set sfx [expr {$stage eq "pre" ? "" : "-$stage"}]

# ---- the block's cross-check configuration ------------------------------------------
set config [mr::load_block $blk]
proc cfgerr {pattern msg} {
    global config
    mr::die 2 "error: $config:[mr::line_of $config $pattern]: $msg"
}
set numre {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
proc isnum {x} { global numre; return [regexp $numre $x] }
# two numbers the same to 1 part in 1e6 (a value as ngspice wrote it against the one asked for)
proc same {a b} { return [expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))}] }

if {![array exists xcheck]} {
    mr::die 2 "error: $config: no cross-check configuration (array xcheck: section '# ---- independent cross-check (flow/crosscheck.tcl)')"
}
if {[info exists xcheck(sweepviz)]} { cfgerr "*xcheck(sweepviz)*" "xcheck(sweepviz) is no longer read: name the sweep variable and its values in xcheck(sweepvar) {NAME {V...}} and pin roles with xcheck(sweepat) {ROLE {V...}}" }
foreach key [list template fixed scale grid conditions,$form mc figures tol] {
    if {![info exists xcheck($key)]} { cfgerr "*xcheck(*" "xcheck($key) is not set" }
}
set template [file join $block(dir) $xcheck(template)]
if {![file exists $template]} { cfgerr "*xcheck(template)*" "cross-check bench $template not found" }
if {[llength $xcheck(fixed)] % 2} { cfgerr "*xcheck(fixed)*" "xcheck(fixed) is not a list of NAME VALUE" }
foreach {k v} $xcheck(fixed) {
    if {![isnum $v]} { cfgerr "*xcheck(fixed)*" "xcheck(fixed): $k '$v' is not a number" }
}
# {NAME {V...}}: a placeholder and its list of numbers (xcheck(outer), xcheck(sweepvar))
proc namedlist {key} {
    global xcheck
    set x $xcheck($key)
    if {[llength $x] != 2 || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [lindex $x 0]] || [llength [lindex $x 1]] == 0} {
        cfgerr "*xcheck($key)*" "xcheck($key) must be {NAME {VALUE ...}}"
    }
    foreach v [lindex $x 1] { if {![isnum $v]} { cfgerr "*xcheck($key)*" "xcheck($key): '$v' is not a number" } }
    if {[llength [lsort -unique -real [lindex $x 1]]] != [llength [lindex $x 1]]} { cfgerr "*xcheck($key)*" "xcheck($key): a value given twice" }
    return $x
}
# the outer list, looped inside each run: one .dc sweep an outer value, the value in every row
set outer ""
set outvals {""}
if {[info exists xcheck(outer)]} {
    lassign [namedlist outer] outer outvals
    if {[dict exists $xcheck(fixed) $outer]} { cfgerr "*xcheck(outer)*" "xcheck(outer): '$outer' is also in xcheck(fixed)" }
}
set nout [llength $outvals]
# the data columns after SWEPT MEASURED (OUTER)
set xcols {}
if {[info exists xcheck(columns)]} { set xcols $xcheck(columns) }
foreach c $xcols {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $c]} { cfgerr "*xcheck(columns)*" "xcheck(columns): '$c' is not a column name" }
}
if {[llength [lsort -unique $xcols]] != [llength $xcols]} { cfgerr "*xcheck(columns)*" "xcheck(columns): a column named twice" }
set ntok [expr {2 + ($outer ne "") + [llength $xcols]}]
set rowform "SWEPT MEASURED[expr {$outer ne "" ? " OUTER($outer)" : ""}][expr {[llength $xcols] ? " [join $xcols { }]" : ""}]"
# the grids are in units of xcheck(scale) (the swept value / scale is the reported grid point)
set scale $xcheck(scale)
if {![isnum $scale] || $scale <= 0} { cfgerr "*xcheck(scale)*" "xcheck(scale) '$scale' is not a number > 0" }
# the roles of the block's figures: which figure name each recomputed quantity is
set roles {worst worst_cmp mc3s mean sigma ratio samples distinct}
if {[catch {dict size $xcheck(figures)}]} { cfgerr "*xcheck(figures)*" "xcheck(figures) is not a list of ROLE FIGURE" }
set hasq [expr {[info procs ::xcheck_quantity] ne ""}]
if {$hasq && [llength [info args ::xcheck_quantity]] != 4} { cfgerr "*proc xcheck_quantity*" "proc xcheck_quantity takes NAME SWEPT OUTER COLS" }
# an extreme role max:Q / min:Q -> {max|min Q}, else ""
proc extreme_of {role} {
    if {[regexp {^(max|min):(.+)$} $role -> mm q]} { return [list $mm $q] }
    return ""
}
set quants {}
dict for {r f} $xcheck(figures) {
    set ex [extreme_of $r]
    if {$ex ne ""} {
        set q [lindex $ex 1]
        if {$q ni $xcols && !$hasq} { cfgerr "*xcheck(figures)*" "xcheck(figures): role '$r': '$q' is not a column of xcheck(columns) and there is no proc xcheck_quantity" }
        if {$q ni $quants} { lappend quants $q }
    } elseif {$r ni $roles} {
        cfgerr "*xcheck(figures)*" "xcheck(figures): unknown role '$r' (roles: [join $roles {, }], max:Q, min:Q)"
    }
    if {$f ni $block(figures)} { cfgerr "*xcheck(figures)*" "xcheck(figures): '$f' is not a figure of the block (block(figures))" }
}
if {[llength [lsort -unique [dict values $xcheck(figures)]]] != [dict size $xcheck(figures)]} { cfgerr "*xcheck(figures)*" "xcheck(figures): a figure named for two roles" }
proc fig_of {role} {
    global xcheck
    if {![dict exists $xcheck(figures) $role]} { cfgerr "*xcheck(figures)*" "xcheck(figures) has no role '$role'" }
    return [dict get $xcheck(figures) $role]
}
proc role_of {fig} {
    global xcheck
    dict for {r f} $xcheck(figures) { if {$f eq $fig} { return $r } }
    return ""
}
# better ROLE A B -- A beats B as the figure of ROLE: a larger |error| (worst roles), a larger
# (max:Q) or smaller (min:Q) value
proc better {role a b} {
    switch -- [lindex [extreme_of $role] 0] {
        max { return [expr {$a > $b}] }
        min { return [expr {$a < $b}] }
        default { return [expr {abs($a) > abs($b)}] }
    }
}
# the parts the sweep records of a role: the most positive and the most negative error (worst
# roles), the extreme (max:Q, min:Q); partbetter PART A B: A beats B for that part; partfig
# FIG PART: the name a part is recorded under (FIG:hi, FIG:lo; an extreme: FIG itself)
proc parts_of {role} { return [expr {[extreme_of $role] eq "" ? {hi lo} : [list $role]}] }
proc partbetter {part a b} { return [expr {[string match max* $part] || $part eq "hi" ? $a > $b : $a < $b}] }
proc partfig {fig part} { return [expr {$part in {hi lo} ? "$fig:$part" : $fig}] }
proc is_sweep_role {r} { return [expr {$r in {worst worst_cmp} || [extreme_of $r] ne ""}] }
# the error of one point, in the block's section: xcheck_error SWEPT MEASURED ?OUTER? -> error
if {[info procs ::xcheck_error] eq ""} { cfgerr "*xcheck(*" "no proc xcheck_error (the error of one point of the sweep: xcheck_error SWEPT MEASURED ?OUTER?)" }
set nea [expr {$outer ne "" ? 3 : 2}]
if {[llength [info args ::xcheck_error]] != $nea} {
    cfgerr "*proc xcheck_error*" "proc xcheck_error takes [expr {$outer ne "" ? "SWEPT MEASURED OUTER (there is an outer list)" : "SWEPT MEASURED"}]"
}

# a grid {START STOP STEP} in units of the scale: the swept values of the .dc sweep
proc grid_of {key} {
    global xcheck scale
    if {[llength $xcheck($key)] != 3} { cfgerr "*xcheck($key)*" "xcheck($key) must be {START STOP STEP} (in units of xcheck(scale))" }
    lassign $xcheck($key) a b s
    foreach x [list $a $b $s] { if {![isnum $x]} { cfgerr "*xcheck($key)*" "xcheck($key): '$x' is not a number" } }
    if {!($s > 0 && $b > $a)} { cfgerr "*xcheck($key)*" "xcheck($key): need START < STOP and STEP > 0" }
    set n [expr {round(($b - $a) / $s)}]
    if {abs($a + $n * $s - $b) > 1e-9 * abs($b)} { cfgerr "*xcheck($key)*" "xcheck($key): STOP is not START + a whole number of STEPs (the end point must be on the grid)" }
    set pts {}
    for {set i 0} {$i <= $n} {incr i} { lappend pts [expr {($a + $i * $s) * $scale}] }
    return [dict create start [expr {$a * $scale}] stop [expr {$b * $scale}] step [expr {$s * $scale}] points $pts]
}
set G(sweep) [grid_of grid]
# the sweep variable: one sweep a condition and a value (xcheck(sweepvar) {NAME {V...}}); the
# roles pinned to some of its values (xcheck(sweepat)); the other sweep roles take the values of
# the main's run that reported the figure. Without a sweep variable: one sweep a condition.
set svar ""
set svals {""}
set sweepat {}
if {[info exists xcheck(sweepvar)]} {
    lassign [namedlist sweepvar] svar svals
    if {$svar eq $outer} { cfgerr "*xcheck(sweepvar)*" "xcheck(sweepvar): '$svar' is the outer list's name" }
    if {![dict exists $xcheck(fixed) $svar]} { cfgerr "*xcheck(fixed)*" "xcheck(fixed) has no '$svar' (the sweep variable's value outside the sweeps: the Monte Carlo's)" }
    if {[info exists xcheck(sweepat)]} { set sweepat $xcheck(sweepat) }
    if {[catch {dict size $sweepat}]} { cfgerr "*xcheck(sweepat)*" "xcheck(sweepat) is not a list of ROLE {VALUE ...}" }
    dict for {r vs} $sweepat {
        if {![is_sweep_role $r]} { cfgerr "*xcheck(sweepat)*" "xcheck(sweepat): role '$r' is no sweep role (worst, worst_cmp, max:Q, min:Q)" }
        if {![llength $vs]} { cfgerr "*xcheck(sweepat)*" "xcheck(sweepat): role '$r' has no value" }
        foreach x $vs {
            if {![isnum $x] || [lsearch -exact -real $svals $x] < 0} { cfgerr "*xcheck(sweepat)*" "xcheck(sweepat): role '$r': '$x' is not a value of xcheck(sweepvar) ($svals)" }
        }
    }
} elseif {[info exists xcheck(sweepat)]} {
    cfgerr "*xcheck(sweepat)*" "xcheck(sweepat) without xcheck(sweepvar) (the values it pins roles to)"
}
# a sweep role is run-bound when a sweep variable exists and the role is not pinned
proc runbound {role} { global svar sweepat; return [expr {$svar ne "" && ![dict exists $sweepat $role]}] }
# COND@V1,V2: the condition of a run-bound figure at the sweep values VS
proc vkey {ck vs} { return "$ck@[join [lmap x [lsort -real -unique $vs] {format %g $x}] ,]" }

# conditions: {corner temperature vdd}
proc condkey {corner t v} { return "$corner/[format %g $t]/[format %g $v]" }
set sweepconds {}
# after layout: the conditions the post-layout benches run at
set cl $xcheck(conditions,$form)
if {$stage ne "pre"} {
    set cl [lmap c [concat [list $block(typical)] $block(extremes)] {list [dict get $c corner] [dict get $c temperature] [dict get $c vdd]}]
}
foreach c $cl {
    if {[llength $c] != 3 || ![isnum [lindex $c 1]] || ![isnum [lindex $c 2]]} {
        cfgerr "*xcheck(conditions,$form)*" "xcheck(conditions,$form): '$c' is not {corner temperature vdd}"
    }
    lappend sweepconds $c
}
# the typical condition and the extreme corners of the block must be among them
foreach c [concat [list $block(typical)] $block(extremes)] {
    if {[catch {condkey [dict get $c corner] [dict get $c temperature] [dict get $c vdd]} k]} {
        cfgerr "*block(typical)*" "block(typical) / block(extremes): '$c' is not {corner C temperature T vdd V}"
    }
    if {$k ni [lmap x $sweepconds {condkey {*}$x}]} {
        cfgerr "*xcheck(conditions,$form)*" "xcheck(conditions,$form) lacks $k (the typical condition and both extreme corners are cross-checked)"
    }
}
foreach k {corner temperature vdd} {
    if {![dict exists $xcheck(mc) $k]} { cfgerr "*xcheck(mc)*" "xcheck(mc) has no '$k'" }
}
set mccond [list [dict get $xcheck(mc) corner] [dict get $xcheck(mc) temperature] [dict get $xcheck(mc) vdd]]
set mckey [condkey {*}$mccond]

# the values a main run simulated (as flow/bench.tcl fills them): the bench's fixed values, the
# form's, the run's form-specific values, the run's own; "" when block.tcl has no such run
proc run_values {run rform} {
    global runs bench
    if {![info exists runs($run)] || [catch {dict get $runs($run) bench} b]} { return "" }
    set v {}
    foreach k [list $b,fixed $b,$rform] { if {[info exists bench($k)]} { set v [dict merge $v $bench($k)] } }
    if {[dict exists $runs($run) $rform]} { set v [dict merge $v [dict get $runs($run) $rform]] }
    if {[dict exists $runs($run) values]} { set v [dict merge $v [dict get $runs($run) values]] }
    return $v
}

# tolerances: {FIG PATH PARAMS REASON}
set tols {}
set paths {}
foreach t $xcheck(tol) {
    # after layout the sweep alone (no post-layout Monte Carlo)
    if {$stage ne "pre" && [lindex $t 1] ne "sweep"} continue
    if {[llength $t] != 4} { cfgerr "*[lindex $t 0]*" "xcheck(tol): '$t' is not {FIGURE PATH PARAMS REASON}" }
    lassign $t fig path par why
    if {$fig ni $block(figures)} { cfgerr "*$fig*" "xcheck(tol): '$fig' is not a figure of the block (block(figures))" }
    set role [role_of $fig]
    switch -- $path {
        sweep {
            set need {abs rel}
            if {![is_sweep_role $role]} { cfgerr "*$fig*$path*" "xcheck(tol): the sweep recomputes the roles worst, worst_cmp, max:Q and min:Q only, not '$fig'" }
        }
        paired {
            set need {abs rel}
            if {$role ni {mc3s mean sigma ratio distinct}} { cfgerr "*$fig*$path*" "xcheck(tol): the Monte Carlo recomputes the roles mc3s mean sigma ratio distinct, not '$fig'" }
        }
        stat {
            set need {k}
            if {$role ni {mc3s mean sigma}} {
                cfgerr "*$fig*stat*" "xcheck(tol): no standard error is known for '$fig' (stat: the roles mc3s, mean, sigma)"
            }
        }
        default { cfgerr "*$fig*$path*" "xcheck(tol): unknown path '$path' (sweep, paired, stat)" }
    }
    if {[llength $par] % 2} { cfgerr "*$fig*$path*" "xcheck(tol): '$par' is not a list of NAME VALUE" }
    foreach k $need {
        if {![dict exists $par $k] || ![isnum [dict get $par $k]] || [dict get $par $k] < 0} {
            cfgerr "*$fig*$path*" "xcheck(tol) $fig $path: '$k' must be a number >= 0"
        }
    }
    if {[string trim $why] eq ""} { cfgerr "*$fig*$path*" "xcheck(tol) $fig $path: no reason given" }
    lappend tols $t
    if {$path ni $paths} { lappend paths $path }
}
if {"paired" in $paths} {
    if {![info exists xcheck(paired)] || ![info exists runs($xcheck(paired))]} {
        cfgerr "*xcheck(paired)*" "xcheck(paired) must name the main bench's Monte Carlo run (a key of runs())"
    }
    set pv [run_values $xcheck(paired) $form]
    if {![dict exists $pv chunks] || ![dict exists $pv mc_runs]} {
        cfgerr "*runs($xcheck(paired))*" "run '$xcheck(paired)' has no chunks/mc_runs for form $form (the seeds the paired check must reuse)"
    }
    set paired(seeds) [dict get $pv chunks]
    set paired(samples) [dict get $pv mc_runs]
    set G(paired) $G(sweep)
    # the same draws at the same point: the main's run simulated the sweep variable's fixed value
    # and the outer list
    if {$svar ne ""} {
        if {![dict exists $pv $svar] || [llength [dict get $pv $svar]] != 1 || ![same [dict get $pv $svar] [dict get $xcheck(fixed) $svar]]} {
            cfgerr "*xcheck(fixed)*" "xcheck(fixed): $svar [dict get $xcheck(fixed) $svar], but the paired run '$xcheck(paired)' simulates $svar '[expr {[dict exists $pv $svar] ? [dict get $pv $svar] : {}}]'"
        }
    }
    if {$outer ne ""} {
        set po [expr {[dict exists $pv $outer] ? [dict get $pv $outer] : {}}]
        set sameout [expr {[llength $po] == $nout}]
        foreach a $po b $outvals { if {$sameout && !([isnum $a] && [same $a $b])} { set sameout 0 } }
        if {!$sameout} {
            cfgerr "*xcheck(outer)*" "xcheck(outer): $outer {$outvals}, but the paired run '$xcheck(paired)' simulates $outer {$po}"
        }
    }
}
if {"stat" in $paths} {
    if {![info exists xcheck(stat,$form)]} { cfgerr "*xcheck(stat*" "xcheck(stat,$form) is not set" }
    foreach k {seeds samples} {
        if {![dict exists $xcheck(stat,$form) $k]} { cfgerr "*xcheck(stat,$form)*" "xcheck(stat,$form) has no '$k'" }
    }
    set stat(seeds) [dict get $xcheck(stat,$form) seeds]
    set stat(samples) [dict get $xcheck(stat,$form) samples]
    if {"paired" in $paths} {
        foreach s $stat(seeds) {
            if {$s in $paired(seeds)} { cfgerr "*xcheck(stat,$form)*" "xcheck(stat,$form): seed $s is also the main bench's: stat needs draws of its own" }
        }
    }
    if {![info exists xcheck(mcgrid)]} { cfgerr "*xcheck(*" "xcheck(mcgrid) is not set" }
    set G(stat) [grid_of mcgrid]
}

# ---- the kit ---------------------------------------------------------------------
set kitname [kit::select $block(kit)]
kit::require $kitname
set libfile [kit::path spicelib]
set spiceinit [kit::path spiceinit]
set sections {}
foreach l [split [mr::slurp $libfile] \n] { if {[regexp {^\.lib\s+(\S+)\s*$} $l -> s]} { lappend sections $s } }
foreach c [concat $sweepconds [list $mccond]] {
    if {[lindex $c 0] ni $sections} { cfgerr "*[lindex $c 0]*" "unknown corner '[lindex $c 0]' (kit $kitname has: [join $sections { }])" }
}

# what the recomputed figures depend on: a -reuse file must have been made with the same
set setup [list [file tail $template] $xcheck(fixed) outer $outer $outvals columns $xcols $scale $xcheck(grid) $sweepconds $mccond \
    [info args ::xcheck_error] [info body ::xcheck_error] [expr {$hasq ? [info body ::xcheck_quantity] : ""}] \
    sweepvar $svar $svals sweepat $sweepat roles [dict keys $xcheck(figures)] $stage $dut $dutsha]
if {"paired" in $paths} { lappend setup paired $paired(seeds) $paired(samples) }
if {"stat" in $paths} { lappend setup stat $stat(seeds) $stat(samples) $xcheck(mcgrid) }
set setup [regsub -all {\s+} $setup " "]

# ---- outputs: delete first what this step writes ---------------------------------------
set txt [file join $outdir xcheck$sfx.txt]
set mout [file join $outdir xcheck$sfx.meas]
set reuse_text ""
if {$opt(-reuse) ne ""} {
    # read before deleting: -reuse may name -out itself
    set rf [file join [file normalize $opt(-reuse)] xcheck$sfx.meas]
    if {[catch {mr::slurp $rf} reuse_text]} { set reuse_text "" ; set reuse_err "cannot read $rf" }
}
file mkdir $outdir
file delete -force $txt $mout

# notjudged MSG -- write the verdict files and exit 4
proc notjudged {msg} {
    global txt mout block form dut dutsha
    set nl [expr {$dut eq "" ? "" : "netlist $dut $dutsha\n"}]
    mr::spit $txt "cross-check of $block(name) ($form form): NOT JUDGED\n$nl$msg\n"
    mr::spit $mout "block $block(name)\nform $form\n${nl}result notjudged\n"
    mr::die 4 "not judged: $msg"
}

# ---- the main bench's figures ----------------------------------------------------------
# main(FIG,COND) = value; a figure given twice with two values is bad input. A run-bound sweep
# role's figure is keyed by COND@V (the sweep variable's values the main's run simulated: the
# run named by the file's first line, '# block B run RUN stage S form F', looked up in block.tcl)
array set main {}
array set mainfrom {}
set engines {}
set unattributed {}
foreach mf $measfiles {
    set mf [file normalize $mf]
    if {![file exists $mf]} { notjudged "$mf: no such .meas file" }
    if {[catch {mr::slurp $mf} text]} { notjudged "$mf: unreadable ($text)" }
    set ln 0; set nfig 0
    set mrun ""; set mform $form; set mvals ""
    foreach l [split $text \n] {
        incr ln
        set l [string trim $l]
        if {$ln == 1 && [regexp {^#\s*block\s+\S+\s+run\s+(\S+)} $l -> mrun]} {
            regexp {\sform\s+(short|long)\M} $l -> mform
            set rv [run_values $mrun $mform]
            if {$svar ne "" && [dict exists $rv $svar]} { set mvals [dict get $rv $svar] }
        }
        if {$l eq "" || [string index $l 0] eq "#"} continue
        if {[catch {llength $l} nw]} { mr::die 2 "error: $mf:$ln: unreadable line '$l'" }
        set w0 [lindex $l 0]
        switch -- $w0 {
            block { if {[lindex $l 1] ne $block(name)} { mr::die 2 "error: $mf:$ln: figures of block '[lindex $l 1]', not '$block(name)'" } }
            stage { if {[lindex $l 1] ne $stage} { mr::die 2 "error: $mf:$ln: stage '[lindex $l 1]': this cross-check recomputes the figures of stage $stage" } }
            engine { lappend engines [lindex $l 1] }
            netlist { set netof($mf) [list $ln {*}[lrange $l 1 2]] }
            fig {
                if {$nw != 4} { mr::die 2 "error: $mf:$ln: a figure line is 'fig NAME CONDITION VALUE', got '$l'" }
                lassign $l - name cond val
                if {![isnum $val]} { mr::die 2 "error: $mf:$ln: $name at $cond is '$val', not a number" }
                set parts [split $cond /]
                if {[llength $parts] != 3 || ![isnum [lindex $parts 1]] || ![isnum [lindex $parts 2]]} {
                    mr::die 2 "error: $mf:$ln: condition '$cond' is not corner/temperature/vdd"
                }
                set ck [condkey {*}$parts]
                set role [role_of $name]
                if {$role ne "" && [is_sweep_role $role] && [runbound $role]} {
                    if {$mvals eq ""} {
                        lappend unattributed [list $name $ck "$mf:$ln: $name at $cond: which $svar values? [expr {$mrun eq "" ? "the file names no run (first line '# block B run RUN ...')" : "run '$mrun' of block.tcl sets no $svar"}]"]
                        continue
                    }
                    set ck [vkey $ck $mvals]
                }
                set key "$name,$ck"
                if {[info exists main($key)] && $main($key) != $val} {
                    mr::die 2 "error: $mf:$ln: $name at $ck is $val, but $mainfrom($key) gave $main($key)"
                }
                set main($key) $val
                set mainfrom($key) "$mf:$ln"
                incr nfig
            }
            default {}
        }
    }
    if {$nfig == 0 && ![llength $unattributed]} { notjudged "$mf: empty (no 'fig' line)" }
    # after layout: the figures must be of the netlist this cross-check runs, by its bytes
    if {$dut ne ""} {
        if {![info exists netof($mf)]} { mr::die 2 "error: $mf: no 'netlist PATH SHA256' line: the post-layout figures of which netlist?" }
        lassign $netof($mf) ln npath nsha
        if {$nsha ne $dutsha} { mr::die 2 "error: $mf:$ln: figures of the netlist $npath (sha256 $nsha), but this cross-check runs $dut (sha256 $dutsha)" }
    }
}

# the rows to judge: {FIG CONDKEY PATH PARAMS REASON}
set rows {}
set missing {}
set sweepkeys [lmap c $sweepconds {condkey {*}$c}]
foreach t $tols {
    lassign $t fig path par why
    if {$path ne "sweep"} {
        lappend rows [list $fig $mckey $path $par $why]
        continue
    }
    set role [role_of $fig]
    foreach ck $sweepkeys {
        if {![runbound $role]} { lappend rows [list $fig $ck $path $par $why]; continue }
        # run-bound: every run that reported it at this condition; at least one
        foreach u $unattributed { if {[lindex $u 0] eq $fig && [lindex $u 1] eq $ck} { notjudged [lindex $u 2] } }
        set ks [lsort [array names main [string map {* \\* ? \\? [ \\[ ] \\]} "$fig,$ck@"]*]]
        if {![llength $ks]} { lappend missing "$fig at $ck (from any run)"; continue }
        foreach k $ks {
            set vck [string range $k [string length "$fig,"] end]
            foreach x [split [lindex [split $vck @] 1] ,] {
                if {[lsearch -exact -real $svals $x] < 0} {
                    notjudged "$mainfrom($k): $fig at $vck: its run simulated $svar = $x, which the cross-check does not sweep (xcheck(sweepvar): $svals)"
                }
            }
            lappend rows [list $fig $vck $path $par $why]
        }
    }
}
foreach r $rows {
    lassign $r fig ck
    if {![info exists main($fig,$ck)]} { lappend missing "$fig at $ck" }
}
# the stat tolerance rests on the main's sample count; paired needs it to equal its own
if {"stat" in $paths || "paired" in $paths} {
    set NF [fig_of samples]
    fig_of sigma
    if {![info exists main($NF,$mckey)]} { lappend missing "$NF at $mckey (the main's sample count)" }
}
if {[llength $missing]} {
    notjudged "figures absent from [join $measfiles {, }]:\n  [join [lsort -unique $missing] "\n  "]"
}
if {"paired" in $paths} {
    set nexp [expr {[llength $paired(seeds)] * $paired(samples)}]
    if {$main($NF,$mckey) != $nexp} {
        notjudged "the main's Monte Carlo has $main($NF,$mckey) samples ($mainfrom($NF,$mckey)); run '$xcheck(paired)' -form $form draws $nexp (seeds $paired(seeds) x $paired(samples)): give the .meas of the same form, or the paired draws cannot be matched"
    }
    # both engines draw with setseed = the chunk number: the fallback's processes, and CACE's runs
    # (its datasheet enumerates the chunks as 'seed', which flow/cace_sheet.tcl -check holds)
    foreach e $engines {
        if {$e ni {fallback cace}} { notjudged "the main's figures come from engine '$e': the paired check repeats the draws of flow/bench.tcl or CACE (setseed = chunk number) only" }
    }
}

# ---- recompute: run the bench, or take an earlier run's recomputed figures ------------------
# check({PATH FIG COND}) = value; at({PATH FIG COND}) = {SWEPT OUTER} where it was found
array set check {}
array set at {}
set runinfo ""
if {$opt(-reuse) ne ""} {
    if {$reuse_text eq ""} { notjudged "-reuse: [expr {[info exists reuse_err] ? $reuse_err : "$rf is empty"}]" }
    set hdr [dict create]
    foreach l [split $reuse_text \n] {
        if {[catch {llength $l}]} continue
        switch -- [lindex $l 0] {
            block - form - kit { dict set hdr [lindex $l 0] [lindex $l 1] }
            setup { dict set hdr setup [string range $l 6 end] }
            check {
                if {[llength $l] == 5 && [isnum [lindex $l 4]]} { set check([lrange $l 1 3]) [lindex $l 4] }
            }
            at {
                if {[llength $l] == 6} { set at([lrange $l 1 3]) [lrange $l 4 5] }
            }
        }
    }
    foreach {k want} [list block $block(name) form $form kit $kitname setup $setup] {
        if {![dict exists $hdr $k] || [dict get $hdr $k] ne $want} {
            notjudged "-reuse $rf: $k is '[expr {[dict exists $hdr $k] ? [dict get $hdr $k] : {}}]', not '$want'"
        }
    }
    set runinfo "recomputed figures reused from $rf"
} else {
    set rdir [file join $outdir xcheck-run$sfx]
    file delete -force $rdir
    file mkdir [file join $rdir bench]
    # a netlist that cannot be written is a bench that did not run: not judged (mr::die of
    # mr::xschem_netlist turned into an error for this one call)
    rename mr::die mr::die_saved
    proc mr::die {code msg} { return -code error $msg }
    set nrc [catch {mr::xschem_netlist $template [file join $rdir bench] sim} net]
    rename mr::die {}
    rename mr::die_saved mr::die
    if {$nrc} { notjudged "the cross-check bench did not netlist: $net" }
    set deck [mr::slurp $net]
    if {![regexp -nocase "\n\\.subckt\\s+$block(cell)\\s" $deck]} {
        notjudged "$net: the cell's subckt $block(cell) is not in the bench netlist"
    }
    if {$dut ne ""} {
        # after layout: the extracted netlist in place of the schematic's subckt
        if {![file exists $dut] || [catch {mr::slurp $dut} dtext] || ![regexp -nocase "(^|\n)\\.subckt\\s+$block(cell)\\s" $dtext]} {
            notjudged "$dut: no extracted netlist with a .subckt $block(cell)"
        }
        if {![regsub -nocase "\n\\.subckt $block(cell) .*?\n\\.ends\[^\n\]*\n" $deck "\n.include $dut\n" deck]} {
            notjudged "$net: the schematic's subckt $block(cell) could not be replaced by $dut"
        }
    }
    # one process per sweep condition and sweep value, per paired seed, per stat seed
    set jobs {}
    set cmds {}
    set n 0
    proc job {path corner temp vdd seed samples {sv ""}} {
        global rdir deck G xcheck env kitname n jobs cmds template config outer outvals svar
        incr n
        set pdir [file join $rdir p$n]
        file mkdir $pdir
        file copy $::spiceinit [file join $pdir .spiceinit]
        set g $G($path)
        set v [dict merge $xcheck(fixed) [dict create corner $corner temperature $temp vdd $vdd seed $seed \
            samples $samples sweep_start [dict get $g start] sweep_stop [dict get $g stop] \
            sweep_step [dict get $g step] datafile xcheck.data PDK_ROOT $env(PDK_ROOT) PDK $kitname]]
        if {$outer ne ""} { dict set v $outer [join $outvals " "] }
        if {$sv ne ""} { dict set v $svar $sv }
        set d $deck
        dict for {k val} $v { set d [string map [list "CACE\{$k\}" $val] $d] }
        if {[regexp {CACE\{([^\}]*)\}} $d -> miss]} { mr::die 2 "error: $template: placeholder CACE{$miss} has no value (xcheck in $config)" }
        mr::spit [file join $pdir xcheck.spice] $d
        lappend jobs [list $path [condkey $corner $temp $vdd] $seed $samples [file join $pdir xcheck.data] [file join $pdir xcheck.log] $sv]
        lappend cmds [list env -C $pdir ngspice -b -o [file join $pdir xcheck.log] [file join $pdir xcheck.spice]]
    }
    if {"sweep" in $paths} { foreach c $sweepconds { foreach sv $svals { job sweep {*}$c 1 1 $sv } } }
    if {"paired" in $paths} { foreach s $paired(seeds) { job paired {*}$mccond $s $paired(samples) } }
    if {"stat" in $paths} { foreach s $stat(seeds) { job stat {*}$mccond $s $stat(samples) } }
    set t0 [clock milliseconds]
    set rcs [mr::pool $cmds]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    # (the report holds no time and no job count: the datasheet quotes it, byte for byte the same)
    set runinfo "[llength $cmds] ngspice processes"
    puts "crosscheck $block(name) ($form): $runinfo, [mr::jobs] at a time, $dt s"

    # read the data: exactly SAMPLES x (outer values) sweeps of the grid, in that order; each row
    # 'SWEPT MEASURED ?OUTER? COLUMN...', every token a number, SWEPT the grid point and OUTER
    # the outer value of its place in the file
    array set errs {}
    foreach j $jobs rc $rcs {
        lassign $j path ck seed samples data log sv
        set pts [dict get $G($path) points]
        set np [llength $pts]
        if {![file exists $data]} { notjudged "run $path $ck[expr {$sv ne "" ? " $svar=$sv" : ""}] seed $seed wrote no data (exit $rc); see $log" }
        if {[catch {mr::slurp $data} text]} { notjudged "$data: unreadable" }
        set ln 0; set k 0
        set jk [expr {$sv ne "" ? [vkey $ck $sv] : $ck}]
        foreach l [split [string trim $text] \n] {
            incr ln
            if {[catch {llength $l} nt] || $nt != $ntok} { notjudged "$data:$ln: not $ntok numbers ($rowform): '$l'; see $log" }
            foreach x $l { if {![isnum $x]} { notjudged "$data:$ln: '$x' is not a number ($rowform): '$l'; see $log" } }
            set p [expr {$k % $np}]
            set o [expr {($k / $np) % $nout}]
            set want [lindex $pts $p]
            if {![same [lindex $l 0] $want]} { notjudged "$data:$ln: swept value [lindex $l 0], expected $want (grid point $p); see $log" }
            set ow [lindex $outvals $o]
            set eargs [list $want [lindex $l 1]]
            if {$outer ne ""} {
                if {![same [lindex $l 2] $ow]} { notjudged "$data:$ln: $outer = [lindex $l 2], expected $ow (row $k: outer value [expr {$o + 1}] of $nout); see $log" }
                lappend eargs $ow
            }
            if {[catch {xcheck_error {*}$eargs} e] || ![isnum $e]} {
                notjudged "$data:$ln: xcheck_error $eargs gives '$e', not a number"
            }
            if {$path eq "sweep"} {
                # the most positive and the most negative error (the worst is the larger of the two)
                if {![info exists raw(hi,$jk)] || $e > [lindex $raw(hi,$jk) 0]} { set raw(hi,$jk) [list $e $want $ow] }
                if {![info exists raw(lo,$jk)] || $e < [lindex $raw(lo,$jk) 0]} { set raw(lo,$jk) [list $e $want $ow] }
                if {[llength $quants]} {
                    set cols [dict create]
                    foreach c $xcols x [lrange $l [expr {$ntok - [llength $xcols]}] end] { dict set cols $c $x }
                    foreach q $quants {
                        if {[dict exists $cols $q]} { set qv [dict get $cols $q] } elseif {[catch {xcheck_quantity $q $want $ow $cols} qv] || ![isnum $qv]} {
                            notjudged "$data:$ln: xcheck_quantity $q $want $ow {$cols} gives '$qv', not a number"
                        }
                        if {![info exists raw(max:$q,$jk)] || $qv > [lindex $raw(max:$q,$jk) 0]} { set raw(max:$q,$jk) [list $qv $want $ow] }
                        if {![info exists raw(min:$q,$jk)] || $qv < [lindex $raw(min:$q,$jk) 0]} { set raw(min:$q,$jk) [list $qv $want $ow] }
                    }
                }
            } else {
                lappend errs($path,$p,$o) $e
            }
            incr k
        }
        set nexp [expr {$samples * $nout * $np}]
        if {$k != $nexp} { notjudged "$data: $k rows, expected $samples samples x $nout outer values x $np points = $nexp; see $log" }
    }
    # sweep: per condition (and sweep value) the most positive and most negative error, the
    # quantities' extremes; a role pinned to sweep values: over those values; a run-bound role:
    # one figure a sweep value, combined over a main run's values when compared
    if {"sweep" in $paths} {
        dict for {role fig} $xcheck(figures) {
            if {![is_sweep_role $role]} continue
            foreach ck $sweepkeys {
                if {$svar eq ""} {
                    set vsets [list [list ""]]
                } elseif {[runbound $role]} {
                    set vsets [lmap x $svals {list $x}]
                } else {
                    set vsets [list [dict get $sweepat $role]]
                }
                foreach vs $vsets {
                    set kc [expr {[runbound $role] ? [vkey $ck $vs] : $ck}]
                    foreach part [parts_of $role] {
                        set best ""
                        foreach sv $vs {
                            set cand $raw($part,[expr {$sv ne "" ? [vkey $ck $sv] : $ck}])
                            if {$best eq "" || [partbetter $part [lindex $cand 0] [lindex $best 0]]} { set best $cand }
                        }
                        set check([list sweep [partfig $fig $part] $kc]) [lindex $best 0]
                        set at([list sweep [partfig $fig $part] $kc]) [lrange $best 1 2]
                    }
                    if {[extreme_of $role] eq ""} {
                        # the worst: the larger in magnitude of the two
                        set w [expr {abs($check([list sweep $fig:lo $kc])) > abs($check([list sweep $fig:hi $kc])) ? "lo" : "hi"}]
                        set check([list sweep $fig $kc]) $check([list sweep $fig:$w $kc])
                        set at([list sweep $fig $kc]) $at([list sweep $fig:$w $kc])
                    }
                }
            }
        }
    }
    # Monte Carlo: per (swept, outer) point mean, sigma (n-1), |mean| + 3 sigma; the worst point
    # (written here on purpose, not taken from the block's measure proc: a check shares no code
    # with what it checks)
    foreach path {paired stat} {
        if {$path ni $paths} continue
        set best {}
        set pts [dict get $G($path) points]
        for {set p 0} {$p < [llength $pts]} {incr p} {
            for {set o 0} {$o < $nout} {incr o} {
                set xs $errs($path,$p,$o)
                set nn [llength $xs]
                set m [expr {[tcl::mathop::+ {*}$xs] / double($nn)}]
                set v 0.0
                foreach x $xs { set v [expr {$v + ($x - $m) ** 2}] }
                set s [expr {$nn > 1 ? sqrt($v / ($nn - 1)) : 0.0}]
                set w [expr {abs($m) + 3.0 * $s}]
                if {$best eq "" || $w > [lindex $best 0]} {
                    set ow [lindex $outvals $o]
                    set ratio [expr {[lindex $pts $p] / ($outer ne "" ? $ow : $scale)}]
                    set best [list $w $m $s $nn [llength [lsort -unique $xs]] $ratio [lindex $pts $p] $ow]
                }
            }
        }
        lassign $best w m s nn nd ratio wp wo
        foreach {role val} [list mc3s $w mean $m sigma $s samples $nn distinct $nd ratio $ratio] {
            if {[dict exists $xcheck(figures) $role]} {
                set check([list $path [fig_of $role] $mckey]) $val
                set at([list $path [fig_of $role] $mckey]) [list $wp $wo]
            }
        }
    }
}

# ---- compare ---------------------------------------------------------------------
# squared standard error of a stat figure (by its role) from sigma s and N samples (normal
# samples: the mean s^2/N, the sample sigma s^2/(2(N-1)), |mean| + 3 sigma both, independent)
proc se2 {fig s n} {
    switch -- [role_of $fig] {
        mc3s  { return [expr {$s * $s * (1.0 / $n + 9.0 / (2.0 * ($n - 1)))}] }
        mean  { return [expr {$s * $s / $n}] }
        sigma { return [expr {$s * $s / (2.0 * ($n - 1))}] }
    }
}
set table {}
set nmiss 0
set lacking {}
foreach r $rows {
    lassign $r fig ck path par why
    set key [list $path $fig $ck]
    if {$path eq "sweep" && [runbound [role_of $fig]]} {
        # a run-bound figure: the check's over the sweep values of the main's run
        lassign [split $ck @] base vl
        set ok 1
        foreach part [parts_of [role_of $fig]] {
            set pf [partfig $fig $part]
            set cv ""
            foreach x [split $vl ,] {
                set k1 [list sweep $pf [vkey $base $x]]
                if {![info exists check($k1)]} { set ok 0; lappend lacking "sweep $pf [vkey $base $x]"; break }
                if {$cv eq "" || [partbetter $part $check($k1) $cv]} { set cv $check($k1) }
            }
            if {$ok} { set check([list sweep $pf $ck]) $cv }
        }
        if {!$ok} continue
        if {[extreme_of [role_of $fig]] eq ""} {
            set hi $check([list sweep $fig:hi $ck]); set lo $check([list sweep $fig:lo $ck])
            set check($key) [expr {abs($lo) > abs($hi) ? $lo : $hi}]
        }
    }
    if {![info exists check($key)]} { lappend lacking "$path $fig $ck"; continue }
    set mv $main($fig,$ck)
    set cv $check($key)
    if {$path eq "sweep" && [extreme_of [role_of $fig]] eq ""} {
        # the worst signed error: where errors of both signs come within the tolerance of the
        # worst magnitude (the grid allowance), either sign is a worst point: the main's is
        # compared with the check's extreme of its own sign; else with the check's worst
        foreach part {hi lo} { if {![info exists check([list sweep $fig:$part $ck])]} { lappend lacking "sweep $fig:$part $ck" } }
        if {[llength $lacking]} continue
        set co $check([list sweep $fig:[expr {$mv >= 0 ? "hi" : "lo"}] $ck])
        if {abs($co) >= abs($cv) - ([dict get $par abs] + [dict get $par rel] * abs($cv))} { set cv $co }
    }
    set diff [expr {$mv - $cv}]
    if {$path eq "stat"} {
        foreach need [list [fig_of sigma] [fig_of samples]] {
            if {![info exists check([list stat $need $ck])]} { lappend lacking "stat $need $ck" }
        }
        if {[llength $lacking]} continue
        set s $check([list stat [fig_of sigma] $ck])
        set nc $check([list stat [fig_of samples] $ck])
        set nm $main([fig_of samples],$ck)
        if {$nm < 2 || $nc < 2} { lappend lacking "stat $fig $ck: fewer than 2 samples (main $nm, check $nc)"; continue }
        set tol [expr {[dict get $par k] * sqrt([se2 $fig $s $nm] + [se2 $fig $s $nc])}]
    } else {
        set tol [expr {[dict get $par abs] + [dict get $par rel] * abs($cv)}]
    }
    set ok [expr {abs($diff) <= $tol}]
    if {!$ok} { incr nmiss }
    lappend table [list $fig $ck $path $mv $cv $diff $tol [expr {$ok ? "agree" : "DISAGREE"}] $why]
}
# (the paired draws are the main's own: its sample count was required to be theirs above)
if {[llength $lacking]} { notjudged "recomputed figures missing ($runinfo):\n  [join $lacking "\n  "]" }

# ---- write ---------------------------------------------------------------------------
set result [expr {$nmiss ? "miss" : "pass"}]
set o "cross-check of $block(name) ($form form, kit $kitname[expr {$stage eq "pre" ? "" : ", stage $stage: the extracted netlist [file tail $dut]"}]): bench [file tail $template], $runinfo\n"
append o "main figures: [join $measfiles {, }]\n"
if {$dut ne ""} { append o "netlist: $dut sha256 $dutsha\n" }
append o "verdict: [expr {$nmiss ? "$nmiss of [llength $table] DISAGREE" : "all [llength $table] agree"}]\n\n"
set fmt "%-16s %-22s %-6s %14s %14s %12s %10s  %s\n"
append o [format $fmt figure condition path main check difference tolerance verdict]
foreach t $table {
    lassign $t fig ck path mv cv diff tol verdict
    append o [format $fmt $fig $ck $path [format %.6g $mv] [format %.6g $cv] [format %.3g $diff] [format %.3g $tol] $verdict]
}
append o "\ntolerances (sweep, paired: |main - check| <= abs + rel * |check|; stat: k standard errors of the two estimates):\n"
foreach t $tols {
    lassign $t fig path par why
    append o "  $fig $path $par: $why\n"
}
set grid "$xcheck(grid) x $scale[expr {$outer ne "" ? " at each $outer of {$outvals}" : ""}]"
append o "  sweep grid: $grid, [llength [dict get $G(sweep) points]] points[expr {$outer ne "" ? " x $nout" : ""}]"
if {$svar ne ""} {
    append o "; one sweep a $svar of {$svals}"
    dict for {r vs} $sweepat { if {[dict exists $xcheck(figures) $r]} { append o "; [fig_of $r] at $svar {$vs}" } }
    set rb [lmap {r f} $xcheck(figures) {expr {[is_sweep_role $r] && [runbound $r] ? $f : [continue]}}]
    if {[llength $rb]} { append o "; [join $rb {, }] at the $svar values of the main run that reported them (condition COND@VALUES)" }
}
append o "\n"
if {"paired" in $paths} { append o "  paired seeds: $paired(seeds) x $paired(samples) (run '$xcheck(paired)', form $form), on the sweep grid\n" }
if {"stat" in $paths} { append o "  stat seeds: $stat(seeds) x $stat(samples), grid $xcheck(mcgrid) x $scale[expr {$outer ne "" ? " at each $outer" : ""}]\n" }
mr::spit $txt $o

set m "# cross-check of $block(name): check PATH FIG COND VALUE (recomputed); at PATH FIG COND SWEPT OUTER (where); cmp FIG COND PATH MAIN CHECK DIFF TOL VERDICT\n"
append m "block $block(name)\nform $form\nkit $kitname\n[expr {$dut eq "" ? "" : "netlist $dut $dutsha\n"}]setup $setup\n"
foreach k [lsort [array names check]] {
    # the run-bound combinations are recomputed from the per-value lines when compared
    if {[lindex $k 0] eq "sweep" && [string match *,* [lindex $k 2]]} continue
    append m "check $k $check($k)\n"
}
foreach k [lsort [array names at]] {
    lassign $at($k) x ow
    append m "at $k $x [expr {$ow eq "" ? "-" : $ow}]\n"
}
foreach t $table {
    lassign $t fig ck path mv cv diff tol verdict
    append m "cmp $fig $ck $path $mv $cv $diff $tol [expr {$verdict eq "agree" ? "agree" : "disagree"}]\n"
}
append m "result $result\n"
mr::spit $mout $m
puts -nonewline $o
puts "wrote $txt"
exit [expr {$nmiss ? 1 : 0}]
