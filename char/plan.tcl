# the characterisation plan of one corner: grid, instances and times

# Table end points of sky130_fd_sc_hd__and2_1 in the kit's Liberty of the
# nearest kit corner (its output inverter is the size of th22_1's). Both axes
# run geometrically from 10 ps and 0.5 fF to these values in seven points, as
# the kit's do. sf and fs have no kit Liberty and take the tt grid.
namespace eval otkeep {
    variable grid_ends {
        tt      {slew 1.5 load 0.1583962 from "tt_025C_1v80"}
        ss      {slew 5.0 load 0.2548320 from "ss_n40C_1v60"}
        ff_cold {slew 1.5 load 0.2105810 from "ff_n40C_1v95"}
        ff_hot  {slew 1.5 load 0.2279760 from "ff_100C_1v95"}
        sf_cold {slew 1.5 load 0.1583962 from "tt_025C_1v80"}
        sf_hot  {slew 1.5 load 0.1583962 from "tt_025C_1v80"}
        fs_cold {slew 1.5 load 0.1583962 from "tt_025C_1v80"}
        fs_hot  {slew 1.5 load 0.1583962 from "tt_025C_1v80"}
    }
    variable grid_points 7
    variable grid_slew_min 0.01
    variable grid_load_min 0.0005

    # precondition edges: a fast ramp, then time for internal nodes to settle
    variable step_ramp_ns 0.05
    variable step_ns 2.0
    # the middle slew, at which pin capacitance is taken
    variable cap_slew_index 3
    # the slews of the recovery and removal tables, of both pins: the first,
    # middle and last of the grid, three by three as the kit's are
    variable constraint_indices {0 3 6}
}

proc otkeep::geometric {low high count} {
    set points {}
    for {set k 0} {$k < $count} {incr k} {
        lappend points [expr {$low * pow($high / $low, double($k) / ($count - 1))}]
    }
    return $points
}

proc otkeep::corner_grid {corner} {
    variable grid_ends
    variable grid_points
    variable constraint_indices
    variable grid_slew_min
    variable grid_load_min
    set name [dict get $corner name]
    if {![dict exists $grid_ends $name]} {
        fail "corner '$name' has no table grid (known: [join [dict keys $grid_ends] {, }])"
    }
    set ends [dict get $grid_ends $name]
    set slews [geometric $grid_slew_min [dict get $ends slew] $grid_points]
    return [dict create slews $slews \
        loads [geometric $grid_load_min [dict get $ends load] $grid_points] \
        constraint_slews [lmap index $constraint_indices {lindex $slews $index}] \
        from [dict get $ends from]]
}

# port order of the .subckt line of an extracted netlist
proc otkeep::subckt_ports {path name} {
    set text [read_file $path "extracted netlist"]
    set text [regsub -all {\n\+} $text { }]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> found ports]} {
            if {$found eq $name} {
                return [regexp -all -inline {\S+} $ports]
            }
        }
    }
    fail "extracted netlist $path: no .subckt $name"
}

# Instances of one cell: one per arc and side state, one per reachable state
# for leakage, one per race of an asynchronous pin's release against a data
# edge and one per quiet input edge for pin capacitance. Each carries
# the input vectors that bring it to its state, the pin that moves last and
# the measurement that it is for.
proc otkeep::cell_instances {cell} {
    set walk [walk_states $cell]
    set timing [timing_arcs $cell $walk]
    set quiet [quiet_edges $cell $walk]
    set states [dict get $walk states]
    set instances {}

    set number 0
    foreach arc [dict get $timing arcs] {
        foreach side [dict get $arc sides] {
            dict set instances d[incr number] [dict create kind delay \
                path [dict get $states $side path] outputs [dict get $states $side outputs] \
                pin [dict get $arc pin] edge [dict get $arc edge] \
                output [dict get $arc output] out [dict get $arc out] \
                when [state_when {*}$side]]
        }
    }

    set number 0
    foreach key [lsort -dictionary [dict keys $states]] {
        set state [dict get $states $key]
        dict set instances l[incr number] [dict create kind leak \
            path [list [dict get $state vector]] outputs [dict get $state outputs] \
            when [state_when {*}$key]]
    }

    set number 0
    foreach race [reset_races $cell] {
        dict set instances r[incr number] [dict merge $race [dict create kind race \
            path [list [dict get $race vector]] when [state_when [dict get $race vector] [dict get $race outputs]]]]
    }

    set number 0
    foreach key [lsort -dictionary [dict keys $quiet]] {
        lassign $key pin edge
        foreach side [dict get $quiet $key] {
            dict set instances c[incr number] [dict create kind cap \
                path [dict get $states $side path] outputs [dict get $states $side outputs] \
                pin $pin edge $edge when [state_when {*}$side]]
        }
    }
    # a cell that stores nothing, as the kit's gates, has no statetable
    set statetable {}
    if {[llength [stored_outputs $cell]]} {
        set statetable [statetable_rows $cell]
    }
    return [dict create instances $instances senses [dict get $timing senses] \
        statetable $statetable]
}

# the whole plan of a corner; cells is a list of {dict extracted-path}
proc otkeep::corner_plan {corner cells} {
    variable cap_slew_index
    set grid [corner_grid $corner]
    set plan [dict create corner $corner grid $grid cells {}]
    foreach entry $cells {
        lassign $entry cell extracted
        set name [dict get $cell name]
        set info [cell_instances $cell]
        dict set info cell $cell
        dict set info extracted $extracted
        dict set info ports [subckt_ports $extracted $name]
        foreach pin [dict keys [dict get $cell pins]] {
            if {$pin ni [dict get $info ports]} {
                fail "extracted netlist $extracted: .subckt $name has no port $pin"
            }
        }
        dict set plan cells $name $info
    }
    dict set plan cap_slew [lindex [dict get $grid slews] $cap_slew_index]
    return $plan
}
