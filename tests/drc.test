package require tcltest
namespace import tcltest::*

# the Magic scripts of the source cells: the design rule check that make
# source-drc runs, and the extraction that the invariant tests read
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root otkeep common.tcl]
testConstraint magic [expr {[auto_execok magic] ne "" && [info exists env(PDK_ROOT)]}]
set scratch [makeDirectory otkeep-drc]

# one Magic session of a script with the environment given; returns its
# exit status and the lines of its output that start with the prefix
proc magic_run {script prefix variables} {
    global env
    foreach {name value} $variables {
        set env($name) $value
    }
    set rc [catch {exec magic -dnull -noconsole \
        -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $script < /dev/null 2>@1} output options]
    foreach {name value} $variables {
        unset env($name)
    }
    set status [expr {$rc ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [list $status [lsearch -all -inline -glob [split $output \n] $prefix*]]
}

# two met1 squares a gap apart, in GDS
proc met1_pair {gap name} {
    global root scratch
    magic_run [file join $root tests cases drc met1_pair.tcl] met1_pair: \
        [list OTKEEP_GAP $gap OTKEEP_NAME $name OTKEEP_OUT $scratch]
    return [file join $scratch $name.gds]
}

proc drc {gds} {
    global root scratch
    set report [file join $scratch [file rootname [file tail $gds]].txt]
    lassign [magic_run [file join $root checks drc.tcl] drc: [list OTKEEP_GDS $gds OTKEEP_OUT $report]] status lines
    set text [expr {[file exists $report] ? [string trim [otkeep::read_file $report report]] : "no report"}]
    return [list $status $lines [lindex [split $text \n] end]]
}

test drc-1.1 {met1 the rule's 0.14 um apart passes} -constraints magic -body {
    drc [met1_pair 0.14 gap_140]
} -match glob -result {0 {} {gap_140: 0 DRC errors in Magic's drc(full) rules, read from *gap_140.gds}}

test drc-1.2 {met1 0.135 um apart fails, and the report names the rule} -constraints magic -body {
    drc [met1_pair 0.135 gap_135]
} -match glob -result {1 {{drc: * errors, see *gap_135.txt}} {Metal1 spacing < 0.14um (met1.2): * at *}}

test drc-1.3 {a missing layout fails and leaves no report} -constraints magic -body {
    drc [file join $scratch nokit.gds]
} -match glob -result {1 {{drc: no layout *nokit.gds}} {no report}}

test drc-1.4 {a layout that holds no cell of its file's name fails} -constraints magic -body {
    set gds [met1_pair 0.14 gap_other]
    file copy -force $gds [file join $scratch renamed.gds]
    drc [file join $scratch renamed.gds]
} -match glob -result {1 {{drc: *renamed.gds holds no cell renamed}} {no report}}

test drc-2.1 {the extraction of a missing layout fails and writes no netlist} -constraints magic -body {
    set out [file join $scratch nokit.spice]
    lassign [magic_run [file join $root checks extract.tcl] extract: \
        [list OTKEEP_GDS [file join $scratch nokit.gds] OTKEEP_OUT $out]] status lines
    list $status $lines [file exists $out]
} -match glob -result {1 {{extract: no layout *nokit.gds}} 0}

test drc-2.2 {two met1 squares with no pin extract to a netlist with no subcircuit, which the invariant reader refuses} -constraints magic -body {
    set gds [met1_pair 0.14 gap_extract]
    set out [file join $scratch gap_extract.spice]
    lassign [magic_run [file join $root checks extract.tcl] extract: [list OTKEEP_GDS $gds OTKEEP_OUT $out]] status lines
    set text [otkeep::read_file $out netlist]
    list $status $lines [regexp -line {^\.subckt} $text] [regexp -line {^X} $text] \
        [catch {exec tclsh << "source [file join $root checks invariants.tcl]; otkeep::read_netlist {$text} n"} message] \
        [lindex [split $message \n] 0]
} -result {0 {} 0 0 1 {n: can't read line '.end'}}

cleanupTests
