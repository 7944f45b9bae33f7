# tclsh benches/margins.tcl OUT_FOLDER CELL.tcl ...
#
# Writes the hysteresis, hold and glitch decks of the given cells into
# OUT_FOLDER. The input walks and the expected outputs come from each cell's
# function entry, and the probed nodes from its state entry, so a deck
# never reads the circuit that it judges.

namespace eval otkeep {
    variable home [file dirname [file dirname [file normalize [info script]]]]

    # walk timing: every input edge is a full-swing ramp, and outputs are
    # sampled just before the next edge
    variable step_ns 2.0
    variable ramp_ns 0.15
    variable sample_ns 1.9
    # an output is right when it is within this share of vdd of its value
    variable rail_share 0.1

    # hold and glitch; the hold is timed from when the keeper has restored
    # the node after the last input edge, so that what it measures is leakage
    variable hold_ms 1.0
    variable hold_settle_ns 1000.0
    variable charge_fc 5.0
    variable tau_rise_ps 5.0
    variable tau_fall_ps 50.0
    variable glitch_window_ns 5.0
    variable load_ff 10.0

    # A cell with more data inputs than this walks each weak order of a
    # rise once and each of a fall once, paired, rather than every pair of
    # them: th24_1's four inputs have 75 weak orders, and their 5,625 pairs
    # alone would make the deck 77 us long against 1.8 us.
    variable crossed_inputs 3
}

foreach part {otkeep/common.tcl otkeep/logic.tcl char/arcs.tcl} {
    source [file join $otkeep::home $part]
}

# Reset inputs, each with its active level: the input pins at one level of
# which every output is known whatever the other inputs and the held
# values, read from the function entry alone, so that a fault in the
# devices leaves the decks as they are. A pin known at both levels drives
# the outputs as data does.
proc otkeep::control_pins {cell} {
    set unknown {}
    foreach output [dict keys [dict get $cell function]] {
        dict set unknown $output x
    }
    set vectors [legal_vectors $cell]
    set controls {}
    foreach pin [input_pins $cell] {
        set levels {}
        foreach level {0 1} {
            set forced 1
            set seen 0
            foreach vector $vectors {
                if {[dict get $vector $pin] != $level} {
                    continue
                }
                set seen 1
                if {![definite [settle $cell $vector $unknown]]} {
                    set forced 0
                    break
                }
            }
            if {$seen && $forced} {
                lappend levels $level
            }
        }
        if {[llength $levels] == 1} {
            dict set controls $pin [lindex $levels 0]
        }
    }
    return $controls
}

# State node of each stored output: the gate net of the output device
# that drives the pin. The node is the inverse of the output.
proc otkeep::state_nodes {cell} {
    set name [dict get $cell name]
    set nodes {}
    foreach node [dict get $cell state] {
        set driven {}
        dict for {device info} [dict get $cell devices] {
            if {[dict get $info role] eq "output" && [dict get $info g] eq $node
                    && [dict exists $cell pins [dict get $info d]]} {
                lappend driven [dict get $info d]
            }
        }
        set driven [lsort -unique $driven]
        if {[llength $driven] != 1} {
            fail "cell $name: state node $node drives [llength $driven] output pins through output devices, not one"
        }
        set output [lindex $driven 0]
        if {![dict exists $cell function $output]} {
            fail "cell $name: state node $node drives $output, which has no function entry"
        }
        if {[dict get $cell function $output hold1] eq "0"} {
            fail "cell $name: state node $node drives $output, which holds nothing"
        }
        dict set nodes $output $node
    }
    if {![dict size $nodes]} {
        fail "cell $name: no state node"
    }
    return $nodes
}

# whether no reset input of controls is at its active level in vector
proc otkeep::idle {controls vector} {
    dict for {pin level} $controls {
        if {[dict get $vector $pin] == $level} {
            return 0
        }
    }
    return 1
}

# every ordered partition of items into blocks that move together
proc otkeep::weak_orders {items} {
    if {![llength $items]} {
        return [list {}]
    }
    set orders {}
    set count [llength $items]
    for {set code 1} {$code < (1 << $count)} {incr code} {
        set first {}
        set rest {}
        foreach item $items position [lsearch -all $items *] {
            if {($code >> $position) & 1} {
                lappend first $item
            } else {
                lappend rest $item
            }
        }
        foreach tail [weak_orders $rest] {
            lappend orders [concat [list $first] $tail]
        }
    }
    return $orders
}

# every subset of items that is not empty, smallest first
proc otkeep::subsets {items} {
    set found {}
    set count [llength $items]
    for {set code 1} {$code < (1 << $count)} {incr code} {
        set subset {}
        foreach item $items position [lsearch -all $items *] {
            if {($code >> $position) & 1} {
                lappend subset $item
            }
        }
        lappend found $subset
    }
    return [lsort -command {apply {{a b} {expr {[llength $a] - [llength $b]}}}} $found]
}

# vector with the listed pins set to value
proc otkeep::with_pins {vector pins value} {
    foreach pin $pins {
        dict set vector $pin $value
    }
    return $vector
}

# The rise and fall orders of one set of inputs that the walk takes, as
# {rise fall} pairs: every pair of weak orders, or where the cell has more
# than crossed_inputs data inputs, each rise order with the fall order as
# far from the end of the list as it is from the start, so that each order
# is walked once on each edge.
proc otkeep::cycle_orders {chosen count} {
    variable crossed_inputs
    set orders [weak_orders $chosen]
    set pairs {}
    if {$count <= $crossed_inputs} {
        foreach rise $orders {
            foreach fall $orders {
                lappend pairs [list $rise $fall]
            }
        }
    } else {
        foreach rise $orders fall [lreverse $orders] {
            lappend pairs [list $rise $fall]
        }
    }
    return $pairs
}

# The hysteresis walk of one cell: a list of steps {vector outputs}, the
# first the start vector. It runs every DATA-NULL cycle of the data
# inputs, over each set of inputs that can be DATA together and the weak
# orders of its rise and of its fall that cycle_orders gives, with the
# reset inputs idle. It then brings the cell into each state with the reset
# inputs idle and asserts and releases each reset input there.
proc otkeep::hysteresis_walk {cell} {
    set name [dict get $cell name]
    set legal [legal_vectors $cell]
    set controls [control_pins $cell]
    set data {}
    foreach pin [input_pins $cell] {
        if {![dict exists $controls $pin]} {
            lappend data $pin
        }
    }
    if {![llength $data]} {
        fail "cell $name: no data input"
    }
    set null {}
    foreach pin [input_pins $cell] {
        dict set null $pin [expr {[dict exists $controls $pin] ? 1 - [dict get $controls $pin] : 0}]
    }
    set unknown {}
    foreach output [dict keys [dict get $cell function]] {
        dict set unknown $output x
    }
    set outputs [settle $cell $null $unknown]
    if {![definite $outputs]} {
        fail "cell $name: outputs are unknown at NULL ([vector_text $null])"
    }
    set steps [list [list $null $outputs]]
    set vector $null

    # data cycles
    foreach chosen [subsets $data] {
        if {[with_pins $null $chosen 1] ni $legal} {
            continue
        }
        foreach pair [cycle_orders $chosen [llength $data]] {
            lassign $pair rise fall
            foreach block $rise {
                set vector [with_pins $vector $block 1]
                set outputs [settle $cell $vector $outputs]
                lappend steps [list $vector $outputs]
            }
            foreach block $fall {
                set vector [with_pins $vector $block 0]
                set outputs [settle $cell $vector $outputs]
                lappend steps [list $vector $outputs]
            }
        }
    }

    # reset inputs asserted and released in each state they can meet
    if {[dict size $controls]} {
        set states [dict get [walk_states $cell] states]
        foreach key [lsort -dictionary [dict keys $states]] {
            set state [dict get $states $key]
            if {![idle $controls [dict get $state vector]]} {
                continue
            }
            foreach target [dict get $state path] {
                # falls first, then rises, one pin at a time
                foreach level {0 1} {
                    dict for {pin value} $target {
                        if {$value == $level && [dict get $vector $pin] != $level} {
                            dict set vector $pin $level
                            if {$vector ni $legal} {
                                fail "cell $name: the reset walk passes the illegal vector [vector_text $vector]"
                            }
                            set outputs [settle $cell $vector $outputs]
                            lappend steps [list $vector $outputs]
                        }
                    }
                }
            }
            if {$outputs ne [dict get $state outputs]} {
                fail "cell $name: the reset walk reaches [vector_text $vector] with [vector_text $outputs], not [vector_text [dict get $state outputs]]"
            }
            dict for {pin level} $controls {
                foreach value [list $level [expr {1 - $level}]] {
                    dict set vector $pin $value
                    set outputs [settle $cell $vector $outputs]
                    lappend steps [list $vector $outputs]
                }
            }
        }
    }

    foreach step $steps {
        if {![definite [lindex $step 1]]} {
            fail "cell $name: outputs are unknown after [vector_text [lindex $step 0]]"
        }
    }
    return $steps
}

# The held states of each state node: the input vectors, reset inputs idle,
# at which the output's set term is 0 and its hold1 term 1, so that only the
# keeper holds the node, with each value that the output can hold there.
# Returns a list of {output node vector value path}, path the shortest
# walk of vectors from a start vector.
proc otkeep::held_states {cell} {
    set controls [control_pins $cell]
    set nodes [state_nodes $cell]
    set states [dict get [walk_states $cell] states]
    set held {}
    set seen {}
    foreach key [lsort -dictionary [dict keys $states]] {
        set state [dict get $states $key]
        set vector [dict get $state vector]
        if {![idle $controls $vector]} {
            continue
        }
        dict for {output node} $nodes {
            set entry [dict get $cell function $output]
            set bindings [dict merge $vector [dict get $state outputs]]
            set set [expr_eval [expr_parse [dict get $entry set]] $bindings]
            set hold [expr_eval [expr_parse [dict get $entry hold1]] $bindings]
            if {$set ne "0" || $hold ne "1"} {
                continue
            }
            set value [dict get $state outputs $output]
            set id [list $output $vector $value]
            if {$id in $seen} {
                continue
            }
            lappend seen $id
            lappend held [list $output $node $vector $value [dict get $state path]]
        }
    }
    return [lsort -index 0 $held]
}

# deck text helpers

proc otkeep::number {value} {
    return [string trimright [string trimright [format %.6f $value] 0] .]
}

# instance line: ports in the order of the .subckt line that the CDL writer
# and Magic's extraction both write (the pin names in code order)
proc otkeep::instance_line {cell instance nets} {
    set ports {}
    foreach pin [lsort [dict keys [dict get $cell pins]]] {
        set use [dict get $cell pins $pin use]
        switch -- $use {
            power - nwell {lappend ports vpwr}
            ground - pwell {lappend ports 0}
            default {lappend ports [dict get $nets $pin]}
        }
    }
    return "X$instance [join $ports] [dict get $cell name]"
}

# Source of one input over a list of vectors, the first applied at 0 and
# vector k from k steps on. A pin that never moves gets a DC source.
proc otkeep::input_source {net pin vectors} {
    variable step_ns
    variable ramp_ns
    set first [dict get [lindex $vectors 0] $pin]
    set level [expr {$first ? "{vdd}" : "0"}]
    set points [list 0 $level]
    set previous $first
    set step 0
    foreach vector [lrange $vectors 1 end] {
        incr step
        set value [dict get $vector $pin]
        if {$value != $previous} {
            set start [expr {$step * $step_ns}]
            lappend points [number $start]n [expr {$previous ? "{vdd}" : "0"}] \
                [number [expr {$start + $ramp_ns}]]n [expr {$value ? "{vdd}" : "0"}]
            set previous $value
        }
    }
    if {[llength $points] == 2} {
        return "V$net $net 0 $level"
    }
    set lines [list "V$net $net 0 PWL("]
    foreach {time value} $points {
        if {[string length [lindex $lines end]] > 70} {
            lappend lines "+ "
        }
        lset lines end "[lindex $lines end]$time $value "
    }
    lset lines end "[string trimright [lindex $lines end]])"
    return [join $lines \n]
}

# the instance of one cell walked through vectors; returns {lines nets}
proc otkeep::walked_instance {cell instance vectors} {
    set nets {}
    set lines {}
    foreach pin [input_pins $cell] {
        dict set nets $pin ${instance}_$pin
        lappend lines [input_source ${instance}_$pin $pin $vectors]
    }
    foreach pin [output_pins $cell] {
        dict set nets $pin ${instance}_$pin
    }
    lappend lines [instance_line $cell $instance $nets]
    return [list $lines $nets]
}

proc otkeep::load_cells {paths} {
    set cells {}
    foreach path $paths {
        lappend cells [load_cell $path]
    }
    if {![llength $cells]} {
        fail "no cell given"
    }
    return $cells
}

# The hysteresis deck: one instance per cell walks its steps, every output
# is sampled before each next edge and compared with the step's expected
# value. A sample counts as right only when it is within 10 % of vdd of
# that value, so a missing or unreadable sample counts as an error.
proc otkeep::hysteresis_deck {cells} {
    variable step_ns
    variable sample_ns
    variable rail_share
    variable load_ff
    variable ramp_ns
    set lines [list "hysteresis: DATA-NULL-DATA walks against Z = set + Z- * hold1" ""]
    lappend lines "* generated by benches/margins.tcl from the cell dicts; edit the generator, not this file" ""
    lappend lines ".csparam high={[expr {1 - $rail_share}]*vdd}" ".csparam low={$rail_share*vdd}" ""
    lappend lines "Vpwr vpwr 0 {vdd}" ""
    set measures {}
    set longest 0
    foreach cell $cells {
        set name [dict get $cell name]
        set steps [hysteresis_walk $cell]
        set longest [expr {max($longest, [llength $steps])}]
        set vectors [lmap step $steps {lindex $step 0}]
        lassign [walked_instance $cell $name $vectors] instance nets
        lappend lines "* $name, [llength $steps] steps" {*}$instance
        foreach pin [output_pins $cell] {
            lappend lines "C${name}_$pin [dict get $nets $pin] 0 ${load_ff}f"
        }
        lappend lines ""

        set count 0
        lappend measures "* $name" "let ${name}_right = 0"
        foreach step $steps position [lsearch -all $steps *] {
            set at [number [expr {$position * $step_ns + $sample_ns}]]
            dict for {pin value} [lindex $step 1] {
                incr count
                set sample ${name}_${position}_$pin
                lappend measures "meas tran $sample find v([dict get $nets $pin]) at=${at}n"
                if {$value} {
                    lappend measures "let ${name}_right = ${name}_right + ($sample gt high)"
                } else {
                    lappend measures "let ${name}_right = ${name}_right + ($sample lt low)"
                }
            }
        }
        lappend measures "let ${name}_errors = $count - ${name}_right" \
            "echo ${name}_errors = \$&${name}_errors" ""
    }
    set stop [number [expr {$longest * $step_ns}]]
    set lines [linsert $lines 4 ".csparam stop=${stop}n"]
    lappend lines ".control" "tran 10p ${stop}n 0 100p" "" {*}[end_check]
    lappend lines {*}$measures ".endc" "" ".end"
    return [join $lines \n]\n
}

# one instance per held state, brought there by its path; returns
# {lines cases longest}, each case a dict of cell, output, node, value, nets
# and instance, and longest the number of vectors in the longest path
proc otkeep::held_instances {cells} {
    variable load_ff
    set lines {}
    set cases {}
    set longest 0
    foreach cell $cells {
        set name [dict get $cell name]
        set number 0
        foreach held [held_states $cell] {
            lassign $held output node vector value path
            set instance ${name}_[incr number]
            set longest [expr {max($longest, [llength $path])}]
            lassign [walked_instance $cell $instance $path] instance_lines nets
            lappend lines "* $name $output held at $value by node $node, [vector_text $vector]" {*}$instance_lines
            foreach pin [output_pins $cell] {
                lappend lines "C${instance}_$pin [dict get $nets $pin] 0 [number $load_ff]f"
            }
            lappend cases [dict create cell $name output $output node $node value $value \
                nets $nets instance $instance]
        }
        lappend lines ""
    }
    return [list $lines $cases $longest]
}

# Lines that stop the run with status 1, before any figure is printed,
# when the transient ended before the csparam stop: ngspice then measures
# a window that lies past the data as 0 at 0, which reads as a pass.
proc otkeep::end_check {} {
    return [list "* a run that ended early prints no figure" \
        "let last = time\[length(time) - 1\]" \
        "if last < (stop - 1e-12)" \
        "  echo error: the run ended at \$&last s before its stop at \$&stop s" \
        "  quit 1" \
        "end" ""]
}

# the larger of two measured values, in the arithmetic of a let line
proc otkeep::larger {a b} {
    return "($b) + (($a) gt ($b)) * (($a) - ($b))"
}

# The hold deck: each held state for the hold time, and the largest
# excursion of its node from the node's rail, high or low, in % of vdd. The
# excursion is measured on the node less its rail: ngspice keeps a measured
# value to seven digits, so a node held at 1.8 V read in steps of 1 uV, as
# large as the whole droop of a 0.42/0.3 um keeper pfet (2026-12-20).
proc otkeep::hold_deck {cells} {
    variable step_ns
    variable hold_ms
    variable hold_settle_ns
    lassign [held_instances $cells] instance_lines cases longest
    set start [expr {($longest - 1) * $step_ns + $hold_settle_ns}]
    set stop [expr {$start + $hold_ms * 1e6}]
    set lines [list "hold: each keeper node held alone, with every input at its holding value" ""]
    lappend lines "* generated by benches/margins.tcl from the cell dicts; edit the generator, not this file" ""
    lappend lines ".csparam supply={vdd}" ".csparam start=[number $start]n" ".csparam stop=[number $stop]n" ""
    lappend lines "* Gear integration: the trapezoidal rule rings by tens of uV on a node" \
        "* that sits still over steps of microseconds." ".option method=gear" ""
    lappend lines "Vpwr vpwr 0 {vdd}" "" {*}$instance_lines
    lappend lines ".control" "tran 1n [number $stop]n 0 10u" "" {*}[end_check]
    foreach case $cases {
        set instance [dict get $case instance]
        set node v(x$instance.[dict get $case node])
        # the node is the inverse of its output
        set rail [expr {[dict get $case value] ? "0" : "supply"}]
        lappend lines "* [dict get $case cell] [dict get $case output]=[dict get $case value], node [dict get $case node] at $rail" \
            "let ${instance}_dev = $node - $rail" \
            "meas tran ${instance}_high max ${instance}_dev from=\$&start to=\$&stop" \
            "meas tran ${instance}_low min ${instance}_dev from=\$&start to=\$&stop" \
            "let ${instance}_pct = 100 * ([larger "${instance}_high" "-${instance}_low"]) / supply" \
            "echo [dict get $case cell]_droop_pct = \$&${instance}_pct"
    }
    lappend lines ".endc" "" ".end"
    return [join $lines \n]\n
}

# The glitch deck: the charge goes into each held node toward the other
# rail, and the output's excursion toward its other rail is taken in % of
# vdd. Each source's current passes a zero-volt source, whose integral is
# the charge delivered.
proc otkeep::glitch_deck {cells} {
    variable step_ns
    variable charge_fc
    variable tau_rise_ps
    variable tau_fall_ps
    variable glitch_window_ns
    lassign [held_instances $cells] instance_lines cases longest
    set start [expr {$longest * $step_ns}]
    set stop [expr {$start + $glitch_window_ns}]
    set lines [list "glitch: charge into each held keeper node toward the other rail" ""]
    lappend lines "* generated by benches/margins.tcl from the cell dicts; edit the generator, not this file" ""
    lappend lines ".param charge=[number $charge_fc]f" ".param tau_rise=[number $tau_rise_ps]p" \
        ".param tau_fall=[number $tau_fall_ps]p" ".param peak={charge/(tau_fall-tau_rise)}" \
        ".param start=[number $start]n" ".csparam supply={vdd}" ".csparam start={start}" ".csparam stop=[number $stop]n" ""
    lappend lines "Vpwr vpwr 0 {vdd}" "" {*}$instance_lines
    lappend lines "* double exponential pulses, (peak) * (exp(-t/tau_fall) - exp(-t/tau_rise))"
    foreach case $cases {
        set instance [dict get $case instance]
        set node x$instance.[dict get $case node]
        # a node held low (output 1) is pulled up, a node held high pulled down
        if {[dict get $case value]} {
            lappend lines "I${instance} 0 ${instance}_charge EXP(0 {peak} {start} {tau_rise} {start} {tau_fall})"
        } else {
            lappend lines "I${instance} ${instance}_charge 0 EXP(0 {peak} {start} {tau_rise} {start} {tau_fall})"
        }
        lappend lines "V${instance}_charge ${instance}_charge $node 0"
    }
    lappend lines "" ".control" "tran 1p [number $stop]n 0 5p" "" {*}[end_check]
    foreach case $cases {
        set instance [dict get $case instance]
        set output v([dict get $case nets [dict get $case output]])
        set node v(x$instance.[dict get $case node])
        lappend lines "* [dict get $case cell] [dict get $case output]=[dict get $case value], charge into [dict get $case node]"
        if {[dict get $case value]} {
            lappend lines "meas tran ${instance}_out min $output from=\$&start to=\$&stop" \
                "let ${instance}_pct = 100 * (supply - ${instance}_out) / supply" \
                "meas tran ${instance}_node max $node from=\$&start to=\$&stop" \
                "let ${instance}_node_pct = 100 * ${instance}_node / supply"
        } else {
            lappend lines "meas tran ${instance}_out max $output from=\$&start to=\$&stop" \
                "let ${instance}_pct = 100 * ${instance}_out / supply" \
                "meas tran ${instance}_node min $node from=\$&start to=\$&stop" \
                "let ${instance}_node_pct = 100 * (supply - ${instance}_node) / supply"
        }
        lappend lines "meas tran ${instance}_charge integ i(V${instance}_charge) from=\$&start to=\$&stop" \
            "echo ${instance}_node_pct = \$&${instance}_node_pct" \
            "echo [dict get $case cell]_excursion_pct = \$&${instance}_pct"
    }
    lappend lines ".endc" "" ".end"
    return [join $lines \n]\n
}

proc otkeep::write_margins {arguments} {
    if {[llength $arguments] < 2} {
        fail "usage: tclsh benches/margins.tcl OUT_FOLDER CELL.tcl ..."
    }
    set arguments [lassign $arguments folder]
    set cells [load_cells $arguments]
    set texts [dict create \
        hysteresis.sp [hysteresis_deck $cells] \
        hold.sp [hold_deck $cells] \
        glitch.sp [glitch_deck $cells]]
    file mkdir $folder
    dict for {file text} $texts {
        write_file [file join $folder $file] $text
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {otkeep::write_margins $argv} message]} {
        puts stderr "margins: [string map {\n { }} $message]"
        exit 1
    }
}
