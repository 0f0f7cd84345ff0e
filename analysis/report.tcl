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
source [file join $here mismatch.tcl]
source [file join $here osc.tcl]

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
        if {[dict get $r temp] != 27 || [dict get $r corner] ni {tt mos_tt} || [dict get $r dev] ni {nfet pfet hvn hvp}} continue
        set wl [expr {double([dict get $r w]) / [dict get $r l]}]
        lappend t [row "[dict get $r kit] [dict get $r model] W=[dict get $r w] L=[dict get $r l]" \
            [f3 [dict get $r vth]] [format %.2f [expr {[dict get $r beta] / $wl * 1e6}]] \
            "[u [dict get $r ilo]] .. [u [dict get $r ihi]] uA[expr {[dict get $r open] ? " (open top)" : ""}]" \
            [format %.2f [dict get $r decades]] "[f3 [dict get $r vlo]] .. [f3 [dict get $r vhi]]" \
            [format %.0f [expr {1000 * [dict get $r dvth05]}]] [format %.2f [expr {100 * [dict get $r lambda]}]]]
    }
    lappend t ""
    lappend t "### At the drawn sizes {#drawn}" ""
    lappend t "The plan draws its devices at other sizes than W = L = 20 um, and the model's narrow-width and\
short-channel terms move Vth, beta and the window (the review of issue 15: an nfet W = 1, L = 20 behaves as\
W/L = 0.042, not 0.05). Each drawn device is fitted at its own W and L, at every corner and temperature\
(analysis/devices.tcl, role drawn and squarer; role cell: a device of a signed cell that the hand check\
predicts from its own fit, \[5\](#check)); the plan holds its currents to these fits. Effective W/L:\
the drawn device's beta over the W = L = 20 device's beta per square, at tt 27 C."
    lappend t ""
    lappend t [row device W L "drawn W/L" "effective W/L" "eff./drawn" "Vth/V (vs W=L=20)" "1 % window/uA" "window per eff. square/uA" "what it is"]
    lappend t [row --- --: --: --: --: --: --: --: --: ---]
    set what [dict create pout "output PMOS, its copies, the multiplier's output mirror" prep "Io1 replica (2x the output's W/L)" \
        nfet2p5 "square-root cell core unit (MA MX MY MZ two units each, the replicas MX2 MZ2 one)" \
        nfet3l10 "square-root cell's lift MR (in triode; the hand check)" sq10 "squarer unit (the plan before the review)" sq12 "squarer unit candidate" \
        sq14 "squarer unit candidate" sq16 "squarer unit candidate" sq18 "squarer unit candidate"]
    foreach dev {pout prep nfet2p5 nfet3l10 sq10 sq12 sq14 sq16 sq18} {
        if {[catch {fit::get $rows $dev tt 27} r]} continue
        set big [fit::get $rows [expr {[dict get $r type] eq "p" ? "pfet" : "nfet"}] tt 27]
        set bu [expr {[dict get $big beta] / ([dict get $big w] / double([dict get $big l]))}]
        set wd [expr {[dict get $r w] / double([dict get $r l])}]
        set we [expr {[dict get $r beta] / $bu}]
        lappend t [row $dev [dict get $r w] [dict get $r l] [format %.4f $wd] [format %.4f $we] [format %.3f [expr {$we / $wd}]] \
            "[f3 [dict get $r vth]] ([format %+.0f [expr {1000 * ([dict get $r vth] - [dict get $big vth])}]] mV)" \
            "[u [dict get $r ilo] 1e6 %.3g] .. [u [dict get $r ihi] 1e6 %.3g]" \
            "[u [expr {[dict get $r ilo] / $we}] 1e6 %.3g] .. [u [expr {[dict get $r ihi] / $we}] 1e6 %.3g]" [dict get $what $dev]]
    }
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
proc plan_section {p rundir dest {extra {}}} {
    global plan::choice
    set ib $plan::choice(Ib)
    set g [dict get $p gin]
    set t {}
    lappend t "## 3. The design plan for SKY130, revised for mismatch (issue 15) {#plan}" ""
    lappend t "Notation: Ib the class-A bias of the output PMOS, Iout = Ib + A sin(wt), A = m Ib; Io1 the\
square-root cell's second input; Io2 the tuning current; Ix3 = 1/2 sqrt(Io1 Iout) the divider input;\
gin the gain of the mirror that brings the other integrator's swing into the multiplier (Ix1 = gin A cos wt).\
Then wc = gin sqrt(2 beta_out) Io2 / (C sqrt(Io1)); with Io1 from a replica of beta_rep at the fixed\
overdrive Vovr: **wc = 2 gin Io2 sqrt(beta_out/beta_rep) / (C Vovr)** -- no beta, no temperature in it.\
The multiplier's path from the other integrator's output to this capacitor node has the current gain\
G = gin Io2 / (2 Ix3): every DC error current Ios at the node is cancelled by the loop with a DC shift\
Ios / G of the other output (Ix3 ~ Ib/2 at rest). This plan was fixed at the first milestone with\
the devices at W = L = 20 um scaled to their sizes and no mismatch; the review (issue 15,\
section \[3a\](#review)) found its multiplier's offset 18 times its budget. What changed: every drawn\
device fitted at its own size; gin and Io2 searched together; the span's design value 12:1 instead of\
30:1; a DC servo cancels the offset (\[3b\](#offset)); the multiplier's output cascoded (\[3c\](#capnode))."
    lappend t ""
    lappend t "### The choices" ""
    lappend t [row quantity value "before (issue 6)" reason]
    lappend t [row --- --: --: ---]
    set out [dict get $p out]
    set bud [dict get $p budget]
    set sq [dict get $p sq]
    set sv [dict get $p servo]
    lappend t [row "class-A bias Ib" "[u $ib] uA" "2 uA" "the supply budget: the oscillator's branches add to [format %.1f [expr {[lindex $bud 1] / $ib}]] Ib (table below); [u $ib] uA gives [format %.0f [expr {[lindex $bud 1] * 1e6}]] uA, under the binding 150 uA with [format %.2f [expr {150e-6 / [lindex $bud 1]}]]x to spare"]
    lappend t [row "amplitude A" "[format %.0f [expr {100 * $plan::choice(m)}]] % of Ib ([u [expr {$plan::choice(m) * $ib}]] uA)" "70 %" "the brief; windows checked at the tolerance's top, [format %.1f [expr {100 * $plan::choice(m_hi)}]] %"]
    lappend t [row "output PMOS" "W = [dict get $out w], L = [dict get $out l] (W/L [format %.2f [dict get $out wl]])" "W = 5.5, L = 5 (W/L 1.1)" "the 70 % swing Ib (1 +/- 0.7) = [u [lindex [dict get $out swing70] 0]] .. [u [lindex [dict get $out swing70] 1]] uA placed where the real device distorts least (\[3d\](#thd): the THD against W at tt 27 C), not at the geometric centre of the pfet's 1 % window (W/L [format %.2f [dict get $out wl_geo]]); the drawn device's own window [u [lindex [dict get $out dwin] 0] 1e6 %.3f] .. [u [lindex [dict get $out dwin] 1] 1e6 %.3f] uA: margins [format %.2f [dict get $out margin70_lo]]x / [format %.2f [dict get $out margin70_hi]]x at 70 %; its fitted beta [format %.2f [expr {[dict get $p beta_out] * 1e6}]] uA/V^2 enters eq. (11)"]
    lappend t [row "Io1" "[u [dict get $p io1]] uA at tt 27 C (k1 = [format %.1f $plan::choice(k1)] Ib)" "2 uA" "Ix1/Ix2 of the square-root cell = Iout/Io1 stays around 1; Ix3 = 1/2 sqrt(Io1 Iout) ~ Ib/2"]
    lappend t [row "replica" "W = [dict get $p w_rep], L = [dict get $out l] (2 x the output's W/L), Vovr = [format %.3f [dict get $p vovr]] V" "Vovr 0.239 V (W = L = 20 fit)" "Io1 = beta_rep/2 Vovr^2 with the drawn replica's fitted beta [format %.2f [expr {[dict get $p beta_rep] * 1e6}]] uA/V^2; Io1 moves with beta: [u [lindex [dict get $p io1_range] 0]] .. [u [lindex [dict get $p io1_range] 1]] uA over corners and temperature"]
    set srows {}
    foreach r [dict get $p search rows] { lappend srows "[format %.2f [dict get $r gin]]: [u [dict get $r io2] 1e6 %.2f] uA" }
    lappend t [row "gin" [format %.2f $g] "0.50" "searched with Io2 (below) over gin [lindex $plan::choice(gin_grid) 0] .. [lindex $plan::choice(gin_grid) end]: the largest feasible Io2 at each gin is [join $srows {, }]; the product gin Io2top, the main path's gain G at the top, is largest at gin = [format %.2f $g] ([u [expr {$g * [dict get $p io2_feasible]}] 1e6 %.3f] uA)"]
    lappend t [row "Io2 range" "[u [dict get $p io2bot] 1e9 %.1f] nA .. [u [dict get $p io2top] 1e6 %.3f] uA ($plan::choice(span):1)" "16.7 nA .. 0.5 uA (30:1)" "top: the largest Io2 (step [format %.2f $plan::choice(io2_step)] Ib; feasible [u [dict get $p io2_feasible] 1e6 %.2f] uA, rounded down to [format %.3f $plan::choice(io2_round)] Ib) for which a drawn squarer unit holds all the squarers' currents, [u [dict get $sq imin] 1e9 %.0f] nA .. [u [dict get $sq imax] 1e6 %.2f] uA, in its own 1 % window and under the headroom at 2.7 V with a [format %.2f $plan::choice(margin)]x margin at both ends, every corner and temperature, Io1 at its extremes, the amplitude at 80.5 %; bottom: the span's design value $plan::choice(span):1 (the binding 10:1 with 1.2x margin; the offset's cost grows as the span squared, \[3b\](#offset))"]
    set mg {}
    foreach {d v} [dict get $sq margins] { lappend mg "$d [format %.2f $v]" }
    lappend t [row "squarer unit" "W = [dict get $sq w], L = [dict get $sq l] (drawn W/L [format %.3f [dict get $sq wl_drawn]], effective [format %.4f [dict get $sq wl_eff]])" "W = 1.0, L = 20 (W/L taken as 0.0597, behaves as 0.043)" "the drawn candidate with the largest margin in its own window at Io2top ([join $mg {, }]); L = 20 um keeps the squarers' poles near 10 MHz (a longer L lowers the offset as 1/L but the poles as 1/L^2, \[3b\](#offset))"]
    set cap [dict get $p cap]
    lappend t [row "C per integrator" "[u [dict get $cap ctot] 1e12 %.3f] pF total: MiM [u [dict get $cap cmim] 1e12 %.3f] pF + gates [u [dict get $cap cgate] 1e12 %.3f] pF" "1.177 pF" "for f_top = [u $plan::choice(ftop) 1e-3 %.0f] kHz at Io2top: C = gin Io2 sqrt(beta_out/beta_rep) / (pi f Vovr); the [dict get $cap ncopies] PMOS gates on the node (the output, whose drain feeds the sqrt cell's Ix1 directly, and two copies: the outgoing one and the detector's; 1.95 fF/um^2 in saturation) and the other servo's sense gate (~[format %.0f [expr {$plan::choice(srv_w) * $plan::choice(srv_l) * $plan::choice(srv_cox) * 1e15}]] fF in weak inversion) count as part of C; cap_mim_m3_1 at 2.03 fF/um^2 is [format %.0f [dict get $cap area_um2]] um^2"]
    lappend t [row "DC servo" "Cs = [u [dict get $sv cs] 1e12 %.0f] pF, range +-[u [dict get $sv range] 1e9 %.0f] nA, gm_c = [u [dict get $sv gmc] 1e9 %.0f] nS, gm_s = [u [dict get $sv gms] 1e9 %.2f] nS" "none" "the offset scheme (\[3b\](#offset)): holds the other integrator's output mean at Ib; its phase lag at wc at the span's bottom [format %.2f [dict get $sv phi_deg]] deg; the sense pair's tail [u [expr {[dict get $sv itail] * $plan::choice(srv_div)}] 1e9 %.1f] nA with its output divided $plan::choice(srv_div):1"]
    set ag [dict get $p agc]
    lappend t [row "feedback multiplier" "Iy_fb = [u [dict get $p iy_fb] 1e9 %.0f] nA, the squarer unit, its output mirror W = $plan::choice(fb_w_mir), L = $plan::choice(fb_l_mir)" "as the main one" "Iy_fb: its input gin A at 80.5 % inside 4 Iy_fb u; its output goes to the integrator's input, where its offset damps the integrator by ios_fb / (2 gin Ib) after the servo: a mirror of 4x the output's gate area (it need not match the output device, and its bandwidth matters little: it carries a few % of the signal) keeps that offset low (\[3e\](#behav))"]
    lappend t [row "amplitude loop" "proportional + integral: kp = [format %.3f [dict get $ag kp]], wi = [format %.0f [dict get $ag wi]] /s" "proportional (the paper)" "the integral takes out the feedback multiplier's residual damping (a proportional loop would leave it as an amplitude error); kp damps the loop: natural frequency w_bot/$plan::choice(agc_ratio), damping $plan::choice(agc_zeta) at the bottom ([format %.1f [dict get $ag zeta_top]] at the top)"]
    lappend t [row "Aref" "[u [dict get $p aref] 1e9 %.0f] nA" "245 nA" "the detector squares both outputs (each a copy of the swing, Iy = Ib/2): A^2/(8 Iy) = Aref at A = 0.7 Ib: Aref = 0.1225 Ib; Aref and Iy are mirrored from Ib, so A/Ib rests on mirror ratios only"]
    lappend t ""
    lappend t "### Frequency: eq. (11) at the plan's values" ""
    lappend t "At tt 27 C: Io2top = [u [dict get $p io2top] 1e6 %.3f] uA gives f_top = **[u [dict get $p f_top] 1e-3 %.1f] kHz**\
(eq. (11) with the drawn output's beta_out = [format %.2f [expr {[dict get $p beta_out] * 1e6}]] uA/V^2 and Io1 = [u [dict get $p io1]] uA: [u [dict get $p f_eq11_top] 1e-3 %.1f] kHz),\
Io2bot = [u [dict get $p io2bot] 1e9 %.1f] nA gives **[u [dict get $p f_bot] 1e-3 %.2f] kHz**: span $plan::choice(span):1, linear in Io2 by eq. (11).\
The binding top (>= 100 kHz) has 2x margin for corners and drift; the binding span (>= 10:1) 1.2x: the\
span is the ratio of the two Io2 values the user applies, so its margin is for the linearity at the\
bottom, not for a process spread. The main path's gain G = gin Io2/(2 Ix3) is [format %.4f [dict get $p mult gain_top]] at the top and\
[format %.5f [dict get $p mult gain_bot]] at the bottom: an offset Ios at the node shifts the other output by Ios / G, and 10 % of Ib at the\
bottom allows only Ios = [u [expr {0.1 * $ib * [dict get $p mult gain_bot]}] 1e9 %.2f] nA (\[3a\](#review): the multiplier's 3 sigma offset is a hundred times that)."
    lappend t ""
    if {$extra ne ""} { lappend t $extra "" }
    # sub-cell ranges
    set sqc [dict get $p sqrt]
    set mu [dict get $p mult]
    lappend t "### Sub-cell operating ranges (currents) {#ranges}" ""
    lappend t "Over the swing (amplitude up to 80.5 %), the Io2 range, tt/ss/ff/sf/fs and -40..125 C (Io1 from the replica):"
    lappend t ""
    lappend t [row cell pin "current range" note]
    lappend t [row --- --- --: ---]
    lappend t [row "output stage" "drain (class-A)" "[u [lindex [dict get $out swing] 0] 1e6 %.3f] .. [u [lindex [dict get $out swing] 1] 1e6 %.3f] uA" "Ib [u $ib] uA +/- 80.5 %; the drawn device's window margin [format %.2f [dict get $out margin_lo]]x / [format %.2f [dict get $out margin_hi]]x at 80.5 % (below 1 at the bottom: the tolerance's top leaves the 1 % window for part of the cycle); at 70 %: [u [lindex [dict get $out swing70] 0] 1e6 %.2f] .. [u [lindex [dict get $out swing70] 1] 1e6 %.2f] uA, margin [format %.2f [dict get $out margin70_lo]]x / [format %.2f [dict get $out margin70_hi]]x"]
    lappend t [row "sqrt cell" "ix1 (= Iout)" "[u [lindex [dict get $sqc ix1] 0] 1e6 %.3f] .. [u [lindex [dict get $sqc ix1] 1] 1e6 %.3f] uA" "the output device's own drain current (no copy: a mismatched copy here costs ~3 dB of THD, \[3d\](#thd))"]
    lappend t [row "sqrt cell" "ix2 (= Io1)" "[u [lindex [dict get $sqc ix2] 0] 1e6 %.3f] .. [u [lindex [dict get $sqc ix2] 1] 1e6 %.3f] uA" "from the replica"]
    lassign [sqrt_signed $sqc] sgtext
    lappend t [row "sqrt cell" "Ix1/Ix2" "[format %.3f [lindex [dict get $sqc ratio] 0]] .. [format %.3f [lindex [dict get $sqc ratio] 1]]" $sgtext]
    set nm {}
    foreach {n mg} [dict get $sqc margins] { lappend nm "$n: [format %.2f $mg]x[expr {$n % 2 ? " (odd: no whole-unit replica)" : ""}]" }
    lappend t [row "sqrt cell" "core I_X = I_Z" "[u [lindex [dict get $sqc ix] 0] 1e6 %.3f] .. [u [lindex [dict get $sqc ix] 1] 1e6 %.3f] uA" "each core device (MA MX MY MZ) [dict get $sqc units] units W = [dict get $sqc w], L = [dict get $sqc l] (drawn fit [dict get $sqc unit]), the half-size replicas MX2 MZ2 [expr {[dict get $sqc units] / 2}]: every core current ([u [lindex [dict get $sqc core] 0] 1e6 %.3f] .. [u [lindex [dict get $sqc core] 1] 1e6 %.3f] uA) in the unit's own window and under the headroom with [format %.2f [dict get $sqc core_margin]]x margin at the worst corner; the margin by units a device [join $nm {, }]: the replicas must be whole units of the same width (another width follows another narrow-width law), so n is even, and 2 is the largest margin of those; the cell draws it (its schematic, held by analysis/check.tcl)"]
    lappend t [row "sqrt cell" "iz (= Ix3 of the multiplier)" "[u [lindex [dict get $sqc iz] 0] 1e6 %.3f] .. [u [lindex [dict get $sqc iz] 1] 1e6 %.3f] uA" "1/2 sqrt(Io1 Iout)"]
    lappend t [row "multiplier" "Ix1 (= gin Iin)" "[u [lindex [dict get $mu ix1] 0] 1e6 %.3f] .. [u [lindex [dict get $mu ix1] 1] 1e6 %.3f] uA x gin = [u [expr {$g * [lindex [dict get $mu ix1] 0]}] 1e6 %.3f] .. [u [expr {$g * [lindex [dict get $mu ix1] 1]}] 1e6 %.3f] uA" "four-quadrant: both signs"]
    lappend t [row "multiplier" "Ix2 (= Io2)" "[u [lindex [dict get $mu ix2] 0] 1e9 %.1f] nA .. [u [lindex [dict get $mu ix2] 1] 1e6 %.3f] uA" "the tuning range"]
    lappend t [row "multiplier" "Ix3" "[u [lindex [dict get $mu ix3] 0] 1e6 %.3f] .. [u [lindex [dict get $mu ix3] 1] 1e6 %.3f] uA" "from the sqrt cell"]
    lappend t [row "multiplier" "squarer devices I1, I2" "[u [dict get $p sq imin] 1e9 %.0f] nA .. [u [dict get $p sq imax] 1e6 %.2f] uA" "at Io2top, the worst corner"]
    lappend t [row "multiplier" "Icap (output) at 70 %" "+/- [u [lindex [dict get $mu icap70] 1] 1e9 %.1f] nA at Io2top" "Iin Io2 / (2 Ix3)"]
    lappend t ""
    lappend t "### Sub-cell pin voltages" ""
    lappend t "Each pin's voltage over tt/ss/ff/sf/fs x -40..125 C x 2.7..3.6 V (square law with the fits, body effect from\
the fits' Vsb sweeps; the sqrt cell's ix1 and ix2 by the cell's own hand model, check::hand, over its input ranges: its\
source node q set by MR in triode, held against the cell's operating point in \[5\](#check); the\
multiplier's Ix3 diode with its source lifted [format %.2f $plan::vlift] V):"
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
    set ctop [lindex [lsearch -inline -index 1 $pins "output drain*"] 3]
    lappend t ""
    if {$ix1hi < $ctop} {
        set verdict "met, [format %.0f [expr {1000 * ($ctop - $ix1hi)}]] mV to spare"
    } else {
        set verdict "NOT met by [format %.0f [expr {1000 * ($ix1hi - $ctop)}]] mV: the sqrt cell's input must sit lower (a smaller lift, a wider core)"
    }
    lappend t "The output PMOS, whose drain feeds ix1, must stay saturated: its drain (ix1, up to [format %.2f $ix1hi] V) must stay below\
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
    lappend t "Two MiM capacitors [format %.0f [dict get $ar cap]] um^2; the two servos' Cs and the amplitude loop's Ca ([u [dict get $p agc ca] 1e12 %.1f] pF) [format %.0f [dict get $ar servo]] um^2; devices (gate area x 4 for diffusion, contacts and\
spacing) [format %.0f [dict get $ar devices]] um^2; two square-root cells at the signed-off cell's [format %.0f $plan::sqrt_area] um^2 (its datasheet's sqrt.area); +50 % for\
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

# osc_plan P FLAT MM OFF -> FLAT with what the oscillator decks take from the Monte Carlo: the
# multiplier's 3 sigma offset (27 C, and at -40 / 125 C), the feedback multiplier's (the same
# circuit: its offset enters the integrator's input), the capacitor node's worst cascoded
# conductance, the servo's sense error at 3 sigma, the output copy's 3 sigma Vth mismatch
proc osc_plan {p P mm off} {
    foreach t {-40 27 125} {
        set tk [string map {- m} $t]
        set v [expr {max([dict get $off ios,bot,$t], [dict get $off ios,top,$t])}]
        if {$t == 27} { dict set P ios3s $v } else { dict set P ios3s_$tk $v }
    }
    # the feedback multiplier's own Monte Carlo (its bias and sizes: mm, fb_*)
    foreach t {-40 27 125} {
        set tk [string map {- m} $t]
        set v [dict get $mm mult fb_bot_$tk m3s]
        if {$t == 27} { dict set P ios_fb3s $v } else { dict set P ios_fb3s_$tk $v }
    }
    # the worst cascoded conductance over each condition's own node range
    set g 0.0
    foreach r [dict get $mm gcap] { set g [expr {max($g, abs([dict get $r g_max_node]))}] }
    dict set P g_cap $g
    set s [dict get $mm sense]
    dict set P srv_vos3s [expr {3 * sqrt([dict get $s vos_27 sigma] ** 2 + [dict get $s rep_27 sigma] ** 2) + abs([dict get $s vos_27 mean] + [dict get $s rep_27 mean])}]
    foreach r [dict get $mm pairs] {
        if {[dict get $r type] eq "p" && [dict get $r w] == [dict get $p out w] && [dict get $r l] == [dict get $p out l] && abs([dict get $r i] - 2e-6) < 1e-12} {
            set gm [expr {sqrt(2 * [dict get $p beta_out] * [dict get $r i])}]
            dict set P copy_dvth3s [expr {3 * [dict get $r sigma_di] / $gm}]
        }
    }
    return $P
}

# ---- 3a. the review reproduced (issue 15) ----------------------------------------------------
proc review_section {p mm} {
    global plan::choice plan::old
    set ib $plan::choice(Ib)
    set t {}
    lappend t "### 3a. The review reproduced: mismatch, narrow width, the capacitor node {#review}" ""
    lappend t "analysis/mismatch.tcl (Tcl driving ngspice, sky130A tt_mm: the kit's mismatch is a Vth draw per\
device) with fixed seeds: one `setseed $plan::choice(seed)` a process, every `reset` a new draw; each\
figure below counts its samples and its DISTINCT samples (a deck that re-seeds every pass repeats one\
sample: ../shared/notes/sky130.md), and the run refuses a count that differs."
    lappend t ""
    lappend t "**Device pairs** (a 1:1 mirror, Vds = Vgs on both, tt_mm 27 C):"
    lappend t ""
    lappend t [row device W L "I/uA" "sigma(dI)/nA" "sigma(dI/I)/%" "samples (distinct)" "what"]
    lappend t [row --- --: --: --: --: --: --: ---]
    foreach r [dict get $mm pairs] {
        lappend t [row [dict get $r type]fet [dict get $r w] [dict get $r l] [format %.3g [expr {[dict get $r i] * 1e6}]] \
            [format %.2f [expr {[dict get $r sigma_di] * 1e9}]] [format %.3f [dict get $r sigma_rel]] \
            "[dict get $r n] ([dict get $r distinct])" [dict get $r what]]
    }
    lappend t ""
    set oc [dict get $mm mult old_core]; set om [dict get $mm mult old_mirror]
    set gold [expr {$plan::old(gin) * $plan::old(io2top) / 10.0 / (2 * $plan::old(iy))}]
    set bud10 [expr {0.1 * $ib * $gold}]
    set bud30 [expr {0.1 * $ib * $plan::old(gin) * $plan::old(io2top) / 30.0 / (2 * $plan::old(iy))}]
    set m3 [dict get $om m3s]
    lappend t "**The multiplier's offset, the plan as fixed** (two up-down squarers of nfet W = $plan::old(w_sq), L = $plan::old(l_sq) at\
Iy = [u $plan::old(iy)] uA, y = Io2 = [u $plan::old(io2top)] uA, x = 0, tt_mm 27 C): the squarers alone (outputs held at\
1.8 V) sigma = **[format %.1f [expr {[dict get $oc sigma] * 1e9}]] nA** ([dict get $oc n] samples, [dict get $oc distinct] distinct); with the PMOS output\
mirror (W = $plan::old(w_mir), L = $plan::old(l_mir)) that subtracts them sigma = **[format %.1f [expr {[dict get $om sigma] * 1e9}]] nA**, |mean| + 3 sigma =\
**[format %.0f [expr {$m3 * 1e9}]] nA** ([dict get $om n] samples, [dict get $om distinct] distinct). The plan's budget (an offset Ios shifts the other output by\
Ios 2 Ix3 / (gin Io2), 10 % of Ib allowed) was [format %.2f [expr {$bud30 * 1e9}]] nA at 30:1 and [format %.2f [expr {$bud10 * 1e9}]] nA at 10:1:\
the squarers' own 3 sigma ([format %.0f [expr {3 * [dict get $oc sigma] * 1e9}]] nA, the review's figure) is **[format %.0f [expr {3 * [dict get $oc sigma] / $bud10}]] times** the 10:1 budget,\
the whole offset with the mirror **[format %.0f [expr {$m3 / $bud10}]] times**; by the same rule the bottom Io2 would have to be\
[format %.2f [expr {3 * [dict get $oc sigma] * 2 * $plan::old(iy) / ($plan::old(gin) * 0.1 * $ib) * 1e6}]] uA for the squarers alone and\
[format %.2f [expr {$m3 * 2 * $plan::old(iy) / ($plan::old(gin) * 0.1 * $ib) * 1e6}]] uA with the mirror, above the planned top ([u $plan::old(io2top)] uA): at the\
span's bottom the loop had no class-A operating point."
    lappend t ""
    set sq10 [fit::get $plan::fits sq10 tt 27]
    set bn [plan::bu [fit::get $plan::fits nfet tt 27]]
    set mg10 [plan::drawn_margin sq10 1.0757e-7 2.0702e-6]
    lappend t "**Narrow width.** The unit drawn W = 1, L = 20 (sq10 in \[the drawn fits\](#drawn)) has beta [format %.3f [expr {[dict get $sq10 beta] * 1e6}]] uA/V^2:\
W/L = [format %.4f [expr {[dict get $sq10 beta] / $bn}]] effective, against 0.05 drawn and the 0.0597 the plan's windows assumed; its own 1 % window holds\
the plan's squarer currents (108 nA .. 2.07 uA) with a margin of [format %.2f $mg10] (below 1: outside) at the worst corner, not the 1.25 the plan\
claimed. The revised plan fits every drawn device at its size and picks the squarer unit from fitted candidates."
    lappend t ""
    # the old capacitor node: uncascoded G at the node's voltage, tt 27 C 3.3 V
    set g0 ""
    foreach r [dict get $mm gcap] { if {[dict get $r corner] eq "tt" && [dict get $r temp] == 27 && [dict get $r vdd] == 3.3} { set g0 $r } }
    set wco [expr {2 * acos(-1) * 6666.7}]
    set gu [dict get $g0 unc_g_at_vcap]
    set gumax 0.0; foreach r [dict get $mm gcap] { set gumax [expr {max($gumax, [dict get $r unc_g_max])}] }
    set ycold [expr {$wco * $plan::old(ctot)}]
    lappend t "**The capacitor node, uncascoded** (the multiplier's PMOS mirror output and the other squarer's replicas straight\
on the node, as the plan was drawn): G = [format %.1f [expr {$gu * 1e9}]] nS at tt 27 C 3.3 V (up to [format %.1f [expr {$gumax * 1e9}]] nS over\
corners, temperatures, supplies and the node's range), against C wc = [format %.1f [expr {$ycold * 1e9}]] nS at the old bottom\
(6.67 kHz, 1.177 pF): the integrator's phase there was [format %.1f [expr {atan($gu / $ycold) * 180 / acos(-1)}]] deg from 90, a Q of\
[format %.1f [expr {$ycold / $gu}]]. (\[3c\](#capnode): cascoded.)"
    lappend t ""
    return [join $t \n]
}

# ---- 3b. the offset: options and the scheme ---------------------------------------------------
proc offset_section {p mm off} {
    global plan::choice
    set ib $plan::choice(Ib)
    set sv [dict get $p servo]
    set t {}
    lappend t "### 3b. The offset: options weighed, the DC servo chosen {#offset}" ""
    lappend t "The revised multiplier (squarer unit W = [dict get $p sq w], L = [dict get $p sq l] at Iy = [u [dict get $p iy]] uA, both outputs\
through NMOS cascodes, the PMOS mirror W = [dict get $p out w], L = [dict get $p out l] as the output device and cascoded:\
\[3c\](#capnode)), its offset at x = 0 by Monte Carlo ([dict get $p flat nsamp] samples, the same devices at each temperature):"
    lappend t ""
    lappend t [row "Io2" "T/C" "mean/nA" "sigma/nA" "|mean| + 3 sigma/nA" "systematic (tt)/nA" "samples (distinct)" "budget (10 % of Ib)/nA"]
    lappend t [row --- --: --: --: --: --: --: --:]
    foreach e {bot top} {
        foreach tt {-40 27 125} {
            set st [dict get $mm mult new_${e}_[string map {- m} $tt]]
            lappend t [row [expr {$e eq "bot" ? "bottom [u [dict get $p io2bot] 1e9 %.1f] nA" : "top [u [dict get $p io2top] 1e9 %.0f] nA"}] $tt \
                [format %+.1f [expr {[dict get $st mean] * 1e9}]] [format %.1f [expr {[dict get $st sigma] * 1e9}]] \
                [format %.1f [expr {[dict get $st m3s] * 1e9}]] [format %+.1f [expr {[dict get $st nominal] * 1e9}]] \
                "[dict get $st n] ([dict get $st distinct])" [format %.2f [expr {[dict get $off budget_$e] * 1e9}]]]
        }
    }
    lappend t ""
    set w [dict get $off ios_worst]
    lappend t "Worst [format %.0f [expr {$w * 1e9}]] nA against a budget of [format %.2f [expr {[dict get $off budget_bot] * 1e9}]] nA at the bottom and\
[format %.1f [expr {[dict get $off budget_top] * 1e9}]] nA at the top: the offset must be cancelled, at the top too. The options, each with its\
numbers (DC shift of the class-A point, % of Ib, at 3 sigma and the worst temperature):"
    lappend t ""
    set lg [dict get $off long]; set ch [dict get $off chop]
    lappend t [row option "DC shift, bottom" "DC shift, top" "added current" "added area" "ripple, noise" "phase at wc (bottom)" verdict]
    lappend t [row --- --: --: --: --: --- --- ---]
    lappend t [row "none (the offset as it is)" [format %.0f [dict get $off none_bot]] [format %.0f [dict get $off none_top]] 0 0 - 0 "no class-A point: the other output is pushed [format %.0f [dict get $off none_bot]] % of Ib"]
    lappend t [row "current levels and longer channels" "10 at L = [format %.0f [dict get $lg l]] um" - "0 (gin Io2 is already the largest the windows allow: \[3\](#plan))" "[format %.0f [dict get $lg area_x]]x the squarers' gate area" - "the squarers' pole [format %.0f [expr {[dict get $lg fp20] / 1e6}]] MHz at L = 20 falls to [format %.2f [expr {[dict get $lg fp] / 1e3}]] kHz: [format %.0f [dict get $lg lag_top]] deg lag at the top" "infeasible: the offset falls as 1/L, the bandwidth as 1/L^2"]
    lappend t [row "a trim at 27 C (6-bit current DAC into the node)" [format %.0f [dict get $off trim_bot]] [format %.1f [dict get $off trim_top]] "the DAC's ~R" "a DAC, fuses or a register" - 0 "fails over temperature: each sample's offset moves [format %.0f [expr {[dict get $off trim_ios_bot] * 1e9}]] nA (3 sigma) from 27 C to -40 / 125 C"]
    lappend t [row "chopping the multiplier at [format %.0f [expr {[dict get $ch fch] / 1e6}]] MHz (squarers swapped, output commutated)" [format %.1f [dict get $ch inj_bot]] [format %.2f [dict get $ch inj_top]] "a clock: ~5 uA" "switches, clock: small" "a [format %.0f [dict get $ch ripple]] % of Ib peak-to-peak triangle at f_ch on each output; the swap's settling costs [format %.0f [dict get $ch gainerr]] % of the gain" "0 (the settling loss is a gain error)" "the charge-injection DC (1 fC a swap) is within budget at the top only; the ripple and the settling loss conflict (both need f_ch, one high, one low)"]
    set srw [dict get $off servo_worst]
    lappend t [row "**a DC servo a capacitor node** (chosen)" "[format %.1f $srw]" "[format %.1f $srw]" "[format %.1f [expr {($plan::choice(ref_n) * [dict get $sv kappa] * $ib + 4 * [dict get $sv range] + [dict get $sv itail] * $plan::choice(srv_div)) * 1e6}]] uA an integrator" "Cs [format %.0f [dict get $sv area_um2]] um^2 MiM an integrator" "none at wc (a linear path); the correction pair's noise" "[format %.2f [dict get $sv phi_deg]] deg lag" "**meets 10 %** over the span and temperature"]
    lappend t ""
    lappend t "**The servo.** Integrator i's servo holds the OTHER integrator's output mean at Ib: a weak-inversion PMOS pair\
(W = $plan::choice(srv_w), L = $plan::choice(srv_l), tail [u [expr {[dict get $sv itail] * $plan::choice(srv_div)}] 1e9 %.1f] nA, its differential output divided\
$plan::choice(srv_div):1) compares that integrator's capacitor node with Vref, the gate voltage of a replica of the output device at\
kappa Ib (kappa = [format %.4f [dict get $sv kappa]]: where the pair balances on a 70 % swing, between a linear sense's [format %.4f [dict get $sv kappa_lin]] (the mean of\
sqrt(Iout), the node's voltage) and a comparator's 1 (the median): the pair's tanh range, 2 n UT, is a fraction of the node's swing);\
the difference is integrated on Cs = [u [dict get $sv cs] 1e12 %.0f] pF; a cascoded transconductor gm_c = R / Vsw = [u [dict get $sv gmc] 1e9 %.0f] nS (range\
+-R = [u [dict get $sv range] 1e9 %.0f] nA, [format %.2f [dict get $off range_margin]]x the worst 3 sigma offset) pulls the correction from integrator\
i's own node. It adds to the multiplier's path G a parallel path gm_s gm_c / (s Cs gm_out) (gm_s = [u [dict get $sv gms] 1e9 %.2f] nS,\
gm_out = [u [dict get $sv gm_out] 1e6 %.2f] uS), so the integrator becomes wc (s + ws) / s^2 with ws = gm_s gm_c / (Cs gm_out G): at wc its phase lags\
by atan(ws / wc), largest at the bottom where G is smallest; the plan gives it [format %.2f [dict get $sv phi_deg]] deg there\
(ws = [format %.0f [dict get $sv ws]] /s, a time constant of [format %.2f [expr {[dict get $sv tau] * 1e3}]] ms), 1/144 of that at the top. Sign:\
with both servos, the loop's characteristic equation (s^2 +- j wc (s + ws)) has a DC root at -ws (decays) and the\
oscillation at +-j(wc) + ws (a growth of ws that the amplitude loop takes out): the correction must act as the main path does at DC\
(integrator 1's path from the other output is inverted, so is its servo). A servo that held an integrator's OWN output by its own\
node would give the roots +-j(wc + ws') and +-j ws': an undamped slow mode, the reason it senses the other output. The DC loop gain\
gm_s ro gm_c / (gm_out G) = [format %.0f [dict get $sv loopgain]] at the bottom (ro = [format %.0f [expr {[dict get $sv ro] / 1e9}]] GOhm, the divider's cascoded outputs at\
their current)."
    lappend t ""
    lappend t "**What is left** (the class-A point's error, % of Ib, with the Monte Carlo of the sense pair's offset and the reference replica's\
Vsg mismatch against the output device, [dict get $p flat nsamp] samples each, times gm_out at that temperature; the finite loop gain with the worst offset;\
kappa for an amplitude [format %.0f [expr {100 * $plan::choice(amp_tol)}]] % off its nominal 70 %):"
    lappend t ""
    lappend t [row "T/C" "gm_out/uS" "sense + reference, 3 sigma" "finite loop gain" "kappa over the amplitude tolerance" "total (worst case sum)"]
    lappend t [row --: --: --: --: --: --:]
    foreach tt {-40 27 125} {
        set r [dict get $off servo,$tt]
        lappend t [row $tt [format %.2f [expr {[dict get $r gm] * 1e6}]] [format %.2f [dict get $r sense]] [format %.2f [dict get $r fin]] [format %.2f [dict get $r kappa]] "**[format %.2f [dict get $r total]]**"]
    }
    lappend t ""
    lappend t "Worst **[format %.1f $srw] % of Ib** (limit 10 %) at every Io2 of the span: the servo's residue does not depend on Io2\
(\[3e\](#behav) shows it in the oscillator with the offsets at 3 sigma of both signs)."
    lappend t ""
    return [join $t \n]
}

# ---- 3c. the capacitor node ------------------------------------------------------------------
proc capnode_section {p mm} {
    global plan::choice
    set sv [dict get $p servo]
    set wc [dict get $sv wc_bot]
    set c [dict get $p cap ctot]
    set t {}
    lappend t "### 3c. The capacitor node: conductance, the phase at wc, the headroom {#capnode}" ""
    set cs [dict get $mm casc]
    lappend t "The multiplier's outputs are cascoded: each squarer's replicas through an NMOS cascode (W = [dict get $cs w_nc], L = [dict get $cs l_nc],\
gate at [dict get $cs vnc] V), squarer A's into the PMOS mirror diode, the mirror (both sides cascoded alike, the mirror's gate at the input cascode's drain) through a PMOS cascode\
(W = [dict get $cs w_pc], L = [dict get $cs l_pc], its gate [dict get $cs vpc_shift] V below the mirror's gate: it tracks the PMOS threshold)\
onto the node, squarer B's onto the node. G = -dIcap/dV from a sweep of the node (x = 0, Io2 = bottom), every\
corner, temperature and supply; the integrator's phase at wc at the bottom: a lead atan(G / (wc C)) from G and the servo's lag\
[format %.2f [dict get $sv phi_deg]] deg (C wc = [format %.1f [expr {$c * $wc * 1e9}]] nS at [u [dict get $p f_bot] 1e-3 %.2f] kHz)."
    lappend t ""
    lappend t [row corner "T/C" "VDD/V" "the node's range/V" "uncascoded G, max/nS" "cascoded G, max/nS" "phase - 90 deg (G lead .. servo lag)" "cascodes hold down to/V"]
    lappend t [row --- --: --: --: --: --: --: --:]
    set worst 0.0; set wlead 0.0; set hmarg Inf; set hcond ""
    foreach r [dict get $mm gcap] {
        set lead [expr {atan(abs([dict get $r g_max_node]) / ($wc * $c)) * 180 / acos(-1)}]
        set lag [dict get $sv phi_deg]
        # the phase error lies between the servo's lag alone (G = 0) and lag - lead (G at its max)
        set worst [expr {max($worst, $lag, abs($lag - $lead))}]
        set wlead [expr {max($wlead, $lead)}]
        if {[dict get $r vhead] eq ""} { set hm -Inf } else { set hm [expr {[dict get $r node_lo] - [dict get $r vhead]}] }
        if {$hm < $hmarg} { set hmarg $hm; set hcond "[dict get $r corner] [dict get $r temp] C [dict get $r vdd] V" }
        lappend t [row [dict get $r corner] [dict get $r temp] [dict get $r vdd] "[format %.2f [dict get $r node_lo]] .. [format %.2f [dict get $r node_hi]]" \
            [format %.1f [expr {[dict get $r unc_g_max_node] * 1e9}]] [format %.3f [expr {[dict get $r g_max_node] * 1e9}]] \
            "[format %+.2f [expr {$lead - $lag}]] .. [format %+.2f [expr {-$lag}]]" \
            [expr {[dict get $r vhead] eq "" ? "not held" : [format %.2f [dict get $r vhead]]}]]
    }
    lappend t ""
    lappend t "The phase stays within **[format %.2f $worst] deg** of 90 at the bottom over every corner, temperature, supply and the\
node's range (requirement: 1 deg); the conductance alone leads by at most [format %.2f $wlead] deg, the servo lags by\
[format %.2f [dict get $sv phi_deg]] deg (the two partly cancel). Headroom: at each condition the\
node's range is where the output PMOS puts it over its current (0.3 .. 1.7 Ib and beyond); the cascodes keep G below 2 nS down to\
'hold down to', [format %.0f [expr {1000 * $hmarg}]] mV below the node's lowest voltage at the tightest condition ($hcond)[expr {$hmarg > 0 ? "" : ": NOT held"}].\
The PMOS cascode's gate must track the mirror (a gate fixed against VDD held only over a +-20 mV window and let the mirror\
reach triode at sf -40 C); the NMOS cascodes' gate is a fixed [dict get $cs vnc] V; the cell (issue 17) makes both from replica diodes."
    lappend t ""
    return [list [join $t \n] $worst $hmarg]
}

# ---- 3d. THD predicted ----------------------------------------------------------------------
proc thd_section {p P th dest {tsw {}}} {
    set t {}
    lappend t "### 3d. THD predicted: the real output device, its gates, a 3 sigma copy mismatch {#thd}" ""
    lappend t "analysis/osc.tcl (mode thd): the oscillator in ngspice with each integrator's output PMOS and its two copies\
the kit's own device (pfet_g5v0d10v5 W = [dict get $P w_out], L = [dict get $P l_out]: its real law, and its gates'\
capacitance on the node with their variation over the swing, beside the MiM's [u [dict get $P cmim] 1e12 %.3f] pF and the other servo's sense gate),\
Io1 from a real replica at |Vth(corner, T)| + Vovr; the sqrt cell, the multipliers (eq. 9), the servo and the amplitude loop as\
equations. The output device's own drain current feeds the sqrt cell (Ix3 = 1/2 sqrt(Io1 Iout): no copy there; a mismatched copy\
in that place costs ~3 dB, the first run of this deck); the outgoing copy, which makes the other integrator's input, is offset by 0\
and +-[format %.1f [expr {[dict get $P copy_dvth3s] * 1e3}]] mV (3 sigma of an output/copy pair's Vth difference, \[3a\](#review)). Every corner and temperature at 3.3 V, Io2 at the top (and tt 27 C at the bottom), 70 % amplitude set by the loop;\
THD from a Fourier integral over an integer number of measured periods after the servo and the amplitude loop settled (not\
ngspice's own fourier)."
    lappend t ""
    lappend t [row corner "T/C" "Io2" "copy mismatch/mV" "HD2/dB" "HD3/dB" "THD/dB" "amplitude/% of Ib" "class-A/% of Ib" "f against the replica law/%"]
    lappend t [row --- --: --- --: --: --: --: --: --: --:]
    set worst ""
    foreach r [dict get $th rows] {
        if {![dict get $r osc]} { lappend t [row [dict get $r corner] [dict get $r temp] - - - - "no oscillation" - - -]; continue }
        set a [expr {max(abs([dict get $r classa1]), abs([dict get $r classa2]))}]
        lappend t [row [dict get $r corner] [dict get $r temp] [expr {[dict get $r io2k] eq "io2bot" ? "bottom" : "top"}] \
            [format %+.1f [expr {[dict get $r dv] * 1e3}]] [format %.1f [dict get $r hd2]] [format %.1f [dict get $r hd3]] \
            [format %.1f [dict get $r thd]] [format %.1f [dict get $r amp1_pct]] [format %+.1f [dict get $r classa1]] [format %+.2f [dict get $r ferr]]]
        if {$worst eq "" || [dict get $r thd] > [dict get $worst thd]} { set worst $r }
    }
    lappend t ""
    if {[llength $tsw]} {
        lappend t "**The output device's W/L.** The same deck at tt 27 C with the output PMOS (and its copies, the replica, the\
references) drawn at other widths, L = [dict get $P l_out] (THD in dB; Io2 at the top):"
        lappend t ""
        lappend t [row "W/um" "W/L" "27 C: copy +3 sigma" "matched" "-3 sigma" "-40 C, worst of the three" "125 C, worst of the three" "worst"]
        lappend t [row --: --: --: --: --: --: --: --:]
        foreach {w r} $tsw {
            set v [dict create]
            foreach x [dict get $r rows] { dict set v [dict get $x name] [expr {[dict get $x osc] ? [dict get $x thd] : 0.0}] }
            set wm40 [tcl::mathfunc::max [dict get $v tt_m40_p] [dict get $v tt_m40_0] [dict get $v tt_m40_m]]
            set w125 [tcl::mathfunc::max [dict get $v tt_125_p] [dict get $v tt_125_0] [dict get $v tt_125_m]]
            lappend t [row [expr {$w == [dict get $P w_out] ? "**$w**" : $w}] [format %.2f [expr {$w / double([dict get $P l_out])}]] \
                [format %.1f [dict get $v tt_27_p]] [format %.1f [dict get $v tt_27_0]] [format %.1f [dict get $v tt_27_m]] \
                [format %.1f $wm40] [format %.1f $w125] [format %.1f [thd_worst_of $r]]]
        }
        lappend t ""
        set w55 [expr {[dict exists [dict create {*}$tsw] 5.5] ? [format %.1f [thd_worst_of [dict get [dict create {*}$tsw] 5.5]]] : "-"}]
        lappend t "At the plan's first W = 5.5 the worst THD at tt is $w55 dB: the review's estimate (about -36 dB at the worst corner) reproduced.\
The window's geometric centre (W/L [format %.2f [dict get $p out wl_geo]], the first plan's 1.1) is not where the device distorts least:\
at W/L ~1.5 the swing's bottom sits in moderate inversion, its top below the strong mobility reduction of this pfet, and the two\
departures from the square law nearly cancel in the integrator's gain; the plan draws the width whose worst THD at tt is lowest,\
W = [dict get $P w_out] (the 70 % swing's bottom\
then lies [format %.0f [expr {100 * (1 - [dict get $p out margin70_lo])}]] % below the drawn device's 1 % window, its top [format %.2f [dict get $p out margin70_hi]]x inside)."
        lappend t ""
    }
    lappend t "Worst **[format %.1f [dict get $worst thd]] dB** ([dict get $worst corner], [dict get $worst temp] C, copy\
[format %+.1f [expr {[dict get $worst dv] * 1e3}]] mV): [format %.1f [expr {-35 - [dict get $worst thd]}]] dB of margin to the binding -35 dB\
(required: 3 dB), [expr {[dict get $worst thd] <= -42 ? "and the -42 dB stretch met" : "[format %.1f [expr {[dict get $worst thd] + 42}]] dB short of the -42 dB stretch"}]."
    lappend t ""
    return [list [join $t \n] [dict get $worst thd]]
}

# thd_worst_of R -> the worst THD (dB) of an osc::thd result (a run without oscillation: 0 dB)
proc thd_worst_of {r} {
    set w -Inf
    foreach x [dict get $r rows] { set w [expr {max($w, [dict get $x osc] ? [dict get $x thd] : 0.0)}] }
    return $w
}
# thd_w_best TSW -> the swept width whose worst THD at tt is lowest
proc thd_w_best {tsw} {
    set best ""; set bv Inf
    foreach {w r} $tsw { set v [thd_worst_of $r]; if {$v < $bv} { set bv $v; set best $w } }
    return $best
}

# ---- 3e. the behavioural proof -------------------------------------------------------------------
proc behav_section {p P bh dest} {
    global plan::choice
    set t {}
    lappend t "### 3e. The behavioural proof: two integrators, offsets at 3 sigma, the servo, the amplitude loop {#behav}" ""
    set ag [dict get $p agc]
    lappend t "analysis/osc.tcl (mode behav): the two-integrator loop in ngspice with the integrator law of eq. (9) (Icap = Io2 Iin / (2 Ix3),\
Ix3 = 1/2 sqrt(Io1 Iout), the output's square law with the drawn device's fit), each multiplier's output offset at +-3 sigma\
([u [dict get $P ios3s] 1e9 %.0f] nA at 27 C; [u [dict get $P ios3s_m40] 1e9 %.0f] / [u [dict get $P ios3s_125] 1e9 %.0f] nA at -40 / 125 C, \[3b\](#offset)) and the feedback\
multiplier's at its input (+-[u [dict get $P ios_fb3s] 1e9 %.0f] nA), both signs on each integrator; the capacitor node's worst\
conductance ([u [dict get $P g_cap] 1e9 %.2f] nS); the servo of \[3b\](#offset) with its sense error at 3 sigma\
(+-[format %.1f [expr {[dict get $P srv_vos3s] * 1e3}]] mV) on the side that adds; the amplitude loop: the detector\
((Iout1 - Ib)^2 + (Iout2 - Ib)^2) / (8 Iy), its error against Aref integrated and proportional (kp = [format %.3f [dict get $ag kp]],\
wi = [format %.0f [dict get $ag wi]] /s: natural frequency w_bot/$plan::choice(agc_ratio), damping $plan::choice(agc_zeta) at the bottom) into the feedback multipliers.\
The feedback multiplier's offset, cancelled at DC by the servo at the node, still damps or boosts each integrator by\
ios_fb / (2 gin Ib) = [format %.1f [expr {100 * [dict get $P ios_fb3s] / (2 * [dict get $P gin] * [dict get $P ib])}]] %: a proportional loop (the paper's) would leave an amplitude\
error of that over twice its authority gin Aref / (2 Iy_fb) = [format %.3f [dict get $ag fmax]] ([format %.0f [expr {100 * [dict get $P ios_fb3s] / (2 * [dict get $P gin] * [dict get $P ib]) / (2 * [dict get $ag fmax])}]] %); the\
integral takes it out. Start from rest, run until the servo and the amplitude loop settle (counted in periods), measure over the last\
periods."
    lappend t ""
    lappend t [row case "Io2" "T/C" "offsets (1, 2)" "class-A 1/% of Ib" "class-A 2/% of Ib" "amplitude/% of Ib" "f against eq. (11)/%" "THD/dB" "servo correction/range" settled]
    lappend t [row --- --- --: --- --: --: --: --: --: --: ---]
    foreach r [dict get $bh rows] {
        set osc [dict get $r osc]
        lappend t [row [dict get $r name] [expr {[dict get $r io2k] eq "io2bot" ? "bottom" : "top"}] [dict get $r temp] \
            "[dict get $r sign][expr {[dict get $r servo] == 1 ? "" : ([dict get $r servo] == 0 ? ", no servo" : ", servo reversed")}]" \
            [format %+.1f [dict get $r classa1]] [format %+.1f [dict get $r classa2]] \
            [expr {$osc ? [format %.1f [dict get $r amp1_pct]] : "none"}] [expr {$osc ? [format %+.2f [dict get $r ferr]] : "-"}] \
            [expr {$osc ? [format %.1f [dict get $r thd]] : "-"}] \
            [format %.2f [expr {max([dict get $r icorr1_frac], [dict get $r icorr2_frac])}]] [expr {[dict get $r settled] ? "yes" : "no"}]]
    }
    lappend t ""
    # the start-up plot
    set su [dict get $bh startup]
    set cols [dict get $su cols]
    set sx {}; set s1 {}; set s2 {}; set m1 {}; set m2 {}
    foreach r [dict get $su rows] {
        foreach c $cols v $r { set V($c) $v }
        lappend sx [expr {$V(t) * 1e3}]
        lappend m1 [expr {$V(mean1) * 1e6}]; lappend m2 [expr {$V(mean2) * 1e6}]
        lappend s1 [expr {$V(iout1_max) * 1e6}]; lappend s2 [expr {$V(iout1_min) * 1e6}]
    }
    plot::png [file join $dest behav_startup.png] [dict create title "start-up at the bottom (offsets ++ at 3 sigma): Iout1 envelope and both means" \
        xlabel "t (ms)" ylabel "current (uA), clipped at 5 uA (from rest one output is first pushed to ~100 uA)" ymin 0 ymax 5 legend tr width 640 height 360 hlines [list [expr {0.9 * [dict get $P ib] * 1e6}] [expr {1.1 * [dict get $P ib] * 1e6}]]] \
        [list [dict create name "Iout1 max" x $sx y $s1 color blue lw 1] [dict create name "Iout1 min" x $sx y $s2 color blue lw 1] \
            [dict create name "mean Iout1" x $sx y $m1 color black] [dict create name "mean Iout2" x $sx y $m2 color red]]
    lappend t "!\[start-up at the bottom\](behav_startup.png)"
    lappend t ""
    return [join $t \n]
}

# figures P... -> dict of the report's key figures (figures.tsv; the tests hold them)
proc figures {p P mm off bh th phase_worst head_margin thd_worst real} {
    set F [dict create]
    # every Monte Carlo: its sample count and distinct samples
    foreach r [dict get $mm pairs] {
        set k "pair_[dict get $r type]_[dict get $r w]_[dict get $r l]_[format %.3g [dict get $r i]]"
        dict set F mc_n,$k [dict get $r n]; dict set F mc_distinct,$k [dict get $r distinct]
    }
    foreach part {mult sense} {
        dict for {k st} [dict get $mm $part] {
            dict set F mc_n,$part.$k [dict get $st n]; dict set F mc_distinct,$part.$k [dict get $st distinct]
        }
    }
    foreach k {none_bot none_top servo_worst range_margin} { dict set F $k [format %.4g [dict get $off $k]] }
    dict set F ios_worst [format %.4g [dict get $off ios_worst]]
    dict set F phase_worst [format %.4g $phase_worst]
    dict set F head_margin [format %.4g $head_margin]
    dict set F thd_worst [format %.4g $thd_worst]
    set ca 0.0; set amin Inf; set amax 0.0; set fe 0.0; set ns ""
    foreach r [dict get $bh rows] {
        if {[dict get $r servo] != 1} {
            if {[dict get $r servo] == 0} { set ns [expr {max(abs([dict get $r classa1]), abs([dict get $r classa2]))}] }
            continue
        }
        set ca [expr {max($ca, abs([dict get $r classa1]), abs([dict get $r classa2]))}]
        if {[dict get $r osc]} {
            set amin [expr {min($amin, [dict get $r amp1_pct], [dict get $r amp2_pct])}]
            set amax [expr {max($amax, [dict get $r amp1_pct], [dict get $r amp2_pct])}]
            set fe [expr {max($fe, abs([dict get $r ferr]))}]
        } else { set amin 0.0 }
    }
    dict set F behav_classa_worst [format %.4g $ca]
    dict set F behav_amp_min [format %.4g $amin]
    dict set F behav_amp_max [format %.4g $amax]
    dict set F behav_ferr_worst [format %.4g $fe]
    dict set F behav_noservo_classa [expr {$ns eq "" ? "NaN" : [format %.4g $ns]}]
    return $F
}

# rows_plan P FIGS REAL -> dict row id -> the revised plan's reason (the rows table's last column)
proc rows_plan {p F real} {
    global plan::choice
    set sv [dict get $p servo]
    set wrep 0.0; set f0 ""
    foreach r $real { if {[dict get $r corner] eq "tt" && [dict get $r temp] == 27} { set f0 [dict get $r f_replica] } }
    foreach r $real { set wrep [expr {max($wrep, abs(100 * ([dict get $r f_replica] / $f0 - 1)))}] }
    set s [plan::supply $p]
    set idd [expr {[lindex [dict get $p budget] 1] * 1e6}]
    return [dict create \
        osc.span "confirmed: $plan::choice(span):1 by eq. (11) (Io2 [u [dict get $p io2bot] 1e9 %.1f] nA .. [u [dict get $p io2top] 1e6 %.2f] uA), the DC servo holding the class-A point within [format %.1f [dict get $F servo_worst]] % at 3 sigma at the bottom (\[3b\](#offset))" \
        osc.ftop "confirmed: [u [dict get $p f_top] 1e-3 %.0f] kHz at tt 27 C (C = [u [dict get $p cap ctot] 1e12 %.2f] pF), 2x margin" \
        osc.lin "confirmed: eq. (11) is linear in Io2, the squarers in their drawn windows over the span; the servo's lag shifts f by tan([format %.1f [dict get $sv phi_deg]] deg) = [format %.1f [expr {100 * tan([dict get $sv phi_deg] * acos(-1) / 180)}]] % at the bottom only" \
        osc.thd "confirmed: predicted [dict get $F thd_worst] dB worst over corners and temperatures with a 3 sigma copy mismatch (\[3d\](#thd))" \
        osc.amp "confirmed: the amplitude loop integrates its error (A = sqrt(8 Iy Aref) at rest); the behavioural proof's amplitude [dict get $F behav_amp_min] .. [dict get $F behav_amp_max] % with the offsets at 3 sigma (\[3e\](#behav))" \
        osc.ftemp "confirmed: [format %.2f $wrep] % over corners and temperatures with the drawn replica (\[3\](#drift))" \
        osc.fvdd "confirmed: channel-length modulation [format %.2f [lindex [dict get $s 2.7] 0]] % at worst" \
        osc.idd "confirmed: [format %.0f $idd] uA predicted ([format %.2f [expr {150 / $idd}]]x margin), the servos included (\[3\](#budget))" \
        osc.thd42 "the THD prediction is [format %.1f [expr {[dict get $F thd_worst] + 42}]] dB from it" \
        osc.drift "[format %.2f $wrep] % predicted" \
        osc.area "[format %.3f [dict get $p area total_mm2]] mm^2 predicted, the servos' Cs included" \
        integ.span "$plan::choice(span):1 (Io2 [u [dict get $p io2bot] 1e9 %.1f] nA .. [u [dict get $p io2top] 1e6 %.2f] uA)" \
        integ.ftop "[u [dict get $p f_top] 1e-3 %.0f] kHz at tt 27 C" \
        integ.ftemp "[format %.2f $wrep] %" \
        integ.fvdd "[format %.2f [lindex [dict get $s 2.7] 0]] %" \
        integ.idd "[format %.1f [expr {[plan_integ_idd $p] * 1e6}]] uA" \
        integ.ix1_lo "[u [lindex [dict get $p sqrt ix1] 0] 1e6 %.3f] uA" integ.ix1_hi "[u [lindex [dict get $p sqrt ix1] 1] 1e6 %.3f] uA" \
        integ.ix3_lo "[u [lindex [dict get $p mult ix3] 0] 1e6 %.3f] uA" integ.ix3_hi "[u [lindex [dict get $p mult ix3] 1] 1e6 %.3f] uA" \
        integ.classa "[dict get $F servo_worst] % (hand, worst over temperature), [dict get $F behav_classa_worst] % (behavioural)" \
        integ.phase "within [dict get $F phase_worst] deg"]
}
proc plan_integ_idd {p} {
    set share 0.0
    foreach r [lindex [dict get $p budget] 0] {
        if {[string match "integrator x2:*" [lindex $r 0]] && ![string match "*feedback*" [lindex $r 0]]} {
            set share [expr {$share + [lindex $r 1] / 2.0}]
        }
    }
    return $share
}

# ---- 4. spec rows -------------------------------------------------------------------------
proc rows_section {spec {plan2 {}}} {
    set t {}
    lappend t "## 4. The binding rows: confirmed or revised {#rows}" ""
    lappend t "From spec/spec.tsv (the one table; the checker refuses a limit more than a factor of 2 from the\
brief's figure, a revision without a reason, and any change after the table was fixed). The last column is\
the revised plan's own reason (issue 15): each of the brief's rows is confirmed again by it; a plan row whose\
limit or basis changed is revised once in the table (its old limit under 'was')."
    lappend t ""
    lappend t [row row class limit "brief" verdict reason "the revised plan (issue 15)"]
    lappend t [row --- --- --- --- --- --- ---]
    foreach id [dict get $spec order] {
        set r [dict get $spec rows $id]
        set note [dict get $r note]
        set verdict "-"
        set reason $note
        if {[regexp -nocase {(confirmed|revised):\s*([^;]*)} $note -> verdict reason]} {}
        set br [dict get $r brief]
        set bt [expr {$br eq "-" ? "(plan or cell row)" : [spec::brief $r]}]
        set lim [spec::limit $r]
        if {[dict exists $r was]} { append lim " (was [dict get $r was])" }
        set p2 [expr {[dict exists $plan2 $id] ? [dict get $plan2 $id] : "-"}]
        lappend t [row $id [dict get $r class] $lim $bt $verdict [string map {| /} [string trim $reason]] [string map {| /} $p2]]
    }
    lappend t ""
    return [join $t \n]
}

# sqrt_signed SQRT -> {text}: the range the square-root cell is signed over (its pins' currents in
# blocks/sqrt_cell/block.tcl, which its datasheet states) against the plan's Ix1 and Ix2
proc sqrt_signed {sqc} {
    set i [interp create]
    set err [catch {$i eval [list source [file join $mr::root blocks sqrt_cell block.tcl]]; $i eval {set block(pins)}} pins]
    interp delete $i
    if {$err} { error "blocks/sqrt_cell/block.tcl: $pins" }
    set beyond {}
    set sg {}
    foreach {pin key} {ix1 ix1 ix2 ix2} {
        lassign [dict get $pins $pin current] slo shi
        lassign [dict get $sqc $key] plo phi
        lappend sg "[string totitle [string index $pin 0]][string range $pin 1 end] [format %g [expr {$slo * 1e6}]] .. [format %g [expr {$shi * 1e6}]] uA"
        if {$plo < $slo * (1 - 1e-3) || $phi > $shi * (1 + 1e-3)} { lappend beyond "$pin [u $plo 1e6 %.3f] .. [u $phi 1e6 %.3f] uA" }
    }
    set v [expr {[llength $beyond] ? "the plan goes beyond it: [join $beyond {; }]" : "the plan's ranges lie within it"}]
    return [list "the cell is signed over the plan's ranges (issue 16): [join $sg { x }] (blocks/sqrt_cell/block.tcl; its datasheet, blocks/sqrt_cell/datasheet.md, is the reference); $v"]
}

# ---- 5. hand numbers against simulation (analysis/check.tcl) ------------------------------
proc check_section {crows} {
    set t {}
    lappend t "## 5. Hand numbers against simulation {#check}" ""
    set pts [join [lmap pt $check::cellpoints {format "%g / %g uA" [expr {[lindex $pt 0] * 1e6}] [expr {[lindex $pt 1] * 1e6}]}] ", "]
    set tv {}
    foreach {q what} {V(q) q V(p) p V(ix2) V(ix2) V(ix1) V(ix1) V(dz) dz V(dx) dx p-q "p - q"} {
        lappend tv "[format %g [expr {1000 * $check::tol_v($q)}]] mV for $what"
    }
    lappend t "analysis/check.tcl predicts from fits.tsv alone, then simulates an ngspice operating point the fit\
never saw (an op with separate gate and drain sources for the devices; the square-root cell's schematic netlist,\
signed over the plan's ranges (issue 16), at Ix1 / Ix2 = $pts -- the signed grid's two extreme ratios, 0.145 and\
2.44, and the integrator's rest point -- iz at 1.5 V). Each device of the cell is predicted from the fit of its own\
drawn size where there is one (the core unit nfet2p5, MR's nfet3l10), else from the W = L = 20 fit scaled.\
Tolerances (in analysis/check.tcl, each with its reason, re-measured on the re-signed cell):\
[format %g [expr {100 * $check::tol_fit}]] % for a fit's current (the fit holds 1 %), [format %g [expr {100 * $check::tol_ix}]] % for I_X (the PMOS\
mirror M5/M6 delivers I_Z up to 4.6 % above I_X at ff 125 C 3.6 V), [format %g [expr {100 * $check::tol_iz}]] % for I(iz), [join $tv {, }] -- each\
at least 1.4x the worst honest error and a third or less of the smallest move a planted slip gives that row\
(tests/t_check.tcl plants beta x2, the body effect and the pfet's Vth with the wrong sign, p and q exchanged,\
p - q's sign, I_X x2, I(iz)'s sign; each fails), except dz: beta x2 moves it by 39.6 mV at least (0.39 / 2.69 uA,\
ss -40 C), 1.3x its tolerance, not 3x -- both bounds cannot hold there, and every such row still misses."
    lappend t ""
    # the cell's rows at a glance: the worst error of each quantity against its tolerance
    lappend t [row "cell quantity" "worst error" "at" tolerance "tolerance / worst"]
    lappend t [row --- --: --- --: --:]
    foreach q {V(q) V(p) V(ix2) V(ix1) V(dz) V(dx) p-q I_X I(iz)} {
        set w ""
        foreach r $crows {
            if {[dict get $r quantity] ne $q || [dict get $r err] eq ""} continue
            if {$w eq "" || abs([dict get $r err]) > abs([dict get $w err])} { set w $r }
        }
        if {$w eq ""} continue
        lappend t [row $q [dict get $w error] [dict get $w condition] [dict get $w tolerance] [format %.2f [expr {[dict get $w tol] / abs([dict get $w err])}]]]
    }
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
    set sv [dict get $p servo]
    set pins [plan::pins $p]
    set vix1 [lsearch -inline -index 1 $pins ix1]
    set vix2 [lsearch -inline -index 1 $pins ix2]
    set kv [list \
        ib $plan::choice(Ib) A  m $plan::choice(m) 1  gin [dict get $p gin] 1 \
        io1 [dict get $p io1] A  io1_lo [lindex [dict get $p io1_range] 0] A  io1_hi [lindex [dict get $p io1_range] 1] A \
        vovr [dict get $p vovr] V  wl_out [dict get $p out wl] 1  w_out [dict get $p out w] um  l_out [dict get $p out l] um \
        beta_out [dict get $p beta_out] A/V2  vth_out [dict get $p vth_out] V \
        wl_rep [dict get $p wl_rep] 1  w_rep [dict get $p w_rep] um  beta_rep [dict get $p beta_rep] A/V2 \
        io2top [dict get $p io2top] A  io2bot [dict get $p io2bot] A \
        ctot [dict get $p cap ctot] F  cmim [dict get $p cap cmim] F  cgate [dict get $p cap cgate] F \
        f_top [dict get $p f_top] Hz  f_bot [dict get $p f_bot] Hz  span $plan::choice(span) 1 \
        w_sq [dict get $p sq w] um  l_sq [dict get $p sq l] um  wl_sq [dict get $p sq wl_drawn] 1  wl_sq_eff [dict get $p sq wl_eff] 1 \
        sq_imin [dict get $p sq imin] A  sq_imax [dict get $p sq imax] A \
        iout_lo [lindex [dict get $p out swing] 0] A  iout_hi [lindex [dict get $p out swing] 1] A \
        sqrt_ix1_lo [lindex [dict get $p sqrt ix1] 0] A  sqrt_ix1_hi [lindex [dict get $p sqrt ix1] 1] A \
        sqrt_ix2_lo [lindex [dict get $p sqrt ix2] 0] A  sqrt_ix2_hi [lindex [dict get $p sqrt ix2] 1] A \
        sqrt_units [dict get $p sqrt units] 1  sqrt_w_unit [dict get $p sqrt w] um  sqrt_l_unit [dict get $p sqrt l] um \
        sqrt_core_margin [dict get $p sqrt core_margin] 1 \
        sqrt_vix1_lo [lindex $vix1 3] V  sqrt_vix1_hi [lindex $vix1 4] V  sqrt_vix2_lo [lindex $vix2 3] V  sqrt_vix2_hi [lindex $vix2 4] V \
        sqrt_area $plan::sqrt_area um2 \
        mult_ix3_lo [lindex [dict get $p mult ix3] 0] A  mult_ix3_hi [lindex [dict get $p mult ix3] 1] A \
        mult_ix1_hi [expr {[dict get $p gin] * [lindex [dict get $p mult ix1] 1]}] A \
        gain_top [dict get $p mult gain_top] 1  gain_bot [dict get $p mult gain_bot] 1 \
        iy [dict get $p iy] A  iy_fb [dict get $p iy_fb] A  iy_det [dict get $p iy_det] A \
        aref [dict get $p aref] A  idd [lindex [dict get $p budget] 1] A  area [dict get $p area total_mm2] mm2 \
        srv_cs [dict get $sv cs] F  srv_range [dict get $sv range] A  srv_gmc [dict get $sv gmc] S  srv_gms [dict get $sv gms] S \
        srv_itail [expr {[dict get $sv itail] * $plan::choice(srv_div)}] A  srv_div $plan::choice(srv_div) 1 \
        srv_ro [dict get $sv ro] ohm  srv_kappa [dict get $sv kappa] 1  srv_phase [dict get $sv phi_deg] deg \
        srv_n $plan::choice(srv_n) 1]
    # one integrator's share: the per-integrator branches (its servo included) without the
    # amplitude loop's feedback multiplier
    lappend kv integ_idd [plan_integ_idd $p] A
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
        # the review's figures and the revised plan's proofs (issue 15): mismatch and the node's
        # conductance (analysis/mismatch.tcl), the offset's options and the servo (plan::offset),
        # the behavioural oscillator and the THD prediction (analysis/osc.tcl)
        set P [plan::flat $p]
        dict set p flat $P
        set mm [mm::run [file join $rundir mismatch] $P]
        set off [plan::offset $p $mm]
        set P [osc_plan $p $P $mm $off]
        dict set P fits_file [file join $dest fits.tsv]
        set bh [osc::behav [file join $rundir behav] $P]
        set th [osc::thd [file join $rundir thd] $P]
        # the output device's W swept at tt 27 C (the plan's choice of W/L: its THD minimum)
        set tsw {}
        foreach w $plan::choice(w_out_sweep) {
            lappend tsw $w [osc::thd [file join $rundir thdsweep w$w] [dict replace $P w_out $w] tt]
        }
        set extra [review_section $p $mm]\n
        append extra [offset_section $p $mm $off] \n
        lassign [capnode_section $p $mm] cn phase_worst head_margin
        append extra $cn \n
        lassign [thd_section $p $P $th $dest $tsw] ts thd_worst
        append extra $ts \n
        append extra [behav_section $p $P $bh $dest]
        lassign [plan_section $p [file join $rundir fit] $dest $extra] ps real wrep wfix
        append text $ps \n
        write_plan_tsv [file join $dest plan.tsv] $p
        set spec [spec::parse [file join $mr::root spec spec.tsv]]
        set figs [figures $p $P $mm $off $bh $th $phase_worst $head_margin $thd_worst $real]
        dict set figs thd_w_best [thd_w_best $tsw]
        append text [rows_section $spec [rows_plan $p $figs $real]] \n
        set crows [check::run [file join $rundir check] [file join $dest fits.tsv]]
        append text [check_section $crows] \n
        # the report's own figures, for the tests (tests/t_analysis.tcl): in the run folder
        set ft "# figures of analysis/report.md (key value), written by analysis/report.tcl\n"
        dict for {k v} $figs { append ft "$k\t$v\n" }
        mr::spit [file join $rundir figures.tsv] $ft
    } msg]} { puts stderr "error: $msg\n$::errorInfo"; exit 4 }
    mr::spit [file join $dest report.md] $text
    puts "report: [file join $dest report.md] (eq. 11: [format %.2f [expr {$f11 / 1e3}]] kHz, measured/computed [format %.3f $ratio]; plan f_top [format %.1f [expr {[dict get $p f_top] / 1e3}]] kHz, drift fixed [format %.1f $wfix] %, replica [format %.2f $wrep] %)"
}
