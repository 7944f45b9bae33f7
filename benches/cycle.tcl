# runs one DATA-NULL cycle of a cell beside its datasheet pair at one corner
#
#   tclsh benches/cycle.tcl CELL CORNER OUTDIR
#
# Both cells are driven by the same input waves at the middle slew of the
# corner's table, with the middle load on every output, from their
# netlists in build/extracted, each on its own supply. The data inputs of
# the pair rise one at a time in their listed order and then fall in the
# same order, and each edge has a window of its own. The figures, written
# to OUTDIR/CELL_CORNER.txt, are per window the supply energy less the
# leakage over the window and half the load's C V^2 for each output edge,
# and the delay of each output edge, and the sums over the cycle.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {otkeep/common.tcl otkeep/logic.tcl char/corners.tcl char/arcs.tcl char/plan.tcl char/deck.tcl} {
    source [file join $root $part]
}

namespace eval otkeep {
    # the first edge, after the leakage is measured from 1.5 ns, and the
    # window of each edge, in which every output at the middle load settles
    # at ss (drlatr_1's slowest edge takes about 0.7 ns there)
    variable cycle_first_ns 3.0
    variable cycle_leak_from_ns 1.5
    variable cycle_window_ns 3.0
    # an output must end its window within this share of vdd of its level
    variable cycle_tolerance 0.1
}

# The edges of one cycle, each {pin edge vector}, and the NULL vector before
# the first. Vectors hold every input of the cell.
proc otkeep::cycle_edges {cell pair} {
    set null [dict get $pair idle]
    foreach pin [dict get $pair data] {
        dict set null $pin 0
    }
    set vector $null
    set edges {}
    foreach level {1 0} edge {rise fall} {
        foreach pin [dict get $pair data] {
            dict set vector $pin $level
            lappend edges [list $pin $edge $vector]
        }
    }
    return [list $null $edges]
}

# the kit cell's input vector for one of the cell's
proc otkeep::kit_vector {pair vector} {
    set kit [dict get $pair kit_cell]
    set result {}
    dict for {pin kit_pin} [dict get $pair pins] {
        if {[dict get $kit pins $kit_pin direction] eq "input"} {
            dict set result $kit_pin [dict get $vector $pin]
        }
    }
    return $result
}

# Output levels of a cell through the cycle: the NULL levels, then those
# after each edge. held gives the level of an output that NULL holds, as
# the kit's latch holds Q with GATE low. An output that the function leaves
# unknown stops it.
proc otkeep::cycle_levels {cell null vectors {held {}}} {
    set unknown {}
    foreach output [dict keys [dict get $cell function]] {
        dict set unknown $output x
    }
    set outputs [settle $cell $null [dict merge $unknown $held]]
    if {![definite $outputs]} {
        fail "cell [dict get $cell name]: outputs are unknown at NULL ([vector_text $null])"
    }
    set levels [list $outputs]
    foreach vector $vectors {
        set outputs [settle $cell $vector $outputs]
        if {![definite $outputs]} {
            fail "cell [dict get $cell name]: outputs are unknown at [vector_text $vector]"
        }
        lappend levels $outputs
    }
    return $levels
}

# the deck of one cell and its pair; returns {text plan}, where the plan
# lists per side its outputs and per window its expected levels and edges
proc otkeep::cycle_deck {cell pair corner netlists} {
    variable cycle_first_ns
    variable cycle_leak_from_ns
    variable cycle_window_ns
    set vdd [dict get $corner vdd]
    set grid [corner_grid $corner]
    set middle [expr {[llength [dict get $grid slews]] / 2}]
    set slew [lindex [dict get $grid slews] $middle]
    set load [lindex [dict get $grid loads] $middle]
    set ramp [expr {$slew / 0.6}]
    set kit [dict get $pair kit_cell]
    lassign [cycle_edges $cell $pair] null edges
    set vectors [lmap edge $edges {lindex $edge 2}]

    # the kit cell starts where the cell does
    set sides [dict create cell $cell kit $kit]
    set cell_levels [cycle_levels $cell $null $vectors]
    set held {}
    dict for {pin kit_pin} [dict get $pair pins] {
        if {[dict get $kit pins $kit_pin direction] eq "output"} {
            dict set held $kit_pin [dict get [lindex $cell_levels 0] $pin]
        }
    }
    set levels [dict create cell $cell_levels \
        kit [cycle_levels $kit [kit_vector $pair $null] [lmap vector $vectors {kit_vector $pair $vector}] $held]]

    set lines [list "* otkeep cycle energy, [dict get $cell name] beside [dict get $kit name], corner [dict get $corner name]"]
    lappend lines {*}[model_lines [dict get $corner process]] ".temp [dict get $corner temp]"
    foreach side {cell kit} {
        lappend lines ".include [dict get $netlists $side]"
    }

    # one source per input of the cell; a kit pin takes the node of its cell pin
    lappend lines ""
    foreach pin [input_pins $cell] {
        if {[dict exists $pair idle $pin]} {
            lappend lines "v_in_$pin in_$pin 0 [expr {[dict get $pair idle $pin] * $vdd}]"
            continue
        }
        set points [list 0 0]
        foreach {pin_edge} $edges index [lsearch -all $edges *] {
            lassign $pin_edge moved edge
            if {$moved ne $pin} {
                continue
            }
            set start [expr {$cycle_first_ns + $index * $cycle_window_ns}]
            set from [expr {$edge eq "rise" ? 0 : $vdd}]
            lappend points [seconds $start] $from [seconds [expr {$start + $ramp}]] [expr {$vdd - $from}]
        }
        lappend lines "v_in_$pin in_$pin 0 pwl([join $points])"
    }
    set kit_node {}
    dict for {pin kit_pin} [dict get $pair pins] {
        dict set kit_node $kit_pin $pin
    }

    set nodesets {}
    foreach side {cell kit} {
        set part [dict get $sides $side]
        set name [dict get $part name]
        lappend lines "v_${side}_pwr ${side}_pwr 0 $vdd"
        set nodes {}
        foreach port [subckt_ports [dict get $netlists $side] $name] {
            if {![dict exists $part pins $port]} {
                fail "netlist [dict get $netlists $side]: port $port is no pin of $name"
            }
            set info [dict get $part pins $port]
            switch -- [dict get $info use] {
                power - nwell {lappend nodes ${side}_pwr}
                ground - pwell {lappend nodes 0}
                signal {
                    if {[dict get $info direction] eq "output"} {
                        lappend nodes ${side}_out_$port
                    } elseif {$side eq "cell"} {
                        lappend nodes in_$port
                    } else {
                        lappend nodes in_[dict get $kit_node $port]
                    }
                }
            }
        }
        lappend lines "x_$side [join $nodes] $name"
        set null_levels [lindex [dict get $levels $side] 0]
        foreach output [output_pins $part] {
            lappend lines "c_${side}_$output ${side}_out_$output 0 [farads $load]"
            lappend nodesets "v(${side}_out_$output)=[expr {[dict get $null_levels $output] * $vdd}]"
        }
        lappend nodesets {*}[inner_nodesets $part x_$side $null_levels $vdd]
    }
    lappend lines ".nodeset [join $nodesets]"

    # measurements: leakage, then per window energy, final levels and delays
    set stop [expr {$cycle_first_ns + [llength $edges] * $cycle_window_ns}]
    set half [expr {$vdd / 2.0}]
    lappend lines "" ".control" "set num_threads=1" "option reltol=1e-5 trtol=1"
    lappend lines [tran_line 0.002 $stop [expr {$cycle_window_ns / 50.0}]]
    set echoes {}
    foreach side {cell kit} {
        lappend lines "meas tran ${side}_leak integ i(v_${side}_pwr) from=[seconds $cycle_leak_from_ns] to=[seconds [expr {$cycle_first_ns - 0.1}]]"
        lappend echoes "echo cycle $side leak \$&${side}_leak"
    }
    set windows {}
    foreach pin_edge $edges index [lsearch -all $edges *] {
        lassign $pin_edge pin edge
        set start [expr {$cycle_first_ns + $index * $cycle_window_ns}]
        set end [expr {$start + $cycle_window_ns}]
        set window [dict create pin $pin edge $edge moves {}]
        foreach side {cell kit} {
            set part [dict get $sides $side]
            set before [lindex [dict get $levels $side] $index]
            set after [lindex [dict get $levels $side] $index+1]
            set tag ${side}_$index
            lappend lines "meas tran q_$tag integ i(v_${side}_pwr) from=[seconds $start] to=[seconds $end]"
            lappend echoes "echo cycle $side $index charge \$&q_$tag"
            foreach output [output_pins $part] {
                set node ${side}_out_$output
                lappend lines "meas tran v_${tag}_$output find v($node) at=[seconds [expr {$end - 0.05}]]"
                lappend echoes "echo cycle $side $index level $output \$&v_${tag}_$output"
                if {[dict get $before $output] != [dict get $after $output]} {
                    set out [expr {[dict get $after $output] ? "rise" : "fall"}]
                    dict lappend window moves [list $side $output $out]
                    lappend lines "meas tran d_${tag}_$output trig v(in_$pin) val=$half $edge=1 td=[seconds [expr {$start - 0.01}]] targ v($node) val=$half $out=1 td=[seconds [expr {$start - 0.01}]]"
                    lappend echoes "echo cycle $side $index delay $output \$&d_${tag}_$output"
                }
            }
            dict set window levels $side $after
        }
        lappend windows $window
    }
    lappend lines {*}$echoes ".endc" ".end"
    set plan [dict create vdd $vdd load $load slew $slew window $cycle_window_ns windows $windows \
        outputs [dict create cell [output_pins $cell] kit [output_pins $kit]]]
    return [list "[join $lines \n]\n" $plan]
}

# Figures from the log: per window the energy beyond leakage and half the
# load's C V^2 of each output edge, in fJ, and the delay of each output
# edge, in ns. A missing, repeated or garbled line, and an output that ends
# a window away from its level, stop it.
proc otkeep::cycle_figures {plan log} {
    variable cycle_tolerance
    variable cycle_first_ns
    variable cycle_leak_from_ns
    set vdd [dict get $plan vdd]
    set values {}
    foreach line [split $log \n] {
        if {![regexp {^cycle (cell|kit) (.*\S)\s+(\S+)\s*$} $line -> side key value]} {
            continue
        }
        if {[dict exists $values $side $key]} {
            fail "cycle figure '$side $key' is printed twice"
        }
        if {![string is double -strict $value]} {
            fail "cycle figure '$side $key' is '$value', not a number"
        }
        dict set values $side $key $value
    }
    set need {}
    foreach side {cell kit} {
        lappend need [list $side leak]
    }
    foreach window [dict get $plan windows] index [lsearch -all [dict get $plan windows] *] {
        foreach side {cell kit} {
            lappend need [list $side "$index charge"]
            foreach output [dict get $plan outputs $side] {
                lappend need [list $side "$index level $output"]
            }
        }
        foreach move [dict get $window moves] {
            lassign $move side output
            lappend need [list $side "$index delay $output"]
        }
    }
    foreach key $need {
        if {![dict exists $values {*}$key]} {
            fail "cycle figure '[join $key]' was not printed"
        }
    }

    set figures {}
    set load [dict get $plan load]
    set half_cv2 [expr {0.5 * $load * 1e-12 * $vdd * $vdd}]
    set length [expr {[dict get $plan window] * 1e-9}]
    foreach side {cell kit} {
        set leak_seconds [expr {($cycle_first_ns - 0.1 - $cycle_leak_from_ns) * 1e-9}]
        set leak_watts [expr {-[dict get $values $side leak] * $vdd / $leak_seconds}]
        dict set figures $side leak_nw [expr {$leak_watts * 1e9}]
        set total 0.0
        foreach window [dict get $plan windows] index [lsearch -all [dict get $plan windows] *] {
            foreach output [dict get $plan outputs $side] {
                set level [dict get $window levels $side $output]
                set volts [dict get $values $side "$index level $output"]
                if {abs($volts - $level * $vdd) > $cycle_tolerance * $vdd} {
                    fail "$side output $output ends window $index ([dict get $window pin] [dict get $window edge]) at $volts V, not at [expr {$level * $vdd}] V"
                }
            }
            set edges 0
            foreach move [dict get $window moves] {
                lassign $move moved output out
                if {$moved eq $side} {
                    incr edges
                    set delay [dict get $values $side "$index delay $output"]
                    if {$delay <= 0} {
                        fail "$side delay of $output in window $index is $delay s"
                    }
                    dict set figures $side "$index delay $output $out" [expr {$delay * 1e9}]
                }
            }
            set joules [expr {-[dict get $values $side "$index charge"] * $vdd - $leak_watts * $length - $edges * $half_cv2}]
            dict set figures $side "$index energy" [expr {$joules * 1e15}]
            set total [expr {$total + $joules}]
        }
        dict set figures $side cycle_fj [expr {$total * 1e15}]
    }
    return $figures
}

proc otkeep::cycle_text {cell pair corner plan figures} {
    set lines [list "# [dict get $cell name] beside [dict get $pair kit] at [dict get $corner name]: one DATA-NULL cycle, slew [format %.4f [dict get $plan slew]] ns, load [format %.5f [dict get $plan load]] pF on every output, written by benches/cycle.tcl"]
    foreach window [dict get $plan windows] index [lsearch -all [dict get $plan windows] *] {
        lappend lines "window $index = [dict get $window pin] [dict get $window edge]"
    }
    foreach side {cell kit} {
        dict for {key value} [dict get $figures $side] {
            lappend lines "$side $key = [format %.6g $value]"
        }
    }
    return [join $lines \n]\n
}

proc otkeep::cycle_main {name corner_name out} {
    global root
    cd $root
    set cell [load_cell cells/$name.tcl]
    set pair [load_pair char/pairs.tcl $cell]
    set corner [find_corner [read_corners signoff/otkeep.limits.toml] $corner_name]
    set netlists {}
    foreach side {cell kit} part [list $name [dict get $pair kit]] {
        set path [file normalize build/extracted/$part.spice]
        if {![file readable $path]} {
            fail "no extracted netlist $path: run signoff extract signoff/otkeep.toml $part"
        }
        dict set netlists $side $path
    }
    lassign [cycle_deck $cell $pair $corner $netlists] text plan

    set folder [file normalize [file join $out ${name}_$corner_name]]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder cycle.sp]
    write_file $deck $text
    set here [pwd]
    cd $folder
    try {
        set log [run_ngspice $folder $deck cycle.log]
    } finally {
        cd $here
    }
    set figures [cycle_figures $plan $log]
    set result [file join $out ${name}_$corner_name.txt]
    write_file $result [cycle_text $cell $pair $corner $plan $figures]
    puts "cycle: $name beside [dict get $pair kit] at $corner_name: [format %.2f [dict get $figures cell cycle_fj]] fJ against [format %.2f [dict get $figures kit cycle_fj]] fJ; $result"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh benches/cycle.tcl CELL CORNER OUTDIR"
        exit 2
    }
    if {[catch {otkeep::cycle_main {*}$argv} message]} {
        puts stderr "cycle: [string map {\n { }} $message]"
        exit 1
    }
}
