# Liberty text of one corner from its plan and measurements
#
# Units are those of sky130_fd_sc_hd: ns, pF, V, nW, and pJ for energy.
# Internal energy follows the kit's split: each output edge carries the
# supply energy beyond leakage less half the load's C V^2, so that a rise and
# a fall together carry the energy beyond C V^2.

# six significant digits, never in exponent form
proc otkeep::lib_number {value} {
    if {$value == 0} {
        return 0.0
    }
    set digits [expr {max(1, 5 - int(floor(log10(abs($value)))))}]
    return [format %.${digits}f $value]
}

proc otkeep::lib_list {values} {
    return [join [lmap value $values {lib_number $value}] {, }]
}

# cell area from the SIZE line of its LEF
proc otkeep::lef_area {path name} {
    lassign [lef_size $path $name] width height
    return [expr {$width * $height}]
}

# per table point, the measurement of the slowest instance among ids
proc otkeep::slowest {plan results name ids} {
    set points {}
    set count [llength [dict get $plan grid slews]]
    set loads [llength [dict get $plan grid loads]]
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $loads} {incr j} {
            set best ""
            foreach id $ids {
                set value [dict get $results delay [list $name $id $i $j]]
                if {$best eq "" || [dict get $value delay] > [dict get $best delay]} {
                    set best $value
                    dict set best id $id
                }
            }
            dict set points [list $i $j] $best
        }
    }
    return $points
}

# delay instances of one arc: a pin's edges (rise, fall or both) that move an output so
proc otkeep::arc_instances {info pin output edges out} {
    set ids {}
    set instances [dict get $info instances]
    foreach id [instances_of $info delay] {
        set instance [dict get $instances $id]
        if {[dict get $instance pin] eq $pin && [dict get $instance output] eq $output
                && [dict get $instance edge] in $edges && [dict get $instance out] eq $out} {
            lappend ids $id
        }
    }
    return $ids
}

# rows of one table, one per slew, in pin units
proc otkeep::table_rows {plan points key scale} {
    set rows {}
    for {set i 0} {$i < [llength [dict get $plan grid slews]]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength [dict get $plan grid loads]]} {incr j} {
            lappend row [expr {[dict get $points [list $i $j] $key] * $scale}]
        }
        lappend rows $row
    }
    return $rows
}

# notes on rows that fall as the load grows; the values stay as measured
proc otkeep::lib_monotonic {rows what loads} {
    set notes {}
    foreach row $rows slew [lsearch -all $rows *] {
        for {set j 1} {$j < [llength $row]} {incr j} {
            set before [lindex $row [expr {$j - 1}]]
            set after [lindex $row $j]
            if {$after < $before} {
                lappend notes "$what falls from [lib_number $before] to [lib_number $after] between loads [lib_number [lindex $loads [expr {$j - 1}]]] and [lib_number [lindex $loads $j]] pF in row $slew"
            }
        }
    }
    return $notes
}

proc otkeep::lib_table {plan name template rows indent} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{"]
    lappend lines "$pad  index_1 (\"[lib_list [dict get $plan grid slews]]\");"
    lappend lines "$pad  index_2 (\"[lib_list [dict get $plan grid loads]]\");"
    set values [lmap row $rows {format {"%s"} [lib_list $row]}]
    lappend lines "$pad  values ([join $values ", \\\n$pad    "]);"
    lappend lines "$pad\}"
    return $lines
}

# Liberty function of an output: the node that stores it, or the set term
# of a combinational output, with each stored output read from its node
proc otkeep::lib_function {cell output nodes} {
    if {[dict exists $nodes $output]} {
        return [dict get $nodes $output]
    }
    return [expr_text [expr_parse [dict get $cell function $output set]] $nodes]
}

# Attribute lines of an output's function. The flow's synthesis reads each
# Liberty again with -wb -ignore_miss_func and stops on a function that
# names a statetable node, so an output that reads a node takes
# state_function, and a stored output names its node in internal_node too.
proc otkeep::lib_function_lines {cell output nodes} {
    set text [lib_function $cell $output $nodes]
    if {[dict exists $nodes $output]} {
        return [list "      state_function : \"$text\";" "      internal_node : \"$text\";"]
    }
    set names [expr_names [expr_parse [dict get $cell function $output set]]]
    foreach name $names {
        if {[dict exists $nodes $name]} {
            return [list "      state_function : \"$text\";"]
        }
    }
    return [list "      function : \"$text\";"]
}

# Recovery and removal groups of an asynchronous pin, one pair for each data
# input and edge that races its release, each value the largest of the
# race instances (side states) of that input and edge; rows run over the
# data input's slew and columns over the pin's, as the template says.
proc otkeep::lib_race_lines {plan results name pin} {
    set info [dict get $plan cells $name]
    set races {}
    foreach id [instances_of $info race] {
        set instance [dict get $info instances $id]
        if {[dict get $instance pin] eq $pin} {
            dict lappend races [list [dict get $instance related] [dict get $instance edge] \
                [dict get $instance release]] $id
        }
    }
    set count [llength [dict get $plan grid constraint_slews]]
    set lines {}
    foreach key [lsort [dict keys $races]] {
        lassign $key related edge release
        foreach kind {recovery removal} {
            set rows {}
            for {set i 0} {$i < $count} {incr i} {
                set row {}
                for {set j 0} {$j < $count} {incr j} {
                    set worst ""
                    foreach id [dict get $races $key] {
                        set value [expr {[dict get $results $kind [list $name $id $i $j]] * 1e9}]
                        if {$worst eq "" || $value > $worst} {
                            set worst $value
                        }
                    }
                    lappend row $worst
                }
                lappend rows [format {"%s"} [lib_list $row]]
            }
            lappend lines "      timing () \{" "        related_pin : \"$related\";" \
                "        timing_type : ${kind}_[dict get {rise rising fall falling} $edge];" \
                "        ${release}_constraint (constraint_3x3) \{" \
                "          index_1 (\"[lib_list [dict get $plan grid constraint_slews]]\");" \
                "          index_2 (\"[lib_list [dict get $plan grid constraint_slews]]\");" \
                "          values ([join $rows ", \\\n                  "]);" "        \}" "      \}"
        }
    }
    return $lines
}

# Returns {text notes}. areas maps each cell to its area in um2.
proc otkeep::lib_text {plan results areas} {
    set corner [dict get $plan corner]
    set vdd [dict get $corner vdd]
    set slews [dict get $plan grid slews]
    set loads [dict get $plan grid loads]
    # the table runs' window, over which the energy is integrated
    set tables [table_plan $plan]
    set edge [dict get $tables edge_ns]
    set library otkeep_[dict get $corner name]
    set notes {}

    set lines {}
    lappend lines "/* generated by char/char.tcl and char/merge.tcl from the netlists that signoff extract writes; edit the cells or the characteriser, not this file */"
    lappend lines "library ($library) \{"
    foreach line {
        "technology (cmos);"
        "delay_model : table_lookup;"
        {time_unit : "1ns";}
        {voltage_unit : "1V";}
        {current_unit : "1mA";}
        {leakage_power_unit : "1nW";}
        {pulling_resistance_unit : "1kohm";}
        "capacitive_load_unit (1, pf);"
    } {
        lappend lines "  $line"
    }
    lappend lines "  nom_process : 1;" "  nom_voltage : $vdd;" "  nom_temperature : [dict get $corner temp];"
    lappend lines "  operating_conditions ([dict get $corner name]) \{" "    process : 1;" \
        "    voltage : $vdd;" "    temperature : [dict get $corner temp];" "  \}"
    lappend lines "  default_operating_conditions : [dict get $corner name];"
    foreach edge_name {rise fall} {
        lappend lines "  input_threshold_pct_$edge_name : 50;" "  output_threshold_pct_$edge_name : 50;" \
            "  slew_lower_threshold_pct_$edge_name : 20;" "  slew_upper_threshold_pct_$edge_name : 80;"
    }
    lappend lines "  slew_derate_from_library : 1;"
    lappend lines "  default_max_transition : [lib_number [lindex $slews end]];"
    lappend lines "  voltage_map (VPWR, $vdd);" "  voltage_map (VGND, 0);" \
        "  voltage_map (VPB, $vdd);" "  voltage_map (VNB, 0);"
    lappend lines "  lu_table_template (delay_7x7) \{" \
        "    variable_1 : input_net_transition;" "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"[lib_list $slews]\");" "    index_2 (\"[lib_list $loads]\");" "  \}"
    set constraint [dict get $plan grid constraint_slews]
    lappend lines "  lu_table_template (constraint_3x3) \{" \
        "    variable_1 : related_pin_transition;" "    variable_2 : constrained_pin_transition;" \
        "    index_1 (\"[lib_list $constraint]\");" "    index_2 (\"[lib_list $constraint]\");" "  \}"
    lappend lines "  power_lut_template (energy_7x7) \{" \
        "    variable_1 : input_transition_time;" "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"[lib_list $slews]\");" "    index_2 (\"[lib_list $loads]\");" "  \}"

    dict for {name info} [dict get $plan cells] {
        set cell [dict get $info cell]
        set instances [dict get $info instances]
        if {![dict exists $areas $name]} {
            fail "no area for cell $name"
        }
        lappend lines "" "  cell ($name) \{" "    area : [lib_number [dict get $areas $name]];"

        # leakage per state
        set leaks {}
        set total 0.0
        foreach id [instances_of $info leak] {
            set power [expr {[dict get $results leak [list $name $id]] * 1e9}]
            dict set leaks [dict get $instances $id when] $power
            set total [expr {$total + $power}]
        }
        lappend lines "    cell_leakage_power : [lib_number [expr {$total / [dict size $leaks]}]];"
        dict for {when power} $leaks {
            lappend lines "    leakage_power () \{" "      when : \"$when\";" \
                "      value : [lib_number $power];" "    \}"
        }

        # supplies
        foreach {pin type} {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} {
            set found [pins_of_use $cell [dict get {primary_power power primary_ground ground nwell nwell pwell pwell} $type]]
            lappend lines "    pg_pin ([lindex $found 0]) \{" "      pg_type : $type;" \
                "      voltage_name : $pin;"
            if {$type in {nwell pwell}} {
                lappend lines "      physical_connection : device_layer;"
            }
            lappend lines "    \}"
        }

        set inputs [input_pins $cell]
        set nodes [state_nodes $cell]
        if {[dict size $nodes]} {
            lappend lines "    statetable (\"[join $inputs]\", \"[join [dict values $nodes]]\") \{"
            lappend lines "      table : \"[join [dict get $info statetable] ", \\\n               "]\";"
            lappend lines "    \}"
        }

        # inputs: capacitance over quiet edges, the largest state of each edge
        foreach pin $inputs {
            set caps {rise 0 fall 0}
            foreach id [instances_of $info cap] {
                set instance [dict get $instances $id]
                if {[dict get $instance pin] ne $pin} {
                    continue
                }
                set farads [dict get $results cap [list $name $id]]
                set direction [dict get $instance edge]
                dict set caps $direction [expr {max([dict get $caps $direction], $farads * 1e12)}]
            }
            set rise [dict get $caps rise]
            set fall [dict get $caps fall]
            lappend lines "    pin ($pin) \{" "      direction : input;" \
                "      capacitance : [lib_number [expr {($rise + $fall) / 2.0}]];" \
                "      rise_capacitance : [lib_number $rise];" "      fall_capacitance : [lib_number $fall];" \
                "      max_transition : [lib_number [lindex $slews end]];" \
                "      related_power_pin : VPWR;" "      related_ground_pin : VGND;" \
                {*}[lib_race_lines $plan $results $name $pin] "    \}"
        }

        # outputs: one timing group and one internal_power group per input
        set outputs [output_pins $cell]
        foreach output $outputs {
            lappend lines "    pin ($output) \{" "      direction : output;" \
                {*}[lib_function_lines $cell $output $nodes] \
                "      max_capacitance : [lib_number [lindex $loads end]];" \
                "      related_power_pin : VPWR;" "      related_ground_pin : VGND;"
            set power_lines {}
            set forcing [forcing_pins $cell]
            foreach pin $inputs {
                if {![dict exists [dict get $info senses] [list $pin $output]]} {
                    continue
                }
                set power [list "      internal_power () \{" "        related_pin : \"$pin\";"]

                # An asynchronous pin gets a clear or preset group for the edge
                # that forces the output and a combinational group for the other.
                set groups {}
                if {[dict exists $forcing [list $pin $output]]} {
                    lassign [dict get $forcing [list $pin $output]] value level
                    set forcing_edge [expr {$value ? "rise" : "fall"}]
                    set release_edge [expr {$value ? "fall" : "rise"}]
                    set forced_out [expr {$level ? "rise" : "fall"}]
                    lappend groups [list [expr {$level ? "preset" : "clear"}] $forcing_edge [list $forced_out]]
                    set released {}
                    foreach out {rise fall} {
                        if {[llength [arc_instances $info $pin $output $release_edge $out]]} {
                            lappend released $out
                        }
                    }
                    if {[llength $released]} {
                        lappend groups [list combinational $release_edge $released]
                    }
                } else {
                    lappend groups [list combinational {rise fall} {rise fall}]
                }

                foreach group $groups {
                    lassign $group type edges outs
                    set sense [dict get $info senses [list $pin $output]]
                    if {[llength $edges] == 1} {
                        set sense [expr {[llength $outs] > 1 ? "non_unate"
                            : $edges eq $outs ? "positive_unate" : "negative_unate"}]
                    }
                    set timing [list "      timing () \{" "        related_pin : \"$pin\";" \
                        "        timing_sense : $sense;" \
                        "        timing_type : $type;"]
                    foreach out $outs {
                        set ids [arc_instances $info $pin $output $edges $out]
                        if {![llength $ids]} {
                            fail "cell $name: $pin moves $output but no arc makes it $out"
                        }
                        set points [slowest $plan $results $name $ids]
                        set delays [table_rows $plan $points delay 1e9]
                        set transitions [table_rows $plan $points slew 1e9]
                        lappend notes {*}[lib_monotonic $delays "$name $pin to $output cell_$out" $loads]
                        lappend notes {*}[lib_monotonic $transitions "$name $pin to $output ${out}_transition" $loads]
                        lappend timing {*}[lib_table $plan cell_$out delay_7x7 $delays 8]
                        lappend timing {*}[lib_table $plan ${out}_transition delay_7x7 $transitions 8]
                    }
                    lappend lines {*}$timing "      \}"
                }

                # energy of the slowest arc of each output edge, beyond leakage
                # over the window and less half of C V^2
                foreach out {rise fall} {
                    set ids [arc_instances $info $pin $output {rise fall} $out]
                    if {![llength $ids]} {
                        fail "cell $name: $pin moves $output but no arc makes it $out"
                    }
                    set points [slowest $plan $results $name $ids]
                    foreach key [dict keys $points] {
                        lassign $key i j
                        set point [dict get $points $key]
                        set when [dict get $instances [dict get $point id] when]
                        if {![dict exists $leaks $when]} {
                            fail "cell $name: no leakage state $when for arc $pin to $output"
                        }
                        set load [lindex $loads $j]
                        lassign [run_window $tables [lindex $slews $i] $load] stop
                        set leakage [expr {[dict get $leaks $when] * 1e-9 * ($stop - $edge) * 1e-9}]
                        set joules [expr {[dict get $point energy] - $leakage - 0.5 * $load * 1e-12 * $vdd * $vdd}]
                        dict set points $key internal $joules
                    }
                    set energies [table_rows $plan $points internal 1e12]
                    lappend power {*}[lib_table $plan ${out}_power energy_7x7 $energies 8]
                }
                lappend power_lines {*}$power "      \}"
            }
            lappend lines {*}$power_lines "    \}"
        }
        lappend lines "  \}"
    }
    lappend lines "\}"
    return [list "[join $lines \n]\n" $notes]
}
