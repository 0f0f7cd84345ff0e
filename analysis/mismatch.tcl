#!/usr/bin/env tclsh
# mismatch.tcl -- device mismatch and capacitor-node conductance of the oscillator's plan,
# by ngspice on SKY130 (sky130A, 5 V devices nfet_g5v0d10v5 / pfet_g5v0d10v5).
#
#   source analysis/mismatch.tcl
#   mm::run RUNDIR P      -> dict pairs mult sense gcap (structure below)
#   mm::selftest ?RUNDIR? -- runs mm::run with mm::stub (the development plan) and prints it
#   tclsh analysis/mismatch.tcl ?-out RUNDIR?   -- the same from the command line
#
# P is a dict of the plan's numbers (analysis/plan.tcl): ib io1 iy ix3_lo ix3_hi gin io2top
# io2bot w_sq l_sq w_mir l_mir vcap vcap_lo vcap_hi w_srv l_srv i_srv nsamp seed; optional
# w_nc l_nc w_pc l_pc vnc vpc override the cascodes of mm::casc. Sizes in um (the kit's
# models set scale = 1u), currents in A, voltages in V.
#
# Four parts, each in its own ngspice processes (one thread each, spread by mr::pool), every
# process in its own folder under RUNDIR with its data files under relative lower-case names
# (ngspice lower-cases paths held in variables: ../shared/notes/sky130.md):
#
#  1. pairs  (job pairs): the mismatch of device pairs as 1:1 mirrors, tt_mm 27 C. Input diode
#     fed I by an ideal source; the output device's gate on the diode's, its drain held at the
#     diode's gate voltage by a VCVS (Vds = Vgs on both), its current read in a 0 V source:
#     dI = Iout - I. One row a device size and current, all rows in one circuit.
#  2. mult   (jobs mult_old, mult_new): the quarter-square multiplier's offset at x = 0, two
#     voltage-translinear squarers (blocks/sqrt_cell/NOTES.md "Topology"), A fed x + y, B x - y.
#     old: the review's sizes (mm::old); (a1) each squarer's output held at 1.8 V, offset
#     I(outA) - I(outB); (a2) outA into a PMOS mirror, its copy and outB on the cap node held
#     at vcap, offset = the node source's current. Both in the same devices (the outputs
#     switched by altered 1 ohm / 1 Tohm resistors between two ops).
#     new: the plan's sizes, each output through an NMOS cascode, A's into the PMOS mirror
#     whose copy goes through a PMOS cascode onto the cap node; B's onto the node too.
#     At y = io2bot and io2top, -40 / 27 / 125 C, the same devices at every condition (one
#     reset, then option temp= and alter), 3.3 V.
#  3. sense  (job sense): the servo's weak-inversion PMOS pair, its input offset found by a
#     feedback deck (the output current, held at mid-supply, drives the second gate through a
#     bounded 1 Tohm transresistance: loop gain ~2e4); and the replica reference: two PMOS
#     diodes of the output device's size at 0.93 ib, their Vsg difference. -40 / 27 / 125 C,
#     the same devices.
#  4. gcap   (jobs gcap_CORNER): no mismatch; the cap node swept by a source, the decks (a2)
#     (uncascoded) and new (cascoded) side by side at the plan's sizes, G(V) = -dIcap/dV;
#     corners tt ss ff sf fs, -40 27 125 C, 2.7 3.3 3.6 V (looped inside each corner's
#     process); with each condition's own node range (the output PMOS over its current range).
#
# Mismatch Monte Carlo: `.lib ... tt_mm`, in .control `setseed SEED` once and a loop
# { reset; op...; wrdata >> file }: each reset is a new draw, the same seed the same draws (no
# `.option seed`: that repeats one sample; `destroy all` ends each pass). Records by wrdata
# (13 digits) appended. The kit's mismatch is a Vth draw, so the devices of a
# sample are the same at every temperature and bias of that pass. After the loop
# `alterparam mc_mm_switch = 0; reset` gives the same circuit without mismatch (the tt corner):
# the systematic part ('nominal'). Every MC result carries n and the number of DISTINCT printed
# samples; mm::run throws when they differ.
#
# Errors: a failed ngspice, a missing or short data file, a field that is not a number: a Tcl
# error naming the job folder and its log. Nothing is returned partially.
#
# Cost (measured, stub plan, nsamp 200): 9 processes, ~57 s of CPU in all (pairs 9, mult_old 13,
# mult_new 12, sense 11, gcap 5 x 4.4), ~32 s wall on 2 cores. A model load is ~3.5 s; a reset
# ~1.1 ms a device with the kit's init file (ngbehavior=hsa), ~2.5 ms without.

set _mmdir [file dirname [file normalize [info script]]]
source [file join $_mmdir .. flow common.tcl]
source [file join $_mmdir .. flow kit.tcl]

namespace eval mm {
    variable nfet sky130_fd_pr__nfet_g5v0d10v5
    # the longest L the models are binned for (um)
    variable lmax 20
    variable pfet sky130_fd_pr__pfet_g5v0d10v5
    # the review's multiplier (old plan): squarer unit W = 1 L = 20 at Iy = 1 uA, y = 0.5 uA,
    # output mirror 5.5 / 5; (a1) outputs held at 1.8 V
    variable old {w_sq 1 l_sq 20 iy 1e-6 y 0.5e-6 w_mir 5.5 l_mir 5 vhold 1.8}
    # the squarer's fixed devices (NOTES.md sizes): tail MT, lift MR (nfet), mirror M5/M6 (pfet)
    variable sqfix {w_mt 20 l_mt 10 w_mr 6 l_mr 10 w_m56 20 l_m56 10}
    # the output cascodes of the new multiplier (P may override each key), chosen by the gcap
    # part over 5 corners x -40/27/125 C x 2.7/3.3/3.6 V (a scan of sizes and biases; numbers
    # measured, x = 0, y = io2bot; the node range of each condition from the output PMOS over
    # its current range, mm::gcap_deck):
    #   NMOS W = 8 L = 2: Vgs - Vth 0.05 .. 0.08 V at ~2 uA (moderate inversion; the L = 2
    #     device's beta is ~2x what the W = L = 20 fit suggests: W = 4 L = 2 gives 0.09 .. 0.14,
    #     not 0.15 .. 0.2). The node's lowest voltage is the cascode's source (the replicas'
    #     need) plus what the cascode needs to keep its gain: a smaller Vov is headroom. W = 4
    #     missed the bottom at ss/sf 125 C 2.7 V by 10-40 mV, W = 8 holds it; W = 16 L = 4 no
    #     better. L = 2: gm/gds of the cascode is what divides the replicas' conductance.
    #   Vnc = 1.90 V (to ground): the replicas keep Vds - Vdsat >= 0.11 V (fs 125 C, worst),
    #     the node holds (|G| < 2 nS) down to 30 mV below its lowest voltage (sf 125 C 2.7 V,
    #     worst). Window ~1.8 (replicas at Vdsat) .. ~1.97 V (sf 125 C 2.7 V bottom lost).
    #   PMOS W = 40 L = 4, bulk on its own source (own n-well): Vpc = 1.55 V (gate at
    #     vdd - 1.55). Window only ~1.53 .. 1.57 V: below, MP2 leaves saturation at -40 C (sf);
    #     above, the node's top (output PMOS near cut-off, vdd - 0.65 .. 0.9 V) is lost at
    #     125 C (fs). A fixed vdd-referred bias barely spans the pfet's Vth over temperature.
    variable casc {w_nc 8 l_nc 2 w_pc 40 l_pc 4 vnc 1.85 vpc 1.55 vpc_shift 0.30}
    # pairs: the fixed rows (model, W, L, I); the plan's rows are added by mm::pair_rows
    variable pair_fixed {
        n 1 20 0.1e-6   n 1 20 0.5e-6   n 1 20 1e-6   n 1 20 2e-6
        n 4 20 1e-6     n 10 20 1e-6    p 5.5 5 2e-6
    }
    # the servo pair's load (nfet mirror) and the replica's current (fraction of ib)
    #   rm: the loop's transresistance (V/A), vlim: its output bound (V): V(g2) - V(cm) =
    #   vlim tanh(rm i / vlim), slope rm at 0. Unbounded (a plain CCVS), some draws at 27 and 125 C
    #   settled with the gate at +15 .. +1500 V, a false solution of the model's gate and GIDL
    #   currents; bounded, the only solution is the offset (mm::run checks |Vos| < 0.8 vlim)
    variable sense_fix {w_ld 4 l_ld 40 rep_frac 0.93 rm 1e12 vlim 0.05}
    # temperatures of the MC over temperature and of the gcap sweeps; corners; supplies
    variable temps {-40 27 125}
    variable corners {tt ss ff sf fs}
    variable vdds {2.7 3.3 3.6}
    variable vdd_nom 3.3
    # gcap: sweep step (V), the central difference half-span (V), the headroom threshold (S)
    variable gstep 0.01
    variable ghalf 0.02
    variable gmax_ok 2e-9
    # accuracy of the solutions: the offsets are nA out of uA, G below 1 nS out of uA / V
    variable opts ".option reltol=1e-6 abstol=1e-15 vntol=1e-9"
    # the development plan (the brief's stubs)
    variable stub {
        ib 2e-6 io1 2e-6 iy 1e-6 ix3_lo 0.38e-6 ix3_hi 1.53e-6 gin 0.6 io2top 0.5e-6
        io2bot 4.2e-8 w_sq 1.2 l_sq 20 w_mir 5.5 l_mir 5 vcap 1.85 vcap_lo 1.1 vcap_hi 2.65
        w_srv 10 l_srv 10 i_srv 1.5e-9 nsamp 200 seed 20261217
    }
}

# ---- statistics ------------------------------------------------------------------------------
# mm::stats LIST -> dict n mean sigma m3s distinct: sample sigma (n - 1), m3s = |mean| + 3 sigma,
# distinct = the number of different values as printed (a Monte Carlo that repeats one
# sample gives 1 whatever n)
proc mm::stats {list} {
    set n [llength $list]
    if {$n == 0} { error "mm::stats: no values" }
    set s 0.0
    foreach x $list { set s [expr {$s + $x}] }
    set mean [expr {$s / $n}]
    set ss 0.0
    foreach x $list { set ss [expr {$ss + ($x - $mean) ** 2}] }
    set sigma [expr {$n > 1 ? sqrt($ss / ($n - 1)) : 0.0}]
    set distinct [llength [lsort -unique $list]]
    return [dict create n $n mean $mean sigma $sigma m3s [expr {abs($mean) + 3.0 * $sigma}] distinct $distinct]
}

# ---- netlist pieces --------------------------------------------------------------------------
proc mm::lib {corner} { return ".lib [kit::path spicelib] $corner\n" }
proc mm::num {x} { return [format %.10g $x] }
# mm::dev NAME D G S B TYPE W L -> an instance line (TYPE n or p). The kit's 5 V models are
# binned up to L = 20 um only (lmax 2.02e-5): a longer device is a series stack of k equal
# segments (common gate, nodes NAME_s1..), the usual way to draw it; its mismatch is then k
# independent draws of W x L/k each, the same area as the long device.
proc mm::dev {name d g s b type w l} {
    variable lmax
    set model [expr {$type eq "n" ? $mm::nfet : $mm::pfet}]
    set k [expr {int(ceil($l / $lmax - 1e-9))}]
    if {$k <= 1} { return "X$name $d $g $s $b $model W=[mm::num $w] L=[mm::num $l]\n" }
    set ls [mm::num [expr {double($l) / $k}]]
    set t ""
    set top $d
    for {set j 1} {$j <= $k} {incr j} {
        set bot [expr {$j == $k ? $s : "${name}_s$j"}]
        append t "X${name}_$j $top $g $bot $b $model W=[mm::num $w] L=$ls\n"
        set top $bot
    }
    return $t
}

# mm::squarer S W L IY IX -> netlist of one voltage-translinear squarer (up-down loop, the
# square-root cell's topology), nodes prefixed S_, output node S_out (sinks I1 + I2 =
# 2 Iy + Ix^2 / (8 Iy)); supply node vdd. IX is sunk from dz by the source IX_S (so
# I1 - I2 = Ix; alter ix_S to change it).
#   MA diode at na (source p), MY diode at ny (source q), each fed Iy from vdd
#   MX gate na source q drain dx (I1), MZ gate ny source p drain dz (I2)
#   MX2, MZ2 replicas of MX, MZ into out; MT tail of p (gate dz), MR triode lift of q (gate ny)
#   M5 diode at dx, M6 copies I1 into dz
proc mm::squarer {s w l iy ix} {
    variable sqfix
    dict with sqfix {}
    set t "* squarer $s: unit W=$w L=$l, Iy=$iy\n"
    append t "IYA_$s vdd ${s}_na [mm::num $iy]\nIYY_$s vdd ${s}_ny [mm::num $iy]\n"
    append t [mm::dev MA_$s  ${s}_na  ${s}_na ${s}_p 0 n $w $l]
    append t [mm::dev MY_$s  ${s}_ny  ${s}_ny ${s}_q 0 n $w $l]
    append t [mm::dev MX_$s  ${s}_dx  ${s}_na ${s}_q 0 n $w $l]
    append t [mm::dev MZ_$s  ${s}_dz  ${s}_ny ${s}_p 0 n $w $l]
    append t [mm::dev MX2_$s ${s}_out ${s}_na ${s}_q 0 n $w $l]
    append t [mm::dev MZ2_$s ${s}_out ${s}_ny ${s}_p 0 n $w $l]
    append t [mm::dev MT_$s  ${s}_p   ${s}_dz 0 0 n $w_mt $l_mt]
    append t [mm::dev MR_$s  ${s}_q   ${s}_ny 0 0 n $w_mr $l_mr]
    append t [mm::dev M5_$s  ${s}_dx  ${s}_dx vdd vdd p $w_m56 $l_m56]
    append t [mm::dev M6_$s  ${s}_dz  ${s}_dx vdd vdd p $w_m56 $l_m56]
    append t "IX_$s ${s}_dz 0 [mm::num $ix]\n"
    return $t
}

# mm::old_circuit P -> the review's multiplier, (a1) and (a2) in the same devices.
# Squarers oa (x + y) and ob (x - y), x = 0. Mode a1 (as written): oa_out and ob_out each
# through 1 ohm into a 1.8 V source (VHA, VHB), 1 Tohm to the mirror / cap node. Mode a2 (mm::old_a2,
# by alter): oa_out into the PMOS diode MP1 (node oma), MP2 copies it onto node ocap, which
# ob_out also feeds; VOCAP holds ocap at vcap.
proc mm::old_circuit {P} {
    variable old
    dict with old {}
    set vcap [dict get $P vcap]
    set t "* old multiplier (review sizes)\n"
    append t [mm::squarer oa $w_sq $l_sq $iy $y]
    append t [mm::squarer ob $w_sq $l_sq $iy [expr {-$y}]]
    append t "RA1A oa_out oha 1\nVHA oha 0 [mm::num $vhold]\nRA2A oa_out oma 1e12\n"
    append t "RA1B ob_out ohb 1\nVHB ohb 0 [mm::num $vhold]\nRA2B ob_out ocap 1e12\n"
    append t [mm::dev MP1_o oma oma vdd vdd p $w_mir $l_mir]
    append t [mm::dev MP2_o ocap oma vdd vdd p $w_mir $l_mir]
    append t "VOCAP ocap 0 [mm::num $vcap]\n"
    return $t
}
proc mm::old_a1 {} { return "alter ra1a = 1\nalter ra2a = 1e12\nalter ra1b = 1\nalter ra2b = 1e12\n" }
proc mm::old_a2 {} { return "alter ra1a = 1e12\nalter ra2a = 1\nalter ra1b = 1e12\nalter ra2b = 1\n" }
# offsets: a1 = I sunk by A - I sunk by B (each source delivers it: -i), a2 = the current the
# cap node pushes into VOCAP = I(MP2) - I(B)
proc mm::old_let {} { return "let off_a1 = i(vhb) - i(vha)\n" }

# mm::new_circuit P CASC Y PFX CAPNODE -> the new multiplier: squarers PFX_a (x + y), PFX_b
# (x - y), x = 0, at the plan's sizes; NMOS cascodes (gates on node vnc) from PFX_a_out to
# PFX_ca (the PMOS mirror diode MP1) and from PFX_b_out to CAPNODE; MP2 copies into PFX_pc,
# the PMOS cascode (gate vpg = vdd - Vpc, bulk on its source) from PFX_pc to CAPNODE.
# The bias sources VNC and VPG are written once by mm::new_bias.
proc mm::new_circuit {P casc y pfx cap} {
    dict with casc {}
    set w [dict get $P w_sq]; set l [dict get $P l_sq]; set iy [dict get $P iy]
    set wm [dict get $P w_mir]; set lm [dict get $P l_mir]
    set t "* new multiplier $pfx (plan sizes, cascoded)\n"
    append t [mm::squarer ${pfx}a $w $l $iy $y]
    append t [mm::squarer ${pfx}b $w $l $iy [expr {-$y}]]
    append t [mm::dev NCA_$pfx ${pfx}_ca vnc ${pfx}a_out 0 n $w_nc $l_nc]
    append t [mm::dev NCB_$pfx $cap vnc ${pfx}b_out 0 n $w_nc $l_nc]
    # the mirror cascoded on both sides alike (MP1 under its own cascode PC1, the mirror's gate
    # at PC1's drain): MP1 and MP2 at the same Vsd (the input side uncascoded left MP1 at
    # Vsd = Vsg ~1.3 V against MP2's ~0.5 V: a systematic -42 nA at 27 C)
    append t [mm::dev MP1_$pfx ${pfx}_pc1 ${pfx}_ca vdd vdd p $wm $lm]
    # the PMOS cascodes' gate tracks the mirror: vpg = V(mirror gate) - vpc_shift (a replica
    # diode stack in the cell; an ideal shift here), so MP1 and MP2 keep Vsd ~ Vov + shift at
    # every corner (a gate fixed against vdd left MP2 near triode at sf -40 C: G ~2 nS)
    append t "EPG_$pfx ${pfx}_vpgx 0 ${pfx}_ca 0 1\nVPG_$pfx ${pfx}_vpgx ${pfx}_vpg [mm::num $vpc_shift]\n"
    append t [mm::dev PC1_$pfx ${pfx}_ca ${pfx}_vpg ${pfx}_pc1 ${pfx}_pc1 p $w_pc $l_pc]
    append t [mm::dev MP2_$pfx ${pfx}_pc ${pfx}_ca vdd vdd p $wm $lm]
    append t [mm::dev PC_$pfx $cap ${pfx}_vpg ${pfx}_pc ${pfx}_pc p $w_pc $l_pc]
    return $t
}
proc mm::new_bias {casc} {
    return "VNC vnc 0 [mm::num [dict get $casc vnc]]\nVPG vdd vpg [mm::num [dict get $casc vpc]]\n"
}

# mm::unc_circuit P Y PFX CAPNODE -> deck (a2) at the plan's sizes: no cascodes (PFX_a_out
# into the mirror diode, MP2 and PFX_b_out on CAPNODE directly)
proc mm::unc_circuit {P y pfx cap} {
    set w [dict get $P w_sq]; set l [dict get $P l_sq]; set iy [dict get $P iy]
    set wm [dict get $P w_mir]; set lm [dict get $P l_mir]
    set t "* uncascoded multiplier $pfx (plan sizes)\n"
    append t [mm::squarer ${pfx}a $w $l $iy $y]
    append t [mm::squarer ${pfx}b $w $l $iy [expr {-$y}]]
    # B's output onto the node through a 0 V source (the squarer names its node PFXb_out)
    append t "VJB_$pfx ${pfx}b_out $cap 0\n"
    append t [mm::dev MP1_$pfx ${pfx}a_out ${pfx}a_out vdd vdd p $wm $lm]
    append t [mm::dev MP2_$pfx $cap ${pfx}a_out vdd vdd p $wm $lm]
    return $t
}

# ---- the decks ---------------------------------------------------------------------------------
# the .control head: one thread, the seed once; records by wrdata, appended (set appendwrite),
# 13 digits (numdgt 12: echo prints 6, and 6 digits of 200 draws of ~40 nA collide by chance)
proc mm::mc_head {seed n} {
    return ".control\nset num_threads=1\nset numdgt=12\nset appendwrite\nsetseed [expr {int($seed)}]\nlet k = 0\nwhile k < $n\nreset\n"
}
# mm::rec FILE VEC... -> a record line of the deck: wrdata appends one line holding
# "scale value" pairs (an op's plot has no sweep: its scale column is a node voltage, read
# and dropped by mm::records); the first vector kk is the sample number (-1: the nominal)
proc mm::rec {file args} {
    return "let kk = k\nwrdata $file kk [join $args { }]\n"
}
# mm::mc_block P BODY -> the deck's .control part: BODY once a Monte Carlo sample (nsamp of
# them, one seed), then once more without mismatch (k = -1: the nominal), then the end
proc mm::mc_block {P body} {
    set t "[mm::mc_head [dict get $P seed] [dict get $P nsamp]]$body[mm::mc_tail]"
    append t "alterparam mc_mm_switch = 0\nreset\nlet k = -1\n" $body
    append t "quit\n.endc\n.end\n"
    return $t
}
# each pass ends with `destroy all`: every op leaves a plot, and with hundreds kept each
# further command slows down (measured: 1200 ops, 105 s instead of ~10 s)
proc mm::mc_tail {} { return "destroy all\nlet k = k + 1\nend\n" }

# mm::pair_rows P -> list of row dicts: type w l i what
proc mm::pair_rows {P} {
    variable pair_fixed
    set rows {}
    foreach {t w l i} $pair_fixed { lappend rows [dict create type $t w $w l $l i $i what fixed] }
    lappend rows [dict create type n w [dict get $P w_sq] l [dict get $P l_sq] i [dict get $P iy] what "squarer unit"]
    lappend rows [dict create type p w [dict get $P w_mir] l [dict get $P l_mir] i [expr {2.0 * [dict get $P iy]}] what "output mirror"]
    lappend rows [dict create type p w [dict get $P w_srv] l [dict get $P l_srv] i [expr {[dict get $P i_srv] / 2.0}] what "servo pair"]
    return $rows
}

# mm::pairs_deck P ROWS -> deck: a 1:1 mirror a row; pairs.txt gets one record a sample:
# k dI_1 .. dI_n (A)
proc mm::pairs_deck {P rows} {
    variable opts; variable vdd_nom
    set d "* mismatch pairs (1:1 mirrors, Vds = Vgs)\n[mm::lib tt_mm]$opts\n.temp 27\nVDD vdd 0 $vdd_nom\n"
    set k 0
    set lets ""
    set vecs {}
    foreach r $rows {
        incr k
        dict with r {}
        if {$type eq "n"} {
            append d "II$k 0 g$k [mm::num $i]\n"
            append d [mm::dev I$k g$k g$k 0 0 n $w $l]
            append d [mm::dev O$k d$k g$k 0 0 n $w $l]
            append lets "let p$k = i(vm$k) - [mm::num $i]\n"
        } else {
            append d "II$k g$k 0 [mm::num $i]\n"
            append d [mm::dev I$k g$k g$k vdd vdd p $w $l]
            append d [mm::dev O$k d$k g$k vdd vdd p $w $l]
            append lets "let p$k = -i(vm$k) - [mm::num $i]\n"
        }
        # the output drain at the diode's gate voltage: VCVS (gain 1) and a 0 V ammeter
        append d "EO$k e$k 0 g$k 0 1\nVM$k e$k d$k 0\n"
        lappend vecs p$k
    }
    append d [mm::mc_head [dict get $P seed] [dict get $P nsamp]]
    append d "op\n$lets[mm::rec pairs.txt {*}$vecs]"
    append d [mm::mc_tail] "quit\n.endc\n.end\n"
    return $d
}

# mm::mult_old_deck P -> deck; a1.txt, a2.txt: k offset a sample, then k = -1: the same
# without mismatch
proc mm::mult_old_deck {P} {
    variable opts; variable vdd_nom
    set d "* quarter-square multiplier, the review's sizes: offsets (a1) (a2) at x = 0\n[mm::lib tt_mm]$opts\n.temp 27\n"
    append d "VDD vdd 0 $vdd_nom\n" [mm::old_circuit $P]
    set body "option temp=27\n[mm::old_a1]op\n[mm::old_let][mm::rec a1.txt off_a1]"
    append body "[mm::old_a2]op\nlet off_a2 = i(vocap)\n[mm::rec a2.txt off_a2]"
    append d [mm::mc_block $P $body]
    return $d
}

# the conditions of the new multiplier: {key temp y}
proc mm::new_conds {P} {
    variable temps
    set out {}
    foreach t $temps {
        foreach {yk y} [list bot [dict get $P io2bot] top [dict get $P io2top]] {
            lappend out [list new_${yk}_[string map {- m} $t] $t $y]
        }
    }
    return $out
}
# mm::mult_new_deck P CASC -> deck; new.txt: one line a sample and condition:
#   k ci icap v(outa) v(outb) v(ca) v(pc)   (ci: the index in mm::new_conds)
proc mm::mult_new_deck {P casc} {
    variable opts; variable vdd_nom
    set d "* quarter-square multiplier, the plan's sizes, cascoded: offset at x = 0\n[mm::lib tt_mm]$opts\n.temp 27\n"
    append d "VDD vdd 0 $vdd_nom\n" [mm::new_bias $casc]
    append d [mm::new_circuit $P $casc [dict get $P io2bot] n cap]
    append d "VCAP cap 0 [mm::num [dict get $P vcap]]\n"
    set body ""
    set ci 0
    foreach c [mm::new_conds $P] {
        lassign $c key t y
        append body "option temp=$t\nalter ix_na = [mm::num $y]\nalter ix_nb = [mm::num [expr {-$y}]]\nop\n"
        append body "let icap = i(vcap)\nlet ci = $ci\nlet vouta = v(na_out)\nlet voutb = v(nb_out)\nlet vca = v(n_ca)\nlet vpc = v(n_pc)\n"
        append body [mm::rec new.txt ci icap vouta voutb vca vpc]
        incr ci
    }
    append d [mm::mc_block $P $body]
    return $d
}

# mm::sense_deck P -> deck; sense.txt: k temp vos dvsg a line (k = -1: without mismatch)
#   the pair: tail Itail (ideal, from vdd) into node tl; XS1 gate cm (= vcap), XS2 gate g2; the
#   bulks on tl (the pair's own n-well); NMOS mirror load (diode on d1, W = 4 L = 40 drawn as
#   two L = 20 in series: mm::dev), its output d2 held at vdd/2 by VO. BFB: V(g2) = V(cm) +
#   vlim tanh(Rm i(VO) / vlim): a positive i(VO) (more current from XS2) raises g2 and cuts
#   XS2's current, so the loop settles at i(VO) ~ Vos / Rm ~ 0 (loop gain ~ Rm gm ~ 2e4):
#   Vos = V(g2) - V(cm), the differential input that zeroes the output current.
#   the replica: XR1, XR2 PMOS diodes (w_mir, l_mir) at rep_frac * ib: dVsg = V(r2) - V(r1)
proc mm::sense_deck {P} {
    variable opts; variable vdd_nom; variable sense_fix; variable temps
    dict with sense_fix {}
    set ws [dict get $P w_srv]; set ls [dict get $P l_srv]
    set d "* servo sense pair offset and replica Vsg mismatch\n[mm::lib tt_mm]$opts\n.temp 27\n"
    append d "VDD vdd 0 $vdd_nom\nVCM cm 0 [mm::num [dict get $P vcap]]\n"
    append d "ITL vdd tl [mm::num [dict get $P i_srv]]\n"
    append d [mm::dev S1 d1 cm tl tl p $ws $ls]
    append d [mm::dev S2 d2 g2 tl tl p $ws $ls]
    append d [mm::dev L1 d1 d1 0 0 n $w_ld $l_ld]
    append d [mm::dev L2 d2 d1 0 0 n $w_ld $l_ld]
    # the output held at the load diode's voltage (a balanced load: in the cell the pair's output
    # is cascoded, so both drains sit alike; a held mid-supply output gives a systematic offset
    # of -4.4 .. -6.6 mV from the drains' different voltages)
    append d "VO d2 dx 0\nEDX dx 0 d1 0 1\n"
    append d "BFB g2 cm V = [mm::num $vlim] * tanh(i(VO) * [mm::num $rm] / [mm::num $vlim])\n"
    # the reference: the output device (one unit) at kappa Ib against the replica that makes
    # Vref, ref_n units of the output device's size in parallel at ref_n kappa Ib
    set kap [expr {[dict exists $P srv_kappa] ? [dict get $P srv_kappa] : $rep_frac}]
    set nref [expr {[dict exists $P ref_n] ? [dict get $P ref_n] : 1}]
    set ir [expr {$kap * [dict get $P ib]}]
    append d "IR1 r1 0 [mm::num $ir]\nIR2 r2 0 [mm::num [expr {$nref * $ir}]]\n"
    append d [mm::dev R1 r1 r1 vdd vdd p [dict get $P w_mir] [dict get $P l_mir]]
    for {set j 1} {$j <= $nref} {incr j} { append d [mm::dev R2_$j r2 r2 vdd vdd p [dict get $P w_mir] [dict get $P l_mir]] }
    set body ""
    foreach t $temps {
        append body "option temp=$t\nop\nlet vos = v(g2) - v(cm)\nlet dvsg = v(r2) - v(r1)\nlet tc = $t\n"
        append body [mm::rec sense.txt tc vos dvsg]
    }
    append d [mm::mc_block $P $body]
    return $d
}

# mm::gsweep P -> {lo hi npts}: the cap-node sweep, vcap_lo - 0.15 .. vcap_hi + 0.1
proc mm::gsweep {P} {
    variable gstep
    set lo [expr {round(([dict get $P vcap_lo] - 0.15) / $gstep) * $gstep}]
    set hi [expr {round(([dict get $P vcap_hi] + 0.1) / $gstep) * $gstep}]
    set n [expr {int(round(($hi - $lo) / $gstep)) + 1}]
    return [list [format %.4f $lo] [format %.4f $hi] $n]
}
# the output PMOS's current range: Ix3 = 1/2 sqrt(Io1 Iout) (analysis/plan.tcl), so Iout runs
# over 4 Ix3^2 / Io1 for Ix3 in ix3_lo .. ix3_hi
proc mm::iout_range {P} {
    set io1 [dict get $P io1]
    return [list [expr {4.0 * [dict get $P ix3_lo] ** 2 / $io1}] [expr {4.0 * [dict get $P ix3_hi] ** 2 / $io1}]]
}
# mm::gcap_deck P CASC CORNER -> deck; per temperature and supply gc_TT_VV.txt (wrdata:
# v(cs) Iu v(cs) Ic: the current each node pushes out into the swept source, uncascoded (a2)
# and cascoded; x = 0, y = io2bot, no mismatch), and a line of node.txt:
#   temp vdd node_lo node_hi vov_nc vdsat_nc v(outa) v(outb) v(pc) sat_mx2 sat_mz2
# node_lo / node_hi: where the output PMOS (w_mir, l_mir, as a diode) puts the cap node at the
# top / bottom of its current range (mm::iout_range); the rest: the cascoded deck at vcap
# (the NMOS cascode's Vgs - Vth and Vdsat, its sources, the PMOS cascode's source, and
# Vds - Vdsat of squarer A's replicas MX2, MZ2: their saturation margin under the cascode)
proc mm::gcap_deck {P casc corner} {
    variable opts; variable temps; variable vdds; variable gstep
    lassign [mm::gsweep $P] lo hi n
    lassign [mm::iout_range $P] ilo ihi
    set y [dict get $P io2bot]
    set d "* cap-node conductance, $corner\n[mm::lib $corner]$opts\n.temp 27\n"
    append d "VDD vdd 0 3.3\n" [mm::new_bias $casc]
    append d "VS cs 0 [mm::num [dict get $P vcap]]\nVMA ua cs 0\nVMB cb cs 0\n"
    append d [mm::unc_circuit $P $y u ua]
    append d [mm::new_circuit $P $casc $y c cb]
    append d "* the output PMOS at the ends of its current range\n"
    append d "IOL ol 0 [mm::num $ihi]\nIOH oh 0 [mm::num $ilo]\n"
    append d [mm::dev OL ol ol vdd vdd p [dict get $P w_mir] [dict get $P l_mir]]
    append d [mm::dev OH oh oh vdd vdd p [dict get $P w_mir] [dict get $P l_mir]]
    set nc "@m.xnca_c.m$mm::nfet"
    set mx2 "@m.xmx2_ca.m$mm::nfet"
    set mz2 "@m.xmz2_ca.m$mm::nfet"
    append d ".control\nset num_threads=1\nset numdgt=12\n"
    foreach t $temps {
        foreach v $vdds {
            set tag [string map {- m . p} ${t}_$v]
            append d "option temp=$t\nalter vdd dc = $v\ndc vs $lo $hi $gstep\n"
            append d "let iu = i(vma)\nlet ic = i(vmb)\nwrdata gc_$tag.txt iu ic\n"
            append d "op\nlet vovnc = $nc\[vgs\] - $nc\[vth\]\nlet vdsnc = $nc\[vdsat\]\n"
            append d "let mx2 = $mx2\[vds\] - $mx2\[vdsat\]\nlet mz2 = $mz2\[vds\] - $mz2\[vdsat\]\n"
            append d "echo \"$t $v \$&v(ol) \$&v(oh) \$&vovnc \$&vdsnc \$&v(ca_out) \$&v(cb_out) \$&v(c_pc) \$&mx2 \$&mz2\" >> node.txt\n"
        }
    }
    append d "quit\n.endc\n.end\n"
    return $d
}

# ---- reading -------------------------------------------------------------------------------------
# mm::lines FILE NF LOG -> list of lines, each a list of exactly NF fields (numbers checked by
# the caller: mm::records, mm::need). Throws naming FILE and LOG when missing, empty or short.
proc mm::lines {file nf log} {
    if {![file exists $file] || [file size $file] == 0} {
        error "mm: $file: no data written (see [file normalize $log])"
    }
    set out {}
    set ln 0
    foreach l [split [mr::slurp $file] \n] {
        incr ln
        if {[string trim $l] eq ""} continue
        if {[catch {llength $l} n] || $n != $nf} {
            error "mm: $file:$ln: [expr {[string is integer -strict $n] ? $n : {unreadable}}] fields, expected $nf: '$l' (see [file normalize $log])"
        }
        lappend out $l
    }
    return $out
}
# mm::records FILE NV LOG -> the records of a wrdata file (mm::rec): each line 2 NV fields,
# scale and value pairs; returns a list of NV-value lists, every value a number
proc mm::records {file nv log} {
    set out {}
    foreach l [mm::lines $file [expr {2 * $nv}] $log] {
        set r {}
        foreach {sc x} $l { lappend r [mm::need $x $file $log] }
        lappend out $r
    }
    return $out
}
proc mm::isnum {x} {
    if {![string is double -strict $x]} { return 0 }
    if {[catch {expr {$x == $x && abs($x) < 1e30}} ok]} { return 0 }
    return $ok
}
proc mm::need {x file log} {
    if {![mm::isnum $x]} { error "mm: $file: '$x' is not a number (see [file normalize $log])" }
    return $x
}

# ---- the run -------------------------------------------------------------------------------------
# mm::plan P -> P checked: every key there and a number; the cascode dict (mm::casc overridden
# by P's keys)
proc mm::check_plan {P} {
    foreach k {ib io1 iy ix3_lo ix3_hi gin io2top io2bot w_sq l_sq w_mir l_mir vcap vcap_lo vcap_hi
               w_srv l_srv i_srv nsamp seed} {
        if {![dict exists $P $k]} { error "mm::run: plan key '$k' missing" }
        if {![mm::isnum [dict get $P $k]]} { error "mm::run: plan key '$k' is '[dict get $P $k]', not a number" }
    }
    if {![string is integer -strict [dict get $P nsamp]] || [dict get $P nsamp] < 2} {
        error "mm::run: nsamp must be an integer >= 2"
    }
    if {![string is integer -strict [dict get $P seed]]} { error "mm::run: seed must be an integer" }
}
proc mm::casc_of {P} {
    variable casc
    set c $casc
    foreach k [dict keys $casc] { if {[dict exists $P $k]} { dict set c $k [dict get $P $k] } }
    return $c
}

# mm::run RUNDIR P -> dict
#   pairs: list of rows {type model w l i what sigma_di sigma_rel mean_di n distinct} (A, %, A)
#   mult:  case -> {offsets mean sigma m3s n distinct nominal [nodes]}, A;
#          cases old_core (a1), old_mirror (a2), new_{bot,top}_{m40,27,125}
#   sense: vos_T, rep_T (T = m40 27 125) -> {offsets mean sigma m3s three_sigma n distinct
#          nominal}, V (vos: V(g2) - V(cm) that zeroes the output; rep: Vsg(R1) - Vsg(R2))
#   gcap:  list of rows {corner temp vdd g_at_vcap g_max vhead vtop unc_g_at_vcap unc_g_max
#          range v g unc_g} (S, V; G = -dIcap/dV, the conductance the node sees; g_max,
#          unc_g_max: the largest |G| over range = [vcap_lo, min(vcap_hi, vdd - 0.65)];
#          vhead / vtop: the lowest / highest node voltage down / up to which the cascoded |G|
#          stays below gmax_ok: the ends of the widest such stretch of the sweep; node_lo,
#          node_hi: this condition's node range (mm::gcap_deck), g_max_node, unc_g_max_node: the
#          largest |G| over it; vov_nc vdsat_nc outa outb pc: the cascoded deck at vcap;
#          sat_rep: min Vds - Vdsat of squarer A's replicas there (BSIM's vdsat);
#          v g unc_g: the whole curve)
#   casc:  the cascode sizes and biases used; cpu: {job seconds} (wall of each process)
proc mm::run {rundir P} {
    variable temps; variable corners; variable vdds
    mm::check_plan $P
    set casc [mm::casc_of $P]
    kit::require sky130A
    set rundir [file normalize $rundir]
    mr::check_path $rundir "run folder"
    file mkdir $rundir
    set init [kit::path spiceinit]
    set rows [mm::pair_rows $P]

    set jobs [list pairs [mm::pairs_deck $P $rows] mult_old [mm::mult_old_deck $P] \
        mult_new [mm::mult_new_deck $P $casc] sense [mm::sense_deck $P]]
    if {[mm::has_fb $P]} { lappend jobs mult_fb [mm::mult_new_deck [mm::fb_plan $P] $casc] }
    foreach c $corners { lappend jobs gcap_$c [mm::gcap_deck $P $casc $c] }
    set cmds {}
    foreach {name deck} $jobs {
        set dir [file join $rundir $name]
        file delete -force $dir
        file mkdir $dir
        mr::spit [file join $dir $name.sp] $deck
        # the init file: the Monte Carlo decks take the kit's (ngbehavior=hsa, ng_nomodcheck:
        # a reset ~2x faster than without hsa); the gcap sweeps only ng_nomodcheck: in the hs
        # mode every dc point of the squarers fell back to gmin stepping (~70 Newton iterations
        # a point, 5x the CPU), without it 2.6 (the same currents within 0.2 pA)
        if {[string match gcap_* $name]} {
            mr::spit [file join $dir .spiceinit] "* mismatch.tcl: the kit's spinit without ngbehavior=hsa\nset ng_nomodcheck\n"
        } else {
            file copy -force $init [file join $dir .spiceinit]
        }
        lappend cmds [list sh -c "cd '$dir' && exec ngspice -b $name.sp > $name.log 2>&1"]
    }
    set rcs [mr::pool $cmds]
    foreach {name deck} $jobs rc $rcs {
        if {$rc != 0} { error "mm::run: ngspice failed for job $name (exit $rc): see [file join $rundir $name $name.log]" }
    }
    set n [dict get $P nsamp]
    set res [dict create casc $casc]

    # 1. pairs
    set dir [file join $rundir pairs]; set log [file join $dir pairs.log]
    set nr [llength $rows]
    set ls [mm::records [file join $dir pairs.txt] [expr {$nr + 1}] $log]
    if {[llength $ls] != $n} { error "mm: [file join $dir pairs.txt]: [llength $ls] samples, expected $n (see $log)" }
    set out {}
    for {set j 0} {$j < $nr} {incr j} {
        set r [lindex $rows $j]
        set vals [lmap l $ls { lindex $l [expr {$j + 1}] }]
        set s [mm::stats $vals]
        set i [dict get $r i]
        lappend out [dict merge $r [dict create model [expr {[dict get $r type] eq "n" ? $mm::nfet : $mm::pfet}] \
            sigma_di [dict get $s sigma] sigma_rel [expr {100.0 * [dict get $s sigma] / $i}] \
            mean_di [dict get $s mean] n [dict get $s n] distinct [dict get $s distinct]]]
    }
    dict set res pairs $out

    # 2. multiplier
    set mult [dict create]
    set dir [file join $rundir mult_old]; set log [file join $dir mult_old.log]
    foreach {case f} {old_core a1.txt old_mirror a2.txt} {
        set ls [mm::records [file join $dir $f] 2 $log]
        if {[llength $ls] != $n + 1} { error "mm: [file join $dir $f]: [llength $ls] lines, expected $n samples + the nominal (see $log)" }
        if {[lindex $ls end 0] != -1} { error "mm: [file join $dir $f]: the last record is not the nominal (see $log)" }
        set vals [lmap l [lrange $ls 0 end-1] { lindex $l 1 }]
        set st [mm::stats $vals]
        dict set st offsets $vals
        dict set st nominal [lindex $ls end 1]
        dict set mult $case $st
    }
    set mult [dict merge $mult [mm::parse_new [file join $rundir mult_new] mult_new $P $n new]]
    if {[mm::has_fb $P]} {
        set mult [dict merge $mult [mm::parse_new [file join $rundir mult_fb] mult_fb [mm::fb_plan $P] $n fb]]
    }
    dict set res mult $mult

    # 3. sense
    set dir [file join $rundir sense]; set log [file join $dir sense.log]; set f [file join $dir sense.txt]
    set ls [mm::records $f 4 $log]
    if {[llength $ls] != ($n + 1) * [llength $temps]} {
        error "mm: $f: [llength $ls] lines, expected [expr {($n + 1) * [llength $temps]}] (see $log)"
    }
    array unset vos; array unset rep; array unset nv; array unset nr_
    foreach l $ls {
        lassign $l k t v r
        set t [expr {int($t)}]
        if {$k < 0} { set nv($t) $v; set nr_($t) $r } else { lappend vos($t) $v; lappend rep($t) $r }
    }
    set sense [dict create]
    foreach t $temps {
        set tk [string map {- m} $t]
        if {![info exists vos($t)] || [llength $vos($t)] != $n || ![info exists nv($t)]} { error "mm: $f: temperature $t incomplete (see $log)" }
        foreach x [concat $vos($t) [list $nv($t)]] {
            if {abs($x) >= 0.8 * [dict get $mm::sense_fix vlim]} {
                error "mm: $f: an offset of [format %.4g $x] V at $t C, at the feedback's bound ([dict get $mm::sense_fix vlim] V): not a solution (see $log)"
            }
        }
        set st [mm::stats $vos($t)]; dict set st offsets $vos($t); dict set st nominal $nv($t)
        dict set st three_sigma [expr {3.0 * [dict get $st sigma]}]
        dict set sense vos_$tk $st
        set st [mm::stats $rep($t)]; dict set st offsets $rep($t); dict set st nominal $nr_($t)
        dict set st three_sigma [expr {3.0 * [dict get $st sigma]}]
        dict set sense rep_$tk $st
    }
    dict set res sense $sense

    # every MC result must rest on n distinct samples
    foreach r [dict get $res pairs] {
        if {[dict get $r distinct] != [dict get $r n]} { error "mm: pairs row [dict get $r type] W=[dict get $r w] L=[dict get $r l] I=[dict get $r i]: [dict get $r distinct] distinct of [dict get $r n] samples (see [file join $rundir pairs])" }
    }
    foreach part {mult sense} {
        dict for {k st} [dict get $res $part] {
            if {[dict get $st distinct] != [dict get $st n]} { error "mm: $part $k: [dict get $st distinct] distinct of [dict get $st n] samples (see [file join $rundir $part])" }
        }
    }

    # 4. gcap
    lassign [mm::gsweep $P] lo hi npts
    set gc {}
    array unset nodes
    foreach corner $corners {
        set dir [file join $rundir gcap_$corner]; set log [file join $dir gcap_$corner.log]
        foreach t $temps {
            foreach v $vdds {
                if {![info exists nodes($corner)]} {
                    set f [file join $dir node.txt]
                    set nodes($corner) [mm::lines $f 11 $log]
                    if {[llength $nodes($corner)] != [llength $temps] * [llength $vdds]} {
                        error "mm: $f: [llength $nodes($corner)] lines, expected [expr {[llength $temps] * [llength $vdds]}] (see $log)"
                    }
                    foreach l $nodes($corner) { foreach x $l { mm::need $x $f $log } }
                }
                set nl ""
                foreach l $nodes($corner) { if {[lindex $l 0] == $t && [lindex $l 1] == $v} { set nl $l } }
                if {$nl eq ""} { error "mm: [file join $dir node.txt]: no line for $t C $v V (see $log)" }
                set f [file join $dir gc_[string map {- m . p} ${t}_$v].txt]
                set ls [mm::lines $f 4 $log]
                if {[llength $ls] != $npts} { error "mm: $f: [llength $ls] points, expected $npts (see $log)" }
                set vs {}; set ia {}; set ib {}
                foreach l $ls {
                    foreach x $l { mm::need $x $f $log }
                    lappend vs [lindex $l 0]; lappend ia [lindex $l 1]; lappend ib [lindex $l 3]
                }
                lappend gc [mm::gcap_row $P $corner $t $v $vs $ia $ib $nl]
            }
        }
    }
    dict set res gcap $gc
    return $res
}

# mm::parse_new DIR JOB P N PREFIX -> dict KEY -> stats of the new deck's offsets (mm::run part 2),
# the keys new_... renamed PREFIX_...
proc mm::parse_new {dir job P n prefix} {
    set log [file join $dir $job.log]; set f [file join $dir new.txt]
    set conds [mm::new_conds $P]
    set ls [mm::records $f 7 $log]
    if {[llength $ls] != ($n + 1) * [llength $conds]} {
        error "mm: $f: [llength $ls] lines, expected [expr {($n + 1) * [llength $conds]}] (see $log)"
    }
    set mult [dict create]
    array unset acc
    foreach l $ls {
        lassign $l k ci icap va vb vca vpc
        set key [lindex $conds [expr {int($ci)}] 0]
        if {$key eq ""} { error "mm: $f: condition index $ci unknown (see $log)" }
        if {$k < 0} {
            set nom($key) [list $icap $va $vb $vca $vpc]
        } else {
            lappend acc($key) $icap
        }
    }
    foreach c $conds {
        set key [lindex $c 0]
        if {![info exists acc($key)] || [llength $acc($key)] != $n || ![info exists nom($key)]} {
            error "mm: $f: condition $key incomplete (see $log)"
        }
        set st [mm::stats $acc($key)]
        dict set st offsets $acc($key)
        dict set st temp [lindex $c 1]
        dict set st y [lindex $c 2]
        dict set st nominal [lindex $nom($key) 0]
        dict set st nodes [dict create outa [lindex $nom($key) 1] outb [lindex $nom($key) 2] \
            ca [lindex $nom($key) 3] pc [lindex $nom($key) 4]]
        dict set mult [string map [list new_ ${prefix}_] $key] $st
    }
    return $mult
}
# the feedback multiplier of the amplitude loop (optional keys fb_iy fb_w_sq fb_l_sq fb_w_mir
# fb_l_mir fb_y): the same circuit at its own bias and sizes, y = fb_y (the loop's error current
# at rest is small) at both of the deck's y points
proc mm::has_fb {P} { return [dict exists $P fb_iy] }
proc mm::fb_plan {P} {
    set Q $P
    foreach {k f} {iy fb_iy w_sq fb_w_sq l_sq fb_l_sq w_mir fb_w_mir l_mir fb_l_mir io2bot fb_y io2top fb_y} {
        dict set Q $k [dict get $P $f]
    }
    return $Q
}

# mm::gderiv VS IS -> {V G} lists: G = -dI/dV by the central difference over +-ghalf
proc mm::gderiv {vs is} {
    variable gstep; variable ghalf
    set h [expr {int(round($ghalf / $gstep))}]
    set vo {}; set go {}
    for {set k $h} {$k < [llength $vs] - $h} {incr k} {
        set a [expr {$k - $h}]; set b [expr {$k + $h}]
        lappend vo [lindex $vs $k]
        lappend go [expr {-([lindex $is $b] - [lindex $is $a]) / ([lindex $vs $b] - [lindex $vs $a])}]
    }
    return [list $vo $go]
}
# mm::gcap_row P CORNER TEMP VDD VS IU IC NODE -> a gcap row (see mm::run); NODE the node.txt line
proc mm::gcap_row {P corner t vdd vs iu ic nl} {
    variable gmax_ok
    lassign [mm::gderiv $vs $iu] gv gu
    lassign [mm::gderiv $vs $ic] gv gc
    lassign $nl - - nlo nhi vovnc vdsnc vouta voutb vpc satx satz
    set vcap [dict get $P vcap]
    set rlo [dict get $P vcap_lo]
    set rhi [expr {min([dict get $P vcap_hi], $vdd - 0.65)}]
    # the grid point nearest vcap
    set kc 0
    for {set k 0} {$k < [llength $gv]} {incr k} {
        if {abs([lindex $gv $k] - $vcap) < abs([lindex $gv $kc] - $vcap)} { set kc $k }
    }
    # largest |G| over the plan's range and over this condition's node range
    set gmx 0.0; set umx 0.0; set gnode 0.0; set unode 0.0
    foreach v $gv a $gu b $gc {
        if {$v >= $rlo - 1e-9 && $v <= $rhi + 1e-9} {
            set gmx [expr {max($gmx, abs($b))}]
            set umx [expr {max($umx, abs($a))}]
        }
        if {$v >= $nlo - 0.005 && $v <= $nhi + 0.005} {
            set gnode [expr {max($gnode, abs($b))}]
            set unode [expr {max($unode, abs($a))}]
        }
    }
    # headroom: the widest contiguous stretch of the sweep where the cascoded |G| < gmax_ok
    # (its ends vhead, vtop; "" when there is none)
    set vhead ""; set vtop ""
    set best 0; set start -1
    set ng [llength $gv]
    for {set k 0} {$k <= $ng} {incr k} {
        set ok [expr {$k < $ng && abs([lindex $gc $k]) < $gmax_ok}]
        if {$ok && $start < 0} { set start $k }
        if {!$ok && $start >= 0} {
            if {$k - $start > $best} {
                set best [expr {$k - $start}]
                set vhead [lindex $gv $start]; set vtop [lindex $gv [expr {$k - 1}]]
            }
            set start -1
        }
    }
    return [dict create corner $corner temp $t vdd $vdd g_at_vcap [lindex $gc $kc] g_max $gmx \
        vhead $vhead vtop $vtop unc_g_at_vcap [lindex $gu $kc] unc_g_max $umx \
        range [list $rlo $rhi] node_lo $nlo node_hi $nhi g_max_node $gnode unc_g_max_node $unode \
        vov_nc $vovnc vdsat_nc $vdsnc outa $vouta outb $voutb pc $vpc sat_rep [expr {min($satx, $satz)}] \
        v $gv g $gc unc_g $gu]
}

# mm::gcap_tsv RES -> the G curves as a table: one line a node voltage, columns G (S) of the
# uncascoded and the cascoded deck a condition (corner/temp/vdd)
proc mm::gcap_tsv {res} {
    set rows [dict get $res gcap]
    set t "# cap-node conductance G = -dIcap/dV (S), central difference over +-$mm::ghalf V (analysis/mismatch.tcl)\nv"
    foreach r $rows {
        set c [dict get $r corner]/[dict get $r temp]/[dict get $r vdd]
        append t "\tunc:$c\tcas:$c"
    }
    append t \n
    set vs [dict get [lindex $rows 0] v]
    for {set k 0} {$k < [llength $vs]} {incr k} {
        append t [format %.3f [lindex $vs $k]]
        foreach r $rows {
            append t \t[format %.4e [lindex [dict get $r unc_g] $k]]\t[format %.4e [lindex [dict get $r g] $k]]
        }
        append t \n
    }
    return $t
}

# ---- summary ---------------------------------------------------------------------------------------
# mm::summary RES -> text
proc mm::summary {res} {
    set t "pairs (tt_mm 27 C, 1:1 mirror, Vds = Vgs)\n"
    append t [format "  %-4s %5s %4s %8s  %9s %9s %9s %4s %4s  %s\n" dev W L I/uA "sdI/nA" "sdI/I/%" "mean/nA" n dist what]
    foreach r [dict get $res pairs] {
        append t [format "  %-4s %5s %4s %8.4g  %9.2f %9.3f %9.2f %4d %4d  %s\n" [dict get $r type]fet \
            [dict get $r w] [dict get $r l] [expr {[dict get $r i] * 1e6}] [expr {[dict get $r sigma_di] * 1e9}] \
            [dict get $r sigma_rel] [expr {[dict get $r mean_di] * 1e9}] [dict get $r n] [dict get $r distinct] [dict get $r what]]
    }
    append t "multiplier offset at x = 0 (A)\n"
    append t [format "  %-16s %10s %10s %10s %10s %4s %4s\n" case "mean/nA" "sigma/nA" "m3s/nA" "nom/nA" n dist]
    dict for {k st} [dict get $res mult] {
        append t [format "  %-16s %10.3f %10.3f %10.3f %10.3f %4d %4d\n" $k [expr {[dict get $st mean] * 1e9}] \
            [expr {[dict get $st sigma] * 1e9}] [expr {[dict get $st m3s] * 1e9}] [expr {[dict get $st nominal] * 1e9}] \
            [dict get $st n] [dict get $st distinct]]
    }
    append t "sense (V)\n"
    dict for {k st} [dict get $res sense] {
        append t [format "  %-16s mean %+8.3f mV  sigma %7.3f mV  3sigma %7.3f mV  nominal %+8.4f mV  n %d distinct %d\n" $k \
            [expr {[dict get $st mean] * 1e3}] [expr {[dict get $st sigma] * 1e3}] [expr {3e3 * [dict get $st sigma]}] \
            [expr {[dict get $st nominal] * 1e3}] [dict get $st n] [dict get $st distinct]]
    }
    append t "cap-node conductance G = -dIcap/dV (nS), x = 0, y = io2bot; casc [dict get $res casc]\n"
    append t "  (range: the plan's [lindex [dict get [lindex [dict get $res gcap] 0] range] 0] .. min(vcap_hi, vdd - 0.65); node: this condition's, the output PMOS over its current range)\n"
    append t [format "  %-3s %4s %3s  %8s %8s %8s  %8s %8s %8s  %5s %5s  %5s %5s  %5s %5s\n" cor T VDD \
        "unc@vc" "unc.max" "unc.node" "cas@vc" "cas.max" "cas.node" nlo nhi vhead vtop vovnc outa]
    foreach r [dict get $res gcap] {
        set fv {{x} {expr {$x eq "" ? "-" : [format %.2f $x]}}}
        append t [format "  %-3s %4s %3s  %8.2f %8.2f %8.2f  %8.3f %8.2f %8.3f  %5.2f %5.2f  %5s %5s  %5.3f %5.2f\n" \
            [dict get $r corner] [dict get $r temp] [dict get $r vdd] \
            [expr {[dict get $r unc_g_at_vcap] * 1e9}] [expr {[dict get $r unc_g_max] * 1e9}] [expr {[dict get $r unc_g_max_node] * 1e9}] \
            [expr {[dict get $r g_at_vcap] * 1e9}] [expr {[dict get $r g_max] * 1e9}] [expr {[dict get $r g_max_node] * 1e9}] \
            [dict get $r node_lo] [dict get $r node_hi] [apply $fv [dict get $r vhead]] [apply $fv [dict get $r vtop]] \
            [dict get $r vov_nc] [dict get $r outa]]
    }
    return $t
}

# mm::selftest ?RUNDIR? -- mm::run with the stub plan; prints the summary, writes
# RUNDIR/gcap.tsv (mm::gcap_tsv), returns the result
proc mm::selftest {{rundir ""}} {
    variable stub
    if {$rundir eq ""} { set rundir [file join [mr::scratch] mm] }
    set t0 [clock milliseconds]
    set res [mm::run $rundir $stub]
    mr::spit [file join $rundir gcap.tsv] [mm::gcap_tsv $res]
    puts -nonewline [mm::summary $res]
    puts "mm::selftest: [expr {([clock milliseconds] - $t0) / 1000.0}] s wall, run folder $rundir"
    return $res
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set out [file join [mr::scratch] mm]
    if {[llength $argv] == 2 && [lindex $argv 0] eq "-out"} { set out [lindex $argv 1] } elseif {[llength $argv]} {
        mr::die 2 "usage: tclsh analysis/mismatch.tcl ?-out RUNDIR?"
    }
    mm::selftest $out
}
