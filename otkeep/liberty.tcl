# Liberty text as nested statements
#
# Each statement is a dict with kind (group, simple or complex), name, line
# and either args (group, complex) or value (simple); a group also holds its
# statements in body. Quoted values are kept without their quotes, and a
# backslash before a line end joins the lines, inside a string as well.

namespace eval otkeep {}

proc otkeep::liberty_fail {message} {
    return -code error -errorcode {OTKEEP LIBERTY} $message
}

proc otkeep::liberty_read {path} {
    if {[catch {read_file $path lib} text]} {
        liberty_fail $text
    }
    if {[catch {liberty_parse $text} library]} {
        liberty_fail "lib $path: $library"
    }
    dict set library file $path
    return $library
}

# the one library group of a text
proc otkeep::liberty_parse {text} {
    set tokens [liberty_tokens $text]
    if {![llength $tokens]} {
        liberty_fail "no statements"
    }
    set position 0
    set statement [liberty_statement $tokens position]
    if {[dict get $statement kind] ne "group"} {
        liberty_fail "line [dict get $statement line]: the text does not open with a group"
    }
    if {$position < [llength $tokens]} {
        lassign [lindex $tokens $position] type token line
        liberty_fail "line $line: '$token' after the end of group [dict get $statement name]"
    }
    return $statement
}

# tokens as {type text line}, type being word, string or one of ( ) { } : ; ,
proc otkeep::liberty_tokens {text} {
    set tokens {}
    set line 1
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set character [string index $text $position]
        if {[regexp -start $position {\A\s+} $text space]} {
            incr line [regexp -all \n $space]
            incr position [string length $space]
        } elseif {[string range $text $position $position+1] eq "/*"} {
            set end [string first */ $text $position+2]
            if {$end < 0} {
                liberty_fail "line $line: comment is not closed"
            }
            incr line [regexp -all \n [string range $text $position $end]]
            set position [expr {$end + 2}]
        } elseif {[regexp -start $position {\A\\[ \t\r]*\n} $text joint]} {
            incr line
            incr position [string length $joint]
        } elseif {$character eq "\""} {
            if {![regexp -start $position {\A"((?:[^"\\]|\\.)*)"} $text whole value]} {
                liberty_fail "line $line: string is not closed"
            }
            lappend tokens [list string [regsub -all {\\[ \t\r]*\n} $value {}] $line]
            incr line [regexp -all \n $whole]
            incr position [string length $whole]
        } elseif {$character in {( ) \{ \} : ; ,}} {
            lappend tokens [list $character $character $line]
            incr position
        } elseif {[regexp -start $position {\A[^\s(){}:;,"\\]+} $text word]} {
            lappend tokens [list word $word $line]
            incr position [string length $word]
        } else {
            liberty_fail "line $line: unexpected '$character'"
        }
    }
    return $tokens
}

proc otkeep::liberty_expect {tokens positionVar types what} {
    upvar 1 $positionVar position
    lassign [lindex $tokens $position] type token line
    if {$type ni $types} {
        if {$type eq ""} {
            lassign [lindex $tokens end] - - line
            liberty_fail "line $line: text ends where $what is expected"
        }
        liberty_fail "line $line: '$token' where $what is expected"
    }
    incr position
    return [list $type $token $line]
}

proc otkeep::liberty_statement {tokens positionVar} {
    upvar 1 $positionVar position
    lassign [liberty_expect $tokens position word "a name"] - name line
    lassign [liberty_expect $tokens position {: (} "':' or '(' after $name"] type

    # simple attribute
    if {$type eq ":"} {
        lassign [liberty_expect $tokens position {word string} "the value of $name"] - value
        liberty_expect $tokens position {;} "';' after the value of $name"
        return [dict create kind simple name $name value $value line $line]
    }

    # arguments of a group or complex attribute
    set args {}
    if {[lindex $tokens $position 0] ne ")"} {
        while 1 {
            lassign [liberty_expect $tokens position {word string} "an argument of $name"] - value
            lappend args $value
            lassign [liberty_expect $tokens position {, )} "',' or ')' in the arguments of $name"] type
            if {$type eq ")"} {
                break
            }
        }
    } else {
        incr position
    }
    lassign [liberty_expect $tokens position {; \{} "';' or '\{' after $name (...)"] type
    if {$type eq ";"} {
        return [dict create kind complex name $name args $args line $line]
    }

    set body {}
    while {[lindex $tokens $position 0] ne "\}"} {
        if {$position >= [llength $tokens]} {
            liberty_fail "line $line: group $name ([join $args {, }]) is not closed"
        }
        lappend body [liberty_statement $tokens position]
    }
    incr position
    return [dict create kind group name $name args $args line $line body $body]
}

# group as named in messages: cell (th22_1) at line 45
proc otkeep::liberty_where {group} {
    return "[dict get $group name] ([join [dict get $group args] {, }]) at line [dict get $group line]"
}

# statements of a group by kind and name, in their order
proc otkeep::liberty_find {group kind name} {
    set found {}
    foreach statement [dict get $group body] {
        if {[dict get $statement kind] eq $kind && [dict get $statement name] eq $name} {
            lappend found $statement
        }
    }
    return $found
}

# child groups of a type, or the ones whose first argument is key
proc otkeep::liberty_groups {group type args} {
    set found {}
    foreach child [liberty_find $group group $type] {
        if {![llength $args] || [lindex [dict get $child args] 0] eq [lindex $args 0]} {
            lappend found $child
        }
    }
    return $found
}

# the one child group of a type and key
proc otkeep::liberty_group {group type key} {
    set found [liberty_groups $group $type $key]
    if {[llength $found] == 0} {
        liberty_fail "[liberty_where $group] has no $type ($key)"
    }
    if {[llength $found] > 1} {
        liberty_fail "[liberty_where $group] has [llength $found] groups $type ($key)"
    }
    return [lindex $found 0]
}

proc otkeep::liberty_cell {library name} {
    return [liberty_group $library cell $name]
}

proc otkeep::liberty_pin {cell name} {
    return [liberty_group $cell pin $name]
}

proc otkeep::liberty_timings {pin} {
    return [liberty_groups $pin timing]
}

proc otkeep::liberty_has {group name} {
    return [expr {[llength [liberty_find $group simple $name]] > 0}]
}

# value of a simple attribute; the last one counts when it is repeated
proc otkeep::liberty_attribute {group name} {
    set found [liberty_find $group simple $name]
    if {![llength $found]} {
        liberty_fail "[liberty_where $group] has no $name"
    }
    return [dict get [lindex $found end] value]
}

# arguments of a complex attribute
proc otkeep::liberty_complex {group name} {
    set found [liberty_find $group complex $name]
    if {![llength $found]} {
        liberty_fail "[liberty_where $group] has no $name"
    }
    return [dict get [lindex $found end] args]
}

# "0.01, 0.023" as a list of the entries' texts
proc otkeep::liberty_split {text} {
    set entries {}
    foreach entry [split $text ,] {
        lappend entries [string trim $entry]
    }
    return $entries
}

# table group (cell_rise (delay_7x7) {...}) as a dict of index_1, index_2 and
# values, the last a list of rows; an index the table does not give is taken
# from its template in the library
proc otkeep::liberty_table {library table} {
    set where [liberty_where $table]
    set template {}
    set template_name [lindex [dict get $table args] 0]
    if {$template_name ni {"" scalar}} {
        foreach kind {lu_table_template power_lut_template output_current_template} {
            foreach candidate [liberty_groups $library $kind $template_name] {
                set template $candidate
            }
        }
    }

    set result {}
    foreach index {index_1 index_2} {
        set entries {}
        if {[llength [liberty_find $table complex $index]]} {
            set entries [liberty_split [join [liberty_complex $table $index] ,]]
        } elseif {$template ne "" && [llength [liberty_find $template complex $index]]} {
            set entries [liberty_split [join [liberty_complex $template $index] ,]]
        }
        dict set result $index $entries
    }

    set rows {}
    foreach row [liberty_complex $table values] {
        lappend rows [liberty_split $row]
    }
    dict set result values $rows

    # shape: one row per index_1 entry when there is an index_2
    set columns [llength [dict get $result index_2]]
    set wanted_rows [llength [dict get $result index_1]]
    if {$columns == 0} {
        set columns [expr {max($wanted_rows, 1)}]
        set wanted_rows 1
    }
    if {[llength $rows] != $wanted_rows} {
        liberty_fail "$where: [llength $rows] rows of values for $wanted_rows"
    }
    foreach row $rows {
        if {[llength $row] != $columns} {
            liberty_fail "$where: a row of [llength $row] values for $columns"
        }
    }
    return $result
}

# entry of a two-index table dict at positions counted from 0
proc otkeep::liberty_entry {table first second} {
    foreach index {index_1 index_2} position [list $first $second] {
        set count [llength [dict get $table $index]]
        if {$count == 0} {
            liberty_fail "the table has no $index"
        }
        if {![string is integer -strict $position] || $position < 0 || $position >= $count} {
            liberty_fail "$index position $position is out of range 0 to [expr {$count - 1}]"
        }
    }
    return [lindex [dict get $table values] $first $second]
}
