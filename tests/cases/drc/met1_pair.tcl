# Magic script: a cell of two 0.5 um met1 squares a set gap apart, written
# to GDS for the tests of checks/drc.tcl; met1 spacing in sky130 is 0.14 um
#
#   OTKEEP_GAP=0.14 OTKEEP_NAME=met1_gap OTKEEP_OUT=DIR magic ... met1_pair.tcl
if {[catch {
    set gap $::env(OTKEEP_GAP)
    set name $::env(OTKEEP_NAME)
    load $name -silent
    box 0um 0um 0.5um 0.5um
    paint metal1
    box [expr {0.5 + $gap}]um 0um [expr {1.0 + $gap}]um 0.5um
    paint metal1
    file mkdir $::env(OTKEEP_OUT)
    gds write [file join $::env(OTKEEP_OUT) $name.gds]
} message]} {
    puts stderr "met1_pair: $message"
    exit 1
}
quit -noprompt
