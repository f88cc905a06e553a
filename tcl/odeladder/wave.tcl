# odeladder::wave -- the wave active cascade of a ladder prototype: which dvcccta cells it takes,
# the nets each one reads and drives, and the element each integrating capacitor belongs to.
#
# Every cell is a stage with x on vcm and o on its own z; its output is the z net. A lossy stage
# carries the element's capacitor from z to vss. Waves of element k: A1 comes from the source side
# (vin for the first), A2 from the load side (vcm for the last); B2 goes on toward the load (vout
# for the last), B1 back toward the source (the high-pass wave hp for the first).

namespace eval ::odeladder::wave {
    namespace export cascade nets

    # Elements this emitter realises; series C and shunt L are a later release.
    variable realised {{series L} {shunt C}}
}

# Return the net names of element NAME's waves (dict a1 a2 b1 b2 x ...) at position INDEX of
# COUNT elements whose names are NAMES.
proc ::odeladder::wave::Waves {names index} {
    set count [llength $names]
    set name [string tolower [lindex $names $index]]
    set waves [dict create x ${name}_x]
    if {$index == 0} {
        dict set waves a1 vin
        dict set waves b1 hp
    } else {
        set previous [string tolower [lindex $names [expr {$index - 1}]]]
        dict set waves a1 ${previous}_b2
        dict set waves b1 ${name}_b1
    }
    if {$index == $count - 1} {
        dict set waves a2 vcm
        dict set waves b2 vout
    } else {
        set next [string tolower [lindex $names [expr {$index + 1}]]]
        dict set waves a2 ${next}_b1
        dict set waves b2 ${name}_b2
    }
    return $waves
}

# Return the cascade of PROTOTYPE (a dict of odeladder::prototype::read): a list of cells in
# order, each a dict with
#   name     instance name (x<element>_<role>)
#   element  element name (L1, C1, ...)
#   role     lossy, inv (an inverter), b1 or b2 (the subtractor that makes that wave)
#   y1 y2 z  nets (y1 and y2 may be vcm; z is the cell's output)
#   cd       1 for the lossy stage, which carries the element's capacitor from z to vss
# An element the cascade does not realise yet is refused, named by its name, arm and kind.
proc ::odeladder::wave::cascade {prototype} {
    variable realised
    set elements [dict get $prototype elements]
    if {![llength $elements]} { error "wave: the prototype has no elements" }
    set names [lmap element $elements {dict get $element name}]
    set cells {}
    set index 0
    foreach element $elements {
        dict with element {}
        if {[list $arm $kind] ni $realised} {
            error "wave: element $name ($arm $kind) has no wave realisation in this emitter\
                (realised: [join $realised {, }])"
        }
        set w [Waves $names $index]
        set e [string tolower $name]
        set equivalent [::odeladder::caps::equivalent $arm $kind]

        # Lossy stage: X = (A1 -/+ A2)/(1 + s tau); an added A2 is inverted first
        if {[dict get $equivalent x_a2] < 0} {
            set minus [dict get $w a2]
        } else {
            lappend cells [Cell $name x${e}_inv inv vcm [dict get $w a2] ${e}_na2]
            set minus ${e}_na2
        }
        lappend cells [Cell $name x${e}_lossy lossy [dict get $w a1] $minus [dict get $w x] 1]

        # B1 and B2 from their coefficients of A1, A2 and X
        foreach wave {b1 b2} {
            lassign [dict get $equivalent $wave] c_a1 c_a2 c_x
            set terms {}
            foreach c [list $c_a1 $c_a2 $c_x] net [list [dict get $w a1] [dict get $w a2] \
                    [dict get $w x]] {
                if {$c != 0} { lappend terms $c $net }
            }
            lassign $terms c1 n1 c2 n2
            set out [dict get $w $wave]
            if {$c1 > 0 && $c2 < 0} {
                lappend cells [Cell $name x${e}_$wave $wave $n1 $n2 $out]
            } elseif {$c1 < 0 && $c2 > 0} {
                lappend cells [Cell $name x${e}_$wave $wave $n2 $n1 $out]
            } else {
                # Summer: the first cell inverts X, the second subtracts that from the other wave
                set other [expr {$n1 eq [dict get $w x] ? $n2 : $n1}]
                lappend cells [Cell $name x${e}_inv inv vcm [dict get $w x] ${e}_nx]
                lappend cells [Cell $name x${e}_$wave $wave $other ${e}_nx $out]
            }
        }
        incr index
    }
    return $cells
}

# Return one cell of the cascade.
proc ::odeladder::wave::Cell {element name role y1 y2 z {cd 0}} {
    return [dict create name $name element $element role $role y1 $y1 y2 $y2 z $z cd $cd]
}

# Return the nets of CELLS that are neither pins nor vcm, each once, in order of first use.
proc ::odeladder::wave::nets {cells} {
    set found {}
    foreach cell $cells {
        foreach key {y1 y2 z} {
            set net [dict get $cell $key]
            if {$net in {vin vout vcm} || $net in $found} { continue }
            lappend found $net
        }
    }
    return $found
}
