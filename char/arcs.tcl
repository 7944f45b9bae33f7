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

# every output of a cell at x, as before any input has set it
proc otkeep::unknown_outputs {cell} {
    set unknown {}
    foreach output [dict keys [dict get $cell function]] {
        dict set unknown $output x
    }
    return $unknown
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
    set unknown [unknown_outputs $cell]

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
    set states [dict get $walk states]
    set arcs {}
    set kinds {}
    foreach edge [dict get $walk edges] {
        lassign [edge_move $walk $edge] pin direction from to
        dict for {output before} [dict get $from outputs] {
            set after [dict get $to outputs $output]
            if {$after == $before || ![dict exists $cell pins $output]} {
                continue
            }
            set out [expr {$after ? "rise" : "fall"}]
            set key [list $pin $output $direction $out]
            set side [dict get $edge from]
            set kind [side_kind $cell $pin $output $from $to]
            # one side state of each kind: the one with the shortest walk
            if {[dict exists $kinds $key $kind]} {
                set other [dict get $kinds $key $kind]
                set here [llength [dict get $states $side path]]
                set there [llength [dict get $states $other path]]
                if {$here > $there || ($here == $there && [lsort -dictionary [list $side $other]] ne [list $side $other])} {
                    continue
                }
            }
            dict set kinds $key $kind $side
        }
    }
    dict for {key found} $kinds {
        dict set arcs $key [dict values $found]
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

# The kind of a side state of an arc: the values of the pin, of the output
# and of what the output reads, and through each output that it reads and
# that moves in the same edge, of what that one reads. Side states of one
# kind differ only in inputs and held outputs that the arc does not read,
# such as the other rail of a dual-rail cell for an arc to one rail, and
# are timed once. In a cell of one output every side state is its own kind.
proc otkeep::side_kind {cell pin output from to} {
    set names [list $pin]
    set queue [list $output]
    while {[llength $queue]} {
        set queue [lassign $queue name]
        if {$name in $names} {
            continue
        }
        lappend names $name
        if {![dict exists $cell function $name]} {
            continue
        }
        # an output that holds still is read at its held level only
        if {$name ne $output && [dict get $to outputs $name] == [dict get $from outputs $name]} {
            continue
        }
        foreach key {set hold1} {
            lappend queue {*}[expr_names [expr_parse [dict get $cell function $name $key]]]
        }
    }
    set kind {}
    foreach name [lsort $names] {
        if {[dict exists $from vector $name]} {
            dict set kind $name [dict get $from vector $name]
        } else {
            dict set kind $name [dict get $from outputs $name]
        }
    }
    return $kind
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

# An output whose hold1 is the constant 0 follows its set term alone and
# stores nothing, as ko of drlatr_1 does; every other output is stored.
proc otkeep::combinational {cell output} {
    return [expr {[expr_parse [dict get $cell function $output hold1]] eq {const 0}}]
}

proc otkeep::stored_outputs {cell} {
    set found {}
    foreach output [dict keys [dict get $cell function]] {
        if {![combinational $cell $output]} {
            lappend found $output
        }
    }
    return $found
}

# every held state of the stored outputs, each a dict of 0 and 1, the
# first output slowest
proc otkeep::held_states {cell} {
    set states {{}}
    foreach output [stored_outputs $cell] {
        set longer {}
        foreach state $states {
            foreach value {0 1} {
                lappend longer [dict merge $state [list $output $value]]
            }
        }
        set states $longer
    }
    return $states
}

# the statetable's node of each stored output: IQ where there is one, else
# IQ_ and the output's name
proc otkeep::state_nodes {cell} {
    set stored [stored_outputs $cell]
    set nodes {}
    foreach output $stored {
        dict set nodes $output [expr {[llength $stored] == 1 ? "IQ" : "IQ_$output"}]
    }
    return $nodes
}

# Asynchronous pins: an input whose one value sets an output to one level
# whatever the other inputs and the held values are, as RESET_B and SET_B
# do. Only a pin that forces a stored output counts, and it then counts for
# every output that it forces (RESET_B presets ko of drlatr_1); A of the
# kit's and2_1 forces X low but is no clear pin. Returns a dict from
# {pin output} to {value level}.
proc otkeep::forcing_pins {cell} {
    set vectors [legal_vectors $cell]
    set unknown [unknown_outputs $cell]
    set found {}
    foreach pin [input_pins $cell] {
        foreach output [dict keys [dict get $cell function]] {
            foreach value {0 1} {
                set levels {}
                foreach vector $vectors {
                    if {[dict get $vector $pin] != $value} {
                        continue
                    }
                    foreach held [held_states $cell] {
                        set settled [settle $cell $vector [dict merge $unknown $held]]
                        lappend levels [dict get $settled $output]
                    }
                }
                set levels [lsort -unique $levels]
                if {[llength $levels] == 1 && $levels in {0 1}} {
                    dict set found [list $pin $output] [list $value $levels]
                }
            }
        }
    }
    set stored [stored_outputs $cell]
    set result {}
    dict for {key value} $found {
        set pin [lindex $key 0]
        foreach output $stored {
            if {[dict exists $found [list $pin $output]]} {
                dict set result $key $value
                break
            }
        }
    }
    return $result
}

# Races of an asynchronous pin's release against a data input: from a
# state that the pin forces, the release and one edge of another input end
# in different states in the two orders, as RESET_B rising and A falling
# with B high do in th22r0_1. Each race is a dict of
#   pin, release   the asynchronous pin and its releasing edge
#   related, edge  the data input and its edge
#   vector         the inputs before either moves
#   outputs        the outputs as the pin forces them
#   first, second  the outputs when the release comes first, and when the
#                  data edge does
proc otkeep::reset_races {cell} {
    set vectors [legal_vectors $cell]
    set unknown [unknown_outputs $cell]
    set forcing {}
    dict for {key value} [forcing_pins $cell] {
        dict set forcing [lindex $key 0] [lindex $value 0]
    }
    set races {}
    dict for {pin value} $forcing {
        foreach vector $vectors {
            if {[dict get $vector $pin] != $value} {
                continue
            }
            set outputs [settle $cell $vector $unknown]
            set released [dict replace $vector $pin [expr {1 - $value}]]
            if {![definite $outputs] || $released ni $vectors} {
                continue
            }
            foreach related [input_pins $cell] {
                set level [expr {1 - [dict get $vector $related]}]
                set moved [dict replace $vector $related $level]
                set both [dict replace $released $related $level]
                if {$related eq $pin || $moved ni $vectors || $both ni $vectors} {
                    continue
                }
                set first [settle $cell $both [settle $cell $released $outputs]]
                set second [settle $cell $both [settle $cell $moved $outputs]]
                if {$first ne $second} {
                    lappend races [dict create pin $pin release [expr {$value ? "fall" : "rise"}] \
                        related $related edge [expr {$level ? "rise" : "fall"}] \
                        vector $vector outputs $outputs first $first second $second]
                }
            }
        }
    }
    return $races
}

# Statetable rows over the stored outputs. A row gives each node a level,
# or N where the node holds; where a node's next level depends on the held
# levels in another way, the vector takes one row per held state.
proc otkeep::statetable_rows {cell} {
    set stored [stored_outputs $cell]
    if {![llength $stored]} {
        fail "cell [dict get $cell name]: no output is stored, so there is no statetable"
    }
    set letters {0 L 1 H}
    set rows {}
    foreach vector [legal_vectors $cell] {
        set inputs [join [lmap value [dict values $vector] {dict get $letters $value}]]
        set nexts {}
        foreach held [held_states $cell] {
            set next {}
            foreach output $stored {
                dict set next $output [next_value $cell $output [dict merge $vector $held]]
            }
            lappend nexts $held $next
        }
        set tokens {}
        foreach output $stored {
            set values [lsort -unique [lmap {held next} $nexts {dict get $next $output}]]
            set holds 1
            foreach {held next} $nexts {
                if {[dict get $next $output] ne [dict get $held $output]} {
                    set holds 0
                }
            }
            if {[llength $values] == 1 && $values in {0 1}} {
                lappend tokens [dict get $letters $values]
            } elseif {$holds} {
                lappend tokens N
            } else {
                set tokens ""
                break
            }
        }
        if {$tokens ne ""} {
            lappend rows "$inputs : [join [lrepeat [llength $stored] -]] : [join $tokens]"
            continue
        }
        foreach {held next} $nexts {
            dict for {output value} $next {
                if {$value ni {0 1}} {
                    fail "cell [dict get $cell name]: [vector_text $vector] gives $output = $value"
                }
            }
            set now [join [lmap value [dict values $held] {dict get $letters $value}]]
            set then [join [lmap value [dict values $next] {dict get $letters $value}]]
            lappend rows "$inputs : $now : $then"
        }
    }
    return $rows
}
