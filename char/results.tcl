# measurements of one corner, read from the ngspice log
#
# Every "otk" line that the deck echoes must be there once and read whole;
# a missing, repeated or garbled line, and any line in which ngspice reports
# an error or a failed measurement, stops the characterisation.

namespace eval otkeep {
    # an output further than this from its rail, as a share of vdd, at the
    # end of a window or at a leakage operating point is not settled
    variable settled_share 0.01
}

proc otkeep::need_numbers {values where} {
    foreach value $values {
        if {![string is double -strict $value]} {
            fail "$where: '$value' is not a number"
        }
    }
}

proc otkeep::read_results {plan text} {
    variable settled_share
    set vdd [dict get $plan corner vdd]
    set results [dict create leak {} cap {} delay {} recovery {} removal {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "ngspice log line $number"
        if {[regexp -nocase {^\s*error\y|\sfailed!?\s*$} $line]} {
            fail "$where: [string trim $line]"
        }
        if {![string match "otk *" $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words - kind name id
        if {![dict exists $plan cells $name instances $id]} {
            fail "$where: no instance '$id' of cell '$name' in the plan: $line"
        }
        set info [dict get $plan cells $name]
        set instance [dict get $info instances $id]
        # recovery and removal lines come from race instances
        if {[dict get $instance kind] ne [expr {$kind in {recovery removal} ? "race" : $kind}]} {
            fail "$where: instance $id of $name is a [dict get $instance kind] instance, and the line reads $kind"
        }
        set cell [dict get $info cell]
        switch -- $kind {
            leak {
                set outputs [output_pins $cell]
                if {[llength $words] != 5 + [llength $outputs]} {
                    fail "$where: garbled leakage line: $line"
                }
                set values [lrange $words 4 end]
                need_numbers $values $where
                foreach output $outputs value [lrange $values 1 end] {
                    set expected [expr {[dict get $instance outputs $output] * $vdd}]
                    if {abs($value - $expected) > 0.1 * $vdd} {
                        fail "$where: $name $output sits at $value V in leakage state [dict get $instance when], not at $expected V"
                    }
                }
                set key [list $name $id]
                set value [lindex $values 0]
            }
            cap {
                if {[llength $words] != 5} {
                    fail "$where: garbled capacitance line: $line"
                }
                set charge [lindex $words 4]
                need_numbers [list $charge] $where
                # the source delivers charge on a rising edge and takes it back on a falling one
                set sign [expr {[dict get $instance edge] eq "rise" ? -1 : 1}]
                if {$sign * $charge <= 0} {
                    fail "$where: charge $charge C has the wrong sign for a [dict get $instance edge] of [dict get $instance pin]"
                }
                set key [list $name $id]
                set value [expr {abs($charge) / $vdd}]
            }
            delay {
                if {[llength $words] != 10} {
                    fail "$where: garbled delay line: $line"
                }
                lassign [lrange $words 4 end] i j delay slew charge final
                if {![string is integer -strict $i] || ![string is integer -strict $j]
                        || $i < 0 || $j < 0 || $i >= [llength [dict get $plan grid slews]]
                        || $j >= [llength [dict get $plan grid loads]]} {
                    fail "$where: table point '$i $j' is off the grid"
                }
                need_numbers [list $delay $slew $charge $final] $where
                set expected [expr {[dict get $instance out] eq "rise" ? $vdd : 0}]
                if {abs($final - $expected) > $settled_share * $vdd} {
                    fail "$where: $name [dict get $instance output] ends at $final V, not within [expr {100 * $settled_share}] % of $expected V, at slew index $i and load index $j; the window is too short"
                }
                if {$slew <= 0} {
                    fail "$where: slew $slew s is not positive"
                }
                set key [list $name $id $i $j]
                set value [dict create delay $delay slew $slew energy [expr {-$charge * $vdd}]]
            }
            recovery - removal {
                if {[llength $words] != 9} {
                    fail "$where: garbled $kind line: $line"
                }
                lassign [lrange $words 4 end] i j value first second
                set count [llength [dict get $plan grid constraint_slews]]
                if {![string is integer -strict $i] || ![string is integer -strict $j]
                        || $i < 0 || $j < 0 || $i >= $count || $j >= $count} {
                    fail "$where: constraint point '$i $j' is off the grid"
                }
                need_numbers [list $value $first $second] $where
                if {$first != 1 || $second != 1} {
                    fail "$where: $name [dict get $instance pin] against [dict get $instance related] at constraint point $i $j: the run with the release first [expr {$first == 1 ? "ends as it should" : "does not end as it should"}], and the run with the data edge first [expr {$second == 1 ? "does" : "does not"}]"
                }
                set key [list $name $id $i $j]
            }
            default {
                fail "$where: unknown measurement '$kind': $line"
            }
        }
        if {[dict exists $results $kind $key]} {
            fail "$where: a second $kind line for [join $key]"
        }
        dict set results $kind $key $value
    }

    # every measurement that the plan asks for
    set missing {}
    set count [llength [dict get $plan grid slews]]
    dict for {name info} [dict get $plan cells] {
        dict for {id instance} [dict get $info instances] {
            set kind [dict get $instance kind]
            if {$kind eq "delay"} {
                for {set i 0} {$i < $count} {incr i} {
                    for {set j 0} {$j < [llength [dict get $plan grid loads]]} {incr j} {
                        if {![dict exists $results delay [list $name $id $i $j]]} {
                            lappend missing "$name $id $i $j"
                        }
                    }
                }
            } elseif {$kind eq "race"} {
                set constraint [llength [dict get $plan grid constraint_slews]]
                foreach measured {recovery removal} {
                    for {set i 0} {$i < $constraint} {incr i} {
                        for {set j 0} {$j < $constraint} {incr j} {
                            if {![dict exists $results $measured [list $name $id $i $j]]} {
                                lappend missing "$name $id $measured $i $j"
                            }
                        }
                    }
                }
            } elseif {![dict exists $results $kind [list $name $id]]} {
                lappend missing "$name $id"
            }
        }
    }
    if {[llength $missing]} {
        fail "ngspice log: [llength $missing] measurements missing, the first [lindex $missing 0]"
    }
    return $results
}
