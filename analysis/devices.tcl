# devices.tcl -- the devices the hand analysis fits (analysis/fit.tcl), and where.
#
# W = L = 20 um, as the reference paper's Fig. 4 device: the square law's window scales with
# W/L, so the fitted beta (A/V^2 at W/L = 1) and the window's currents scale to any size of
# the same length class. Sizes in um. SG13G2's hv models take at most 10 um a finger: ng = 2.
#   vmax: top of the Vgs sweep (3.3 V, the nominal supply: the paper's sweep stopped at 3 V,
#         "higher gate voltages are not very interesting for low-voltage operation")
#   vgs_lambda: the fixed gate voltage of the drain sweep (about Vth + 0.5 V)
#   corners: only these corners (default: the kit's)
#   role drawn: a size the design plan draws, fitted at that size at every corner (narrow-width
#         and short-length terms of the model change Vth, beta and the window: issue 15): pout the
#         output PMOS, its copies and the multiplier's output mirror (W = 7.5, L = 5), prep the
#         Io1 replica (twice the output's W/L), nfet2p5 the square-root cell's core unit (W = 2.5,
#         L = 20: MA MX MY MZ two units each, the half-size output replicas MX2 MZ2 one unit, as
#         the cell re-signed in issue 16 draws them; its first unit, W = 5, is no longer drawn)
#   role squarer: the candidate drawn sizes of the multiplier's squarer unit (L = 20, W = 1.0 ..
#         1.8 um); the plan picks the one whose own fitted window holds the squarers' currents
#   role cell: a device of a signed cell that the hand check (analysis/check.tcl) predicts from
#         its own fit rather than from the W = L = 20 fit scaled: nfet3l10 the square-root cell's
#         lift MR (W = 3, L = 10, in triode: its narrow width alone lowers its current by ~5 %,
#         which lifts q by ~10 mV and every node above it)
namespace eval fit {
    variable devices {
        {kit sky130A name nfet model sky130_fd_pr__nfet_g5v0d10v5 type n w 20 l 20 vmax 3.3 vgs_lambda 1.25}
        {kit sky130A name pfet model sky130_fd_pr__pfet_g5v0d10v5 type p w 20 l 20 vmax 3.3 vgs_lambda 1.4}
        {kit sky130A name pout model sky130_fd_pr__pfet_g5v0d10v5 type p w 7.5 l 5 vmax 3.3 vgs_lambda 1.4 role drawn}
        {kit sky130A name prep model sky130_fd_pr__pfet_g5v0d10v5 type p w 15 l 5 vmax 3.3 vgs_lambda 1.4 role drawn}
        {kit sky130A name nfet2p5 model sky130_fd_pr__nfet_g5v0d10v5 type n w 2.5 l 20 vmax 3.3 vgs_lambda 1.25 role drawn}
        {kit sky130A name nfet3l10 model sky130_fd_pr__nfet_g5v0d10v5 type n w 3 l 10 vmax 3.3 vgs_lambda 1.25 role cell}
        {kit sky130A name sq10 model sky130_fd_pr__nfet_g5v0d10v5 type n w 1.0 l 20 vmax 3.3 vgs_lambda 1.25 role squarer}
        {kit sky130A name sq12 model sky130_fd_pr__nfet_g5v0d10v5 type n w 1.2 l 20 vmax 3.3 vgs_lambda 1.25 role squarer}
        {kit sky130A name sq14 model sky130_fd_pr__nfet_g5v0d10v5 type n w 1.4 l 20 vmax 3.3 vgs_lambda 1.25 role squarer}
        {kit sky130A name sq16 model sky130_fd_pr__nfet_g5v0d10v5 type n w 1.6 l 20 vmax 3.3 vgs_lambda 1.25 role squarer}
        {kit sky130A name sq18 model sky130_fd_pr__nfet_g5v0d10v5 type n w 1.8 l 20 vmax 3.3 vgs_lambda 1.25 role squarer}
        {kit ihp-sg13g2 name hvn model sg13_hv_nmos type n w 20 l 20 ng 2 vmax 3.3 vgs_lambda 1.05}
        {kit ihp-sg13g2 name hvp model sg13_hv_pmos type p w 20 l 20 ng 2 vmax 3.3 vgs_lambda 1.2}
    }
    variable corners {sky130A {tt ss ff sf fs} ihp-sg13g2 {mos_tt}}
    variable temps {-40 27 125}
}
proc fit::kits {} { return [dict keys $fit::corners] }
proc fit::corners {kitname} { return [dict get $fit::corners $kitname] }
proc fit::temps {} { return $fit::temps }
proc fit::devs {kitname {corner ""}} {
    set out {}
    foreach d $fit::devices {
        if {[dict get $d kit] ne $kitname} continue
        if {$corner ne "" && [dict exists $d corners] && $corner ni [dict get $d corners]} continue
        lappend out $d
    }
    return $out
}
