# odeladder::wave_lp4 -- emits the filter as an xschem schematic and symbol: the cascade of
# odeladder::wave, one dvcccta instance a cell, each lossy stage's capacitor as a count of
# cap_mim_m3_1 units, and the bias tree feeding every cell its own ib1 and ib2.

namespace eval ::odeladder::wave_lp4 {
    variable cell wave_lp4
    variable pins {vin vout vcm iref vdd vss}
    variable inputs {vin vcm iref}
    variable outputs {vout}
    variable cap_symbol sky130_fd_pr/cap_mim_m3_1.sym
    variable cap_model cap_mim_m3_1

    # Placement (xschem units): one column an element, its cells top to bottom
    variable column_pitch 560
    variable row_pitch 320
}

# Return the dvcccta pins' nets of cascade cell CELL, biased from ib1_INDEX and ib2_INDEX.
proc ::odeladder::wave_lp4::CellNets {cell index} {
    set z [dict get $cell z]
    return [dict create y1 [dict get $cell y1] y2 [dict get $cell y2] vcm vcm x vcm z $z o $z \
        ib1 ib1_$index ib2 ib2_$index vdd vdd vss vss]
}

# Return the instances of the filter: CELLS from odeladder::wave::cascade, UNITS a dict
# element -> unit count of its capacitor, UNIT_W and UNIT_L the unit's size in um. Each is a
# dict of name symbol attributes nets (pin -> net) column row.
proc ::odeladder::wave_lp4::instances {cells units unit_w_um unit_l_um} {
    variable cap_symbol
    variable cap_model
    set list {}
    set index 0
    set elements {}
    set row 0
    foreach cell $cells {
        incr index
        set element [dict get $cell element]
        if {$element ni $elements} {
            lappend elements $element
            set row 0
        }
        set column [llength $elements]
        lappend list [dict create name [dict get $cell name] symbol dvcccta.sym attributes {} \
            nets [CellNets $cell $index] column $column row $row]
        incr row
        if {[dict get $cell cd]} {
            if {![dict exists $units $element]} {
                error "wave_lp4: no capacitor units for element $element"
            }
            set count [dict get $units $element]
            if {![string is integer -strict $count] || $count < 1} {
                error "wave_lp4: element $element has '$count' capacitor units, not a count"
            }
            set name xc_[string tolower $element]
            lappend list [dict create name $name symbol $cap_symbol \
                attributes [format {model=%s W=%s L=%s MF=%d spiceprefix=X} $cap_model \
                    [::odeladder::xschem::Num $unit_w_um] [::odeladder::xschem::Num $unit_l_um] $count] \
                nets [dict create c0 [dict get $cell z] c1 vss] column $column row 4]
        }
    }
    set bias [dict create iref iref vdd vdd vss vss]
    for {set i 1} {$i <= $index} {incr i} {
        dict set bias ib1_$i ib1_$i
        dict set bias ib2_$i ib2_$i
    }
    lappend list [dict create name xbias symbol bias_tree.sym attributes {} nets $bias \
        column 0 row 0]
    return $list
}

# Return the pins {name x y} of the symbol SYMBOL, found in the folders LIBRARY.
proc ::odeladder::wave_lp4::SymbolPins {symbol library} {
    foreach dir $library {
        set path [file join $dir $symbol]
        if {[file isfile $path]} { return [::odeladder::testbench::SymbolPins $path] }
    }
    error "wave_lp4: symbol $symbol is in none of [join $library {, }]"
}

# Return the schematic text: INSTANCES (from instances), symbols found in LIBRARY, GENERATED
# the first-line note. Every instance pin is a short wire to a lab_pin of its net.
proc ::odeladder::wave_lp4::SchematicText {instances library generated} {
    variable cell
    variable pins
    variable inputs
    variable outputs
    variable column_pitch
    variable row_pitch
    set texts [format "T \{%s\} -400 -400 0 0 0.4 0.4 \{\}\n" "$cell (generated: do not edit)"]
    append texts [format "T \{%s\} -400 -360 0 0 0.25 0.25 \{\}\n" $generated]
    set wires {}
    set insts {}

    # Ports
    set y -200
    set k 0
    foreach pin $pins {
        set sym [expr {$pin in $inputs ? "ipin.sym" : ($pin in $outputs ? "opin.sym" : "iopin.sym")}]
        append insts [format "C \{%s\} -400 %d 0 0 \{name=p%d lab=%s\}\n" $sym $y [incr k] $pin]
        incr y 40
    }

    # Instances, each pin a wire to a label
    set label 0
    foreach instance $instances {
        set pin_list [SymbolPins [dict get $instance symbol] $library]
        set x [expr {[dict get $instance column] * $column_pitch}]
        set y [expr {[dict get $instance row] * $row_pitch}]
        if {[dict get $instance column] == 0} { set x -120 }
        set attributes "name=[dict get $instance name]"
        if {[dict get $instance attributes] ne ""} { append attributes " [dict get $instance attributes]" }
        append insts [format "C \{%s\} %d %d 0 0 \{%s\}\n" [dict get $instance symbol] $x $y $attributes]
        set nets [dict get $instance nets]
        if {[llength $pin_list] != [dict size $nets]} {
            error "wave_lp4: [dict get $instance name] has [dict size $nets] nets for the\
                [llength $pin_list] pins of [dict get $instance symbol]"
        }
        foreach pin $pin_list {
            lassign $pin name dx dy
            if {![dict exists $nets $name]} {
                error "wave_lp4: [dict get $instance name]: no net for pin $name"
            }
            set net [dict get $nets $name]
            set px [expr {$x + round($dx)}]
            set py [expr {$y + round($dy)}]
            if {$dx < 0} {
                set lx [expr {$px - 20}]
                set flip 0
            } else {
                set lx [expr {$px + 20}]
                set flip 1
            }
            append wires [format "N %d %d %d %d \{lab=%s\}\n" \
                [expr {min($px, $lx)}] $py [expr {max($px, $lx)}] $py $net]
            append insts [format "C \{lab_pin.sym\} %d %d 0 %d \{name=l%d lab=%s\}\n" \
                $lx $py $flip [incr label] $net]
        }
    }
    set out [::odeladder::xschem::Header $generated]
    append out "K \{\}\nV \{\}\nS \{\}\nE \{\}\n"
    return $out$texts$wires$insts
}

# Return the symbol text: inputs on the left, vout on the right, vdd on top, vss below. The
# order of the pin records is the order of the .subckt ports.
proc ::odeladder::wave_lp4::SymbolText {generated} {
    variable pins
    variable inputs
    variable outputs
    set places {}
    set left 0
    foreach pin $pins {
        if {$pin eq "vdd"} {
            set place {0 -100 {0 -100 0 -80} {0 -76 0 0} hcenter=true}
        } elseif {$pin eq "vss"} {
            set place {0 100 {0 80 0 100} {0 64 0 0} hcenter=true}
        } elseif {$pin in $outputs} {
            set place {100 0 {80 0 100 0} {76 -6 0 1} {}}
        } else {
            set y [expr {-40 + 40 * $left}]
            incr left
            set place [list -100 $y [list -100 $y -80 $y] [list -76 [expr {$y - 6}] 0 0] {}]
        }
        set dir [expr {$pin in $inputs ? "in" : ($pin in $outputs ? "out" : "inout")}]
        lappend places [list $pin $dir {*}$place]
    }
    return [::odeladder::xschem::SymbolRecords $generated $places {-80 -80 80 80}]
}

# Return a dict NAME -> list of statement lines (comments and blanks dropped, continuation
# lines joined) of every .subckt in the netlist TEXT. A name defined twice or a .subckt
# without .ends fails.
proc ::odeladder::wave_lp4::Subcircuits {text} {
    set blocks [dict create]
    set current {}
    set lines [::odeladder::mim::Statements $text]
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            if {$current ne ""} { error "netlist: .subckt $name inside .subckt $current" }
            if {[dict exists $blocks $name]} { error "netlist: .subckt $name is there twice" }
            set current $name
            dict set blocks $name [list $line]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            if {$current eq ""} { error "netlist: .ends without .subckt" }
            dict lappend blocks $current $line
            set current {}
        } elseif {$current ne ""} {
            dict lappend blocks $current $line
        }
    }
    if {$current ne ""} { error "netlist: .subckt $current has no .ends" }
    return $blocks
}

# Return the lines expected of INSTANCES in the netlist, in the symbols' pin order (from
# LIBRARY), as a dict name -> line.
proc ::odeladder::wave_lp4::ExpectedLines {instances library} {
    variable cap_model
    set lines [dict create]
    foreach instance $instances {
        set name [dict get $instance name]
        set nets [dict get $instance nets]
        set order [lmap pin [SymbolPins [dict get $instance symbol] $library] {dict get $nets [lindex $pin 0]}]
        set symbol [dict get $instance symbol]
        if {[string match *cap_mim_m3_1.sym $symbol]} {
            set attributes [dict get $instance attributes]
            regexp {W=(\S+)} $attributes -> w
            regexp {L=(\S+)} $attributes -> l
            regexp {MF=(\S+)} $attributes -> mf
            dict set lines $name "X$name [join $order] sky130_fd_pr__$cap_model W=$w L=$l m=$mf"
        } else {
            dict set lines $name "$name [join $order] [file rootname [file tail $symbol]]"
        }
    }
    return $lines
}

# Check the netlist TEXT: the .subckt wave_lp4 has the pins in order and exactly the lines of
# INSTANCES; the bodies of the subcircuits named in CELLS (name -> netlist text) equal those
# netlists' bodies. Fails naming the difference.
proc ::odeladder::wave_lp4::CheckNetlist {text instances library cells} {
    variable cell
    variable pins
    set blocks [Subcircuits $text]
    if {![dict exists $blocks $cell]} { error "netlist: no .subckt $cell" }
    set body [dict get $blocks $cell]
    set ports [lrange [regexp -all -inline {\S+} [lindex $body 0]] 2 end]
    if {$ports ne $pins} { error "netlist: .subckt $cell ports are '$ports', expected '$pins'" }
    set want [ExpectedLines $instances $library]
    set got [dict create]
    foreach line [lrange $body 1 end-1] {
        set name [lindex $line 0]
        regsub {^X(xc_)} $name {\1} key
        if {[dict exists $got $key]} { error "netlist: $name is there twice" }
        dict set got $key [join [regexp -all -inline {\S+} $line]]
    }
    foreach name [dict keys $want] {
        if {![dict exists $got $name]} { error "netlist: instance $name is missing" }
        if {[dict get $got $name] ne [dict get $want $name]} {
            error "netlist: '[dict get $got $name]', expected '[dict get $want $name]'"
        }
    }
    foreach name [dict keys $got] {
        if {![dict exists $want $name]} { error "netlist: '[dict get $got $name]' is not in the cascade" }
    }
    foreach {name netlist} $cells {
        set other [Subcircuits $netlist]
        if {![dict exists $other $name]} { error "netlist: the $name netlist has no .subckt $name" }
        if {![dict exists $blocks $name]} { error "netlist: no .subckt $name under $cell" }
        if {[dict get $blocks $name] ne [dict get $other $name]} {
            error "netlist: .subckt $name differs from the $name netlist"
        }
    }
}

# Return the netlist TEXT with the path on each of xschem's '** sym_path:' and '** sch_path:'
# lines of the cells below the top cut to the file's name, so that the netlist built in any
# folder equals the committed one. The first line, the top's own, is left to Retitle.
proc ::odeladder::wave_lp4::Unpath {text} {
    set lines [split $text \n]
    set out [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\*\* (sym|sch)_path: (.*)$} $line -> kind path]} {
            set line "** ${kind}_path: [file tail $path]"
        }
        lappend out $line
    }
    return [join $out \n]
}

# Fail unless the cascade CELLS of PROTOTYPE_PATH drives every net the wave_lp4 benches probe.
proc ::odeladder::wave_lp4::CheckProbed {cells prototype_path} {
    set driven [lmap cell $cells {dict get $cell z}]
    set missing [lmap net $::odeladder::tb_wave::ring_nets {if {$net in $driven} continue; set net}]
    if {[llength $missing]} {
        error "wave_lp4: the cascade of $prototype_path has no net [join $missing { or }], which the\
            wave_lp4 benches probe (one net of each delay-free ring:\
            [join $::odeladder::tb_wave::ring_nets {, }]). The benches support a 4th-order ladder\
            of series L, shunt C, series L, shunt C."
    }
}

# Return the number of cells a bias tree with the pins PINS feeds, or -1 when they are not the
# pins of a bias tree.
proc ::odeladder::wave_lp4::TreeCells {pins} {
    set count [llength [lsearch -all -glob $pins ib1_*]]
    if {$count < 1 || [lsort $pins] ne [lsort [::odeladder::bias_tree::pins $count]]} { return -1 }
    return $count
}

# Fail unless the bias tree netlist PATH feeds the COUNT cells of the cascade of PROTOTYPE_PATH.
# ADVICE ends the message: what to run to get the right tree. ngspice would only report the
# difference as too many or too few parameters for bias_tree.
proc ::odeladder::wave_lp4::check_tree_netlist {path count prototype_path advice} {
    if {![file isfile $path]} { error "wave_lp4: $path is missing; $advice" }
    set f [open $path r]
    set text [read $f]
    close $f
    set blocks [Subcircuits $text]
    if {![dict exists $blocks bias_tree]} { error "wave_lp4: $path has no .subckt bias_tree; $advice" }
    set pins [lrange [regexp -all -inline {\S+} [lindex [dict get $blocks bias_tree] 0]] 2 end]
    CheckTreeCount "the bias tree netlist [::odeladder::mim::Relative $path]" [TreeCells $pins] \
        $count $prototype_path $advice
}

# Fail unless a bias tree WHAT that feeds FOUND cells (-1: not a bias tree) suits the COUNT cells
# of the cascade of PROTOTYPE_PATH; ADVICE ends the message.
proc ::odeladder::wave_lp4::CheckTreeCount {what found count prototype_path advice} {
    if {$found < 0} { error "wave_lp4: $what does not have the pins of a bias tree; $advice" }
    if {$found != $count} {
        error "wave_lp4: $what feeds $found cells, and the cascade of $prototype_path has $count,\
            so the tree was emitted for another prototype; $advice"
    }
}

# Emit the filter from PROTOTYPE_PATH, the capacitor table CAPS_PATH and the MIM unit table
# UNIT_PATH: write OUT_DIR/wave_lp4.sch and .sym and, netlisted by xschem (rc file RCFILE) with
# the cells' symbols and schematics from SYMDIR, NET_DIR/wave_lp4.spice. The netlist holds the
# dvcccta and bias_tree subcircuits too, and each must equal its own netlist in NET_DIR. As
# emit_dvcccta does, nothing is renamed into place unless the netlist passes its check.
# Before anything is written, the cascade must drive every net the benches probe, the bias
# tree must feed its cells, and the counts must have been sized for this prototype and for the
# dvcccta netlist in NET_DIR.
proc ::odeladder::wave_lp4::emit {prototype_path caps_path unit_path symdir out_dir net_dir rcfile root} {
    variable cell
    set rel ::odeladder::mim::Relative
    set prototype [::odeladder::prototype::read $prototype_path]
    set cells [::odeladder::wave::cascade $prototype]
    CheckProbed $cells [$rel $prototype_path]

    # Cell netlists
    set others {}
    foreach name {dvcccta bias_tree} {
        set path [file join $net_dir $name.spice]
        if {![file isfile $path]} { error "wave_lp4: $path is missing; emit $name first" }
        set f [open $path r]
        lappend others $name [read $f]
        close $f
    }

    # Bias tree against the cascade
    set count [llength $cells]
    set advice "re-emit the bias tree for this prototype with 'bin/odeladder emit bias_tree\
        --prototype [$rel $prototype_path] --out [$rel $symdir] --netlist [$rel $net_dir]'"
    set symbol [file join $symdir bias_tree.sym]
    if {![file isfile $symbol]} { error "wave_lp4: $symbol is missing; $advice" }
    CheckTreeCount "the bias tree symbol [$rel $symbol]" \
        [TreeCells [lmap pin [::odeladder::testbench::SymbolPins $symbol] {lindex $pin 0}]] \
        $count [$rel $prototype_path] $advice
    check_tree_netlist [file join $net_dir bias_tree.spice] $count [$rel $prototype_path] $advice

    # Counts
    ::odeladder::mim::check_cap_table $caps_path $prototype \
        [::odeladder::mim::cell_identity [file join $net_dir dvcccta.spice]]
    set elements [lmap c $cells {if {![dict get $c cd]} continue; dict get $c element}]
    set units [::odeladder::mim::read_cap_table $caps_path $elements]
    set unit [::odeladder::mim::read_unit_table $unit_path]
    set instances [instances $cells $units [dict get $unit w_um] [dict get $unit l_um]]
    set kit [file join [::odeladder::wave_lp4::KitSymbols]]
    set library [list $symdir $kit]

    # The size tables are named by file alone: make builds from build/sizes/ what the
    # committed views name as sizes/, and the rebuilt check holds the two equal.
    set sources "[::odeladder::xschem::Rel $prototype_path $root] and the size tables\
        [file tail $caps_path] and [file tail $unit_path]"
    set note "Generated by bin/odeladder emit from $sources; do not edit"
    return [::odeladder::xschem::Staged $cell $out_dir $net_dir $rcfile $root \
        [SchematicText $instances $library $note] [SymbolText $note] \
        [list -library [list @STAGE $symdir]] \
        [list apply {{instances library others text} {
            CheckNetlist $text $instances $library $others
        } ::odeladder::wave_lp4} $instances $library $others] \
        ::odeladder::wave_lp4::Unpath \
        "** Netlisted by xschem from $cell.sch (lvs_netlist, top_is_subckt),\
            emitted by bin/odeladder emit from $sources; do not edit"]
}

# Return the kit's xschem symbol folder.
proc ::odeladder::wave_lp4::KitSymbols {} {
    set root /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} { set root $::env(PDK_ROOT) }
    set pdk sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} { set pdk $::env(PDK) }
    set dir [file join $root $pdk libs.tech xschem]
    if {![file isdirectory $dir]} { error "wave_lp4: the kit's xschem symbols $dir are missing" }
    return $dir
}
