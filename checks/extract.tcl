# Magic side of the invariant tests: one emitted cell's GDS to a netlist of
# its devices, with no parasitics, for checks/invariants.tcl
#
#   OTKEEP_GDS=build/gds/th22_1.gds OTKEEP_OUT=build/invariants/hd272/th22_1.spice \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/extract.tcl
#
# The extraction files are written beside the netlist. Magic returns 0 after
# a Tcl error in a script, so the body runs in catch and exits 1 on any error.

set otkeep_here [file dirname [file normalize [info script]]]

proc otkeep_extract_main {} {
    source [file join $::otkeep_here gds_cell.tcl]
    lassign [otkeep_gds_cell] name out
    file mkdir [file dirname $out]
    cd [file dirname $out]
    extract all
    ext2spice lvs
    ext2spice -o $out $name
    if {![file exists $out]} {
        error "Magic wrote no netlist $out"
    }
}

if {[catch otkeep_extract_main message]} {
    puts stderr "extract: $message"
    exit 1
}
quit -noprompt
