# odeladder::sizes -- reads a cell's sizes file (sizes/CELL.tcl).
#
# A sizes file holds only comments and lines 'size NAME VALUE'. It is evaluated in a safe
# interpreter that knows the one command 'size', so a sizes file cannot run other code.
# Every error names the file and, where there is one, the value.

namespace eval ::odeladder::sizes {
    namespace export read require
}

# Read PATH and return a dict NAME -> VALUE (VALUE as written, a number).
# Fails with "sizes: PATH: ..." on a missing file, an unknown command, a repeated name,
# or a value that is not a positive number.
proc ::odeladder::sizes::read {path} {
    if {![file isfile $path]} {
        error "sizes: $path: no such file"
    }
    set f [open $path r]
    set text [::read $f]
    close $f
    set slave [interp create -safe]
    # Hide every command of the safe interpreter: the file may use 'size' alone.
    foreach cmd [$slave eval {info commands}] { $slave hide $cmd }
    set ::odeladder::sizes::found [dict create]
    $slave alias size ::odeladder::sizes::Take $path
    set code [catch {$slave invokehidden eval $text} message]
    interp delete $slave
    if {$code} {
        if {[string match "sizes: *" $message]} { error $message }
        error "sizes: $path: $message"
    }
    return $::odeladder::sizes::found
}

# The 'size' command of a sizes file: records NAME VALUE, refusing a repeated name or a value
# that is not a finite positive number.
proc ::odeladder::sizes::Take {path args} {
    if {[llength $args] != 2} {
        error "sizes: $path: 'size [join $args]': a line takes a name and one value"
    }
    lassign $args name value
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "sizes: $path: '$name' is not a size name"
    }
    if {[dict exists $::odeladder::sizes::found $name]} {
        error "sizes: $path: $name is given twice"
    }
    if {![string is double -strict $value] || !($value > 0) || $value > 1e6} {
        error "sizes: $path: $name = '$value' is not a positive number"
    }
    dict set ::odeladder::sizes::found $name $value
    return
}

# Return the value of NAME from SIZES (a dict from read), or fail naming PATH and NAME.
# With -integer, the value must be a whole number.
proc ::odeladder::sizes::require {sizes path name {kind real}} {
    if {![dict exists $sizes $name]} {
        error "sizes: $path: $name is missing"
    }
    set value [dict get $sizes $name]
    if {$kind eq "integer" && ![string is integer -strict $value]} {
        error "sizes: $path: $name = '$value' is not a whole number"
    }
    return $value
}
