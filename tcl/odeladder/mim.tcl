# odeladder::mim -- the measured MIM unit (sizes/mim_unit.tcl) and the integrating capacitors of a
# ladder as unit counts (sizes/wave_lp4.tcl).

namespace eval ::odeladder::mim {
    namespace export measure_unit write_unit_table read_unit_table units size_caps \
        write_cap_table read_cap_table check_cap_table cell_identity ports_gm_us cli_mimunit \
        cli_capsize

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # The unit: one cap_mim_m3_1 square, um as the kit's instance parameters take them
    variable w_um 10
    variable l_um 10
    variable ac_hz 1e6

    # Cap corners and the kit's sections that load them. The tt section reads
    # parameters_cap_nom. For low and high we take the kit's ll and hh sections, which read
    # parameters_cap_low and parameters_cap_high with the typical FET parameters. The resistor
    # corner that comes with them does not reach the MIM model.
    variable corners {typical tt low ll high hh}

    # The cell the ports bench instantiates
    variable cell dvcccta

    # Identity lines of a capacitor table: what its counts were sized for
    variable prototype_form [string map [list @N {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}] \
        {^# prototype: fc @N MHz, source @N, load @N(?:, [A-Za-z][A-Za-z0-9_]* (?:series|shunt) [LC] @N)+$}]
    variable cell_form {^# cell: [A-Za-z_][A-Za-z0-9_]* sha256 [0-9a-f]{64} \(.+\)$}
}

# Return VALUE when it is a finite positive decimal number, else fail with "mim: WHAT ...".
proc ::odeladder::mim::Positive {what value} {
    if {![regexp $::odeladder::spice::number $value] || !($value > 0) || !($value < Inf)} {
        error "mim: $what '$value' is not a finite positive number"
    }
    return $value
}

# Write TEXT to PATH through PATH.part, so a failed write leaves PATH as it was.
proc ::odeladder::mim::Write {path text} {
    set part $path.part
    if {[catch {open $part w} f]} { error "mim: $path: $f" }
    try {
        puts -nonewline $f $text
        close $f
        file rename -force $part $path
    } on error {message} {
        catch {close $f}
        file delete $part
        error "mim: $path: $message"
    }
    return $path
}

# PATH relative to the project's root when it lies inside it
proc ::odeladder::mim::Relative {path} {
    variable root
    set full [file split [file normalize $path]]
    set base [file split $root]
    if {[lrange $full 0 [llength $base]-1] eq $base && [llength $full] > [llength $base]} {
        return [file join {*}[lrange $full [llength $base] end]]
    }
    return $path
}

# Measuring the unit

# Return the netlist of the unit under a 1 V AC source, between TITLE and the end.
proc ::odeladder::mim::Circuit {} {
    variable w_um
    variable l_um
    return [join [list "V1 top 0 0 ac 1" \
        "XC1 top 0 sky130_fd_pr__cap_mim_m3_1 W=$w_um L=$l_um m=1"] \n]
}

# Return the deck of the run: the typical corner is its own circuit, and every other corner is
# a circuit file in FOLDER that the control block sources in turn.
proc ::odeladder::mim::Deck {folder} {
    variable corners
    variable ac_hz
    variable w_um
    variable l_um
    set lines [list "* cap_mim_m3_1 unit, W = $w_um um, L = $l_um um, by AC at $ac_hz Hz at the typical, low and high cap corners" \
        [Circuit] ".control"]
    foreach {corner section} $corners {
        if {$corner ne "typical"} {
            lappend lines "source [file join [file normalize $folder] $corner.sp]"
        }
        # The branch current of V1 flows into its + node, so the cap's current is its negative
        lappend lines "ac lin 1 $ac_hz $ac_hz" \
            "let mim_${corner}_ff = -1e15*imag(v1#branch)/(2*pi*real(frequency))" \
            "print mim_${corner}_ff"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Return the figures {typical FF low FF high FF} from the log TEXT of the run (WHERE names it).
proc ::odeladder::mim::Figures {text where} {
    variable corners
    set names [lmap {corner section} $corners {string cat mim_ $corner _ff}]
    set printed [::odeladder::spice::figures $text $names $where]
    set figures [dict create]
    foreach {corner section} $corners {
        dict set figures $corner [Positive "$where: mim_${corner}_ff" [dict get $printed mim_${corner}_ff]]
    }

    # A corner circuit that failed to load would leave the previous one measured twice
    Check $figures $where
    return $figures
}

# Measure the unit in the run folder FOLDER (empty or new) and return {typical FF low FF high FF}.
# The deck is written beside the folder as FOLDER.sp.
proc ::odeladder::mim::measure_unit {folder} {
    variable corners
    set library [::odeladder::spice::kit_library]
    set deck $folder.sp
    file mkdir [file dirname $deck]
    Write $deck [Deck $folder]
    ::odeladder::spice::write_run $folder $deck \
        [::odeladder::spice::header -process tt -temp_c 27 -vdd_v 3.3]

    # Circuits of the other corners
    foreach {corner section} $corners {
        if {$corner eq "typical"} { continue }
        Write [file join $folder $corner.sp] [join [list "* cap_mim_m3_1 unit at the $corner cap corner" \
            ".lib $library $section" ".temp 27" [Circuit] ".end"] \n]\n
    }
    set text [::odeladder::spice::run $folder]
    return [Figures $text [file join $folder run.log]]
}

# The unit table

# Check FIGURES (a dict typical low high, fF) and fail naming WHERE.
proc ::odeladder::mim::Check {figures where} {
    foreach corner {typical low high} {
        if {![dict exists $figures $corner]} { error "mim: $where: no $corner figure" }
        Positive "$where: $corner unit" [dict get $figures $corner]
    }
    dict with figures {
        if {!($low < $typical && $typical < $high)} {
            error "mim: $where: the units are not in order low < typical < high ($low, $typical, $high fF)"
        }
    }
}

# Write the unit table PATH from FIGURES (a dict from measure_unit); NOTE says what made them.
proc ::odeladder::mim::write_unit_table {path figures note} {
    variable w_um
    variable l_um
    Check $figures $path
    set lines [list "# Generated by bin/odeladder mimunit from $note; do not edit" \
        "# One cap_mim_m3_1 square, read by tcl/odeladder/mim.tcl; capacitance in fF at each cap corner" \
        "" \
        "size mim_w_um $w_um" \
        "size mim_l_um $l_um"]
    foreach corner {typical low high} {
        lappend lines [format "size mim_unit_ff_%-7s %.7g" $corner [dict get $figures $corner]]
    }
    return [Write $path [join $lines \n]\n]
}

# Read the unit table PATH and return a dict w_um l_um typical low high (fF).
proc ::odeladder::mim::read_unit_table {path} {
    set sizes [::odeladder::sizes::read $path]
    set table [dict create]
    foreach {key name} {w_um mim_w_um l_um mim_l_um typical mim_unit_ff_typical
                        low mim_unit_ff_low high mim_unit_ff_high} {
        dict set table $key [::odeladder::sizes::require $sizes $path $name]
    }
    Check $table $path
    return $table
}

# Unit counts

# Return the number of units of UNIT_F nearest to CD_F, at least 1.
proc ::odeladder::mim::units {cd_f unit_f} {
    Positive "capacitor" $cd_f
    Positive "unit" $unit_f
    return [expr {max(1, round($cd_f / $unit_f))}]
}

# Return one dict for every element of PROTOTYPE: element, value, cd_f (wave method at GM_S),
# units of UNIT_F, drawn_f and error_pct.
proc ::odeladder::mim::size_caps {prototype gm_s unit_f} {
    Positive "unit" $unit_f
    set rows {}
    foreach row [::odeladder::caps::table $prototype $gm_s] {
        if {[dict get $row method] ne "wave"} { continue }
        set cd_f [dict get $row c_f]
        set count [units $cd_f $unit_f]
        set drawn_f [expr {$count * $unit_f}]
        lappend rows [dict create element [dict get $row name] value [dict get $row value] \
            cd_f $cd_f units $count drawn_f $drawn_f error_pct [expr {100.0 * ($drawn_f / $cd_f - 1)}]]
    }
    return $rows
}

# What the counts were sized for

# Return the lines of the netlist TEXT as SPICE reads them: comments and blank lines dropped,
# continuation lines joined, each line trimmed.
proc ::odeladder::mim::Statements {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { error "netlist: a continuation line opens the file" }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Return the identity of the cell NAME in the netlist PATH: a dict name, path and sha256, the
# checksum of the file's statements with their blanks reduced to one space, one statement a
# line. Comments are left out, so the cell netlisted into another folder (xschem writes its
# path into a comment) keeps its checksum.
proc ::odeladder::mim::cell_identity {path {name ""}} {
    variable cell
    if {$name eq ""} { set name $cell }
    if {![file isfile $path]} { error "mim: the cell netlist $path: no such file" }
    set f [open $path r]
    set text [read $f]
    close $f
    set lines [lmap line [Statements $text] {join [regexp -all -inline {\S+} $line]}]
    if {![llength [lsearch -all -regexp -nocase $lines "^\\.subckt ${name}( |\$)"]]} {
        error "mim: the cell netlist $path has no .subckt $name"
    }
    if {[catch {exec sha256sum << [join $lines \n]\n} out]} { error "mim: sha256sum: $out" }
    if {![regexp {^([0-9a-f]{64})\s} $out -> sha256]} { error "mim: sha256sum printed '$out'" }
    return [dict create name $name path $path sha256 $sha256]
}

# Return the text of a prototype line: PROTOTYPE's cut-off, terminations and elements.
proc ::odeladder::mim::PrototypeText {prototype} {
    set parts [list "fc [Number [dict get $prototype cutoff_mhz]] MHz" \
        "source [Number [dict get $prototype source]]" "load [Number [dict get $prototype load]]"]
    foreach element [dict get $prototype elements] {
        lappend parts [join [list [dict get $element name] [dict get $element arm] \
            [dict get $element kind] [Number [dict get $element value]]]]
    }
    return [join $parts {, }]
}

# VALUE as a prototype line writes it
proc ::odeladder::mim::Number {value} {
    return [format %.12g $value]
}

# Return the identity lines of a capacitor table sized for PROTOTYPE at CELL (a dict of
# cell_identity).
proc ::odeladder::mim::IdentityLines {prototype cell} {
    return [list "# prototype: [PrototypeText $prototype]" \
        "# cell: [dict get $cell name] sha256 [dict get $cell sha256] ([Relative [dict get $cell path]])"]
}

# Return the advice that ends a refusal of a capacitor table: the capsize command for PROTOTYPE
# at CELL.
proc ::odeladder::mim::Redo {prototype cell} {
    set path [Relative [dict get $prototype path]]
    set out [file join build sizes [file rootname [file tail $path]].tcl]
    return "size the capacitors of this prototype at this cell with\
        'bin/odeladder capsize --prototype $path --netlist [Relative [dict get $cell path]] --out $out'\
        and give $out to emit as --caps"
}

# Check that the capacitor table PATH was sized for PROTOTYPE (a dict of
# odeladder::prototype::read) at CELL (a dict of cell_identity) and holds a count for every
# element. A table without its identity lines, with a garbled one or with one given twice fails
# too, and every refusal ends in the capsize command that makes the right table.
proc ::odeladder::mim::check_cap_table {path prototype cell} {
    variable prototype_form
    variable cell_form
    set redo [Redo $prototype $cell]
    if {![file isfile $path]} { error "mim: [Relative $path]: no such file; $redo" }
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    set name [Relative $path]

    # Identity lines
    set found [dict create]
    set number 0
    foreach line $lines {
        incr number
        foreach {key form} [list prototype $prototype_form cell $cell_form] {
            if {![string match "# $key:*" $line]} { continue }
            if {[dict exists $found $key]} {
                error "mim: $name line $number: a second '# $key:' line (the first is line\
                    [lindex [dict get $found $key] 0]); $redo"
            }
            if {![regexp $form $line]} {
                if {[string length $line] > 200} { set line "[string range $line 0 196]..." }
                error "mim: $name line $number: '$line' is not a $key line\
                    as capsize writes it; $redo"
            }
            dict set found $key [list $number [string range $line [string length "# $key: "] end]]
        }
    }
    foreach key {prototype cell} {
        if {![dict exists $found $key]} {
            error "mim: $name has no '# $key:' line, so nothing says what its counts were sized for; $redo"
        }
    }

    # Prototype
    set made [lindex [dict get $found prototype] 1]
    set wanted [PrototypeText $prototype]
    if {$made ne $wanted} {
        error "mim: $name holds counts for another prototype ($made), not for\
            [Relative [dict get $prototype path]] ($wanted); $redo"
    }

    # Cell
    regexp {^(\S+) sha256 (\S+) \((.+)\)$} [lindex [dict get $found cell] 1] -> subckt sha256 source
    if {$subckt ne [dict get $cell name] || $sha256 ne [dict get $cell sha256]} {
        error "mim: $name holds counts sized at another cell ($subckt of $source, sha256\
            [string range $sha256 0 11]...), not at [dict get $cell name] of\
            [Relative [dict get $cell path]] (sha256 [string range [dict get $cell sha256] 0 11]...); $redo"
    }

    # Counts
    set sizes [::odeladder::sizes::read $path]
    foreach element [dict get $prototype elements] {
        set key cd_[string tolower [dict get $element name]]_units
        if {![dict exists $sizes $key]} {
            error "mim: $name: $key is missing, so element [dict get $element name] has no\
                capacitor; $redo"
        }
    }
}

# The capacitor table

# Write the capacitor table PATH from ROWS (from size_caps), the transconductance GM_GAMMA_US and
# the unit UNIT_F it was sized with; NOTE names the inputs. The table names the PROTOTYPE (a dict
# of odeladder::prototype::read) and the CELL (a dict of cell_identity) it was sized for.
proc ::odeladder::mim::write_cap_table {path rows gm_gamma_us unit_f note prototype cell} {
    Positive "$path: gm_gamma_us" $gm_gamma_us
    Positive "$path: unit" $unit_f
    if {![llength $rows]} { error "mim: $path: no capacitor to write" }
    set lines [list "# Generated by bin/odeladder capsize from $note; do not edit" \
        [format "# Wave-method capacitors as counts of the %.6g fF MIM unit, read by tcl/odeladder/mim.tcl" \
            [expr {$unit_f * 1e15}]] \
        {*}[IdentityLines $prototype $cell] \
        "" \
        [format "size gm_gamma_us %.6g" $gm_gamma_us]]
    foreach row $rows {
        set name [string tolower [dict get $row element]]
        if {![regexp {^[a-z][a-z0-9]*$} $name]} { error "mim: $path: '$name' is not an element name" }
        set count [dict get $row units]
        if {![regexp {^[1-9][0-9]*$} $count]} {
            error "mim: $path: $name has '$count' units, not a whole number above 0"
        }
        lappend lines [format "size cd_%s_units %-4d ;# wanted %.3f pF, drawn %.3f pF" $name $count \
            [expr {[dict get $row cd_f] * 1e12}] [expr {[dict get $row drawn_f] * 1e12}]]
    }
    return [Write $path [join $lines \n]\n]
}

# Read the capacitor table PATH and return a dict ELEMENT -> units for every name of ELEMENTS.
# What the counts were sized for is check_cap_table's to judge.
proc ::odeladder::mim::read_cap_table {path elements} {
    set sizes [::odeladder::sizes::read $path]
    set table [dict create]
    foreach element $elements {
        dict set table $element [::odeladder::sizes::require $sizes $path \
            cd_[string tolower $element]_units integer]
    }
    return $table
}

# The transconductance

# Run the ports bench at tt on the cell netlist NETLIST in the run folder FOLDER and return
# gm_gamma_us.
proc ::odeladder::mim::ports_gm_us {folder netlist} {
    variable root
    set header [::odeladder::spice::header -process tt -temp_c 27 -vdd_v 3.3 \
        -include [list [file normalize $netlist]]]
    set figures [::odeladder::spice::run_deck [file join $root benches ports.sp] $folder $header \
        {gm_gamma_us}]
    return [Positive "[file join $folder run.log]: gm_gamma_us" [dict get $figures gm_gamma_us]]
}

# Size the capacitors of the prototype file PROTOTYPE at GM_GAMMA_US with the typical unit of the
# unit table UNITS, write the capacitor table OUT with NOTE for the cell CELL (a dict of
# cell_identity), and return the rows.
proc ::odeladder::mim::capsize {prototype units out gm_gamma_us note cell} {
    set unit_f [expr {[dict get [read_unit_table $units] typical] * 1e-15}]
    set ladder [::odeladder::prototype::read $prototype]
    set rows [size_caps $ladder [expr {$gm_gamma_us * 1e-6}] $unit_f]
    write_cap_table $out $rows $gm_gamma_us $unit_f $note $ladder $cell
    return $rows
}

# Command line

# Raise a usage error (bin/odeladder exits 2 on it).
proc ::odeladder::mim::Usage {text} {
    return -code error -errorcode {ODELADDER USAGE} $text
}

# Parse ARGS of COMMAND as '--name value' pairs over DEFAULTS; a file option OUT must not be a
# folder.
proc ::odeladder::mim::Options {command arguments defaults} {
    set opts $defaults
    if {[llength $arguments] % 2} { Usage "$command: options come as '--name value' pairs: $arguments" }
    foreach {key value} $arguments {
        set name [string range $key 2 end]
        if {![string match --* $key] || ![dict exists $defaults $name]} {
            Usage "$command: unknown option $key (known: [join [lmap n [dict keys $defaults] {string cat -- $n}] {, }])"
        }
        dict set opts $name $value
    }
    if {[file isdirectory [dict get $opts out]]} { Usage "$command: --out [dict get $opts out] is a folder" }
    return $opts
}

# mimunit [--out PATH] [--runs DIR]
proc ::odeladder::mim::cli_mimunit {args} {
    variable root
    variable ac_hz
    set opts [Options mimunit $args [dict create out [file join $root sizes mim_unit.tcl] \
        runs [file join $root build mim]]]
    set folder [file join [dict get $opts runs] unit]
    file delete -force $folder $folder.sp
    set start [clock milliseconds]
    set figures [measure_unit $folder]
    set out [write_unit_table [dict get $opts out] $figures \
        "the kit's cap_mim_m3_1 model (ngspice AC at [format %g [expr {$ac_hz / 1e6}]] MHz)"]
    puts "wrote $out"
    foreach corner {typical low high} {
        puts [format "mim_unit_ff_%s = %.7g" $corner [dict get $figures $corner]]
    }
    puts "mimunit_s = [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]"
}

# capsize [--prototype PATH] [--netlist PATH] [--units PATH] [--out PATH] [--runs DIR]
proc ::odeladder::mim::cli_capsize {args} {
    variable root
    set opts [Options capsize $args [dict create prototype [file join $root designs wave_lp4.tcl] \
        netlist [file join $root netlist dvcccta.spice] units [file join $root sizes mim_unit.tcl] \
        out [file join $root sizes wave_lp4.tcl] runs [file join $root build capsize]]]

    # Inputs read before the bench runs
    set cell [cell_identity [dict get $opts netlist]]
    ::odeladder::prototype::read [dict get $opts prototype]

    set folder [file join [dict get $opts runs] ports]
    file delete -force $folder
    set gm_gamma_us [ports_gm_us $folder [dict get $opts netlist]]
    # The unit table goes by its file name, because the build reads it from build/sizes/ and the
    # committed copy must stay equal to the built one
    set note "[Relative [dict get $opts prototype]], the unit table [file tail [dict get $opts units]]\
        and the ports bench at tt on [Relative [dict get $opts netlist]]"
    set rows [capsize [dict get $opts prototype] [dict get $opts units] [dict get $opts out] \
        $gm_gamma_us $note $cell]
    puts "wrote [dict get $opts out]"
    puts "cell_sha256 = [dict get $cell sha256]"
    puts [format "gm_gamma_us = %.6g" $gm_gamma_us]
    puts [format "mim_unit_ff = %.7g" [dict get [read_unit_table [dict get $opts units]] typical]]
    foreach row $rows {
        set name cd_[string tolower [dict get $row element]]
        puts [format "%s_pf = %.4f" $name [expr {[dict get $row cd_f] * 1e12}]]
        puts "${name}_units = [dict get $row units]"
        puts [format "%s_drawn_pf = %.4f" $name [expr {[dict get $row drawn_f] * 1e12}]]
        puts [format "%s_error_pct = %.3f" $name [dict get $row error_pct]]
    }
}
