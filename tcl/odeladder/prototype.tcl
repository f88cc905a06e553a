# odeladder::prototype -- the ladder prototype files (designs/NAME.tcl) and the Butterworth ladder.

namespace eval ::odeladder::prototype {
    namespace export read butterworth

    # Statements of a prototype file
    variable statements {approximation cutoff_mhz source series shunt load}
    # Element kinds on each arm
    variable kinds {series {L C} shunt {C L}}
    # Range of every number, and the longest number written
    variable smallest 1e-15
    variable largest 1e15
    variable digits 32
    # Limits of a file, a statement's length and the number of statements, far above any ladder:
    # they keep a runaway input from exhausting time, memory or the C stack of the parser.
    variable size_limit 65536
    variable length_limit 1024
    variable statement_limit 1000
    variable order_limit 100
    # Largest relative difference of a Butterworth element from g_k
    variable tolerance 0.001
}

# Read the prototype file PATH and return a dict:
#   path, approximation ("" when the file names none), cutoff_mhz, source, load (normalised
#   resistances, equal), elements (a list of dicts: name (L1, C1, ...), arm (series or shunt),
#   kind (L or C), value (normalised), line).
# A statement, its values and the whole file are checked; the first fault stops the read with
# "prototype: PATH: line N: REASON" (N the statement's first line, or the file's last line for
# something missing). The arms must alternate, and a Butterworth ladder of an order the generator
# makes must hold its g_k to the tolerance.
proc ::odeladder::prototype::read {path} {
    variable statements
    variable size_limit
    variable length_limit
    variable statement_limit
    if {![file isfile $path]} { error "prototype: $path: no such file" }
    if {[file size $path] > $size_limit} {
        error "prototype: $path: [file size $path] bytes, more than the $size_limit a prototype may have"
    }
    if {[catch {
        set f [open $path r]
        fconfigure $f -encoding utf-8
        set text [::read $f]
        close $f
    } message]} {
        error "prototype: $path: $message"
    }
    if {[string index $text 0] eq "\uFEFF"} { set text [string range $text 1 end] }

    # Commands and their first lines
    set commands {}
    set pending ""
    set first 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$pending eq ""} {
            if {[regexp {^\s*(#.*)?$} $line]} {
                # Tcl would carry such a comment onto the next line
                if {[regexp {(^|[^\\])(\\\\)*\\$} $line]} {
                    Refuse $path $number "a comment ends in a backslash, which would hide the next line"
                }
                continue
            }
            set first $number
        }
        append pending $line \n
        if {[string length $pending] > $length_limit} {
            Refuse $path $first "the statement is longer than $length_limit characters"
        }
        if {[info complete $pending]} {
            lappend commands $first $pending
            set pending ""
            if {[llength $commands] > 2 * $statement_limit} {
                Refuse $path $first "more than $statement_limit statements"
            }
        }
    }
    # The text after the final newline is no line of its own; an empty file has line 1
    set last [expr {[string index $text end] eq "\n" ? $number - 1 : $number}]
    set last [expr {max($last, 1)}]
    if {$pending ne ""} {
        Refuse $path $first "the statement is not closed (an open brace, bracket or quote, or a backslash at the end)"
    }

    # A safe interpreter with every command of its own hidden or deleted
    set child [interp create -safe]
    try {
        $child eval {foreach name [info globals] { unset $name }}
        set namespaces [$child eval {namespace children ::}]
        foreach name [$child eval {info commands}] {
            if {$name ne "namespace"} { $child hide $name }
        }
        # Namespaced commands (::tcl::*, ::oo::*) can't be hidden; deleting their namespaces
        # removes them and the namespace command with them.
        $child eval [list namespace delete {*}$namespaces]
        variable state [dict create path $path line 0 calls 0 found [dict create] elements {}]
        foreach name $statements {
            $child alias $name ::odeladder::prototype::Statement $name
        }
        $child alias unknown ::odeladder::prototype::Unknown
        interp recursionlimit $child 20

        foreach {line command} $commands {
            dict set state line $line
            dict set state calls 0
            if {[catch {$child eval $command} message]} {
                if {[string match "prototype: *" $message]} { error $message }
                Refuse $path $line $message
            }
        }
        return [Finish $path $last]
    } finally {
        interp delete $child
    }
}

# One statement of the file (an alias of the safe interpreter): NAME and its WORDS.
proc ::odeladder::prototype::Statement {name args} {
    variable state
    variable kinds
    set path [dict get $state path]
    set line [dict get $state line]
    dict incr state calls
    if {[dict get $state calls] > 1} {
        Refuse $path $line "one statement a command: '$name' is a second one (after a ';' or in brackets)"
    }
    set found [dict get $state found]
    if {[dict exists $found $name]} {
        Refuse $path $line "$name is given twice (first on line [dict get $found $name line])"
    }

    # Elements, from source to load
    if {$name in {series shunt}} {
        set known [dict get $kinds $name]
        set kind [lindex $args 0]
        if {![llength $args]} {
            Refuse $path $line "$name takes a kind and a value ('$name [join $known |] VALUE')"
        }
        if {$kind ni $known} {
            Refuse $path $line "unknown element kind '$name [Clip $kind]' (known: [join [lmap k $known {string cat $name " " $k}] {, }])"
        }
        if {[llength $args] == 1} { Refuse $path $line "$name $kind has no value" }
        if {[llength $args] > 2} {
            Refuse $path $line "$name $kind takes one value, not [expr {[llength $args] - 1}]"
        }
        set value [Positive $path $line "$name $kind" [lindex $args 1]]
        if {![dict exists $found source]} {
            Refuse $path $line "an element before the source: the ladder runs from source to load"
        }
        if {[dict exists $found load]} {
            Refuse $path $line "an element after the load (line [dict get $found load line]): the ladder runs from source to load"
        }
        set previous [lindex [dict get $state elements] end]
        if {$previous ne "" && [dict get $previous arm] eq $name} {
            Refuse $path $line "two $name arms in a row ($name [dict get $previous kind] on line\
                [dict get $previous line], then $name $kind): a ladder alternates series and shunt arms"
        }
        dict incr state count_$kind
        dict lappend state elements [dict create name $kind[dict get $state count_$kind] \
            arm $name kind $kind value $value line $line]
        return
    }

    # Name, cut-off and terminations
    if {[llength $args] != 1} {
        set form [expr {$name eq "approximation" ? "NAME" : "VALUE"}]
        Refuse $path $line "$name takes one word ('$name $form'), not [llength $args]"
    }
    set value [lindex $args 0]
    if {$name eq "approximation"} {
        if {![regexp {^[a-z][a-z0-9_.]*$} $value]} {
            Refuse $path $line "'[Clip $value]' is not an approximation name (lower case, digits, '_' and '.')"
        }
    } else {
        set value [Positive $path $line $name $value]
    }
    dict set state found $name [dict create value $value line $line]
    return
}

# A statement that is not one of the prototype's (the safe interpreter's unknown handler).
proc ::odeladder::prototype::Unknown {args} {
    variable state
    variable statements
    set reason "'[Clip [lindex $args 0]]' is not a prototype statement (a prototype has [join $statements {, }])"
    if {[lindex $args 0] eq ""} {
        set reason "the command has no name (a statement in brackets?)"
    }
    if {![dict size [dict get $state found]] && ![llength [dict get $state elements]]} {
        set reason "not a prototype: $reason"
    }
    Refuse [dict get $state path] [dict get $state line] $reason
}

# Return VALUE of NAME when it is a plain decimal number within the range, else refuse it.
proc ::odeladder::prototype::Positive {path line name value} {
    set fault [fault $value]
    if {$fault ne ""} { Refuse $path $line "$name = '[Clip $value]' $fault" }
    return $value
}

# Return why VALUE is no number of a prototype ("is not a plain decimal number", ...), or "" when
# it is a plain decimal number from smallest to largest.
proc ::odeladder::prototype::fault {value} {
    variable ::odeladder::sizes::decimal
    variable digits
    variable smallest
    variable largest
    if {[string length $value] > $digits} { return "is longer than $digits characters" }
    if {![regexp $decimal $value]} { return "is not a plain decimal number" }
    # Tested on the text: 1e-999 is positive, although it reads as 0
    if {[regexp {^(-|[0.]+([eE]|$))} $value]} { return "is not a positive number" }
    if {$value < $smallest || $value > $largest} { return "is outside $smallest to $largest" }
    return ""
}

# TEXT, cut to 40 characters for a message
proc ::odeladder::prototype::Clip {text} {
    if {[string length $text] > 40} { return "[string range $text 0 36]..." }
    return $text
}

# The whole file, after its last statement (line LAST).
proc ::odeladder::prototype::Finish {path last} {
    variable state
    set found [dict get $state found]
    set elements [dict get $state elements]
    if {![dict size $found] && ![llength $elements]} {
        Refuse $path $last "not a prototype: the file has no statement"
    }
    foreach name {cutoff_mhz source load} {
        if {![dict exists $found $name]} {
            Refuse $path $last "end of file without a '$name' statement"
        }
    }
    if {![llength $elements]} {
        Refuse $path [dict get $found load line] "the ladder is empty: no element between source and load"
    }
    set source [dict get $found source value]
    set load [dict get $found load value]
    if {$source != $load} {
        Refuse $path [dict get $found load line] \
            "unequal terminations (source $source, load $load) are not supported yet: the wave equivalents take one port resistance"
    }
    set approximation ""
    if {[dict exists $found approximation]} { set approximation [dict get $found approximation value] }
    if {$approximation eq "butterworth"} { Butterworth $path $source $elements }
    return [dict create path $path approximation $approximation \
        cutoff_mhz [dict get $found cutoff_mhz value] source $source load $load elements $elements]
}

# Refuse the first of ELEMENTS that is more than the tolerance away from g_k, when the generator
# makes a Butterworth ladder of their number and kinds (low-pass: series L and shunt C only). Each
# value is first normalised to a port resistance of 1 from the termination SOURCE.
proc ::odeladder::prototype::Butterworth {path source elements} {
    variable order_limit
    variable tolerance
    set order [llength $elements]
    if {$order > $order_limit} { return }
    foreach element $elements {
        if {[list [dict get $element arm] [dict get $element kind]] ni {{series L} {shunt C}}} { return }
    }
    set k 0
    foreach element $elements {
        incr k
        set kind [dict get $element kind]
        set value [dict get $element value]
        set g [g_k $order $k]
        set unit [expr {$kind eq "L" ? $value / double($source) : $value * $source}]
        set off [expr {abs($unit - $g) / $g}]

        # Allow 1e-12 for the rounding of the decimal, so that a value exactly at the tolerance reads
        if {$off <= $tolerance + 1e-12} { continue }
        set expected [format %.7g [expr {$kind eq "L" ? $g * $source : $g / double($source)}]]
        set at [expr {$source == 1 ? "" : " at terminations $source"}]
        # The difference is rounded up, so a refused value never shows as 0.10 % off
        set percent [format %.2f [expr {ceil($off * 1e4 - 1e-6) / 100.0}]]
        Refuse $path [dict get $element line] "[dict get $element arm] $kind $value is not the\
            order-$order Butterworth value $expected$at ($percent % off, [expr {$tolerance * 100}] % allowed)"
    }
}

# Butterworth element value g_k of a ladder of ORDER elements (1 ohm, 1 rad/s)
proc ::odeladder::prototype::g_k {order k} {
    expr {2.0 * sin((2 * $k - 1) * acos(-1) / (2.0 * $order))}
}

proc ::odeladder::prototype::Refuse {path line reason} {
    error "prototype: $path: line $line: $reason"
}

# Return the text of a prototype file for the Butterworth ladder of ORDER elements at CUTOFF_MHZ,
# g_k = 2 sin((2k - 1) pi / 2N), terminations 1. FIRST is the arm of the first element (series:
# series L first, shunt: shunt C first); the arms alternate.
proc ::odeladder::prototype::butterworth {order cutoff_mhz {first series}} {
    variable order_limit
    if {![regexp {^[1-9][0-9]{0,2}$} $order] || $order > $order_limit} {
        error "butterworth: order '[Clip $order]' is not a whole number from 1 to $order_limit"
    }
    set fault [fault $cutoff_mhz]
    if {$fault ne ""} { error "butterworth: cut-off '[Clip $cutoff_mhz]' MHz $fault" }
    if {$first ni {series shunt}} {
        error "butterworth: first arm '$first' is neither series nor shunt"
    }
    set lines [list \
        "# Butterworth low-pass prototype, made by bin/odeladder prototype butterworth $order --cutoff-mhz $cutoff_mhz --first $first" \
        "# g_k = 2 sin((2k - 1) pi / 2N), normalised to 1 ohm and 1 rad/s" \
        "" \
        "approximation butterworth" \
        "cutoff_mhz    $cutoff_mhz" \
        "source        1"]
    set arm $first
    for {set k 1} {$k <= $order} {incr k} {
        set g [g_k $order $k]
        set kind [expr {$arm eq "series" ? "L" : "C"}]
        lappend lines [format "%-6s %s      %.6f" $arm $kind $g]
        set arm [expr {$arm eq "series" ? "shunt" : "series"}]
    }
    lappend lines "load          1"
    return [join $lines \n]\n
}
