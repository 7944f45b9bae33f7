# tclsh char/merge.tcl OUT.lib PART.lib ...
#
# Joins libraries of one cell each, as char/char.tcl writes them, into one
# library, with the cells in the order of the arguments.

source [file join [file dirname [file dirname [file normalize [info script]]]] otkeep common.tcl]

# One library from libraries of one cell each, in the order given, which
# is the library's cell list. Every part must have the header of the first
# and hold one cell group, and no cell may come twice. texts maps a part's
# name, for messages, to its text.
proc otkeep::lib_merge {texts} {
    if {![dict size $texts]} {
        fail "no library to merge"
    }
    set groups {}
    set cells {}
    dict for {part text} $texts {
        set start [string first "\n\n  cell (" $text]
        if {$start < 0} {
            fail "library $part: no cell group"
        }
        if {[string first "\n\n  cell (" $text [expr {$start + 1}]] >= 0} {
            fail "library $part: more than one cell group"
        }
        if {![string match "*\n  \}\n\}\n" $text]} {
            fail "library $part: does not end with the close of its cell and its library"
        }
        set head [string range $text 0 [expr {$start - 1}]]
        if {![regexp {^\n\n  cell \(([^()\s]+)\) \{\n} [string range $text $start end] -> name]} {
            fail "library $part: garbled cell group"
        }
        if {$name in $cells} {
            fail "library $part: cell $name comes a second time"
        }
        if {![info exists first]} {
            set header $head
            set first $part
        } elseif {$head ne $header} {
            fail "library $part: its header differs from that of $first"
        }
        lappend cells $name
        lappend groups [string range $text $start end-3]
    }
    return "$header[join $groups {}]\n\}\n"
}

proc otkeep::merge {arguments} {
    if {[llength $arguments] < 2} {
        fail "usage: tclsh char/merge.tcl OUT.lib PART.lib ..."
    }
    set parts [lassign $arguments out]
    file delete -- $out
    set texts {}
    foreach part $parts {
        if {[dict exists $texts $part]} {
            fail "library $part is named twice"
        }
        dict set texts $part [read_file $part "library"]
    }
    write_file $out [lib_merge $texts]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {otkeep::merge $argv} message]} {
        puts stderr "merge: [string map {\n { }} $message]"
        exit 1
    }
}
