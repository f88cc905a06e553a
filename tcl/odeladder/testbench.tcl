# odeladder::testbench -- benches described in Tcl become xschem testbenches, which xschem
# netlists into the plain ngspice decks that signoff and the runner read. The decks carry the
# cells' instance lines only. We list the cell symbols in xschem_libs for the run, so xschem
# does not descend into them and writes no .subckt body, and the runner or signoff includes
# the cells.

namespace eval ::odeladder::testbench {
    # Benches by name: dict of title comment params elements control source
    variable benches [dict create]
    variable keys {title comment elements control}
    variable optional_keys {params}

    # Element kinds: xschem symbol, SPICE name letter, pins in symbol order
    variable kinds [dict create \
        vsource   {symbol vsource.sym letter V pins {p m}} \
        isource   {symbol isource.sym letter I pins {p m}} \
        capacitor {symbol capa.sym letter C pins {p m}} \
        resistor  {symbol res.sym letter R pins {p m}} \
        instance  {symbol {} letter X pins {}}]
    # The formats of capa.sym and res.sym end in m=@m, which their templates set to 1.
    variable line_suffix [dict create capacitor { m=1} resistor { m=1}]
    # Pin offsets of xschem's two-terminal symbols, unrotated
    variable two_pin_xy {p {0 -30} m {0 30}}

    # xschem replaces '@ATTR' in a code block's text by the block's own attribute ATTR, and
    # drops blanks at the end of a line; texts holding either are refused.
    variable code_attributes {name value only_toplevel place}

    # Placement (xschem units)
    variable two_pin_pitch 240
    variable instance_pitch 480
    variable row_pitch 360
}

# Return TEXT without one leading and one trailing newline: a block written between braces on
# lines of its own.
proc ::odeladder::testbench::Block {text} {
    if {[string index $text 0] eq "\n"} { set text [string range $text 1 end] }
    if {[string index $text end] eq "\n"} { set text [string range $text 0 end-1] }
    return $text
}

# Record bench NAME from BODY, a dict of four or five texts, each a block between braces:
#   title     the deck's first line
#   comment   comment lines, netlisted right after the title
#   params    optional: '.param NAME=VALUE' lines, netlisted after the comment (defaults that
#             a run can override with a later .param or alterparam)
#   elements  one element a line, KIND NAME {NODES} VALUE, where KIND is vsource, isource,
#             capacitor or resistor (xschem's vsource.sym, isource.sym, capa.sym, res.sym) or
#             instance (a project cell by its symbol, VALUE being the cell's name). VALUE is
#             the rest of the line, as SPICE text. A line '# words' starts a group, a row of
#             the schematic.
#   control   the ngspice .control block
# The calling file is kept as the bench's source. The texts are checked when the bench is
# emitted.
proc ::odeladder::testbench::define {name body} {
    variable benches
    variable keys
    variable optional_keys
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "testbench '$name': a bench name is lower-case letters, digits and _"
    }
    if {[catch {dict size $body}]} {
        error "testbench $name: the description is not a list of keys and texts"
    }
    foreach key [dict keys $body] {
        if {$key ni $keys && $key ni $optional_keys} {
            error "testbench $name: unknown key '$key' (known: [join [concat $keys $optional_keys] {, }])"
        }
    }
    set bench [dict create source [info script]]
    foreach key $keys {
        if {![dict exists $body $key]} { error "testbench $name: no $key" }
        dict set bench $key [Block [dict get $body $key]]
    }
    foreach key $optional_keys {
        dict set bench $key {}
        if {[dict exists $body $key]} { dict set bench $key [Block [dict get $body $key]] }
    }
    dict set benches $name $bench
}

# Return the description of bench NAME, or fail naming the known benches.
proc ::odeladder::testbench::description {name} {
    variable benches
    if {![dict exists $benches $name]} {
        error "testbench: no bench '$name' (known: [join [lsort [dict keys $benches]] {, }])"
    }
    return [dict get $benches $name]
}

# Return the pins of symbol PATH in order, each {name x y} (the pin box's centre).
proc ::odeladder::testbench::SymbolPins {path} {
    if {![file isfile $path]} { error "no symbol $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{.*\mname=(\S+)} $line -> x1 y1 x2 y2 pin]} {
            lappend pins [list $pin [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    if {![llength $pins]} { error "symbol $path has no pins" }
    return $pins
}

# Fail unless TEXT (the block KEY of bench BENCH) goes through xschem unchanged.
proc ::odeladder::testbench::CheckText {bench key text} {
    variable code_attributes
    set attribute "@([join $code_attributes |])(?!\[A-Za-z0-9_\])"
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {[ \t\r]$} $line]} {
            error "testbench $bench: $key line $number ends in blanks, which xschem drops"
        }
        if {[regexp $attribute $line -> name]} {
            error "testbench $bench: $key line $number holds '@$name', which xschem replaces\
                by the code block's own $name"
        }
    }
}

# Check the texts of description DESC (bench BENCH).
proc ::odeladder::testbench::CheckTexts {bench desc} {
    set title [dict get $desc title]
    if {[string trim $title] eq "" || [string first \n $title] >= 0
            || [string index $title 0] eq "."} {
        error "testbench $bench: the title must be one line of text, not empty, not a '.' statement"
    }
    set number 0
    foreach line [split [dict get $desc comment] \n] {
        incr number
        if {$line ne "" && [string index $line 0] ne "*"} {
            error "testbench $bench: comment line $number does not start with '*'"
        }
    }
    set number 0
    foreach line [split [dict get $desc params] \n] {
        incr number
        if {![regexp {^\.param [A-Za-z_][A-Za-z0-9_]*=\S+$} $line]} {
            error "testbench $bench: params line $number is not '.param NAME=VALUE'"
        }
    }
    set control [split [dict get $desc control] \n]
    if {[string trim [lindex $control 0]] ne ".control"
            || [string trim [lindex $control end]] ne ".endc"} {
        error "testbench $bench: the control text must run from .control to .endc"
    }
    foreach key {title comment params control} {
        CheckText $bench $key [dict get $desc $key]
    }
}

# Return the elements of bench BENCH from its ELEMENTS text, each a dict of kind name nodes value
# group pins (pins: {name x y} in symbol order), checked against the kind and, for an
# instance, against the pins of CELL.sym in SYMDIR. Fails naming the element.
proc ::odeladder::testbench::Elements {bench text symdir} {
    variable kinds
    variable two_pin_xy
    set elements {}
    set group {}
    set names [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {[string index $line 0] eq "#"} {
            set group [string trim [string range $line 1 end]]
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s*(.*)$} $line -> kind name rest]} {
            error "testbench $bench: elements line $number, '$line', is not KIND NAME {NODES} VALUE"
        }
        set what "testbench $bench: element $name"

        if {![dict exists $kinds $kind]} {
            error "$what: unknown kind '$kind' (known: [join [lsort [dict keys $kinds]] {, }])"
        }
        set letter [dict get $kinds $kind letter]
        if {![regexp -nocase "^${letter}\[A-Za-z0-9_\]*$" $name]} {
            error "$what: a $kind's name is $letter followed by letters, digits and _"
        }
        if {[dict exists $names [string tolower $name]]} {
            error "$what: the name is used twice (lines [dict get $names [string tolower $name]]\
                and $number)"
        }
        dict set names [string tolower $name] $number
        if {![regexp {^\{([^{}]*)\}\s*(.*)$} $rest -> nodes value]} {
            error "$what: no node list in braces"
        }
        set nodes [regexp -all -inline {\S+} $nodes]
        foreach node $nodes {
            if {![regexp {^[A-Za-z0-9_]+$} $node]} {
                error "$what: node '$node' is not letters, digits and _"
            }
        }
        if {$value eq ""} { error "$what: no value" }

        if {$kind eq "instance"} {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                error "$what: the value of an instance is a cell name, not '$value'"
            }
            set symbol $value.sym
            if {[catch {SymbolPins [file join $symdir $symbol]} pins]} { error "$what: $pins" }
        } else {
            set symbol [dict get $kinds $kind symbol]
            set pins [lmap pin [dict get $kinds $kind pins] {
                list $pin {*}[dict get $two_pin_xy $pin]
            }]
        }
        if {[llength $nodes] != [llength $pins]} {
            error "$what: [llength $nodes] nodes for the [llength $pins] pins of $symbol\
                ([join [lmap pin $pins {lindex $pin 0}]])"
        }
        lappend elements [dict create kind $kind name $name nodes $nodes value $value \
            group $group symbol $symbol pins $pins]
    }
    if {![llength $elements]} { error "testbench $bench: no elements" }
    return $elements
}

# Return TEXT as an xschem attribute value: quoted, with \ and " escaped for the attribute and
# then \ { } escaped for the file.
proc ::odeladder::testbench::Quote {text} {
    set quoted "\"[string map [list \\ \\\\ \" \\\"] $text]\""
    return [FileText $quoted]
}

# Return TEXT with \ { } escaped, as xschem stores a record's braced field.
proc ::odeladder::testbench::FileText {text} {
    return [string map [list \\ \\\\ \{ \\\{ \} \\\}] $text]
}

# Return the line xschem writes for element ELEMENT.
proc ::odeladder::testbench::ElementLine {element} {
    variable line_suffix
    set kind [dict get $element kind]
    set line "[dict get $element name] [join [dict get $element nodes]] [dict get $element value]"
    if {[dict exists $line_suffix $kind]} { append line [dict get $line_suffix $kind] }
    return $line
}

# Return the schematic text of bench BENCH (tb_BENCH.sch): ELEMENTS from Elements, DESC its
# description, GENERATED the first-line note. A row per group, elements left to right, each pin
# a short wire to a lab_pin; the comment and params blocks (netlisted at the top, place=header)
# and the control block below the rows.
proc ::odeladder::testbench::SchematicText {bench elements desc generated} {
    variable two_pin_pitch
    variable instance_pitch
    variable row_pitch
    set texts [format "T \{%s\} 0 -300 0 0 0.4 0.4 \{\}\n" "tb_$bench (generated: do not edit)"]
    append texts [format "T \{%s\} 0 -260 0 0 0.25 0.25 \{\}\n" [FileText [dict get $desc title]]]
    set wires {}
    set insts {}

    # Elements, a row per group
    set row -1
    set group "\0"
    set label 0
    foreach element $elements {
        if {[dict get $element group] ne $group} {
            set group [dict get $element group]
            incr row
            set cursor 0
            set y [expr {$row * $row_pitch}]
            if {$group ne ""} {
                append texts [format "T \{%s\} 0 %d 0 0 0.3 0.3 \{\}\n" \
                    [FileText $group] [expr {$y - 150}]]
            }
        }
        set name [dict get $element name]
        if {[dict get $element kind] eq "instance"} {
            set x [expr {$cursor + $instance_pitch / 2}]
            incr cursor $instance_pitch
            append insts [format "C \{%s\} %d %d 0 0 \{name=%s\}\n" \
                [dict get $element symbol] $x $y $name]
        } else {
            set x [expr {$cursor + $two_pin_pitch / 2}]
            incr cursor $two_pin_pitch
            append insts [format "C \{%s\} %d %d 0 0 \{name=%s value=%s\}\n" \
                [dict get $element symbol] $x $y $name [Quote [dict get $element value]]]
        }
        foreach pin [dict get $element pins] net [dict get $element nodes] {
            lassign $pin -> dx dy
            set px [expr {$x + round($dx)}]
            set py [expr {$y + round($dy)}]
            # Pins on the right get their label on the right; all others on the left.
            if {$dx > 0} {
                set lx [expr {$px + 20}]
                set flip 1
            } else {
                set lx [expr {$px - 20}]
                set flip 0
            }
            append wires [format "N %d %d %d %d \{lab=%s\}\n" \
                [expr {min($px, $lx)}] $py [expr {max($px, $lx)}] $py $net]
            append insts [format "C \{lab_pin.sym\} %d %d 0 %d \{name=l%d lab=%s\}\n" \
                $lx $py $flip [incr label] $net]
        }
    }

    # Code blocks under the rows
    set y [expr {($row + 1) * $row_pitch}]
    if {[dict get $desc comment] ne ""} {
        append insts [format "C \{code_shown.sym\} 0 %d 0 0 \{name=comment only_toplevel=false\
            place=header value=%s\}\n" $y [Quote [dict get $desc comment]]]
    }
    if {[dict get $desc params] ne ""} {
        append insts [format "C \{code_shown.sym\} 700 %d 0 0 \{name=params only_toplevel=false\
            place=header value=%s\}\n" $y [Quote [dict get $desc params]]]
    }
    append insts [format "C \{code_shown.sym\} 1400 %d 0 0 \{name=control only_toplevel=false\
        value=%s\}\n" $y [Quote [dict get $desc control]]]

    set out [::odeladder::xschem::Header $generated]
    append out "K \{\}\nV \{\}\nS \{\}\nE \{\}\n"
    return $out$texts$wires$insts
}

# Return the index of the one occurrence of BLOCK as whole lines in TEXT; fail, naming WHAT,
# if it is missing or there twice.
proc ::odeladder::testbench::FindOnce {text block what} {
    set at [string first "\n$block\n" $text]
    if {$at < 0} { error "deck: the $what is missing or changed" }
    if {[string first "\n$block\n" $text [expr {$at + 1}]] >= 0} {
        error "deck: the $what is there twice"
    }
    return [expr {$at + 1}]
}

# Check the deck TEXT (first line already the title) of bench BENCH against its description
# DESC and ELEMENTS: the title first, the comment, params and control blocks each once and
# unchanged, and apart from comments exactly the params lines and the element lines in order,
# then .end. Fails naming the difference.
proc ::odeladder::testbench::CheckDeck {bench text desc elements title} {
    set lines [split $text \n]
    if {[lindex $lines 0] ne $title} { error "deck: the first line is not the title" }
    foreach line $lines {
        if {[regexp -nocase {^\s*\.(subckt|ends)\M} $line]} {
            error "deck: '$line': a cell body was netlisted into the bench"
        }
    }
    set comment_at 0
    if {[dict get $desc comment] ne ""} {
        set comment_at [FindOnce $text [dict get $desc comment] "comment block"]
    }
    set params [dict get $desc params]
    set params_at $comment_at
    if {$params ne ""} {
        set params_at [FindOnce $text $params "params block"]
    }
    set control [dict get $desc control]
    set control_at [FindOnce $text $control "control block"]

    # What is left: statements only
    set rest [string replace $text $control_at [expr {$control_at + [string length $control] - 1}]]
    set got {}
    foreach line [lrange [split $rest \n] 1 end] {
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} { continue }
        lappend got $line
    }
    set want {}
    if {$params ne ""} { set want [split $params \n] }
    lappend want {*}[lmap element $elements {ElementLine $element}] .end
    if {$got ne $want} {
        foreach g $got w $want {
            if {$g ne $w} { error "deck: line '$g' where '$w' was expected" }
        }
    }
    set first [string first "\n[ElementLine [lindex $elements 0]]\n" $text]
    set last [string first "\n[lindex $want end-1]\n" $text]
    if {!($comment_at <= $params_at && $params_at < $first && $last < $control_at)} {
        error "deck: the order is not title, comment, params, elements, control"
    }
}

# Emit bench BENCH: write OUT_DIR/tb_BENCH.sch from its description, with the cells' symbols
# from SYMDIR, and netlist it with xschem (rc file RCFILE) into DECK_DIR/BENCH.sp. ROOT is the
# project root (the source path in the generated notes is relative to it). Returns the files
# written and xschem's time.
#
# The description is checked before any folder is touched; the schematic and the deck are made
# in a staging folder (OUT_DIR/.tb_BENCH.emit.PID, removed at the end) and renamed into place
# only when the deck has passed its check, so a failed emit leaves the old views as they were.
proc ::odeladder::testbench::emit {bench out_dir deck_dir symdir rcfile root} {
    set desc [description $bench]
    CheckTexts $bench $desc
    set elements [Elements $bench [dict get $desc elements] $symdir]
    set cells [lsort -unique [lmap element $elements {
        if {[dict get $element kind] ne "instance"} continue
        dict get $element value
    }]]
    set tb tb_$bench
    set src [::odeladder::xschem::Rel [dict get $desc source] $root]
    set title "[dict get $desc title]; netlisted by xschem from $tb.sch, emitted by\
        bin/odeladder emit from $src; do not edit"

    file mkdir $out_dir $deck_dir
    set stage [file join $out_dir .$tb.emit.[pid]]
    file delete -force $stage
    file mkdir $stage
    set code [catch {
        set sch [file join $stage $tb.sch]
        set note "Generated by bin/odeladder emit from $src; do not edit"
        ::odeladder::xschem::WriteFile $sch [SchematicText $bench $elements $desc $note]
        set t0 [clock milliseconds]
        ::odeladder::xschem::RunXschem $sch $stage $rcfile -lvs 0 -library [list $symdir] \
            -exclude [lmap cell $cells {string cat / $cell {\.sym$}}] -name $bench.sp
        set xschem_ms [expr {[clock milliseconds] - $t0}]
        set f [open [file join $stage $bench.sp] r]
        fconfigure $f -encoding utf-8
        set text [read $f]
        close $f
        set text [::odeladder::xschem::Retitle $text $title $root $stage]
        CheckDeck $bench $text $desc $elements $title
        set decktmp [file join $deck_dir .$bench.sp.[pid]]
        ::odeladder::xschem::WriteFile $decktmp $text
        set written [::odeladder::xschem::Install [list $sch [file join $out_dir $tb.sch] \
                                                    $decktmp [file join $deck_dir $bench.sp]]]
    } message options]
    file delete -force $stage
    if {[info exists decktmp]} { file delete -force $decktmp }
    if {$code} { return -options $options $message }
    return [list files $written xschem_ms $xschem_ms]
}
