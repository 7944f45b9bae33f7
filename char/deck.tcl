# the ngspice decks of one cell at one corner
#
# The cell is instantiated a few times side by side (its pool), with one
# supply, one PWL source per input and one load per output for every
# instance. The .control block loads the models once and re-programs the
# sources with alter. A cell and corner take two decks, each its own
# ngspice session:
#
#   states  the leakage operating point of every reachable state and the
#           pin capacitance transients, whose instances walk to their
#           states through real input edges
#   tables  one transient per table point, whose instances start in their
#           side states at the operating point, with the held outputs
#           given as nodesets as the leakage states have them
#
# A walk to the side state in every table run took two thirds of the time
# points of drlatr_1's fastest run, 49 times over; the walk is the states
# deck's, and the results reader checks that every output ends at its new
# level, so an instance that started in the wrong state fails. A pool no
# larger than its largest phase keeps idle devices out of the 49 table
# runs, which cost six times as long with every instance kept apart. A plan
# of several cells gives one deck with a pool of each.

namespace eval otkeep {
    # time after the input ramp for the output and the supply current to
    # settle, per pF of load; the results reader checks that the output did
    variable settle_base_ns 1.0
    variable settle_ns_per_pf {tt 50 ss 100 ff 60 sf 100 fs 60}
    variable leak_gmin 1e-15
    variable tran_gmin 1e-12
    # truncation error control of the transients (ngspice's defaults are
    # 1e-3 and 7); the operating point keeps the default reltol
    variable tran_reltol 1e-5
    variable tran_trtol 1
    # the measured edge of a table run, after the operating point
    variable table_edge_ns 0.1
}

proc otkeep::seconds {ns} {
    return [format %.6e [expr {$ns * 1e-9}]]
}

proc otkeep::farads {pf} {
    return [format %.6e [expr {$pf * 1e-12}]]
}

proc otkeep::node {cell slot pin} {
    return [string tolower ${cell}_p${slot}_$pin]
}

# The time window of one transient and its step, in ns. The step follows
# the output edge expected at this load: forced steps of 50 ps moved the
# 20 % to 80 % time of a 150 ps output edge by 3 %, and 10 ps steps by 0.1 %.
# The capacitance transients force it over their window. The table
# transients take it as their first step only and leave the others to
# ngspice's truncation error control, which takes short steps across the
# edges and long ones through the walk and the settling, none longer than a
# fiftieth of the window: forced over the whole window, most of the steps
# fell where nothing moved.
proc otkeep::run_window {plan slew load} {
    variable settle_base_ns
    variable settle_ns_per_pf
    set process [dict get $plan corner process]
    set rate [dict get $settle_ns_per_pf $process]
    set ramp [expr {$slew / 0.6}]
    set stop [expr {[dict get $plan edge_ns] + $ramp + $settle_base_ns + $rate * $load}]
    set step [expr {min(0.02, max(0.002, (0.1 + $rate / 4.0 * $load) / 15.0))}]
    return [list $stop $step]
}

# a transient with its first step, its end and its largest step, in ns
proc otkeep::tran_line {step stop largest} {
    return "tran [seconds $step] [seconds $stop] 0 [seconds $largest]"
}

# PWL points of one input of one instance; slew in ns, or "" for a leakage
# state, which holds the last vector of its path
proc otkeep::input_points {plan instance pin vdd slew} {
    variable step_ns
    variable step_ramp_ns
    set path [dict get $instance path]
    set level [dict get [lindex $path 0] $pin]
    set points [list 0 [expr {$level * $vdd}]]
    for {set k 1} {$k < [llength $path]} {incr k} {
        set next [dict get [lindex $path $k] $pin]
        if {$next != $level} {
            set start [expr {$k * $step_ns}]
            lappend points [seconds $start] [expr {$level * $vdd}] \
                [seconds [expr {$start + $step_ramp_ns}]] [expr {$next * $vdd}]
            set level $next
        }
    }
    if {$slew ne "" && [dict get $instance pin] eq $pin} {
        set edge [dict get $plan edge_ns]
        lappend points [seconds $edge] [expr {$level * $vdd}] \
            [seconds [expr {$edge + $slew / 0.6}]] [expr {(1 - $level) * $vdd}]
    }
    return $points
}

# instances of one kind, in id order
proc otkeep::instances_of {info kind} {
    set found {}
    dict for {id instance} [dict get $info instances] {
        if {[dict get $instance kind] eq $kind} {
            lappend found $id
        }
    }
    return $found
}

# the instances that start a deck's pool: leakage states in the states
# deck, delay instances in the tables deck
proc otkeep::pool_starts {info part} {
    return [instances_of $info [dict get {states leak tables delay} $part]]
}

# slots of a cell's pool in a deck, one per instance that starts it
proc otkeep::pool_size {info part} {
    return [expr {max(1, [llength [pool_starts $info $part]])}]
}

# the plan as the tables deck runs it: each delay instance holds the last
# vector of its walk from the start, and the edge follows the operating point
proc otkeep::table_plan {plan} {
    variable table_edge_ns
    dict for {name info} [dict get $plan cells] {
        foreach id [instances_of $info delay] {
            set path [dict get $info instances $id path]
            dict set plan cells $name instances $id path [list [lindex $path end]]
        }
    }
    dict set plan edge_ns $table_edge_ns
    return $plan
}

# alter lines that give every instance of a pool its waves; ids maps a slot
# to the instance that it runs, and a free slot holds its first leakage state
proc otkeep::program_pool {plan part name info ids vdd slew load} {
    set cell [dict get $info cell]
    set idle [dict get $info instances [lindex [instances_of $info leak] 0]]
    set lines {}
    for {set slot 1} {$slot <= [pool_size $info $part]} {incr slot} {
        if {[dict exists $ids $slot]} {
            set instance [dict get $info instances [dict get $ids $slot]]
            set ramp $slew
        } else {
            set instance $idle
            set ramp ""
        }
        foreach pin [input_pins $cell] {
            set points [input_points $plan $instance $pin $vdd $ramp]
            lappend lines "alter @v[node $name $slot $pin]\[pwl\] = \[ [join $points] \]"
        }
        foreach output [output_pins $cell] {
            set value 0
            if {$load ne "" && [dict exists $ids $slot] && [dict get $instance kind] eq "delay" \
                    && [dict get $instance output] eq $output} {
                set value [farads $load]
            }
            lappend lines "alter c[node $name $slot $output] = $value"
        }
    }
    return $lines
}

# Nodesets of a kit cell's inner nodes, each at the level that its entry
# gives from the held outputs. A latch stores its state behind its output
# buffer, where a nodeset on the output does not reach, and dlrtp_1 came up
# in the other state without one.
proc otkeep::inner_nodesets {cell instance outputs vdd} {
    set lines {}
    if {![dict exists $cell nodesets]} {
        return $lines
    }
    dict for {inner level} [dict get $cell nodesets] {
        set value [expr_eval [expr_parse $level] $outputs]
        if {$value ni {0 1}} {
            fail "cell [dict get $cell name]: inner node $inner is '$value' at [vector_text $outputs]"
        }
        lappend lines "v($instance.$inner)=[expr {$value * $vdd}]"
    }
    return $lines
}

proc otkeep::deck_text {plan part} {
    variable tran_gmin
    variable tran_reltol
    variable tran_trtol

    if {$part ni {states tables}} {
        fail "deck part '$part' is neither states nor tables"
    }
    if {$part eq "tables"} {
        set plan [table_plan $plan]
    }
    set corner [dict get $plan corner]
    set vdd [dict get $corner vdd]

    set lines {}
    lappend lines "* otkeep characterisation, corner [dict get $corner name], $part"
    lappend lines {*}[model_lines [dict get $corner process]]
    lappend lines ".temp [dict get $corner temp]"

    # pools, each slot starting in its leakage state or its side state
    set nodesets {}
    dict for {name info} [dict get $plan cells] {
        lappend lines "" ".include [dict get $info extracted]"
        set cell [dict get $info cell]
        set starts [pool_starts $info $part]
        for {set slot 1} {$slot <= [pool_size $info $part]} {incr slot} {
            set id [lindex $starts [expr {min($slot, [llength $starts]) - 1}]]
            set instance [dict get $info instances $id]
            set supply [node $name $slot pwr]
            set nodes {}
            foreach port [dict get $info ports] {
                switch -- [dict get $cell pins $port use] {
                    signal {lappend nodes [node $name $slot $port]}
                    power - nwell {lappend nodes $supply}
                    ground - pwell {lappend nodes 0}
                }
            }
            lappend lines "x[node $name $slot cell] [join $nodes] $name"
            lappend lines "v$supply $supply 0 $vdd"
            foreach pin [input_pins $cell] {
                set points [input_points $plan $instance $pin $vdd ""]
                lappend lines "v[node $name $slot $pin] [node $name $slot $pin] 0 pwl([join $points])"
            }
            foreach output [output_pins $cell] {
                lappend lines "c[node $name $slot $output] [node $name $slot $output] 0 0"
            }
            if {$slot <= [llength $starts]} {
                dict for {output value} [dict get $instance outputs] {
                    if {[dict exists $cell pins $output]} {
                        lappend nodesets "v([node $name $slot $output])=[expr {$value * $vdd}]"
                    }
                }
                lappend nodesets {*}[inner_nodesets $cell x[node $name $slot cell] [dict get $instance outputs] $vdd]
            }
        }
    }
    if {[llength $nodesets]} {
        lappend lines "" ".nodeset [join $nodesets]"
    }

    lappend lines "" ".control" "set num_threads=1"
    if {$part eq "states"} {
        lappend lines {*}[leakage_lines $plan]
    }
    lappend lines "option gmin=$tran_gmin reltol=$tran_reltol trtol=$tran_trtol"

    # The transients keep only the pins' voltages and the sources' currents,
    # which is all that they measure. With every node kept, th22r1_1 took
    # 95 s at ss instead of 71 s, most of it in the measurements.
    set kept {}
    dict for {name info} [dict get $plan cells] {
        set cell [dict get $info cell]
        for {set slot 1} {$slot <= [pool_size $info $part]} {incr slot} {
            lappend kept "i(v[node $name $slot pwr])"
            foreach pin [input_pins $cell] {
                lappend kept "v([node $name $slot $pin])" "i(v[node $name $slot $pin])"
            }
            foreach output [output_pins $cell] {
                lappend kept "v([node $name $slot $output])"
            }
        }
    }
    lappend lines "save [join $kept]"
    if {$part eq "states"} {
        lappend lines {*}[capacitance_lines $plan]
    } else {
        lappend lines {*}[table_lines $plan]
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# leakage: the power of every source at the operating point
proc otkeep::leakage_lines {plan} {
    variable leak_gmin
    set vdd [dict get $plan corner vdd]
    set lines {}
    lappend lines "option gmin=$leak_gmin" "op"
    dict for {name info} [dict get $plan cells] {
        set cell [dict get $info cell]
        set slot 0
        foreach id [instances_of $info leak] {
            incr slot
            set supply [node $name $slot pwr]
            set terms [list "$vdd*v${supply}#branch"]
            foreach pin [input_pins $cell] {
                lappend terms "v([node $name $slot $pin])*v[node $name $slot $pin]#branch"
            }
            set words [list otk leak $name $id "\$&p_$supply"]
            lappend lines "let p_$supply = -([join $terms +])"
            foreach output [output_pins $cell] {
                set probe [node $name $slot $output]
                lappend lines "let o_$probe = v($probe)"
                lappend words "\$&o_$probe"
            }
            lappend lines "echo \"[join $words]\""
        }
    }
    return $lines
}

# Pin capacitance: charge from the input source over a quiet edge, in as
# many rounds as the largest pool needs. The step stays forced here: the
# source current jumps at each end of the ramp, and the first step after a
# breakpoint, a tenth of the step before it, takes half of that jump into
# the sum. With the largest step at a fiftieth of the window the charge came
# out 1.7 % high against a step four times finer.
proc otkeep::capacitance_lines {plan} {
    variable step_ns
    set vdd [dict get $plan corner vdd]
    set lines {}
    set edge [dict get $plan edge_ns]
    set slew [dict get $plan cap_slew]
    lassign [run_window $plan $slew 0] stop step
    set to [expr {$edge + $slew / 0.6 + $step_ns}]
    set rounds 0
    dict for {name info} [dict get $plan cells] {
        set size [pool_size $info states]
        set need [expr {([llength [instances_of $info cap]] + $size - 1) / $size}]
        set rounds [expr {max($rounds, $need)}]
    }
    for {set round 0} {$round < $rounds} {incr round} {
        set measures {}
        lappend lines ""
        dict for {name info} [dict get $plan cells] {
            set size [pool_size $info states]
            set ids {}
            foreach id [lrange [instances_of $info cap] [expr {$round * $size}] [expr {($round + 1) * $size - 1}]] {
                dict set ids [expr {[dict size $ids] + 1}] $id
            }
            lappend lines {*}[program_pool $plan states $name $info $ids $vdd $slew ""]
            dict for {slot id} $ids {
                set source v[node $name $slot [dict get $info instances $id pin]]
                set charge q_[node $name $slot cap]
                lappend measures "meas tran $charge integ i($source) from=[seconds $edge] to=[seconds $to]"
                lappend measures "echo \"otk cap $name $id \$&$charge\""
            }
        }
        lappend lines [tran_line $step [expr {max($stop, $to)}] $step]
        lappend lines {*}$measures
    }
    return $lines
}

# delay, slew and energy at every table point, from a plan that table_plan
# has made
proc otkeep::table_lines {plan} {
    set vdd [dict get $plan corner vdd]
    set grid [dict get $plan grid]
    set edge [dict get $plan edge_ns]
    set lines {}
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set low [expr {0.2 * $vdd}]
    set middle [expr {0.5 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set before [seconds [expr {$edge - 0.001}]]
    foreach slew $slews i [lsearch -all $slews *] {
        foreach load $loads j [lsearch -all $loads *] {
            lassign [run_window $plan $slew $load] stop step
            set measures {}
            lappend lines ""
            dict for {name info} [dict get $plan cells] {
                set ids {}
                foreach id [instances_of $info delay] {
                    dict set ids [expr {[dict size $ids] + 1}] $id
                }
                lappend lines {*}[program_pool $plan tables $name $info $ids $vdd $slew $load]
                dict for {slot id} $ids {
                    set instance [dict get $info instances $id]
                    set input [node $name $slot [dict get $instance pin]]
                    set output [node $name $slot [dict get $instance output]]
                    set edge_in [dict get $instance edge]
                    set edge_out [dict get $instance out]
                    set first [expr {$edge_out eq "rise" ? $low : $high}]
                    set last [expr {$edge_out eq "rise" ? $high : $low}]
                    set tag [node $name $slot m]
                    lappend measures "meas tran d_$tag trig v($input) val=$middle $edge_in=1 td=$before targ v($output) val=$middle $edge_out=1 td=$before"
                    lappend measures "meas tran s_$tag trig v($output) val=$first $edge_out=1 td=$before targ v($output) val=$last $edge_out=1 td=$before"
                    lappend measures "meas tran q_$tag integ i(v[node $name $slot pwr]) from=[seconds $edge] to=[seconds $stop]"
                    lappend measures "let e_$tag = v($output)\[length(time)-1\]"
                    lappend measures "echo \"otk delay $name $id $i $j \$&d_$tag \$&s_$tag \$&q_$tag \$&e_$tag\""
                }
            }
            lappend lines [tran_line $step $stop [expr {$stop / 50.0}]]
            lappend lines {*}$measures
        }
    }
    return $lines
}

# runs a deck that lies in folder, from that folder, into folder/LOG
proc otkeep::run_ngspice {folder deck {name ngspice.log}} {
    global env
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    set env(OMP_NUM_THREADS) 1
    set log [file join $folder $name]
    set status [catch {exec ngspice -b [file tail $deck] < /dev/null > $log 2>@1} message options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail "ngspice exited with status [lindex $code 2]; see $log"
        }
        fail "ngspice did not run: $message"
    }
    return [read_file $log "ngspice log"]
}
