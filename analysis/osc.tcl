# osc.tcl -- the quadrature oscillator in time: two square-root-domain integrators in a loop
# with the amplitude control and the DC servo (reference paper, sections 3-4, eqs. (8)-(11)).
#
#   source analysis/osc.tcl
#   osc::behav RUNDIR P ?ONLY?  -> dict: rows (a dict a case), startup (series), cpu, wall ...
#   osc::thd   RUNDIR P ?ONLY?  -> dict: rows (a dict a corner/temperature/copy case), worst ...
#
# P is the plan's dict of numbers (osc::need lists the keys; every number comes from P). ONLY
# is a glob of the case names (behav) or corners (thd) to run; default all. Decks are built as
# text here, one ngspice process a job (mr::pool, one thread each), each job in its own folder
# under RUNDIR, run inside that folder with relative lower-case file names (ngspice lower-cases
# paths held in variables: ../shared/notes/sky130.md). Waveforms are written with wrdata and
# every figure (mean, amplitude, harmonics, frequency) is computed here (osc::fourier), not by
# ngspice's fourier. Fixed step limits and options: the same ngspice and kit give the same
# numbers (the CPU times in the result are the only figures that vary from run to run).
#
# ---- the model (both modes) -------------------------------------------------------------
# Integrator i (i = 1, 2): the cap node ci (capacitance to ground) drives the gate of the
# output PMOS (source vdd); its drain current is Iout_i. The multiplier (eq. (9) with the
# square-root cell's Ix3 = 1/2 sqrt(Io1 Iout)) pulls from ci
#     Icap_i = Io2 Iin_i / (2 Ix3_i) + ios_i + Icorr_i          (+ g_cap (V(ci) - V0))
# (positive pulls charge out of ci: Vsg and Iout rise). With the square law,
#     dIout/dt = sqrt(2 beta Iout) Icap / C = sqrt(2 beta) Io2 Iin / (C sqrt(Io1)) = wc Iin,
# and the loop Iin_1 = -gin (Iout_2 - Ib), Iin_2 = +gin (Iout_1 - Ib) oscillates at
#     w = gin wc = gin sqrt(2 beta) Io2 / (C sqrt(Io1))                      (eq. (11) with gin)
# Amplitude control (section 4): D = ((I1 - Ib)^2 + (I2 - Ib)^2) / (8 Iy_det) (two squarers,
# outputs added), err = Aref - D clipped to +-2 Iy_fb, local feedback
# Ifb_i = gin (Iout_i - Ib) y / (2 Iy_fb) into integrator i's own input (y > 0: the
# amplitude grows); Aref = (m Ib)^2 / (8 Iy_det) so that the loop settles at A = m Ib
# (computed from P's m, ib, iy_det). The drive y (osc::agc):
#   P mode (P without agc_kp / agc_wi): y = err. In polar form r' = w r err / (2 Iy_fb): the
#     amplitude settles with the rate w Aref / Iy_fb, but with an error: the feedback
#     multiplier's offset ios_fb, cancelled at DC by the servo, leaves a local damping of
#     ios_fb / (2 gin Ib) on each integrator that err must hold up (err != 0 at rest).
#   PI mode (P holds agc_kp and agc_wi, the plan's): an integrator yi' = agc_wi err (A/s per A;
#     a 1 F node, yi(0) = 0), anti-windup: held to +-2 Iy_fb (a clamp conductance beyond it,
#     osc::yclamp), and y = clip(agc_kp err + yi, +-2 Iy_fb). At rest <err> = 0: D = Aref, no
#     amplitude error; the small kp damps the loop. Linearised at A = m Ib (x = dA / A,
#     a = Aref / Iy_fb): x'' + w a kp x' + w a wi x = 0 (osc::agc_tau: its slowest time
#     constant; in seconds ~kp / wi where overdamped, so more periods at io2top).
# DC servo of integrator i: holds the OTHER integrator's output mean at Ib through a
# correction into its own node ci. Why the other: over a period the capacitor current of
# integrator 1 averages to zero, so Io2 <Iin_1> / sqrt(Io1 Ib) = -(ios_1 + Icorr_1), i.e.
#     <Iout_2> - Ib = +(ios_1 + Icorr_1) sqrt(Io1 Ib) / (gin Io2)
#     <Iout_1> - Ib = -(ios_2 + Icorr_2) sqrt(Io1 Ib) / (gin Io2)
# (an offset at one integrator moves the OTHER output's mean, by sqrt(Io1 Ib)/(gin Io2) times
# itself). The servo node si (Cs to ground, leak Ro to Vmid = vdd/2) takes the sense pair's
# current itail tanh((V(cj) - Vref - vos) / (2 n UT)) (UT = kT/q at the run's temperature) and
# the correction is Icorr_i = range tanh(gmc (V(si) - Vmid) / range). Signs, so that the DC
# mode is stable:
#   servo 1 (senses c2): current INTO s1 = +itail tanh(...): V(c2) above Vref (Iout_2 low)
#     raises s1, Icorr_1 > 0, <Iout_2> rises -- the same sense as the main path of
#     integrator 1 (inverted: Icap_1 ~ -(Iout_2 - Ib) ~ +(V(c2) - Vref));
#   servo 2 (senses c1): current INTO s2 = -itail tanh(...): Icap_2 ~ +(Iout_1 - Ib), not
#     inverted.
# The averaged DC mode is then d<I2>/dt = -G (<I2> - Ib) (stable); with both signs reversed
# it is +G and runs away (osc::behav runs that case to show it).
# Vref: the cap-node voltage at which the output device carries kappa Ib. The sense offsets
# take the sign that adds to the case's multiplier offsets: vos_1 = -s_1 vos3s (ios_1 > 0
# leaves <Iout_2> high, V(c2) low, and vos_1 < 0 holds V(c2) lower), vos_2 = +s_2 vos3s.
#
# Mode behav: the square law Iout = beta_out/2 (vdd - V(ci) - vth_out)^2 (0 below threshold),
# ideal C = ctot; offsets +-ios3s on each Icap, +-ios_fb3s on each Iin (the same sign s_i for
# integrator i's two). Cases: the four sign pairs at io2bot and io2top at 27 C; at -40 and
# 125 C (when P holds ios3s_m40 / ios3s_125) the same at both ends, ios that value and ios_fb
# P's ios_fb3s_m40 / _125 (its own Monte Carlo; without them ios_fb3s scaled by the ratio of
# the ios); the start-up, no-servo and reversed-servo cases at io2bot ++ 27 C. The square law keeps
# P's beta_out and vth_out (or beta_out_m40, vth_out_m40 ... when P holds them); UT follows T.
# Mode thd: the kit's pfet_g5v0d10v5 (W = w_out, L = l_out; source and bulk vdd, gate ci) as
# the output device (drain held at 1.0 V through a 0 V source: Iout; its drain feeds the sqrt
# cell, so Ix3 = 1/2 sqrt(Io1 Iout) takes the output's own current: no copy mismatch there) and
# two copies on the same gate (drains at 1.3 V): the outgoing copy (the other integrator's Iin,
# behind a gate-series source of the copy mismatch: +dv lowers its Vsg, i.e. raises its |Vth|;
# both integrators the same) and the detector copy (D and the feedback multiplier's input);
# C = cmim (ideal) + the three real gates + c_sense (P, the other servo's sense gate, a linear
# estimate); Io1 from a
# replica (W = wl_rep w_out, L = l_out, drain 1.0 V) at Vsg = |Vth(corner, T)| + vovr
# (the fit table: P's fits_file, default analysis/fits.tsv; sky130A's pfet W = L = 20 rows at
# the corner and temperature; a corner the table lacks -- the committed one has no sf, fs --
# is fitted here the same way: see fit_own); V0 and Vref from two more such devices (W = w_out) held at Ib and kappa Ib
# (drain 1.0 V) by an ideal loop. Offsets 0 (sense offset too), servo on. Runs start from
# the DC operating point with the servo nodes held at Vmid (the operating point then has no
# servo loop to solve) and the amplitude integrator yi at 0, released by the transient, with a kick of C * 10 mV out of c1.
#
# Ideal parts in both modes (this is analysis, not a block): the multipliers and squarers as
# equations, the class-A current Ib, the servo's sense pair and correction as tanh sources,
# the cap nodes clamped to the rails (1 mS beyond 0 and vdd: a multiplier output cannot leave
# the supply; inactive in normal operation) and Ix3's input floored at 5 % of Ib (the divider
# cannot divide by zero; normal operation stays above (1 - m) Ib).
#
# ---- run length and the settled criterion -----------------------------------------------
# Counted in periods of the predicted frequency f0 (eq. (11) in behav, the replica law in
# thd), never in seconds. The slow parts are the servo and (PI mode) the amplitude loop. The servo: its loop (sense gm, integrator Cs,
# correction gmc, plant sqrt(Io1 Ib)/(gin Io2) / sqrt(2 beta Ib) volts of V(cj) per ampere of
# correction) has the time constant osc::servo_tau; in periods it scales as Io2^2 (the plant
# as 1/Io2, the period as 1/Io2). Where it is more than nacc periods, the servo runs
# time-compressed first: its node's whole current (sense and leak) times K(t), K = K0 =
# tau/nacc, ramped linearly to 1 over nramp periods (the same equilibrium: K scales the
# node's whole current), then nhold periods at K = 1, the real circuit. The start-up case of
# behav (io2bot ++ 27 C) and the no-servo / reversed-servo cases run in real time (K = 1).
# Pre-settle: three times the servo's slew from Vmid to the offset-cancelling correction
# (behav: from rest; the path is not straight: from rest an output is cut off while the
# servos slew) plus nsettle time constants of the slower of the (compressed) servo loop and
# the amplitude loop (osc::agc_tau, real time: it is never compressed; the two settle side by
# side).
# A second kick (the same charge) at 2/3 of the pre-settle: from rest the outputs sit
# off-centre while the servos slew, D is large, err negative, and the oscillation can decay
# to numerical zero (below ngspice's tolerances it does not regrow; in the circuit noise
# restarts it).
# Settled, judged on the last 2 nmeas periods (at K = 1):
#   (a) each output's mean and amplitude over the last nmeas periods moved less than
#       tol_drift of Ib against the nmeas periods before, and
#   (b) each servo is at its equilibrium: the servo node's net current over the window
#       e = <sense> - <leak> (its drift, Cs dV(si)/dt) needs a further shift of the sensed
#       node's centre by e / gm_sense (gm_sense = <d sense / d V>, measured over the window);
#       through the output device (sqrt(2 beta_out Ib)) that is a further class-A move of less
#       than tol_resid of Ib.
#   (c) where the case should oscillate (servo on), the amplitude moved less than tol_rel
#       of itself (a growing or decaying oscillation is far from settled at any amplitude),
#       unless it is dead (below 0.1 % of Ib: a steady state of its own; the row says dead 1).
#   (d) PI mode: the amplitude loop's integrator is at its equilibrium. Its drift over the
#       window is wi <err> (yi moves while <err> != 0, and the loop comes to rest only at
#       <err> = 0, i.e. D = Aref); D ~ A^2, so the amplitude still has to move by
#       m Ib <err> / (2 Aref): less than tol_resid of Ib (row: resid_agc, %; err_mean).
#       Exempt: dead, or yi pinned at its clip over the whole window (a steady state of its
#       own, the loop out of range: the row says yi_pinned 1). (a) also sees yi through the
#       amplitude; the row reports yi's window-to-window move too (yi_drift, % of the clip).
# (A dead oscillation is a finding, not a numerical artefact: offsets at the cap node damp the
# loop, see osc::behav, and the second kick shows that it does not restart.)
# A case that is not settled is run again with the pre-settle three times longer (at most
# twice); the row says how many periods it took and whether it settled.

set _oscdir [file dirname [file normalize [info script]]]
source [file join $_oscdir .. flow common.tcl]
source [file join $_oscdir .. flow kit.tcl]
source [file join $_oscdir fit.tcl]

namespace eval osc {
    variable dir $::_oscdir
    # the sense pair's slope factor (weak inversion)
    variable nsub 1.3
    # Boltzmann / elementary charge, V/K
    variable k_q 8.617333262e-5
    # step limit: periods of f0 / npp (trap's frequency error (2 pi / npp)^2 / 12: 0.02 % at
    # 128, 0.14 % at 48). Measured: behav 128 against 256, f -0.014 %; thd 64 against 160,
    # f -0.055 %, THD 0.07 dB; thd 48 against 64 (all 46 runs), f <= 0.06 %, THD <= 0.08 dB,
    # HD3 <= 0.14 dB
    variable npp_behav 128
    variable npp_thd 48
    # the kick: 10 mV on c1 (behav: initial condition; thd: a charge C * 10 mV in ~T/20)
    variable kick 0.01
    # servo time compression: compressed time constant (periods), settle count, ramp
    variable nacc 20
    variable nsettle 6
    # thd starts from the operating point, the servo already near its equilibrium and yi at
    # its own (no offsets): fewer. Measured (tt 27 / 125 C, PI loop): 3 against 4, THD within
    # 0.01 dB, amplitude 0.02 % of Ib, resid_agc <= 0.04 % (limit 0.1 %)
    variable nsettle_thd 3
    variable nramp 20
    # while compressed, the servo node takes the real current (sense - leak) plus (K - 1)
    # times the same with the sense low-passed (two stages, time constant tfn / w0: the
    # ripple at w0 down by 1 / (1 + tfn^2)^2): the ripple on the servo node stays the real
    # one (K0 times it would move the equilibrium: measured 0.1-0.5 % of Ib), the equilibrium
    # is the same
    variable tfn 10.0
    # runs of a case that does not settle (each with the pre-settle x retry_mult)
    variable rounds 3
    variable retry_mult 3
    # periods measured (behav >= 10; thd >= 5) and as many before them for the drift check
    variable nmeas_behav 10
    variable nmeas_thd 8
    # harmonics in the THD sum
    variable nh 10
    # resampling: points per period
    variable nres 128
    # settled: window-to-window drift, and the servo's remaining class-A move (fractions of Ib)
    variable tol_drift 5e-4
    variable tol_resid 1e-3
    # (c) where the case should oscillate: it does, and its amplitude moved less than tol_rel of
    # itself (an oscillation still growing from the kick is far from settled at any amplitude)
    variable tol_rel 2e-3
    # limits "touched": the correction above this fraction of srv_range
    variable touch 0.9
    # the rail clamp (S) and the divider input floor (of Ib)
    variable gclamp 1e-3
    # the amplitude loop's integrator (PI mode): its anti-windup clamp, a conductance of
    # yclamp * agc_wi (1/s) on its 1 F node beyond +-2 Iy_fb (overshoot past the clip at most
    # err / (yclamp * ...) = 1/yclamp of the clip: 0.1 %)
    variable yclamp 1e3
    variable floor 0.05
    # thd: corners and temperatures
    variable corners {tt ss ff sf fs}
    variable temps {-40 27 125}
    # the replica's |Vth| at a corner fits.tsv lacks (sf, fs): fit_own 1 fits the pfet there
    # (fit.tcl's deck and method, W = L = 20, the same temperatures) before the runs; 0 takes
    # pcorner's stand-in corner. Why: this kit's pfet_g5v0d10v5 is SLOW at sf and FAST at fs
    # (vth0 -1.057 / -0.965 V against ss -1.043, ff -0.979, tt -1.011 in its .pm3 files),
    # against the library header's "sf: slow N / fast P"; the stand-ins sf -> ff, fs -> ss
    # then bias the replica the wrong way (measured: Io1 0.63 uA at sf, 5.5 uA at fs against
    # 2.4 uA at tt; f +88 % at sf; no clean oscillation at fs)
    variable fit_own 1
    variable pcorner {tt tt ss ss ff ff sf ff fs ss}
    # the reference loops' gain (A/A): gref (I - Itarget) into 1 pF on the gate (gref x Cgd
    # must stay below 1 pF or the drain's Miller current makes the loop unstable; its DC
    # point does not depend on gref)
    variable gref 1.0
    # drain voltages: the output device and the replica / references, the copies
    variable vd_out 1.0
    variable vd_copy 1.3
    # the keys P must hold
    variable need {vdd ib m io1 gin io2top io2bot ctot cmim beta_out vth_out w_out l_out ios3s
        ios_fb3s g_cap srv_itail srv_cs srv_gmc srv_range srv_ro srv_vos3s srv_kappa iy_det iy_fb
        copy_dvth3s vovr wl_rep}
    # the waveform columns (wrdata, one time column): both modes, then thd's extra
    variable wcols {o1 o2 s1 s2 ic1 ic2 er c1 c2 y yi}
    variable wcols_thd {vref io1}
}

# ---- small helpers ------------------------------------------------------------------------
proc osc::num {x} { return [format %.10g $x] }
proc osc::pget {P key} {
    if {![dict exists $P $key]} { error "osc: the plan dict has no '$key'" }
    set v [dict get $P $key]
    if {![string is double -strict $v]} { error "osc: plan number '$key' is '$v', not a number" }
    return $v
}
# osc::pget_t P KEY TEMP -> P(KEY_m40) / P(KEY_125) at those temperatures when present, else P(KEY)
proc osc::pget_t {P key temp} {
    set k ${key}_[osc::tname $temp]
    if {$temp != 27 && [dict exists $P $k]} { return [osc::pget $P $k] }
    return [osc::pget $P $key]
}
proc osc::check_p {P} {
    variable need
    foreach k $need { osc::pget $P $k }
    foreach k {ib io1 io2top io2bot ctot beta_out iy_det iy_fb srv_cs srv_range srv_ro srv_itail srv_gmc} {
        if {[osc::pget $P $k] <= 0} { error "osc: plan number '$k' is [osc::pget $P $k], must be > 0" }
    }
}
proc osc::ut {temp} { variable k_q; return [expr {$k_q * ($temp + 273.15)}] }
proc osc::pi {} { return [expr {acos(-1)}] }
proc osc::atanh {x} { return [expr {0.5 * log((1.0 + $x) / (1.0 - $x))}] }
proc osc::tname {t} { return [string map {- m} $t] }

# osc::aref P -> the amplitude reference: D at A = m Ib, (m Ib)^2 / (8 Iy_det)
proc osc::aref {P} {
    set a [expr {[osc::pget $P m] * [osc::pget $P ib]}]
    return [expr {$a * $a / (8.0 * [osc::pget $P iy_det])}]
}
# osc::agc P -> dict mode (P: proportional, err drives the multipliers; PI: P holds agc_kp and
# agc_wi) kp wi (wi in A/s per A, i.e. 1/s)
proc osc::agc {P} {
    if {[dict exists $P agc_kp] && [dict exists $P agc_wi]} {
        set kp [osc::pget $P agc_kp]; set wi [osc::pget $P agc_wi]
        if {$kp < 0 || $wi < 0} { error "osc: agc_kp $kp / agc_wi $wi must be >= 0" }
        return [dict create mode PI kp $kp wi $wi]
    }
    return [dict create mode P kp 1.0 wi 0.0]
}
# osc::agc_tau P F0 -> dict tau (s: the amplitude loop's slowest time constant, linearised at
# A = m Ib) periods (tau F0) zeta (PI). With a = Aref / Iy_fb and w = 2 pi F0, the relative
# amplitude error x obeys x' = w y / (2 Iy_fb), err = -2 Aref x: P mode x' = -w a x;
# PI mode x'' + w a kp x' + w a wi x = 0
proc osc::agc_tau {P f0} {
    set g [osc::agc $P]
    set w [expr {2 * [osc::pi] * $f0}]
    set a [expr {[osc::aref $P] / [osc::pget $P iy_fb]}]
    if {[dict get $g mode] eq "P"} {
        set s [expr {$w * $a}]; set zeta ""
    } else {
        set b [expr {$w * $a * [dict get $g kp]}]; set c [expr {$w * $a * [dict get $g wi]}]
        if {$c <= 0} {
            set s [expr {max($b, 1e-30)}]; set zeta ""
        } else {
            set zeta [expr {$b / (2 * sqrt($c))}]
            set disc [expr {$b * $b - 4 * $c}]
            set s [expr {$disc > 0 ? ($b - sqrt($disc)) / 2 : $b / 2}]
            if {$s <= 0} { set s 1e-30 }
        }
    }
    return [dict create tau [expr {1.0 / $s}] periods [expr {$f0 / $s}] zeta $zeta]
}
# osc::fits_file P -> the fit table: P's fits_file when present (relative: to the checkout),
# else analysis/fits.tsv
proc osc::fits_file {P} {
    variable dir
    if {[dict exists $P fits_file] && [dict get $P fits_file] ne ""} {
        return [file normalize [file join [file dirname $dir] [dict get $P fits_file]]]
    }
    return [file join $dir fits.tsv]
}

# osc::f_eq11 P IO2 ?BETA? -> eq. (11) with gin, C = ctot, Io1 = P's io1, Hz
proc osc::f_eq11 {P io2 {beta ""}} {
    if {$beta eq ""} { set beta [osc::pget $P beta_out] }
    return [expr {[osc::pget $P gin] * sqrt(2.0 * $beta) * $io2 / ([osc::pget $P ctot] * sqrt([osc::pget $P io1]) * 2 * [osc::pi])}]
}
# osc::f_rep P IO2 -> eq. (11) with Io1 from the replica (W/L = wl_rep times the output's, at
# Vov = vovr: Io1 = wl_rep beta vovr^2 / 2): w = 2 gin Io2 / (C vovr sqrt(wl_rep)), beta cancels
proc osc::f_rep {P io2} {
    return [expr {[osc::pget $P gin] * 2.0 * $io2 / ([osc::pget $P ctot] * [osc::pget $P vovr] * sqrt([osc::pget $P wl_rep]) * 2 * [osc::pi])}]
}

# osc::servo_tau P IO2 F0 TEMP IOFF -> dict tau (s), periods (tau f0), gm (sense, effective),
# plant (V of V(cj) per A of correction), gmc (effective at the correction IOFF). The sense
# pair sees V(cj) swing by +-dv (the square law's swing at A = m Ib); when that is wider than
# 2 n UT the pair works as a comparator, gm = 2 itail / (pi dv).
proc osc::servo_tau {P io2 f0 temp ioff} {
    variable nsub
    set ib [osc::pget $P ib]; set b [osc::pget $P beta_out]; set m [osc::pget $P m]
    set itail [osc::pget $P srv_itail]; set rng [osc::pget $P srv_range]
    set dv [expr {(sqrt(2 * (1 + $m) * $ib / $b) - sqrt(2 * (1 - $m) * $ib / $b)) / 2.0}]
    set gm [expr {min($itail / (2 * $nsub * [osc::ut $temp]), 2 * $itail / ([osc::pi] * $dv))}]
    set x [expr {min(abs($ioff) / $rng, 0.95)}]
    set gmc [expr {[osc::pget $P srv_gmc] * (1 - $x * $x)}]
    set plant [expr {sqrt([osc::pget $P io1] * $ib) / ([osc::pget $P gin] * $io2) / sqrt(2 * $b * $ib)}]
    set w [expr {$gm * $gmc * $plant / [osc::pget $P srv_cs]}]
    return [dict create tau [expr {1.0 / $w}] periods [expr {$f0 / $w}] gm $gm plant $plant gmc $gmc]
}

# osc::schedule P IO2 F0 TEMP IOFF SLEWV NMEAS REAL MULT ?NSETTLE? -> dict k0 t1 t2 tstop nper
# npre ... (see the header); REAL 1: no compression; MULT: the pre-settle's multiplier
# (retries); NSETTLE: time constants to settle (default nsettle)
proc osc::schedule {P io2 f0 temp ioff slewv nmeas real mult {nsettle ""}} {
    variable nacc; variable nramp
    if {$nsettle eq ""} { set nsettle $osc::nsettle }
    set st [osc::servo_tau $P $io2 $f0 $temp $ioff]
    set ns [dict get $st periods]
    set k0 [expr {$real ? 1.0 : max(1.0, $ns / $nacc)}]
    # slew from Vmid at K0 itail into Cs, in periods
    set nslew [expr {$f0 * [osc::pget $P srv_cs] * abs($slewv) / ([osc::pget $P srv_itail] * $k0)}]
    # the amplitude loop (real time, never compressed) settles alongside the servo: the
    # longer of the two counts after the slew
    set na [dict get [osc::agc_tau $P $f0] periods]
    set npre [expr {int(ceil($mult * (3 * $nslew + $nsettle * max($ns / $k0, $na)))) + 20}]
    set nr [expr {$k0 > 1.0 ? $nramp : 0}]
    # at K = 1: the measured window and the one before it, with room for a frequency 30 %
    # below f0
    set nhold [expr {int(ceil(1.3 * (2 * $nmeas + 2)))}]
    set ntot [expr {$npre + $nr + $nhold}]
    # t2 > t1 always (the K(t) expression divides by t2 - t1)
    return [dict create k0 $k0 t1 [expr {double($npre) / $f0}] t2 [expr {($npre + max($nr, 1)) / $f0}] \
        tstop [expr {double($ntot) / $f0}] nper $ntot npre $npre nramp $nr nhold $nhold \
        tau_periods $ns tau [dict get $st tau] agc_tau_periods $na]
}

# ---- reading and measuring ------------------------------------------------------------------
# osc::read_wave FILE NCOL MINROWS -> list of NCOL column lists (time first); throws when the
# file is missing, empty, malformed or shorter than MINROWS rows
proc osc::read_wave {file ncol {minrows 100}} {
    if {![file exists $file] || [file size $file] == 0} { error "no data: $file is missing or empty" }
    set f [open $file]
    set text [string trim [read $f]]
    close $f
    set nl [llength [split $text \n]]
    if {[catch {llength $text} nv] || $nv != $nl * $ncol} {
        error "$file: not $ncol numbers on each of its $nl lines"
    }
    if {$nl < $minrows} { error "$file: only $nl data rows, expected >= $minrows (ngspice stopped early?)" }
    # a compiled splitter for NCOL columns (local variables: fast)
    if {[info commands ::osc::split_$ncol] eq ""} {
        set vars {}; set init {}; set body {}; set ret {}
        for {set k 0} {$k < $ncol} {incr k} {
            lappend vars x$k; append init "set c$k {}\n"; append body "lappend c$k \$x$k\n"; append ret " \$c$k"
        }
        proc ::osc::split_$ncol {text} "$init\nforeach {$vars} \$text {\n$body}\nreturn \[list$ret\]"
    }
    set out [::osc::split_$ncol $text]
    set k 0
    foreach c $out {
        incr k
        if {![string is double -strict [lindex $c 0]] || ![string is double -strict [lindex $c end]]} {
            error "$file: column $k is not numbers"
        }
    }
    return $out
}

# osc::interp4 T Y I X -> cubic (4-point Lagrange) value at X, T[I] <= X <= T[I+1]
proc osc::interp4 {T Y i x} {
    set n [llength $T]
    set a [expr {max(0, min($i - 1, $n - 4))}]
    set out 0.0
    for {set p $a} {$p < $a + 4} {incr p} {
        set tp [lindex $T $p]
        set l 1.0
        for {set q $a} {$q < $a + 4} {incr q} {
            if {$q == $p} continue
            set tq [lindex $T $q]
            set l [expr {$l * ($x - $tq) / ($tp - $tq)}]
        }
        set out [expr {$out + $l * [lindex $Y $p]}]
    }
    return $out
}

# osc::resample T Y T0 DT N -> N values at T0 + k DT (k = 0..N-1), cubic
proc osc::resample {T Y t0 dt n} {
    set out {}
    set i 0
    set last [expr {[llength $T] - 2}]
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {$t0 + $k * $dt}]
        while {$i < $last && [lindex $T [expr {$i + 1}]] < $x} { incr i }
        lappend out [osc::interp4 $T $Y $i $x]
    }
    return $out
}

# osc::fourier T Y F0 NPER NH -> {a0 a1 ... aNH}: a0 the mean, ak the amplitude of harmonic k,
# over the last NPER periods of 1/F0 of the record (coherent: an integer number of periods),
# resampled uniformly (nres points a period, cubic) and summed (rectangle rule: exact for a
# periodic record band-limited below nres/2 harmonics)
proc osc::fourier {T Y F0 NPER NH} {
    variable nres
    set tend [lindex $T end]
    set t0 [expr {$tend - double($NPER) / $F0}]
    if {$t0 < [lindex $T 0]} { error "osc::fourier: the record ([lindex $T 0] .. $tend s) is shorter than $NPER periods of $F0 Hz" }
    set n [expr {$NPER * $nres}]
    set dt [expr {double($NPER) / $F0 / $n}]
    set ys [osc::resample $T $Y $t0 $dt $n]
    set sum 0.0
    foreach y $ys { set sum [expr {$sum + $y}] }
    set out [list [expr {$sum / $n}]]
    set tw [expr {2 * [osc::pi] / $nres}]
    for {set h 1} {$h <= $NH} {incr h} {
        set re 0.0; set im 0.0
        set k 0
        foreach y $ys {
            set ph [expr {$tw * (($h * $k) % $nres)}]
            set re [expr {$re + $y * cos($ph)}]
            set im [expr {$im + $y * sin($ph)}]
            incr k
        }
        lappend out [expr {2.0 * hypot($re, $im) / $n}]
    }
    return $out
}

# osc::crossings T Y LEVEL -> the times of the rising crossings of LEVEL (linear interpolation)
proc osc::crossings {T Y level} {
    set out {}
    set yp [expr {[lindex $Y 0] - $level}]; set tp [lindex $T 0]
    foreach t [lrange $T 1 end] y [lrange $Y 1 end] {
        set y [expr {$y - $level}]
        if {$yp < 0 && $y >= 0} { lappend out [expr {$tp + ($t - $tp) * (-$yp) / ($y - $yp)}] }
        set yp $y; set tp $t
    }
    return $out
}

# osc::bsearch T X -> the first index with T >= X (sorted T; llength T when none)
proc osc::bsearch {T x} {
    set lo 0; set hi [llength $T]
    while {$lo < $hi} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $T $mid] < $x} { set lo [expr {$mid + 1}] } else { set hi $mid }
    }
    return $lo
}

# osc::window COLS T0 T1 -> the columns cut to T0 <= t <= T1 (plus one point each side)
proc osc::window {cols t0 t1} {
    set T [lindex $cols 0]
    set n [llength $T]
    set a [expr {max(0, [osc::bsearch $T $t0] - 1)}]
    set b [expr {min($n - 1, [osc::bsearch $T $t1])}]
    return [lmap c $cols { lrange $c $a $b }]
}

# osc::mean_over T Y T0 T1 -> the time average of Y (trapezoid) over [T0, T1]
proc osc::mean_over {T Y t0 t1} {
    set acc 0.0
    foreach ta [lrange $T 0 end-1] tb [lrange $T 1 end] ya [lrange $Y 0 end-1] yb [lrange $Y 1 end] {
        set a [expr {max($ta, $t0)}]; set b [expr {min($tb, $t1)}]
        if {$b <= $a} continue
        set fa [expr {$ya + ($yb - $ya) * ($a - $ta) / ($tb - $ta)}]
        set fb [expr {$ya + ($yb - $ya) * ($b - $ta) / ($tb - $ta)}]
        set acc [expr {$acc + 0.5 * ($fa + $fb) * ($b - $a)}]
    }
    return [expr {$acc / ($t1 - $t0)}]
}

# osc::colmax COLS K T0 T1 -> max |column K| over [T0, T1]
proc osc::colmax {cols k t0 t1} {
    set w [osc::window [list [lindex $cols 0] [lindex $cols $k]] $t0 $t1]
    set m 0.0
    foreach t [lindex $w 0] v [lindex $w 1] {
        if {$t < $t0 || $t > $t1} continue
        if {abs($v) > $m} { set m [expr {abs($v)}] }
    }
    return $m
}

# osc::min_abs T Y T0 T1 -> min |Y| over [T0, T1] (the samples inside)
proc osc::min_abs {T Y t0 t1} {
    set m ""
    foreach t $T v $Y {
        if {$t < $t0 || $t > $t1} continue
        if {$m eq "" || abs($v) < $m} { set m [expr {abs($v)}] }
    }
    return [expr {$m eq "" ? 0.0 : $m}]
}

# osc::thd_of HARM -> {hd2 hd3 thd} in dB (HARM: the amplitudes a1 a2 ...)
proc osc::thd_of {harm} {
    set a1 [lindex $harm 0]
    if {$a1 <= 0} { return {"" "" ""} }
    set s 0.0
    foreach a [lrange $harm 1 end] { set s [expr {$s + $a * $a}] }
    set db {x {expr {$x > 0 ? 20.0 * log10($x) : -999.0}}}
    return [list [apply $db [expr {[lindex $harm 1] / $a1}]] [apply $db [expr {[lindex $harm 2] / $a1}]] \
        [apply $db [expr {sqrt($s) / $a1}]]]
}

# osc::servo_resid COLS T0 T1 S -> {r1 r2}: each servo's remaining class-A move (fraction of
# Ib) at the end of the record, criterion (b) of the header. S: dict sg1 sg2 (sense signs, 0 =
# no servo) vos1 vos2 vref (a number, or "col" with vrefcol) ut vmid itail ro gmout ib
proc osc::servo_resid {cols t0 t1 S} {
    variable nsub; variable wcols
    set w [osc::window $cols $t0 $t1]
    set Tw [lindex $w 0]
    set vt [expr {2 * $nsub * [dict get $S ut]}]
    set itail [dict get $S itail]
    set out {}
    foreach i {1 2} j {2 1} {
        set sg [dict get $S sg$i]
        if {$sg == 0} { lappend out 0.0; continue }
        set Vc [lindex $w [expr {[lsearch $wcols c$j] + 1}]]
        set Vs [lindex $w [expr {[lsearch $wcols s$i] + 1}]]
        if {[dict get $S vref] eq "col"} {
            set Vr [lindex $w [dict get $S vrefcol]]
        } else {
            set Vr [lrepeat [llength $Tw] [dict get $S vref]]
        }
        set net {}; set gm {}
        foreach vc $Vc vs $Vs vr $Vr {
            set th [expr {tanh(($vc - $vr - [dict get $S vos$i]) / $vt)}]
            lappend net [expr {$sg * $itail * $th - ($vs - [dict get $S vmid]) / [dict get $S ro]}]
            lappend gm [expr {$itail / $vt * (1 - $th * $th)}]
        }
        set e [osc::mean_over $Tw $net $t0 $t1]
        set g [expr {max([osc::mean_over $Tw $gm $t0 $t1], 1e-30)}]
        lappend out [expr {min(abs($e) / $g * [dict get $S gmout] / [dict get $S ib], 1e3)}]
    }
    return $out
}

# osc::measure COLS F0 NMEAS M -> dict of the case's figures over the last NMEAS measured
# periods (M: dict ib rng clip nh nlook expect_osc servo; servo: the osc::servo_resid dict).
# Frequency: from the last 2 NMEAS + 1 rising crossings of Iout_1 through its mean over the
# last nlook periods of f0 (the run's hold at K = 1; "" and osc 0 when there are fewer); mean
# and amplitude: osc::fourier over the last NMEAS measured periods (of f0 when it does not
# oscillate), and over the NMEAS before them (the drift).
proc osc::measure {cols f0 nmeas M} {
    variable touch; variable tol_drift; variable tol_resid; variable tol_rel; variable wcols
    set ib [dict get $M ib]
    set T [lindex $cols 0]
    set tend [lindex $T end]
    set w [osc::window $cols [expr {$tend - double([dict get $M nlook]) / $f0}] $tend]
    set Tw [lindex $w 0]; set Y1 [lindex $w 1]
    set lvl [osc::mean_over $Tw $Y1 [lindex $Tw 0] [lindex $Tw end]]
    set xs [osc::crossings $Tw $Y1 $lvl]
    set r [dict create]
    if {[llength $xs] >= 2 * $nmeas + 1} {
        set xs [lrange $xs end-[expr {2 * $nmeas}] end]
        set f [expr {double($nmeas) / ([lindex $xs end] - [lindex $xs $nmeas])}]
        set fprev [expr {double($nmeas) / ([lindex $xs $nmeas] - [lindex $xs 0])}]
        dict set r osc 1
    } else {
        set f $f0; set fprev $f0
        dict set r osc 0
    }
    dict set r f [expr {[dict get $r osc] ? $f : ""}]
    set ta [expr {$tend - double($nmeas) / $f}]
    set drift 0.0
    set rdrift 0.0
    foreach k {1 2} {
        set Y [lindex $w $k]
        set h [osc::fourier $Tw $Y $f $nmeas [dict get $M nh]]
        set mean [expr {[lindex $h 0] * 1e-6}]; set amp [expr {[lindex $h 1] * 1e-6}]
        dict set r mean$k $mean
        dict set r amp$k $amp
        dict set r classa$k [expr {100.0 * ($mean / $ib - 1)}]
        dict set r amp${k}_pct [expr {100.0 * $amp / $ib}]
        if {$k == 1} { set harm [lmap a [lrange $h 1 end] { expr {$a * 1e-6} }] }
        set wp [osc::window [list $Tw $Y] [lindex $Tw 0] $ta]
        set hp [osc::fourier [lindex $wp 0] [lindex $wp 1] $fprev $nmeas 1]
        set drift [expr {max($drift, abs([lindex $hp 0] * 1e-6 - $mean) / $ib, abs([lindex $hp 1] * 1e-6 - $amp) / $ib)}]
        set rdrift [expr {max($rdrift, abs([lindex $hp 1] * 1e-6 - $amp) / max($amp, 1e-30))}]
    }
    dict set r harm $harm
    lassign [osc::thd_of $harm] hd2 hd3 thd
    dict set r hd2 $hd2; dict set r hd3 $hd3; dict set r thd $thd
    # the servo corrections (A) over the window; their peaks against srv_range and the
    # amplitude loop's err against its clip, over the window and the whole run
    set rng [dict get $M rng]; set clip [dict get $M clip]
    foreach k {1 2} {
        set cc [expr {[lsearch $wcols ic$k] + 1}]
        set cs [expr {[lsearch $wcols s$k] + 1}]
        dict set r icorr$k [expr {[osc::mean_over $Tw [lindex $w $cc] $ta $tend] * 1e-6}]
        dict set r icorr${k}_frac [expr {[osc::colmax $cols $cc $ta $tend] * 1e-6 / $rng}]
        dict set r icorr${k}_frac_run [expr {[osc::colmax $cols $cc 0 $tend] * 1e-6 / $rng}]
        dict set r vs$k [osc::mean_over $Tw [lindex $w $cs] $ta $tend]
    }
    set ce [expr {[lsearch $wcols er] + 1}]
    dict set r err_frac [expr {[osc::colmax $cols $ce $ta $tend] * 1e-6 / $clip}]
    dict set r err_frac_run [expr {[osc::colmax $cols $ce 0 $tend] * 1e-6 / $clip}]
    dict set r srv_limit [expr {max([dict get $r icorr1_frac], [dict get $r icorr2_frac]) >= $touch}]
    dict set r srv_limit_run [expr {max([dict get $r icorr1_frac_run], [dict get $r icorr2_frac_run]) >= $touch}]
    dict set r clip [expr {[dict get $r err_frac] >= 1 - 1e-9}]
    dict set r clip_run [expr {[dict get $r err_frac_run] >= 1 - 1e-9}]
    # the amplitude loop: the multipliers' drive y and the integrator yi (A; 0 in P mode) over
    # the window, their peaks against the clip; err's mean (yi's drift / wi) and the amplitude
    # move it still asks for: D ~ A^2, so A moves by m Ib <err> / (2 Aref) to err = 0
    set cy [expr {[lsearch $wcols y] + 1}]
    set cyi [expr {[lsearch $wcols yi] + 1}]
    dict set r y_mean [expr {[osc::mean_over $Tw [lindex $w $cy] $ta $tend] * 1e-6}]
    dict set r y_frac [expr {[osc::colmax $cols $cy $ta $tend] * 1e-6 / $clip}]
    dict set r y_frac_run [expr {[osc::colmax $cols $cy 0 $tend] * 1e-6 / $clip}]
    dict set r yi_mean [expr {[osc::mean_over $Tw [lindex $w $cyi] $ta $tend] * 1e-6}]
    dict set r yi_frac [expr {[osc::colmax $cols $cyi $ta $tend] * 1e-6 / $clip}]
    set wpi [osc::window [list $Tw [lindex $w $cyi]] [lindex $Tw 0] $ta]
    set tpa [expr {$ta - double($nmeas) / $fprev}]
    dict set r yi_drift [expr {100.0 * abs([osc::mean_over $Tw [lindex $w $cyi] $ta $tend] \
        - [osc::mean_over [lindex $wpi 0] [lindex $wpi 1] $tpa $ta]) * 1e-6 / $clip}]
    set emean [expr {[osc::mean_over $Tw [lindex $w $ce] $ta $tend] * 1e-6}]
    dict set r err_mean $emean
    set agc_pi [expr {[dict get $M agc_mode] eq "PI"}]
    set ragc [expr {$agc_pi ? [dict get $M m] * abs($emean) / (2 * [dict get $M aref]) : 0.0}]
    dict set r resid_agc [expr {100.0 * $ragc}]
    # the integrator pinned at its clip over the whole window: a steady state of its own (the
    # loop out of range), flagged
    dict set r yi_pinned [expr {$agc_pi && 1e-6 * [osc::min_abs $Tw [lindex $w $cyi] $ta $tend] >= 0.999 * $clip}]
    # settled: (a) drift, (b) the servos' remaining move
    lassign [osc::servo_resid $w $ta $tend [dict get $M servo]] r1 r2
    dict set r drift [expr {100.0 * $drift}]
    dict set r resid1 [expr {100.0 * $r1}]
    dict set r resid2 [expr {100.0 * $r2}]
    dict set r drift_rel [expr {100.0 * $rdrift}]
    # dead: no oscillation left (below 0.1 % of Ib, or no crossings): a state, not a transient
    set dead [expr {![dict get $r osc] || max([dict get $r amp1], [dict get $r amp2]) < 1e-3 * $ib}]
    dict set r dead $dead
    # (d) the amplitude loop's integrator at its equilibrium (PI mode; dead or pinned: a state)
    dict set r settled [expr {$drift < $tol_drift && max($r1, $r2) < $tol_resid \
        && (![dict get $M expect_osc] || $dead || $rdrift < $tol_rel) \
        && (!$agc_pi || $dead || [dict get $r yi_pinned] || $ragc < $tol_resid)}]
    dict set r t0 $ta
    dict set r t1 $tend
    return $r
}

# osc::try_of ROW -> one entry of a row's history: periods settled drift resid1 resid2 resid_agc
proc osc::try_of {r} {
    return [list [dict get $r periods] [dict get $r settled] [format %.2g [dict get $r drift]] \
        [format %.2g [dict get $r resid1]] [format %.2g [dict get $r resid2]] [format %.2g [dict get $r resid_agc]]]
}

# osc::runjobs DIRS -> runs ngspice on DIR/deck.sp in each (log.txt; cpu.txt: user sys wall
# seconds, when /usr/bin/time is there); throws naming the folder and its log when ngspice
# fails. Returns the CPU seconds of each (0 without /usr/bin/time).
proc osc::runjobs {dirs} {
    set cmds {}
    foreach dir $dirs {
        if {[file executable /usr/bin/time]} {
            lappend cmds [list sh -c "cd '$dir' && exec /usr/bin/time -f '%U %S %e' -o cpu.txt ngspice -b deck.sp > log.txt 2>&1"]
        } else {
            lappend cmds [list sh -c "cd '$dir' && exec ngspice -b deck.sp > log.txt 2>&1"]
        }
    }
    set rcs [mr::pool $cmds]
    set cpu {}
    foreach dir $dirs rc $rcs {
        set log [file join $dir log.txt]
        if {$rc != 0} { error "osc: ngspice failed in $dir (exit $rc): see $log" }
        # what ngspice prints when a run is lost (it may still exit 0); a recovered operating
        # point (gmin or source stepping) is not a failure
        if {![catch {mr::slurp $log} t] && [regexp -line {^.*(aborted|[Tt]imestep too small|Error on line|[Uu]nknown (subckt|model|device)|[Cc]ould not find|not parsed|[Ff]atal).*$} $t e]} {
            error "osc: ngspice said '[string trim $e]' in $dir: see $log"
        }
        set c 0.0
        if {![catch {mr::slurp [file join $dir cpu.txt]} t] && [regexp {([0-9.]+) ([0-9.]+) ([0-9.]+)\s*$} $t -> u s e]} {
            set c [expr {$u + $s}]
        }
        lappend cpu $c
    }
    return $cpu
}

# osc::get_wave DIR FILE NCOL SCHED WHAT -> the columns; throws naming the folder and its log
# when the data is missing, short or ends before the run's stop time
proc osc::get_wave {dir file ncol sc what} {
    set wf [file join $dir $file]
    if {[catch {osc::read_wave $wf $ncol [expr {int([dict get $sc nper] * 10)}]} cols]} {
        error "osc: $what: $cols (folder $dir, log [file join $dir log.txt])"
    }
    if {[lindex $cols 0 end] < 0.999 * [dict get $sc tstop]} {
        error "osc: $what: $wf ends at [lindex $cols 0 end] s, before the stop time [dict get $sc tstop] s (folder $dir, log [file join $dir log.txt])"
    }
    return $cols
}

# ---- the circuit text shared by both modes ---------------------------------------------------
# osc::core_text P ARGS -> the amplitude loop, the multipliers (Bcap), the servos and K(t).
# ARGS: dict io2 (a number, or "node" for v(pio2)), io1 ("node" for v(io1) or a number), ox1
# ox2 (the nodes of the Ix1 copies: o1 o2 in behav), oq1 oq2 (outgoing), oe1 oe2 (detector),
# ios1 ios2 iosfb1 iosfb2 (A), servo (1 0 -1), vos1 vos2, vref ("node" or a number), ut
# ("node" or a number), kk (the K(t) line), lp (1: the compressed part's sense low-passed),
# tf (its time constant: "node" or a number)
proc osc::core_text {P a} {
    variable nsub; variable gclamp; variable floor
    set n osc::num
    set vdd [osc::pget $P vdd]; set ib [osc::pget $P ib]; set gin [osc::pget $P gin]
    set ibu [$n [expr {$ib * 1e6}]]
    set iydu [expr {[osc::pget $P iy_det] * 1e6}]
    set iyfbu [expr {[osc::pget $P iy_fb] * 1e6}]
    set arefu [expr {[osc::aref $P] * 1e6}]
    set rng [osc::pget $P srv_range]
    set vmid [expr {$vdd / 2.0}]
    set servo [dict get $a servo]
    set io2 [expr {[dict get $a io2] eq "node" ? "v(pio2)" : [$n [expr {[dict get $a io2] * 1e6}]]}]
    set io1 [expr {[dict get $a io1] eq "node" ? "max(v(io1),1e-3)" : [$n [expr {[dict get $a io1] * 1e6}]]}]
    set ut [expr {[dict get $a ut] eq "node" ? "v(put)" : [$n [dict get $a ut]]}]
    set itf [expr {[dict get $a tf] eq "node" ? "v(pitf)" : [$n [expr {1.0 / [dict get $a tf]}]]}]
    set d "* amplitude control: D (uA) from the detector copies, err clipped to +-2 Iy_fb\n"
    set e1 [dict get $a oe1]; set e2 [dict get $a oe2]
    append d "Bd d 0 V = ((v($e1)-$ibu)*(v($e1)-$ibu)+(v($e2)-$ibu)*(v($e2)-$ibu))/[$n [expr {8 * $iydu}]]\n"
    append d "Ber er 0 V = max(min([$n $arefu]-v(d),[$n [expr {2 * $iyfbu}]]),[$n [expr {-2 * $iyfbu}]])\n"
    set g [osc::agc $P]
    set lim [$n [expr {2 * $iyfbu}]]
    if {[dict get $g mode] eq "PI"} {
        variable yclamp
        set wi [dict get $g wi]
        append d "* amplitude loop PI: yi' = wi err (1 F node, yi in uA), anti-windup: clamped to +-2 Iy_fb;\n"
        append d "* y = clip(kp err + yi, +-2 Iy_fb) drives the feedback multipliers\n"
        append d "Cyi yi 0 1\nRyi yi 0 1e12\n"
        append d "Byi 0 yi I = [$n $wi]*v(er)-[$n [expr {$yclamp * max($wi, 1.0)}]]*(max(v(yi)-$lim,0)+min(v(yi)+$lim,0))\n"
        append d "By y 0 V = max(min([$n [dict get $g kp]]*v(er)+v(yi),$lim),-$lim)\n"
    } else {
        append d "* amplitude loop P: y = err drives the feedback multipliers (no integrator: yi = 0)\n"
        append d "Vyi yi 0 0\nBy y 0 V = v(er)\n"
    }
    foreach i {1 2} j {2 1} {
        set sg [expr {$i == 1 ? $servo : -$servo}]
        set vref [expr {[dict get $a vref] eq "node" ? "v(vref)" : [$n [dict get $a vref]]}]
        set vos [$n [dict get $a vos$i]]
        append d "* integrator $i: input (uA), multiplier into c$i (Icap = Io2 Iin / sqrt(Io1 Ix1copy) + ios + Icorr)\n"
        append d "Bfb$i fb$i 0 V = [$n $gin]*(v([dict get $a oe$i])-$ibu)*v(y)/[$n [expr {2 * $iyfbu}]]\n"
        set sgn [expr {$i == 1 ? "-" : ""}]
        append d "Bin$i in$i 0 V = ${sgn}[$n $gin]*(v([dict get $a oq$j])-$ibu)+v(fb$i)+([$n [expr {[dict get $a iosfb$i] * 1e6}]])\n"
        append d "Bcap$i c$i 0 I = 1e-6*($io2*v(in$i)/sqrt($io1*max(v([dict get $a ox$i]),[$n [expr {$floor * $ib * 1e6}]]))+([$n [expr {[dict get $a ios$i] * 1e6}]])+v(ic$i))\n"
        if {[osc::pget $P g_cap] > 0} { append d "Rg$i c$i v0 [$n [expr {1.0 / [osc::pget $P g_cap]}]]\n" }
        append d "Bcl$i c$i 0 I = [$n $gclamp]*(max(v(c$i)-[$n $vdd],0)+min(v(c$i),0))\n"
        append d "* servo $i: senses c$j, corrects c$i (sense sign $sg)\n"
        append d "Cs$i s$i 0 [$n [osc::pget $P srv_cs]]\n"
        append d "Bsn$i sn$i 0 V = [$n [expr {$sg * [osc::pget $P srv_itail] * 1e9}]]*tanh((v(c$j)-$vref-($vos))/([$n [expr {2 * $nsub}]]*$ut))\n"
        set leak "(v(s$i)-[$n $vmid])/[$n [osc::pget $P srv_ro]]"
        if {[dict get $a lp]} {
            # compressed: the real node current plus (K - 1) times the low-passed sense
            # current (two stages, tf) less the leak
            append d "Cla$i la$i 0 1\nRla$i la$i 0 1e12\nBla$i 0 la$i I = (v(sn$i)-v(la$i))*$itf\n"
            append d "Clb$i lb$i 0 1\nRlb$i lb$i 0 1e12\nBlb$i 0 lb$i I = (v(la$i)-v(lb$i))*$itf\n"
            append d "Bs$i 0 s$i I = 1e-9*v(sn$i)-$leak+(v(kk)-1)*(1e-9*v(lb$i)-$leak)\n"
        } else {
            append d "Bs$i 0 s$i I = v(kk)*(1e-9*v(sn$i)-$leak)\n"
        }
        if {$servo != 0} {
            append d "Bic$i ic$i 0 V = [$n [expr {$rng * 1e6}]]*tanh([$n [expr {[osc::pget $P srv_gmc] / $rng}]]*(v(s$i)-[$n $vmid]))\n"
        } else {
            append d "Bic$i ic$i 0 V = 0\n"
        }
    }
    append d [dict get $a kk]
    return $d
}

# ---- behav -------------------------------------------------------------------------------
# osc::behav_info P CASE -> dict of the case's numbers (v0 vref vos1 vos2 ut beta vth f0 ...)
proc osc::behav_info {P c} {
    set vdd [osc::pget $P vdd]; set ib [osc::pget $P ib]
    set t [dict get $c temp]
    set b [osc::pget_t $P beta_out $t]; set vth [osc::pget_t $P vth_out $t]
    set vos [osc::pget $P srv_vos3s]
    return [dict create beta $b vth $vth \
        v0 [expr {$vdd - $vth - sqrt(2 * $ib / $b)}] \
        vref [expr {$vdd - $vth - sqrt(2 * [osc::pget $P srv_kappa] * $ib / $b)}] \
        vos1 [expr {-[dict get $c s1] * $vos}] vos2 [expr {[dict get $c s2] * $vos}] \
        ut [osc::ut $t] vmid [expr {$vdd / 2.0}] f0 [osc::f_eq11 $P [dict get $c io2] $b]]
}

# osc::behav_deck P CASE INFO SCHED -> the deck. CASE: dict name io2 s1 s2 sign temp servo
# (1 normal, 0 off, -1 reversed) ios iosfb
proc osc::behav_deck {P c inf sc} {
    variable kick; variable npp_behav; variable wcols; variable tfn
    set n osc::num
    set vdd [osc::pget $P vdd]
    set b [dict get $inf beta]; set vth [dict get $inf vth]
    set v0 [dict get $inf v0]; set vmid [dict get $inf vmid]
    set dt [expr {1.0 / [dict get $inf f0] / $npp_behav}]
    set d "* osc::behav [dict get $c name]: Io2 [$n [dict get $c io2]] A, offsets [dict get $c sign], [dict get $c temp] C, servo [dict get $c servo]\n"
    append d "* currents in uA on the nodes o* in* fb* d er ic* (1 V = 1 uA)\n"
    append d ".option temp=[dict get $c temp]\n"
    foreach i {1 2} {
        append d "* output device $i: square law\n"
        append d "Cc$i c$i 0 [$n [osc::pget $P ctot]]\n"
        append d "Bov$i ov$i 0 V = max([$n [expr {$vdd - $vth}]]-v(c$i),0)\n"
        append d "Bo$i o$i 0 V = [$n [expr {$b / 2 * 1e6}]]*v(ov$i)*v(ov$i)\n"
    }
    append d "Vv0 v0 0 [$n $v0]\n"
    set k0 [dict get $sc k0]; set t1 [dict get $sc t1]; set t2 [dict get $sc t2]
    if {$k0 > 1.0} {
        set kk "* servo time compression K(t): K0 until t1, linear to 1 at t2\nBkk kk 0 V = 1+[$n [expr {$k0 - 1}]]*max(0,min(1,([$n $t2]-time)/[$n [expr {$t2 - $t1}]]))\n"
    } else {
        set kk "* servo in real time\nVkk kk 0 1\n"
    }
    set s1 [dict get $c s1]; set s2 [dict get $c s2]
    append d [osc::core_text $P [dict create io2 [dict get $c io2] io1 [osc::pget $P io1] \
        ox1 o1 ox2 o2 oq1 o1 oq2 o2 oe1 o1 oe2 o2 \
        ios1 [expr {$s1 * [dict get $c ios]}] ios2 [expr {$s2 * [dict get $c ios]}] \
        iosfb1 [expr {$s1 * [dict get $c iosfb]}] iosfb2 [expr {$s2 * [dict get $c iosfb]}] \
        servo [dict get $c servo] vos1 [dict get $inf vos1] vos2 [dict get $inf vos2] \
        vref [dict get $inf vref] ut [dict get $inf ut] kk $kk \
        lp [expr {$k0 > 1.0}] tf [expr {$tfn / (2 * [osc::pi] * [dict get $inf f0])}]]]
    set tk [expr {1.0 / [dict get $inf f0] / 20}]
    set tk2 [expr {2.0 / 3.0 * $t1}]
    append d "* a second kick at 2/3 of the pre-settle: the charge C * [$n $kick] V out of c1\n"
    append d "Bk2 c1 0 I = [$n [expr {[osc::pget $P ctot] * $kick / ($tk * exp(1))}]]*max(0,time-[$n $tk2])*[$n [expr {1.0 / $tk}]]*exp(1-max(0,time-[$n $tk2])*[$n [expr {1.0 / $tk}]])\n"
    append d "* from rest: the cap nodes at Iout = Ib, c1 kicked, the servo nodes at Vmid (and yi at 0)\n"
    append d ".ic v(c1)=[$n [expr {$v0 + $kick}]] v(c2)=[$n $v0] v(s1)=[$n $vmid] v(s2)=[$n $vmid]"
    if {[dict get [osc::agc $P] mode] eq "PI"} { append d " v(yi)=0" }
    append d "\n"
    append d ".control\nset num_threads=1\nset wr_singlescale\n"
    append d "tran [$n $dt] [$n [dict get $sc tstop]] 0 [$n $dt] uic\n"
    append d "wrdata wave.txt [join [lmap v $wcols { string cat v( $v ) }]]\n"
    append d "quit\n.endc\n.end\n"
    return $d
}

# osc::behav_cases P -> the case list
proc osc::behav_cases {P} {
    set cases {}
    set signs {pp {1 1} pm {1 -1} mp {-1 1} mm {-1 -1}}
    set ios [osc::pget $P ios3s]; set iosfb [osc::pget $P ios_fb3s]
    foreach io2k {io2bot io2top} {
        foreach {sn ss} $signs {
            lassign $ss s1 s2
            # the start-up case (io2bot ++) runs in real time (no servo compression)
            lappend cases [dict create name ${io2k}_${sn}_27 io2k $io2k io2 [osc::pget $P $io2k] s1 $s1 s2 $s2 \
                sign [string map {p + m -} $sn] temp 27 servo 1 ios $ios iosfb $iosfb \
                real [expr {"${io2k}_$sn" eq "io2bot_pp"}]]
        }
    }
    # -40 and 125 C at both ends of the span (P's per-temperature offsets)
    foreach t {-40 125} {
        set key ios3s_[osc::tname $t]
        if {![dict exists $P $key]} continue
        set it [osc::pget $P $key]
        set fbkey ios_fb3s_[osc::tname $t]
        set ifb [expr {[dict exists $P $fbkey] ? [osc::pget $P $fbkey] : ($ios > 0 ? $iosfb * $it / $ios : $iosfb)}]
        foreach io2k {io2bot io2top} {
            foreach {sn ss} $signs {
                lassign $ss s1 s2
                lappend cases [dict create name ${io2k}_${sn}_[osc::tname $t] io2k $io2k io2 [osc::pget $P $io2k] s1 $s1 s2 $s2 \
                    sign [string map {p + m -} $sn] temp $t servo 1 ios $it iosfb $ifb real 0]
            }
        }
    }
    foreach {nm sv} {noservo 0 reversed -1} {
        lappend cases [dict create name io2bot_pp_27_$nm io2k io2bot io2 [osc::pget $P io2bot] s1 1 s2 1 \
            sign ++ temp 27 servo $sv ios $ios iosfb $iosfb real 1]
    }
    return $cases
}

# osc::behav RUNDIR P ?ONLY? -> dict:
#   rows     one dict a case: name io2k io2 sign temp servo ios iosfb f_eq11 periods rounds k0
#            servo_tau_periods osc f ferr (% against eq. (11)) mean1/2 (A) classa1/2 (% of Ib)
#            amp1/2 (A) amp1/2_pct (% of Ib) harm hd2 hd3 thd (dB, Iout_1) icorr1/2 (A)
#            icorr1/2_frac(_run) (peak / srv_range, window / whole run) vs1/2 (V) err_frac(_run)
#            (peak |err| / clip) srv_limit(_run) clip(_run) (0/1) drift drift_rel resid1/2 (%)
#            agc_tau_periods y_mean yi_mean err_mean (A) y_frac(_run) yi_frac (peak / clip)
#            yi_drift resid_agc (%) yi_pinned dead settled history cpu
#   startup  the io2bot ++ 27 C start-up (osc::startup)
#   cpu wall (s), aref (A), nmeas, rate (the P loop's settling rate / w: Aref / Iy_fb),
#   authority (the largest y / (2 Iy_fb): Aref / (2 Iy_fb) in P mode, 1 in PI mode: yi reaches
#   the clip) and fb_damping (ios_fb3s / (2 gin Ib)): see the end; agc_mode agc_kp agc_wi,
#   agc_tau_bot/top (s) agc_zeta_bot/top (osc::agc_tau at eq. (11)'s f at io2bot / io2top)
proc osc::behav {rundir P {only *}} {
    variable nmeas_behav; variable nh; variable rounds; variable retry_mult; variable wcols
    osc::check_p $P
    set t0 [clock milliseconds]
    set ib [osc::pget $P ib]
    set rng [osc::pget $P srv_range]
    set cases [lmap c [osc::behav_cases $P] { expr {[string match $only [dict get $c name]] ? $c : [continue]} }]
    if {![llength $cases]} { error "osc::behav: no case matches '$only'" }
    set ncol [expr {[llength $wcols] + 1}]
    # the no-servo and reversed-servo cases run half the start-up case's length (they do not
    # settle: they show where the DC mode goes)
    set mult [lmap c $cases { expr {[dict get $c servo] == 1 ? 1 : 0.5} }]
    set result [lrepeat [llength $cases] {}]
    set pending [lsearch -all [lrepeat [llength $cases] x] x]
    set cpusum 0.0
    set startup {}
    for {set round 1} {$round <= $rounds && [llength $pending]} {incr round} {
        set dirs {}; set scheds {}; set infos {}
        foreach k $pending {
            set c [lindex $cases $k]
            set dir [file join $rundir behav [dict get $c name]]
            file delete -force $dir
            file mkdir $dir
            set inf [osc::behav_info $P $c]
            # the correction that cancels the offsets, and the servo's slew to it from Vmid
            set ioff [expr {[dict get $c ios] + [dict get $c iosfb] * [dict get $c io2] / sqrt([osc::pget $P io1] * $ib)}]
            set slewv [expr {$rng / [osc::pget $P srv_gmc] * [osc::atanh [expr {min(abs($ioff) / $rng, 0.99)}]]}]
            set sc [osc::schedule $P [dict get $c io2] [dict get $inf f0] [dict get $c temp] $ioff $slewv \
                $nmeas_behav [dict get $c real] [lindex $mult $k]]
            mr::spit [file join $dir deck.sp] [osc::behav_deck $P $c $inf $sc]
            lappend dirs $dir; lappend scheds $sc; lappend infos $inf
        }
        set cpu [osc::runjobs $dirs]
        set next {}
        foreach k $pending dir $dirs sc $scheds inf $infos cp $cpu {
            set cpusum [expr {$cpusum + $cp}]
            set c [lindex $cases $k]
            set cols [osc::get_wave $dir wave.txt $ncol $sc "behav case [dict get $c name]"]
            set f0 [dict get $inf f0]
            set S [dict create sg1 [dict get $c servo] sg2 [expr {-[dict get $c servo]}] \
                vos1 [dict get $inf vos1] vos2 [dict get $inf vos2] vref [dict get $inf vref] \
                ut [dict get $inf ut] vmid [dict get $inf vmid] itail [osc::pget $P srv_itail] \
                ro [osc::pget $P srv_ro] gmout [expr {sqrt(2 * [dict get $inf beta] * $ib)}] ib $ib]
            set m [osc::measure $cols $f0 $nmeas_behav [dict create ib $ib rng $rng \
                clip [expr {2 * [osc::pget $P iy_fb]}] nh $nh nlook [dict get $sc nhold] servo $S \
                expect_osc [expr {[dict get $c servo] == 1}] \
                agc_mode [dict get [osc::agc $P] mode] aref [osc::aref $P] m [osc::pget $P m]]]
            set r [dict create name [dict get $c name] io2k [dict get $c io2k] io2 [dict get $c io2] \
                sign [dict get $c sign] temp [dict get $c temp] servo [dict get $c servo] \
                ios [dict get $c ios] iosfb [dict get $c iosfb] f_eq11 $f0 \
                periods [dict get $sc nper] rounds $round k0 [dict get $sc k0] \
                servo_tau_periods [dict get $sc tau_periods] agc_tau_periods [dict get $sc agc_tau_periods]]
            set r [dict merge $r $m]
            dict set r ferr [expr {[dict get $m osc] ? 100.0 * ([dict get $m f] / $f0 - 1) : ""}]
            dict set r cpu [expr {$cp + ($round > 1 ? [dict get [lindex $result $k] cpu] : 0.0)}]
            set hist [expr {$round > 1 ? [dict get [lindex $result $k] history] : {}}]
            dict set r history [lappend hist [osc::try_of $r]]
            lset result $k $r
            if {![dict get $r settled] && [dict get $c servo] == 1 && $round < $rounds} {
                lappend next $k
                lset mult $k [expr {[lindex $mult $k] * $retry_mult}]
            } elseif {[dict get $c name] eq "io2bot_pp_27"} {
                set startup [osc::startup $cols $f0 [dict get $sc tstop]]
            }
        }
        set pending $next
    }
    # the amplitude loop's authority (its largest local gain, err = Aref at A = 0, relative to
    # the main path) against the damping that the input offset ios_fb leaves once the servo has
    # cancelled it with a constant current at the cap node: Io2 ios_fb / (2 Ix3(t)) varies with
    # Iout, a local feedback of -+ ios_fb / (2 gin Ib) on each integrator (+ sign: damping).
    # With both signs damping and authority below their sum the oscillation dies.
    set g [osc::agc $P]
    set fb [osc::f_eq11 $P [osc::pget $P io2bot]]; set ft [osc::f_eq11 $P [osc::pget $P io2top]]
    return [dict create rows $result startup $startup cpu $cpusum \
        wall [expr {([clock milliseconds] - $t0) / 1000.0}] aref [osc::aref $P] nmeas $nmeas_behav \
        rate [expr {[osc::aref $P] / [osc::pget $P iy_fb]}] \
        authority [expr {[dict get $g mode] eq "PI" ? 1.0 : [osc::aref $P] / (2 * [osc::pget $P iy_fb])}] \
        fb_damping [expr {[osc::pget $P ios_fb3s] / (2 * [osc::pget $P gin] * $ib)}] \
        agc_mode [dict get $g mode] agc_kp [dict get $g kp] agc_wi [dict get $g wi] \
        agc_tau_bot [dict get [osc::agc_tau $P $fb] tau] agc_tau_top [dict get [osc::agc_tau $P $ft] tau] \
        agc_zeta_bot [dict get [osc::agc_tau $P $fb] zeta] agc_zeta_top [dict get [osc::agc_tau $P $ft] zeta]]
}

# osc::startup COLS F0 TSTOP -> dict cols rows: 400 points of t (s), Iout_1, Iout_2 (A), their
# running means over one period of f0 (A), V(s1) (V), and each output's min and max over the
# bin the point closes (the envelope: a bin spans several periods)
proc osc::startup {cols f0 tstop} {
    variable wcols
    set T [lindex $cols 0]; set O1 [lindex $cols 1]; set O2 [lindex $cols 2]
    set S1 [lindex $cols [expr {[lsearch $wcols s1] + 1}]]
    set n [llength $T]
    # cumulative integrals for the running means
    set c1 {0.0}; set c2 {0.0}
    set a1 0.0; set a2 0.0
    foreach ta [lrange $T 0 end-1] tb [lrange $T 1 end] ya [lrange $O1 0 end-1] yb [lrange $O1 1 end] \
        za [lrange $O2 0 end-1] zb [lrange $O2 1 end] {
        set h [expr {$tb - $ta}]
        lappend c1 [set a1 [expr {$a1 + 0.5 * $h * ($ya + $yb)}]]
        lappend c2 [set a2 [expr {$a2 + 0.5 * $h * ($za + $zb)}]]
    }
    set npts 400
    set rows {}
    set per [expr {1.0 / $f0}]
    set j 0
    for {set k 1} {$k <= $npts} {incr k} {
        set tk [expr {$tstop * $k / $npts}]
        set lo1 [lindex $O1 $j]; set hi1 $lo1; set lo2 [lindex $O2 $j]; set hi2 $lo2
        while {$j < $n - 1 && [lindex $T $j] < $tk} {
            incr j
            set lo1 [expr {min($lo1, [lindex $O1 $j])}]; set hi1 [expr {max($hi1, [lindex $O1 $j])}]
            set lo2 [expr {min($lo2, [lindex $O2 $j])}]; set hi2 [expr {max($hi2, [lindex $O2 $j])}]
        }
        # running mean over [t - per, t] (from the start while t < per): binary search
        set ta [expr {max(0.0, [lindex $T $j] - $per)}]
        set lo 0; set hi $j
        while {$lo < $hi} {
            set mid [expr {($lo + $hi) / 2}]
            if {[lindex $T $mid] < $ta} { set lo [expr {$mid + 1}] } else { set hi $mid }
        }
        set span [expr {[lindex $T $j] - [lindex $T $lo]}]
        if {$span > 0} {
            set m1 [expr {([lindex $c1 $j] - [lindex $c1 $lo]) / $span}]
            set m2 [expr {([lindex $c2 $j] - [lindex $c2 $lo]) / $span}]
        } else { set m1 [lindex $O1 $j]; set m2 [lindex $O2 $j] }
        lappend rows [list [lindex $T $j] [expr {[lindex $O1 $j] * 1e-6}] [expr {[lindex $O2 $j] * 1e-6}] \
            [expr {$m1 * 1e-6}] [expr {$m2 * 1e-6}] [lindex $S1 $j] \
            [expr {$lo1 * 1e-6}] [expr {$hi1 * 1e-6}] [expr {$lo2 * 1e-6}] [expr {$hi2 * 1e-6}]]
    }
    return [dict create cols {t iout1 iout2 mean1 mean2 vs1 iout1_min iout1_max iout2_min iout2_max} rows $rows]
}

# ---- thd -----------------------------------------------------------------------------------
# osc::own_fits RUNDIR FITS CORNERS -> {FITS2 OWN CPU}: FITS plus the pfet's fit rows (dev pfet
# corner temp vth beta w l) at CORNERS, fitted here by fit.tcl's deck and method (one ngspice
# job a corner); OWN: {corner temp vth beta} of each; CPU: seconds
proc osc::own_fits {rundir fits corners} {
    set dev [lsearch -inline -index 3 [fit::devs sky130A] pfet]
    set n [dict get $dev name]
    set dirs {}
    foreach c $corners {
        set d [file join $rundir thd fit_$c]
        file delete -force $d
        file mkdir $d
        mr::spit [file join $d deck.sp] [fit::deck sky130A $c [list $dev] [fit::temps]]
        lappend dirs $d
    }
    set cpu 0.0
    foreach x [osc::runjobs $dirs] { set cpu [expr {$cpu + $x}] }
    set own {}
    foreach c $corners d $dirs {
        foreach t [fit::temps] {
            set f [file join $d ${n}_[osc::tname $t]_id.txt]
            if {[catch {fit::read $f} sw]} { error "osc: the pfet fit at $c: $sw (folder $d, log [file join $d log.txt])" }
            lassign $sw vs is
            set r [fit::square $vs $is]
            lappend fits [dict create kit sky130A dev $n corner $c temp $t vth [dict get $r vth] \
                beta [dict get $r beta] w [dict get $dev w] l [dict get $dev l]]
            lappend own [list $c $t [dict get $r vth] [dict get $r beta]]
        }
    }
    return [list $fits $own $cpu]
}

# osc::thd_runs P FITS -> the run list: dict name corner pcorner temp dv (V) dvs (p 0 m) io2k
# io2 vth (the replica's |Vth|) f0
proc osc::thd_runs {P fits} {
    variable corners; variable pcorner; variable temps
    array set pc $pcorner
    # a corner the fit rows hold stands for itself
    foreach c $corners { if {![catch {fit::get $fits pfet $c 27}]} { set pc($c) $c } }
    set runs {}
    set dv3 [osc::pget $P copy_dvth3s]
    foreach c $corners {
        foreach t $temps {
            set vth [dict get [fit::get $fits pfet $pc($c) $t] vth]
            foreach {dn dv} [list p $dv3 0 0.0 m [expr {-$dv3}]] {
                lappend runs [dict create name ${c}_[osc::tname $t]_$dn corner $c pcorner $pc($c) temp $t \
                    dv $dv dvs $dn io2k io2top io2 [osc::pget $P io2top] vth $vth \
                    f0 [osc::f_rep $P [osc::pget $P io2top]]]
            }
        }
    }
    lappend runs [dict create name tt_27_0_io2bot corner tt pcorner tt temp 27 dv 0.0 dvs 0 io2k io2bot \
        io2 [osc::pget $P io2bot] vth [dict get [fit::get $fits pfet tt 27] vth] \
        f0 [osc::f_rep $P [osc::pget $P io2bot]]]
    return $runs
}

# osc::thd_deck P CORNER RUNS SCHEDS FITS -> the deck of one corner: the circuit once, then in
# .control one tran a run (temperature, replica Vsg, copy mismatch, Io2, UT, K(t) and the
# kick altered on parameter sources), each written to RUNNAME.txt
proc osc::thd_deck {P corner runs scheds fits} {
    variable npp_thd; variable kick; variable gref; variable vd_out; variable vd_copy; variable tfn
    variable wcols; variable wcols_thd
    set n osc::num
    set vdd [osc::pget $P vdd]; set ib [osc::pget $P ib]
    set w [osc::pget $P w_out]; set l [osc::pget $P l_out]
    set wrep [expr {[osc::pget $P wl_rep] * $w}]
    set mdl sky130_fd_pr__pfet_g5v0d10v5
    set r0 [lindex $runs 0]
    # starting guesses for the operating point (square law, the fit at the first run)
    set fr [fit::get $fits pfet [dict get $r0 pcorner] [dict get $r0 temp]]
    set bfit [expr {[dict get $fr beta] * ($w / $l) / ([dict get $fr w] / double([dict get $fr l]))}]
    set v0g [expr {$vdd - [dict get $fr vth] - sqrt(2 * $ib / $bfit)}]
    set vrg [expr {$vdd - [dict get $fr vth] - sqrt(2 * [osc::pget $P srv_kappa] * $ib / $bfit)}]
    set d "* osc::thd corner $corner: [llength $runs] runs ([join [lmap r $runs {dict get $r name}] {, }])\n"
    append d ".lib [kit::path spicelib] $corner\n"
    append d "Vdd vdd 0 [$n $vdd]\nVdo ndo 0 [$n $vd_out]\nVdc ndc 0 [$n $vd_copy]\n"
    append d "* parameter sources (altered per run): Io2 (uA), UT, K0 t1 t2, kick (A) and its time constant\n"
    foreach p {pio2 put pk0 ptk2 pt2 pirt pkq pitk pitf} { append d "Vp_$p $p 0 0\n" }
    append d "* replica: Io1 = its drain current\n"
    append d "Vrep vdd grp 0\nXrep drp grp vdd vdd $mdl W=[$n $wrep] L=[$n $l]\nVdrp drp ndo 0\n"
    append d "Bio1 io1 0 V = 1e6*i(Vdrp)\n"
    append d "* references: the gate voltages at which the output device carries Ib (v0) and kappa Ib (vref)\n"
    foreach {nd cur} [list v0 $ib vref [expr {[osc::pget $P srv_kappa] * $ib}]] {
        append d "X$nd dr$nd $nd vdd vdd $mdl W=[$n $w] L=[$n $l]\nVdr$nd dr$nd ndo 0\n"
        append d "C$nd $nd 0 1e-12\nB$nd 0 $nd I = [$n $gref]*(i(Vdr$nd)-[$n $cur])\n"
    }
    foreach i {1 2} {
        append d "* integrator $i: the output device (Iout_$i: its drain feeds the sqrt cell's Ix1, so Ix3 takes its own current),\n"
        append d "* the outgoing copy (behind Vgq$i: the 3 sigma copy mismatch) and the detector copy; the other servo's sense gate\n"
        append d "Cc$i c$i 0 [$n [osc::pget $P cmim]]\n"
        if {[dict exists $P c_sense] && [dict get $P c_sense] > 0} { append d "Csn$i c$i 0 [$n [dict get $P c_sense]]\n" }
        append d "Xo$i do$i c$i vdd vdd $mdl W=[$n $w] L=[$n $l]\nVdo$i do$i ndo 0\nBo$i o$i 0 V = 1e6*i(Vdo$i)\n"
        append d "Vgq$i gq$i c$i 0\nXq$i dq$i gq$i vdd vdd $mdl W=[$n $w] L=[$n $l]\nVdq$i dq$i ndc 0\nBq$i q$i 0 V = 1e6*i(Vdq$i)\n"
        append d "Xe$i de$i c$i vdd vdd $mdl W=[$n $w] L=[$n $l]\nVde$i de$i ndc 0\nBe$i e$i 0 V = 1e6*i(Vde$i)\n"
    }
    append d "* the kick: a charge C * [$n $kick] V out of c1 after the start (zero at the operating point)\nBk c1 0 I = v(pkq)*time*v(pitk)*exp(1-time*v(pitk))\n"
    append d "* and again at 2/3 of the pre-settle (ptk2)\nBk2 c1 0 I = v(pkq)*max(0,time-v(ptk2))*v(pitk)*exp(1-max(0,time-v(ptk2))*v(pitk))\n"
    append d "* (parameters that divide are given as their inverses: pirt = 1/(t2 - t1), pitk, pitf)\n"
    set kk "* servo time compression K(t): K0 until t1, linear to 1 at t2\nBkk kk 0 V = 1+(v(pk0)-1)*max(0,min(1,(v(pt2)-time)*v(pirt)))\n"
    append d [osc::core_text $P [dict create io2 node io1 node ox1 o1 ox2 o2 oq1 q1 oq2 q2 oe1 e1 oe2 e2 \
        ios1 0 ios2 0 iosfb1 0 iosfb2 0 servo 1 vos1 0 vos2 0 vref node ut node kk $kk \
        lp 1 tf node]]
    append d "* the operating point with the servo nodes held at Vmid and yi at 0 (released by the transient)\n"
    append d ".ic v(s1)=[$n [expr {$vdd / 2.0}]] v(s2)=[$n [expr {$vdd / 2.0}]]"
    if {[dict get [osc::agc $P] mode] eq "PI"} { append d " v(yi)=0" }
    append d "\n"
    append d ".nodeset v(v0)=[$n $v0g] v(vref)=[$n $vrg] v(c1)=[$n $v0g] v(c2)=[$n $v0g]\n"
    append d ".control\nset num_threads=1\nset wr_singlescale\n"
    foreach r $runs sc $scheds {
        set f0 [dict get $r f0]
        set dt [expr {1.0 / $f0 / $npp_thd}]
        set tk [expr {1.0 / $f0 / 20}]
        append d "* run [dict get $r name]\n"
        append d "option temp=[dict get $r temp]\n"
        append d "alter Vrep dc = [$n [expr {[dict get $r vth] + [osc::pget $P vovr]}]]\n"
        append d "alter Vgq1 dc = [$n [dict get $r dv]]\nalter Vgq2 dc = [$n [dict get $r dv]]\n"
        foreach {p v} [list pio2 [expr {[dict get $r io2] * 1e6}] put [osc::ut [dict get $r temp]] \
            pk0 [dict get $sc k0] ptk2 [expr {2.0 / 3.0 * [dict get $sc t1]}] pt2 [dict get $sc t2] pirt [expr {1.0 / ([dict get $sc t2] - [dict get $sc t1])}] \
            pkq [expr {[osc::pget $P ctot] * $kick / ($tk * exp(1))}] pitk [expr {1.0 / $tk}] \
            pitf [expr {2 * [osc::pi] * $f0 / $tfn}]] {
            append d "alter Vp_$p dc = [$n $v]\n"
        }
        append d "tran [$n $dt] [$n [dict get $sc tstop]] 0 [$n $dt]\n"
        append d "wrdata [string tolower [dict get $r name]].txt [join [lmap v [concat $wcols $wcols_thd] { string cat v( $v ) }]]\n"
        append d "destroy all\n"
    }
    append d "quit\n.endc\n.end\n"
    return $d
}

# osc::thd RUNDIR P ?ONLY? -> dict:
#   rows   one dict a run: name corner temp dvs dv io2k io2 f0 (the replica law) f_eq11 (P's
#          beta_out, io1) f ferr (% against f0) io1 (the replica's current, A) vref (V) and
#          the figures of osc::measure (classa1/2 amp1/2_pct hd2 hd3 thd ... as in behav's
#          rows), periods rounds k0 servo_tau_periods agc_tau_periods settled
#   worst  the row with the highest THD; own_fits {corner temp vth beta} of the pfet fits run
#          here (corners the table lacks; empty when it has them all); fits_file (the table
#          read); cpu wall (s); nmeas; agc_mode agc_kp agc_wi
proc osc::thd {rundir P {only *}} {
    variable nmeas_thd; variable nh; variable rounds; variable retry_mult; variable corners
    variable wcols; variable wcols_thd; variable dir; variable fit_own
    osc::check_p $P
    kit::require sky130A
    set t0 [clock milliseconds]
    set ffile [osc::fits_file $P]
    # this kit's rows only (a table may hold another kit's devices too)
    set fits [lmap r [fit::read_tsv $ffile] { expr {![dict exists $r kit] || [dict get $r kit] eq "sky130A" ? $r : [continue]} }]
    if {![llength $fits]} { error "osc::thd: $ffile holds no sky130A row" }
    set cpusum 0.0
    set own {}
    if {$fit_own} {
        set miss [lmap c $corners { expr {[string match $only $c] && [catch {fit::get $fits pfet $c 27}] ? $c : [continue]} }]
        if {[llength $miss]} { lassign [osc::own_fits $rundir $fits $miss] fits own cpusum }
    }
    set ib [osc::pget $P ib]
    # ONLY: a glob of the corners, or of the run names when it holds an underscore (tt_27_*)
    set key [expr {[string first _ $only] >= 0 ? "name" : "corner"}]
    set runs [lmap r [osc::thd_runs $P $fits] { expr {[string match $only [dict get $r $key]] ? $r : [continue]} }]
    if {![llength $runs]} { error "osc::thd: no corner matches '$only'" }
    set ncol [expr {[llength $wcols] + [llength $wcols_thd] + 1}]
    set mult [lrepeat [llength $runs] 1]
    set result [lrepeat [llength $runs] {}]
    set pending [lsearch -all [lrepeat [llength $runs] x] x]
    for {set round 1} {$round <= $rounds && [llength $pending]} {incr round} {
        # one job a corner, holding that corner's pending runs
        set jobs {}
        foreach c $corners {
            set ks [lmap k $pending { expr {[dict get [lindex $runs $k] corner] eq $c ? $k : [continue]} }]
            if {![llength $ks]} continue
            set jd [file join $rundir thd [expr {$round == 1 ? $c : "${c}_r$round"}]]
            file delete -force $jd
            file mkdir $jd
            set scs {}
            foreach k $ks {
                set r [lindex $runs $k]
                # from Vmid the servo moves ~0.1 V (no offsets); 0.5 V allowed
                lappend scs [osc::schedule $P [dict get $r io2] [dict get $r f0] [dict get $r temp] 0.0 0.5 \
                    $nmeas_thd 0 [lindex $mult $k] $osc::nsettle_thd]
            }
            mr::spit [file join $jd deck.sp] [osc::thd_deck $P $c [lmap k $ks {lindex $runs $k}] $scs $fits]
            lappend jobs [list $jd $ks $scs]
        }
        set cpu [osc::runjobs [lmap j $jobs {lindex $j 0}]]
        set next {}
        foreach j $jobs cp $cpu {
            lassign $j jd ks scs
            set cpusum [expr {$cpusum + $cp}]
            foreach k $ks sc $scs {
                set r [lindex $runs $k]
                set cols [osc::get_wave $jd [string tolower [dict get $r name]].txt $ncol $sc "thd run [dict get $r name]"]
                set f0 [dict get $r f0]
                set vrc [expr {[llength $wcols] + [lsearch $wcols_thd vref] + 1}]
                set ioc [expr {[llength $wcols] + [lsearch $wcols_thd io1] + 1}]
                set S [dict create sg1 1 sg2 -1 vos1 0.0 vos2 0.0 vref col vrefcol $vrc \
                    ut [osc::ut [dict get $r temp]] vmid [expr {[osc::pget $P vdd] / 2.0}] \
                    itail [osc::pget $P srv_itail] ro [osc::pget $P srv_ro] \
                    gmout [expr {sqrt(2 * [osc::pget $P beta_out] * $ib)}] ib $ib]
                set m [osc::measure $cols $f0 $nmeas_thd [dict create ib $ib rng [osc::pget $P srv_range] \
                    clip [expr {2 * [osc::pget $P iy_fb]}] nh $nh nlook [dict get $sc nhold] servo $S \
                    expect_osc 1 agc_mode [dict get [osc::agc $P] mode] aref [osc::aref $P] m [osc::pget $P m]]]
                set row [dict create name [dict get $r name] corner [dict get $r corner] temp [dict get $r temp] \
                    pcorner [dict get $r pcorner] vth_rep [dict get $r vth] \
                    dvs [dict get $r dvs] dv [dict get $r dv] io2k [dict get $r io2k] io2 [dict get $r io2] \
                    f0 $f0 f_eq11 [osc::f_eq11 $P [dict get $r io2]] \
                    io1 [expr {[lindex $cols $ioc end] * 1e-6}] vref [lindex $cols $vrc end] \
                    periods [dict get $sc nper] rounds $round k0 [dict get $sc k0] \
                    servo_tau_periods [dict get $sc tau_periods] agc_tau_periods [dict get $sc agc_tau_periods]]
                set row [dict merge $row $m]
                dict set row ferr [expr {[dict get $m osc] ? 100.0 * ([dict get $m f] / $f0 - 1) : ""}]
                set hist [expr {$round > 1 ? [dict get [lindex $result $k] history] : {}}]
                dict set row history [lappend hist [osc::try_of $row]]
                lset result $k $row
                if {![dict get $row settled] && $round < $rounds} {
                    lappend next $k
                    lset mult $k [expr {[lindex $mult $k] * $retry_mult}]
                }
            }
        }
        set pending $next
    }
    set worst {}
    foreach row $result {
        if {[dict get $row thd] eq ""} continue
        if {$worst eq "" || [dict get $row thd] > [dict get $worst thd]} { set worst $row }
    }
    set g [osc::agc $P]
    return [dict create rows $result worst $worst own_fits $own fits_file $ffile cpu $cpusum \
        wall [expr {([clock milliseconds] - $t0) / 1000.0}] nmeas $nmeas_thd \
        agc_mode [dict get $g mode] agc_kp [dict get $g kp] agc_wi [dict get $g wi]]
}
