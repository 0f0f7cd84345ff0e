# devices.tcl -- the devices the hand analysis fits (analysis/fit.tcl), and where.
#
# W = L = 20 um, as the reference paper's Fig. 4 device: the square law's window scales with
# W/L, so the fitted beta (A/V^2 at W/L = 1) and the window's currents scale to any size of
# the same length class. Sizes in um. SG13G2's hv models take at most 10 um a finger: ng = 2.
#   vmax: top of the Vgs sweep (3.3 V, the nominal supply: the paper's sweep stopped at 3 V,
#         "higher gate voltages are not very interesting for low-voltage operation")
#   vgs_lambda: the fixed gate voltage of the drain sweep (about Vth + 0.5 V)
#   corners: only these corners (default: the kit's); role plan: a size the design plan uses
#         (pfet5: the output group at L = 5 um; nfet5: the square-root cell's core unit), fitted
#         to show how far the W = L = 20 window carries to it
namespace eval fit {
    variable devices {
        {kit sky130A name nfet model sky130_fd_pr__nfet_g5v0d10v5 type n w 20 l 20 vmax 3.3 vgs_lambda 1.25}
        {kit sky130A name pfet model sky130_fd_pr__pfet_g5v0d10v5 type p w 20 l 20 vmax 3.3 vgs_lambda 1.4}
        {kit sky130A name pfet5 model sky130_fd_pr__pfet_g5v0d10v5 type p w 5 l 5 vmax 3.3 vgs_lambda 1.4 corners {tt} role plan}
        {kit sky130A name nfet5 model sky130_fd_pr__nfet_g5v0d10v5 type n w 5 l 20 vmax 3.3 vgs_lambda 1.25 corners {tt} role plan}
        {kit ihp-sg13g2 name hvn model sg13_hv_nmos type n w 20 l 20 ng 2 vmax 3.3 vgs_lambda 1.05}
        {kit ihp-sg13g2 name hvp model sg13_hv_pmos type p w 20 l 20 ng 2 vmax 3.3 vgs_lambda 1.2}
    }
    variable corners {sky130A {tt ss ff} ihp-sg13g2 {mos_tt}}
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
