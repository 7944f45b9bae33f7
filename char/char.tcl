# tclsh char/char.tcl CORNER CELL OUT.lib ?LIMITS?
#
# Characterises one cell at one corner of LIMITS (by default the limits of
# the signed-off corners) in the run folder build/char/CORNER/CELL/,
# in two ngspice sessions (the states deck and the tables deck, each with
# its log, and the circuit of each instance in circuits/), and writes a
# library of that cell alone.
# char/merge.tcl joins such libraries into the corner's Liberty.

namespace eval otkeep {
    variable limits signoff/otkeep.limits.toml
    variable kit_prefix sky130_fd_sc_hd__
}

foreach part {otkeep/common.tcl otkeep/logic.tcl char/corners.tcl char/arcs.tcl
        char/plan.tcl char/deck.tcl char/results.tcl char/liberty.tcl} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] $part]
}

# A cell of the library, or a kit cell that a datasheet sets beside one,
# whose function is read from char/kit and whose area from the kit's LEF.
# Returns the cell dict and its LEF.
proc otkeep::characterised_cell {name} {
    variable kit_prefix
    if {[string first $kit_prefix $name] == 0} {
        set cell [load_kit_cell char/kit/$name.tcl]
        return [list $cell [kit_lef]]
    }
    return [list [load_cell cells/$name.tcl] build/lef/$name.lef]
}

proc otkeep::characterise {arguments} {
    variable repository
    variable limits
    if {[llength $arguments] ni {3 4}} {
        fail "usage: tclsh char/char.tcl CORNER CELL OUT.lib ?LIMITS?"
    }
    lassign $arguments corner_name name out
    if {[llength $arguments] == 4} {
        set limits [lindex $arguments 3]
    }
    set out [file normalize $out]
    file delete -- $out
    cd $repository

    set corner [find_corner [read_corners $limits] $corner_name]
    lassign [characterised_cell $name] cell lef
    set areas [dict create $name [lef_area $lef $name]]
    set plan [corner_plan $corner [list [list $cell [file normalize build/extracted/$name.spice]]]]

    set folder [file normalize build/char/$corner_name/$name]
    file delete -force $folder
    file mkdir $folder
    set log ""
    set seconds 0.0
    set runs 0
    set loaded 0
    foreach part {states tables} {
        set deck [file join $folder $part.sp]
        set circuits [deck_circuits $plan $part]
        dict for {path text} $circuits {
            file mkdir [file dirname [file join $folder $path]]
            write_file [file join $folder $path] $text
        }
        set spice [deck_text $plan $part]
        write_file $deck $spice
        set pwd [pwd]
        cd $folder
        set start [clock milliseconds]
        try {
            append log [run_ngspice $folder $deck $part.log]
        } finally {
            cd $pwd
        }
        set seconds [expr {$seconds + ([clock milliseconds] - $start) / 1000.0}]
        incr runs [regexp -all -line {^tran } $spice]
        incr loaded [dict size $circuits]
    }
    puts "char: $corner_name $name: [format %.1f $seconds] s in ngspice, $loaded circuit loads, $runs transients"

    # the two logs are read as one, states first
    if {[catch {read_results $plan $log} results]} {
        fail "$results (states.log then tables.log of $folder, read as one text)"
    }
    lassign [lib_text $plan $results $areas] text notes
    write_file [file join $folder notes.txt] [join $notes \n]\n
    foreach note $notes {
        puts "note: $note"
    }
    write_file $out $text
}

if {[catch {otkeep::characterise $argv} message]} {
    puts stderr "char: [string map {\n { }} $message]"
    exit 1
}
