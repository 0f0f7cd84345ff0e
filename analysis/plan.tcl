# plan.tcl -- the oscillator's design plan for SKY130, computed from the square-law fits.
# Sourced by analysis/report.tcl (which writes analysis/report.md and analysis/plan.tsv) and by
# the tests. Every number of the plan comes from a proc here; the choices are the variables
# of plan::choice, each with its reason.
#
# Notation (reference paper, section 3 and 4): Ib the class-A bias of the output PMOS,
# Iout = Ib + A sin(wt) its drain current, A = m Ib the amplitude (m = 0.70 by the brief),
# Io1 the square-root cell's second input, Io2 the multiplier's tuning input, C the
# integrating capacitance on the output PMOS's gate, Ix3 = 1/2 sqrt(Io1 Iout) the divider
# input, Iin = the other integrator's output swing (A cos(wt), in quadrature).
#   eq. (11): wc = sqrt(2 beta) Io2 / (C sqrt(Io1)), beta the OUTPUT device's beta
#   replica:  Io1 = beta_r/2 Vovr^2  ->  wc = 2 Io2 sqrt(beta/beta_r) / (C Vovr)

# the square-root cell's hand model and its drawn sizes (analysis/check.tcl: check::hand,
# check::sizes): the plan's sqrt cell pins and core are held to them
if {[info commands ::check::hand] eq ""} { source [file join [file dirname [file normalize [info script]]] check.tcl] }

namespace eval plan {
    # the design choices (reasons in analysis/report.md, written from the report's tables)
    variable choice
    array set choice {
        Ib        2.0e-6
        m         0.70
        m_hi      0.805
        m_lo      0.595
        k1        1.0
        ro        0.5
        Lout      5
        w_out     7.5
        w_out_sweep {5.5 6.5 7.5 8.5}
        ftop      200e3
        span      12
        vdd_min   2.7
        margin    1.25
        core_unit nfet2p5
        wcore     2.5
        lcore     20
        core_n    {1 2 3 4}
        io2_step  0.01
        io2_round 0.025
        gin_grid  {0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80}
        ncopies   3
        cgg_p     1.95e-15
        phase_tot 1.0
        srv_phase 0.7
        srv_div   20
        srv_range 300e-9
        srv_vsw   1.0
        srv_cs    20e-12
        srv_n     1.3
        srv_va    20.0
        srv_w     10
        srv_l     10
        srv_cox   0.83e-15
        ref_n     2
        fb_w_mir  11
        agc_ratio 24
        agc_zeta  0.37
        agc_div   100
        fb_l_mir  10
        fb_y      20e-9
        amp_tol   0.10
        nsamp     200
        seed      20261217
    }
    # the plan as fixed at the first milestone (issue 6), reproduced for the review (issue 15)
    variable old
    array set old {
        gin 0.5  io2top 0.5e-6  span 30  w_sq 1.0  l_sq 20  wl_sq 0.0597  ctot 1.1766e-12
        w_mir 5.5  l_mir 5  iy 1e-6
    }
    # the kits' corners and temperatures the window checks run over
    variable corners {tt ss ff sf fs}
    variable temps {-40 27 125}
    # fits: list of row dicts (analysis/fits.tsv)
    variable fits {}
    # headroom: what the stack around a translinear device needs at the lowest supply
    #   VDD_min - (PMOS source Vsd,sat + margin) - (source-node lift) >= Vth(body) + Vov
    variable vsd_src 0.35
    variable vlift 0.30
    # the signed-off cell's area, um^2: the square-root cell's layout (Magic's cell box, the
    # figure sqrt.area that flow/layout_flow.tcl build writes and blocks/sqrt_cell/datasheet.md
    # states) -- 4633.4 um^2 for the cell re-signed in issue 16 (core units W = 2.5, MR W = 3;
    # the first cell's was 5857.2); the plan counts two square-root cells at it (plan::area)
    variable sqrt_area 4633.4
}

proc plan::fit {dev corner temp} { variable fits; return [fit::get $fits $dev $corner $temp] }
# the fitted device's W/L, and its beta for W/L = 1
proc plan::wl_of {r} { return [expr {double([dict get $r w]) / [dict get $r l]}] }
proc plan::bu {r} { return [expr {[dict get $r beta] / [plan::wl_of $r]}] }
# the drawn devices the fit table holds: name -> {w l}
proc plan::drawn {dev} {
    variable fits
    set r [fit::get $fits $dev tt 27]
    return [list [dict get $r w] [dict get $r l]]
}

# the 1 % window of DEV at W/L = 1 over every corner and temperature: the worst (largest) low
# end and the worst (smallest) high end
proc plan::window {dev} {
    variable corners; variable temps
    set lo 0.0; set hi Inf
    foreach c $corners {
        foreach t $temps {
            set r [plan::fit $dev $c $t]
            set wl [plan::wl_of $r]
            set lo [expr {max($lo, [dict get $r ilo] / $wl)}]
            set hi [expr {min($hi, [dict get $r ihi] / $wl)}]
        }
    }
    return [list $lo $hi]
}

# plan::headroom DEV CORNER TEMP -> the largest overdrive the stack allows at VDD_min, V
proc plan::headroom {dev corner temp} {
    variable choice; variable vsd_src; variable vlift
    set r [plan::fit $dev $corner $temp]
    # threshold with the source lifted by vlift (body effect from the fit)
    set vthb [expr {[dict get $r vth] + [fit::dvth $r $vlift]}]
    return [expr {$choice(vdd_min) - $vsd_src - $vlift - $vthb}]
}

# ---- the quadrature swing: Iout = Ib + A sin, Iin = A cos, over one period -------------------
# plan::phases N -> list of {sin cos}
proc plan::phases {{n 720}} {
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set p [expr {2.0 * acos(-1) * $k / $n}]
        lappend out [list [expr {sin($p)}] [expr {cos($p)}]]
    }
    return $out
}

# plan::squarer_currents IY IX -> {I1 I2}: the two input devices of a voltage-translinear
# squarer/divider, sqrt(I1) + sqrt(I2) = 2 sqrt(Iy), I1 - I2 = Ix; output I1 + I2 - 2 Iy =
# Ix^2 / (8 Iy). Valid while |Ix| < 4 Iy (I2 > 0); returns {} outside.
proc plan::squarer_currents {iy ix} {
    set a [expr {sqrt($iy)}]
    set d [expr {$ix / (4.0 * $a)}]
    if {abs($d) >= $a} { return {} }
    return [list [expr {($a + $d) ** 2}] [expr {($a - $d) ** 2}]]
}

# plan::ranges IB M IO1 IO2 GIN -> dict of current ranges {min max} over a period:
#   iout (output device, sqrt Ix1), io1 (sqrt Ix2), ix (sqrt core MX/MZ: (sqrt Ix1 + sqrt Io1)^2/4),
#   iz (sqrt output 1/2 sqrt(Io1 Iout)), ix3 (multiplier divider input), mx (largest |Ix| into a
#   squarer: |Iin| + Io2), sq (squarer input devices I1, I2), icap (multiplier output)
#   valid 0 when a squarer leaves its range (|Ix| >= 4 Ix3)
proc plan::ranges {ib m io1 io2 g} {
    set a [expr {$m * $ib}]
    set acc [dict create]
    set valid 1
    foreach sc [plan::phases] {
        lassign $sc s c
        set iout [expr {$ib + $a * $s}]
        set iin [expr {$g * $a * $c}]
        set iz [expr {0.5 * sqrt($io1 * $iout)}]
        set ix [expr {(sqrt($iout) + sqrt($io1)) ** 2 / 4.0}]
        set vals [dict create iout $iout io1 $io1 ix $ix iz $iz ix3 $iz \
            mx [expr {abs($iin) + $io2}] icap [expr {$iin * $io2 / (2.0 * $iz)}]]
        set sq {}
        foreach sgn {1 -1} {
            set cur [plan::squarer_currents $iz [expr {$iin + $sgn * $io2}]]
            if {$cur eq ""} { set valid 0; continue }
            lappend sq {*}$cur
        }
        dict set vals sq $sq
        dict for {k v} $vals {
            foreach x $v {
                if {![dict exists $acc $k]} { dict set acc $k [list $x $x]; continue }
                lassign [dict get $acc $k] lo hi
                dict set acc $k [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
            }
        }
    }
    dict set acc valid $valid
    return $acc
}

# plan::drawn_margin DEV IMIN IMAX -> the smallest margin (>= 1: inside) with which the drawn
# device DEV holds the currents IMIN..IMAX in its OWN fitted 1 % window (the fit at its drawn W
# and L: narrow-width and short-channel terms included) and under the headroom at VDD_min, at
# every corner and temperature: min over corners of min(IMIN / ilo, min(ihi, ihead) / IMAX)
proc plan::drawn_margin {dev imin imax} {
    variable corners; variable temps
    set m Inf
    foreach c $corners {
        foreach t $temps {
            set r [plan::fit $dev $c $t]
            set vmax [plan::headroom $dev $c $t]
            set ihead [expr {$vmax > 0 ? [dict get $r beta] / 2.0 * $vmax * $vmax : 0.0}]
            set top [expr {min([dict get $r ihi], $ihead)}]
            set m [expr {min($m, $imin / [dict get $r ilo], $top / $imax)}]
        }
    }
    return $m
}

# plan::squarer_search IB IO1LO IO1HI -> dict: for each gin of the grid the largest Io2 (step
# io2_step Ib) for which one of the drawn squarer units (role squarer in analysis/devices.tcl)
# keeps every squarer current in its own window with the margin at both ends, at every corner
# and temperature, with Io1 at its extremes and the amplitude at its upper tolerance; the gin
# whose gin * Io2 is largest (the main path's gain, on which the offset's DC shift and the
# servo's size depend) is chosen
proc plan::squarer_search {ib io1_lo io1_hi} {
    variable choice
    set units [lmap d $fit::devices {expr {[dict exists $d role] && [dict get $d role] eq "squarer" ? [dict get $d name] : [continue]}}]
    set rows {}
    set best ""
    foreach g $choice(gin_grid) {
        set last ""
        for {set k 1} {$k <= 200} {incr k} {
            set io2 [expr {$k * $choice(io2_step) * $ib}]
            set smin Inf; set smax 0.0; set ok 1
            foreach i1 [list $io1_lo $io1_hi] {
                set rg [plan::ranges $ib $choice(m_hi) $i1 $io2 $g]
                if {![dict get $rg valid]} { set ok 0; break }
                lassign [dict get $rg sq] a b
                set smin [expr {min($smin, $a)}]; set smax [expr {max($smax, $b)}]
            }
            if {!$ok} break
            set feas {}
            foreach u $units {
                set mg [plan::drawn_margin $u $smin $smax]
                if {$mg >= $choice(margin)} { lappend feas [list $u $mg] }
            }
            if {![llength $feas]} { if {$last ne ""} break; continue }
            set last [list $io2 $smin $smax $feas]
        }
        if {$last eq ""} { lappend rows [dict create gin $g io2 0 prod 0 units {}]; continue }
        lassign $last io2 smin smax feas
        set r [dict create gin $g io2 $io2 prod [expr {$g * $io2}] smin $smin smax $smax units $feas]
        lappend rows $r
        if {$best eq "" || [dict get $r prod] > [dict get $best prod] + 1e-15} { set best $r }
    }
    if {$best eq ""} { error "plan: no gin and Io2 keep a drawn squarer unit's currents in its window" }
    return [dict create rows $rows best $best units $units]
}

# ---- the plan ---------------------------------------------------------------------------
# plan::make FITS -> dict of every number of the plan
proc plan::make {fitrows} {
    variable fits $fitrows
    variable choice
    variable temps
    variable corners
    set ib $choice(Ib)
    set p [dict create]
    # output PMOS: the swing Ib (1 +/- m) centred (geometric mean) in the pfet window (W = L = 20,
    # scaled), then drawn (W on a 0.5 um grid at L = Lout) and held to the drawn device's own fit
    lassign [plan::window pfet] plo phi
    set swing_lo [expr {$ib * (1 - $choice(m_hi))}]
    set swing_hi [expr {$ib * (1 + $choice(m_hi))}]
    set s70lo [expr {$ib * (1 - $choice(m))}]; set s70hi [expr {$ib * (1 + $choice(m))}]
    # the window's geometric centre (the first plan's choice, W/L 1.1) is not where the real
    # device distorts least: the THD prediction (report.md#thd, a sweep of the output's W at
    # tt) has its minimum near W/L 1.5, the swing's bottom in moderate inversion rather than its
    # top in mobility reduction: the plan draws choice(w_out)
    set wl_geo [expr {sqrt($s70lo * $s70hi / ($plo * $phi))}]
    set wout $choice(w_out)
    lassign [plan::drawn pout] dw dl
    if {$dw != $wout || $dl != $choice(Lout)} {
        error "plan: the output PMOS is drawn W = $wout L = $choice(Lout), but the fit table's drawn output device (pout, analysis/devices.tcl) is W = $dw L = $dl: fit the drawn size"
    }
    set wl_out [expr {$wout / $choice(Lout)}]
    # the drawn device's own window, absolute currents, every corner and temperature
    set dlo 0.0; set dhi Inf
    foreach c $corners { foreach t $temps {
        set r [plan::fit pout $c $t]
        set dlo [expr {max($dlo, [dict get $r ilo])}]; set dhi [expr {min($dhi, [dict get $r ihi])}]
    } }
    dict set p out [dict create wl $wl_out w $wout l $choice(Lout) wl_geo $wl_geo win [list $plo $phi] dwin [list $dlo $dhi] \
        swing [list $swing_lo $swing_hi] \
        margin_lo [expr {$swing_lo / $dlo}] margin_hi [expr {$dhi / $swing_hi}] \
        margin70_lo [expr {$s70lo / $dlo}] margin70_hi [expr {$dhi / $s70hi}] \
        swing70 [list $s70lo $s70hi]]
    set bout [dict get [plan::fit pout tt 27] beta]
    dict set p beta_out $bout
    dict set p vth_out [dict get [plan::fit pout tt 27] vth]
    # Io1 = k1 Ib at tt 27 C from the replica (drawn prep: W/L = wl_out / ro) at a fixed overdrive
    set wl_rep [expr {$wl_out / $choice(ro)}]
    lassign [plan::drawn prep] rw rl
    if {abs($rw / double($rl) - $wl_rep) > 1e-9} {
        error "plan: the replica is W/L = $wl_rep, but the fit table's drawn replica (prep) is W = $rw L = $rl: fit the drawn size"
    }
    set brep [dict get [plan::fit prep tt 27] beta]
    set io1 [expr {$choice(k1) * $ib}]
    set vovr [expr {sqrt(2.0 * $io1 / $brep)}]
    dict set p io1 $io1
    dict set p vovr $vovr
    dict set p wl_rep $wl_rep
    dict set p w_rep $rw
    dict set p beta_rep $brep
    set io1s {}
    foreach c $corners {
        foreach t $temps {
            lappend io1s [expr {[dict get [plan::fit prep $c $t] beta] / 2.0 * $vovr * $vovr}]
        }
    }
    set io1_lo [tcl::mathfunc::min {*}$io1s]; set io1_hi [tcl::mathfunc::max {*}$io1s]
    dict set p io1_range [list $io1_lo $io1_hi]
    # the squarers: gin and Io2top searched with the drawn units' own windows
    set srch [plan::squarer_search $ib $io1_lo $io1_hi]
    set best [dict get $srch best]
    set gin [dict get $best gin]
    set io2max [dict get $best io2]
    set io2top [expr {floor($io2max / $ib / $choice(io2_round) + 1e-9) * $choice(io2_round) * $ib}]
    set smin Inf; set smax 0.0
    foreach i1 [list $io1_lo $io1_hi] {
        lassign [dict get [plan::ranges $ib $choice(m_hi) $i1 $io2top $gin] sq] a b
        set smin [expr {min($smin, $a)}]; set smax [expr {max($smax, $b)}]
    }
    set unit ""; set umg 0.0; set margins {}
    foreach u [dict get $srch units] {
        set mg [plan::drawn_margin $u $smin $smax]
        lappend margins $u $mg
        if {$mg > $umg} { set unit $u; set umg $mg }
    }
    if {$umg < $choice(margin)} { error "plan: no drawn squarer unit holds Io2top = $io2top" }
    lassign [plan::drawn $unit] uw ul
    set ur [plan::fit $unit tt 27]
    dict set p gin $gin
    dict set p search $srch
    dict set p io2_feasible $io2max
    dict set p io2top $io2top
    dict set p io2bot [expr {$io2top / $choice(span)}]
    dict set p sq [dict create unit $unit w $uw l $ul margin $umg margins $margins imin $smin imax $smax \
        wl_drawn [expr {$uw / double($ul)}] wl_eff [expr {[dict get $ur beta] / [plan::bu [plan::fit nfet tt 27]]}]]
    # the capacitance for the top frequency at tt 27 C: f = gin Io2 sqrt(beta_out/beta_rep)/(pi C Vovr)
    set ctot [expr {$gin * $io2top * sqrt($bout / $brep) / (acos(-1) * $choice(ftop) * $vovr)}]
    # the gate load on the capacitor node: the output PMOS (its drain feeds the square-root
    # cell's Ix1: no copy there) and its two copies (the outgoing one, the detector's), each
    # Cgg ~ 1.95 fF/um^2 (pfet in saturation, ngspice), and the other integrator's servo sense
    # gate: a pfet in weak inversion, Cgb + Cgs/2 (its source follows half the swing) = 0.83
    # fF/um^2 (ngspice, W = L = 14 at 5.6 nA: Cgb 104 fF, Cgs 115 fF)
    set ncopies $choice(ncopies)
    set cgate [expr {$ncopies * $wout * $choice(Lout) * $choice(cgg_p) + $choice(srv_w) * $choice(srv_l) * $choice(srv_cox)}]
    set cmim [expr {$ctot - $cgate}]
    # cap_mim_m3_1: 2.03 fF/um^2 (20 x 20 um: 0.812 pF, ngspice ac), squares of at most 30 um
    set amim [expr {$cmim / 2.03e-15}]
    dict set p cap [dict create ctot $ctot cgate $cgate cmim $cmim area_um2 $amim ncopies $ncopies]
    # the frequency: eq. (11) with the drawn output device's fitted beta, and the replica form
    dict set p f_eq11_top [expr {$gin * sqrt(2 * $bout) * $io2top / (2 * acos(-1) * $ctot * sqrt($io1))}]
    dict set p f_top [expr {$gin * $io2top * sqrt($bout / $brep) / (acos(-1) * $ctot * $vovr)}]
    dict set p f_bot [expr {[dict get $p f_top] / $choice(span)}]
    # square-root cell: Ix1 = Iout (swing at the upper tolerance), Ix2 = Io1 (its range); the
    # core unit (choice(core_unit), drawn W = wcore, L = lcore) held to its own window
    set ix1 [list $swing_lo $swing_hi]
    set ixr {}
    foreach i1 [list $io1_lo $io1_hi] {
        foreach i [list $swing_lo $swing_hi] { lappend ixr [expr {(sqrt($i) + sqrt($i1)) ** 2 / 4.0}] }
    }
    set core_min [tcl::mathfunc::min $swing_lo $io1_lo {*}$ixr]
    set core_max [tcl::mathfunc::max $swing_hi $io1_hi {*}$ixr]
    set cu $choice(core_unit)
    lassign [plan::drawn $cu] cw cl
    if {$cw != $choice(wcore) || $cl != $choice(lcore)} {
        error "plan: the sqrt cell's core unit is drawn W = $choice(wcore) L = $choice(lcore), but the fit table's $cu is W = $cw L = $cl: fit the drawn size"
    }
    # core devices: n units of the core unit in parallel, each device (MA MX MY MZ) n units; the
    # half-size output replicas MX2 and MZ2 are n/2 units of the same unit (a replica of another
    # width would follow another narrow-width law: a W = 2.5 replica of a W = 5 device was off
    # by % in the cell's first drawing), so n must be even; of those, the n whose currents sit in
    # the unit's own window (and under the headroom) with the largest margin
    set cmargins {}
    set cbest ""
    foreach n $choice(core_n) {
        set mg [plan::drawn_margin $cu [expr {$core_min / $n}] [expr {$core_max / $n}]]
        lappend cmargins $n $mg
        if {$n % 2} continue
        if {$cbest eq "" || $mg > [lindex $cbest 1]} { set cbest [list $n $mg] }
    }
    if {$cbest eq ""} { error "plan: no even number of core units in choice(core_n) = $choice(core_n)" }
    dict set p sqrt [dict create ix1 $ix1 ix2 [list $io1_lo $io1_hi] ratio [list [expr {$swing_lo / $io1_hi}] [expr {$swing_hi / $io1_lo}]] \
        ix [list [tcl::mathfunc::min {*}$ixr] [tcl::mathfunc::max {*}$ixr]] \
        iz [list [expr {0.5 * sqrt($io1_lo * $swing_lo)}] [expr {0.5 * sqrt($io1_hi * $swing_hi)}]] \
        core [list $core_min $core_max] unit $cu w $cw l $cl units [lindex $cbest 0] core_margin [lindex $cbest 1] \
        margins $cmargins]
    # the cell as drawn (blocks/sqrt_cell/xschem/sqrt_cell.sch, held by check::cell_sizes) must be
    # the plan's: MA MX MY MZ n units of the core unit, MX2 MZ2 n/2
    plan::cell_is_plan [dict get $p sqrt]
    # multiplier pins over the span at the top Io2: Ix1 = gin Iin, Ix2 = Io2, Ix3 = Iz of the sqrt cell
    set rg [plan::ranges $ib $choice(m) $io1 $io2top $gin]
    set iy [expr {0.5 * sqrt($io1 * $ib)}]
    dict set p iy $iy
    dict set p mult [dict create ix1 [list [expr {-$choice(m_hi) * $ib}] [expr {$choice(m_hi) * $ib}]] \
        ix2 [list [dict get $p io2bot] $io2top] \
        ix3 [list [expr {0.5 * sqrt($io1_lo * $swing_lo)}] [expr {0.5 * sqrt($io1_hi * $swing_hi)}]] \
        icap70 [dict get $rg icap] \
        gain_top [expr {$gin * $io2top / (2 * $iy)}] gain_bot [expr {$gin * $io2top / $choice(span) / (2 * $iy)}]]
    # amplitude control: the detector squares both outputs (Iy = Ib / 2):
    #   (A sin)^2/(8 Iy) + (A cos)^2/(8 Iy) = A^2 / (8 Iy) = Aref
    set iy_det [expr {$ib / 2.0}]
    dict set p aref [expr {($choice(m) * $ib) ** 2 / (8.0 * $iy_det)}]
    dict set p iy_det $iy_det
    # the feedback multiplier's Iy: its input gin A (at m_hi) inside 4 Iy with the squarer's u
    dict set p iy_fb [expr {$gin * $choice(m_hi) * $ib / 2.0}]
    # the amplitude loop, proportional and integral (issue 15: the feedback multiplier's offset,
    # cancelled at DC by the servo at the capacitor node, damps or boosts each integrator by
    # ios_fb / (2 gin Ib); a proportional loop would leave an amplitude error of that over twice
    # its authority f_max = gin Aref / (2 Iy_fb)): y = kp err + wi integral(err) into the
    # feedback multiplier's y input; the amplitude's loop (ln A)'' = -(w f_max)(kp (ln A)' + wi
    # ln A) has its natural frequency w_a = w_bot / agc_ratio and damping agc_zeta at the bottom
    set fmax [expr {$gin * [dict get $p aref] / (2 * [dict get $p iy_fb])}]
    set wb [expr {2 * acos(-1) * [dict get $p f_bot]}]
    set wa [expr {$wb / $choice(agc_ratio)}]
    dict set p agc [dict create fmax $fmax wa $wa wi [expr {$wa * $wa / ($wb * $fmax)}] \
        kp [expr {2 * $choice(agc_zeta) * $wa / ($wb * $fmax)}] zeta_top [expr {$choice(agc_zeta) * sqrt($choice(span))}]]
    # its integrator in the cell: the error divided agc_div:1 into Ca, a transconductor of range
    # +-2 Iy_fb over 1 V: Ca = (2 Iy_fb / 1 V) / (wi agc_div)
    dict set p agc ca [expr {2 * [dict get $p iy_fb] / 1.0 / ([dict get $p agc wi] * $choice(agc_div))}]
    dict set p servo [plan::servo $p]
    dict set p budget [plan::budget $p]
    dict set p area [plan::area $p]
    dict set p drift [plan::drift $p]
    return $p
}

# plan::balance M VOVB NUT KAPPA -> the class-A error d (mean(Iout) = Ib (1 + d)) at which the
# servo's weak-inversion sense pair balances, mean over a period of
#   tanh(VOVB (sqrt(KAPPA) - sqrt(1 + d + M sin)) / NUT) = 0
# (the node's voltage goes as -Vov = -VOVB sqrt(Iout/Ib); Vref = the node's voltage at KAPPA Ib;
# NUT = 2 n UT, the pair's linear range): a linear sense balances the mean of sqrt(Iout), a hard
# comparator its median
proc plan::balance {m vovb nut kappa} {
    set sc [plan::phases 720]
    set f {{d} {
        upvar sc sc m m vovb vovb nut nut kappa kappa
        set acc 0.0
        foreach x $sc { set acc [expr {$acc + tanh($vovb * (sqrt($kappa) - sqrt(max(1e-9, 1 + $d + $m * [lindex $x 0]))) / $nut)}] }
        return $acc
    }}
    set lo -0.3; set hi 0.3
    set flo [apply $f $lo]
    for {set k 0} {$k < 60} {incr k} {
        set mid [expr {0.5 * ($lo + $hi)}]
        set fm [apply $f $mid]
        if {($fm > 0) == ($flo > 0)} { set lo $mid; set flo $fm } else { set hi $mid }
    }
    return [expr {0.5 * ($lo + $hi)}]
}
# plan::kappa_eff M VOVB NUT -> the KAPPA for which the pair balances at d = 0
proc plan::kappa_eff {m vovb nut} {
    set lo 0.8; set hi 1.1
    for {set k 0} {$k < 60} {incr k} {
        set mid [expr {0.5 * ($lo + $hi)}]
        # d rises with kappa: the balance moves up with the reference
        if {[plan::balance $m $vovb $nut $mid] < 0} { set lo $mid } else { set hi $mid }
    }
    return [expr {0.5 * ($lo + $hi)}]
}

# plan::kappa M -> the servo's reference: the square-law current kappa Ib whose gate voltage is the
# mean gate voltage of an output swinging Ib (1 + M sin): sqrt(kappa) = mean of sqrt(1 + M sin)
proc plan::kappa {m} {
    set acc 0.0; set n 0
    foreach sc [plan::phases 3600] { set acc [expr {$acc + sqrt(1 + $m * [lindex $sc 0])}]; incr n }
    return [expr {($acc / $n) ** 2}]
}

# plan::servo P -> dict: the DC servo (the offset scheme of issue 15). The servo of integrator i
# holds the OTHER integrator's output mean at Ib: a weak-inversion PMOS pair compares that
# integrator's capacitor node with Vref (a replica diode of the output device at kappa Ib) and
# integrates the difference on Cs; a transconductor gm_c = R / Vsw turns Cs's voltage into a
# correction current (range +-R, cascoded) into integrator i's own capacitor node. In parallel
# with the multiplier's path (gain G = gin Io2 / (2 Ix3) from the other output to the node) the
# servo adds gm_s gm_c / (s Cs gm_out) per unit of the other output current: the integrator's
# phase at wc lags by atan(ws / wc) with ws = gm_s gm_c / (Cs gm_out G), largest at the span's
# bottom; the DC mode of the loop decays at -ws (its sign: the correction acts as the main path
# does at DC, analysis/report.md#offset).
proc plan::servo {p} {
    variable choice
    set ib $choice(Ib)
    set gm_out [expr {sqrt(2 * [dict get $p beta_out] * $ib)}]
    set G [dict get $p mult gain_bot]
    set wc [expr {2 * acos(-1) * [dict get $p f_bot]}]
    set phi [expr {$choice(srv_phase) * acos(-1) / 180.0}]
    set R $choice(srv_range)
    set gmc [expr {$R / $choice(srv_vsw)}]
    set cs $choice(srv_cs)
    set ws [expr {tan($phi) * $wc}]
    set gms [expr {$ws * $cs * $gm_out * $G / $gmc}]
    set ut [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    # the weak-inversion pair: gm = (Itail / 2) / (n UT) at its input; its differential output is
    # divided srv_div:1 (weak-inversion mirrors) before Cs, so gm_s = gm / srv_div and the pair's
    # tail is srv_div times what a pair driving Cs directly would need
    set itail [expr {2 * $choice(srv_n) * $ut * $gms}]
    # the servo node's leak: the divider's two outputs at its current itail/2 (Early voltage
    # srv_va for L >= 10 um, an estimate), each cascoded (x VA / (n UT), the cascode's gain in
    # weak inversion): without the cascodes the finite loop gain alone would leave ~1 % of Ib
    set ro [expr {$choice(srv_va) / ($itail / 2.0) / 2.0 * $choice(srv_va) / ($choice(srv_n) * $ut)}]
    set l0 [expr {$gms * $ro * $gmc / ($gm_out * $G)}]
    # the reference: kappa for the pair's real (tanh) balance at 27 C and the nominal amplitude
    # (between the linear sense's plan::kappa and a comparator's 1); what is left of it over
    # temperature (UT and beta move) and an amplitude amp_tol off is a class-A error (plan::offset)
    set vovb [expr {sqrt(2 * $ib / [dict get $p beta_out])}]
    set nut [expr {2 * $choice(srv_n) * $ut}]
    set k [plan::kappa_eff $choice(m) $vovb $nut]
    set kd {}
    foreach t {-40 27 125} {
        set bt [dict get [plan::fit pout tt $t] beta]
        set vt [expr {sqrt(2 * $ib / $bt)}]
        set nt [expr {2 * $choice(srv_n) * 1.380649e-23 * ($t + 273.15) / 1.602176634e-19}]
        foreach f [list [expr {1 - $choice(amp_tol)}] 1.0 [expr {1 + $choice(amp_tol)}]] {
            lappend kd $t $f [plan::balance [expr {$choice(m) * $f}] $vt $nt $k]
        }
    }
    set out [dict create gm_out $gm_out gain_bot $G wc_bot $wc phi_deg $choice(srv_phase) ws $ws \
        range $R vsw $choice(srv_vsw) gmc $gmc cs $cs gms $gms itail $itail ro $ro loopgain $l0 \
        alpha [expr {$gms / $gm_out}] kappa $k kappa_lin [plan::kappa $choice(m)] kdrift $kd tau [expr {1.0 / $ws}] \
        area_um2 [expr {$cs / 2.03e-15}]]
    return $out
}

# plan::flat P -> the flat dict of plan numbers the simulation decks take (analysis/mismatch.tcl
# mm::run, analysis/osc.tcl): currents, sizes, the capacitor node's voltages, the servo
proc plan::flat {p} {
    variable choice
    set ib $choice(Ib)
    set sv [dict get $p servo]
    set vcap [expr {3.3 - [dict get $p vth_out] - sqrt(2 * $ib / [dict get $p beta_out])}]
    set pins [plan::pins $p]
    set lo [lindex [lsearch -inline -index 1 $pins "gate (capacitor node) at 2.7 V"] 3]
    set hi [lindex [lsearch -inline -index 1 $pins "gate (capacitor node) at 3.6 V"] 4]
    return [dict create vdd 3.3 ib $ib m $choice(m) io1 [dict get $p io1] iy [dict get $p iy] \
        ix3_lo [lindex [dict get $p mult ix3] 0] ix3_hi [lindex [dict get $p mult ix3] 1] \
        gin [dict get $p gin] io2top [dict get $p io2top] io2bot [dict get $p io2bot] \
        w_sq [dict get $p sq w] l_sq [dict get $p sq l] w_mir [dict get $p out w] l_mir [dict get $p out l] \
        w_out [dict get $p out w] l_out [dict get $p out l] wl_rep [dict get $p wl_rep] vovr [dict get $p vovr] \
        beta_out [dict get $p beta_out] vth_out [dict get $p vth_out] \
        ctot [dict get $p cap ctot] cmim [dict get $p cap cmim] \
        vcap $vcap vcap_lo $lo vcap_hi $hi \
        w_srv $choice(srv_w) l_srv $choice(srv_l) i_srv [expr {[dict get $sv itail] * $choice(srv_div)}] \
        srv_itail [dict get $sv itail] srv_cs [dict get $sv cs] srv_gmc [dict get $sv gmc] srv_range [dict get $sv range] \
        srv_ro [dict get $sv ro] srv_kappa [dict get $sv kappa] ref_n $choice(ref_n) \
        iy_det [dict get $p iy_det] aref [dict get $p aref] iy_fb [dict get $p iy_fb] \
        fb_iy [dict get $p iy_fb] fb_w_sq [dict get $p sq w] fb_l_sq [dict get $p sq l] \
        fb_w_mir $choice(fb_w_mir) fb_l_mir $choice(fb_l_mir) fb_y $choice(fb_y) \
        agc_kp [dict get $p agc kp] agc_wi [dict get $p agc wi] \
        c_sense [expr {$choice(srv_w) * $choice(srv_l) * $choice(srv_cox)}] \
        nsamp $choice(nsamp) seed $choice(seed)]
}

# plan::offset P MM -> dict (needs analysis/mismatch.tcl sourced: mm::stats): the multiplier's offset (MM: analysis/mismatch.tcl, mm::run) held
# against the plan, the options weighed against it (issue 15), and the chosen servo's residual
# DC shift of the class-A point over the Monte Carlo and temperature. Every figure in % of Ib
# unless named otherwise; "bot"/"top": at the span's bottom / top Io2.
proc plan::offset {p mm} {
    variable choice; variable temps
    set ib $choice(Ib)
    set gb [dict get $p mult gain_bot]; set gt [dict get $p mult gain_top]
    set sv [dict get $p servo]
    set mult [dict get $mm mult]
    set out [dict create budget_bot [expr {0.1 * $ib * $gb}] budget_top [expr {0.1 * $ib * $gt}]]
    # the offset, worst |mean| + 3 sigma over temperature, at each end of the span
    set worst 0.0
    foreach t $temps {
        set tk [string map {- m} $t]
        foreach e {bot top} {
            set st [dict get $mult new_${e}_$tk]
            dict set out ios,$e,$t [dict get $st m3s]
            dict set out sig,$e,$t [dict get $st sigma]
            set worst [expr {max($worst, [dict get $st m3s])}]
        }
    }
    dict set out ios_worst $worst
    dict set out range_margin [expr {[dict get $sv range] / $worst}]
    # 1. nothing: the DC shift Ios / G
    dict set out none_bot [expr {100 * $worst / $gb / $ib}]
    dict set out none_top [expr {100 * $worst / $gt / $ib}]
    # 2. longer channels only: the offset of a device at a fixed current falls as 1/L (the
    #    review's pairs), so the length for the budget at the bottom is L (Ios / budget), if every
    #    device of the multiplier scaled alike; the squarers' pole (gm / 2 pi Cgg of the unit at Iy)
    #    falls as 1/L^2 and lags the integrator by atan(f / f_p) at the top
    set unit [dict get $p sq unit]
    set ur [plan::fit $unit tt 27]
    set gmu [expr {sqrt(2 * [dict get $ur beta] * [dict get $p iy])}]
    set cgu [expr {[dict get $p sq w] * [dict get $p sq l] * $choice(cgg_p)}]
    # two gates on each loop node (a diode and its partner): the loop's pole
    set fp [expr {$gmu / (2 * acos(-1) * 2 * $cgu)}]
    set lneed [expr {[dict get $p sq l] * $worst / [dict get $out budget_bot]}]
    set fpl [expr {$fp * ([dict get $p sq l] / $lneed) ** 2}]
    dict set out long [dict create l $lneed fp20 $fp fp $fpl lag_top [expr {atan($choice(ftop) / $fpl) * 180 / acos(-1)}] \
        area_x [expr {($lneed / [dict get $p sq l]) ** 2}]]
    # 3. a trim at 27 C (a current DAC into the node, 6 bits over +-R): what is left is each
    #    sample's offset change from 27 C to -40 / 125 C (the same devices over temperature)
    set res {}
    foreach e {bot top} {
        set o27 [dict get $mult new_${e}_27 offsets]
        set acc {}
        foreach t {-40 125} {
            set ot [dict get $mult new_${e}_[string map {- m} $t] offsets]
            foreach a $o27 b $ot { lappend acc [expr {$b - $a}] }
        }
        set st [mm::stats $acc]
        dict set out trim_$e [expr {100 * ([dict get $st m3s] + [dict get $sv range] / 64.0) / ([expr {$e eq "bot" ? $gb : $gt}]) / $ib}]
        dict set out trim_ios_$e [dict get $st m3s]
    }
    # 4. chopping the multiplier (its squarers swapped at f_ch, the output commutated): the offset
    #    becomes a square wave of +-Ios at f_ch: a triangle of Ios / (2 C f_ch) peak to peak on the
    #    node, gm_out times that on Iout; the swap's settling (time constant 1 / (2 pi f_p)) loses
    #    4 tau f_ch of the gain; charge injection (1 fC unmatched a swap) leaves 2 q f_ch of DC
    set fch 1e6
    set gm [dict get $sv gm_out]
    set c [dict get $p cap ctot]
    dict set out chop [dict create fch $fch ripple [expr {100 * $gm * $worst / (2 * $c * $fch) / $ib}] \
        gainerr [expr {100 * 4 * $fch / (2 * acos(-1) * $fp)}] \
        inj_bot [expr {100 * 2 * 1e-15 * $fch / $gb / $ib}] inj_top [expr {100 * 2 * 1e-15 * $fch / $gt / $ib}]]
    # 5. the DC servo (chosen): the sense pair's offset and the reference replica's Vsg mismatch,
    #    each times gm_out(T) (the output's gm at Ib at that temperature); the finite loop gain
    #    leaves Ios gm_out / (gm_s ro gm_c); the reference kappa Ib fits the nominal amplitude,
    #    an amplitude amp_tol off (the amplitude loop's spread) moves the mean by kappa(m) / kappa(m_nom)
    set sense [dict get $mm sense]
    set worst_res 0.0
    foreach t $temps {
        set tk [string map {- m} $t]
        set gmt [expr {sqrt(2 * [dict get [plan::fit pout tt $t] beta] * $ib)}]
        set v [dict get $sense vos_$tk]; set r [dict get $sense rep_$tk]
        set sig [expr {$gmt * sqrt([dict get $v sigma] ** 2 + [dict get $r sigma] ** 2)}]
        set mu [expr {$gmt * ([dict get $v mean] + [dict get $r mean])}]
        set fin [expr {$worst * $gmt / ([dict get $sv gms] * [dict get $sv ro] * [dict get $sv gmc])}]
        set kap 0.0
        foreach {kt kf kv} [dict get $sv kdrift] { if {$kt == $t} { set kap [expr {max($kap, abs($kv) * $ib)}] } }
        set tot [expr {abs($mu) + 3 * $sig + $fin + $kap}]
        dict set out servo,$t [dict create sense [expr {100 * (abs($mu) + 3 * $sig) / $ib}] fin [expr {100 * $fin / $ib}] \
            kappa [expr {100 * $kap / $ib}] total [expr {100 * $tot / $ib}] gm $gmt]
        set worst_res [expr {max($worst_res, 100 * $tot / $ib)}]
    }
    dict set out servo_worst $worst_res
    return $out
}

# plan::budget P -> list of {branch current} over the oscillator, in A, and the total
# (the architecture's branches, each at its mean current; see the report's table)
proc plan::budget {p} {
    variable choice
    set ib $choice(Ib)
    set io1 [dict get $p io1]
    set io2 [dict get $p io2top]
    set g [dict get $p gin]
    # mean currents over a period: Ix3 = Iy = 1/2 sqrt(Io1 Iout) ~ 1/2 sqrt(Io1 Ib);
    # the sqrt cell's I_X = I_Z = (sqrt Ix1 + sqrt Ix2)^2 / 4
    set iy [expr {0.5 * sqrt($io1 * $ib)}]
    set ixs [expr {(sqrt($ib) + sqrt($io1)) ** 2 / 4.0}]
    set sv [dict get $p servo]
    set rows {}
    # per integrator (x 2)
    foreach {what cur} [list \
        "output PMOS (class-A, its sink in the same branch)" $ib \
        "Iout copies on the capacitor node: the outgoing copy and the detector copy (the output device itself feeds the sqrt cell's Ix1)" [expr {2 * $ib}] \
        "outgoing copy mirrored (x gin) to the other integrator's Iin, the detector copy (x gin) to the detector" [expr {2 * $g * $ib}] \
        "sqrt cell: Ix2 = Io1, I_X (M5/MX), I_Z extra in MT, replica output (I_X + I_Z)/2" [expr {$io1 + 3 * $ixs}] \
        "multiplier: 2 squarers (MA, MY bias 2 Iy; core mirror 2 I1; ~8 Iy in all)" [expr {8 * $iy}] \
        "multiplier: output replicas I1 + I2 of each squarer, through the cascodes and the PMOS mirror" [expr {4 * $iy}] \
        "multiplier: Io2 copies (2) and the gin Iin copies' bias (2)" [expr {2 * $io2 + 2 * $g * $ib}] \
        "DC servo: Vref replica (ref_n units of the output device at kappa Ib each), correction pair (tail 2 R, its mirror 2 R), sense tail" [expr {$choice(ref_n) * [dict get $sv kappa] * $ib + 4 * [dict get $sv range] + [dict get $sv itail] * $choice(srv_div)}] \
        "feedback multiplier (amplitude loop, half scale)" [expr {0.5 * (12 * [dict get $p iy_fb] + 2 * $g * $ib)}] ] {
        lappend rows [list "integrator x2: $what" [expr {2 * $cur}]]
    }
    lappend rows [list "amplitude detector: 2 squarers (Iy = Ib/2) + mirrors + Aref" [expr {2 * 6 * 0.5 * $ib + $ib}]]
    lappend rows [list "bias: replica (Io1), reference branches for Ib, Io1, Io2" [expr {$io1 + 2 * $ib}]]
    set tot 0.0
    foreach r $rows { set tot [expr {$tot + [lindex $r 1]}] }
    return [list $rows $tot]
}

# plan::area P -> dict: devices and capacitors, um^2, and the total estimate in mm^2
# (active gate area x a layout factor 4 for diffusion, contacts, spacing; guard rings and
# wiring: +50 %)
proc plan::area {p} {
    variable choice
    set cap [expr {2 * [dict get $p cap area_um2]}]
    set srv [expr {2 * [dict get $p servo area_um2] + [dict get $p agc ca] / 2.03e-15}]
    set out [dict get $p out]
    # the output PMOS, its copies and the replica; the multiplier's output mirror (2 devices, the
    # output's size) and cascodes, in each of the 2 integrators' 2 multipliers
    set outg [expr {2 * ([dict get $p cap ncopies] + 2 + 2 * 2) * [dict get $out w] * [dict get $out l]}]
    set sq [dict get $p sq]
    # squarers: 2 integrators x (2 main + 2 feedback) + the detector's 2 = 10, each 6 units
    # (MA MY MX MZ MX2 MZ2) and its tail, lift and core mirror (~ 20x10 + 6x10 + 2 x 20x10 um^2)
    set sqg [expr {10 * (6 * [dict get $sq w] * [dict get $sq l] + 200 + 60 + 400)}]
    # the servos' sense pairs and correction pairs, each 2 devices
    set srvg [expr {2 * 2 * (2 * $choice(srv_w) * $choice(srv_l) + 2 * 100)}]
    set dev [expr {4.0 * ($outg + $sqg + $srvg)}]
    set sqrtc [expr {2 * $plan::sqrt_area}]
    set tot [expr {1.5 * ($cap + $srv + $dev + $sqrtc)}]
    return [dict create cap $cap servo $srv devices $dev sqrt $sqrtc total_um2 $tot total_mm2 [expr {$tot * 1e-6}]]
}

# plan::drift P -> dict: frequency over temperature (tt) relative to 27 C, in %:
#   fixed: Io1 fixed -> f ~ sqrt(beta(T))
#   replica: Io1 = replica at fixed overdrive -> 0 by the square law (plan::real: the real device)
proc plan::drift {p} {
    variable temps
    set b27 [dict get [plan::fit pout tt 27] beta]
    set out [dict create]
    foreach t $temps {
        set b [dict get [plan::fit pout tt $t] beta]
        dict set out fixed,$t [expr {100.0 * (sqrt($b / $b27) - 1)}]
        dict set out replica_law,$t 0.0
    }
    return $out
}

# plan::cell_is_plan SQRT -- error unless the square-root cell's devices as the hand check
# holds them to its schematic (check::sizes, analysis/check.tcl) are the plan's core: MA MX MY
# MZ of n units of the core unit, MX2 MZ2 of n/2
proc plan::cell_is_plan {sq} {
    set n [dict get $sq units]
    foreach {name m} [list MA $n MX $n MY $n MZ $n MX2 [expr {$n / 2}] MZ2 [expr {$n / 2}]] {
        lassign [dict get $check::sizes $name] type w l got
        if {$type ne "n" || $w != [dict get $sq w] || $l != [dict get $sq l] || $got != $m} {
            error "plan: the sqrt cell draws $name as $type W = $w L = $l m = $got (analysis/check.tcl check::sizes, held to blocks/sqrt_cell/xschem/sqrt_cell.sch), the plan $m unit(s) W = [dict get $sq w] L = [dict get $sq l]: re-sign the cell or revise the plan"
        }
    }
}

# plan::vth_lift DEV CORNER TEMP VSB -> the threshold with the source VSB above the bulk
proc plan::vth_lift {dev corner temp vsb} {
    set r [plan::fit $dev $corner $temp]
    return [expr {[dict get $r vth] + [fit::dvth $r $vsb]}]
}
# plan::vov DEV CORNER TEMP I WL -> overdrive of a device of W/L carrying I (square law)
proc plan::vov {dev corner temp i wl} {
    set r [plan::fit $dev $corner $temp]
    set bu [expr {[dict get $r beta] / (double([dict get $r w]) / [dict get $r l])}]
    return [expr {sqrt(2.0 * $i / ($bu * $wl))}]
}

# plan::vovd DEV CORNER TEMP I N -> overdrive of N drawn units DEV in parallel carrying I
proc plan::vovd {dev corner temp i {n 1}} {
    set r [plan::fit $dev $corner $temp]
    return [expr {sqrt(2.0 * $i / ([dict get $r beta] * $n))}]
}

# plan::pins P -> list of {cell pin what lo hi unit}: the pin voltages each sub-cell must
# accept, over tt/ss/ff x -40/27/125 C and 2.7..3.6 V, with the swing at its upper tolerance
proc plan::pins {p} {
    variable corners; variable temps; variable choice; variable vlift
    set out {}
    set sw [dict get $p out swing]
    set unit [dict get $p sq unit]
    set ncore [dict get $p sqrt units]
    set acc [dict create]
    foreach c $corners {
        foreach t $temps {
            set vthp [dict get [plan::fit pout $c $t] vth]
            foreach vdd {2.7 3.6} {
                foreach i $sw {
                    # the capacitor node = the output PMOS's gate
                    set vcap [expr {$vdd - $vthp - [plan::vovd pout $c $t $i]}]
                    plan::acc acc cap$vdd $vcap
                    # a copy PMOS (same gate) is saturated while its drain is below vcap + |Vth|
                    plan::acc acc copy_top [expr {$vdd - [plan::vovd pout $c $t $i]}]
                }
            }
            # square-root cell inputs: V(ix2) = q + Vth(q) + Vov_Y(Ix2), V(ix1) = q + Vth(q) +
            # Vov_X(I_X) by the cell's own hand model (check::hand: the core n units of the core
            # unit, each from the unit's fit; q set by MR in triode; held against the op in
            # analysis/check.tcl), Ix1 over the swing and Ix2 over Io1's range (both monotonic)
            foreach vdd {2.7 3.6} {
                foreach i1 [dict get $p sqrt ix1] {
                    foreach i2 [dict get $p sqrt ix2] {
                        set h [check::hand $plan::fits $c $t $vdd $i1 $i2]
                        if {[dict exists $h error]} { error "plan: sqrt cell pins: [dict get $h error]" }
                        plan::acc acc ix1 [dict get $h ix1]
                        plan::acc acc ix2 [dict get $h ix2]
                        plan::acc acc sq_q [dict get $h q]
                    }
                }
            }
            # its output iz drives the multiplier's Ix3 input: a diode of the squarer unit on a lifted source
            foreach i [dict get $p mult ix3] {
                plan::acc acc ix3 [expr {$vlift + [plan::vth_lift $unit $c $t $vlift] + [plan::vovd $unit $c $t $i]}]
            }
        }
    }
    foreach vdd {2.7 3.6} {
        lassign [dict get $acc cap$vdd] lo hi
        lappend out [list "output stage" "gate (capacitor node) at $vdd V" "VDD - |Vth_p| - Vov(Iout), swing at 80.5 %" $lo $hi V]
    }
    lassign [dict get $acc copy_top] lo hi
    lappend out [list "output stage" "output drain (into the sqrt cell's ix1) and copy drains" "must stay below VDD - Vov(Iout) (saturation): at most" $lo $lo V]
    lassign [dict get $acc ix1] lo hi
    set sq [dict get $p sqrt]
    lappend out [list "sqrt cell" "ix1" "q + Vth(body) + Vov_X(I_X), core $ncore x [dict get $sq unit] (W = [dict get $sq w], L = [dict get $sq l]), q from MR in triode: the cell's hand model (check::hand, \[5\](#check))" $lo $hi V]
    lassign [dict get $acc ix2] lo hi
    lassign [dict get $acc sq_q] qlo qhi
    lappend out [list "sqrt cell" "ix2" "q + Vth(body) + Vov_Y(Io1), the same model (q [format %.2f $qlo] .. [format %.2f $qhi] V)" $lo $hi V]
    lassign [dict get $acc ix3] lo hi
    lappend out [list "sqrt cell / multiplier" "iz = Ix3" "the multiplier's Ix3 diode, the squarer unit W = [dict get $p sq w], L = [dict get $p sq l]" $lo $hi V]
    set lo [lindex [dict get $acc cap2.7] 0]; set hi [lindex [dict get $acc cap3.6] 1]
    lappend out [list "multiplier" "Icap output (cascoded)" "the capacitor node over 2.7..3.6 V (above)" $lo $hi V]
    return $out
}
proc plan::acc {var key v} {
    upvar $var acc
    if {![dict exists $acc $key]} { dict set acc $key [list $v $v]; return }
    lassign [dict get $acc $key] lo hi
    dict set acc $key [list [expr {min($lo, $v)}] [expr {max($hi, $v)}]]
}

# plan::real P RUNDIR -> the frequency at the top Io2 over corners and temperatures from the
# real drawn devices (the ngspice sweeps of pout and prep), with Io1 fixed and from the replica:
#   wc = gin Io2 gm_out(Ib) / (C sqrt(Io1 Ib))   (small-signal; the square law gives eq. 11)
#   replica: Io1 = Id_prep(Vth_fit(T) + Vovr)    fixed: Io1 = the design's Io1
# returns a list of dicts: corner temp f_law f_fixed f_replica io1_rep bloc beta
proc plan::real {p rundir} {
    variable choice; variable corners; variable temps
    set out {}
    set ib $choice(Ib)
    set io2 [dict get $p io2top]
    set ctot [dict get $p cap ctot]
    set g [dict get $p gin]
    set k [expr {$g * $io2 / (2 * acos(-1) * $ctot * sqrt($ib))}]
    set flaw [expr {$g * $io2 * sqrt([dict get $p beta_out] / [dict get $p beta_rep]) / (acos(-1) * $ctot * [dict get $p vovr])}]
    foreach c $corners {
        foreach t $temps {
            set swo [sw::load $rundir sky130A $c pout $t]
            set swr [sw::load $rundir sky130A $c prep $t]
            set ro [plan::fit pout $c $t]
            set rr [plan::fit prep $c $t]
            set gm [sw::gm_at $swo $ib]
            set io1r [sw::id_at $swr [expr {[dict get $rr vth] + [dict get $p vovr]}]]
            lappend out [dict create corner $c temp $t f_law $flaw \
                f_fixed [expr {$k * $gm / sqrt([dict get $p io1])}] \
                f_replica [expr {$k * $gm / sqrt($io1r)}] io1_rep $io1r \
                bloc [expr {$gm * $gm / (2 * $ib)}] beta [dict get $ro beta]]
        }
    }
    return $out
}

# plan::supply P -> dict: the frequency's change from 3.3 V to 2.7 V and 3.6 V (worst-case sum
# of the channel-length modulation terms, lambda from the fits at tt 27 C):
#   output PMOS: beta_eff ~ (1 + lambda_p Vsd), f ~ sqrt -> 1/2 lambda_p dV
#   replica:     Io1 ~ (1 + lambda_p Vsd), f ~ 1/sqrt(Io1) -> -1/2 lambda_p dV (the same sign of
#                dV: it cancels the output's term when both Vsd follow the supply)
#   Io2 mirror:  Io2 ~ (1 + lambda_n Vds) -> lambda_n dV (NMOS mirror output follows the supply)
proc plan::supply {p} {
    set lp [dict get [plan::fit pout tt 27] lambda]
    set ln [dict get [plan::fit nfet tt 27] lambda]
    set out [dict create lambda_p $lp lambda_n $ln]
    foreach v {2.7 3.6} {
        set dv [expr {$v - 3.3}]
        # worst case: the output and replica terms add instead of cancelling
        set worst [expr {100.0 * (0.5 * $lp * abs($dv) + 0.5 * $lp * abs($dv) + $ln * abs($dv))}]
        set track [expr {100.0 * $ln * abs($dv)}]
        dict set out $v [list $worst $track]
    }
    return $out
}

# plan::read_tsv FILE -> dict key -> value (analysis/plan.tsv, written by analysis/report.tcl)
proc plan::read_tsv {file} {
    set d [dict create]
    foreach l [split [mr::slurp $file] \n] {
        if {$l eq "" || [string index $l 0] eq "#"} continue
        lassign [split $l \t] k v
        dict set d $k $v
    }
    return $d
}
