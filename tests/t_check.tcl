# t_check.tcl -- the hand numbers checked against simulation (analysis/check.tcl). Sourced by
# tests/run.tcl.
#
#   check/real         the real fit table: exit 0; every quantity at every condition (the fit's
#                      three points for each device and condition: nfet, pfet and the sqrt cell's
#                      core unit nfet2p5 on sky130A, hvn, hvp on ihp-sg13g2; V(q) V(p) V(ix2) V(ix1)
#                      V(dz) V(dx) p-q I_X I(iz) for each of the three conditions and the three
#                      operating points the re-signed cell is checked at: Ix1/Ix2 = 0.39/2.69,
#                      2/2, 3.61/1.48 uA), each row numeric and within its tolerance; p - q
#                      changes sign between Ix1/Ix2 = 0.145 and 2.44 (simulated and predicted
#                      alike)
#   check/beta_x2      every beta doubled (a factor-2 slip): exit 1, and the missed rows hold
#                      every fit-prediction row (Id ...) AND sqrt-cell rows
#   check/body_sign    the body-effect columns negated (dvth* -> -dvth*): exit 1, V(q) and V(p)
#                      missed everywhere, p - q wherever it is not ~0 (Ix1/Ix2 = 0.145 and 2.44)
#   check/pvth_sign    the pfets' Vth negated: exit 1, the pfet's Id rows and V(dx) missed
#   check/missing, check/garbage, check/garbage_value, check/blank_out: exit 2 naming the file
#                      (or the path)
#   check/nokit        PDK_ROOT unset: exit 3
#   check/notjudged/*  a fake ngspice that writes nothing, one that writes 'nan', one that
#                      fails: exit 4 (missing is never a pass)
#   check/slips_inprocess  p and q exchanged, p - q with the wrong sign (where |p - q| > 0.05 V:
#                      at 2/2 uA p = q and an exchange is no error), I_X x 2, I(iz) with the
#                      wrong sign: the hand predictions altered in-process and judged against the
#                      real run's simulated values: each misses (the unaltered ones pass)
#   check/sourced      sourcing the file only defines the check:: procs (check::run among them)
# The fit-table variants are written to $out/check.Work/; each run has its own folder there.
if {[selected check]} {
    puts "== hand numbers against simulation"
    set cdir [file join $out check.Work]
    file delete -force $cdir
    file mkdir $cdir
    set cchk [file join $root analysis check.tcl]
    set cfits [file join $root analysis fits.tsv]

    # check_t_variant DST FN -- a copy of the fit table with every data row passed through
    # {*}FN COLS FIELDS (returns the new fields)
    proc check_t_variant {src dst fn} {
        set cols {}
        set outl {}
        foreach l [split [string trimright [mr::slurp $src] \n] \n] {
            if {$l eq "" || [string index $l 0] eq "#"} { lappend outl $l; continue }
            set f [split $l \t]
            if {![llength $cols]} { set cols $f; lappend outl $l; continue }
            lappend outl [join [{*}$fn $cols $f] \t]
        }
        mr::spit $dst [join $outl \n]\n
    }
    # check_t_rows RUNDIR -> the rows of RUNDIR/check.tsv as dicts ({} when absent)
    proc check_t_rows {rundir} {
        set f [file join $rundir check.tsv]
        if {![file exists $f]} { return {} }
        set cols {}
        set rows {}
        foreach l [split [mr::slurp $f] \n] {
            if {$l eq "" || [string index $l 0] eq "#"} continue
            set x [split $l \t]
            if {![llength $cols]} { set cols $x; continue }
            set r [dict create]
            foreach c $cols v $x { dict set r $c $v }
            lappend rows $r
        }
        return $rows
    }
    proc check_t_missed {rows} {
        return [lmap r $rows {expr {[dict get $r ok] ? [continue] : [dict get $r quantity]}}]
    }

    # ---- the real run ----
    set crun [file join $cdir real]
    set ct0 [clock milliseconds]
    set res [sh {} $tcl $cchk -out $crun -fits $cfits]
    set cdt [expr {([clock milliseconds] - $ct0) / 1000.0}]
    want check/real $res 0 {114 rows, 0 missed}
    set crows [check_t_rows $crun]
    # every quantity at every condition, each numeric and ok
    set cwant {}
    foreach {cond devs} {{sky130A tt 27C} {nfet pfet nfet2p5} {sky130A ss -40C} {nfet pfet nfet2p5}
                         {sky130A ff 125C} {nfet pfet nfet2p5} {ihp-sg13g2 mos_tt 27C} {hvn hvp}} {
        foreach d $devs { foreach f {0.25 0.50 0.75} { lappend cwant [list "Id $d $f" "$cond Vgs=*"] } }
    }
    # the operating points, as the table names them (Ix1/Ix2 = 0.145, 1, 2.44)
    set cpts {{Ix1=0.39 Ix2=2.69 uA} {Ix1=2 Ix2=2 uA} {Ix1=3.61 Ix2=1.48 uA}}
    foreach cond {{tt 27C 3.3V} {ss -40C 2.7V} {ff 125C 3.6V}} {
        foreach pl $cpts {
            foreach q {V(q) V(p) V(ix2) V(ix1) V(dz) V(dx) p-q I_X I(iz)} {
                lappend cwant [list $q "$cond $pl"]
            }
        }
    }
    set cbad {}
    foreach w $cwant {
        lassign $w q cond
        set hit {}
        foreach r $crows {
            if {[dict get $r quantity] eq $q && [string match $cond [dict get $r condition]]} { lappend hit $r }
        }
        if {[llength $hit] != 1} { lappend cbad "$q @ $cond: [llength $hit] rows"; continue }
        set r [lindex $hit 0]
        if {![string is double -strict [dict get $r predicted]] || ![string is double -strict [dict get $r simulated]] || [dict get $r ok] ne "1"} {
            lappend cbad "$q @ $cond: $r"
        }
    }
    result check/real_rows [expr {![llength $cbad] && [llength $crows] == [llength $cwant]}] \
        "[llength $crows] rows for [llength $cwant] wanted: [join [lrange $cbad 0 4] {; }]"
    # p - q: positive at Ix1/Ix2 = 0.145 (0.39 / 2.69 uA), negative at 2.44 (3.61 / 1.48 uA), at
    # every condition, predicted and simulated
    set csign {}
    set cn 0
    foreach r $crows {
        if {[dict get $r quantity] ne "p-q"} continue
        set c [dict get $r condition]
        foreach k {predicted simulated} {
            set v [dict get $r $k]
            if {[string match "*Ix1=0.39 Ix2=2.69 uA" $c]} { incr cn; if {!($v > 0.05)} { lappend csign "$c $k $v" } }
            if {[string match "*Ix1=3.61 Ix2=1.48 uA" $c]} { incr cn; if {!($v < -0.05)} { lappend csign "$c $k $v" } }
        }
    }
    result check/p_minus_q_sign [expr {$cn == 12 && ![llength $csign]}] "$cn values: [join $csign {; }]"
    result check/time [expr {$cdt < 30}] "took $cdt s"
    puts "   (real run: $cdt s)"

    # ---- slips: each must fail ----
    # beta doubled everywhere
    check_t_variant $cfits [file join $cdir beta_x2.tsv] {apply {{cols f} {
        set i [lsearch $cols beta]
        lset f $i [expr {2.0 * [lindex $f $i]}]
        return $f
    }}}
    set crun [file join $cdir beta_x2]
    set res [sh {} $tcl $cchk -out $crun -fits [file join $cdir beta_x2.tsv]]
    want check/beta_x2 $res 1 {MISS Id }
    set cm [check_t_missed [check_t_rows $crun]]
    set cfit [llength [lsearch -all -glob $cm "Id *"]]
    set ccell [llength [lsearch -all -regexp $cm {^(V\(|p-q|I_X|I\(iz\))}]]
    result check/beta_x2_rows [expr {$cfit == 33 && $ccell > 0}] \
        "missed: $cfit fit rows (want all 33), $ccell cell rows (want some): $cm"

    # body effect with the wrong sign
    check_t_variant $cfits [file join $cdir body_sign.tsv] {apply {{cols f} {
        foreach c {dvth025 dvth05 dvth1} {
            set i [lsearch $cols $c]
            lset f $i [expr {-1.0 * [lindex $f $i]}]
        }
        return $f
    }}}
    set crun [file join $cdir body_sign]
    set res [sh {} $tcl $cchk -out $crun -fits [file join $cdir body_sign.tsv]]
    want check/body_sign $res 1 {MISS V\(q\)}
    # q, p and p - q move (V(ix2), V(ix1) do not: see the tolerances in analysis/check.tcl)
    set cm [check_t_missed [check_t_rows $crun]]
    result check/body_sign_rows [expr {[llength [lsearch -all $cm V(q)]] == 9 && [llength [lsearch -all $cm V(p)]] == 9 \
        && [llength [lsearch -all $cm p-q]] == 6}] "missed: $cm"

    # the pfets' threshold with the wrong sign
    check_t_variant $cfits [file join $cdir pvth_sign.tsv] {apply {{cols f} {
        if {[lindex $f [lsearch $cols type]] eq "p"} {
            set i [lsearch $cols vth]
            lset f $i [expr {-1.0 * [lindex $f $i]}]
        }
        return $f
    }}}
    set crun [file join $cdir pvth_sign]
    set res [sh {} $tcl $cchk -out $crun -fits [file join $cdir pvth_sign.tsv]]
    want check/pvth_sign $res 1 {MISS V\(dx\)}
    set cm [check_t_missed [check_t_rows $crun]]
    set cp [llength [lsearch -all -glob $cm "Id pfet *"]]
    set chvp [llength [lsearch -all -glob $cm "Id hvp *"]]
    set cn [llength [lsearch -all -glob $cm "Id nfet *"]]
    result check/pvth_sign_rows [expr {$cp == 9 && $chvp == 3 && $cn == 0 && [llength [lsearch -all $cm V(dx)]] == 9}] \
        "missed: pfet $cp (want 9), hvp $chvp (want 3), nfet $cn (want 0): $cm"

    # ---- bad input: exit 2 ----
    set cnone [file join $cdir no_such_fits.tsv]
    want check/missing [sh {} $tcl $cchk -out [file join $cdir missing] -fits $cnone] 2 [string map {. \\.} $cnone]
    set cg [file join $cdir garbage.tsv]
    set h [open $cg w]; puts -nonewline $h [mr::slurp $cfits]; puts $h "this is not a fit row"; close $h
    want check/garbage [sh {} $tcl $cchk -out [file join $cdir garbage] -fits $cg] 2 "[string map {. \\.} $cg]:\\d+: 1 fields"
    # a line of the right shape whose Vth is not a number
    set cgv [file join $cdir garbage_value.tsv]
    check_t_variant $cfits $cgv {apply {{cols f} {
        if {[lindex $f [lsearch $cols dev]] eq "nfet" && [lindex $f [lsearch $cols corner]] eq "ss"} {
            lset f [lsearch $cols vth] 0.8x
        }
        return $f
    }}}
    want check/garbage_value [sh {} $tcl $cchk -out [file join $cdir garbage_value] -fits $cgv] 2 \
        "[string map {. \\.} $cgv]: nfet ss .*vth is '0\\.8x', not a number"
    want check/blank_out [sh {} $tcl $cchk -out [file join $cdir "a b"] -fits $cfits] 2 {run folder .*holds '<space>'}
    want check/usage [sh {} $tcl $cchk -bogus 1] 2 {usage:}

    # ---- nokit: exit 3 ----
    want check/nokit [sh {PDK_ROOT ""} $tcl $cchk -out [file join $cdir nokit] -fits $cfits] 3 {nokit: PDK_ROOT is not set}

    # ---- cannot judge: exit 4 (a fake ngspice first on PATH) ----
    set cbin [file join $cdir fakebin]
    file mkdir $cbin
    foreach {case script msg} {
        silent  "#!/bin/sh\nexit 0\n"                                  {no output from ngspice}
        nan     "#!/bin/sh\necho 'ran 1' > res.txt\necho 'id_nfet_1 nan' >> res.txt\nexit 0\n" {'id_nfet_1' is 'nan', not a number}
        short   "#!/bin/sh\necho 'ran 1' > res.txt\nexit 0\n"          {no value 'id_nfet_1'}
        crash   "#!/bin/sh\nexit 139\n"                                {ngspice failed .*exit 139}
    } {
        mr::spit [file join $cbin ngspice] [subst -nocommands -novariables $script]
        file attributes [file join $cbin ngspice] -permissions 0755
        set res [sh [list PATH "$cbin:$env(PATH)"] $tcl $cchk -out [file join $cdir nj_$case] -fits $cfits]
        want check/notjudged/$case $res 4 $msg
        result check/notjudged/$case/no_table [expr {![file exists [file join $cdir nj_$case check.tsv]]}] "a table was written"
    }

    # ---- slips that no fit table makes, judged in-process on the real run's simulated values
    # (analysis/check.tcl sourced, its hand predictions altered, check::row's verdict): p and q
    # exchanged, p - q with the wrong sign (both where |p - q| > 0.05 V: Ix1/Ix2 = 0.145, 2.44),
    # I_X with a factor 2, I(iz) with the wrong sign: each row must miss; unaltered, each passes
    set ci [interp create]
    set cerr [catch {$ci eval [list source $cchk]} cmsg]
    if {!$cerr} {
        set cerr [catch {$ci eval [list apply {{tsv fits} {
            set rows [fit::read_tsv $fits]
            set sim [dict create]
            foreach l [split [mr::slurp $tsv] \n] {
                set f [split $l \t]
                if {[llength $f] == 7} { dict set sim [lindex $f 0]|[lindex $f 1] [lindex $f 3] }
            }
            set bad {}
            set n 0
            foreach c $check::conditions {
                set cc "[dict get $c corner] [dict get $c temp]C [dict get $c vdd]V"
                foreach pt $check::cellpoints {
                    set h [check::hand $rows [dict get $c corner] [dict get $c temp] [dict get $c vdd] \
                        {*}$pt]
                    set cr "$cc [check::plabel $pt]"
                    set cases [list \
                        I_X  [expr {2.0 * [dict get $h ix]}] rel $check::tol_ix \
                        I(iz) [expr {-[dict get $h iz]}] rel $check::tol_iz]
                    if {abs([dict get $h pq]) > 0.05} {
                        lappend cases V(p) [dict get $h q] abs [set check::tol_v(V(p))] \
                            V(q) [dict get $h p] abs [set check::tol_v(V(q))] \
                            p-q [expr {-[dict get $h pq]}] abs [set check::tol_v(p-q)]
                    }
                    foreach {q pred kind tol} $cases {
                        incr n
                        set key [dict get {I_X ix I(iz) iz V(p) p V(q) q p-q pq} $q]
                        set s [dict get $sim $q|$cr]
                        if {[dict get [check::row $q $cr $pred $s $kind $tol] ok]} { lappend bad "$q slip passed at $cr" }
                        if {![dict get [check::row $q $cr [dict get $h $key] $s $kind $tol] ok]} { lappend bad "$q honest missed at $cr" }
                    }
                }
            }
            return [list $n $bad]
        }} [file join $cdir real check.tsv] $cfits]} cmsg]
    }
    interp delete $ci
    result check/slips_inprocess [expr {!$cerr && [lindex $cmsg 0] == 36 && ![llength [lindex $cmsg 1]]}] $cmsg

    # ---- sourced: procs only, nothing run ----
    set ci [interp create]
    set cerr [catch {$ci eval [list source $cchk]} cmsg]
    set cprocs [expr {$cerr ? {} : [$ci eval {info procs ::check::*}]}]
    interp delete $ci
    result check/sourced [expr {!$cerr && "::check::run" in $cprocs && "::check::hand" in $cprocs}] "$cmsg $cprocs"
}
