# odeladder::caps -- integrator time constants and capacitors of a ladder prototype's elements, by
# the wave method and by operational simulation, and the wave equivalent of each element kind.

namespace eval ::odeladder::caps {
    namespace export equivalent wave_tau_s operational_tau_s capacitor_f table

    # Wave equivalent of each element with port resistance R and normalised value e:
    #   tau = tau_w0 * e / w0
    #   X = (A1 + x_a2 * A2) / (1 + s tau)
    #   B1 and B2 = the coefficients of A1, A2 and X, in that order
    variable equivalents {
        {series L} {tau_w0 0.5 x_a2 -1 b1 {1 0 -1}  b2 {0 1 1}}
        {shunt C}  {tau_w0 0.5 x_a2 1  b1 {-1 0 1}  b2 {0 -1 1}}
        {series C} {tau_w0 2   x_a2 -1 b1 {0 1 1}   b2 {1 0 -1}}
        {shunt L}  {tau_w0 2   x_a2 1  b1 {0 1 -1}  b2 {1 0 -1}}
    }
    variable methods {wave operational}
}

# Return the wave equivalent (a dict, see equivalents) of an element on ARM (series, shunt) of KIND
# (L, C).
proc ::odeladder::caps::equivalent {arm kind} {
    variable equivalents
    if {![dict exists $equivalents [list $arm $kind]]} {
        error "caps: no wave equivalent for '$arm $kind' (known: [join [dict keys $equivalents] {, }])"
    }
    return [dict get $equivalents [list $arm $kind]]
}

# Return the value of an element of KIND with normalised VALUE in a ladder terminated in
# TERMINATION, normalised to a port resistance of 1.
proc ::odeladder::caps::per_unit_port {kind value termination} {
    expr {$kind eq "L" ? $value / double($termination) : $value * $termination}
}

# Time constant (s) of the wave equivalent's lossy integrator: element on ARM of KIND, VALUE
# normalised to a port resistance of 1, at the cut-off CUTOFF_HZ.
proc ::odeladder::caps::wave_tau_s {arm kind value cutoff_hz} {
    set factor [dict get [equivalent $arm $kind] tau_w0]
    expr {$factor * $value / (2.0 * acos(-1) * $cutoff_hz)}
}

# Time constant (s) of the integrator of operational simulation: L/R or RC, so e / w0 whatever
# the element.
proc ::odeladder::caps::operational_tau_s {value cutoff_hz} {
    expr {$value / (2.0 * acos(-1) * $cutoff_hz)}
}

# Grounded capacitor (F) of an integrator of time constant TAU_S driven by a transconductance
# GM_S (C = gm tau; the wave method's cell has gm Rx = 1, so Cd = tau / Rx).
proc ::odeladder::caps::capacitor_f {tau_s gm_s} {
    expr {$tau_s * $gm_s}
}

# Return the rows of PROTOTYPE (a dict of odeladder::prototype::read) at transconductance GM_S:
# one dict for each element and method, with name, arm, kind, value, method, tau_s and c_f.
proc ::odeladder::caps::table {prototype gm_s} {
    variable methods
    if {![string is double -strict $gm_s] || !($gm_s > 0)} {
        error "caps: gm '$gm_s' S is not a positive number"
    }
    set cutoff_hz [expr {[dict get $prototype cutoff_mhz] * 1e6}]
    set termination [dict get $prototype source]
    set rows {}
    foreach element [dict get $prototype elements] {
        dict with element {}
        set unit [per_unit_port $kind $value $termination]
        foreach method $methods {
            if {$method eq "wave"} {
                set tau_s [wave_tau_s $arm $kind $unit $cutoff_hz]
            } else {
                set tau_s [operational_tau_s $unit $cutoff_hz]
            }
            lappend rows [dict create name $name arm $arm kind $kind value $value method $method \
                tau_s $tau_s c_f [capacitor_f $tau_s $gm_s]]
        }
    }
    return $rows
}
