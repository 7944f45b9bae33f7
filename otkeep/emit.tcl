# Magic side of the retargeter: one cell into one template per session
#
#   OTKEEP_CELL=cells/th22_1.tcl OTKEEP_TEMPLATE=templates/hd272.tcl OTKEEP_OUT=build \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc otkeep/emit.tcl
#
# Magic returns 0 after a Tcl error in a script, so the whole body runs in
# catch and the session exits 1 on any error.

set otkeep_home [file dirname [file normalize [info script]]]

proc otkeep_emit_main {} {
    set here $::otkeep_home
    foreach part {common fold tracks frame columns groups pads plan draw} {
        source [file join $here $part.tcl]
    }
    foreach variable {OTKEEP_CELL OTKEEP_TEMPLATE OTKEEP_OUT} {
        if {![info exists ::env($variable)]} {
            otkeep::fail "$variable is not set"
        }
    }
    set out $::env(OTKEEP_OUT)
    set name [file rootname [file tail $::env(OTKEEP_CELL)]]

    # old outputs go first, so that a failed run leaves none behind
    set outputs [dict create mag $out/mag/$name.mag gds $out/gds/$name.gds lef $out/lef/$name.lef]
    dict for {kind path} $outputs {
        file delete -force $path
        file mkdir [file dirname $path]
    }

    set cell [otkeep::load_cell $::env(OTKEEP_CELL)]
    set template [otkeep::load_template $::env(OTKEEP_TEMPLATE)]
    set plan [otkeep::plan $cell $template]
    otkeep::draw $plan

    cellname filepath $name [file dirname [dict get $outputs mag]]
    save
    gds write [dict get $outputs gds]
    lef write [dict get $outputs lef]
    dict for {kind path} $outputs {
        if {![file exists $path]} {
            otkeep::fail "Magic wrote no $kind file $path"
        }
    }
}

if {[catch otkeep_emit_main message]} {
    puts stderr "emit: $message"
    exit 1
}
quit -noprompt
