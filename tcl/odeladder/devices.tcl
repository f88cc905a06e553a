# odeladder::devices -- the devices page: what a designer sizing the cell needs from the gm/ID
# tables of every corner, with gnuplot plots of the typical corner.
#
#     odeladder::devices::write signoff/dvcccta.limits.toml build/gmid build/doc "" build/gmid

namespace eval ::odeladder::devices {
    variable devices {nfet pfet}
    # Conditions of the figures on the page
    variable vds_v 1.65
    variable vsb_v {0 1.65}
    variable gm_id_per_v 10
    variable cell_l_um 1
    variable ft_lengths_um {0.5 1 2 4}
    variable flicker_lengths_um {1 2}
    # Corner of the plots with a curve per L
    variable plot_corner tt
    # Plot size in pixels, and the least ID/W (µA/µm) and fT (MHz) shown
    variable plot_size {900,380}
    variable plot_floor_ua_um 1e-5
    variable plot_ft_floor_mhz 1
    # A plot larger than this many bytes fails, because the plots are committed
    variable plot_max_bytes 150000
    # Mark of a 1/f corner cell the fit leaves empty
    variable no_fit "no fit"
}

# Return the tables of every corner of the limits file LIMITS from the folder FOLDER: a list of
# {corner table}, in the order of the limits file. Fails on a missing folder or table, a table
# whose process or temperature is not its corner's, and tables made by different ngspice
# versions or model files.
proc ::odeladder::devices::tables {limits folder} {
    if {![file isdirectory $folder]} {
        error "devices: tables folder $folder: no such folder (make gmid builds it)"
    }
    lassign [::odeladder::corners::read $limits] kit corners
    set result {}
    foreach corner $corners {
        set name [dict get $corner name]
        set table [::odeladder::gmid::load $folder $name]
        set header [dict get $table header]
        set path [dict get $table path]
        if {[dict get $header process] ne [dict get $corner process]} {
            error "devices: $path: process [dict get $header process], but corner $name of $limits\
                is [dict get $corner process]"
        }
        if {![string is double -strict [dict get $header temp_c]]
                || [dict get $header temp_c] != [dict get $corner temp]} {
            error "devices: $path: [dict get $header temp_c] C, but corner $name of $limits\
                is at [dict get $corner temp] C"
        }
        lappend result [list $corner $table]
    }

    # One run made them all
    set table [lindex $result 0 1]
    foreach key {ngspice model_file width_um} {
        set want [dict get $table header $key]
        foreach pair $result {
            set have [dict get [lindex $pair 1] header $key]
            if {$have ne $want} {
                error "devices: the tables disagree on $key ([dict get $table path]: $want,\
                    [dict get [lindex $pair 1] path]: $have); remake them all with make gmid"
            }
        }
    }
    return $result
}

# Return the grid of the tables TABLES (from tables): a dict of lengths, vds and vsb (sorted
# lists, the same in every table, or fail), vgs_min, vgs_max and vgs_step (V, over all curves).
proc ::odeladder::devices::grid {tables} {
    set grid [dict create]
    set low {}
    set high {}
    set step {}
    foreach pair $tables {
        set table [lindex $pair 1]
        set keys [dict keys [dict get $table curves]]
        foreach {name axis} {lengths 1 vds 2 vsb 3} {
            set values [lsort -real -unique [lmap key $keys {lindex $key $axis}]]
            if {![dict exists $grid $name]} { dict set grid $name $values }
            if {$values ne [dict get $grid $name]} {
                error "devices: [dict get $table path] has $name $values, the other tables\
                    [dict get $grid $name]; remake them all with make gmid"
            }
        }
        dict for {key rows} [dict get $table curves] {
            set vgs [lmap row $rows {lindex $row 0}]
            if {$low eq "" || [lindex $vgs 0] < $low} { set low [lindex $vgs 0] }
            if {$high eq "" || [lindex $vgs end] > $high} { set high [lindex $vgs end] }
            foreach a [lrange $vgs 0 end-1] b [lrange $vgs 1 end] {
                if {$step eq "" || $b - $a < $step} { set step [expr {$b - $a}] }
            }
        }
    }
    dict set grid vgs_min $low
    dict set grid vgs_max $high
    dict set grid vgs_step [format %.4g $step]
    return $grid
}

# Return the 1/f corner (Hz) of the looked-up POINT, or empty when its three noise columns fit
# no positive white floor.
proc ::odeladder::devices::Flicker {point} {
    if {[catch {::odeladder::gmid::flicker_corner_hz $point} value options]} {
        if {[dict get $options -errorcode] eq {GMID NOFIT}} { return "" }
        return -code error $value
    }
    return $value
}

# Return the figures of DEVICE in TABLE that the page shows, as a dict: vth_v (a list, one per
# vsb_v), gm_id_max, gm_id_min, ft_hz and flicker_hz (dicts L -> value; an empty flicker value
# has no fit). Fails on a point the table lacks and on a figure that is not positive.
proc ::odeladder::devices::figures {table device} {
    variable vds_v
    variable vsb_v
    variable gm_id_per_v
    variable cell_l_um
    variable ft_lengths_um
    variable flicker_lengths_um
    set where "[dict get $table path]: $device"
    set result [dict create vth_v {} ft_hz {} flicker_hz {}]

    foreach vsb $vsb_v {
        set point [::odeladder::gmid::lookup $table $device $cell_l_um $vds_v $vsb gm_id_per_v $gm_id_per_v]
        dict lappend result vth_v [Positive [dict get $point vth_v] "$where Vth at VSB = $vsb V"]
    }
    set range [::odeladder::gmid::range $table $device $cell_l_um $vds_v [lindex $vsb_v 0]]
    foreach key {gm_id_max gm_id_min} {
        dict set result $key [Positive [dict get $range $key] "$where $key"]
    }
    foreach l_um $ft_lengths_um {
        set point [::odeladder::gmid::lookup $table $device $l_um $vds_v [lindex $vsb_v 0] gm_id_per_v $gm_id_per_v]
        dict set result ft_hz $l_um [Positive [::odeladder::gmid::ft_hz $point] "$where fT at L = $l_um um"]
    }
    foreach l_um $flicker_lengths_um {
        set point [::odeladder::gmid::lookup $table $device $l_um $vds_v [lindex $vsb_v 0] gm_id_per_v $gm_id_per_v]
        set value [Flicker $point]
        if {$value ne ""} { Positive $value "$where 1/f corner at L = $l_um um" }
        dict set result flicker_hz $l_um $value
    }
    return $result
}

# Return VALUE if it is a positive number, else fail naming WHAT.
proc ::odeladder::devices::Positive {value what} {
    if {![string is double -strict $value] || !($value > 0)} {
        error "devices: $what is $value, not a positive number"
    }
    return $value
}

# Return VALUE with DIGITS significant digits, without an exponent (6404 -> 6400, 0.5597 -> 0.560).
proc ::odeladder::devices::significant {value {digits 3}} {
    set rounded [expr {double([format %.${digits}g $value])}]
    set decimals [expr {max(0, $digits - 1 - int(floor(log10(abs($rounded)))))}]
    return [format %.${decimals}f $rounded]
}

# Return the markdown table of DEVICE over the corners of TABLES (from tables), and whether a
# cell has no 1/f fit.
proc ::odeladder::devices::Table {tables device} {
    variable vsb_v
    variable cell_l_um
    variable ft_lengths_um
    variable flicker_lengths_um
    variable no_fit
    set heads [list corner]
    foreach vsb $vsb_v { lappend heads "Vth, VSB = $vsb V (V)" }
    lappend heads "gm/ID max (1/V)" "gm/ID min (1/V)"
    foreach l_um $ft_lengths_um { lappend heads "fT, L = $l_um µm (MHz)" }
    foreach l_um $flicker_lengths_um { lappend heads "1/f corner, L = $l_um µm (kHz)" }
    set lines [list "| [join $heads { | }] |" "|[string repeat ---| [llength $heads]]"]

    set empty 0
    foreach pair $tables {
        lassign $pair corner table
        set figures [figures $table $device]
        set cells [list [dict get $corner name]]
        foreach vth [dict get $figures vth_v] { lappend cells [format %.3f $vth] }
        lappend cells [significant [dict get $figures gm_id_max]] [significant [dict get $figures gm_id_min]]
        dict for {l_um hz} [dict get $figures ft_hz] { lappend cells [significant [expr {$hz / 1e6}]] }
        dict for {l_um hz} [dict get $figures flicker_hz] {
            if {$hz eq ""} {
                lappend cells $no_fit
                set empty 1
            } else {
                lappend cells [significant [expr {$hz / 1e3}]]
            }
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [list [join $lines \n] $empty]
}

# Return the items of LIST as words ("0.5, 1 and 2").
proc ::odeladder::devices::Words {list} {
    if {[llength $list] < 2} { return [join $list] }
    return "[join [lrange $list 0 end-1] {, }] and [lindex $list end]"
}

# Return the text of the page for TABLES (from tables). SOURCE names the tables in the
# generated-file line, RUN the run that made them (empty: the tables' header fields only), and
# PLOTS the plot files with their captions.
proc ::odeladder::devices::page {tables source run plots} {
    variable devices
    variable vds_v
    variable vsb_v
    variable gm_id_per_v
    variable cell_l_um
    variable flicker_lengths_um
    variable plot_corner
    variable no_fit
    set header [dict get [lindex $tables 0 1] header]
    set width [dict get $header width_um]
    set grid [grid $tables]
    set typical [Typical $tables]
    lassign $vsb_v vsb_low vsb_high
    lassign $::odeladder::gmid::noise_hz low_hz mid_hz high_hz
    set values {}
    foreach name {lengths vds vsb} {
        lappend values [join [lmap v [dict get $grid $name] {format %g $v}] {, }]
    }
    lassign $values lengths vds vsb
    set corners [lmap pair $tables {
        set corner [lindex $pair 0]
        string cat [dict get $corner name] " ([dict get $corner process], [dict get $corner temp] °C)"
    }]
    set dropped {}
    set artefacts {}
    foreach pair $tables {
        set name [dict get [lindex $pair 0] name]
        set count 0
        if {[dict exists [lindex $pair 1] header dropped_points]} {
            regexp {^\d+} [dict get [lindex $pair 1] header dropped_points] count
        }
        if {$count > 0} { lappend dropped "$count points at $name" }
        regexp {^\d+} [dict get [lindex $pair 1] header artefact_points] count
        set limit [::odeladder::gmid::thermal_limit_per_v [dict get [lindex $pair 1] header temp_c]]
        lappend artefacts [format "%d at %s (above %.1f /V)" $count $name $limit]
        if {[llength $artefacts] == 1} { lset artefacts 0 [regsub { at } [lindex $artefacts 0] { points at }] }
    }

    # What the tables are
    set text "<!-- Generated by bin/odeladder devices from $source/*.csv (make devices); edit the generator. -->\n# Devices\n"
    append text [Paragraph "The cell is built from two thick-oxide devices of the kit,
        sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5. Their gm/ID tables come from
        one ngspice run a corner, with one model load. A run holds a transistor of W = $width µm for
        every L in \{$lengths\} µm, |VDS| in \{$vds\} V and |VSB| in \{$vsb\} V, and sweeps |VGS| from
        [Volts [dict get $grid vgs_min]] to [Volts [dict get $grid vgs_max]] V in
        [format %g [expr {1000 * [dict get $grid vgs_step]}]] mV steps. The corners are those of the
        cell's limits, in their order: [Words $corners]."]
    if {[llength $dropped]} {
        append text [Paragraph "The tables leave out the points at the bottom of a sweep where the
            model gives no current or no gm ([Words $dropped])."]
    }
    append text [Paragraph "Some points of the sweeps have a gm/ID above q/kT, the weak-inversion
        limit that no MOSFET passes. They lie in deep subthreshold, mostly on the long nfets at a
        high VSB, and are model artefacts. The tables keep them and count them in their headers,
        but a lookup by gm/ID never answers on them. The counts are [Words $artefacts]."]
    append text [Paragraph "The operating point (ID, gm, gds, vth, vdsat) comes from one DC sweep.
        The gate capacitances come from an AC run at [Hertz $::odeladder::gmid::ac_hz] at every step,
        in which the gate is driven by 1 V and the drain by j V, so the imaginary part of the gate
        current gives Cgg and its real part Cgd. The noise columns are the drain current noise of a
        noise run at every step, at [Hertz $low_hz], [Hertz $mid_hz] and [Hertz $high_hz], divided
        by gm squared to refer it to the gate. Like ID/W and the capacitances they are per unit
        width: the tables hold the noise of a 1 µm wide device in V²·µm/Hz, and a device W µm wide
        has 1/W of it. Pfet figures are magnitudes."]
    append text [Paragraph [Run $header $run]]

    # The tables
    append text "\n## Figures at every corner\n"
    append text [Paragraph "Every figure on this page is at |VDS| = $vds_v V. The L of a column is
        given in its heading, and the thresholds and the gm/ID range are at L = $cell_l_um µm. Every
        device is W = $width µm wide. The threshold is the model's vth operating value, which the
        table holds at every VGS, taken at gm/ID = $gm_id_per_v /V. The gm/ID range is that of the
        falling branch at VSB = $vsb_low V, the one a lookup by gm/ID answers on. It starts at the
        last maximum before strong inversion, the moderate-inversion peak, and ends at the least
        value at a higher VGS. On the nfet the weak-inversion values at lower VGS are passed
        over, because the model's gm/ID falls from them, dips and rises again. fT is
        gm/(2π Cgg) at gm/ID = $gm_id_per_v /V and VSB = $vsb_low V. The 1/f corner is taken at the
        same point from a fit S = S_white + K/f^a through the three noise columns, at L =
        [Words $flicker_lengths_um] µm, the lengths of the cell's signal and bias devices. The
        models' flicker noise falls more slowly than 1/f, so a plain 1/f fit through two of the
        columns would read the white floor high and the corner low."]
    foreach device $devices {
        lassign [Table $tables $device] lines empty
        append text "\n### sky130_fd_pr__${device}_g5v0d10v5\n\n$lines\n"
        if {$empty} {
            append text [Paragraph "A cell reading \"$no_fit\" has no 1/f corner, because its noise
                at [Hertz $low_hz], [Hertz $mid_hz] and [Hertz $high_hz] fits no positive white
                floor."]
        }
    }

    # Body effect, read from the typical corner
    set shifts {}
    foreach device $devices {
        lassign [lmap v [dict get [figures $typical $device] vth_v] {format %.3f $v}] low high
        lappend shifts [format "the %s threshold from %s V to %s V (by %.3f V)" $device $low $high \
            [expr {$high - $low}]]
    }
    append text "\n## Body effect\n"
    append text [Paragraph "At $plot_corner and L = $cell_l_um µm, a |VSB| of $vsb_high V raises
        [join $shifts { and }]. A device whose source sits near the $vsb_high V common mode with its
        bulk on the rail needs that much more gate drive for the same current."]

    # Plots
    append text "\n## Plots\n"
    foreach {file caption} $plots {
        append text "\n!\[$caption\]($file)\n"
    }
    return $text
}

# Return TEXT as a paragraph: a blank line, then its words in lines of at most 100 characters.
proc ::odeladder::devices::Paragraph {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 100} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return "\n[join $lines \n]\n"
}

# Return the table of the plot corner among TABLES, or fail.
proc ::odeladder::devices::Typical {tables} {
    variable plot_corner
    foreach pair $tables {
        if {[dict get [lindex $pair 0] name] eq $plot_corner} { return [lindex $pair 1] }
    }
    error "devices: the limits file has no corner '$plot_corner', which the plots show"
}

# Return V volts as the page writes them (0, 3.3).
proc ::odeladder::devices::Volts {value} {
    return [format %g [format %.3f $value]]
}

# Return HZ as the page writes it (10 kHz, 1 MHz).
proc ::odeladder::devices::Hertz {hz} {
    if {$hz >= 1e6} { return "[format %g [expr {$hz / 1e6}]] MHz" }
    if {$hz >= 1e3} { return "[format %g [expr {$hz / 1e3}]] kHz" }
    return "[format %g $hz] Hz"
}

# Return the sentence that names the run that made the tables (HEADER of the first), given RUN.
proc ::odeladder::devices::Run {header run} {
    set tools "ngspice [string map {ngspice- {}} [dict get $header ngspice]] and the model library\
        `[dict get $header model_file]`"
    if {$run eq ""} { return "The tables were made with $tools (`make gmid`)." }
    return "The tables were made by $run, with $tools."
}

# Return the point dict of a table row ROW (vgs_v then the figures), as lookup returns them.
proc ::odeladder::devices::Point {row} {
    set point [dict create]
    foreach column [concat vgs_v $::odeladder::gmid::figures] value $row { dict set point $column $value }
    return $point
}

# Return the rows of DEVICE at L_UM, |VDS| and VSB in TABLE as lines "ID/W (µA/µm) gm/ID (1/V)"
# for gnuplot, over the whole sweep.
proc ::odeladder::devices::Whole {table device l_um vds_v vsb_v} {
    set lines {}
    foreach row [::odeladder::gmid::Rows $table $device $l_um $vds_v $vsb_v] {
        lappend lines [format "%.6g %.6g" [expr {[lindex $row 1] * 1e6}] [lindex $row 2]]
    }
    return $lines
}

# Return the rows of DEVICE at L_UM, |VDS| and VSB in TABLE as lines "gm/ID (1/V) fT (MHz)" for
# gnuplot, from the peak of the falling branch up in VGS and with fT above the plot's floor.
proc ::odeladder::devices::Falling {table device l_um vds_v vsb_v} {
    variable plot_ft_floor_mhz
    set rows [::odeladder::gmid::Rows $table $device $l_um $vds_v $vsb_v]
    set peak_v [dict get [::odeladder::gmid::range $table $device $l_um $vds_v $vsb_v] vgs_at_max_v]
    set lines {}
    foreach row $rows {
        if {[lindex $row 0] < $peak_v} { continue }
        set ft_mhz [expr {[::odeladder::gmid::ft_hz [Point $row]] / 1e6}]
        if {$ft_mhz >= $plot_ft_floor_mhz} { lappend lines [format "%.6g %.6g" [lindex $row 2] $ft_mhz] }
    }
    return $lines
}

# Write the plots of TABLES into OUT: the data file OUT/devices.dat, the script OUT/devices.gp,
# and the PNGs as OUT/NAME.new (renamed by write). Returns a list of NAME caption ...
proc ::odeladder::devices::plots {tables out} {
    variable devices
    variable vds_v
    variable vsb_v
    variable cell_l_um
    variable plot_corner
    variable plot_size
    variable plot_floor_ua_um
    variable plot_ft_floor_mhz
    set typical [Typical $tables]
    set vsb [lindex $vsb_v 0]
    set data [file join $out devices.dat]

    # Data blocks, one a curve, two blank lines apart; gnuplot finds them by index
    set blocks {}
    set curves [dict create]
    foreach device $devices {
        foreach l_um [::odeladder::gmid::lengths $typical $device] {
            foreach {kind rows} [list whole [Whole $typical $device $l_um $vds_v $vsb] \
                    falling [Falling $typical $device $l_um $vds_v $vsb]] {
                dict set curves $kind $device [llength $blocks] "L = [format %g $l_um] µm"
                lappend blocks [join [list "# $device $plot_corner L = $l_um um $kind" {*}$rows] \n]
            }
        }
        foreach pair $tables {
            set name [dict get [lindex $pair 0] name]
            dict set curves corners $device [llength $blocks] $name
            lappend blocks [join [list "# $device $name L = $cell_l_um um whole" \
                {*}[Whole [lindex $pair 1] $device $cell_l_um $vds_v $vsb]] \n]
        }
    }
    set f [open $data w]
    puts $f [join $blocks \n\n\n]
    close $f

    # One PNG a figure, a panel a device
    set id_w "ID/W (µA/µm)"
    set gm_id "gm/ID (1/V)"
    set figures [list \
        devices_gmid_$plot_corner.png whole $id_w $gm_id \
            "gm/ID against ID/W at $plot_corner, |VDS| = $vds_v V, VSB = $vsb V, a curve per L" \
        devices_ft_$plot_corner.png falling $gm_id "fT (MHz)" \
            "fT against gm/ID at $plot_corner, |VDS| = $vds_v V, VSB = $vsb V, a curve per L" \
        devices_corners.png corners $id_w $gm_id \
            "gm/ID against ID/W at every corner, L = $cell_l_um µm, |VDS| = $vds_v V, VSB = $vsb V"]
    set script [list "set encoding utf8" \
        "set terminal pngcairo size $plot_size font 'sans,9' noenhanced" \
        "set grid" "set key bottom left samplen 2 spacing 0.9" "set format x '%g'" "set format y '%g'"]
    set dashes {1 2 3 4 5 (16,3,2,3) (2,6) (10,10)}
    set result {}
    foreach {file kind xlabel ylabel caption} $figures {
        lappend script "set output '[file join $out $file].new'" \
            "set multiplot layout 1,2 title '$caption'" "set xlabel '$xlabel'" "set ylabel '$ylabel'"
        if {$kind eq "falling"} {
            lappend script "unset logscale x" "set logscale y" "set xrange \[0:*\]" \
                "set yrange \[[expr {$plot_ft_floor_mhz / 10.0}]:*\]"
        } else {
            lappend script "set logscale x" "unset logscale y" "set xrange \[$plot_floor_ua_um:*\]" \
                "set yrange \[0:*\]"
        }
        foreach device $devices {
            set plot {}
            set k 0
            dict for {index title} [dict get $curves $kind $device] {
                # Corners of one temperature lie on top of each other, so each is drawn thinner
                # than the one before and dashed to keep the one below visible
                set style "lw 1.5"
                if {$kind eq "corners"} { set style "lw [expr {3.2 - 0.4 * $k}] dt [lindex $dashes $k]" }
                lappend plot "'$data' index $index using 1:2 with lines $style title '$title'"
                incr k
            }
            lappend script "set title 'sky130_fd_pr__${device}_g5v0d10v5'" "plot [join $plot {, }]"
        }
        lappend script "unset multiplot" "set output"
        lappend result $file $caption
    }
    set path [file join $out devices.gp]
    set f [open $path w]
    puts $f [join $script \n]
    close $f

    # Any word from gnuplot (a warning, an empty data block) fails the plots
    if {[::odeladder::spice::Which gnuplot] eq ""} {
        error "devices: gnuplot is not on PATH (Debian's gnuplot-nox; make setup installs it)"
    }
    # Under the C locale (CI's empty environment) gnuplot warns that it can't convert the degree
    # sign, so it runs under a UTF-8 locale whatever the caller has.
    if {[catch {exec env LC_ALL=C.UTF-8 gnuplot $path 2>@1} message] || $message ne ""} {
        error "devices: gnuplot $path: $message"
    }
    return $result
}

# Write OUT/devices.md and its plots OUT/devices_*.png from the tables in FOLDER of every corner
# of LIMITS. RUN names the run that made the tables (empty: the tables' header fields only);
# SOURCE names the tables' folder on the page. Nothing is renamed into place unless every
# figure and plot was made. Returns the list of files written.
proc ::odeladder::devices::write {limits folder out run source} {
    variable plot_max_bytes
    set tables [tables $limits $folder]
    file mkdir $out
    set plots [plots $tables $out]
    set text [page $tables $source $run $plots]
    foreach {file caption} $plots {
        set size [file size [file join $out $file].new]
        if {$size > $plot_max_bytes} {
            error "devices: [file join $out $file].new is $size bytes, more than $plot_max_bytes"
        }
    }
    set path [file join $out devices.md]
    set f [open $path.new w]
    puts -nonewline $f $text
    close $f

    set written {}
    foreach file [concat devices.md [dict keys $plots]] {
        file rename -force [file join $out $file].new [file join $out $file]
        lappend written [file join $out $file]
    }
    return $written
}
