package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches compare.tcl]
set cases [file join $root tests cases compare]
testConstraint pdk [expr {[info exists env(PDK_ROOT)] && [file isdirectory [file join $env(PDK_ROOT) sky130A]]}]

# the cells and figures that a deck names
test compare-1.1 {each instantiated cell is listed once, in deck order} -body {
    otkeep::deck_cells "title\nXa a b 0 th23_1\nXb a b 0 sky130_fd_sc_hd__maj3_1\nXc b a 0 th23_1\nVa a 0 1"
} -result {th23_1 sky130_fd_sc_hd__maj3_1}

test compare-1.2 {a deck with no instance fails} -body {
    otkeep::deck_cells "title\nVa a 0 1\n.end"
} -returnCodes error -result {the deck instantiates no cell}

test compare-1.3 {the figures are the echoed names that end in _ns} -body {
    otkeep::deck_figures [otkeep::read_file [file join $root benches maj3_1.sp] deck]
} -result {th23_1_rise_ns th23_1_fall_ns maj3_1_rise_ns maj3_1_fall_ns}

test compare-1.4 {a deck that echoes no figure fails} -body {
    otkeep::deck_figures "title\necho done\n.end"
} -returnCodes error -result {the deck echoes no figure}

# figures read back from ngspice
test compare-2.1 {a figure that ngspice measured is read} -body {
    set log [otkeep::read_file [file join $cases failed_measure.txt] log]
    otkeep::compare_figures $log good_ns
} -result {good_ns 0.693567}

test compare-2.2 {a figure whose measure failed is printed empty and fails} -body {
    set log [otkeep::read_file [file join $cases failed_measure.txt] log]
    otkeep::compare_figures $log {good_ns bad_ns}
} -returnCodes error -result {figure bad_ns is '', not a positive number}

test compare-2.3 {a figure that was never printed fails} -body {
    otkeep::compare_figures "good_ns = 0.5\n" {good_ns other_ns}
} -returnCodes error -result {figure other_ns was not printed}

test compare-2.4 {a garbled, zero or negative figure fails} -body {
    lmap value {0.5x 0 -0.2} {
        catch {otkeep::compare_figures "good_ns = $value\n" good_ns} message
        set message
    }
} -result {{figure good_ns is '0.5x', not a positive number} {figure good_ns is '0', not a positive number} {figure good_ns is '-0.2', not a positive number}}

test compare-2.5 {a figure printed twice fails} -body {
    otkeep::compare_figures "good_ns = 0.5\ngood_ns = 0.6\n" good_ns
} -returnCodes error -result {figure good_ns was printed more than once}

# the run deck
test compare-3.1 {the model lines, corner and netlists follow the title, ahead of the body} -body {
    set corner [dict create name ss process ss vdd 1.60 temp -40]
    set models {{.param mc_mm_switch=0} {.include /m/ss/nfet.spice}}
    split [otkeep::compare_deck "title\nbody" $corner $models {/x/a.spice /x/b.spice}] \n
} -result {title {.param mc_mm_switch=0} {.include /m/ss/nfet.spice} {.temp -40} {.param vdd=1.60} {.include /x/a.spice} {.include /x/b.spice} body}

test compare-3.2 {a run deck holds the section of the corner's process, line for line, and no .lib} -constraints pdk -body {
    set corner [dict create name ss process ss vdd 1.60 temp -40]
    set models [otkeep::model_lines ss]
    set lines [split [otkeep::compare_deck "title\nbody" $corner $models {}] \n]
    list [expr {[lrange $lines 1 [llength $models]] eq $models}] [lsearch -regexp $lines {^\.lib}] \
        [llength [lsearch -all -regexp $models {/corners/ss\.spice$}]]
} -result {1 -1 1}

cleanupTests
