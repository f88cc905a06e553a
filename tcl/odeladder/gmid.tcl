# odeladder::gmid -- gm/ID tables of nfet_g5v0d10v5 and pfet_g5v0d10v5 from ngspice sweeps of the
# kit's models, one run a corner, and the one reader of those tables.
#
# A run holds a transistor of W = 10 um for every device, L, |VDS| and |VSB|, each with its own
# drain, bulk and gate sources, and sweeps |VGS| from 0 to 3.3 V. The operating point comes from
# one DC sweep; the gate capacitances from an AC run at every step, with the gate driven by 1 and
# the drain by j so that one run gives both Cgg (the imaginary part of the gate current) and Cgd
# (its real part); the drain noise from a noise run at every step, whose per-device output noise
# is the drain current noise because every drain current reaches the output through its own 1-ohm
# transresistance. Pfet figures are magnitudes. Every column but gm/ID, gds/ID, vth and vdsat is
# per unit width: ID/W, Cgg/W and Cgd/W per um, and the gate-referred noise as that of a 1 um
# device (V^2 um/Hz), which a device W um wide has W times less of.
#
#     set table [odeladder::gmid::load build/gmid tt]
#     odeladder::gmid::lookup $table nfet 2 1.65 0 gm_id_per_v 10     ;# dict of every column

namespace eval ::odeladder::gmid {
    variable devices {nfet pfet}
    variable lengths_um {0.5 0.6 0.8 1 1.5 2 3 4}
    variable vds_v {0.4 1.65}
    variable vsb_v {0 0.8 1.65}
    variable width_um 10
    variable vgs_max_v 3.3
    variable vgs_step_v 0.01
    # Frequencies of the capacitance run and of the three noise columns, Hz. The noise run steps
    # a decade at a time from the first to the last; 100 MHz is far enough above the 1/f corner
    # to read the white floor.
    variable ac_hz 10e6
    variable noise_hz {10e3 1e6 100e6}
    # Columns of a table, in order: the point, then the figures
    variable keys {device l_um vds_v vsb_v vgs_v}
    variable noise_columns {svg_10k_v2um_hz svg_1m_v2um_hz svg_100m_v2um_hz}
    variable figures [list id_w_a_um gm_id_per_v gds_id_per_v cgg_w_f_um cgd_w_f_um vth_v vdsat_v \
        {*}$noise_columns]
    # Columns interpolated geometrically: they change by decades over a sweep
    variable geometric [list id_w_a_um {*}$noise_columns]
    # Header fields every table names
    variable header_fields {corner process temp_c model_file ngspice width_um artefact_points}
    # Two grid values closer than this are the same
    variable same_v 1e-9
}

# Return the model instance path of the transistor TAG (n1, p7, ...) of DEVICE.
proc ::odeladder::gmid::Instance {device tag} {
    return "m.x$tag.msky130_fd_pr__${device}_g5v0d10v5"
}

# Return the points of a run: a list of {tag device l_um vds_v vsb_v}, nfets first.
proc ::odeladder::gmid::points {lengths_um vds_list vsb_list} {
    variable devices
    set points {}
    foreach device $devices {
        set k 0
        foreach l_um $lengths_um {
            foreach vds $vds_list {
                foreach vsb $vsb_list {
                    lappend points [list [string index $device 0][incr k] $device $l_um $vds $vsb]
                }
            }
        }
    }
    return $points
}

# Return the operating-point vectors of the DC sweep of POINTS, in the order dc.dat holds them.
proc ::odeladder::gmid::Dc_vectors {points} {
    set vectors {}
    foreach point $points {
        set instance [Instance [lindex $point 1] [lindex $point 0]]
        foreach parameter {id gm gds vth vdsat} { lappend vectors "@$instance\[$parameter\]" }
    }
    return $vectors
}

# Return the list of gate voltages of the sweep, as the deck writes them.
proc ::odeladder::gmid::Steps {step_v} {
    variable vgs_max_v
    set count [expr {round($vgs_max_v / $step_v)}]
    if {$count < 2 || abs($count * $step_v - $vgs_max_v) > 1e-9} {
        error "gmid: the VGS step $step_v V does not divide 0 to $vgs_max_v V"
    }
    set steps {}
    for {set i 0} {$i <= $count} {incr i} { lappend steps [format %.4f [expr {$i * $step_v}]] }
    return $steps
}

# Return the text of the deck for POINTS (from points) with gate steps STEP_V, to be run under
# the corner's header (spice::header). It writes dc.dat, ac.dat and noise.dat in its run folder.
proc ::odeladder::gmid::deck {corner_name points step_v} {
    variable width_um
    variable ac_hz
    variable noise_hz
    set lines [list "gm/ID tables of nfet_g5v0d10v5 and pfet_g5v0d10v5, corner $corner_name"]
    lappend lines "* gate drive; the pfets' gates follow it below ground" \
        "vgn gn 0 0" "egp gp 0 gn 0 -1"

    # One transistor a point
    set sum 0
    set ac_vectors {}
    set noise_vectors {}
    foreach point $points {
        lassign $point tag device l_um vds vsb
        set sign [expr {$device eq "nfet" ? 1 : -1}]
        set gate [expr {$device eq "nfet" ? "gn" : "gp"}]
        lappend lines "* $device L = $l_um um |VDS| = $vds V |VSB| = $vsb V" \
            "vg$tag g$tag $gate 0 ac 1" \
            "vd$tag a$tag 0 [expr {$sign * $vds}] ac 1 90" \
            "vm$tag a$tag d$tag 0" \
            "vb$tag b$tag 0 [expr {-$sign * $vsb}]" \
            "x$tag d$tag g$tag 0 b$tag sky130_fd_pr__${device}_g5v0d10v5 w=$width_um l=$l_um" \
            "h$tag s[expr {$sum + 1}] [expr {$sum ? "s$sum" : 0}] vm$tag 1"
        incr sum
        lappend ac_vectors "vg$tag#branch"
        lappend noise_vectors "onoise.[Instance $device $tag]"
    }

    # One DC sweep, then an AC and a noise run at every step. The save list would hide the noise
    # run's per-device vectors, so it is dropped after the sweep.
    set steps [Steps $step_v]
    set dc_vectors [Dc_vectors $points]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set sqrnoise" \
        "save [join $dc_vectors]" \
        "dc vgn 0 [lindex $steps end] $step_v" \
        "wrdata dc.dat [join $dc_vectors]" \
        "destroy all" "delete all" "unset wr_vecnames" "set appendwrite" \
        "foreach vgs [join $steps]" \
        "  alter vgn dc = \$vgs" \
        "  ac lin 1 $ac_hz $ac_hz" \
        "  wrdata ac.dat [join $ac_vectors]" \
        "  noise v(s$sum) vg[lindex $points 0 0] dec 1 [lindex $noise_hz 0] [lindex $noise_hz end] 1" \
        "  setplot previous" \
        "  wrdata noise.dat [join $noise_vectors]" \
        "  destroy all" \
        "end" \
        ".endc" ".end"
    return "[join $lines \n]\n"
}

# Return the rows of the wrdata file PATH as lists of numbers, each of COLUMNS numbers; a first
# line of names is checked against NAMES when NAMES is not empty.
proc ::odeladder::gmid::Data {path columns {names {}}} {
    if {![file isfile $path]} { error "gmid: $path: no such file (the run wrote no data)" }
    set f [open $path r]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    set n 0
    if {[llength $names]} {
        set head [lindex $lines 0]
        if {[lrange $head 1 end] ne $names} { error "gmid: $path line 1: the columns are not the ones the deck wrote" }
        set lines [lrange $lines 1 end]
        incr n
    }
    set rows {}
    foreach line $lines {
        incr n
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $columns} {
            error "gmid: $path line $n: [llength $row] values, not $columns"
        }
        foreach value $row {
            if {![regexp $::odeladder::spice::number $value]} {
                error "gmid: $path line $n: '$value' is not a finite number"
            }
        }
        lappend rows $row
    }
    return $rows
}

# Return {ROWS DROPPED} from the run folder FOLDER of POINTS swept in STEP_V steps: the table
# rows (lists in the order keys, figures), and the count of points at the bottom of a sweep left
# out because the model gives them no current or no gm.
proc ::odeladder::gmid::Collect {folder points step_v} {
    variable width_um
    variable ac_hz
    variable noise_hz
    variable same_v
    set steps [Steps $step_v]
    set count [llength $points]

    set dc [Data [file join $folder dc.dat] [expr {1 + 5 * $count}] [Dc_vectors $points]]
    set ac [Data [file join $folder ac.dat] [expr {1 + 2 * $count}]]
    set noise [Data [file join $folder noise.dat] [expr {1 + $count}]]
    set decades [expr {round(log10([lindex $noise_hz end] / [lindex $noise_hz 0]))}]
    set per_step [expr {$decades + 1}]
    set picks [lmap hz $noise_hz {expr {round(log10($hz / [lindex $noise_hz 0]))}}]
    foreach {data want} [list $dc [llength $steps] $ac [llength $steps] $noise [expr {$per_step * [llength $steps]}]] {
        if {[llength $data] != $want} {
            error "gmid: $folder: a data file has [llength $data] rows, not $want"
        }
    }

    set omega [expr {2 * acos(-1) * $ac_hz}]
    set rows {}
    set dropped 0
    foreach point $points p [lsearch -all $points *] {
        lassign $point tag device l_um vds vsb
        set first 0
        foreach vgs $steps k [lsearch -all $steps *] {
            set op [lrange [lindex $dc $k] [expr {1 + 5 * $p}] [expr {5 + 5 * $p}]]
            lassign $op id gm gds vth vdsat
            set sweep [lindex $dc $k 0]
            if {abs(abs($sweep) - $vgs) > $same_v} { error "gmid: $folder dc.dat row [expr {$k + 1}]: VGS $sweep, not $vgs" }
            set id [expr {abs($id)}]
            if {!($id > 0) || !($gm > 0)} {
                # Far below threshold at -40 C the model's current and gm underflow to zero; the
                # curve starts above them, and the header counts what was left out.
                if {$k == $first} {
                    incr first
                    incr dropped
                    continue
                }
                error "gmid: $folder: $device L = $l_um um at VGS = $vgs V: ID $id A, gm $gm S (both must be positive)"
            }
            set re [lindex $ac $k [expr {1 + 2 * $p}]]
            set im [lindex $ac $k [expr {2 + 2 * $p}]]
            set densities {}
            foreach pick $picks hz $noise_hz {
                set row [lindex $noise [expr {$per_step * $k + $pick}]]
                if {abs([lindex $row 0] / $hz - 1) > 1e-6} { error "gmid: $folder noise.dat: frequency [lindex $row 0], not $hz" }
                lappend densities [expr {[lindex $row [expr {1 + $p}]] / $gm / $gm * $width_um}]
            }
            lappend rows [list $device $l_um $vds $vsb $vgs \
                [expr {$id / $width_um}] [expr {$gm / $id}] [expr {$gds / $id}] \
                [expr {-$im / $omega / $width_um}] [expr {-$re / $omega / $width_um}] \
                [expr {abs($vth)}] [expr {abs($vdsat)}] {*}$densities]
        }
        if {$first == [llength $steps]} { error "gmid: $folder: $device L = $l_um um has no point with current" }
    }
    return [list $rows $dropped]
}

# Return the version ngspice prints of itself (ngspice-45), or fail.
proc ::odeladder::gmid::Version {} {
    if {[catch {exec ngspice -v} text]} { error "gmid: ngspice -v failed: $text" }
    if {![regexp {ngspice-(\S+)} $text whole]} { error "gmid: ngspice -v names no version: $text" }
    return $whole
}

# Run the corners CORNERS (dicts from corners::read) of the limits file LIMITS, JOBS runs side
# by side, one folder each under RUNS, and write OUT/NAME.csv for each. POINTS and STEP_V set
# the grid (the full one by default). Returns the list of tables written.
proc ::odeladder::gmid::build {limits corners out runs jobs {points {}} {step_v {}}} {
    variable lengths_um
    variable vds_v
    variable vsb_v
    variable vgs_step_v
    if {![llength $points]} { set points [points $lengths_um $vds_v $vsb_v] }
    if {$step_v eq ""} { set step_v $vgs_step_v }
    if {![string is integer -strict $jobs] || $jobs < 1} { error "gmid: jobs '$jobs' is not a positive count" }
    set version [Version]
    set model [::odeladder::spice::kit_library]
    file mkdir $out

    # Decks, then the runs, at most JOBS at once
    set waiting {}
    foreach corner $corners {
        set name [dict get $corner name]
        set folder [file join $runs $name]
        file delete -force $folder
        file mkdir $runs
        set deck [file join $runs $name.sp]
        set f [open $deck w]
        puts -nonewline $f [deck $name $points $step_v]
        close $f
        set header [::odeladder::spice::header -process [dict get $corner process] \
            -temp_c [dict get $corner temp] -vdd_v [dict get $corner vdd]]
        ::odeladder::spice::write_run $folder $deck $header
        lappend waiting [list $corner $folder]
    }
    set running {}
    set written {}
    while {[llength $waiting] || [llength $running]} {
        while {[llength $waiting] && [llength $running] < $jobs} {
            lassign [lindex $waiting 0] corner folder
            set waiting [lrange $waiting 1 end]
            lappend running [list $corner $folder [::odeladder::spice::start $folder]]
        }
        lassign [lindex $running 0] corner folder channel
        set running [lrange $running 1 end]
        if {[catch {::odeladder::spice::finish $folder $channel} message options]} {
            # Wait for the runs still going, so that none outlives the command
            foreach run $running { catch {close [lindex $run 2]} }
            return -options $options $message
        }
        lassign [Collect $folder $points $step_v] rows dropped
        set name [dict get $corner name]
        set path [file join $out $name.csv]
        set temp_c [dict get $corner temp]
        set limit [thermal_limit_per_v $temp_c]
        set artefacts [llength [lmap row $rows {if {[lindex $row 6] > $limit} {set row} else continue}]]
        Write $path.new [dict create corner $name process [dict get $corner process] \
            temp_c $temp_c model_file $model ngspice $version \
            width_um $::odeladder::gmid::width_um limits $limits vgs_step_v $step_v \
            ac_hz $::odeladder::gmid::ac_hz noise_hz [join $::odeladder::gmid::noise_hz] \
            dropped_points "$dropped (below threshold, where the model gives no current or no gm)" \
            artefact_points "$artefacts (gm/ID above q/kT = [format %.2f $limit] /V, a model artefact;\
                kept, but never part of the branch a lookup by gm/ID answers on)"] $rows
        file rename -force $path.new $path
        lappend written $path
    }
    return $written
}

# Write the table PATH: the generated-file line, the header fields of HEADER, the column names,
# then ROWS.
proc ::odeladder::gmid::Write {path header rows} {
    variable keys
    variable figures
    set f [open $path w]
    puts $f "# Generated by bin/odeladder gmid from ngspice sweeps of the kit's models; do not edit."
    dict for {key value} $header { puts $f "# $key = $value" }
    puts $f [join [concat $keys $figures] ,]
    foreach row $rows {
        puts $f [join [concat [lrange $row 0 4] [lmap v [lrange $row 5 end] {format %.6g $v}]] ,]
    }
    close $f
}

# Return the table of corner CORNER from the folder FOLDER (FOLDER/CORNER.csv): a dict with
# path, header (a dict of the header fields) and curves (a dict {device l_um vds_v vsb_v} ->
# rows, each row vgs_v then the figures, VGS increasing). Fails, naming the file and line, on a
# missing file, header field or column, a corner other than CORNER, and a line that is short,
# long or garbled.
proc ::odeladder::gmid::load {folder corner} {
    variable keys
    variable figures
    variable header_fields
    variable devices
    set path [file join $folder $corner.csv]
    if {![file isfile $path]} { error "gmid: no table for corner '$corner': $path: no such file (make gmid builds it)" }
    set f [open $path r]
    set lines [split [string trimright [read $f] \n] \n]
    close $f

    # Header fields, then the column names
    set header [dict create]
    set n 0
    foreach line $lines {
        incr n
        if {![string match #* $line]} { break }
        if {[regexp {^#\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} { dict set header $key $value }
    }
    foreach key $header_fields {
        if {![dict exists $header $key]} { error "gmid: $path: the header names no $key" }
    }
    if {[dict get $header corner] ne $corner} {
        error "gmid: $path: the table is of corner '[dict get $header corner]', not '$corner'"
    }
    if {[dict get $header process] ni $::odeladder::spice::processes} {
        error "gmid: $path: process '[dict get $header process]' is not one of the kit's ($::odeladder::spice::processes)"
    }
    set temp_c [dict get $header temp_c]
    if {![regexp $::odeladder::spice::number $temp_c] || $temp_c <= -273.15 || $temp_c > 1000} {
        error "gmid: $path: temp_c '$temp_c' is not a temperature in degrees Celsius"
    }
    if {![regexp {^\d+( |$)} [dict get $header artefact_points]]} {
        error "gmid: $path: artefact_points '[dict get $header artefact_points]' does not start with a count"
    }
    set names [split [lindex $lines $n-1] ,]
    set index [dict create]
    foreach column [concat $keys $figures] {
        set i [lsearch -exact $names $column]
        if {$i < 0} { error "gmid: $path line $n: no column $column" }
        dict set index $column $i
    }
    set order [lmap column [concat $keys $figures] {dict get $index $column}]
    set positive [lmap column {id_w_a_um gm_id_per_v} {lsearch -exact [concat $keys $figures] $column}]

    # Rows
    set curves [dict create]
    set count [llength $names]
    foreach line [lrange $lines $n end] {
        incr n
        set fields [split $line ,]
        if {[llength $fields] != $count} {
            error "gmid: $path line $n: [llength $fields] fields, the header names $count"
        }
        set row [lmap i $order {lindex $fields $i}]
        set device [lindex $row 0]
        if {$device ni $devices} { error "gmid: $path line $n: device '$device' is not one of $devices" }
        foreach value [lrange $row 1 end] {
            if {![regexp $::odeladder::spice::number $value]} {
                error "gmid: $path line $n: '$value' is not a finite number"
            }
        }
        foreach i $positive {
            if {!([lindex $row $i] > 0)} {
                error "gmid: $path line $n: [lindex [concat $keys $figures] $i] [lindex $row $i] is not positive"
            }
        }
        set key [list $device {*}[lmap v [lrange $row 1 3] {expr {double($v)}}]]
        set point [lrange $row 4 end]
        if {[dict exists $curves $key]} {
            set last [lindex [dict get $curves $key] end 0]
            if {!([lindex $point 0] > $last)} {
                error "gmid: $path line $n: VGS [lindex $point 0] V does not follow $last V"
            }
        }
        dict lappend curves $key $point
    }
    if {![dict size $curves]} { error "gmid: $path holds no rows" }
    dict for {key rows} $curves {
        if {[llength $rows] < 2} { error "gmid: $path: the curve $key has one VGS point" }
    }
    return [dict create path $path header $header curves $curves]
}

# Return the channel lengths of DEVICE in TABLE, least first.
proc ::odeladder::gmid::lengths {table device} {
    set curves [Curves $table $device]
    return [lsort -real -unique [lmap key [dict keys $curves] {lindex $key 0}]]
}

# Return the rows of DEVICE at L_UM, VDS_V and VSB_V (grid values) in TABLE, or fail naming
# what the table has.
proc ::odeladder::gmid::Rows {table device l_um vds_v vsb_v} {
    variable same_v
    set curves [Curves $table $device]
    foreach {name value axis} [list L $l_um 0 VDS $vds_v 1 VSB $vsb_v 2] {
        if {![regexp $::odeladder::spice::number $value]} { error "gmid: $name '$value' is not a number" }
        set have [lsort -real -unique [lmap key [dict keys $curves] {lindex $key $axis}]]
        if {![llength [lmap v $have {if {abs($v - $value) <= $same_v} {set v} else continue}]]} {
            error "gmid: [dict get $table path]: $device has no $name = $value (it has [join $have {, }]);\
                no interpolation between grid values"
        }
    }
    foreach {key rows} $curves {
        lassign $key l vds vsb
        if {abs($l - $l_um) <= $same_v && abs($vds - $vds_v) <= $same_v && abs($vsb - $vsb_v) <= $same_v} {
            return $rows
        }
    }
    error "gmid: [dict get $table path]: $device has no curve at L = $l_um um, VDS = $vds_v V, VSB = $vsb_v V"
}

# Return the curves of DEVICE in TABLE as a dict {l_um vds_v vsb_v} -> rows, or fail.
proc ::odeladder::gmid::Curves {table device} {
    set curves [dict create]
    dict for {key rows} [dict get $table curves] {
        if {[lindex $key 0] eq $device} { dict set curves [lrange $key 1 end] $rows }
    }
    if {![dict size $curves]} { error "gmid: [dict get $table path] has no $device" }
    return $curves
}

# Return q/kT in 1/V at TEMP_C degrees Celsius: the weak-inversion limit of gm/ID that no MOSFET
# passes (n = 1).
proc ::odeladder::gmid::thermal_limit_per_v {temp_c} {
    expr {1.602176634e-19 / (1.380649e-23 * ($temp_c + 273.15))}
}

# Return a dict of every column (vgs_v and the figures) of DEVICE at L_UM, VDS_V, VSB_V where
# the column BY (vgs_v or gm_id_per_v) is VALUE, interpolated between the two table points
# around it: ID/W and the noise geometrically, the others linearly. gm/ID is looked up on the
# curve's falling branch only (see Branch) and a value above the branch's peak is refused. A
# value outside the table fails; nothing is extrapolated.
proc ::odeladder::gmid::lookup {table device l_um vds_v vsb_v by value} {
    variable figures
    variable geometric
    set rows [Rows $table $device $l_um $vds_v $vsb_v]
    if {![regexp $::odeladder::spice::number $value]} { error "gmid: $by '$value' is not a number" }
    set where "$device L = $l_um um, VDS = $vds_v V, VSB = $vsb_v V"
    switch -- $by {
        vgs_v {
            set first [lindex $rows 0 0]
            set last [lindex $rows end 0]
            if {$value < $first || $value > $last} {
                error "gmid: VGS $value V is past the table's edge ($first to $last V) for $where;\
                    no extrapolation"
            }
            for {set i 0} {$i < [llength $rows] - 1} {incr i} {
                set a [lindex $rows $i 0]
                set b [lindex $rows $i+1 0]
                if {$value <= $b} { break }
            }
            set t [expr {($value - $a) / double($b - $a)}]
        }
        gm_id_per_v {
            lassign [Branch $rows [Limit $table] $where] peak trough
            set top [lindex $rows $peak 2]
            set bottom [lindex $rows $trough 2]
            if {$value > $top} {
                error "gmid: gm/ID $value /V is above the peak of the falling branch ($top /V at VGS\
                    [lindex $rows $peak 0] V) for $where"
            }
            if {$value < $bottom} {
                error "gmid: gm/ID $value /V is past the table's edge ($bottom to $top /V) for $where;\
                    no extrapolation"
            }
            for {set i $peak} {$i < $trough - 1} {incr i} {
                if {$value >= [lindex $rows $i+1 2]} { break }
            }
            set a [lindex $rows $i 2]
            set b [lindex $rows $i+1 2]
            set t [expr {($a - $value) / double($a - $b)}]
        }
        default { error "gmid: lookup by '$by': only vgs_v or gm_id_per_v" }
    }
    set low [lindex $rows $i]
    set high [lindex $rows $i+1]
    set result [dict create]
    foreach column [concat vgs_v $figures] x $low y $high {
        if {$column in $geometric} {
            dict set result $column [expr {$x * pow($y / $x, $t)}]
        } else {
            dict set result $column [expr {$x + $t * ($y - $x)}]
        }
    }
    if {$by eq "gm_id_per_v"} { dict set result gm_id_per_v [expr {double($value)}] }
    return $result
}

# Return q/kT of TABLE, from its header's temperature.
proc ::odeladder::gmid::Limit {table} {
    thermal_limit_per_v [dict get $table header temp_c]
}

# Return {PEAK TROUGH} for ROWS (each VGS, ID/W, gm/ID, ...): the indices that bound the falling
# branch of gm/ID, the one a design uses. TROUGH is the least gm/ID at or above the VGS of the
# greatest, and PEAK is found by walking back from TROUGH while gm/ID rises, so the branch
# starts at the last local maximum before strong inversion and falls all the way to TROUGH.
# Points above LIMIT (q/kT) end the walk and are never part of the branch. WHERE names the
# curve in the message when no branch is left.
#
# The walk matters on the kit's long nfets: their gm/ID falls from a deep-subthreshold value
# near VGS = 0, dips, rises to the moderate-inversion peak and falls again, and an answer taken
# from the early part lies at currents of 1e-12 A/um.
proc ::odeladder::gmid::Branch {rows limit {where "the curve"}} {
    set top -1
    for {set i 0} {$i < [llength $rows]} {incr i} {
        set value [lindex $rows $i 2]
        if {$value > $limit} { continue }
        if {$top < 0 || $value > [lindex $rows $top 2]} { set top $i }
    }
    if {$top < 0} { error "gmid: every gm/ID of $where is above q/kT = [format %.2f $limit] /V" }
    set trough $top
    for {set i $top} {$i < [llength $rows]} {incr i} {
        set value [lindex $rows $i 2]
        if {$value <= $limit && $value < [lindex $rows $trough 2]} { set trough $i }
    }
    set peak $trough
    while {$peak > 0} {
        set before [lindex $rows $peak-1 2]
        if {$before > $limit || !($before > [lindex $rows $peak 2])} { break }
        incr peak -1
    }
    if {$peak == $trough} { error "gmid: $where has no falling branch of gm/ID" }
    return [list $peak $trough]
}

# Return a dict of the falling branch of DEVICE at L_UM, VDS_V, VSB_V (see Branch): gm_id_max
# (its peak, with vgs_at_max_v) and gm_id_min (its end), the gm/ID a lookup answers between.
proc ::odeladder::gmid::range {table device l_um vds_v vsb_v} {
    set rows [Rows $table $device $l_um $vds_v $vsb_v]
    lassign [Branch $rows [Limit $table] "$device L = $l_um um, VDS = $vds_v V, VSB = $vsb_v V"] peak trough
    return [dict create gm_id_max [lindex $rows $peak 2] vgs_at_max_v [lindex $rows $peak 0] \
        gm_id_min [lindex $rows $trough 2]]
}

# Return the gate-referred noise in V^2/Hz of a device W_UM wide at the looked-up POINT, from its
# noise column COLUMN (one of noise_columns, per unit width).
proc ::odeladder::gmid::gate_noise_v2_hz {point column w_um} {
    variable noise_columns
    if {$column ni $noise_columns} { error "gmid: '$column' is not a noise column ([join $noise_columns {, }])" }
    if {![regexp $::odeladder::spice::number $w_um] || !($w_um > 0)} { error "gmid: width '$w_um' um is not positive" }
    expr {[dict get $point $column] / double($w_um)}
}

# Return the transit frequency gm/(2 pi Cgg) in Hz of the looked-up point POINT.
proc ::odeladder::gmid::ft_hz {point} {
    return [expr {[dict get $point gm_id_per_v] * [dict get $point id_w_a_um] \
        / (2 * acos(-1) * [dict get $point cgg_w_f_um])}]
}

# Return the 1/f corner in Hz of the looked-up point POINT: the frequency where K/f^a equals the
# white floor of the fit S(f) = S_white + K/f^a through its three noise columns. The kit's
# flicker noise falls as about f^-0.9, so a plain 1/f fit through two columns would read the
# floor twice too high. Fails when the columns fit no positive floor, K and exponent.
proc ::odeladder::gmid::flicker_corner_hz {point} {
    variable noise_hz
    lassign $noise_hz low_hz mid_hz high_hz
    set low [dict get $point svg_10k_v2um_hz]
    set mid [dict get $point svg_1m_v2um_hz]
    set high [dict get $point svg_100m_v2um_hz]
    set fail "gmid: noise $low, $mid and $high V^2 um/Hz at $low_hz, $mid_hz and $high_hz Hz fit no 1/f corner"
    if {!($low > $mid && $mid > $high && $high > 0)} { error $fail {} {GMID NOFIT} }

    # The floor starts at the top column and drops by the flicker left there; a few rounds settle it
    set white $high
    set settled 0
    for {set round 0} {$round < 50 && !$settled} {incr round} {
        if {!($mid - $white > 0)} { error $fail {} {GMID NOFIT} }
        set slope [expr {log(($low - $white) / ($mid - $white)) / log($mid_hz / $low_hz)}]
        set k [expr {($low - $white) * pow($low_hz, $slope)}]
        set next [expr {$high - $k / pow($high_hz, $slope)}]
        if {!($next > 0)} { error $fail {} {GMID NOFIT} }
        set settled [expr {abs($next - $white) <= 1e-12 * $white}]
        set white $next
    }
    if {!$settled || !($slope > 0)} { error $fail {} {GMID NOFIT} }
    return [expr {pow($k / $white, 1.0 / $slope)}]
}
