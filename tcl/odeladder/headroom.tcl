# odeladder::headroom -- saturation margin of every device of dvcccta over bias and signal points.

namespace eval ::odeladder::headroom {
    # Least margin |VDS| - |VDSAT| every device must keep, mV
    variable limit_mv 100

    # Corner runs side by side
    variable jobs 2

    # Offsets of y1 and of y2 from vcm, V
    variable offsets_v {-0.1 0 0.1}

    # Drain steps of the probe's VDS sweep, V
    variable probe_step_v 0.01

    # Applied bias and node voltages must match their point within these. The deck echoes six
    # significant digits, so the currents get a relative allowance above that rounding.
    variable ib_tolerance 1e-4
    variable v_tolerance_v 1e-4
}

# Return the tag of point B (bias) I (y1) J (y2), 1-based indices, as the deck names it.
proc ::odeladder::headroom::Tag {b i j} { return p${b}_${i}_${j} }

# Return the model instance path of device NAME of KIND in the cell instance xdut.
proc ::odeladder::headroom::Instance {name kind} {
    return "@m.xdut.x$name.msky130_fd_pr__${kind}_g5v0d10v5"
}

# Return the netlist node that pin NODE of the cell is tied to in the deck, or fail.
proc ::odeladder::headroom::Node {node} {
    if {$node eq "vss"} { return 0 }
    if {$node ni $::odeladder::dvcccta::pins} {
        error "headroom: node $node is inside the cell; a probe needs its gate, source and bulk on pins"
    }
    return $node
}

# Return the dict of device NAME from the table DEVICES, or fail.
proc ::odeladder::headroom::Device {devices name} {
    foreach dev $devices {
        if {[dict get $dev name] eq $name} { return $dev }
    }
    error "headroom: no device $name in the cell"
}

# Write into DECK one deck that loops over every IB1 of IB1_LIST (uA) and every pair of offsets,
# with one op each. At every point it prints the margin of every device of DEVICES, the sources
# as they were applied, and VDS of mt3 and mp1 beside the node voltages that give them.
# With PROBE (a device name), a copy of that device at the same gate, source and bulk gets a
# short VDS sweep after the last point.
proc ::odeladder::headroom::write_deck {deck devices ib1_list {probe ""}} {
    variable offsets_v
    variable probe_step_v
    set ratio $::odeladder::dvcccta::ib2_ratio
    set lines [list "* headroom of dvcccta over bias and signal points (written by odeladder::headroom)" \
        "vdd vdd 0 {vdd}" "vcm vcm 0 {vdd/2}" \
        "ib1 vdd ib1 [lindex $ib1_list 0]u" "ib2 vdd ib2 [expr {$ratio * [lindex $ib1_list 0]}]u" \
        "vy1 y1 vcm 0" "vy2 y2 vcm 0" "vx x vcm 0" "vz z vcm 0" "vo o vcm 0" \
        "xdut y1 y2 vcm x z o ib1 ib2 vdd 0 dvcccta"]
    if {$probe ne ""} {
        set probed [Device $devices $probe]
        if {[dict get $probed kind] ne "nfet"} { error "headroom: probe $probe is not an NMOS" }
        set source [Node [dict get $probed s]]
        lappend lines "vprobe probe_d $source 0" [format "xprobe probe_d %s %s %s sky130_fd_pr__%s_g5v0d10v5 L=%s W=%s nf=%s m=%s" \
            [Node [dict get $probed g]] $source [Node [dict get $probed b]] [dict get $probed kind] \
            [dict get $probed l_um] [expr {[dict get $probed w_um] * [dict get $probed nf]}] \
            [dict get $probed nf] [dict get $probed units]]
    }

    # Points
    # Shell lists of ngspice are indexed from 1; vectors are not used here because each op
    # opens a new plot and a vector made before it is no longer found by its plain name.
    set index {}
    for {set k 1} {$k <= [llength $ib1_list]} {incr k} { lappend index $k }
    set positions {}
    for {set k 1} {$k <= [llength $offsets_v]} {incr k} { lappend positions $k }
    lappend lines ".control" \
        "set ib1_ua = ( [join $ib1_list] )" \
        "set offsets = ( [join $offsets_v] )" \
        "foreach b [join $index]" \
        "alter ib1 dc = \$ib1_ua\[\$b\]*1e-6" \
        "alter ib2 dc = $ratio*\$ib1_ua\[\$b\]*1e-6" \
        "foreach i [join $positions]" \
        "foreach j [join $positions]" \
        "alter vy1 dc = \$offsets\[\$i\]" \
        "alter vy2 dc = \$offsets\[\$j\]" \
        "alter vz dc = \$offsets\[\$i\] - \$offsets\[\$j\]" \
        "alter vo dc = \$offsets\[\$i\] - \$offsets\[\$j\]" \
        "op"
    set tag "p{\$b}_{\$i}_{\$j}"
    foreach dev $devices {
        set name [dict get $dev name]
        set m [Instance $name [dict get $dev kind]]
        lappend lines "let figure = 1000*(abs($m\[vds\]) - abs($m\[vdsat\]))" \
            "echo margin_${tag}_${name}_mv = \$&figure"
    }
    foreach {name expression} [list \
        ib1 {1e6*@ib1[dc]} ib2 {1e6*@ib2[dc]}] {
        lappend lines "let figure = $expression" "echo ${name}_${tag}_ua = \$&figure"
    }
    foreach {name expression} [list \
        y1 {v(y1) - v(vcm)} y2 {v(y2) - v(vcm)} z {v(z) - v(vcm)} o {v(o) - v(vcm)} \
        vds_mt3 "[Instance mt3 nfet]\[vds\]" so {v(xdut.so)} \
        vds_mp1 "[Instance mp1 pfet]\[vds\]" n1_minus_vdd {v(xdut.n1) - v(vdd)}] {
        lappend lines "let figure = $expression" "echo ${name}_${tag}_v = \$&figure"
    }
    lappend lines "end" "end" "end"

    # Probe sweep at the last point
    if {$probe ne ""} {
        set m [Instance $probe nfet]
        lappend lines "let figure = abs($m\[vdsat\])" "echo probe_vdsat_v = \$&figure" \
            "dc vprobe 0 [expr {2 * $probe_step_v}] $probe_step_v" \
            "let probe_id = abs(i(vprobe))" \
            "let figure = probe_id\[1\]" "echo probe_id_1_a = \$&figure" \
            "let figure = probe_id\[2\]" "echo probe_id_2_a = \$&figure"
    }
    lappend lines ".endc" ".end"
    set f [open $deck w]
    puts $f [join $lines \n]
    close $f
}

# Return the figure names a deck of DEVICES over IB1_LIST prints (with PROBE, its three too).
proc ::odeladder::headroom::names {devices ib1_list {probe ""}} {
    variable offsets_v
    set names {}
    set n [llength $offsets_v]
    for {set b 1} {$b <= [llength $ib1_list]} {incr b} {
        for {set i 1} {$i <= $n} {incr i} {
            for {set j 1} {$j <= $n} {incr j} {
                set tag [Tag $b $i $j]
                foreach dev $devices { lappend names margin_${tag}_[dict get $dev name]_mv }
                lappend names ib1_${tag}_ua ib2_${tag}_ua
                foreach name {y1 y2 z o vds_mt3 so vds_mp1 n1_minus_vdd} { lappend names ${name}_${tag}_v }
            }
        }
    }
    if {$probe ne ""} { lappend names probe_vdsat_v probe_id_1_a probe_id_2_a }
    return $names
}

# Split FIGURES (all the names of a deck of DEVICES over IB1_LIST) into its points. Returns a
# list of dicts: ib1_ua y1_v y2_v (offsets from vcm) and figures (margin_NAME_mv of every device
# and vds_mt3_v so_v vds_mp1_v n1_minus_vdd_v). Fails when a figure is missing or when a point
# ran at other sources than its own.
proc ::odeladder::headroom::points {figures devices ib1_list} {
    variable offsets_v
    variable ib_tolerance
    variable v_tolerance_v
    set ratio $::odeladder::dvcccta::ib2_ratio
    foreach name [names $devices $ib1_list] {
        if {![dict exists $figures $name]} { error "headroom: no figure $name" }
    }
    set points {}
    set b 0
    foreach ib1_ua $ib1_list {
        incr b
        set i 0
        foreach y1_v $offsets_v {
            incr i
            set j 0
            foreach y2_v $offsets_v {
                incr j
                set tag [Tag $b $i $j]

                # Sources as applied
                set want [dict create ib1_${tag}_ua $ib1_ua ib2_${tag}_ua [expr {$ratio * $ib1_ua}]]
                foreach {name value} [list y1 $y1_v y2 $y2_v z [expr {$y1_v - $y2_v}] o [expr {$y1_v - $y2_v}]] {
                    dict set want ${name}_${tag}_v $value
                }
                dict for {name value} $want {
                    set got [dict get $figures $name]
                    set tolerance [expr {[string match *_ua $name] ? $ib_tolerance * abs($value) : $v_tolerance_v}]
                    if {abs($got - $value) > $tolerance} {
                        error "headroom: point $tag ran with $name = $got, not $value"
                    }
                }

                set own [dict create]
                foreach dev $devices {
                    set name [dict get $dev name]
                    dict set own margin_${name}_mv [dict get $figures margin_${tag}_${name}_mv]
                }
                foreach name {vds_mt3 so vds_mp1 n1_minus_vdd} {
                    dict set own ${name}_v [dict get $figures ${name}_${tag}_v]
                }
                lappend points [dict create ib1_ua $ib1_ua y1_v $y1_v y2_v $y2_v figures $own]
            }
        }
    }
    return $points
}

# Return IB1 of every bias point in uA, lowest first: the tune points of the bias tree sizes
# file PATH. The tree copies iref one to one into each cell's ib1 pin, so IB1 is taken as iref.
# Its copy error (within the biastree check's tolerance) is not added here.
proc ::odeladder::headroom::bias_points {path} {
    return [::odeladder::tune::points [::odeladder::sizes::read $path] $path]
}

# Write the deck over IB1_LIST (uA) and the new run folder FOLDER for it: the cell netlist
# NETLIST, kit process PROCESS, TEMP_C in degrees Celsius, VDD_V in volts, one model load.
# Returns the job that Collect takes.
proc ::odeladder::headroom::Prepare {netlist devices process temp_c vdd_v ib1_list folder {probe ""}} {
    file mkdir [file dirname $folder]
    set deck $folder.deck.sp
    write_deck $deck $devices $ib1_list $probe
    set header [::odeladder::spice::header -process $process -temp_c $temp_c -vdd_v $vdd_v \
        -include [list $netlist]]
    ::odeladder::spice::write_run $folder $deck $header
    return [dict create folder $folder devices $devices ib1_list $ib1_list probe $probe]
}

# Return the result of the finished JOB (from Prepare) whose log is TEXT: a dict of points (as
# the points proc gives them) and, with a probe, probe (vdsat_v id_1_a id_2_a step_v).
proc ::odeladder::headroom::Collect {job text} {
    variable probe_step_v
    dict with job {}
    set figures [::odeladder::spice::figures $text [names $devices $ib1_list $probe] \
        [file join $folder run.log]]
    set result [dict create points [points $figures $devices $ib1_list]]
    if {$probe ne ""} {
        dict set result probe [dict create vdsat_v [dict get $figures probe_vdsat_v] \
            id_1_a [dict get $figures probe_id_1_a] id_2_a [dict get $figures probe_id_2_a] \
            step_v $probe_step_v]
    }
    return $result
}

# Run the deck over IB1_LIST (uA) at one corner in the new run folder FOLDER, as Prepare sets it
# up. Returns the result as Collect gives it. Fails as odeladder::spice does, or when a figure
# is missing.
proc ::odeladder::headroom::run {netlist devices process temp_c vdd_v ib1_list folder {probe ""}} {
    set job [Prepare $netlist $devices $process $temp_c $vdd_v $ib1_list $folder $probe]
    return [Collect $job [::odeladder::spice::run $folder]]
}

# Run the deck over IB1_LIST (uA) at every corner of CORNERS (dicts of odeladder::corners), each
# in RUNS/NAME, jobs at a time. Returns a dict corner name -> its rows, in the order of CORNERS.
proc ::odeladder::headroom::sweep {netlist devices corners ib1_list runs} {
    variable jobs

    # Every deck first, then the runs
    set waiting {}
    foreach corner $corners {
        set name [dict get $corner name]
        set job [Prepare $netlist $devices [dict get $corner process] [dict get $corner temp] \
            [dict get $corner vdd] $ib1_list [file join $runs $name]]
        lappend waiting [dict replace $job corner $name]
    }
    set rows [dict create]
    foreach job $waiting result [::odeladder::spice::run_jobs $waiting $jobs ::odeladder::headroom::Rows] {
        dict set rows [dict get $job corner] $result
    }
    return $rows
}

# Return the rows of the finished JOB (from sweep) whose log is TEXT.
proc ::odeladder::headroom::Rows {job text} {
    rows [dict get $job corner] [dict get [Collect $job $text] points]
}

# Return the saturation edge (V) of a VDS sweep: the drain conductance falls about linearly
# through the triode region and the edge is where that line reaches zero. ID_1_A and ID_2_A
# are the drain currents at STEP_V and 2*STEP_V (zero at zero).
proc ::odeladder::headroom::saturation_edge {id_1_a id_2_a step_v} {
    set first [expr {$id_1_a / $step_v}]
    set second [expr {($id_2_a - $id_1_a) / $step_v}]
    if {!($second > 0) || !($second < $first)} {
        error "headroom: the sweep ($id_1_a A, $id_2_a A) is not in the triode region"
    }
    return [expr {$step_v / 2.0 + $step_v * $first / ($first - $second)}]
}

# Return {NAME MARGIN_MV} of the least margin among the 'margin_NAME_mv' entries of FIGURES;
# on equal margins the first in dictionary order. Fails when there is none or one is not a
# number.
proc ::odeladder::headroom::least {figures} {
    set best {}
    foreach key [lsort [dict keys $figures]] {
        if {![regexp {^margin_(.+)_mv$} $key -> name]} { continue }
        set value [dict get $figures $key]
        # Tcl reads nan and inf as doubles; a finite number has no letter n in any spelling.
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "headroom: margin of $name is '$value', not a number of mV"
        }
        if {$best eq "" || $value < [lindex $best 1]} { set best [list $name $value] }
    }
    if {$best eq ""} { error "headroom: no device margin among the figures" }
    return $best
}

# Return 1 when the least margin of FIGURES is at least LIMIT_MV (default limit_mv), else 0.
proc ::odeladder::headroom::meets {figures {at_least_mv ""}} {
    if {$at_least_mv eq ""} { set at_least_mv $::odeladder::headroom::limit_mv }
    return [expr {[lindex [least $figures] 1] >= $at_least_mv}]
}

# Return the rows of the POINTS of a run at corner CORNER: one dict a point with corner ib1_ua
# y1_v y2_v device margin_mv, the least margin of the point.
proc ::odeladder::headroom::rows {corner points} {
    lmap point $points {
        lassign [least [dict get $point figures]] device margin_mv
        dict create corner $corner ib1_ua [dict get $point ib1_ua] y1_v [dict get $point y1_v] \
            y2_v [dict get $point y2_v] device $device margin_mv $margin_mv
    }
}

# Return 1 when IB1_UA lies in the bias range LO_UA to HI_UA, ends included, else 0.
proc ::odeladder::headroom::inside {ib1_ua lo_ua hi_ua} {
    # Ends get a relative allowance so that a tune point computed in floating point still counts.
    expr {$ib1_ua >= $lo_ua * (1 - 1e-9) && $ib1_ua <= $hi_ua * (1 + 1e-9)}
}

# Return the row of least margin among ROWS at IB1_UA (the first of equals), or fail when
# there is none.
proc ::odeladder::headroom::least_at {rows ib1_ua} {
    set least {}
    foreach row $rows {
        if {[dict get $row ib1_ua] != $ib1_ua} { continue }
        if {$least eq "" || [dict get $row margin_mv] < [dict get $least margin_mv]} { set least $row }
    }
    if {$least eq ""} { error "headroom: no row at IB1 = $ib1_ua uA" }
    return $least
}

# Judge ROWS over the bias range LO_UA to HI_UA (IB1, ends included); rows outside it are never
# judged. Returns a dict: least (the judged row of least margin, the first of equals) and below
# (the judged rows under LIMIT_MV, default limit_mv). Fails when no row is judged.
proc ::odeladder::headroom::judge {rows lo_ua hi_ua {at_least_mv ""}} {
    if {$at_least_mv eq ""} { set at_least_mv $::odeladder::headroom::limit_mv }
    set least {}
    set below {}
    foreach row $rows {
        set ib1_ua [dict get $row ib1_ua]
        if {![inside $ib1_ua $lo_ua $hi_ua]} { continue }
        set margin_mv [dict get $row margin_mv]
        if {![string is double -strict $margin_mv] || [string match -nocase *n* $margin_mv]} {
            error "headroom: margin '$margin_mv' at [dict get $row corner], IB1 = $ib1_ua uA is not a number of mV"
        }
        if {$least eq "" || $margin_mv < [dict get $least margin_mv]} { set least $row }
        if {$margin_mv < $at_least_mv} { lappend below $row }
    }
    if {$least eq ""} { error "headroom: no point inside IB1 = $lo_ua to $hi_ua uA to judge" }
    return [dict create least $least below $below]
}

# Return ROW as one line: corner, IB1, signal point, margin and device.
proc ::odeladder::headroom::describe {row} {
    format "%s, IB1 = %g uA, y1 = vcm%+g V, y2 = vcm%+g V: %.1f mV at %s" \
        [dict get $row corner] [dict get $row ib1_ua] [dict get $row y1_v] [dict get $row y2_v] \
        [dict get $row margin_mv] [dict get $row device]
}
