#!/usr/bin/env tclsh
# check.tcl -- the hand numbers checked against simulation.
#
#   tclsh analysis/check.tcl ?-out RUNDIR? ?-fits FILE?
#       (defaults: build/analysis/check, analysis/fits.tsv)
#
# Two parts, each a prediction made from the square-law fit table (analysis/fit.tcl,
# analysis/fits.tsv) BEFORE anything is simulated, then compared with an ngspice operating
# point that the fit never saw:
#
# 1. The fit's own prediction. For each fitted W = L = 20 device (sky130A nfet, pfet at tt 27,
#    ss -40 and ff 125 C; ihp-sg13g2 hvn, hvp at mos_tt 27 C), three currents log-spaced at
#    1/4, 1/2 and 3/4 of its 1 % window [ilo, ihi]; the predicted gate voltage
#    Vgs = Vth + sqrt(2 I / beta). The deck is of another construction than the fit's sweep
#    (which swept one source on a gate tied to the drain, dc): here an `op`, gate and drain
#    driven by two separate voltage sources at that Vgs (Vds = Vgs), the current read from the
#    drain source. Compared: simulated / predicted current - 1.
#
# 2. The square-root cell (blocks/sqrt_cell), netlisted from its schematic (xschem, LVS form:
#    .subckt sqrt_cell ix1 ix2 iz vdd vss) and instantiated three times in one op deck:
#    Ix2 = 5 uA, Ix1 = 1.25, 5, 20 uA (ratios 0.25, 1, 4), iz held at 1.5 V, at tt/27 C/3.3 V,
#    ss/-40 C/2.7 V and ff/125 C/3.6 V. Its node voltages and currents are predicted by hand
#    from the fits at the same corner and temperature (check::hand, every step commented
#    there) and compared with the operating point.
#
# Output: a table (quantity, condition, predicted, simulated, error, tolerance, ok) on stdout
# and in RUNDIR/check.tsv. Exit 0: every row within its tolerance; 1: a row misses (listed);
# 2: bad input (fit table missing, unreadable or malformed, a path the tools cannot take);
# 3: nokit; 4: cannot judge (netlisting failed, ngspice failed, a value missing or not a
# number: missing is never a pass).
#
# One ngspice process a kit and corner (sky130A tt, ss, ff: the devices and the cell at that
# corner's condition; ihp-sg13g2 mos_tt: its devices), one thread each, in parallel
# (mr::pool); every file inside RUNDIR.
#
# Sourced (not run), it only defines the check:: procs; check::run RUNDIR FITSFILE returns the
# rows (dicts with the table's columns plus pred sim err tol ok as numbers) and throws with
# -errorcode {CHECK code} instead of exiting (the report generator puts the table in the report).

set _checkdir [file dirname [file normalize [info script]]]
source [file join $_checkdir fit.tcl]

namespace eval check {
    # ---- tolerances (each with its reason) ------------------------------------------------
    # Fit predictions: 1.5 % of the current. The fit holds to 1 % inside its window against
    # the same model, the op only re-evaluates that model at one point (another deck, same
    # physics), and vth/beta are written with 5 digits (< 0.01 %); 0.5 % is left for the
    # points where the fit error touches its 1 % bound. A factor-2 slip in beta gives -50 %
    # (or +100 %), a sign slip in Vth moves Vgs by 2 Vth (>1.2 V): hundreds of % or -100 %.
    variable tol_fit 0.015
    # The cell's currents, relative. I_X (the device current of MX) 3 %: the loop law
    # I_X = I_Z = (sqrt Ix1 + sqrt Ix2)^2/4 assumes four equal, ideal square-law devices;
    # channel-length modulation (MX and MZ at other Vds than MA and MY) and the PMOS mirror's
    # Vds mismatch move I_X by 1-2 % (measured -1.6 .. +0.5 %). I(iz) (the current the pin
    # sinks) 1.5 %: the replica output (I_X + I_Z)/2 takes mirror errors out in first order
    # (NOTES.md; measured within 0.4 %). A factor 2 in I_X is -50 / +100 %; I(iz) with the
    # wrong sign (the source current read as it comes, not as sunk) is -200 %.
    variable tol_ix 0.03
    variable tol_iz 0.015
    # Node voltages, absolute (V). The hand chain q -> V(ix2) -> V(ix1) -> p adds up: each
    # Vov from a fit is good to ~0.5 % of itself (1 % in current) inside the window (1-3 mV);
    # the core unit is W = 5, not 20 (narrow width: +4 mV Vth, +1 % beta by the nfet5 fit at
    # tt, not used here); the body-effect fit (dvth at three Vsb) and its interpolation a few
    # mV; MR and MT are L = 10 and in triode, where the square law with the body factor n
    # (check::triode) is good to ~3-5 % in current, i.e. ~5-15 mV in q and in dz. Measured
    # worst at the three conditions: q 16, p 21, ix2 28, ix1 24, dz 16, dx 10, p - q 9.4 mV.
    # What a slip does: beta x2 moves every Vov by 29 % (0.1-0.3 V) and q by ~40 %, V(ix2)
    # by ~0.3 V; the body effect with the wrong sign moves q and p by 0.17-0.5 V and p - q
    # by 0.07-0.2 V (not V(ix2) and V(ix1): with the triode law's body factor taken from the
    # same dvth columns, V(ix2) = Vth + n q + Vov_Y depends only on n q, which MR's current
    # fixes -- as in the cell, where MY's body shift and MR's are the same physics); the
    # pfet's Vth with the wrong sign moves dx by 2 V; p and q exchanged moves each by
    # |p - q| (0.07-0.23 V away from ratio 1), and p - q with the wrong sign misses by
    # 2 |p - q| = 0.14-0.46 V. So 40 mV for the nodes of the nfet chain (1.4x the worst
    # honest error, 1/3 of the smallest slip), 25 mV for dx (one device from a fit, 2.5x its
    # worst), 15 mV for p - q (most terms cancel in the difference: 1.6x its worst, 1/9 of
    # the smallest sign slip).
    variable tol_v
    array set tol_v {
        V(q)    0.040
        V(p)    0.040
        V(ix2)  0.040
        V(ix1)  0.040
        V(dz)   0.040
        V(dx)   0.025
        p-q     0.015
    }
    # the cell's conditions and input currents
    variable conditions {
        {corner tt temp 27  vdd 3.3}
        {corner ss temp -40 vdd 2.7}
        {corner ff temp 125 vdd 3.6}
    }
    variable ix2 5e-6
    variable ratios {0.25 1 4}
    variable viz 1.5
    # the fit-prediction devices: kit corner temp devices
    variable fitpoints {
        {kit sky130A    corner tt     temp 27  devs {nfet pfet}}
        {kit sky130A    corner ss     temp -40 devs {nfet pfet}}
        {kit sky130A    corner ff     temp 125 devs {nfet pfet}}
        {kit ihp-sg13g2 corner mos_tt temp 27  devs {hvn hvp}}
    }
    variable fracs {0.25 0.5 0.75}
    # the cell's devices (W, L in um; m: units) as the schematic draws them; check::cell_sizes
    # compares this with the netlist, so that the hand analysis cannot drift from the cell
    variable sizes {
        MA {n 5 20 2} MX {n 5 20 2} MY {n 5 20 2} MZ {n 5 20 2}
        MX2 {n 5 20 1} MZ2 {n 5 20 1} MT {n 20 10 1} MR {n 6 10 1}
        M5 {p 20 10 1} M6 {p 20 10 1}
    }
    variable columns {quantity condition predicted simulated error tolerance ok}
}

# check::num V -> 1 when V is a finite number (not NaN, not Inf)
proc check::num {v} {
    if {![string is double -strict $v]} { return 0 }
    if {[catch {expr {$v == $v && abs($v) < 1e30}} fin]} { return 0 }
    return $fin
}

# check::fail CODE MSG -- throw an error that the command line turns into exit CODE
proc check::fail {code msg} {
    return -code error -errorcode [list CHECK $code] $msg
}

# check::trapped SCRIPT -- run SCRIPT with mr::die and kit::fail throwing (errorcode
# {CHECK code}) instead of exiting, so that check::run can be called from another script
proc check::trapped {script} {
    rename ::mr::die ::check::_saved_die
    rename ::kit::fail ::check::_saved_kitfail
    proc ::mr::die {code msg} { return -code error -errorcode [list CHECK $code] $msg }
    proc ::kit::fail {msg} { return -code error -errorcode [list CHECK 3] "nokit: $msg" }
    try {
        uplevel 1 $script
    } finally {
        rename ::mr::die {}
        rename ::kit::fail {}
        rename ::check::_saved_die ::mr::die
        rename ::check::_saved_kitfail ::kit::fail
    }
}

# ---- the fit table ------------------------------------------------------------------------
# check::fits FILE -> rows, every number that the check uses verified (else exit-2 error)
proc check::fits {file} {
    variable fitpoints
    variable conditions
    if {![file exists $file]} { check::fail 2 "error: fit table $file: no such file" }
    if {![file readable $file] || [file isdirectory $file]} { check::fail 2 "error: fit table $file: cannot read it" }
    if {[catch {fit::read_tsv $file} rows]} { check::fail 2 "error: fit table: $rows" }
    set need {}
    foreach fp $fitpoints {
        foreach d [dict get $fp devs] { lappend need [list $d [dict get $fp corner] [dict get $fp temp]] }
    }
    foreach c $conditions {
        foreach d {nfet pfet} { lappend need [list $d [dict get $c corner] [dict get $c temp]] }
    }
    foreach n [lsort -unique $need] {
        lassign $n d c t
        if {[catch {fit::get $rows $d $c $t} r]} { check::fail 2 "error: fit table $file: $r" }
        foreach col {w l vth beta ilo ihi dvth025 dvth05 dvth1} {
            if {![dict exists $r $col]} { check::fail 2 "error: fit table $file: no column '$col'" }
            set v [dict get $r $col]
            if {![check::num $v]} {
                check::fail 2 "error: fit table $file: $d $c $t C: $col is '$v', not a number"
            }
        }
        foreach col {w l beta ilo ihi} {
            if {[dict get $r $col] <= 0} { check::fail 2 "error: fit table $file: $d $c $t C: $col is [dict get $r $col], must be > 0" }
        }
        if {[dict get $r ilo] >= [dict get $r ihi]} {
            check::fail 2 "error: fit table $file: $d $c $t C: ilo [dict get $r ilo] >= ihi [dict get $r ihi]"
        }
    }
    return $rows
}

# beta per square (A/V^2 at W/L = 1) of a fit row
proc check::bsq {r} { return [expr {double([dict get $r beta]) * [dict get $r l] / [dict get $r w]}] }

# check::bisect F LO HI -> x in [LO, HI] with F(x) = 0 (F a command prefix; F(LO), F(HI) of
# opposite signs), or "" when they are not
proc check::bisect {f lo hi} {
    set flo [{*}$f $lo]; set fhi [{*}$f $hi]
    if {$flo == 0} { return $lo }
    if {$fhi == 0} { return $hi }
    if {($flo > 0) == ($fhi > 0)} { return "" }
    for {set k 0} {$k < 100} {incr k} {
        set m [expr {0.5 * ($lo + $hi)}]
        set fm [{*}$f $m]
        if {($fm > 0) == ($flo > 0)} { set lo $m; set flo $fm } else { set hi $m }
        if {$hi - $lo < 1e-9} break
    }
    return [expr {0.5 * ($lo + $hi)}]
}

# check::triode R BETA VOV VDS -> drain current of an nfet (source on its bulk) at overdrive
# VOV and drain voltage VDS, from the fit row R and BETA (the fit's saturation beta scaled to
# the device). The saturation fit hides the body factor n (I = beta_t/(2n) Vov^2, so the
# fitted beta = beta_t/n); in triode I = beta_t (Vov Vds - n Vds^2/2) (bulk-charge / charge-
# sheet model: the threshold rises along the channel as the local source-bulk voltage runs
# from 0 to Vds). n = 1 + the body-effect slope from the fit's dvth columns, its chord from 0 to
# Vds (the average slope along the channel); saturated (Vds >= Vov/n) it is the fit's law.
proc check::nfac {r vds} {
    set v [expr {max($vds, 0.01)}]
    return [expr {1.0 + [fit::dvth $r $v] / $v}]
}
proc check::triode {r beta vov vds} {
    if {$vov <= 0} { return 0.0 }
    set n [check::nfac $r $vds]
    if {$vds >= $vov / $n} { return [expr {$beta / 2.0 * $vov * $vov}] }
    return [expr {$n * $beta * ($vov * $vds - $n * $vds * $vds / 2.0)}]
}

# ---- part 2: the cell by hand ---------------------------------------------------------------
# check::hand FITROWS CORNER TEMP VDD IX1 IX2 -> dict of predictions
#   p q ix1 ix2 dz dx (V), pq = p - q, ix (I_X, A), iz (the current pin iz sinks, A)
# from the W = L = 20 nfet and pfet fits at CORNER and TEMP only (beta scaled by each
# device's W/L and m; the nfet5 fit exists at tt only and is not used, so that every
# condition is predicted alike; its narrow-width shift, +4 mV, is inside the tolerance).
# Nothing of the cell's own simulation enters.
#
# Where this departs from the plain recipe (each measured against the op, worst case over
# the three conditions and ratios 0.25 .. 4):
#  * the replicas MX2 and MZ2 have their sources on q and p: MR carries Ix2 + 1.5 I_X and MT
#    Ix1 + 1.5 I_Z, not Ix2 + I_X and Ix1 + I_Z (confirmed by the devices' currents);
#  * MR (always) and MT (from Ix1/Ix2 ~ 1 up: p = 0.2-0.3 V < its Vdsat) are in triode, and
#    the triode law with the SATURATION fit's beta and n = 1 underestimates the current by
#    12-26 % (sky130 nfet, Vgs 1.6 V, Vds 0.1-0.45 V): check::triode puts the body factor back.
#    The plain recipe (no replica currents, n = 1, MT saturated) misses q, p, ix1, ix2 by up to
#    +70 mV and dz by up to +300 mV;
#  * p - q = Vov_X - Vov_A + Vth(q) - Vth(p) = (Vov_Y - Vov_A)/2 + (Vth(q) - Vth(p)): p sits
#    ABOVE q at Ix1/Ix2 = 0.25 (+0.07 .. +0.11 V) and below it at 4 (-0.14 .. -0.23 V), the
#    sign of NOTES.md's "p = q - (Vov_A - Vov_Y)/2", not of (Vov_A - Vov_Y)/2.
proc check::hand {rows corner temp vdd ix1 ix2} {
    variable sizes
    set N [fit::get $rows nfet $corner $temp]
    set P [fit::get $rows pfet $corner $temp]
    set vtn [dict get $N vth]
    set vtp [dict get $P vth]   ;# the table holds the pfet's |Vth| (its sweep is in magnitudes)
    foreach {name s} $sizes {
        lassign $s type w l m
        set b($name) [expr {($type eq "n" ? [check::bsq $N] : [check::bsq $P]) * $w / $l * $m}]
    }
    # the loop (NOTES.md): MA, MZ share source p, MX, MY share q, so the body shifts cancel
    # pairwise; with equal beta sqrt(Ix1) + sqrt(Ix2) = sqrt(I_X) + sqrt(I_Z), and the tail MT
    # (gate dz, fed by the mirror M5/M6 with I_X) settles I_Z = I_X:
    set IX [expr {(sqrt($ix1) + sqrt($ix2)) ** 2 / 4.0}]
    set IZ $IX
    # output: the half-size replicas MX2 (gate ix1, source q) and MZ2 (gate ix2, source p)
    # carry I_X/2 and I_Z/2 into pin iz, which sinks (I_X + I_Z)/2 (drawn from the source
    # holding iz: that source's current i(Vz) is negative, see check::deck)
    set IIZ [expr {($IX + $IZ) / 2.0}]
    # q: MR (gate ix2, source vss, no body bias) in triode carries everything that leaves q:
    # Ix2 (MY) + I_X (MX) + I_X/2 (the replica MX2, whose source is q too). V(ix2) = q +
    # Vth(Vsb = q) + Vov_Y with Vov_Y = sqrt(2 Ix2 / beta_Y); MR by check::triode at
    # Vov = V(ix2) - Vth, Vds = q. The fixed point q = f(q) oscillates (slope ~ -1.1), so
    # bisect I_R(q) - I = 0 (I_R rises with q).
    set IR [expr {$ix2 + $IX + $IX / 2.0}]
    set vovY [expr {sqrt(2.0 * $ix2 / $b(MY))}]
    set fq [list apply {{vtn vovY bR I N q} {
        set vg [expr {$q + $vtn + [fit::dvth $N $q] + $vovY}]
        return [expr {[check::triode $N $bR [expr {$vg - $vtn}] $q] - $I}]
    }} $vtn $vovY $b(MR) $IR $N]
    set q [check::bisect $fq 0.0 $vdd]
    if {$q eq ""} { return [dict create error "no triode solution for MR (q) at $corner $temp C"] }
    set vix2 [expr {$q + $vtn + [fit::dvth $N $q] + $vovY}]
    # ix1: MX (gate ix1, source q, bulk vss) carries I_X
    set vix1 [expr {$q + $vtn + [fit::dvth $N $q] + sqrt(2.0 * $IX / $b(MX))}]
    # p: MA (diode at ix1, source p) carries Ix1: p = V(ix1) - Vth(Vsb = p) - Vov_A, solved
    # for p by bisection (Vth depends on p)
    set vovA [expr {sqrt(2.0 * $ix1 / $b(MA))}]
    set fp [list apply {{vtn vix1 vovA N p} {
        return [expr {$p + $vtn + [fit::dvth $N $p] + $vovA - $vix1}]
    }} $vtn $vix1 $vovA $N]
    set p [check::bisect $fp -1.0 $vdd]
    if {$p eq ""} { return [dict create error "no solution for p at $corner $temp C"] }
    # dz: MT (gate dz, source vss: no body bias, drain p) carries what leaves p: Ix1 (MA) +
    # I_Z (MZ) + I_Z/2 (the replica MZ2); check::triode picks its region (saturated at
    # Ix1/Ix2 = 0.25, in triode from ~1 up): solve for its overdrive at Vds = p
    set IT [expr {$ix1 + $IZ + $IZ / 2.0}]
    set fz [list apply {{N bT I p vov} { return [expr {[check::triode $N $bT $vov $p] - $I}] }} $N $b(MT) $IT $p]
    set vdz [check::bisect $fz 0.0 $vdd]
    if {$vdz eq ""} { return [dict create error "no solution for dz at $corner $temp C"] }
    set vdz [expr {$vtn + $vdz}]
    # dx: diode M5 (source and bulk at vdd) in saturation carries I_X
    set vdx [expr {$vdd - $vtp - sqrt(2.0 * $IX / $b(M5))}]
    return [dict create p $p q $q ix1 $vix1 ix2 $vix2 dz $vdz dx $vdx pq [expr {$p - $q}] \
        ix $IX iz $IIZ]
}

# ---- decks ------------------------------------------------------------------------------------
# check::points ROWS KIT CORNER TEMP DEVS -> list of {dev k frac I vgs}
proc check::points {rows kitname corner temp devs} {
    variable fracs
    set out {}
    foreach d $devs {
        set r [fit::get $rows $d $corner $temp]
        set ilo [dict get $r ilo]; set ihi [dict get $r ihi]
        set k 0
        foreach f $fracs {
            incr k
            set i [expr {$ilo * ($ihi / $ilo) ** $f}]
            set vgs [expr {[dict get $r vth] + sqrt(2.0 * $i / [dict get $r beta])}]
            lappend out [list $d $k $f $i $vgs]
        }
    }
    return $out
}

proc check::devdict {kitname name} {
    foreach d [fit::devs $kitname] { if {[dict get $d name] eq $name} { return $d } }
    check::fail 2 "error: no device '$name' of kit $kitname in analysis/devices.tcl"
}

# check::deck KIT CORNER TEMP POINTS CELL -> deck text. POINTS from check::points; CELL ""
# or {vdd IX1S IX2} (the cell instances, one a ratio). Values go to res.txt (relative,
# lower-case: ngspice lower-cases paths held in variables), one "key value" a line.
proc check::deck {kitname corner temp points cell} {
    variable viz
    set d "* hand numbers against simulation: $kitname $corner $temp C\n"
    switch -- $kitname {
        sky130A    { append d ".lib [kit::path spicelib] $corner\n" }
        ihp-sg13g2 { append d ".lib cornerMOShv.lib $corner\n" }
    }
    append d ".temp $temp\n"
    set ctl ".control\nset num_threads=1\nop\necho \"ran 1\" > res.txt\n"
    # part 1: gate and drain on separate sources at the predicted Vgs (Vds = Vgs); source,
    # bulk at 0; the pfet's voltages negative. The drain current is read from the drain
    # source: i(Vd) is the current into its + terminal, -Id of an nfet, +|Id| of a pfet.
    foreach pt $points {
        lassign $pt dev k f i vgs
        set dd [check::devdict $kitname $dev]
        set s [expr {[dict get $dd type] eq "n" ? 1 : -1}]
        set n ${dev}_$k
        set v [format %.9g [expr {$s * $vgs}]]
        append d "Vg_$n g_$n 0 $v\nVd_$n d_$n 0 $v\n"
        append d "Xd_$n d_$n g_$n 0 0 [fit::instance $dd]\n"
        append ctl "let id_$n = [expr {-$s}] * i(vd_$n)\necho \"id_$n \$&id_$n\" >> res.txt\n"
    }
    if {$cell ne ""} {
        lassign $cell vdd ix1s ix2
        append d ".include sqrt_cell.spice\nVdd vdd 0 $vdd\n"
        set k 0
        foreach ix1 $ix1s {
            incr k
            # currents sourced into ix1, ix2 (I n+ n- pushes its value from n+ through
            # itself into n-); iz held by Vz_k
            append d "X$k ix1_$k ix2_$k iz_$k vdd 0 sqrt_cell\n"
            append d "I1_$k 0 ix1_$k $ix1\nI2_$k 0 ix2_$k $ix2\nVz_$k iz_$k 0 $viz\n"
            foreach {key expr} [list p v(x$k.p) q v(x$k.q) dz v(x$k.dz) dx v(x$k.dx) \
                    ix1 v(ix1_$k) ix2 v(ix2_$k) \
                    ix @m.x$k.xmx.msky130_fd_pr__nfet_g5v0d10v5\[id\] \
                    i5 @m.x$k.xm5.msky130_fd_pr__pfet_g5v0d10v5\[id\] \
                    ivz i(vz_$k)] {
                append ctl "let c_${key}_$k = $expr\necho \"${key}_$k \$&c_${key}_$k\" >> res.txt\n"
            }
        }
    }
    append ctl "quit\n.endc\n"
    append d $ctl ".end\n"
    return $d
}

# check::results FILE -> dict key -> value (error CHECK 4 when unreadable)
proc check::results {file log} {
    if {![file exists $file] || [file size $file] == 0} {
        check::fail 4 "error: $file: no output from ngspice (see $log)"
    }
    set out [dict create]
    foreach l [split [mr::slurp $file] \n] {
        if {[string trim $l] eq ""} continue
        dict set out [lindex $l 0] [lindex $l 1]
    }
    return $out
}
proc check::value {res key file} {
    if {![dict exists $res $key]} { check::fail 4 "error: $file: no value '$key' (cannot judge)" }
    set v [dict get $res $key]
    if {![check::num $v]} {
        check::fail 4 "error: $file: value '$key' is '$v', not a number (cannot judge)"
    }
    return [expr {double($v)}]
}

# ---- the run -------------------------------------------------------------------------------
# check::row QUANTITY CONDITION PRED SIM KIND TOL -> row dict. KIND rel: error = sim/pred - 1
# (shown in %); abs: error = sim - pred (shown in mV). A prediction that could not be made
# (pred "") is a miss.
proc check::row {qty cond pred sim kind tol} {
    if {$pred eq ""} {
        return [dict create quantity $qty condition $cond predicted "none" simulated [format %.6g $sim] \
            error "no prediction" tolerance [check::fmt_tol $kind $tol] ok 0 pred "" sim $sim err "" tol $tol kind $kind]
    }
    if {$kind eq "rel"} {
        set err [expr {$pred != 0 ? $sim / $pred - 1.0 : Inf}]
        set es [format %+.3f%% [expr {100.0 * $err}]]
        set fmt %.6g
    } else {
        set err [expr {$sim - $pred}]
        set es [format %+.1fmV [expr {1000.0 * $err}]]
        set fmt %.5f
    }
    set ok [expr {abs($err) <= $tol}]
    return [dict create quantity $qty condition $cond predicted [format $fmt $pred] \
        simulated [format $fmt $sim] error $es tolerance [check::fmt_tol $kind $tol] ok $ok \
        pred $pred sim $sim err $err tol $tol kind $kind]
}
proc check::fmt_tol {kind tol} {
    if {$kind eq "rel"} { return [format %g%% [expr {100.0 * $tol}]] }
    return [format %gmV [expr {1000.0 * $tol}]]
}

# check::run RUNDIR FITSFILE -> rows (see check::row); writes RUNDIR/check.tsv
proc check::run {rundir fitsfile} {
    check::trapped { return [check::run_ $rundir $fitsfile] }
}
proc check::run_ {rundir fitsfile} {
    variable fitpoints; variable conditions; variable ratios; variable ix2
    variable tol_fit; variable tol_ix; variable tol_iz; variable tol_v; variable columns
    set rundir [file normalize $rundir]
    mr::check_path $rundir "run folder"
    mr::check_path [file normalize $fitsfile] "fit table"
    set rows [check::fits $fitsfile]
    file mkdir $rundir
    file delete -force [file join $rundir check.tsv]

    # the cell's netlist, LVS form (.subckt sqrt_cell ix1 ix2 iz vdd vss)
    kit::require sky130A
    set sch [file join $mr::root blocks sqrt_cell xschem sqrt_cell.sch]
    set netdir [file join $rundir netlist]
    file delete -force $netdir
    if {[catch {mr::xschem_netlist $sch $netdir lvs} net]} {
        check::fail 4 "error: cannot judge: $net"
    }
    check::cell_sizes $net

    # the hand predictions, before anything is simulated
    set ix1s [lmap r $ratios {expr {$r * $ix2}}]
    set hand [dict create]
    foreach c $conditions {
        foreach r $ratios ix1 $ix1s {
            dict set hand [dict get $c corner] $r [check::hand $rows [dict get $c corner] \
                [dict get $c temp] [dict get $c vdd] $ix1 $ix2]
        }
    }

    # decks: one a kit and corner
    set jobs {}
    foreach fp $fitpoints {
        set kitname [dict get $fp kit]; set corner [dict get $fp corner]; set temp [dict get $fp temp]
        kit::require $kitname
        set dir [file join $rundir $kitname $corner]
        file delete -force $dir
        file mkdir $dir
        set pts [check::points $rows $kitname $corner $temp [dict get $fp devs]]
        set cell ""
        foreach c $conditions {
            if {$kitname eq "sky130A" && [dict get $c corner] eq $corner && [dict get $c temp] == $temp} {
                set cell [list [dict get $c vdd] $ix1s $ix2]
                file copy -force $net [file join $dir sqrt_cell.spice]
            }
        }
        mr::spit [file join $dir check.sp] [check::deck $kitname $corner $temp $pts $cell]
        if {$kitname eq "ihp-sg13g2"} { file copy -force [kit::path spiceinit] [file join $dir .spiceinit] }
        lappend jobs [dict create kit $kitname corner $corner temp $temp dir $dir points $pts cell $cell]
    }
    set cmds {}
    foreach j $jobs {
        set dir [dict get $j dir]
        lappend cmds [list sh -c "cd '$dir' && PDK=[dict get $j kit] exec ngspice -b check.sp > check.log 2>&1"]
    }
    set rcs [mr::pool $cmds]

    set out {}
    foreach j $jobs rc $rcs {
        set dir [dict get $j dir]
        set log [file join $dir check.log]
        set resf [file join $dir res.txt]
        if {$rc != 0} { check::fail 4 "error: cannot judge: ngspice failed for [dict get $j kit] [dict get $j corner] (exit $rc): see $log" }
        set res [check::results $resf $log]
        set cond "[dict get $j kit] [dict get $j corner] [dict get $j temp]C"
        foreach pt [dict get $j points] {
            lassign $pt dev k f i vgs
            set sim [check::value $res id_${dev}_$k $resf]
            lappend out [check::row "Id $dev [format %.2f $f]" "$cond Vgs=[format %.4f $vgs]" $i $sim rel $tol_fit]
        }
        if {[dict get $j cell] eq ""} continue
        foreach c $conditions {
            if {[dict get $c corner] ne [dict get $j corner]} continue
            set cc "[dict get $c corner] [dict get $c temp]C [dict get $c vdd]V"
            set k 0
            foreach r $ratios {
                incr k
                set h [dict get $hand [dict get $c corner] $r]
                set cr "$cc Ix1/Ix2=$r"
                foreach {q key} {V(q) q V(p) p V(ix2) ix2 V(ix1) ix1 V(dz) dz V(dx) dx} {
                    set sim [check::value $res ${key}_$k $resf]
                    set pred [expr {[dict exists $h error] ? "" : [dict get $h $key]}]
                    lappend out [check::row $q $cr $pred $sim abs $tol_v($q)]
                }
                set sim [expr {[check::value $res p_$k $resf] - [check::value $res q_$k $resf]}]
                lappend out [check::row p-q $cr [expr {[dict exists $h error] ? "" : [dict get $h pq]}] $sim abs $tol_v(p-q)]
                # I_X: the device current of MX (m = 2: ngspice reports the whole device's;
                # checked against diode M5, m = 1, which carries the same current by KCL on dx)
                set sim [check::value $res ix_$k $resf]
                set i5 [check::value $res i5_$k $resf]
                if {!(abs($sim - $i5) <= 1e-3 * abs($i5))} {
                    check::fail 4 "error: cannot judge: $resf: I_X read from MX ($sim A) is not M5's ($i5 A)"
                }
                lappend out [check::row I_X $cr [dict get $h ix] $sim rel $tol_ix]
                # I(iz): the current the pin sinks = the current OUT of Vz's + terminal, -i(Vz)
                set sim [expr {-[check::value $res ivz_$k $resf]}]
                lappend out [check::row I(iz) $cr [dict get $h iz] $sim rel $tol_iz]
            }
        }
    }
    check::write_tsv [file join $rundir check.tsv] $out
    return $out
}

# check::cell_sizes NETLIST -- the netlist's devices must be the ones check::hand assumes
proc check::cell_sizes {net} {
    variable sizes
    set text [string map {"\n+" " "} [mr::slurp $net]]
    set found [dict create]
    foreach l [split $text \n] {
        if {![regexp -nocase {^x(m\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} [string trim $l] -> name d g s b model rest]} continue
        set par [dict create]
        foreach w $rest { if {[regexp {^([^=]+)=(.*)$} $w -> k v]} { dict set par [string tolower $k] $v } }
        dict set found [string toupper $name] [list $d $g $s $b [string tolower $model] $par]
    }
    # the topology of NOTES.md: drain gate source
    set topo {MA {ix1 ix1 p} MX {dx ix1 q} MY {ix2 ix2 q} MZ {dz ix2 p} MX2 {iz ix1 q}
              MZ2 {iz ix2 p} MT {p dz vss} MR {q ix2 vss} M5 {dx dx vdd} M6 {dz dx vdd}}
    foreach {name s} $sizes {
        lassign $s type w l m
        if {![dict exists $found $name]} { check::fail 4 "error: $net: no device $name (the hand analysis assumes it)" }
        lassign [dict get $found $name] d g src b model par
        set got [list $d $g $src]
        if {$got ne [dict get $topo $name]} { check::fail 4 "error: $net: $name is connected $got, the hand analysis assumes [dict get $topo $name]" }
        set want [expr {$type eq "n" ? "sky130_fd_pr__nfet_g5v0d10v5" : "sky130_fd_pr__pfet_g5v0d10v5"}]
        set gm [expr {[dict exists $par m] ? [dict get $par m] : 1}]
        set gw [dict get $par w]; set gl [dict get $par l]
        if {$model ne $want || $gw != $w || $gl != $l || $gm != $m} {
            check::fail 4 "error: $net: $name is $model W=$gw L=$gl m=$gm, the hand analysis assumes $want W=$w L=$l m=$m"
        }
    }
}

proc check::write_tsv {file rows} {
    variable columns
    set t "# hand numbers against simulation (analysis/check.tcl): error = simulated/predicted - 1 (%) or simulated - predicted (mV)\n"
    append t [join $columns \t]\n
    foreach r $rows {
        append t [join [lmap c $columns {dict get $r $c}] \t]\n
    }
    mr::spit $file $t
}

proc check::table {rows} {
    set t [format "%-12s %-34s %12s %12s %12s %8s %s\n" quantity condition predicted simulated error tolerance ok]
    foreach r $rows {
        append t [format "%-12s %-34s %12s %12s %12s %8s %s\n" [dict get $r quantity] [dict get $r condition] \
            [dict get $r predicted] [dict get $r simulated] [dict get $r error] [dict get $r tolerance] \
            [expr {[dict get $r ok] ? "ok" : "MISS"}]]
    }
    return $t
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh analysis/check.tcl ?-out RUNDIR? ?-fits FILE?"
    array set opt [list -out [file join $mr::root build analysis check] -fits [file join $mr::root analysis fits.tsv]]
    if {[llength $argv] % 2} { mr::die 2 $usage }
    foreach {k v} $argv {
        if {![info exists opt($k)] || $v eq ""} { mr::die 2 $usage }
        set opt($k) $v
    }
    set t0 [clock milliseconds]
    if {[catch {check::run $opt(-out) $opt(-fits)} rows opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHECK"} { mr::die [lindex $ec 1] $rows }
        mr::die 4 "error: cannot judge: $rows"
    }
    puts -nonewline [check::table $rows]
    set miss [lmap r $rows {expr {[dict get $r ok] ? [continue] : $r}}]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    puts "check: [llength $rows] rows, [llength $miss] missed -> [file join [file normalize $opt(-out)] check.tsv] ($dt s)"
    if {[llength $miss]} {
        foreach r $miss {
            puts "MISS [dict get $r quantity] at [dict get $r condition]: predicted [dict get $r predicted], simulated [dict get $r simulated], error [dict get $r error] (tolerance [dict get $r tolerance])"
        }
        exit 1
    }
    exit 0
}
