# states, arcs and side states of a cell, from its function entries
#
# A state is an input vector together with the values that the outputs hold.
# The state space is walked from the vectors that set every output whatever
# it held before, one input edge at a time, so that every state found here
# can be reached in a bench through real input edges.

# legal input vectors, each a dict of pin to 0 or 1, in counting order
proc otkeep::legal_vectors {cell} {
    set inputs [input_pins $cell]
    set legal {}
    dict for {output entry} [dict get $cell function] {
        if {[dict exists $entry legal]} {
            lappend legal [expr_parse [dict get $entry legal]]
        }
    }
    set vectors {}
    set count [llength $inputs]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set vector {}
        foreach pin $inputs position [lreverse [lsearch -all $inputs *]] {
            dict set vector $pin [expr {($code >> $position) & 1}]
        }
        set allowed 1
        foreach tree $legal {
            if {[expr_eval $tree $vector] ne "1"} {
                set allowed 0
            }
        }
        if {$allowed} {
            lappend vectors $vector
        }
    }
    return $vectors
}

# outputs after the inputs have settled, from the values held before
proc otkeep::settle {cell vector held} {
    set outputs [dict keys [dict get $cell function]]
    set values $held
    for {set round 0} {$round <= 2 * [llength $outputs] + 1} {incr round} {
        set next $values
        foreach output $outputs {
            dict set next $output [next_value $cell $output [dict merge $vector $next]]
        }
        if {$next eq $values} {
            return $values
        }
        set values $next
    }
    fail "cell [dict get $cell name]: outputs do not settle at [vector_text $vector]"
}

proc otkeep::definite {values} {
    foreach value [dict values $values] {
        if {$value ni {0 1}} {
            return 0
        }
    }
    return 1
}

proc otkeep::vector_text {vector} {
    set words {}
    dict for {pin value} $vector {
        lappend words $pin=$value
    }
    return [join $words]
}

# Liberty condition of a state, such as A&!B&Z
proc otkeep::state_when {vector outputs} {
    set terms {}
    foreach values [list $vector $outputs] {
        dict for {pin value} $values {
            lappend terms [expr {$value ? $pin : "!$pin"}]
        }
    }
    return [join $terms &]
}

# Walks every reachable state. Returns a dict with
#   states: key -> {vector V outputs O path P}, where P lists the vectors
#           from a start vector (whose outputs need no history) to V
#   edges:  list of {from KEY pin PIN to KEY}
proc otkeep::walk_states {cell} {
    set vectors [legal_vectors $cell]
    if {![llength $vectors]} {
        fail "cell [dict get $cell name]: no legal input vector"
    }
    set unknown {}
    foreach output [dict keys [dict get $cell function]] {
        dict set unknown $output x
    }

    # start states
    set states {}
    set queue {}
    foreach vector $vectors {
        set outputs [settle $cell $vector $unknown]
        if {[definite $outputs]} {
            set key [list $vector $outputs]
            dict set states $key [dict create vector $vector outputs $outputs path [list $vector]]
            lappend queue $key
        }
    }
    if {![llength $queue]} {
        fail "cell [dict get $cell name]: no input vector sets the outputs from an unknown state"
    }

    # one input edge at a time, breadth first so that paths are shortest
    set edges {}
    while {[llength $queue]} {
        set queue [lassign $queue key]
        set state [dict get $states $key]
        set vector [dict get $state vector]
        dict for {pin value} $vector {
            set next $vector
            dict set next $pin [expr {1 - $value}]
            if {$next ni $vectors} {
                continue
            }
            set outputs [settle $cell $next [dict get $state outputs]]
            if {![definite $outputs]} {
                fail "cell [dict get $cell name]: outputs are unknown after $pin moves from [vector_text $vector]"
            }
            set target [list $next $outputs]
            if {![dict exists $states $target]} {
                set path [concat [dict get $state path] [list $next]]
                dict set states $target [dict create vector $next outputs $outputs path $path]
                lappend queue $target
            }
            lappend edges [dict create from $key pin $pin to $target]
        }
    }
    return [dict create states $states edges $edges]
}

# an edge of the walk as {pin direction from to}, the states as dicts
proc otkeep::edge_move {walk edge} {
    set states [dict get $walk states]
    set to [dict get $states [dict get $edge to]]
    set pin [dict get $edge pin]
    set direction [expr {[dict get $to vector $pin] ? "rise" : "fall"}]
    return [list $pin $direction [dict get $states [dict get $edge from]] $to]
}

# Timing arcs. Returns a list of arcs, each a dict:
#   pin, output, edge (rise or fall of the pin), out (rise or fall), sides
#   (the state keys before the edge that make the output move so)
# and, per pin and output, the timing sense, under the key senses.
proc otkeep::timing_arcs {cell walk} {
    set arcs {}
    foreach edge [dict get $walk edges] {
        lassign [edge_move $walk $edge] pin direction from to
        dict for {output before} [dict get $from outputs] {
            set after [dict get $to outputs $output]
            if {$after == $before || ![dict exists $cell pins $output]} {
                continue
            }
            set out [expr {$after ? "rise" : "fall"}]
            dict lappend arcs [list $pin $output $direction $out] [dict get $edge from]
        }
    }

    set result {}
    set senses {}
    foreach key [lsort -dictionary [dict keys $arcs]] {
        lassign $key pin output direction out
        lappend result [dict create pin $pin output $output edge $direction out $out \
            sides [lsort -unique [dict get $arcs $key]]]
        set sense [expr {$direction eq $out ? "positive_unate" : "negative_unate"}]
        if {[dict exists $senses [list $pin $output]] && [dict get $senses [list $pin $output]] ne $sense} {
            set sense non_unate
        }
        dict set senses [list $pin $output] $sense
    }
    return [dict create arcs $result senses $senses]
}

# Input edges that move no output, per pin and edge: the states for pin
# capacitance, free of the Miller charge of a switching output
proc otkeep::quiet_edges {cell walk} {
    set quiet {}
    foreach edge [dict get $walk edges] {
        lassign [edge_move $walk $edge] pin direction from to
        if {[dict get $from outputs] ne [dict get $to outputs]} {
            continue
        }
        dict lappend quiet [list $pin $direction] [dict get $edge from]
    }
    foreach pin [input_pins $cell] {
        foreach direction {rise fall} {
            if {![dict exists $quiet [list $pin $direction]]} {
                fail "cell [dict get $cell name]: no $direction of $pin leaves the outputs still, so its capacitance has no clean state"
            }
        }
    }
    return $quiet
}

# Asynchronous pins: an input whose one value sets a stored output to one
# level whatever the other inputs and the held value are, as RESET_B and
# SET_B do. Returns a dict from {pin output} to {value level}.
proc otkeep::forcing_pins {cell} {
    set vectors [legal_vectors $cell]
    set result {}
    foreach pin [input_pins $cell] {
        dict for {output entry} [dict get $cell function] {
            foreach value {0 1} {
                set levels {}
                foreach vector $vectors {
                    if {[dict get $vector $pin] != $value} {
                        continue
                    }
                    foreach held {0 1} {
                        lappend levels [next_value $cell $output [dict merge $vector [list $output $held]]]
                    }
                }
                set levels [lsort -unique $levels]
                if {[llength $levels] == 1 && $levels in {0 1}} {
                    dict set result [list $pin $output] [list $value $levels]
                }
            }
        }
    }
    return $result
}

# statetable rows of a cell with one stored output
proc otkeep::statetable_rows {cell} {
    set outputs [dict keys [dict get $cell function]]
    if {[llength $outputs] != 1} {
        fail "cell [dict get $cell name]: the statetable is written for one output so far, and the cell has [llength $outputs]"
    }
    set output [lindex $outputs 0]
    set letters {0 L 1 H}
    set rows {}
    foreach vector [legal_vectors $cell] {
        set low [next_value $cell $output [dict merge $vector [list $output 0]]]
        set high [next_value $cell $output [dict merge $vector [list $output 1]]]
        set inputs [join [lmap value [dict values $vector] {dict get $letters $value}]]
        if {$low eq $high && $low in {0 1}} {
            lappend rows "$inputs : - : [dict get $letters $low]"
        } elseif {$low eq "0" && $high eq "1"} {
            lappend rows "$inputs : - : N"
        } else {
            foreach held {0 1} value [list $low $high] {
                if {$value ni {0 1}} {
                    fail "cell [dict get $cell name]: [vector_text $vector] gives $output = $value"
                }
                lappend rows "$inputs : [dict get $letters $held] : [dict get $letters $value]"
            }
        }
    }
    return $rows
}
