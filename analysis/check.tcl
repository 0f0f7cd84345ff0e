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
#    ss -40 and ff 125 C; ihp-sg13g2 hvn, hvp at mos_tt 27 C) and the square-root cell's drawn
#    core unit (nfet2p5, W = 2.5, L = 20: the plan's pin voltages and window margin rest on its
#    fit), three currents log-spaced at 1/4, 1/2 and 3/4 of its 1 % window [ilo, ihi]; the
#    predicted gate voltage Vgs = Vth + sqrt(2 I / beta). The deck is of another construction
#    than the fit's sweep (which swept one source on a gate tied to the drain, dc): here an
#    `op`, gate and drain driven by two separate voltage sources at that Vgs (Vds = Vgs), the
#    current read from the drain source. Compared: simulated / predicted current - 1.
#
# 2. The square-root cell (blocks/sqrt_cell, as re-signed in issue 16 over the plan's ranges),
#    netlisted from its schematic (xschem, LVS form: .subckt sqrt_cell ix1 ix2 iz vdd vss) and
#    instantiated once an operating point in one op deck, iz held at 1.5 V, at tt/27 C/3.3 V,
#    ss/-40 C/2.7 V and ff/125 C/3.6 V. The operating points (check::cellpoints): the two
#    opposite corners of the grid the cell is signed over (Ix1 0.39 .. 3.61 uA x Ix2 1.48 ..
#    2.69 uA), which are its extreme ratios -- Ix1/Ix2 = 0.145 (0.39 / 2.69 uA: the core's
#    smallest current, MA at the bottom of the unit's window; p furthest above q) and 2.44
#    (3.61 / 1.48 uA: p furthest below q, MT deepest in triode) -- and the integrator's rest
#    point Ix1 = Ix2 = 2 uA (Iout = Ib, Io1 at tt 27 C: p = q). The ratio sets p - q, the
#    size of the slips the check must catch there (p and q exchanged, p - q's sign); the
#    grid's other points lie between (measured on the full 3 x 3 grid Ix1 {0.39 2 3.61} x
#    Ix2 {1.48 2 2.69}: no honest error beyond those at these three points by more than
#    2 mV or 0.1 %). Its node voltages and currents are predicted by hand from the fits at
#    the same corner and temperature (check::hand, every step commented there) and compared
#    with the operating point.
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
    # Every tolerance is held to two bounds, measured (issue 16, the re-signed cell, the three
    # conditions and three operating points above): at least 1.4x the worst honest error, and
    # at most 1/3 of the smallest move of that row by a slip tests/t_check.tcl plants (beta x2
    # and the body effect's and the pfet Vth's signs in the fit table; p and q exchanged, p - q's
    # sign, I_X x2 and I(iz)'s sign in the hand predictions). Where both cannot hold it is said.
    #
    # Fit predictions: 1.5 % of the current. The fit holds to 1 % inside its window against
    # the same model, the op only re-evaluates that model at one point (another deck, same
    # physics), and vth/beta are written with 5 digits (< 0.01 %); 0.5 % is left for the
    # points where the fit error touches its 1 % bound. Measured worst 1.01 % (nfet2p5 at ss
    # -40 C, 3/4 of its window): 1.49x. A factor-2 slip in beta gives -50 % (or +100 %;
    # measured 48.9 % at least: 33x), a sign slip in Vth moves Vgs by 2 Vth (>1.2 V): -100 %
    # or more.
    variable tol_fit 0.015
    # The cell's currents, relative. I_X (the device current of MX) 6 %: the loop law
    # I_X = I_Z = (sqrt Ix1 + sqrt Ix2)^2/4 assumes four equal, ideal square-law devices and an
    # exact mirror. The PMOS mirror M5/M6 (W = 20, L = 10, at 0.8 .. 3.1 uA near weak
    # inversion) has M5 a diode at |Vgs| and M6 at VDD - dz: at ff 125 C 3.6 V it delivers I_Z
    # 2.1 .. 4.6 % above I_X over the signed grid (MZ's and MX's currents read from the op),
    # which splits the loop's sum unequally, and at Ix1 = 0.39 uA (0.2 uA a unit, the bottom
    # of the unit's window) the loop's sqrt(I_X) + sqrt(I_Z) falls ~1 % short of sqrt(Ix1) +
    # sqrt(Ix2): measured -0.3 .. -3.95 % (worst ff 125 C, 0.39 / 2.69 uA), so
    # 6 % (1.5x); a factor 2 in I_X is -50 % (measured -50.2 % at least: 8x). I(iz) (the
    # current the pin sinks) 1.5 %: the replica output (I_X + I_Z)/2 takes the mirror's split
    # out in first order (NOTES.md; measured within 0.26 %, 5.8x); I(iz) with the wrong sign
    # (the source current read as it comes, not as sunk) is -200 %.
    variable tol_ix 0.06
    variable tol_iz 0.015
    # Node voltages, absolute (V). The hand chain q -> V(ix2) -> V(ix1) -> p adds up. Each
    # core device (MA MX MY MZ: two units of nfet2p5) is predicted from the core unit's own fit
    # (narrow width: +6 mV Vth, 0.95x the drawn W/L at tt 27 C) and MR (W = 3, L = 10) from its
    # own (nfet3l10: 0.97x, +4 mV): scaled from the W = L = 20 fit instead, MR's narrow width
    # alone put q 10-17 mV low and the nodes above it with it (V(ix2), V(ix1) up to 43 mV with
    # the core scaled too). What is left, measured: q within 6.0 mV (MR in triode,
    # check::triode); the core devices' Vgs 3-17 mV above the fit at 0.2-1.8 uA a unit with
    # the source lifted 0.14-0.42 V (the fit's body-effect columns are a mean over the whole
    # zero-bias window, fit::vth_body), so V(ix2) +20.4, V(ix1) +17.8, p 8.9 mV; dz +21.1 mV
    # (MT deep in triode at Ix1/Ix2 = 2.44: the triode law with the body factor is good to
    # 5-7 % of its overdrive, 0.3-0.4 V, there); dx 4.7 mV (one pfet
    # from a fit); p - q -14.5 mV (ff 125 C, Ix1/Ix2 = 0.145: I_X 4 % low, see I_X above).
    # What a slip does, measured (the smallest move of the row over the nine points): beta x2
    # moves q by 55.5, p 54.5, V(ix2) 200, V(ix1) 170, dz 39.6, dx 51.6 mV (every Vov by 29 %);
    # the body effect with the wrong sign moves q by 162, p by 145 and p - q by 61.0 mV (where
    # p - q is not 0: not at 2 / 2 uA), V(ix2) and V(ix1) by 17 mV at most (with the triode
    # law's body factor from the same dvth columns, V(ix2) = Vth + n q + Vov_Y depends only on
    # n q, which MR's current fixes -- as in the cell, where MY's body shift and MR's are the
    # same physics); the pfet's Vth with the wrong sign moves dx by 1.6 V; p and q exchanged
    # moves p by 59.5 and q by 71.1 mV (|p - q| = 67 .. 154 mV at the extreme ratios; at 2 / 2
    # uA p = q and the exchange is no error), p - q with the wrong sign misses by 131 mV. So:
    #   V(q), V(p) 15 mV: 2.5x / 1.7x the honest worst, 1/3.6 of the smallest slip (beta x2 on p)
    #   V(ix2), V(ix1) 40 mV: 2.0x / 2.2x, 1/4.2 (beta x2 on V(ix1))
    #   V(dx) 15 mV: 3.2x, 1/3.4 (beta x2)
    #   p - q 20.3 mV: 1.40x, 1/3.0 (the body effect's sign at 3.61 / 1.48 uA, ss -40 C): both
    #     bounds at their edge
    #   V(dz) 30 mV: 1.42x its honest worst, but beta x2 moves dz by only 39.6 mV at 0.39 /
    #     2.69 uA, ss -40 C (MT saturated there at 2.3 uA: 29 % of a Vov of ~0.15 V): 1/1.3,
    #     not 1/3 -- both bounds cannot hold for dz; at 30 mV every beta x2 row of dz still
    #     misses, and dz is in no plan figure (the plan's pins are ix1, ix2, iz)
    variable tol_v
    array set tol_v {
        V(q)    0.015
        V(p)    0.015
        V(ix2)  0.040
        V(ix1)  0.040
        V(dz)   0.030
        V(dx)   0.015
        p-q     0.0203
    }
    # the cell's conditions and operating points {Ix1 Ix2} (A; see 2. above)
    variable conditions {
        {corner tt temp 27  vdd 3.3}
        {corner ss temp -40 vdd 2.7}
        {corner ff temp 125 vdd 3.6}
    }
    variable cellpoints {{0.39e-6 2.69e-6} {2e-6 2e-6} {3.61e-6 1.48e-6}}
    variable viz 1.5
    # the fit-prediction devices: kit corner temp devices
    variable fitpoints {
        {kit sky130A    corner tt     temp 27  devs {nfet pfet nfet2p5}}
        {kit sky130A    corner ss     temp -40 devs {nfet pfet nfet2p5}}
        {kit sky130A    corner ff     temp 125 devs {nfet pfet nfet2p5}}
        {kit ihp-sg13g2 corner mos_tt temp 27  devs {hvn hvp}}
    }
    variable fracs {0.25 0.5 0.75}
    # the cell's devices (W, L in um; m: units) as the schematic draws them; check::cell_sizes
    # compares this with the netlist, so that the hand analysis cannot drift from the cell
    variable sizes {
        MA {n 2.5 20 2} MX {n 2.5 20 2} MY {n 2.5 20 2} MZ {n 2.5 20 2}
        MX2 {n 2.5 20 1} MZ2 {n 2.5 20 1} MT {n 20 10 1} MR {n 3 10 1}
        M5 {p 20 10 1} M6 {p 20 10 1} MDN {n 2.5 20 4}
    }
    variable columns {quantity condition predicted simulated error tolerance ok}
}

# check::plabel {IX1 IX2} -> the operating point as the table's condition names it
proc check::plabel {pt} {
    lassign $pt ix1 ix2
    return "Ix1=[format %g [expr {$ix1 * 1e6}]] Ix2=[format %g [expr {$ix2 * 1e6}]] uA"
}

# check::drawn_dev TYPE W L -> the name of the device analysis/devices.tcl fits at that drawn
# size (sky130A), or "" (then the W = L = 20 fit is scaled)
proc check::drawn_dev {type w l} {
    foreach d [fit::devs sky130A] {
        if {[dict get $d type] eq $type && [dict get $d w] == $w && [dict get $d l] == $l
            && !([dict get $d w] == 20 && [dict get $d l] == 20)} { return [dict get $d name] }
    }
    return ""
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
        set ds {nfet pfet}
        foreach {name sz} $check::sizes {
            set d [check::drawn_dev {*}[lrange $sz 0 2]]
            if {$d ne "" && $d ni $ds} { lappend ds $d }
        }
        foreach d $ds { lappend need [list $d [dict get $c corner] [dict get $c temp]] }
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
# from the fits at CORNER and TEMP only: each device from the fit of its own drawn size where
# analysis/devices.tcl has one (check::drawn_dev: the core unit nfet2p5, MR's nfet3l10), else
# the W = L = 20 nfet and pfet fits with beta scaled by the device's W/L and m. Nothing of the
# cell's own simulation enters.
#
# Where this departs from the plain recipe (each measured against the op, worst case over
# the three conditions and operating points):
#  * the replicas MX2 and MZ2 have their sources on q and p: MR carries Ix2 + 1.5 I_X and MT
#    Ix1 + 1.5 I_Z, not Ix2 + I_X and Ix1 + I_Z (confirmed by the devices' currents);
#  * MR (always) and MT (from Ix1/Ix2 ~ 1 up: p = 0.2-0.3 V < its Vdsat) are in triode, and
#    the triode law with the SATURATION fit's beta and n = 1 underestimates the current by
#    12-26 % (sky130 nfet, Vgs 1.6 V, Vds 0.1-0.45 V): check::triode puts the body factor back.
#    The plain recipe (no replica currents, n = 1, MT saturated) misses q, p, ix1, ix2 by up to
#    +70 mV and dz by up to +300 mV (the first cell, Ix2 = 5 uA);
#  * p - q = Vov_X - Vov_A + Vth(q) - Vth(p) = (Vov_Y - Vov_A)/2 + (Vth(q) - Vth(p)): p sits
#    ABOVE q at Ix1/Ix2 = 0.145 (+0.09 .. +0.14 V) and below it at 2.44 (-0.06 .. -0.10 V), the
#    sign of NOTES.md's "p = q - (Vov_A - Vov_Y)/2", not of (Vov_A - Vov_Y)/2.
proc check::hand {rows corner temp vdd ix1 ix2} {
    variable sizes
    set N [fit::get $rows nfet $corner $temp]
    set P [fit::get $rows pfet $corner $temp]
    # each device from the fit of its own drawn size where analysis/devices.tcl has one (the core
    # unit nfet2p5: MA MX MY MZ, two units each, the replicas MX2 MZ2; MR: nfet3l10), its beta
    # times its units; else (MT, M5, M6) the W = L = 20 fit's beta per square scaled by W/L and m
    foreach {name s} $sizes {
        lassign $s type w l m
        set d [check::drawn_dev $type $w $l]
        if {$d ne ""} {
            set F($name) [fit::get $rows $d $corner $temp]
            set b($name) [expr {double([dict get $F($name) beta]) * $m}]
        } else {
            set F($name) [expr {$type eq "n" ? $N : $P}]
            set b($name) [expr {[check::bsq $F($name)] * $w / $l * $m}]
        }
    }
    # the core's threshold and body effect (MA MX MY MZ: one unit, one fit), MR's, MT's, and the
    # pfet's |Vth| (the table holds magnitudes: its sweep runs negative)
    set U $F(MY)
    set vtu [dict get $U vth]
    set R $F(MR)
    set vtr [dict get $R vth]
    set vtn [dict get $F(MT) vth]
    set vtp [dict get $F(M5) vth]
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
    set fq [list apply {{vtr vtu vovY bR I R U q} {
        set vg [expr {$q + $vtu + [fit::dvth $U $q] + $vovY}]
        return [expr {[check::triode $R $bR [expr {$vg - $vtr}] $q] - $I}]
    }} $vtr $vtu $vovY $b(MR) $IR $R $U]
    set q [check::bisect $fq 0.0 $vdd]
    if {$q eq ""} { return [dict create error "no triode solution for MR (q) at $corner $temp C"] }
    set vix2 [expr {$q + $vtu + [fit::dvth $U $q] + $vovY}]
    # ix1: MX (gate ix1, source q, bulk vss) carries I_X
    set vix1 [expr {$q + $vtu + [fit::dvth $U $q] + sqrt(2.0 * $IX / $b(MX))}]
    # p: MA (diode at ix1, source p) carries Ix1: p = V(ix1) - Vth(Vsb = p) - Vov_A, solved
    # for p by bisection (Vth depends on p)
    set vovA [expr {sqrt(2.0 * $ix1 / $b(MA))}]
    set fp [list apply {{vtu vix1 vovA U p} {
        return [expr {$p + $vtu + [fit::dvth $U $p] + $vovA - $vix1}]
    }} $vtu $vix1 $vovA $U]
    set p [check::bisect $fp -1.0 $vdd]
    if {$p eq ""} { return [dict create error "no solution for p at $corner $temp C"] }
    # dz: MT (gate dz, source vss: no body bias, drain p) carries what leaves p: Ix1 (MA) +
    # I_Z (MZ) + I_Z/2 (the replica MZ2); check::triode picks its region (saturated at
    # Ix1/Ix2 = 0.25, in triode from ~1 up): solve for its overdrive at Vds = p
    set IT [expr {$ix1 + $IZ + $IZ / 2.0}]
    set fz [list apply {{T bT I p vov} { return [expr {[check::triode $T $bT $vov $p] - $I}] }} $F(MT) $b(MT) $IT $p]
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
# or {vdd PTS} (the cell instances, one an operating point {Ix1 Ix2} of PTS). Values go to
# res.txt (relative, lower-case: ngspice lower-cases paths held in variables), one "key value"
# a line.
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
        lassign $cell vdd pts
        append d ".include sqrt_cell.spice\nVdd vdd 0 $vdd\n"
        set k 0
        foreach pt $pts {
            lassign $pt ix1 ix2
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
    variable fitpoints; variable conditions; variable cellpoints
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
    set hand [dict create]
    foreach c $conditions {
        set k 0
        foreach pt $cellpoints {
            lassign $pt ix1 ix2
            dict set hand [dict get $c corner] [incr k] [check::hand $rows [dict get $c corner] \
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
                set cell [list [dict get $c vdd] $cellpoints]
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
            foreach pt $cellpoints {
                incr k
                set h [dict get $hand [dict get $c corner] $k]
                set cr "$cc [check::plabel $pt]"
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
              MZ2 {iz ix2 p} MT {p dz vss} MR {q ix2 vss} M5 {dx dx vdd} M6 {dz dx vdd}
              MDN {vss vss vss}}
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
