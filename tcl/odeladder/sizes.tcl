# odeladder::sizes -- reads a cell's sizes file (sizes/CELL.tcl) line by line, never evaluating it.

namespace eval ::odeladder::sizes {
    namespace export read require

    # Largest value a size may take
    variable ceiling 1e6

    # A plain decimal number. A leading zero before a digit is refused because Tcl 8.6 reads
    # 010 as octal 8 in expr, and every size ends up in expr.
    variable decimal {^-?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$}
}

# Read PATH and return a dict NAME -> VALUE (VALUE as written, a plain decimal number).
# A line is blank, a comment, or 'size NAME VALUE' with an optional trailing ';# comment'.
# Anything else, a repeated name or a value outside (0, ceiling] fails with
# "sizes: PATH: line N: REASON: TEXT".
proc ::odeladder::sizes::read {path} {
    variable ceiling
    variable decimal
    if {![file isfile $path]} {
        error "sizes: $path: no such file"
    }
    set f [open $path r]
    set text [::read $f]
    close $f

    set found [dict create]
    set where [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} { continue }
        set refuse [list Refuse $path $number $trimmed]

        # Words before an optional ';#' comment
        set body $trimmed
        set comment [string first ";#" $body]
        if {$comment >= 0} { set body [string range $body 0 [expr {$comment - 1}]] }
        set words [regexp -all -inline {\S+} $body]
        if {[string first ";" $body] >= 0 || [lindex $words 0] ne "size"} {
            {*}$refuse "not a 'size NAME VALUE' line"
        }
        if {[llength $words] != 3} {
            {*}$refuse "a line takes a name and one value"
        }
        lassign $words -> name value

        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            {*}$refuse "'$name' is not a size name"
        }
        if {[dict exists $found $name]} {
            {*}$refuse "$name is given twice (first on line [dict get $where $name])"
        }
        if {![regexp $decimal $value]} {
            {*}$refuse "$name = '$value' is not a plain decimal number"
        }
        if {!($value > 0)} {
            {*}$refuse "$name = '$value' is not a positive number"
        }
        if {$value > $ceiling} {
            {*}$refuse "$name = '$value' is above the ceiling $ceiling"
        }
        dict set found $name $value
        dict set where $name $number
    }
    return $found
}

# Raise the error for line NUMBER of PATH, whose text is TEXT.
proc ::odeladder::sizes::Refuse {path number text reason} {
    error "sizes: $path: line $number: $reason: $text"
}

# Return the value of NAME from SIZES (a dict from read), or fail naming PATH and NAME.
# With kind integer, the value must be plain decimal digits (no sign, no leading zero).
proc ::odeladder::sizes::require {sizes path name {kind real}} {
    if {![dict exists $sizes $name]} {
        error "sizes: $path: $name is missing"
    }
    set value [dict get $sizes $name]
    if {$kind eq "integer" && ![regexp {^(0|[1-9][0-9]*)$} $value]} {
        error "sizes: $path: $name = '$value' is not a whole number"
    }
    return $value
}
