# Tests of the wave cascade (tcl/odeladder/wave.tcl) and the filter's emitter
# (tcl/odeladder/wave_lp4.tcl, 'bin/odeladder emit wave_lp4').

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require odeladder

set cli [file join $root bin odeladder]
set prototype [::odeladder::prototype::read designs/wave_lp4.tcl]
set cascade [::odeladder::wave::cascade $prototype]

# The prototype with the Butterworth values to full precision (the design file rounds to four digits)
set exact $prototype
dict set exact elements [lmap element [dict get $prototype elements] {
    dict set element value [::odeladder::prototype::g_k 4 [expr {[lsearch -exact \
        [dict get $prototype elements] $element] + 1}]]
}]

# Make an empty folder for test NAME and return it.
proc scratch {name} {
    set dir [file join $::root build tests wave-[pid] $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Run bin/odeladder with ARGS; return {exit-status output}.
proc odeladder {args} {
    set code [catch {exec [info nameofexecutable] $::cli {*}$args 2>@1} out options]
    set status 0
    if {$code} {
        set ec [dict get $options -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set status [lindex $ec 2] } else { set status -1 }
    }
    return [list $status $out]
}

proc slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Complex numbers as {re im}
proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# Solve the cascade CELLS with ideal stages of gain K at F_HZ (vin = 1, vcm = 0): each stage
# z = k*(y1 - y2), a lossy one divided by 1 + s*tau with tau = e/(2*w0). Returns the dict
# net -> complex voltage. Gaussian elimination with partial pivoting.
proc solve {cells f_hz {k 1.0} {prototype ""}} {
    if {$prototype eq ""} { set prototype $::exact }
    set cutoff_hz [expr {[dict get $prototype cutoff_mhz] * 1e6}]
    set values [dict create]
    foreach element [dict get $prototype elements] {
        dict set values [dict get $element name] [dict get $element value]
    }
    set nets [lmap cell $cells {dict get $cell z}]
    set n [llength $nets]
    set index [dict create]
    foreach net $nets { dict set index $net [dict size $index] }
    set s [list 0.0 [expr {2 * acos(-1) * $f_hz}]]
    set matrix {}
    set rhs {}
    foreach cell $cells {
        set row [lrepeat $n {0.0 0.0}]
        set gain [list $k 0.0]
        if {[dict get $cell cd]} {
            set tau [expr {[dict get $values [dict get $cell element]] / (4 * acos(-1) * $cutoff_hz)}]
            set gain [cdiv $gain [cadd {1.0 0.0} [cmul $s [list $tau 0.0]]]]
        }
        lset row [dict get $index [dict get $cell z]] {1.0 0.0}
        set b {0.0 0.0}
        foreach key {y1 y2} sign {1 -1} {
            set net [dict get $cell $key]
            set term [cmul $gain [list $sign 0.0]]
            if {$net eq "vin"} {
                set b [cadd $b $term]
            } elseif {$net ne "vcm"} {
                set j [dict get $index $net]
                lset row $j [csub [lindex $row $j] $term]
            }
        }
        lappend matrix $row
        lappend rhs $b
    }
    for {set c 0} {$c < $n} {incr c} {
        set pivot $c
        for {set r $c} {$r < $n} {incr r} {
            if {[cabs [lindex $matrix $r $c]] > [cabs [lindex $matrix $pivot $c]]} { set pivot $r }
        }
        set tmp [lindex $matrix $c]; lset matrix $c [lindex $matrix $pivot]; lset matrix $pivot $tmp
        set tmp [lindex $rhs $c]; lset rhs $c [lindex $rhs $pivot]; lset rhs $pivot $tmp
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set factor [cdiv [lindex $matrix $r $c] [lindex $matrix $c $c]]
            for {set j $c} {$j < $n} {incr j} {
                lset matrix $r $j [csub [lindex $matrix $r $j] [cmul $factor [lindex $matrix $c $j]]]
            }
            lset rhs $r [csub [lindex $rhs $r] [cmul $factor [lindex $rhs $c]]]
        }
    }
    set result [dict create]
    foreach net $nets {
        set i [dict get $index $net]
        dict set result $net [cdiv [lindex $rhs $i] [lindex $matrix $i $i]]
    }
    return $result
}

proc gain_db {cells f_hz {k 1.0} {prototype ""}} {
    expr {20 * log10([cabs [dict get [solve $cells $f_hz $k $prototype] vout]])}
}

# --- the cascade ---

test wave-1.1 {wave_lp4 is sixteen cells, four an element, one lossy stage each} -body {
    set counts {}
    foreach element {L1 C1 L2 C2} {
        set mine [lmap cell $cascade {if {[dict get $cell element] ne $element} continue; set cell}]
        lappend counts $element [llength $mine] [llength [lmap cell $mine {
            if {![dict get $cell cd]} continue; set cell}]]
    }
    list [llength $cascade] $counts
} -result {16 {L1 4 1 C1 4 1 L2 4 1 C2 4 1}}

test wave-1.2 {the cascade's nets, cell by cell, as derived by hand from the wave equations} -body {
    join [lmap cell $cascade {
        format "%s %s %s %s" [dict get $cell name] [dict get $cell y1] [dict get $cell y2] [dict get $cell z]
    }] \n
} -result {xl1_lossy vin c1_b1 l1_x
xl1_b1 vin l1_x hp
xl1_inv vcm l1_x l1_nx
xl1_b2 c1_b1 l1_nx l1_b2
xc1_inv vcm l2_b1 c1_na2
xc1_lossy l1_b2 c1_na2 c1_x
xc1_b1 c1_x l1_b2 c1_b1
xc1_b2 c1_x l2_b1 c1_b2
xl2_lossy c1_b2 c2_b1 l2_x
xl2_b1 c1_b2 l2_x l2_b1
xl2_inv vcm l2_x l2_nx
xl2_b2 c2_b1 l2_nx l2_b2
xc2_inv vcm vcm c2_na2
xc2_lossy l2_b2 c2_na2 c2_x
xc2_b1 c2_x l2_b2 c2_b1
xc2_b2 c2_x vcm vout}

test wave-1.3 {every output net is driven by exactly one cell, and vin only drives gates} -body {
    set outputs [lmap cell $cascade {dict get $cell z}]
    list [llength $outputs] [llength [lsort -unique $outputs]] [expr {"vin" in $outputs}] \
        [expr {"vcm" in $outputs}]
} -result {16 16 0 0}

test wave-1.4 {the summer's first cell inverts X: B2 of a series L is A2 minus the inverted X} -body {
    set cells [dict create]
    foreach cell $cascade { dict set cells [dict get $cell name] $cell }
    list [dict get $cells xl1_inv y1] [dict get $cells xl1_inv y2] \
        [dict get $cells xl1_b2 y2] [dict get $cells xl1_inv z]
} -result {vcm l1_x l1_nx l1_nx}

test wave-1.5 {each of the guard's ring nets sits in its own delay-free ring of two subtractors} -body {
    set found {}
    foreach ring $::odeladder::tb_wave::ring_nets {
        set driver {}
        foreach cell $cascade { if {[dict get $cell z] eq $ring} { set driver $cell } }
        # the ring: the driver reads a net whose own driver reads the ring net, neither lossy
        foreach key {y1 y2} {
            foreach other $cascade {
                if {[dict get $other z] ne [dict get $driver $key]} continue
                if {$ring in [list [dict get $other y1] [dict get $other y2]]
                        && ![dict get $other cd] && ![dict get $driver cd]} {
                    lappend found [dict get $driver name] [dict get $other name]
                }
            }
        }
    }
    set found
} -result {xl1_b2 xc1_b1 xc1_b2 xl2_b1 xl2_b2 xc2_b1}

test wave-2.1 {ideal stages: 0 dB in the pass band, -3.01 dB at fc, -48.16 dB at 4 fc} -body {
    list [format %.3f [expr {abs([gain_db $cascade 1e3])}]] [format %.3f [gain_db $cascade 5e6]] \
        [format %.2f [gain_db $cascade 20e6]]
} -result {0.000 -3.010 -48.16}

test wave-2.2 {ideal stages follow the Butterworth magnitude 1/sqrt(1 + (f/fc)^8) within 0.001 dB} -body {
    set worst 0
    foreach f_mhz {0.5 1 2 3 4 5 6 7 8 10 15 20 40} {
        set want [expr {-10 * log10(1 + pow($f_mhz / 5.0, 8))}]
        set error [expr {abs([gain_db $cascade [expr {$f_mhz * 1e6}]] - $want)}]
        if {$error > $worst} { set worst $error }
    }
    expr {$worst < 0.001}
} -result 1

test wave-2.2b {the design file's four-digit values put -3.01 dB within 0.1 % of 5 MHz} -body {
    set at_low [gain_db $cascade 4.995e6 1.0 $prototype]
    set at_high [gain_db $cascade 5.005e6 1.0 $prototype]
    list [expr {$at_low > -3.0103}] [expr {$at_high < -3.0103}] [format %.3f [gain_db $cascade 5e6 1.0 $prototype]]
} -result {1 1 -3.017}

test wave-2.3 {B1 of the first element is the power-complementary high-pass wave} -body {
    set worst 0
    foreach f_mhz {1 5 10} {
        set nets [solve $cascade [expr {$f_mhz * 1e6}]]
        set sum [expr {pow([cabs [dict get $nets vout]], 2) + pow([cabs [dict get $nets hp]], 2)}]
        set worst [expr {max($worst, abs($sum - 1))}]
    }
    expr {$worst < 1e-9}
} -result 1

test wave-2.4 {a stage gain k of 0.98 drops the pass band by about 10 stages' worth} -body {
    set drop [gain_db $cascade 1e3 0.98]
    list [expr {$drop < -1.0 && $drop > -2.5}] [format %.2f $drop]
} -match glob -result {1 *}

test wave-2.5 {a swapped summer (X added where it must be subtracted) is far from Butterworth} -body {
    set broken [lmap cell $cascade {
        if {[dict get $cell name] eq "xl1_b2"} { dict set cell y2 l1_x }
        set cell
    }]
    expr {abs([gain_db $broken 5e6] + 3.01) > 1}
} -result 1

test wave-3.1 {series C and shunt L are refused, naming the element} -body {
    set p [::odeladder::prototype::read tests/cases/wave_series_c.tcl]
    ::odeladder::wave::cascade $p
} -returnCodes error -result {wave: element C1 (series C) has no wave realisation in this emitter (realised: series L, shunt C)}

test wave-3.2 {a shunt L is refused, naming the element} -body {
    set p [::odeladder::prototype::read tests/cases/wave_shunt_l.tcl]
    ::odeladder::wave::cascade $p
} -returnCodes error -result {wave: element L1 (shunt L) has no wave realisation in this emitter (realised: series L, shunt C)}

test wave-3.3 {a one-element ladder: vin in, vcm as A2, vout and hp out} -body {
    set p [dict create cutoff_mhz 5 source 1 load 1 elements {{name C1 arm shunt kind C value 2 line 1}}]
    join [lmap cell [::odeladder::wave::cascade $p] {
        format "%s %s %s %s" [dict get $cell name] [dict get $cell y1] [dict get $cell y2] [dict get $cell z]
    }] \n
} -result {xc1_inv vcm vcm c1_na2
xc1_lossy vin c1_na2 c1_x
xc1_b1 c1_x vin hp
xc1_b2 c1_x vcm vout}

# --- the emitted filter ---

test wave-4.1 {the instances: a dvcccta a cell with x on vcm and o on z, its own ib1 and ib2} -body {
    set instances [::odeladder::wave_lp4::instances $cascade {L1 62 C1 150 L2 150 C2 62} 10 10]
    set first [lindex $instances 0]
    list [llength $instances] [dict get $first nets] \
        [llength [lsort -unique [lmap i $instances {
            if {[dict get $i symbol] ne "dvcccta.sym"} continue; dict get $i nets ib2}]]]
} -result {21 {y1 vin y2 c1_b1 vcm vcm x vcm z l1_x o l1_x ib1 ib1_1 ib2 ib2_1 vdd vdd vss vss} 16}

test wave-4.2 {each capacitor is its element's unit count from Z to vss} -body {
    set instances [::odeladder::wave_lp4::instances $cascade {L1 62 C1 150 L2 149 C2 61} 10 10]
    lmap i $instances {
        if {![string match *cap_mim* [dict get $i symbol]]} continue
        list [dict get $i name] [dict get $i nets] [regexp -inline {MF=\d+} [dict get $i attributes]]
    }
} -result {{xc_l1 {c0 l1_x c1 vss} MF=62} {xc_c1 {c0 c1_x c1 vss} MF=150} {xc_l2 {c0 l2_x c1 vss} MF=149} {xc_c2 {c0 c2_x c1 vss} MF=61}}

test wave-4.3 {a missing or non-integer unit count is refused} -body {
    list [catch {::odeladder::wave_lp4::instances $cascade {L1 62 C1 150 L2 150} 10 10} m1] $m1 \
        [catch {::odeladder::wave_lp4::instances $cascade {L1 62 C1 150 L2 1.5 C2 62} 10 10} m2] $m2
} -result {1 {wave_lp4: no capacitor units for element C2} 1 {wave_lp4: element L2 has '1.5' capacitor units, not a count}}

set committed netlist/wave_lp4.spice
test wave-5.1 {the committed netlist: pins, 16 dvcccta lines without m=, 4 MIM lines, the bias tree} -body {
    set blocks [::odeladder::wave_lp4::Subcircuits [slurp $committed]]
    set body [dict get $blocks wave_lp4]
    set cells [lmap line $body {if {[lindex $line end] ne "dvcccta"} continue; set line}]
    set caps [lmap line $body {if {![string match *cap_mim_m3_1* $line]} continue; set line}]
    set bias [lmap line $body {if {[lindex $line end] ne "bias_tree"} continue; set line}]
    list [lrange [lindex $body 0] 1 end] [llength $cells] \
        [llength [lmap line $cells {if {![string match *m=* $line]} continue; set line}]] \
        [llength $caps] [llength $bias] [lsort [dict keys $blocks]]
} -result {{wave_lp4 vin vout vcm iref vdd vss} 16 0 4 1 {bias_tree dvcccta wave_lp4}}

test wave-5.2 {the committed netlist passes the emitter's own check against the committed sizes} -body {
    set units [::odeladder::mim::read_cap_table sizes/wave_lp4.tcl {L1 C1 L2 C2}]
    set unit [::odeladder::mim::read_unit_table sizes/mim_unit.tcl]
    set instances [::odeladder::wave_lp4::instances $cascade $units [dict get $unit w_um] \
        [dict get $unit l_um]]
    set library [list xschem [::odeladder::wave_lp4::KitSymbols]]
    ::odeladder::wave_lp4::CheckNetlist [slurp $committed] $instances $library \
        [list dvcccta [slurp netlist/dvcccta.spice] bias_tree [slurp netlist/bias_tree.spice]]
} -result {}

test wave-5.3 {the check catches a swapped pair of inputs, a changed unit count and a changed cell} -body {
    set units [::odeladder::mim::read_cap_table sizes/wave_lp4.tcl {L1 C1 L2 C2}]
    set unit [::odeladder::mim::read_unit_table sizes/mim_unit.tcl]
    set instances [::odeladder::wave_lp4::instances $cascade $units [dict get $unit w_um] \
        [dict get $unit l_um]]
    set library [list xschem [::odeladder::wave_lp4::KitSymbols]]
    set cells [list dvcccta [slurp netlist/dvcccta.spice] bias_tree [slurp netlist/bias_tree.spice]]
    set text [slurp $committed]
    set swapped [string map {{xl1_b1 vin l1_x} {xl1_b1 l1_x vin}} $text]
    regsub {(Xxc_c1 \S+ \S+ \S+ \S+ \S+ m=)(\d+)} $text {\1999} recounted
    set resized [string map {{Xmy1 n1 y1 sy vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20}
        {Xmy1 n1 y1 sy vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10}} $text]
    lmap variant [list $swapped $recounted $resized] {
        catch {::odeladder::wave_lp4::CheckNetlist $variant $instances $library $cells} message
        lindex [split $message '] 0
    }
} -result {{netlist: } {netlist: } {netlist: .subckt dvcccta differs from the dvcccta netlist}}

test wave-5.4 {emit wave_lp4 refuses a prototype with a series C and writes nothing} -body {
    set dir [scratch refuse]
    lassign [odeladder emit wave_lp4 --prototype tests/cases/wave_series_c.tcl --out $dir \
        --netlist $dir] status out
    list $status [string match "*element C1 (series C)*" $out] [glob -nocomplain -directory $dir *]
} -result {1 1 {}}

test wave-5.5 {emit wave_lp4 without the bias tree's netlist fails, naming it, and writes nothing} -body {
    set dir [scratch nobias]
    file copy xschem/dvcccta.sym xschem/dvcccta.sch $dir
    file copy netlist/dvcccta.spice $dir
    lassign [odeladder emit wave_lp4 --out $dir --netlist $dir] status out
    list $status [string match "*bias_tree.spice is missing*" $out] \
        [lsort [lmap p [glob -nocomplain -directory $dir *] {file tail $p}]]
} -result {1 1 {dvcccta.sch dvcccta.spice dvcccta.sym}}

test wave-5.6 {emitting from the committed sources into a scratch folder gives the committed views} -body {
    set dir [scratch again]
    foreach name {dvcccta bias_tree} {
        file copy xschem/$name.sym xschem/$name.sch $dir
        file copy netlist/$name.spice $dir
    }
    lassign [odeladder emit wave_lp4 --out $dir --netlist $dir] status out
    list $status [expr {[slurp $dir/wave_lp4.spice] eq [slurp netlist/wave_lp4.spice]}] \
        [expr {[slurp $dir/wave_lp4.sch] eq [slurp xschem/wave_lp4.sch]}] \
        [expr {[slurp $dir/wave_lp4.sym] eq [slurp xschem/wave_lp4.sym]}]
} -result {0 1 1 1}

# --- what emit refuses before it writes anything ---

# Make the scratch folder NAME holding the committed dvcccta and bias_tree views; return it
# relative to the project.
proc views {name} {
    set dir [scratch $name]
    foreach cell {dvcccta bias_tree} {
        file copy xschem/$cell.sym xschem/$cell.sch netlist/$cell.spice $dir
    }
    return [::odeladder::mim::Relative $dir]
}

# Run bin/odeladder with ARGS; return {exit-status output} without Tcl's note on the exit status.
proc run {args} {
    lassign [odeladder {*}$args] status out
    regsub {\nchild process exited abnormally$} $out {} out
    list $status $out
}

# The files of DIR, as tails, sorted
proc tails {dir} { lsort [lmap p [glob -nocomplain -directory $dir *] {file tail $p}] }

# Write the counts of PROTOTYPE_PATH at gm_gamma_us GM sized at the cell netlist CELL_PATH, with
# the committed unit, to PATH; return PATH.
proc counts {path prototype_path cell_path gm} {
    ::odeladder::mim::capsize $prototype_path sizes/mim_unit.tcl $path $gm note \
        [::odeladder::mim::cell_identity $cell_path]
    return $path
}

set committed_views {bias_tree.sch bias_tree.spice bias_tree.sym dvcccta.sch dvcccta.spice dvcccta.sym}
set rings [join $::odeladder::tb_wave::ring_nets {, }]
set supported "The benches support a 4th-order ladder of series L, shunt C, series L, shunt C."

# Return the nets the benches probe that the cascade of the prototype file PATH lacks.
proc unprobed {path} {
    set driven [lmap cell [::odeladder::wave::cascade [::odeladder::prototype::read $path]] {dict get $cell z}]
    lmap net $::odeladder::tb_wave::ring_nets {if {$net in $driven} continue; set net}
}

test wave-6.1 {a 3rd-order Butterworth at 2 MHz is refused: its cascade has no l2_b2 (L2 drives vout)} -body {
    set dir [views third]
    set prototype tests/cases/wave_butterworth3_2mhz.tcl
    lassign [run emit wave_lp4 --prototype $prototype --out $dir --netlist $dir] status out
    list $status [expr {"l2_b2" in [unprobed $prototype]}] [string equal $out "odeladder emit: wave_lp4:\
        the cascade of $prototype has no net [join [unprobed $prototype] { or }], which the wave_lp4\
        benches probe (one net of each delay-free ring: $rings). $supported"] \
        [string equal [tails $dir] $committed_views]
} -result {1 1 1 1}

test wave-6.2 {2nd-order ladders are refused, naming the probed nets their cascades lack} -body {
    set dir [views second]
    set result {}
    foreach prototype {tests/cases/wave_butterworth2.tcl tests/cases/wave_butterworth2_shunt.tcl} {
        lassign [run emit wave_lp4 --prototype $prototype --out $dir --netlist $dir] status out
        lappend result $status [string equal $out "odeladder emit: wave_lp4: the cascade of $prototype\
            has no net [join [unprobed $prototype] { or }], which the wave_lp4 benches probe (one net of\
            each delay-free ring: $rings). $supported"]
    }
    # series first: L1 makes l1_b2 and C1 drives vout; shunt first: C1 makes c1_b2 and L1 drives vout
    lappend result [expr {"c1_b2" in [unprobed tests/cases/wave_butterworth2.tcl]}] \
        [expr {"l1_b2" in [unprobed tests/cases/wave_butterworth2_shunt.tcl]}] \
        [string equal [tails $dir] $committed_views]
} -result {1 1 1 1 1 1 1}

test wave-6.3 {wave_lp4's counts are refused for its ladder at 2 MHz, with the capsize command} -body {
    set dir [views moved]
    set prototype tests/cases/wave_butterworth4_2mhz.tcl
    lassign [run emit wave_lp4 --prototype $prototype --out $dir --netlist $dir] status out
    list $status $out [string equal [tails $dir] $committed_views]
} -match glob -result {1 {odeladder emit: mim: sizes/wave_lp4.tcl holds counts for another prototype (fc 5 MHz, source 1, load 1, L1 series L 0.7654, C1 shunt C 1.8485, L2 series L 1.8485, C2 shunt C 0.7654), not for tests/cases/wave_butterworth4_2mhz.tcl (fc 2 MHz, source 1, load 1, L1 series L 0.7654, C1 shunt C 1.8485, L2 series L 1.8485, C2 shunt C 0.7654); size the capacitors of this prototype at this cell with 'bin/odeladder capsize --prototype tests/cases/wave_butterworth4_2mhz.tcl --netlist build/tests/wave-*/moved/dvcccta.spice --out build/sizes/wave_butterworth4_2mhz.tcl' and give build/sizes/wave_butterworth4_2mhz.tcl to emit as --caps} 1}

test wave-6.4 {counts sized at another cell are refused; counts of this ladder at this cell are accepted} -body {
    set dir [views cells]
    # The landed cell's gm, as the committed counts give it.
    regexp -line {^size gm_gamma_us (\S+)$} [slurp sizes/wave_lp4.tcl] -> gm
    set other [counts $dir/other.tcl designs/wave_lp4.tcl tests/cases/dvcccta_ideal.spice $gm]
    lassign [run emit wave_lp4 --caps $other --out $dir --netlist $dir] refused message
    set mine [counts $dir/wave_lp4.tcl designs/wave_lp4.tcl $dir/dvcccta.spice $gm]
    lassign [run emit wave_lp4 --caps $mine --out $dir --netlist $dir] accepted
    list $refused [string match "odeladder emit: mim: $other holds counts sized at another cell\
        (dvcccta of tests/cases/dvcccta_ideal.spice, sha256 *...), not at dvcccta of $dir/dvcccta.spice\
        (sha256 *...); size the capacitors of this prototype at this cell with 'bin/odeladder capsize\
        --prototype designs/wave_lp4.tcl --netlist $dir/dvcccta.spice --out build/sizes/wave_lp4.tcl'\
        and give build/sizes/wave_lp4.tcl to emit as --caps" $message] \
        $accepted [expr {[slurp $dir/wave_lp4.spice] eq [slurp netlist/wave_lp4.spice]}]
} -result {1 1 0 1}

test wave-6.5 {a bias tree emitted for the 3rd-order ladder is refused for wave_lp4, symbol or netlist} -body {
    set dir [views tree]
    lassign [run emit bias_tree --prototype tests/cases/wave_butterworth3_2mhz.tcl --out $dir \
        --netlist $dir] emitted
    lassign [run emit wave_lp4 --out $dir --netlist $dir] status out
    set advice "re-emit the bias tree for this prototype with 'bin/odeladder emit bias_tree\
        --prototype designs/wave_lp4.tcl --out $dir --netlist $dir'"
    set result [list $emitted $status [string equal $out "odeladder emit: wave_lp4: the bias tree symbol\
        $dir/bias_tree.sym feeds 12 cells, and the cascade of designs/wave_lp4.tcl has 16, so the tree\
        was emitted for another prototype; $advice"]]

    # The committed symbol and schematic with the 3rd-order netlist
    file copy -force xschem/bias_tree.sym xschem/bias_tree.sch $dir
    lassign [run emit wave_lp4 --out $dir --netlist $dir] status out
    lappend result $status [string equal $out "odeladder emit: wave_lp4: the bias tree netlist\
        $dir/bias_tree.spice feeds 12 cells, and the cascade of designs/wave_lp4.tcl has 16, so the\
        tree was emitted for another prototype; $advice"] [file exists $dir/wave_lp4.spice]
} -result {0 1 1 1 1 0}

test wave-6.6 {a 6th-order ladder with wave_lp4's 16-cell bias tree is refused before xschem} -body {
    set dir [views sixth]
    set prototype tests/cases/wave_butterworth6.tcl
    counts $dir/sixth.tcl $prototype $dir/dvcccta.spice 1052.63
    lassign [run emit wave_lp4 --prototype $prototype --caps $dir/sixth.tcl --out $dir \
        --netlist $dir] status out
    list $status [string equal $out "odeladder emit: wave_lp4: the bias tree symbol $dir/bias_tree.sym\
        feeds 16 cells, and the cascade of $prototype has 24, so the tree was emitted for another\
        prototype; re-emit the bias tree for this prototype with 'bin/odeladder emit bias_tree\
        --prototype $prototype --out $dir --netlist $dir'"]
} -result {1 1}

test wave-6.7 {a count missing from the counts of this ladder and cell is refused, with the capsize command} -body {
    set dir [views third_inductor]
    set prototype tests/cases/wave_butterworth6.tcl
    lassign [run emit bias_tree --prototype $prototype --out $dir --netlist $dir] emitted
    counts $dir/sixth.tcl $prototype $dir/dvcccta.spice 1052.63
    set lines [lsearch -all -inline -not [split [slurp $dir/sixth.tcl] \n] {size cd_l3_units *}]
    set f [open $dir/sixth.tcl w]
    puts -nonewline $f [join $lines \n]
    close $f
    lassign [run emit wave_lp4 --prototype $prototype --caps $dir/sixth.tcl --out $dir \
        --netlist $dir] status out
    list $emitted $status [string equal $out "odeladder emit: mim: $dir/sixth.tcl: cd_l3_units is\
        missing, so element L3 has no capacitor; size the capacitors of this prototype at this cell\
        with 'bin/odeladder capsize --prototype $prototype --netlist $dir/dvcccta.spice --out\
        build/sizes/wave_butterworth6.tcl' and give build/sizes/wave_butterworth6.tcl to emit as --caps"] \
        [file exists $dir/wave_lp4.spice]
} -result {0 1 1 0}

test wave-6.8 {the bias tree check refuses a tree emitted for another ladder before ngspice runs} -body {
    set dir [views check]
    lassign [run emit bias_tree --prototype tests/cases/wave_butterworth3_2mhz.tcl --out $dir \
        --netlist $dir] emitted
    lassign [run biastree --netlist $dir/bias_tree.spice --runs $dir/runs] status out
    list $emitted $status [string equal $out "odeladder biastree: wave_lp4: the bias tree netlist\
        $dir/bias_tree.spice feeds 12 cells, and the cascade of designs/wave_lp4.tcl has 16, so the\
        tree was emitted for another prototype; emit a tree for this prototype with 'bin/odeladder\
        emit bias_tree --prototype designs/wave_lp4.tcl' and give its netlist,\
        build/netlist/bias_tree.spice, as --netlist"] [file exists $dir/runs]
} -result {0 1 1 0}

cleanupTests
