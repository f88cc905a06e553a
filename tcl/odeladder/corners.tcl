# odeladder::corners -- the corners of a specification (a *.limits.toml file): its kit and its
# [[corner]] tables. Only those are read; every other table is passed over.

namespace eval ::odeladder::corners {
    # Kits this machine has: the process sections of each (the runner's), and the res and cap
    # corners that the kit's rescap files are named by
    variable kits [dict create sky130 [dict create processes $::odeladder::spice::processes \
        res {low typical high} cap {low typical high}]]
    # Keys of a corner: required, then optional
    variable required {name process vdd temp}
    variable optional {res cap}
    # Highest supply, the limit of the thick-oxide devices, in V
    variable vdd_max 5.5
    # Temperature range, degrees Celsius, both ends taken
    variable temp_range {-55 150}
}

# Return {kit CORNERS} of the limits file PATH, CORNERS a list of dicts with the keys of a
# corner (vdd in V, temp in degrees Celsius). Fails, naming the file and mostly the line, on a
# kit or process this machine lacks, a repeated kit line, a line of a corner that is not
# 'key = value', an unknown or repeated key, a missing key, a value of the wrong kind or out of
# its range, a res or cap that the kit lacks, a res without a cap or a cap without a res, a
# repeated corner name, and a file without corners.
proc ::odeladder::corners::read {path} {
    variable kits
    variable required
    variable optional
    if {![file isfile $path]} { error "corners: $path: no such file" }
    set f [open $path r]
    set lines [split [::read $f] \n]
    close $f

    set kit ""
    set kit_line 0
    set corners {}
    set current {}
    # Line of each key of a corner, for the checks that need the kit
    set places {}
    set place {}
    set where ""
    set inside 0
    # The kit is a key of the file's top, before any table
    set top 1
    set n 0
    foreach line $lines {
        incr n
        set text [string trim [regsub {\s+#[^"]*$} $line ""]]
        if {$text eq "" || [string match #* $text]} { continue }
        if {[regexp {^(\[\[?)\s*([\w.]+)\s*\]\]?$} $text -> open table]} {
            if {$inside} {
                lappend corners [Finish $current $where]
                lappend places $place
            }
            set inside [expr {$open eq {[[} && $table eq "corner"}]
            set top 0
            set current [dict create]
            set place [dict create]
            set where "$path line $n"
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $text -> key value]} {
            if {$inside} { error "corners: $path line $n: '[Clip $line]' is not 'key = value'" }
            continue
        }
        if {!$inside} {
            if {$top && $key eq "kit"} {
                if {$kit_line} {
                    error "corners: $path line $n: key 'kit' is given twice (first on line $kit_line)"
                }
                set kit [lindex [Value $value $path $n] 1]
                set kit_line $n
            }
            continue
        }
        if {$key ni $required && $key ni $optional} {
            error "corners: $path line $n: unknown key '[Clip $key]' in a corner"
        }
        if {[dict exists $current $key]} {
            error "corners: $path line $n: key '$key' is given twice in one corner"
        }
        dict set current $key [Field $key [Value $value $path $n] $path $n]
        dict set place $key $n
    }
    if {$inside} {
        lappend corners [Finish $current $where]
        lappend places $place
    }

    if {$kit eq ""} { error "corners: $path names no kit" }
    if {![dict exists $kits $kit]} {
        error "corners: $path: kit '[Clip $kit]' is not on this machine (known: [join [dict keys $kits] {, }])"
    }
    if {![llength $corners]} { error "corners: $path has no \[\[corner\]\]" }
    set names {}
    foreach corner $corners place $places {
        set name [dict get $corner name]
        if {$name in $names} { error "corners: $path: corner '[Clip $name]' is given twice" }
        lappend names $name
        set processes [dict get $kits $kit processes]
        if {[dict get $corner process] ni $processes} {
            error "corners: $path: corner '[Clip $name]': process '[Clip [dict get $corner process]]'\
                is not a section of kit $kit ([join $processes {, }])"
        }
        foreach key {res cap} {
            if {![dict exists $corner $key]} { continue }
            set allowed [dict get $kits $kit $key]
            if {[dict get $corner $key] ni $allowed} {
                error "corners: $path line [dict get $place $key]: $key '[Clip [dict get $corner $key]]'\
                    is not a value of kit $kit ([join $allowed {, }])"
            }
        }

        # The kit's rescap files pair every res corner with a cap corner
        foreach {key other} {res cap cap res} {
            if {[dict exists $corner $key] && ![dict exists $corner $other]} {
                error "corners: $path line [dict get $place $key]: corner '[Clip $name]' gives $key\
                    and no $other; the kit's corners come as res and cap together, so give both or\
                    neither"
            }
        }
    }
    return [list $kit $corners]
}

# Return the corner NAME of CORNERS (from read), or fail naming the ones there are.
proc ::odeladder::corners::find {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} { return $corner }
    }
    error "corners: no corner '$name' (known: [join [lmap c $corners {dict get $c name}] {, }])"
}

# Return {string TEXT} for a quoted string, {number TEXT} for a bare decimal number or one of
# TOML's inf and nan, and fail on anything else.
proc ::odeladder::corners::Value {text path n} {
    if {[regexp {^"([^"\\]*)"$} $text -> string]} { return [list string $string] }
    if {[regexp $::odeladder::spice::number $text] || [regexp {^[-+]?(inf|nan)$} $text]} {
        return [list number $text]
    }
    error "corners: $path line $n: value '[Clip $text]' is neither a quoted string nor a number"
}

# Return the text of VALUE (from Value) when it suits the corner key KEY, else fail.
proc ::odeladder::corners::Field {key value path n} {
    variable vdd_max
    variable temp_range
    lassign $value kind text
    set at "corners: $path line $n"

    # Strings
    if {$key ni {vdd temp}} {
        if {$kind ne "string"} { error "$at: $key '[Clip $text]' is a number, not a quoted string" }
        if {$key eq "name" && ![regexp {^[A-Za-z][A-Za-z0-9_]*$} $text]} {
            error "$at: name '[Clip $text]' is not a plain word (a letter, then letters, digits or '_')"
        }
        return $text
    }

    # Numbers
    if {$kind ne "number"} { error "$at: $key '[Clip $text]' is a quoted string, not a number" }
    # Tcl reads an exponent past the double range as Inf and a leading zero as octal, so the
    # text is scanned as decimal and Inf refused here.
    if {[regexp {^[-+]?0[0-9]} $text]} {
        error "$at: $key '[Clip $text]' has a leading zero, which TOML does not allow"
    }
    if {![regexp $::odeladder::spice::number $text] || [scan $text %f number] != 1
            || !(abs($number) < Inf)} {
        error "$at: $key '[Clip $text]' is not a finite number"
    }
    if {$key eq "vdd"} {
        if {!($number > 0)} { error "$at: vdd '[Clip $text]' is not above 0 V" }
        if {$number > $vdd_max} {
            error "$at: vdd '[Clip $text]' is above $vdd_max V, the limit of the thick-oxide devices"
        }
    } else {
        lassign $temp_range low high
        if {$number < $low || $number > $high} {
            error "$at: temp '[Clip $text]' is outside $low to $high degrees Celsius"
        }
    }
    return $text
}

# Check the corner CORNER begun at WHERE for its required keys; return it.
proc ::odeladder::corners::Finish {corner where} {
    variable required
    foreach key $required {
        if {![dict exists $corner $key]} { error "corners: the corner at $where has no '$key'" }
    }
    return $corner
}

# Return TEXT cut to 40 characters, for messages.
proc ::odeladder::corners::Clip {text} {
    if {[string length $text] > 40} { return "[string range $text 0 36]..." }
    return $text
}
