# odeladder::tune -- the tune points of the control range and the tune bench's post.

namespace eval ::odeladder::tune {
    # Points of the control range, log-spaced from its low end to its high end; nominal iref
    # must be one of them
    variable count 13

    # The decay judgement is calibrated for cut-offs from 0.8 MHz (tests/wave_benches.test); the
    # AC sweep ends at 100 MHz, so it reads the attenuation at 4*fc up to fc = 25 MHz. A point
    # outside fails the run.
    variable below_mhz 0.8
    variable above_mhz 25

    # A valid point decays, peaks at most peak_max_db, has a gain within gain_span_db of the
    # nominal point's and an attenuation at 4*fc of at least atten_min_db
    variable peak_max_db 1
    variable gain_span_db 1
    variable atten_min_db 40

    # Cut-offs whose iref is interpolated, MHz, and the figure each is printed under
    variable crossings {2.5 iref_2p5_ua 7.5 iref_7p5_ua}

    # Columns of a point line after 'tune_point'
    variable columns {point iref_ua decays fc_mhz gain_db peak_db atten_4fc_db}

    # Applied iref against the point's own, relative: the deck echoes six significant digits
    variable iref_tolerance 1e-4
}

# Return the iref of every tune point in uA, lowest first: COUNT values log-spaced from the low
# end to the high end of the range of SIZES (odeladder::sizes::read of PATH). Fails unless
# nominal iref is one of them within 1e-6 (the point then takes nominal's own value).
proc ::odeladder::tune::points {sizes path} {
    variable count
    set range [::odeladder::bias_tree::range $sizes $path]
    dict with range {}
    set steps [expr {$count - 1}]
    set at [expr {$steps * log($nominal / $lo) / log($hi / $lo)}]
    set k [expr {round($at)}]
    set grid [expr {$lo * pow($hi / $lo, double($k) / $steps)}]
    if {abs($grid / $nominal - 1) > 1e-6} {
        error [format "tune: %s: nominal iref %g uA is not one of the %d log-spaced points from %g\
            to %g uA (it lies at step %.4f of %d); move an end of the range" \
            $path $nominal $count $lo $hi $at $steps]
    }
    set irefs {}
    for {set i 0} {$i <= $steps} {incr i} {
        if {$i == $k} {
            lappend irefs [expr {double($nominal)}]
        } else {
            lappend irefs [expr {$lo * pow($hi / $lo, double($i) / $steps)}]
        }
    }
    return $irefs
}

# Return the 1-based index of nominal iref among the points of SIZES (PATH).
proc ::odeladder::tune::nominal_point {sizes path} {
    set nominal [::odeladder::sizes::require $sizes $path iref_ua]
    set i [lsearch -exact -real [points $sizes $path] $nominal]
    if {$i < 0} { error "tune: $path: nominal iref $nominal uA is not a tune point" }
    return [expr {$i + 1}]
}

# Return the points of the deck's output TEXT against the tune points IREFS_UA: a list of dicts
# with the keys of columns, in point order. Fails when the column line is missing or differs,
# when a point is missing, repeated, out of order or beyond the list, when a point line does not
# have its fields or a field is not a finite number, when a point ran at another iref than its
# own, and when decays is neither 0 nor 1.
proc ::odeladder::tune::parse {text irefs_ua} {
    variable columns
    variable iref_tolerance
    set want "tune_columns [join $columns]"
    set heads {}
    set found [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {[string match tune_columns* $line]} {
            if {[regexp -all -inline {\S+} $line] ne [regexp -all -inline {\S+} $want]} {
                error "tune: line $n: '$line' is not the column line '$want'"
            }
            lappend heads $n
            continue
        }
        if {![string match tune_point* $line]} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "tune_point" || [llength $fields] != [llength $columns] + 1} {
            error "tune: line $n: '$line' is not 'tune_point [join $columns]'"
        }
        set point [dict create]
        foreach name $columns value [lrange $fields 1 end] {
            if {![regexp $::odeladder::spice::number $value]} {
                error "tune: line $n: $name '$value' is not a finite number"
            }
            dict set point $name $value
        }
        set p [dict get $point point]
        if {![string is integer -strict $p] || $p < 1 || $p > [llength $irefs_ua]} {
            error "tune: line $n: point '$p' is not one of 1 to [llength $irefs_ua]"
        }
        if {[dict exists $found $p]} { error "tune: line $n: point $p is printed twice" }
        if {[dict size $found] != $p - 1} {
            error "tune: line $n: point $p comes after [dict size $found] points; points run in order from 1"
        }
        set want_ua [lindex $irefs_ua [expr {$p - 1}]]
        set got_ua [dict get $point iref_ua]
        if {abs($got_ua - $want_ua) > $iref_tolerance * $want_ua} {
            error "tune: line $n: point $p ran at iref = $got_ua uA, not its $want_ua uA"
        }
        set decays [dict get $point decays]
        if {$decays != 0 && $decays != 1} {
            error "tune: line $n: point $p reads decays = $decays, neither 0 nor 1"
        }
        dict set point decays [expr {int($decays)}]
        dict set point point [expr {int($p)}]
        dict set found $p $point
    }
    if {[llength $heads] != 1} {
        error "tune: the output has [llength $heads] column lines '$want', not one"
    }
    if {[dict size $found] != [llength $irefs_ua]} {
        error "tune: the output has [dict size $found] point lines of [llength $irefs_ua]; the run stopped early or lost a point"
    }
    return [dict values $found]
}

# Judge the POINTS (from parse) against the point NOMINAL (1-based), whose gain is the
# reference. Returns the points with two keys added: valid (0 or 1) and why (the reasons a
# point is not valid, empty when it is). Fails when a point's cut-off lies outside the range the
# decay judgement serves (below_mhz to above_mhz), whether it decays or not: below it a stable
# network reads as not decaying, so no verdict there is a figure.
proc ::odeladder::tune::judge {points nominal} {
    variable below_mhz
    variable above_mhz
    variable peak_max_db
    variable gain_span_db
    variable atten_min_db
    if {$nominal < 1 || $nominal > [llength $points]} {
        error "tune: the nominal point $nominal is not among the [llength $points] points"
    }
    foreach point $points {
        set fc [dict get $point fc_mhz]
        if {$fc < $below_mhz} {
            error [format "tune: point %d (iref %g uA) has its cut-off at %g MHz, below the %g MHz\
                from which the decay judgement is calibrated; place the control range so that no\
                point lies below it" [dict get $point point] [dict get $point iref_ua] $fc $below_mhz]
        }
        if {$fc > $above_mhz} {
            error [format "tune: point %d (iref %g uA) has its cut-off at %g MHz, above the %g MHz\
                up to which the AC reads the attenuation at 4*fc and the decay judgement is\
                calibrated" [dict get $point point] [dict get $point iref_ua] $fc $above_mhz]
        }
    }
    set reference [lindex $points [expr {$nominal - 1}]]
    set judged {}
    foreach point $points {
        set why {}
        if {![dict get $point decays]} { lappend why "does not decay" }
        if {![dict get $reference decays]} {
            lappend why "the nominal point does not decay, so there is no reference gain"
        } elseif {abs([dict get $point gain_db] - [dict get $reference gain_db]) > $gain_span_db} {
            lappend why [format "gain %.3f dB is more than %g dB from the nominal point's %.3f dB" \
                [dict get $point gain_db] $gain_span_db [dict get $reference gain_db]]
        }
        if {[dict get $point peak_db] > $peak_max_db} {
            lappend why [format "peaks %.3f dB, above %g dB" [dict get $point peak_db] $peak_max_db]
        }
        if {[dict get $point atten_4fc_db] < $atten_min_db} {
            lappend why [format "attenuation at 4*fc %.2f dB, below %g dB" \
                [dict get $point atten_4fc_db] $atten_min_db]
        }
        dict set point valid [expr {[llength $why] == 0}]
        dict set point why $why
        lappend judged $point
    }
    return $judged
}

# Return the iref (uA) at which the fc of the valid points of JUDGED crosses TARGET_MHZ,
# interpolated with both fc and iref in log between the two neighbouring valid points that
# bracket it (the first such pair from the lowest iref), or {} when no pair does.
proc ::odeladder::tune::crossing {judged target_mhz} {
    set valid [lmap point $judged {
        if {![dict get $point valid]} { continue }
        set point
    }]
    foreach a [lrange $valid 0 end-1] b [lrange $valid 1 end] {
        set fa [dict get $a fc_mhz]
        set fb [dict get $b fc_mhz]
        set ia [dict get $a iref_ua]
        set ib [dict get $b iref_ua]
        if {$fa == $target_mhz} { return $ia }
        if {$fb == $target_mhz} { return $ib }
        if {($fa - $target_mhz) * ($fb - $target_mhz) < 0} {
            set t [expr {log($target_mhz / $fa) / log($fb / $fa)}]
            return [expr {$ia * pow($ib / $ia, $t)}]
        }
    }
    if {[llength $valid] == 1 && [dict get [lindex $valid 0] fc_mhz] == $target_mhz} {
        return [dict get [lindex $valid 0] iref_ua]
    }
    return {}
}

# Return the figures of JUDGED as a dict: unstable_points, valid_points and, when a point is
# valid, fc_low_mhz iref_low_ua fc_high_mhz iref_high_ua (the least and the greatest fc of the
# valid points, the lower iref of equals), and each crossing's figure that the valid points
# reach. Notes go under the key notes.
proc ::odeladder::tune::figures {judged} {
    variable crossings
    set unstable 0
    set low {}
    set high {}
    set valid 0
    foreach point $judged {
        if {![dict get $point decays]} { incr unstable }
        if {![dict get $point valid]} { continue }
        incr valid
        set fc [dict get $point fc_mhz]
        if {$low eq "" || $fc < [dict get $low fc_mhz]} { set low $point }
        if {$high eq "" || $fc > [dict get $high fc_mhz]} { set high $point }
    }
    set result [dict create unstable_points $unstable valid_points $valid notes {}]
    if {$low eq ""} {
        dict lappend result notes "no point is valid, so the control range reaches no cut-off:\
            fc_low_mhz, fc_high_mhz, iref_low_ua and iref_high_ua are not printed, and the rows\
            that read them fail"
    } else {
        dict set result fc_low_mhz [dict get $low fc_mhz]
        dict set result iref_low_ua [dict get $low iref_ua]
        dict set result fc_high_mhz [dict get $high fc_mhz]
        dict set result iref_high_ua [dict get $high iref_ua]
    }
    foreach {target name} $crossings {
        set iref [crossing $judged $target]
        if {$iref eq ""} {
            dict lappend result notes "the valid points do not reach $target MHz, so $name is not printed"
        } else {
            dict set result $name $iref
        }
    }
    return $result
}

# Return the post's report of the deck's output TEXT for the tune points of the sizes file
# SIZES_PATH: one line a point (not a figure), the notes, and the figures as 'name = number'.
# Fails as parse and judge do.
proc ::odeladder::tune::report {text sizes_path} {
    variable crossings
    set sizes [::odeladder::sizes::read $sizes_path]
    set irefs [points $sizes $sizes_path]
    set nominal [nominal_point $sizes $sizes_path]
    set judged [judge [parse $text $irefs] $nominal]
    set result [figures $judged]
    set lines [list "tune_map point iref_ua decays fc_mhz gain_db peak_db atten_4fc_db valid (nominal is point $nominal)"]
    foreach point $judged {
        set line [format "tune_map %d %.6g %d %.6g %.4f %.4f %.3f %d" {*}[lmap key \
            {point iref_ua decays fc_mhz gain_db peak_db atten_4fc_db valid} {dict get $point $key}]]
        if {[llength [dict get $point why]]} { append line " ([join [dict get $point why] {; }])" }
        lappend lines $line
    }
    foreach note [dict get $result notes] { lappend lines "note: $note" }
    foreach name [list unstable_points valid_points fc_low_mhz iref_low_ua fc_high_mhz \
            iref_high_ua {*}[dict values $crossings]] {
        if {[dict exists $result $name]} {
            lappend lines [format "%s = %.6g" $name [dict get $result $name]]
        }
    }
    return [join $lines \n]
}
