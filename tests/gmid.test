# Tests of the gm/ID tables: the generator (bin/odeladder gmid), the reader and its lookups.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require odeladder

set scratch [file join $root build tests gmid-[pid]]
file delete -force $scratch
file mkdir $scratch

# The fixture (its command is in tests/cases/gmid/README)
set fixture tests/cases/gmid
set table [::odeladder::gmid::load $fixture tt]

# Return {HEAD COLUMNS ROWS} of the fixture: header lines, column line, data lines
proc fixture_parts {} {
    set f [open [file join $::fixture tt.csv] r]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    set n [lsearch -not -glob $lines #*]
    list [lrange $lines 0 $n-1] [lindex $lines $n] [lrange $lines $n+1 end]
}
lassign [fixture_parts] head columns rows
set first_row_line [expr {[llength $head] + 2}]

# Write LINES as CORNER.csv into the new folder NAME of the scratch folder; return the folder
proc variant {name lines {corner tt}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set f [open [file join $folder $corner.csv] w]
    puts $f [join $lines \n]
    close $f
    return $folder
}

# Load LINES as a table; {1 message} on a refusal, {0 table} otherwise
proc try_load {name lines {corner tt}} {
    list [catch {::odeladder::gmid::load [variant $name-[incr ::variants] $lines $corner] $corner} result] $result
}
set variants 0

# Field COLUMN of the data line LINE
proc field {line column} {
    lindex [split $line ,] [lsearch -exact [split $::columns ,] $column]
}

# LINE with its field COLUMN set to VALUE
proc with {line column value} {
    set fields [split $line ,]
    lset fields [lsearch -exact [split $::columns ,] $column] $value
    join $fields ,
}

# Data lines of DEVICE at L_UM, in file order
proc curve {device l_um} {
    lsearch -all -inline -glob $::rows "$device,$l_um,*"
}

# Index in rows of the line of DEVICE at L_UM and VGS
proc row_index {device l_um vgs} {
    lsearch -glob $::rows "$device,$l_um,*,*,[format %.4f $vgs],*"
}

# ROWS with the gm/ID of DEVICE at L_UM set to VALUE at each VGS of PAIRS (vgs value ...)
proc with_gm_id {rows device l_um pairs} {
    foreach {vgs value} $pairs {
        set i [row_index $device $l_um $vgs]
        lset rows $i [with [lindex $rows $i] gm_id_per_v $value]
    }
    return $rows
}

# q/kT at 27 C, the fixture's temperature, written out apart from the reader's own
set thermal_limit [expr {1.602176634e-19 / (1.380649e-23 * 300.15)}]

# {peak gm/ID of the falling branch, its VGS, gm/ID at the branch's end} of data lines LINES, by
# a forward scan: the branch ends at the least gm/ID after the greatest one at or below LIMIT,
# and starts after the last point before that end where gm/ID did not fall (or rose from above
# LIMIT).
proc extremes {lines {limit ""}} {
    if {$limit eq ""} { set limit $::thermal_limit }
    set values [lmap line $lines {field $line gm_id_per_v}]
    set top -1
    foreach value $values k [lsearch -all $values *] {
        if {$value <= $limit && ($top < 0 || $value > [lindex $values $top])} { set top $k }
    }
    set end $top
    for {set k $top} {$k < [llength $values]} {incr k} {
        if {[lindex $values $k] <= $limit && [lindex $values $k] < [lindex $values $end]} { set end $k }
    }
    set start $top
    for {set k [expr {$top + 1}]} {$k <= $end} {incr k} {
        if {!([lindex $values $k] < [lindex $values $k-1]) || [lindex $values $k-1] > $limit} { set start $k }
    }
    list [lindex $values $start] [field [lindex $lines $start] vgs_v] [lindex $values $end]
}

# Relative difference of A and B (zero when equal)
proc off {a b} {
    expr {$a == $b ? 0.0 : abs($a - $b) / max(abs($a), abs($b))}
}

proc lookup {table device l_um vds vsb by value} {
    ::odeladder::gmid::lookup $table $device $l_um $vds $vsb $by $value
}

# Run bin/odeladder with ARGS; return {STATUS OUTPUT}
proc tool {args} {
    set code [catch {exec [info nameofexecutable] bin/odeladder {*}$args 2>@1} out options]
    if {!$code} { return [list 0 $out] }
    set ec [dict get $options -errorcode]
    if {[lindex $ec 0] ne "CHILDSTATUS"} { error "bin/odeladder did not run: $out" }
    return [list [lindex $ec 2] $out]
}

# Reader: the fixture

test gmid-1.1 {the fixture reads: its header and four curves of 34 points} -body {
    set header [dict get $table header]
    list [dict get $header corner] [dict get $header process] [dict get $header temp_c] \
        [dict get $header width_um] [dict size [dict get $table curves]] \
        [lsort -unique [lmap {key points} [dict get $table curves] {llength $points}]]
} -result {tt tt 27 10 4 34}

# Lookups by VGS

test gmid-2.1 {a lookup at a grid VGS gives exactly that row, every column} -body {
    set bad {}
    foreach device {nfet pfet} {
        foreach l_um {1 2} {
            foreach vgs {0 1.2 3.3} {
                set got [lookup $table $device $l_um 1.65 0 vgs_v $vgs]
                set line [lindex $rows [row_index $device $l_um $vgs]]
                if {[dict keys $got] ne [list vgs_v {*}$::odeladder::gmid::figures]} { lappend bad "keys [dict keys $got]" }
                dict for {column value} $got {
                    if {[off $value [field $line $column]] > 1e-12} { lappend bad "$device $l_um $vgs $column $value" }
                }
            }
        }
    }
    set bad
} -result {}

test gmid-2.2 {between two grid VGS, ID/W and the noise are their geometric mean and every other column their mean} -body {
    set bad {}
    foreach device {nfet pfet} {
        set got [lookup $table $device 2 1.65 0 vgs_v 1.25]
        set low [lindex $rows [row_index $device 2 1.2]]
        set high [lindex $rows [row_index $device 2 1.3]]
        dict for {column value} $got {
            set a [field $low $column]
            set b [field $high $column]
            set want [expr {[string match {id_w_*} $column] || [string match {svg_*} $column] ? sqrt($a * $b) : ($a + $b) / 2.0}]
            if {[off $value $want] > 1e-9} { lappend bad "$device $column $value, not $want" }
        }
    }
    set bad
} -result {}

test gmid-2.3 {VGS 0 and 3.3 V look up; 1 uV past either edge fails} -body {
    set got {}
    foreach vgs {0 3.3} { lappend got [dict get [lookup $table pfet 1 1.65 0 vgs_v $vgs] vgs_v] }
    foreach vgs {-1e-6 3.300001} {
        lappend got [catch {lookup $table pfet 1 1.65 0 vgs_v $vgs} m] $m
    }
    set got
} -result [list 0.0 3.3 \
    1 "gmid: VGS -1e-6 V is past the table's edge (0.0000 to 3.3000 V) for pfet L = 1 um, VDS = 1.65 V, VSB = 0 V; no extrapolation" \
    1 "gmid: VGS 3.300001 V is past the table's edge (0.0000 to 3.3000 V) for pfet L = 1 um, VDS = 1.65 V, VSB = 0 V; no extrapolation"]

# Lookups by gm/ID

test gmid-3.1 {a lookup by gm/ID is the inverse of the one by VGS} -body {
    set bad {}
    foreach device {nfet pfet} {
        foreach l_um {1 2} {
            foreach vgs {1.234 1.456 2.5} {
                set by_vgs [lookup $table $device $l_um 1.65 0 vgs_v $vgs]
                set by_gm_id [lookup $table $device $l_um 1.65 0 gm_id_per_v [dict get $by_vgs gm_id_per_v]]
                dict for {column value} $by_vgs {
                    if {[off $value [dict get $by_gm_id $column]] > 1e-9} {
                        lappend bad "$device $l_um $vgs $column $value [dict get $by_gm_id $column]"
                    }
                }
            }
        }
    }
    set bad
} -result {}

test gmid-3.2 {a gm/ID met on both sides of the peak is looked up on the falling side} -body {
    # nfet L = 1 um rises from VGS 0 to a peak at 0.7 V, so a value just above its VGS = 0 value
    # is met twice.
    lassign [extremes [curve nfet 1]] top top_vgs
    set value [expr {[field [lindex [curve nfet 1] 0] gm_id_per_v] + 0.05}]
    set below {}
    set above {}
    foreach line [curve nfet 1] {
        if {[field $line vgs_v] <= $top_vgs} { continue }
        if {[field $line gm_id_per_v] >= $value} { set above $line } elseif {$below eq ""} { set below $line }
    }
    set a [field $above gm_id_per_v]
    set b [field $below gm_id_per_v]
    set want [expr {[field $above vgs_v] + ([field $below vgs_v] - [field $above vgs_v]) * ($a - $value) / ($a - $b)}]
    set got [dict get [lookup $table nfet 1 1.65 0 gm_id_per_v $value] vgs_v]
    list [expr {$top_vgs > 0}] [expr {abs($got - $want) < 1e-9}] [expr {$got > $top_vgs}]
} -result {1 1 1}

test gmid-3.3 {the peak and the end of the falling branch look up; just past either fails} -body {
    # The branch's peak, not the curve's greatest gm/ID: on nfet L = 2 um the greatest (27.3 /V at
    # VGS = 0) is a model artefact before the moderate-inversion peak.
    set bad {}
    foreach device {nfet pfet} {
        foreach l_um {1 2} {
            lassign [extremes [curve $device $l_um]] top top_vgs least
            foreach value [list $top $least] {
                if {[catch {lookup $table $device $l_um 1.65 0 gm_id_per_v $value} m]} { lappend bad "$device $l_um $value: $m" }
            }
            set above [expr {$top * 1.000001}]
            if {![catch {lookup $table $device $l_um 1.65 0 gm_id_per_v $above} m]
                    || ![string match "gmid: gm/ID $above /V is above the peak of the falling branch ($top /V at VGS $top_vgs V) for *" $m]} {
                lappend bad "$device $l_um $above: $m"
            }
            set below [expr {$least * 0.999999}]
            if {![catch {lookup $table $device $l_um 1.65 0 gm_id_per_v $below} m]
                    || ![string match "gmid: gm/ID $below /V is past the table's edge*; no extrapolation" $m]} {
                lappend bad "$device $l_um $below: $m"
            }
        }
    }
    set bad
} -result {}

test gmid-3.4 {on the curve with a subthreshold artefact, gm/ID 18 is answered on the branch into strong inversion and 20 is refused} -body {
    # nfet L = 2 um falls from 27.3 /V at VGS = 0 to 17.4 /V at 0.4 V, rises to 18.4 /V at 0.7 V
    # and falls again; the first fall also crosses 18 /V, near 0.2 V and 2e-12 A/um.
    set point [lookup $table nfet 2 1.65 0 gm_id_per_v 18]
    set vgs [dict get $point vgs_v]
    list [expr {$vgs > 0.7 && $vgs < 0.8}] [expr {[dict get $point id_w_a_um] > 1e-8}] \
        [dict get [::odeladder::gmid::range $table nfet 2 1.65 0] vgs_at_max_v] \
        [catch {lookup $table nfet 2 1.65 0 gm_id_per_v 20} m] $m
} -match glob -result {1 1 0.7000 1 {gmid: gm/ID 20 /V is above the peak of the falling branch (18.* /V at VGS 0.7000 V) for nfet L = 2 um, VDS = 1.65 V, VSB = 0 V}}

# Grid and bad arguments

test gmid-4.1 {an L, VDS or VSB off the grid fails, naming what the table has} -body {
    set got {}
    foreach {l_um vds vsb} {1.5 1.65 0 1.000001 1.65 0 1 0.4 0 1 1.65 0.8} {
        lappend got [list [catch {lookup $table nfet $l_um $vds $vsb vgs_v 1} m] $m]
    }
    set got
} -result [lmap text {
    {L = 1.5 (it has 1.0, 2.0)} {L = 1.000001 (it has 1.0, 2.0)} {VDS = 0.4 (it has 1.65)} {VSB = 0.8 (it has 0.0)}
} {list 1 "gmid: tests/cases/gmid/tt.csv: nfet has no $text; no interpolation between grid values"}]

test gmid-4.2 {a lookup by another column, or by a value that is not a number, fails} -body {
    list [catch {lookup $table nfet 1 1.65 0 id_w_a_um 1e-6} m1] $m1 \
        [catch {lookup $table nfet 1 1.65 0 vgs_v 1.2V} m2] $m2
} -result {1 {gmid: lookup by 'id_w_a_um': only vgs_v or gm_id_per_v} 1 {gmid: vgs_v '1.2V' is not a number}}

test gmid-4.3 {a lookup at NaN fails with the reader's own message} -body {
    set got {}
    foreach by {vgs_v gm_id_per_v} {
        lappend got [catch {lookup $table nfet 1 1.65 0 $by NaN} m] [string match "gmid: *NaN*" $m]
    }
    set got
} -result {1 1 1 1}

# Least and greatest L and gm/ID, in both orders

set reordered [concat $head [list $columns] [curve nfet 2] [curve nfet 1] [curve pfet 2] [curve pfet 1]]
set table_reordered [lindex [try_load reordered $reordered] 1]

test gmid-5.1 {lengths are least first with the rows in either order} -body {
    list [lindex [dict keys [dict get $table_reordered curves]] 0] \
        [::odeladder::gmid::lengths $table nfet] [::odeladder::gmid::lengths $table pfet] \
        [::odeladder::gmid::lengths $table_reordered nfet] [::odeladder::gmid::lengths $table_reordered pfet]
} -result {{nfet 2.0 1.65 0.0} {1.0 2.0} {1.0 2.0} {1.0 2.0} {1.0 2.0}}

test gmid-5.2 {range gives each L its own branch peak and end, with the rows in either order} -body {
    # range now reports the falling branch, not the curve's overall greatest gm/ID, so the
    # expected values come from the branch scan of extremes
    set bad {}
    foreach device {nfet pfet} {
        set maxima {}
        foreach l_um {1 2} {
            lassign [extremes [curve $device $l_um]] top top_vgs least
            lappend maxima $top
            foreach t [list $table $table_reordered] {
                set got [::odeladder::gmid::range $t $device $l_um 1.65 0]
                if {[dict get $got gm_id_max] != $top || [dict get $got vgs_at_max_v] != $top_vgs
                        || [dict get $got gm_id_min] != $least} {
                    lappend bad "$device $l_um: $got, not $top $top_vgs $least"
                }
            }
        }
        if {[lindex $maxima 0] == [lindex $maxima 1]} { lappend bad "$device: equal maxima $maxima" }
    }
    set bad
} -result {}

test gmid-5.3 {of an early and a late maximum on one curve the late one starts the branch, whichever is higher} -body {
    # Before the branch rule the greater of the two was taken; now the branch starts at the last
    # maximum before strong inversion, so a higher early one (an artefact) is passed over and a
    # gm/ID above the late one is refused.
    set got {}
    foreach pairs {{0.5 30 1.0 31} {0.5 31 1.0 30}} {
        set t [lindex [try_load peaks [concat $head [list $columns] [with_gm_id $rows nfet 1 $pairs]]] 1]
        set r [::odeladder::gmid::range $t nfet 1 1.65 0]
        set code [catch {lookup $t nfet 1 1.65 0 gm_id_per_v 31} m]
        lappend got [dict get $r gm_id_max] [dict get $r vgs_at_max_v] $code \
            [expr {$code ? [string match "gmid: gm/ID 31 /V is above the peak of the falling branch (30 /V at VGS 1.0000 V) *" $m] : [dict get $m vgs_v]}]
    }
    set got
} -result {31 1.0000 0 1.0 30 1.0000 1 1}

test gmid-5.6 {a gm/ID above q/kT at the table's temperature ends the branch; one just below it does not} -body {
    # q/kT is 38.66 /V at 27 C and 49.77 /V at -40 C. The nfet L = 1 um peak is at 0.7 V.
    set got {}
    foreach {value temp} {38.65 27 38.67 27 38.67 -40} {
        set header [lmap line $head {string map [list {# temp_c = 27} "# temp_c = $temp"] $line}]
        set t [lindex [try_load limit [concat $header [list $columns] [with_gm_id $rows nfet 1 [list 0.7 $value]]]] 1]
        set r [::odeladder::gmid::range $t nfet 1 1.65 0]
        lappend got [dict get $r gm_id_max] [dict get $r vgs_at_max_v]
    }
    set got
} -result [list 38.65 0.7000 [field [lindex $rows [row_index nfet 1 0.8]] gm_id_per_v] 0.8000 38.67 0.7000]

test gmid-5.7 {a curve without a falling branch fails, naming it} -body {
    # Every gm/ID of nfet L = 1 um rising with VGS
    set pairs {}
    foreach line [curve nfet 1] k [lsearch -all [curve nfet 1] *] { lappend pairs [field $line vgs_v] [expr {1 + 0.01 * $k}] }
    set t [lindex [try_load rising [concat $head [list $columns] [with_gm_id $rows nfet 1 $pairs]]] 1]
    list [catch {lookup $t nfet 1 1.65 0 gm_id_per_v 1.1} m] $m \
        [catch {::odeladder::gmid::range $t nfet 1 1.65 0} m] $m
} -result {1 {gmid: nfet L = 1 um, VDS = 1.65 V, VSB = 0 V has no falling branch of gm/ID} 1 {gmid: nfet L = 1 um, VDS = 1.65 V, VSB = 0 V has no falling branch of gm/ID}}

set least_at_end [lindex [extremes [curve nfet 1]] 2]
test gmid-5.4 {the least gm/ID past the peak is taken wherever it lies; a lower one before the peak is not} -body {
    set got {}
    foreach pairs {{} {2.0 0.3} {0.0 0.1}} {
        set t [lindex [try_load least [concat $head [list $columns] [with_gm_id $rows nfet 1 $pairs]]] 1]
        lappend got [dict get [::odeladder::gmid::range $t nfet 1 1.65 0] gm_id_min]
    }
    set got
} -result [list $least_at_end 0.3 $least_at_end]

test gmid-5.5 {every gm/ID from range's least to its greatest looks up, the least at the curve's end or before it} -body {
    set got {}
    foreach pairs {{} {2.0 0.3}} {
        set t [lindex [try_load least-lookup [concat $head [list $columns] [with_gm_id $rows nfet 1 $pairs]]] 1]
        set r [::odeladder::gmid::range $t nfet 1 1.65 0]
        foreach value [list [dict get $r gm_id_min] [dict get $r gm_id_max]] {
            lappend got [catch {lookup $t nfet 1 1.65 0 gm_id_per_v $value} m]
        }
    }
    set got
} -result {0 0 0 0}

test gmid-5.8 {a curve whose every gm/ID is above q/kT fails, naming it} -body {
    set pairs {}
    foreach line [curve nfet 1] { lappend pairs [field $line vgs_v] 40 }
    set t [lindex [try_load above [concat $head [list $columns] [with_gm_id $rows nfet 1 $pairs]]] 1]
    list [catch {::odeladder::gmid::range $t nfet 1 1.65 0} m] $m [dict get [::odeladder::gmid::range $t pfet 1 1.65 0] vgs_at_max_v]
} -result {1 {gmid: every gm/ID of nfet L = 1 um, VDS = 1.65 V, VSB = 0 V is above q/kT = 38.66 /V} 0.0000}

# Reader: bad tables

test gmid-6.1 {a missing table fails, naming the corner and the file} -body {
    list [catch {::odeladder::gmid::load $fixture ff_cold} m] $m
} -result {1 {gmid: no table for corner 'ff_cold': tests/cases/gmid/ff_cold.csv: no such file (make gmid builds it)}}

test gmid-6.2 {a table of another corner fails} -body {
    set renamed [try_load renamed [concat $head [list $columns] $rows] ss_cold]
    set header [lmap line $head {string map {{# corner = tt} {# corner = ss_cold}} $line}]
    set relabelled [try_load relabelled [concat $header [list $columns] $rows]]
    list [lindex $renamed 0] [string match "gmid: *renamed-*/ss_cold.csv: the table is of corner 'tt', not 'ss_cold'" [lindex $renamed 1]] \
        [lindex $relabelled 0] [string match "gmid: *relabelled-*/tt.csv: the table is of corner 'ss_cold', not 'tt'" [lindex $relabelled 1]]
} -result {1 1 1 1}

test gmid-6.3 {a table of the process nokit fails} -body {
    set header [lmap line $head {string map {{# process = tt} {# process = nokit}} $line}]
    set got [try_load nokit [concat $header [list $columns] $rows]]
    list [lindex $got 0] [string match "gmid: *: process 'nokit' is not one of the kit's (tt ss ff sf fs)" [lindex $got 1]]
} -result {1 1}

test gmid-6.4 {a header without one of its fields fails, naming it} -body {
    set bad {}
    foreach key $::odeladder::gmid::header_fields {
        set header [lsearch -all -inline -not -glob $head "# $key = *"]
        set got [try_load no-$key [concat $header [list $columns] $rows]]
        if {[lindex $got 0] != 1 || ![string match "gmid: *: the header names no $key" [lindex $got 1]]} { lappend bad $key $got }
    }
    set bad
} -result {}

test gmid-6.5 {a table without one of its columns fails, naming it} -body {
    set bad {}
    foreach column {device vsb_v id_w_a_um vth_v svg_1m_v2um_hz} {
        set k [lsearch -exact [split $columns ,] $column]
        set lines [lmap line [concat [list $columns] $rows] {join [lreplace [split $line ,] $k $k] ,}]
        set got [try_load no-$column [concat $head $lines]]
        if {[lindex $got 0] != 1 || ![string match "gmid: * line [expr {[llength $head] + 1}]: no column $column" [lindex $got 1]]} {
            lappend bad $column $got
        }
    }
    set bad
} -result {}

test gmid-6.6 {a garbled, empty or non-finite value fails, naming its line} -body {
    set bad {}
    foreach {column value} {gm_id_per_v 1.2.3 vth_v {} svg_10k_v2um_hz nan id_w_a_um inf l_um 1um} {
        set lines $rows
        lset lines 20 [with [lindex $rows 20] $column $value]
        set got [try_load garbled-$column [concat $head [list $columns] $lines]]
        if {[lindex $got 0] != 1 || ![string match "gmid: * line [expr {$first_row_line + 20}]: '$value' is not a finite number" [lindex $got 1]]} {
            lappend bad $column $got
        }
    }
    set bad
} -result {}

test gmid-6.7 {a short or long line fails, naming its line} -body {
    set short $rows
    lset short 7 [join [lrange [split [lindex $rows 7] ,] 0 end-1] ,]
    set long $rows
    lset long 7 "[lindex $rows 7],1"
    set got {}
    foreach lines [list $short $long] {
        set result [try_load length [concat $head [list $columns] $lines]]
        lappend got [lindex $result 0] [regsub {^gmid: \S+ } [lindex $result 1] ""]
    }
    set got
} -result [list 1 "line [expr {$first_row_line + 7}]: 14 fields, the header names 15" \
    1 "line [expr {$first_row_line + 7}]: 16 fields, the header names 15"]

test gmid-6.8 {a VGS that does not rise within a curve fails} -body {
    set swapped $rows
    lset swapped 5 [lindex $rows 6]
    lset swapped 6 [lindex $rows 5]
    set repeated [linsert $rows 6 [lindex $rows 5]]
    set got {}
    foreach lines [list $swapped $repeated] {
        set result [try_load order [concat $head [list $columns] $lines]]
        lappend got [lindex $result 0] [regsub {^gmid: \S+ } [lindex $result 1] ""]
    }
    set got
} -result [list 1 "line [expr {$first_row_line + 6}]: VGS 0.5000 V does not follow 0.6000 V" \
    1 "line [expr {$first_row_line + 6}]: VGS 0.5000 V does not follow 0.5000 V"]

test gmid-6.9 {an unknown device, a table without rows and a curve of one point fail} -body {
    set nmos $rows
    lset nmos 3 [with [lindex $rows 3] device nmos]
    set single [concat [lrange $rows 0 0] [lsearch -all -inline -not -glob $rows nfet,1,*]]
    set got {}
    foreach lines [list $nmos {} $single] {
        set result [try_load bad [concat $head [list $columns] $lines]]
        lappend got [lindex $result 0] [regsub {^gmid: \S+ } [lindex $result 1] ""]
    }
    set got
} -result [list 1 "line [expr {$first_row_line + 3}]: device 'nmos' is not one of nfet pfet" \
    1 "holds no rows" 1 "the curve nfet 1.0 1.65 0.0 has one VGS point"]

# Transit frequency and 1/f corner

test gmid-7.1 {ft is gm/ID * ID/W / (2 pi Cgg/W), by hand and at a looked-up point} -body {
    set hand [::odeladder::gmid::ft_hz {gm_id_per_v 10 id_w_a_um 1e-6 cgg_w_f_um 1e-15}]
    set point [lookup $table nfet 1 1.65 0 vgs_v 1.234]
    # gm and Cgg of a 10 um device
    set gm [expr {[dict get $point gm_id_per_v] * [dict get $point id_w_a_um] * 10}]
    set cgg [expr {[dict get $point cgg_w_f_um] * 10}]
    list [format %.6g $hand] [expr {[off [::odeladder::gmid::ft_hz $point] [expr {$gm / (2 * acos(-1) * $cgg)}]] < 1e-12}]
} -result {1.59155e+09 1}

# Noise columns of a white floor WHITE (V^2/Hz) plus K/f^SLOPE at 10 kHz, 1 MHz and 100 MHz
proc noise_point {white k {slope 1}} {
    set point [dict create]
    foreach column {svg_10k_v2um_hz svg_1m_v2um_hz svg_100m_v2um_hz} hz {1e4 1e6 1e8} {
        dict set point $column [expr {$white + $k / pow($hz, $slope)}]
    }
    return $point
}

test gmid-7.2 {the 1/f corner is (K/white)^(1/slope) of the three-column fit, by hand and at a looked-up point} -body {
    # By hand: white 1e-16, K 1e-12, slope 1 put the corner at 10 kHz; slope 0.9 at 1e4^(1/0.9)
    set got [list [expr {[off [::odeladder::gmid::flicker_corner_hz [noise_point 1e-16 1e-12]] 1e4] < 1e-6}] \
        [expr {[off [::odeladder::gmid::flicker_corner_hz [noise_point 1e-16 1e-12 0.9]] [expr {pow(1e4, 1 / 0.9)}]] < 1e-6}]]

    # At a table point: the fitted curve passes through its three columns
    set point [lookup $table pfet 2 1.65 0 vgs_v 1.456]
    set corner [::odeladder::gmid::flicker_corner_hz $point]
    set low [dict get $point svg_10k_v2um_hz]
    set mid [dict get $point svg_1m_v2um_hz]
    set high [dict get $point svg_100m_v2um_hz]
    # Two unknowns left once the corner is known: the slope from the two lower columns' flicker
    # parts, with white = S(fc)/2 found by bisection on the 100 MHz equation
    set lo 0.0
    set hi $high
    for {set i 0} {$i < 200} {incr i} {
        set white [expr {($lo + $hi) / 2}]
        set slope [expr {log(($low - $white) / ($mid - $white)) / log(100.0)}]
        set rest [expr {$high - $white - ($low - $white) * pow(1e4 / 1e8, $slope)}]
        if {$rest > 0} { set lo $white } else { set hi $white }
    }
    set k [expr {($low - $white) * pow(1e4, $slope)}]
    lappend got [expr {[off $corner [expr {pow($k / $white, 1 / $slope)}]] < 1e-6}]
} -result {1 1 1}

test gmid-7.3 {a white floor just above zero gives a corner; just below zero, or no 1/f part, fits none} -body {
    set got [list [expr {[off [::odeladder::gmid::flicker_corner_hz [noise_point 1e-22 1e-12]] 1e10] < 1e-6}]]
    foreach {white k} {-1e-22 1e-12 1e-16 0 1e-16 -1e-13} {
        lappend got [catch {::odeladder::gmid::flicker_corner_hz [noise_point $white $k]} m] \
            [string match "gmid: noise * fit no 1/f corner" $m]
    }
    set got
} -result {1 1 1 1 1 1 1}

# Generator: refusals before any run

test gmid-8.1 {an unknown corner exits 1, naming the ones there are} -body {
    lassign [tool gmid --corner nope --out [file join $scratch nope] --runs [file join $scratch nope runs]] status out
    list $status [string match "*no corner 'nope' (known: tt, ss_hot, ss_cold, ff_cold, sf, fs)*" $out] \
        [file exists [file join $scratch nope]]
} -result {1 1 0}

test gmid-8.2 {a limits file of the kit nokit exits 1, naming the kit} -body {
    lassign [tool gmid --limits tests/cases/corners_nokit.toml --out [file join $scratch nokit-build] \
        --runs [file join $scratch nokit-build runs]] status out
    list $status [string match "*kit 'nokit' is not on this machine*" $out]
} -result {1 1}

test gmid-8.3 {a VGS step that does not divide 0 to 3.3 V exits 1} -body {
    lassign [tool gmid --corner tt --lengths 1 --vds 1.65 --vsb 0 --vgs-step 0.7 \
        --out [file join $scratch step] --runs [file join $scratch step runs] --jobs 1] status out
    list $status [string match "*the VGS step 0.7 V does not divide 0 to 3.3 V*" $out]
} -result {1 1}

# Generator against a direct run of one nfet and one pfet

# Bias of the direct point: off the VGS grid, on a grid L, |VDS| and |VSB| other than the least
set point_l_um 2
set point_vds_v 1.65
set point_vsb_v 0.8
set point_vgs_v {nfet 1.234 pfet 1.456}
set built [file join $scratch built]

# Return the result of SCRIPT, run at the first call for NAME only; a failure fails every call
proc once {name script} {
    if {![info exists ::once($name)]} {
        set ::once($name) [list [catch {uplevel #0 $script} result] $result]
    }
    lassign $::once($name) code result
    if {$code} { error $result }
    return $result
}

# The narrowed tt table the tool builds for these tests
proc built_table {} {
    once built {
        set built_log [tool gmid --corner tt --lengths "1 2" --vds "0.4 1.65" --vsb "0 0.8" \
            --out $built --runs [file join $built runs] --jobs 1]
        if {[lindex $built_log 0] != 0} { error "bin/odeladder gmid failed: [lindex $built_log 1]" }
        ::odeladder::gmid::load $built tt
    }
}

# The deck of the direct point: each device with its own gate, drain (through a 0 V sense source)
# and bulk sources, and its drain current as a voltage on on or op (1 kohm).
set vgn [dict get $point_vgs_v nfet]
set vgp [dict get $point_vgs_v pfet]
# Sweep ends 5 mV either side of the point
set ends {}
foreach {key value} [list VDN $point_vds_v VDP -$point_vds_v VGN $vgn VGP -$vgp] {
    lappend ends @${key}_LOW [format %.4f [expr {$value - 0.005}]] @${key}_HIGH [format %.4f [expr {$value + 0.005}]]
}
set direct_deck [string map [concat $ends [list @L $point_l_um @VDS $point_vds_v @VSB $point_vsb_v \
    @VGN $vgn @VGP $vgp]] {single nfet and pfet at one bias point
vgn gn 0 @VGN ac 1
vdn an 0 @VDS ac 0
vmn an dn 0
vbn bn 0 -@VSB
xn dn gn 0 bn sky130_fd_pr__nfet_g5v0d10v5 w=10 l=@L
hn on 0 vmn 1k
vgp gp 0 -@VGP ac 1
vdp ap 0 -@VDS ac 0
vmp ap dp 0
vbp bp 0 @VSB
xp dp gp 0 bp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=@L
hp op 0 vmp 1k
.control
set sqrnoise
op
let n_id_a = vmn#branch
let p_id_a = vmp#branch
let n_gm_s = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gm]
let p_gm_s = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gm]
let n_vth_v = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[vth]
let p_vth_v = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[vth]
let n_vdsat_v = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let p_vdsat_v = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
print n_id_a p_id_a n_gm_s p_gm_s n_vth_v p_vth_v n_vdsat_v p_vdsat_v

* Gate alone, then drain alone, at 10 MHz
ac lin 1 10meg 10meg
let n_gate_gate_im_a = imag(vgn#branch)
let p_gate_gate_im_a = imag(vgp#branch)
print n_gate_gate_im_a p_gate_gate_im_a
alter vgn acmag = 0
alter vgp acmag = 0
alter vdn acmag = 1
alter vdp acmag = 1
ac lin 1 10meg 10meg
let n_drain_gate_im_a = imag(vgn#branch)
let p_drain_gate_im_a = imag(vgp#branch)
print n_drain_gate_im_a p_drain_gate_im_a
alter vgn acmag = 1
alter vgp acmag = 1
alter vdn acmag = 0
alter vdp acmag = 0

* Input-referred noise from the gate source to the drain current. At 100 MHz the table still
* divides by the low-frequency gm, while inoise divides by the gain at 100 MHz (a few percent
* apart), so that column is read as output noise and divided by the operating point's gm.
noise v(on) vgn dec 1 10k 100meg
setplot previous
let n_noise_low_hz = frequency[0]
let n_noise_mid_hz = frequency[2]
let n_noise_high_hz = frequency[4]
let n_svg_low_v2_hz = inoise_spectrum[0]
let n_svg_mid_v2_hz = inoise_spectrum[2]
let n_sid_high_v2_hz = onoise_spectrum[4]
print n_noise_low_hz n_noise_mid_hz n_noise_high_hz n_svg_low_v2_hz n_svg_mid_v2_hz n_sid_high_v2_hz
noise v(op) vgp dec 1 10k 100meg
setplot previous
let p_noise_low_hz = frequency[0]
let p_noise_mid_hz = frequency[2]
let p_noise_high_hz = frequency[4]
let p_svg_low_v2_hz = inoise_spectrum[0]
let p_svg_mid_v2_hz = inoise_spectrum[2]
let p_sid_high_v2_hz = onoise_spectrum[4]
print p_noise_low_hz p_noise_mid_hz p_noise_high_hz p_svg_low_v2_hz p_svg_mid_v2_hz p_sid_high_v2_hz

* Drain current 5 mV either side in VDS, then in VGS
dc vdn @VDN_LOW @VDN_HIGH 0.005
let n_vds_low_v = v(an)[0]
let n_vds_high_v = v(an)[2]
let n_vds_low_id_a = vmn#branch[0]
let n_vds_high_id_a = vmn#branch[2]
print n_vds_low_v n_vds_high_v n_vds_low_id_a n_vds_high_id_a
dc vdp @VDP_LOW @VDP_HIGH 0.005
let p_vds_low_v = v(ap)[0]
let p_vds_high_v = v(ap)[2]
let p_vds_low_id_a = vmp#branch[0]
let p_vds_high_id_a = vmp#branch[2]
print p_vds_low_v p_vds_high_v p_vds_low_id_a p_vds_high_id_a
dc vgn @VGN_LOW @VGN_HIGH 0.005
let n_vgs_low_v = v(gn)[0]
let n_vgs_high_v = v(gn)[2]
let n_vgs_low_id_a = vmn#branch[0]
let n_vgs_high_id_a = vmn#branch[2]
print n_vgs_low_v n_vgs_high_v n_vgs_low_id_a n_vgs_high_id_a
dc vgp @VGP_LOW @VGP_HIGH 0.005
let p_vgs_low_v = v(gp)[0]
let p_vgs_high_v = v(gp)[2]
let p_vgs_low_id_a = vmp#branch[0]
let p_vgs_high_id_a = vmp#branch[2]
print p_vgs_low_v p_vgs_high_v p_vgs_low_id_a p_vgs_high_id_a
.endc
.end
}]
set deck_path [file join $scratch direct.sp]
set f [open $deck_path w]
puts -nonewline $f $direct_deck
close $f
set direct_names {}
foreach side {n p} {
    foreach name {id_a gm_s vth_v vdsat_v gate_gate_im_a drain_gate_im_a noise_low_hz noise_mid_hz
            noise_high_hz svg_low_v2_hz svg_mid_v2_hz sid_high_v2_hz vds_low_v vds_high_v vds_low_id_a vds_high_id_a
            vgs_low_v vgs_high_v vgs_low_id_a vgs_high_id_a} {
        lappend direct_names ${side}_$name
    }
}

# The figures of the direct run
proc direct_run {} {
    once direct {
        ::odeladder::spice::run_deck $deck_path [file join $scratch direct] \
            [::odeladder::spice::header -process tt -temp_c 27 -vdd_v 3.3] $direct_names
    }
}

# Figures of DEVICE in the direct run, in the table's units: magnitudes per um of W (the noise
# of the 10 um device times 10, as that of a 1 um device). A raw
# branch current is the current into the device's drain for the nfet and out of it for the pfet,
# so SIGN makes both magnitudes, and a slope of two raw currents over two raw voltages is the
# same for both devices. The gate source's current leaves the gate: -j w Cgg with the gate
# driven alone, +j w Cgd with the drain driven alone.
proc direct_figures {device} {
    set f [dict create]
    dict for {name value} [direct_run] {
        if {[string match [string index $device 0]_* $name]} { dict set f [string range $name 2 end] $value }
    }
    set sign [expr {$device eq "nfet" ? 1 : -1}]
    set id [expr {$sign * [dict get $f id_a]}]
    set omega [expr {2 * acos(-1) * 10e6}]
    dict with f {
        set gds [expr {($vds_high_id_a - $vds_low_id_a) / ($vds_high_v - $vds_low_v)}]
        set gm [expr {($vgs_high_id_a - $vgs_low_id_a) / ($vgs_high_v - $vgs_low_v)}]
        if {$noise_low_hz != 1e4 || $noise_mid_hz != 1e6 || $noise_high_hz != 1e8} {
            error "noise run at $noise_low_hz, $noise_mid_hz and $noise_high_hz Hz"
        }
    }
    dict create id_w_a_um [expr {$id / 10}] gm_id_per_v [expr {[dict get $f gm_s] / $id}] \
        gm_id_slope_per_v [expr {$gm / $id}] gds_id_per_v [expr {$gds / $id}] \
        cgg_w_f_um [expr {-[dict get $f gate_gate_im_a] / $omega / 10}] \
        cgd_w_f_um [expr {[dict get $f drain_gate_im_a] / $omega / 10}] \
        vth_v [expr {abs([dict get $f vth_v])}] vdsat_v [expr {abs([dict get $f vdsat_v])}] \
        svg_10k_v2um_hz [expr {10 * [dict get $f svg_low_v2_hz]}] svg_1m_v2um_hz [expr {10 * [dict get $f svg_mid_v2_hz]}] \
        svg_100m_v2um_hz [expr {10 * [dict get $f sid_high_v2_hz] / 1e6 / [dict get $f gm_s] ** 2}]
}

# Table point of DEVICE at the direct bias, with VSB VSB_V
proc table_point {device {vsb_v ""}} {
    if {$vsb_v eq ""} { set vsb_v $::point_vsb_v }
    lookup [built_table] $device $::point_l_um $::point_vds_v $vsb_v vgs_v [dict get $::point_vgs_v $device]
}

# ID/W, gm/ID and vth must agree within 1 %. The other figures get 2 %: the table's straight line
# between two points 10 mV apart and the direct run's 5 mV differences each stay well under
# 0.5 % here, and 2 % is still far from a factor of 2 or a changed sign.
set tight 0.01
set loose 0.02

# Columns of DEVICE whose table value misses the direct one by more than LIMIT
proc misses {device columns limit} {
    set measured [direct_figures $device]
    set point [table_point $device]
    set bad {}
    foreach column $columns {
        set want [dict get $measured $column]
        if {$column eq "gm_id_slope_per_v"} { set column gm_id_per_v }
        set got [dict get $point $column]
        if {!($want > 0) || [off $got $want] > $limit} { lappend bad "$device $column: table $got, direct $want" }
    }
    return $bad
}

test gmid-9.1 {the built table names its corner, process, temperature, models, ngspice and width} -body {
    set header [dict get [built_table] header]
    regexp {ngspice-\S+} [exec ngspice -v] version
    list [string match "*wrote [file join $built tt.csv]*" [lindex $built_log 1]] \
        [dict get $header corner] [dict get $header process] [dict get $header temp_c] \
        [expr {[dict get $header model_file] eq [::odeladder::spice::kit_library]}] \
        [expr {[dict get $header ngspice] eq $version}] [dict get $header width_um] \
        [dict get $header vgs_step_v] \
        [dict size [dict get [built_table] curves]] \
        [lsort -unique [lmap {key points} [dict get [built_table] curves] {llength $points}]]
} -result {1 tt tt 27 1 1 10 0.01 16 331}

test gmid-9.2 {second simulation: ID/W, gm/ID and vth of the table are those of a direct run within 1 %} -body {
    set bad {}
    foreach device {nfet pfet} {
        lappend bad {*}[misses $device {id_w_a_um gm_id_per_v gm_id_slope_per_v vth_v} $tight]
    }
    set bad
} -result {}

test gmid-9.3 {the check tells the body-effect axis and the two devices apart} -body {
    set got {}
    foreach device {nfet pfet} other {pfet nfet} {
        set measured [direct_figures $device]
        lappend got [expr {[off [dict get [table_point $device 0] vth_v] [dict get $measured vth_v]] > 10 * $tight}] \
            [expr {[off [dict get [table_point $other] id_w_a_um] [dict get $measured id_w_a_um]] > 10 * $tight}]
    }
    set got
} -result {1 1 1 1}

test gmid-9.4 {second simulation: gds/ID of the table is the slope of ID over VDS +-5 mV within 2 %} -body {
    set bad {}
    foreach device {nfet pfet} { lappend bad {*}[misses $device gds_id_per_v $loose] }
    set bad
} -result {}

test gmid-9.5 {second simulation: cgg/W and cgd/W of the table are those of two separate ac runs within 2 %} -body {
    set bad {}
    foreach device {nfet pfet} { lappend bad {*}[misses $device {cgg_w_f_um cgd_w_f_um} $loose] }
    set bad
} -result {}

test gmid-9.6 {second simulation: vdsat of the table is the direct operating point's within 2 %} -body {
    set bad {}
    foreach device {nfet pfet} { lappend bad {*}[misses $device vdsat_v $loose] }
    set bad
} -result {}

test gmid-9.7 {second simulation: the noise columns are ngspice's input-referred noise within 2 %} -body {
    set bad {}
    foreach device {nfet pfet} { lappend bad {*}[misses $device $::odeladder::gmid::noise_columns $loose] }
    set bad
} -result {}

# The direct run at the gm/ID lookup's answer on the artefact curve (nfet L = 2 um, VDS 1.65 V,
# VSB 0), and the noise of 20 um wide devices at the point of the runs above
proc direct_wide {} {
    once wide {
        set answer [lookup [built_table] nfet 2 1.65 0 gm_id_per_v 18]
        set deck [string map [list @VGA [format %.6f [dict get $answer vgs_v]] @L $::point_l_um \
            @VDS $::point_vds_v @VSB $::point_vsb_v @VGN [dict get $::point_vgs_v nfet] \
            @VGP [dict get $::point_vgs_v pfet]] {answered point and wide devices
vga ga 0 @VGA
vda aa 0 1.65
vma aa da 0
xa da ga 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
vgn gn 0 @VGN ac 1
vdn an 0 @VDS
vmn an dn 0
vbn bn 0 -@VSB
xn dn gn 0 bn sky130_fd_pr__nfet_g5v0d10v5 w=20 l=@L
hn on 0 vmn 1k
vgp gp 0 -@VGP ac 1
vdp ap 0 -@VDS
vmp ap dp 0
vbp bp 0 @VSB
xp dp gp 0 bp sky130_fd_pr__pfet_g5v0d10v5 w=20 l=@L
hp op 0 vmp 1k
.control
set sqrnoise
op
let a_id_a = vma#branch
let a_gm_s = @m.xa.msky130_fd_pr__nfet_g5v0d10v5[gm]
let n_gm_s = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gm]
let p_gm_s = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gm]
print a_id_a a_gm_s n_gm_s p_gm_s
* Drain current noise of each wide device through 1 kohm
noise v(on) vgn dec 1 10k 100meg
setplot previous
let n_svg_low_v2_hz = inoise_spectrum[0]
let n_svg_mid_v2_hz = inoise_spectrum[2]
let n_sid_high_v2_hz = onoise_spectrum[4]
print n_svg_low_v2_hz n_svg_mid_v2_hz n_sid_high_v2_hz
noise v(op) vgp dec 1 10k 100meg
setplot previous
let p_svg_low_v2_hz = inoise_spectrum[0]
let p_svg_mid_v2_hz = inoise_spectrum[2]
let p_sid_high_v2_hz = onoise_spectrum[4]
print p_svg_low_v2_hz p_svg_mid_v2_hz p_sid_high_v2_hz
.endc
.end
}]
        set path [file join $::scratch wide.sp]
        set f [open $path w]
        puts -nonewline $f $deck
        close $f
        set names {a_id_a a_gm_s n_gm_s p_gm_s}
        foreach side {n p} { lappend names ${side}_svg_low_v2_hz ${side}_svg_mid_v2_hz ${side}_sid_high_v2_hz }
        list $answer [::odeladder::spice::run_deck $path [file join $::scratch wide] \
            [::odeladder::spice::header -process tt -temp_c 27 -vdd_v 3.3] $names]
    }
}

test gmid-9.8 {second simulation: the gm/ID 18 answer on the artefact curve is a direct run's ID/W and gm/ID within 5 %} -body {
    lassign [direct_wide] answer measured
    set id_w [expr {[dict get $measured a_id_a] / 10}]
    set gm_id [expr {[dict get $measured a_gm_s] / [dict get $measured a_id_a]}]
    list [format %.2f [dict get $answer vgs_v]] [expr {[off [dict get $answer id_w_a_um] $id_w] < 0.05}] \
        [expr {[off $gm_id 18] < 0.05}] [expr {$id_w > 1e-8}]
} -result {0.79 1 1 1}

test gmid-9.9 {second simulation: the noise of a 20 um device is the per-unit-width column over 20, within 2 %, and twice off over 10} -body {
    lassign [direct_wide] answer measured
    set bad {}
    foreach device {nfet pfet} {
        set side [string index $device 0]
        set point [table_point $device]
        set gm [dict get $measured ${side}_gm_s]
        set direct [list [dict get $measured ${side}_svg_low_v2_hz] [dict get $measured ${side}_svg_mid_v2_hz] \
            [expr {[dict get $measured ${side}_sid_high_v2_hz] / 1e6 / $gm ** 2}]]
        foreach column $::odeladder::gmid::noise_columns want $direct {
            set got [::odeladder::gmid::gate_noise_v2_hz $point $column 20]
            set narrow [::odeladder::gmid::gate_noise_v2_hz $point $column 10]
            if {!($want > 0) || [off $got $want] > $::loose || abs($narrow / $want - 2) > 0.1} {
                lappend bad "$device $column: table/20 $got, table/10 $narrow, direct $want"
            }
        }
    }
    set bad
} -result {}

test gmid-9.10 {the width of a noise lookup must be positive and the column a noise column} -body {
    set point [lookup $table nfet 1 1.65 0 vgs_v 1.2]
    list [catch {::odeladder::gmid::gate_noise_v2_hz $point svg_1m_v2um_hz 0} m1] $m1 \
        [catch {::odeladder::gmid::gate_noise_v2_hz $point svg_1m_v2um_hz 20um} m2] $m2 \
        [catch {::odeladder::gmid::gate_noise_v2_hz $point vth_v 20} m3] $m3
} -result {1 {gmid: width '0' um is not positive} 1 {gmid: width '20um' um is not positive} 1 {gmid: 'vth_v' is not a noise column (svg_10k_v2um_hz, svg_1m_v2um_hz, svg_100m_v2um_hz)}}

test gmid-10.1 {tt and ss_cold built side by side land, each with its own header} -body {
    set out [file join $scratch pair]
    lassign [tool gmid --corner tt --corner ss_cold --lengths 1 --vds 1.65 --vsb 0 --vgs-step 0.1 \
        --out $out --runs [file join $out runs] --jobs 2] status log
    set got [list $status]
    foreach corner {tt ss_cold} {
        set header [dict get [::odeladder::gmid::load $out $corner] header]
        lappend got [dict get $header corner] [dict get $header process] [dict get $header temp_c] \
            [string match "*wrote [file join $out $corner.csv]*" $log]
    }
    # The slow corner at -40 C has the higher threshold
    set vth {}
    foreach corner {tt ss_cold} {
        lappend vth [dict get [lookup [::odeladder::gmid::load $out $corner] nfet 1 1.65 0 vgs_v 1.5] vth_v]
    }
    lappend got [expr {[lindex $vth 1] > [lindex $vth 0] + 0.05}]
} -result {0 tt tt 27 1 ss_cold ss -40 1 1}

test gmid-10.2 {the header counts the points above q/kT, which the built branch leaves out} -body {
    # nfet L = 2 um at VSB = 1.65 V reads above q/kT from VGS = 0 to about 0.38 V at tt
    set out [file join $scratch artefacts]
    lassign [tool gmid --corner tt --lengths 2 --vds 1.65 --vsb 1.65 --vgs-step 0.05 \
        --out $out --runs [file join $out runs] --jobs 1] status log
    set t [::odeladder::gmid::load $out tt]
    set limit [expr {1.602176634e-19 / (1.380649e-23 * 300.15)}]
    set count 0
    dict for {key points} [dict get $t curves] {
        foreach point $points { if {[lindex $point 2] > $limit} { incr count } }
    }
    regexp {^\d+} [dict get $t header artefact_points] stated
    set r [::odeladder::gmid::range $t nfet 2 1.65 1.65]
    list $status [expr {$count > 0}] [expr {$stated == $count}] [expr {[dict get $r gm_id_max] <= $limit}] \
        [expr {[dict get $r vgs_at_max_v] > 0.4}]
} -result {0 1 1 1 1}

test gmid-10.3 {a table without an artefact count or with a garbled temperature fails} -body {
    set got {}
    foreach {from to} {{# artefact_points = } {# artefact_count = } {# artefact_points = 0} {# artefact_points = none}
                       {# temp_c = 27} {# temp_c = 27C} {# temp_c = 27} {# temp_c = -273.15}} {
        set header [lmap line $head {string map [list $from $to] $line}]
        set result [try_load header [concat $header [list $columns] $rows]]
        lappend got [lindex $result 0] [regsub {^gmid: \S+: } [lindex $result 1] ""]
    }
    set got
} -result {1 {the header names no artefact_points} 1 {artefact_points 'none (gm/ID above q/kT = 38.66 /V, a model artefact; kept, but never part of the branch a lookup by gm/ID answers on)' does not start with a count} 1 {temp_c '27C' is not a temperature in degrees Celsius} 1 {temp_c '-273.15' is not a temperature in degrees Celsius}}

test gmid-10.4 {the default job count is the cores the process may run on, whatever OMP_NUM_THREADS says} -body {
    # Two corners of a three-step sweep; only the job line is read
    set got {}
    foreach cores {0 0,1} {
        set out [file join $scratch jobs-$cores]
        set code [catch {exec env OMP_NUM_THREADS=1 taskset -c $cores [info nameofexecutable] bin/odeladder gmid \
            --corner tt --corner ss_cold --lengths 1 --vds 1.65 --vsb 0 --vgs-step 1.1 \
            --out $out --runs [file join $out runs] 2>@1} log]
        lappend got $code [regexp -inline {gmid_jobs = \d+} $log]
    }
    set got
} -result {0 {{gmid_jobs = 1}} 0 {{gmid_jobs = 2}}}

file delete -force $scratch
cleanupTests
