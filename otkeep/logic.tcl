# Boolean expressions of the function entries, in three-valued logic
#
# Grammar: names, 0 and 1, ! & ^ | and parentheses, with ! binding tightest
# and | loosest. Values are 0, 1 and x, combined as in Verilog.

proc otkeep::expr_tokens {text} {
    set tokens {}
    set rest $text
    while {[string length [set rest [string trimleft $rest]]]} {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*|[01])(.*)$} $rest -> token rest]} {
            lappend tokens $token
        } elseif {[string index $rest 0] in {! & | ^ ( )}} {
            lappend tokens [string index $rest 0]
            set rest [string range $rest 1 end]
        } else {
            fail "expression '$text': unexpected '[string index $rest 0]'"
        }
    }
    return $tokens
}

# parse into nested lists: {name N}, {const 0}, {not T}, {and T T}, {xor T T}, {or T T}
proc otkeep::expr_parse {text} {
    set tokens [expr_tokens $text]
    if {![llength $tokens]} {
        fail "expression '$text' is empty"
    }
    set position 0
    set tree [expr_binary $text $tokens position 0]
    if {$position < [llength $tokens]} {
        fail "expression '$text': unexpected '[lindex $tokens $position]'"
    }
    return $tree
}

proc otkeep::expr_binary {text tokens positionVar level} {
    upvar 1 $positionVar position
    set operators {| or ^ xor & and}
    if {$level == 3} {
        return [expr_unary $text $tokens position]
    }
    set symbol [lindex $operators [expr {2 * $level}]]
    set kind [lindex $operators [expr {2 * $level + 1}]]
    set left [expr_binary $text $tokens position [expr {$level + 1}]]
    while {[lindex $tokens $position] eq $symbol} {
        incr position
        set right [expr_binary $text $tokens position [expr {$level + 1}]]
        set left [list $kind $left $right]
    }
    return $left
}

proc otkeep::expr_unary {text tokens positionVar} {
    upvar 1 $positionVar position
    set token [lindex $tokens $position]
    incr position
    switch -regexp -- $token {
        {^!$} {
            return [list not [expr_unary $text $tokens position]]
        }
        {^\($} {
            set inner [expr_binary $text $tokens position 0]
            if {[lindex $tokens $position] ne ")"} {
                fail "expression '$text': missing ')'"
            }
            incr position
            return $inner
        }
        {^[01]$} {
            return [list const $token]
        }
        {^[A-Za-z_]} {
            return [list name $token]
        }
        default {
            if {$token eq ""} {
                fail "expression '$text' ends early"
            }
            fail "expression '$text': unexpected '$token'"
        }
    }
}

proc otkeep::expr_names {tree} {
    switch -- [lindex $tree 0] {
        name {return [list [lindex $tree 1]]}
        const {return {}}
        not {return [expr_names [lindex $tree 1]]}
        default {
            return [lsort -unique [concat [expr_names [lindex $tree 1]] [expr_names [lindex $tree 2]]]]
        }
    }
}

# Text of a tree that Liberty and Verilog both read: every operation in
# parentheses, since Liberty binds ^ tighter than &. names maps a name to
# the text written for it, constants the values 0 and 1 to theirs.
proc otkeep::expr_text {tree {names {}} {constants {0 0 1 1}}} {
    switch -- [lindex $tree 0] {
        name {
            set name [lindex $tree 1]
            return [expr {[dict exists $names $name] ? [dict get $names $name] : $name}]
        }
        const {return [dict get $constants [lindex $tree 1]]}
        not {
            set inner [expr_text [lindex $tree 1] $names $constants]
            return [expr {[string index $inner 0] eq "(" ? "!$inner" : "!($inner)"}]
        }
        and - or - xor {
            set symbol [dict get {and & or | xor ^} [lindex $tree 0]]
            return "([expr_text [lindex $tree 1] $names $constants] $symbol [expr_text [lindex $tree 2] $names $constants])"
        }
    }
    fail "expression tree '$tree' is malformed"
}

# value of a tree; bindings maps each name to 0, 1 or x
proc otkeep::expr_eval {tree bindings} {
    switch -- [lindex $tree 0] {
        name {
            set name [lindex $tree 1]
            if {![dict exists $bindings $name]} {
                fail "expression names '$name', which has no value"
            }
            return [dict get $bindings $name]
        }
        const {return [lindex $tree 1]}
        not {
            set value [expr_eval [lindex $tree 1] $bindings]
            return [dict get {0 1 1 0 x x} $value]
        }
        and {
            set a [expr_eval [lindex $tree 1] $bindings]
            set b [expr_eval [lindex $tree 2] $bindings]
            if {$a eq "0" || $b eq "0"} {return 0}
            if {$a eq "1" && $b eq "1"} {return 1}
            return x
        }
        or {
            set a [expr_eval [lindex $tree 1] $bindings]
            set b [expr_eval [lindex $tree 2] $bindings]
            if {$a eq "1" || $b eq "1"} {return 1}
            if {$a eq "0" && $b eq "0"} {return 0}
            return x
        }
        xor {
            set a [expr_eval [lindex $tree 1] $bindings]
            set b [expr_eval [lindex $tree 2] $bindings]
            if {$a eq "x" || $b eq "x"} {return x}
            return [expr {$a ^ $b}]
        }
    }
    fail "expression tree '$tree' is malformed"
}

# Z = set + Z- * hold1 of one output; bindings hold the inputs and the
# previous value of the output under its own name
proc otkeep::next_value {cell output bindings} {
    set entry [dict get $cell function $output]
    set set [expr_eval [expr_parse [dict get $entry set]] $bindings]
    set hold [expr_eval [expr_parse [dict get $entry hold1]] $bindings]
    if {![dict exists $bindings $output]} {
        fail "no previous value of '$output'"
    }
    set previous [dict get $bindings $output]
    return [expr_eval {or {name s} {and {name p} {name h}}} [dict create s $set p $previous h $hold]]
}

# signal pins of one direction, in dictionary order
proc otkeep::signal_pins {cell direction} {
    set found {}
    dict for {pin info} [dict get $cell pins] {
        if {[dict get $info use] eq "signal" && [dict get $info direction] eq $direction} {
            lappend found $pin
        }
    }
    return [lsort -dictionary $found]
}

proc otkeep::input_pins {cell} {
    return [signal_pins $cell input]
}

proc otkeep::output_pins {cell} {
    return [signal_pins $cell output]
}
