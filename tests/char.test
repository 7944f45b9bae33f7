package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {otkeep/common.tcl otkeep/logic.tcl otkeep/liberty.tcl char/corners.tcl char/arcs.tcl
        char/plan.tcl char/deck.tcl char/results.tcl char/liberty.tcl char/merge.tcl} {
    source [file join $root $part]
}

set cell [otkeep::load_cell [file join $root cells th22_1.tcl]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otkeep-char-[pid]]
file delete -force $scratch
file mkdir $scratch

proc write_text {text path} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a netlist that has only the port line of th22_1
set ports [write_text ".subckt th22_1 A B VGND VNB VPB VPWR Z\n.ends th22_1\n" [file join $scratch th22_1.spice]]
set corners [otkeep::read_corners [file join $root signoff otkeep.limits.toml]]
set plan [otkeep::corner_plan [otkeep::find_corner $corners tt] [list [list $cell $ports]]]

# A log as the deck would echo it, with figures that grow with the table
# indices. Delays in ns are 0.1 + 0.01 i + 0.02 j, and instance d2 is
# 1 ps slower than the rest.
proc fake_log {plan} {
    set vdd [dict get $plan corner vdd]
    set lines {}
    dict for {name info} [dict get $plan cells] {
        dict for {id instance} [dict get $info instances] {
            switch -- [dict get $instance kind] {
                leak {
                    set outputs [lmap output [otkeep::output_pins [dict get $info cell]] {
                        expr {[dict get $instance outputs $output] * $vdd}
                    }]
                    lappend lines "otk leak $name $id [format %g [expr {(3 + [string range $id 1 end]) * 1e-12}]] [join $outputs]"
                }
                cap {
                    set sign [expr {[dict get $instance edge] eq "rise" ? -1 : 1}]
                    lappend lines "otk cap $name $id [format %g [expr {$sign * (4 + [string range $id 1 end]) * 1e-15}]]"
                }
                delay {
                    set final [expr {[dict get $instance out] eq "rise" ? $vdd : 0}]
                    set extra [expr {$id eq "d2" ? 1e-12 : 0}]
                    for {set i 0} {$i < 7} {incr i} {
                        for {set j 0} {$j < 7} {incr j} {
                            set delay [expr {(0.1 + 0.01 * $i + 0.02 * $j) * 1e-9 + $extra}]
                            set slew [expr {(0.05 + 0.03 * $j) * 1e-9}]
                            lappend lines [format "otk delay %s %s %d %d %g %g %g %g" $name $id $i $j \
                                $delay $slew -2e-14 $final]
                        }
                    }
                }
            }
        }
    }
    return [join $lines \n]\n
}

set good [fake_log $plan]

proc replace_line {text pattern replacement} {
    set lines [split $text \n]
    set index [lsearch -glob $lines $pattern]
    if {$index < 0} {
        return -code error "no line $pattern"
    }
    return [join [lreplace $lines $index $index {*}$replacement] \n]
}

proc lib_of {plan log} {
    set results [otkeep::read_results $plan $log]
    otkeep::lib_text $plan $results {th22_1 16.2656}
}

# table of a Liberty text through the reader: {index_1 index_2 values}
proc lib_values {text output related table} {
    set library [otkeep::liberty_parse $text]
    set pin [otkeep::liberty_pin [otkeep::liberty_cell $library th22_1] $output]
    foreach timing [concat [otkeep::liberty_timings $pin] [otkeep::liberty_groups $pin internal_power]] {
        if {[otkeep::liberty_attribute $timing related_pin] eq $related
                && [llength [otkeep::liberty_groups $timing $table]]} {
            set found [otkeep::liberty_table $library [lindex [otkeep::liberty_groups $timing $table] 0]]
            return [dict get $found values]
        }
    }
    return -code error "no $table from $related"
}

# corners
test char-1.1 {corners of the locked limits file} -body {
    lmap corner $corners {dict get $corner name}
} -result {tt ss}

test char-1.2 {a limits file line that is not read is refused} -body {
    set path [write_text "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\nvdd 1.8\n" \
        [file join $scratch garbled.toml]]
    otkeep::read_corners $path
} -returnCodes error -match glob -result {limits */garbled.toml line 6: 'vdd 1.8' is not a key = value line}

test char-1.3 {a corner without vdd is refused} -body {
    set path [write_text "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\n" [file join $scratch novdd.toml]]
    otkeep::read_corners $path
} -returnCodes error -match glob -result {limits */novdd.toml: a corner has no vdd}

test char-1.4 {a missing limits file is refused} -body {
    otkeep::read_corners [file join $scratch none.toml]
} -returnCodes error -match glob -result {limits */none.toml: no such file}

test char-1.5 {a corner of a kit that is not here is refused} -body {
    set path [write_text "\[\[corner\]\]\nname = \"x\"\nprocess = \"nokit\"\nvdd = 1.8\ntemp = 27\n" [file join $scratch nokit.toml]]
    otkeep::read_corners $path
} -returnCodes error -match glob -result {*process 'nokit' is not one of tt ss ff sf fs}

test char-1.6 {the grid of ss runs from 10 ps to 5 ns and 0.5 fF to 0.2548 pF} -body {
    set grid [otkeep::corner_grid [otkeep::find_corner $corners ss]]
    list [format %.6f [lindex [dict get $grid slews] 1]] [format %.1f [lindex [dict get $grid slews] end]] \
        [format %.7f [lindex [dict get $grid loads] 1]] [format %.6f [lindex [dict get $grid loads] end]]
} -result {0.028173 5.0 0.0014131 0.254832}

# the kit's model library
proc with_pdk_root {value body} {
    global env
    set saved [expr {[info exists env(PDK_ROOT)] ? [list $env(PDK_ROOT)] : {}}]
    if {$value eq ""} {
        unset -nocomplain env(PDK_ROOT)
    } else {
        set env(PDK_ROOT) $value
    }
    set failed [catch {uplevel 1 $body} result]
    if {[llength $saved]} {
        set env(PDK_ROOT) [lindex $saved 0]
    } else {
        unset -nocomplain env(PDK_ROOT)
    }
    return [list $failed $result]
}

test char-1.7 {the model library lies under PDK_ROOT} -body {
    lassign [otkeep::model_library] path
    list [file tail $path] [file readable $path]
} -result {sky130.lib.spice 1}

test char-1.8 {no PDK_ROOT, or one without the models, is refused} -body {
    list [with_pdk_root "" {otkeep::model_library}] \
        [with_pdk_root $scratch {otkeep::model_library}]
} -result [list {1 {PDK_ROOT is not set}} [list 1 "no models at [file join $scratch sky130A libs.tech combined sky130.lib.spice]"]]

# states and arcs of th22_1
test char-2.1 {th22_1 has six states, two of each hysteresis vector} -body {
    set walk [otkeep::walk_states $cell]
    lsort [lmap key [dict keys [dict get $walk states]] {otkeep::state_when {*}$key}]
} -result {!A&!B&!Z !A&B&!Z !A&B&Z A&!B&!Z A&!B&Z A&B&Z}

test char-2.2 {each arc of th22_1 has one side state, the other input at the switching value} -body {
    set timing [otkeep::timing_arcs $cell [otkeep::walk_states $cell]]
    lmap arc [dict get $timing arcs] {
        list [dict get $arc pin] [dict get $arc edge] [dict get $arc out] \
            [otkeep::state_when {*}[lindex [dict get $arc sides] 0]]
    }
} -result {{A fall fall A&!B&Z} {A rise rise !A&B&!Z} {B fall fall !A&B&Z} {B rise rise A&!B&!Z}}

test char-2.3 {both inputs of th22_1 are positive unate} -body {
    dict get [otkeep::timing_arcs $cell [otkeep::walk_states $cell]] senses
} -result {{A Z} positive_unate {B Z} positive_unate}

test char-2.4 {statetable of th22_1} -body {
    otkeep::statetable_rows $cell
} -result {{L L : - : L} {L H : - : N} {H L : - : N} {H H : - : H}}

test char-2.5 {an inverting function gives negative unate arcs} -body {
    set inverter $cell
    dict set inverter function Z {set {!A & !B} hold1 {!A | !B}}
    dict get [otkeep::timing_arcs $inverter [otkeep::walk_states $inverter]] senses
} -result {{A Z} negative_unate {B Z} negative_unate}

test char-2.6 {the hysteresis state is reached through a real input edge} -body {
    set walk [otkeep::walk_states $cell]
    dict get [dict get $walk states] [list {A 1 B 0} {Z 1}] path
} -result {{A 1 B 1} {A 1 B 0}}

# the measurements read
test char-3.1 {a whole log gives a Liberty text and no notes} -body {
    lassign [lib_of $plan $good] text notes
    list [string match "*cell (th22_1)*" $text] $notes
} -result {1 {}}

test char-3.2 {a missing delay line stops the writer} -body {
    lib_of $plan [replace_line $good "otk delay th22_1 d3 4 5 *" {}]
} -returnCodes error -result {ngspice log: 1 measurements missing, the first th22_1 d3 4 5}

test char-3.3 {a delay line without its energy stops the writer} -body {
    lib_of $plan [replace_line $good "otk delay th22_1 d1 0 0 *" [list "otk delay th22_1 d1 0 0 1e-10 5e-11 1.8"]]
} -returnCodes error -match glob -result {ngspice log line *: garbled delay line: otk delay th22_1 d1 0 0 1e-10 5e-11 1.8}

test char-3.4 {a figure that is no number stops the writer} -body {
    lib_of $plan [replace_line $good "otk cap th22_1 c2 *" [list "otk cap th22_1 c2 4.8E-1S"]]
} -returnCodes error -match glob -result {ngspice log line *: '4.8E-1S' is not a number}

test char-3.5 {a failed measurement in the log stops the writer} -body {
    lib_of $plan "Error: measure  d_th22_1_p1_m  trig(TARG) : out of interval\n$good"
} -returnCodes error -result {ngspice log line 1: Error: measure  d_th22_1_p1_m  trig(TARG) : out of interval}

test char-3.6 {a repeated line stops the writer} -body {
    lib_of $plan "$good[lindex [split $good \n] 0]\n"
} -returnCodes error -match glob -result {ngspice log line *: a second delay line for th22_1 d1 0 0}

test char-3.7 {a line of an instance the plan does not have stops the writer} -body {
    lib_of $plan "otk cap th22_1 c99 1e-15\n$good"
} -returnCodes error -match glob -result {ngspice log line 1: no instance 'c99' of cell 'th22_1' in the plan*}

test char-3.8 {an empty log stops the writer} -body {
    lib_of $plan ""
} -returnCodes error -match glob -result {ngspice log: * measurements missing, the first th22_1 *}

# limits of the reader, a case on each side
proc final_at {share} {
    global good plan
    set vdd [dict get $plan corner vdd]
    set line [lsearch -inline -glob [split $good \n] "otk delay th22_1 d2 1 1 *"]
    lib_of $plan [replace_line $good "otk delay th22_1 d2 1 1 *" \
        [list [lreplace $line end end [expr {$vdd * (1 - $share)}]]]]
}

test char-4.1 {a rising output 0.9 % short of its rail at the end of the window is settled} -body {
    llength [final_at 0.009]
} -result 2

test char-4.2 {a rising output 1.1 % short of its rail is not} -body {
    final_at 0.011
} -returnCodes error -match glob -result {*th22_1 Z ends at 1.7802 V, not within 1.0 % of 1.8 V, at slew index 1 and load index 1; the window is too short}

proc leak_output_at {volts} {
    global good plan
    lib_of $plan [replace_line $good "otk leak th22_1 l3 *" [list "otk leak th22_1 l3 6e-12 $volts"]]
}

test char-4.3 {a leakage output 9 % off its rail holds its state} -body {
    llength [leak_output_at 1.638]
} -result 2

test char-4.4 {a leakage output 11 % off its rail has lost its state} -body {
    leak_output_at 1.602
} -returnCodes error -match glob -result {*th22_1 Z sits at 1.602 V in leakage state !A&B&Z, not at 1.8 V}

test char-4.5 {charge of the wrong sign on a rising input is refused} -body {
    set id [lindex [otkeep::instances_of [dict get $plan cells th22_1] cap] 0]
    set edge [dict get $plan cells th22_1 instances $id edge]
    set sign [expr {$edge eq "rise" ? 1 : -1}]
    lib_of $plan [replace_line $good "otk cap th22_1 $id *" [list "otk cap th22_1 $id [expr {$sign * 4e-15}]"]]
} -returnCodes error -match glob -result {*has the wrong sign for a * of *}

# figures picked from several states
test char-5.1 {the slowest of two side states is taken at each point, in either order} -body {
    set results {}
    foreach {id first second} {d1 0.3 0.1 d2 0.2 0.4} {
        dict set results delay [list x $id 0 0] [dict create delay $first slew 1 energy 1]
        dict set results delay [list x $id 0 1] [dict create delay $second slew 2 energy 2]
    }
    set small [dict create grid [dict create slews {1} loads {1 2}]]
    set forward [otkeep::slowest $small $results x {d1 d2}]
    set backward [otkeep::slowest $small $results x {d2 d1}]
    list [dict get $forward {0 0} id] [dict get $forward {0 1} id] \
        [dict get $backward {0 0} id] [dict get $backward {0 1} id]
} -result {d1 d2 d1 d2}

test char-5.2 {the written delay is that of the slower instance} -body {
    lassign [lib_of $plan $good] text
    lindex [lib_values $text Z A cell_rise] 0 0
} -result 0.101000

test char-5.3 {the larger of two quiet edges gives the pin capacitance, in either order} -body {
    set ids {}
    dict for {id instance} [dict get $plan cells th22_1 instances] {
        if {[dict get $instance kind] eq "cap" && [dict get $instance pin] eq "A" && [dict get $instance edge] eq "rise"} {
            lappend ids $id
        }
    }
    lassign $ids first second
    set found {}
    foreach {large small} [list $first $second $second $first] {
        set log [replace_line $good "otk cap th22_1 $large *" [list "otk cap th22_1 $large -9e-15"]]
        set log [replace_line $log "otk cap th22_1 $small *" [list "otk cap th22_1 $small -3.6e-15"]]
        lassign [lib_of $plan $log] text
        regexp {pin \(A\) \{[^\}]*rise_capacitance : (\S+);} $text -> value
        lappend found [llength $ids] $value
    }
    set found
} -result {2 0.00500000 2 0.00500000}

# a 2-of-3 gate, and a 3-of-3 gate whose state with one input high and Z
# high lies three vectors from a start
set th33 $cell
dict set th33 name th33_1
dict set th33 pins C {direction input use signal}
dict set th33 function Z {set {A & B & C} hold1 {A | B | C}}
set th33_ports [write_text ".subckt th33_1 A B C VGND VNB VPB VPWR Z\n.ends th33_1\n" [file join $scratch th33_1.spice]]
set th23 $cell
dict set th23 name th23_1
dict set th23 pins C {direction input use signal}
dict set th23 function Z {set {A&B | B&C | A&C} hold1 {A | B | C}}
set th23_ports [write_text ".subckt th23_1 A B C VGND VNB VPB VPWR Z\n.ends th23_1\n" [file join $scratch th23_1.spice]]

test char-5.4 {the measured edge follows the longest walk of any cell, in either order} -body {
    set corner [otkeep::find_corner $corners tt]
    set first [otkeep::corner_plan $corner [list [list $cell $ports] [list $th33 $th33_ports]]]
    set second [otkeep::corner_plan $corner [list [list $th33 $th33_ports] [list $cell $ports]]]
    list [dict get $plan edge_ns] [dict get $first edge_ns] [dict get $second edge_ns]
} -result {4.0 6.0 6.0}

test char-5.5 {each rise of the 2-of-3 gate has two side states} -body {
    set timing [otkeep::timing_arcs $th23 [otkeep::walk_states $th23]]
    lmap arc [dict get $timing arcs] {
        if {[dict get $arc edge] ne "rise"} continue
        list [dict get $arc pin] [lmap side [dict get $arc sides] {otkeep::state_when {*}$side}]
    }
} -result {{A {!A&!B&C&!Z !A&B&!C&!Z}} {B {!A&!B&C&!Z A&!B&!C&!Z}} {C {!A&B&!C&!Z A&!B&!C&!Z}}}

# tables that are not monotonic in load
test char-6.1 {a delay that falls with load is reported and written as measured} -body {
    set line [lsearch -inline -glob [split $good \n] "otk delay th22_1 d4 2 3 *"]
    set log [replace_line $good "otk delay th22_1 d4 2 3 *" [list [lreplace $line 6 6 1.0e-10]]]
    lassign [lib_of $plan $log] text notes
    list $notes [lindex [lib_values $text Z B cell_rise] 2 3]
} -result {{{th22_1 B to Z cell_rise falls from 0.160000 to 0.100000 between loads 0.00340849 and 0.00889933 pF in row 2}} 0.100000}

test char-6.2 {the check passes a table that only grows} -body {
    otkeep::lib_monotonic {{1 2 3} {1 1 4}} t {1 2 3}
} -result {}

test char-6.3 {the check reports a drop in the last column} -body {
    otkeep::lib_monotonic {{1 2 3} {1 5 4}} t {1 2 3}
} -result {{t falls from 5.00000 to 4.00000 between loads 2.00000 and 3.00000 pF in row 1}}

# energy: half of C V^2 comes off each edge, as in the kit's tables
# The leakage of the fake log is a few pW, under 1e-7 pJ over a window.
test char-7.1 {internal energy of a rise is the supply energy less half of C V^2} -body {
    lassign [lib_of $plan $good] text
    set load [lindex [dict get $plan grid loads] 4]
    set vdd [dict get $plan corner vdd]
    set expected [expr {(2e-14 * $vdd - 0.5 * $load * 1e-12 * $vdd * $vdd) * 1e12}]
    set written [lindex [lib_values $text Z A rise_power] 2 4]
    list [format %.5f $expected] [expr {abs($written - $expected) < 1e-6}]
} -result {-0.00164 1}


# asynchronous pins: clear and preset
set th22r0 [otkeep::load_cell [file join $root cells th22r0_1.tcl]]
set th22r1 [otkeep::load_cell [file join $root cells th22r1_1.tcl]]

test char-8.1 {RESET_B low clears Z of th22r0_1, SET_B low presets Z of th22r1_1} -body {
    list [otkeep::forcing_pins $th22r0] [otkeep::forcing_pins $th22r1] [otkeep::forcing_pins $cell]
} -result {{{RESET_B Z} {0 0}} {{SET_B Z} {0 1}} {}}

test char-8.2 {a pin that forces the output in all but one vector is no clear} -body {
    set near $th22r0
    dict set near function Z hold1 {(A | B) & RESET_B | A & B}
    otkeep::forcing_pins $near
} -result {}

test char-8.3 {a pin that forces a held output in only one held state is no clear} -body {
    set near $th22r0
    dict set near function Z set {A & B & RESET_B}
    dict set near function Z hold1 {A | B}
    otkeep::forcing_pins $near
} -result {}

test char-8.4 {statetables of the reset cells} -body {
    list [otkeep::statetable_rows $th22r0] [otkeep::statetable_rows $th22r1]
} -result {{{L L L : - : L} {L L H : - : L} {L H L : - : L} {L H H : - : N} {H L L : - : L} {H L H : - : N} {H H L : - : L} {H H H : - : H}} {{L L L : - : H} {L L H : - : L} {L H L : - : H} {L H H : - : N} {H L L : - : H} {H L H : - : N} {H H L : - : H} {H H H : - : H}}}

# the timing groups of one pin of a written cell: {timing_type sense tables}
proc pin_groups {text name output related} {
    set library [otkeep::liberty_parse $text]
    set pin [otkeep::liberty_pin [otkeep::liberty_cell $library $name] $output]
    set found {}
    foreach timing [otkeep::liberty_timings $pin] {
        if {[otkeep::liberty_attribute $timing related_pin] ne $related} {
            continue
        }
        set tables {}
        foreach kind {cell_rise rise_transition cell_fall fall_transition} {
            if {[llength [otkeep::liberty_groups $timing $kind]]} {
                lappend tables $kind
            }
        }
        lappend found [list [otkeep::liberty_attribute $timing timing_type] \
            [otkeep::liberty_attribute $timing timing_sense] $tables]
    }
    return $found
}

# a plan and a whole fake log of one reset cell, written as Liberty
proc reset_lib {reset_cell} {
    global scratch corners
    set name [dict get $reset_cell name]
    set ports [write_text ".subckt $name A B [lindex [otkeep::input_pins $reset_cell] 2] VGND VNB VPB VPWR Z\n.ends $name\n" \
        [file join $scratch $name.spice]]
    set reset_plan [otkeep::corner_plan [otkeep::find_corner $corners tt] [list [list $reset_cell $ports]]]
    set results [otkeep::read_results $reset_plan [fake_log $reset_plan]]
    lindex [otkeep::lib_text $reset_plan $results [list $name 16.2656]] 0
}

test char-8.5 {th22r0_1: a clear group for the fall of RESET_B and a combinational group for its rise} -body {
    set text [reset_lib $th22r0]
    list [pin_groups $text th22r0_1 Z RESET_B] [pin_groups $text th22r0_1 Z A]
} -result {{{clear positive_unate {cell_fall fall_transition}} {combinational positive_unate {cell_rise rise_transition}}} {{combinational positive_unate {cell_rise rise_transition cell_fall fall_transition}}}}

test char-8.6 {th22r1_1: a preset group for the fall of SET_B and a combinational group for its rise} -body {
    pin_groups [reset_lib $th22r1] th22r1_1 Z SET_B
} -result {{preset negative_unate {cell_rise rise_transition}} {combinational negative_unate {cell_fall fall_transition}}}

test char-8.7 {the reset pin keeps one internal_power group with both edges} -body {
    set library [otkeep::liberty_parse [reset_lib $th22r0]]
    set pin [otkeep::liberty_pin [otkeep::liberty_cell $library th22r0_1] Z]
    set found {}
    foreach power [otkeep::liberty_groups $pin internal_power] {
        if {[otkeep::liberty_attribute $power related_pin] eq "RESET_B"} {
            lappend found [list [llength [otkeep::liberty_groups $power rise_power]] [llength [otkeep::liberty_groups $power fall_power]]]
        }
    }
    set found
} -result {{1 1}}

# the two decks of one cell
set states_lines [split [otkeep::deck_text $plan states] \n]
set tables_lines [split [otkeep::deck_text $plan tables] \n]
set deck_lines [concat $states_lines $tables_lines]

test char-9.1 {each deck includes the files of the kit's section and names no .lib} -body {
    set models [otkeep::model_lines tt]
    list [expr {[lrange $states_lines 1 [llength $models]] eq $models}] \
        [expr {[lrange $tables_lines 1 [llength $models]] eq $models}] \
        [llength [lsearch -all -regexp $deck_lines {^\.lib\s}]]
} -result {1 1 0}

# tran lines as {step stop largest} in ns
proc tran_runs {lines} {
    set runs {}
    foreach line $lines {
        if {[regexp {^tran (\S+) (\S+) 0 (\S+)$} $line -> step stop largest]} {
            lappend runs [list [expr {$step * 1e9}] [expr {$stop * 1e9}] [expr {$largest * 1e9}]]
        }
    }
    return $runs
}

# indices of the runs whose largest step is their first, and the count of
# those whose largest step is a fiftieth of the window
proc run_steps {runs} {
    set forced {}
    set free 0
    foreach run $runs index [lsearch -all $runs *] {
        lassign $run step stop largest
        if {abs($largest - $step) < 1e-9 * $step} {
            lappend forced $index
        } elseif {abs($largest - $stop / 50.0) < 1e-6 * $largest} {
            incr free
        }
    }
    list $forced $free
}

test char-9.2 {capacitance runs force their step, and table runs leave it free up to a fiftieth of the window} -body {
    set info [dict get $plan cells th22_1]
    set size [otkeep::pool_size $info states]
    set rounds [expr {([llength [otkeep::instances_of $info cap]] + $size - 1) / $size}]
    list $rounds [llength [tran_runs $states_lines]] {*}[run_steps [tran_runs $states_lines]] \
        [llength [tran_runs $tables_lines]] {*}[run_steps [tran_runs $tables_lines]]
} -result {2 2 {0 1} 0 49 {} 49}

test char-9.3 {the transients of each deck keep every vector that a measurement reads} -body {
    set found {}
    foreach lines [list $states_lines $tables_lines] {
        set kept {}
        set read {}
        foreach line $lines {
            if {[string match "save *" $line]} {
                lappend kept {*}[lrange $line 1 end]
            }
            if {[string match "meas *" $line] || [string match "let e_*" $line]} {
                lappend read {*}[regexp -all -inline {[vi]\([a-z0-9_]+\)} $line]
            }
        }
        set read [lsort -unique $read]
        lappend found [llength $read] [llength [lmap vector $read {if {$vector in $kept} continue; set vector}]]
    }
    set found
} -result {8 0 12 0}

test char-9.4 {the operating point keeps the default tolerances and the transients run tighter} -body {
    set op [lsearch -exact $states_lines op]
    set option [lsearch -glob $states_lines "option gmin=1e-12 *"]
    set first [lsearch -glob $states_lines "tran *"]
    list [expr {$op < $option && $option < $first}] [lrange [lindex $states_lines $option] 1 end] \
        [lsearch -all -glob [lrange $states_lines 0 $op] "*reltol*"] \
        [lsearch -all -exact $tables_lines op] \
        [lrange [lindex $tables_lines [lsearch -glob $tables_lines "option gmin=1e-12 *"]] 1 end]
} -result {1 {gmin=1e-12 reltol=1e-5 trtol=1} {} {} {gmin=1e-12 reltol=1e-5 trtol=1}}

# the waves of one slot's input in the first table run: {level before the
# edge, number of points}
proc table_wave {lines slot pin} {
    set line [lsearch -inline -glob $lines "alter @vth22_1_p${slot}_[string tolower $pin]\\\[pwl\\\] = *"]
    regexp {\[ (.*) \]$} $line -> points
    list [lindex $points 1] [llength $points]
}

test char-9.5 {table runs start each instance at its side vector, with its held output as a nodeset} -body {
    set info [dict get $plan cells th22_1]
    set found {}
    set slot 0
    foreach id [otkeep::instances_of $info delay] {
        incr slot
        set instance [dict get $info instances $id]
        set side [lindex [dict get $instance path] end]
        set moved [dict get $instance pin]
        set waves {}
        foreach pin {A B} {
            lassign [table_wave $tables_lines $slot $pin] level count
            lappend waves [expr {$level == [dict get $side $pin] * 1.8}] [expr {$count == ($pin eq $moved ? 6 : 2)}]
        }
        set nodeset [lsearch -inline -glob $tables_lines ".nodeset *"]
        set wanted "v(th22_1_p${slot}_z)=[expr {[dict get $instance outputs Z] * 1.8}]"
        lappend found [concat $waves [expr {$wanted in [lrange $nodeset 1 end]}]]
    }
    lsort -unique $found
} -result {{1 1 1 1 1}}

test char-9.6 {a table run's edge comes just after the operating point, and the capacitance runs' after the longest walk} -body {
    set edges {}
    foreach lines [list $states_lines $tables_lines] key {from td} {
        set line [lsearch -inline -glob $lines "meas tran * $key=*"]
        regexp "$key=(\\S+)" $line -> at
        lappend edges [format %.4f [expr {$at * 1e9}]]
    }
    list $edges [dict get $plan edge_ns] $otkeep::table_edge_ns
} -result {{4.0000 0.0990} 4.0 0.1}

test char-9.7 {a deck part other than states and tables is refused} -body {
    otkeep::deck_text $plan leakage
} -returnCodes error -result {deck part 'leakage' is neither states nor tables}

# Parts of a library of several cells, as char/char.tcl would write them
# one cell at a time: the header and one cell group each, by cell name.
proc split_lib {text} {
    set starts [regexp -all -indices -inline "\n\n  cell \\(" $text]
    set header [string range $text 0 [expr {[lindex $starts 0 0] - 1}]]
    set parts {}
    foreach start $starts next [lrange $starts 1 end] {
        set from [lindex $start 0]
        set to [expr {$next eq "" ? [string length $text] - 4 : [lindex $next 0] - 1}]
        set group [string range $text $from $to]
        regexp {cell \(([^)]*)\)} $group -> name
        dict set parts $name "$header$group\n\}\n"
    }
    return $parts
}

proc cells_of {text} {
    lmap match [regexp -all -inline -line {^  cell \(([^)]*)\)} $text] {
        if {[string match "  cell*" $match]} continue
        set match
    }
}

set committed [otkeep::read_file [file join $root lib otkeep_tt.lib] "Liberty"]
set parts [split_lib $committed]

test char-10.1 {the parts of the committed tt Liberty merge back into the same bytes} -body {
    list [dict keys $parts] [expr {[otkeep::lib_merge $parts] eq $committed}]
} -result {{th22_1 th22r0_1 th22r1_1 th23_1 drlatr_1 th33_1 th22_2 th24_1} 1}

test char-10.2 {cells come in the order given, and the same order gives the same bytes} -body {
    set reversed {}
    foreach name [lreverse [dict keys $parts]] {
        dict set reversed $name [dict get $parts $name]
    }
    set text [otkeep::lib_merge $reversed]
    list [cells_of $text] [expr {$text eq [otkeep::lib_merge $reversed]}] [expr {$text eq $committed}]
} -result {{th24_1 th22_2 th33_1 drlatr_1 th23_1 th22r1_1 th22r0_1 th22_1} 1 0}

test char-10.3 {a part whose header differs from the first is refused, in either order} -body {
    set other [string map {"nom_temperature : 27;" "nom_temperature : 28;"} [dict get $parts th22r0_1]]
    list [catch {otkeep::lib_merge [dict create a [dict get $parts th22_1] b $other]} first] $first \
        [catch {otkeep::lib_merge [dict create b $other a [dict get $parts th22_1]]} second] $second
} -result {1 {library b: its header differs from that of a} 1 {library a: its header differs from that of b}}

test char-10.4 {a part with two cells is refused} -body {
    set two [otkeep::lib_merge [dict create a [dict get $parts th22_1] b [dict get $parts th23_1]]]
    list [catch {otkeep::lib_merge [dict create both $two]} message] $message
} -result {1 {library both: more than one cell group}}

test char-10.5 {a cell that comes twice is refused} -body {
    list [catch {otkeep::lib_merge [dict create a [dict get $parts th22_1] b [dict get $parts th22_1]]} message] $message
} -result {1 {library b: cell th22_1 comes a second time}}

test char-10.6 {a part cut short, one with no cell, and no part at all are refused} -body {
    set short [string range [dict get $parts th22_1] 0 end-2]
    set header [string range $committed 0 [string first "\n\n  cell (" $committed]]
    list [catch {otkeep::lib_merge [dict create short $short]} first] $first \
        [catch {otkeep::lib_merge [dict create none "$header\}\n"]} second] $second \
        [catch {otkeep::lib_merge {}} third] $third
} -result {1 {library short: does not end with the close of its cell and its library} 1 {library none: no cell group} 1 {no library to merge}}

test char-10.10 {a garbled cell line, and a part with no header beside one with a header, are refused} -body {
    set garbled [string map {"  cell (th22_1) \{" "  cell (th22_1 \{"} [dict get $parts th22_1]]
    set bare [string range [dict get $parts th22r0_1] [string first "\n\n  cell (" [dict get $parts th22r0_1]] end]
    list [catch {otkeep::lib_merge [dict create garbled $garbled]} first] $first \
        [catch {otkeep::lib_merge [dict create bare $bare whole [dict get $parts th22_1]]} second] $second
} -result {1 {library garbled: garbled cell group} 1 {library whole: its header differs from that of bare}}

# the command lines of the characteriser and the merge
proc run_tool {args} {
    global root
    set status [catch {exec tclsh {*}$args 2>@1} output]
    set lines [split $output \n]
    if {$status && [lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    return [list $status [lindex $lines end]]
}

test char-10.7 {the merge refuses too few arguments, a missing part and a part named twice} -body {
    set part [write_text [dict get $parts th22_1] [file join $scratch parts th22_1.lib]]
    set out [file join $scratch parts out.lib]
    list [run_tool [file join $root char merge.tcl] $out] \
        [run_tool [file join $root char merge.tcl] $out [file join $scratch parts none.lib]] \
        [run_tool [file join $root char merge.tcl] $out $part $part] [file exists $out]
} -result [list {1 {merge: usage: tclsh char/merge.tcl OUT.lib PART.lib ...}} \
    [list 1 "merge: library [file join $scratch parts none.lib]: no such file"] \
    [list 1 "merge: library [file join $scratch parts th22_1.lib] is named twice"] 0]

test char-10.8 {the merge of one part writes that part} -body {
    set part [write_text [dict get $parts th22r1_1] [file join $scratch parts th22r1_1.lib]]
    set out [file join $scratch parts one.lib]
    list [run_tool [file join $root char merge.tcl] $out $part] \
        [expr {[otkeep::read_file $out out] eq [dict get $parts th22r1_1]}]
} -result {{0 {}} 1}

test char-10.9 {the characteriser takes a corner, a cell, an output and a limits file, and refuses others before ngspice} -body {
    set out [file join $scratch parts char.lib]
    list [run_tool [file join $root char char.tcl] tt th22_1] \
        [run_tool [file join $root char char.tcl] ff th22_1 $out] \
        [run_tool [file join $root char char.tcl] ff_hot th22_1 $out signoff/otkeep.limits.toml] \
        [run_tool [file join $root char char.tcl] ff_hot th22_1 $out signoff/none.limits.toml] \
        [run_tool [file join $root char char.tcl] tt th22_1 $out signoff/otkeep.limits.toml extra] \
        [run_tool [file join $root char char.tcl] tt th99_1 $out] [file exists $out]
} -result [list {1 {char: usage: tclsh char/char.tcl CORNER CELL OUT.lib ?LIMITS?}} \
    {1 {char: corner 'ff' is not in the limits file (it has tt, ss)}} \
    {1 {char: corner 'ff_hot' is not in the limits file (it has tt, ss)}} \
    {1 {char: limits signoff/none.limits.toml: no such file}} \
    {1 {char: usage: tclsh char/char.tcl CORNER CELL OUT.lib ?LIMITS?}} \
    {1 {char: cell cells/th99_1.tcl: no such file}} 0]

# sections of a model library
set case_root [file join $root tests cases models]
set case_library [file join $case_root sky130A libs.tech combined]

test char-11.1 {the kit's tt and ss sections give their own parameters and only files that exist} -body {
    set found {}
    foreach process {tt ss} {
        set lines [otkeep::model_lines $process]
        set includes [lmap line $lines {
            if {![string match ".include *" $line]} continue
            lindex $line 1
        }]
        lappend found [file tail [lindex $includes 0]] \
            [llength [lmap path $includes {if {[file readable $path]} continue; set path}]]
    }
    set found
} -result {parameters_fet_tt.spice 0 parameters_fet_ss.spice 0}

test char-11.2 {a section gives its parameters and its includes with their paths made whole} -body {
    with_pdk_root $case_root {otkeep::model_lines good}
} -result [list 0 [list {.param MC_MM_SWITCH=0} \
    ".include [file join $case_library continuous parameters.spice]" \
    ".include [file join $case_library continuous models.spice]"]]

test char-11.3 {a section that names another library is refused} -body {
    with_pdk_root $case_root {otkeep::model_lines nested}
} -result [list 1 "model library [file join $case_library sky130.lib.spice] line 15: '.lib ../other.lib.spice tt' in section nested is neither .include nor .param"]

test char-11.4 {a section that includes a missing file is refused} -body {
    with_pdk_root $case_root {otkeep::model_lines missing}
} -result [list 1 "model library [file join $case_library sky130.lib.spice] line 20: section missing includes [file join $case_library continuous no_such_file.spice], which can't be read"]

test char-11.5 {an empty section, one closed under another name, one never closed and a missing one are refused} -body {
    set path [file join $case_library sky130.lib.spice]
    list [with_pdk_root $case_root {otkeep::model_lines empty}] \
        [with_pdk_root $case_root {otkeep::model_lines wrong_end}] \
        [with_pdk_root $case_root {otkeep::model_lines unclosed}] \
        [with_pdk_root $case_root {otkeep::model_lines ff}]
} -result [list [list 1 "model library [file join $case_library sky130.lib.spice]: section empty includes no models"] \
    [list 1 "model library [file join $case_library sky130.lib.spice] line 29: section wrong_end ends with '.endl good'"] \
    [list 1 "model library [file join $case_library sky130.lib.spice]: section unclosed has no .endl"] \
    [list 1 "model library [file join $case_library sky130.lib.spice]: no section ff"]]

file delete -force $scratch
# cells of more than one output: drlatr_1's two stored rails and ko
set drlatr [otkeep::load_cell [file join $root cells drlatr_1.tcl]]

test char-12.1 {ko, whose hold1 is 0, stores nothing; the rails and Z are stored, each in its own node} -body {
    list [otkeep::stored_outputs $drlatr] [otkeep::combinational $drlatr ko] \
        [otkeep::state_nodes $drlatr] [otkeep::state_nodes $cell]
} -result {{t_q f_q} 1 {t_q IQ_t_q f_q IQ_f_q} {Z IQ}}

test char-12.2 {statetable of drlatr_1: one row per legal vector, each rail set, held or cleared} -body {
    otkeep::statetable_rows $drlatr
} -result {{L L L L : - - : L L} {L L L H : - - : L L} {L L H L : - - : L L} {L L H H : - - : N L} {L H L L : - - : L L} {L H L H : - - : L L} {L H H L : - - : N N} {L H H H : - - : H N} {H L L L : - - : L L} {H L H L : - - : L N} {H H L L : - - : L L} {H H H L : - - : N H}}

test char-12.3 {an output whose next level reads another's held level takes a row per held state} -body {
    set pair [dict create name pair_1 pins {A {direction input use signal} Y {direction output use signal} Z {direction output use signal}} \
        function {Z {set A hold1 A} Y {set {A & Z} hold1 1}}]
    otkeep::statetable_rows $pair
} -result {{L : - - : L N} {H : L L : H L} {H : L H : H H} {H : H L : H H} {H : H H : H H}}

test char-12.4 {a cell whose every output follows its set term alone has no statetable} -body {
    set gate [dict create name gate_1 pins {A {direction input use signal} Y {direction output use signal}} \
        function {Y {set {!A} hold1 0}}]
    otkeep::statetable_rows $gate
} -returnCodes error -result {cell gate_1: no output is stored, so there is no statetable}

test char-12.5 {RESET_B low clears both rails of drlatr_1 and presets ko} -body {
    otkeep::forcing_pins $drlatr
} -result {{RESET_B t_q} {0 0} {RESET_B f_q} {0 0} {RESET_B ko} {0 1}}

test char-12.6 {Liberty functions: a stored output reads its node, ko the nodes of both rails} -body {
    set nodes [otkeep::state_nodes $drlatr]
    set mixed [dict create function {Y {set {A ^ B & !C | D} hold1 0}}]
    list [otkeep::lib_function $drlatr t_q $nodes] [otkeep::lib_function $drlatr ko $nodes] \
        [otkeep::lib_function $cell Z [otkeep::state_nodes $cell]] [otkeep::lib_function $mixed Y {}]
} -result {IQ_t_q {!(IQ_t_q | IQ_f_q)} IQ {((A ^ (B & !(C))) | D)}}

test char-12.7 {an arc to one rail is timed once for each state of that rail, whatever the other rail holds} -body {
    set timing [otkeep::timing_arcs $drlatr [otkeep::walk_states $drlatr]]
    set found {}
    foreach arc [dict get $timing arcs] {
        if {[dict get $arc pin] eq "t_d" && [dict get $arc edge] eq "rise"} {
            lappend found [list [dict get $arc output] [llength [dict get $arc sides]]]
        }
    }
    set found
} -result {{ko 1} {t_q 1}}

test char-12.8 {an arc to ko is timed for each state of both rails that the edge moves} -body {
    set timing [otkeep::timing_arcs $drlatr [otkeep::walk_states $drlatr]]
    set found {}
    foreach arc [dict get $timing arcs] {
        if {[dict get $arc pin] eq "ki" && [dict get $arc output] eq "ko"} {
            lappend found [list [dict get $arc edge] [lmap side [dict get $arc sides] {otkeep::state_when {*}$side}]]
        }
    }
    set found
} -result {{fall {!f_d&ki&RESET_B&!t_d&!t_q&f_q&!ko !f_d&ki&RESET_B&!t_d&t_q&!f_q&!ko !f_d&ki&RESET_B&!t_d&t_q&f_q&!ko}} {rise {!f_d&!ki&RESET_B&t_d&!t_q&!f_q&ko f_d&!ki&RESET_B&!t_d&!t_q&!f_q&ko}}}

# the Liberty of drlatr_1 from a whole fake log
proc drlatr_lib {} {
    global scratch corners drlatr
    set ports [write_text ".subckt drlatr_1 RESET_B VGND VNB VPB VPWR f_d f_q ki ko t_d t_q\n.ends drlatr_1\n" \
        [file join $scratch drlatr_1.spice]]
    set drlatr_plan [otkeep::corner_plan [otkeep::find_corner $corners tt] [list [list $drlatr $ports]]]
    set results [otkeep::read_results $drlatr_plan [fake_log $drlatr_plan]]
    lindex [otkeep::lib_text $drlatr_plan $results {drlatr_1 40.0384}] 0
}

test char-12.9 {drlatr_1's Liberty: a statetable of both rails, ko as their NOR, and RESET_B clearing the rails and presetting ko} -body {
    set text [drlatr_lib]
    set library [otkeep::liberty_parse $text]
    set lib_cell [otkeep::liberty_cell $library drlatr_1]
    set table [lindex [otkeep::liberty_groups $lib_cell statetable] 0]
    list [dict get $table args] \
        [lmap pin {t_q f_q ko} {otkeep::liberty_attribute [otkeep::liberty_pin $lib_cell $pin] state_function}] \
        [pin_groups $text drlatr_1 t_q RESET_B] [pin_groups $text drlatr_1 ko RESET_B]
} -result {{{f_d ki RESET_B t_d} {IQ_t_q IQ_f_q}} {IQ_t_q IQ_f_q {!(IQ_t_q | IQ_f_q)}} {{clear positive_unate {cell_fall fall_transition}} {combinational positive_unate {cell_rise rise_transition}}} {{preset negative_unate {cell_rise rise_transition}} {combinational negative_unate {cell_fall fall_transition}}}}

test char-12.10 {a stored output names its node in state_function and internal_node, ko reads both nodes in state_function alone} -body {
    set nodes [otkeep::state_nodes $drlatr]
    list [otkeep::lib_function_lines $drlatr t_q $nodes] [otkeep::lib_function_lines $drlatr ko $nodes]
} -result {{{      state_function : "IQ_t_q";} {      internal_node : "IQ_t_q";}} {{      state_function : "!(IQ_t_q | IQ_f_q)";}}}

test char-12.11 {an output that reads only input pins keeps function} -body {
    set mixed [dict create function {Y {set {!A & B} hold1 0}}]
    otkeep::lib_function_lines $mixed Y {}
} -result {{      function : "(!(A) & B)";}}

test char-12.12 {no output of a written cell has a function that names a statetable node} -body {
    set text [drlatr_lib]
    set library [otkeep::liberty_parse $text]
    set lib_cell [otkeep::liberty_cell $library drlatr_1]
    set found {}
    foreach pin {t_q f_q ko} {
        lappend found [llength [otkeep::liberty_find [otkeep::liberty_pin $lib_cell $pin] simple function]]
    }
    list $found [otkeep::liberty_attribute [otkeep::liberty_pin $lib_cell t_q] internal_node] \
        [llength [otkeep::liberty_find [otkeep::liberty_pin $lib_cell ko] simple internal_node]]
} -result {{0 0 0} IQ_t_q 0}

cleanupTests
