# odeladder::xschem -- emits a cell as an xschem schematic and symbol, and netlists it with xschem.
#
# The dvcccta cell: its device table (odeladder::dvcccta::devices) becomes dvcccta.sch, one
# instance of the kit's symbol sky130_fd_pr/{nfet,pfet}_g5v0d10v5.sym per device, nets named by
# lab_pin labels and the ten ports by ipin/iopin; dvcccta.sym is a box with the ten pins in
# the order of odeladder::dvcccta::pins. xschem netlists the schematic in LVS mode
# (lvs_netlist = 1, top_is_subckt = 1), so each device is the kit symbol's lvs_format line
#     X<name> d g s b sky130_fd_pr__<kind>_g5v0d10v5 L=<l_um> W=<w_um*nf> nf=<nf> m=<units>
# (W is one unit's total width in µm, m the unit count), and the top level is
# '.subckt dvcccta y1 y2 vcm x z o ib1 ib2 vdd vss' (port order from the symbol's pin order).

namespace eval ::odeladder::xschem {
    # The xschem release the emitted files are written for (file format 1.2).
    variable xschem_version 3.4.7
    # Kit symbol of each device kind, and the model name it carries.
    variable symbol [dict create \
        nfet sky130_fd_pr/nfet_g5v0d10v5.sym \
        pfet sky130_fd_pr/pfet_g5v0d10v5.sym]
    variable model [dict create nfet nfet_g5v0d10v5 pfet pfet_g5v0d10v5]
    # Pin offsets (xschem units) of the kit's g5v0d10v5 symbols, unrotated: D G S B.
    variable pin_xy [dict create \
        nfet {d {20 -30} g {-20 0} s {20 30} b {20 0}} \
        pfet {d {20 30} g {-20 0} s {20 -30} b {20 0}}]
    # Schematic grid (xschem units): one column per device group, in this order.
    variable groups {bias pair_y pair_x pair_o replica nmir pmir}
    variable col_pitch 360
    variable row_pitch 140
    # Ports that are inputs only (ipin); the others are iopin.
    variable input_pins {y1 y2 vcm ib1 ib2}
}

# Format a number in µm (or a count) as SPICE text: 20.0 -> 20, 0.5 -> 0.5.
proc ::odeladder::xschem::Num {x} {
    return [format %.6g $x]
}

# Return the first record of an xschem file: the version line, with GENERATED (one line of
# text) as the first line's comment. xschem reads it; a save in xschem moves the comment to
# the second line of the same header, where it stays.
proc ::odeladder::xschem::Header {generated} {
    variable xschem_version
    return "v \{xschem version=$xschem_version file_version=1.2 * $generated\n\}\nG \{\}\n"
}

# Return the instance attributes of device DEV (a device-table dict) for the kit symbol:
# L in µm, W = w_um * nf in µm (one unit), nf fingers, mult = units.
proc ::odeladder::xschem::DeviceAttrs {dev} {
    variable model
    set w_um [expr {[dict get $dev w_um] * [dict get $dev nf]}]
    return [format {name=%s L=%s W=%s nf=%s mult=%s model=%s spiceprefix=X} \
        [dict get $dev name] [Num [dict get $dev l_um]] [Num $w_um] [dict get $dev nf] \
        [dict get $dev units] [dict get $model [dict get $dev kind]]]
}

# Return the text of the schematic of cell CELL: DEVICES (device table), PINS (port order),
# GENERATED (the first-line note); GROUPS, the device groups in column order, and INPUT_PINS,
# the ports drawn as ipin, default to the dvcccta's (variables groups and input_pins).
# Placement in xschem units: ports in a column at x = -240, devices in one column per group,
# each terminal a short wire ending in a lab_pin. Records come in the order xschem saves them
# (texts, wires, instances), so a save in xschem moves only the first-line note (to the
# header's second line).
proc ::odeladder::xschem::SchematicText {cell devices pins generated {groups ""} {input_pins ""}} {
    variable symbol
    variable pin_xy
    variable col_pitch
    variable row_pitch
    if {$groups eq ""} { set groups $::odeladder::xschem::groups }
    if {$input_pins eq ""} { set input_pins $::odeladder::xschem::input_pins }
    set out [Header $generated]
    append out "K \{\}\nV \{\}\nS \{\}\nE \{\}\n"
    set wires {}
    set insts {}
    append out [format "T \{%s\} -260 -260 0 0 0.4 0.4 \{\}\n" "$cell (generated: do not edit)"]
    append out [format "T \{%s\} -260 -220 0 0 0.25 0.25 \{\}\n" $generated]
    # Ports, in pin order, top to bottom.
    set y 0
    set k 0
    foreach p $pins {
        set sym [expr {$p in $input_pins ? "ipin.sym" : "iopin.sym"}]
        append insts [format "C \{%s\} -240 %d 0 0 \{name=p%d lab=%s\}\n" $sym $y [incr k] $p]
        incr y 40
    }
    # Devices: column per group, group titles above.
    set lab 0
    set col 0
    foreach group $groups {
        set x0 [expr {$col * $col_pitch + 80}]
        append out [format "T \{%s\} %d -160 0 0 0.3 0.3 \{\}\n" $group [expr {$x0 - 60}]]
        set row 0
        foreach dev $devices {
            if {[dict get $dev group] ne $group} { continue }
            set x $x0
            set y [expr {$row * $row_pitch - 60}]
            set kind [dict get $dev kind]
            append insts [format "C \{%s\} %d %d 0 0 \{%s\}\n" \
                [dict get $symbol $kind] $x $y [DeviceAttrs $dev]]
            foreach term {d g s b} {
                lassign [dict get $pin_xy $kind $term] dx dy
                set px [expr {$x + $dx}]
                set py [expr {$y + $dy}]
                set net [dict get $dev $term]
                if {$term eq "g"} {
                    set lx [expr {$px - 40}]
                    set flip 0
                } else {
                    set lx [expr {$px + ($term eq "b" ? 20 : 40)}]
                    set flip 1
                }
                # xschem keeps a wire's ends left to right.
                append wires [format "N %d %d %d %d \{lab=%s\}\n" \
                    [expr {min($px, $lx)}] $py [expr {max($px, $lx)}] $py $net]
                append insts [format "C \{lab_pin.sym\} %d %d 0 %d \{name=l%d lab=%s\}\n" \
                    $lx $py $flip [incr lab] $net]
            }
            incr row
        }
        incr col
    }
    return $out$wires$insts
}

# Return the text of the symbol of cell CELL with pins PINS (in this order; the order of the
# pin records is the order of the .subckt ports). A box 160 x 160 xschem units; input ports on
# the left, the others on the right, vdd on top, vss at the bottom; pin names as labels.
proc ::odeladder::xschem::SymbolText {cell pins generated} {
    variable input_pins
    set left {}
    set right {}
    foreach p $pins {
        if {$p in {vdd vss}} { continue }
        if {$p in $input_pins} { lappend left $p } else { lappend right $p }
    }
    set places {}
    foreach p $pins {
        if {$p eq "vdd"} {
            set place {0 -100 {0 -100 0 -80} {0 -76 0 0} hcenter=true}
        } elseif {$p eq "vss"} {
            set place {0 100 {0 80 0 100} {0 64 0 0} hcenter=true}
        } elseif {$p in $left} {
            set y [expr {-60 + 20 * [lsearch $left $p]}]
            set place [list -100 $y [list -100 $y -80 $y] [list -76 [expr {$y - 6}] 0 0] {}]
        } else {
            set y [expr {-40 + 40 * [lsearch $right $p]}]
            set place [list 100 $y [list 80 $y 100 $y] [list 76 [expr {$y - 6}] 0 1] {}]
        }
        lappend places [list $p [expr {$p in $input_pins ? "in" : "inout"}] {*}$place]
    }
    return [SymbolRecords $generated $places {-80 -80 80 80}]
}

# Return the text of a subcircuit symbol from PLACES, one {pin dir x y line text extra} a pin
# in the order of the .subckt ports: the pin's end (x y), its stub (line: x1 y1 x2 y2), its
# label (text: x y rotation flip) and the label's extra attributes. BODY {x1 y1 x2 y2} is the
# box. Records come in the order xschem saves them: lines, pins, the body, texts.
proc ::odeladder::xschem::SymbolRecords {generated places body} {
    set out [Header $generated]
    append out "K \{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n\}\n"
    append out "V \{\}\nS \{\}\nE \{\}\n"
    set lines {}
    set boxes {}
    set texts {}
    foreach place $places {
        lassign $place pin dir px py line text extra
        lappend boxes [format "B 5 %.1f %.1f %.1f %.1f \{name=%s dir=%s\}" \
            [expr {$px - 2.5}] [expr {$py - 2.5}] [expr {$px + 2.5}] [expr {$py + 2.5}] $pin $dir]
        lappend lines "L 4 [join $line] \{\}"
        lassign $text tx ty rotation flip
        lappend texts [format "T \{%s\} %s %s %s %s 0.2 0.2 \{%s\}" $pin $tx $ty $rotation $flip $extra]
    }
    lassign $body x1 y1 x2 y2
    append out [join $lines \n] \n [join $boxes \n] \n
    append out "P 4 5 $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1 \{\}\n"
    append out [join $texts \n] \n
    append out "T \{@symname\} 0 -30 0 0 0.3 0.3 \{hcenter=true\}\n"
    append out "T \{@name\} 0 -10 0 0 0.25 0.25 \{hcenter=true\}\n"
    return $out
}

# Write TEXT to the file PATH (a new file; the caller renames it into place).
proc ::odeladder::xschem::WriteFile {path text} {
    set f [open $path w]
    fconfigure $f -translation lf -encoding utf-8
    puts -nonewline $f $text
    close $f
}

# Run xschem in batch on SCH with the project rc file RCFILE and write the netlist NETDIR/NAME.
# OPTIONS (name value pairs):
#   -lvs 1       LVS mode, the top level a .subckt (lvs_netlist, top_is_subckt); 0 for a deck
#   -library L   folders searched for symbols ahead of the rc file's path (default: SCH's folder)
#   -exclude P   xschem_libs patterns: symbols whose full path matches are not descended into
#   -name NAME   netlist file name (default CELL.spice for SCH = CELL.sch)
# HOME must hold .xschem (made here); with no HOME, a private one under NETDIR is used.
# Fails on a non-zero exit (xschem reports ERC errors that way) or a missing netlist.
proc ::odeladder::xschem::RunXschem {sch netdir rcfile args} {
    set cell [file rootname [file tail $sch]]
    set opts [dict create -lvs 1 -library [list [file dirname [file normalize $sch]]] \
        -exclude {} -name $cell.spice]
    foreach {key value} $args {
        if {![dict exists $opts $key]} { error "xschem: RunXschem: unknown option $key" }
        dict set opts $key $value
    }
    if {![info exists ::env(HOME)] || $::env(HOME) eq {}} {
        set ::env(HOME) [file join $netdir home]
    }
    file mkdir [file join $::env(HOME) .xschem]

    # Settings after the rc file
    set lvs [expr {[dict get $opts -lvs] ? 1 : 0}]
    set prefix [join [lmap dir [dict get $opts -library] {file normalize $dir}] :]
    set script [join [list \
        {set undo_type memory} \
        [list set lvs_netlist $lvs] \
        [list set top_is_subckt $lvs] \
        [list set xschem_libs [dict get $opts -exclude]] \
        "set XSCHEM_LIBRARY_PATH \[string cat [list $prefix:] \$XSCHEM_LIBRARY_PATH\]"] \n]
    set name [dict get $opts -name]
    set cmd [list xschem -n -s -q -x -r --rcfile $rcfile --tcl $script -o $netdir -N $name $sch]
    if {[catch {exec {*}$cmd </dev/null 2>@1} output]} {
        error "xschem: netlisting $sch failed: $output"
    }
    # A setting xschem could not evaluate is only printed, and the run still exits 0.
    if {[regexp {tcleval\(\): evaluation of script[^\n]*failed} $output]} {
        error "xschem: netlisting $sch: a setting failed: $output"
    }
    set net [file join $netdir $name]
    if {![file isfile $net]} {
        error "xschem: netlisting $sch wrote no $net: $output"
    }
    return $output
}

# Check the netlist text TEXT of cell CELL against PINS and DEVICES: the .subckt line (with its
# continuation lines) has the ports in pin order, and each device is one line with the device
# table's nets, model, L, W (µm, one unit), nf and m (units), and there are no other devices.
# Fails naming the difference.
proc ::odeladder::xschem::CheckNetlist {text cell pins devices} {
    variable model
    set ports {}
    set found [dict create]
    # xschem breaks a long line into continuation lines ('+ ...'); join them first.
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            if {$name ne $cell} { error "netlist: .subckt $name, expected $cell" }
            set ports [regexp -all -inline {\S+} $rest]
        } elseif {[regexp {^[Xx](\S+)\s+(.*)$} $line -> name rest]} {
            dict set found $name [regexp -all -inline {\S+} $rest]
        }
    }
    if {$ports ne $pins} {
        error "netlist: .subckt $cell ports are '$ports', expected '$pins'"
    }
    if {[dict size $found] != [llength $devices]} {
        error "netlist: [dict size $found] devices, the device table has [llength $devices]"
    }
    foreach dev $devices {
        set name [dict get $dev name]
        if {![dict exists $found $name]} { error "netlist: device X$name is missing" }
        set want [list {*}[lmap t {d g s b} {dict get $dev $t}] \
            sky130_fd_pr__[dict get $model [dict get $dev kind]] \
            L=[Num [dict get $dev l_um]] \
            W=[Num [expr {[dict get $dev w_um] * [dict get $dev nf]}]] \
            nf=[dict get $dev nf] m=[dict get $dev units]]
        set got [dict get $found $name]
        if {$got ne $want} { error "netlist: X$name is '$got', expected '$want'" }
    }
}

# Rename each FROM of PAIRS (FROM TO ...) onto its TO, so that each file is whole when it
# appears, and return the list of the TO paths.
proc ::odeladder::xschem::Install {pairs} {
    set written {}
    foreach {from to} $pairs {
        file rename -force $from $to
        lappend written $to
    }
    return $written
}

# Return PATH relative to ROOT if it lies inside ROOT, else its file name alone. Generated
# notes use it, so a view never holds the clone's path.
proc ::odeladder::xschem::Rel {path root} {
    set p [file normalize $path]
    set r [file normalize $root]
    if {[string first $r/ $p] == 0} { return [string range $p [string length $r/] end] }
    return [file tail $p]
}

# Return the netlist TEXT that xschem wrote with its first line replaced by HEAD. xschem's own
# first line is '** sch_path: <absolute path>'; we swap it so that a view built in any folder
# equals the committed one. Fails if that line is not there or if any other line still holds
# ROOT or STAGE, the folders a path could leak from.
proc ::odeladder::xschem::Retitle {text head root stage} {
    set lines [split $text \n]
    if {![string match {\*\* sch_path: *} [lindex $lines 0]]} {
        error "xschem: the netlist's first line is '[lindex $lines 0]', not '** sch_path: ...'"
    }
    set text [join [lreplace $lines 0 0 $head] \n]
    foreach dir [list $root $stage] {
        set dir [file normalize $dir]
        if {[string first $dir $text] >= 0} {
            error "xschem: the netlist names the folder $dir"
        }
    }
    return $text
}

# Emit cell dvcccta from the sizes file SIZES_PATH: write OUT_DIR/dvcccta.sch and .sym, netlist
# them with xschem (rc file RCFILE) into NET_DIR/dvcccta.spice, and check the netlist against the
# device table. ROOT is the project root (paths in the generated notes are relative to it).
# Returns the list of files written.
#
# All three files are made in a staging folder first (OUT_DIR/.dvcccta.emit.PID, removed at the
# end) and renamed into place only when the netlist has passed its check. On any failure (a
# missing sizes file, a garbled or missing value, xschem failing, a netlist that does not match
# the device table) nothing is renamed: the old views are left untouched, and no new or
# half-written view is left in OUT_DIR or NET_DIR. The error message names the file and value.
proc ::odeladder::xschem::emit_dvcccta {sizes_path out_dir net_dir rcfile root} {
    set cell dvcccta
    # Read sizes and build the device table before touching any folder.
    set sizes [::odeladder::sizes::read $sizes_path]
    set devices [::odeladder::dvcccta::devices $sizes $sizes_path]
    set pins $::odeladder::dvcccta::pins

    set src [Rel $sizes_path $root]
    set gen "Generated by bin/odeladder emit from $src; do not edit"
    return [Staged $cell $out_dir $net_dir $rcfile $root \
        [SchematicText $cell $devices $pins $gen] [SymbolText $cell $pins $gen] {} \
        [list apply {{cell pins devices text} {CheckNetlist $text $cell $pins $devices} ::odeladder::xschem} \
            $cell $pins $devices] {} \
        "** Netlisted by xschem from $cell.sch (lvs_netlist, top_is_subckt),\
            emitted by bin/odeladder emit from $src; do not edit"]
}

# Write CELL.sch and CELL.sym from the texts SCH_TEXT and SYM_TEXT in a staging folder
# (OUT_DIR/.CELL.emit.PID), netlist them with xschem (rc file RCFILE, RunXschem's options
# XSCHEM_OPTIONS, where @STAGE stands for the staging folder),
# check the netlist with the command prefix CHECK (the text appended), pass it through the
# command prefix FIX when one is given, retitle it with HEAD and rename the three files into
# OUT_DIR and NET_DIR. Nothing is renamed unless every step passes, and the staging folder goes
# in any case. Returns files and xschem_ms.
proc ::odeladder::xschem::Staged {cell out_dir net_dir rcfile root sch_text sym_text xschem_options check fix head} {
    file mkdir $out_dir $net_dir
    set stage [file join $out_dir .$cell.emit.[pid]]
    file delete -force $stage
    file mkdir $stage
    set code [catch {
        set sch [file join $stage $cell.sch]
        set sym [file join $stage $cell.sym]
        WriteFile $sch $sch_text
        WriteFile $sym $sym_text
        set t0 [clock milliseconds]
        RunXschem $sch $stage $rcfile {*}[string map [list @STAGE $stage] $xschem_options]
        set xschem_ms [expr {[clock milliseconds] - $t0}]
        set f [open [file join $stage $cell.spice] r]
        set text [read $f]
        close $f
        {*}$check $text
        if {[llength $fix]} { set text [{*}$fix $text] }
        set text [Retitle $text $head $root $stage]
        set nettmp [file join $net_dir .$cell.spice.[pid]]
        WriteFile $nettmp $text
        set written [Install [list $sch [file join $out_dir $cell.sch] \
                                   $sym [file join $out_dir $cell.sym] \
                                   $nettmp [file join $net_dir $cell.spice]]]
    } message options]
    file delete -force $stage
    if {[info exists nettmp]} { file delete -force $nettmp }
    if {$code} { return -options $options $message }
    return [list files $written xschem_ms $xschem_ms]
}
