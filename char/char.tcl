# tclsh char/char.tcl CORNER OUT.lib CELL ...

namespace eval otkeep {
    variable limits signoff/otkeep.limits.toml
}

foreach part {otkeep/common.tcl otkeep/logic.tcl char/corners.tcl char/arcs.tcl
        char/plan.tcl char/deck.tcl char/results.tcl char/liberty.tcl} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] $part]
}

proc otkeep::characterise {arguments} {
    variable repository
    variable limits
    if {[llength $arguments] < 3} {
        fail "usage: tclsh char/char.tcl CORNER OUT.lib CELL ..."
    }
    set cells [lassign $arguments corner_name out]
    set out [file normalize $out]
    file delete -- $out
    cd $repository

    set corner [find_corner [read_corners $limits] $corner_name]
    set entries {}
    set areas {}
    foreach name $cells {
        set cell [load_cell cells/$name.tcl]
        lappend entries [list $cell [file normalize build/extracted/$name.spice]]
        dict set areas $name [lef_area build/lef/$name.lef $name]
    }
    set plan [corner_plan $corner $entries]

    set folder [file normalize build/char/$corner_name]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder deck.sp]
    write_file $deck [deck_text $plan]
    set pwd [pwd]
    cd $folder
    try {
        set log [run_ngspice $folder $deck]
    } finally {
        cd $pwd
    }

    set results [read_results $plan $log]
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
