# Magic: the cell of one GDS file, loaded for a check script
#
# Reads OTKEEP_GDS and OTKEEP_OUT, deletes the old output, reads the layout
# and loads the cell that the file is named after. Returns the cell name and
# the output path, both normalised.
proc otkeep_gds_cell {} {
    foreach variable {OTKEEP_GDS OTKEEP_OUT} {
        if {![info exists ::env($variable)]} {
            error "$variable is not set"
        }
    }
    set gds [file normalize $::env(OTKEEP_GDS)]
    set out [file normalize $::env(OTKEEP_OUT)]
    set name [file rootname [file tail $gds]]
    file delete -force $out
    if {![file readable $gds]} {
        error "no layout $gds"
    }
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        error "$gds holds no cell $name"
    }
    load $name
    select top cell
    return [list $name $out $gds]
}
