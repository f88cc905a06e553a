# odeladder::corners -- the corners of a specification (a *.limits.toml file): its kit and its
# [[corner]] tables. Only those are read; every other table is passed over.

namespace eval ::odeladder::corners {
    # Kits this machine has, and the process sections of each (the runner's)
    variable kits [list sky130 $::odeladder::spice::processes]
    # Keys of a corner: required, then optional
    variable required {name process vdd temp}
    variable optional {res cap}
}

# Return {kit CORNERS} of the limits file PATH, CORNERS a list of dicts with the keys of a
# corner (vdd in V, temp in degrees Celsius). Fails, naming the file and line, on a kit or
# process this machine lacks, a line of a corner that is not 'key = value', an unknown or
# repeated key, a missing key, a value that is not a number where one is due, a repeated
# corner name, and a file without corners.
proc ::odeladder::corners::read {path} {
    variable kits
    variable required
    variable optional
    if {![file isfile $path]} { error "corners: $path: no such file" }
    set f [open $path r]
    set lines [split [::read $f] \n]
    close $f

    set kit ""
    set corners {}
    set current {}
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
            if {$inside} { lappend corners [Finish $current $where] }
            set inside [expr {$open eq {[[} && $table eq "corner"}]
            set top 0
            set current [dict create]
            set where "$path line $n"
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $text -> key value]} {
            if {$inside} { error "corners: $path line $n: '$line' is not 'key = value'" }
            continue
        }
        if {!$inside} {
            if {$top && $key eq "kit"} { set kit [Value $value $path $n] }
            continue
        }
        if {$key ni $required && $key ni $optional} {
            error "corners: $path line $n: unknown key '$key' in a corner"
        }
        if {[dict exists $current $key]} {
            error "corners: $path line $n: key '$key' is given twice in one corner"
        }
        dict set current $key [Value $value $path $n]
    }
    if {$inside} { lappend corners [Finish $current $where] }

    if {$kit eq ""} { error "corners: $path names no kit" }
    if {![dict exists $kits $kit]} {
        error "corners: $path: kit '$kit' is not on this machine (known: [join [dict keys $kits] {, }])"
    }
    if {![llength $corners]} { error "corners: $path has no \[\[corner\]\]" }
    set names {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {$name in $names} { error "corners: $path: corner '$name' is given twice" }
        lappend names $name
        if {[dict get $corner process] ni [dict get $kits $kit]} {
            error "corners: $path: corner '$name': process '[dict get $corner process]' is not\
                a section of kit $kit ([join [dict get $kits $kit] {, }])"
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

# Return the value TEXT of a 'key = value' line: a quoted string or a decimal number.
proc ::odeladder::corners::Value {text path n} {
    if {[regexp {^"([^"\\]*)"$} $text -> string]} { return $string }
    if {[regexp $::odeladder::spice::number $text]} { return $text }
    error "corners: $path line $n: value '$text' is neither a quoted string nor a number"
}

# Check the corner CORNER begun at WHERE for its required keys and numbers; return it.
proc ::odeladder::corners::Finish {corner where} {
    variable required
    foreach key $required {
        if {![dict exists $corner $key]} { error "corners: the corner at $where has no '$key'" }
    }
    foreach key {vdd temp} {
        if {![regexp $::odeladder::spice::number [dict get $corner $key]]} {
            error "corners: the corner at $where: $key '[dict get $corner $key]' is not a number"
        }
    }
    return $corner
}
