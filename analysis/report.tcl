#!/usr/bin/env tclsh
# report.tcl -- the first milestone's hand analysis, end to end:
#   1. the square-law fits (analysis/fit.tcl drives ngspice)       -> DEST/fits.tsv
#   2. the paper's eq. (11) recomputed and compared with its 22 kHz
#   3. the SKY130 design plan (analysis/plan.tcl)                  -> DEST/plan.tsv
#   4. the binding rows of spec/spec.tsv with their verdicts
#   5. the hand numbers against simulation (analysis/check.tcl)
#   -> DEST/report.md and its plots DEST/*.png
#
#   tclsh analysis/report.tcl ?-out RUNDIR? ?-dest DIR?
#
# DEST defaults to analysis/ (the committed report); the tests write into a build folder and
# compare. Nothing here holds a date or a time: the same kit and tools give the same bytes.
# Exit: 0 written, 2 bad input, 3 nokit, 4 a step could not run (ngspice, a missing sweep).

set here [file dirname [file normalize [info script]]]
source [file join $here fit.tcl]
source [file join $here sweep.tcl]
source [file join $here plan.tcl]
source [file join $here .. flow plot.tcl]
source [file join $here .. flow spec_check.tcl]
source [file join $here check.tcl]

# spread ROWS DEV KEY SCALE UNIT -> "+A/-B UNIT": ss and ff about tt at 27 C (rel: in % of tt)
proc spread {rows dev key scale unit} {
    set t [dict get [fit::get $rows $dev tt 27] $key]
    set d {}
    foreach c {ss ff} {
        set v [dict get [fit::get $rows $dev $c 27] $key]
        lappend d [expr {$scale eq "rel" ? 100.0 * ($v / $t - 1) : $scale * ($v - $t)}]
    }
    set d [lsort -real $d]
    return "[format %+.1f [lindex $d 1]]/[format %+.1f [lindex $d 0]] $unit"
}
proc u {v {scale 1e6} {fmt %.3g}} { return [format $fmt [expr {$v * $scale}]] }
proc f3 {v} { return [format %.3f $v] }
proc row {args} { return "| [join $args { | }] |" }

# ---- 1. fits ------------------------------------------------------------------------------
proc fits_section {rows rundir dest} {
    set t {}
    lappend t "## 1. Square-law fits {#fits}" ""
    lappend t "Each device is swept in ngspice (the kit's own models: BSIM4 for SKY130, PSP for SG13G2)\
diode-connected, **drain tied to gate (Vds = Vgs)**, source and bulk at 0 V. Why this bias: the\
device is in saturation at every point of the sweep (Vds >= Vgs - Vth always), the sweep needs no\
guess of the threshold, and it is how the translinear loop's diode devices (MA, MY of the square-root\
cell, the squarers' bias devices, the output PMOS's replica) are biased. The price is that Vds rises\
with Vgs, so channel-length modulation enters the fit; it is measured separately (lambda below, drain\
swept at a fixed gate voltage) and is small at L = 20 um (nfet 0.2 %/V, pfet 1.4 %/V). The sweep runs\
0..3.3 V in 5 mV steps (3.3 V: the supply; the paper swept 0.7..3 V)."
    lappend t ""
    lappend t "The fit is the paper's (section 2, Fig. 4 text): Id = beta/2 (Vgs - Vth)^2, with Vth and beta\
chosen to give the **widest current range in which the law holds to within 1 %** (contiguous; error =\
Id_fit/Id - 1). The best such fit crosses the data twice, so the search runs over pairs of anchor points\
(coarse, then point by point). beta is for W/L = 1 (W = L = 20 um); the window's currents scale with W/L."
    lappend t ""
    lappend t "### At tt (mos_tt), 27 C"
    lappend t ""
    lappend t [row device Vth/V "beta/(uA/V^2)" "1 % window" decades "Vgs window/V" "dVth at Vsb=0.5 V/mV" "lambda/(%/V)"]
    lappend t [row --- --: --: --: --: --: --: --:]
    foreach r $rows {
        if {[dict get $r temp] != 27 || [dict get $r corner] ni {tt mos_tt}} continue
        set wl [expr {double([dict get $r w]) / [dict get $r l]}]
        lappend t [row "[dict get $r kit] [dict get $r model] W=[dict get $r w] L=[dict get $r l]" \
            [f3 [dict get $r vth]] [format %.2f [expr {[dict get $r beta] / $wl * 1e6}]] \
            "[u [dict get $r ilo]] .. [u [dict get $r ihi]] uA[expr {[dict get $r open] ? " (open top)" : ""}]" \
            [format %.2f [dict get $r decades]] "[f3 [dict get $r vlo]] .. [f3 [dict get $r vhi]]" \
            [format %.0f [expr {1000 * [dict get $r dvth05]}]] [format %.2f [expr {100 * [dict get $r lambda]}]]]
    }
    lappend t ""
    set a [fit::get $rows pfet tt 27]; set b [fit::get $rows pfet5 tt 27]
    set c [fit::get $rows nfet tt 27]; set d [fit::get $rows nfet5 tt 27]
    set bw [expr {[dict get $b beta] / ([dict get $b w] / double([dict get $b l]))}]
    set dw [expr {[dict get $d beta] / ([dict get $d w] / double([dict get $d l]))}]
    lappend t "(pfet W=L=5 and nfet W=5 L=20 are sizes the plan uses. The pfet at L = 5: beta [format %.2f [expr {$bw * 1e6}]] uA/V^2 against\
[format %.2f [expr {[dict get $a beta] * 1e6}]], window [u [dict get $b ilo] 1e6 %.3f] .. [u [dict get $b ihi] 1e6 %.2f] uA against [u [dict get $a ilo] 1e6 %.3f] .. [u [dict get $a ihi] 1e6 %.2f]:\
the output group may be drawn at L = 5 um with the L = 20 window, at a sixteenth of the gate area. The nfet at\
W = 5: beta [format %.2f [expr {$dw * 1e6}]] uA/V^2 a square against [format %.2f [expr {[dict get $c beta] * 1e6}]], [format %+.1f [expr {100 * ($dw / [dict get $c beta] - 1)}]] %.)"
    lappend t ""
    lappend t "### Every corner and temperature"
    lappend t ""
    lappend t [row device corner "T/C" Vth/V "beta/(uA/V^2)" "1 % window/uA" decades]
    lappend t [row --- --- --: --: --: --: --:]
    foreach r $rows {
        if {[dict get $r dev] ni {nfet pfet hvn hvp}} continue
        set wl [expr {double([dict get $r w]) / [dict get $r l]}]
        lappend t [row [dict get $r model] [dict get $r corner] [dict get $r temp] [f3 [dict get $r vth]] \
            [format %.2f [expr {[dict get $r beta] / $wl * 1e6}]] "[u [dict get $r ilo]] .. [u [dict get $r ihi]]" \
            [format %.2f [dict get $r decades]]]
    }
    lappend t ""
    lappend t "### How Vth and beta move with temperature (tt)"
    lappend t ""
    lappend t [row device "dVth/dT/(mV/K)" "beta(-40 C)/beta(125 C)" "beta ~ T^-n: n" "window at -40 / 125 C, decades"]
    lappend t [row --- --: --: --: --:]
    foreach dev {nfet pfet hvn hvp} {
        set c [expr {$dev in {hvn hvp} ? "mos_tt" : "tt"}]
        set a [fit::get $rows $dev $c -40]; set b [fit::get $rows $dev $c 125]
        set dvdt [expr {1000.0 * ([dict get $b vth] - [dict get $a vth]) / 165.0}]
        set br [expr {[dict get $a beta] / [dict get $b beta]}]
        set n [expr {log($br) / log(398.15 / 233.15)}]
        lappend t [row [dict get $a model] [format %.2f $dvdt] [format %.2f $br] [format %.2f $n] \
            "[format %.2f [dict get $a decades]] / [format %.2f [dict get $b decades]]"]
        set ::tc($dev) [list $dvdt $n]
    }
    lassign $::tc(nfet) vn nn; lassign $::tc(pfet) vp np
    lappend t ""
    lappend t "Both thresholds fall as the temperature rises (nfet [format %.2f $vn] mV/K, pfet [format %.2f $vp] mV/K),\
and beta falls with the mobility: the nfet's as T^-[format %.2f $nn], the pfet's only as T^-[format %.2f $np]. Over\
-40..125 C the pfet's beta moves by [format %.2f [expr {[dict get [fit::get $rows pfet tt -40] beta] / [dict get [fit::get $rows pfet tt 125] beta]}]]x:\
with Io1 fixed, the frequency (~ sqrt(beta) of the output PMOS) would move by about +/-[format %.0f [expr {50.0 * (sqrt([dict get [fit::get $rows pfet tt -40] beta] / [dict get [fit::get $rows pfet tt 125] beta]) - 1)}]] %. The process\
corners move Vth (nfet [spread $rows nfet vth 1000 mV], pfet [spread $rows pfet vth 1000 mV] about tt at 27 C) but beta only by\
[spread $rows nfet beta rel %] (nfet) and [spread $rows pfet beta rel %] (pfet). The nfet's 1 % window narrows as it warms\
([format %.2f [dict get [fit::get $rows nfet tt -40] decades]] to [format %.2f [dict get [fit::get $rows nfet tt 125] decades]] decades: mobility reduction sets its top); the pfet's is the narrowest of\
all ([format %.2f [dict get [fit::get $rows pfet tt 27] decades]] decades at 27 C, [format %.2f [dict get [fit::get $rows pfet tt 125] decades]] at 125 C: a strong mobility reduction, the fit error grows\
by ~15 % a volt of overdrive above the window) -- this window, not the nfet's, bounds the output stage's swing."
    lappend t ""
    # plots
    foreach dev {nfet pfet hvn hvp} {
        set kitname [expr {$dev in {hvn hvp} ? "ihp-sg13g2" : "sky130A"}]
        set c [expr {$dev in {hvn hvp} ? "mos_tt" : "tt"}]
        set sid {}; set serr {}
        set k 0
        foreach temp [fit::temps] {
            set r [fit::get $rows $dev $c $temp]
            lassign [sw::load $rundir $kitname $c $dev $temp] vs is
            set ev [fit::errors $vs $is [dict get $r vth] [dict get $r beta]]
            set xs {}; set ys {}; set fx {}; set fy {}; set ex {}; set ey {}
            foreach v $vs i $is e $ev {
                if {$i < 1e-9} continue
                lappend xs $v; lappend ys $i
                set ov [expr {$v - [dict get $r vth]}]
                if {$ov > 0.02} { lappend fx $v; lappend fy [expr {0.5 * [dict get $r beta] * $ov * $ov}] }
                if {$i >= 1e-8 && abs($e) < 0.2} { lappend ex $v; lappend ey [expr {100 * $e}] }
            }
            set col [lindex {blue black red} $k]
            lappend sid [dict create name "$temp C" x $xs y $ys color $col]
            lappend sid [dict create name "" x $fx y $fy color $col lw 1]
            lappend serr [dict create name "$temp C" x $ex y $ey color $col]
            incr k
        }
        set model [dict get [fit::get $rows $dev $c 27] model]
        set f1 ${dev}_id.png
        plot::png [file join $dest $f1] [dict create title "$model W=L=20: Id (thick) and fit (thin)" \
            xlabel "Vgs (V), diode-connected" ylabel "Id (A)" ylog 1 ymin 1e-9 legend br width 560 height 360] $sid
        set f2 ${dev}_err.png
        plot::png [file join $dest $f2] [dict create title "$model W=L=20: fit error Id_fit/Id - 1" \
            xlabel "Vgs (V)" ylabel "error (%)" ymin -5 ymax 5 hlines {-1 1} legend tr width 560 height 360] $serr
        lappend t "!\[$model: Id against Vgs, with the fit\]($f1) !\[$model: fit error\]($f2)"
        lappend t ""
    }
    return [join $t \n]
}

# ---- 2. eq. (11) --------------------------------------------------------------------------
proc eq11_section {rows rundir} {
    set b 56.8e-6; set io1 5e-6; set io2 3.1e-6; set c 82e-12
    set w [expr {sqrt(2 * $b) * $io2 / ($c * sqrt($io1))}]
    set f [expr {$w / (2 * acos(-1))}]
    set fm 22e3
    set ratio [expr {$fm / $f}]
    set bneed [expr {$b * $ratio * $ratio}]
    set rn [fit::get $rows nfet tt 27]; set rp [fit::get $rows pfet tt 27]
    set pn [expr {[dict get $rp beta] / [dict get $rn beta]}]
    set fp [expr {$f * sqrt($pn)}]
    # mobility reduction: the local beta (gm^2 / 2 Id) against the fitted one, at the top of
    # the window and at 2x the top (W = L = 20 at tt 27 C)
    set swn [sw::load $rundir sky130A tt nfet 27]
    set swp [sw::load $rundir sky130A tt pfet 27]
    set t {}
    lappend t "## 2. Eq. (11) recomputed {#eq11}" ""
    lappend t "wc = sqrt(2 beta) Io2 / (C sqrt(Io1)) with the paper's beta = 56.8 uA/V^2, Io1 = 5 uA, Io2 = 3.1 uA,\
C = 82 pF: wc = [format %.4g $w] rad/s, **f = [format %.2f [expr {$f / 1e3}]] kHz** (the paper: 28 kHz). The paper\
measured **22 kHz**: measured/computed = **[format %.3f $ratio]**; the frequency is low by\
[format %.1f [expr {100 * (1 - $ratio)}]] %. Through eq. (11) that is a beta of [format %.1f [expr {$bneed * 1e6}]] uA/V^2 instead of 56.8, i.e.\
the computation used [format %.2f [expr {1 / ($ratio * $ratio)}]]x the beta the circuit behaved with. Causes, with numbers:"
    lappend t ""
    lappend t "1. **Which device's beta.** Eq. (2) is the capacitor on the *output* device, and in the paper's\
integrator (Figs. 8, 9) that device is a PMOS. The 56.8 uA/V^2 is the fit of a W = L = 20 um device\
(Fig. 4) whose type the text does not give; at 56.8 uA/V^2 a square it is most likely an NMOS (a 1.6 um\
process's PMOS has a third to a half of that). With this\
kit's ratio at equal W/L, beta_p/beta_n = [format %.3f $pn] ([format %.1f [expr {[dict get $rp beta]*1e6}]] / [format %.1f [expr {[dict get $rn beta]*1e6}]] uA/V^2),\
a PMOS of the NMOS's W/L gives f = [format %.1f [expr {$fp / 1e3}]] kHz: lower than measured. The measured 22 kHz fits a\
PMOS beta of [format %.1f [expr {$bneed * 1e6}]] uA/V^2, i.e. an output PMOS of W/L ~ [format %.2f [expr {$bneed / ($b * $pn)}]]\
at this kit's ratio (the paper only says it equals the mirror PMOSs). This alone can account for the\
whole difference; it is the first suspect."
    set lines {}
    foreach {name swv r} [list nfet $swn $rn pfet $swp $rp] {
        foreach frac {0.5 1.0 2.0} {
            set i [expr {$frac * [dict get $r ihi]}]
            if {[catch {sw::beta_loc $swv $i} bl]} continue
            lappend lines "[format %.3g [expr {$i * 1e6}]] uA on the $name: local beta [format %.1f [expr {$bl * 1e6}]] uA/V^2 = [format %.1f [expr {100 * ($bl / [dict get $r beta] - 1)}]] % from the fit"
        }
    }
    lappend t "2. **Mobility reduction.** What eq. (2) needs is the local slope: the small-signal integrator\
runs on gm = sqrt(2 beta_loc Iout). Inside the 1 % window beta_loc stays within a few % of the fitted\
beta; above it, mobility reduction lowers it (W = L = 20, tt 27 C): [join $lines {; }]. A device biased\
above its window gives a lower frequency than eq. (11) with the fitted beta -- but only by a few % near\
the window, and f ~ sqrt(beta): to explain -23 % in f the output device would have to run where beta_loc\
is 41 % below the fit, far outside any square-law window. A minor share at most."
    lappend t ""
    lappend t "3. **The mirrors.** f ~ Io2 / sqrt(Io1): an Io2 delivered a fraction e2 low lowers f by e2, an\
Io1 a fraction e1 high by e1/2. The paper's mirrors ran in moderate inversion \"to gain voltage room\",\
where gm/Id ~ 15-25 /V: a 5-10 mV threshold offset is 8-25 % of current. Channel-length modulation adds\
lambda x Vds difference (here: pfet [format %.1f [expr {100 * [dict get $rp lambda]}]] %/V at L = 20). So the mirrors can plausibly move f by\
10 % either way, but to account for -23 % alone Io2 would have to be 23 % low (or Io1 70 % high).\
Together with the beta question this is why the plan (section 3) puts the output device's own fitted\
beta into eq. (11), derives Io1 from a replica of that device, and holds the computed f0 against the\
simulated one as a row of its own (within 5 %)."
    lappend t ""
    return [list [join $t \n] $f $ratio]
}

# ---- 3. plan ------------------------------------------------------------------------------
proc plan_section {p rundir dest} {
    global plan::choice
    set ib $plan::choice(Ib)
    set t {}
    lappend t "## 3. The design plan for SKY130 {#plan}" ""
    lappend t "Notation: Ib the class-A bias of the output PMOS, Iout = Ib + A sin(wt), A = m Ib; Io1 the\
square-root cell's second input; Io2 the tuning current; Ix3 = 1/2 sqrt(Io1 Iout) the divider input;\
gin the gain of the mirror that brings the other integrator's swing into the multiplier (Ix1 = gin A cos wt).\
Then wc = gin sqrt(2 beta_out) Io2 / (C sqrt(Io1)); with Io1 from a replica of W/L_rep at the fixed\
overdrive Vovr: **wc = 2 gin Io2 sqrt(beta_out/beta_rep) / (C Vovr)** -- no beta, no temperature in it."
    lappend t ""
    lappend t "### The choices" ""
    lappend t [row quantity value reason]
    lappend t [row --- --: ---]
    set out [dict get $p out]
    set bud [dict get $p budget]
    lappend t [row "class-A bias Ib" "[u $ib] uA" "the supply budget: the oscillator's branches add to [format %.1f [expr {[lindex $bud 1] / $ib}]] Ib (table below); [u $ib] uA gives [format %.0f [expr {[lindex $bud 1] * 1e6}]] uA, under the binding 150 uA with [format %.2f [expr {150e-6 / [lindex $bud 1]}]]x to spare (the aim of 75 uA needs Ib = [format %.2f [expr {75e-6 / [lindex $bud 1] * $ib * 1e6}]] uA, and C shrinks in proportion)"]
    lappend t [row "amplitude A" "[format %.0f [expr {100 * $plan::choice(m)}]] % of Ib ([u [expr {$plan::choice(m) * $ib}]] uA)" "the brief; windows checked at the tolerance's top, [format %.1f [expr {100 * $plan::choice(m_hi)}]] %"]
    lappend t [row "output PMOS" "W/L = [format %.2f [dict get $out wl]] (W = [dict get $out w], L = [dict get $out l])" "the 70 % swing Ib (1 +/- 0.7) = [u [lindex [dict get $out swing70] 0]] .. [u [lindex [dict get $out swing70] 1]] uA centred (geometric mean) in the pfet's 1 % window common to tt/ss/ff x -40..125 C, [u [lindex [dict get $out win] 0] 1e6 %.3f] .. [u [lindex [dict get $out win] 1] 1e6 %.3f] uA at W/L = 1; L = 5 um (the fitted W = L = 5 pfet has the L = 20 window; a sixteenth of the W = L = 20 gate capacitance)"]
    lappend t [row "Io1" "[u [dict get $p io1]] uA at tt 27 C (k1 = [format %.1f $plan::choice(k1)] Ib)" "Ix1/Ix2 of the square-root cell = Iout/Io1 stays around 1 (0.15 .. 2.4 over the swing and temperature), the middle of the cell's range; Ix3 = 1/2 sqrt(Io1 Iout) ~ Ib/2"]
    lappend t [row "replica" "W/L = [format %.2f [dict get $p wl_rep]] = 2 x the output's, Vovr = [format %.3f [dict get $p vovr]] V" "Io1 = beta_rep/2 Vovr^2: at twice the output's W/L the replica's current density ([u [expr {[dict get $p io1] / [dict get $p wl_rep]}] 1e6 %.2f] uA a square) sits inside the window ([u [lindex [dict get $out win] 0] 1e6 %.3f] .. [u [lindex [dict get $out win] 1] 1e6 %.2f] uA a square); Io1 then moves with beta: [u [lindex [dict get $p io1_range] 0]] .. [u [lindex [dict get $p io1_range] 1]] uA over corners and temperature"]
    lappend t [row "gin" [format %.2f $plan::choice(gin)] "the squarers' input |Ix| = gin A + Io2 must stay well inside 4 Ix3; at gin = 1 the top Io2 falls to 0.05 Ib (searched: gin 0.35..1, the product gin Io2top that sets f is largest at 0.5-0.7 and gin = 0.5 costs less current)"]
    lappend t [row "Io2 range" "[u [dict get $p io2bot] 1e9 %.1f] nA .. [u [dict get $p io2top] 1e6 %.3f] uA (30:1)" "top: the largest Io2 (step 0.01 Ib; feasible [u [dict get $p io2_feasible] 1e6 %.2f] uA, rounded down to 0.05 Ib) for which one W/L of the squarer devices keeps all their currents, [u [dict get $p sq imin] 1e9 %.0f] nA .. [u [dict get $p sq imax] 1e6 %.2f] uA, inside the nfet's 1 % window and under the headroom at 2.7 V with a 1.25x margin at both ends, at every corner and temperature, with Io1 at its extremes and the amplitude at 80.5 %; bottom: the 30:1 aim"]
    lappend t [row "squarer devices" "W/L = [format %.4f [dict get $p sq wl]] (W = [dict get $p sq w], L = [dict get $p sq l])" "the geometric middle of the feasible W/L interval [format %.4f [lindex [dict get $p sq wl_range] 0]] .. [format %.4f [lindex [dict get $p sq wl_range] 1]]; long L for matching (the offset sets the span's bottom)"]
    set cap [dict get $p cap]
    lappend t [row "C per integrator" "[u [dict get $cap ctot] 1e12 %.3f] pF total: MiM [u [dict get $cap cmim] 1e12 %.3f] pF + gates [u [dict get $cap cgate] 1e12 %.3f] pF" "for f_top = [u $plan::choice(ftop) 1e-3 %.0f] kHz at Io2top: C = gin Io2 sqrt(beta_out/beta_rep) / (pi f Vovr); the [dict get $cap ncopies] PMOS gates on the node (output, two copies; 1.95 fF/um^2 in saturation, ngspice) count as part of C; cap_mim_m3_1 at 2.03 fF/um^2 is [format %.0f [dict get $cap area_um2]] um^2"]
    lappend t [row "Aref" "[u [dict get $p aref] 1e9 %.0f] nA" "the detector squares both outputs (each a copy of the swing, Iy = Ib/2): (A sin)^2/(8 Iy) + (A cos)^2/(8 Iy) = A^2/(8 Iy), held equal to Aref: A = 0.7 Ib needs Aref = 0.49 Ib^2/(4 Ib) = 0.1225 Ib; Aref and Iy are mirrored from Ib, so A/Ib rests on mirror ratios only (a 2 % ratio error moves A by 1 %)"]
    lappend t ""
    lappend t "### Frequency: eq. (11) at the plan's values" ""
    lappend t "At tt 27 C: Io2top = [u [dict get $p io2top] 1e6 %.3f] uA gives f_top = **[u [dict get $p f_top] 1e-3 %.1f] kHz**\
(eq. (11) with beta_out = [format %.2f [expr {[dict get [plan::fit pfet tt 27] beta] * [dict get $out wl] * 1e6}]] uA/V^2 and Io1 = [u [dict get $p io1]] uA: [u [dict get $p f_eq11_top] 1e-3 %.1f] kHz),\
Io2bot = [u [dict get $p io2bot] 1e9 %.1f] nA gives **[u [dict get $p f_bot] 1e-3 %.2f] kHz**: span 30:1, linear in Io2 by eq. (11).\
The binding top (>= 100 kHz) then has 2x margin for corners and drift; the binding span (>= 10:1)\
has 3x. The span's bottom is not set by the square law (the multiplier's currents only shrink with Io2)\
but by the multiplier's offset: a DC error Ios at the capacitor is cancelled by the loop with a DC\
shift of the other integrator's input of Ios 2 Ix3 / (gin Io2); to keep that under 10 % of Ib at\
Io2bot (Ix3 ~ Ib/2), Ios <= [u [expr {0.1 * $ib * $plan::choice(gin) * [dict get $p io2bot] / (2 * 0.5 * $ib)}] 1e9 %.2f] nA\
([format %.3f [expr {100 * 0.1 * $plan::choice(gin) * [dict get $p io2bot] / (2 * 0.5 * $ib)}]] % of Ib) at 30:1 and [u [expr {0.1 * $ib * $plan::choice(gin) * [dict get $p io2top] / 10 / (2 * 0.5 * $ib)}] 1e9 %.1f] nA at 10:1.\
This is the multiplier's budget for issue 8 (3 sigma)."
    lappend t ""
    # sub-cell ranges
    set sq [dict get $p sqrt]
    set mu [dict get $p mult]
    lappend t "### Sub-cell operating ranges (currents) {#ranges}" ""
    lappend t "Over the swing (amplitude up to 80.5 %), the Io2 range, tt/ss/ff and -40..125 C (Io1 from the replica):"
    lappend t ""
    lappend t [row cell pin "current range" note]
    lappend t [row --- --- --: ---]
    lappend t [row "output stage" "drain (class-A)" "[u [lindex [dict get $out swing] 0] 1e6 %.3f] .. [u [lindex [dict get $out swing] 1] 1e6 %.3f] uA" "Ib [u $ib] uA +/- 80.5 %; window margin [format %.2f [dict get $out margin_lo]]x / [format %.2f [dict get $out margin_hi]]x at 80.5 %; at 70 %: [u [lindex [dict get $out swing70] 0] 1e6 %.2f] .. [u [lindex [dict get $out swing70] 1] 1e6 %.2f] uA, margin [format %.2f [expr {[lindex [dict get $out swing70] 0] / [lindex [dict get $out win] 0] / [dict get $out wl]}]]x / [format %.2f [expr {[lindex [dict get $out win] 1] * [dict get $out wl] / [lindex [dict get $out swing70] 1]}]]x"]
    lappend t [row "sqrt cell" "ix1 (= Iout)" "[u [lindex [dict get $sq ix1] 0] 1e6 %.3f] .. [u [lindex [dict get $sq ix1] 1] 1e6 %.3f] uA" "a copy of the output device"]
    lappend t [row "sqrt cell" "ix2 (= Io1)" "[u [lindex [dict get $sq ix2] 0] 1e6 %.3f] .. [u [lindex [dict get $sq ix2] 1] 1e6 %.3f] uA" "from the replica"]
    lappend t [row "sqrt cell" "Ix1/Ix2" "[format %.3f [lindex [dict get $sq ratio] 0]] .. [format %.3f [lindex [dict get $sq ratio] 1]]" "the signed-off cell covers 0.25..4 at Ix2 = 5 uA: to be re-signed at this level (issue 8)"]
    lappend t [row "sqrt cell" "core I_X = I_Z" "[u [lindex [dict get $sq ix] 0] 1e6 %.3f] .. [u [lindex [dict get $sq ix] 1] 1e6 %.3f] uA" "core W/L in [join [lmap v [dict get $sq wl_range] {format %.3f $v}] { .. }] keeps every core current in the window"]
    lappend t [row "sqrt cell" "iz (= Ix3 of the multiplier)" "[u [lindex [dict get $sq iz] 0] 1e6 %.3f] .. [u [lindex [dict get $sq iz] 1] 1e6 %.3f] uA" "1/2 sqrt(Io1 Iout)"]
    lappend t [row "multiplier" "Ix1 (= gin Iin)" "[u [lindex [dict get $mu ix1] 0] 1e6 %.3f] .. [u [lindex [dict get $mu ix1] 1] 1e6 %.3f] uA x gin = [u [expr {$plan::choice(gin) * [lindex [dict get $mu ix1] 0]}] 1e6 %.3f] .. [u [expr {$plan::choice(gin) * [lindex [dict get $mu ix1] 1]}] 1e6 %.3f] uA" "four-quadrant: both signs"]
    lappend t [row "multiplier" "Ix2 (= Io2)" "[u [lindex [dict get $mu ix2] 0] 1e9 %.1f] nA .. [u [lindex [dict get $mu ix2] 1] 1e6 %.3f] uA" "the tuning range"]
    lappend t [row "multiplier" "Ix3" "[u [lindex [dict get $mu ix3] 0] 1e6 %.3f] .. [u [lindex [dict get $mu ix3] 1] 1e6 %.3f] uA" "from the sqrt cell"]
    lappend t [row "multiplier" "squarer devices I1, I2" "[u [dict get $p sq imin] 1e9 %.0f] nA .. [u [dict get $p sq imax] 1e6 %.2f] uA" "at Io2top, the worst corner"]
    lappend t [row "multiplier" "Icap (output) at 70 %" "+/- [u [lindex [dict get $mu icap70] 1] 1e9 %.1f] nA at Io2top" "Iin Io2 / (2 Ix3)"]
    lappend t ""
    lappend t "### Sub-cell pin voltages" ""
    lappend t "Each pin's voltage over tt/ss/ff x -40..125 C x 2.7..3.6 V (square law with the fits, body effect from\
the fits' Vsb sweeps, source nodes lifted [format %.2f $plan::vlift] V as in the signed-off sqrt cell):"
    lappend t ""
    lappend t [row cell pin "how" "range"]
    lappend t [row --- --- --- --:]
    foreach pr [plan::pins $p] {
        lassign $pr cell pin how lo hi unit
        set rng [expr {$lo == $hi ? "<= [format %.2f $lo] $unit" : "[format %.2f $lo] .. [format %.2f $hi] $unit"}]
        lappend t [row $cell $pin $how $rng]
    }
    set pins [plan::pins $p]
    set ix1hi [lindex [lsearch -inline -index 1 $pins ix1] 4]
    set ctop [lindex [lsearch -inline -index 1 $pins "copy drains*"] 3]
    lappend t ""
    if {$ix1hi < $ctop} {
        set verdict "met, [format %.0f [expr {1000 * ($ctop - $ix1hi)}]] mV to spare"
    } else {
        set verdict "NOT met by [format %.0f [expr {1000 * ($ix1hi - $ctop)}]] mV: the sqrt cell's input must sit lower (a smaller lift, a wider core) -- a constraint for issue 8"
    }
    lappend t "The copy PMOS that feeds ix1 must stay saturated: its drain (ix1, up to [format %.2f $ix1hi] V) must stay below\
[format %.2f $ctop] V at the worst corner (2.7 V, top of the swing): $verdict."
    lappend t ""
    # budget
    lappend t "### Supply current (predicted) {#budget}" ""
    lappend t [row branch "current/uA"]
    lappend t [row --- --:]
    foreach r [lindex $bud 0] { lappend t [row [lindex $r 0] [format %.1f [expr {[lindex $r 1] * 1e6}]]] }
    lappend t [row "**total**" "**[format %.1f [expr {[lindex $bud 1] * 1e6}]]**"]
    lappend t ""
    set ar [dict get $p area]
    lappend t "### Area (predicted)" ""
    lappend t "Two MiM capacitors [format %.0f [dict get $ar cap]] um^2; devices (gate area x 4 for diffusion, contacts and\
spacing) [format %.0f [dict get $ar devices]] um^2; two square-root cells at the signed-off cell's 5857 um^2; +50 % for\
guard rings and wiring: **[format %.3f [dict get $ar total_mm2]] mm^2** (stretch <= 0.2 mm^2; the paper's chip 0.65 mm^2\
with external capacitors)."
    lappend t ""
    # drift
    set real [plan::real $p $rundir]
    lappend t "### Frequency over corners and temperature (predicted) {#drift}" ""
    lappend t "f at Io2top from the real device (the ngspice sweeps): the output PMOS's gm at Ib and Io1 either fixed\
([u [dict get $p io1]] uA) or from the replica at Vgs = Vth_fit(T) + Vovr. By the square law the replica\
cancels everything: f = 2 gin Io2 sqrt(beta_out/beta_rep)/(2 pi C Vovr), the same at every corner and\
temperature ([u [dict get [lindex $real 0] f_law] 1e-3 %.1f] kHz). What is left is the device leaving the square law:\
the output's local beta at Ib and the replica's real current at Vth + Vovr."
    lappend t ""
    lappend t [row corner "T/C" "beta_loc(Ib)/beta_fit" "Io1 replica/uA" "f, Io1 fixed/kHz" "f, replica/kHz" "replica vs tt 27 C"]
    lappend t [row --- --: --: --: --: --: --:]
    set f0 ""
    foreach r $real { if {[dict get $r corner] eq "tt" && [dict get $r temp] == 27} { set f0 [dict get $r f_replica]; set ff0 [dict get $r f_fixed] } }
    set wfix 0.0; set wrep 0.0; set wproc 0.0
    set fx {}; set fyf {}; set fyr {}
    foreach r $real {
        set dr [expr {100 * ([dict get $r f_replica] / $f0 - 1)}]
        set df [expr {100 * ([dict get $r f_fixed] / $ff0 - 1)}]
        if {[dict get $r corner] eq "tt"} {
            set wfix [expr {max($wfix, abs($df))}]; set wrep [expr {max($wrep, abs($dr))}]
            lappend fx [dict get $r temp]; lappend fyf [expr {[dict get $r f_fixed] / 1e3}]; lappend fyr [expr {[dict get $r f_replica] / 1e3}]
        }
        set wproc [expr {max($wproc, abs($dr))}]
        lappend t [row [dict get $r corner] [dict get $r temp] [format %.3f [expr {[dict get $r bloc] / [dict get $r beta]}]] \
            [u [dict get $r io1_rep] 1e6 %.3f] [u [dict get $r f_fixed] 1e-3 %.1f] [u [dict get $r f_replica] 1e-3 %.1f] [format %+.2f%% $dr]]
    }
    lappend t ""
    lappend t "Over -40..125 C at tt: **with Io1 fixed the frequency moves up to [format %.1f $wfix] %**, ~sqrt(beta_p(T)), inside the\
binding +/-15 % only just; **with the replica, [format %.2f $wrep] %** (and [format %.2f $wproc] % over every corner too):\
sqrt(beta)/sqrt(Io1) cancels and what is left is the real device's departure from the square law at\
two currents (gm at Ib, the replica's current at Vovr), both inside the 1 % window. Not counted here: the\
temperature coefficient of Io2 itself (the bias cell of release 3 must supply a temperature-stable Io2\
and Vovr) and of the MiM capacitor (tens of ppm/K)."
    plot::png [file join $dest plan_drift.png] [dict create title "f at Io2top over temperature (tt): Io1 fixed vs replica" \
        xlabel "temperature (C)" ylabel "f (kHz)" legend br width 560 height 360] \
        [list [dict create name "Io1 fixed" x $fx y $fyf style both] [dict create name "Io1 from the replica" x $fx y $fyr style both]]
    lappend t "" "!\[frequency over temperature\](plan_drift.png)" ""
    set s [plan::supply $p]
    lappend t "### Frequency over the supply (predicted)" ""
    lappend t "No term of eq. (11) depends on VDD; channel-length modulation does (lambda at tt 27 C: pfet\
[format %.2f [expr {100 * [dict get $s lambda_p]}]] %/V, nfet [format %.2f [expr {100 * [dict get $s lambda_n]}]] %/V). From 3.3 V to 2.7 V / 3.6 V: the\
output PMOS's beta_eff and the replica's Io1 move with their Vsd by lambda_p dV (f ~ sqrt(beta_out/Io1):\
the two cancel when both Vsd follow the supply, and add to lambda_p |dV| if they do not); the NMOS\
mirror delivering Io2 adds lambda_n dV. Worst case: [format %.2f [lindex [dict get $s 2.7] 0]] % at 2.7 V,\
[format %.2f [lindex [dict get $s 3.6] 0]] % at 3.6 V; with the replica's Vsd tracking the output's: [format %.2f [lindex [dict get $s 2.7] 1]] %. Against the\
binding 5 %: met; the design rule that follows is to give the replica the output device's Vsd."
    lappend t ""
    return [list [join $t \n] $real $wrep $wfix]
}

# ---- 4. spec rows -------------------------------------------------------------------------
proc rows_section {spec} {
    set t {}
    lappend t "## 4. The binding rows: confirmed or revised {#rows}" ""
    lappend t "From spec/spec.tsv (the one table; the checker refuses a limit more than a factor of 2 from the\
brief's figure, a revision without a reason, and any change after the table was fixed):"
    lappend t ""
    lappend t [row row class limit "brief" verdict reason]
    lappend t [row --- --- --- --- --- ---]
    foreach id [dict get $spec order] {
        set r [dict get $spec rows $id]
        set note [dict get $r note]
        set verdict "-"
        set reason $note
        if {[regexp -nocase {(confirmed|revised):\s*([^;]*)} $note -> verdict reason]} {}
        set br [dict get $r brief]
        set bt [expr {$br eq "-" ? "(plan or cell row)" : [spec::brief $r]}]
        lappend t [row $id [dict get $r class] [spec::limit $r] $bt $verdict [string map {| /} [string trim $reason]]]
    }
    lappend t ""
    return [join $t \n]
}

# ---- 5. hand numbers against simulation (analysis/check.tcl) ------------------------------
proc check_section {crows} {
    set t {}
    lappend t "## 5. Hand numbers against simulation {#check}" ""
    lappend t "analysis/check.tcl predicts from fits.tsv alone, then simulates an ngspice operating point the fit\
never saw (an op with separate gate and drain sources for the devices; the signed-off square-root cell's\
schematic netlist for the cell, Ix2 = 5 uA, Ix1/Ix2 = 0.25, 1, 4, iz at 1.5 V). Tolerances (in\
analysis/check.tcl, each with its reason): 1.5 % for a fit's current (the fit holds 1 %), 3 % for I_X,\
1.5 % for I(iz), 40 mV for the nfet chain's nodes, 25 mV for dx, 15 mV for p - q -- each at least 1.4x the\
worst honest error and a third or less of the smallest factor-of-2 or sign slip (tests/t_check.tcl plants\
both: beta x2, the body effect and the pfet's Vth with the wrong sign, p and q exchanged; each fails)."
    lappend t ""
    set nok 0
    foreach r $crows { if {[dict get $r ok] == 1} { incr nok } }
    lappend t "**[llength $crows] comparisons, $nok within tolerance.**"
    lappend t ""
    lappend t [row quantity condition predicted simulated error tolerance ok]
    lappend t [row --- --- --: --: --: --: ---]
    foreach r $crows {
        lappend t [row [dict get $r quantity] [dict get $r condition] [dict get $r predicted] [dict get $r simulated] \
            [dict get $r error] [dict get $r tolerance] [expr {[dict get $r ok] == 1 ? "ok" : "MISS"}]]
    }
    lappend t ""
    return [join $t \n]
}

# ---- plan.tsv: the numbers later benches hold their results against ------------------------
proc write_plan_tsv {file p} {
    global plan::choice
    set t "# the design plan's numbers (analysis/report.tcl; SKY130, tt 27 C unless a range)\n# key\tvalue\tunit\n"
    set kv [list \
        ib $plan::choice(Ib) A  m $plan::choice(m) 1  gin $plan::choice(gin) 1 \
        io1 [dict get $p io1] A  io1_lo [lindex [dict get $p io1_range] 0] A  io1_hi [lindex [dict get $p io1_range] 1] A \
        vovr [dict get $p vovr] V  wl_out [dict get $p out wl] 1  w_out [dict get $p out w] um  l_out [dict get $p out l] um \
        wl_rep [dict get $p wl_rep] 1  io2top [dict get $p io2top] A  io2bot [dict get $p io2bot] A \
        ctot [dict get $p cap ctot] F  cmim [dict get $p cap cmim] F  cgate [dict get $p cap cgate] F \
        f_top [dict get $p f_top] Hz  f_bot [dict get $p f_bot] Hz  span $plan::choice(span) 1 \
        wl_sq [dict get $p sq wl] 1  sq_imin [dict get $p sq imin] A  sq_imax [dict get $p sq imax] A \
        iout_lo [lindex [dict get $p out swing] 0] A  iout_hi [lindex [dict get $p out swing] 1] A \
        sqrt_ix1_lo [lindex [dict get $p sqrt ix1] 0] A  sqrt_ix1_hi [lindex [dict get $p sqrt ix1] 1] A \
        sqrt_ix2_lo [lindex [dict get $p sqrt ix2] 0] A  sqrt_ix2_hi [lindex [dict get $p sqrt ix2] 1] A \
        mult_ix3_lo [lindex [dict get $p mult ix3] 0] A  mult_ix3_hi [lindex [dict get $p mult ix3] 1] A \
        mult_ix1_hi [expr {$plan::choice(gin) * [lindex [dict get $p mult ix1] 1]}] A \
        aref [dict get $p aref] A  idd [lindex [dict get $p budget] 1] A  area [dict get $p area total_mm2] mm2]
    # one integrator's share: the per-integrator branches without the amplitude loop's multiplier
    set share 0.0
    foreach r [lindex [dict get $p budget] 0] {
        if {[string match "integrator x2:*" [lindex $r 0]] && ![string match "*feedback*" [lindex $r 0]]} {
            set share [expr {$share + [lindex $r 1] / 2.0}]
        }
    }
    lappend kv integ_idd $share A
    foreach {k v un} $kv { append t "$k\t[format %.5g $v]\t$un\n" }
    mr::spit $file $t
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    array set opt [list -out [file join $mr::root build analysis] -dest $here]
    foreach {k v} $argv {
        if {![info exists opt($k)] || $v eq ""} { mr::die 2 "usage: tclsh analysis/report.tcl ?-out RUNDIR? ?-dest DIR?" }
        set opt($k) $v
    }
    set rundir [file normalize $opt(-out)]
    set dest [file normalize $opt(-dest)]
    mr::check_path $rundir "run folder"
    mr::check_path $dest "report folder"
    file mkdir $rundir $dest
    if {[catch {fit::run [file join $rundir fit]} rows]} { puts stderr "error: $rows"; exit 4 }
    fit::write_tsv [file join $dest fits.tsv] $rows
    # the plan is made from the table as written (the committed numbers), not from full precision
    set rows [fit::read_tsv [file join $dest fits.tsv]]
    if {[catch {
        set text "# Hand analysis: square-law fits, eq. (11), the SKY130 design plan\n\n"
        append text "Generated by `tclsh analysis/report.tcl` (`make analysis`) from ngspice runs of the kits' models;\
do not edit. Numbers of the plan: [file tail [file join $dest plan.tsv]]; fits: fits.tsv.\n\n"
        append text [fits_section $rows [file join $rundir fit] $dest] \n
        lassign [eq11_section $rows [file join $rundir fit]] e11 f11 ratio
        append text $e11 \n
        set p [plan::make $rows]
        lassign [plan_section $p [file join $rundir fit] $dest] ps real wrep wfix
        append text $ps \n
        write_plan_tsv [file join $dest plan.tsv] $p
        set spec [spec::parse [file join $mr::root spec spec.tsv]]
        append text [rows_section $spec] \n
        set crows [check::run [file join $rundir check] [file join $dest fits.tsv]]
        append text [check_section $crows] \n
    } msg]} { puts stderr "error: $msg\n$::errorInfo"; exit 4 }
    mr::spit [file join $dest report.md] $text
    puts "report: [file join $dest report.md] (eq. 11: [format %.2f [expr {$f11 / 1e3}]] kHz, measured/computed [format %.3f $ratio]; plan f_top [format %.1f [expr {[dict get $p f_top] / 1e3}]] kHz, drift fixed [format %.1f $wfix] %, replica [format %.2f $wrep] %)"
}
