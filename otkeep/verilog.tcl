namespace eval otkeep {
    variable home [file dirname [file normalize [info script]]]

    # specify delays are the table entries at these index_1 and index_2
    # positions, counted from 0
    variable delay_entry {2 2}
}

# Verilog text of a function expression, with the names that it reads
proc otkeep::verilog_expr {cell output key} {
    set text [dict get $cell function $output $key]
    if {[catch {expr_parse $text} tree]} {
        fail "cell [dict get $cell name] function $output $key: $tree"
    }
    set pins [concat [input_pins $cell] [output_pins $cell]]
    foreach name [expr_names $tree] {
        if {$name ni $pins} {
            fail "cell [dict get $cell name] function $output: '$name' is no input or output pin"
        }
    }
    return [expr_text $tree {} {0 1'b0 1 1'b1}]
}

# every assignment of 0, 1 and x to the names, the first name slowest
proc otkeep::ternary_vectors {count} {
    set vectors {{}}
    for {set i 0} {$i < $count} {incr i} {
        set longer {}
        foreach vector $vectors {
            foreach value {0 1 x} {
                lappend longer [concat $vector $value]
            }
        }
        set vectors $longer
    }
    return $vectors
}

# table rows {inputs previous next} of the UDP of an output
proc otkeep::udp_rows {cell output inputs} {
    set rows {}
    foreach vector [ternary_vectors [llength $inputs]] {
        set bindings {}
        foreach name $inputs value $vector {
            dict set bindings $name $value
        }
        set results {}
        foreach previous {0 1 x} {
            dict set bindings $output $previous
            dict set results $previous [next_value $cell $output $bindings]
        }
        lassign [dict values $results] zero one unknown

        if {$zero eq $one && $one eq $unknown} {
            if {$zero ne "x"} {
                lappend rows [list $vector ? $zero]
            }
        } elseif {$zero eq "0" && $one eq "1"} {
            lappend rows [list $vector ? -]
        } else {
            dict for {previous next} $results {
                if {$next ne "x"} {
                    lappend rows [list $vector $previous $next]
                }
            }
        }
    }
    return $rows
}

proc otkeep::udp_name {cell output} {
    return [dict get $cell name]_$output
}

# The UDP of an output stores Z = set + Z- * hold1 and reads set and hold1
# from continuous assignments. Fed straight from the pins, a UDP takes the
# pins that change in one time step one after the other and can pass through
# a vector that was never applied (10 to 01 through 11 sets a C-element).
# Without a delay the assignments glitch the same way in Icarus, so they
# carry an inertial 1 ps, which swallows the in-between values.
proc otkeep::udp_text {cell output} {
    set inputs {set hold1}
    set form [dict create name [dict get $cell name] function [dict create $output {set set hold1 hold1}]]
    set lines {}
    lappend lines "primitive [udp_name $cell $output] ([join [concat $output $inputs] {, }]);"
    lappend lines "    output $output;"
    lappend lines "    reg $output;"
    lappend lines "    input [join $inputs {, }];"
    lappend lines ""
    lappend lines "    table"
    lappend lines "    // [join $inputs] : $output- : $output"
    foreach row [udp_rows $form $output $inputs] {
        lassign $row vector previous next
        lappend lines "       [join $vector] : $previous : $next;"
    }
    lappend lines "    endtable"
    lappend lines "endprimitive"
    return $lines
}

# specify arcs of a cell as {from to rise fall}, read from the lib; the
# index texts at the delay entry go to indexVar
proc otkeep::lib_arcs {library cell indexVar} {
    variable delay_entry
    upvar 1 $indexVar indices
    set indices {}
    lassign $delay_entry first second

    # values are copied as written, so the lib must count in the timescale unit
    if {[liberty_has $library time_unit]} {
        set unit [liberty_attribute $library time_unit]
        if {$unit ne "1ns"} {
            liberty_fail "time_unit is $unit, not 1ns"
        }
    }

    set name [dict get $cell name]
    set inputs [input_pins $cell]
    set lib_cell [liberty_cell $library $name]
    # a pin may have two groups, as a clear or preset and the combinational
    # release of a reset pin: each output edge comes from exactly one of them
    set found {}
    set places {}
    foreach output [output_pins $cell] {
        set pin [liberty_pin $lib_cell $output]
        set timings [liberty_timings $pin]
        if {![llength $timings]} {
            liberty_fail "[liberty_where $pin] in cell $name has no timing group"
        }
        foreach timing $timings {
            set where [liberty_where $timing]
            if {![liberty_has $timing related_pin]} {
                liberty_fail "$where under pin $output of $name has no related_pin"
            }
            set related [liberty_attribute $timing related_pin]
            set delays {}
            foreach kind {cell_rise cell_fall} {
                set tables [liberty_groups $timing $kind]
                if {![llength $tables]} {
                    continue
                }
                if {[llength $tables] > 1} {
                    liberty_fail "$where, arc $related to $output of $name, has [llength $tables] groups $kind"
                }
                set table_where "[liberty_where [lindex $tables 0]], arc $related to $output of $name"
                if {[catch {
                    set table [liberty_table $library [lindex $tables 0]]
                    set value [liberty_entry $table $first $second]
                } message]} {
                    liberty_fail "$table_where: $message"
                }
                if {![string is double -strict $value]} {
                    liberty_fail "$table_where: entry '$value' is not a number"
                }
                set at [list [lindex [dict get $table index_1] $first] [lindex [dict get $table index_2] $second]]
                if {![llength $indices]} {
                    set indices $at
                } elseif {$at ne $indices} {
                    liberty_fail "$table_where: index values at the entry are [join $at { and }], elsewhere [join $indices { and }]"
                }
                dict set delays $kind $value
            }
            if {![dict size $delays]} {
                liberty_fail "$where, arc $related to $output of $name, has neither cell_rise nor cell_fall"
            }

            foreach from [split [string trim $related]] {
                if {$from eq ""} {
                    continue
                }
                if {$from ni $inputs} {
                    liberty_fail "$where under pin $output of $name: related_pin '$from' is no input pin of the cell"
                }
                if {![dict exists $places [list $from $output]]} {
                    dict set places [list $from $output] $where
                }
                dict for {kind value} $delays {
                    if {[dict exists $found [list $from $output] $kind]} {
                        liberty_fail "$where under pin $output of $name: a second $kind from $from"
                    }
                    dict set found [list $from $output] $kind $value
                }
            }
        }
    }
    set arcs {}
    dict for {key delays} $found {
        lassign $key from output
        foreach kind {cell_rise cell_fall} {
            if {![dict exists $delays $kind]} {
                liberty_fail "[dict get $places $key], arc $from to $output of $name, has no $kind, nor has any other group of $from"
            }
        }
        lappend arcs [list $from $output [dict get $delays cell_rise] [dict get $delays cell_fall]]
    }
    return $arcs
}

proc otkeep::verilog_text {cell library cell_source lib_source} {
    variable delay_entry
    set name [dict get $cell name]
    set inputs [input_pins $cell]
    set outputs [output_pins $cell]
    set supplies {}
    foreach use {power ground nwell pwell} {
        lappend supplies [lindex [pins_of_use $cell $use] 0]
    }
    if {![llength $outputs]} {
        fail "cell $name has no output pin"
    }
    foreach output $outputs {
        if {![dict exists $cell function $output]} {
            fail "cell $name: output $output has no function entry"
        }
    }

    if {[catch {lib_arcs $library $cell indices} arcs]} {
        fail "lib $lib_source: $arcs"
    }
    lassign $delay_entry first second
    lassign $indices first_value second_value

    set lines {}
    lappend lines "// generated by otkeep/verilog.tcl from $cell_source and $lib_source; edit the cell, not this file"
    lappend lines "`timescale 1ns / 1ps"
    set instances {}
    set assigns {}
    foreach output $outputs {
        lappend lines "" {*}[udp_text $cell $output]
        foreach key {set hold1} {
            lappend assigns "    wire ${output}_$key;" \
                "    assign #0.001 ${output}_$key = [verilog_expr $cell $output $key];"
        }
        lappend instances [list [udp_name $cell $output] ${output}_state \
            [list $output ${output}_set ${output}_hold1]]
    }

    # ports
    set ports [concat $outputs $inputs]
    lappend lines "" "`celldefine" "module $name ("
    foreach port [lrange $ports 0 end-1] {
        lappend lines "    $port,"
    }
    lappend lines "    [lindex $ports end]"
    lappend lines "`ifdef USE_POWER_PINS"
    foreach supply $supplies {
        lappend lines "  , $supply"
    }
    lappend lines "`endif" ");"
    foreach output $outputs {
        lappend lines "    output $output;"
    }
    foreach input $inputs {
        lappend lines "    input $input;"
    }
    lappend lines "`ifdef USE_POWER_PINS"
    foreach supply $supplies {
        lappend lines "    input $supply;"
    }
    lappend lines "`endif" ""

    lappend lines {*}$assigns
    foreach instance $instances {
        lassign $instance udp label connections
        lappend lines "    $udp $label ([join $connections {, }]);"
    }

    # delays
    lappend lines ""
    lappend lines "    // cell_rise and cell_fall of $lib_source at index_1\[$first\] = $first_value and index_2\[$second\] = $second_value"
    lappend lines "    specify"
    foreach arc $arcs {
        lassign $arc from to rise fall
        lappend lines "        ($from => $to) = ($rise, $fall);"
    }
    lappend lines "    endspecify"
    lappend lines "endmodule"
    lappend lines "`endcelldefine"
    return [join $lines \n]\n
}

proc otkeep::write_verilog {arguments} {
    variable home
    if {[llength $arguments] != 3} {
        error "usage: tclsh otkeep/verilog.tcl CELL.tcl LIB OUT.v"
    }
    lassign $arguments cell_path lib_path out

    # the old model goes first, so that a failed run leaves none
    file delete -- $out

    foreach part {common logic liberty} {
        uplevel #0 [list source [file join $home $part.tcl]]
    }
    set cell [load_cell $cell_path]
    set library [liberty_read $lib_path]
    set text [verilog_text $cell $library [source_name $cell_path] [source_name $lib_path]]

    write_file $out $text
}

if {[catch {otkeep::write_verilog $argv} message]} {
    puts stderr "verilog: [string map {\n { }} $message]"
    exit 1
}
