# runs a comparison bench on extracted netlists at one corner
#
#   tclsh benches/compare.tcl benches/maj3_1.sp ss build/compare
#
# The deck names its cells in X lines, and each must have a netlist from
# signoff extract in build/extracted. Every figure that the deck echoes as
# NAME_ns must come back as a number.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root otkeep common.tcl]
source [file join $root char corners.tcl]
source [file join $root char deck.tcl]

# subcircuits that the X lines of a deck instantiate, in order
proc otkeep::deck_cells {text} {
    set cells {}
    foreach line [split $text \n] {
        if {[regexp {^[Xx]\S*\s.*\s(\S+)\s*$} $line -> cell] && $cell ni $cells} {
            lappend cells $cell
        }
    }
    if {![llength $cells]} {
        fail "the deck instantiates no cell"
    }
    return $cells
}

# names of the figures that a deck echoes
proc otkeep::deck_figures {text} {
    set names [regexp -all -inline -line {^echo\s+(\w+_ns)\s+=} $text]
    set figures [lmap {whole name} $names {set name}]
    if {![llength $figures]} {
        fail "the deck echoes no figure"
    }
    return $figures
}

# The run deck: title, the model lines of the corner's process, corner,
# netlists, then the body of the bench. The models are the lines of the
# process's section that the characteriser includes, not the whole library
# through .lib, whose load ngspice pays in full in each run.
proc otkeep::compare_deck {text corner models netlists} {
    set lines [split $text \n]
    set out [concat [list [lindex $lines 0]] $models [list \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"]]
    foreach netlist $netlists {
        lappend out ".include $netlist"
    }
    return [join [concat $out [lrange $lines 1 end]] \n]
}

# figure values from an ngspice log; a figure missing or not a number fails
proc otkeep::compare_figures {log figures} {
    set values {}
    foreach name $figures {
        set found [regexp -all -inline -line "^$name\\s*=(.*)\$" $log]
        if {![llength $found]} {
            fail "figure $name was not printed"
        }
        if {[llength $found] > 2} {
            fail "figure $name was printed more than once"
        }
        set value [string trim [lindex $found 1]]
        if {![string is double -strict $value] || $value <= 0} {
            fail "figure $name is '$value', not a positive number"
        }
        dict set values $name $value
    }
    return $values
}

proc otkeep::compare_main {deck corner_name out} {
    global root
    set text [read_file $deck "deck"]
    set corner [find_corner [read_corners [file join $root signoff otkeep.limits.toml]] $corner_name]
    set models [model_lines [dict get $corner process]]
    set netlists {}
    foreach cell [deck_cells $text] {
        set netlist [file join $root build extracted $cell.spice]
        if {![file readable $netlist]} {
            fail "no extracted netlist $netlist: run signoff extract signoff/otkeep.toml $cell"
        }
        lappend netlists $netlist
    }

    file mkdir $out
    set base [file join [file normalize $out] [file rootname [file tail $deck]]_$corner_name]
    write_file $base.sp [compare_deck $text $corner $models $netlists]\n
    # ngspice leaves model notes in its working folder
    set here [pwd]
    cd $out
    try {
        set log [run_ngspice [file dirname $base] $base.sp]
    } finally {
        cd $here
    }
    set values [compare_figures $log [deck_figures $text]]

    set lines [list "[file tail $deck] at $corner_name, from [file join $out [file tail $base].sp]"]
    dict for {name value} $values {
        lappend lines [format "%-20s %.3f" $name $value]
    }
    write_file $base.txt [join $lines \n]\n
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh benches/compare.tcl DECK CORNER OUTDIR"
        exit 2
    }
    if {[catch {otkeep::compare_main {*}$argv} message]} {
        puts stderr "compare: $message"
        exit 1
    }
}
