# odeladder::bias_tree -- the bias tree of wave_lp4: the iref pin into one NMOS diode (mr), its
# copy (mrc) into one PMOS diode (mpd), and for every cell of the cascade a PMOS source of one
# unit into its ib1 pin (mpa<i>) and one of ib2_units units into its ib2 pin (mpb<i>). Each
# cell's ib1 and ib2 pins are NMOS diodes to vss, so every output sits at one NMOS gate-source
# voltage and IB2 = 8 * IB1 is a unit count. A cascode does not fit: at ss, -40 C and 3.0 V a
# PMOS cascode over the 60 uA end of the range would leave its drain below the cell's diode.
#
# One device table feeds the schematic and the check, as the dvcccta table does. The check
# loads the tree with the cells of netlist/dvcccta.spice at every corner of the limits file, at
# both ends of the iref range and at nominal.

namespace eval ::odeladder::bias_tree {
    variable cell bias_tree
    # Least |VDS| - |VDSAT| of every device of the tree, mV
    variable limit_mv 100
    # Each ib1 output against iref, as a fraction. The first cut copies iref 6.4 % high at the
    # low end of the range at ss_hot: the drains of mrc and of the outputs sit about 1.45 V
    # further from their sources than the diodes' (8 um devices still read 5.9 %). The tuning
    # sets iref for the cut-off, so a copy error moves the map from iref to fc, which the tune
    # bench owns; this limit catches a broken copy, not that map.
    variable copy_tolerance 0.10
    # The cell wants IB2 = 8 * IB1 (architecture section 2: gm*Rx = sqrt(IB2 / (8 * IB1))); the
    # check holds each cell's IB2 / (ib2_ratio * IB1) - 1 within ratio_tolerance, as a fraction.
    # The ratio is the architecture's, not the sizes file's ib2_units, so a wrong unit count fails.
    variable ib2_ratio 8
    variable ratio_tolerance 0.005
    # Least I * dV / dI of every output over a supply step (its supply sensitivity as a voltage), V
    variable supply_min_v 20
    variable supply_step_v 0.1
    # Supply figure at 1 MHz, Hz. It is printed and never judged here, because its effect on the
    # filter is what the psrr bench measures.
    variable ac_hz 1e6
    # Corner runs side by side
    variable jobs 2
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Return the pins of a tree feeding COUNT cells: iref, ib1_1..ib1_COUNT, ib2_1..ib2_COUNT, vdd, vss.
proc ::odeladder::bias_tree::pins {count} {
    set pins {iref}
    foreach bank {ib1 ib2} {
        for {set i 1} {$i <= $count} {incr i} { lappend pins ${bank}_$i }
    }
    lappend pins vdd vss
    return $pins
}

# Return the device table of a tree feeding COUNT cells from SIZES (odeladder::sizes::read of
# PATH), in the form of odeladder::dvcccta::devices (group bias for NMOS, pmir for PMOS).
proc ::odeladder::bias_tree::devices {sizes path count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "bias_tree: '$count' cells is not a positive count"
    }
    set req ::odeladder::sizes::require
    foreach k {nref pbias} {
        set w($k) [$req $sizes $path ${k}_w_um]
        set l($k) [$req $sizes $path ${k}_l_um]
        set nf($k) [$req $sizes $path ${k}_nf integer]
    }
    set ib2_units [$req $sizes $path ib2_units integer]
    if {$ib2_units < 1} { error "bias_tree: $path: ib2_units '$ib2_units' is not a positive count" }
    set rows [list \
        [list mr  nfet iref iref vss vss nref 1 bias] \
        [list mrc nfet pg   iref vss vss nref 1 bias] \
        [list mpd pfet pg   pg   vdd vdd pbias 1 pmir]]
    for {set i 1} {$i <= $count} {incr i} {
        lappend rows [list mpa$i pfet ib1_$i pg vdd vdd pbias 1 pmir]
    }
    for {set i 1} {$i <= $count} {incr i} {
        lappend rows [list mpb$i pfet ib2_$i pg vdd vdd pbias $ib2_units pmir]
    }
    set table {}
    foreach row $rows {
        lassign $row name kind d g s b unit units group
        lappend table [dict create name $name kind $kind d $d g $g s $s b $b \
            w_um $w($unit) l_um $l($unit) nf $nf($unit) units $units group $group]
    }
    return $table
}

# Return the range of the sizes: a dict nominal lo hi of iref in uA. Fails unless lo < nominal < hi.
proc ::odeladder::bias_tree::range {sizes path} {
    set req ::odeladder::sizes::require
    set nominal [$req $sizes $path iref_ua]
    set lo [$req $sizes $path iref_lo_ua]
    set hi [$req $sizes $path iref_hi_ua]
    if {!($lo > 0 && $lo < $nominal && $nominal < $hi)} {
        error "bias_tree: $path: the iref range $lo, $nominal, $hi uA is not 0 < lo < nominal < hi"
    }
    return [dict create nominal $nominal lo $lo hi $hi]
}

# Return the symbol text of a tree with PINS: iref on the left, the outputs down the right at a
# pitch of 20, vdd on top and vss at the bottom. The order of the pin records is the order of
# the .subckt ports.
proc ::odeladder::bias_tree::SymbolText {pins generated} {
    set outputs [lsearch -all -inline -regexp $pins {^ib[12]_}]
    set half [expr {10 * [llength $outputs]}]
    set top [expr {-$half - 20}]
    set bottom [expr {$half + 20}]
    set places {}
    foreach p $pins {
        if {$p eq "vdd"} {
            set y [expr {$top - 20}]
            set place [list 0 $y [list 0 $y 0 $top] [list 0 [expr {$top + 4}] 0 0] hcenter=true]
        } elseif {$p eq "vss"} {
            set y [expr {$bottom + 20}]
            set place [list 0 $y [list 0 $bottom 0 $y] [list 0 [expr {$bottom - 16}] 0 0] hcenter=true]
        } elseif {$p eq "iref"} {
            set place {-100 0 {-100 0 -80 0} {-76 -6 0 0} {}}
        } else {
            set y [expr {-$half + 10 + 20 * [lsearch $outputs $p]}]
            set place [list 100 $y [list 80 $y 100 $y] [list 76 [expr {$y - 6}] 0 1] {}]
        }
        lappend places [list $p [expr {$p eq "iref" ? "in" : "inout"}] {*}$place]
    }
    return [::odeladder::xschem::SymbolRecords $generated $places [list -80 $top 80 $bottom]]
}

# Emit the tree for COUNT cells from the sizes file SIZES_PATH: OUT_DIR/bias_tree.sch and .sym,
# netlisted by xschem (rc file RCFILE) into NET_DIR/bias_tree.spice and checked against the
# device table. As odeladder::xschem::emit_dvcccta does, nothing is renamed into place unless
# the netlist passes its check. Returns files and xschem_ms.
proc ::odeladder::bias_tree::emit {sizes_path count out_dir net_dir rcfile root} {
    variable cell
    set sizes [::odeladder::sizes::read $sizes_path]
    set devices [devices $sizes $sizes_path $count]
    range $sizes $sizes_path
    set pins [pins $count]

    set src [::odeladder::xschem::Rel $sizes_path $root]
    set gen "Generated by bin/odeladder emit from $src for $count cells; do not edit"
    return [::odeladder::xschem::Staged $cell $out_dir $net_dir $rcfile $root \
        [::odeladder::xschem::SchematicText $cell $devices $pins $gen {bias pmir} {iref}] \
        [SymbolText $pins $gen] {} \
        [list apply {{cell pins devices text} {
            ::odeladder::xschem::CheckNetlist $text $cell $pins $devices
        }} $cell $pins $devices] {} \
        "** Netlisted by xschem from $cell.sch (lvs_netlist, top_is_subckt),\
            emitted by bin/odeladder emit from $src; do not edit"]
}

# The check

# Return the model instance path of device NAME of KIND in the tree instance xbt.
proc ::odeladder::bias_tree::Instance {name kind} {
    return "@m.xbt.x$name.msky130_fd_pr__${kind}_g5v0d10v5"
}

# Return the text of the check's deck: the tree of DEVICES for COUNT cells, each output through
# a zero-volt meter into the ib1 or ib2 pin of its own dvcccta (every signal pin on vcm), at
# VDD_V. For each iref of IREFS_UA (uA) it prints, after one op at VDD_V, iref_P_ua, the margin
# of every device margin_P_NAME_mv, vds_P_NAME_v, each output ib1_P_I_ua and ib2_P_I_ua and the
# output voltages v_ib1_P_I_v; after one AC point at ac_hz with 1 V on vdd, the magnitude of
# each output's current ib1ac_P_I_ua and ib2ac_P_I_ua (uA per volt of vdd); after one op at
# VDD_V + STEP_V, each output again as ib1up_P_I_ua and ib2up_P_I_ua. P counts the irefs from 1.
proc ::odeladder::bias_tree::Deck {devices count irefs_ua vdd_v step_v} {
    variable ac_hz
    set tree [list xbt {*}[lmap pin [pins $count] {
        expr {$pin eq "vss" ? 0 : ($pin in {iref vdd} ? $pin : "t$pin")}
    }] bias_tree]
    set lines [list "* bias tree check (written by odeladder::bias_tree)" \
        "vdd vdd 0 dc $vdd_v ac 1" "vcm vcm 0 {vdd/2}" "iref vdd iref [lindex $irefs_ua 0]u" [join $tree]]
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines "vm1_$i tib1_$i ib1_$i 0" "vm2_$i tib2_$i ib2_$i 0" \
            "xc$i vcm vcm vcm vcm vcm vcm ib1_$i ib2_$i vdd 0 dvcccta"
    }
    lappend lines ".control"
    set k 0
    foreach iref $irefs_ua {
        incr k

        # Operating point
        lappend lines "alter iref dc = ${iref}e-6" "alter vdd dc = $vdd_v" "op" \
            "let figure = 1e6*@iref\[dc\]" "echo iref_${k}_ua = \$&figure"
        foreach dev $devices {
            set name [dict get $dev name]
            set m [Instance $name [dict get $dev kind]]
            lappend lines "let figure = 1000*(abs($m\[vds\]) - abs($m\[vdsat\]))" \
                "echo margin_${k}_${name}_mv = \$&figure" \
                "let figure = $m\[vds\]" "echo vds_${k}_${name}_v = \$&figure"
        }
        for {set i 1} {$i <= $count} {incr i} {
            lappend lines "let figure = 1e6*i(vm1_$i)" "echo ib1_${k}_${i}_ua = \$&figure" \
                "let figure = 1e6*i(vm2_$i)" "echo ib2_${k}_${i}_ua = \$&figure" \
                "let figure = v(ib1_$i)" "echo v_ib1_${k}_${i}_v = \$&figure"
        }

        # AC point, 1 V on vdd
        lappend lines "ac lin 1 $ac_hz $ac_hz"
        for {set i 1} {$i <= $count} {incr i} {
            lappend lines "let figure = 1e6*mag(i(vm1_$i))" "echo ib1ac_${k}_${i}_ua = \$&figure" \
                "let figure = 1e6*mag(i(vm2_$i))" "echo ib2ac_${k}_${i}_ua = \$&figure"
        }

        # Supply step
        lappend lines "alter vdd dc = [expr {$vdd_v + $step_v}]" "op"
        for {set i 1} {$i <= $count} {incr i} {
            lappend lines "let figure = 1e6*i(vm1_$i)" "echo ib1up_${k}_${i}_ua = \$&figure" \
                "let figure = 1e6*i(vm2_$i)" "echo ib2up_${k}_${i}_ua = \$&figure"
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Return the figure names the deck of Deck prints.
proc ::odeladder::bias_tree::Names {devices count irefs_ua} {
    set names {}
    for {set k 1} {$k <= [llength $irefs_ua]} {incr k} {
        lappend names iref_${k}_ua
        foreach dev $devices {
            lappend names margin_${k}_[dict get $dev name]_mv vds_${k}_[dict get $dev name]_v
        }
        for {set i 1} {$i <= $count} {incr i} {
            lappend names ib1_${k}_${i}_ua ib2_${k}_${i}_ua v_ib1_${k}_${i}_v \
                ib1ac_${k}_${i}_ua ib2ac_${k}_${i}_ua ib1up_${k}_${i}_ua ib2up_${k}_${i}_ua
        }
    }
    return $names
}

# Return VALUE when it is a finite number, else fail naming WHAT.
proc ::odeladder::bias_tree::Number {what value} {
    if {![regexp $::odeladder::spice::number $value]} {
        error "bias_tree: $what is '$value', not a number"
    }
    return $value
}

# Return the points of FIGURES (from a deck of Deck): one dict a point with iref_ua (as applied),
# margin (the least margin: {device mV}), copy (the worst ib1/iref - 1: {cell fraction}), ratio
# (the worst IB2/(IB2_RATIO*IB1) - 1: {cell fraction}), supply (the least I*STEP_V/|dI| of every
# output: {output V}), and dc and ac (the greatest |dI|/I per volt of vdd over the supply step
# and at the AC point: {output %/V}). The worst is the one farthest from zero, the least the
# lowest, the greatest the highest; on equal values the first in the order of the table. Fails on
# a missing or garbled figure, a current that is not positive, and an output that does not move
# at the AC point.
proc ::odeladder::bias_tree::points {figures devices count irefs_ua ib2_ratio step_v} {
    set points {}
    for {set k 1} {$k <= [llength $irefs_ua]} {incr k} {
        set get [list apply {{figures name} {
            if {![dict exists $figures $name]} { error "bias_tree: no figure $name" }
            ::odeladder::bias_tree::Number $name [dict get $figures $name]
        }} $figures]
        set iref [{*}$get iref_${k}_ua]
        if {!($iref > 0)} { error "bias_tree: iref_${k}_ua is $iref, not a positive current" }
        set margin {}
        foreach dev $devices {
            set name [dict get $dev name]
            set value [{*}$get margin_${k}_${name}_mv]
            if {$margin eq "" || $value < [lindex $margin 1]} { set margin [list $name $value] }
        }
        set copy {}
        set ratio {}
        set supply {}
        set dc {}
        set ac {}
        for {set i 1} {$i <= $count} {incr i} {
            set ib1 [{*}$get ib1_${k}_${i}_ua]
            set ib2 [{*}$get ib2_${k}_${i}_ua]
            foreach {name now} [list ib1_$i $ib1 ib2_$i $ib2] {
                if {!($now > 0)} { error "bias_tree: $name reads $now uA at iref $iref uA, not a positive current" }
                set bank [string range $name 0 2]
                set up [{*}$get ${bank}up_${k}_${i}_ua]
                set change [expr {abs($up - $now)}]
                set volts [expr {$change > 0 ? double($now) * $step_v / $change : Inf}]
                if {$supply eq "" || $volts < [lindex $supply 1]} { set supply [list $name $volts] }
                set pct [expr {100.0 * $change / ($now * $step_v)}]
                if {$dc eq "" || $pct > [lindex $dc 1]} { set dc [list $name $pct] }

                # The AC source is 1 V, so the meter reads uA per volt of vdd
                set swing [{*}$get ${bank}ac_${k}_${i}_ua]
                if {!($swing > 0)} {
                    error "bias_tree: $name reads $swing uA at the AC point at iref $iref uA, so vdd carried no AC"
                }
                set pct [expr {100.0 * $swing / $now}]
                if {$ac eq "" || $pct > [lindex $ac 1]} { set ac [list $name $pct] }
            }
            set c [expr {double($ib1) / $iref - 1}]
            if {$copy eq "" || abs($c) > abs([lindex $copy 1])} { set copy [list $i $c] }
            set r [expr {double($ib2) / ($ib2_ratio * $ib1) - 1}]
            if {$ratio eq "" || abs($r) > abs([lindex $ratio 1])} { set ratio [list $i $r] }
        }
        lappend points [dict create iref_ua $iref margin $margin copy $copy ratio $ratio \
            supply $supply dc $dc ac $ac]
    }
    return $points
}

# Return the misses of the POINTS of corner CORNER against the limits, one line each; empty when
# every point meets every limit. The dc and ac figures are not judged.
proc ::odeladder::bias_tree::misses {corner points} {
    variable limit_mv
    variable copy_tolerance
    variable ratio_tolerance
    variable ib2_ratio
    variable supply_min_v
    set out {}
    foreach point $points {
        set at "$corner, iref [format %g [dict get $point iref_ua]] uA"
        lassign [dict get $point margin] device mv
        if {$mv eq ""} {
            lappend out "$at: no device margin was read"
        } elseif {$mv < $limit_mv} {
            lappend out [format "%s: margin %.1f mV at %s, under %g mV" $at $mv $device $limit_mv]
        }
        lassign [dict get $point copy] i c
        if {abs($c) > $copy_tolerance} {
            lappend out [format "%s: ib1_%s is iref %+.2f %%, outside +-%g %%" $at $i [expr {100 * $c}] [expr {100 * $copy_tolerance}]]
        }
        lassign [dict get $point ratio] i r
        if {abs($r) > $ratio_tolerance} {
            lappend out [format "%s: IB2/(%g*IB1) of cell %s is 1 %+.3f %%, outside +-%g %%" $at $ib2_ratio $i [expr {100 * $r}] [expr {100 * $ratio_tolerance}]]
        }
        lassign [dict get $point supply] name v
        if {$v < $supply_min_v} {
            lappend out [format "%s: %s moves by its own value over %.2f V of supply, under %g V" $at $name $v $supply_min_v]
        }
    }
    return $out
}

# Write the deck of the check at CORNER (a dict of odeladder::corners) and the new run folder
# FOLDER for it: the tree of SIZES_PATH for COUNT cells from TREE_NETLIST, the cells from
# CELL_NETLIST. Returns the job that Collect takes.
proc ::odeladder::bias_tree::Prepare {sizes_path count tree_netlist cell_netlist corner folder} {
    variable supply_step_v
    set sizes [::odeladder::sizes::read $sizes_path]
    set devices [devices $sizes $sizes_path $count]
    set range [range $sizes $sizes_path]
    set irefs [list [dict get $range lo] [dict get $range nominal] [dict get $range hi]]
    set vdd_v [dict get $corner vdd]
    file mkdir [file dirname $folder]
    set deck $folder.deck.sp
    set f [open $deck w]
    puts -nonewline $f [Deck $devices $count $irefs $vdd_v $supply_step_v]
    close $f
    set header [::odeladder::spice::header -process [dict get $corner process] \
        -temp_c [dict get $corner temp] -vdd_v $vdd_v -include [list $tree_netlist $cell_netlist]]
    ::odeladder::spice::write_run $folder $deck $header
    return [dict create corner [dict get $corner name] folder $folder devices $devices \
        count $count irefs $irefs]
}

# Return the points of the finished JOB (from Prepare) whose log is TEXT.
proc ::odeladder::bias_tree::Collect {job text} {
    variable supply_step_v
    variable ib2_ratio
    dict with job {}
    set figures [::odeladder::spice::figures $text [Names $devices $count $irefs] \
        [file join $folder run.log]]
    return [points $figures $devices $count $irefs $ib2_ratio $supply_step_v]
}

# Run the check at CORNER (a dict of odeladder::corners) in the new run folder FOLDER: the tree
# of SIZES_PATH for COUNT cells from TREE_NETLIST, the cells from CELL_NETLIST. Returns the points.
proc ::odeladder::bias_tree::run {sizes_path count tree_netlist cell_netlist corner folder} {
    set job [Prepare $sizes_path $count $tree_netlist $cell_netlist $corner $folder]
    return [Collect $job [::odeladder::spice::run [dict get $job folder]]]
}

# Print the lines of the finished JOB whose log is TEXT and return its misses.
proc ::odeladder::bias_tree::Report {job text} {
    set name [dict get $job corner]
    set points [Collect $job $text]
    foreach point $points { puts [Line $name $point] }
    return [misses $name $points]
}

# Return the line that the check prints for POINT of corner CORNER, its verdict last.
proc ::odeladder::bias_tree::Line {corner point} {
    variable ib2_ratio
    variable ac_hz
    lassign [dict get $point margin] device mv
    lassign [dict get $point copy] ci c
    lassign [dict get $point ratio] ri r
    lassign [dict get $point supply] sn sv
    lassign [dict get $point dc] dn dv
    lassign [dict get $point ac] an av
    set verdict [expr {[llength [misses $corner [list $point]]] ? "miss" : "pass"}]
    return [format "%s iref %g uA: margin %.1f mV (%s), ib1 %+.2f %% (cell %s),\
        IB2/(%g*IB1) %+.3f %% (cell %s), supply %.1f V (%s), dI/I %.2f %%/V at DC (%s)\
        and %.2f %%/V at %g MHz (%s), %s" \
        $corner [dict get $point iref_ua] $mv $device [expr {100 * $c}] $ci \
        $ib2_ratio [expr {100 * $r}] $ri $sv $sn $dv $dn $av [expr {$ac_hz / 1e6}] $an $verdict]
}

# biastree [--sizes PATH] [--netlist PATH] [--cell PATH] [--limits PATH] [--prototype PATH] [--runs DIR]
proc ::odeladder::bias_tree::cli_check {args} {
    variable root
    variable jobs
    variable ac_hz
    set start [clock milliseconds]
    set opts [dict create sizes [file join $root sizes bias_tree.tcl] \
        netlist [file join $root netlist bias_tree.spice] cell [file join $root netlist dvcccta.spice] \
        limits [file join $root signoff wave_lp4.limits.toml] \
        prototype [file join $root designs wave_lp4.tcl] runs [file join $root build biastree]]
    if {[llength $args] % 2} { return -code error -errorcode {ODELADDER USAGE} "biastree: options come as '--name value' pairs: $args" }
    foreach {key value} $args {
        set name [string range $key 2 end]
        if {![string match --* $key] || ![dict exists $opts $name]} {
            return -code error -errorcode {ODELADDER USAGE} "biastree: unknown option $key"
        }
        dict set opts $name $value
    }
    foreach name {sizes netlist cell limits prototype} {
        if {![file isfile [dict get $opts $name]]} { error "biastree: [dict get $opts $name]: no such file" }
    }
    set count [llength [::odeladder::wave::cascade [::odeladder::prototype::read [dict get $opts prototype]]]]

    # A tree emitted for another prototype would reach ngspice as too many or too few
    # parameters for bias_tree, so its outputs are counted first.
    set prototype [::odeladder::mim::Relative [dict get $opts prototype]]
    ::odeladder::wave_lp4::check_tree_netlist [dict get $opts netlist] $count $prototype \
        "emit a tree for this prototype with 'bin/odeladder emit bias_tree --prototype $prototype'\
        and give its netlist, build/netlist/bias_tree.spice, as --netlist"

    set corners [lindex [::odeladder::corners::read [dict get $opts limits]] 1]
    puts "biastree corners: [lmap corner $corners {dict get $corner name}]"
    puts "biastree: the [format %g [expr {$ac_hz / 1e6}]] MHz dI/I is printed, not judged;\
        the psrr bench judges its effect on the filter"

    # Every deck first, then the runs, jobs at a time, read in the order of the limits file
    set waiting {}
    foreach corner $corners {
        set folder [file join [dict get $opts runs] [dict get $corner name]]
        file delete -force $folder $folder.deck.sp
        lappend waiting [Prepare [dict get $opts sizes] $count [dict get $opts netlist] \
            [dict get $opts cell] $corner $folder]
    }
    set all [concat {*}[::odeladder::spice::run_jobs $waiting $jobs ::odeladder::bias_tree::Report]]
    puts [format "biastree_s = %.1f" [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {[llength $all]} { error "biastree: [join $all "\nbiastree: "]" }
    puts "biastree = pass"
}
