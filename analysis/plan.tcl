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

namespace eval plan {
    # the design choices (reasons in analysis/report.md, written from plan::reasons)
    variable choice
    array set choice {
        Ib        2.0e-6
        m         0.70
        m_hi      0.805
        k1        1.0
        ro        0.5
        Lout      5
        ftop      200e3
        span      30
        vdd_min   2.7
        margin    1.25
        lcore     20
        gin       0.5
    }
    # the kits' corners and temperatures the window checks run over
    variable corners {tt ss ff}
    variable temps {-40 27 125}
    # fits: list of row dicts (analysis/fits.tsv)
    variable fits {}
    # headroom: what the stack around a translinear device needs at the lowest supply
    #   VDD_min - (PMOS source Vsd,sat + margin) - (source-node lift) >= Vth(body) + Vov
    variable vsd_src 0.35
    variable vlift 0.30
}

proc plan::fit {dev corner temp} { variable fits; return [fit::get $fits $dev $corner $temp] }

# the 1 % window of DEV at W/L = 1 over every corner and temperature: the worst (largest) low
# end and the worst (smallest) high end
proc plan::window {dev} {
    variable corners; variable temps
    set lo 0.0; set hi Inf
    foreach c $corners {
        foreach t $temps {
            set r [plan::fit $dev $c $t]
            set wl [expr {double([dict get $r w]) / [dict get $r l]}]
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

# plan::ranges IB M IO1 IO2 -> dict of current ranges {min max} over a period:
#   iout (output device, sqrt Ix1), io1 (sqrt Ix2), ix (sqrt core MX/MZ: (sqrt Ix1 + sqrt Io1)^2/4),
#   iz (sqrt output 1/2 sqrt(Io1 Iout)), ix3 (multiplier divider input), mx (largest |Ix| into a
#   squarer: |Iin| + Io2), sq (squarer input devices I1, I2), icap (multiplier output)
#   valid 0 when a squarer leaves its range (|Ix| >= 4 Ix3)
proc plan::ranges {ib m io1 io2} {
    variable choice
    set a [expr {$m * $ib}]
    set g $choice(gin)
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

# plan::wl_interval DEV IMIN IMAX -> {wl_lo wl_hi}: the W/L range of DEV for which currents
# IMIN..IMAX stay inside the 1 % window with the plan's margin at every corner and temperature,
# and the overdrive at IMAX inside the headroom at VDD_min ({} if none)
proc plan::wl_interval {dev imin imax} {
    variable choice; variable corners; variable temps
    set lo 0.0; set hi Inf
    foreach c $corners {
        foreach t $temps {
            set r [plan::fit $dev $c $t]
            set wl0 [expr {double([dict get $r w]) / [dict get $r l]}]
            set ilo [expr {[dict get $r ilo] / $wl0}]
            set ihi [expr {[dict get $r ihi] / $wl0}]
            set beta [expr {[dict get $r beta] / $wl0}]
            set vmax [plan::headroom $dev $c $t]
            set ihead [expr {$vmax > 0 ? $beta / 2.0 * $vmax * $vmax : 0.0}]
            set top [expr {min($ihi, $ihead)}]
            set lo [expr {max($lo, $imax * $choice(margin) / $top)}]
            set hi [expr {min($hi, $imin / ($ilo * $choice(margin)))}]
        }
    }
    if {$lo > $hi} { return {} }
    return [list $lo $hi]
}

# ---- the plan ---------------------------------------------------------------------------
# plan::make FITS -> dict of every number of the plan
proc plan::make {fitrows} {
    variable fits $fitrows
    variable choice
    variable temps
    set ib $choice(Ib)
    set p [dict create]
    # output PMOS: the swing Ib (1 +/- m_hi) centred (geometric mean) in the pfet window
    lassign [plan::window pfet] plo phi
    set swing_lo [expr {$ib * (1 - $choice(m_hi))}]
    set swing_hi [expr {$ib * (1 + $choice(m_hi))}]
    # centred on the 70 % swing (the THD row's amplitude); the 80.5 % swing is then checked
    set s70lo [expr {$ib * (1 - $choice(m))}]; set s70hi [expr {$ib * (1 + $choice(m))}]
    set wl_out [expr {sqrt($s70lo * $s70hi / ($plo * $phi))}]
    set wout [expr {round($wl_out * $choice(Lout) * 2) / 2.0}]
    set wl_out [expr {$wout / $choice(Lout)}]
    dict set p out [dict create wl $wl_out w $wout l $choice(Lout) win [list $plo $phi] \
        swing [list $swing_lo $swing_hi] \
        margin_lo [expr {$swing_lo / ($plo * $wl_out)}] margin_hi [expr {$phi * $wl_out / $swing_hi}] \
        swing70 [list $s70lo $s70hi]]
    # Io1 = k1 Ib at tt 27 C from the replica (W/L = wl_out / ro) at a fixed overdrive Vovr
    set r27 [plan::fit pfet tt 27]
    set bu27 [expr {[dict get $r27 beta] / (double([dict get $r27 w]) / [dict get $r27 l])}]
    set io1 [expr {$choice(k1) * $ib}]
    set wl_rep [expr {$wl_out / $choice(ro)}]
    set vovr [expr {sqrt(2.0 * $io1 / ($bu27 * $wl_rep))}]
    dict set p io1 $io1
    dict set p vovr $vovr
    dict set p wl_rep $wl_rep
    # Io1 over corners and temperatures (square law at the fixed overdrive)
    set io1s {}
    foreach c $plan::corners {
        foreach t $temps {
            set r [plan::fit pfet $c $t]
            set bu [expr {[dict get $r beta] / (double([dict get $r w]) / [dict get $r l])}]
            lappend io1s [expr {$bu * $wl_rep / 2.0 * $vovr * $vovr}]
        }
    }
    set io1_lo [tcl::mathfunc::min {*}$io1s]; set io1_hi [tcl::mathfunc::max {*}$io1s]
    dict set p io1_range [list $io1_lo $io1_hi]
    # Io2max: the largest Io2 (step 1 % of Ib) for which a W/L of the squarer devices keeps
    # their currents in the 1 % window and under the headroom, with the margin, at every
    # corner and temperature, with the amplitude at its upper tolerance and Io1 at its extremes
    set best ""
    for {set k 5} {$k <= 100} {incr k} {
        set io2 [expr {$k * 0.01 * $ib}]
        set smin Inf; set smax 0.0; set ok 1
        foreach i1 [list $io1_lo $io1_hi] {
            set rg [plan::ranges $ib $choice(m_hi) $i1 $io2]
            if {![dict get $rg valid]} { set ok 0; break }
            lassign [dict get $rg sq] a b
            set smin [expr {min($smin, $a)}]; set smax [expr {max($smax, $b)}]
        }
        if {!$ok} break
        set iv [plan::wl_interval nfet $smin $smax]
        if {$iv eq ""} break
        set best [list $io2 $smin $smax $iv]
    }
    if {$best eq ""} { error "plan: no Io2 keeps the multiplier's devices in their window" }
    lassign $best io2max sqmin sqmax iv
    # design value: the feasible maximum rounded down to 0.05 Ib
    set io2top [expr {floor($io2max / $ib / 0.05) * 0.05 * $ib}]
    set wl_sq [expr {sqrt([lindex $iv 0] * [lindex $iv 1])}]
    dict set p io2_feasible $io2max
    dict set p io2top $io2top
    dict set p io2bot [expr {$io2top / $choice(span)}]
    dict set p sq [dict create wl $wl_sq wl_range $iv imin $sqmin imax $sqmax \
        l $choice(lcore) w [expr {round($wl_sq * $choice(lcore) * 2) / 2.0}]]
    # the capacitance for the top frequency at tt 27 C: f = Io2 sqrt(beta/beta_r)/(pi C Vovr)
    set ctot [expr {$choice(gin) * $io2top * sqrt($choice(ro)) / (acos(-1) * $choice(ftop) * $vovr)}]
    # the gate load on the capacitor node: the output PMOS and its copies (the square-root cell's
    # Ix1, the other integrator's Iin, the amplitude detector), each Cgg ~ 1.95 fF/um^2 (pfet
    # W = L = 20 in saturation, ngspice: 0.78 pF for 400 um^2)
    set ncopies 3
    set cgate [expr {$ncopies * $wout * $choice(Lout) * 1.95e-15}]
    set cmim [expr {$ctot - $cgate}]
    # cap_mim_m3_1: 2.03 fF/um^2 (20 x 20 um: 0.812 pF, ngspice ac), squares of at most 30 um
    set amim [expr {$cmim / 2.03e-15}]
    dict set p cap [dict create ctot $ctot cgate $cgate cmim $cmim area_um2 $amim ncopies $ncopies]
    # the frequency: at the top, the bottom; eq. (11) with the fitted beta of the output device
    set bout [expr {$bu27 * $wl_out}]
    dict set p f_eq11_top [expr {$choice(gin) * sqrt(2 * $bout) * $io2top / (2 * acos(-1) * $ctot * sqrt($io1))}]
    dict set p f_top [expr {$choice(gin) * $io2top * sqrt($choice(ro)) / (acos(-1) * $ctot * $vovr)}]
    dict set p f_bot [expr {[dict get $p f_top] / $choice(span)}]
    # square-root cell: Ix1 = Iout (swing at the upper tolerance), Ix2 = Io1 (its range)
    set ix1 [list $swing_lo $swing_hi]
    set ixr {}
    foreach i1 [list $io1_lo $io1_hi] {
        foreach i [list $swing_lo $swing_hi] { lappend ixr [expr {(sqrt($i) + sqrt($i1)) ** 2 / 4.0}] }
    }
    set core_min [tcl::mathfunc::min $swing_lo $io1_lo {*}$ixr]
    set core_max [tcl::mathfunc::max $swing_hi $io1_hi {*}$ixr]
    set civ [plan::wl_interval nfet $core_min $core_max]
    dict set p sqrt [dict create ix1 $ix1 ix2 [list $io1_lo $io1_hi] ratio [list [expr {$swing_lo / $io1_hi}] [expr {$swing_hi / $io1_lo}]] \
        ix [list [tcl::mathfunc::min {*}$ixr] [tcl::mathfunc::max {*}$ixr]] \
        iz [list [expr {0.5 * sqrt($io1_lo * $swing_lo)}] [expr {0.5 * sqrt($io1_hi * $swing_hi)}]] \
        core [list $core_min $core_max] wl_range $civ \
        wl [expr {$civ eq "" ? "" : sqrt([lindex $civ 0] * [lindex $civ 1])}]]
    # multiplier pins over the span at the top Io2: Ix1 = Iin, Ix2 = Io2, Ix3 = Iz of the sqrt cell
    set rg [plan::ranges $ib $choice(m) $io1 $io2top]
    dict set p mult [dict create ix1 [list [expr {-$choice(m_hi) * $ib}] [expr {$choice(m_hi) * $ib}]] \
        ix2 [list [dict get $p io2bot] $io2top] \
        ix3 [list [expr {0.5 * sqrt($io1_lo * $swing_lo)}] [expr {0.5 * sqrt($io1_hi * $swing_hi)}]] \
        icap70 [dict get $rg icap]]
    # amplitude control: the detector squares both outputs (Iy = Ib / 2):
    #   (A sin)^2/(8 Iy) + (A cos)^2/(8 Iy) = A^2 / (8 Iy) = Aref
    set iy_det [expr {$ib / 2.0}]
    dict set p aref [expr {($choice(m) * $ib) ** 2 / (8.0 * $iy_det)}]
    dict set p iy_det $iy_det
    dict set p budget [plan::budget $ib $io2top]
    dict set p area [plan::area $p]
    dict set p drift [plan::drift $p]
    return $p
}

# plan::budget IB IO2 -> list of {branch current} over the oscillator, in A, and the total
# (the architecture's branches, each at its mean current; see the report's table)
proc plan::budget {ib io2} {
    variable choice
    set io1 [expr {$choice(k1) * $ib}]
    set g $choice(gin)
    # mean currents over a period: Ix3 = Iy = 1/2 sqrt(Io1 Iout) ~ 1/2 sqrt(Io1 Ib);
    # the sqrt cell's I_X = I_Z = (sqrt Ix1 + sqrt Ix2)^2 / 4
    set iy [expr {0.5 * sqrt($io1 * $ib)}]
    set ixs [expr {(sqrt($ib) + sqrt($io1)) ** 2 / 4.0}]
    set rows {}
    # per integrator (x 2); n = how many such branches
    foreach {what cur} [list \
        "output PMOS (class-A, its sink in the same branch)" $ib \
        "Iout copies on the capacitor node: sqrt-cell Ix1, outgoing copy" [expr {2 * $ib}] \
        "outgoing copy mirrored (x gin) to the other integrator's Iin and to the detector" [expr {2 * $g * $ib}] \
        "sqrt cell: Ix2 = Io1, I_X (M5/MX), I_Z extra in MT, replica output (I_X + I_Z)/2" [expr {$io1 + 3 * $ixs}] \
        "multiplier: 2 squarers, I1 + I2 + 2 Iy each (~4 Iy)" [expr {8 * $iy}] \
        "multiplier: PMOS output mirrors (I1 + I2 of each squarer)" [expr {4 * $iy}] \
        "multiplier: Io2 copies (2) and the gin Iin copies' bias (2)" [expr {2 * $io2 + 2 * $g * $ib}] \
        "feedback multiplier (amplitude loop, half scale)" [expr {0.5 * (12 * $iy + 2 * $g * $ib)}] ] {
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
    set cap [expr {2 * [dict get $p cap area_um2]}]
    set out [dict get $p out]
    set outg [expr {2 * [dict get $p cap ncopies] * [dict get $out w] * [dict get $out l]}]
    set sq [dict get $p sq]
    # 2 integrators x (2 squarers + 1 feedback multiplier (2 squarers)) x 4 devices, plus the
    # detector's 2 squarers; plus the sqrt cells: the signed-off cell's 5857 um^2 each
    set sqg [expr {(2 * 4 + 2) * 4 * [dict get $sq w] * [dict get $sq l]}]
    set mirrors [expr {2 * 20 * 20 * 10}]
    set dev [expr {4.0 * ($outg + $sqg + $mirrors)}]
    set sqrtc [expr {2 * 5857.0}]
    set tot [expr {1.5 * ($cap + $dev + $sqrtc)}]
    return [dict create cap $cap devices $dev sqrt $sqrtc total_um2 $tot total_mm2 [expr {$tot * 1e-6}]]
}

# plan::drift P -> dict: frequency over temperature (tt) relative to 27 C, in %:
#   fixed: Io1 fixed -> f ~ sqrt(beta(T))
#   replica: Io1 = replica at fixed overdrive -> f ~ sqrt(beta(T) / beta_r(T)) / Vovr: 0 by the
#     square law; what is left comes from the device leaving the square law: f ~ sqrt(beta_loc(T))
#     / sqrt(Io1_true(T)) with beta_loc the local slope of the real device at Ib and Io1_true its
#     real current at Vth(T) + Vovr, both from the ngspice sweep (plan::drift_real)
proc plan::drift {p} {
    variable temps
    set b27 [dict get [plan::fit pfet tt 27] beta]
    set out [dict create]
    foreach t $temps {
        set b [dict get [plan::fit pfet tt $t] beta]
        dict set out fixed,$t [expr {100.0 * (sqrt($b / $b27) - 1)}]
        dict set out replica_law,$t 0.0
    }
    return $out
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

# plan::pins P -> list of {cell pin what lo hi unit}: the pin voltages each sub-cell must
# accept, over tt/ss/ff x -40/27/125 C and 2.7..3.6 V, with the swing at its upper tolerance
proc plan::pins {p} {
    variable corners; variable temps; variable choice; variable vlift
    set out {}
    set sw [dict get $p out swing]
    set wlo [dict get $p out wl]
    set wsq [dict get $p sq wl]
    set wcore [dict get $p sqrt wl]
    set acc [dict create]
    foreach c $corners {
        foreach t $temps {
            set vthp [dict get [plan::fit pfet $c $t] vth]
            foreach vdd {2.7 3.6} {
                foreach i $sw {
                    # the capacitor node = the output PMOS's gate
                    set vcap [expr {$vdd - $vthp - [plan::vov pfet $c $t $i $wlo]}]
                    plan::acc acc cap $vcap
                    # a copy PMOS (same gate) is saturated while its drain is below vcap + |Vth|
                    plan::acc acc copy_top [expr {$vdd - [plan::vov pfet $c $t $i $wlo]}]
                }
            }
            # square-root cell inputs: V(ix1) = p + Vth(p) + Vov(Ix1), p ~ the lift
            foreach i [dict get $p sqrt ix1] {
                plan::acc acc ix1 [expr {$vlift + [plan::vth_lift nfet $c $t $vlift] + [plan::vov nfet $c $t $i $wcore]}]
            }
            foreach i [dict get $p sqrt ix2] {
                plan::acc acc ix2 [expr {$vlift + [plan::vth_lift nfet $c $t $vlift] + [plan::vov nfet $c $t $i $wcore]}]
            }
            # its output iz drives the multiplier's Ix3 input: a diode of the squarer's size on a lifted source
            foreach i [dict get $p mult ix3] {
                plan::acc acc ix3 [expr {$vlift + [plan::vth_lift nfet $c $t $vlift] + [plan::vov nfet $c $t $i $wsq]}]
            }
        }
    }
    lassign [dict get $acc cap] lo hi
    lappend out [list "output stage" "gate (capacitor node)" "VDD - |Vth_p| - Vov(Iout), swing at 80.5 %" $lo $hi V]
    lassign [dict get $acc copy_top] lo hi
    lappend out [list "output stage" "copy drains (Ix1 to the sqrt cell, outgoing copy)" "must stay below VDD - Vov(Iout) (saturation): at most" $lo $lo V]
    lassign [dict get $acc ix1] lo hi
    lappend out [list "sqrt cell" "ix1" "lift + Vth(body) + Vov(Ix1), core W/L [format %.3f $wcore]" $lo $hi V]
    lassign [dict get $acc ix2] lo hi
    lappend out [list "sqrt cell" "ix2" "lift + Vth(body) + Vov(Io1)" $lo $hi V]
    lassign [dict get $acc ix3] lo hi
    lappend out [list "sqrt cell / multiplier" "iz = Ix3" "the multiplier's Ix3 diode, W/L [format %.3f $wsq]" $lo $hi V]
    lappend out [list "multiplier" "Icap output" "the capacitor node (above)" {*}[dict get $acc cap] V]
    return $out
}
proc plan::acc {var key v} {
    upvar $var acc
    if {![dict exists $acc $key]} { dict set acc $key [list $v $v]; return }
    lassign [dict get $acc $key] lo hi
    dict set acc $key [list [expr {min($lo, $v)}] [expr {max($hi, $v)}]]
}

# plan::real P RUNDIR -> the frequency at the top Io2 over corners and temperatures from the
# real device (the ngspice sweeps), with Io1 fixed and with Io1 from the replica:
#   wc = gin Io2 gm_out(Ib) / (C sqrt(Io1 Ib))   (small-signal; the square law gives eq. 11)
#   replica: Io1 = s_rep Id(Vth_fit(T) + Vovr)   fixed: Io1 = the design's Io1
# returns a list of dicts: corner temp f_law f_fixed f_replica io1_rep bloc
proc plan::real {p rundir} {
    variable choice; variable corners; variable temps
    set out {}
    set s_out [dict get $p out wl]
    set s_rep [dict get $p wl_rep]
    set ib $choice(Ib)
    set io2 [dict get $p io2top]
    set ctot [dict get $p cap ctot]
    set k [expr {$choice(gin) * $io2 / (2 * acos(-1) * $ctot * sqrt($ib))}]
    foreach c $corners {
        foreach t $temps {
            set sw [sw::load $rundir sky130A $c pfet $t]
            set r [plan::fit pfet $c $t]
            set gm [expr {$s_out * [sw::gm_at $sw [expr {$ib / $s_out}]]}]
            set io1r [expr {$s_rep * [sw::id_at $sw [expr {[dict get $r vth] + [dict get $p vovr]}]]}]
            set bu [dict get $r beta]
            # the square law with the replica: f = gin Io2 sqrt(beta_out / beta_rep) / (pi C Vovr)
            set flaw [expr {$choice(gin) * $io2 * sqrt($s_out / $s_rep) / (acos(-1) * $ctot * [dict get $p vovr])}]
            lappend out [dict create corner $c temp $t f_law $flaw \
                f_fixed [expr {$k * $gm / sqrt([dict get $p io1])}] \
                f_replica [expr {$k * $gm / sqrt($io1r)}] io1_rep $io1r \
                bloc [expr {$gm * $gm / (2 * $ib * $s_out)}] beta $bu]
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
    set lp [dict get [plan::fit pfet tt 27] lambda]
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
