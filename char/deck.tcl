# the ngspice decks of one cell at one corner
#
# A cell and corner take two decks, each its own ngspice session:
#
#   states  the leakage operating point of every reachable state, then the
#           pin capacitance transients, whose instances walk to their
#           states through real input edges
#   tables  one transient per table point of each delay instance, which
#           starts in its side state at the operating point, with the held
#           outputs given as nodesets as the leakage states have them
#
# Each instance runs alone in a circuit that holds the cell once, with one
# supply, one PWL source per input and one load per output: a file in the
# run folder's circuits/ for each set of held outputs, which the deck's
# .control block loads with source, re-programs with alter for each of its
# instances in turn and removes with remcirc.
#
# A walk to the side state in every table run took two thirds of the time
# points of drlatr_1's fastest run, 49 times over; the walk is the states
# deck's, and the results reader checks that every output ends at its new
# level, so an instance that started in the wrong state fails.
#
# The instances of a cell ran side by side in one circuit before. Each
# device of the kit's combined models is a subcircuit whose model parameters
# are worked out for that device, so such a circuit cost more than its size:
# drlatr_1's 36 delay instances took 30 s to expand and 0.9 GB, and the
# first table run 9.5 s, each device evaluation three times as long as in a
# circuit of one instance, and every instance took the time steps of the
# others' edges. One instance alone took 0.16 s to expand and 0.056 s for
# that run, and its delay and slew moved by 0.01 % (library manual, Timing
# views, Characterisation cost). Loading a circuit takes about 0.35 s, so
# the instances that hold the same outputs share one.

namespace eval otkeep {
    # time after the input ramp for the output and the supply current to
    # settle, per pF of load; the results reader checks that the output did
    variable settle_base_ns 1.0
    variable settle_ns_per_pf {tt 50 ss 100 ff 60 sf 100 fs 60}
    variable leak_gmin 1e-15
    variable tran_gmin 1e-12
    # Truncation error control of the transients (ngspice's defaults are
    # 1e-3 and 7); the operating point keeps the default reltol. The table
    # runs take a third of the others' reltol: with one instance to a
    # circuit they took fewer steps than side by side, and at 1e-5 their
    # internal energies moved by up to 1.3 fJ and their slews by 0.8 % from
    # a run at 1e-7 with a fortieth of the largest step; at 3e-6 by 0.81 fJ
    # and 0.64 %, and every entry that moved by more than 1 % from the
    # Liberty of the instances side by side lay nearer that run (th22_1 and
    # th22r0_1 at tt and ss; library manual, Timing views, Characterisation
    # cost).
    variable tran_reltol 1e-5
    variable table_reltol 3e-6
    variable tran_trtol 1
    # the measured edge of a table run, after the operating point
    variable table_edge_ns 0.1
    # Recovery and removal: halvings of the search between the data edge a
    # window before and a window after the release, and the disturbance
    # that they allow, as a share of the output's delay from the release and
    # of vdd (the kit's recovery and removal tables allow 10 % of delay)
    variable race_halvings 10
    variable race_share 0.1
}

proc otkeep::seconds {ns} {
    return [format %.6e [expr {$ns * 1e-9}]]
}

proc otkeep::farads {pf} {
    return [format %.6e [expr {$pf * 1e-12}]]
}

# a node of a cell's circuit
proc otkeep::node {cell pin} {
    return [string tolower ${cell}_$pin]
}

# the levels that an instance's circuit holds as nodesets: the outputs of
# its state for a leakage or delay instance, none for a capacitance instance
proc otkeep::held_outputs {instance} {
    if {[dict get $instance kind] eq "cap"} {
        return {}
    }
    return [dict get $instance outputs]
}

# the circuit file of a cell with held outputs, relative to the run folder,
# named by the outputs and their levels
proc otkeep::circuit_file {cell held} {
    set name $cell
    foreach output [lsort [dict keys $held]] {
        append name _$output[dict get $held $output]
    }
    return circuits/[string tolower $name].cir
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
    variable settle_ns_per_pf
    set rate [dict get $settle_ns_per_pf [dict get $plan corner process]]
    set ramp [expr {$slew / 0.6}]
    set stop [expr {[dict get $plan edge_ns] + $ramp + [settle_time $plan $load]}]
    set step [expr {min(0.02, max(0.002, (0.1 + $rate / 4.0 * $load) / 15.0))}]
    return [list $stop $step]
}

# the time after an input ramp for the outputs to settle at a load, in ns
proc otkeep::settle_time {plan load} {
    variable settle_base_ns
    variable settle_ns_per_pf
    return [expr {$settle_base_ns + [dict get $settle_ns_per_pf [dict get $plan corner process]] * $load}]
}

# a transient with its first step, its end and its largest step, in ns
proc otkeep::tran_line {step stop largest} {
    return "tran [seconds $step] [seconds $stop] 0 [seconds $largest]"
}

# PWL points of one input of one instance; slew in ns, or "" for a wave
# that holds the last vector of its path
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

# The instances that a deck part runs, as a dict from circuit file to
# instance ids in id order, the circuits in the order of their first
# instance: leakage, then capacitance in the states deck.
proc otkeep::part_circuits {info part} {
    set kinds [dict get {states {leak cap} tables {delay race}} $part]
    set cell [dict get $info cell name]
    set circuits {}
    foreach kind $kinds {
        foreach id [instances_of $info $kind] {
            dict lappend circuits [circuit_file $cell [held_outputs [dict get $info instances $id]]] $id
        }
    }
    return $circuits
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

# The circuit of a cell with held outputs: the cell once, its supply, a PWL
# source at 0 V on each input and an empty load on each output, which the
# deck re-programs with alter for each instance, and the held outputs and
# the kit cell's inner nodes at their levels as nodesets. A walk starts at a
# vector that sets every output from an unknown state, so a capacitance
# instance needs no nodeset.
proc otkeep::circuit_text {plan name held} {
    set corner [dict get $plan corner]
    set vdd [dict get $corner vdd]
    set info [dict get $plan cells $name]
    set cell [dict get $info cell]
    set title "* otkeep characterisation, corner [dict get $corner name], $name"
    if {[dict size $held]} {
        append title ", held at [vector_text $held]"
    }
    set lines [list $title]
    lappend lines {*}[model_lines [dict get $corner process]]
    lappend lines ".temp [dict get $corner temp]" "" ".include [dict get $info extracted]"
    set supply [node $name pwr]
    set nodes {}
    foreach port [dict get $info ports] {
        switch -- [dict get $cell pins $port use] {
            signal {lappend nodes [node $name $port]}
            power - nwell {lappend nodes $supply}
            ground - pwell {lappend nodes 0}
        }
    }
    lappend lines "x[node $name cell] [join $nodes] $name"
    lappend lines "v$supply $supply 0 $vdd"
    foreach pin [input_pins $cell] {
        lappend lines "v[node $name $pin] [node $name $pin] 0 pwl(0 0)"
    }
    foreach output [output_pins $cell] {
        lappend lines "c[node $name $output] [node $name $output] 0 0"
    }
    if {[dict size $held]} {
        set nodesets {}
        dict for {output value} $held {
            if {[dict exists $cell pins $output]} {
                lappend nodesets "v([node $name $output])=[expr {$value * $vdd}]"
            }
        }
        lappend nodesets {*}[inner_nodesets $cell x[node $name cell] $held $vdd]
        lappend lines "" ".nodeset [join $nodesets]"
    }
    lappend lines .end
    return [join $lines \n]\n
}

# the circuits of a deck part, as a dict from file to text
proc otkeep::deck_circuits {plan part} {
    check_part $part
    set circuits {}
    dict for {name info} [dict get $plan cells] {
        dict for {file ids} [part_circuits $info $part] {
            set held [held_outputs [dict get $info instances [lindex $ids 0]]]
            dict set circuits $file [circuit_text $plan $name $held]
        }
    }
    return $circuits
}

proc otkeep::check_part {part} {
    if {$part ni {states tables}} {
        fail "deck part '$part' is neither states nor tables"
    }
}

# alter lines that give a circuit one instance's waves, with load on the
# output that the instance measures and none on the others
proc otkeep::program_lines {plan name id slew load} {
    set vdd [dict get $plan corner vdd]
    set info [dict get $plan cells $name]
    set cell [dict get $info cell]
    set instance [dict get $info instances $id]
    set lines {}
    foreach pin [input_pins $cell] {
        set points [input_points $plan $instance $pin $vdd $slew]
        lappend lines "alter @v[node $name $pin]\[pwl\] = \[ [join $points] \]"
    }
    foreach output [output_pins $cell] {
        set value 0
        if {$load ne "" && [dict get $instance output] eq $output} {
            set value [farads $load]
        }
        lappend lines "alter c[node $name $output] = $value"
    }
    return $lines
}

# The transients keep only the pins' voltages and the sources' currents,
# which is all that they measure. With every node kept, th22r1_1 took 95 s
# at ss instead of 71 s, most of it in the measurements.
proc otkeep::save_line {name cell} {
    set kept [list "i(v[node $name pwr])"]
    foreach pin [input_pins $cell] {
        lappend kept "v([node $name $pin])" "i(v[node $name $pin])"
    }
    foreach output [output_pins $cell] {
        lappend kept "v([node $name $output])"
    }
    return "save [join $kept]"
}

# the deck of one part: its .control block, which loads the circuits of
# deck_circuits one at a time and runs their instances
proc otkeep::deck_text {plan part} {
    variable leak_gmin
    variable tran_gmin
    variable tran_reltol
    variable table_reltol
    variable tran_trtol
    check_part $part
    if {$part eq "tables"} {
        set plan [table_plan $plan]
    }
    set options [dict create leak "option gmin=$leak_gmin" \
        cap "option gmin=$tran_gmin reltol=$tran_reltol trtol=$tran_trtol" \
        delay "option gmin=$tran_gmin reltol=$table_reltol trtol=$tran_trtol" \
        race "option gmin=$tran_gmin reltol=$tran_reltol trtol=$tran_trtol"]
    set lines [list "* otkeep characterisation, corner [dict get $plan corner name], $part"]
    lappend lines ".control" "set num_threads=1"
    dict for {name info} [dict get $plan cells] {
        set cell [dict get $info cell]
        dict for {file ids} [part_circuits $info $part] {
            lappend lines "" "source $file"
            if {[dict get $info instances [lindex $ids 0] kind] ne "leak"} {
                lappend lines [save_line $name $cell]
            }
            set option ""
            foreach id $ids {
                set kind [dict get $info instances $id kind]
                if {[dict get $options $kind] ne $option} {
                    set option [dict get $options $kind]
                    lappend lines $option
                }
                switch -- $kind {
                    leak {lappend lines {*}[leakage_lines $plan $name $id]}
                    cap {lappend lines {*}[capacitance_lines $plan $name $id]}
                    delay {lappend lines {*}[table_lines $plan $name $id]}
                    race {lappend lines {*}[race_lines $plan $name $id]}
                }
                lappend lines "destroy all"
            }
            lappend lines "remcirc"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# leakage: the power of every source at the operating point
proc otkeep::leakage_lines {plan name id} {
    set vdd [dict get $plan corner vdd]
    set cell [dict get $plan cells $name cell]
    set supply [node $name pwr]
    set terms [list "$vdd*v${supply}#branch"]
    foreach pin [input_pins $cell] {
        lappend terms "v([node $name $pin])*v[node $name $pin]#branch"
    }
    set lines [program_lines $plan $name $id "" ""]
    lappend lines "op"
    set words [list otk leak $name $id "\$&p_$id"]
    lappend lines "let p_$id = -([join $terms +])"
    foreach output [output_pins $cell] {
        set probe [node $name $output]
        set vector [string tolower o_${id}_$output]
        lappend lines "let $vector = v($probe)"
        lappend words "\$&$vector"
    }
    lappend lines "echo \"[join $words]\""
    return $lines
}

# Pin capacitance: charge from the input source over a quiet edge. The step
# stays forced here: the source current jumps at each end of the ramp, and
# the first step after a breakpoint, a tenth of the step before it, takes
# half of that jump into the sum. With the largest step at a fiftieth of the
# window the charge came out 1.7 % high against a step four times finer.
proc otkeep::capacitance_lines {plan name id} {
    variable step_ns
    # the edge comes one step after the instance's own walk
    set edge [expr {[llength [dict get $plan cells $name instances $id path]] * $step_ns}]
    dict set plan edge_ns $edge
    set slew [dict get $plan cap_slew]
    lassign [run_window $plan $slew 0] stop step
    set to [expr {$edge + $slew / 0.6 + $step_ns}]
    set source v[node $name [dict get $plan cells $name instances $id pin]]
    set lines [program_lines $plan $name $id $slew ""]
    lappend lines [tran_line $step [expr {max($stop, $to)}] $step] \
        "meas tran q_$id integ i($source) from=[seconds $edge] to=[seconds $to]" \
        "echo \"otk cap $name $id \$&q_$id\""
    return $lines
}

# delay, slew and energy of one delay instance at every table point, from a
# plan that table_plan has made
proc otkeep::table_lines {plan name id} {
    set vdd [dict get $plan corner vdd]
    set grid [dict get $plan grid]
    set edge [dict get $plan edge_ns]
    set instance [dict get $plan cells $name instances $id]
    set input [node $name [dict get $instance pin]]
    set output [node $name [dict get $instance output]]
    set edge_in [dict get $instance edge]
    set edge_out [dict get $instance out]
    set first [expr {$edge_out eq "rise" ? 0.2 * $vdd : 0.8 * $vdd}]
    set last [expr {$edge_out eq "rise" ? 0.8 * $vdd : 0.2 * $vdd}]
    set middle [expr {0.5 * $vdd}]
    set before [seconds [expr {$edge - 0.001}]]
    set supply v[node $name pwr]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set lines {}
    foreach slew $slews i [lsearch -all $slews *] {
        foreach load $loads j [lsearch -all $loads *] {
            lassign [run_window $plan $slew $load] stop step
            lappend lines {*}[program_lines $plan $name $id $slew $load] \
                [tran_line $step $stop [expr {$stop / 50.0}]] \
                "meas tran d_$id trig v($input) val=$middle $edge_in=1 td=$before targ v($output) val=$middle $edge_out=1 td=$before" \
                "meas tran s_$id trig v($output) val=$first $edge_out=1 td=$before targ v($output) val=$last $edge_out=1 td=$before" \
                "meas tran q_$id integ i($supply) from=[seconds $edge] to=[seconds $stop]" \
                "let e_$id = v($output)\[length(time)-1\]" \
                "echo \"otk delay $name $id $i $j \$&d_$id \$&s_$id \$&q_$id \$&e_$id\""
        }
    }
    return $lines
}

# The run of one race instance with the data edge's 50 % point r_t after
# the release's, both ramps after the operating point: control lines that
# place the two edges, run the transient and leave the time of the
# release's 50 % point in r_p50.
proc otkeep::race_run {plan name id} {
    variable table_edge_ns
    set vdd [dict get $plan corner vdd]
    set instance [dict get $plan cells $name instances $id]
    set pin [dict get $instance pin]
    set related [dict get $instance related]
    set from [dict get $instance vector $pin]
    set level [dict get $instance vector $related]
    set load [lindex [dict get $plan grid loads] 0]
    set settle [settle_time $plan $load]
    lassign [run_window $plan 0 $load] - step
    return [list \
        "let r_p0 = [seconds $table_edge_ns] + (r_sd / 2 - r_sp / 2 - r_t) * ((r_sd / 2 - r_sp / 2 - r_t) gt 0)" \
        "let r_p50 = r_p0 + r_sp / 2" \
        "let r_d0 = r_p50 + r_t - r_sd / 2" \
        "let r_stop = r_p0 + r_sp + [seconds $settle] + (r_d0 + r_sd - r_p0 - r_sp) * ((r_d0 + r_sd - r_p0 - r_sp) gt 0)" \
        "let r_p1 = r_p0 + r_sp" \
        "let r_d1 = r_d0 + r_sd" \
        "let r_max = r_stop / 50" \
        "alter @v[node $name $pin]\[pwl\] = \[ 0 [expr {$from * $vdd}] \$&r_p0 [expr {$from * $vdd}] \$&r_p1 [expr {(1 - $from) * $vdd}] \]" \
        "alter @v[node $name $related]\[pwl\] = \[ 0 [expr {$level * $vdd}] \$&r_d0 [expr {$level * $vdd}] \$&r_d1 [expr {(1 - $level) * $vdd}] \]" \
        "tran [seconds $step] \$&r_stop 0 \$&r_max"]
}

# Control lines that set r_ok to 1 where the run just made ends as order
# (first: the release first, second: the data edge first) says, undisturbed:
# each output that the release moves crosses its middle no later than the
# share past its delay in r_ref_OUTPUT, each output that holds its level
# strays no further than the share of vdd from it, and each output ends
# within that share of its level.
proc otkeep::race_check {plan name id order} {
    variable race_share
    set vdd [dict get $plan corner vdd]
    set instance [dict get $plan cells $name instances $id]
    set lines {}
    set terms {}
    set low [format %.6g [expr {$race_share * $vdd}]]
    set high [format %.6g [expr {(1 - $race_share) * $vdd}]]
    set middle [format %.6g [expr {0.5 * $vdd}]]
    foreach output [output_pins [dict get $plan cells $name cell]] {
        set wave v([node $name $output])
        set tag [string tolower $output]
        set start [dict get $instance outputs $output]
        set end [dict get $instance $order $output]
        lappend lines "let r_f_$tag = $wave\[length(time)-1\]"
        lappend terms [expr {$end ? "(r_f_$tag gt $high)" : "(r_f_$tag lt $low)"}]
        if {$start == $end} {
            lappend lines "meas tran r_x_$tag [expr {$end ? "min" : "max"}] $wave"
            lappend terms [expr {$end ? "(r_x_$tag gt $high)" : "(r_x_$tag lt $low)"}]
        } elseif {$order eq "first"} {
            lappend lines "let r_at_$tag = r_p50 + [expr {1 + $race_share}] * r_ref_$tag" \
                "meas tran r_v_$tag find $wave at=\$&r_at_$tag"
            lappend terms [expr {$end ? "(r_v_$tag gt $middle)" : "(r_v_$tag lt $middle)"}]
        }
    }
    lappend lines "let r_ok = [join $terms { * }]"
    return $lines
}

# Recovery and removal of one race instance at each point of the constraint
# slews. The reference run puts the data edge a window after the release,
# where the release's output edges give each output's delay, and the run a
# window before must end as the data edge first leaves it; both must hold.
# Recovery is the least time from the release to the data edge at which the
# outputs end as the release first leaves them, undisturbed; removal is the
# least time from the data edge to the release at which they end as the data
# edge first leaves them, undisturbed. Each is searched by halving, and the
# end that holds is written.
proc otkeep::race_lines {plan name id} {
    variable race_halvings
    set vdd [dict get $plan corner vdd]
    set instance [dict get $plan cells $name instances $id]
    set cell [dict get $plan cells $name cell]
    set outputs [output_pins $cell]
    set moved {}
    foreach output $outputs {
        if {[dict get $instance outputs $output] != [dict get $instance first $output]} {
            lappend moved $output
        }
    }
    set kept {r_sp r_sd r_w r_t r_lo r_hi r_k r_ok r_p0 r_p50 r_d0 r_p1 r_d1 r_stop r_max r_end1 r_end2}
    foreach output $moved {
        lappend kept r_ref_[string tolower $output]
    }
    set lines [lmap vector $kept {set vector "let $vector = 0"}]
    set vector [dict get $instance vector]
    foreach pin [input_pins $cell] {
        lappend lines "alter @v[node $name $pin]\[pwl\] = \[ 0 [expr {[dict get $vector $pin] * $vdd}] \]"
    }
    foreach output $outputs {
        lappend lines "alter c[node $name $output] = [farads [lindex [dict get $plan grid loads] 0]]"
    }
    set run [race_run $plan $name $id]
    set slews [dict get $plan grid constraint_slews]
    foreach related $slews i [lsearch -all $slews *] {
        foreach constrained $slews j [lsearch -all $slews *] {
            lappend lines "let r_sp = [seconds [expr {$constrained / 0.6}]]" \
                "let r_sd = [seconds [expr {$related / 0.6}]]" \
                "let r_w = (r_sp + r_sd) / 2 + 1e-9" \
                "let r_t = r_w" {*}$run
            foreach output $moved {
                set tag [string tolower $output]
                set direction [expr {[dict get $instance first $output] ? "rise" : "fall"}]
                lappend lines "meas tran r_c_$tag when v([node $name $output])=[expr {0.5 * $vdd}] $direction=1" \
                    "let r_ref_$tag = r_c_$tag - r_p50"
            }
            lappend lines {*}[race_check $plan $name $id first] "let r_end1 = r_ok" "destroy all" \
                "let r_t = -r_w" {*}$run {*}[race_check $plan $name $id second] "let r_end2 = r_ok" "destroy all"
            foreach kind {recovery removal} order {first second} {
                lappend lines "let r_lo = -r_w" "let r_hi = r_w" "let r_k = 0" \
                    "while r_k lt $race_halvings" \
                    "let r_t = (r_lo + r_hi) / 2" {*}$run {*}[race_check $plan $name $id $order]
                # recovery holds at the high end, removal at the low end
                if {$kind eq "recovery"} {
                    lappend lines "if r_ok" "let r_hi = r_t" "else" "let r_lo = r_t" "end"
                } else {
                    lappend lines "if r_ok" "let r_lo = r_t" "else" "let r_hi = r_t" "end"
                }
                lappend lines "destroy all" "let r_k = r_k + 1" "end"
                set value [expr {$kind eq "recovery" ? "r_hi" : "-r_lo"}]
                lappend lines "let r_t = $value" \
                    "echo \"otk $kind $name $id $i $j \$&r_t \$&r_end1 \$&r_end2\""
            }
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
