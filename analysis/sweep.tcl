# sweep.tcl -- reading the fit run's ngspice sweeps (analysis/fit.tcl writes them) for the
# numbers the square law alone cannot give: the real current at a gate voltage, the real
# transconductance at a current (the local beta = gm^2 / (2 Id)).
namespace eval sw {}

# sw::load RUNDIR KIT CORNER DEV TEMP -> {vs is} (magnitudes, W/L of the fitted device)
proc sw::load {rundir kitname corner dev temp} {
    return [fit::read [file join $rundir $kitname $corner ${dev}_[string map {- m} $temp]_id.txt]]
}

# sw::id_at SW V -> the current at gate voltage V (sqrt(Id) interpolated linearly)
proc sw::id_at {sw v} {
    lassign $sw vs is
    set n [llength $vs]
    for {set k 1} {$k < $n} {incr k} {
        set v1 [lindex $vs $k]
        if {$v1 >= $v} {
            set v0 [lindex $vs [expr {$k - 1}]]
            set s0 [expr {sqrt([lindex $is [expr {$k - 1}]])}]
            set s1 [expr {sqrt([lindex $is $k])}]
            set s [expr {$s0 + ($s1 - $s0) * ($v - $v0) / ($v1 - $v0)}]
            return [expr {$s * $s}]
        }
    }
    error "sw::id_at: $v V is above the sweep"
}

# sw::v_at SW I -> the gate voltage at which the current is I
proc sw::v_at {sw i} {
    lassign $sw vs is
    set n [llength $vs]
    for {set k 1} {$k < $n} {incr k} {
        if {[lindex $is $k] >= $i} {
            set i0 [lindex $is [expr {$k - 1}]]; set i1 [lindex $is $k]
            set v0 [lindex $vs [expr {$k - 1}]]; set v1 [lindex $vs $k]
            set s0 [expr {sqrt($i0)}]; set s1 [expr {sqrt($i1)}]
            return [expr {$v0 + ($v1 - $v0) * (sqrt($i) - $s0) / ($s1 - $s0)}]
        }
    }
    error "sw::v_at: $i A is above the sweep"
}

# sw::gm_at SW I -> dId/dVgs at current I (central difference over +-10 mV)
proc sw::gm_at {sw i} {
    set v [sw::v_at $sw $i]
    set h 0.01
    return [expr {([sw::id_at $sw [expr {$v + $h}]] - [sw::id_at $sw [expr {$v - $h}]]) / (2 * $h)}]
}

# sw::beta_loc SW I -> the local beta gm^2 / (2 I): what the square law's beta would have to be
# for the device's real small-signal behaviour at I
proc sw::beta_loc {sw i} {
    set g [sw::gm_at $sw $i]
    return [expr {$g * $g / (2.0 * $i)}]
}
