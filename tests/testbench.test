# Tests of the testbench emitter (tcl/odeladder/testbench.tcl): 'bin/odeladder emit tb_ports' and
# the bench tests/cases/tb_quoting.tcl, netlisted by xschem, and the refusal of bad descriptions.
# Run from the project root: tclsh tests/testbench.test   (needs xschem and the sky130A kit)

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require odeladder

set tmproot [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    odeladder-testbench-test-[pid]]
file delete -force $tmproot
file mkdir $tmproot
temporaryDirectory $tmproot

set cli [file join $root bin odeladder]
set rcfile [file join $root xschem xschemrc]
set quoting_case [file join $root tests cases tb_quoting.tcl]
source $quoting_case

# Return the folder of test NAME (not made).
proc folder {name} {
    file join [temporaryDirectory] odeladder-testbench-[pid]-$name
}

# Make an empty folder for test NAME and return it.
proc scratch {name} {
    set dir [folder $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Run bin/odeladder with ARGS; return {exit-status output} (stdout and stderr together).
proc odeladder {args} {
    set code [catch {exec [info nameofexecutable] $::cli {*}$args 2>@1} out options]
    set status 0
    if {$code} {
        set ec [dict get $options -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set status [lindex $ec 2] } else { set status -1 }
    }
    return [list $status $out]
}

# Return the text of the file PATH.
proc slurp {path} {
    set f [open $path r]
    fconfigure $f -translation binary
    set text [read $f]
    close $f
    return [encoding convertfrom utf-8 $text]
}

# Return every entry of DIR, hidden ones too, as tails (sorted).
proc entries {dir} {
    lsort [lmap p [glob -nocomplain -directory $dir * .*] {
        set t [file tail $p]
        if {$t in {. ..}} continue
        set t
    }]
}

# Return the lines from .control to .endc of TEXT, joined.
proc control_of {text} {
    set lines [split $text \n]
    set from [lsearch -exact $lines .control]
    set to [lsearch -exact $lines .endc]
    join [lrange $lines $from $to] \n
}

# Return the block KEY of the description file PATH as written there: the lines between
# 'KEY {' and the next line '}'.
proc source_block {path key} {
    set lines [split [slurp $path] \n]
    set from [lsearch -exact $lines "$key \{"]
    set to [lsearch -exact -start $from $lines "\}"]
    join [lrange $lines [expr {$from + 1}] [expr {$to - 1}]] \n
}

# The deck lines a description's elements text asks for, read here on their own: one
# 'NAME NODES VALUE' a line, ' m=1' after a capacitor (capa.sym's format).
proc expected_lines {elements} {
    set want {}
    foreach line [split $elements \n] {
        if {[regexp {^\s*(\w+)\s+(\w+)\s+\{([^\}]*)\}\s+(.*?)\s*$} $line -> kind name nodes value]} {
            set text "$name [join $nodes] $value"
            if {$kind eq "capacitor"} { append text " m=1" }
            lappend want $text
        }
    }
    return $want
}

# Return how often PART occurs in TEXT.
proc occurrences {text part} {
    set n 0
    set at -1
    while {[set at [string first $part $text [expr {$at + 1}]]] >= 0} { incr n }
    return $n
}

# Define bench NAME as the quoting bench with each OLD -> NEW of SUBS applied to its text KEY
# (default elements); fails unless each OLD is there exactly once.
proc variant {name subs {key elements}} {
    set desc [::odeladder::testbench::description quoting]
    set text [dict get $desc $key]
    foreach {old new} $subs {
        set n [occurrences $text $old]
        if {$n != 1} { error "variant: '$old' is in the $key text $n times, not once" }
        set text [string map [list $old $new] $text]
    }
    set body [dict create]
    foreach k {title comment elements control} { dict set body $k \n[dict get $desc $k]\n }
    dict set body $key \n$text\n
    ::odeladder::testbench::define $name $body
}

# Emit bench NAME into the folder made for test ID, with the symbols of SYMDIR; return
# {status message-or-files entries}.
proc emit_into {id name symdir} {
    set dir [scratch $id]
    set code [catch {::odeladder::testbench::emit $name $dir $dir $symdir $::rcfile $::root} result]
    list $code $result [entries $dir]
}

# The cell's symbol, emitted from the project's sizes into a folder of the tests.
set symbols [scratch symbols]
set sym_run [odeladder emit dvcccta --out $symbols]

# (a) the ports bench, twice, into two folders
set ports_a [scratch ports_a]
set ports_b [scratch ports_b]
set run_a [odeladder emit tb_ports --out $ports_a --symbols $symbols]
set run_b [odeladder emit tb_ports --out $ports_b --deck [file join $ports_b decks] --symbols $symbols]
set deck [file join $ports_a ports.sp]
set ports [::odeladder::testbench::description ports]

test tb-ports-1 {emit tb_ports exits 0 and writes the schematic and the deck} -body {
    list [lindex $sym_run 0] [lindex $run_a 0] [entries $ports_a] [lindex $run_b 0] \
        [entries $ports_b] [entries [file join $ports_b decks]]
} -result {0 0 {ports.sp tb_ports.sch} 0 {decks tb_ports.sch} ports.sp}

test tb-ports-2 {the deck's first line is the title, saying it is generated and by what} -body {
    set first [lindex [split [slurp $deck] \n] 0]
    list [string match "\\* ports bench of dvcccta: *" $first] \
        [string match "*; netlisted by xschem from tb_ports.sch, emitted by bin/odeladder emit from tcl/odeladder/tb_ports.tcl; do not edit" $first]
} -result {1 1}

test tb-ports-3 {the deck holds no .subckt statement and no cell body} -body {
    set text [slurp $deck]
    list [regexp -line -nocase {^\s*\.(subckt|ends)} $text] [regexp {expanding|sym_path|sch_path} $text] \
        [regexp -line {^X[mM]} $text]
} -result {0 0 0}

test tb-ports-4 {the deck and the schematic name no folder: no absolute path, no build/} -body {
    lmap f [list $deck [file join $ports_a tb_ports.sch]] {
        set text [slurp $f]
        list [regexp {(^|[\s'"=\{:])/[A-Za-z]} $text] [string first $root $text] \
            [string first [temporaryDirectory] $text] [string first build/ $text]
    }
} -result {{0 -1 -1 -1} {0 -1 -1 -1}}

test tb-ports-5 {the control text is the description's, byte for byte, and as in its source file} -body {
    set control [dict get $ports control]
    list [expr {[control_of [slurp $deck]] eq $control}] \
        [expr {$control eq [source_block [file join $root tcl odeladder tb_ports.tcl] control]}] \
        [llength [split $control \n]]
} -result {1 1 76}

test tb-ports-6 {the comment block follows the title, unchanged} -body {
    set comment [dict get $ports comment]
    set lines [split [slurp $deck] \n]
    set n [llength [split $comment \n]]
    list [expr {[join [lrange $lines 2 [expr {$n + 1}]] \n] eq $comment}] $n
} -result {1 46}

test tb-ports-7 {every element line of the description is in the deck once, in order} -body {
    set want [expected_lines [dict get $ports elements]]
    set lines [split [slurp $deck] \n]
    set counts [lmap line $want { llength [lsearch -all -exact $lines $line] }]
    set before_control [lrange $lines 0 [lsearch -exact $lines .control]]
    set statements [lsearch -all -inline -regexp $before_control {^[A-Za-z]}]
    list [llength $want] [lsort -unique $counts] [expr {$statements eq $want}]
} -result {28 1 1}

test tb-ports-8 {the schematic uses xschem's own symbols and the cell's, and a 0 label} -body {
    set syms {}
    foreach line [split [slurp [file join $ports_a tb_ports.sch]] \n] {
        if {[regexp {^C \{([^\}]+)\}} $line -> sym]} { lappend syms $sym }
    }
    list [lsort -unique $syms] [regexp {lab=0\}} [slurp [file join $ports_a tb_ports.sch]]]
} -result {{capa.sym code_shown.sym dvcccta.sym isource.sym lab_pin.sym vsource.sym} 1}

test tb-ports-9 {two emits into different folders give identical files} -body {
    list [expr {[slurp [file join $ports_a tb_ports.sch]] eq [slurp [file join $ports_b tb_ports.sch]]}] \
        [expr {[slurp $deck] eq [slurp [file join $ports_b decks ports.sp]]}]
} -result {1 1}

test tb-ports-clone {a copy of the tool elsewhere builds the same five views into its build/} -body {
    set clone [scratch clone]
    # The tune bench is defined from the bias tree's sizes when the package loads
    foreach {from to} {bin/odeladder bin xschem/xschemrc xschem sizes/dvcccta.tcl sizes
            sizes/bias_tree.tcl sizes} {
        file mkdir [file join $clone $to]
        file copy [file join $root $from] [file join $clone $to]
    }
    file mkdir [file join $clone tcl odeladder]
    foreach f [glob -directory [file join $root tcl odeladder] *.tcl] {
        file copy $f [file join $clone tcl odeladder]
    }
    set tool [file join $clone bin odeladder]
    exec [info nameofexecutable] $tool emit dvcccta 2>@1
    exec [info nameofexecutable] $tool emit tb_ports 2>@1
    lmap {built here} [list \
        xschem/dvcccta.sch [file join $symbols dvcccta.sch] \
        xschem/dvcccta.sym [file join $symbols dvcccta.sym] \
        netlist/dvcccta.spice [file join $symbols dvcccta.spice] \
        xschem/tb_ports.sch [file join $ports_a tb_ports.sch] \
        benches/ports.sp $deck] {
        expr {[slurp [file join $clone build $built]] eq [slurp $here]}
    }
} -result {1 1 1 1 1}

# The stage bench: its params lines once, between the comment and the elements
set stage_dir [scratch stage]
set stage_run [odeladder emit tb_stage --out $stage_dir --symbols $symbols]
set stage [::odeladder::testbench::description stage]

test tb-stage-1 {emit tb_stage writes the schematic and the deck} -body {
    list [lindex $stage_run 0] [entries $stage_dir]
} -result {0 {stage.sp tb_stage.sch}}

test tb-stage-2 {the params lines are in the deck once, after the comment, before the elements} -body {
    set lines [split [slurp [file join $stage_dir stage.sp]] \n]
    set params [split [dict get $stage params] \n]
    set at [lmap line $params { lsearch -all -exact $lines $line }]
    set comment_end [expr {[llength [split [dict get $stage comment] \n]] + 1}]
    set first [lsearch -exact $lines [lindex [expected_lines [dict get $stage elements]] 0]]
    list $params [expr {[lindex $at 0 0] > $comment_end}] [expr {[lindex $at end 0] < $first}] \
        [lsort -unique [lmap hits $at { llength $hits }]]
} -result {{{.param ibscale=1} {.param cwire=50f}} 1 1 1}

test tb-stage-3 {every element line of the stage bench is in the deck once, in order} -body {
    set want [concat [split [dict get $stage params] \n] [expected_lines [dict get $stage elements]]]
    set lines [split [slurp [file join $stage_dir stage.sp]] \n]
    set before_control [lrange $lines 0 [lsearch -exact $lines .control]]
    set statements [lsearch -all -inline -regexp $before_control {^[.A-Za-z]}]
    list [llength $want] [expr {[lrange $statements 0 end-1] eq $want}] [lindex $statements end]
} -result {39 1 .control}

# (b) the quoting bench: every text goes through xschem unchanged
set quoting [::odeladder::testbench::description quoting]
set quoting_run [emit_into quoting quoting $symbols]
set quoting_deck [slurp [file join [folder quoting] quoting.sp]]

test tb-quoting-1 {the quoting bench emits} -body {
    lrange $quoting_run 0 0
} -result 0

test tb-quoting-2 {control text with braces, quotes, $, backslashes, @ and a tab: byte for byte} -body {
    set control [dict get $quoting control]
    list [expr {[control_of $quoting_deck] eq $control}] \
        [expr {$control eq [source_block $quoting_case control]}] \
        [regexp {\{\$run_a\}} $control] [regexp {"note: \$t} $control] \
        [regexp {back\\slash \\\\two \\\{escaped\\\}} $control] [regexp {@VX\[acmag\]} $control] \
        [regexp {\t} $control]
} -result {1 1 1 1 1 1 1}

test tb-quoting-3 {comment text with braces, quotes, $ and backslashes: byte for byte} -body {
    set comment [dict get $quoting comment]
    list [expr {[string first "\n$comment\n" $quoting_deck] > 0}] \
        [expr {$comment eq [source_block $quoting_case comment]}] \
        [regexp {\{vdd\}.*"quoted".*\$HOME.*back\\slash} $comment]
} -result {1 1 1}

test tb-quoting-4 {values with braces and parentheses reach the deck as written} -body {
    set lines [split $quoting_deck \n]
    lmap line [expected_lines [dict get $quoting elements]] {
        llength [lsearch -all -exact $lines $line]
    }
} -result {1 1 1 1 1 1 1}

test tb-quoting-5 {the title goes first, as written, braces and quotes too} -body {
    set title [dict get $quoting title]
    list [expr {[string first $title [lindex [split $quoting_deck \n] 0]] == 0}] \
        [expr {$title eq [source_block $quoting_case title]}]
} -result {1 1}

# (c) refusals: a message naming the element, and no view left
set cell_nodes {{in vcm vcm out out out ib1 ib2 vdd 0}}
foreach {id subs pattern} [list \
    kind-unknown [list {capacitor  Cl} {inductor   Cl}] \
        {testbench kind_unknown: element Cl: unknown kind 'inductor' (known: capacitor, instance, isource, resistor, vsource)} \
    value-missing [list {{out 0}        {cload}} {{out 0}}] \
        {testbench value_missing: element Cl: no value} \
    value-missing-cell [list "$cell_nodes    dvcccta" $cell_nodes] \
        {testbench value_missing_cell: element xdut: no value} \
    nodes-9 [list $cell_nodes {{in vcm vcm out out out ib1 ib2 vdd}}] \
        {testbench nodes_9: element xdut: 9 nodes for the 10 pins of dvcccta.sym (y1 y2 vcm x z o ib1 ib2 vdd vss)} \
    nodes-11 [list $cell_nodes {{in vcm vcm out out out ib1 ib2 vdd 0 0}}] \
        {testbench nodes_11: element xdut: 11 nodes for the 10 pins of dvcccta.sym (y1 y2 vcm x z o ib1 ib2 vdd vss)} \
    nodes-3 [list {{vdd ib1}} {{vdd ib1 0}}] \
        {testbench nodes_3: element Ib1: 3 nodes for the 2 pins of isource.sym (p m)} \
    nodes-unbraced [list {{vcm 0}} {vcm 0}] \
        {testbench nodes_unbraced: element Vcm: no node list in braces} \
    name-letter [list {vsource    Vcm} {vsource    Rcm}] \
        {testbench name_letter: element Rcm: a vsource's name is V followed by letters, digits and _} \
    name-twice [list {isource    Ib2 } {isource    Ib1 }] \
        {testbench name_twice: element Ib1: the name is used twice (lines 7 and 8)} \
    node-bus [list {{out 0}} {{out[1] 0}}] \
        {testbench node_bus: element Cl: node 'out\[1\]' is not letters, digits and _} \
    cell-unknown [list {    dvcccta} {    nocell}] \
        {testbench cell_unknown: element xdut: no symbol */nocell.sym}] {
    set name [string map {- _} $id]
    test tb-refuse-$id "a description with $id is refused, naming the element, and leaves no view" -body {
        variant $name $subs
        lassign [emit_into $id $name $symbols] code message left
        list $code [string match $pattern $message] $left
    } -result {1 1 {}}
}

# Texts that xschem would change are refused: '@value' or '@name' (the code block's own
# attributes) and blanks at the end of a line. A text block must run from .control to .endc.
foreach {id key subs pattern} [list \
    at-value control [list {echo "at signs:} {echo "@value at signs:}] \
        {testbench at_value: control line 14 holds '@value', which xschem replaces by the code block's own value} \
    at-name comment [list {* supply} {* @name supply}] \
        {testbench at_name: comment line 2 holds '@name', which xschem replaces by the code block's own name} \
    trailing control [list "\nop\n" "\nop  \n"] \
        {testbench trailing: control line 3 ends in blanks, which xschem drops} \
    no-endc control [list {.endc} {.end}] \
        {testbench no_endc: the control text must run from .control to .endc}] {
    set name [string map {- _} $id]
    test tb-refuse-text-$id "a $key text with $id is refused and leaves no view" -body {
        variant $name $subs $key
        lassign [emit_into $id $name $symbols] code message left
        list $code [string match $pattern $message] $left
    } -result {1 1 {}}
}

# A net that only inputs see is an ERC error in xschem, which exits non-zero: the emit fails.
test tb-refuse-erc {an undriven net fails the xschem run, and no view is left} -body {
    variant erc [list "\{in vcm vcm out" "\{floating vcm vcm out"]
    lassign [emit_into erc erc $symbols] code message left
    list $code [string match "xschem: netlisting *tb_erc.sch failed:*undriven node: floating*" $message] $left
} -result {1 1 {}}

test tb-refuse-keeps-old {a refused emit leaves the earlier views as they were} -body {
    set dir [scratch keep]
    ::odeladder::testbench::emit quoting $dir $dir $symbols $rcfile $root
    set before [lmap f {tb_quoting.sch quoting.sp} {slurp [file join $dir $f]}]
    set code [catch {::odeladder::testbench::emit nodes_9 $dir $dir $symbols $rcfile $root}]
    set after [lmap f {tb_quoting.sch quoting.sp} {slurp [file join $dir $f]}]
    list $code [expr {$before eq $after}] [entries $dir]
} -result {1 1 {quoting.sp tb_quoting.sch}}

test tb-define-key {a description with an unknown key is refused} -body {
    ::odeladder::testbench::define bad {title {* t} comment {} elements {} control {} extra {}}
} -returnCodes error -result {testbench bad: unknown key 'extra' (known: title, comment, elements, control, params)}

test tb-define-params {a params line that is not '.param NAME=VALUE' is refused when emitted} -body {
    set desc [::odeladder::testbench::description quoting]
    set body [dict create params "\n.param ibscale = 1\n"]
    foreach k {title comment elements control} { dict set body $k \n[dict get $desc $k]\n }
    ::odeladder::testbench::define bad_params $body
    lassign [emit_into bad_params bad_params $symbols] code message left
    list $code $message $left
} -result {1 {testbench bad_params: params line 1 is not '.param NAME=VALUE'} {}}

test tb-define-missing {a description without its control text is refused} -body {
    ::odeladder::testbench::define bad {title {* t} comment {} elements {}}
} -returnCodes error -result {testbench bad: no control}

# The command line: a missing symbol folder and an unknown bench
test tb-cli-no-symbol {emit tb_ports without the cell's symbol exits 1, names it, writes nothing} -body {
    set dir [scratch nosym]
    lassign [odeladder emit tb_ports --out $dir --symbols [file join $dir nosuch]] status out
    list $status [string match "*element xdut: no symbol *nosuch/dvcccta.sym*" $out] [entries $dir]
} -result {1 1 {}}

test tb-cli-unknown {an unknown bench is a usage error (exit 2)} -body {
    lindex [odeladder emit tb_nosuch] 0
} -result 2

foreach d [glob -nocomplain -directory $tmproot *] { file delete -force $d }
cleanupTests
file delete -force $tmproot
